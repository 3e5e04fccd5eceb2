pub mod corners;
pub mod logic;
pub mod model;
pub mod tables;

use std::collections::HashSet;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use self::model::{
    Cell, Header, Library, OperatingConditions, PgPin, Pin, Power, Table, TableTemplate,
    Thresholds, Timing,
};

// kit layout

#[derive(Clone, Debug, PartialEq)]
pub struct KitPaths {
    pub root: PathBuf,
    pub model_lib: PathBuf,
    pub cell_spice: PathBuf,
    pub liberty_dir: PathBuf,
}

impl KitPaths {
    pub fn from_env() -> Result<Self> {
        Self::from_variable(std::env::var_os("PDK_ROOT"))
    }

    fn from_variable(root: Option<std::ffi::OsString>) -> Result<Self> {
        let root = root.filter(|value| !value.is_empty()).ok_or_else(|| {
            anyhow!("PDK_ROOT is not set; it must name the directory that holds sky130A")
        })?;
        Self::from_root(Path::new(&root))
    }

    pub fn from_root(root: &Path) -> Result<Self> {
        let kit = root.join("sky130A");
        let paths = KitPaths {
            root: root.to_path_buf(),
            model_lib: kit.join("libs.tech/combined/sky130.lib.spice"),
            cell_spice: kit.join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
            liberty_dir: kit.join("libs.ref/sky130_fd_sc_hd/lib"),
        };
        if !root.is_dir() {
            bail!("PDK root {} is not a directory", root.display());
        }
        for (what, path) in [
            ("model library", &paths.model_lib),
            ("cell netlist", &paths.cell_spice),
        ] {
            if !path.is_file() {
                bail!(
                    "{what} {} is missing under PDK root {}",
                    path.display(),
                    root.display()
                );
            }
        }
        if !paths.liberty_dir.is_dir() {
            bail!(
                "liberty directory {} is missing under PDK root {}",
                paths.liberty_dir.display(),
                root.display()
            );
        }
        Ok(paths)
    }

    /// The corner file is not checked here; `read_liberty` names it when it is missing.
    pub fn liberty(&self, corner: &str) -> PathBuf {
        self.liberty_dir
            .join(format!("sky130_fd_sc_hd__{corner}.lib"))
    }
}

// liberty syntax tree

#[derive(Debug)]
struct Group<'a> {
    kind: &'a str,
    args: &'a str,
    offset: usize,
    items: Vec<Item<'a>>,
}

#[derive(Debug)]
enum Item<'a> {
    Simple {
        name: &'a str,
        value: &'a str,
        offset: usize,
    },
    Complex {
        name: &'a str,
        args: &'a str,
        offset: usize,
    },
    Group(Group<'a>),
}

impl<'a> Group<'a> {
    fn name(&self) -> &'a str {
        unquote(self.args)
    }

    fn simple(&self, key: &str) -> Option<(&'a str, usize)> {
        self.items.iter().find_map(|item| match item {
            Item::Simple {
                name,
                value,
                offset,
            } if *name == key => Some((*value, *offset)),
            _ => None,
        })
    }

    fn complex(&self, key: &str) -> Option<(&'a str, usize)> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name, args, offset } if *name == key => Some((*args, *offset)),
            _ => None,
        })
    }

    fn groups(&self) -> impl Iterator<Item = &Group<'a>> {
        self.items.iter().filter_map(|item| match item {
            Item::Group(group) => Some(group),
            _ => None,
        })
    }

    fn group(&self, kind: &str) -> Option<&Group<'a>> {
        self.groups().find(|group| group.kind == kind)
    }
}

fn unquote(text: &str) -> &str {
    let text = text.trim();
    text.strip_prefix('"')
        .and_then(|inner| inner.strip_suffix('"'))
        .unwrap_or(text)
}

fn line_of(text: &str, offset: usize) -> usize {
    text.as_bytes()[..offset.min(text.len())]
        .iter()
        .filter(|&&byte| byte == b'\n')
        .count()
        + 1
}

struct Parser<'a> {
    text: &'a str,
    bytes: &'a [u8],
    position: usize,
}

impl<'a> Parser<'a> {
    fn new(text: &'a str) -> Self {
        Parser {
            text,
            bytes: text.as_bytes(),
            position: 0,
        }
    }

    fn line(&self, offset: usize) -> usize {
        line_of(self.text, offset)
    }

    fn peek(&self) -> Option<u8> {
        self.bytes.get(self.position).copied()
    }

    // whitespace, comments and backslash line joins
    fn skip_space(&mut self) -> Result<()> {
        while let Some(byte) = self.peek() {
            if byte.is_ascii_whitespace() || (byte == b'\\' && self.at_line_join()) {
                self.position += 1;
            } else if self.bytes[self.position..].starts_with(b"/*") {
                let start = self.position;
                match self.text[start + 2..].find("*/") {
                    Some(end) => self.position = start + 2 + end + 2,
                    None => bail!("line {}: comment is never closed", self.line(start)),
                }
            } else {
                break;
            }
        }
        Ok(())
    }

    fn at_line_join(&self) -> bool {
        self.bytes[self.position + 1..]
            .iter()
            .find(|byte| !matches!(byte, b' ' | b'\t' | b'\r'))
            .is_none_or(|&byte| byte == b'\n')
    }

    fn word(&mut self) -> Result<&'a str> {
        let start = self.position;
        while let Some(byte) = self.peek() {
            if byte.is_ascii_whitespace() || b"(){}:;,\"\\".contains(&byte) {
                break;
            }
            self.position += 1;
        }
        if start == self.position {
            let found = self.peek().map_or("end of file".to_string(), |byte| {
                format!("'{}'", byte as char)
            });
            bail!("line {}: expected a name, found {found}", self.line(start));
        }
        Ok(&self.text[start..self.position])
    }

    // quoted string starting at the current quote; backslash escapes are kept
    fn skip_string(&mut self) -> Result<()> {
        let start = self.position;
        self.position += 1;
        while let Some(byte) = self.peek() {
            self.position += 1;
            match byte {
                b'"' => return Ok(()),
                b'\\' => self.position += 1,
                _ => {}
            }
        }
        bail!("line {}: string is never closed", self.line(start))
    }

    fn arguments(&mut self) -> Result<&'a str> {
        let open = self.position;
        self.position += 1;
        let mut depth = 1;
        while let Some(byte) = self.peek() {
            match byte {
                b'"' => {
                    self.skip_string()?;
                    continue;
                }
                b'(' => depth += 1,
                b')' => {
                    depth -= 1;
                    if depth == 0 {
                        self.position += 1;
                        return Ok(&self.text[open + 1..self.position - 1]);
                    }
                }
                b'{' | b'}' | b';' => break,
                _ => {}
            }
            self.position += 1;
        }
        bail!("line {}: '(' is never closed", self.line(open))
    }

    // value of `name : value ;` as written, up to the semicolon or end of line
    fn simple_value(&mut self, name: &str) -> Result<&'a str> {
        while matches!(self.peek(), Some(b' ' | b'\t')) {
            self.position += 1;
        }
        let start = self.position;
        while let Some(byte) = self.peek() {
            match byte {
                b'"' => {
                    self.skip_string()?;
                    continue;
                }
                b'\\' if self.at_line_join() => {}
                b';' | b'\n' | b'}' | b'{' => break,
                _ => {}
            }
            self.position += 1;
        }
        let value = self.text[start..self.position].trim();
        if value.is_empty() {
            bail!("line {}: attribute {name} has no value", self.line(start));
        }
        if self.peek() == Some(b';') {
            self.position += 1;
        }
        Ok(value)
    }

    fn statement(&mut self) -> Result<Item<'a>> {
        let offset = self.position;
        let name = self.word()?;
        self.skip_space()?;
        match self.peek() {
            Some(b':') => {
                self.position += 1;
                let value = self.simple_value(name)?;
                Ok(Item::Simple {
                    name,
                    value,
                    offset,
                })
            }
            Some(b'(') => {
                let args = self.arguments()?;
                while matches!(self.peek(), Some(b' ' | b'\t' | b'\r')) {
                    self.position += 1;
                }
                let before_brace = self.position;
                self.skip_space()?;
                match self.peek() {
                    Some(b'{') => {
                        self.position += 1;
                        let items = self.body(name, offset)?;
                        Ok(Item::Group(Group {
                            kind: name,
                            args,
                            offset,
                            items,
                        }))
                    }
                    Some(b';') => {
                        self.position += 1;
                        Ok(Item::Complex { name, args, offset })
                    }
                    _ => {
                        // a complex attribute may omit its semicolon at the end of a line
                        self.position = before_brace;
                        Ok(Item::Complex { name, args, offset })
                    }
                }
            }
            Some(byte) => bail!(
                "line {}: expected ':' or '(' after {name}, found '{}'",
                self.line(self.position),
                byte as char
            ),
            None => bail!("line {}: file ends after {name}", self.line(offset)),
        }
    }

    fn body(&mut self, kind: &str, opened: usize) -> Result<Vec<Item<'a>>> {
        let mut items = Vec::new();
        loop {
            self.skip_space()?;
            match self.peek() {
                Some(b'}') => {
                    self.position += 1;
                    return Ok(items);
                }
                Some(b';') => self.position += 1,
                Some(_) => items.push(self.statement()?),
                None => bail!(
                    "group {kind} opened at line {} is never closed (missing '}}')",
                    self.line(opened)
                ),
            }
        }
    }

    fn library(&mut self) -> Result<Group<'a>> {
        self.skip_space()?;
        if self.peek().is_none() {
            bail!("no library group found");
        }
        let group = match self.statement()? {
            Item::Group(group) if group.kind == "library" => group,
            _ => bail!("line 1: the file must open with a library group"),
        };
        self.skip_space()?;
        if self.peek().is_some() {
            bail!(
                "line {}: text after the closing brace of the library",
                self.line(self.position)
            );
        }
        Ok(group)
    }
}

// value conversion

fn split_arguments(args: &str) -> Vec<&str> {
    let mut parts = Vec::new();
    let mut start = 0;
    let mut in_string = false;
    let bytes = args.as_bytes();
    let mut index = 0;
    while index < bytes.len() {
        match bytes[index] {
            b'"' => in_string = !in_string,
            b'\\' if in_string => index += 1,
            b',' if !in_string => {
                parts.push(args[start..index].trim());
                start = index + 1;
            }
            _ => {}
        }
        index += 1;
    }
    let last = args[start..].trim();
    if !last.is_empty() || !parts.is_empty() {
        parts.push(last);
    }
    parts
}

fn numbers(args: &str) -> Result<Vec<f64>> {
    args.split(|c: char| c == ',' || c == '"' || c == '\\' || c.is_whitespace())
        .filter(|token| !token.is_empty())
        .map(|token| {
            token
                .parse::<f64>()
                .map_err(|_| anyhow!("'{token}' is not a number"))
        })
        .collect()
}

struct Builder<'a, 'b> {
    text: &'a str,
    templates: &'b [TableTemplate],
}

impl<'a, 'b> Builder<'a, 'b> {
    fn line(&self, offset: usize) -> usize {
        line_of(self.text, offset)
    }

    fn number(&self, name: &str, value: &str, offset: usize) -> Result<f64> {
        unquote(value).parse::<f64>().map_err(|_| {
            anyhow!(
                "line {}: {name} value {value} is not a number",
                self.line(offset)
            )
        })
    }

    fn optional_number(&self, group: &Group, name: &str) -> Result<Option<f64>> {
        group
            .simple(name)
            .map(|(value, offset)| self.number(name, value, offset))
            .transpose()
    }

    fn required_number(&self, group: &Group, name: &str, owner: &str) -> Result<f64> {
        self.optional_number(group, name)?
            .ok_or_else(|| anyhow!("line {}: {owner} has no {name}", self.line(group.offset)))
    }

    fn text(group: &Group, name: &str) -> Option<String> {
        group
            .simple(name)
            .map(|(value, _)| unquote(value).to_string())
    }

    fn table(&self, group: &Group) -> Result<Table> {
        let template_name = group.name();
        let template = self
            .templates
            .iter()
            .find(|template| template.name == template_name);
        let index = |key: &str, position: usize| -> Result<Vec<f64>> {
            match group.complex(key) {
                Some((args, offset)) => numbers(args).map_err(|error| {
                    anyhow!("line {}: {} {key}: {error}", self.line(offset), group.kind)
                }),
                None => Ok(template
                    .and_then(|template| template.indices.get(position).cloned())
                    .unwrap_or_default()),
            }
        };
        let index_1 = index("index_1", 0)?;
        let index_2 = index("index_2", 1)?;
        let (args, offset) = group.complex("values").ok_or_else(|| {
            anyhow!(
                "line {}: {} table has no values",
                self.line(group.offset),
                group.kind
            )
        })?;
        let values = numbers(args).map_err(|error| {
            anyhow!("line {}: {} values: {error}", self.line(offset), group.kind)
        })?;
        let rows = index_1.len().max(1);
        let columns = index_2.len().max(1);
        if values.len() != rows * columns {
            bail!(
                "line {}: {} table has {} values but its indices give {rows} x {columns}",
                self.line(group.offset),
                group.kind,
                values.len()
            );
        }
        let table = Table {
            template: template_name.to_string(),
            index_1,
            index_2,
            values,
        };
        tables::check_table(&table).map_err(|error| {
            anyhow!(
                "line {}: {} table: {error}",
                self.line(group.offset),
                group.kind
            )
        })?;
        Ok(table)
    }

    fn optional_table(&self, group: &Group, kind: &str) -> Result<Option<Table>> {
        group.group(kind).map(|table| self.table(table)).transpose()
    }

    fn timing(&self, group: &Group) -> Result<Timing> {
        let related_pin = Self::text(group, "related_pin").ok_or_else(|| {
            anyhow!(
                "line {}: timing group has no related_pin",
                self.line(group.offset)
            )
        })?;
        Ok(Timing {
            related_pin,
            timing_sense: Self::text(group, "timing_sense").unwrap_or_default(),
            timing_type: Self::text(group, "timing_type").unwrap_or_else(|| "combinational".into()),
            when: Self::text(group, "when"),
            cell_rise: self.optional_table(group, "cell_rise")?,
            cell_fall: self.optional_table(group, "cell_fall")?,
            rise_transition: self.optional_table(group, "rise_transition")?,
            fall_transition: self.optional_table(group, "fall_transition")?,
        })
    }

    fn power(&self, group: &Group) -> Result<Power> {
        Ok(Power {
            related_pin: Self::text(group, "related_pin"),
            when: Self::text(group, "when"),
            rise_power: self.optional_table(group, "rise_power")?,
            fall_power: self.optional_table(group, "fall_power")?,
        })
    }

    fn pin(&self, group: &Group, name: &str) -> Result<Pin> {
        let direction = Self::text(group, "direction").ok_or_else(|| {
            anyhow!(
                "line {}: pin {name} has no direction",
                self.line(group.offset)
            )
        })?;
        let mut pin = Pin {
            name: name.to_string(),
            direction,
            function: Self::text(group, "function"),
            three_state: Self::text(group, "three_state"),
            capacitance: self.optional_number(group, "capacitance")?,
            rise_capacitance: self.optional_number(group, "rise_capacitance")?,
            fall_capacitance: self.optional_number(group, "fall_capacitance")?,
            max_transition: self.optional_number(group, "max_transition")?,
            max_capacitance: self.optional_number(group, "max_capacitance")?,
            related_power_pin: Self::text(group, "related_power_pin"),
            related_ground_pin: Self::text(group, "related_ground_pin"),
            timing: Vec::new(),
            power: Vec::new(),
        };
        for child in group.groups() {
            match child.kind {
                "timing" => pin.timing.push(self.timing(child)?),
                "internal_power" => pin.power.push(self.power(child)?),
                _ => {}
            }
        }
        Ok(pin)
    }

    fn cell(&self, group: &Group) -> Result<Cell> {
        let name = group.name();
        let mut cell = Cell {
            name: name.to_string(),
            area: self.required_number(group, "area", &format!("cell {name}"))?,
            cell_footprint: Self::text(group, "cell_footprint"),
            pg_pins: Vec::new(),
            pins: Vec::new(),
        };
        for child in group.groups() {
            match child.kind {
                "pg_pin" => cell.pg_pins.push(PgPin {
                    name: child.name().to_string(),
                    pg_type: Self::text(child, "pg_type").unwrap_or_default(),
                    voltage_name: Self::text(child, "voltage_name").unwrap_or_default(),
                    related_bias_pin: Self::text(child, "related_bias_pin"),
                    physical_connection: Self::text(child, "physical_connection"),
                }),
                "pin" => {
                    for pin_name in split_arguments(child.args) {
                        let pin = self
                            .pin(child, unquote(pin_name))
                            .with_context(|| format!("cell {name}"))?;
                        cell.pins.push(pin);
                    }
                }
                _ => {}
            }
        }
        Ok(cell)
    }
}

fn template(text: &str, group: &Group) -> Result<TableTemplate> {
    let mut variables = Vec::new();
    let mut indices = Vec::new();
    for position in 1.. {
        match group.simple(&format!("variable_{position}")) {
            Some((value, _)) => variables.push(unquote(value).to_string()),
            None => break,
        }
    }
    for position in 1.. {
        match group.complex(&format!("index_{position}")) {
            Some((args, offset)) => indices.push(numbers(args).map_err(|error| {
                anyhow!(
                    "line {}: template {} index_{position}: {error}",
                    line_of(text, offset),
                    group.name()
                )
            })?),
            None => break,
        }
    }
    Ok(TableTemplate {
        kind: group.kind.to_string(),
        name: group.name().to_string(),
        variables,
        indices,
    })
}

fn header(text: &str, library: &Group) -> Result<Header> {
    let mut header = Header {
        library_name: library.name().to_string(),
        ..Header::default()
    };
    for item in &library.items {
        match item {
            Item::Simple { name, value, .. } => {
                header
                    .attributes
                    .push((name.to_string(), value.to_string()));
            }
            Item::Complex {
                name: "define",
                args,
                ..
            } => header.defines.push(args.trim().to_string()),
            Item::Complex { name, args, offset } => {
                if *name == "voltage_map" {
                    let parts = split_arguments(args);
                    let voltage = match parts.as_slice() {
                        [rail, value] => unquote(value)
                            .parse::<f64>()
                            .ok()
                            .map(|volts| (unquote(rail), volts)),
                        _ => None,
                    };
                    let (rail, volts) = voltage.ok_or_else(|| {
                        anyhow!(
                            "line {}: voltage_map({args}) is not a rail name and a voltage",
                            line_of(text, *offset)
                        )
                    })?;
                    header.voltage_map.push((rail.to_string(), volts));
                }
                header
                    .complex
                    .push((name.to_string(), args.trim().to_string()));
            }
            Item::Group(group) => match group.kind {
                "power_lut_template" | "lu_table_template" => {
                    header.templates.push(template(text, group)?)
                }
                "operating_conditions" => {
                    let context = Builder {
                        text,
                        templates: &[],
                    };
                    let owner = format!("operating_conditions {}", group.name());
                    header.operating_conditions.push(OperatingConditions {
                        name: group.name().to_string(),
                        voltage: context.required_number(group, "voltage", &owner)?,
                        process: context.required_number(group, "process", &owner)?,
                        temperature: context.required_number(group, "temperature", &owner)?,
                        tree_type: Builder::text(group, "tree_type").unwrap_or_default(),
                    });
                }
                _ => {}
            },
        }
    }

    let context = Builder {
        text,
        templates: &[],
    };
    let library_name = format!("library {}", header.library_name);
    let required = |name: &str| context.required_number(library, name, &library_name);
    if library.simple("time_unit").is_none() {
        bail!(
            "line {}: {library_name} has no time_unit",
            line_of(text, library.offset)
        );
    }
    header.thresholds = Thresholds {
        input_rise_pct: required("input_threshold_pct_rise")?,
        input_fall_pct: required("input_threshold_pct_fall")?,
        output_rise_pct: required("output_threshold_pct_rise")?,
        output_fall_pct: required("output_threshold_pct_fall")?,
        slew_lower_rise_pct: required("slew_lower_threshold_pct_rise")?,
        slew_lower_fall_pct: required("slew_lower_threshold_pct_fall")?,
        slew_upper_rise_pct: required("slew_upper_threshold_pct_rise")?,
        slew_upper_fall_pct: required("slew_upper_threshold_pct_fall")?,
        slew_derate: required("slew_derate_from_library")?,
    };
    header.nom_voltage = required("nom_voltage")?;

    // nominal temperature and process fall back to the default operating condition
    let default_condition = Builder::text(library, "default_operating_conditions")
        .and_then(|name| {
            header
                .operating_conditions
                .iter()
                .find(|condition| condition.name == name)
        })
        .or(header.operating_conditions.first())
        .cloned();
    header.nom_temperature = match context.optional_number(library, "nom_temperature")? {
        Some(value) => value,
        None => default_condition
            .as_ref()
            .map(|condition| condition.temperature)
            .ok_or_else(|| {
                anyhow!("{library_name} has neither nom_temperature nor operating conditions")
            })?,
    };
    header.nom_process = match context.optional_number(library, "nom_process")? {
        Some(value) => value,
        None => default_condition
            .as_ref()
            .map(|condition| condition.process)
            .ok_or_else(|| {
                anyhow!("{library_name} has neither nom_process nor operating conditions")
            })?,
    };
    header.split_model =
        Builder::text(library, "switching_power_split_model").as_deref() == Some("true");
    Ok(header)
}

pub fn parse_liberty(text: &str, cells: &[&str]) -> Result<Library> {
    let library = Parser::new(text).library()?;
    let header = header(text, &library)?;
    let context = Builder {
        text,
        templates: &header.templates,
    };

    let wanted: HashSet<&str> = cells.iter().copied().collect();
    let mut found: Vec<Cell> = Vec::new();
    for group in library.groups().filter(|group| group.kind == "cell") {
        let name = group.name();
        if !wanted.contains(name) {
            continue;
        }
        if found.iter().any(|cell| cell.name == name) {
            bail!(
                "line {}: cell {name} is defined twice",
                line_of(text, group.offset)
            );
        }
        found.push(context.cell(group)?);
    }

    let mut ordered = Vec::with_capacity(cells.len());
    let mut taken = HashSet::new();
    for name in cells {
        if !taken.insert(*name) {
            continue;
        }
        let position = found
            .iter()
            .position(|cell| cell.name == *name)
            .ok_or_else(|| anyhow!("cell {name} is not in library {}", header.library_name))?;
        ordered.push(found.swap_remove(position));
    }
    Ok(Library {
        header,
        cells: ordered,
    })
}

/// Names of the cell groups of a Liberty text in file order, repeats kept.
pub fn liberty_cell_names(text: &str) -> Result<Vec<String>> {
    let library = Parser::new(text).library()?;
    Ok(library
        .groups()
        .filter(|group| group.kind == "cell")
        .map(|group| group.name().to_string())
        .collect())
}

pub fn read_liberty(path: &Path, cells: &[&str]) -> Result<Library> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read liberty file {}", path.display()))?;
    parse_liberty(&text, cells).with_context(|| format!("liberty file {}", path.display()))
}

// spice netlists

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

struct Card<'a> {
    start: usize,
    end: usize,
    line: usize,
    words: Vec<&'a str>,
}

// logical cards with their byte span; `+` lines are joined to the card above
fn cards(text: &str) -> Vec<Card<'_>> {
    let mut cards: Vec<Card> = Vec::new();
    let mut offset = 0;
    for (number, raw) in text.split_inclusive('\n').enumerate() {
        let start = offset;
        offset += raw.len();
        let line = raw.trim_end_matches(['\n', '\r']);
        let trimmed = line.trim_start();
        let end = start + line.len();
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(card) = cards.last_mut() {
                card.words.extend(rest.split_whitespace());
                card.end = end;
                continue;
            }
        }
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        cards.push(Card {
            start,
            end,
            line: number + 1,
            words: trimmed.split_whitespace().collect(),
        });
    }
    cards
}

fn keyword(card: &Card, name: &str) -> bool {
    card.words
        .first()
        .is_some_and(|word| word.eq_ignore_ascii_case(name))
}

pub fn parse_subckt(text: &str, cell: &str) -> Result<Subckt> {
    let cards = cards(text);
    let mut found: Option<Subckt> = None;
    let mut index = 0;
    while index < cards.len() {
        let card = &cards[index];
        index += 1;
        let named = keyword(card, ".subckt")
            && card
                .words
                .get(1)
                .is_some_and(|name| name.eq_ignore_ascii_case(cell));
        if !named {
            continue;
        }
        if found.is_some() {
            bail!("line {}: subckt {cell} is defined twice", card.line);
        }

        let mut end = None;
        while index < cards.len() {
            let next = &cards[index];
            index += 1;
            if keyword(next, ".ends") {
                end = Some(next.end);
                break;
            }
            if keyword(next, ".subckt") {
                bail!(
                    "line {}: subckt {cell} has no .ends before the next .subckt",
                    card.line
                );
            }
        }
        let end = end.ok_or_else(|| anyhow!("line {}: subckt {cell} has no .ends", card.line))?;

        let ports = card.words[2..]
            .iter()
            .take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:"))
            .map(|word| word.to_string())
            .collect();
        found = Some(Subckt {
            name: cell.to_string(),
            ports,
            text: text[card.start..end].to_string(),
        });
    }
    found.ok_or_else(|| anyhow!("no subckt named {cell}"))
}

pub fn read_subckt(path: &Path, cell: &str) -> Result<Subckt> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read netlist {}", path.display()))?;
    parse_subckt(&text, cell).with_context(|| format!("netlist {}", path.display()))
}

pub fn device_count(sub: &Subckt) -> usize {
    sub.text
        .lines()
        .filter(|line| {
            matches!(
                line.trim_start().bytes().next(),
                Some(b'X' | b'x' | b'M' | b'm')
            )
        })
        .count()
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::OnceLock;

    const CORNER: &str = "tt_025C_1v80";
    const NOR4B: &str = "sky130_fd_sc_hd__nor4b_4";
    const A2BB2O: &str = "sky130_fd_sc_hd__a2bb2o_1";
    const EBUFN: &str = "sky130_fd_sc_hd__ebufn_2";

    fn kit() -> KitPaths {
        KitPaths::from_env().expect("PDK_ROOT must name the kit for these tests")
    }

    fn shipped() -> &'static Library {
        static LIBRARY: OnceLock<Library> = OnceLock::new();
        LIBRARY.get_or_init(|| {
            read_liberty(&kit().liberty(CORNER), &[NOR4B, A2BB2O, EBUFN]).expect("shipped liberty")
        })
    }

    fn cell<'a>(library: &'a Library, name: &str) -> &'a Cell {
        library
            .cells
            .iter()
            .find(|cell| cell.name == name)
            .expect("cell was requested")
    }

    fn attribute<'a>(header: &'a Header, name: &str) -> Option<&'a str> {
        header
            .attributes
            .iter()
            .find(|(key, _)| key == name)
            .map(|(_, value)| value.as_str())
    }

    const SMALL: &str = r#"library (demo) {
    define(sim_opt, timing, string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    /* nominal corner */
    operating_conditions ("typical") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("power_2") {
        variable_1 : "input_transition_time";
        index_1 ("0.5, 0.7");
    }
    default_operating_conditions : "typical";
    default_wire_load_mode : top;
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 45.000000000;
    output_threshold_pct_rise : 55.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  90.00000000;
    switching_power_split_model : "true";
    cell ("demo_inv") {
        area : 3.7536;
        cell_footprint : "inv";
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
            internal_power () {
                rise_power ("power_2") {
                    values ("0.01, 0.02");
                }
                fall_power ("scalar") {
                    values ("0.5");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.005");
                    values ("0.011, 0.012", \
                            "0.021, 0.022");
                }
            }
        }
    }
}
"#;

    fn small(cells: &[&str]) -> Result<Library> {
        parse_liberty(SMALL, cells)
    }

    fn error_text(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.expect_err("garbled input must fail"))
    }

    #[test]
    fn shipped_header_values() {
        let header = &shipped().header;
        assert_eq!(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
        let thresholds = &header.thresholds;
        assert_eq!(thresholds.input_rise_pct, 50.0);
        assert_eq!(thresholds.input_fall_pct, 50.0);
        assert_eq!(thresholds.output_rise_pct, 50.0);
        assert_eq!(thresholds.output_fall_pct, 50.0);
        assert_eq!(thresholds.slew_lower_rise_pct, 20.0);
        assert_eq!(thresholds.slew_lower_fall_pct, 20.0);
        assert_eq!(thresholds.slew_upper_rise_pct, 80.0);
        assert_eq!(thresholds.slew_upper_fall_pct, 80.0);
        assert_eq!(thresholds.slew_derate, 1.0);
        assert_eq!(header.nom_voltage, 1.8);
        assert_eq!(header.nom_temperature, 25.0);
        assert_eq!(header.nom_process, 1.0);
        assert!(header.split_model);

        assert_eq!(attribute(header, "delay_model"), Some("\"table_lookup\""));
        assert_eq!(attribute(header, "nom_voltage"), Some("1.8000000000"));
        assert_eq!(attribute(header, "default_wire_load_mode"), Some("top"));
        assert_eq!(header.attributes[0].0, "delay_model");
        assert_eq!(
            header.attributes.last().unwrap().0,
            "switching_power_split_model"
        );
        assert!(header.complex.contains(&(
            "capacitive_load_unit".to_string(),
            "1.0000000000, \"pf\"".to_string()
        )));
        assert_eq!(header.defines.len(), 10);
        assert_eq!(header.voltage_map.len(), 8);
        assert!(header.voltage_map.contains(&("VPWR".to_string(), 1.8)));
        assert_eq!(header.operating_conditions.len(), 1);
        assert_eq!(header.operating_conditions[0].name, CORNER);

        let delay = header
            .templates
            .iter()
            .find(|template| template.name == "del_1_7_7")
            .unwrap();
        assert_eq!(delay.kind, "lu_table_template");
        assert_eq!(
            delay.variables,
            ["input_net_transition", "total_output_net_capacitance"]
        );
        assert_eq!(delay.indices.len(), 2);
        assert_eq!(delay.indices[0].len(), 7);
        assert_eq!(delay.indices[1].len(), 7);
        assert_eq!(header.templates.len(), 6);
        assert!(header
            .templates
            .iter()
            .all(|template| template.kind != "normalized_driver_waveform"));
    }

    #[test]
    fn shipped_nor4b_4() {
        let nor = cell(shipped(), NOR4B);
        assert_eq!(nor.area, 23.7728);
        assert_eq!(
            nor.cell_footprint.as_deref(),
            Some("sky130_fd_sc_hd__nor4b")
        );
        assert_eq!(nor.pg_pins.len(), 4);
        assert_eq!(nor.inputs().len(), 4);

        let output = nor.pin("Y").unwrap();
        assert_eq!(output.direction, "output");
        assert_eq!(output.function.as_deref(), Some("(!A&!B&!C&D_N)"));
        assert_eq!(output.related_power_pin.as_deref(), Some("VPWR"));
        assert_eq!(output.timing.len(), 4);
        assert_eq!(output.power.len(), 4);

        let arc = output
            .timing
            .iter()
            .find(|timing| timing.related_pin == "A")
            .unwrap();
        assert_eq!(arc.timing_sense, "negative_unate");
        let fall = arc.cell_fall.as_ref().unwrap();
        assert_eq!(fall.template, "del_1_7_7");
        assert_eq!(fall.index_1.len(), 7);
        assert_eq!(fall.index_2.len(), 7);
        assert_eq!(fall.values.len(), 49);
        assert_eq!(fall.values[0], 0.019022);
        assert_eq!(fall.at(1, 0), 0.0244504);
        assert_eq!(fall.at(0, 1), 0.0198998);
    }

    #[test]
    fn shipped_a2bb2o_1() {
        let gate = cell(shipped(), A2BB2O);
        assert_eq!(gate.area, 10.0096);
        assert_eq!(
            gate.pin("X").unwrap().function.as_deref(),
            Some("(B1&B2) | (!A1_N&!A2_N)")
        );
        assert_eq!(gate.pin("X").unwrap().timing.len(), 4);
        assert_eq!(gate.pin("A1_N").unwrap().direction, "input");
    }

    #[test]
    fn ebufn_2_tables_keep_own_load_index() {
        let buffer = cell(shipped(), EBUFN);
        let output = buffer.pin("Z").unwrap();
        assert_eq!(output.three_state.as_deref(), Some("(TE_B)"));

        let delay = output.timing[0].cell_fall.as_ref().unwrap();
        let power = output.power[0].fall_power.as_ref().unwrap();
        assert_eq!(delay.index_2[0], 0.0032537);
        assert_eq!(power.index_2[0], 0.0005);
        assert_ne!(delay.index_2, power.index_2);

        // the disable arc carries scalar transitions
        let disable = output
            .timing
            .iter()
            .find(|timing| timing.timing_type == "three_state_disable")
            .unwrap();
        let scalar = disable.rise_transition.as_ref().unwrap();
        assert!(scalar.index_1.is_empty() && scalar.index_2.is_empty());
        assert_eq!(scalar.values, [0.0]);
    }

    #[test]
    fn shipped_read_is_quick() {
        let path = kit().liberty(CORNER);
        let start = std::time::Instant::now();
        read_liberty(&path, &[NOR4B]).unwrap();
        let limit = if cfg!(debug_assertions) { 20.0 } else { 2.0 };
        assert!(
            start.elapsed().as_secs_f64() < limit,
            "took {:?}",
            start.elapsed()
        );
    }

    #[test]
    fn kit_paths_from_env() {
        let kit = kit();
        assert!(kit.model_lib.is_file());
        assert!(kit.cell_spice.is_file());
        assert!(kit.liberty(CORNER).is_file());
        assert!(kit
            .liberty(CORNER)
            .ends_with("sky130_fd_sc_hd__tt_025C_1v80.lib"));
        assert!(!kit.liberty("nokit").is_file());
        let missing = error_text(read_liberty(&kit.liberty("nokit"), &[NOR4B]));
        assert!(missing.contains("sky130_fd_sc_hd__nokit.lib"), "{missing}");
    }

    #[test]
    fn kit_paths_reject_missing_root_and_files() {
        for unset in [None, Some(std::ffi::OsString::new())] {
            let message = error_text(KitPaths::from_variable(unset));
            assert!(message.contains("PDK_ROOT is not set"), "{message}");
        }
        let message = error_text(KitPaths::from_root(Path::new("nokit")));
        assert!(message.contains("nokit"), "{message}");

        let root = std::env::temp_dir().join(format!("zapcorn-nokit-{}", std::process::id()));
        std::fs::create_dir_all(root.join("sky130A/libs.tech/combined")).unwrap();
        std::fs::write(
            root.join("sky130A/libs.tech/combined/sky130.lib.spice"),
            "* models\n",
        )
        .unwrap();
        let message = error_text(KitPaths::from_root(&root));
        std::fs::remove_dir_all(&root).unwrap();
        assert!(
            message.contains("cell netlist") && message.contains("sky130_fd_sc_hd.spice"),
            "{message}"
        );
    }

    #[test]
    fn small_library_header() {
        let header = small(&[]).unwrap().header;
        assert_eq!(header.library_name, "demo");
        assert_eq!(
            header.attributes[0],
            ("delay_model".to_string(), "\"table_lookup\"".to_string())
        );
        assert_eq!(
            attribute(&header, "slew_upper_threshold_pct_fall"),
            Some("80.00000000")
        );
        assert_eq!(header.defines, ["sim_opt, timing, string"]);
        let names: Vec<&str> = header
            .complex
            .iter()
            .map(|(name, _)| name.as_str())
            .collect();
        assert_eq!(
            names,
            [
                "technology",
                "capacitive_load_unit",
                "voltage_map",
                "voltage_map"
            ]
        );
        assert_eq!(
            header.voltage_map,
            [("VPWR".to_string(), 1.8), ("VGND".to_string(), 0.0)]
        );
        assert_eq!(header.thresholds.output_rise_pct, 55.0);
        assert_eq!(header.thresholds.output_fall_pct, 45.0);
        assert_eq!(header.thresholds.slew_lower_rise_pct, 10.0);
        assert_eq!(header.thresholds.slew_upper_rise_pct, 90.0);
        assert_eq!(header.nom_temperature, 25.0);
        assert_eq!(header.nom_process, 1.0);
        assert_eq!(header.templates.len(), 2);
        assert_eq!(header.templates[1].kind, "power_lut_template");
        assert_eq!(header.templates[1].indices, [vec![0.5, 0.7]]);
    }

    #[test]
    fn small_library_cell() {
        let library = small(&["demo_inv"]).unwrap();
        let inverter = &library.cells[0];
        assert_eq!(inverter.area, 3.7536);
        assert_eq!(inverter.pg_pins[0].pg_type, "primary_power");
        assert_eq!(inverter.pin("A").unwrap().capacitance, Some(0.0023));

        let power = &inverter.pin("A").unwrap().power[0];
        let rise = power.rise_power.as_ref().unwrap();
        assert_eq!(
            rise.index_1,
            [0.5, 0.7],
            "index taken from the template when the table has none"
        );
        assert_eq!(power.fall_power.as_ref().unwrap().values, [0.5]);

        let timing = &inverter.pin("Y").unwrap().timing[0];
        assert_eq!(timing.timing_type, "combinational");
        let table = timing.cell_rise.as_ref().unwrap();
        assert_eq!(table.index_2, [0.0005, 0.005]);
        assert_eq!(table.values, [0.011, 0.012, 0.021, 0.022]);
        assert!(timing.cell_fall.is_none());
    }

    #[test]
    fn cell_names_in_file_order() {
        assert_eq!(liberty_cell_names(SMALL).unwrap(), ["demo_inv"]);
        let second = SMALL.replace(
            "cell (\"demo_inv\")",
            "cell (\"demo_nand\") { area : 1; }\n    cell (\"demo_inv\")",
        );
        assert_eq!(
            liberty_cell_names(&second).unwrap(),
            ["demo_nand", "demo_inv"]
        );
        let empty = "library (demo) {\n    time_unit : \"1ns\";\n}\n";
        assert!(liberty_cell_names(empty).unwrap().is_empty());
        let message = error_text(liberty_cell_names(
            SMALL.trim_end().strip_suffix('}').unwrap(),
        ));
        assert!(message.contains("never closed"), "{message}");
    }

    #[test]
    fn missing_closing_brace() {
        let text = SMALL.trim_end().strip_suffix('}').unwrap();
        let message = error_text(parse_liberty(text, &["demo_inv"]));
        assert!(message.contains("never closed"), "{message}");
    }

    #[test]
    fn values_count_mismatch() {
        for (from, to) in [
            ("\"0.021, 0.022\"", "\"0.021\""),
            ("\"0.021, 0.022\"", "\"0.021, 0.022, 0.023\""),
        ] {
            let text = SMALL.replace(from, to);
            let message = error_text(parse_liberty(&text, &["demo_inv"]));
            assert!(
                message.contains("cell_rise table has") && message.contains("2 x 2"),
                "{message}"
            );
        }
        let text = SMALL.replace("\"0.01, 0.02\"", "\"0.01, 0.02, 0.03\"");
        let message = error_text(parse_liberty(&text, &["demo_inv"]));
        assert!(
            message.contains("rise_power table has 3 values"),
            "{message}"
        );
    }

    #[test]
    fn repeated_or_broken_table_index_fails_with_line() {
        let line_of_text = |text: &str, needle: &str| {
            text.lines().position(|line| line.contains(needle)).unwrap() + 1
        };
        let cases = [
            (
                "index_1 (\"0.01, 0.1\");",
                "index_1 (\"0.01, 0.01\");",
                "cell_rise (",
                "index_1 is not strictly increasing",
            ),
            (
                "index_2 (\"0.0005, 0.005\");",
                "index_2 (\"0.005, 0.005\");",
                "cell_rise (",
                "index_2 is not strictly increasing",
            ),
            (
                "index_2 (\"0.0005, 0.005\");",
                "index_2 (\"0.005, 0.0005\");",
                "cell_rise (",
                "index_2 is not strictly increasing",
            ),
            (
                "index_1 (\"0.01, 0.1\");",
                "index_1 (\"0.01, nan\");",
                "cell_rise (",
                "index_1[1] = NaN",
            ),
            (
                "\"0.021, 0.022\"",
                "\"0.021, inf\"",
                "cell_rise (",
                "row 1, column 1",
            ),
            (
                "index_1 (\"0.5, 0.7\");",
                "index_1 (\"0.7, 0.7\");",
                "rise_power (",
                "index_1 is not strictly increasing",
            ),
        ];
        for (from, to, table, expected) in cases {
            assert!(SMALL.contains(from), "{from}");
            let text = SMALL.replacen(from, to, 1);
            let message = error_text(parse_liberty(&text, &["demo_inv"]));
            let line = line_of_text(&text, table);
            assert!(
                message.contains(&format!("line {line}:")) && message.contains(expected),
                "{to}: {message}"
            );
        }

        // a strictly increasing index one step apart is read
        let text = SMALL.replacen(
            "index_1 (\"0.01, 0.1\");",
            "index_1 (\"0.01, 0.0100001\");",
            1,
        );
        assert!(parse_liberty(&text, &["demo_inv"]).is_ok());
    }

    #[test]
    fn missing_header_attributes() {
        for name in [
            "input_threshold_pct_rise",
            "input_threshold_pct_fall",
            "output_threshold_pct_rise",
            "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise",
            "slew_upper_threshold_pct_fall",
            "slew_derate_from_library",
            "nom_voltage",
            "time_unit",
        ] {
            let text = SMALL.replace(&format!("{name} :"), "comment_attribute :");
            let message = error_text(parse_liberty(&text, &[]));
            assert!(
                message.contains(&format!("has no {name}")),
                "{name}: {message}"
            );
        }
    }

    #[test]
    fn unknown_cell() {
        let message = error_text(small(&["demo_inv", "nokit_cell"]));
        assert!(
            message.contains("nokit_cell is not in library demo"),
            "{message}"
        );
    }

    #[test]
    fn garbled_syntax() {
        let cases = [
            (
                "area : 3.7536;",
                "area : big;",
                "area value big is not a number",
            ),
            (
                "values (\"0.5\")",
                "values (\"0.5, x\")",
                "'x' is not a number",
            ),
            (
                "/* nominal corner */",
                "/* nominal corner",
                "comment is never closed",
            ),
            (
                "\"balanced_tree\";",
                "\"balanced_tree;",
                "string is never closed",
            ),
            (
                "index_1 (\"0.5, 0.7\");",
                "index_1 (\"0.5, 0.7\";",
                "'(' is never closed",
            ),
            (
                "direction : \"input\";",
                "direction \"input\";",
                "expected ':' or '('",
            ),
            (
                "cell_footprint : \"inv\";",
                "cell_footprint : ;",
                "cell_footprint has no value",
            ),
            (
                "voltage_map (\"VGND\", 0.0000000000);",
                "voltage_map (\"VGND\");",
                "voltage_map",
            ),
            ("area : 3.7536;", "", "cell demo_inv has no area"),
            ("direction : \"output\";", "", "pin Y has no direction"),
        ];
        for (from, to, expected) in cases {
            assert!(SMALL.contains(from), "{from}");
            let message = error_text(parse_liberty(&SMALL.replacen(from, to, 1), &["demo_inv"]));
            assert!(message.contains(expected), "{expected}: {message}");
        }

        let message = error_text(parse_liberty(
            &format!("{SMALL}library (second) {{ }}\n"),
            &[],
        ));
        assert!(message.contains("after the closing brace"), "{message}");
        let message = error_text(parse_liberty("  /* nothing */\n", &[]));
        assert!(message.contains("no library group"), "{message}");
        let twice = SMALL.replacen(
            "    cell (\"demo_inv\")",
            "    cell (\"demo_inv\") { area : 1; }\n    cell (\"demo_inv\")",
            1,
        );
        let message = error_text(parse_liberty(&twice, &["demo_inv"]));
        assert!(message.contains("defined twice"), "{message}");
    }

    #[test]
    fn error_names_file_and_line() {
        let path = std::env::temp_dir().join(format!("zapcorn-kit-{}.lib", std::process::id()));
        std::fs::write(&path, SMALL.replace("area : 3.7536;", "area : big;")).unwrap();
        let message = error_text(read_liberty(&path, &["demo_inv"]));
        std::fs::remove_file(&path).unwrap();
        assert!(message.contains(&path.display().to_string()), "{message}");
        let line = SMALL
            .lines()
            .position(|line| line.contains("area : 3.7536"))
            .unwrap()
            + 1;
        assert!(message.contains(&format!("line {line}:")), "{message}");
    }

    const NETLIST: &str = "* demo cells
.SUBCKT demo_nand A B
+ VGND VPWR
+ Y w=1
MP1 Y A VPWR VPWR pfet
xp2 Y B VPWR VPWR pfet_cell
* a comment line
R1 Y VGND 1e9
m3 Y A n1 VGND nfet
+ l=0.15
X4 n1 B VGND VGND nfet_cell
.Ends demo_nand
.subckt demo_inv A Y VGND VPWR
X0 Y A VGND VGND nfet
X1 Y A VPWR VPWR pfet
.ends
";

    #[test]
    fn subckt_ports_and_text() {
        let nand = parse_subckt(NETLIST, "demo_nand").unwrap();
        assert_eq!(nand.ports, ["A", "B", "VGND", "VPWR", "Y"]);
        assert!(nand.text.starts_with(".SUBCKT demo_nand"));
        assert!(nand.text.ends_with(".Ends demo_nand"));
        assert_eq!(device_count(&nand), 4);

        let inverter = parse_subckt(NETLIST, "demo_inv").unwrap();
        assert_eq!(inverter.ports, ["A", "Y", "VGND", "VPWR"]);
        assert_eq!(inverter.text.lines().count(), 4);
        assert_eq!(device_count(&inverter), 2);
    }

    #[test]
    fn shipped_subckt() {
        let nor = read_subckt(&kit().cell_spice, NOR4B).unwrap();
        assert_eq!(
            nor.ports,
            ["A", "B", "C", "D_N", "VGND", "VNB", "VPB", "VPWR", "Y"]
        );
        assert_eq!(device_count(&nor), 34);
        assert!(nor.text.trim_end().ends_with(".ends"));
    }

    #[test]
    fn subckt_errors() {
        let message = error_text(parse_subckt(NETLIST, "nokit_cell"));
        assert!(message.contains("no subckt named nokit_cell"), "{message}");

        let open_at_end = NETLIST.trim_end().strip_suffix(".ends").unwrap();
        let message = error_text(parse_subckt(open_at_end, "demo_inv"));
        assert!(
            message.contains("line 13: subckt demo_inv has no .ends"),
            "{message}"
        );

        let open_before_next = NETLIST.replace(".Ends demo_nand\n", "");
        let message = error_text(parse_subckt(&open_before_next, "demo_nand"));
        assert!(
            message.contains("no .ends before the next .subckt"),
            "{message}"
        );

        let twice = format!("{NETLIST}.subckt demo_inv A Y\n.ends\n");
        let message = error_text(parse_subckt(&twice, "demo_inv"));
        assert!(message.contains("defined twice"), "{message}");

        let message = error_text(read_subckt(Path::new("nokit/cells.spice"), "demo_inv"));
        assert!(message.contains("nokit/cells.spice"), "{message}");
    }
}
