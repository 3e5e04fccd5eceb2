use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

/// One `.lib NAME` ... `.endl` section of the kit's model library.
#[derive(Clone, Debug, PartialEq)]
pub struct Section {
    pub name: String,
    pub line: usize,
    pub entries: Vec<Entry>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Entry {
    /// a `.param` statement of the section, as the kit writes it
    Param { line: usize, text: String, names: Vec<String> },
    /// an `.include`, resolved against the library's folder
    Include { line: usize, written: String, path: PathBuf },
}

/// The value of mismatch_factor or process_mc_factor in a deck of the second sigma reading.
pub const SECOND_READING: &str = "{1/3}";

/// Logical lines of a SPICE file: continuation lines joined to the statement above, across
/// comment and blank lines as ngspice does, numbered by their first line.
pub fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    let mut last_statement: Option<usize> = None;
    for (index, raw) in text.lines().enumerate() {
        let raw = raw.trim_end_matches('\r');
        if let Some(rest) = raw.trim_start().strip_prefix('+') {
            if let Some(at) = last_statement {
                lines[at].1.push(' ');
                lines[at].1.push_str(rest);
                continue;
            }
        }
        if statement(raw).is_some() {
            last_statement = Some(lines.len());
        }
        lines.push((index + 1, raw.to_string()));
    }
    lines
}

/// A statement without its comment, or None for a blank or comment line.
pub fn statement(line: &str) -> Option<String> {
    let trimmed = line.trim();
    if trimmed.is_empty() || trimmed.starts_with('*') {
        return None;
    }
    let mut end = trimmed.len();
    for marker in [";", "//", " $", "\t$"] {
        if let Some(at) = trimmed.find(marker) {
            end = end.min(at);
        }
    }
    let text = trimmed[..end].trim();
    (!text.is_empty()).then(|| text.to_string())
}

fn keyword(text: &str) -> String {
    text.split_whitespace().next().unwrap_or_default().to_ascii_lowercase()
}

fn unquote(word: &str) -> &str {
    word.trim_matches(|c| c == '"' || c == '\'')
}

/// The argument of an `.include` line, which may hold spaces inside quotes.
fn include_argument(text: &str) -> Option<String> {
    let rest = text.trim_start()[keyword(text).len()..].trim();
    let path = if rest.starts_with('"') || rest.starts_with('\'') {
        let quote = rest.chars().next()?;
        let close = rest[1..].find(quote)?;
        rest[1..1 + close].to_string()
    } else {
        rest.split_whitespace().next()?.to_string()
    };
    (!path.is_empty()).then_some(path)
}

/// Reads every section of a model library such as sky130.lib.spice.
pub fn read_library(path: &Path) -> Result<Vec<Section>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read model library {}", path.display()))?;
    parse_library(&text, path)
}

pub fn parse_library(text: &str, path: &Path) -> Result<Vec<Section>> {
    let folder = path.parent().unwrap_or(Path::new("."));
    let here = |line: usize| format!("{} line {line}", path.display());
    let mut sections: Vec<Section> = Vec::new();
    let mut open: Option<Section> = None;
    for (line, raw) in logical_lines(text) {
        let Some(text) = statement(&raw) else { continue };
        let words: Vec<&str> = text.split_whitespace().collect();
        match keyword(&text).as_str() {
            ".lib" if words.len() == 2 => {
                if let Some(section) = &open {
                    bail!("{}: section {} opens inside section {} of line {}, whose .endl is missing", here(line), words[1], section.name, section.line);
                }
                let name = words[1].to_ascii_lowercase();
                if let Some(first) = sections.iter().find(|s| s.name == name) {
                    bail!("{}: section {name} is defined again (first at line {})", here(line), first.line);
                }
                open = Some(Section { name, line, entries: vec![] });
            }
            ".lib" => bail!("{}: '{text}' reads another library inside a section; only .param and .include are expected", here(line)),
            ".endl" => {
                let section = open.take().ok_or_else(|| anyhow!("{}: .endl outside any section", here(line)))?;
                if let Some(name) = words.get(1) {
                    if !name.eq_ignore_ascii_case(&section.name) {
                        bail!("{}: .endl {name} closes section {} of line {}", here(line), section.name, section.line);
                    }
                }
                sections.push(section);
            }
            ".param" => {
                let section = open.as_mut().ok_or_else(|| anyhow!("{}: .param outside any section", here(line)))?;
                let names: Vec<String> = assignments(&text[6..]).with_context(|| here(line))?.into_iter().map(|(name, _)| name).collect();
                for name in &names {
                    let earlier = section.entries.iter().find_map(|entry| match entry {
                        Entry::Param { line, names, .. } if names.contains(name) => Some(*line),
                        _ => None,
                    });
                    if let Some(earlier) = earlier {
                        bail!("{}: parameter {name} is given twice in section {} (first at line {earlier})", here(line), section.name);
                    }
                }
                section.entries.push(Entry::Param { line, text: text.clone(), names });
            }
            ".include" | ".inc" => {
                let section = open.as_mut().ok_or_else(|| anyhow!("{}: .include outside any section", here(line)))?;
                let written = include_argument(&text).ok_or_else(|| anyhow!("{}: .include names no file", here(line)))?;
                let path = normalise(&folder.join(&written));
                section.entries.push(Entry::Include { line, written, path });
            }
            _ => bail!("{}: unexpected statement '{text}'; a section holds only .param and .include", here(line)),
        }
    }
    if let Some(section) = open {
        bail!("{}: section {} has no .endl", here(section.line), section.name);
    }
    if sections.is_empty() {
        bail!("{} defines no .lib section", path.display());
    }
    Ok(sections)
}

/// Joins `..` and `.` without following links, so a kit path stays as the kit names it.
pub fn normalise(path: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for part in path.components() {
        match part {
            std::path::Component::ParentDir => {
                if !out.pop() {
                    out.push("..");
                }
            }
            std::path::Component::CurDir => {}
            other => out.push(other.as_os_str()),
        }
    }
    out
}

/// Name and expression of each assignment in the body of a `.param` statement.
pub fn assignments(body: &str) -> Result<Vec<(String, String)>> {
    let bytes = body.as_bytes();
    let mut starts: Vec<(usize, usize, String)> = Vec::new();
    let mut depth = 0i32;
    let mut index = 0;
    while index < bytes.len() {
        let c = bytes[index] as char;
        match c {
            '(' | '{' => depth += 1,
            ')' | '}' => depth -= 1,
            _ => {}
        }
        let word_start = c.is_ascii_alphabetic() || c == '_';
        let follows_word = index > 0 && {
            let p = bytes[index - 1] as char;
            p.is_ascii_alphanumeric() || p == '_' || p == '.'
        };
        if depth == 0 && word_start && !follows_word {
            let mut end = index;
            while end < bytes.len() && ((bytes[end] as char).is_ascii_alphanumeric() || bytes[end] == b'_') {
                end += 1;
            }
            let mut at = end;
            while at < bytes.len() && (bytes[at] as char).is_whitespace() {
                at += 1;
            }
            if at < bytes.len() && bytes[at] == b'=' && bytes.get(at + 1) != Some(&b'=') {
                starts.push((index, at + 1, body[index..end].to_ascii_lowercase()));
                index = at + 1;
                continue;
            }
            index = end;
            continue;
        }
        index += 1;
    }
    if depth != 0 {
        bail!("unbalanced brackets in '.param{body}'");
    }
    if starts.is_empty() {
        bail!("'.param{body}' assigns nothing");
    }
    if !body[..starts[0].0].trim().is_empty() {
        bail!("'.param{body}' starts with '{}', which is no assignment", body[..starts[0].0].trim());
    }
    let mut out = Vec::new();
    for (k, (_, value_start, name)) in starts.iter().enumerate() {
        let value_end = starts.get(k + 1).map_or(body.len(), |next| next.0);
        let value = body[*value_start..value_end].trim();
        if value.is_empty() {
            bail!("parameter {name} has no value in '.param{body}'");
        }
        out.push((name.clone(), value.to_string()));
    }
    Ok(out)
}

// expansion

pub fn k_name(section: &str) -> String {
    format!("K{section}")
}

pub fn a_name(section: &str) -> String {
    format!("A{section}")
}

/// The parameter that the second sigma reading changes in a section, if any.
pub fn sigma_parameter(section: &Section) -> Option<&'static str> {
    let switch_on = |switch: &str| {
        section.entries.iter().any(|entry| match entry {
            Entry::Param { text, .. } => assignments(&text[6..])
                .map(|list| list.iter().any(|(name, value)| name == switch && value.trim() == "1"))
                .unwrap_or(false),
            _ => false,
        })
    };
    if switch_on("mc_mm_switch") {
        Some("mismatch_factor")
    } else if switch_on("mc_pr_switch") {
        Some("process_mc_factor")
    } else {
        None
    }
}

/// The explicit-include deck of a section: its own lines with absolute paths. With `second`,
/// the sigma parameter takes the value of the second reading and the deck says so.
pub fn expand(library: &Path, section: &Section, second: bool) -> Result<String> {
    let mut out = format!("* {} expanded from section {} of {}\n", k_name(&section.name), section.name, library.display());
    let parameter = if second {
        let name = sigma_parameter(section).ok_or_else(|| anyhow!("section {} switches no Monte Carlo draw, so it has no second sigma reading", section.name))?;
        out.push_str(&format!("* second sigma reading: {name} is {SECOND_READING} here where the kit has 1, so that the kit's value is read as three sigma\n"));
        Some(name)
    } else {
        None
    };
    let mut replaced = false;
    for entry in &section.entries {
        match entry {
            Entry::Param { text, names, line } => match parameter {
                Some(name) if names.iter().any(|n| n == name) => {
                    if names.len() != 1 {
                        bail!("{} line {line}: {name} shares its .param line with other parameters", library.display());
                    }
                    out.push_str(&format!(".param {name}={SECOND_READING}\n"));
                    replaced = true;
                }
                _ => {
                    out.push_str(text);
                    out.push('\n');
                }
            },
            Entry::Include { path, .. } => out.push_str(&format!(".include \"{}\"\n", path.display())),
        }
    }
    if let (Some(name), false) = (parameter, replaced) {
        bail!("section {} has no .param line for {name}", section.name);
    }
    Ok(out)
}

pub fn single_lib(library: &Path, section: &str) -> String {
    format!("* {} as one .lib line\n.lib \"{}\" {section}\n", a_name(section), library.display())
}

// flattening

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Number(f64),
    Text(String),
}

impl Value {
    fn render(&self) -> String {
        match self {
            Value::Number(value) => format!("{value:e}"),
            Value::Text(text) => text.clone(),
        }
    }
}

#[derive(Clone, Debug)]
pub struct Statement {
    /// normalised text; a top-level parameter is `.param name=value` with its value evaluated
    pub text: String,
    pub file: usize,
    pub line: usize,
    /// the file that the section itself names and that led here; None for the section's own lines
    pub source: Option<usize>,
}

#[derive(Clone, Debug, Default)]
pub struct Flat {
    pub files: Vec<PathBuf>,
    pub statements: Vec<Statement>,
    pub parameters: BTreeMap<String, (Value, usize)>,
    /// `.param` lines that assign nothing, by file and line
    pub empty_params: Vec<(usize, usize)>,
}

impl Flat {
    pub fn origin(&self, statement: &Statement) -> String {
        format!("{} line {}", self.files[statement.file].display(), statement.line)
    }
}

/// Reads a deck with its includes and `.lib` references recursively, each relative path against
/// the file that names it, and evaluates the top-level parameters in order.
pub fn flatten(deck: &Path) -> Result<Flat> {
    let text = std::fs::read_to_string(deck).with_context(|| format!("cannot read {}", deck.display()))?;
    flatten_text(deck, &text)
}

/// Flattens the text of a deck as if it stood at `deck`, which need not exist yet.
pub fn flatten_text(deck: &Path, text: &str) -> Result<Flat> {
    let mut flat = Flat::default();
    let mut state = Walk { stack: vec![], depth: 0, libraries: HashMap::new() };
    let deck = std::path::absolute(deck).with_context(|| format!("cannot form an absolute path from {}", deck.display()))?;
    state.file(&mut flat, &deck, text, None, true)?;
    if state.depth != 0 {
        bail!("{}: a .subckt is not closed by .ends", deck.display());
    }
    Ok(flat)
}

struct Walk {
    stack: Vec<PathBuf>,
    depth: usize,
    libraries: HashMap<PathBuf, Vec<Section>>,
}

impl Walk {
    fn file(&mut self, flat: &mut Flat, path: &Path, text: &str, source: Option<usize>, own: bool) -> Result<()> {
        self.stack.push(path.to_path_buf());
        flat.files.push(path.to_path_buf());
        let file = flat.files.len() - 1;
        let lines: Vec<(usize, String)> = logical_lines(text).into_iter().filter_map(|(n, l)| statement(&l).map(|s| (n, s))).collect();
        self.lines(flat, path, file, &lines, source, own)?;
        self.stack.pop();
        Ok(())
    }

    fn lines(&mut self, flat: &mut Flat, path: &Path, file: usize, lines: &[(usize, String)], source: Option<usize>, own: bool) -> Result<()> {
        let folder = path.parent().unwrap_or(Path::new("/")).to_path_buf();
        let here = |line: usize| format!("{} line {line}", path.display());
        for (line, text) in lines {
            let line = *line;
            match keyword(text).as_str() {
                ".include" | ".inc" => {
                    let written = include_argument(text).ok_or_else(|| anyhow!("{}: .include names no file", here(line)))?;
                    let target = normalise(&folder.join(&written));
                    if let Some(at) = self.stack.iter().position(|p| p == &target) {
                        let cycle: Vec<String> = self.stack[at..].iter().chain([&target]).map(|p| p.display().to_string()).collect();
                        bail!("{}: include cycle: {}", here(line), cycle.join(" -> "));
                    }
                    let body = std::fs::read_to_string(&target).with_context(|| format!("{}: cannot read included file {}", here(line), target.display()))?;
                    let next = if own { Some(flat.files.len()) } else { source };
                    self.file(flat, &target, &body, next, false)?;
                }
                ".lib" => {
                    let words: Vec<&str> = text.split_whitespace().collect();
                    if words.len() != 3 {
                        bail!("{}: '{text}' is a section definition inside a deck; only '.lib FILE SECTION' can be read here", here(line));
                    }
                    let target = normalise(&folder.join(unquote(words[1])));
                    if !self.libraries.contains_key(&target) {
                        let sections = read_library(&target).with_context(|| format!("{}: .lib reference", here(line)))?;
                        self.libraries.insert(target.clone(), sections);
                    }
                    let name = words[2].to_ascii_lowercase();
                    let section = self.libraries[&target]
                        .iter()
                        .find(|s| s.name == name)
                        .cloned()
                        .ok_or_else(|| anyhow!("{}: {} has no section {name}", here(line), target.display()))?;
                    if self.stack.contains(&target) {
                        bail!("{}: include cycle: {} reads its own section {name}", here(line), target.display());
                    }
                    self.stack.push(target.clone());
                    flat.files.push(target.clone());
                    let library = flat.files.len() - 1;
                    let body: Vec<(usize, String)> = section
                        .entries
                        .iter()
                        .map(|entry| match entry {
                            Entry::Param { line, text, .. } => (*line, text.clone()),
                            Entry::Include { line, written, .. } => (*line, format!(".include \"{written}\"")),
                        })
                        .collect();
                    self.lines(flat, &target, library, &body, source, own)?;
                    self.stack.pop();
                }
                ".endl" => bail!("{}: .endl outside a section", here(line)),
                ".subckt" => {
                    self.depth += 1;
                    self.push(flat, normalised(text), file, line, source);
                }
                ".ends" => {
                    if self.depth == 0 {
                        bail!("{}: .ends without .subckt", here(line));
                    }
                    self.depth -= 1;
                    self.push(flat, normalised(text), file, line, source);
                }
                ".param" if self.depth == 0 && text[6..].trim().is_empty() => {
                    // the kit has such a line where a file lacks its preres parameters
                    flat.empty_params.push((file, line));
                    self.push(flat, ".param".into(), file, line, source);
                }
                ".param" if self.depth == 0 => {
                    for (name, expression) in assignments(&text[6..]).with_context(|| here(line))? {
                        if let Some((_, first)) = flat.parameters.get(&name) {
                            let first = &flat.statements[*first];
                            bail!("{}: parameter {name} is given twice (first at {})", here(line), flat.origin(first));
                        }
                        let value = evaluate(&expression, &flat.parameters);
                        self.push(flat, format!(".param {name}={}", value.render()), file, line, source);
                        flat.parameters.insert(name, (value, flat.statements.len() - 1));
                    }
                }
                _ => self.push(flat, normalised(text), file, line, source),
            }
        }
        Ok(())
    }

    fn push(&self, flat: &mut Flat, text: String, file: usize, line: usize, source: Option<usize>) {
        flat.statements.push(Statement { text, file, line, source });
    }
}

/// Lower case, one space between words and none around `=`.
pub fn normalised(text: &str) -> String {
    let lower = text.to_ascii_lowercase();
    let joined = lower.split_whitespace().collect::<Vec<_>>().join(" ");
    joined.replace(" =", "=").replace("= ", "=")
}

// parameter expressions

const RANDOM: [&str; 6] = ["gauss", "agauss", "unif", "aunif", "limit", "rand"];

/// The value of an expression over the parameters known so far, or its normalised text where it
/// draws a random number or names a parameter with no numeric value.
pub fn evaluate(expression: &str, known: &BTreeMap<String, (Value, usize)>) -> Value {
    let mut parser = Parser { tokens: tokenize(expression), at: 0, known };
    let value = if parser.tokens.is_ok() { parser.sum().ok() } else { None };
    match value {
        Some(value) if parser.done() && value.is_finite() => Value::Number(value),
        _ => Value::Text(expression.to_ascii_lowercase().split_whitespace().collect::<String>()),
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Number(f64),
    Name(String),
    Symbol(String),
}

/// Decimal exponent of a SPICE scale suffix; mil is given apart.
fn scale(suffix: &str) -> Option<i32> {
    let lower = suffix.to_ascii_lowercase();
    if lower.starts_with("meg") {
        return Some(6);
    }
    Some(match lower.chars().next() {
        None => 0,
        Some('t') => 12,
        Some('g') => 9,
        Some('k') => 3,
        Some('m') => -3,
        Some('u') => -6,
        Some('n') => -9,
        Some('p') => -12,
        Some('f') => -15,
        Some('a') => -18,
        Some(_) => return None,
    })
}

fn tokenize(text: &str) -> std::result::Result<Vec<Token>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_whitespace() || c == '{' || c == '}' || c == '\'' {
            i += 1;
        } else if c.is_ascii_digit() || (c == '.' && chars.get(i + 1).is_some_and(|d| d.is_ascii_digit())) {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_digit() || chars[i] == '.') {
                i += 1;
            }
            if i < chars.len() && (chars[i] == 'e' || chars[i] == 'E') {
                let mut j = i + 1;
                if j < chars.len() && (chars[j] == '+' || chars[j] == '-') {
                    j += 1;
                }
                if j < chars.len() && chars[j].is_ascii_digit() {
                    i = j;
                    while i < chars.len() && chars[i].is_ascii_digit() {
                        i += 1;
                    }
                }
            }
            let digits: String = chars[start..i].iter().collect();
            let suffix_start = i;
            while i < chars.len() && chars[i].is_ascii_alphabetic() {
                i += 1;
            }
            let suffix: String = chars[suffix_start..i].iter().collect();
            // decimal exponents keep 1.5f exactly the double that 1.5e-15 is
            let value = if suffix.to_ascii_lowercase().starts_with("mil") {
                digits.parse::<f64>().map(|v| v * 25.4e-6)
            } else {
                let exponent = scale(&suffix).ok_or_else(|| format!("unknown scale suffix {suffix}"))?;
                let (mantissa, own) = match digits.find(['e', 'E']) {
                    Some(at) => (&digits[..at], digits[at + 1..].parse::<i32>().map_err(|_| "bad exponent".to_string())?),
                    None => (digits.as_str(), 0),
                };
                format!("{mantissa}e{}", own + exponent).parse::<f64>()
            };
            tokens.push(Token::Number(value.map_err(|_| format!("bad number {digits}"))?));
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            tokens.push(Token::Name(chars[start..i].iter().collect::<String>().to_ascii_lowercase()));
        } else {
            let two: String = chars[i..(i + 2).min(chars.len())].iter().collect();
            if two == "**" {
                tokens.push(Token::Symbol("^".into()));
                i += 2;
            } else if "+-*/^(),".contains(c) {
                tokens.push(Token::Symbol(c.to_string()));
                i += 1;
            } else {
                return Err(format!("unexpected character {c}"));
            }
        }
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: std::result::Result<Vec<Token>, String>,
    at: usize,
    known: &'a BTreeMap<String, (Value, usize)>,
}

type Eval = std::result::Result<f64, ()>;

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.as_ref().ok()?.get(self.at)
    }

    fn done(&self) -> bool {
        self.peek().is_none()
    }

    fn symbol(&mut self, symbol: &str) -> bool {
        if self.peek() == Some(&Token::Symbol(symbol.into())) {
            self.at += 1;
            true
        } else {
            false
        }
    }

    fn sum(&mut self) -> Eval {
        let mut value = self.product()?;
        loop {
            if self.symbol("+") {
                value += self.product()?;
            } else if self.symbol("-") {
                value -= self.product()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn product(&mut self) -> Eval {
        let mut value = self.unary()?;
        loop {
            if self.symbol("*") {
                value *= self.unary()?;
            } else if self.symbol("/") {
                value /= self.unary()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn unary(&mut self) -> Eval {
        if self.symbol("-") {
            return Ok(-self.unary()?);
        }
        if self.symbol("+") {
            return self.unary();
        }
        let base = self.atom()?;
        if self.symbol("^") {
            return Ok(base.powf(self.unary()?));
        }
        Ok(base)
    }

    fn atom(&mut self) -> Eval {
        let token = self.peek().cloned().ok_or(())?;
        self.at += 1;
        match token {
            Token::Number(value) => Ok(value),
            Token::Symbol(s) if s == "(" => {
                let value = self.sum()?;
                if !self.symbol(")") {
                    return Err(());
                }
                Ok(value)
            }
            Token::Name(name) if self.symbol("(") => {
                let mut arguments = vec![self.sum()?];
                while self.symbol(",") {
                    arguments.push(self.sum()?);
                }
                if !self.symbol(")") || RANDOM.contains(&name.as_str()) {
                    return Err(());
                }
                function(&name, &arguments)
            }
            Token::Name(name) => match self.known.get(&name) {
                Some((Value::Number(value), _)) => Ok(*value),
                _ => Err(()),
            },
            Token::Symbol(_) => Err(()),
        }
    }
}

fn function(name: &str, arguments: &[f64]) -> Eval {
    let one = |f: fn(f64) -> f64| if arguments.len() == 1 { Ok(f(arguments[0])) } else { Err(()) };
    match name {
        "exp" => one(f64::exp),
        "sqrt" => one(f64::sqrt),
        "abs" => one(f64::abs),
        "ln" | "log" => one(f64::ln),
        "log10" => one(f64::log10),
        "sin" => one(f64::sin),
        "cos" => one(f64::cos),
        "tan" => one(f64::tan),
        "atan" => one(f64::atan),
        "min" if arguments.len() == 2 => Ok(arguments[0].min(arguments[1])),
        "max" if arguments.len() == 2 => Ok(arguments[0].max(arguments[1])),
        "pow" | "pwr" if arguments.len() == 2 => Ok(arguments[0].powf(arguments[1])),
        _ => Err(()),
    }
}

// comparison

#[derive(Clone, Debug, Default, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct TextResult {
    pub statements: usize,
    pub parameters: usize,
    pub files: usize,
    /// the first difference, with the origin of each side
    pub difference: Option<String>,
}

/// Compares the flattened text of an expanded deck with that of its single .lib form.
pub fn compare_text(k: &Flat, a: &Flat) -> TextResult {
    let mut result = TextResult { statements: k.statements.len(), parameters: k.parameters.len(), files: k.files.len(), difference: None };
    for (index, pair) in k.statements.iter().zip(&a.statements).enumerate() {
        if pair.0.text != pair.1.text {
            result.difference = Some(format!(
                "statement {index} differs: '{}' ({}) against '{}' ({})",
                clip(&pair.0.text),
                k.origin(pair.0),
                clip(&pair.1.text),
                a.origin(pair.1)
            ));
            return result;
        }
    }
    if k.statements.len() != a.statements.len() {
        let (longer, flat, name) = if k.statements.len() > a.statements.len() { (&k.statements, k, "expanded") } else { (&a.statements, a, "single .lib") };
        let extra = &longer[k.statements.len().min(a.statements.len())];
        result.difference = Some(format!(
            "{} statements against {}; the {name} form goes on with '{}' ({})",
            k.statements.len(),
            a.statements.len(),
            clip(&extra.text),
            flat.origin(extra)
        ));
    }
    result
}

/// Differences in evaluated parameters between two flattened decks, as (name, first, second).
pub fn parameter_differences(first: &Flat, second: &Flat) -> Vec<(String, String, String)> {
    let names: BTreeSet<&String> = first.parameters.keys().chain(second.parameters.keys()).collect();
    let show = |flat: &Flat, name: &str| flat.parameters.get(name).map_or("(absent)".to_string(), |(value, _)| value.render());
    names
        .into_iter()
        .filter(|name| first.parameters.get(*name).map(|p| &p.0) != second.parameters.get(*name).map(|p| &p.0))
        .map(|name| (name.clone(), show(first, name), show(second, name)))
        .collect()
}

/// The statements of two decks differ only in the value of one parameter.
pub fn differs_only_in(first: &Flat, second: &Flat, parameter: &str) -> Result<()> {
    if first.statements.len() != second.statements.len() {
        bail!("{} statements against {}", first.statements.len(), second.statements.len());
    }
    let prefix = format!(".param {parameter}=");
    for (one, two) in first.statements.iter().zip(&second.statements) {
        if one.text != two.text && !(one.text.starts_with(&prefix) && two.text.starts_with(&prefix)) {
            bail!("'{}' ({}) against '{}' ({})", clip(&one.text), first.origin(one), clip(&two.text), second.origin(two));
        }
    }
    let differences = parameter_differences(first, second);
    match differences.as_slice() {
        [(name, _, _)] if name == parameter => Ok(()),
        _ => bail!("expected {parameter} alone to differ, found {differences:?}"),
    }
}

fn clip(text: &str) -> String {
    if text.len() > 100 {
        let mut end = 100;
        while !text.is_char_boundary(end) {
            end -= 1;
        }
        format!("{}...", &text[..end])
    } else {
        text.to_string()
    }
}

// which devices read which file

/// Subcircuits and top-level models, with the section files that each reads: the file that
/// defines it, files that define a parameter it reads (through other parameters too), and the
/// files read by the subcircuits and models it instantiates.
#[derive(Clone, Debug, Default)]
pub struct Readers {
    pub devices: BTreeMap<String, BTreeSet<Option<usize>>>,
}

pub fn readers(flat: &Flat) -> Readers {
    let mut bodies: BTreeMap<String, (Option<usize>, Vec<String>)> = BTreeMap::new();
    let mut params: HashMap<String, (Option<usize>, String)> = HashMap::new();
    let mut current: Option<String> = None;
    for statement in &flat.statements {
        let text = &statement.text;
        let word = keyword(text);
        match (word.as_str(), &current) {
            (".subckt", None) => {
                let name = text.split_whitespace().nth(1).unwrap_or_default().to_string();
                bodies.entry(name.clone()).or_insert((statement.source, vec![]));
                current = Some(name);
            }
            (".ends", Some(_)) => current = None,
            (_, Some(name)) => bodies.get_mut(name).expect("open subckt").1.push(text.clone()),
            (".model", None) => {
                let name = text.split_whitespace().nth(1).unwrap_or_default().to_string();
                bodies.entry(name).or_insert((statement.source, vec![])).1.push(text.clone());
            }
            (".param", None) => {
                if let Some((name, value)) = text.get(7..).unwrap_or_default().split_once('=') {
                    params.insert(name.to_string(), (statement.source, value.to_string()));
                }
            }
            _ => {}
        }
    }
    let words = |text: &str| -> BTreeSet<String> {
        text.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '.')).filter(|w| !w.is_empty()).map(String::from).collect()
    };
    let mut param_files: HashMap<String, BTreeSet<Option<usize>>> = HashMap::new();
    fn param_closure(
        name: &str,
        params: &HashMap<String, (Option<usize>, String)>,
        memo: &mut HashMap<String, BTreeSet<Option<usize>>>,
        words: &dyn Fn(&str) -> BTreeSet<String>,
    ) -> BTreeSet<Option<usize>> {
        if let Some(done) = memo.get(name) {
            return done.clone();
        }
        memo.insert(name.to_string(), BTreeSet::new());
        let mut out = BTreeSet::new();
        if let Some((source, value)) = params.get(name) {
            out.insert(*source);
            for word in words(value) {
                for part in word.split('.') {
                    if params.contains_key(part) {
                        out.extend(param_closure(part, params, memo, words));
                    }
                }
            }
        }
        memo.insert(name.to_string(), out.clone());
        out
    }
    let mut direct: BTreeMap<String, (BTreeSet<Option<usize>>, BTreeSet<String>)> = BTreeMap::new();
    for (name, (source, body)) in &bodies {
        let mut files = BTreeSet::from([*source]);
        let mut uses = BTreeSet::new();
        for line in body {
            for word in words(line) {
                if word != *name && bodies.contains_key(&word) {
                    uses.insert(word.clone());
                }
                for part in word.split('.') {
                    if params.contains_key(part) {
                        files.extend(param_closure(part, &params, &mut param_files, &words));
                    }
                }
            }
        }
        direct.insert(name.clone(), (files, uses));
    }
    let mut devices = BTreeMap::new();
    for name in direct.keys() {
        let mut files = BTreeSet::new();
        let mut seen = BTreeSet::from([name.clone()]);
        let mut queue = vec![name.clone()];
        while let Some(next) = queue.pop() {
            let (own, uses) = &direct[&next];
            files.extend(own.iter().copied());
            for used in uses {
                if seen.insert(used.clone()) {
                    queue.push(used.clone());
                }
            }
        }
        devices.insert(name.clone(), files);
    }
    Readers { devices }
}

impl Readers {
    /// Devices that read a file, by name.
    pub fn of(&self, source: Option<usize>) -> Vec<&str> {
        self.devices.iter().filter(|(_, files)| files.contains(&source)).map(|(name, _)| name.as_str()).collect()
    }

    /// Section files read by any of the named devices; an unknown name is an error.
    pub fn read_by(&self, names: &[String]) -> Result<BTreeSet<Option<usize>>> {
        let mut out = BTreeSet::new();
        for name in names {
            let files = self.devices.get(&name.to_ascii_lowercase()).ok_or_else(|| anyhow!("no subcircuit or model {name} in the model set"))?;
            out.extend(files.iter().copied());
        }
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-corners").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn write(folder: &Path, name: &str, text: &str) -> PathBuf {
        let path = folder.join(name);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, text).unwrap();
        path
    }

    const LIBRARY: &str = "* lib\n.lib tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.include sub/a.spice\n.include 'b.spice'\n.endl tt\n\n.lib tt_mm\n.param MC_MM_SWITCH=1\n.param mismatch_factor=1\n.include sub/a.spice\n.include b.spice\n.endl tt_mm\n\n.lib ss\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.include sub/a.spice\n.include c.spice\n.endl ss\n";

    fn kit(name: &str) -> (PathBuf, PathBuf) {
        let folder = scratch(name);
        write(&folder, "sub/a.spice", "* a\n.include \"../inner/d.spice\"\n.param rsh = {2*base} ; ohm\n.subckt resp r0 r1 w=1\n.param local=3\nr1 r0 r1 {rsh*w}\n.ends resp\n");
        write(&folder, "inner/d.spice", ".param base=50\n.model mcap c cj = {capf}\n");
        write(&folder, "b.spice", ".param capf = 1.5f\n");
        write(&folder, "c.spice", ".param capf = 2.5f\n");
        let library = write(&folder, "models.lib.spice", LIBRARY);
        (folder, library)
    }

    #[test]
    fn sections_keep_their_lines_and_resolve_paths() {
        let (folder, library) = kit("sections");
        let sections = read_library(&library).unwrap();
        assert_eq!(sections.iter().map(|s| s.name.as_str()).collect::<Vec<_>>(), ["tt", "tt_mm", "ss"]);
        let Entry::Include { path, written, .. } = &sections[0].entries[2] else { panic!() };
        assert_eq!(written, "sub/a.spice");
        assert_eq!(path, &folder.join("sub/a.spice"));
        let Entry::Include { written, .. } = &sections[0].entries[3] else { panic!() };
        assert_eq!(written, "b.spice");
    }

    #[test]
    fn garbled_libraries_fail_with_their_line() {
        let path = Path::new("/kit/nokit.lib.spice");
        let cases = [
            (".lib tt\n.include a.spice\n", "section tt has no .endl"),
            (".lib tt\n.lib ss\n.endl ss\n", "opens inside section tt"),
            (".lib tt\n.param x=1\n.param y=2 x=3\n.endl\n", "parameter x is given twice in section tt (first at line 2)"),
            (".lib tt\nr1 a b 1k\n.endl\n", "unexpected statement"),
            (".lib tt\n.endl ss\n", "closes section tt"),
            (".endl tt\n", ".endl outside any section"),
            (".lib tt\n.endl\n.lib tt\n.endl\n", "section tt is defined again"),
            ("* nothing\n", "defines no .lib section"),
            (".lib tt\n.param = 3\n.endl\n", "assigns nothing"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", parse_library(text, path).unwrap_err());
            assert!(error.contains(expected), "{text:?}: {error}");
        }
    }

    #[test]
    fn expansion_writes_the_section_with_absolute_paths() {
        let (folder, library) = kit("expand");
        let sections = read_library(&library).unwrap();
        let text = expand(&library, &sections[0], false).unwrap();
        assert!(text.starts_with("* Ktt expanded from section tt of "));
        assert!(text.contains(".param MC_MM_SWITCH=0\n.param mismatch_factor=1\n"));
        assert!(text.contains(&format!(".include \"{}\"\n", folder.join("b.spice").display())));
        assert!(expand(&library, &sections[0], true).unwrap_err().to_string().contains("no second sigma reading"));
        let second = expand(&library, &sections[1], true).unwrap();
        assert!(second.contains(".param mismatch_factor={1/3}\n") && second.contains("* second sigma reading: mismatch_factor"));
        assert!(!second.contains("mismatch_factor=1\n"));
    }

    #[test]
    fn expanded_and_single_lib_forms_flatten_alike() {
        let (folder, library) = kit("equal");
        let sections = read_library(&library).unwrap();
        let k = write(&folder, "out/Ktt.spice", &expand(&library, &sections[0], false).unwrap());
        let a = write(&folder, "out/Att.spice", &single_lib(&library, "tt"));
        let (k, a) = (flatten(&k).unwrap(), flatten(&a).unwrap());
        let result = compare_text(&k, &a);
        assert_eq!(result.difference, None);
        assert_eq!(result.parameters, 5);
        assert!(k.statements.iter().any(|s| s.text == ".param rsh=1e2"), "{:?}", k.statements);
        assert!(k.statements.iter().any(|s| s.text == ".model mcap c cj={capf}"));

        // a wrong file in the expanded deck is named with both origins
        let wrong = expand(&library, &sections[0], false).unwrap().replace("b.spice", "c.spice");
        let k_wrong = flatten(&write(&folder, "out/Kbad.spice", &wrong)).unwrap();
        let difference = compare_text(&k_wrong, &a).difference.unwrap();
        assert!(difference.contains(".param capf=2.5e-15") && difference.contains("c.spice line 1") && difference.contains("b.spice line 1"), "{difference}");
        assert_eq!(parameter_differences(&k_wrong, &a), vec![("capf".into(), "2.5e-15".into(), "1.5e-15".into())]);

        // the second reading differs in its sigma parameter alone
        let second = flatten(&write(&folder, "out/Ktt_mm2.spice", &expand(&library, &sections[1], true).unwrap())).unwrap();
        let first = flatten(&write(&folder, "out/Att_mm.spice", &single_lib(&library, "tt_mm"))).unwrap();
        differs_only_in(&second, &first, "mismatch_factor").unwrap();
        assert!(differs_only_in(&k_wrong, &a, "mismatch_factor").is_err());
    }

    #[test]
    fn flattening_fails_on_bad_includes() {
        let folder = scratch("bad");
        write(&folder, "one.spice", ".include two.spice\n");
        write(&folder, "two.spice", ".include \"one.spice\"\n");
        let error = format!("{:#}", flatten(&folder.join("one.spice")).unwrap_err());
        assert!(error.contains("two.spice line 1: include cycle: ") && error.contains("one.spice -> "), "{error}");

        write(&folder, "missing.spice", "* deck\n.include nokit/models.spice\n");
        let error = format!("{:#}", flatten(&folder.join("missing.spice")).unwrap_err());
        assert!(error.contains("missing.spice line 2: cannot read included file") && error.contains("nokit/models.spice"), "{error}");

        write(&folder, "twice.spice", ".param x=1\n.include twice_b.spice\n");
        write(&folder, "twice_b.spice", "* b\n.param y=2 x = 3\n");
        let error = format!("{:#}", flatten(&folder.join("twice.spice")).unwrap_err());
        assert!(error.contains("twice_b.spice line 2: parameter x is given twice (first at") && error.contains("twice.spice line 1"), "{error}");

        write(&folder, "nosection.spice", ".lib models.lib tt\n");
        write(&folder, "models.lib", ".lib ss\n.endl\n");
        let error = format!("{:#}", flatten(&folder.join("nosection.spice")).unwrap_err());
        assert!(error.contains("has no section tt"), "{error}");

        write(&folder, "empty.spice", "* a\n.param\n.param x=1\n");
        let flat = flatten(&folder.join("empty.spice")).unwrap();
        assert_eq!((flat.empty_params.clone(), flat.statements[0].text.as_str()), (vec![(0, 2)], ".param"));

        write(&folder, "open.spice", ".subckt a x\nr1 x 0 1\n");
        assert!(flatten(&folder.join("open.spice")).unwrap_err().to_string().contains("not closed"));
        assert!(flatten(&folder.join("absent.spice")).unwrap_err().to_string().contains("cannot read"));
    }

    #[test]
    fn local_parameters_may_repeat_a_global_name() {
        let folder = scratch("local");
        write(&folder, "deck.spice", ".param w=2\n.subckt r a b\n.param w=1\nr1 a b {w}\n.ends\n");
        let flat = flatten(&folder.join("deck.spice")).unwrap();
        assert_eq!(flat.parameters.len(), 1);
    }

    #[test]
    fn parameters_evaluate_with_suffixes_and_functions() {
        let mut known = BTreeMap::new();
        known.insert("a".to_string(), (Value::Number(2.0), 0));
        known.insert("r".to_string(), (Value::Text("agauss(0,1,1)".into()), 1));
        assert_eq!(evaluate("{1/3}", &known), Value::Number(1.0 / 3.0));
        assert_eq!(evaluate("0.0483u", &known), Value::Number(0.0483e-6));
        assert_eq!(evaluate("3meg", &known), Value::Number(3e6));
        assert_eq!(evaluate("{1.0+a*0.5} - 2**2", &known), Value::Number(-2.0));
        assert_eq!(evaluate("-a^2", &known), Value::Number(-4.0));
        assert_eq!(evaluate("max(a, 3)*exp(0)", &known), Value::Number(3.0));
        assert_eq!(evaluate("1 + a*AGAUSS(0, 1, 1)", &known), Value::Text("1+a*agauss(0,1,1)".into()));
        assert_eq!(evaluate("r*2", &known), Value::Text("r*2".into()));
        assert_eq!(evaluate("nosuch+1", &known), Value::Text("nosuch+1".into()));
        assert_eq!(evaluate("1 2", &known), Value::Text("12".into()));
        assert_eq!(evaluate("2x", &known), Value::Text("2x".into()));
    }

    #[test]
    fn assignments_split_expressions_with_spaces() {
        let list = assignments(" sw_a = {1.0+c*0.0} + f*s*AGAUSS(0,0.0475,1) b=2").unwrap();
        assert_eq!(list, vec![("sw_a".into(), "{1.0+c*0.0} + f*s*AGAUSS(0,0.0475,1)".into()), ("b".into(), "2".into())]);
        assert_eq!(assignments(" x = max(a, b) y={a==b}").unwrap()[1], ("y".into(), "{a==b}".into()));
        assert!(assignments(" x = (1").is_err());
        assert!(assignments(" stray x=1").is_err());
        assert!(assignments(" x= y=2").is_err());
    }

    #[test]
    fn comments_and_continuations_are_read_as_ngspice_does() {
        let lines = logical_lines("* title\n.param\n* between\n\n+ a = 1 ; one\n+ b = 2\nr1 a b 1k $ note\n");
        assert_eq!(lines[1], (2, ".param  a = 1 ; one  b = 2".into()));
        assert_eq!(statement(&lines[1].1).unwrap(), ".param  a = 1");
        assert_eq!(lines[2], (3, "* between".into()));
        assert_eq!(lines[4], (7, "r1 a b 1k $ note".into()));
        assert_eq!(statement("r1 a b 1k $ note").unwrap(), "r1 a b 1k");
        assert_eq!(statement("  * comment"), None);
    }

    #[test]
    fn readers_follow_parameters_and_instances() {
        let (folder, library) = kit("readers");
        let sections = read_library(&library).unwrap();
        let k = flatten(&write(&folder, "out/Ktt.spice", &expand(&library, &sections[0], false).unwrap())).unwrap();
        let readers = readers(&k);
        let file = |name: &str| Some(k.files.iter().position(|p| p.ends_with(name)).unwrap());
        // resp reads rsh from a.spice, which reads base from d.spice through the include in a.spice
        assert_eq!(readers.of(file("sub/a.spice")), vec!["mcap", "resp"]);
        assert_eq!(readers.of(file("b.spice")), vec!["mcap"]);
        assert_eq!(readers.read_by(&["RESP".into()]).unwrap(), BTreeSet::from([file("sub/a.spice")]));
        assert!(readers.read_by(&["nosuch".into()]).is_err());
    }
}
