use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Child, Command};
use std::time::{Duration, Instant};

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::characterise::accuracy::Accuracy;
use crate::kit::model::{Cell, Library, Pin, Table, Thresholds, Timing};
use crate::kit::tables::interpolate;
use crate::kit;

pub const VDD: f64 = 1.8;
pub const TEMPERATURE: f64 = 25.0;
pub const VIEWS: [&str; 2] = ["plain", "extracted"];
const SUPPLIES: [&str; 4] = ["VPWR", "VPB", "VGND", "VNB"];

// window rule
pub const RAIL_FRACTION: f64 = 1e-3;
pub const PEAK_FRACTION: f64 = 1e-3;
pub const CURRENT_FLOOR: f64 = 10e-9;
pub const QUIET_FRACTION: f64 = 0.1;

// transient layout
const LEAD: f64 = 0.5e-9;
const BASE_HOLD: f64 = 5e-9;
pub const DOUBLINGS: u32 = 4;
const LARGEST_STEP: f64 = 10e-12;
const STEPS_PER_RAMP: f64 = 50.0;

// disable decks
pub const PULL_SIEMENS: f64 = 1.0;
const PULL_CLOSING: f64 = 0.1e-9;
const PULL_HOLD: f64 = 5e-9;
pub const RELEASE_FRACTION: f64 = 0.1;

// admittance sweep
pub const AC_FREQUENCY: f64 = 1e5;
pub const BIAS_STEPS: usize = 361;
pub const CAPACITANCE_PCT: f64 = 5.0;

const POLL: Duration = Duration::from_millis(50);


pub struct Options {
    /// folder whose build/ holds the libraries, the extracted netlists and the run records
    pub root: PathBuf,
    /// folder whose build/ receives the decks and the report
    pub output: PathBuf,
    pub run: String,
    pub workers: usize,
    pub cases: PathBuf,
    pub accuracy: PathBuf,
    pub pdk_root: PathBuf,
    pub ngspice: PathBuf,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn parse(text: &str) -> Result<Edge> {
        match text {
            "rise" => Ok(Edge::Rise),
            "fall" => Ok(Edge::Fall),
            other => bail!("edge {other:?} is neither rise nor fall"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Method {
    Gear,
    Trap,
}

impl Method {
    fn name(self) -> &'static str {
        match self {
            Method::Gear => "gear",
            Method::Trap => "trap",
        }
    }
}

/// Timing sense of an arc state: positive when the output follows the input.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn name(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

// case file

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    #[serde(default)]
    output_point: Vec<OutputEntry>,
    #[serde(default)]
    hidden_point: Vec<HiddenEntry>,
    #[serde(default)]
    capacitance: Vec<CapacitanceEntry>,
    #[serde(default)]
    disable_point: Vec<toml::Spanned<DisableEntry>>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct OutputEntry {
    name: String,
    view: String,
    cell: String,
    pin: String,
    output: String,
    states: Vec<String>,
    #[serde(default)]
    other_states: Vec<String>,
    slew: f64,
    load: f64,
    edges: Vec<String>,
    method: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct HiddenEntry {
    name: String,
    view: String,
    cell: String,
    pin: String,
    output: String,
    state: String,
    when: String,
    slew: f64,
    edges: Vec<String>,
    method: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CapacitanceEntry {
    name: String,
    view: String,
    cell: String,
    pin: String,
    output: Option<String>,
    state: Option<String>,
    states: Option<Vec<String>>,
    kind: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DisableEntry {
    name: String,
    view: String,
    cell: String,
    pin: String,
    output: String,
    state: String,
    slew: f64,
    load: f64,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Kind {
    Output,
    Hidden { when: String },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub name: String,
    pub view: String,
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub states: Vec<Vec<(String, bool)>>,
    /// states of the other timing sense, simulated on the opposite input edge for the output energy alone
    pub other_states: Vec<Vec<(String, bool)>>,
    pub slew: f64,
    pub load: Option<f64>,
    pub edges: Vec<Edge>,
    pub method: Method,
    pub kind: Kind,
}

/// The state of a capacitance point: the output keeps its level (held), follows the swept input
/// (switching), or is itself the swept pin with its three-state driver off (driver_off).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CapacitanceKind {
    Held,
    Switching,
    DriverOff,
}

impl CapacitanceKind {
    pub fn name(self) -> &'static str {
        match self {
            CapacitanceKind::Held => "held",
            CapacitanceKind::Switching => "switching",
            CapacitanceKind::DriverOff => "driver_off",
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct CapacitancePoint {
    pub name: String,
    pub view: String,
    pub cell: String,
    pub pin: String,
    /// the output watched at both ends of the bias, which a driver_off point sweeps itself
    pub output: String,
    /// one state, or for driver_off every state whose mean the written capacitance holds
    pub states: Vec<Vec<(String, bool)>>,
    pub kind: CapacitanceKind,
}

/// A disabling edge of the switching input with the output held at the opposite rail by the pull.
#[derive(Clone, Debug, PartialEq)]
pub struct DisablePoint {
    pub name: String,
    pub view: String,
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub state: Vec<(String, bool)>,
    pub slew: f64,
    /// total load on the net (pF), the output's own written capacitance included
    pub load: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cases {
    pub points: Vec<Point>,
    pub capacitance: Vec<CapacitancePoint>,
    pub disable: Vec<DisablePoint>,
}

/// Parses `B=0,C=0,D_N=1`; every name once, every level 0 or 1.
pub fn parse_state(text: &str) -> Result<Vec<(String, bool)>> {
    let mut levels = Vec::new();
    for part in text.split(',') {
        let (name, level) = part
            .split_once('=')
            .ok_or_else(|| anyhow!("state {text:?}: {part:?} is not NAME=0 or NAME=1"))?;
        let name = name.trim();
        if name.is_empty() {
            bail!("state {text:?}: {part:?} has no pin name");
        }
        let level = match level.trim() {
            "0" => false,
            "1" => true,
            other => bail!("state {text:?}: level {other:?} of {name} is neither 0 nor 1"),
        };
        if levels.iter().any(|(kept, _): &(String, bool)| kept == name) {
            bail!("state {text:?} names {name} twice");
        }
        levels.push((name.to_string(), level));
    }
    Ok(levels)
}

/// Parses a `when` string of the form `!B&C&!D_N`.
pub fn parse_when(text: &str) -> Result<Vec<(String, bool)>> {
    let mut levels = Vec::new();
    for literal in text.split('&') {
        let literal = literal.trim();
        let (name, level) = match literal.strip_prefix('!') {
            Some(name) => (name.trim(), false),
            None => (literal, true),
        };
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("when {text:?}: {literal:?} is not a pin or a negated pin");
        }
        if levels.iter().any(|(kept, _): &(String, bool)| kept == name) {
            bail!("when {text:?} names {name} twice");
        }
        levels.push((name.to_string(), level));
    }
    Ok(levels)
}

fn same_levels(a: &[(String, bool)], b: &[(String, bool)]) -> bool {
    let a: BTreeSet<&(String, bool)> = a.iter().collect();
    let b: BTreeSet<&(String, bool)> = b.iter().collect();
    a == b
}

fn parse_view(view: &str) -> Result<()> {
    if !VIEWS.contains(&view) {
        bail!("view {view:?} is neither plain nor extracted");
    }
    Ok(())
}

fn parse_edges(edges: &[String]) -> Result<Vec<Edge>> {
    if edges.is_empty() {
        bail!("no input edge is given");
    }
    let mut parsed = Vec::new();
    for edge in edges {
        let edge = Edge::parse(edge)?;
        if parsed.contains(&edge) {
            bail!("edge {} is given twice", edge.name());
        }
        parsed.push(edge);
    }
    Ok(parsed)
}

fn parse_method(method: &Option<String>) -> Result<Method> {
    match method.as_deref() {
        None | Some("gear") => Ok(Method::Gear),
        Some("trap") => Ok(Method::Trap),
        Some(other) => bail!("method {other:?} is neither gear nor trap"),
    }
}

fn positive(label: &str, value: f64) -> Result<f64> {
    if !value.is_finite() || value <= 0.0 {
        bail!("{label} = {value} is not a finite, positive number");
    }
    Ok(value)
}

pub fn parse_cases(text: &str) -> Result<Cases> {
    let file: CaseFile = toml::from_str(text)?;
    if file.output_point.is_empty() || file.hidden_point.is_empty() || file.capacitance.is_empty() {
        bail!("the case file must hold at least one output_point, one hidden_point and one capacitance entry");
    }
    let mut points = Vec::new();
    let mut names = BTreeSet::new();
    let mut unique = |name: &str| -> Result<()> {
        if name.trim().is_empty() {
            bail!("an entry has an empty name");
        }
        if !names.insert(name.to_string()) {
            bail!("name {name:?} is used twice");
        }
        Ok(())
    };

    for entry in &file.output_point {
        unique(&entry.name)?;
        let point = (|| -> Result<Point> {
            parse_view(&entry.view)?;
            if entry.states.is_empty() {
                bail!("no state is given");
            }
            let states = entry.states.iter().map(|state| parse_state(state)).collect::<Result<Vec<_>>>()?;
            let other_states = entry
                .other_states
                .iter()
                .map(|state| parse_state(state))
                .collect::<Result<Vec<_>>>()?;
            let every: Vec<&Vec<(String, bool)>> = states.iter().chain(&other_states).collect();
            let texts: Vec<&String> = entry.states.iter().chain(&entry.other_states).collect();
            for (index, state) in every.iter().enumerate() {
                if every[..index].iter().any(|other| same_levels(other, state)) {
                    bail!("state {:?} is given twice", texts[index]);
                }
            }
            Ok(Point {
                name: entry.name.clone(),
                view: entry.view.clone(),
                cell: entry.cell.clone(),
                pin: entry.pin.clone(),
                output: entry.output.clone(),
                states,
                other_states,
                slew: positive("slew", entry.slew)?,
                load: Some(positive("load", entry.load)?),
                edges: parse_edges(&entry.edges)?,
                method: parse_method(&entry.method)?,
                kind: Kind::Output,
            })
        })()
        .with_context(|| format!("output_point {:?}", entry.name))?;
        points.push(point);
    }

    for entry in &file.hidden_point {
        unique(&entry.name)?;
        let point = (|| -> Result<Point> {
            parse_view(&entry.view)?;
            let state = parse_state(&entry.state)?;
            let when = parse_when(&entry.when)?;
            if !same_levels(&state, &when) {
                bail!("when {:?} does not match state {:?}", entry.when, entry.state);
            }
            Ok(Point {
                name: entry.name.clone(),
                view: entry.view.clone(),
                cell: entry.cell.clone(),
                pin: entry.pin.clone(),
                output: entry.output.clone(),
                states: vec![state],
                other_states: Vec::new(),
                slew: positive("slew", entry.slew)?,
                load: None,
                edges: parse_edges(&entry.edges)?,
                method: parse_method(&entry.method)?,
                kind: Kind::Hidden { when: entry.when.clone() },
            })
        })()
        .with_context(|| format!("hidden_point {:?}", entry.name))?;
        points.push(point);
    }

    let mut capacitance = Vec::new();
    for entry in &file.capacitance {
        unique(&entry.name)?;
        let point = (|| -> Result<CapacitancePoint> {
            parse_view(&entry.view)?;
            let kind = match entry.kind.as_str() {
                "held" => CapacitanceKind::Held,
                "switching" => CapacitanceKind::Switching,
                "driver_off" => CapacitanceKind::DriverOff,
                other => bail!("kind {other:?} is not held, switching or driver_off"),
            };
            let output = match (kind, &entry.output) {
                (CapacitanceKind::DriverOff, None) => entry.pin.clone(),
                (CapacitanceKind::DriverOff, Some(_)) => {
                    bail!("a driver_off point sweeps its output pin itself, so it names no output")
                }
                (_, Some(output)) => output.clone(),
                (_, None) => bail!("a {} point must name its output", kind.name()),
            };
            let states = match (kind, &entry.state, &entry.states) {
                (CapacitanceKind::DriverOff, None, Some(states)) if !states.is_empty() => {
                    let parsed = states.iter().map(|state| parse_state(state)).collect::<Result<Vec<_>>>()?;
                    for (index, state) in parsed.iter().enumerate() {
                        if parsed[..index].iter().any(|other| same_levels(other, state)) {
                            bail!("state {:?} is given twice", states[index]);
                        }
                    }
                    parsed
                }
                (CapacitanceKind::DriverOff, _, _) => bail!("a driver_off point gives its states as a list in states"),
                (_, Some(state), None) => vec![parse_state(state)?],
                (_, _, _) => bail!("a {} point gives its one state in state", kind.name()),
            };
            Ok(CapacitancePoint {
                name: entry.name.clone(),
                view: entry.view.clone(),
                cell: entry.cell.clone(),
                pin: entry.pin.clone(),
                output,
                states,
                kind,
            })
        })()
        .with_context(|| format!("capacitance {:?}", entry.name))?;
        capacitance.push(point);
    }

    let mut disable = Vec::new();
    for spanned in &file.disable_point {
        let entry = spanned.get_ref();
        let line = line_of(text, spanned.span().start);
        let point = (|| -> Result<DisablePoint> {
            unique(&entry.name)?;
            parse_view(&entry.view)?;
            Ok(DisablePoint {
                name: entry.name.clone(),
                view: entry.view.clone(),
                cell: entry.cell.clone(),
                pin: entry.pin.clone(),
                output: entry.output.clone(),
                state: parse_state(&entry.state)?,
                slew: positive("slew", entry.slew)?,
                load: positive("load", entry.load)?,
            })
        })()
        .with_context(|| format!("disable_point {:?} at line {line}", entry.name))?;
        disable.push(point);
    }
    Ok(Cases {
        points,
        capacitance,
        disable,
    })
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

pub fn read_cases(path: &Path) -> Result<Cases> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read case file {}", path.display()))?;
    parse_cases(&text).with_context(|| format!("case file {}", path.display()))
}

// the CI sample

/// Entries of a case file whose circuit (view and cell) is not in the sample.
pub fn outside_sample(cases: &Cases, sample: &[(String, String)]) -> Vec<String> {
    let in_sample = |view: &str, cell: &str| sample.iter().any(|(v, c)| v == view && c == cell);
    let points = cases.points.iter().map(|p| (&p.name, &p.view, &p.cell));
    let capacitance = cases.capacitance.iter().map(|p| (&p.name, &p.view, &p.cell));
    let disable = cases.disable.iter().map(|p| (&p.name, &p.view, &p.cell));
    points
        .chain(capacitance)
        .chain(disable)
        .filter(|(_, view, cell)| !in_sample(view, cell))
        .map(|(name, view, cell)| format!("{name:?} names {view} {cell}, which is outside the sample"))
        .collect()
}

fn compare_entries<T: PartialEq>(
    sample_cases: &[T],
    full: &[T],
    key: impl Fn(&T) -> (&str, &str, &str),
    in_sample: impl Fn(&str, &str) -> bool,
    faults: &mut Vec<String>,
) {
    for entry in sample_cases {
        let (name, _, _) = key(entry);
        match full.iter().find(|other| key(other).0 == name) {
            None => faults.push(format!("{name:?} is not in the full case file")),
            Some(other) if other != entry => faults.push(format!("{name:?} differs from the full case file")),
            Some(_) => {}
        }
    }
    for entry in full {
        let (name, view, cell) = key(entry);
        if in_sample(view, cell) && !sample_cases.iter().any(|other| key(other).0 == name) {
            faults.push(format!("{name:?} of {view} {cell} is left out"));
        }
    }
}

/// The CI case file must hold exactly the cases of the full file whose circuit is in the sample,
/// each with the same figures.
pub fn check_sample_cases(sample_cases: &Cases, full: &Cases, sample: &[(String, String)]) -> Result<()> {
    let mut faults = outside_sample(sample_cases, sample);
    let in_sample = |view: &str, cell: &str| sample.iter().any(|(v, c)| v == view && c == cell);
    compare_entries(
        &sample_cases.points,
        &full.points,
        |p| (p.name.as_str(), p.view.as_str(), p.cell.as_str()),
        in_sample,
        &mut faults,
    );
    compare_entries(
        &sample_cases.capacitance,
        &full.capacitance,
        |p| (p.name.as_str(), p.view.as_str(), p.cell.as_str()),
        in_sample,
        &mut faults,
    );
    compare_entries(
        &sample_cases.disable,
        &full.disable,
        |p| (p.name.as_str(), p.view.as_str(), p.cell.as_str()),
        in_sample,
        &mut faults,
    );
    if !faults.is_empty() {
        bail!("{}", faults.join("; "));
    }
    Ok(())
}

// library lookups

/// Input and output pin of the cell, with every other input named exactly once by the state.
fn check_pins(cell: &Cell, pin: &str, output: &str, state: &[(String, bool)]) -> Result<()> {
    let inputs: Vec<&str> = cell.inputs().iter().map(|p| p.name.as_str()).collect();
    if !inputs.contains(&pin) {
        bail!("{} has no input {pin}", cell.name);
    }
    if !cell.outputs().iter().any(|p| p.name == output) {
        bail!("{} has no output {output}", cell.name);
    }
    for (name, _) in state {
        if name == pin || !inputs.contains(&name.as_str()) {
            bail!("state names {name}, which is not another input of {}", cell.name);
        }
    }
    for input in inputs.iter().filter(|input| **input != pin) {
        if !state.iter().any(|(name, _)| name == input) {
            bail!("state leaves input {input} of {} unset", cell.name);
        }
    }
    Ok(())
}

/// The side state as points.csv writes it: every other input in pin order.
fn side_text(cell: &Cell, state: &[(String, bool)]) -> String {
    cell.inputs()
        .iter()
        .filter_map(|pin| state.iter().find(|(name, _)| *name == pin.name))
        .map(|(name, level)| format!("{name}={}", u8::from(*level)))
        .collect::<Vec<_>>()
        .join(",")
}

fn state_compact(state: &[(String, bool)]) -> String {
    state.iter().map(|(name, level)| format!("{name}{}", u8::from(*level))).collect()
}

fn find_cell<'a>(library: &'a Library, name: &str) -> Result<&'a Cell> {
    library
        .cells
        .iter()
        .find(|cell| cell.name == name)
        .ok_or_else(|| anyhow!("the written library has no cell {name}"))
}

fn only<'a, T>(found: Vec<&'a T>, what: &str) -> Result<&'a T> {
    match found.len() {
        1 => Ok(found[0]),
        0 => bail!("the written library has no {what}"),
        count => bail!("the written library has {count} groups of {what}"),
    }
}

/// The sense that every simulated state of an output case shows for one input edge.
pub fn case_sense(input: Edge, outputs: &[Edge]) -> Result<Sense> {
    let sense = |output: &Edge| if *output == input { Sense::Positive } else { Sense::Negative };
    let first = outputs.first().ok_or_else(|| anyhow!("no state switched the output"))?;
    if outputs.iter().any(|output| sense(output) != sense(first)) {
        bail!(
            "the states switch the output in both directions on an input {}, so they mix timing senses",
            input.name()
        );
    }
    Ok(sense(first))
}

/// The timing group of the arc with that timing_sense and no when.
pub fn timing_group<'a>(output: &'a Pin, related: &str, sense: Sense) -> Result<&'a Timing> {
    only(
        output
            .timing
            .iter()
            .filter(|t| t.related_pin == related && t.when.is_none() && t.timing_sense == sense.name())
            .collect(),
        &format!("{} timing group of {related} to {}", sense.name(), output.name),
    )
}

/// True when the written arc has a timing group of each sense, so its internal_power group holds both.
pub fn both_senses(output: &Pin, related: &str) -> bool {
    [Sense::Positive, Sense::Negative].iter().all(|sense| {
        output
            .timing
            .iter()
            .any(|t| t.related_pin == related && t.when.is_none() && t.timing_sense == sense.name())
    })
}

/// Mean energy (fJ) of one output edge over the case's states and the states of the other sense.
/// The written internal_power group of a pin with both senses averages the edges of both, so the
/// other sense is required there and refused elsewhere.
pub fn output_energy(output_edge: Edge, case: &[f64], other: &[(Option<Edge>, f64)], both: bool) -> Result<f64> {
    if case.is_empty() {
        bail!("no state of the case gave an energy");
    }
    match (both, other.is_empty()) {
        (true, true) => bail!("the written arc has groups of both senses, so the energy needs other_states"),
        (false, false) => bail!("other_states are given, but the written arc has one timing sense"),
        _ => {}
    }
    if let Some((edge, _)) = other.iter().find(|(edge, _)| *edge != Some(output_edge)) {
        bail!(
            "a state of other_states gives the output {} on the opposite input edge, not {}",
            edge.map_or("no edge", Edge::name),
            output_edge.name()
        );
    }
    let energies: Vec<f64> = case.iter().copied().chain(other.iter().map(|(_, energy)| *energy)).collect();
    Ok(mean(&energies))
}

/// The largest slew and smallest load of the delay tables of an arc, which every group of it must share.
pub fn delay_grid(output: &Pin, related: &str) -> Result<(f64, f64)> {
    let groups: Vec<&Timing> = output
        .timing
        .iter()
        .filter(|t| t.related_pin == related && t.when.is_none())
        .collect();
    if groups.is_empty() {
        bail!("the written library has no timing group of {related} to {}", output.name);
    }
    let mut grids = Vec::new();
    for group in groups {
        let table = group.cell_rise.as_ref().or(group.cell_fall.as_ref()).ok_or_else(|| {
            anyhow!(
                "the {} group of {related} to {} has no delay table",
                group.timing_sense,
                output.name
            )
        })?;
        let (Some(&slew), Some(&load)) = (table.index_1.last(), table.index_2.first()) else {
            bail!("the delay table of {related} to {} has no grid", output.name);
        };
        grids.push((slew, load));
    }
    if grids.iter().any(|grid| *grid != grids[0]) {
        bail!("the timing groups of {related} to {} have different grids: {grids:?}", output.name);
    }
    Ok(grids[0])
}

/// The smallest load index (pF) of every table of `output` for the related pin, which the characteriser
/// puts on an output that is not the timed one.
pub fn smallest_load(output: &Pin, related: &str) -> Result<f64> {
    let timing = output
        .timing
        .iter()
        .filter(|t| t.related_pin == related)
        .flat_map(|t| [&t.cell_rise, &t.cell_fall, &t.rise_transition, &t.fall_transition]);
    let power = output
        .power
        .iter()
        .filter(|p| p.related_pin.as_deref() == Some(related))
        .flat_map(|p| [&p.rise_power, &p.fall_power]);
    let loads: Vec<f64> = timing
        .chain(power)
        .flatten()
        .flat_map(|table| table.index_2.iter().copied())
        .collect();
    if loads.is_empty() {
        bail!("the written library has no load index of {related} to {}", output.name);
    }
    if let Some(load) = loads.iter().find(|load| !(load.is_finite() && **load > 0.0)) {
        bail!("a table of {related} to {} has the load index {load}, which is not positive", output.name);
    }
    Ok(loads.into_iter().fold(f64::INFINITY, f64::min))
}

/// Every output of the cell but `timed`, with its smallest load index for `related`.
fn other_outputs(cell: &Cell, timed: &str, related: &str) -> Result<Vec<(String, f64)>> {
    cell.outputs()
        .into_iter()
        .filter(|pin| pin.name != timed)
        .map(|pin| {
            if pin.three_state.is_some() {
                bail!("{} has a second three-state output {}, which the decks do not load", cell.name, pin.name);
            }
            Ok((pin.name.clone(), smallest_load(pin, related)?))
        })
        .collect()
}

// three-state outputs

/// True when the written three_state of the output holds at these pin levels, so the output is undriven.
/// An output without three_state is always driven.
pub fn undriven(output: &Pin, levels: &[(String, bool)]) -> Result<bool> {
    let Some(text) = &output.three_state else {
        return Ok(false);
    };
    let values: BTreeMap<String, bool> = levels.iter().cloned().collect();
    crate::kit::logic::parse(text)
        .and_then(|expression| expression.eval(&values))
        .with_context(|| format!("three_state {text:?} of {}", output.name))
}

/// The written capacitance (pF) of a three-state output, which its load index already counts.
/// Any other output gives 0.
pub fn counted_pin_capacitance(output: &Pin) -> Result<f64> {
    if output.three_state.is_none() {
        return Ok(0.0);
    }
    match output.capacitance {
        Some(capacitance) if capacitance.is_finite() && capacitance > 0.0 => Ok(capacitance),
        Some(capacitance) => {
            bail!("three-state output {} has the capacitance {capacitance}, which is not positive", output.name)
        }
        None => bail!("three-state output {} has no written capacitance, which its load index counts", output.name),
    }
}

/// The ideal capacitor (pF) that a deck places for a load index of the written tables: the index less the
/// counted pin capacitance. The smallest index of a three-state output can equal its own capacitance,
/// which leaves no capacitor, but never less.
pub fn placed_capacitor(output: &Pin, load: f64) -> Result<f64> {
    let counted = counted_pin_capacitance(output)?;
    let capacitor = load - counted;
    if !(capacitor >= 0.0) {
        bail!(
            "the load {load} pF is less than the written capacitance {counted} pF of {}, so no capacitor can be placed",
            output.name
        );
    }
    Ok(capacitor)
}

/// The capacitor (pF) for a load that the case file gives, which must leave a positive one.
pub fn case_capacitor(output: &Pin, load: f64) -> Result<f64> {
    let capacitor = placed_capacitor(output, load)?;
    if capacitor <= 0.0 {
        bail!("the load {load} pF equals the written capacitance of {}, so the case places no capacitor", output.name);
    }
    Ok(capacitor)
}

/// The smallest load index (pF) of the delay tables of the output, for any related pin. A three-state
/// output takes its delay index as the total load, so its hidden-power decks use this one.
pub fn smallest_delay_load(output: &Pin) -> Result<f64> {
    let loads: Vec<f64> = output
        .timing
        .iter()
        .flat_map(|t| [&t.cell_rise, &t.cell_fall])
        .flatten()
        .flat_map(|table| table.index_2.iter().copied())
        .collect();
    if loads.is_empty() {
        bail!("the written library has no delay table on {}", output.name);
    }
    if let Some(load) = loads.iter().find(|load| !(load.is_finite() && **load > 0.0)) {
        bail!("a delay table of {} has the load index {load}, which is not positive", output.name);
    }
    Ok(loads.into_iter().fold(f64::INFINITY, f64::min))
}

/// A three-state output swept with its driver off, with every input named exactly once by the state.
fn check_driver_off(cell: &Cell, output: &str, state: &[(String, bool)]) -> Result<()> {
    let pin = cell
        .outputs()
        .into_iter()
        .find(|pin| pin.name == output)
        .ok_or_else(|| anyhow!("{} has no output {output}", cell.name))?;
    if pin.three_state.is_none() {
        bail!("output {output} of {} has no three_state, so its driver cannot be turned off", cell.name);
    }
    if cell.outputs().len() != 1 {
        bail!("{} has more than one output, and a driver_off sweep loads none of them", cell.name);
    }
    let inputs: Vec<&str> = cell.inputs().iter().map(|p| p.name.as_str()).collect();
    for (name, _) in state {
        if !inputs.contains(&name.as_str()) {
            bail!("state names {name}, which is not an input of {}", cell.name);
        }
    }
    if let Some(input) = inputs.iter().find(|input| !state.iter().any(|(name, _)| name == *input)) {
        bail!("state leaves input {input} of {} unset", cell.name);
    }
    if !undriven(pin, state)? {
        bail!("the state {} drives {output}, so its admittance would be the driver's", side_text(cell, state));
    }
    Ok(())
}

/// The edge of `pin` that turns the driver of the output off in this side state, and whether the driver
/// holds the output high before it. Both come from the written three_state and function.
pub fn disabling_edge(output: &Pin, pin: &str, state: &[(String, bool)]) -> Result<(Edge, bool)> {
    if output.three_state.is_none() {
        bail!("output {} has no three_state, so it has no disable arc", output.name);
    }
    let with = |level: bool| {
        let mut levels = state.to_vec();
        levels.push((pin.to_string(), level));
        levels
    };
    let edge = match (undriven(output, &with(false))?, undriven(output, &with(true))?) {
        (false, true) => Edge::Rise,
        (true, false) => Edge::Fall,
        _ => bail!("{pin} does not turn the driver of {} on and off with {}", output.name, state_text(state)),
    };
    let function = output
        .function
        .as_ref()
        .ok_or_else(|| anyhow!("output {} has no function", output.name))?;
    let values: BTreeMap<String, bool> = with(edge == Edge::Fall).into_iter().collect();
    let high = crate::kit::logic::parse(function)
        .and_then(|expression| expression.eval(&values))
        .with_context(|| format!("function {function:?} of {}", output.name))?;
    Ok((edge, high))
}

/// The three_state_disable group of the related pin, with no when.
pub fn disable_group<'a>(output: &'a Pin, related: &str) -> Result<&'a Timing> {
    only(
        output
            .timing
            .iter()
            .filter(|t| t.related_pin == related && t.when.is_none() && t.timing_type == "three_state_disable")
            .collect(),
        &format!("three_state_disable group of {related} to {}", output.name),
    )
}

/// A release from a low output (0 to Z) is the rise table, and from a high output (1 to Z) the fall table.
pub fn disable_table_name(driven_high: bool) -> &'static str {
    if driven_high {
        "cell_fall"
    } else {
        "cell_rise"
    }
}

/// The written disable delay (ns) at the slew and the total load on the net.
pub fn written_disable(output: &Pin, related: &str, driven_high: bool, slew: f64, load: f64) -> Result<f64> {
    let group = disable_group(output, related)?;
    let table = if driven_high { group.cell_fall.as_ref() } else { group.cell_rise.as_ref() };
    written(table, disable_table_name(driven_high), slew, load)
}

/// The written table of one compared quantity, looked up as OpenSTA does.
pub fn written(table: Option<&Table>, name: &str, slew: f64, load: f64) -> Result<f64> {
    let table = table.ok_or_else(|| anyhow!("the group has no {name} table"))?;
    let value = interpolate(table, slew, load);
    if !value.is_finite() {
        bail!("the {name} table gives no finite value at {slew} ns, {load} pF");
    }
    Ok(value)
}

/// Delay and slew thresholds in volts.
#[derive(Clone, Debug, PartialEq)]
pub struct Levels {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub lower_rise: f64,
    pub upper_rise: f64,
    pub lower_fall: f64,
    pub upper_fall: f64,
    pub derate: f64,
}

impl Levels {
    pub fn from_thresholds(t: &Thresholds, vdd: f64) -> Result<Levels> {
        for (name, pct) in [
            ("input_threshold_pct_rise", t.input_rise_pct),
            ("input_threshold_pct_fall", t.input_fall_pct),
            ("output_threshold_pct_rise", t.output_rise_pct),
            ("output_threshold_pct_fall", t.output_fall_pct),
            ("slew_lower_threshold_pct_rise", t.slew_lower_rise_pct),
            ("slew_upper_threshold_pct_rise", t.slew_upper_rise_pct),
            ("slew_lower_threshold_pct_fall", t.slew_lower_fall_pct),
            ("slew_upper_threshold_pct_fall", t.slew_upper_fall_pct),
        ] {
            if !(pct > 0.0 && pct < 100.0) {
                bail!("{name} = {pct} is not between 0 and 100");
            }
        }
        if t.slew_lower_rise_pct >= t.slew_upper_rise_pct || t.slew_lower_fall_pct >= t.slew_upper_fall_pct {
            bail!("a lower slew threshold is not below its upper one");
        }
        if !(t.slew_derate > 0.0 && t.slew_derate.is_finite()) {
            bail!("slew_derate_from_library = {} is not positive", t.slew_derate);
        }
        let volts = |pct: f64| pct / 100.0 * vdd;
        Ok(Levels {
            input_rise: volts(t.input_rise_pct),
            input_fall: volts(t.input_fall_pct),
            output_rise: volts(t.output_rise_pct),
            output_fall: volts(t.output_fall_pct),
            lower_rise: volts(t.slew_lower_rise_pct),
            upper_rise: volts(t.slew_upper_rise_pct),
            lower_fall: volts(t.slew_lower_fall_pct),
            upper_fall: volts(t.slew_upper_fall_pct),
            derate: t.slew_derate,
        })
    }

    /// Full 0 to 100 % ramp (s) whose threshold-to-threshold time is the slew index times the derate.
    pub fn full_ramp(&self, slew_ns: f64, edge: Edge, vdd: f64) -> f64 {
        let (lower, upper) = match edge {
            Edge::Rise => (self.lower_rise, self.upper_rise),
            Edge::Fall => (self.lower_fall, self.upper_fall),
        };
        slew_ns * 1e-9 * self.derate / ((upper - lower) / vdd)
    }
}

struct View {
    library: Library,
    levels: Levels,
    netlist: PathBuf,
}

type Views = BTreeMap<String, std::result::Result<View, String>>;

fn view_of<'a>(views: &'a Views, name: &str) -> std::result::Result<&'a View, String> {
    match views.get(name) {
        Some(Ok(view)) => Ok(view),
        Some(Err(error)) => Err(error.clone()),
        None => Err(format!("view {name} was not read")),
    }
}

/// The run's written library of a view. A cell that the pending list left out of it is read from
/// the run's left-out library, which holds the same tables, so its model can still be checked.
fn load_view(options: &Options, view: &str, cells: &[&str]) -> Result<View> {
    let main = crate::characterise::options::library_path(&options.root, &options.run, view);
    let left_out = crate::characterise::options::left_out_library_path(&options.root, &options.run, view);
    let names = |path: &Path| -> Result<Vec<String>> {
        if !path.exists() {
            return Ok(Vec::new());
        }
        kit::liberty_cell_names(&read_text(path)?).with_context(|| format!("liberty file {}", path.display()))
    };
    let (in_main, in_left_out) = (names(&main)?, names(&left_out)?);
    let mut library: Option<Library> = None;
    for (path, held) in [(&main, &in_main), (&left_out, &in_left_out)] {
        let wanted: Vec<&str> = cells.iter().copied().filter(|cell| held.iter().any(|name| name == cell)).filter(|cell| library.as_ref().map_or(true, |l| !l.cells.iter().any(|c| c.name == *cell))).collect();
        if wanted.is_empty() {
            continue;
        }
        let read = kit::read_liberty(path, &wanted)?;
        let header = &read.header;
        if (header.nom_voltage - VDD).abs() > 1e-9 || (header.nom_temperature - TEMPERATURE).abs() > 1e-9 {
            bail!("{} is written at {} V, {} C, not {VDD} V, {TEMPERATURE} C", path.display(), header.nom_voltage, header.nom_temperature);
        }
        if !header.split_model {
            bail!("{} does not set switching_power_split_model, which the load term needs", path.display());
        }
        match library.as_mut() {
            Some(library) => library.cells.extend(read.cells),
            None => library = Some(read),
        }
    }
    let library = library.unwrap_or_default();
    if let Some(missing) = cells.iter().find(|cell| !library.cells.iter().any(|c| c.name == **cell)) {
        bail!("cell {missing} is in neither {} nor {}", main.display(), left_out.display());
    }
    let path = main;
    let header = &library.header;
    let levels = Levels::from_thresholds(&header.thresholds, VDD).with_context(|| format!("header of {}", path.display()))?;
    let netlist = match view {
        "plain" => options
            .pdk_root
            .join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        _ => options.root.join("build/extracted"),
    };
    Ok(View { library, levels, netlist })
}

fn netlist_of(view: &View, view_name: &str, cell: &str) -> PathBuf {
    if view_name == "plain" {
        view.netlist.clone()
    } else {
        view.netlist.join(format!("{cell}.spice"))
    }
}

// netlists

fn read_ports(path: &Path, cell: &Cell) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read netlist {}", path.display()))?;
    let ports = crate::kit::parse_subckt(&text, &cell.name).with_context(|| format!("netlist {}", path.display()))?.ports;
    for supply in SUPPLIES {
        if !ports.iter().any(|port| port == supply) {
            bail!("{} in {} has no port {supply}", cell.name, path.display());
        }
    }
    for port in &ports {
        if !SUPPLIES.contains(&port.as_str()) && cell.pin(port).is_none() {
            bail!("port {port} of {} in {} is no pin of the written cell", cell.name, path.display());
        }
    }
    for pin in &cell.pins {
        if !ports.contains(&pin.name) {
            bail!("pin {} of {} is no port in {}", pin.name, cell.name, path.display());
        }
    }
    Ok(ports)
}

fn node(port: &str) -> String {
    port.to_ascii_lowercase()
}

fn level_volts(level: bool) -> f64 {
    if level {
        VDD
    } else {
        0.0
    }
}

// decks

/// Where the input stands when the transient starts.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Start {
    /// high, with a whole cycle before a measured fall
    Cycle,
    /// at its level before the edge, which is the only one
    Dc,
}

impl Start {
    pub fn name(self) -> &'static str {
        match self {
            Start::Cycle => "cycle",
            Start::Dc => "dc",
        }
    }
}

/// One transient deck: the measured edge after its preconditioning edges or from the DC point, and the
/// hold after it.
#[derive(Clone, Debug)]
pub struct Transient {
    pub title: String,
    pub cell: String,
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub pin: String,
    pub output: String,
    pub side: Vec<(String, bool)>,
    pub edge: Edge,
    pub from: Start,
    pub full_ramp: f64,
    pub hold: f64,
    /// load index of the output (pF), which the energy split takes
    pub load_pf: Option<f64>,
    /// every other output of the cell with its load (pF); an output deck traces them and counts the
    /// ones that toggle, a hidden-power deck has none
    pub other_outputs: Vec<(String, f64)>,
    pub method: Method,
    pub levels: Levels,
    pub measure: bool,
    pub data: String,
}

/// The three-state output of a transient deck.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ThreeState {
    /// written capacitance of the output (pF), which its load index counts, so the deck's capacitor is
    /// the load less this
    pub pin_pf: f64,
    /// the written three_state holds before or after the measured edge
    pub undriven_before: bool,
    pub undriven_after: bool,
}

impl Transient {
    /// Start of the measured ramp.
    pub fn start(&self) -> f64 {
        let ramps_before = match (self.from, self.edge) {
            (Start::Dc, _) => 0.0,
            (Start::Cycle, Edge::Rise) => 1.0,
            (Start::Cycle, Edge::Fall) => 2.0,
        };
        LEAD + ramps_before * (self.full_ramp + self.hold)
    }

    pub fn stop(&self) -> f64 {
        self.start() + self.full_ramp + self.hold
    }

    fn step(&self) -> f64 {
        (self.full_ramp / STEPS_PER_RAMP).min(LARGEST_STEP)
    }
}

fn seconds(value: f64) -> String {
    format!("{value:.9e}")
}

fn volts(value: f64) -> String {
    format!("{value:.6}")
}

fn rails_and_cell(out: &mut String, models: &Path, netlist: &Path, ports: &[String], cell: &str) {
    writeln!(out, ".lib \"{}\" tt", models.display()).unwrap();
    writeln!(out, ".include \"{}\"", netlist.display()).unwrap();
    writeln!(out, ".temp {TEMPERATURE}").unwrap();
    let nodes: Vec<String> = ports.iter().map(|port| node(port)).collect();
    writeln!(out, "xcell {} {cell}", nodes.join(" ")).unwrap();
    for (supply, volts) in [("VPWR", VDD), ("VPB", VDD), ("VGND", 0.0), ("VNB", 0.0)] {
        writeln!(out, "vrail_{} {} 0 {volts}", node(supply), node(supply)).unwrap();
    }
}

/// The deck of an output that is always driven, with a capacitor equal to its load.
pub fn transient_deck(spec: &Transient) -> String {
    render_transient(spec, None)
}

/// The deck of a three-state output, with a capacitor equal to its load less its written capacitance.
pub fn three_state_deck(spec: &Transient, output: &ThreeState) -> String {
    render_transient(spec, Some(output))
}

fn render_transient(spec: &Transient, three_state: Option<&ThreeState>) -> String {
    let mut out = String::new();
    writeln!(out, "* {}", spec.title).unwrap();
    rails_and_cell(&mut out, &spec.models, &spec.netlist, &spec.ports, &spec.cell);

    // input sources: a cycle deck starts with the input high, as the characteriser's transient does,
    // and a DC deck at the level before its one edge. The start is part of both definitions because a
    // floating stack node can keep the charge of the starting DC point over more than one cycle. The
    // dc value sets the op to the state after the edge.
    let end = level_volts(spec.edge == Edge::Rise);
    let (high, low) = (level_volts(true), level_volts(false));
    let (ramp, cycle) = (spec.full_ramp, spec.full_ramp + spec.hold);
    let (mut times, mut values) = match spec.from {
        Start::Dc => (vec![0.0], vec![level_volts(spec.edge == Edge::Fall)]),
        Start::Cycle => (vec![0.0, LEAD, LEAD + ramp], vec![high, high, low]),
    };
    if spec.from == Start::Cycle && spec.edge == Edge::Fall {
        times.extend([LEAD + cycle, LEAD + cycle + ramp]);
        values.extend([low, high]);
    }
    let start = spec.start();
    times.extend([start, start + ramp, spec.stop()]);
    values.extend([values[values.len() - 1], end, end]);
    let pwl: Vec<String> = times
        .iter()
        .zip(values)
        .map(|(time, volts)| format!("{} {volts}", seconds(*time)))
        .collect();
    let pin = node(&spec.pin);
    writeln!(out, "vpin_{pin} {pin} 0 dc {end} pwl({})", pwl.join(" ")).unwrap();
    for (name, level) in &spec.side {
        writeln!(out, "vpin_{} {} 0 {}", node(name), node(name), level_volts(*level)).unwrap();
    }
    let output = node(&spec.output);
    // a three-state output loaded at its own capacitance takes no capacitor
    match spec.load_pf.map(|load| load - three_state.map_or(0.0, |output| output.pin_pf)) {
        Some(capacitor) if capacitor > 0.0 => writeln!(out, "cout_{output} {output} 0 {capacitor:e}p").unwrap(),
        _ => {}
    }
    for (name, load) in &spec.other_outputs {
        writeln!(out, "cout_{} {} 0 {load:e}p", node(name), node(name)).unwrap();
    }
    let traced: String = spec.other_outputs.iter().map(|(name, _)| format!(" v({})", node(name))).collect();

    // leakage after the edge, then the transient
    writeln!(out, ".control").unwrap();
    writeln!(out, "set numdgt=15").unwrap();
    writeln!(out, "option reltol=1e-6 abstol=1e-15").unwrap();
    writeln!(out, "op").unwrap();
    writeln!(out, "print i(vrail_vpwr) i(vrail_vpb) v({output}){traced}").unwrap();
    writeln!(out, "option reltol=1e-4 abstol=1e-13 chgtol=1e-16 method={}", spec.method.name()).unwrap();
    let step = seconds(spec.step());
    writeln!(out, "tran {step} {} 0 {step}", seconds(spec.stop())).unwrap();
    // both output directions are measured because the edge is only known from the simulation, so one of
    // each pair fails in the log and is left unread
    if spec.measure {
        let levels = &spec.levels;
        let td = seconds(start);
        let (input_level, input_edge) = match spec.edge {
            Edge::Rise => (volts(levels.input_rise), "rise"),
            Edge::Fall => (volts(levels.input_fall), "fall"),
        };
        let trigger = format!("trig v({pin}) val={input_level} td={td} {input_edge}=1");
        for (name, level, edge) in [
            ("delay_rise", levels.output_rise, "rise"),
            ("delay_fall", levels.output_fall, "fall"),
        ] {
            writeln!(
                out,
                "meas tran {name} {trigger} targ v({output}) val={} td={td} {edge}=1",
                volts(level)
            )
            .unwrap();
        }
        for (name, from, to, edge) in [
            ("transition_rise", levels.lower_rise, levels.upper_rise, "rise"),
            ("transition_fall", levels.upper_fall, levels.lower_fall, "fall"),
        ] {
            writeln!(
                out,
                "meas tran {name} trig v({output}) val={} td={td} {edge}=1 targ v({output}) val={} td={td} {edge}=1",
                volts(from),
                volts(to)
            )
            .unwrap();
        }
    }
    writeln!(out, "set wr_singlescale").unwrap();
    writeln!(out, "set wr_vecnames").unwrap();
    writeln!(out, "wrdata {} i(vrail_vpwr) i(vrail_vpb) v({output}) v({pin}){traced}", spec.data).unwrap();
    writeln!(out, ".endc").unwrap();
    writeln!(out, ".end").unwrap();
    out
}

/// One admittance sweep: the input bias stepped from 0 to VDD with an `ac` at each step.
#[derive(Clone, Debug)]
pub struct Sweep {
    pub title: String,
    pub cell: String,
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub pin: String,
    pub side: Vec<(String, bool)>,
    /// the output watched at both ends of the bias with its load (pF), or none when the swept pin is the
    /// undriven output itself
    pub output: Option<(String, f64)>,
    pub other_outputs: Vec<(String, f64)>,
}

pub fn bias(step: usize) -> f64 {
    VDD * step as f64 / (BIAS_STEPS - 1) as f64
}

pub fn sweep_deck(spec: &Sweep) -> String {
    let mut out = String::new();
    writeln!(out, "* {}", spec.title).unwrap();
    rails_and_cell(&mut out, &spec.models, &spec.netlist, &spec.ports, &spec.cell);
    let pin = node(&spec.pin);
    writeln!(out, "vpin_{pin} {pin} 0 dc 0 ac 1").unwrap();
    for (name, level) in &spec.side {
        writeln!(out, "vpin_{} {} 0 {}", node(name), node(name), level_volts(*level)).unwrap();
    }
    let watched = spec.output.as_ref().map(|(name, load)| (node(name), *load));
    if let Some((output, load)) = watched.as_ref().filter(|(_, load)| *load > 0.0) {
        writeln!(out, "cout_{output} {output} 0 {load:e}p").unwrap();
    }
    for (name, load) in &spec.other_outputs {
        writeln!(out, "cout_{} {} 0 {load:e}p", node(name), node(name)).unwrap();
    }

    writeln!(out, ".control").unwrap();
    writeln!(out, "set numdgt=15").unwrap();
    writeln!(out, "option reltol=1e-6 abstol=1e-15").unwrap();
    if let Some((output, _)) = &watched {
        for (name, volts) in [("output_low", 0.0), ("output_high", VDD)] {
            writeln!(out, "alter vpin_{pin} dc={volts}").unwrap();
            writeln!(out, "op").unwrap();
            writeln!(out, "let {name} = v({output})").unwrap();
            writeln!(out, "print {name}").unwrap();
        }
    }
    for step in 0..BIAS_STEPS {
        writeln!(out, "alter vpin_{pin} dc={:.9}", bias(step)).unwrap();
        writeln!(out, "ac lin 1 {AC_FREQUENCY:e} {AC_FREQUENCY:e}").unwrap();
        writeln!(out, "let admittance_{step:03} = imag(i(vpin_{pin}))").unwrap();
        writeln!(out, "print admittance_{step:03}").unwrap();
        if watched.is_none() {
            writeln!(out, "let conductance_{step:03} = real(i(vpin_{pin}))").unwrap();
            writeln!(out, "print conductance_{step:03}").unwrap();
        }
    }
    writeln!(out, ".endc").unwrap();
    writeln!(out, ".end").unwrap();
    out
}

/// One disable deck: the DC point with the driver on, the pull closing at LEAD, and one disabling edge of
/// the input PULL_HOLD later.
#[derive(Clone, Debug)]
pub struct Disable {
    pub title: String,
    pub cell: String,
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub pin: String,
    pub output: String,
    pub side: Vec<(String, bool)>,
    /// the edge of the input that turns the driver off
    pub edge: Edge,
    /// the driver holds the output high before the edge, so the pull goes to ground
    pub driven_high: bool,
    pub full_ramp: f64,
    /// the load index less the written capacitance of the output (pF)
    pub capacitor_pf: f64,
    pub other_outputs: Vec<(String, f64)>,
    pub levels: Levels,
    pub data: String,
}

impl Disable {
    pub fn start(&self) -> f64 {
        LEAD + PULL_HOLD
    }

    pub fn stop(&self) -> f64 {
        self.start() + 2.0 * self.full_ramp + BASE_HOLD
    }

    fn step(&self) -> f64 {
        (self.full_ramp / STEPS_PER_RAMP).min(LARGEST_STEP)
    }

    /// The rail opposite to the driven level.
    pub fn pull_rail(&self) -> f64 {
        level_volts(!self.driven_high)
    }
}

pub fn disable_deck(spec: &Disable) -> String {
    let mut out = String::new();
    writeln!(out, "* {}", spec.title).unwrap();
    rails_and_cell(&mut out, &spec.models, &spec.netlist, &spec.ports, &spec.cell);

    // the op and the transient both start with the driver on
    let enabled = level_volts(spec.edge == Edge::Fall);
    let disabled = level_volts(spec.edge == Edge::Rise);
    let (start, stop) = (spec.start(), spec.stop());
    let pin = node(&spec.pin);
    writeln!(
        out,
        "vpin_{pin} {pin} 0 dc {enabled} pwl(0 {enabled} {} {enabled} {} {disabled} {} {disabled})",
        seconds(start),
        seconds(start + spec.full_ramp),
        seconds(stop)
    )
    .unwrap();
    for (name, level) in &spec.side {
        writeln!(out, "vpin_{} {} 0 {}", node(name), node(name), level_volts(*level)).unwrap();
    }
    let output = node(&spec.output);
    if spec.capacitor_pf > 0.0 {
        writeln!(out, "cout_{output} {output} 0 {:e}p", spec.capacitor_pf).unwrap();
    }
    for (name, load) in &spec.other_outputs {
        writeln!(out, "cout_{} {} 0 {load:e}p", node(name), node(name)).unwrap();
    }

    // pull to the other rail, open at the op
    writeln!(
        out,
        "vpull_gate pull_gate 0 dc 0 pwl(0 0 {} 0 {} {PULL_SIEMENS})",
        seconds(LEAD),
        seconds(LEAD + PULL_CLOSING)
    )
    .unwrap();
    writeln!(out, "bpull {output} pull_rail i=v(pull_gate)*(v({output})-v(pull_rail))").unwrap();
    writeln!(out, "vpull_rail pull_rail 0 {}", spec.pull_rail()).unwrap();

    writeln!(out, ".control").unwrap();
    writeln!(out, "set numdgt=15").unwrap();
    writeln!(out, "option reltol=1e-6 abstol=1e-15").unwrap();
    writeln!(out, "op").unwrap();
    writeln!(out, "print v({output})").unwrap();
    writeln!(out, "option reltol=1e-4 abstol=1e-13 chgtol=1e-16 method=gear").unwrap();
    let step = seconds(spec.step());
    writeln!(out, "tran {step} {} 0 {step}", seconds(stop)).unwrap();
    writeln!(out, "set wr_singlescale").unwrap();
    writeln!(out, "set wr_vecnames").unwrap();
    writeln!(out, "wrdata {} i(vpull_rail) v({pin}) v({output})", spec.data).unwrap();
    writeln!(out, ".endc").unwrap();
    writeln!(out, ".end").unwrap();
    out
}

// ngspice output

/// The value of `NAME = value` in an ngspice log; a name missing or given twice, or a value
/// that is not a finite number, is an error.
pub fn printed(log: &str, name: &str) -> Result<f64> {
    let mut found = None;
    for line in log.lines() {
        let Some(rest) = line.trim_start().strip_prefix(name) else {
            continue;
        };
        let Some(rest) = rest.trim_start().strip_prefix('=') else {
            continue;
        };
        if rest.starts_with('=') {
            continue;
        }
        if found.is_some() {
            bail!("{name} is printed twice");
        }
        let text = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = text.parse().map_err(|_| anyhow!("{name} = {text:?} is not a number"))?;
        if !value.is_finite() {
            bail!("{name} = {text} is not finite");
        }
        found = Some(value);
    }
    found.ok_or_else(|| anyhow!("{name} is missing from the ngspice output"))
}

/// Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.
pub fn read_columns(text: &str, names: &[&str]) -> Result<Vec<Vec<f64>>> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<&str> = lines
        .next()
        .ok_or_else(|| anyhow!("the data file is empty"))?
        .split_whitespace()
        .collect();
    let positions = names
        .iter()
        .map(|name| {
            header
                .iter()
                .position(|column| column == name)
                .ok_or_else(|| anyhow!("the data file has no column {name}"))
        })
        .collect::<Result<Vec<_>>>()?;
    let mut columns = vec![Vec::new(); names.len()];
    for (row, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != header.len() {
            bail!("data row {} has {} fields, the header {}", row + 1, fields.len(), header.len());
        }
        for (column, &position) in positions.iter().enumerate() {
            let text = fields[position];
            let value: f64 = text
                .parse()
                .map_err(|_| anyhow!("data row {}: {} = {text:?} is not a number", row + 1, names[column]))?;
            if !value.is_finite() {
                bail!("data row {}: {} = {text} is not finite", row + 1, names[column]);
            }
            columns[column].push(value);
        }
    }
    if columns[0].len() < 2 {
        bail!("the data file holds {} rows", columns[0].len());
    }
    if let Some(position) = columns[0].windows(2).position(|pair| pair[1] < pair[0]) {
        bail!("time goes back at data row {}", position + 2);
    }
    Ok(columns)
}

// window rule

#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub start: f64,
    pub end: f64,
    pub closed: bool,
    pub peak: f64,
    pub tolerance: f64,
    /// integral of I - I_dc over the window (C)
    pub charge: f64,
}

impl Window {
    /// Energy delivered by the supplies in the window (fJ); ngspice gives a delivering source a negative current.
    pub fn energy_fj(&self, vdd: f64) -> f64 {
        -vdd * self.charge * 1e15
    }
}

/// `outputs` holds each traced output with the rail it ends at.
pub fn window(time: &[f64], current: &[f64], outputs: &[(&[f64], f64)], start: f64, dc_current: f64, vdd: f64) -> Result<Window> {
    if current.len() != time.len() || outputs.iter().any(|(trace, _)| trace.len() != time.len()) {
        bail!("the traces differ in length");
    }
    let first = time.partition_point(|&t| t < start - 1e-15);
    if first >= time.len() {
        bail!("no sample lies after the start of the span at {start:e} s");
    }
    let last = time.len() - 1;
    let span = time[last] - start;
    if span <= 0.0 {
        bail!("the span after {start:e} s is empty");
    }

    let excess = |i: usize| (current[i] - dc_current).abs();
    let peak = (first..=last).map(excess).fold(0.0, f64::max);
    let tolerance = (PEAK_FRACTION * peak).max(CURRENT_FLOOR);
    let busy = |i: usize| excess(i) > tolerance || outputs.iter().any(|(trace, rail)| (trace[i] - rail).abs() > RAIL_FRACTION * vdd);
    let end = match (first..=last).rev().find(|&i| busy(i)) {
        Some(i) => i + 1,
        None => first,
    };
    let closed = end <= last && time[last] - time[end] >= QUIET_FRACTION * span;
    let end = end.min(last);

    // trapezoid over the transient's own points, from the start of the ramp
    let mut charge = 0.0;
    if first > 0 && time[first] > start {
        let fraction = (start - time[first - 1]) / (time[first] - time[first - 1]);
        let at_start = current[first - 1] + fraction * (current[first] - current[first - 1]);
        charge += 0.5 * (at_start + current[first] - 2.0 * dc_current) * (time[first] - start);
    }
    for i in first..end {
        charge += 0.5 * (current[i] + current[i + 1] - 2.0 * dc_current) * (time[i + 1] - time[i]);
    }
    Ok(Window {
        start,
        end: time[end],
        closed,
        peak,
        tolerance,
        charge,
    })
}

fn at_time(time: &[f64], values: &[f64], t: f64) -> f64 {
    let upper = time.partition_point(|&x| x < t).min(time.len() - 1);
    if upper == 0 || time[upper] == time[upper - 1] {
        return values[upper];
    }
    let fraction = (t - time[upper - 1]) / (time[upper] - time[upper - 1]);
    values[upper - 1] + fraction * (values[upper] - values[upper - 1])
}

#[derive(Clone, Debug, PartialEq)]
pub struct EdgeResult {
    pub dc_current: f64,
    /// the rail the output settles at, or none when the edge leaves it undriven
    pub rail: Option<f64>,
    pub output_edge: Option<Edge>,
    /// outputs that toggle on the edge, the case's output first
    pub toggled: Vec<String>,
    pub delay_ps: Option<f64>,
    pub transition_ps: Option<f64>,
    pub window: Window,
    pub energy_fj: f64,
    pub samples: usize,
}

/// Energy (fJ) that the group of the first toggling output holds. The charge that the rising
/// outputs store (C·VDD² each) comes off the supply energy, the rest is shared equally between the
/// toggling outputs, and the group keeps its own output's ½·C·VDD², added on a rise and taken off
/// on a fall. One output alone thus keeps the supply energy less ½·C·VDD² on either edge, and a
/// hidden-power edge toggles none and keeps all.
pub fn internal_energy_fj(supply_fj: f64, toggled: &[(f64, bool)]) -> f64 {
    let Some(&(own_load, own_rises)) = toggled.first() else {
        return supply_fj;
    };
    let stored: f64 = toggled.iter().filter(|(_, rises)| *rises).map(|(load, _)| load * VDD * VDD * 1e3).sum();
    let own = 0.5 * own_load * VDD * VDD * 1e3;
    (supply_fj - stored) / toggled.len() as f64 + if own_rises { own } else { -own }
}

pub fn read_transient(spec: &Transient, log: &str, data: &str) -> Result<EdgeResult> {
    read_edge(spec, None, log, data)
}

/// The edge of a three-state output. An output that is undriven after the edge is left out of the window
/// and of the energy split.
pub fn read_three_state(spec: &Transient, output: &ThreeState, log: &str, data: &str) -> Result<EdgeResult> {
    read_edge(spec, Some(output), log, data)
}

fn read_edge(spec: &Transient, three_state: Option<&ThreeState>, log: &str, data: &str) -> Result<EdgeResult> {
    let undriven_before = three_state.is_some_and(|output| output.undriven_before);
    let undriven_after = three_state.is_some_and(|output| output.undriven_after);
    let dc_current = printed(log, "i(vrail_vpwr)")? + printed(log, "i(vrail_vpb)")?;
    let outputs: Vec<(&str, Option<f64>)> = std::iter::once((spec.output.as_str(), spec.load_pf))
        .chain(spec.other_outputs.iter().map(|(name, load)| (name.as_str(), Some(*load))))
        .collect();
    if spec.measure && (undriven_before || undriven_after) {
        bail!("{} is undriven on one side of the edge, so the edge has no delay", spec.output);
    }
    let mut finals = Vec::new();
    for (index, (name, _)) in outputs.iter().enumerate() {
        let level = printed(log, &format!("v({})", node(name)))?;
        let rail = if level > VDD / 2.0 { VDD } else { 0.0 };
        // an undriven output settles wherever the leakage leaves it
        let driven = index > 0 || !undriven_after;
        if driven && (level - rail).abs() > RAIL_FRACTION * VDD {
            bail!("{name} settles at {level} V after the edge, away from either rail");
        }
        finals.push((level, rail));
    }
    let (final_output, rail) = finals[0];

    let pin = node(&spec.pin);
    let mut names = vec![
        "time".to_string(),
        "i(vrail_vpwr)".to_string(),
        "i(vrail_vpb)".to_string(),
        format!("v({pin})"),
    ];
    names.extend(outputs.iter().map(|(name, _)| format!("v({})", node(name))));
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let columns = read_columns(data, &names)?;
    let (time, traces) = (&columns[0], &columns[4..]);
    let current: Vec<f64> = columns[1].iter().zip(&columns[2]).map(|(a, b)| a + b).collect();
    let end = *time.last().unwrap();
    if (end - spec.stop()).abs() > 1e-3 * spec.stop() {
        bail!("the transient ends at {end:e} s, not at {:e} s", spec.stop());
    }

    let before = at_time(time, &traces[0], spec.start());
    let switched = (before - rail).abs() > VDD / 2.0;
    let output_edge = match (spec.measure, switched) {
        // the edge that turns the driver off must find the output where the driver left it
        _ if undriven_after => {
            if !undriven_before && before.min(VDD - before) > 0.1 * VDD {
                bail!("{} is at {before} V before its driver turns off, away from either rail", spec.output);
            }
            None
        }
        (true, true) => Some(if rail > 0.0 { Edge::Rise } else { Edge::Fall }),
        (true, false) => {
            bail!("the output stays at {before} V before and {final_output} V after the edge, so the state does not sensitize the arc")
        }
        (false, true) => bail!("the output moves from {before} V to {final_output} V, so the state is not a hidden-power state"),
        (false, false) if (before - rail).abs() > 0.1 * VDD => bail!("the output is at {before} V before the edge, away from its rail"),
        (false, false) => None,
    };

    // the other outputs count where they cross to the other rail, each in its own window rule
    let mut toggled = if spec.measure { vec![0] } else { Vec::new() };
    for index in 1..outputs.len() {
        let (level, other_rail) = finals[index];
        let before = at_time(time, &traces[index], spec.start());
        let name = outputs[index].0;
        if (before - other_rail).abs() > VDD / 2.0 {
            toggled.push(index);
        } else if (before - other_rail).abs() > 0.1 * VDD {
            bail!("{name} is at {before} V before the edge and {level} V after it, so it moves without crossing");
        }
    }

    let (delay_ps, transition_ps) = match output_edge {
        Some(edge) => {
            let (delay, transition) = match edge {
                Edge::Rise => ("delay_rise", "transition_rise"),
                Edge::Fall => ("delay_fall", "transition_fall"),
            };
            // a slow ramp into a light load can carry the output past its threshold first, and that
            // negative delay is compared as measured
            let delay = printed(log, delay).context("delay measure")? * 1e12;
            let transition = printed(log, transition).context("transition measure")? * 1e12 / spec.levels.derate;
            if transition <= 0.0 {
                bail!("transition {transition} ps is not positive");
            }
            (Some(delay), Some(transition))
        }
        None => (None, None),
    };

    // a hidden-power deck holds its one output at its rail, unless the output is left undriven
    let held = [(traces[0].as_slice(), rail)];
    let settling: Vec<(&[f64], f64)> = toggled.iter().map(|&index| (traces[index].as_slice(), finals[index].1)).collect();
    let watched = match (spec.measure, undriven_after) {
        (true, _) => settling.as_slice(),
        (false, false) => &held[..],
        (false, true) => &[][..],
    };
    let window = window(time, &current, watched, spec.start(), dc_current, VDD)?;
    let loads: Vec<(f64, bool)> = toggled.iter().map(|&index| (outputs[index].1.unwrap_or(0.0), finals[index].1 > 0.0)).collect();
    Ok(EdgeResult {
        dc_current,
        rail: (!undriven_after).then_some(rail),
        output_edge,
        toggled: toggled.iter().map(|&index| outputs[index].0.to_string()).collect(),
        delay_ps,
        transition_ps,
        energy_fj: internal_energy_fj(window.energy_fj(VDD), &loads),
        window,
        samples: time.len(),
    })
}

#[derive(Clone, Debug, PartialEq)]
pub struct SweepResult {
    pub capacitance_ff: Vec<f64>,
    pub mean_ff: f64,
    /// the watched output with the swept pin at 0 V and at VDD
    pub output_levels: Option<(f64, f64)>,
}

/// Mean over the bias by the trapezoid rule on an even grid.
pub fn trapezoid_mean(values: &[f64]) -> f64 {
    if values.len() < 2 {
        return f64::NAN;
    }
    let inner: f64 = values[1..values.len() - 1].iter().sum();
    (inner + 0.5 * (values[0] + values[values.len() - 1])) / (values.len() - 1) as f64
}

/// An unwatched sweep drives an output whose driver must be off, so at every bias its conductance must
/// stay below its susceptance. A driver that is on conducts orders of magnitude more.
pub fn read_sweep(log: &str, watched: bool) -> Result<SweepResult> {
    let mut capacitance_ff = Vec::with_capacity(BIAS_STEPS);
    for step in 0..BIAS_STEPS {
        let imaginary = printed(log, &format!("admittance_{step:03}"))?;
        capacitance_ff.push(-imaginary / (2.0 * std::f64::consts::PI * AC_FREQUENCY) * 1e15);
        if !watched {
            let real = printed(log, &format!("conductance_{step:03}"))?;
            if real.abs() >= imaginary.abs() {
                bail!(
                    "at {:.3} V the pin conducts {:e} S against a susceptance of {:e} S, so its driver is not off",
                    bias(step),
                    real.abs(),
                    imaginary.abs()
                );
            }
        }
    }
    let output_levels = if watched {
        Some((printed(log, "output_low")?, printed(log, "output_high")?))
    } else {
        None
    };
    Ok(SweepResult {
        mean_ff: trapezoid_mean(&capacitance_ff),
        capacitance_ff,
        output_levels,
    })
}

/// The disable delay read from the samples of one edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Release {
    /// the pull's current at the start of the input edge (A), whose sign follows the pull's rail
    pub on_current: f64,
    /// the input at its threshold (s)
    pub input_time: f64,
    /// the pull's current at RELEASE_FRACTION of the on current (s)
    pub release_time: f64,
    pub delay_ps: f64,
}

/// First time after `start` at which `values` passes `level` downwards (`falling`) or upwards, interpolated
/// linearly between samples. Values already past the level at `start` do not cross it.
fn first_crossing(time: &[f64], values: &[f64], start: f64, level: f64, falling: bool) -> Option<f64> {
    let past = |value: f64| if falling { value <= level } else { value >= level };
    let mut previous = (start, at_time(time, values, start));
    if past(previous.1) {
        return None;
    }
    for index in time.partition_point(|&t| t <= start)..time.len() {
        let (t, value) = (time[index], values[index]);
        if past(value) {
            return Some(previous.0 + (previous.1 - level) / (previous.1 - value) * (t - previous.0));
        }
        previous = (t, value);
    }
    None
}

/// From the input crossing its threshold to the pull's current falling to RELEASE_FRACTION of its value at
/// `start`. Either sign of current is taken, since only its ratio to the on current counts.
pub fn release(time: &[f64], input: &[f64], current: &[f64], start: f64, threshold: f64, edge: Edge) -> Result<Release> {
    if input.len() != time.len() || current.len() != time.len() {
        bail!("the traces differ in length");
    }
    if time.last().map_or(true, |&last| last <= start) {
        bail!("no sample lies after the start of the edge at {start:e} s");
    }
    let on_current = at_time(time, current, start);
    if on_current == 0.0 {
        bail!("the pull carries no current at the start of the edge, so the driver has no on current");
    }
    let input_time = first_crossing(time, input, start, threshold, edge == Edge::Fall)
        .ok_or_else(|| {
            let direction = if edge == Edge::Rise { "rises" } else { "falls" };
            anyhow!("the input never {direction} through {threshold} V after the start of the edge")
        })?;
    let ratio: Vec<f64> = current.iter().map(|value| value / on_current).collect();
    let release_time = first_crossing(time, &ratio, start, RELEASE_FRACTION, true).ok_or_else(|| {
        anyhow!(
            "the pull's current never falls to {} % of its on current {on_current:e} A, and it ends at {:e} A",
            RELEASE_FRACTION * 100.0,
            current[current.len() - 1]
        )
    })?;
    Ok(Release {
        on_current,
        input_time,
        release_time,
        delay_ps: (release_time - input_time) * 1e12,
    })
}

#[derive(Clone, Debug, PartialEq)]
pub struct DisableResult {
    /// the output at the DC point, where the driver holds it
    pub driven: f64,
    /// the output at the start of the edge, where the pull holds it
    pub held: f64,
    pub release: Release,
}

pub fn read_disable(spec: &Disable, log: &str, data: &str) -> Result<DisableResult> {
    let output = node(&spec.output);
    let driven_rail = level_volts(spec.driven_high);
    let driven = printed(log, &format!("v({output})"))?;
    if (driven - driven_rail).abs() > 0.1 * VDD {
        bail!("{} is at {driven} V at the DC point, where its driver should hold it at {driven_rail} V", spec.output);
    }

    let pin = node(&spec.pin);
    let names = ["time".to_string(), "i(vpull_rail)".to_string(), format!("v({pin})"), format!("v({output})")];
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let columns = read_columns(data, &names)?;
    let time = &columns[0];
    let end = *time.last().unwrap();
    if (end - spec.stop()).abs() > 1e-3 * spec.stop() {
        bail!("the transient ends at {end:e} s, not at {:e} s", spec.stop());
    }
    let held = at_time(time, &columns[3], spec.start());
    if (held - spec.pull_rail()).abs() > 0.1 * VDD {
        bail!(
            "{} is at {held} V at the start of the edge, so the pull does not hold it at {} V",
            spec.output,
            spec.pull_rail()
        );
    }
    let threshold = match spec.edge {
        Edge::Rise => spec.levels.input_rise,
        Edge::Fall => spec.levels.input_fall,
    };
    let release = release(time, &columns[2], &columns[1], spec.start(), threshold, spec.edge)?;
    Ok(DisableResult { driven, held, release })
}

// points.csv

/// One row of points.csv as the capacitance items read it.
#[derive(Clone, Debug, PartialEq)]
pub struct ChargeRow {
    pub line: u64,
    pub view: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub side: String,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub input_edge: Edge,
    pub input_charge_pc: f64,
}

fn same_value(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-6 * a.abs().max(b.abs())
}

/// Every row of points.csv, which must hold every column of the current format. A row fails with its
/// line when its field count differs from the header's or a field read here is garbled.
pub fn read_points(text: &str) -> Result<Vec<ChargeRow>> {
    // the field count is checked here, so that the message names the line and both counts
    let mut reader = csv::ReaderBuilder::new().flexible(true).from_reader(text.as_bytes());
    let header = reader.headers().context("points.csv has no header")?.clone();
    let missing: Vec<&str> = crate::characterise::execute::POINTS_HEADER
        .iter()
        .copied()
        .filter(|name| !header.iter().any(|column| column == *name))
        .collect();
    if !missing.is_empty() {
        bail!("points.csv has no column {}", missing.join(", "));
    }
    let column = |name: &str| header.iter().position(|c| c == name).unwrap();

    let mut rows = Vec::new();
    for record in reader.records() {
        let record = record.context("points.csv")?;
        // the csv crate counts the header as line 1, and a quoted field may span lines
        let line = record.position().map_or(0, |position| position.line());
        if record.len() != header.len() {
            bail!("points.csv line {line}: {} fields where the header has {}", record.len(), header.len());
        }
        let text = |name: &str| record.get(column(name)).unwrap();
        let word = |name: &str| -> Result<String> {
            if text(name).trim().is_empty() {
                bail!("points.csv line {line}: {name} is empty");
            }
            Ok(text(name).to_string())
        };
        let number = |name: &str| -> Result<f64> {
            let value: f64 = text(name)
                .trim()
                .parse()
                .map_err(|_| anyhow!("points.csv line {line}: {name} = {:?} is not a number", text(name)))?;
            if !value.is_finite() {
                bail!("points.csv line {line}: {name} = {} is not finite", text(name));
            }
            Ok(value)
        };
        let view = word("view")?;
        parse_view(&view).map_err(|error| anyhow!("points.csv line {line}: {error}"))?;
        let input_edge = Edge::parse(text("input_edge")).map_err(|error| anyhow!("points.csv line {line}: {error}"))?;
        rows.push(ChargeRow {
            line,
            view,
            cell: word("cell")?,
            input: word("input")?,
            output: text("output").to_string(),
            side: text("side").to_string(),
            slew_ns: number("slew_ns")?,
            load_pf: number("load_pf")?,
            input_edge,
            input_charge_pc: number("input_charge_pc")?,
        });
    }
    Ok(rows)
}

/// The one row at a point, timed output and input edge.
pub fn find_charge<'a>(
    rows: &'a [ChargeRow],
    view: &str,
    cell: &str,
    input: &str,
    output: &str,
    side: &str,
    slew: f64,
    load: f64,
    edge: Edge,
) -> Result<&'a ChargeRow> {
    let found: Vec<&ChargeRow> = rows
        .iter()
        .filter(|row| {
            row.view == view
                && row.cell == cell
                && row.input == input
                && row.output == output
                && row.side == side
                && row.input_edge == edge
                && same_value(row.slew_ns, slew)
                && same_value(row.load_pf, load)
        })
        .collect();
    match found[..] {
        [row] => Ok(row),
        [] => bail!(
            "points.csv has no row {view} {cell} {input} to {output} [{side}] {} at {slew} ns, {load} pF",
            edge.name()
        ),
        _ => bail!(
            "points.csv has {} rows {view} {cell} {input} to {output} [{side}] {} at {slew} ns, {load} pF (lines {})",
            found.len(),
            edge.name(),
            found.iter().map(|row| row.line.to_string()).collect::<Vec<_>>().join(", ")
        ),
    }
}

/// Capacitance (fF) from the charge a ramp drew from its input source.
pub fn ramp_capacitance_ff(input_charge_pc: f64, edge: Edge) -> f64 {
    let swing = match edge {
        Edge::Rise => VDD,
        Edge::Fall => -VDD,
    };
    input_charge_pc / swing * 1e3
}

// items

#[derive(Clone, Debug, PartialEq)]
pub struct Item {
    pub name: String,
    pub unit: &'static str,
    pub written: f64,
    pub fresh: f64,
    pub allowed: f64,
    pub failure: Option<String>,
}

impl Item {
    fn compared(name: String, unit: &'static str, written: f64, fresh: f64, pct: f64, floor: f64) -> Item {
        Item {
            name,
            unit,
            written,
            fresh,
            allowed: allowed(fresh, pct, floor),
            failure: None,
        }
    }

    fn failed(name: String, unit: &'static str, cause: String) -> Item {
        Item {
            name,
            unit,
            written: f64::NAN,
            fresh: f64::NAN,
            allowed: f64::NAN,
            failure: Some(cause),
        }
    }

    pub fn agrees(&self) -> bool {
        self.failure.is_none() && agrees(self.written, self.fresh, self.allowed)
    }
}

pub fn allowed(reference: f64, pct: f64, floor: f64) -> f64 {
    (pct / 100.0 * reference.abs()).max(floor)
}

pub fn agrees(written: f64, fresh: f64, allowed: f64) -> bool {
    written.is_finite() && fresh.is_finite() && allowed.is_finite() && (written - fresh).abs() <= allowed
}

/// The greatest value with its label; the first of equal values is kept.
pub fn greatest<'a>(values: &[(&'a str, f64)]) -> Option<(&'a str, f64)> {
    let mut best: Option<(&str, f64)> = None;
    for &(label, value) in values {
        if best.map_or(true, |(_, kept)| value > kept) {
            best = Some((label, value));
        }
    }
    best
}

pub fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

// running ngspice

pub struct Simulation {
    pub folder: PathBuf,
    pub deck: String,
    pub log: String,
    pub errors: String,
}

fn start(program: &Path, simulation: &Simulation) -> Result<Child> {
    let create = |name: &str| {
        let path = simulation.folder.join(name);
        File::create(&path).with_context(|| format!("cannot create {}", path.display()))
    };
    let mut command = Command::new(program);
    command
        .arg("-b")
        .arg(&simulation.deck)
        .current_dir(&simulation.folder)
        .env("OMP_NUM_THREADS", "1")
        .stdout(create(&simulation.log)?)
        .stderr(create(&simulation.errors)?);
    crate::sim::jobs::spawn(&mut command, &simulation.folder)
}

/// Runs every simulation, `workers` at once; one that fails to start or exits with an error gives an error.
pub fn simulate(program: &Path, simulations: &[Simulation], workers: usize) -> Vec<Result<()>> {
    let mut results: Vec<Option<Result<()>>> = simulations.iter().map(|_| None).collect();
    let mut running: Vec<(usize, Child)> = Vec::new();
    let mut next = 0;
    while next < simulations.len() || !running.is_empty() {
        while running.len() < workers.max(1) && next < simulations.len() {
            match start(program, &simulations[next]) {
                Ok(child) => running.push((next, child)),
                Err(error) => results[next] = Some(Err(error)),
            }
            next += 1;
        }
        let mut index = 0;
        while index < running.len() {
            let (position, child) = &mut running[index];
            let deck = &simulations[*position].deck;
            let outcome = match crate::sim::jobs::poll(child) {
                Ok(Some(status)) if status.success() => Some(Ok(())),
                Ok(Some(status)) => Some(Err(anyhow!("ngspice -b {deck} ended with {status}"))),
                Ok(None) => None,
                Err(error) => Some(Err(error)),
            };
            match outcome {
                Some(result) => {
                    results[*position] = Some(result);
                    running.swap_remove(index);
                }
                None => index += 1,
            }
        }
        if !running.is_empty() {
            std::thread::sleep(POLL);
        }
    }
    results
        .into_iter()
        .map(|result| result.unwrap_or_else(|| Err(anyhow!("not run"))))
        .collect()
}

// the check

struct EdgeRun {
    point: usize,
    state: usize,
    other: bool,
    edge: Edge,
    spec: Transient,
    three_state: Option<ThreeState>,
    attempt: u32,
    stem: String,
    result: Option<std::result::Result<EdgeResult, String>>,
    holds: Vec<f64>,
}

struct SweepRun {
    point: usize,
    state: usize,
    spec: Sweep,
    stem: String,
    grid: Option<(f64, f64)>,
    result: Option<std::result::Result<SweepResult, String>>,
}

struct DisableRun {
    point: usize,
    spec: Disable,
    stem: String,
    result: Option<std::result::Result<DisableResult, String>>,
}

fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

/// Decks of a point as (other sense, state index, input edge, deck, three-state output).
type PlannedEdge = (bool, usize, Edge, Transient, Option<ThreeState>);

fn prepare_point(point: &Point, view: &View, models: &Path) -> Result<Vec<PlannedEdge>> {
    let cell = find_cell(&view.library, &point.cell)?;
    for state in point.states.iter().chain(&point.other_states) {
        check_pins(cell, &point.pin, &point.output, state)?;
    }
    let netlist = netlist_of(view, &point.view, &point.cell);
    let ports = read_ports(&netlist, cell)?;
    let others = match point.kind {
        Kind::Output => other_outputs(cell, &point.output, &point.pin)?,
        Kind::Hidden { .. } => Vec::new(),
    };

    // a three-state output's load index counts its own capacitance, and its hidden-power decks load it too
    let output = cell.pin(&point.output).unwrap();
    let load = match point.kind {
        Kind::Output => point.load,
        Kind::Hidden { .. } if output.three_state.is_some() => Some(smallest_delay_load(output)?),
        Kind::Hidden { .. } => None,
    };
    match (&point.kind, load) {
        (Kind::Output, Some(load)) => {
            case_capacitor(output, load)?;
        }
        (_, Some(load)) => {
            placed_capacitor(output, load)?;
        }
        (_, None) => {}
    }
    let pin_pf = counted_pin_capacitance(output)?;

    let case = point
        .states
        .iter()
        .enumerate()
        .flat_map(|(index, state)| point.edges.iter().map(move |&edge| (false, index, state, edge)));
    let other = point
        .other_states
        .iter()
        .enumerate()
        .flat_map(|(index, state)| point.edges.iter().map(move |&edge| (true, index, state, edge.opposite())));
    let mut runs = Vec::new();
    for (is_other, index, state, edge) in case.chain(other) {
        let full_ramp = view.levels.full_ramp(point.slew, edge, VDD);
        let at = |level: bool| -> Result<bool> {
            let mut levels = state.clone();
            levels.push((point.pin.clone(), level));
            undriven(output, &levels)
        };
        let (undriven_before, undriven_after) = (at(edge == Edge::Fall)?, at(edge == Edge::Rise)?);
        if point.kind == Kind::Output && (undriven_before || undriven_after) {
            bail!(
                "{} with {} is undriven on one side of the {} edge, so the edge has no delay",
                point.output,
                side_text(cell, state),
                edge.name()
            );
        }
        let three_state = output.three_state.is_some().then_some(ThreeState {
            pin_pf,
            undriven_before,
            undriven_after,
        });

        // the cycle deck gives the energy, and the delay and transition of the case's states are
        // timed on a deck of their own from the DC point
        let timed = point.kind == Kind::Output && !is_other;
        let starts: &[Start] = if timed { &[Start::Cycle, Start::Dc] } else { &[Start::Cycle] };
        for &from in starts {
            let spec = Transient {
                title: format!(
                    "independent deck: {} {} {} {} with {}{}",
                    point.view,
                    point.cell,
                    point.pin,
                    edge.name(),
                    side_text(cell, state),
                    if from == Start::Dc { ", from the DC point" } else { "" }
                ),
                cell: point.cell.clone(),
                models: models.to_path_buf(),
                netlist: netlist.clone(),
                ports: ports.clone(),
                pin: point.pin.clone(),
                output: point.output.clone(),
                side: state.clone(),
                edge,
                from,
                full_ramp,
                hold: full_ramp + BASE_HOLD,
                load_pf: load,
                other_outputs: others.clone(),
                method: point.method,
                levels: view.levels.clone(),
                measure: point.kind == Kind::Output,
                data: String::new(),
            };
            runs.push((is_other, index, edge, spec, three_state));
        }
    }
    Ok(runs)
}

/// The sweep of one state of a point, with the slew and load of its points.csv row (none for a
/// driver_off point).
fn prepare_sweep(
    point: &CapacitancePoint,
    state: &[(String, bool)],
    view: &View,
    models: &Path,
) -> Result<(Sweep, Option<(f64, f64)>)> {
    let cell = find_cell(&view.library, &point.cell)?;
    let (grid, output, other_outputs) = if point.kind == CapacitanceKind::DriverOff {
        check_driver_off(cell, &point.pin, state)?;
        (None, None, Vec::new())
    } else {
        check_pins(cell, &point.pin, &point.output, state)?;
        let output = cell.pin(&point.output).unwrap();
        let (slew, load) = delay_grid(output, &point.pin)?;
        let watched = (point.output.clone(), placed_capacitor(output, load)?);
        (Some((slew, load)), Some(watched), other_outputs(cell, &point.output, &point.pin)?)
    };
    let netlist = netlist_of(view, &point.view, &point.cell);
    let ports = read_ports(&netlist, cell)?;
    let spec = Sweep {
        title: format!(
            "independent admittance deck: {} {} {} with {}",
            point.view,
            point.cell,
            point.pin,
            side_text(cell, state)
        ),
        cell: point.cell.clone(),
        models: models.to_path_buf(),
        netlist,
        ports,
        pin: point.pin.clone(),
        side: state.to_vec(),
        output,
        other_outputs,
    };
    Ok((spec, grid))
}

fn prepare_disable(point: &DisablePoint, view: &View, models: &Path) -> Result<Disable> {
    let cell = find_cell(&view.library, &point.cell)?;
    check_pins(cell, &point.pin, &point.output, &point.state)?;
    let output = cell.pin(&point.output).unwrap();
    let (edge, driven_high) = disabling_edge(output, &point.pin, &point.state)?;
    let capacitor_pf = case_capacitor(output, point.load)?;
    let netlist = netlist_of(view, &point.view, &point.cell);
    let ports = read_ports(&netlist, cell)?;
    Ok(Disable {
        title: format!(
            "independent disable deck: {} {} {} {} with {}",
            point.view,
            point.cell,
            point.pin,
            edge.name(),
            side_text(cell, &point.state)
        ),
        cell: point.cell.clone(),
        models: models.to_path_buf(),
        netlist,
        ports,
        pin: point.pin.clone(),
        output: point.output.clone(),
        side: point.state.clone(),
        edge,
        driven_high,
        full_ramp: view.levels.full_ramp(point.slew, edge, VDD),
        capacitor_pf,
        other_outputs: other_outputs(cell, &point.output, &point.pin)?,
        levels: view.levels.clone(),
        data: String::new(),
    })
}

pub(crate) fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

pub(crate) fn write_text(path: &Path, text: &str) -> Result<()> {
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

pub const REPORT: &str = "build/reports/independent/report.md";
pub const FAILED_REPORT: &str = "build/reports/independent/report.failed.md";
pub const DECKS: &str = "build/independent";

/// Removes the decks and reports of an earlier run, so that a run that fails leaves none of them behind.
fn clear_outputs(output: &Path) -> Result<()> {
    for folder in [output.join(DECKS), output.join(REPORT).parent().unwrap().to_path_buf()] {
        crate::outputs::remove(&folder)?;
    }
    Ok(())
}

/// Runs the check and writes the report; true when every item agrees. Only such a run writes
/// report.md, and one with a miss or a failed deck writes report.failed.md.
pub fn main(options: &Options) -> Result<bool> {
    crate::characterise::options::check_jobs(options.workers)?;
    clear_outputs(&options.output)?;
    if options.pdk_root.as_os_str().is_empty() {
        bail!("PDK_ROOT is not set");
    }
    let began = Instant::now();
    let cpu_before = crate::sim::jobs::children_cpu_seconds();
    let accuracy = crate::characterise::accuracy::read_accuracy(&options.accuracy)?;
    let cases = read_cases(&options.cases)?;
    let models = options.pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !models.is_file() {
        bail!("the model library {} is missing", models.display());
    }

    // run records, whole, before any deck
    let points_path = options.root.join("build/reports").join(&options.run).join("points.csv");
    let charges = read_points(&read_text(&points_path)?).with_context(|| format!("records {}", points_path.display()))?;

    // written libraries
    let mut views = Views::new();
    for view in VIEWS {
        let mut cells: Vec<&str> = cases.points.iter().filter(|p| p.view == view).map(|p| p.cell.as_str()).collect();
        cells.extend(cases.capacitance.iter().filter(|p| p.view == view).map(|p| p.cell.as_str()));
        cells.extend(cases.disable.iter().filter(|p| p.view == view).map(|p| p.cell.as_str()));
        cells.sort();
        cells.dedup();
        if !cells.is_empty() {
            views.insert(
                view.to_string(),
                load_view(options, view, &cells).map_err(|error| format!("{error:#}")),
            );
        }
    }

    let folder = options.output.join(DECKS);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    write_text(
        &folder.join(".spiceinit"),
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n",
    )?;

    // deck plans
    let mut preparation: BTreeMap<usize, String> = BTreeMap::new();
    let mut edges: Vec<EdgeRun> = Vec::new();
    for (index, point) in cases.points.iter().enumerate() {
        match view_of(&views, &point.view).and_then(|view| prepare_point(point, view, &models).map_err(|error| format!("{error:#}"))) {
            Ok(runs) => {
                for (other, state, edge, spec, three_state) in runs {
                    let levels = if other { &point.other_states[state] } else { &point.states[state] };
                    let stem = format!(
                        "p{index:02}_{}_{}_{}_{}_{}{}",
                        point.view,
                        short(&point.cell),
                        point.pin,
                        state_compact(levels),
                        edge.name(),
                        if spec.from == Start::Dc { "_dc" } else { "" }
                    );
                    edges.push(EdgeRun {
                        point: index,
                        state,
                        other,
                        edge,
                        spec,
                        three_state,
                        attempt: 0,
                        stem,
                        result: None,
                        holds: Vec::new(),
                    });
                }
            }
            Err(error) => {
                preparation.insert(index, error);
            }
        }
    }
    let mut sweeps: Vec<SweepRun> = Vec::new();
    let mut sweep_preparation: BTreeMap<usize, String> = BTreeMap::new();
    for (index, point) in cases.capacitance.iter().enumerate() {
        let planned = view_of(&views, &point.view).and_then(|view| {
            point
                .states
                .iter()
                .map(|state| prepare_sweep(point, state, view, &models))
                .collect::<Result<Vec<_>>>()
                .map_err(|error| format!("{error:#}"))
        });
        match planned {
            Ok(planned) => {
                for (state, (spec, grid)) in planned.into_iter().enumerate() {
                    let stem = format!(
                        "c{index:02}_{}_{}_{}_{}",
                        point.view,
                        short(&point.cell),
                        point.pin,
                        state_compact(&point.states[state])
                    );
                    sweeps.push(SweepRun {
                        point: index,
                        state,
                        spec,
                        stem,
                        grid,
                        result: None,
                    });
                }
            }
            Err(error) => {
                sweep_preparation.insert(index, error);
            }
        }
    }

    let mut disables: Vec<DisableRun> = Vec::new();
    let mut disable_preparation: BTreeMap<usize, String> = BTreeMap::new();
    for (index, point) in cases.disable.iter().enumerate() {
        match view_of(&views, &point.view).and_then(|view| prepare_disable(point, view, &models).map_err(|error| format!("{error:#}"))) {
            Ok(mut spec) => {
                let stem = format!(
                    "d{index:02}_{}_{}_{}_{}",
                    point.view,
                    short(&point.cell),
                    point.pin,
                    state_compact(&point.state)
                );
                spec.data = format!("{stem}.dat");
                disables.push(DisableRun {
                    point: index,
                    spec,
                    stem,
                    result: None,
                });
            }
            Err(error) => {
                disable_preparation.insert(index, error);
            }
        }
    }

    // rounds: every deck once, then the open windows again with a doubled hold
    let mut transient_count = 0;
    let mut first_round = true;
    loop {
        let pending: Vec<usize> = (0..edges.len()).filter(|&i| edges[i].result.is_none()).collect();
        if pending.is_empty() && !first_round {
            break;
        }
        let mut simulations = Vec::new();
        for &i in &pending {
            let run = &mut edges[i];
            let name = format!("{}_h{}", run.stem, run.attempt);
            run.spec.data = format!("{name}.dat");
            run.holds.push(run.spec.hold);
            write_text(&folder.join(format!("{name}.sp")), &render_transient(&run.spec, run.three_state.as_ref()))?;
            simulations.push(Simulation {
                folder: folder.clone(),
                deck: format!("{name}.sp"),
                log: format!("{name}.log"),
                errors: format!("{name}.err"),
            });
        }
        transient_count += pending.len();
        if first_round {
            for sweep in &sweeps {
                write_text(&folder.join(format!("{}.sp", sweep.stem)), &sweep_deck(&sweep.spec))?;
                simulations.push(Simulation {
                    folder: folder.clone(),
                    deck: format!("{}.sp", sweep.stem),
                    log: format!("{}.log", sweep.stem),
                    errors: format!("{}.err", sweep.stem),
                });
            }
            for run in &disables {
                write_text(&folder.join(format!("{}.sp", run.stem)), &disable_deck(&run.spec))?;
                simulations.push(Simulation {
                    folder: folder.clone(),
                    deck: format!("{}.sp", run.stem),
                    log: format!("{}.log", run.stem),
                    errors: format!("{}.err", run.stem),
                });
            }
        }
        let outcomes = simulate(&options.ngspice, &simulations, options.workers);

        for (slot, &i) in pending.iter().enumerate() {
            let run = &mut edges[i];
            let name = format!("{}_h{}", run.stem, run.attempt);
            let result = match &outcomes[slot] {
                Err(error) => Err(format!("{error:#}")),
                Ok(()) => read_text(&folder.join(format!("{name}.log")))
                    .and_then(|log| Ok((log, read_text(&folder.join(&run.spec.data))?)))
                    .and_then(|(log, data)| read_edge(&run.spec, run.three_state.as_ref(), &log, &data))
                    .map_err(|error| format!("{name}: {error:#}")),
            };
            match result {
                Ok(edge) if !edge.window.closed && run.attempt < DOUBLINGS => {
                    run.attempt += 1;
                    run.spec.hold *= 2.0;
                }
                Ok(edge) if !edge.window.closed => {
                    run.result = Some(Err(format!(
                        "{name}: the window has not closed after {DOUBLINGS} doublings of the hold ({:.1} ns)",
                        run.spec.hold * 1e9
                    )));
                }
                other => run.result = Some(other),
            }
        }
        if first_round {
            for (slot, sweep) in sweeps.iter_mut().enumerate() {
                let outcome = &outcomes[pending.len() + slot];
                sweep.result = Some(match outcome {
                    Err(error) => Err(format!("{error:#}")),
                    Ok(()) => read_text(&folder.join(format!("{}.log", sweep.stem)))
                        .and_then(|log| read_sweep(&log, sweep.spec.output.is_some()))
                        .map_err(|error| format!("{}: {error:#}", sweep.stem)),
                });
            }
            for (slot, run) in disables.iter_mut().enumerate() {
                let outcome = &outcomes[pending.len() + sweeps.len() + slot];
                run.result = Some(match outcome {
                    Err(error) => Err(format!("{error:#}")),
                    Ok(()) => read_text(&folder.join(format!("{}.log", run.stem)))
                        .and_then(|log| Ok((log, read_text(&folder.join(&run.spec.data))?)))
                        .and_then(|(log, data)| read_disable(&run.spec, &log, &data))
                        .map_err(|error| format!("{}: {error:#}", run.stem)),
                });
            }
        }
        first_round = false;
    }

    // items
    let mut items = Vec::new();
    for (index, point) in cases.points.iter().enumerate() {
        items.extend(point_items(point, index, &preparation, &edges, &views, &accuracy));
    }
    for (index, point) in cases.capacitance.iter().enumerate() {
        items.extend(capacitance_items(point, index, &sweep_preparation, &sweeps, &views, &charges));
    }
    for (index, point) in cases.disable.iter().enumerate() {
        items.push(disable_item(point, index, &disable_preparation, &disables, &views, &accuracy));
    }

    let cpu = crate::sim::jobs::children_cpu_seconds() - cpu_before;
    let failed_decks = edges.iter().filter(|run| matches!(run.result, Some(Err(_)))).count()
        + sweeps.iter().filter(|sweep| matches!(sweep.result, Some(Err(_)))).count()
        + disables.iter().filter(|run| matches!(run.result, Some(Err(_)))).count();
    let summary = Summary {
        run: options.run.clone(),
        root: options.root.clone(),
        transient: transient_count,
        sweeps: sweeps.len(),
        disable: disables.len(),
        failed_decks,
        cpu_seconds: cpu,
        wall_seconds: began.elapsed().as_secs_f64(),
    };
    let agreed = items.iter().filter(|item| item.agrees()).count();
    let passed = agreed == items.len() && failed_decks == 0 && !items.is_empty();

    // report, moved into place whole
    let report_path = options.output.join(if passed { REPORT } else { FAILED_REPORT });
    let report_folder = report_path.parent().unwrap();
    std::fs::create_dir_all(report_folder).with_context(|| format!("cannot create {}", report_folder.display()))?;
    let partial = report_path.with_extension("part");
    write_text(&partial, &report(&summary, &accuracy, &items, &cases, &edges, &sweeps, &disables))?;
    std::fs::rename(&partial, &report_path).with_context(|| format!("cannot move {} into place", partial.display()))?;

    for item in &items {
        println!("{}", item_line(item));
    }
    println!(
        "decks: {} transient, {} disable, {} admittance, {} failed; cpu {:.1} s, wall {:.1} s",
        summary.transient, summary.disable, summary.sweeps, summary.failed_decks, summary.cpu_seconds, summary.wall_seconds
    );
    println!("report: {}", report_path.display());
    println!("independent: {agreed} items agreed, {} missed", items.len() - agreed);
    Ok(passed)
}

/// Results of the decks of one input edge of a point from one start, in the case's states.
fn finished<'a>(
    edges: &'a [EdgeRun],
    index: usize,
    edge: Edge,
    from: Start,
    states: usize,
) -> std::result::Result<Vec<(&'a EdgeRun, &'a EdgeResult)>, String> {
    let runs: Vec<&EdgeRun> = edges
        .iter()
        .filter(|run| run.point == index && !run.other && run.edge == edge && run.spec.from == from)
        .collect();
    let failures: Vec<&str> = runs
        .iter()
        .filter_map(|run| run.result.as_ref().and_then(|r| r.as_ref().err()))
        .map(String::as_str)
        .collect();
    if !failures.is_empty() {
        return Err(failures.join("; "));
    }
    let results: Vec<(&EdgeRun, &EdgeResult)> = runs
        .iter()
        .filter_map(|run| Some((*run, run.result.as_ref()?.as_ref().ok()?)))
        .collect();
    if results.len() != states {
        return Err("a deck did not run".to_string());
    }
    Ok(results)
}

fn point_items(
    point: &Point,
    index: usize,
    preparation: &BTreeMap<usize, String>,
    edges: &[EdgeRun],
    views: &Views,
    accuracy: &Accuracy,
) -> Vec<Item> {
    let hidden = matches!(point.kind, Kind::Hidden { .. });
    let mut items = Vec::new();
    for &edge in &point.edges {
        let label = format!("{}: {} {}", point.name, point.pin, edge.name());
        let failed =
            |what: &str, unit: &'static str, cause: &str| Item::failed(format!("{label} {what}"), unit, cause.to_string());
        let fail_all = |cause: String| -> Vec<Item> {
            if hidden {
                vec![failed("power", "fJ", &cause)]
            } else {
                vec![failed("delay", "ps", &cause), failed("transition", "ps", &cause), failed("power", "fJ", &cause)]
            }
        };
        if let Some(error) = preparation.get(&index) {
            items.extend(fail_all(error.clone()));
            continue;
        }
        let view = match view_of(views, &point.view) {
            Ok(view) => view,
            Err(error) => {
                items.extend(fail_all(error));
                continue;
            }
        };
        let cell = find_cell(&view.library, &point.cell).unwrap();
        let cycle = finished(edges, index, edge, Start::Cycle, point.states.len());

        if let Kind::Hidden { when } = &point.kind {
            let results = match cycle {
                Ok(results) => results,
                Err(cause) => {
                    items.extend(fail_all(cause));
                    continue;
                }
            };
            let energies: Vec<f64> = results.iter().map(|(_, result)| result.energy_fj).collect();
            let energy = mean(&energies);
            let name = format!("{label} hidden power when {when}");
            let table_name = match edge {
                Edge::Rise => "rise_power",
                Edge::Fall => "fall_power",
            };
            let item = cell
                .pin(&point.pin)
                .ok_or_else(|| anyhow!("no pin {}", point.pin))
                .and_then(|pin| {
                    only(
                        pin.power
                            .iter()
                            .filter(|p| p.related_pin.is_none() && p.when.as_deref() == Some(when.as_str()))
                            .collect(),
                        &format!("internal_power group of {} when {when}", point.pin),
                    )
                })
                .and_then(|group| {
                    let table = match edge {
                        Edge::Rise => group.rise_power.as_ref(),
                        Edge::Fall => group.fall_power.as_ref(),
                    };
                    written(table, table_name, point.slew, 0.0)
                });
            items.push(match item {
                Ok(value) => Item::compared(
                    format!("{name} {table_name}"),
                    "fJ",
                    value * 1e3,
                    energy,
                    accuracy.unseen_energy.pct,
                    accuracy.unseen_energy.floor_fj,
                ),
                Err(error) => Item::failed(format!("{name} {table_name}"), "fJ", format!("{error:#}")),
            });
            continue;
        }

        let load = point.load.unwrap_or(0.0);
        let output_pin = cell.pin(&point.output).unwrap();
        let sensed = |results: &[(&EdgeRun, &EdgeResult)]| -> std::result::Result<(Sense, Edge), String> {
            let outputs: Vec<Edge> = results.iter().filter_map(|(_, result)| result.output_edge).collect();
            case_sense(edge, &outputs).map(|sense| (sense, outputs[0])).map_err(|error| format!("{error:#}"))
        };

        // delay and transition from the DC start
        let timed = finished(edges, index, edge, Start::Dc, point.states.len())
            .and_then(|results| Ok((sensed(&results)?, results)));
        match timed {
            Err(cause) => items.extend([failed("delay", "ps", &cause), failed("transition", "ps", &cause)]),
            Ok(((sense, output_edge), results)) => {
                let labels: Vec<String> =
                    results.iter().map(|(run, _)| side_text(cell, &point.states[run.state])).collect();
                let delays: Vec<(&str, f64)> = labels
                    .iter()
                    .zip(&results)
                    .map(|(label, (_, result))| (label.as_str(), result.delay_ps.unwrap()))
                    .collect();
                let transitions: Vec<(&str, f64)> = labels
                    .iter()
                    .zip(&results)
                    .map(|(label, (_, result))| (label.as_str(), result.transition_ps.unwrap()))
                    .collect();
                let (slowest, delay) = greatest(&delays).unwrap();
                let (widest, transition) = greatest(&transitions).unwrap();
                let prefix = format!("{label}, {} {}", point.output, output_edge.name());
                let (delay_table, transition_table) = match output_edge {
                    Edge::Rise => ("cell_rise", "rise_transition"),
                    Edge::Fall => ("cell_fall", "fall_transition"),
                };
                let timing = timing_group(output_pin, &point.pin, sense);
                let timing_items = [(delay_table, delay, slowest, true), (transition_table, transition, widest, false)];
                for (table_name, fresh, state, is_delay) in timing_items {
                    let name = format!("{prefix} {table_name} of the {} group (worst state {state})", sense.name());
                    let value = timing.as_ref().map_err(|error| anyhow!("{error:#}")).and_then(|group| {
                        let table = match (is_delay, output_edge) {
                            (true, Edge::Rise) => group.cell_rise.as_ref(),
                            (true, Edge::Fall) => group.cell_fall.as_ref(),
                            (false, Edge::Rise) => group.rise_transition.as_ref(),
                            (false, Edge::Fall) => group.fall_transition.as_ref(),
                        };
                        written(table, table_name, point.slew, load)
                    });
                    items.push(match value {
                        Ok(value) => Item::compared(
                            name,
                            "ps",
                            value * 1e3,
                            fresh,
                            accuracy.unseen_timing.pct,
                            accuracy.unseen_timing.floor_ps,
                        ),
                        Err(error) => Item::failed(name, "ps", format!("{error:#}")),
                    });
                }
            }
        }

        // energy from the cycle
        let (results, output_edge) = match cycle.and_then(|results| Ok((sensed(&results)?.1, results))) {
            Ok((output_edge, results)) => (results, output_edge),
            Err(cause) => {
                items.push(failed("power", "fJ", &cause));
                continue;
            }
        };
        let energies: Vec<f64> = results.iter().map(|(_, result)| result.energy_fj).collect();
        let power_table = match output_edge {
            Edge::Rise => "rise_power",
            Edge::Fall => "fall_power",
        };
        let other_runs: Vec<&EdgeRun> = edges
            .iter()
            .filter(|run| run.point == index && run.other && run.edge == edge.opposite())
            .collect();
        let other: Result<Vec<(Option<Edge>, f64)>> = if other_runs.len() != point.other_states.len() {
            Err(anyhow!("a deck of other_states did not run"))
        } else {
            other_runs
                .iter()
                .map(|run| match &run.result {
                    Some(Ok(result)) => Ok((result.output_edge, result.energy_fj)),
                    Some(Err(error)) => Err(anyhow!("{error}")),
                    None => Err(anyhow!("a deck of other_states did not run")),
                })
                .collect()
        };
        let energy = other.and_then(|other| output_energy(output_edge, &energies, &other, both_senses(output_pin, &point.pin)));
        let name = format!(
            "{label}, {} {} {power_table} (mean of {} states)",
            point.output,
            output_edge.name(),
            results.len() + point.other_states.len()
        );
        let value = only(
            output_pin
                .power
                .iter()
                .filter(|p| p.related_pin.as_deref() == Some(point.pin.as_str()) && p.when.is_none())
                .collect(),
            &format!("internal_power group of {} related to {}", point.output, point.pin),
        )
        .and_then(|group| {
            written(
                if output_edge == Edge::Rise {
                    group.rise_power.as_ref()
                } else {
                    group.fall_power.as_ref()
                },
                power_table,
                point.slew,
                load,
            )
        });
        items.push(match value.and_then(|value| Ok((value, energy?))) {
            Ok((value, energy)) => Item::compared(
                name,
                "fJ",
                value * 1e3,
                energy,
                accuracy.unseen_energy.pct,
                accuracy.unseen_energy.floor_fj,
            ),
            Err(error) => Item::failed(name, "fJ", format!("{error:#}")),
        });
    }
    items
}

fn capacitance_items(
    point: &CapacitancePoint,
    index: usize,
    preparation: &BTreeMap<usize, String>,
    sweeps: &[SweepRun],
    views: &Views,
    charges: &[ChargeRow],
) -> Vec<Item> {
    if point.kind == CapacitanceKind::DriverOff {
        return driver_off_items(point, index, preparation, sweeps, views);
    }
    let held = point.kind == CapacitanceKind::Held;
    let kind = point.kind.name();
    let names: Vec<(Edge, String)> = [Edge::Rise, Edge::Fall]
        .into_iter()
        .map(|edge| {
            (
                edge,
                format!(
                    "{}: {} ramp charge capacitance, input {}, {kind} state",
                    point.name,
                    point.pin,
                    edge.name()
                ),
            )
        })
        .collect();
    let fail_all = |cause: String| -> Vec<Item> {
        names
            .iter()
            .map(|(_, name)| Item::failed(name.clone(), "fF", cause.clone()))
            .collect()
    };
    if let Some(error) = preparation.get(&index) {
        return fail_all(error.clone());
    }
    let Some(sweep) = sweeps.iter().find(|sweep| sweep.point == index) else {
        return fail_all("the admittance deck was not planned".to_string());
    };
    let result = match &sweep.result {
        Some(Ok(result)) => result,
        Some(Err(error)) => return fail_all(error.clone()),
        None => return fail_all("the admittance deck did not run".to_string()),
    };
    let Some((output_low, output_high)) = result.output_levels else {
        return fail_all("the admittance deck did not watch the output".to_string());
    };
    let switches = (output_low > VDD / 2.0) != (output_high > VDD / 2.0);
    if switches == held {
        return fail_all(format!(
            "the output is at {output_low:.3} V with the input at 0 V and {output_high:.3} V at VDD, \
             so the state is not {kind}"
        ));
    }
    let view = match view_of(views, &point.view) {
        Ok(view) => view,
        Err(error) => return fail_all(error),
    };
    let cell = find_cell(&view.library, &point.cell).unwrap();
    let side = side_text(cell, &point.states[0]);
    let Some((slew, load)) = sweep.grid else {
        return fail_all("the point has no grid for its points.csv row".to_string());
    };
    // a held state is a hidden-power point, whose rows name no timed output
    let timed = if held { "" } else { point.output.as_str() };
    names
        .into_iter()
        .map(|(edge, name)| {
            let name = format!("{name} at {slew} ns, {load} pF");
            match find_charge(charges, &point.view, &point.cell, &point.pin, timed, &side, slew, load, edge) {
                Ok(row) => Item::compared(
                    name,
                    "fF",
                    ramp_capacitance_ff(row.input_charge_pc, edge),
                    result.mean_ff,
                    CAPACITANCE_PCT,
                    0.0,
                ),
                Err(error) => Item::failed(name, "fF", format!("{error:#}")),
            }
        })
        .collect()
}

/// Every capacitance written on a three-state output against the mean admittance of the point's states
/// with the driver off. The pin's own capacitance is part of the load index that OpenSTA sums, so a
/// factor of 2 in it moves every Z table.
fn driver_off_items(
    point: &CapacitancePoint,
    index: usize,
    preparation: &BTreeMap<usize, String>,
    sweeps: &[SweepRun],
    views: &Views,
) -> Vec<Item> {
    let states: Vec<String> = point.states.iter().map(|state| state_text(state)).collect();
    let name = |attribute: &str| {
        format!(
            "{}: {} admittance with the driver off, mean of {}, against {attribute}",
            point.name,
            point.pin,
            states.join(" and ")
        )
    };
    let fail = |cause: String| vec![Item::failed(name("capacitance"), "fF", cause)];
    if let Some(error) = preparation.get(&index) {
        return fail(error.clone());
    }
    let runs: Vec<&SweepRun> = sweeps.iter().filter(|sweep| sweep.point == index).collect();
    if runs.len() != point.states.len() {
        return fail("an admittance deck was not planned".to_string());
    }
    let mut figures = Vec::new();
    for run in runs {
        match &run.result {
            Some(Ok(result)) => figures.push(result.mean_ff),
            Some(Err(error)) => return fail(error.clone()),
            None => return fail("an admittance deck did not run".to_string()),
        }
    }
    let view = match view_of(views, &point.view) {
        Ok(view) => view,
        Err(error) => return fail(error),
    };
    let pin = find_cell(&view.library, &point.cell).unwrap().pin(&point.pin).unwrap();
    driver_off_compared(pin, mean(&figures), &name)
}

/// The deck's disable delay against the written three_state_disable table of the release it makes.
fn disable_item(
    point: &DisablePoint,
    index: usize,
    preparation: &BTreeMap<usize, String>,
    runs: &[DisableRun],
    views: &Views,
    accuracy: &Accuracy,
) -> Item {
    let run = runs.iter().find(|run| run.point == index);
    let table = run.map_or("delay", |run| disable_table_name(run.spec.driven_high));
    let name = format!(
        "{}: {} to {} three_state_disable {table} at {} ns, {} pF",
        point.name, point.pin, point.output, point.slew, point.load
    );
    let fail = |cause: String| Item::failed(name.clone(), "ps", cause);
    if let Some(error) = preparation.get(&index) {
        return fail(error.clone());
    }
    let Some(run) = run else {
        return fail("the disable deck was not planned".to_string());
    };
    let result = match &run.result {
        Some(Ok(result)) => result,
        Some(Err(error)) => return fail(error.clone()),
        None => return fail("the disable deck did not run".to_string()),
    };
    let view = match view_of(views, &point.view) {
        Ok(view) => view,
        Err(error) => return fail(error),
    };
    let output = find_cell(&view.library, &point.cell).unwrap().pin(&point.output).unwrap();
    match written_disable(output, &point.pin, run.spec.driven_high, point.slew, point.load) {
        Ok(value) => Item::compared(
            name.clone(),
            "ps",
            value * 1e3,
            result.release.delay_ps,
            accuracy.unseen_timing.pct,
            accuracy.unseen_timing.floor_ps,
        ),
        Err(error) => fail(format!("{error:#}")),
    }
}

fn state_text(state: &[(String, bool)]) -> String {
    state
        .iter()
        .map(|(name, level)| format!("{name}={}", u8::from(*level)))
        .collect::<Vec<_>>()
        .join(",")
}

pub fn driver_off_compared(pin: &Pin, admittance_ff: f64, name: &dyn Fn(&str) -> String) -> Vec<Item> {
    let compared = |attribute: &str, written: f64| {
        Item::compared(name(attribute), "fF", written * 1e3, admittance_ff, CAPACITANCE_PCT, 0.0)
    };
    let mut items = vec![match pin.capacitance {
        Some(capacitance) => compared("capacitance", capacitance),
        None => Item::failed(name("capacitance"), "fF", format!("{} has no written capacitance", pin.name)),
    }];
    for (attribute, value) in [("rise_capacitance", pin.rise_capacitance), ("fall_capacitance", pin.fall_capacitance)] {
        if let Some(capacitance) = value {
            items.push(compared(attribute, capacitance));
        }
    }
    items
}

// report

struct Summary {
    run: String,
    root: PathBuf,
    transient: usize,
    sweeps: usize,
    disable: usize,
    failed_decks: usize,
    cpu_seconds: f64,
    wall_seconds: f64,
}

fn figure(value: f64) -> String {
    if value.is_finite() {
        format!("{value:.3}")
    } else {
        "-".to_string()
    }
}

pub fn item_line(item: &Item) -> String {
    match &item.failure {
        Some(cause) => format!("MISS {}: failed: {cause}", item.name),
        None => format!(
            "{} {}: written {} {unit}, decks {} {unit}, allowed {} {unit}",
            if item.agrees() { "AGREE" } else { "MISS" },
            item.name,
            figure(item.written),
            figure(item.fresh),
            figure(item.allowed),
            unit = item.unit
        ),
    }
}

fn report(
    summary: &Summary,
    accuracy: &Accuracy,
    items: &[Item],
    cases: &Cases,
    edges: &[EdgeRun],
    sweeps: &[SweepRun],
    disables: &[DisableRun],
) -> String {
    let mut out = String::new();
    let agreed = items.iter().filter(|item| item.agrees()).count();
    writeln!(out, "# independent decks\n").unwrap();
    writeln!(
        out,
        "The written libraries and run `{}` were read from `{}`. Energy is held to {} % or {} fJ, delay and transition to {} % or {} ps, and the ramp charge capacitance and the written capacitance of a three-state output to {CAPACITANCE_PCT} % of the admittance figure.\n",
        summary.run,
        summary.root.display(),
        accuracy.unseen_energy.pct,
        accuracy.unseen_energy.floor_fj,
        accuracy.unseen_timing.pct,
        accuracy.unseen_timing.floor_ps
    )
    .unwrap();
    writeln!(
        out,
        "| transient decks | disable decks | admittance decks | failed decks | CPU (s) | wall (s) | agreed | missed |"
    )
    .unwrap();
    writeln!(out, "| --- | --- | --- | --- | --- | --- | --- | --- |").unwrap();
    writeln!(
        out,
        "| {} | {} | {} | {} | {:.1} | {:.1} | {agreed} | {} |\n",
        summary.transient,
        summary.disable,
        summary.sweeps,
        summary.failed_decks,
        summary.cpu_seconds,
        summary.wall_seconds,
        items.len() - agreed
    )
    .unwrap();

    writeln!(out, "## Items\n").unwrap();
    writeln!(out, "| item | written | decks | allowed | unit | result |").unwrap();
    writeln!(out, "| --- | --- | --- | --- | --- | --- |").unwrap();
    for item in items {
        let result = match &item.failure {
            Some(cause) => format!("failed: {}", cause.replace('|', "/")),
            None if item.agrees() => "agrees".to_string(),
            None => "misses".to_string(),
        };
        writeln!(
            out,
            "| {} | {} | {} | {} | {} | {result} |",
            item.name,
            figure(item.written),
            figure(item.fresh),
            figure(item.allowed),
            item.unit
        )
        .unwrap();
    }

    writeln!(out, "\n## Transient decks\n").unwrap();
    writeln!(out, "| deck | point | start | slew (ns) | load (pF) | method | holds (ns) | I_dc (nA) | peak (uA) | window (ns) | toggling outputs | energy (fJ) | delay (ps) | transition (ps) |").unwrap();
    writeln!(out, "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |").unwrap();
    for run in edges {
        let point = &cases.points[run.point];
        let holds: Vec<String> = run.holds.iter().map(|hold| format!("{:.2}", hold * 1e9)).collect();
        let deck = format!("{}_h{}", run.stem, run.attempt);
        let load = match (run.spec.load_pf, run.three_state) {
            (None, _) => "-".to_string(),
            (Some(load), Some(output)) => format!("{load} less {}", output.pin_pf),
            (Some(load), None) => format!("{load}"),
        };
        let common = format!(
            "| {deck} | {}{} | {} | {} | {load} | {} | {} |",
            point.name,
            if run.other { " (other sense)" } else { "" },
            run.spec.from.name(),
            point.slew,
            point.method.name(),
            holds.join(", ")
        );
        match &run.result {
            Some(Ok(result)) => writeln!(
                out,
                "{common} {:.4} | {:.2} | {:.3} | {} | {} | {} | {} |",
                result.dc_current * 1e9,
                result.window.peak * 1e6,
                (result.window.end - result.window.start) * 1e9,
                if result.toggled.is_empty() { "-".to_string() } else { result.toggled.join(", ") },
                // the energy of a DC-start deck enters no item
                if run.spec.from == Start::Dc { "-".to_string() } else { figure(result.energy_fj) },
                result.delay_ps.map_or("-".to_string(), figure),
                result.transition_ps.map_or("-".to_string(), figure)
            )
            .unwrap(),
            Some(Err(error)) => writeln!(out, "{common} failed: {} | | | | | | |", error.replace('|', "/")).unwrap(),
            None => writeln!(out, "{common} not run | | | | | | |").unwrap(),
        }
    }

    writeln!(out, "\n## Admittance decks\n").unwrap();
    writeln!(
        out,
        "| deck | point | load (pF) | output at 0 V (V) | output at VDD (V) | mean C (fF) | C at 0 V (fF) | C at VDD (fF) |"
    )
    .unwrap();
    writeln!(out, "| --- | --- | --- | --- | --- | --- | --- | --- |").unwrap();
    for sweep in sweeps {
        let point = &cases.capacitance[sweep.point];
        let label = format!("{} [{}]", point.name, state_text(&point.states[sweep.state]));
        let load = sweep.spec.output.as_ref().map_or("-".to_string(), |(_, load)| format!("{load}"));
        match &sweep.result {
            Some(Ok(result)) => {
                let levels = |pick: fn(&(f64, f64)) -> f64| {
                    result.output_levels.as_ref().map_or("-".to_string(), |levels| format!("{:.4}", pick(levels)))
                };
                writeln!(
                    out,
                    "| {} | {} | {load} | {} | {} | {:.4} | {:.4} | {:.4} |",
                    sweep.stem,
                    label,
                    levels(|levels| levels.0),
                    levels(|levels| levels.1),
                    result.mean_ff,
                    result.capacitance_ff[0],
                    result.capacitance_ff[BIAS_STEPS - 1]
                )
                .unwrap()
            }
            Some(Err(error)) => writeln!(
                out,
                "| {} | {} | {load} | failed: {} | | | | |",
                sweep.stem,
                label,
                error.replace('|', "/")
            )
            .unwrap(),
            None => writeln!(out, "| {} | {} | {load} | not run | | | | |", sweep.stem, label).unwrap(),
        }
    }

    writeln!(out, "\n## Disable decks\n").unwrap();
    writeln!(
        out,
        "| deck | point | slew (ns) | load (pF) | capacitor (pF) | edge | driven (V) | held (V) | on current (uA) | input crossing (ns) | release (ns) | delay (ps) |"
    )
    .unwrap();
    writeln!(out, "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |").unwrap();
    for run in disables {
        let point = &cases.disable[run.point];
        let common = format!(
            "| {} | {} | {} | {} | {:.7e} | {} |",
            run.stem,
            point.name,
            point.slew,
            point.load,
            run.spec.capacitor_pf,
            run.spec.edge.name()
        );
        match &run.result {
            Some(Ok(result)) => writeln!(
                out,
                "{common} {:.4} | {:.4} | {:.3} | {:.4} | {:.4} | {:.3} |",
                result.driven,
                result.held,
                result.release.on_current * 1e6,
                result.release.input_time * 1e9,
                result.release.release_time * 1e9,
                result.release.delay_ps
            )
            .unwrap(),
            Some(Err(error)) => writeln!(out, "{common} failed: {} | | | | | |", error.replace('|', "/")).unwrap(),
            None => writeln!(out, "{common} not run | | | | | |").unwrap(),
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::model::Power;

    fn grid(count: usize, step: f64) -> Vec<f64> {
        (0..count).map(|i| i as f64 * step).collect()
    }

    fn close(a: f64, b: f64, relative: f64) {
        assert!((a - b).abs() <= relative * b.abs(), "{a} against {b}");
    }

    // 1001 samples 0.1 ns apart; a 1 mA pulse in the first 10 ns, output at VDD from 20 ns
    fn trace(tail_current: f64, tail_output: f64, tail_from: usize, tail_to: usize) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let time = grid(1001, 0.1e-9);
        let dc = -2e-12;
        let mut current = vec![dc; time.len()];
        let mut output = vec![VDD; time.len()];
        for i in 0..100 {
            current[i] = dc - 1e-3;
        }
        for value in output.iter_mut().take(200) {
            *value = 0.0;
        }
        for i in tail_from..tail_to {
            current[i] = dc + tail_current;
            output[i] = tail_output;
        }
        (time, current, output)
    }

    #[test]
    fn output_just_inside_and_past_the_rail_band() {
        let inside = VDD - 0.999e-3 * VDD;
        let (time, current, output) = trace(0.0, inside, 300, 400);
        let found = window(&time, &current, &[(&output, VDD)], 0.0, -2e-12, VDD).unwrap();
        close(found.end, 20.0e-9, 1e-9);
        assert!(found.closed);

        let past = VDD - 1.001e-3 * VDD;
        let (time, current, output) = trace(0.0, past, 300, 400);
        let found = window(&time, &current, &[(&output, VDD)], 0.0, -2e-12, VDD).unwrap();
        close(found.end, 40.0e-9, 1e-9);
    }

    #[test]
    fn current_just_inside_and_past_the_tolerance() {
        // peak 1 mA gives a 1 uA tolerance
        let (time, current, output) = trace(0.999e-6, VDD, 300, 400);
        let found = window(&time, &current, &[(&output, VDD)], 0.0, -2e-12, VDD).unwrap();
        close(found.tolerance, 1e-6, 1e-9);
        close(found.end, 20.0e-9, 1e-9);

        let (time, current, output) = trace(1.001e-6, VDD, 300, 400);
        let found = window(&time, &current, &[(&output, VDD)], 0.0, -2e-12, VDD).unwrap();
        close(found.end, 40.0e-9, 1e-9);
    }

    #[test]
    fn the_ten_nanoamp_floor_holds_for_a_small_peak() {
        let time = grid(1001, 0.1e-9);
        let output = vec![VDD; time.len()];
        let mut current = vec![0.0; time.len()];
        current[10] = -1e-6;
        current[500] = 9.9e-9;
        let found = window(&time, &current, &[(&output, VDD)], 0.0, 0.0, VDD).unwrap();
        close(found.tolerance, CURRENT_FLOOR, 1e-12);
        close(found.end, 1.1e-9, 1e-9);

        current[500] = 10.1e-9;
        let found = window(&time, &current, &[(&output, VDD)], 0.0, 0.0, VDD).unwrap();
        close(found.end, 50.1e-9, 1e-9);
    }

    #[test]
    fn a_window_without_a_quiet_tenth_is_open() {
        // span 100 ns; busy until 89.4 ns leaves 10.5 ns quiet, until 90.4 ns leaves 9.5 ns
        let (time, current, output) = trace(1e-5, VDD, 300, 895);
        let found = window(&time, &current, &[(&output, VDD)], 0.0, -2e-12, VDD).unwrap();
        assert!(found.closed, "{found:?}");
        let (time, current, output) = trace(1e-5, VDD, 300, 905);
        let found = window(&time, &current, &[(&output, VDD)], 0.0, -2e-12, VDD).unwrap();
        assert!(!found.closed, "{found:?}");
        let (time, current, output) = trace(1e-5, VDD, 300, 1001);
        let found = window(&time, &current, &[(&output, VDD)], 0.0, -2e-12, VDD).unwrap();
        assert!(!found.closed);
        close(found.end, 100e-9, 1e-9);
    }

    #[test]
    fn a_start_after_the_last_sample_fails() {
        let (time, current, output) = trace(0.0, VDD, 0, 0);
        let error = window(&time, &current, &[(&output, VDD)], 200e-9, 0.0, VDD).unwrap_err();
        assert!(error.to_string().contains("no sample"), "{error}");
    }

    #[test]
    fn rc_charge_delivers_c_vdd_squared() {
        // 10 fF through 10 kohm from a supply with 1 uA of leakage
        let (capacitance, resistance, leakage) = (10e-15, 10e3, -1e-6);
        let tau = capacitance * resistance;
        let time = grid(20001, 0.1e-12);
        let current: Vec<f64> = time.iter().map(|t| leakage - VDD / resistance * (-t / tau).exp()).collect();
        let output: Vec<f64> = time.iter().map(|t| VDD * (1.0 - (-t / tau).exp())).collect();
        let found = window(&time, &current, &[(&output, VDD)], 0.0, leakage, VDD).unwrap();
        // the window ends once the output is within 0.1 % of VDD, so the last 0.1 % of C*VDD^2 is left out
        close(found.energy_fj(VDD), capacitance * VDD * VDD * 1e15, 1.5e-3);
        close(found.end, tau * 1e3f64.ln(), 1e-3);
        assert!(found.closed);
    }

    #[test]
    fn a_start_between_samples_is_interpolated() {
        let time = vec![0.0, 1e-9, 2e-9, 3e-9, 100e-9];
        let current = vec![-1e-3, -1e-3, -1e-3, 0.0, 0.0];
        let output = vec![VDD; 5];
        let found = window(&time, &current, &[(&output, VDD)], 0.5e-9, 0.0, VDD).unwrap();
        // 1.5 ns at 1 mA plus half of the last 1 ns ramp
        close(found.charge, -2.0e-12, 1e-9);
    }

    #[test]
    fn greatest_in_both_orders() {
        assert_eq!(greatest(&[("a", 1.0), ("b", 2.0)]), Some(("b", 2.0)));
        assert_eq!(greatest(&[("b", 2.0), ("a", 1.0)]), Some(("b", 2.0)));
        assert_eq!(greatest(&[("a", -3.0), ("b", -1.0), ("c", -2.0)]), Some(("b", -1.0)));
        assert_eq!(greatest(&[]), None);
        close(mean(&[1.0, 2.0, 6.0]), 3.0, 1e-12);
    }

    #[test]
    fn bounds_just_inside_and_past() {
        // 5 % of 100 ps is 5 ps; the 2 ps floor rules below 40 ps
        assert!(agrees(104.99, 100.0, allowed(100.0, 5.0, 2.0)));
        assert!(!agrees(105.01, 100.0, allowed(100.0, 5.0, 2.0)));
        assert!(agrees(95.01, 100.0, allowed(100.0, 5.0, 2.0)));
        assert!(!agrees(94.99, 100.0, allowed(100.0, 5.0, 2.0)));
        assert!(agrees(11.99, 10.0, allowed(10.0, 5.0, 2.0)));
        assert!(!agrees(12.01, 10.0, allowed(10.0, 5.0, 2.0)));
        assert!(!agrees(f64::NAN, 10.0, 1.0));
        let item = Item::compared("x".into(), "fJ", 13.0, 12.0, 5.0, 0.5);
        assert!(!item.agrees());
        assert!(!Item::failed("x".into(), "fJ", "no deck".into()).agrees());
    }

    const CASES: &str = r#"
[[output_point]]
name = "one"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 1.5
load = 0.0005
edges = ["fall"]

[[hidden_point]]
name = "two"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
state = "B=0,C=0,D_N=0"
when = "!B&!C&!D_N"
slew = 0.3
edges = ["rise", "fall"]
method = "trap"

[[capacitance]]
name = "three"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
state = "B=1,C=0,D_N=1"
kind = "held"
"#;

    #[test]
    fn a_case_file_is_read() {
        let cases = parse_cases(CASES).unwrap();
        assert_eq!(cases.points.len(), 2);
        assert_eq!(
            cases.points[0].states[0],
            vec![("B".into(), false), ("C".into(), false), ("D_N".into(), true)]
        );
        assert_eq!(cases.points[1].method, Method::Trap);
        assert!(cases.points[0].other_states.is_empty());
        let other =
            parse_cases(&CASES.replacen("edges = [\"fall\"]", "other_states = [\"B=1,C=0,D_N=1\"]\nedges = [\"fall\"]", 1)).unwrap();
        assert_eq!(
            other.points[0].other_states,
            vec![vec![("B".into(), true), ("C".into(), false), ("D_N".into(), true)]]
        );
        assert_eq!(cases.points[1].kind, Kind::Hidden { when: "!B&!C&!D_N".into() });
        assert_eq!(cases.capacitance[0].kind, CapacitanceKind::Held);
    }

    fn refused(from: &str, to: &str, expected: &str) {
        let text = CASES.replacen(from, to, 1);
        assert_ne!(text, CASES, "{from} is not in the case file");
        let error = format!("{:#}", parse_cases(&text).unwrap_err());
        assert!(error.contains(expected), "{error}");
    }

    #[test]
    fn garbled_case_files_fail() {
        refused("view = \"plain\"", "view = \"nokit\"", "neither plain nor extracted");
        refused("B=0,C=0,D_N=1", "B=2,C=0,D_N=1", "neither 0 nor 1");
        refused("B=0,C=0,D_N=1", "B=0,B=0,D_N=1", "names B twice");
        refused("B=0,C=0,D_N=1", "B0,C=0,D_N=1", "is not NAME=0");
        refused("edges = [\"fall\"]", "edges = []", "no input edge");
        refused("edges = [\"fall\"]", "edges = [\"fall\", \"fall\"]", "given twice");
        refused("slew = 1.5", "slew = -1.5", "finite, positive");
        refused("load = 0.0005", "load = 0.0", "finite, positive");
        refused("when = \"!B&!C&!D_N\"", "when = \"!B&C&!D_N\"", "does not match state");
        refused("method = \"trap\"", "method = \"euler\"", "neither gear nor trap");
        refused("kind = \"held\"", "kind = \"idle\"", "not held, switching or driver_off");
        refused("output = \"Y\"\nstate = \"B=1", "state = \"B=1", "must name its output");
        refused("kind = \"held\"", "kind = \"driver_off\"", "names no output");
        refused("slew = 1.5\n", "", "missing field `slew`");
        refused("name = \"two\"", "name = \"one\"", "used twice");
        refused(
            "edges = [\"fall\"]",
            "other_states = [\"B=0,D_N=1,C=0\"]\nedges = [\"fall\"]",
            "given twice",
        );
        refused(
            "edges = [\"fall\"]",
            "other_states = [\"B=0,C=1\", \"B=2,C=0\"]\nedges = [\"fall\"]",
            "neither 0 nor 1",
        );
        refused("[[capacitance]]", "[[capacitence]]", "unknown field");
        let error = format!("{:#}", parse_cases("").unwrap_err());
        assert!(error.contains("at least one"), "{error}");
        let error = format!("{:#}", read_cases(Path::new("/nokit/independent.toml")).unwrap_err());
        assert!(error.contains("cannot read case file"), "{error}");
    }

    #[test]
    fn a_driver_off_entry_lists_its_states() {
        let entry = r#"
[[capacitance]]
name = "z"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "Z"
states = ["A=0,TE_B=1", "A=1,TE_B=1"]
kind = "driver_off"
"#;
        let cases = parse_cases(&format!("{CASES}{entry}")).unwrap();
        let point = &cases.capacitance[1];
        assert_eq!((point.kind, point.output.as_str()), (CapacitanceKind::DriverOff, "Z"));
        assert_eq!(point.states, [levels_of("A=0,TE_B=1"), levels_of("A=1,TE_B=1")]);

        let refused = |from: &str, to: &str, expected: &str| {
            let text = format!("{CASES}{}", entry.replacen(from, to, 1));
            let error = format!("{:#}", parse_cases(&text).unwrap_err());
            assert!(error.contains(expected), "{error}");
        };
        refused("\"A=1,TE_B=1\"]", "\"TE_B=1,A=0\"]", "given twice");
        refused("[\"A=0,TE_B=1\", \"A=1,TE_B=1\"]", "[]", "as a list in states");
        refused("states = [\"A=0,TE_B=1\", \"A=1,TE_B=1\"]", "state = \"A=0,TE_B=1\"", "as a list in states");
        refused("\"A=1,TE_B=1\"]", "\"A=1,TE_B=2\"]", "neither 0 nor 1");
        refused("kind = \"driver_off\"", "kind = \"held\"\noutput = \"Z\"", "one state in state");
        let error = format!("{:#}", parse_cases(&CASES.replacen("state = \"B=1,C=0,D_N=1\"", "", 1)).unwrap_err());
        assert!(error.contains("one state in state"), "{error}");
    }

    #[test]
    fn the_sample_file_holds_exactly_the_sample_cases() {
        let full = parse_cases(CASES).unwrap();
        let sample = vec![("extracted".to_string(), "sky130_fd_sc_hd__nor4b_4".to_string())];
        let only_two = |cases: &Cases| Cases {
            points: cases.points.iter().filter(|p| p.name == "two").cloned().collect(),
            capacitance: Vec::new(),
            disable: Vec::new(),
        };
        check_sample_cases(&only_two(&full), &full, &sample).unwrap();

        let mut moved = only_two(&full);
        moved.points[0].slew = 0.31;
        let error = check_sample_cases(&moved, &full, &sample).unwrap_err().to_string();
        assert!(error.contains("\"two\" differs"), "{error}");

        let mut renamed = only_two(&full);
        renamed.points[0].name = "two again".into();
        let error = check_sample_cases(&renamed, &full, &sample).unwrap_err().to_string();
        assert!(error.contains("\"two again\" is not in the full case file"), "{error}");
        assert!(
            error.contains("\"two\" of extracted sky130_fd_sc_hd__nor4b_4 is left out"),
            "{error}"
        );

        let error = check_sample_cases(&full, &full, &sample).unwrap_err().to_string();
        assert!(
            error.contains("\"one\" names plain sky130_fd_sc_hd__nor4b_4, which is outside the sample"),
            "{error}"
        );
        assert!(error.contains("\"three\" names plain"), "{error}");

        let empty = Cases {
            points: Vec::new(),
            capacitance: Vec::new(),
            disable: Vec::new(),
        };
        assert!(check_sample_cases(&empty, &full, &sample).is_err());
        assert!(outside_sample(&only_two(&full), &sample).is_empty());
        assert_eq!(outside_sample(&full, &[]).len(), 3);
    }

    #[test]
    fn when_strings_are_read() {
        assert_eq!(
            parse_when("A2_N&!B1&B2").unwrap(),
            vec![("A2_N".into(), true), ("B1".into(), false), ("B2".into(), true)]
        );
        assert!(parse_when("A|B").is_err());
        assert!(parse_when("A&&B").is_err());
    }

    const LOG: &str = "\
Circuit: * independent deck\n\
i(vrail_vpwr) = -2.00446430287382e-12\n\
i(vrail_vpb) = -1.51194334829796e-12\n\
v(y) = 1.799999991667340e+00\n\
delay_rise          =  4.214635e-10 targ=  1.177146e-08 trig=  1.135000e-08\n\
transition_rise     =  1.909891e-10 targ=  1.188642e-08 trig=  1.169543e-08\n";

    #[test]
    fn printed_values_are_read() {
        close(printed(LOG, "i(vrail_vpwr)").unwrap(), -2.00446430287382e-12, 1e-15);
        close(printed(LOG, "delay_rise").unwrap(), 4.214635e-10, 1e-12);
    }

    #[test]
    fn garbled_ngspice_output_fails() {
        let error = printed(LOG, "delay_fall").unwrap_err().to_string();
        assert!(error.contains("delay_fall is missing"), "{error}");
        let garbled = LOG.replace("4.214635e-10", "4.21x4635e-10");
        let error = printed(&garbled, "delay_rise").unwrap_err().to_string();
        assert!(error.contains("is not a number"), "{error}");
        let error = printed(&LOG.replace("4.214635e-10", "nan"), "delay_rise").unwrap_err().to_string();
        assert!(error.contains("not finite"), "{error}");
        let twice = format!("{LOG}delay_rise = 1e-10\n");
        assert!(printed(&twice, "delay_rise").unwrap_err().to_string().contains("twice"));
    }

    const DATA: &str = " time  i(vrail_vpwr)  i(vrail_vpb)  v(y)  v(a)\n 0 -1e-12 -1e-12 1.8 0\n 1e-9 -2e-12 -1e-12 1.8 0\n";

    #[test]
    fn garbled_data_fails() {
        let names = ["time", "i(vrail_vpwr)", "i(vrail_vpb)", "v(y)", "v(a)"];
        assert_eq!(read_columns(DATA, &names).unwrap()[0], vec![0.0, 1e-9]);
        let error = read_columns(&DATA.replace("-2e-12", "nan"), &names).unwrap_err().to_string();
        assert!(error.contains("not finite"), "{error}");
        let error = read_columns(&DATA.replace("-2e-12", "-2e-1x"), &names).unwrap_err().to_string();
        assert!(error.contains("not a number"), "{error}");
        let error = read_columns(&DATA.replace(" 1.8 0\n 1e-9", " 1.8\n 1e-9"), &names)
            .unwrap_err()
            .to_string();
        assert!(error.contains("fields"), "{error}");
        let error = read_columns(&DATA.replace("v(y)", "v(x)"), &names).unwrap_err().to_string();
        assert!(error.contains("no column v(y)"), "{error}");
        let error = read_columns(&DATA.replace("1e-9 -2e-12", "-1e-9 -2e-12"), &names)
            .unwrap_err()
            .to_string();
        assert!(error.contains("time goes back"), "{error}");
        assert!(read_columns("", &names).unwrap_err().to_string().contains("empty"));
    }

    fn levels() -> Levels {
        Levels::from_thresholds(&crate::fixtures::kit_thresholds(), VDD).unwrap()
    }

    fn spec(measure: bool) -> Transient {
        let levels = levels();
        Transient {
            title: "independent deck: test".into(),
            cell: "sky130_fd_sc_hd__nor4b_4".into(),
            models: PathBuf::from("/nokit/sky130.lib.spice"),
            netlist: PathBuf::from("/nokit/cells.spice"),
            ports: ["A", "B", "C", "D_N", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
            pin: "A".into(),
            output: "Y".into(),
            side: vec![("B".into(), false), ("C".into(), false), ("D_N".into(), true)],
            edge: Edge::Fall,
            from: Start::Cycle,
            full_ramp: levels.full_ramp(1.5, Edge::Fall, VDD),
            hold: 2.5e-9 + BASE_HOLD,
            load_pf: Some(0.0005),
            other_outputs: Vec::new(),
            method: Method::Gear,
            levels,
            measure,
            data: "deck.dat".into(),
        }
    }

    #[test]
    fn ramps_follow_the_thresholds_and_derate() {
        let mut levels = levels();
        close(levels.full_ramp(1.5, Edge::Rise, VDD), 2.5e-9, 1e-12);
        levels.derate = 0.5;
        close(levels.full_ramp(1.5, Edge::Fall, VDD), 1.25e-9, 1e-12);
        let mut thresholds = Thresholds {
            slew_upper_rise_pct: 20.0,
            ..Thresholds::default()
        };
        thresholds.slew_derate = 1.0;
        assert!(Levels::from_thresholds(&thresholds, VDD).is_err());
    }

    #[test]
    fn the_deck_preconditions_and_measures_the_edge() {
        let deck = transient_deck(&spec(true));
        assert!(deck.starts_with("* independent deck: test\n"));
        assert!(deck.contains("xcell a b c d_n vgnd vnb vpb vpwr y sky130_fd_sc_hd__nor4b_4"));
        // high, fall at 0.5 ns, hold 7.5 ns, rise at 10.5 ns, hold 7.5 ns, fall at 20.5 ns, hold 7.5 ns
        assert!(deck.contains("vpin_a a 0 dc 0 pwl(0.000000000e0 1.8 5.000000000e-10 1.8 3.000000000e-9 0 1.050000000e-8 0 1.300000000e-8 1.8 2.050000000e-8 1.8 2.300000000e-8 0 3.050000000e-8 0)"), "{deck}");
        assert!(deck.contains("vpin_d_n d_n 0 1.8"));
        assert!(deck.contains("cout_y y 0 5e-4p"));
        assert!(
            deck.contains(
                "meas tran delay_rise trig v(a) val=0.900000 td=2.050000000e-8 fall=1 targ v(y) val=0.900000 td=2.050000000e-8 rise=1"
            ),
            "{deck}"
        );
        assert!(
            deck.contains("meas tran transition_fall trig v(y) val=1.440000 td=2.050000000e-8 fall=1 targ v(y) val=0.360000"),
            "{deck}"
        );
        assert!(deck.contains("method=gear"));
        assert!(!transient_deck(&spec(false)).contains("meas tran"));
    }

    #[test]
    fn a_dc_deck_holds_the_level_before_its_one_edge() {
        let fall = Transient { from: Start::Dc, ..spec(true) };
        close(fall.start(), 0.5e-9, 1e-12);
        close(fall.stop(), 10.5e-9, 1e-12);
        let deck = transient_deck(&fall);
        // high until 0.5 ns, one fall of 2.5 ns, low for 7.5 ns
        assert!(deck.contains("vpin_a a 0 dc 0 pwl(0.000000000e0 1.8 5.000000000e-10 1.8 3.000000000e-9 0 1.050000000e-8 0)"), "{deck}");
        assert!(
            deck.contains("meas tran delay_rise trig v(a) val=0.900000 td=5.000000000e-10 fall=1 targ v(y) val=0.900000 td=5.000000000e-10 rise=1"),
            "{deck}"
        );
        assert!(deck.contains("tran 1.000000000e-11 1.050000000e-8 0 1.000000000e-11"), "{deck}");

        let rise = Transient { edge: Edge::Rise, ..fall };
        let deck = transient_deck(&rise);
        assert!(deck.contains("vpin_a a 0 dc 1.8 pwl(0.000000000e0 0 5.000000000e-10 0 3.000000000e-9 1.8 1.050000000e-8 1.8)"), "{deck}");
    }

    #[test]
    fn a_dc_deck_without_a_crossing_fails() {
        let spec = Transient { from: Start::Dc, ..spec(true) };
        let data = settled_data(&spec, VDD, 0.0);
        close(read_transient(&spec, LOG, &data).unwrap().delay_ps.unwrap(), 421.4635, 1e-9);
        let missing: String =
            LOG.lines().filter(|line| !line.starts_with("delay_rise")).map(|line| format!("{line}\n")).collect();
        let error = read_transient(&spec, &missing, &data).unwrap_err();
        assert!(format!("{error:#}").contains("delay_rise is missing"), "{error:#}");
        let error = read_transient(&spec, LOG, &data.replace(" 1.8 0\n", " 1.8 x\n")).unwrap_err();
        assert!(format!("{error:#}").contains("not a number"), "{error:#}");
    }

    // 0.1 mA from the supply for exactly 1 ns after the start of the measured ramp
    fn settled_data(spec: &Transient, final_output: f64, before: f64) -> String {
        let (start, stop) = (spec.start(), spec.stop());
        let mut times: Vec<f64> = (0..=2000).map(|i| stop * i as f64 / 2000.0).collect();
        times.extend([start, start + 0.2e-9, start + 1e-9, start + 1.001e-9]);
        times.sort_by(f64::total_cmp);
        times.dedup();
        let mut data = String::from(" time i(vrail_vpwr) i(vrail_vpb) v(y) v(a)\n");
        for t in times {
            let output = if t < start + 0.2e-9 { before } else { final_output };
            let current = if (start..=start + 1e-9).contains(&t) { -1e-4 } else { -2e-12 };
            writeln!(data, " {t:e} {current:e} -1.5e-12 {output} 0").unwrap();
        }
        data
    }

    #[test]
    fn a_transient_is_read_and_its_load_term_taken() {
        let spec = spec(true);
        let data = settled_data(&spec, VDD, 0.0);
        let result = read_transient(&spec, LOG, &data).unwrap();
        assert_eq!(result.output_edge, Some(Edge::Rise));
        close(result.delay_ps.unwrap(), 421.4635, 1e-9);
        close(result.transition_ps.unwrap(), 190.9891, 1e-9);
        assert!(result.window.closed);
        // 0.1 mA for 1 ns at 1.8 V is 180 fJ, less half of 0.5 fF * 1.8 V^2
        close(result.energy_fj, 180.0 - 0.81, 1e-3);

        let error = read_transient(&spec, &LOG.replace("delay_rise", "delay_fail"), &data).unwrap_err();
        assert!(format!("{error:#}").contains("delay_rise is missing"), "{error:#}");
        let error = read_transient(&spec, LOG, &settled_data(&spec, VDD, VDD)).unwrap_err();
        assert!(format!("{error:#}").contains("does not sensitize"), "{error:#}");
        let error = read_transient(&spec, &LOG.replace("1.799999991667340e+00", "1.7"), &data).unwrap_err();
        assert!(format!("{error:#}").contains("away from either rail"), "{error:#}");
    }

    #[test]
    fn a_negative_delay_is_taken_as_measured() {
        let spec = spec(true);
        let data = settled_data(&spec, VDD, 0.0);
        let early = LOG.replace("4.214635e-10", "-4.017e-12");
        close(read_transient(&spec, &early, &data).unwrap().delay_ps.unwrap(), -4.017, 1e-9);
        let level = LOG.replace("4.214635e-10", "0.000000e+00");
        assert_eq!(read_transient(&spec, &level, &data).unwrap().delay_ps, Some(0.0));

        // just above zero and at zero
        let narrow = LOG.replace("1.909891e-10", "1.0e-18");
        close(read_transient(&spec, &narrow, &data).unwrap().transition_ps.unwrap(), 1e-6, 1e-9);
        for transition in ["0.000000e+00", "-1.909891e-10"] {
            let error = read_transient(&spec, &LOG.replace("1.909891e-10", transition), &data).unwrap_err();
            assert!(format!("{error:#}").contains("is not positive"), "{error:#}");
        }

        let lines: Vec<&str> = LOG.lines().collect();
        let missing = |name: &str| {
            lines
                .iter()
                .filter(|line| !line.starts_with(name))
                .map(|line| format!("{line}\n"))
                .collect::<String>()
        };
        let error = read_transient(&spec, &missing("delay_rise"), &data).unwrap_err();
        assert!(format!("{error:#}").contains("delay_rise is missing"), "{error:#}");
        let error = read_transient(&spec, &missing("transition_rise"), &data).unwrap_err();
        assert!(format!("{error:#}").contains("transition_rise is missing"), "{error:#}");
    }

    #[test]
    fn the_sense_follows_the_output_edge() {
        assert_eq!(case_sense(Edge::Rise, &[Edge::Rise, Edge::Rise]).unwrap(), Sense::Positive);
        assert_eq!(case_sense(Edge::Fall, &[Edge::Fall]).unwrap(), Sense::Positive);
        assert_eq!(case_sense(Edge::Rise, &[Edge::Fall]).unwrap(), Sense::Negative);
        assert_eq!(case_sense(Edge::Fall, &[Edge::Rise, Edge::Rise]).unwrap(), Sense::Negative);
        for outputs in [[Edge::Rise, Edge::Fall], [Edge::Fall, Edge::Rise]] {
            let error = case_sense(Edge::Rise, &outputs).unwrap_err().to_string();
            assert!(error.contains("mix timing senses"), "{error}");
        }
        assert!(case_sense(Edge::Rise, &[]).is_err());
    }

    const DEMO_HEADER: &str = r#"library (demo) {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    operating_conditions ("typical") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    default_operating_conditions : "typical";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_voltage : 1.8000000000;
    switching_power_split_model : "true";
"#;

    /// A library of the kit's units, thresholds and split model around the given cell groups.
    fn demo_library(cells: &str) -> String {
        format!("{DEMO_HEADER}{cells}")
    }

    const TWO_SENSES_CELLS: &str = r#"    cell ("demo_mux") {
        area : 10.0;
        pin ("A0") {
            direction : "input";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                cell_rise ("del") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.10, 0.20", "0.30, 0.40");
                }
                rise_transition ("del") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.05, 0.15", "0.07, 0.17");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                cell_rise ("del") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.08, 0.18", "-0.004, 0.096");
                }
                rise_transition ("del") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.04, 0.14", "0.06, 0.16");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                cell_rise ("del") {
                    index_1 ("0.1, 2.0");
                    index_2 ("0.0005, 0.01");
                    values ("0.10, 0.20", "0.30, 0.40");
                }
            }
        }
    }
}
"#;

    #[test]
    fn the_group_of_the_case_sense_is_compared() {
        let library = kit::parse_liberty(&demo_library(TWO_SENSES_CELLS), &["demo_mux"]).unwrap();
        let output = library.cells[0].pin("Y").unwrap().clone();
        let mut reversed = output.clone();
        reversed.timing.reverse();
        for pin in [&output, &reversed] {
            let lookup = |sense: Sense| {
                let group = timing_group(pin, "S", sense).unwrap();
                assert_eq!(group.timing_sense, sense.name());
                (
                    written(group.cell_rise.as_ref(), "cell_rise", 1.5, 0.0005).unwrap(),
                    written(group.rise_transition.as_ref(), "rise_transition", 1.5, 0.0005).unwrap(),
                )
            };
            let (delay, transition) = lookup(Sense::Negative);
            close(delay, 0.30, 1e-12);
            close(transition, 0.07, 1e-12);
            let (delay, transition) = lookup(Sense::Positive);
            close(delay, -0.004, 1e-12);
            close(transition, 0.06, 1e-12);
            assert_eq!(delay_grid(pin, "S").unwrap(), (1.5, 0.0005));
        }

        let error = format!("{:#}", timing_group(&output, "A0", Sense::Positive).unwrap_err());
        assert!(error.contains("no positive_unate timing group of A0 to Y"), "{error}");
        assert!(timing_group(&output, "A1", Sense::Negative).is_err());
        let mut doubled = output.clone();
        doubled.timing.push(output.timing[0].clone());
        let error = format!("{:#}", timing_group(&doubled, "S", Sense::Negative).unwrap_err());
        assert!(error.contains("2 groups"), "{error}");
    }

    #[test]
    fn the_energy_of_a_pin_with_both_senses_takes_the_other_sense() {
        let library = kit::parse_liberty(&demo_library(TWO_SENSES_CELLS), &["demo_mux"]).unwrap();
        let output = library.cells[0].pin("Y").unwrap();
        assert!(both_senses(output, "S"));
        assert!(!both_senses(output, "A0"));
        assert!(!both_senses(output, "A1"));

        // written fall_power of plain mux2i_2 S at 0.650743 ns, 0.00191701 pF in run probe2: 11.0016 fJ,
        // the mean of 1.1967 fJ (S rise, A0=0, A1=1) and 20.8064 fJ (S fall, A0=1, A1=0)
        let other = [(Some(Edge::Fall), 20.8064)];
        close(output_energy(Edge::Fall, &[1.1967], &other, true).unwrap(), 11.00155, 1e-9);
        close(
            output_energy(Edge::Fall, &[4.0, 2.0], &[(Some(Edge::Fall), 9.0)], true).unwrap(),
            5.0,
            1e-12,
        );
        close(output_energy(Edge::Rise, &[4.0, 2.0], &[], false).unwrap(), 3.0, 1e-12);

        let error = output_energy(Edge::Fall, &[1.1967], &[], true).unwrap_err().to_string();
        assert!(error.contains("needs other_states"), "{error}");
        let error = output_energy(Edge::Fall, &[1.1967], &other, false).unwrap_err().to_string();
        assert!(error.contains("one timing sense"), "{error}");
        for edge in [Some(Edge::Rise), None] {
            let error = output_energy(Edge::Fall, &[1.1967], &[(edge, 20.8064)], true)
                .unwrap_err()
                .to_string();
            assert!(error.contains("not fall"), "{error}");
        }
        assert!(output_energy(Edge::Fall, &[], &other, true).is_err());
    }

    #[test]
    fn the_groups_of_one_arc_share_their_grid() {
        let library = kit::parse_liberty(&demo_library(TWO_SENSES_CELLS), &["demo_mux"]).unwrap();
        let mut output = library.cells[0].pin("Y").unwrap().clone();
        assert_eq!(delay_grid(&output, "A0").unwrap(), (2.0, 0.0005));
        assert!(delay_grid(&output, "A1").unwrap_err().to_string().contains("no timing group"));
        output.timing[1].cell_rise.as_mut().unwrap().index_1[1] = 1.2;
        let error = delay_grid(&output, "S").unwrap_err().to_string();
        assert!(error.contains("different grids"), "{error}");
        output.timing[1].cell_rise = None;
        let error = delay_grid(&output, "S").unwrap_err().to_string();
        assert!(error.contains("no delay table"), "{error}");
    }

    #[test]
    fn a_hidden_point_keeps_its_output() {
        let spec = spec(false);
        let result = read_transient(&spec, LOG, &settled_data(&spec, VDD, VDD)).unwrap();
        assert_eq!(result.output_edge, None);
        close(result.energy_fj, 180.0, 1e-3);
        let error = read_transient(&spec, LOG, &settled_data(&spec, VDD, 0.0)).unwrap_err();
        assert!(format!("{error:#}").contains("not a hidden-power state"), "{error:#}");
    }

    #[test]
    fn tables_are_looked_up_bilinearly() {
        let table = Table {
            template: "t".into(),
            index_1: vec![0.1, 0.5],
            index_2: vec![0.001, 0.011],
            values: vec![1.0, 2.0, 3.0, 7.0],
        };
        // a quarter along slew, half along load: 1.5 and 5.0 mixed 3:1
        close(written(Some(&table), "cell_rise", 0.2, 0.006).unwrap(), 2.375, 1e-12);
        close(written(Some(&table), "cell_rise", 0.5, 0.001).unwrap(), 3.0, 1e-12);
        let hidden = Table {
            template: "h".into(),
            index_1: vec![0.1, 0.5],
            index_2: vec![],
            values: vec![-1.0, 3.0],
        };
        close(written(Some(&hidden), "rise_power", 0.3, 0.0).unwrap(), 1.0, 1e-12);
        assert!(written(None, "cell_fall", 0.3, 0.001)
            .unwrap_err()
            .to_string()
            .contains("no cell_fall table"));
        let broken = Table {
            values: vec![1.0, 2.0, 3.0],
            ..table
        };
        assert!(written(Some(&broken), "cell_rise", 0.2, 0.006).is_err());
    }

    const POINTS: &str = "view,cell,input,output,side,slew_ns,load_pf,input_edge,energy_measure_pj,energy_stream_pj,bias_pj,ground_charge_pc,input_charge_pc,tail_pc,window_ns,outputs
plain,sky130_fd_sc_hd__nor4b_4,A,Y,\"B=1,C=0,D_N=1\",1.500000e0,5.000000e-4,rise,1,1,0,0,1.303190e-2,0,3,
plain,sky130_fd_sc_hd__nor4b_4,A,Y,\"B=1,C=0,D_N=1\",1.500000e0,5.000000e-4,fall,1,1,0,0,-1.303190e-2,0,3,
plain,sky130_fd_sc_hd__nor4b_4,A,Y,\"B=1,C=0,D_N=1\",6.507430e-1,5.000000e-4,fall,1,1,0,0,-1.2e-2,0,3,
";

    fn nor4b_charge<'a>(rows: &'a [ChargeRow], side: &str, slew: f64, edge: Edge) -> Result<&'a ChargeRow> {
        find_charge(rows, "plain", "sky130_fd_sc_hd__nor4b_4", "A", "Y", side, slew, 0.0005, edge)
    }

    #[test]
    fn ramp_charge_rows_are_found() {
        let rows = read_points(POINTS).unwrap();
        assert_eq!(rows.iter().map(|row| row.line).collect::<Vec<_>>(), [2, 3, 4]);
        let row = nor4b_charge(&rows, "B=1,C=0,D_N=1", 1.5, Edge::Fall).unwrap();
        close(ramp_capacitance_ff(row.input_charge_pc, Edge::Fall), 7.2399, 1e-4);
        let row = nor4b_charge(&rows, "B=1,C=0,D_N=1", 1.5, Edge::Rise).unwrap();
        close(ramp_capacitance_ff(row.input_charge_pc, Edge::Rise), 7.2399, 1e-4);
    }

    #[test]
    fn missing_rows_and_columns_fail() {
        let rows = read_points(POINTS).unwrap();
        let error = nor4b_charge(&rows, "B=0,C=0,D_N=1", 1.5, Edge::Fall).unwrap_err();
        assert!(error.to_string().contains("no row"), "{error}");
        let old = POINTS.replace(",tail_pc,window_ns", "").replace(",0,3,\n", ",\n");
        let error = read_points(&old).unwrap_err();
        assert!(error.to_string().contains("no column tail_pc, window_ns"), "{error}");
        let doubled = read_points(&format!("{POINTS}{}", POINTS.lines().nth(1).unwrap())).unwrap();
        let error = nor4b_charge(&doubled, "B=1,C=0,D_N=1", 1.5, Edge::Rise).unwrap_err();
        assert!(error.to_string().contains("2 rows"), "{error}");
        assert!(error.to_string().contains("(lines 2, 5)"), "{error}");
    }

    /// POINTS with its last row, which no lookup here reads, garbled by the replacement.
    fn last_row_garbled(from: &str, to: &str) -> String {
        let (head, last) = POINTS.trim_end().rsplit_once('\n').unwrap();
        assert!(last.contains(from), "{from}");
        format!("{head}\n{}\n", last.replacen(from, to, 1))
    }

    #[test]
    fn a_garbled_row_fails_with_its_line_wherever_it_is() {
        for (from, to, expected) in [
            ("6.507430e-1", "0.65x", "points.csv line 4: slew_ns = \"0.65x\" is not a number"),
            ("6.507430e-1", "", "points.csv line 4: slew_ns = \"\" is not a number"),
            ("5.000000e-4", "inf", "points.csv line 4: load_pf = inf is not finite"),
            ("-1.2e-2", "NaN", "points.csv line 4: input_charge_pc = NaN is not finite"),
            (",fall,", ",falls,", "points.csv line 4: edge \"falls\" is neither rise nor fall"),
            ("plain,", "plane,", "points.csv line 4: view \"plane\" is neither plain nor extracted"),
            ("sky130_fd_sc_hd__nor4b_4", "", "points.csv line 4: cell is empty"),
            (",0,3,", ",0,", "points.csv line 4: 15 fields where the header has 16"),
            (",0,3,", ",0,3,,", "points.csv line 4: 17 fields where the header has 16"),
        ] {
            let error = format!("{:#}", read_points(&last_row_garbled(from, to)).unwrap_err());
            assert_eq!(error, expected);
        }

        // a quoted field over two lines moves every later row down a line
        let spread = POINTS.replacen("\"B=1,C=0,D_N=1\"", "\"B=1,\nC=0,D_N=1\"", 1).replace("6.507430e-1", "x");
        let error = format!("{:#}", read_points(&spread).unwrap_err());
        assert!(error.starts_with("points.csv line 5: slew_ns"), "{error}");
    }

    #[test]
    fn the_latest_output_closes_the_window_in_either_order() {
        let (time, current, early) = trace(0.0, VDD, 0, 0);
        let mut late = vec![VDD; time.len()];
        for value in late.iter_mut().take(400) {
            *value = 0.0;
        }
        let falling: Vec<f64> = late.iter().map(|level| VDD - level).collect();
        for outputs in [[(&early[..], VDD), (&falling[..], 0.0)], [(&falling[..], 0.0), (&early[..], VDD)]] {
            let found = window(&time, &current, &outputs, 0.0, -2e-12, VDD).unwrap();
            close(found.end, 40.0e-9, 1e-9);
        }
        let found = window(&time, &current, &[(&early[..], VDD)], 0.0, -2e-12, VDD).unwrap();
        close(found.end, 20.0e-9, 1e-9);
        let short = &falling[..10];
        assert!(window(&time, &current, &[(&early[..], VDD), (short, 0.0)], 0.0, -2e-12, VDD).is_err());
    }

    #[test]
    fn two_toggling_outputs_share_the_energy() {
        // 180 fJ from the supply, 10 fF on the timed output and 4 fF on the other
        close(internal_energy_fj(180.0, &[(0.01, true)]), 180.0 - 16.2, 1e-12);
        close(internal_energy_fj(180.0, &[(0.01, false)]), 180.0 - 16.2, 1e-12);
        // the rising 10 fF stores 32.4 fJ: (180 - 32.4) / 2 + 16.2 on its own group
        close(internal_energy_fj(180.0, &[(0.01, true), (0.004, false)]), 90.0, 1e-12);
        // and the falling 4 fF group of the same supply energy: (180 - 32.4) / 2 - 6.48
        close(internal_energy_fj(180.0, &[(0.004, false), (0.01, true)]), 67.32, 1e-12);
        // both rising store 45.36 fJ
        close(internal_energy_fj(180.0, &[(0.01, true), (0.004, true)]), 83.52, 1e-12);
        close(internal_energy_fj(180.0, &[]), 180.0, 1e-12);
    }

    fn adder_spec() -> Transient {
        Transient {
            cell: "sky130_fd_sc_hd__fa_1".into(),
            ports: ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"].map(String::from).to_vec(),
            output: "SUM".into(),
            side: vec![("B".into(), false), ("CIN".into(), true)],
            load_pf: Some(0.01),
            other_outputs: vec![("COUT".into(), 0.004)],
            ..spec(true)
        }
    }

    fn adder_log(cout: f64) -> String {
        LOG.replace("v(y) = 1.799999991667340e+00", &format!("v(sum) = 1.8\nv(cout) = {cout}"))
    }

    // as settled_data, with SUM from `sum` and COUT moving from `cout.0` to `cout.1` at `cout.2` after the start
    fn adder_data(spec: &Transient, sum: (f64, f64), cout: (f64, f64, f64)) -> String {
        let (start, stop) = (spec.start(), spec.stop());
        let mut times: Vec<f64> = (0..=2000).map(|i| stop * i as f64 / 2000.0).collect();
        times.extend([start, start + 0.2e-9, start + 1e-9, start + 1.001e-9, start + cout.2]);
        times.sort_by(f64::total_cmp);
        times.dedup();
        let mut data = String::from(" time i(vrail_vpwr) i(vrail_vpb) v(sum) v(a) v(cout)\n");
        for t in times {
            let sum = if t < start + 0.2e-9 { sum.0 } else { sum.1 };
            let cout = if t < start + cout.2 { cout.0 } else { cout.1 };
            let current = if (start..=start + 1e-9).contains(&t) { -1e-4 } else { -2e-12 };
            writeln!(data, " {t:e} {current:e} -1.5e-12 {sum} 0 {cout}").unwrap();
        }
        data
    }

    #[test]
    fn the_adder_deck_loads_and_traces_both_outputs() {
        let deck = transient_deck(&adder_spec());
        assert!(deck.contains("cout_sum sum 0 1e-2p\ncout_cout cout 0 4e-3p\n"), "{deck}");
        assert!(deck.contains("print i(vrail_vpwr) i(vrail_vpb) v(sum) v(cout)\n"), "{deck}");
        assert!(deck.contains("wrdata deck.dat i(vrail_vpwr) i(vrail_vpb) v(sum) v(a) v(cout)\n"), "{deck}");
        assert!(deck.contains("targ v(sum) val=0.900000"), "{deck}");
        assert!(!deck.contains("targ v(cout)"), "{deck}");
    }

    #[test]
    fn an_edge_of_both_adder_outputs_is_split_in_halves() {
        let spec = adder_spec();
        let both = read_transient(&spec, &adder_log(0.0), &adder_data(&spec, (0.0, VDD), (VDD, 0.0, 0.5e-9))).unwrap();
        assert_eq!(both.toggled, ["SUM", "COUT"]);
        assert_eq!(both.output_edge, Some(Edge::Rise));
        close(both.energy_fj, 90.0, 1e-3);
        close(both.window.end - both.window.start, 1.001e-9, 1e-6);

        let sum_only = read_transient(&spec, &adder_log(VDD), &adder_data(&spec, (0.0, VDD), (VDD, VDD, 0.5e-9))).unwrap();
        assert_eq!(sum_only.toggled, ["SUM"]);
        close(sum_only.energy_fj, 180.0 - 16.2, 1e-3);

        // COUT settles 5 ns after the start, so it holds the window open
        let late = read_transient(&spec, &adder_log(0.0), &adder_data(&spec, (0.0, VDD), (VDD, 0.0, 5e-9))).unwrap();
        close(late.window.end - late.window.start, 5e-9, 1e-6);
    }

    #[test]
    fn a_bad_second_output_fails_the_adder_deck() {
        let spec = adder_spec();
        let data = adder_data(&spec, (0.0, VDD), (VDD, 0.0, 0.5e-9));
        let failure = |log: &str, data: &str| format!("{:#}", read_transient(&spec, log, data).unwrap_err());

        let error = failure(&adder_log(0.0), &data.replace("v(cout)", "v(co)"));
        assert!(error.contains("no column v(cout)"), "{error}");
        let garbled = data.replacen(" 0 1.8\n", " 0 1.8x\n", 1);
        assert_ne!(garbled, data);
        assert!(failure(&adder_log(0.0), &garbled).contains("v(cout) = \"1.8x\" is not a number"));
        let short: String = data.lines().map(|line| format!("{}\n", line.rsplit_once(' ').unwrap().0)).collect();
        assert!(failure(&adder_log(0.0), &short).contains("no column v(cout)"));
        let error = failure(&LOG.replace("v(y)", "v(sum)"), &data);
        assert!(error.contains("v(cout) is missing"), "{error}");
        let error = failure(&adder_log(0.02), &data);
        assert!(error.contains("COUT settles at 0.02 V"), "{error}");

        // 0.19 V before the edge and 0 V after it moves COUT without a crossing
        let error = failure(&adder_log(0.0), &adder_data(&spec, (0.0, VDD), (0.19, 0.0, 0.5e-9)));
        assert!(error.contains("COUT is at 0.19 V before the edge and 0 V after it"), "{error}");
        let near = read_transient(&spec, &adder_log(0.0), &adder_data(&spec, (0.0, VDD), (0.17, 0.0, 0.5e-9))).unwrap();
        assert_eq!(near.toggled, ["SUM"]);
    }

    fn table(loads: &[f64]) -> Option<Table> {
        Some(Table {
            template: "t".into(),
            index_1: vec![0.1],
            index_2: loads.to_vec(),
            values: vec![0.0; loads.len()],
        })
    }

    #[test]
    fn the_other_output_takes_its_smallest_load() {
        let timing = |related: &str, loads: &[f64]| Timing {
            related_pin: related.into(),
            cell_rise: table(loads),
            ..Timing::default()
        };
        let power = |related: &str, loads: &[f64]| Power {
            related_pin: Some(related.into()),
            fall_power: table(loads),
            ..Power::default()
        };
        let pin = |timing: Vec<Timing>, power: Vec<Power>| Pin {
            name: "COUT".into(),
            direction: "output".into(),
            timing,
            power,
            ..Pin::default()
        };
        let timed_first = pin(vec![timing("A", &[0.0008, 0.01])], vec![power("A", &[0.0005, 0.01])]);
        let power_first = pin(vec![timing("A", &[0.0005, 0.01])], vec![power("A", &[0.0008, 0.01])]);
        for output in [&timed_first, &power_first] {
            close(smallest_load(output, "A").unwrap(), 0.0005, 1e-12);
        }
        let other_pin = pin(vec![timing("A", &[0.0008]), timing("B", &[0.0002])], vec![power("B", &[0.0001])]);
        close(smallest_load(&other_pin, "A").unwrap(), 0.0008, 1e-12);

        let error = smallest_load(&other_pin, "CIN").unwrap_err().to_string();
        assert!(error.contains("no load index of CIN to COUT"), "{error}");
        for bad in [0.0, -0.0005, f64::NAN] {
            let error = smallest_load(&pin(vec![timing("A", &[bad, 0.01])], vec![]), "A").unwrap_err().to_string();
            assert!(error.contains("not positive"), "{error}");
        }
    }

    const ADDER_POINTS: &str = "view,cell,input,output,side,slew_ns,load_pf,input_edge,energy_measure_pj,energy_stream_pj,bias_pj,ground_charge_pc,input_charge_pc,tail_pc,window_ns,outputs
plain,sky130_fd_sc_hd__fa_1,A,COUT,\"B=0,CIN=1\",1.500000e0,5.000000e-4,rise,1,1,0,0,1.0e-2,0,3,
plain,sky130_fd_sc_hd__fa_1,A,SUM,\"B=0,CIN=1\",1.500000e0,5.000000e-4,rise,1,1,0,0,1.1e-2,0,3,
plain,sky130_fd_sc_hd__fa_1,A,,\"B=0,CIN=1\",1.500000e0,5.000000e-4,rise,1,1,0,0,1.2e-2,0,3,
";

    #[test]
    fn the_rows_of_two_timed_outputs_are_told_apart() {
        let rows = read_points(ADDER_POINTS).unwrap();
        let charge = |output: &str| {
            find_charge(&rows, "plain", "sky130_fd_sc_hd__fa_1", "A", output, "B=0,CIN=1", 1.5, 0.0005, Edge::Rise)
        };
        close(charge("SUM").unwrap().input_charge_pc, 1.1e-2, 1e-12);
        close(charge("COUT").unwrap().input_charge_pc, 1.0e-2, 1e-12);
        assert!(charge("X").unwrap_err().to_string().contains("no row plain sky130_fd_sc_hd__fa_1 A to X"));
        let error = read_points(&ADDER_POINTS.replace(",output,", ",")).unwrap_err();
        assert!(error.to_string().contains("no column output"), "{error}");
    }

    #[test]
    fn admittance_sweeps_are_averaged() {
        // C(v) rising linearly from 6 fF to 10 fF has a mean of 8 fF
        let mut log = String::from("output_low = 1.8\noutput_high = 0\n");
        for step in 0..BIAS_STEPS {
            let capacitance = 6e-15 + 4e-15 * bias(step) / VDD;
            writeln!(
                log,
                "admittance_{step:03} = {:e}",
                -capacitance * 2.0 * std::f64::consts::PI * AC_FREQUENCY
            )
            .unwrap();
        }
        let result = read_sweep(&log, true).unwrap();
        close(result.mean_ff, 8.0, 1e-9);
        let error = read_sweep(&log.replace("admittance_017", "admittance_x"), true).unwrap_err();
        assert!(error.to_string().contains("admittance_017 is missing"), "{error}");
        assert!(trapezoid_mean(&[1.0]).is_nan());
    }

    #[test]
    fn the_committed_case_file_covers_every_cell_in_both_views() {
        let cases = read_cases(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/independent.toml")).unwrap();
        // an output point times its states on decks of their own from the DC point
        let decks: usize = cases
            .points
            .iter()
            .map(|point| {
                let timed = if point.kind == Kind::Output { point.states.len() } else { 0 };
                (point.states.len() + timed + point.other_states.len()) * point.edges.len()
            })
            .sum();
        // each deck loads the models again, so the set stays small
        assert!((40..=200).contains(&decks), "{decks} transient decks");
        let ebufn = "sky130_fd_sc_hd__ebufn_2";
        let cells = [
            "sky130_fd_sc_hd__nor4b_4",
            "sky130_fd_sc_hd__a2bb2o_1",
            "sky130_fd_sc_hd__mux2i_2",
            "sky130_fd_sc_hd__xnor3_1",
            "sky130_fd_sc_hd__fa_1",
            ebufn,
        ];
        for view in VIEWS {
            for cell in cells {
                // every input change of xnor3_1 switches X and of fa_1 switches SUM, so neither has a
                // hidden or held state
                let toggles_always = ["sky130_fd_sc_hd__xnor3_1", "sky130_fd_sc_hd__fa_1"].contains(&cell);
                let three_state = cell == ebufn;
                let here = |point: &&Point| point.view == view && point.cell == cell && point.edges.len() == 2;
                assert!(
                    cases.points.iter().filter(here).any(|point| point.kind == Kind::Output),
                    "{view} {cell}"
                );
                assert_eq!(
                    cases.points.iter().filter(here).any(|point| point.kind != Kind::Output),
                    !toggles_always,
                    "{view} {cell}"
                );
                for kind in [CapacitanceKind::Held, CapacitanceKind::Switching, CapacitanceKind::DriverOff] {
                    let expected = match kind {
                        CapacitanceKind::Held => !toggles_always && !three_state,
                        CapacitanceKind::Switching => !three_state,
                        CapacitanceKind::DriverOff => three_state,
                    };
                    assert_eq!(
                        cases
                            .capacitance
                            .iter()
                            .any(|point| point.view == view && point.cell == cell && point.kind == kind),
                        expected,
                        "{view} {cell} {}",
                        kind.name()
                    );
                }
            }

            // Z of ebufn_2 with its driver off at both levels of A, and TE_B hidden at both
            let levels = |pin: &str, states: Vec<&Vec<(String, bool)>>| -> BTreeSet<bool> {
                states
                    .into_iter()
                    .flat_map(|state| state.iter().filter(|(name, _)| name == pin).map(|(_, level)| *level))
                    .collect()
            };
            let driver_off: Vec<&Vec<(String, bool)>> = cases
                .capacitance
                .iter()
                .filter(|point| point.view == view && point.cell == ebufn)
                .flat_map(|point| &point.states)
                .collect();
            assert_eq!(levels("A", driver_off.clone()).len(), 2, "{view} ebufn_2 driver off");
            assert_eq!(levels("TE_B", driver_off), BTreeSet::from([true]), "{view} ebufn_2 driver off");
            let hidden = |pin: &str| -> Vec<&Vec<(String, bool)>> {
                cases
                    .points
                    .iter()
                    .filter(|point| point.view == view && point.cell == ebufn && point.pin == pin)
                    .filter(|point| point.kind != Kind::Output)
                    .flat_map(|point| &point.states)
                    .collect()
            };
            assert_eq!(levels("A", hidden("TE_B")).len(), 2, "{view} ebufn_2 TE_B hidden");
            assert_eq!(levels("TE_B", hidden("A")), BTreeSet::from([true]), "{view} ebufn_2 A hidden");

            // X follows A, B or C when the other two inputs differ
            let senses: BTreeSet<bool> = cases
                .points
                .iter()
                .filter(|point| point.view == view && point.cell == "sky130_fd_sc_hd__xnor3_1")
                .flat_map(|point| &point.states)
                .map(|state| state.iter().filter(|(_, level)| *level).count() == 1)
                .collect();
            assert_eq!(senses.len(), 2, "{view} xnor3_1 has cases of one sense only");

            // COUT toggles with SUM where the two other inputs of fa_1 differ
            let both_outputs = cases
                .points
                .iter()
                .filter(|point| point.view == view && point.cell == "sky130_fd_sc_hd__fa_1" && point.kind == Kind::Output)
                .flat_map(|point| point.states.iter().chain(&point.other_states))
                .any(|state| state.len() == 2 && state[0].1 != state[1].1);
            assert!(both_outputs, "{view} fa_1 has no edge of both outputs");
            for point in cases
                .points
                .iter()
                .filter(|point| point.view == view && point.cell == "sky130_fd_sc_hd__xnor3_1")
            {
                assert_eq!(point.states.len() + point.other_states.len(), 4, "{}", point.name);
            }
        }
        // a release from each level of Z in both views, at a slow edge into a light load and a fast one
        // into the heaviest, and the plain high Z at 1.5 ns and 5.9 fF, where the kit writes -60.9 ps
        for view in VIEWS {
            for slew_load in [(1.5, 0.0059071700), (0.122474, 0.128191)] {
                let levels: BTreeSet<bool> = cases
                    .disable
                    .iter()
                    .filter(|point| point.view == view && point.cell == ebufn && (point.slew, point.load) == slew_load)
                    .filter(|point| point.pin == "TE_B" && point.output == "Z")
                    .flat_map(|point| point.state.iter().filter(|(name, _)| name == "A").map(|(_, level)| *level))
                    .collect();
                assert_eq!(levels, BTreeSet::from([false, true]), "{view} ebufn_2 disable at {slew_load:?}");
            }
        }
        assert!(cases.disable.iter().any(|point| point.view == "plain"
            && point.state == [("A".to_string(), true)]
            && point.slew == 1.5
            && point.load == 0.0059071700));

        let case_2 = cases.points.iter().find(|point| point.name == "case 2").unwrap();
        assert_eq!(
            (case_2.view.as_str(), case_2.method, case_2.edges.as_slice()),
            ("extracted", Method::Trap, &[Edge::Rise][..])
        );
    }

    #[test]
    fn a_missing_kit_stops_the_check() {
        let project = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let mut options = Options {
            root: project.clone(),
            output: std::env::temp_dir().join(format!("zapcorn_independent_nokit_{}", std::process::id())),
            run: "default".into(),
            workers: 1,
            cases: project.join("tests/cases/independent.toml"),
            accuracy: project.join("spec/accuracy.toml"),
            pdk_root: PathBuf::from("/nokit"),
            ngspice: PathBuf::from("ngspice"),
        };
        let error = format!("{:#}", main(&options).unwrap_err());
        assert!(
            error.contains("model library /nokit/sky130A/libs.tech/combined/sky130.lib.spice is missing"),
            "{error}"
        );
        options.workers = 0;
        assert!(main(&options).unwrap_err().to_string().contains("--jobs 0"));
    }

    #[test]
    fn a_left_out_cell_is_read_from_the_left_out_library() {
        let project = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let root = std::env::temp_dir().join(format!("zapcorn_independent_left_out_{}", std::process::id()));
        let options = Options {
            root: root.clone(),
            output: root.clone(),
            run: "probe".into(),
            workers: 1,
            cases: project.join("tests/cases/independent.toml"),
            accuracy: project.join("spec/accuracy.toml"),
            pdk_root: PathBuf::from("/nokit"),
            ngspice: PathBuf::from("ngspice"),
        };
        let library = "tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib";
        let place = |from: &str, to: PathBuf| {
            std::fs::create_dir_all(to.parent().unwrap()).unwrap();
            std::fs::copy(project.join(from).join(library), to).unwrap();
        };
        // the sample holds nor4b_4 alone and the release every cell, so xnor3_1 is only left out
        place("doc/results/sample/plain", crate::characterise::options::library_path(&root, "probe", "plain"));
        place("doc/results/release/plain", crate::characterise::options::left_out_library_path(&root, "probe", "plain"));

        let view = load_view(&options, "plain", &["sky130_fd_sc_hd__xnor3_1", "sky130_fd_sc_hd__nor4b_4"]).unwrap();
        let names: Vec<&str> = view.library.cells.iter().map(|cell| cell.name.as_str()).collect();
        assert_eq!(names, ["sky130_fd_sc_hd__nor4b_4", "sky130_fd_sc_hd__xnor3_1"]);
        let error = format!("{:#}", load_view(&options, "plain", &["sky130_fd_sc_hd__fa_2"]).err().unwrap());
        assert!(error.contains("cell sky130_fd_sc_hd__fa_2 is in neither"), "{error}");

        // with no left-out library a cell that is not in the main one fails
        std::fs::remove_file(crate::characterise::options::left_out_library_path(&root, "probe", "plain")).unwrap();
        assert!(load_view(&options, "plain", &["sky130_fd_sc_hd__xnor3_1"]).is_err());
        assert!(load_view(&options, "plain", &["sky130_fd_sc_hd__nor4b_4"]).is_ok());
        std::fs::remove_dir_all(&root).unwrap();
    }

    const THREE_STATE_CELLS: &str = r#"    cell ("demo_ebufn") {
        area : 11.0;
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.002754;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.0032537, 0.0040094");
                    values ("0.10, 0.20", "0.30, 0.40");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_fall ("del") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.0040094, 0.0059072");
                    values ("0.10, 0.20", "0.30, 0.40");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del") {
                    index_1 ("0.1, 0.5, 1.5");
                    index_2 ("0.0032537, 0.0059072, 0.128191");
                    values ("0.050, 0.051, 0.053", "0.060, 0.062, 0.065", "0.054, 0.057, 0.061");
                }
                cell_fall ("del") {
                    index_1 ("0.1, 0.5, 1.5");
                    index_2 ("0.0032537, 0.0059072, 0.128191");
                    values ("0.013, 0.014, 0.016", "-0.020, -0.018, -0.015", "-0.128, -0.125, -0.121");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.0005, 0.0012557");
                    values ("0.01, 0.02", "0.03, 0.04");
                }
            }
        }
    }
}
"#;

    fn three_state_output() -> Pin {
        let library = kit::parse_liberty(&demo_library(THREE_STATE_CELLS), &["demo_ebufn"]).unwrap();
        library.cells[0].pin("Z").unwrap().clone()
    }

    fn levels_of(text: &str) -> Vec<(String, bool)> {
        parse_state(text).unwrap()
    }

    #[test]
    fn the_three_state_function_decides_the_driver() {
        let output = three_state_output();
        assert!(undriven(&output, &levels_of("A=0,TE_B=1")).unwrap());
        assert!(!undriven(&output, &levels_of("A=1,TE_B=0")).unwrap());
        let error = format!("{:#}", undriven(&output, &levels_of("A=1")).unwrap_err());
        assert!(error.contains("three_state \"(TE_B)\" of Z") && error.contains("TE_B"), "{error}");
        let mut garbled = output.clone();
        garbled.three_state = Some("(TE_B".into());
        assert!(undriven(&garbled, &levels_of("TE_B=1")).is_err());
        let mut plain = output.clone();
        plain.three_state = None;
        assert!(!undriven(&plain, &levels_of("TE_B=1")).unwrap());
    }

    #[test]
    fn the_capacitor_is_the_load_less_the_written_z() {
        let output = three_state_output();
        close(counted_pin_capacitance(&output).unwrap(), 0.002754, 1e-12);
        close(placed_capacitor(&output, 0.0032537).unwrap(), 0.0004997, 1e-9);
        close(placed_capacitor(&output, 0.002754 + 1e-9).unwrap(), 1e-9, 1e-3);
        close(case_capacitor(&output, 0.002754 + 1e-9).unwrap(), 1e-9, 1e-3);

        // a table index may sit at Z itself, a case load may not, and neither below it
        assert_eq!(placed_capacitor(&output, 0.002754).unwrap(), 0.0);
        let error = case_capacitor(&output, 0.002754).unwrap_err().to_string();
        assert!(error.contains("equals the written capacitance of Z, so the case places no capacitor"), "{error}");
        for load in [0.002754 - 1e-9, 0.0005] {
            for error in [placed_capacitor(&output, load).unwrap_err(), case_capacitor(&output, load).unwrap_err()] {
                let error = error.to_string();
                assert!(error.contains("is less than the written capacitance 0.002754 pF of Z"), "{error}");
            }
        }

        let mut unwritten = output.clone();
        unwritten.capacitance = None;
        let error = placed_capacitor(&unwritten, 0.0032537).unwrap_err().to_string();
        assert!(error.contains("no written capacitance"), "{error}");
        unwritten.capacitance = Some(-0.002754);
        assert!(placed_capacitor(&unwritten, 0.0032537).unwrap_err().to_string().contains("not positive"));

        // an output that is always driven keeps its load as the capacitor
        let mut driven = output.clone();
        driven.three_state = None;
        assert_eq!(counted_pin_capacitance(&driven).unwrap(), 0.0);
        assert_eq!(placed_capacitor(&driven, 0.0005).unwrap(), 0.0005);
    }

    #[test]
    fn the_smallest_delay_index_ignores_the_power_index() {
        let output = three_state_output();
        close(smallest_delay_load(&output).unwrap(), 0.0032537, 1e-12);
        let mut reversed = output.clone();
        reversed.timing.reverse();
        close(smallest_delay_load(&reversed).unwrap(), 0.0032537, 1e-12);
        let mut bad = output.clone();
        bad.timing[1].cell_fall.as_mut().unwrap().index_2[0] = 0.0;
        assert!(smallest_delay_load(&bad).unwrap_err().to_string().contains("not positive"));
        bad.timing.clear();
        assert!(smallest_delay_load(&bad).unwrap_err().to_string().contains("no delay table"));
    }

    fn three_state_spec(edge: Edge) -> Transient {
        Transient {
            cell: "demo_ebufn".into(),
            ports: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"].map(String::from).to_vec(),
            pin: "TE_B".into(),
            output: "Z".into(),
            side: vec![("A".into(), true)],
            edge,
            load_pf: Some(0.0032537),
            measure: false,
            ..spec(false)
        }
    }

    fn driver(undriven_before: bool, undriven_after: bool) -> ThreeState {
        ThreeState {
            pin_pf: 0.002754,
            undriven_before,
            undriven_after,
        }
    }

    fn three_state_log(z: f64) -> String {
        LOG.replace("v(y) = 1.799999991667340e+00", &format!("v(z) = {z}"))
    }

    // as settled_data for Z and TE_B, with Z at `before` until 0.2 ns after the start, at `after` until
    // `late` after the start and at `last` from then on
    fn three_state_data(spec: &Transient, before: f64, after: f64, late: f64, last: f64) -> String {
        let (start, stop) = (spec.start(), spec.stop());
        let mut times: Vec<f64> = (0..=2000).map(|i| stop * i as f64 / 2000.0).collect();
        times.extend([start, start + 0.2e-9, start + 1e-9, start + 1.001e-9, start + late]);
        times.sort_by(f64::total_cmp);
        times.dedup();
        let mut data = String::from(" time i(vrail_vpwr) i(vrail_vpb) v(z) v(te_b)\n");
        for t in times {
            let z = if t < start + 0.2e-9 {
                before
            } else if t < start + late {
                after
            } else {
                last
            };
            let current = if (start..=start + 1e-9).contains(&t) { -1e-4 } else { -2e-12 };
            writeln!(data, " {t:e} {current:e} -1.5e-12 {z} 0").unwrap();
        }
        data
    }

    fn capacitor_pf(deck: &str) -> f64 {
        let line = deck.lines().find(|line| line.starts_with("cout_z z 0 ")).unwrap();
        line.trim_start_matches("cout_z z 0 ").trim_end_matches('p').parse().unwrap()
    }

    #[test]
    fn the_three_state_deck_places_the_load_less_z() {
        let spec = three_state_spec(Edge::Rise);
        let deck = three_state_deck(&spec, &driver(false, true));
        assert!(deck.contains("xcell a te_b vgnd vnb vpb vpwr z demo_ebufn\n"), "{deck}");
        assert!(deck.contains("vpin_a a 0 1.8\n"), "{deck}");
        close(capacitor_pf(&deck), 0.0004997, 1e-9);
        assert!(!deck.contains("meas tran"), "{deck}");
        // an always-driven output takes its whole load
        close(capacitor_pf(&transient_deck(&spec)), 0.0032537, 1e-12);
    }

    #[test]
    fn an_undriven_output_leaves_the_window_to_the_supply_current() {
        // A toggling with TE_B high, where Z floats near mid-rail and drifts until 5 ns after the start
        let spec = three_state_spec(Edge::Rise);
        let data = three_state_data(&spec, 0.448, 0.45, 5e-9, 0.46);
        let result = read_three_state(&spec, &driver(true, true), &three_state_log(0.448), &data).unwrap();
        assert_eq!((result.output_edge, result.rail), (None, None));
        close(result.window.end - result.window.start, 1.001e-9, 1e-3);
        close(result.energy_fj, 180.0, 1e-3);

        // the same deck with Z driven after the edge fails on the level
        let log = three_state_log(0.448);
        for driven in [read_three_state(&spec, &driver(true, false), &log, &data), read_transient(&spec, &log, &data)] {
            let error = driven.unwrap_err().to_string();
            assert!(error.contains("Z settles at 0.448 V"), "{error}");
        }
        let error = read_three_state(&spec, &driver(true, false), &three_state_log(VDD), &data).unwrap_err();
        assert!(error.to_string().contains("not a hidden-power state"), "{error}");
    }

    #[test]
    fn the_edge_that_turns_the_driver_off_must_find_z_at_a_rail() {
        // TE_B rising with A high, after the preconditioning fall has driven Z to VDD
        let spec = three_state_spec(Edge::Rise);
        let (log, off) = (three_state_log(1.345), driver(false, true));
        for before in [VDD, VDD - 0.179, 0.179, 0.0] {
            let data = three_state_data(&spec, before, before, 5e-9, 1.7);
            close(read_three_state(&spec, &off, &log, &data).unwrap().energy_fj, 180.0, 1e-3);
        }
        for before in [VDD - 0.181, 0.181, 0.9] {
            let data = three_state_data(&spec, before, before, 5e-9, 1.7);
            let error = read_three_state(&spec, &off, &log, &data).unwrap_err().to_string();
            assert!(error.contains("before its driver turns off, away from either rail"), "{error}");
        }

        // TE_B falling, with Z floating at its level before the edge and held there by the driver after it
        let spec = three_state_spec(Edge::Fall);
        let (log, on) = (three_state_log(1.799999), driver(true, false));
        let result = read_three_state(&spec, &on, &log, &three_state_data(&spec, VDD - 0.05, VDD, 0.5e-9, VDD)).unwrap();
        assert_eq!(result.rail, Some(VDD));
        // Z back at VDD 0.2 ns after the start, before the current ends at 1 ns
        close(result.window.end - result.window.start, 1.001e-9, 1e-3);
        let data = three_state_data(&spec, VDD - 0.05, VDD - 0.01, 3e-9, VDD);
        let late = read_three_state(&spec, &on, &log, &data).unwrap();
        close(late.window.end - late.window.start, 3e-9, 1e-3);
        let data = three_state_data(&spec, VDD - 0.19, VDD, 0.5e-9, VDD);
        let error = read_three_state(&spec, &on, &log, &data).unwrap_err().to_string();
        assert!(error.contains("away from its rail"), "{error}");
    }

    #[test]
    fn a_three_state_edge_takes_the_full_load_in_the_split() {
        let spec = Transient {
            pin: "A".into(),
            side: vec![("TE_B".into(), false)],
            measure: true,
            ..three_state_spec(Edge::Fall)
        };
        let log = format!(
            "{}delay_rise = 1.0e-10\ntransition_rise = 5.0e-11\n",
            three_state_log(1.799999991667340)
                .lines()
                .filter(|line| !line.starts_with("delay") && !line.starts_with("transition"))
                .map(|line| format!("{line}\n"))
                .collect::<String>()
        );
        let data = three_state_data(&spec, 0.0, VDD, 0.5e-9, VDD).replace("v(te_b)", "v(a)");
        let result = read_three_state(&spec, &driver(false, false), &log, &data).unwrap();
        assert_eq!(result.output_edge, Some(Edge::Rise));
        // half of the 3.2537 fF index (5.271 fJ), not of the 0.4997 fF capacitor (0.810 fJ)
        close(result.energy_fj, 180.0 - 0.5 * 0.0032537 * VDD * VDD * 1e3, 1e-3);

        for (before, after) in [(true, false), (false, true)] {
            let error = read_three_state(&spec, &driver(before, after), &log, &data).unwrap_err().to_string();
            assert!(error.contains("Z is undriven on one side of the edge"), "{error}");
        }
    }

    fn three_state_view(folder: &Path) -> View {
        std::fs::create_dir_all(folder).unwrap();
        let netlist = folder.join("cells.spice");
        std::fs::write(&netlist, ".subckt demo_ebufn A TE_B VGND VNB VPB VPWR Z\n.ends\n").unwrap();
        View {
            library: kit::parse_liberty(&demo_library(THREE_STATE_CELLS), &["demo_ebufn"]).unwrap(),
            levels: levels(),
            netlist,
        }
    }

    fn three_state_point(kind: Kind, pin: &str, state: &str, load: Option<f64>) -> Point {
        Point {
            name: "z".into(),
            view: "plain".into(),
            cell: "demo_ebufn".into(),
            pin: pin.into(),
            output: "Z".into(),
            states: vec![levels_of(state)],
            other_states: Vec::new(),
            slew: 0.1,
            load,
            edges: vec![Edge::Rise, Edge::Fall],
            method: Method::Gear,
            kind,
        }
    }

    #[test]
    fn three_state_points_are_planned_with_their_driver() {
        let folder = std::env::temp_dir().join(format!("zapcorn_independent_three_state_{}", std::process::id()));
        let view = three_state_view(&folder);
        let models = Path::new("/nokit/sky130.lib.spice");
        let refused = |point: Point, view: &View| format!("{:#}", prepare_point(&point, view, models).unwrap_err());

        let output = three_state_point(Kind::Output, "A", "TE_B=0", Some(0.0032537));
        let runs = prepare_point(&output, &view, models).unwrap();
        let starts: Vec<(Edge, Start)> = runs.iter().map(|run| (run.2, run.3.from)).collect();
        assert_eq!(
            starts,
            [(Edge::Rise, Start::Cycle), (Edge::Rise, Start::Dc), (Edge::Fall, Start::Cycle), (Edge::Fall, Start::Dc)]
        );
        for (_, _, _, spec, output) in &runs {
            assert_eq!(spec.load_pf, Some(0.0032537));
            assert_eq!(*output, Some(driver(false, false)));
        }
        for (load, expected) in [(0.002754, "places no capacitor"), (0.0005, "is less than the written capacitance")] {
            let error = refused(three_state_point(Kind::Output, "A", "TE_B=0", Some(load)), &view);
            assert!(error.contains(expected), "{error}");
        }
        let error = refused(three_state_point(Kind::Output, "A", "TE_B=1", Some(0.0032537)), &view);
        assert!(error.contains("Z with TE_B=1 is undriven on one side of the rise edge"), "{error}");

        let hidden = |when: &str| Kind::Hidden { when: when.into() };
        let runs = prepare_point(&three_state_point(hidden("TE_B"), "A", "TE_B=1", None), &view, models).unwrap();
        for (_, _, _, spec, output) in &runs {
            assert_eq!((spec.load_pf, *output), (Some(0.0032537), Some(driver(true, true))));
        }
        let runs = prepare_point(&three_state_point(hidden("A"), "TE_B", "A=1", None), &view, models).unwrap();
        let flags: Vec<(Edge, Option<ThreeState>)> = runs.iter().map(|run| (run.2, run.4)).collect();
        assert_eq!(flags, [(Edge::Rise, Some(driver(false, true))), (Edge::Fall, Some(driver(true, false)))]);

        // the hidden decks take a smallest index equal to Z with no capacitor, and fail below it
        let mut light = three_state_view(&folder);
        fn index(view: &mut View) -> &mut f64 {
            let pin = view.library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
            &mut pin.timing[0].cell_rise.as_mut().unwrap().index_2[0]
        }
        *index(&mut light) = 0.002754;
        let runs = prepare_point(&three_state_point(hidden("TE_B"), "A", "TE_B=1", None), &light, models).unwrap();
        assert_eq!(runs[0].3.load_pf, Some(0.002754));
        let deck = three_state_deck(&runs[0].3, runs[0].4.as_ref().unwrap());
        assert!(!deck.contains("cout_z") && deck.contains("v(z)"), "{deck}");
        *index(&mut light) = 0.0005;
        let error = refused(three_state_point(hidden("TE_B"), "A", "TE_B=1", None), &light);
        assert!(error.contains("the load 0.0005 pF is less than the written capacitance"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn timing_comes_from_the_dc_deck_and_energy_from_the_cycle() {
        let folder = std::env::temp_dir().join(format!("zapcorn_independent_starts_{}", std::process::id()));
        let accuracy = crate::characterise::accuracy::read_accuracy(
            &Path::new(env!("CARGO_MANIFEST_DIR")).join("spec/accuracy.toml"),
        )
        .unwrap();
        let point = Point {
            edges: vec![Edge::Rise],
            ..three_state_point(Kind::Output, "A", "TE_B=0", Some(0.0032537))
        };
        let view = three_state_view(&folder);
        let planned = prepare_point(&point, &view, Path::new("/nokit/sky130.lib.spice")).unwrap();
        let result = |delay_ps: f64, energy_fj: f64| EdgeResult {
            dc_current: 0.0,
            rail: Some(VDD),
            output_edge: Some(Edge::Rise),
            toggled: vec!["Z".into()],
            delay_ps: Some(delay_ps),
            transition_ps: Some(50.0),
            window: Window {
                start: 0.5e-9,
                end: 2e-9,
                closed: true,
                peak: 1e-4,
                tolerance: 1e-7,
                charge: 1e-14,
            },
            energy_fj,
            samples: 100,
        };
        let runs = |dc: std::result::Result<EdgeResult, String>| -> Vec<EdgeRun> {
            planned
                .iter()
                .map(|(other, state, edge, spec, three_state)| EdgeRun {
                    point: 0,
                    state: *state,
                    other: *other,
                    edge: *edge,
                    spec: spec.clone(),
                    three_state: *three_state,
                    attempt: 0,
                    stem: "p00".into(),
                    result: Some(match spec.from {
                        Start::Cycle => Ok(result(150.0, 46.0)),
                        Start::Dc => dc.clone(),
                    }),
                    holds: vec![spec.hold],
                })
                .collect()
        };
        let views = Views::from([("plain".to_string(), Ok(three_state_view(&folder)))]);
        let items = |edges: &[EdgeRun]| point_items(&point, 0, &BTreeMap::new(), edges, &views, &accuracy);

        // the written cell_rise is 100 ps, which the cycle's 150 ps would miss
        let timed = items(&runs(Ok(result(101.0, 9.0))));
        assert!(timed[0].name.contains("cell_rise") && timed[0].agrees(), "{timed:?}");
        close(timed[0].fresh, 101.0, 1e-12);
        close(timed[2].fresh, 46.0, 1e-12);

        let missing = items(&runs(Err("p00_dc_h0: delay measure: delay_rise is missing".into())));
        for item in &missing[..2] {
            assert!(item.failure.as_deref().unwrap().contains("delay_rise is missing"), "{missing:?}");
        }
        assert!(missing[2].name.contains("rise_power") && missing[2].failure.is_none(), "{missing:?}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn driver_off_point(state: &str) -> CapacitancePoint {
        CapacitancePoint {
            name: "z off".into(),
            view: "plain".into(),
            cell: "demo_ebufn".into(),
            pin: "Z".into(),
            output: "Z".into(),
            states: vec![levels_of(state)],
            kind: CapacitanceKind::DriverOff,
        }
    }

    fn sweep_of(point: &CapacitancePoint, view: &View) -> Result<(Sweep, Option<(f64, f64)>)> {
        prepare_sweep(point, &point.states[0], view, Path::new("/nokit/sky130.lib.spice"))
    }

    #[test]
    fn a_driver_off_sweep_drives_z_and_loads_nothing() {
        let folder = std::env::temp_dir().join(format!("zapcorn_independent_driver_off_{}", std::process::id()));
        let view = three_state_view(&folder);
        let (spec, grid) = sweep_of(&driver_off_point("A=1,TE_B=1"), &view).unwrap();
        assert_eq!(grid, None);
        let deck = sweep_deck(&spec);
        assert!(deck.contains("vpin_z z 0 dc 0 ac 1\nvpin_a a 0 1.8\nvpin_te_b te_b 0 1.8\n"), "{deck}");
        assert!(!deck.contains("cout_"), "{deck}");
        assert!(!deck.contains("output_low"), "{deck}");
        let last = "alter vpin_z dc=1.800000000\nac lin 1 1e5 1e5\nlet admittance_360 = imag(i(vpin_z))\n\
                    print admittance_360\nlet conductance_360 = real(i(vpin_z))\nprint conductance_360\n";
        assert!(deck.contains(last), "{deck}");
        let watched = Sweep {
            pin: "A".into(),
            side: vec![("TE_B".into(), false)],
            output: Some(("Z".into(), 0.0005)),
            ..spec.clone()
        };
        let deck = sweep_deck(&watched);
        assert!(deck.contains("cout_z z 0 5e-4p\n"), "{deck}");
        assert!(deck.contains("let output_low = v(z)\n"), "{deck}");
        assert!(!deck.contains("conductance"), "{deck}");

        let error = format!("{:#}", sweep_of(&driver_off_point("A=1,TE_B=0"), &view).unwrap_err());
        assert!(error.contains("the state A=1,TE_B=0 drives Z"), "{error}");
        let error = format!("{:#}", sweep_of(&driver_off_point("TE_B=1"), &view).unwrap_err());
        assert!(error.contains("leaves input A of demo_ebufn unset"), "{error}");
        let mut not_three_state = three_state_view(&folder);
        not_three_state.library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap().three_state = None;
        let error = format!("{:#}", sweep_of(&driver_off_point("A=1,TE_B=1"), &not_three_state).unwrap_err());
        assert!(error.contains("has no three_state"), "{error}");
        let mut on_input = driver_off_point("TE_B=1");
        on_input.pin = "A".into();
        let error = format!("{:#}", sweep_of(&on_input, &view).unwrap_err());
        assert!(error.contains("has no output A"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_driver_off_log_has_no_output_levels() {
        let mut log = String::new();
        for step in 0..BIAS_STEPS {
            let imaginary = -2.754e-15 * 2.0 * std::f64::consts::PI * AC_FREQUENCY;
            writeln!(log, "admittance_{step:03} = {imaginary:e}\nconductance_{step:03} = -1e-12").unwrap();
        }
        let result = read_sweep(&log, false).unwrap();
        close(result.mean_ff, 2.754, 1e-9);
        assert_eq!(result.output_levels, None);
        assert!(read_sweep(&log, true).unwrap_err().to_string().contains("output_low is missing"));
        let garbled = log.replace("admittance_200 = ", "admittance_200 = x");
        assert!(read_sweep(&garbled, false).unwrap_err().to_string().contains("is not a number"));
        let missing = log.replace("conductance_200 = ", "conductance_2 = ");
        assert!(read_sweep(&missing, false).unwrap_err().to_string().contains("conductance_200 is missing"));

        // 2.754 fF at 100 kHz has a susceptance of 1.7304 nS, and step 200 (1 V) is given each conductance
        for (conductance, off) in [(-1.7303e-9, true), (1.7303e-9, true), (-1.7305e-9, false), (2e-4, false)] {
            let driven = log.replace("conductance_200 = -1e-12", &format!("conductance_200 = {conductance:e}"));
            match read_sweep(&driven, false) {
                Ok(_) => assert!(off, "{conductance}"),
                Err(error) => {
                    assert!(!off, "{conductance}: {error}");
                    assert!(error.to_string().contains("at 1.000 V the pin conducts"), "{error}");
                }
            }
        }
        // a watched sweep reads no conductance
        let conducting = log.replace("conductance_200 = -1e-12", "conductance_200 = 2e-4");
        let watched = format!("{conducting}output_low = 0\noutput_high = 1.8\n");
        assert!(read_sweep(&watched, true).is_ok());
    }

    #[test]
    fn the_written_z_is_held_to_its_admittance() {
        let output = three_state_output();
        let name = |attribute: &str| format!("Z against {attribute}");
        // 5 % of 2.754 fF is 0.1377 fF
        let items = driver_off_compared(&output, 2.754 / 1.0499, &name);
        assert_eq!(items.len(), 1);
        assert!(items[0].agrees(), "{:?}", items[0]);
        assert!(driver_off_compared(&output, 2.754 / 0.9501, &name)[0].agrees());
        assert!(!driver_off_compared(&output, 2.754 / 1.0501, &name)[0].agrees());
        assert!(!driver_off_compared(&output, 2.754 / 0.9499, &name)[0].agrees());
        // a Z written twice too large
        assert!(!driver_off_compared(&output, 2.754 / 2.0, &name)[0].agrees());

        let mut both = output.clone();
        both.rise_capacitance = Some(0.0026);
        both.fall_capacitance = Some(0.00285);
        let items = driver_off_compared(&both, 2.754, &name);
        let agreed: Vec<(&str, bool)> = items.iter().map(|item| (item.name.as_str(), item.agrees())).collect();
        assert_eq!(
            agreed,
            [
                ("Z against capacitance", true),
                ("Z against rise_capacitance", false),
                ("Z against fall_capacitance", true)
            ]
        );
        let mut unwritten = output.clone();
        unwritten.capacitance = None;
        let items = driver_off_compared(&unwritten, 2.754, &name);
        assert!(items[0].failure.as_deref().unwrap().contains("no written capacitance"));
        assert!(!driver_off_compared(&output, f64::NAN, &name)[0].agrees());
    }

    #[test]
    fn a_missing_or_failing_program_fails() {
        let folder = std::env::temp_dir().join(format!("zapcorn_independent_runner_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let simulation = |deck: &str| Simulation {
            folder: folder.clone(),
            deck: deck.into(),
            log: format!("{deck}.log"),
            errors: format!("{deck}.err"),
        };
        let results = simulate(Path::new("/nokit/bin/ngspice"), &[simulation("a.sp")], 1);
        assert!(format!("{:#}", results[0].as_ref().unwrap_err()).contains("starting"));

        let script = |name: &str, body: &str| {
            use std::os::unix::fs::PermissionsExt;
            let path = folder.join(name);
            std::fs::write(&path, format!("#!/bin/sh\n{body}\n")).unwrap();
            std::fs::set_permissions(&path, std::fs::Permissions::from_mode(0o755)).unwrap();
            path
        };
        let results = simulate(
            &script("fails", "exit 3"),
            &[simulation("a.sp"), simulation("b.sp")],
            2,
        );
        assert!(results
            .iter()
            .all(|result| result.as_ref().unwrap_err().to_string().contains("ended with")));
        let results = simulate(&script("works", "exit 0"), &[simulation("a.sp")], 1);
        assert!(results[0].is_ok());
        std::fs::remove_dir_all(&folder).unwrap();
    }


    const DISABLE_ENTRY: &str = r#"
[[disable_point]]
name = "d"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=1"
slew = 1.5
load = 0.0059071700
"#;

    #[test]
    fn a_disable_entry_is_read() {
        let cases = parse_cases(&format!("{CASES}{DISABLE_ENTRY}")).unwrap();
        assert_eq!(
            cases.disable,
            [DisablePoint {
                name: "d".into(),
                view: "plain".into(),
                cell: "sky130_fd_sc_hd__ebufn_2".into(),
                pin: "TE_B".into(),
                output: "Z".into(),
                state: levels_of("A=1"),
                slew: 1.5,
                load: 0.0059071700,
            }]
        );
        assert!(parse_cases(CASES).unwrap().disable.is_empty());
    }

    #[test]
    fn garbled_disable_entries_fail_with_their_line() {
        // the entry's header is line 37 of the joined text
        let line = CASES.lines().count() + 2;
        assert_eq!(format!("{CASES}{DISABLE_ENTRY}").lines().nth(line - 1), Some("[[disable_point]]"));
        let refused = |from: &str, to: &str, expected: &[&str]| {
            let entry = DISABLE_ENTRY.replacen(from, to, 1);
            assert_ne!(entry, DISABLE_ENTRY, "{from} is not in the entry");
            let error = format!("{:#}", parse_cases(&format!("{CASES}{entry}")).unwrap_err());
            for part in expected {
                assert!(error.contains(part), "{part:?} in {error}");
            }
        };
        let at = format!("disable_point \"d\" at line {line}");
        refused("state = \"A=1\"", "state = \"A=2\"", &[&at, "neither 0 nor 1"]);
        refused("state = \"A=1\"", "state = \"A1\"", &[&at, "is not NAME=0"]);
        refused("view = \"plain\"", "view = \"nokit\"", &[&at, "neither plain nor extracted"]);
        refused("slew = 1.5", "slew = 0.0", &[&at, "slew = 0 is not a finite, positive number"]);
        refused("load = 0.0059071700", "load = -0.0059071700", &[&at, "load = -0.00590717 is not"]);
        refused("name = \"d\"", "name = \"one\"", &[&format!("disable_point \"one\" at line {line}"), "used twice"]);

        // serde names the line of a missing or unknown field itself
        refused("load = 0.0059071700\n", "", &[&format!("line {line}"), "missing field `load`"]);
        refused("state = \"A=1\"\n", "", &[&format!("line {line}"), "missing field `state`"]);
        refused("state = \"A=1\"", "states = [\"A=1\"]", &[&format!("line {}", line + 6), "unknown field `states`"]);
        refused("slew = 1.5", "slew = \"1.5\"", &[&format!("line {}", line + 7), "invalid type"]);
    }

    #[test]
    fn the_disabling_edge_and_the_driven_level_follow_the_written_pin() {
        let output = three_state_output();
        assert_eq!(disabling_edge(&output, "TE_B", &levels_of("A=1")).unwrap(), (Edge::Rise, true));
        assert_eq!(disabling_edge(&output, "TE_B", &levels_of("A=0")).unwrap(), (Edge::Rise, false));

        let mut active_high = output.clone();
        active_high.three_state = Some("(!TE)".into());
        assert_eq!(disabling_edge(&active_high, "TE", &levels_of("A=1")).unwrap(), (Edge::Fall, true));
        let mut inverting = output.clone();
        inverting.function = Some("(!A)".into());
        assert_eq!(disabling_edge(&inverting, "TE_B", &levels_of("A=1")).unwrap(), (Edge::Rise, false));

        let error = format!("{:#}", disabling_edge(&output, "A", &levels_of("TE_B=0")).unwrap_err());
        assert!(error.contains("A does not turn the driver of Z on and off with TE_B=0"), "{error}");
        let mut driven = output.clone();
        driven.three_state = None;
        let error = format!("{:#}", disabling_edge(&driven, "TE_B", &levels_of("A=1")).unwrap_err());
        assert!(error.contains("has no three_state"), "{error}");
        let mut unwritten = output.clone();
        unwritten.function = None;
        let error = format!("{:#}", disabling_edge(&unwritten, "TE_B", &levels_of("A=1")).unwrap_err());
        assert!(error.contains("has no function"), "{error}");
    }

    #[test]
    fn the_disable_table_is_looked_up_off_the_grid() {
        let output = three_state_output();
        let rise = |slew: f64, load: f64| written_disable(&output, "TE_B", false, slew, load).unwrap();
        let fall = |slew: f64, load: f64| written_disable(&output, "TE_B", true, slew, load).unwrap();

        // a quarter along the first slew interval and half along the first load interval
        close(rise(0.2, 0.00458045), 0.053125, 1e-9);
        close(fall(0.2, 0.00458045), 0.005375, 1e-9);
        // half along the last interval of both axes
        close(rise(1.0, 0.0670491), 0.06125, 1e-9);
        close(fall(1.0, 0.0670491), -0.06975, 1e-9);
        // off the grid in one axis at a time
        close(fall(1.5, 0.0670491), -0.123, 1e-9);
        close(fall(1.0, 0.128191), -0.068, 1e-9);
        close(fall(1.5, 0.0059072), -0.125, 1e-12);
        assert_eq!((disable_table_name(false), disable_table_name(true)), ("cell_rise", "cell_fall"));

        let error = format!("{:#}", written_disable(&output, "A", true, 1.5, 0.0059072).unwrap_err());
        assert!(error.contains("no three_state_disable group of A to Z"), "{error}");
        let mut doubled = output.clone();
        doubled.timing.push(disable_group(&output, "TE_B").unwrap().clone());
        let error = format!("{:#}", written_disable(&doubled, "TE_B", true, 1.5, 0.0059072).unwrap_err());
        assert!(error.contains("2 groups of three_state_disable group of TE_B to Z"), "{error}");
        let mut conditional = output.clone();
        conditional.timing.iter_mut().for_each(|timing| timing.when = Some("A".into()));
        assert!(written_disable(&conditional, "TE_B", true, 1.5, 0.0059072).is_err());
        let mut halved = output.clone();
        halved.timing.iter_mut().for_each(|timing| timing.cell_fall = None);
        let error = format!("{:#}", written_disable(&halved, "TE_B", true, 1.5, 0.0059072).unwrap_err());
        assert!(error.contains("no cell_fall table"), "{error}");
        assert!(written_disable(&halved, "TE_B", false, 1.5, 0.0059072).is_ok());
    }

    // 10 ps samples over 3 ns: the input ramps from `start` = 1 ns to 2 ns and crosses 0.9 V at 1.5 ns;
    // the current holds `on` until `fall`, falls linearly for 0.4 ns to `floor` times `on` and stays there
    fn release_traces(edge: Edge, on: f64, fall: f64, floor: f64) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let time = grid(301, 10e-12);
        let input = time
            .iter()
            .map(|&t| {
                let rising = VDD * ((t - 1e-9) / 1e-9).clamp(0.0, 1.0);
                if edge == Edge::Rise {
                    rising
                } else {
                    VDD - rising
                }
            })
            .collect();
        let current = time
            .iter()
            .map(|&t| on * (1.0 - (1.0 - floor) * ((t - fall) / 0.4e-9).clamp(0.0, 1.0)))
            .collect();
        (time, input, current)
    }

    fn released(edge: Edge, on: f64, fall: f64, floor: f64) -> Result<Release> {
        let (time, input, current) = release_traces(edge, on, fall, floor);
        release(&time, &input, &current, 1e-9, 0.9, edge)
    }

    #[test]
    fn the_release_ends_at_a_tenth_of_the_on_current() {
        // the ratio falls from 1 at 1.2 ns to 0 at 1.6 ns and passes 0.1 at 1.56 ns
        for on in [1.21337e-4, -3.52048e-4] {
            for edge in [Edge::Rise, Edge::Fall] {
                let found = released(edge, on, 1.2e-9, 0.0).unwrap();
                close(found.on_current, on, 1e-12);
                close(found.input_time, 1.5e-9, 1e-9);
                close(found.release_time, 1.56e-9, 1e-9);
                close(found.delay_ps, 60.0, 1e-6);
            }
        }
        // a current that ends just under a tenth crosses near the end of its fall, and one just over never
        close(released(Edge::Rise, 1e-4, 1.2e-9, 0.0999).unwrap().delay_ps, 100.0 - 0.4e3 * 0.0001 / 0.9001, 1e-6);
        for on in [1e-4, -1e-4] {
            let error = released(Edge::Rise, on, 1.2e-9, 0.1001).unwrap_err().to_string();
            assert!(error.contains("never falls to 10 % of its on current"), "{error}");
        }
        // released before the input reaches its threshold
        close(released(Edge::Rise, -1e-4, 1.0e-9, 0.0).unwrap().delay_ps, -140.0, 1e-6);
    }

    #[test]
    fn a_release_that_cannot_be_timed_fails() {
        let (time, input, current) = release_traces(Edge::Rise, 1e-4, 1.2e-9, 0.0);
        let error = release(&time, &input, &vec![1e-4; time.len()], 1e-9, 0.9, Edge::Rise).unwrap_err().to_string();
        assert!(error.contains("never falls"), "{error}");
        let error = release(&time, &input, &vec![0.0; time.len()], 1e-9, 0.9, Edge::Rise).unwrap_err().to_string();
        assert!(error.contains("no current at the start of the edge"), "{error}");
        let mut late = current.clone();
        late[..=105].iter_mut().for_each(|value| *value = 0.0);
        assert!(release(&time, &input, &late, 1e-9, 0.9, Edge::Rise).unwrap_err().to_string().contains("no current"));
        let error = release(&time, &input, &current, 1e-9, 0.9, Edge::Fall).unwrap_err().to_string();
        assert!(error.contains("the input never falls through 0.9 V"), "{error}");
        let error = release(&time, &input, &current, 3e-9, 0.9, Edge::Rise).unwrap_err().to_string();
        assert!(error.contains("no sample lies after the start"), "{error}");
        assert!(release(&time, &input[1..], &current, 1e-9, 0.9, Edge::Rise).is_err());
    }

    fn disable_spec(driven_high: bool) -> Disable {
        let levels = levels();
        Disable {
            title: "independent disable deck: test".into(),
            cell: "demo_ebufn".into(),
            models: PathBuf::from("/nokit/sky130.lib.spice"),
            netlist: PathBuf::from("/nokit/cells.spice"),
            ports: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"].map(String::from).to_vec(),
            pin: "TE_B".into(),
            output: "Z".into(),
            side: vec![("A".into(), driven_high)],
            edge: Edge::Rise,
            driven_high,
            full_ramp: levels.full_ramp(0.6, Edge::Rise, VDD),
            capacitor_pf: 0.0031531,
            other_outputs: Vec::new(),
            levels,
            data: "disable.dat".into(),
        }
    }

    #[test]
    fn the_disable_deck_starts_driven_and_pulls_to_the_other_rail() {
        let deck = disable_deck(&disable_spec(true));
        assert!(deck.starts_with("* independent disable deck: test\n"), "{deck}");
        // enabled until 5.5 ns, a 1 ns ramp, then 7 ns disabled
        assert!(
            deck.contains("vpin_te_b te_b 0 dc 0 pwl(0 0 5.500000000e-9 0 6.500000000e-9 1.8 1.250000000e-8 1.8)\n"),
            "{deck}"
        );
        assert!(deck.contains("vpin_a a 0 1.8\n"), "{deck}");
        assert!(deck.contains("cout_z z 0 3.1531e-3p\n"), "{deck}");
        assert!(deck.contains("vpull_gate pull_gate 0 dc 0 pwl(0 0 5.000000000e-10 0 6.000000000e-10 1)\n"), "{deck}");
        assert!(deck.contains("bpull z pull_rail i=v(pull_gate)*(v(z)-v(pull_rail))\nvpull_rail pull_rail 0 0\n"), "{deck}");
        assert!(deck.contains("op\nprint v(z)\n"), "{deck}");
        assert!(deck.contains("tran 1.000000000e-11 1.250000000e-8 0 1.000000000e-11\n"), "{deck}");
        assert!(deck.contains("wrdata disable.dat i(vpull_rail) v(te_b) v(z)\n"), "{deck}");
        assert!(disable_deck(&disable_spec(false)).contains("vpull_rail pull_rail 0 1.8\n"));

        let falling = Disable {
            edge: Edge::Fall,
            capacitor_pf: 0.0,
            ..disable_spec(false)
        };
        let deck = disable_deck(&falling);
        assert!(deck.contains("vpin_te_b te_b 0 dc 1.8 pwl(0 1.8 5.500000000e-9 1.8 6.500000000e-9 0 "), "{deck}");
        assert!(!deck.contains("cout_z"), "{deck}");
    }

    // Z driven until the pull closes at 0.6 ns and held at `held` after; the pull's current is `on` from
    // then until 0.2 ns after the start and falls to nothing over the next 0.4 ns
    fn disable_data(spec: &Disable, on: f64, held: f64) -> String {
        let (start, stop) = (spec.start(), spec.stop());
        let mut times: Vec<f64> = (0..=2500).map(|i| stop * i as f64 / 2500.0).collect();
        times.extend([0.6e-9, start, start + 0.2e-9, start + 0.6e-9]);
        times.sort_by(f64::total_cmp);
        times.dedup();
        let driven = level_volts(spec.driven_high);
        let mut data = String::from(" time i(vpull_rail) v(te_b) v(z)\n");
        for t in times {
            let current = if t < 0.6e-9 { 0.0 } else { on * (1.0 - ((t - start - 0.2e-9) / 0.4e-9).clamp(0.0, 1.0)) };
            let input = VDD * ((t - start) / spec.full_ramp).clamp(0.0, 1.0);
            let z = if t < 0.6e-9 { driven } else { held };
            writeln!(data, " {t:e} {current:e} {input} {z}").unwrap();
        }
        data
    }

    #[test]
    fn a_disable_deck_is_read() {
        let spec = disable_spec(true);
        let log = "v(z) = 1.799992234591352e+00\n";
        let result = read_disable(&spec, log, &disable_data(&spec, 1.21337e-4, 1.2e-4)).unwrap();
        close(result.driven, 1.799992234591352, 1e-12);
        close(result.held, 1.2e-4, 1e-9);
        close(result.release.on_current, 1.21337e-4, 1e-9);
        // the input crosses 0.9 V 0.5 ns after the start and the current a tenth 0.56 ns after it
        close(result.release.delay_ps, 60.0, 1e-6);

        let low = disable_spec(false);
        let result = read_disable(&low, "v(z) = 2e-6\n", &disable_data(&low, -3.52048e-4, VDD - 3.5e-4)).unwrap();
        close(result.release.delay_ps, 60.0, 1e-6);

        let failure = |log: &str, data: &str| format!("{:#}", read_disable(&spec, log, data).unwrap_err());
        let data = disable_data(&spec, 1.21337e-4, 1.2e-4);
        let error = failure("v(z) = 1.61\n", &data);
        assert!(error.contains("Z is at 1.61 V at the DC point, where its driver should hold it at 1.8 V"), "{error}");
        assert!(read_disable(&spec, "v(z) = 1.63\n", &data).is_ok());
        let error = failure(log, &disable_data(&spec, 1.21337e-4, 0.19));
        assert!(error.contains("Z is at 0.19 V at the start of the edge, so the pull does not hold it at 0 V"), "{error}");
        assert!(read_disable(&spec, log, &disable_data(&spec, 1.21337e-4, 0.17)).is_ok());
        let error = failure(log, &disable_data(&spec, 0.0, 1.2e-4));
        assert!(error.contains("no current at the start of the edge"), "{error}");
        assert!(failure("", &data).contains("v(z) is missing"));
        assert!(failure(log, &data.replace("i(vpull_rail)", "i(vpull)")).contains("no column i(vpull_rail)"));
        let short: String = data.lines().take(2000).map(|line| format!("{line}\n")).collect();
        assert!(failure(log, &short).contains("the transient ends at"));
    }

    #[test]
    fn disable_points_are_planned_from_the_written_pin() {
        let folder = std::env::temp_dir().join(format!("zapcorn_independent_disable_{}", std::process::id()));
        let view = three_state_view(&folder);
        let models = Path::new("/nokit/sky130.lib.spice");
        let point = |state: &str, load: f64| DisablePoint {
            name: "z".into(),
            view: "plain".into(),
            cell: "demo_ebufn".into(),
            pin: "TE_B".into(),
            output: "Z".into(),
            state: levels_of(state),
            slew: 1.5,
            load,
        };
        let spec = prepare_disable(&point("A=1", 0.0059072), &view, models).unwrap();
        assert_eq!((spec.edge, spec.driven_high, spec.pull_rail()), (Edge::Rise, true, 0.0));
        close(spec.capacitor_pf, 0.0059072 - 0.002754, 1e-9);
        close(spec.full_ramp, 2.5e-9, 1e-9);
        assert_eq!(spec.ports, ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]);
        let spec = prepare_disable(&point("A=0", 0.128191), &view, models).unwrap();
        assert_eq!((spec.driven_high, spec.pull_rail()), (false, VDD));

        let refused = |point: DisablePoint| format!("{:#}", prepare_disable(&point, &view, models).unwrap_err());
        assert!(refused(point("A=1", 0.002754)).contains("places no capacitor"));
        assert!(refused(point("A=1", 0.0005)).contains("is less than the written capacitance"));
        assert!(refused(point("B=1", 0.0059072)).contains("not another input of demo_ebufn"));
        let mut on_a = point("TE_B=0", 0.0059072);
        on_a.pin = "A".into();
        assert!(refused(on_a).contains("A does not turn the driver of Z on and off"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_disable_item_compares_the_table_of_its_release() {
        let folder = std::env::temp_dir().join(format!("zapcorn_independent_disable_item_{}", std::process::id()));
        let accuracy = crate::characterise::accuracy::read_accuracy(
            &Path::new(env!("CARGO_MANIFEST_DIR")).join("spec/accuracy.toml"),
        )
        .unwrap();
        let point = DisablePoint {
            name: "d".into(),
            view: "plain".into(),
            cell: "demo_ebufn".into(),
            pin: "TE_B".into(),
            output: "Z".into(),
            state: levels_of("A=1"),
            slew: 1.5,
            load: 0.0059072,
        };
        let view = three_state_view(&folder);
        let spec = prepare_disable(&point, &view, Path::new("/nokit/sky130.lib.spice")).unwrap();
        let run = |delay_ps: f64| DisableRun {
            point: 0,
            spec: spec.clone(),
            stem: "d00".into(),
            result: Some(Ok(DisableResult {
                driven: VDD,
                held: 1e-4,
                release: Release {
                    on_current: 1.2e-4,
                    input_time: 6.75e-9,
                    release_time: 6.75e-9 + delay_ps * 1e-12,
                    delay_ps,
                },
            })),
        };
        let views = |view: View| Views::from([("plain".to_string(), Ok(view))]);
        let none = BTreeMap::new();
        let item = |runs: &[DisableRun], views: &Views, preparation: &BTreeMap<usize, String>| {
            disable_item(&point, 0, preparation, runs, views, &accuracy)
        };

        // the written cell_fall is -125 ps, and 5 % of the deck figure is allowed
        let agreed = item(&[run(-131.5)], &views(three_state_view(&folder)), &none);
        assert!(agreed.agrees(), "{agreed:?}");
        assert!(agreed.name.contains("TE_B to Z three_state_disable cell_fall"), "{}", agreed.name);
        close(agreed.written, -125.0, 1e-9);
        close(agreed.allowed, 6.575, 1e-9);
        assert!(!item(&[run(-131.7)], &views(three_state_view(&folder)), &none).agrees());
        assert!(!item(&[run(-118.9)], &views(three_state_view(&folder)), &none).agrees());
        assert!(item(&[run(-119.1)], &views(three_state_view(&folder)), &none).agrees());

        let mut unwritten = three_state_view(&folder);
        let z = unwritten.library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.timing.retain(|timing| timing.timing_type != "three_state_disable");
        let failed = item(&[run(-125.0)], &views(unwritten), &none);
        assert!(failed.failure.as_deref().unwrap().contains("no three_state_disable group of TE_B to Z"), "{failed:?}");

        let broken = DisableRun {
            result: Some(Err("d00: the pull's current never falls to 10 % of its on current".into())),
            ..run(0.0)
        };
        let failed = item(&[broken], &views(three_state_view(&folder)), &none);
        assert!(failed.failure.as_deref().unwrap().contains("never falls"), "{failed:?}");
        let preparation = BTreeMap::from([(0, "demo_ebufn has no input B".to_string())]);
        let failed = item(&[], &views(three_state_view(&folder)), &preparation);
        assert_eq!(failed.failure.as_deref(), Some("demo_ebufn has no input B"));
        assert!(failed.name.contains("three_state_disable delay"), "{}", failed.name);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
