use std::fmt::Write as _;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use crate::characterise::accuracy::UnseenTiming;
use crate::check::event::{netlist, number, ports};
use crate::check::independent::{read_text, write_text};
use crate::check::independent::{self, Edge, Levels, Method, Simulation, Start, Transient, VDD};
use crate::kit::model::{Library, Table};

pub const CELL: &str = "sky130_fd_sc_hd__ebufn_2";
const PORTS: [&str; 7] = ["A", "TE_B", "Z", "VPWR", "VPB", "VGND", "VNB"];
const SCRIPT: &str = "sta/ebufn_2_load.tcl";
const HOLD: f64 = 5e-9;

// OpenSTA prints capacitance to 1e-6 pF and times to 1e-6 ns
const PRINTED_PF: f64 = 1e-6;
const PRINTED_NS: f64 = 1e-6;

pub use crate::check::event::Options;

// OpenSTA

#[derive(Clone, Debug, PartialEq)]
pub struct StaLoad {
    /// set_load on the port z
    pub load_pf: f64,
    /// total_output_net_capacitance of the arc lookup, the pin Z included
    pub net_pf: f64,
    pub rise_ps: f64,
    pub fall_ps: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct StaFigures {
    pub slew_ns: f64,
    pub loads: Vec<StaLoad>,
}

#[derive(Default)]
struct Arc {
    net_pf: Option<f64>,
    delay_ns: Option<f64>,
}

#[derive(Default)]
struct Section {
    load_pf: f64,
    rise: Option<Arc>,
    fall: Option<Arc>,
}

/// The value of `NAME = value` on a report_dcalc line, which may start with a table rule.
fn assignment(line: &str, name: &str) -> Option<String> {
    let rest = line.split_once(name)?.1.trim_start().strip_prefix('=')?;
    Some(rest.trim().to_string())
}

/// The edge of an arc heading such as `A ^ -> Z ^`; the buffer must keep the edge.
fn arc_heading(line: &str) -> Result<Option<Edge>> {
    let words: Vec<&str> = line.split_whitespace().collect();
    if words.len() != 5 || words[2] != "->" {
        return Ok(None);
    }
    let edge = |mark: &str| match mark {
        "^" => Some(Edge::Rise),
        "v" => Some(Edge::Fall),
        _ => None,
    };
    let (Some(input), Some(output)) = (edge(words[1]), edge(words[4])) else {
        return Ok(None);
    };
    if [words[0], words[3]] != ["A", "Z"] {
        bail!("report_dcalc gives the arc {line:?}, not one from A to Z");
    }
    if input != output {
        bail!("report_dcalc gives the arc {line:?}, which inverts A");
    }
    Ok(Some(input))
}

pub fn parse_sta(text: &str) -> Result<StaFigures> {
    let mut slew_ns = None;
    let mut sections: Vec<Section> = Vec::new();
    let mut current: Option<Edge> = None;
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.starts_with("Warning") || trimmed.starts_with("Error") {
            bail!("sta printed {trimmed:?}");
        }

        // lines of the script
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        if words.first() == Some(&"zload") {
            match words[1..] {
                ["slew_ns", value] if slew_ns.is_none() => slew_ns = Some(number(value, "zload slew_ns")?),
                ["load_pf", value] => {
                    let load_pf = number(value, "zload load_pf")?;
                    if sections.iter().any(|section| section.load_pf == load_pf) {
                        bail!("the load {load_pf} pF is reported twice");
                    }
                    sections.push(Section {
                        load_pf,
                        ..Section::default()
                    });
                    current = None;
                }
                _ => bail!("unexpected script line {trimmed:?}"),
            }
            continue;
        }

        // report_dcalc of the current load
        let Some(section) = sections.last_mut() else {
            continue;
        };
        if let Some(cell) = trimmed.strip_prefix("Cell:") {
            if cell.trim() != CELL {
                bail!("report_dcalc is for cell {}, not {CELL}", cell.trim());
            }
        }
        if let Some(kind) = trimmed.strip_prefix("Arc type:") {
            if kind.trim() != "combinational" {
                bail!("report_dcalc gives an arc of type {}, not combinational", kind.trim());
            }
        }
        if let Some(edge) = arc_heading(trimmed)? {
            let slot = match edge {
                Edge::Rise => &mut section.rise,
                Edge::Fall => &mut section.fall,
            };
            if slot.is_some() {
                bail!(
                    "report_dcalc gives the A {} arc twice at {} pF",
                    edge.name(),
                    section.load_pf
                );
            }
            *slot = Some(Arc::default());
            current = Some(edge);
            continue;
        }
        let Some(edge) = current else {
            continue;
        };
        let arc = match edge {
            Edge::Rise => section.rise.as_mut(),
            Edge::Fall => section.fall.as_mut(),
        }
        .unwrap();
        if let Some(value) = assignment(trimmed, "input_net_transition") {
            let slew = number(&value, "input_net_transition")?;
            match slew_ns {
                Some(set) if (slew - set).abs() <= PRINTED_NS => {}
                Some(set) => bail!("report_dcalc reads slew {slew} ns, not the {set} ns that the script sets"),
                None => bail!("report_dcalc comes before the line zload slew_ns"),
            }
        }
        if let Some(value) = assignment(trimmed, "total_output_net_capacitance") {
            let net = number(&value, "total_output_net_capacitance")?;
            if arc.net_pf.is_some_and(|seen| seen != net) {
                bail!(
                    "report_dcalc reads two loads, {} and {net} pF, for one arc",
                    arc.net_pf.unwrap()
                );
            }
            arc.net_pf = Some(net);
        }
        if let Some(value) = trimmed.strip_prefix("Delay =") {
            if arc.delay_ns.is_some() {
                bail!("the A {} arc at {} pF has two delays", edge.name(), section.load_pf);
            }
            arc.delay_ns = Some(number(value, "Delay")?);
        }
    }

    let slew_ns = slew_ns.ok_or_else(|| anyhow!("the sta output has no line zload slew_ns"))?;
    if sections.is_empty() {
        bail!("the sta output has no line zload load_pf");
    }
    let mut loads = Vec::new();
    for section in sections {
        let read = |arc: &Option<Arc>, edge: Edge| -> Result<(f64, f64)> {
            let arc = arc
                .as_ref()
                .ok_or_else(|| anyhow!("report_dcalc has no A {} arc at {} pF", edge.name(), section.load_pf))?;
            match (arc.net_pf, arc.delay_ns) {
                (Some(net), Some(delay)) => Ok((net, delay * 1e3)),
                _ => bail!(
                    "the A {} arc at {} pF lacks its load or its delay",
                    edge.name(),
                    section.load_pf
                ),
            }
        };
        let (rise_net, rise_ps) = read(&section.rise, Edge::Rise)?;
        let (fall_net, fall_ps) = read(&section.fall, Edge::Fall)?;
        if rise_net != fall_net {
            bail!(
                "the rise and fall arcs at {} pF read {rise_net} and {fall_net} pF",
                section.load_pf
            );
        }
        loads.push(StaLoad {
            load_pf: section.load_pf,
            net_pf: rise_net,
            rise_ps,
            fall_ps,
        });
    }
    Ok(StaFigures { slew_ns, loads })
}

fn run_sta(root: &Path, folder: &Path, liberty: &Path) -> Result<StaFigures> {
    let script = root.join(SCRIPT);
    if !script.is_file() {
        bail!("the OpenSTA script {} is missing", script.display());
    }
    let (log, errors) = (folder.join("sta.log"), folder.join("sta.err"));
    let create = |path: &Path| File::create(path).with_context(|| format!("cannot create {}", path.display()));
    let mut command = Command::new("sta");
    command
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("ZLOAD_LIBERTY", liberty)
        .current_dir(folder)
        .stdout(create(&log)?)
        .stderr(create(&errors)?);
    let mut child = crate::sim::jobs::spawn(&mut command, folder).context("sta (OpenSTA) must be on PATH")?;
    let status = crate::sim::jobs::wait(&mut child)?;
    let text = read_text(&log)?;
    let error_text = read_text(&errors)?;
    if !status.success() || !error_text.trim().is_empty() {
        let messages: Vec<&str> = text
            .lines()
            .filter(|line| line.starts_with("Error") || line.starts_with("Warning"))
            .chain(error_text.lines())
            .collect();
        bail!(
            "sta ended with {status} (see {}): {}",
            log.display(),
            messages.join("; ")
        );
    }
    parse_sta(&text).with_context(|| format!("sta output {}", log.display()))
}

// library

/// Thresholds of the written library and the capacitance of its pin Z (pF).
fn read_library(path: &Path) -> Result<(Levels, f64, Library)> {
    let library = crate::kit::read_liberty(path, &[CELL])?;
    crate::check::event::check_units(&library.header, false)
        .with_context(|| format!("liberty file {}", path.display()))?;
    let levels = Levels::from_thresholds(&library.header.thresholds, VDD)
        .with_context(|| format!("header of {}", path.display()))?;
    let output = library.cells[0]
        .pin("Z")
        .ok_or_else(|| anyhow!("{CELL} in {} has no pin Z", path.display()))?;
    let capacitance = output
        .capacitance
        .ok_or_else(|| anyhow!("pin Z of {CELL} in {} has no capacitance", path.display()))?;
    if capacitance.is_nan() || capacitance < 0.0 {
        bail!("pin Z of {CELL} has capacitance {capacitance} pF");
    }
    Ok((levels, capacitance, library))
}

fn check_sum(load: &StaLoad, pin_pf: f64) -> Result<()> {
    if (load.net_pf - (load.load_pf + pin_pf)).abs() > PRINTED_PF {
        bail!(
            "OpenSTA reads {} pF at set_load {} pF, not the load plus the {pin_pf} pF of pin Z",
            load.net_pf,
            load.load_pf
        );
    }
    Ok(())
}

/// The A to Z delay tables, which must hold the slew and the summed load inside their grid.
fn check_grid(library: &Library, slew_ns: f64, net_pf: f64) -> Result<()> {
    let output = library.cells[0].pin("Z").unwrap();
    let arcs: Vec<_> = output
        .timing
        .iter()
        .filter(|timing| timing.related_pin == "A" && matches!(timing.timing_type.as_str(), "" | "combinational"))
        .collect();
    let [arc] = arcs[..] else {
        bail!(
            "pin Z of {CELL} has {} combinational timing groups from A, not one",
            arcs.len()
        );
    };
    for (name, table) in [("cell_rise", &arc.cell_rise), ("cell_fall", &arc.cell_fall)] {
        let table: &Table = table
            .as_ref()
            .ok_or_else(|| anyhow!("the A to Z arc of {CELL} has no {name}"))?;
        let template = library
            .header
            .templates
            .iter()
            .find(|template| template.name == table.template)
            .ok_or_else(|| anyhow!("{name} names the template {:?}, which the header lacks", table.template))?;
        if template.variables != ["input_net_transition", "total_output_net_capacitance"] {
            bail!(
                "{name} has variables {:?}, not the slew and then the load",
                template.variables
            );
        }
        let inside = |index: &[f64], value: f64| {
            index.first().is_some_and(|&low| value >= low) && index.last().is_some_and(|&high| value <= high)
        };
        if !inside(&table.index_1, slew_ns) || !inside(&table.index_2, net_pf) {
            bail!(
                "{name} of A to Z spans {:?} ns and {:?} pF, which leaves {slew_ns} ns, {net_pf} pF to extrapolation",
                table.index_1,
                table.index_2
            );
        }
    }
    Ok(())
}

// decks

#[derive(Clone, Debug)]
pub struct Setup {
    pub view: String,
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub levels: Levels,
    pub slew_ns: f64,
}

/// A deck with TE_B low and an ideal capacitor on Z; A switches once from the DC point, as the tables time it.
pub fn deck(setup: &Setup, edge: Edge, load_pf: f64, stem: &str) -> Transient {
    let full_ramp = setup.levels.full_ramp(setup.slew_ns, edge, VDD);
    Transient {
        title: format!(
            "zload deck: {} {CELL} A {} with TE_B=0, {:.4} fF on Z",
            setup.view,
            edge.name(),
            load_pf * 1e3
        ),
        cell: CELL.to_string(),
        models: setup.models.clone(),
        netlist: setup.netlist.clone(),
        ports: setup.ports.clone(),
        pin: "A".to_string(),
        output: "Z".to_string(),
        side: vec![("TE_B".to_string(), false)],
        edge,
        from: Start::Dc,
        full_ramp,
        hold: full_ramp + HOLD,
        load_pf: Some(load_pf),
        other_outputs: Vec::new(),
        method: Method::Gear,
        levels: setup.levels.clone(),
        measure: true,
        data: format!("{stem}.dat"),
    }
}

// the check

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub load_pf: f64,
    pub edge: Edge,
    pub sta_ps: f64,
    pub deck_ps: f64,
    /// the deck with the Z capacitance added to the capacitor, which OpenSTA would report for a
    /// library indexed by the external load
    pub shifted_ps: f64,
    pub allowed_ps: f64,
}

impl Row {
    pub fn new(load_pf: f64, edge: Edge, sta_ps: f64, deck_ps: f64, shifted_ps: f64, bound: &UnseenTiming) -> Row {
        Row {
            load_pf,
            edge,
            sta_ps,
            deck_ps,
            shifted_ps,
            allowed_ps: independent::allowed(deck_ps, bound.pct, bound.floor_ps),
        }
    }

    pub fn agrees(&self) -> bool {
        independent::agrees(self.sta_ps, self.deck_ps, self.allowed_ps)
    }

    /// Whether a library of the other convention would miss the bound here.
    pub fn catches_shift(&self) -> bool {
        self.shifted_ps.is_finite() && !independent::agrees(self.shifted_ps, self.deck_ps, self.allowed_ps)
    }
}

/// Edges on which no load tells the two conventions apart.
pub fn blind_edges(rows: &[Row]) -> Vec<Edge> {
    [Edge::Rise, Edge::Fall]
        .into_iter()
        .filter(|&edge| !rows.iter().any(|row| row.edge == edge && row.catches_shift()))
        .collect()
}

pub fn report(view: &str, liberty: &Path, slew_ns: f64, pin_pf: f64, rows: &[Row]) -> String {
    let mut out = String::new();
    writeln!(out, "{CELL}, {view} view, A to Z with TE_B low").unwrap();
    writeln!(out, "library {}", liberty.display()).unwrap();
    writeln!(
        out,
        "slew {slew_ns} ns, Z capacitance {:.4} fF in the library",
        pin_pf * 1e3
    )
    .unwrap();
    writeln!(out).unwrap();
    writeln!(
        out,
        "| load (fF) | A edge | OpenSTA (ps) | deck (ps) | error (ps) | bound (ps) | result | deck at load + Z (ps) | other convention caught |"
    )
    .unwrap();
    writeln!(out, "| --- | --- | --- | --- | --- | --- | --- | --- | --- |").unwrap();
    for row in rows {
        writeln!(
            out,
            "| {:.3} | {} | {:.2} | {:.2} | {:+.2} | {:.2} | {} | {:.2} | {} |",
            row.load_pf * 1e3,
            row.edge.name(),
            row.sta_ps,
            row.deck_ps,
            row.sta_ps - row.deck_ps,
            row.allowed_ps,
            if row.agrees() { "pass" } else { "FAIL" },
            row.shifted_ps,
            if row.catches_shift() { "yes" } else { "no" }
        )
        .unwrap();
    }
    writeln!(out).unwrap();
    writeln!(
        out,
        "A library whose Z tables are indexed by the external load would give OpenSTA the deck at load + Z."
    )
    .unwrap();
    out
}

/// Runs OpenSTA and the decks, prints the comparison, and returns whether every row is within the bound.
pub fn main(options: &Options) -> Result<bool> {
    let folder = options.start("zload")?;
    let bound = crate::characterise::accuracy::read_accuracy(&options.accuracy)?.unseen_timing;
    if !options.liberty.is_file() {
        bail!("the Liberty file {} is missing", options.liberty.display());
    }
    let liberty = options
        .liberty
        .canonicalize()
        .with_context(|| format!("resolving {}", options.liberty.display()))?;
    let (levels, pin_pf, library) = read_library(&liberty)?;
    let models = options.pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !models.is_file() {
        bail!("the model library {} is missing", models.display());
    }
    let netlist = netlist(options, CELL)?;
    let ports = ports(&netlist, CELL, &PORTS)?;
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    write_text(
        &folder.join(".spiceinit"),
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n",
    )?;

    // OpenSTA, which must sum the pin Z into the load it reads
    let sta = run_sta(&options.root, &folder, &liberty)?;
    for load in &sta.loads {
        check_sum(load, pin_pf)?;
        check_grid(&library, sta.slew_ns, load.net_pf)?;
    }

    // decks at the port load and at the port load plus pin Z
    let setup = Setup {
        view: options.view.clone(),
        models,
        netlist,
        ports,
        levels,
        slew_ns: sta.slew_ns,
    };
    let mut decks = Vec::new();
    for (number, load) in sta.loads.iter().enumerate() {
        for edge in [Edge::Rise, Edge::Fall] {
            for (kind, load_pf) in [("port", load.load_pf), ("shifted", load.load_pf + pin_pf)] {
                let stem = format!("load{}_{}_{kind}", number + 1, edge.name());
                decks.push((stem.clone(), deck(&setup, edge, load_pf, &stem)));
            }
        }
    }
    for (stem, spec) in &decks {
        write_text(&folder.join(format!("{stem}.sp")), &independent::transient_deck(spec))?;
    }
    let simulations: Vec<Simulation> = decks
        .iter()
        .map(|(stem, _)| Simulation {
            folder: folder.clone(),
            deck: format!("{stem}.sp"),
            log: format!("{stem}.log"),
            errors: format!("{stem}.err"),
        })
        .collect();
    let outcomes = independent::simulate(Path::new("ngspice"), &simulations, options.workers);
    let mut delays = Vec::new();
    for ((stem, spec), outcome) in decks.iter().zip(outcomes) {
        let read = || -> Result<f64> {
            outcome?;
            let log = read_text(&folder.join(format!("{stem}.log")))?;
            let data = read_text(&folder.join(&spec.data))?;
            let result = independent::read_transient(spec, &log, &data)?;
            if result.output_edge != Some(spec.edge) {
                bail!("Z moves {:?} on an A {}", result.output_edge, spec.edge.name());
            }
            result.delay_ps.ok_or_else(|| anyhow!("the deck gives no delay"))
        };
        delays.push(read().with_context(|| format!("deck {}", folder.join(format!("{stem}.sp")).display()))?);
    }

    let mut rows = Vec::new();
    let mut pairs = delays.chunks(2);
    for load in &sta.loads {
        for (edge, sta_ps) in [(Edge::Rise, load.rise_ps), (Edge::Fall, load.fall_ps)] {
            let pair = pairs.next().unwrap();
            rows.push(Row::new(load.load_pf, edge, sta_ps, pair[0], pair[1], &bound));
        }
    }
    let mut text = report(&options.view, &liberty, sta.slew_ns, pin_pf, &rows);
    let agrees = rows.iter().all(Row::agrees);
    writeln!(
        text,
        "\nbound {} % of the deck or {} ps, whichever is larger: {}",
        bound.pct,
        bound.floor_ps,
        if agrees { "pass" } else { "FAIL" }
    )
    .unwrap();

    // fail a check that cannot separate the conventions, because it would pass a library of either
    let blind = blind_edges(&rows);
    for edge in &blind {
        writeln!(
            text,
            "no load tells the conventions apart on the A {} edge: FAIL",
            edge.name()
        )
        .unwrap();
    }
    print!("{text}");
    write_text(&folder.join("report.md"), &text)?;
    Ok(agrees && blind.is_empty())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::model::{Cell, Header, Pin, TableTemplate, Timing};

    fn arc(heading: &str, net: &str, delay: &str) -> String {
        format!(
            "{heading}
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.100000
|       total_output_net_capacitance = {net}
Table value = {delay}
PVT scale factor = 1.000000
Delay = {delay}

------- input_net_transition = 0.100000
|       total_output_net_capacitance = {net}
Table value = 0.050000
Slew = 0.050000
Driver waveform slew = 0.050000

.............................................

"
        )
    }

    fn section(load: &str, arcs: &[String]) -> String {
        format!(
            "zload load_pf {load}\nLibrary: made_up\nCell: {CELL}\nArc sense: positive_unate\nArc type: combinational\n{}",
            arcs.concat()
        )
    }

    // made-up delays
    fn report() -> String {
        format!(
            "zload slew_ns 0.1\n{}{}",
            section(
                "0.002",
                &[
                    arc("A ^ -> Z ^", "0.004500", "0.120000"),
                    arc("A v -> Z v", "0.004500", "0.140000")
                ]
            ),
            section(
                "0.02",
                &[
                    arc("A ^ -> Z ^", "0.022500", "0.300000"),
                    arc("A v -> Z v", "0.022500", "0.200000")
                ]
            )
        )
    }

    fn close(value: f64, expected: f64, tolerance: f64) {
        assert!(
            (value - expected).abs() <= tolerance,
            "{value} is not within {tolerance} of {expected}"
        );
    }

    #[test]
    fn reads_report_dcalc() {
        let figures = parse_sta(&report()).unwrap();
        assert_eq!(figures.slew_ns, 0.1);
        assert_eq!(figures.loads.len(), 2);
        let light = &figures.loads[0];
        assert_eq!((light.load_pf, light.net_pf), (0.002, 0.0045));
        close(light.rise_ps, 120.0, 1e-9);
        close(light.fall_ps, 140.0, 1e-9);
        close(figures.loads[1].rise_ps, 300.0, 1e-9);
        close(figures.loads[1].fall_ps, 200.0, 1e-9);
    }

    #[test]
    fn refuses_broken_reports() {
        let good = report();
        let no_fall = format!(
            "zload slew_ns 0.1\n{}",
            section("0.002", &[arc("A ^ -> Z ^", "0.004500", "0.120000")])
        );
        let twice = format!(
            "zload slew_ns 0.1\n{}",
            section(
                "0.002",
                &[
                    arc("A ^ -> Z ^", "0.0045", "0.12"),
                    arc("A v -> Z v", "0.0045", "0.14"),
                    arc("A ^ -> Z ^", "0.0045", "0.12")
                ]
            )
        );
        let cases = [
            good.replace("Delay = 0.140000", "Delay = 0.14x000"),
            good.replace("= 0.022500", "= "),
            good.replace("Delay = 0.300000\n", ""),
            good.replace("A v -> Z v", "A v -> Z ^"),
            good.replace("zload slew_ns 0.1\n", ""),
            good.replace("zload load_pf 0.02", "zload load_pf 0.002"),
            good.replace("input_net_transition = 0.100000", "input_net_transition = 0.200000"),
            good.replace("Arc type: combinational", "Arc type: three_state_enable"),
            format!("Warning: ebufn_2_load.tcl line 20, pin te_b not found.\n{good}"),
            format!("{good}Delay = 0.1\n"),
            no_fall,
            twice,
            String::new(),
        ];
        for text in &cases {
            assert!(parse_sta(text).is_err(), "accepted:\n{text}");
        }
    }

    #[test]
    fn bound_is_five_percent_or_two_picoseconds() {
        let bound = UnseenTiming {
            pct: 5.0,
            floor_ps: 2.0,
        };
        let row = |sta: f64, deck: f64| Row::new(0.002, Edge::Rise, sta, deck, f64::NAN, &bound);
        assert!(row(104.99, 100.0).agrees());
        assert!(!row(105.01, 100.0).agrees());
        assert!(row(95.01, 100.0).agrees());
        assert!(!row(94.99, 100.0).agrees());
        assert!(row(21.99, 20.0).agrees());
        assert!(!row(22.01, 20.0).agrees());
        assert!(!row(17.99, 20.0).agrees());
        assert!(!row(f64::NAN, 20.0).agrees());
    }

    #[test]
    fn both_edges_must_tell_the_conventions_apart() {
        let bound = UnseenTiming {
            pct: 5.0,
            floor_ps: 2.0,
        };
        let row = |edge, shifted| Row::new(0.002, edge, 100.0, 100.0, shifted, &bound);
        assert!(row(Edge::Rise, 105.01).catches_shift());
        assert!(!row(Edge::Rise, 104.99).catches_shift());
        assert!(!row(Edge::Rise, f64::NAN).catches_shift());

        let caught = row(Edge::Rise, 120.0);
        let missed = row(Edge::Rise, 101.0);
        assert!(blind_edges(&[caught.clone(), missed.clone(), row(Edge::Fall, 90.0)]).is_empty());
        assert!(blind_edges(&[missed.clone(), caught, row(Edge::Fall, 90.0)]).is_empty());
        assert_eq!(blind_edges(&[missed, row(Edge::Fall, 110.0)]), [Edge::Rise]);
        assert_eq!(
            blind_edges(&[row(Edge::Rise, 110.0), row(Edge::Fall, 103.0)]),
            [Edge::Fall]
        );
    }

    #[test]
    fn net_load_is_the_port_plus_pin_z() {
        let load = |net_pf| StaLoad {
            load_pf: 0.002,
            net_pf,
            rise_ps: 100.0,
            fall_ps: 100.0,
        };
        assert!(check_sum(&load(0.0045009), 0.0025).is_ok());
        assert!(check_sum(&load(0.0044991), 0.0025).is_ok());
        assert!(check_sum(&load(0.0045011), 0.0025).is_err());
        assert!(check_sum(&load(0.0044989), 0.0025).is_err());
        assert!(check_sum(&load(0.002), 0.0025).is_err());
    }

    fn grid_library(arcs: usize) -> Library {
        let table = Table {
            template: "delay".into(),
            index_1: vec![0.05, 0.2],
            index_2: vec![0.003, 0.03],
            values: vec![0.1; 4],
        };
        let timing = Timing {
            related_pin: "A".into(),
            timing_type: "combinational".into(),
            cell_rise: Some(table.clone()),
            cell_fall: Some(table),
            ..Timing::default()
        };
        Library {
            header: Header {
                templates: vec![TableTemplate {
                    kind: "lu_table_template".into(),
                    name: "delay".into(),
                    variables: vec!["input_net_transition".into(), "total_output_net_capacitance".into()],
                    indices: Vec::new(),
                }],
                ..Header::default()
            },
            cells: vec![Cell {
                name: CELL.into(),
                pins: vec![Pin {
                    name: "Z".into(),
                    timing: vec![timing; arcs],
                    ..Pin::default()
                }],
                ..Cell::default()
            }],
        }
    }

    #[test]
    fn tables_must_hold_the_point_without_extrapolation() {
        let library = grid_library(1);
        assert!(check_grid(&library, 0.1, 0.003).is_ok());
        assert!(check_grid(&library, 0.1, 0.03).is_ok());
        assert!(check_grid(&library, 0.1, 0.0029999).is_err());
        assert!(check_grid(&library, 0.1, 0.0300001).is_err());
        assert!(check_grid(&library, 0.2001, 0.01).is_err());
        assert!(check_grid(&grid_library(2), 0.1, 0.01).is_err());
        assert!(check_grid(&grid_library(0), 0.1, 0.01).is_err());
    }

    fn setup() -> Setup {
        let thresholds = crate::fixtures::kit_thresholds();
        Setup {
            view: "plain".into(),
            models: PathBuf::from("models.lib"),
            netlist: PathBuf::from("cells.spice"),
            ports: PORTS.iter().map(|port| port.to_string()).collect(),
            levels: Levels::from_thresholds(&thresholds, VDD).unwrap(),
            slew_ns: 0.1,
        }
    }

    /// Corners of the pwl source of A in a rendered deck.
    fn corners(deck: &str) -> Vec<(f64, f64)> {
        let line = deck.lines().find(|line| line.starts_with("vpin_a ")).unwrap();
        let inner = line.split_once("pwl(").unwrap().1.trim_end_matches(')');
        let numbers: Vec<f64> = inner.split_whitespace().map(|word| word.parse().unwrap()).collect();
        numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect()
    }

    /// Time at which the source passes `volts` on its last edge in the direction given.
    fn crossing(corners: &[(f64, f64)], volts: f64, rising: bool) -> f64 {
        corners
            .windows(2)
            .filter(|pair| (pair[1].1 > pair[0].1) == rising && pair[1].1 != pair[0].1)
            .map(|pair| pair[0].0 + (volts - pair[0].1) / (pair[1].1 - pair[0].1) * (pair[1].0 - pair[0].0))
            .next_back()
            .unwrap()
    }

    #[test]
    fn deck_ramps_a_once_over_the_slew_from_its_dc_level() {
        for edge in [Edge::Rise, Edge::Fall] {
            let spec = deck(&setup(), edge, 0.002, "trial");
            close(spec.full_ramp, 0.1e-9 / 0.6, 1e-18);
            let text = independent::transient_deck(&spec);
            let corners = corners(&text);
            let rising = edge == Edge::Rise;
            let (low, high) = (
                crossing(&corners, 0.2 * VDD, rising),
                crossing(&corners, 0.8 * VDD, rising),
            );
            close((high - low).abs(), 0.1e-9, 1e-15);
            close(
                crossing(&corners, 0.0, rising).min(crossing(&corners, VDD, rising)),
                spec.start(),
                1e-15,
            );

            // A holds its level before the edge from time zero
            let level = if rising { 0.0 } else { VDD };
            assert!(corners.iter().filter(|corner| corner.0 < spec.start()).all(|corner| corner.1 == level), "{corners:?}");
            assert!(text.contains("vpin_te_b te_b 0 0\n"), "{text}");
            assert!(text.contains("cout_z z 0 2e-3p\n"), "{text}");
        }
    }

    // a made-up cell: pin Z of 3 fF, and 2 by 2 delay tables over slew 0.05 and 0.2 ns and load 3 and 30 fF
    const RISE: [[f64; 2]; 2] = [[0.09, 0.31], [0.13, 0.37]];
    const FALL: [[f64; 2]; 2] = [[0.11, 0.23], [0.17, 0.29]];

    fn made_up_library() -> String {
        let table = |name: &str, values: &[[f64; 2]; 2]| {
            format!(
                "{name} (delay) {{ index_1 (\"0.05, 0.2\"); index_2 (\"0.003, 0.03\"); values (\"{}, {}\", \"{}, {}\"); }}",
                values[0][0], values[0][1], values[1][0], values[1][1]
            )
        };
        format!(
            "library (made_up) {{
  delay_model : table_lookup;
  time_unit : \"1ns\"; voltage_unit : \"1V\"; current_unit : \"1mA\";
  leakage_power_unit : \"1nW\"; capacitive_load_unit (1, pf);
  nom_voltage : 1.8; nom_temperature : 25; nom_process : 1;
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  operating_conditions (typical) {{ process : 1; temperature : 25; voltage : 1.8; }}
  default_operating_conditions : typical;
  lu_table_template (delay) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 (\"0.05, 0.2\"); index_2 (\"0.003, 0.03\"); }}
  cell ({CELL}) {{
    pin (A) {{ direction : input; capacitance : 0.002; }}
    pin (TE_B) {{ direction : input; capacitance : 0.004; }}
    pin (Z) {{ direction : output; capacitance : 0.003; function : \"(A)\"; three_state : \"(TE_B)\";
      timing () {{ related_pin : \"A\"; timing_sense : positive_unate; timing_type : combinational;
        {} {}
        rise_transition (scalar) {{ values (\"0.05\"); }} fall_transition (scalar) {{ values (\"0.05\"); }} }}
    }}
  }}
}}
",
            table("cell_rise", &RISE),
            table("cell_fall", &FALL)
        )
    }

    fn bilinear(values: &[[f64; 2]; 2], slew: f64, load: f64) -> f64 {
        crate::fixtures::bilinear(values, [0.05, 0.2], [0.003, 0.03], slew, load)
    }

    const RELEASE: &str = "doc/results/release/plain/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib";

    #[test]
    fn library_must_be_in_nanoseconds_and_picofarads() {
        let folder = std::env::temp_dir().join(format!("zapcorn-zload-units-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let release = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(RELEASE)).unwrap();
        let edited = |from: &str, to: &str| {
            assert!(release.contains(from), "{from}");
            release.replace(from, to)
        };
        let read = |name: &str, text: String| {
            let path = folder.join(format!("{name}.lib"));
            std::fs::write(&path, text).unwrap();
            read_library(&path).map(|_| ()).map_err(|error| format!("{error:#}"))
        };

        read("release", release.clone()).unwrap();
        read("same_ns", edited("\"1ns\"", "\"1000ps\"")).unwrap();
        read("millivolts", edited("\"1V\"", "\"1mV\"")).unwrap();
        let refused = [
            ("picoseconds", edited("\"1ns\"", "\"1ps\""), "0.001 ns and 1 pF"),
            ("femtofarads", edited("\"pf\")", "\"ff\")"), "1 ns and 0.001 pF"),
            ("past_one", edited("\"1ns\"", "\"1.000001ns\""), "1.000001 ns"),
            ("no_time", edited("time_unit : \"1ns\";", ""), "no time_unit"),
            ("no_load", edited("capacitive_load_unit(1.0000000000, \"pf\");", ""), "no capacitive_load_unit"),
            ("garbled_time", edited("\"1ns\"", "\"1 fortnight\""), "time_unit"),
        ];
        for (name, text, expected) in refused {
            let message = read(name, text).unwrap_err();
            assert!(message.contains(expected), "{name}: {message}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn opensta_reads_the_tables_at_the_port_load_plus_pin_z() {
        let folder = std::env::temp_dir().join(format!("zapcorn-zload-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let liberty = folder.join("made_up.lib");
        std::fs::write(&liberty, made_up_library()).unwrap();
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));

        let figures = run_sta(root, &folder, &liberty).unwrap();
        assert_eq!(figures.loads.len(), 2);
        for load in &figures.loads {
            check_sum(load, 0.003).unwrap();
            let net = load.load_pf + 0.003;
            close(load.rise_ps, bilinear(&RISE, figures.slew_ns, net) * 1e3, 2e-3);
            close(load.fall_ps, bilinear(&FALL, figures.slew_ns, net) * 1e3, 2e-3);
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
