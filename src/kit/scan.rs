use anyhow::{Result, bail};

/// One Liberty statement: `name : value;`, `name (args);` or a group head `name (args) {`.
#[derive(Clone, Debug)]
pub(super) struct Statement {
    /// How many groups enclose it. The library's own attributes sit at depth 1.
    pub depth: usize,
    /// The line it begins on, counting from 1.
    pub line: usize,
    pub name: String,
    /// The arguments in parentheses, unquoted.
    pub args: Vec<String>,
    pub group: bool,
}

/// The statements of a Liberty file in file order. Anything but comments after the
/// library group closes fails, because liberty-db stops reading there without a word.
pub(super) fn statements(text: &str) -> Result<Vec<Statement>> {
    let mut statements = Vec::new();
    let mut open: Vec<usize> = Vec::new();
    let mut line = 1usize;
    let mut current = String::new();
    let mut begins = 1usize;
    let mut closed: Option<usize> = None;
    let mut last_visible = 1usize;
    let mut chars = text.chars().peekable();

    while let Some(c) = chars.next() {
        if !c.is_whitespace() {
            last_visible = line;
        }
        if current.trim().is_empty() && !c.is_whitespace() && !(c == '/' && chars.peek() == Some(&'*')) {
            begins = line;
            if let Some(end) = closed {
                bail!("line {line}: text follows the library group, which closes on line {end}");
            }
        }
        match c {
            '/' if chars.peek() == Some(&'*') => {
                chars.next();
                let opened = line;
                let mut last = ' ';
                loop {
                    match chars.next() {
                        Some('/') if last == '*' => break,
                        Some(next) => {
                            if next == '\n' {
                                line += 1;
                            }
                            last = next;
                        }
                        None => bail!("line {opened}: the comment that opens here is not closed"),
                    }
                }
            }
            '"' => {
                let opened = line;
                current.push(c);
                loop {
                    match chars.next() {
                        Some('"') => {
                            current.push('"');
                            break;
                        }
                        Some(next) => {
                            if next == '\n' {
                                line += 1;
                            }
                            current.push(next);
                        }
                        None => bail!("line {opened}: the string that opens here is not closed"),
                    }
                }
            }
            '\\' if chars.peek() == Some(&'\n') => {
                chars.next();
                line += 1;
                current.push(' ');
            }
            '\n' => {
                if ends_without_semicolon(&current) {
                    statements.extend(parse(&current, open.len(), begins, false)?);
                    current.clear();
                } else {
                    current.push(c);
                }
                line += 1;
            }
            ';' | '{' => {
                statements.extend(parse(&current, open.len(), begins, c == '{')?);
                current.clear();
                if c == '{' {
                    open.push(line);
                }
            }
            '}' => {
                if !current.trim().is_empty() {
                    bail!("line {begins}: statement '{}' has no ';' before '}}'", current.trim());
                }
                current.clear();
                if open.pop().is_none() {
                    bail!("line {line}: '}}' without a group to close");
                }
                if open.is_empty() {
                    closed = Some(line);
                }
            }
            _ => current.push(c),
        }
    }

    if !current.trim().is_empty() {
        bail!("line {begins}: text ends inside statement '{}'", current.trim());
    }
    if let Some(group) = open.last() {
        bail!("line {last_visible}: text ends inside the group that opens on line {group}");
    }
    Ok(statements)
}

/// The statements of the library header, which ends at the first cell group.
pub(super) fn header(statements: &[Statement]) -> &[Statement] {
    let cell =
        statements.iter().position(|statement| statement.group && statement.depth == 1 && statement.name == "cell");
    &statements[..cell.unwrap_or(statements.len())]
}

fn parse(text: &str, depth: usize, line: usize, group: bool) -> Result<Option<Statement>> {
    let text = text.trim();
    if text.is_empty() {
        return Ok(None);
    }

    let unreadable = || anyhow::anyhow!("line {line}: cannot read statement '{text}'");
    let (name, rest) = match text.find([':', '(']) {
        Some(at) => (text[..at].trim(), &text[at..]),
        None => return Err(unreadable()),
    };
    if name.is_empty() || name.contains(char::is_whitespace) {
        return Err(unreadable());
    }

    let mut args = Vec::new();
    if !rest.starts_with(':') {
        let Some(inner) = rest.strip_prefix('(').and_then(|r| r.trim_end().strip_suffix(')')) else {
            return Err(unreadable());
        };
        args = inner.split(',').map(|arg| unquote(arg.trim()).to_string()).filter(|arg| !arg.is_empty()).collect();
    }
    Ok(Some(Statement { depth, line, name: name.to_string(), args, group }))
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

    fn message(text: &str) -> String {
        format!("{:#}", statements(text).expect_err("the text was read"))
    }

    #[test]
    fn header_stops_at_first_cell() {
        let text = "/* note */ library (demo) {\n  time_unit : \"1ns\";\n  voltage_map (vdd, 1.2);\n  \
                    operating_conditions (typ) {\n    temperature : 25\n  }\n  cell (a) {\n    area : 1;\n  }\n}\n";
        let statements = statements(text).unwrap();
        let names: Vec<_> = header(&statements).iter().map(|s| (s.depth, s.line, s.name.as_str())).collect();
        assert_eq!(
            names,
            [
                (0, 1, "library"),
                (1, 2, "time_unit"),
                (1, 3, "voltage_map"),
                (1, 4, "operating_conditions"),
                (2, 5, "temperature")
            ]
        );
        assert_eq!(statements[2].args, ["vdd", "1.2"]);
        assert_eq!(statements.len(), 7);
    }

    #[test]
    fn lines_count_comments_strings_and_continuations() {
        let text = "/* one\ntwo */ library (demo) {\n  comment : \"three\nfour\";\n  values (\"1\", \\\n    \"2\");\n\n  \
                    area : 1\n}\n";
        let statements = statements(text).unwrap();
        let lines: Vec<_> = statements.iter().map(|s| (s.line, s.name.as_str())).collect();
        assert_eq!(lines, [(2, "library"), (3, "comment"), (5, "values"), (8, "area")]);
    }

    #[test]
    fn garbled_text_fails_naming_its_line() {
        for (text, expected) in [
            ("library (demo) {\n  a : 1;\n  b  2;\n}\n", "line 3: cannot read statement 'b  2'"),
            ("library (demo) {\n  a : 1;\n}\n}\n", "line 4: text follows the library group, which closes on line 3"),
            ("library (demo) {\n}\nlibrary (again) {\n}\n", "line 3: text follows"),
            ("library (demo) {\n  a : 1;\n  b (2) }\n", "line 3: statement 'b (2)' has no ';'"),
            ("library (demo) {\n  a : 1;\n  /* open\n}\n", "line 3: the comment that opens here is not closed"),
            ("library (demo) {\n  a : \"open;\n}\n", "line 2: the string that opens here is not closed"),
            (
                "library (demo) {\n  group (g) {\n    a : 1;\n}\n",
                "line 4: text ends inside the group that opens on line 1",
            ),
            ("library (demo) {\n  a : 1;\n  b (2", "line 3: text ends inside statement 'b (2'"),
        ] {
            let error = message(text);
            assert!(error.starts_with(expected), "{error}");
        }

        // A comment after the library group is no text.
        statements("library (demo) {\n}\n/* end */\n").unwrap();
    }
}
