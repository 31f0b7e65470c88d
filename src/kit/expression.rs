use std::collections::HashMap;

use anyhow::{Result, bail};

/// A SPICE number such as `2.315E-019`, `780n`, `1.26um` or `10meg`. Letters after the
/// scale are units and are passed over, as ngspice does.
pub fn number(text: &str) -> Option<f64> {
    let text = text.trim();
    let bytes = text.as_bytes();
    let mut end = 0;
    let mut seen_digit = false;
    while end < bytes.len()
        && (bytes[end].is_ascii_digit() || bytes[end] == b'.' || (end == 0 && b"+-".contains(&bytes[end])))
    {
        seen_digit |= bytes[end].is_ascii_digit();
        end += 1;
    }
    if !seen_digit {
        return None;
    }

    // An exponent needs at least one digit after the e, or the e is a unit letter.
    if end < bytes.len() && (bytes[end] == b'e' || bytes[end] == b'E') {
        let mut at = end + 1;
        if at < bytes.len() && b"+-".contains(&bytes[at]) {
            at += 1;
        }
        let digits = bytes[at..].iter().take_while(|byte| byte.is_ascii_digit()).count();
        if digits > 0 {
            end = at + digits;
        }
    }
    let mantissa: f64 = text[..end].parse().ok()?;

    let rest = text[end..].to_ascii_lowercase();
    if !rest.chars().all(|c| c.is_ascii_alphabetic()) {
        return None;
    }
    let scale = if rest.starts_with("meg") {
        1e6
    } else if rest.starts_with("mil") {
        25.4e-6
    } else {
        match rest.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            Some(_) => 1.0,
        }
    };
    Some(mantissa * scale)
}

/// Numbers, names, + - * / and parentheses only. Names are matched without regard to case.
pub fn evaluate(text: &str, names: &HashMap<String, f64>) -> Result<f64> {
    let text = text.trim().trim_matches(|c| c == '\'' || c == '{' || c == '}');
    let tokens = tokens(text)?;
    let mut parser = Parser { tokens: &tokens, at: 0, names, text };
    let value = parser.sum()?;
    if parser.at != tokens.len() {
        bail!("cannot read expression {text:?}");
    }
    Ok(value)
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Number(f64),
    Name(String),
    Symbol(char),
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let mut list = Vec::new();
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        if c.is_whitespace() {
            at += 1;
        } else if "+-*/()".contains(c) {
            list.push(Token::Symbol(c));
            at += 1;
        } else if c.is_ascii_digit() || c == '.' {
            let start = at;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '.') {
                // An exponent sign belongs to the number.
                let exponent_sign = at + 1 < chars.len()
                    && (chars[at] == 'e' || chars[at] == 'E')
                    && (chars[at + 1] == '+' || chars[at + 1] == '-')
                    && chars[start..at].iter().all(|c| c.is_ascii_digit() || *c == '.');
                at += if exponent_sign { 2 } else { 1 };
            }
            let word: String = chars[start..at].iter().collect();
            let Some(value) = number(&word) else { bail!("cannot read number {word:?} in {text:?}") };
            list.push(Token::Number(value));
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = at;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_') {
                at += 1;
            }
            list.push(Token::Name(chars[start..at].iter().collect::<String>().to_lowercase()));
        } else {
            bail!("cannot read {c:?} in expression {text:?}");
        }
    }
    Ok(list)
}

struct Parser<'a> {
    tokens: &'a [Token],
    at: usize,
    names: &'a HashMap<String, f64>,
    text: &'a str,
}

impl Parser<'_> {
    fn next_symbol(&self, symbols: &str) -> Option<char> {
        match self.tokens.get(self.at) {
            Some(Token::Symbol(c)) if symbols.contains(*c) => Some(*c),
            _ => None,
        }
    }

    fn sum(&mut self) -> Result<f64> {
        let mut value = self.product()?;
        while let Some(symbol) = self.next_symbol("+-") {
            self.at += 1;
            let right = self.product()?;
            value = if symbol == '+' { value + right } else { value - right };
        }
        Ok(value)
    }

    fn product(&mut self) -> Result<f64> {
        let mut value = self.factor()?;
        while let Some(symbol) = self.next_symbol("*/") {
            self.at += 1;
            let right = self.factor()?;
            value = if symbol == '*' { value * right } else { value / right };
        }
        Ok(value)
    }

    fn factor(&mut self) -> Result<f64> {
        let token = self.tokens.get(self.at).cloned();
        self.at += 1;
        match token {
            Some(Token::Number(value)) => Ok(value),
            Some(Token::Name(name)) => match self.names.get(&name) {
                Some(value) => Ok(*value),
                None => bail!("unknown name {name} in {:?}", self.text),
            },
            Some(Token::Symbol('-')) => Ok(-self.factor()?),
            Some(Token::Symbol('+')) => self.factor(),
            Some(Token::Symbol('(')) => {
                let value = self.sum()?;
                if self.next_symbol(")").is_none() {
                    bail!("unclosed parenthesis in {:?}", self.text);
                }
                self.at += 1;
                Ok(value)
            }
            _ => bail!("cannot read expression {:?}", self.text),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs()
    }

    #[test]
    fn reads_spice_numbers() {
        assert!(close(number("2.315E-019").unwrap(), 2.315e-19));
        assert!(close(number("780n").unwrap(), 780e-9));
        assert!(close(number("1.26um").unwrap(), 1.26e-6));
        assert!(close(number("10meg").unwrap(), 10e6));
        assert!(close(number("3m").unwrap(), 3e-3));
        assert!(close(number("-0.5").unwrap(), -0.5));
        assert!(close(number("1e").unwrap(), 1.0));
        assert_eq!(number("x1"), None);
        assert_eq!(number("1.2.3"), None);
        assert_eq!(number("1e-3x2"), None);
        assert_eq!(number(""), None);
    }

    #[test]
    fn evaluates_the_antenna_areas() {
        let names = HashMap::from([("l".to_string(), 1.26e-6), ("w".to_string(), 27.78e-6)]);
        assert!(close(evaluate("(l*w)/1p", &names).unwrap(), 35.0028));
        assert!(close(evaluate("(l+w)/0.5u", &names).unwrap(), 58.08));
        assert!(close(evaluate("'2*-l + 3e-6'", &names).unwrap(), 0.48e-6));
        assert!(close(evaluate("8/2/2", &names).unwrap(), 2.0));
        assert!(close(evaluate("1-2-3", &names).unwrap(), -4.0));
        assert!(evaluate("(l*w", &names).is_err());
        assert!(evaluate("l*x", &names).is_err());
        assert!(evaluate("l w", &names).is_err());
        assert!(evaluate("l ^ w", &names).is_err());
    }
}
