use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Child, Command};
use std::time::Duration;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::kit::corners::{self, Flat, Readers, Section};
use crate::kit::logic;
use crate::kit::{self, KitPaths};
use crate::sim::decks;
use crate::sim::jobs;
use crate::sim::ngspice::Ngspice;

pub const BENCH_TEMPLATE: &str = include_str!("../../templates/equivalence.sp");

/// Arcs of each cell in the equivalence bench.
const ARCS_PER_CELL: usize = 3;

/// Temperatures above this are outside the range of the kit's models.
pub const MODEL_RANGE_MAX_C: f64 = 125.0;

pub fn temperature_label(celsius: f64) -> String {
    if celsius > MODEL_RANGE_MAX_C {
        format!("{celsius} C (model extrapolation)")
    } else {
        format!("{celsius} C")
    }
}

// corners.toml

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub names: Names,
    pub temperature: Temperatures,
    pub supply: Supply,
    pub seeds: Seeds,
    pub bench: Bench,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Names {
    pub first_family: Vec<String>,
    pub second_family: Vec<String>,
    pub mismatch: Vec<String>,
    pub montecarlo: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Temperatures {
    pub low: f64,
    pub typical: f64,
    pub high: f64,
    pub kit: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub typical: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Seeds {
    pub process: u64,
    pub mismatch: u64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bench {
    pub temperature: f64,
    pub seed: u64,
    pub load_ff: f64,
    pub ramp_ps: f64,
    pub half_period_ns: f64,
    pub arc: Vec<BenchArc>,
    pub probe: Vec<Probe>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BenchArc {
    pub cell: String,
    pub input: String,
    pub side: BTreeMap<String, bool>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Probe {
    pub name: String,
    pub device: String,
    pub instance: String,
}

impl Config {
    pub fn read(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let config: Config = toml::from_str(&text).with_context(|| format!("bad corner table {}", path.display()))?;
        config.check().with_context(|| format!("corner table {}", path.display()))?;
        Ok(config)
    }

    pub fn check(&self) -> Result<()> {
        let t = &self.temperature;
        if !(t.low < t.typical && t.typical < t.high) {
            bail!("temperatures must rise from low to typical to high, not {} {} {}", t.low, t.typical, t.high);
        }
        if !(self.supply.typical > 0.0 && self.supply.typical.is_finite()) {
            bail!("supply {} V is not a positive voltage", self.supply.typical);
        }
        let b = &self.bench;
        for (what, value) in [("load_ff", b.load_ff), ("ramp_ps", b.ramp_ps), ("half_period_ns", b.half_period_ns)] {
            if !(value > 0.0 && value.is_finite()) {
                bail!("bench {what} = {value} is not positive");
            }
        }
        if b.ramp_ps * 1e-3 * 4.0 > b.half_period_ns {
            bail!("bench ramp of {} ps does not fit a half period of {} ns", b.ramp_ps, b.half_period_ns);
        }
        let mut names = BTreeSet::new();
        for name in self.names() {
            if !name.starts_with('K') || name.len() < 2 || !names.insert(name.clone()) {
                bail!("corner name {name} is repeated or is not a K form");
            }
        }
        let mut probes = BTreeSet::new();
        for probe in &b.probe {
            if !probes.insert(&probe.name) || !probe.instance.contains("{node}") || !probe.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("probe {} is repeated, has a name that is no plain word, or its instance has no {{node}}", probe.name);
            }
        }
        Ok(())
    }

    /// Every K name, first family first.
    pub fn names(&self) -> Vec<String> {
        let n = &self.names;
        n.first_family.iter().chain(&n.second_family).chain(&n.mismatch).chain(&n.montecarlo).cloned().collect()
    }
}

/// The kit's sections in the order of corners.toml; a section missing on either side fails.
pub fn match_sections(config: &Config, sections: &[Section]) -> Result<Vec<Section>> {
    let names = config.names();
    let mut out = Vec::new();
    for name in &names {
        let section = &name[1..];
        let found = sections.iter().find(|s| s.name == section).ok_or_else(|| anyhow!("corner {name} names section {section}, which the kit's library does not have"))?;
        out.push(found.clone());
    }
    for section in sections {
        if !names.iter().any(|n| n[1..] == section.name) {
            bail!("the kit's library has section {}, which corners.toml does not name", section.name);
        }
    }
    Ok(out)
}

// bench

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Lane {
    pub name: String,
    /// the source whose power is integrated, and the node that it drives
    pub source: String,
    pub node: String,
    /// the source that carries the edges, held at 0 V while the other kind of lane runs
    pub stimulus: String,
    pub probe: bool,
    /// what the lane holds, for the report
    pub label: String,
    /// subcircuits and models that the lane instantiates
    pub devices: Vec<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct BenchPlan {
    pub form: String,
    pub vdd: f64,
    pub lanes: Vec<Lane>,
    /// the rising and falling edge of every stimulus, as (time, volts)
    pub edges: Vec<(f64, f64)>,
    pub half: f64,
    pub stop: f64,
    pub step: f64,
}

/// Checks each bench arc against the cell's function: its side fixes every other input, and
/// the input either toggles an output or changes an output's three-state condition.
pub fn check_arcs(bench: &Bench, library: &crate::kit::model::Library) -> Result<()> {
    let mut counts: BTreeMap<&str, usize> = BTreeMap::new();
    for arc in &bench.arc {
        let cell = library.cells.iter().find(|c| c.name == arc.cell).ok_or_else(|| anyhow!("bench cell {} is not in the kit's library", arc.cell))?;
        let inputs: BTreeSet<String> = cell.inputs().iter().map(|p| p.name.clone()).collect();
        let mut expected: BTreeSet<String> = inputs.clone();
        if !expected.remove(&arc.input) {
            bail!("{} has no input {}", arc.cell, arc.input);
        }
        let side: BTreeSet<String> = arc.side.keys().cloned().collect();
        if side != expected {
            bail!("bench arc {} of {} sets {:?}; the other inputs are {:?}", arc.input, arc.cell, side, expected);
        }
        let mut moves = false;
        for pin in cell.outputs() {
            let mut values: BTreeMap<String, bool> = arc.side.clone();
            let mut read = |text: Option<&String>| -> Result<Option<(bool, bool)>> {
                let Some(text) = text else { return Ok(None) };
                let expr = logic::parse(text.trim_matches('"'))?;
                values.insert(arc.input.clone(), false);
                let low = expr.eval(&values)?;
                values.insert(arc.input.clone(), true);
                Ok(Some((low, expr.eval(&values)?)))
            };
            let function = read(pin.function.as_ref())?;
            let off = read(pin.three_state.as_ref())?;
            let driven_toggle = match (function, off) {
                (Some((low, high)), Some((false, false))) | (Some((low, high)), None) => low != high,
                _ => false,
            };
            let enable_change = off.is_some_and(|(low, high)| low != high);
            moves |= driven_toggle || enable_change;
        }
        if !moves {
            bail!("bench arc {} of {} with {:?} moves no output", arc.input, arc.cell, arc.side);
        }
        *counts.entry(arc.cell.as_str()).or_default() += 1;
    }
    if let Some((cell, count)) = counts.iter().find(|(_, count)| **count != ARCS_PER_CELL) {
        bail!("the bench holds {count} arcs of {cell}; every cell has {ARCS_PER_CELL}");
    }
    Ok(())
}

/// The bench deck of one form and its plan, from the template.
pub fn render_bench(config: &Config, probes: &[&Probe], form: &str, models: &str, cells_path: &Path, cells: &[kit::Subckt], library: &crate::kit::model::Library, devices: &BTreeMap<String, Vec<String>>) -> Result<(String, BenchPlan)> {
    let bench = &config.bench;
    let vdd = config.supply.typical;
    let ramp = bench.ramp_ps * 1e-12;
    let half = bench.half_period_ns * 1e-9;
    let rise_from = 0.1 * half;
    let edges = vec![(0.0, 0.0), (rise_from, 0.0), (rise_from + ramp, vdd), (half + rise_from, vdd), (half + rise_from + ramp, 0.0)];
    let pwl = format!("pwl({})", edges.iter().map(|(t, v)| format!("{t:e} {v}")).collect::<Vec<_>>().join(" "));
    let mut lines = Vec::new();
    let mut lanes = Vec::new();
    for (index, arc) in bench.arc.iter().enumerate() {
        let lane = format!("c{index}");
        let subckt = cells.iter().find(|s| s.name == arc.cell).ok_or_else(|| anyhow!("no netlist of {}", arc.cell))?;
        let cell = library.cells.iter().find(|c| c.name == arc.cell).ok_or_else(|| anyhow!("{} is not in the kit's library", arc.cell))?;
        let mut ports = Vec::new();
        for port in &subckt.ports {
            let net = match port.as_str() {
                "VPWR" | "VPB" => format!("s_{lane}"),
                "VGND" | "VNB" => "0".to_string(),
                pin if pin == arc.input => format!("i_{lane}"),
                pin => match arc.side.get(pin) {
                    Some(true) => "hi".to_string(),
                    Some(false) => "0".to_string(),
                    None if cell.outputs().iter().any(|p| p.name == pin) => format!("o_{lane}_{}", decks::node(pin)),
                    None => bail!("port {pin} of {} is neither a supply, an input nor an output", arc.cell),
                },
            };
            ports.push(net);
        }
        let side: Vec<String> = arc.side.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
        let label = format!("{} {} ({})", arc.cell.trim_start_matches("sky130_fd_sc_hd__"), arc.input, side.join(" "));
        lines.push(format!("* {label}"));
        lines.push(format!("vs_{lane} s_{lane} 0 {vdd}"));
        lines.push(format!("vi_{lane} i_{lane} 0 {pwl}"));
        lines.push(format!("x{lane} {} {}", ports.join(" "), arc.cell));
        for pin in cell.outputs() {
            lines.push(format!("cl_{lane}_{0} o_{lane}_{0} 0 {1}f", decks::node(&pin.name), bench.load_ff));
        }
        let used = devices.get(&arc.cell).cloned().ok_or_else(|| anyhow!("no device list of {}", arc.cell))?;
        lanes.push(Lane { name: lane.clone(), source: format!("vs_{lane}"), node: format!("s_{lane}"), stimulus: format!("vi_{lane}"), probe: false, label, devices: used });
    }
    for probe in probes {
        let lane = format!("p_{}", probe.name);
        lines.push(format!("* probe {}", probe.device));
        lines.push(format!("vs_{lane} n_{lane} 0 {pwl}"));
        lines.push(probe.instance.replace("{name}", &lane).replace("{node}", &format!("n_{lane}")));
        lanes.push(Lane { name: lane.clone(), source: format!("vs_{lane}"), node: format!("n_{lane}"), stimulus: format!("vs_{lane}"), probe: true, label: format!("probe {}", probe.device), devices: vec![probe.device.clone()] });
    }
    let values = [
        ("form", form.to_string()),
        ("temp", format!("{}", bench.temperature)),
        ("seed", format!("{}", bench.seed)),
        ("models", models.to_string()),
        ("cells", cells_path.display().to_string()),
        ("vdd", format!("{vdd}")),
        ("lanes", lines.join("\n")),
    ];
    let mut text = BENCH_TEMPLATE.to_string();
    for (key, value) in values {
        text = text.replace(&format!("{{{key}}}"), &value);
    }
    if let Some(start) = text.find(['{', '}']) {
        bail!("bench template keeps a bracket at byte {start}");
    }
    let plan = BenchPlan { form: form.to_string(), vdd, lanes, edges, half, stop: 2.0 * half, step: ramp / 10.0 };
    Ok((text, plan))
}

/// Worker entry: one session of one form; loads the bench once, runs the cell and the probe
/// transient and writes the rise and fall energy of every lane (pJ) to energies.json.
pub fn run_bench(folder: &Path) -> Result<()> {
    let folder = std::path::absolute(folder).with_context(|| format!("cannot form an absolute path from {}", folder.display()))?;
    let plan_path = folder.join("plan.json");
    let text = std::fs::read_to_string(&plan_path).with_context(|| format!("cannot read {}", plan_path.display()))?;
    let plan: BenchPlan = serde_json::from_str(&text).with_context(|| format!("bad bench plan in {}", plan_path.display()))?;
    let spice = Ngspice::open_in(&folder)?;
    let log = spice.run("source bench.sp").context("loading the bench")?;
    std::fs::write(folder.join("ngspice.txt"), log.join("\n")).with_context(|| format!("cannot write in {}", folder.display()))?;
    // cells and probes run in two transients, so that a changed probe cannot move the time
    // steps of a cell lane; the other kind is held at 0 V meanwhile
    let largest = plan.stop / 400.0;
    let mut energies = BTreeMap::new();
    for probes in [false, true] {
        for lane in &plan.lanes {
            let points = if lane.probe == probes { plan.edges.clone() } else { decks::constant(0.0) };
            spice.run(&format!("alter @{}[pwl] = {}", lane.stimulus, decks::pwl_vector(&points)))?;
        }
        spice.run(&format!("tran {:e} {:e} 0 {largest:e}", plan.step, plan.stop))?;
        for lane in plan.lanes.iter().filter(|lane| lane.probe == probes) {
            let power = format!("power_{}", lane.name);
            spice.run(&format!("let {power} = -v({})*i({})", lane.node, lane.source))?;
            for (edge, from, to) in [("rise", 0.0, plan.half), ("fall", plan.half, plan.stop)] {
                let name = format!("energy_{}_{edge}", lane.name);
                spice.run(&format!("meas tran {name} integ {power} from={from:e} to={to:e}"))?;
                let energy = spice.scalar(&name).ok_or_else(|| anyhow!("measure {name} failed"))?;
                energies.insert(format!("{}/{edge}", lane.name), energy * 1e12);
            }
        }
        spice.run("destroy all")?;
    }
    let path = folder.join("energies.json");
    std::fs::write(&path, serde_json::to_string_pretty(&energies)?).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

// comparison

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct EnergyResult {
    pub values: usize,
    /// largest |K - A| over max(|K|, |A|)
    pub worst: f64,
    pub worst_item: String,
    /// items beyond the bound, or with no value in one form
    pub misses: Vec<String>,
}

/// Compares the energies of two forms item by item; a value missing on either side is a miss.
pub fn compare_energies(k: &BTreeMap<String, f64>, a: &BTreeMap<String, f64>, bound: f64) -> EnergyResult {
    let mut result = EnergyResult::default();
    let names: BTreeSet<&String> = k.keys().chain(a.keys()).collect();
    for name in names {
        let (Some(&x), Some(&y)) = (k.get(name), a.get(name)) else {
            result.misses.push(format!("{name}: no value in the {} form", if k.contains_key(name) { "single .lib" } else { "expanded" }));
            continue;
        };
        result.values += 1;
        if !x.is_finite() || !y.is_finite() {
            result.misses.push(format!("{name}: {x} pJ against {y} pJ"));
            continue;
        }
        let scale = x.abs().max(y.abs());
        let relative = if scale == 0.0 { 0.0 } else { (x - y).abs() / scale };
        if relative > result.worst || result.worst_item.is_empty() {
            result.worst = relative;
            result.worst_item = name.clone();
        }
        if relative > bound {
            result.misses.push(format!("{name}: {x:.9e} pJ against {y:.9e} pJ, {relative:.2e} relative"));
        }
    }
    if result.values == 0 {
        result.misses.push("no energy was compared".into());
    }
    result
}

// the whole proof

pub struct Options {
    pub root: PathBuf,
    pub sections: Vec<String>,
    pub workers: usize,
    pub report: Option<PathBuf>,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct SectionResult {
    pub section: String,
    pub k: String,
    pub a: String,
    pub includes: Vec<String>,
    pub switches: Vec<String>,
    pub text: corners::TextResult,
    pub second_reading: Option<(String, Option<String>)>,
    pub energy: EnergyResult,
    /// section files, the kit devices that read each and the bench lanes that read it
    pub files: Vec<FileUse>,
    pub k_energies: BTreeMap<String, f64>,
    pub a_energies: BTreeMap<String, f64>,
    /// parameters of Ktt that this corner does not define, and the reverse
    pub absent_from_tt: Vec<String>,
    pub beyond_tt: Vec<String>,
    /// `.param` lines that assign nothing
    pub empty_params: Vec<String>,
    /// probe devices that the section does not define
    pub absent_probes: Vec<String>,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct FileUse {
    pub file: String,
    pub devices: usize,
    pub examples: Vec<String>,
    pub lanes: Vec<String>,
}

impl SectionResult {
    pub fn failures(&self) -> Vec<String> {
        let mut out = Vec::new();
        if let Some(difference) = &self.text.difference {
            out.push(format!("{}: text differs from {}: {difference}", self.k, self.a));
        }
        if let Some((name, Some(error))) = &self.second_reading {
            out.push(format!("{name}: the second reading differs from {} in more than its sigma parameter: {error}", self.a));
        }
        for miss in &self.energy.misses {
            out.push(format!("{}: bench energy against {}: {miss}", self.k, self.a));
        }
        out
    }
}

fn relative_to(path: &Path, base: &Path) -> String {
    path.strip_prefix(base).map(|p| p.display().to_string()).unwrap_or_else(|_| path.display().to_string())
}

/// The bare section names that `--sections` gives, in its order, or every corner of corners.toml.
fn pick(config: &Config, names: &[String]) -> Result<Vec<String>> {
    let known: Vec<String> = config.names().iter().map(|name| name[1..].to_string()).collect();
    if names.is_empty() {
        return Ok(known);
    }
    let mut list: Vec<String> = Vec::new();
    for name in names {
        let bare = name.strip_prefix('K').unwrap_or(name);
        if !known.iter().any(|known| known == bare) {
            bail!("no corner {name} in corners.toml");
        }
        if list.iter().any(|picked| picked == bare) {
            bail!("corner {name} is given twice");
        }
        list.push(bare.to_string());
    }
    Ok(list)
}

/// The kit's sections in the order of corners.toml, and those of the picked names.
fn choose(config: &Config, library: &Path, names: &[String]) -> Result<(Vec<Section>, Vec<Section>)> {
    let sections = match_sections(config, &corners::read_library(library)?)?;
    let mut chosen = Vec::new();
    for name in names {
        chosen.push(sections.iter().find(|s| &s.name == name).cloned().ok_or_else(|| anyhow!("the kit's library has no section {name}"))?);
    }
    Ok((sections, chosen))
}

/// The kit's model library by an absolute path, because the decks in build/corners name it and
/// PDK_ROOT may be relative to the project root.
fn model_library(paths: &KitPaths) -> Result<PathBuf> {
    std::path::absolute(&paths.model_lib).with_context(|| format!("cannot form an absolute path from {}", paths.model_lib.display()))
}

/// Every deck that a section may have in `out`, written or not.
fn deck_paths(out: &Path, section: &str) -> [PathBuf; 3] {
    let k_name = corners::k_name(section);
    [out.join(format!("{k_name}.spice")), out.join(format!("{}.spice", corners::a_name(section))), out.join(format!("{k_name}_reading2.spice"))]
}

/// Writes every file, or none: on an error the files already written are removed again.
fn write_all(files: &[(PathBuf, String)]) -> Result<()> {
    for (index, (path, text)) in files.iter().enumerate() {
        if let Err(error) = std::fs::write(path, text) {
            for (written, _) in &files[..=index] {
                let _ = std::fs::remove_file(written);
            }
            return Err(error).with_context(|| format!("cannot write {}", path.display()));
        }
    }
    Ok(())
}

pub struct Decks {
    pub k_name: String,
    pub a_name: String,
    pub k: PathBuf,
    pub a: PathBuf,
    /// the deck of the second sigma reading, with the parameter that it changes
    pub second: Option<(String, PathBuf, &'static str)>,
    pub k_flat: Flat,
    pub a_flat: Flat,
    pub second_flat: Option<Flat>,
    /// every deck with its text, in the order written
    pub texts: Vec<(PathBuf, String)>,
}

/// The decks of a section as they will stand in `out`, each flattened; nothing is written.
fn read_decks(out: &Path, library: &Path, section: &Section) -> Result<Decks> {
    let k_name = corners::k_name(&section.name);
    let a_name = corners::a_name(&section.name);
    let [k, a, second_path] = deck_paths(out, &section.name);
    let k_text = corners::expand(library, section, false)?;
    let a_text = corners::single_lib(library, &section.name);

    // the .lib form goes first, so that a fault of the kit is named by the kit file and line
    let a_flat = corners::flatten_text(&a, &a_text).with_context(|| format!("flattening {a_name}"))?;
    let k_flat = corners::flatten_text(&k, &k_text).with_context(|| format!("flattening {k_name}"))?;
    let mut texts = vec![(k.clone(), k_text), (a.clone(), a_text)];

    let (second, second_flat) = match corners::sigma_parameter(section) {
        Some(parameter) => {
            let name = format!("{k_name}_reading2");
            let text = corners::expand(library, section, true)?;
            let flat = corners::flatten_text(&second_path, &text).with_context(|| format!("flattening {name}"))?;
            texts.push((second_path.clone(), text));
            (Some((name, second_path, parameter)), Some(flat))
        }
        None => (None, None),
    };
    Ok(Decks { k_name, a_name, k, a, second, k_flat, a_flat, second_flat, texts })
}

fn write_decks(out: &Path, decks: &[Decks]) -> Result<()> {
    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    let files: Vec<(PathBuf, String)> = decks.iter().flat_map(|d| d.texts.iter().cloned()).collect();
    write_all(&files)
}

/// `zapcorn expand`: writes the decks of the chosen corners and returns their paths. The decks of
/// those corners are removed first, and new ones are written only when every one of them flattens.
pub fn expand(root: &Path, names: &[String]) -> Result<Vec<PathBuf>> {
    let config = Config::read(&root.join("corners.toml"))?;
    let names = pick(&config, names)?;
    let out = root.join("build/corners");
    for name in &names {
        for path in deck_paths(&out, name) {
            crate::outputs::remove(&path)?;
        }
    }

    let library = model_library(&KitPaths::from_env()?)?;
    let (_, chosen) = choose(&config, &library, &names)?;
    let decks = chosen.iter().map(|section| read_decks(&out, &library, section)).collect::<Result<Vec<_>>>()?;
    write_decks(&out, &decks)?;
    Ok(decks.into_iter().flat_map(|d| d.texts.into_iter().map(|(path, _)| path)).collect())
}

/// Expands the picked sections, proves each against its single .lib form and returns the
/// results; the caller writes them and decides on failure.
pub fn prove(options: &Options, config: &Config, names: &[String]) -> Result<Vec<SectionResult>> {
    let root = &options.root;
    let accuracy = crate::characterise::accuracy::read_accuracy(&root.join("spec/accuracy.toml"))?;
    let bound = accuracy.expansion.relative;
    let paths = KitPaths::from_env()?;
    let library = &model_library(&paths)?;
    let kit_folder = library.parent().unwrap_or(Path::new("/")).to_path_buf();
    let (sections, chosen) = choose(config, library, names)?;
    let out = root.join("build/corners");
    std::fs::create_dir_all(out.join("bench")).with_context(|| format!("cannot create {}", out.display()))?;

    // decks and their text
    let decks = chosen.iter().map(|section| read_decks(&out, library, section)).collect::<Result<Vec<_>>>()?;
    write_decks(&out, &decks)?;
    let reference = {
        let tt = sections.iter().find(|s| s.name == "tt").ok_or_else(|| anyhow!("the kit's library has no section tt"))?;
        let path = out.join("reference_tt.spice");
        std::fs::write(&path, corners::expand(library, tt, false)?).with_context(|| format!("cannot write {}", path.display()))?;
        corners::flatten(&path).context("flattening the tt reference")?
    };
    let mut results = Vec::new();
    let mut flats = Vec::new();
    for (section, decks) in chosen.iter().zip(decks) {
        let Decks { k_name, a_name, k: k_path, second, k_flat, a_flat, second_flat, .. } = decks;
        let mut result = SectionResult {
            section: section.name.clone(),
            k: k_name,
            a: a_name,
            text: corners::compare_text(&k_flat, &a_flat),
            ..Default::default()
        };
        for entry in &section.entries {
            match entry {
                corners::Entry::Include { path, .. } => result.includes.push(relative_to(path, &kit_folder)),
                corners::Entry::Param { text, .. } => result.switches.push(text.trim_start_matches(".param").trim().to_string()),
            }
        }
        if let (Some((name, _, parameter)), Some(flat)) = (second, &second_flat) {
            let error = corners::differs_only_in(flat, &a_flat, parameter).err().map(|e| format!("{e:#}"));
            result.second_reading = Some((name, error));
        }
        let names = |flat: &Flat| flat.parameters.keys().cloned().collect::<BTreeSet<String>>();
        result.absent_from_tt = names(&reference).difference(&names(&k_flat)).cloned().collect();
        result.beyond_tt = names(&k_flat).difference(&names(&reference)).cloned().collect();
        result.empty_params = k_flat.empty_params.iter().map(|(file, line)| format!("{} line {line}", relative_to(&k_flat.files[*file], &kit_folder))).collect();
        results.push(result);
        flats.push((k_path, k_flat));
    }

    // bench cells
    let cells: Vec<String> = config.bench.arc.iter().map(|a| a.cell.clone()).collect::<BTreeSet<_>>().into_iter().collect();
    let names: Vec<&str> = cells.iter().map(String::as_str).collect();
    let kit_library = kit::read_liberty(&paths.liberty("tt_025C_1v80"), &names)?;
    check_arcs(&config.bench, &kit_library)?;
    let mut subckts = Vec::new();
    let mut netlist = String::from("* the bench cells from the kit's cell netlist\n");
    for cell in &cells {
        let subckt = kit::read_subckt(&paths.cell_spice, cell)?;
        netlist.push_str(&subckt.text);
        netlist.push('\n');
        subckts.push(subckt);
    }
    let cells_path = out.join("bench/cells.spice");
    std::fs::write(&cells_path, &netlist).with_context(|| format!("cannot write {}", cells_path.display()))?;

    // readers and bench decks
    let mut benches = Vec::new();
    for (result, (k_path, k_flat)) in results.iter_mut().zip(&flats) {
        let readers = corners::readers(k_flat);
        let mut devices: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for subckt in &subckts {
            let used: BTreeSet<String> = subckt
                .text
                .to_ascii_lowercase()
                .split(|c: char| c.is_whitespace())
                .filter(|word| readers.devices.contains_key(*word))
                .map(String::from)
                .collect();
            if used.is_empty() {
                bail!("{} instantiates no device of {}", subckt.name, result.k);
            }
            devices.insert(subckt.name.clone(), used.into_iter().collect());
        }
        // a probe whose device the section does not define is left out of both forms
        let (probes, absent): (Vec<&Probe>, Vec<&Probe>) = config.bench.probe.iter().partition(|p| readers.devices.contains_key(&p.device.to_ascii_lowercase()));
        result.absent_probes = absent.iter().map(|p| p.device.clone()).collect();
        result.files = file_uses(k_flat, &readers, &probes, &devices, &kit_folder)?;
        for (form, models) in [(&result.k, format!(".include \"{}\"", k_path.display())), (&result.a, format!(".lib \"{}\" {}", library.display(), result.section))] {
            let folder = out.join("bench").join(form);
            crate::outputs::remove(&folder)?;
            std::fs::create_dir_all(&folder)?;
            let (deck, plan) = render_bench(config, &probes, form, &models, &cells_path, &subckts, &kit_library, &devices)?;
            std::fs::write(folder.join("bench.sp"), deck)?;
            std::fs::write(folder.join("plan.json"), serde_json::to_string_pretty(&plan)?)?;
            benches.push(folder);
        }
    }

    // one session a form
    let energies = run_sessions(&benches, options.workers)?;
    for result in &mut results {
        let read = |form: &str| -> BTreeMap<String, f64> { energies.get(form).cloned().unwrap_or_default() };
        result.k_energies = read(&result.k);
        result.a_energies = read(&result.a);
        result.energy = compare_energies(&result.k_energies, &result.a_energies, bound);
        for (form, error) in energies_errors(&energies, &[&result.k, &result.a]) {
            result.energy.misses.push(format!("{form}: {error}"));
        }
    }
    Ok(results)
}

fn energies_errors(energies: &BTreeMap<String, BTreeMap<String, f64>>, forms: &[&String]) -> Vec<(String, String)> {
    forms.iter().filter(|form| !energies.contains_key(form.as_str())).map(|form| (form.to_string(), "its bench session failed".to_string())).collect()
}

fn file_uses(flat: &Flat, readers: &Readers, probes: &[&Probe], devices: &BTreeMap<String, Vec<String>>, kit_folder: &Path) -> Result<Vec<FileUse>> {
    let mut lanes: Vec<(String, BTreeSet<Option<usize>>)> = Vec::new();
    for (cell, used) in devices {
        lanes.push((cell.trim_start_matches("sky130_fd_sc_hd__").to_string(), readers.read_by(used)?));
    }
    for probe in probes {
        lanes.push((format!("probe {}", probe.device), readers.read_by(std::slice::from_ref(&probe.device))?));
    }
    let mut sources: Vec<Option<usize>> = vec![None];
    for statement in &flat.statements {
        if !sources.contains(&statement.source) {
            sources.push(statement.source);
        }
    }
    let mut out = Vec::new();
    for source in sources {
        let file = match source {
            None => "the section's own .param lines".to_string(),
            Some(index) => relative_to(&flat.files[index], kit_folder),
        };
        let readers_of = readers.of(source);
        out.push(FileUse {
            file,
            devices: readers_of.len(),
            examples: readers_of.iter().take(3).map(|s| s.to_string()).collect(),
            lanes: lanes.iter().filter(|(_, files)| files.contains(&source)).map(|(name, _)| name.clone()).collect(),
        });
    }
    Ok(out)
}

fn run_sessions(folders: &[PathBuf], workers: usize) -> Result<BTreeMap<String, BTreeMap<String, f64>>> {
    let mut waiting: Vec<&PathBuf> = folders.iter().rev().collect();
    let mut running: Vec<(&PathBuf, Child)> = Vec::new();
    let mut energies = BTreeMap::new();
    loop {
        while running.len() < workers.max(1) {
            let Some(folder) = waiting.pop() else { break };
            running.push((folder, jobs::start_worker(&[PathBuf::from("bench"), folder.clone()], folder)?));
        }
        if running.is_empty() {
            break;
        }
        std::thread::sleep(Duration::from_millis(200));
        let mut still = Vec::new();
        for (folder, mut child) in running {
            match jobs::poll(&mut child)? {
                Some(status) if !status.success() => eprintln!("{}", jobs::failure(folder, status)),
                Some(_) => {
                    let path = folder.join("energies.json");
                    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
                    let values: BTreeMap<String, f64> = serde_json::from_str(&text).with_context(|| format!("bad energies in {}", path.display()))?;
                    let form = folder.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
                    energies.insert(form, values);
                }
                None => still.push((folder, child)),
            }
        }
        running = still;
    }
    Ok(energies)
}

/// A failed corner with the parts that failed, as `Kss (text, bench)`.
pub fn failed_parts(result: &SectionResult) -> Option<String> {
    let mut parts = Vec::new();
    if result.text.difference.is_some() {
        parts.push("text");
    }
    if !result.energy.misses.is_empty() {
        parts.push("bench");
    }
    if matches!(result.second_reading, Some((_, Some(_)))) {
        parts.push("second reading");
    }
    (!parts.is_empty()).then(|| format!("{} ({})", result.k, parts.join(", ")))
}

/// `zapcorn corners`: proves, prints a line a corner and each failure by its corner name.
/// Once the options are checked, proof.json, the report and the decks and benches of the picked
/// corners are removed, so that a run stopped by an error leaves none of them from an earlier run.
pub fn main(options: &Options) -> Result<bool> {
    let config = Config::read(&options.root.join("corners.toml"))?;
    let names = pick(&config, &options.sections)?;
    let out = options.root.join("build/corners");
    let summary = out.join("proof.json");

    // earlier outputs
    crate::outputs::remove(&summary)?;
    if let Some(path) = &options.report {
        crate::outputs::remove(path)?;
    }
    for name in &names {
        for path in deck_paths(&out, name) {
            crate::outputs::remove(&path)?;
        }
        for form in [corners::k_name(name), corners::a_name(name)] {
            crate::outputs::remove(&out.join("bench").join(form))?;
        }
    }

    let results = prove(options, &config, &names)?;
    let mut failures = Vec::new();
    for result in &results {
        let text = match &result.text.difference {
            None => format!("text equal ({} statements, {} parameters, {} files)", result.text.statements, result.text.parameters, result.text.files),
            Some(_) => "text DIFFERS".to_string(),
        };
        let energy = format!("bench {} energies, worst {:.1e} relative", result.energy.values, result.energy.worst);
        let own = result.failures();
        println!("{:<8} {text}; {energy}; {}", result.k, if own.is_empty() { "pass" } else { "FAIL" });
        failures.extend(own);
    }
    let mut outputs = vec![(summary, serde_json::to_string_pretty(&results)?)];
    if let Some(path) = &options.report {
        outputs.push((path.clone(), report(&results, &config, options)?));
    }
    write_all(&outputs)?;
    if let Some(path) = &options.report {
        println!("report: {}", path.display());
    }
    println!("cpu: {:.0} s for {} corners ({} bench sessions)", crate::sim::jobs::cpu_seconds(), results.len(), 2 * results.len());
    for failure in &failures {
        eprintln!("zapcorn corners: {failure}");
    }
    let failed: Vec<String> = results.iter().filter_map(failed_parts).collect();
    if !failed.is_empty() {
        eprintln!("zapcorn corners: failed corners: {}", failed.join(", "));
    }
    Ok(failures.is_empty())
}

/// Short name of a section's include by its role, or None for a model file shared by all.
fn role(include: &str) -> Option<(&'static str, String)> {
    let stem = |prefix: &str| include.strip_prefix(prefix).map(|rest| rest.trim_end_matches(".spice").to_string());
    if let Some(name) = stem("continuous/parameters_fet_") {
        return Some(("fet", name));
    }
    if let Some(name) = stem("continuous/parameters_res_") {
        return Some(("res", name));
    }
    if let Some(name) = stem("continuous/parameters_cap_") {
        return Some(("cap", name));
    }
    if let Some(name) = stem("rescap/") {
        return (!name.ends_with("__lin")).then_some(("rescap", name));
    }
    if let Some(name) = stem("corners/") {
        return (!name.contains('/')).then_some(("legacy", name));
    }
    if let Some(name) = stem("parameters/") {
        return Some(("statistics", name));
    }
    None
}

fn wiring(result: &SectionResult, kind: &str) -> String {
    let names: Vec<String> = result.includes.iter().filter_map(|i| role(i)).filter(|(k, _)| *k == kind).map(|(_, n)| n).collect();
    if names.is_empty() {
        "none".into()
    } else {
        names.join(", ")
    }
}

fn command_line() -> String {
    let mut words: Vec<String> = std::env::args().collect();
    if let Some(first) = words.first_mut() {
        *first = "zapcorn".into();
    }
    words.join(" ")
}

fn git(root: &Path, arguments: &[&str]) -> Option<String> {
    let output = Command::new("git").args(arguments).current_dir(root).output().ok()?;
    output.status.success().then(|| String::from_utf8_lossy(&output.stdout).trim().to_string())
}

/// Largest relative change of the cell lanes and of the probe lanes of one corner from another,
/// or None where either has no energy of that kind.
fn change(from: &BTreeMap<String, f64>, to: &BTreeMap<String, f64>) -> (Option<f64>, Option<f64>) {
    let mut cells: Option<f64> = None;
    let mut probes: Option<f64> = None;
    for (name, x) in from {
        let Some(y) = to.get(name) else { continue };
        let scale = x.abs().max(y.abs());
        let relative = if scale == 0.0 { 0.0 } else { (x - y).abs() / scale };
        let slot = if name.starts_with("p_") { &mut probes } else { &mut cells };
        *slot = Some(slot.map_or(relative, |v| v.max(relative)));
    }
    (cells, probes)
}

fn percent(value: Option<f64>) -> String {
    match value {
        None => "not simulated".into(),
        Some(0.0) => "0 (equal)".into(),
        Some(value) => format!("{:.3} %", value * 100.0),
    }
}

fn listed(names: &[String]) -> String {
    const SHOWN: usize = 4;
    if names.len() <= SHOWN {
        names.join(", ")
    } else {
        format!("{} and {} more", names[..SHOWN].join(", "), names.len() - SHOWN)
    }
}

pub fn report(results: &[SectionResult], config: &Config, options: &Options) -> Result<String> {
    let root = &options.root;
    let commit = git(root, &["rev-parse", "--short", "HEAD"]).unwrap_or_else(|| "unknown (no git)".into());
    // the report itself is removed when the command starts, so it is left out of the dirty check
    let mut status = vec!["status".to_string(), "--porcelain".into(), "--untracked-files=no".into()];
    if let Some(report) = &options.report {
        let report = if report.is_absolute() { report.clone() } else { root.join(report) };
        status.extend(["--".into(), ".".into(), format!(":(exclude,top){}", report.strip_prefix(root).unwrap_or(&report).display())]);
    }
    let status: Vec<&str> = status.iter().map(String::as_str).collect();
    let dirty = git(root, &status).is_some_and(|s| !s.is_empty());
    let paths = KitPaths::from_env()?;
    let library = match paths.model_lib.strip_prefix(&paths.root) {
        Ok(rest) => format!("$PDK_ROOT/{}", rest.display()),
        Err(_) => paths.model_lib.display().to_string(),
    };
    let bench = &config.bench;
    let find = |name: &str| results.iter().find(|r| r.section == name);
    let mut out = String::new();
    out.push_str("# Corner expansion of sky130.lib.spice\n\n");
    out.push_str("This report is written by `zapcorn corners --report` (src/check/proof.rs) from its own run. Edit the generator, not this file.\n\n");
    out.push_str(&format!(
        "Run: `{}` on the sources of commit {commit}{}, with the kit's library {} and {} bench sessions at once. It proved {} corners.\n\n",
        command_line(),
        if dirty { " with uncommitted changes" } else { "" },
        library,
        options.workers,
        results.len()
    ));
    out.push_str(&format!(
        "Each section of the library is written as build/corners/K<section>.spice, with the section's own .param lines and its includes as absolute kit paths, and as the single .lib line A<section>. The text part reads both forms with every include and .lib reference followed recursively, evaluates the top-level parameters and compares the statements one by one. The bench part loads each form once in its own ngspice session and runs one transient in which {} lanes hold the six cells at three arcs each and {} probe devices. Each lane has its own supply, and its rise and fall energies are compared against the bound of 1e-6 relative in spec/accuracy.toml. The bench runs at {} with `.option seed={}` in both forms and is never reset, so the mismatch and Monte Carlo forms draw the same sample.\n\n",
        bench.arc.len(),
        bench.probe.len(),
        temperature_label(bench.temperature),
        bench.seed
    ));

    out.push_str("## Wiring and result of each corner\n\n");
    out.push_str("| corner | FET parameters | resistor parameters | capacitor parameters | legacy corner file | legacy rescap file | statistics | parameters | text | bench |\n");
    out.push_str("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n");
    for r in results {
        let text = match &r.text.difference {
            None => format!("equal, {} statements", r.text.statements),
            Some(difference) => format!("DIFFERS: {difference}"),
        };
        let energy = if r.energy.misses.is_empty() {
            format!("{} energies, worst {:.1e}", r.energy.values, r.energy.worst)
        } else {
            format!("MISS: {}", r.energy.misses.join("; "))
        };
        out.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} | {} | {} | {text} | {energy} |\n",
            r.k,
            wiring(r, "fet"),
            wiring(r, "res"),
            wiring(r, "cap"),
            wiring(r, "legacy"),
            wiring(r, "rescap"),
            wiring(r, "statistics"),
            r.text.parameters
        ));
    }
    out.push('\n');

    let mut facts = Vec::new();
    for (section, expected) in [("ss", "res_high__cap_high"), ("ff", "res_low__cap_low")] {
        if let Some(r) = find(section) {
            let found = wiring(r, "rescap");
            if found == expected {
                facts.push(format!("K{section} includes {found}, the set that the cicsim configuration (section \"What the two letters mean\") gives it."));
            } else {
                facts.push(format!(
                    "K{section} includes {found} with resistor parameters {} and capacitor parameters {}, where a reader of the cicsim configuration (section \"What the two letters mean\") may expect {expected}.",
                    wiring(r, "res"),
                    wiring(r, "cap")
                ));
            }
        }
    }
    if let Some(tt) = find("tt") {
        for section in ["hh", "hl", "lh", "ll"] {
            let Some(r) = find(section) else { continue };
            let (cells, probes) = change(&tt.k_energies, &r.k_energies);
            let lanes_of = |result: &SectionResult| -> BTreeSet<String> {
                result.files.iter().filter(|f| f.lanes.iter().any(|l| !l.starts_with("probe "))).map(|f| f.file.clone()).collect()
            };
            let same_files = lanes_of(tt) == lanes_of(r);
            let verdict = match (same_files, cells) {
                (true, Some(0.0)) => "changes no device of the cells' plain netlists",
                (true, None) => "changes no file that the cells' FETs read, and its bench was not simulated",
                _ => "CHANGES a device of the cells' plain netlists",
            };
            let cell_text = match cells {
                None => "not simulated".to_string(),
                Some(0.0) => "equal to Ktt".to_string(),
                Some(_) => format!("{} from Ktt", percent(cells)),
            };
            facts.push(format!(
                "K{section} {verdict}: the FETs of the cells read {} files as in Ktt, every cell lane energy is {cell_text}, and the probe lanes change by up to {}.",
                if same_files { "the same" } else { "DIFFERENT" },
                percent(probes)
            ));
        }
    }
    for r in results {
        if !r.absent_from_tt.is_empty() || !r.beyond_tt.is_empty() {
            facts.push(format!(
                "{} defines {} parameters{}{}.",
                r.k,
                r.text.parameters,
                if r.absent_from_tt.is_empty() { String::new() } else { format!("; it lacks {} of Ktt", listed(&r.absent_from_tt)) },
                if r.beyond_tt.is_empty() { String::new() } else { format!("; it adds {}", listed(&r.beyond_tt)) }
            ));
        }
        if !r.absent_probes.is_empty() {
            facts.push(format!("{} defines no {}, so its bench leaves {} out.", r.k, r.absent_probes.join(" and no "), if r.absent_probes.len() == 1 { "that probe" } else { "those probes" }));
        }
        for place in &r.empty_params {
            facts.push(format!("{} reads an empty .param line at {place}.", r.k));
        }
    }
    let mut seen = BTreeSet::new();
    facts.retain(|fact| seen.insert(fact.clone()));
    if !facts.is_empty() {
        out.push_str("What the kit brings in:\n\n");
        for fact in facts {
            out.push_str(&format!("- {fact}\n"));
        }
        out.push('\n');
    }

    out.push_str("## Files and the devices that read them\n\n");
    out.push_str("A device reads a file when the file defines it, defines a parameter that its model or subcircuit reads (directly or through other parameters), or defines a device that it instantiates. A file that no bench lane reads is covered by the text part alone.\n\n");
    out.push_str("| file | corners | kit devices that read it | for example | bench lanes that read it | covered by |\n");
    out.push_str("| --- | --- | --- | --- | --- | --- |\n");
    let mut files: BTreeMap<String, (Vec<String>, BTreeSet<usize>, BTreeSet<String>, BTreeSet<String>)> = BTreeMap::new();
    for r in results {
        for f in &r.files {
            let entry = files.entry(f.file.clone()).or_default();
            entry.0.push(r.k.clone());
            entry.1.insert(f.devices);
            entry.2.extend(f.examples.iter().cloned());
            entry.3.extend(f.lanes.iter().cloned());
        }
    }
    for (file, (corners, counts, examples, lanes)) in &files {
        let corners_text = if corners.len() == results.len() { "all".to_string() } else { corners.join(" ") };
        let low = counts.iter().next().copied().unwrap_or(0);
        let high = counts.iter().last().copied().unwrap_or(0);
        let count = if low == high { low.to_string() } else { format!("{low} to {high}") };
        let example: Vec<&String> = examples.iter().take(2).collect();
        let covered = if !lanes.is_empty() {
            "bench energy and text"
        } else if high == 0 {
            "text alone: no device reads it"
        } else {
            "text alone: no bench lane reads it"
        };
        out.push_str(&format!(
            "| {file} | {corners_text} | {count} | {} | {} | {covered} |\n",
            example.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", "),
            lanes.iter().cloned().collect::<Vec<_>>().join(", ")
        ));
    }
    out.push('\n');

    if let Some(tt) = find("tt") {
        out.push_str("## Bench energies against Ktt\n\n");
        out.push_str("The largest relative change of any cell lane and of any probe lane from Ktt shows what each corner moves in the bench.\n\n");
        out.push_str("| corner | cell lanes | probe lanes |\n| --- | --- | --- |\n");
        for r in results.iter().filter(|r| r.section != "tt") {
            let (cells, probes) = change(&tt.k_energies, &r.k_energies);
            out.push_str(&format!("| {} | {} | {} |\n", r.k, percent(cells), percent(probes)));
        }
        out.push('\n');
    }

    let seconds: Vec<&SectionResult> = results.iter().filter(|r| r.second_reading.is_some()).collect();
    if !seconds.is_empty() {
        out.push_str("## Second sigma reading\n\n");
        out.push_str(&format!(
            "For the second reading the sigma parameter of each mismatch and Monte Carlo section is {} in its own .param line, and the deck says so in a comment. The flattened text of each such deck was compared with the single .lib form of its section and must differ in that one parameter alone.\n\n",
            corners::SECOND_READING
        ));
        out.push_str("| deck | result |\n| --- | --- |\n");
        for r in seconds {
            if let Some((name, error)) = &r.second_reading {
                out.push_str(&format!("| {name}.spice | {} |\n", error.as_deref().map_or("differs in its sigma parameter alone".to_string(), |e| format!("DIFFERS: {e}"))));
            }
        }
        out.push('\n');
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn map(items: &[(&str, f64)]) -> BTreeMap<String, f64> {
        items.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn energies_just_past_the_bound_miss() {
        let a = map(&[("c0/rise", 1.0), ("c0/fall", -2.0)]);
        let inside = map(&[("c0/rise", 1.0 + 0.9e-6), ("c0/fall", -2.0)]);
        let past = map(&[("c0/rise", 1.0 + 1.1e-6), ("c0/fall", -2.0)]);
        assert!(compare_energies(&inside, &a, 1e-6).misses.is_empty());
        let result = compare_energies(&past, &a, 1e-6);
        assert_eq!(result.misses.len(), 1, "{result:?}");
        assert!(result.misses[0].starts_with("c0/rise"));
    }

    #[test]
    fn the_worst_item_is_found_in_either_order() {
        let a = map(&[("x", 1.0), ("y", 1.0)]);
        let first = map(&[("x", 1.0 + 3e-7), ("y", 1.0 + 1e-7)]);
        let second = map(&[("x", 1.0 + 1e-7), ("y", 1.0 + 3e-7)]);
        assert_eq!(compare_energies(&first, &a, 1e-6).worst_item, "x");
        assert_eq!(compare_energies(&second, &a, 1e-6).worst_item, "y");
        assert!((compare_energies(&second, &a, 1e-6).worst - 3e-7 / (1.0 + 3e-7)).abs() < 1e-15);
    }

    #[test]
    fn missing_and_garbled_energies_miss() {
        let a = map(&[("x", 1.0), ("y", 2.0)]);
        let k = map(&[("x", 1.0)]);
        let result = compare_energies(&k, &a, 1e-6);
        assert_eq!(result.misses, vec!["y: no value in the expanded form".to_string()]);
        let result = compare_energies(&map(&[("x", f64::NAN), ("y", 2.0)]), &a, 1e-6);
        assert_eq!(result.misses.len(), 1);
        assert!(!compare_energies(&BTreeMap::new(), &BTreeMap::new(), 1e-6).misses.is_empty());
        // both zero is equal
        assert!(compare_energies(&map(&[("x", 0.0)]), &map(&[("x", 0.0)]), 1e-6).misses.is_empty());
    }

    #[test]
    fn failed_parts_name_the_corner() {
        let mut result = SectionResult { k: "Kss".into(), ..Default::default() };
        assert_eq!(failed_parts(&result), None);
        result.energy.misses.push("p_mrcl1/rise".into());
        assert_eq!(failed_parts(&result).unwrap(), "Kss (bench)");
        result.text.difference = Some("statement 3".into());
        assert_eq!(failed_parts(&result).unwrap(), "Kss (text, bench)");
        assert_eq!(result.failures().len(), 2);
    }

    #[test]
    fn changes_from_tt_keep_cells_and_probes_apart() {
        let tt = map(&[("c0/rise", 1.0), ("p_r/rise", 2.0)]);
        let hh = map(&[("c0/rise", 1.0), ("p_r/rise", 1.0)]);
        assert_eq!(change(&tt, &hh), (Some(0.0), Some(0.5)));
        assert_eq!(change(&hh, &tt), (Some(0.0), Some(0.5)));
        assert_eq!(change(&tt, &BTreeMap::new()), (None, None));
        let first = map(&[("c0/rise", 1.0), ("c1/rise", 1.0)]);
        let second = map(&[("c0/rise", 0.5), ("c1/rise", 0.9)]);
        let third = map(&[("c0/rise", 0.9), ("c1/rise", 0.5)]);
        assert_eq!(change(&first, &second).0, Some(0.5));
        assert_eq!(change(&first, &third).0, Some(0.5));
        assert_eq!(percent(None), "not simulated");
        assert_eq!(percent(Some(0.0)), "0 (equal)");
        assert_eq!(percent(Some(0.5)), "50.000 %");
        let names: Vec<String> = (0..6).map(|i| format!("p{i}")).collect();
        assert_eq!(listed(&names), "p0, p1, p2, p3 and 2 more");
        assert_eq!(listed(&names[..2]), "p0, p1");
    }

    #[test]
    fn includes_are_named_by_their_role() {
        assert_eq!(role("continuous/parameters_fet_ss.spice"), Some(("fet", "ss".into())));
        assert_eq!(role("rescap/res_typical__cap_typical.spice"), Some(("rescap", "res_typical__cap_typical".into())));
        assert_eq!(role("rescap/res_typical__cap_typical__lin.spice"), None);
        assert_eq!(role("corners/tt.spice"), Some(("legacy", "tt".into())));
        assert_eq!(role("corners/tt/specialized_cells.spice"), None);
        assert_eq!(role("continuous/models_fet.spice"), None);
    }

    #[test]
    fn temperatures_above_the_model_range_are_marked() {
        assert_eq!(temperature_label(125.0), "125 C");
        assert_eq!(temperature_label(125.5), "125.5 C (model extrapolation)");
        assert_eq!(temperature_label(-40.0), "-40 C");
    }

    fn config() -> Config {
        Config::read(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("corners.toml")).unwrap()
    }

    #[test]
    fn the_corner_table_is_read_and_checked() {
        let config = config();
        assert_eq!(config.names().len(), 19);
        assert_eq!(config.temperature.low, -40.0);
        assert_eq!(config.temperature.high, 125.0);
        assert_eq!(config.supply.typical, 1.8);
        assert_eq!(config.bench.arc.len(), 18);
        let mut bad = config.clone();
        bad.temperature.typical = 130.0;
        assert!(bad.check().is_err());
        let mut bad = config.clone();
        bad.names.mismatch.push("Ktt".into());
        assert!(bad.check().is_err());
        let mut bad = config.clone();
        bad.bench.probe[0].instance = "x a 0 nokit_res".into();
        assert!(bad.check().is_err());
        // a ramp must fit four times in a half period
        let mut edge = config.clone();
        edge.bench.ramp_ps = 500.0;
        assert!(edge.check().is_ok());
        edge.bench.ramp_ps = 500.001;
        assert!(edge.check().is_err());
        let mut bad = config;
        bad.temperature.typical = bad.temperature.high;
        assert!(bad.check().is_err());
        assert!(toml::from_str::<Config>("[names]\nfirst = []\n").is_err());
    }

    #[test]
    fn bench_arcs_move_an_output_of_the_kit_cell() {
        let config = config();
        let paths = KitPaths::from_env().unwrap();
        let cells: Vec<&str> = config.bench.arc.iter().map(|a| a.cell.as_str()).collect();
        let library = kit::read_liberty(&paths.liberty("tt_025C_1v80"), &cells).unwrap();
        check_arcs(&config.bench, &library).unwrap();

        // A2_N high holds X of a2bb2o_1 low whatever A1_N does
        let mut bench = config.bench.clone();
        bench.arc[0].side.insert("A2_N".into(), true);
        assert!(check_arcs(&bench, &library).unwrap_err().to_string().contains("moves no output"));
        // ebufn_2 A with TE_B high drives nothing
        let mut bench = config.bench.clone();
        let ebufn = bench.arc.iter().position(|a| a.cell.ends_with("ebufn_2") && a.input == "A").unwrap();
        bench.arc[ebufn].side.insert("TE_B".into(), true);
        assert!(check_arcs(&bench, &library).is_err());
        let mut bench = config.bench.clone();
        bench.arc[0].side.remove("B2");
        assert!(check_arcs(&bench, &library).unwrap_err().to_string().contains("the other inputs are"));
        let mut bench = config.bench.clone();
        bench.arc[0].input = "Q".into();
        assert!(check_arcs(&bench, &library).is_err());
        // one arc short and one arc over
        let mut bench = config.bench.clone();
        bench.arc.remove(0);
        assert!(check_arcs(&bench, &library).unwrap_err().to_string().contains("2 arcs of sky130_fd_sc_hd__a2bb2o_1"));
        let mut bench = config.bench;
        bench.arc.push(bench.arc[0].clone());
        assert!(check_arcs(&bench, &library).unwrap_err().to_string().contains("4 arcs of sky130_fd_sc_hd__a2bb2o_1"));
    }

    #[test]
    fn sections_and_names_must_match() {
        let config = config();
        let section = |name: &str| Section { name: name.into(), line: 1, entries: vec![] };
        let all: Vec<Section> = config.names().iter().map(|n| section(&n[1..])).collect();
        assert_eq!(match_sections(&config, &all).unwrap().len(), 19);
        let mut extra = all.clone();
        extra.push(section("nokit"));
        assert!(match_sections(&config, &extra).unwrap_err().to_string().contains("section nokit, which corners.toml does not name"));
        let short: Vec<Section> = all[1..].to_vec();
        assert!(match_sections(&config, &short).unwrap_err().to_string().contains("corner Ktt names section tt"));
    }
}
