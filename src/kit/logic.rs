use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, bail, Result};

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Vec<Expr>),
    Or(Vec<Expr>),
    Xor(Vec<Expr>),
}

impl Expr {
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Const(value) => *value,
            Expr::Var(name) => *values
                .get(name)
                .ok_or_else(|| anyhow!("function reads pin {name}, which has no value"))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(terms) => {
                let mut result = true;
                for term in terms {
                    result &= term.eval(values)?;
                }
                result
            }
            Expr::Or(terms) => {
                let mut result = false;
                for term in terms {
                    result |= term.eval(values)?;
                }
                result
            }
            Expr::Xor(terms) => {
                let mut result = false;
                for term in terms {
                    result ^= term.eval(values)?;
                }
                result
            }
        })
    }

    pub fn variables(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect_variables(&mut names);
        names
    }

    fn collect_variables(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                names.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect_variables(names),
            Expr::And(terms) | Expr::Or(terms) | Expr::Xor(terms) => {
                for term in terms {
                    term.collect_variables(names);
                }
            }
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Ident(String),
    Const(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

impl Token {
    fn starts_operand(&self) -> bool {
        matches!(
            self,
            Token::Ident(_) | Token::Const(_) | Token::Not | Token::Open
        )
    }
}

// columns are 1-based character positions in the function text
fn tokenize(text: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        let column = index + 1;
        if c.is_whitespace() {
            index += 1;
            continue;
        }
        let simple = match c {
            '!' => Some(Token::Not),
            '\'' => Some(Token::Prime),
            '&' | '*' => Some(Token::And),
            '|' | '+' => Some(Token::Or),
            '^' => Some(Token::Xor),
            '(' => Some(Token::Open),
            ')' => Some(Token::Close),
            _ => None,
        };
        if let Some(token) = simple {
            tokens.push((token, column));
            index += 1;
            continue;
        }
        if c.is_ascii_alphanumeric() || c == '_' {
            let start = index;
            while index < chars.len()
                && (chars[index].is_ascii_alphanumeric() || chars[index] == '_')
            {
                index += 1;
            }
            let word: String = chars[start..index].iter().collect();
            let token = if c.is_ascii_digit() {
                match word.as_str() {
                    "0" => Token::Const(false),
                    "1" => Token::Const(true),
                    _ => bail!("bad constant {word:?} at column {column} of function {text:?}"),
                }
            } else {
                Token::Ident(word)
            };
            tokens.push((token, column));
            continue;
        }
        bail!("unexpected character {c:?} at column {column} of function {text:?}");
    }
    Ok(tokens)
}

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<(Token, usize)>,
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position).map(|(token, _)| token)
    }

    fn column(&self) -> usize {
        match self.tokens.get(self.position) {
            Some((_, column)) => *column,
            None => self.text.chars().count() + 1,
        }
    }

    fn error(&self, what: &str) -> anyhow::Error {
        let found = match self.peek() {
            Some(_) => "",
            None => " (end of text)",
        };
        anyhow!(
            "{what} at column {}{found} of function {:?}",
            self.column(),
            self.text
        )
    }

    fn or(&mut self) -> Result<Expr> {
        let mut terms = vec![self.and()?];
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            terms.push(self.and()?);
        }
        Ok(combine(terms, Expr::Or))
    }

    // juxtaposed operands are an and, as in "A B"
    fn and(&mut self) -> Result<Expr> {
        let mut terms = vec![self.xor()?];
        loop {
            match self.peek() {
                Some(Token::And) => {
                    self.position += 1;
                    terms.push(self.xor()?);
                }
                Some(token) if token.starts_operand() => terms.push(self.xor()?),
                _ => break,
            }
        }
        Ok(combine(terms, Expr::And))
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut terms = vec![self.unary()?];
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            terms.push(self.unary()?);
        }
        Ok(combine(terms, Expr::Xor))
    }

    fn unary(&mut self) -> Result<Expr> {
        if self.peek() == Some(&Token::Not) {
            self.position += 1;
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.primary()?;
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            operand = Expr::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Expr> {
        match self.peek().cloned() {
            Some(Token::Ident(name)) => {
                self.position += 1;
                Ok(Expr::Var(name))
            }
            Some(Token::Const(value)) => {
                self.position += 1;
                Ok(Expr::Const(value))
            }
            Some(Token::Open) => {
                let open = self.column();
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err(self.error(&format!("missing ')' for '(' at column {open}")));
                }
                self.position += 1;
                Ok(inner)
            }
            _ => Err(self.error("expected a pin, constant or '('")),
        }
    }
}

fn combine(mut terms: Vec<Expr>, build: fn(Vec<Expr>) -> Expr) -> Expr {
    if terms.len() == 1 {
        terms.pop().unwrap()
    } else {
        build(terms)
    }
}

pub fn parse(text: &str) -> Result<Expr> {
    let tokens = tokenize(text)?;
    if tokens.is_empty() {
        bail!("function text is empty");
    }
    let mut parser = Parser {
        text,
        tokens,
        position: 0,
    };
    let expr = parser.or()?;
    if parser.peek().is_some() {
        let what = match parser.peek() {
            Some(Token::Close) => "unbalanced ')'",
            _ => "unexpected token",
        };
        return Err(parser.error(what));
    }
    Ok(expr)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn var(name: &str) -> Expr {
        Expr::Var(name.to_string())
    }

    fn not(expr: Expr) -> Expr {
        Expr::Not(Box::new(expr))
    }

    fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs
            .iter()
            .map(|(name, value)| (name.to_string(), *value))
            .collect()
    }

    #[test]
    fn or_binds_looser_than_and() {
        assert_eq!(
            parse("A|B&C").unwrap(),
            Expr::Or(vec![var("A"), Expr::And(vec![var("B"), var("C")])])
        );
        assert_eq!(
            parse("A+B*C").unwrap(),
            Expr::Or(vec![var("A"), Expr::And(vec![var("B"), var("C")])])
        );
    }

    #[test]
    fn not_binds_tighter_than_xor() {
        assert_eq!(
            parse("!A^B").unwrap(),
            Expr::Xor(vec![not(var("A")), var("B")])
        );
    }

    #[test]
    fn xor_binds_tighter_than_and() {
        assert_eq!(
            parse("A&B^C").unwrap(),
            Expr::And(vec![var("A"), Expr::Xor(vec![var("B"), var("C")])])
        );
        assert_eq!(
            parse("A^B|C").unwrap(),
            Expr::Or(vec![Expr::Xor(vec![var("A"), var("B")]), var("C")])
        );
    }

    #[test]
    fn postfix_prime() {
        assert_eq!(parse("A'").unwrap(), not(var("A")));
        assert_eq!(parse("A''").unwrap(), not(not(var("A"))));
        assert_eq!(
            parse("(A|B)'").unwrap(),
            not(Expr::Or(vec![var("A"), var("B")]))
        );
        assert_eq!(
            parse("A'^B").unwrap(),
            Expr::Xor(vec![not(var("A")), var("B")])
        );
    }

    #[test]
    fn juxtaposition_is_and() {
        assert_eq!(parse("A B").unwrap(), Expr::And(vec![var("A"), var("B")]));
        assert_eq!(
            parse("A !B (C|D)").unwrap(),
            Expr::And(vec![
                var("A"),
                not(var("B")),
                Expr::Or(vec![var("C"), var("D")])
            ])
        );
        assert_eq!(
            parse("A B|C").unwrap(),
            Expr::Or(vec![Expr::And(vec![var("A"), var("B")]), var("C")])
        );
    }

    #[test]
    fn constants_and_identifiers() {
        assert_eq!(parse("0").unwrap(), Expr::Const(false));
        assert_eq!(parse(" 1 ").unwrap(), Expr::Const(true));
        assert_eq!(
            parse("D_N&_x9").unwrap(),
            Expr::And(vec![var("D_N"), var("_x9")])
        );
    }

    #[test]
    fn sky130_functions_parse() {
        let expr = parse("((B1&B2) | (!A1_N&!A2_N))").unwrap();
        assert_eq!(
            expr.variables().into_iter().collect::<Vec<_>>(),
            vec!["A1_N", "A2_N", "B1", "B2"]
        );
        let mux = parse("(!A0&!S) | (!A1&S)").unwrap();
        assert!(mux
            .eval(&values(&[("A0", false), ("A1", true), ("S", false)]))
            .unwrap());
        assert!(!mux
            .eval(&values(&[("A0", false), ("A1", true), ("S", true)]))
            .unwrap());
    }

    #[test]
    fn eval_xor_parity() {
        let expr = parse("A^B^C").unwrap();
        assert!(expr
            .eval(&values(&[("A", true), ("B", true), ("C", true)]))
            .unwrap());
        assert!(!expr
            .eval(&values(&[("A", true), ("B", true), ("C", false)]))
            .unwrap());
    }

    #[test]
    fn eval_unknown_variable_fails() {
        let error = parse("A&B")
            .unwrap()
            .eval(&values(&[("A", true)]))
            .unwrap_err();
        assert!(error.to_string().contains("B"), "{error}");
    }

    #[test]
    fn garbled_text_fails_with_column() {
        for (text, column) in [
            ("(A&B", "column 5"),
            ("A&B)", "column 4"),
            ("A&", "column 3"),
            ("&A", "column 1"),
            ("A|", "column 3"),
            ("A#B", "column 2"),
            ("!", "column 2"),
            ("()", "column 2"),
            ("A^^B", "column 3"),
            ("10", "column 1"),
            ("A!", "column 3"),
        ] {
            let error = parse(text).expect_err(text).to_string();
            assert!(error.contains(column), "{text}: {error}");
        }
    }

    #[test]
    fn empty_text_fails() {
        assert!(parse("").is_err());
        assert!(parse("   ").is_err());
    }
}
