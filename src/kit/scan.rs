use anyhow::{Result, bail};

/// One Liberty statement: `name : value;`, `name (args);` or a group head `name (args) {`.
#[derive(Clone, Debug)]
pub(super) struct Statement {
    /// How many groups enclose it. The library's own attributes sit at depth 1.
    pub depth: usize,
    pub name: String,
    /// The arguments in parentheses, unquoted.
    pub args: Vec<String>,
    pub group: bool,
}

/// The statements of a library header, in file order, up to its first cell group.
pub(super) fn header(text: &str) -> Result<Vec<Statement>> {
    let mut statements = Vec::new();
    let mut depth = 0usize;
    let mut current = String::new();
    let mut chars = text.chars().peekable();

    while let Some(c) = chars.next() {
        match c {
            '/' if chars.peek() == Some(&'*') => {
                chars.next();
                let mut last = ' ';
                loop {
                    match chars.next() {
                        Some('/') if last == '*' => break,
                        Some(next) => last = next,
                        None => bail!("unclosed comment"),
                    }
                }
            }
            '"' => {
                current.push(c);
                loop {
                    match chars.next() {
                        Some('"') => {
                            current.push('"');
                            break;
                        }
                        Some(next) => current.push(next),
                        None => bail!("unclosed string"),
                    }
                }
            }
            '\\' if chars.peek() == Some(&'\n') => {
                chars.next();
                current.push(' ');
            }
            '\n' if ends_without_semicolon(&current) => {
                if let Some(statement) = parse(&current, depth, false)? {
                    statements.push(statement);
                }
                current.clear();
            }
            ';' | '{' => {
                let statement = parse(&current, depth, c == '{')?;
                current.clear();
                if c == '{' {
                    depth += 1;
                }
                if let Some(statement) = statement {
                    let cell = statement.group && statement.depth == 1 && statement.name == "cell";
                    if cell {
                        return Ok(statements);
                    }
                    statements.push(statement);
                }
            }
            '}' => {
                if !current.trim().is_empty() {
                    bail!("statement '{}' has no ';' before '}}'", current.trim());
                }
                current.clear();
                if depth == 0 {
                    bail!("'}}' without a group to close");
                }
                depth -= 1;
            }
            _ => current.push(c),
        }
    }

    if !current.trim().is_empty() {
        bail!("text ends inside statement '{}'", current.trim());
    }
    Ok(statements)
}

fn parse(text: &str, depth: usize, group: bool) -> Result<Option<Statement>> {
    let text = text.trim();
    if text.is_empty() {
        return Ok(None);
    }

    let (name, rest) = match text.find([':', '(']) {
        Some(at) => (text[..at].trim(), &text[at..]),
        None => bail!("cannot read statement '{text}'"),
    };
    if name.is_empty() || name.contains(char::is_whitespace) {
        bail!("cannot read statement '{text}'");
    }

    let mut args = Vec::new();
    if !rest.starts_with(':') {
        let Some(inner) = rest.strip_prefix('(').and_then(|r| r.trim_end().strip_suffix(')')) else {
            bail!("cannot read statement '{text}'");
        };
        args = inner.split(',').map(|arg| unquote(arg.trim()).to_string()).filter(|arg| !arg.is_empty()).collect();
    }
    Ok(Some(Statement { depth, name: name.to_string(), args, group }))
}

/// Some files end a simple attribute at the line break, as in `area : 32400.0` with no semicolon.
fn ends_without_semicolon(current: &str) -> bool {
    match current.split_once(':') {
        Some((name, value)) => !name.contains('(') && !value.trim().is_empty(),
        None => false,
    }
}

fn unquote(text: &str) -> &str {
    text.strip_prefix('"').and_then(|t| t.strip_suffix('"')).unwrap_or(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn header_stops_at_first_cell() {
        let text = "/* note */ library (demo) {\n  time_unit : \"1ns\";\n  voltage_map (vdd, 1.2);\n  \
                    operating_conditions (typ) {\n    temperature : 25\n  }\n  cell (a) {\n    area : 1;\n  }\n}\n";
        let statements = header(text).unwrap();
        let names: Vec<_> = statements.iter().map(|s| (s.depth, s.name.as_str())).collect();
        assert_eq!(
            names,
            [(0, "library"), (1, "time_unit"), (1, "voltage_map"), (1, "operating_conditions"), (2, "temperature")]
        );
        assert_eq!(statements[2].args, ["vdd", "1.2"]);
    }
}
