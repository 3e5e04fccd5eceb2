use crate::arcs::{self, ArcState, HiddenState};
use crate::decks::Circuit;
use crate::gates::{self, Accuracy, Check, GateResult};
use crate::jobs;
use crate::kit::{self, KitPaths};
use crate::liberty;
use crate::logic;
use crate::model::{Cell, Library, OperatingConditions, Pin, Power, Table, Timing};
use crate::tables;
use crate::worker::{Job, JobKind, Record};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Child, Command};
use std::time::{Duration, Instant};

pub const DEFAULT_CELLS: [&str; 2] = ["sky130_fd_sc_hd__nor4b_4", "sky130_fd_sc_hd__a2bb2o_1"];
pub const VIEWS: [&str; 2] = ["plain", "extracted"];
pub const KIT_CORNER: &str = "tt_025C_1v80";
pub const CONFIG_CORNER: &str = "tt";
pub const LIBRARY_NAME: &str = "zapcorn_sky130_fd_sc_hd__tt_025C_1v80";
/// Refinement passes at most.
pub const PASSES: usize = 3;
/// Index values this close (relative) are one simulated point.
const SAME_POINT: f64 = 1e-5;
/// Time added to every period beyond three kit delays (ns). A transient costs about the same at
/// any period, because the step cap scales with it, while a doubling costs a whole transient.
const SETTLE_MARGIN: f64 = 6.0;
/// Jobs a worker takes before a circuit group is split over more workers.
const JOBS_PER_WORKER: usize = 250;

#[derive(Clone, Debug)]
pub struct Options {
    pub root: PathBuf,
    pub views: Vec<String>,
    pub cells: Vec<String>,
    pub workers: usize,
    pub name: String,
}

/// Where a job's result is filed: one (arc, state) or hidden state at one point.
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
struct Key {
    view: String,
    cell: String,
    input: String,
    side: String,
    slew: u64,
    load: u64,
}

fn bits(value: f64) -> u64 {
    // six significant digits absorb float noise in a grid value; kit index values that differ from
    // the grid only in their last digits are mapped onto the grid by grid_value before a lookup
    let rounded = format!("{:.5e}", value);
    rounded.parse::<f64>().unwrap_or(value).to_bits()
}

#[derive(Default)]
struct Counters {
    loads: usize,
    load_seconds: f64,
    transients: usize,
    transient_seconds: f64,
}

/// Timing arc of one input to one output, with its states and its grid.
#[derive(Clone, Debug)]
struct ArcPlan {
    input: String,
    output: String,
    states: Vec<ArcState>,
    slews: Vec<f64>,
    loads: Vec<f64>,
    kit_slews: Vec<f64>,
    kit_loads: Vec<f64>,
}

#[derive(Clone, Debug)]
struct HiddenPlan {
    state: HiddenState,
    slews: Vec<f64>,
    kit_slews: Vec<f64>,
    load: f64,
}

struct CellPlan {
    view: String,
    kit_cell: Cell,
    circuit: Circuit,
    arcs: Vec<ArcPlan>,
    hidden: Vec<HiddenPlan>,
    inputs: Vec<String>,
}

struct Session {
    options: Options,
    header: crate::model::Header,
    vdd: f64,
    records: HashMap<Key, Record>,
    counters: Counters,
    run_dir: PathBuf,
    batch: usize,
}

impl Options {
    /// Every option is checked here, before any folder is touched.
    pub fn check(&self) -> Result<()> {
        if self.workers == 0 {
            bail!("--jobs must be 1 or more");
        }
        if self.views.is_empty() {
            bail!("--views names no view; the views are {}", VIEWS.join(" and "));
        }
        for (position, view) in self.views.iter().enumerate() {
            if !VIEWS.contains(&view.as_str()) {
                bail!("--views: unknown view '{view}'; the views are {}", VIEWS.join(" and "));
            }
            if self.views[..position].contains(view) {
                bail!("--views names {view} twice");
            }
        }
        if self.cells.is_empty() {
            bail!("--cells names no cell");
        }
        for (position, cell) in self.cells.iter().enumerate() {
            if cell.trim().is_empty() {
                bail!("--cells: cell {} of the list is blank", position + 1);
            }
            if cell.chars().any(|c| c.is_whitespace() || c.is_control()) {
                bail!("--cells: '{}' holds white space or a control character", cell.escape_debug());
            }
            if self.cells[..position].contains(cell) {
                bail!("--cells names {cell} twice");
            }
        }
        // the run folder build/runs/NAME is emptied, so NAME must stay a single plain folder name
        let plain = self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-' || c == '.');
        if self.name.is_empty() || !plain || self.name.starts_with('.') {
            bail!("--name '{}' must be a folder name of letters, digits, '_', '-' and '.', not starting with '.'", self.name.escape_debug());
        }
        Ok(())
    }
}

pub fn characterise(options: Options) -> Result<bool> {
    let started = Instant::now();
    options.check()?;
    let root = options.root.clone();
    let accuracy = gates::read_accuracy(&root.join("spec/accuracy.toml"))?;
    let pending = gates::read_pending(&root.join("signoff/pending"))?;
    pending.refuse_gate_rows()?;
    let paths = KitPaths::from_env()?;
    let names: Vec<&str> = options.cells.iter().map(String::as_str).collect();
    let kit_library = kit::read_liberty(&paths.liberty(KIT_CORNER), &names)?;
    let header = kit_library.header.clone();
    let corner = header
        .operating_conditions
        .iter()
        .find(|c| c.name == KIT_CORNER)
        .cloned()
        .ok_or_else(|| anyhow!("the kit's {KIT_CORNER} library has no operating_conditions {KIT_CORNER}"))?;
    let run_dir = root.join("build/runs").join(&options.name);
    if run_dir.exists() {
        std::fs::remove_dir_all(&run_dir).with_context(|| format!("clearing {}", run_dir.display()))?;
    }
    std::fs::create_dir_all(&run_dir)?;

    let mut plans = Vec::new();
    for view in &options.views {
        for cell in &kit_library.cells {
            plans.push(plan_cell(&root, &paths, view, cell, &corner)?);
        }
    }
    let mut context = Session {
        options: options.clone(),
        header: header.clone(),
        vdd: corner.voltage,
        records: HashMap::new(),
        counters: Counters::default(),
        run_dir: run_dir.clone(),
        batch: 0,
    };

    // truth tables and the kit grids with their cell centres
    let mut jobs = Vec::new();
    for plan in &plans {
        jobs.extend(dc_jobs(plan));
        jobs.extend(grid_jobs(&context, plan));
    }
    execute(&mut context, &plans, jobs, "grid")?;
    for plan in &plans {
        check_truth(&context, plan)?;
    }

    // refinement passes
    let mut refinement = Vec::new();
    for pass in 1..=PASSES {
        let mut jobs = Vec::new();
        let mut added = 0;
        for plan in plans.iter_mut() {
            let (rows, new_jobs) = refine(&context, plan, &accuracy);
            added += rows;
            jobs.extend(new_jobs);
        }
        refinement.push(format!("pass {pass}: {added} rows or columns added"));
        if jobs.is_empty() {
            break;
        }
        execute(&mut context, &plans, jobs, &format!("refine{pass}"))?;
    }
    let worst_midpoints: Vec<String> = plans.iter().flat_map(|plan| midpoint_misses(&context, plan, &accuracy)).collect();

    // unseen points, simulated fresh
    let mut jobs = Vec::new();
    for plan in &plans {
        jobs.extend(unseen_jobs(&context, plan));
    }
    execute(&mut context, &plans, jobs, "unseen")?;

    // tables, gates and libraries
    let mut report = String::new();
    let mut all_pass = true;
    let mut gate_lines = Vec::new();
    let mut histograms = String::new();
    let mut written: BTreeMap<String, Vec<Cell>> = BTreeMap::new();
    let mut capacitances = vec![
        "| view | cell | pin | rise_capacitance (fF) | kit | fall_capacitance (fF) | kit | capacitance (fF) | kit |".to_string(),
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |".to_string(),
    ];
    for plan in &plans {
        let cell = match build_cell(&context, plan) {
            Ok(cell) => cell,
            Err(error) => {
                all_pass = false;
                gate_lines.push(format!("FAIL tables {} {}: {error:#}", plan.view, plan.kit_cell.name));
                continue;
            }
        };
        capacitances.extend(capacitance_rows(&plan.view, &plan.kit_cell, &cell));
        let mut notes = Vec::new();
        let results = evaluate(&context, plan, &cell, &accuracy, &mut histograms, &mut notes)?;
        for result in &results {
            gate_lines.push(result.to_string());
        }
        gate_lines.extend(notes);
        match decide(&results, &pending, &plan.view, &plan.kit_cell.name) {
            Decision::Write => written.entry(plan.view.clone()).or_default().push(cell),
            Decision::LeaveOut(line) => gate_lines.push(line),
            Decision::Fail(line) => {
                gate_lines.push(line);
                all_pass = false;
            }
        }
    }
    // every failed point belongs to a cell, whose failed_points result has decided it above

    for (view, cells) in &written {
        let library = Library { header: header.clone(), cells: cells.clone() };
        let slews = driver_slews(&plans);
        let waveform = liberty::driver_waveform(&slews, header.thresholds.slew_lower_rise_pct, header.thresholds.slew_upper_rise_pct);
        let text = liberty::write_library(&library, LIBRARY_NAME, &corner, &waveform)?;
        let path = root.join("build/lib").join(view).join(KIT_CORNER).join(format!("{LIBRARY_NAME}.lib"));
        liberty::write_file(&path, &text)?;
        gate_lines.push(format!("wrote {} ({} cells)", path.strip_prefix(&root).unwrap_or(&path).display(), cells.len()));
    }
    for view in &options.views {
        if !written.contains_key(view) {
            let path = root.join("build/lib").join(view).join(KIT_CORNER).join(format!("{LIBRARY_NAME}.lib"));
            let _ = std::fs::remove_file(&path);
            gate_lines.push(format!("no library written for {view}"));
        }
    }

    let counters = &context.counters;
    let mean = if counters.transients > 0 { counters.transient_seconds / counters.transients as f64 } else { 0.0 };
    writeln!(report, "# zapcorn run {}\n", options.name)?;
    writeln!(report, "views: {}", options.views.join(" "))?;
    writeln!(report, "cells: {}", options.cells.join(" "))?;
    writeln!(report, "workers: {}", options.workers)?;
    writeln!(report, "circuit loads: {} ({:.1} s)", counters.loads, counters.load_seconds)?;
    writeln!(report, "transients: {}", counters.transients)?;
    writeln!(report, "mean transient time: {:.3} s", mean)?;
    let doubled: Vec<usize> = context.records.values().filter(|r| r.doublings > 0).map(|r| r.doublings).collect();
    writeln!(
        report,
        "points whose period doubled: {} of {} (at most {} doublings)",
        doubled.len(),
        context.records.len(),
        doubled.iter().max().copied().unwrap_or(0)
    )?;
    let failed: Vec<String> = plans
        .iter()
        .flat_map(|plan| failed_points(&context, &plan.view, &plan.kit_cell.name).into_iter().map(move |f| format!("{} {} {f}", plan.view, plan.kit_cell.name)))
        .collect();
    writeln!(report, "failed points: {}", failed.len())?;
    for failure in &failed {
        writeln!(report, "  {failure}")?;
    }
    writeln!(report, "wall time: {:.0} s\n", started.elapsed().as_secs_f64())?;
    writeln!(report, "## refinement\n")?;
    for line in &refinement {
        writeln!(report, "{line}")?;
    }
    for line in worst_midpoints.iter() {
        writeln!(report, "{line}")?;
    }
    writeln!(report, "\n## tails\n")?;
    let cells: Vec<(String, String)> = plans.iter().map(|plan| (plan.view.clone(), plan.kit_cell.name.clone())).collect();
    for line in tail_lines(&context, &cells) {
        writeln!(report, "{line}")?;
    }
    writeln!(report, "\n## pin capacitance\n")?;
    for line in &capacitances {
        writeln!(report, "{line}")?;
    }
    writeln!(report, "\n## gates\n")?;
    for line in &gate_lines {
        writeln!(report, "{line}")?;
    }
    writeln!(report, "\n## histograms\n\n{histograms}")?;
    let report_dir = root.join("build/reports").join(&options.name);
    std::fs::create_dir_all(&report_dir)?;
    std::fs::write(report_dir.join("report.md"), &report)?;
    write_records(&context, &report_dir)?;
    println!("{report}");
    Ok(all_pass)
}

#[derive(Debug, PartialEq)]
enum Decision {
    Write,
    LeaveOut(String),
    Fail(String),
}

/// A cell that misses a gate is left out only where the committed pending list names it.
fn decide(results: &[GateResult], pending: &gates::Pending, view: &str, cell: &str) -> Decision {
    let misses: Vec<&str> = results.iter().filter(|r| !r.pass).map(|r| r.gate.as_str()).collect();
    if misses.is_empty() {
        return Decision::Write;
    }
    match pending.cell_left_out(view, cell, CONFIG_CORNER) {
        Some(row) => Decision::LeaveOut(format!(
            "LEFT OUT {view} {cell}: missed {}; signoff/pending line {} names it ({})",
            misses.join(", "),
            row.line,
            row.reason
        )),
        None => Decision::Fail(format!(
            "FAIL {view} {cell}: missed {} and signoff/pending has no row {view}:liberty:{cell}/{CONFIG_CORNER}/present",
            misses.join(", ")
        )),
    }
}

/// Every characterised slew, for the normalized_driver_waveform index.
fn driver_slews(plans: &[CellPlan]) -> Vec<f64> {
    let mut slews = Vec::new();
    for plan in plans {
        for arc in &plan.arcs {
            slews = tables::merge_index(&slews, &arc.slews);
        }
        for hidden in &plan.hidden {
            slews = tables::merge_index(&slews, &hidden.slews);
        }
    }
    slews
}

fn plan_cell(root: &Path, paths: &KitPaths, view: &str, cell: &Cell, corner: &OperatingConditions) -> Result<CellPlan> {
    let netlist = match view {
        "plain" => {
            let subckt = kit::read_subckt(&paths.cell_spice, &cell.name)?;
            let path = root.join("build/netlists/plain").join(format!("{}.spice", cell.name));
            std::fs::create_dir_all(path.parent().unwrap())?;
            std::fs::write(&path, format!("* {} from the kit's cell netlist\n{}\n", cell.name, subckt.text))?;
            path
        }
        "extracted" => {
            let path = root.join("build/extracted").join(format!("{}.spice", cell.name));
            if !path.exists() {
                let mut command = Command::new("signoff");
                command.args(["extract", "signoff/extracted.toml", &cell.name]).current_dir(root);
                let mut child = jobs::spawn(&mut command, root).context("running signoff extract (is signoff on PATH?)")?;
                let status = jobs::wait(&mut child)?;
                if !status.success() || !path.exists() {
                    bail!("signoff extract signoff/extracted.toml {} did not write {}", cell.name, path.display());
                }
            }
            path
        }
        other => bail!("unknown view {other}: the views are plain and extracted"),
    };
    let subckt = kit::read_subckt(&netlist, &cell.name)?;
    let inputs: Vec<String> = cell.inputs().iter().map(|p| p.name.clone()).collect();
    let mut functions = Vec::new();
    for pin in cell.outputs() {
        let text = pin.function.as_deref().ok_or_else(|| anyhow!("{} pin {} has no function", cell.name, pin.name))?;
        let expr = logic::parse(text.trim_matches('"')).with_context(|| format!("{} pin {}", cell.name, pin.name))?;
        functions.push((pin.name.clone(), expr));
    }
    let found = arcs::enumerate(&inputs, &functions).with_context(|| format!("arcs of {}", cell.name))?;
    let model_lib = paths.model_lib.display().to_string();
    let circuit = Circuit {
        view: view.to_string(),
        corner: KIT_CORNER.to_string(),
        cell: cell.name.clone(),
        vdd: corner.voltage,
        temp: corner.temperature,
        models: vec![format!(".lib \"{model_lib}\" tt")],
        netlist,
        ports: subckt.ports.clone(),
        inputs: inputs.clone(),
        outputs: functions.iter().map(|(name, _)| name.clone()).collect(),
    };

    let mut arc_plans: Vec<ArcPlan> = Vec::new();
    for state in &found.timing {
        if let Some(plan) = arc_plans.iter_mut().find(|a| a.input == state.input && a.output == state.output) {
            plan.states.push(state.clone());
            continue;
        }
        let output = cell.pin(&state.output).ok_or_else(|| anyhow!("{} has no pin {}", cell.name, state.output))?;
        let timing = output
            .timing
            .iter()
            .find(|t| t.related_pin == state.input)
            .ok_or_else(|| anyhow!("{} {}: the kit has no timing group for related pin {}", cell.name, state.output, state.input))?;
        let delay = timing
            .cell_rise
            .as_ref()
            .or(timing.cell_fall.as_ref())
            .ok_or_else(|| anyhow!("{} {} from {}: no delay table in the kit", cell.name, state.output, state.input))?;
        let power = output.power.iter().find(|p| p.related_pin.as_deref() == Some(state.input.as_str()));
        let power_table = power.and_then(|p| p.rise_power.as_ref().or(p.fall_power.as_ref()));
        let (power_slews, power_loads) =
            power_table.map(|t| (t.index_1.clone(), t.index_2.clone())).unwrap_or_else(|| (delay.index_1.clone(), delay.index_2.clone()));
        let slews = merge_close(&delay.index_1, &power_slews);
        let loads = merge_close(&delay.index_2, &power_loads);
        arc_plans.push(ArcPlan {
            input: state.input.clone(),
            output: state.output.clone(),
            states: vec![state.clone()],
            kit_slews: slews.clone(),
            kit_loads: loads.clone(),
            slews,
            loads,
        });
    }
    let smallest_load = arc_plans.iter().filter_map(|a| a.loads.first().copied()).fold(f64::INFINITY, f64::min);
    let smallest_load = if smallest_load.is_finite() { smallest_load } else { 0.0005 };
    let mut hidden = Vec::new();
    for state in &found.hidden {
        let pin = cell.pin(&state.input).ok_or_else(|| anyhow!("{} has no pin {}", cell.name, state.input))?;
        let table = pin
            .power
            .iter()
            .find_map(|p| p.rise_power.as_ref().or(p.fall_power.as_ref()))
            .ok_or_else(|| anyhow!("{} pin {}: the kit has no input power table to take a grid from", cell.name, pin.name))?;
        hidden.push(HiddenPlan { state: state.clone(), slews: table.index_1.clone(), kit_slews: table.index_1.clone(), load: smallest_load });
    }
    Ok(CellPlan { view: view.to_string(), kit_cell: cell.clone(), circuit, arcs: arc_plans, hidden, inputs })
}

/// Union of two indices, where values within SAME_POINT are one point and the first index's value is kept.
fn merge_close(first: &[f64], second: &[f64]) -> Vec<f64> {
    let mut merged: Vec<f64> = first.to_vec();
    for &value in second {
        if !merged.iter().any(|&m| same_point(m, value)) {
            merged.push(value);
        }
    }
    merged.sort_by(|a, b| a.partial_cmp(b).unwrap());
    merged
}

fn same_point(a: f64, b: f64) -> bool {
    (a - b).abs() <= SAME_POINT * a.abs().max(b.abs())
}

/// The grid's own value for an index value within SAME_POINT of it.
fn grid_value(index: &[f64], value: f64) -> f64 {
    index.iter().copied().find(|&v| same_point(v, value)).unwrap_or(value)
}

fn side_text(side: &[(String, bool)]) -> String {
    side.iter().map(|(p, v)| format!("{p}={}", u8::from(*v))).collect::<Vec<_>>().join(",")
}

fn key(view: &str, cell: &str, input: &str, side: &[(String, bool)], slew: f64, load: f64) -> Key {
    Key { view: view.into(), cell: cell.into(), input: input.into(), side: side_text(side), slew: bits(slew), load: bits(load) }
}

struct Planned {
    key: Key,
    job: Job,
}

fn dc_jobs(plan: &CellPlan) -> Vec<Planned> {
    let count = plan.inputs.len();
    (0..(1usize << count))
        .map(|code| {
            let side: Vec<(String, bool)> =
                plan.inputs.iter().enumerate().map(|(k, pin)| (pin.clone(), code >> (count - 1 - k) & 1 == 1)).collect();
            Planned {
                key: key(&plan.view, &plan.kit_cell.name, "", &side, 0.0, 0.0),
                job: Job::dc(side),
            }
        })
        .collect()
}

fn edge_job(context: &Session, plan: &CellPlan, input: &str, side: &[(String, bool)], toggles: Vec<String>, slew: f64, load: f64) -> Planned {
    let t = &context.header.thresholds;
    let share = (t.slew_upper_rise_pct - t.slew_lower_rise_pct) / 100.0;
    let full_ramp = slew * 1e-9 * t.slew_derate / share;
    let period = full_ramp + settle_estimate(plan, input, toggles.first().map(String::as_str), slew, load);
    Planned {
        key: key(&plan.view, &plan.kit_cell.name, input, side, slew, load),
        job: Job {
            id: 0,
            kind: JobKind::Edge,
            input: input.to_string(),
            side: side.to_vec(),
            toggles,
            slew,
            full_ramp,
            load,
            other_load: load,
            period,
            input_share: t.input_threshold_share(),
            output_share: t.output_rise_pct / 100.0,
            slew_lower: t.slew_lower_rise_pct / 100.0,
            slew_upper: t.slew_upper_rise_pct / 100.0,
            slew_derate: t.slew_derate,
        },
    }
}

trait Shares {
    fn input_threshold_share(&self) -> f64;
}

impl Shares for crate::model::Thresholds {
    fn input_threshold_share(&self) -> f64 {
        self.input_rise_pct / 100.0
    }
}

/// Settling time after the input ramp, from the kit's own delay and transition at that point.
/// The SETTLE_MARGIN covers the slow tail of a series stack, which the kit tables do not show;
/// a window that does not close within the period is run again with the period doubled.
fn settle_estimate(plan: &CellPlan, input: &str, output: Option<&str>, slew: f64, load: f64) -> f64 {
    let mut longest: f64 = 0.0;
    if let Some(output) = output.and_then(|o| plan.kit_cell.pin(o)) {
        if let Some(timing) = output.timing.iter().find(|t| t.related_pin == input) {
            for table in [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition].into_iter().flatten() {
                longest = longest.max(tables::interpolate(table, slew, load));
            }
        }
    }
    (3.0 * longest.max(0.0) + SETTLE_MARGIN) * 1e-9
}

/// Every grid point and cell centre of an arc, for each of its states.
fn arc_grid_jobs(context: &Session, plan: &CellPlan, arc: &ArcPlan) -> Vec<Planned> {
    let mut jobs = Vec::new();
    let centres_1 = tables::geometric_midpoints(&arc.slews);
    let centres_2 = tables::geometric_midpoints(&arc.loads);
    for state in &arc.states {
        let points = arc.slews.iter().flat_map(|&s| arc.loads.iter().map(move |&l| (s, l)));
        let centres = centres_1.iter().flat_map(|&s| centres_2.iter().map(move |&l| (s, l)));
        for (slew, load) in points.chain(centres) {
            jobs.push(edge_job(context, plan, &arc.input, &state.side, vec![arc.output.clone()], slew, load));
        }
    }
    jobs
}

fn hidden_grid_jobs(context: &Session, plan: &CellPlan, hidden: &HiddenPlan) -> Vec<Planned> {
    hidden
        .slews
        .iter()
        .chain(tables::geometric_midpoints(&hidden.slews).iter())
        .map(|&slew| edge_job(context, plan, &hidden.state.input, &hidden.state.side, vec![], slew, hidden.load))
        .collect()
}

fn grid_jobs(context: &Session, plan: &CellPlan) -> Vec<Planned> {
    let mut jobs = Vec::new();
    for arc in &plan.arcs {
        jobs.extend(arc_grid_jobs(context, plan, arc));
    }
    for hidden in &plan.hidden {
        jobs.extend(hidden_grid_jobs(context, plan, hidden));
    }
    jobs
}

fn unseen_jobs(context: &Session, plan: &CellPlan) -> Vec<Planned> {
    let mut jobs = Vec::new();
    for arc in &plan.arcs {
        for state in &arc.states {
            for &slew in &tables::unseen_points(&arc.slews) {
                for &load in &tables::unseen_points(&arc.loads) {
                    jobs.push(edge_job(context, plan, &arc.input, &state.side, vec![arc.output.clone()], slew, load));
                }
            }
        }
    }
    for hidden in &plan.hidden {
        for &slew in &tables::unseen_points(&hidden.slews) {
            jobs.push(edge_job(context, plan, &hidden.state.input, &hidden.state.side, vec![], slew, hidden.load));
        }
    }
    jobs
}

/// Runs the planned jobs that have no record yet, grouped by circuit and split over workers.
fn execute(context: &mut Session, plans: &[CellPlan], planned: Vec<Planned>, stage: &str) -> Result<()> {
    let mut groups: BTreeMap<(String, String), Vec<Planned>> = BTreeMap::new();
    let mut seen = std::collections::HashSet::new();
    for item in planned {
        if context.records.contains_key(&item.key) || !seen.insert(item.key.clone()) {
            continue;
        }
        groups.entry((item.key.view.clone(), item.key.cell.clone())).or_default().push(item);
    }
    let total: usize = groups.values().map(Vec::len).sum();
    if total == 0 {
        return Ok(());
    }
    let mut shards: Vec<(PathBuf, Vec<Key>)> = Vec::new();
    for ((view, cell), items) in groups {
        let plan = plans
            .iter()
            .find(|p| p.view == view && p.kit_cell.name == cell)
            .ok_or_else(|| anyhow!("no plan for {view} {cell}"))?;
        let pieces = items.len().div_ceil(JOBS_PER_WORKER).clamp(1, context.options.workers.max(1));
        let size = items.len().div_ceil(pieces);
        for chunk in items.chunks(size) {
            context.batch += 1;
            let folder = context.run_dir.join(format!("w{:03}", context.batch));
            std::fs::create_dir_all(&folder)?;
            let jobs: Vec<Job> = chunk.iter().enumerate().map(|(id, p)| Job { id, ..p.job.clone() }).collect();
            std::fs::write(folder.join("circuit.json"), serde_json::to_string_pretty(&plan.circuit)?)?;
            std::fs::write(folder.join("jobs.json"), serde_json::to_string(&jobs)?)?;
            shards.push((folder, chunk.iter().map(|p| p.key.clone()).collect()));
        }
    }

    let bar = indicatif::ProgressBar::new(total as u64);
    bar.set_style(
        indicatif::ProgressStyle::with_template("{prefix:>8} [{bar:40}] {pos}/{len} jobs, {elapsed}")
            .unwrap_or_else(|_| indicatif::ProgressStyle::default_bar())
            .progress_chars("=> "),
    );
    bar.set_prefix(stage.to_string());
    let mut waiting: Vec<usize> = (0..shards.len()).rev().collect();
    let mut running: Vec<(usize, Child)> = Vec::new();
    let mut failures = Vec::new();
    loop {
        while running.len() < context.options.workers.max(1) {
            let Some(index) = waiting.pop() else { break };
            let folder = &shards[index].0;
            let arguments = [PathBuf::from("worker"), folder.join("circuit.json"), folder.join("jobs.json"), folder.join("records.jsonl")];
            running.push((index, jobs::start_worker(&arguments, folder)?));
        }
        if running.is_empty() {
            break;
        }
        std::thread::sleep(Duration::from_millis(300));
        let mut still = Vec::new();
        for (index, mut child) in running {
            match jobs::poll(&mut child)? {
                Some(status) if !status.success() => {
                    let failure = jobs::failure(&shards[index].0, status);
                    bar.println(&failure);
                    failures.push(failure);
                }
                Some(_) => {}
                None => still.push((index, child)),
            }
        }
        running = still;
        let done: usize = shards.iter().map(|(folder, _)| count_lines(&folder.join("records.jsonl"))).sum();
        bar.set_position(done as u64);
    }
    bar.finish();
    if !failures.is_empty() {
        bail!("{} of {} workers of stage {stage} failed, and their run folders are kept:\n  {}", failures.len(), shards.len(), failures.join("\n  "));
    }

    for (folder, keys) in &shards {
        let path = folder.join("records.jsonl");
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let mut got = 0;
        for line in text.lines() {
            let record: Record = serde_json::from_str(line).with_context(|| format!("record in {}", path.display()))?;
            let key = keys.get(record.id).ok_or_else(|| anyhow!("record id {} out of range in {}", record.id, path.display()))?;
            context.counters.transients += record.transients;
            context.counters.transient_seconds += record.seconds;
            context.records.insert(key.clone(), record);
            got += 1;
        }
        if got < keys.len() {
            bail!("worker {} ended without error but wrote {} of {} records", folder.display(), got, keys.len());
        }
        let path = folder.join("summary.json");
        let summary = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let summary: crate::worker::Summary = serde_json::from_str(&summary).with_context(|| format!("bad summary {}", path.display()))?;
        context.counters.loads += summary.loads;
        context.counters.load_seconds += summary.load_seconds;
    }
    Ok(())
}

fn count_lines(path: &Path) -> usize {
    std::fs::read(path).map(|b| b.iter().filter(|&&c| c == b'\n').count()).unwrap_or(0)
}

fn check_truth(context: &Session, plan: &CellPlan) -> Result<()> {
    for output in &plan.circuit.outputs {
        let pin = plan.kit_cell.pin(output).ok_or_else(|| anyhow!("no pin {output}"))?;
        let expr = logic::parse(pin.function.as_deref().unwrap_or_default().trim_matches('"'))?;
        let mut measured = Vec::new();
        for planned in dc_jobs(plan) {
            let record = context
                .records
                .get(&planned.key)
                .ok_or_else(|| anyhow!("{} {}: DC point [{}] was not simulated", plan.view, plan.kit_cell.name, planned.key.side))?;
            if let Some(error) = &record.error {
                bail!("{} {}: DC point [{}] failed: {error}", plan.view, plan.kit_cell.name, planned.key.side);
            }
            let level = record.levels.iter().find(|(p, _)| p == output).map(|(_, v)| *v).ok_or_else(|| anyhow!("no level of {output}"))?;
            let assignment: BTreeMap<String, bool> = planned.job.side.iter().cloned().collect();
            measured.push((assignment, level));
        }
        arcs::check_truth_table(output, &expr, &measured, context.vdd)
            .with_context(|| format!("{} netlist of {} against its Liberty function", plan.view, plan.kit_cell.name))?;
    }
    Ok(())
}

/// Values at one point of an arc: worst delay and transition per output edge and mean energies.
#[derive(Clone, Copy, Debug, Default)]
struct ArcPoint {
    rise_delay: f64,
    fall_delay: f64,
    rise_transition: f64,
    fall_transition: f64,
    rise_energy: f64,
    fall_energy: f64,
    rise_energy_stream: f64,
    fall_energy_stream: f64,
    /// the VPB share of the mean energies
    rise_well: f64,
    fall_well: f64,
}

fn arc_point(context: &Session, view: &str, cell: &str, arc: &ArcPlan, slew: f64, load: f64) -> Option<ArcPoint> {
    let mut point = ArcPoint::default();
    let (mut rises, mut falls) = (0.0, 0.0);
    for state in &arc.states {
        let record = context.records.get(&key(view, cell, &arc.input, &state.side, slew, load))?;
        if record.error.is_some() {
            return None;
        }
        for edge in &record.edges {
            let (_, output_rise, delay, transition) = edge.outputs.iter().find(|o| o.0 == arc.output)?.clone();
            if output_rise {
                point.rise_delay = point.rise_delay.max(delay);
                point.rise_transition = point.rise_transition.max(transition);
                point.rise_energy += edge.energy_measure;
                point.rise_energy_stream += edge.energy_stream;
                point.rise_well += edge.bias;
                rises += 1.0;
            } else {
                point.fall_delay = point.fall_delay.max(delay);
                point.fall_transition = point.fall_transition.max(transition);
                point.fall_energy += edge.energy_measure;
                point.fall_energy_stream += edge.energy_stream;
                point.fall_well += edge.bias;
                falls += 1.0;
            }
        }
    }
    if rises == 0.0 || falls == 0.0 {
        return None;
    }
    point.rise_energy /= rises;
    point.fall_energy /= falls;
    point.rise_energy_stream /= rises;
    point.fall_energy_stream /= falls;
    point.rise_well /= rises;
    point.fall_well /= falls;
    Some(point)
}

/// Energies of one hidden-power point by input edge: first measure, second measure and VPB share.
#[derive(Clone, Copy, Debug)]
struct HiddenPoint {
    rise: f64,
    fall: f64,
    rise_stream: f64,
    fall_stream: f64,
    rise_well: f64,
    fall_well: f64,
}

fn hidden_point(context: &Session, view: &str, cell: &str, hidden: &HiddenPlan, slew: f64) -> Option<HiddenPoint> {
    let record = context.records.get(&key(view, cell, &hidden.state.input, &hidden.state.side, slew, hidden.load))?;
    if record.error.is_some() || record.edges.len() != 2 {
        return None;
    }
    let rise = record.edges.iter().find(|e| e.input_rise)?;
    let fall = record.edges.iter().find(|e| !e.input_rise)?;
    Some(HiddenPoint {
        rise: rise.energy_measure,
        fall: fall.energy_measure,
        rise_stream: rise.energy_stream,
        fall_stream: fall.energy_stream,
        rise_well: rise.bias,
        fall_well: fall.bias,
    })
}

type Quantity = fn(&ArcPoint) -> f64;

const QUANTITIES: [(&str, Quantity, bool); 6] = [
    ("cell_rise", |p| p.rise_delay, true),
    ("cell_fall", |p| p.fall_delay, true),
    ("rise_transition", |p| p.rise_transition, true),
    ("fall_transition", |p| p.fall_transition, true),
    ("rise_power", |p| p.rise_energy, false),
    ("fall_power", |p| p.fall_energy, false),
];

fn arc_table(context: &Session, plan: &CellPlan, arc: &ArcPlan, quantity: Quantity, template: &str, slews: &[f64], loads: &[f64]) -> Result<Table> {
    tables::build_table(template, slews, loads, |i, j| {
        arc_point(context, &plan.view, &plan.kit_cell.name, arc, slews[i], loads[j]).map(|p| quantity(&p))
    })
    .with_context(|| format!("{} {} {} to {}", plan.view, plan.kit_cell.name, arc.input, arc.output))
}

/// Adds the slew row and load column of every cell centre whose value misses bilinear
/// interpolation of the current grid by more than half the gate's bound.
fn refine(context: &Session, plan: &mut CellPlan, accuracy: &Accuracy) -> (usize, Vec<Planned>) {
    let mut added = 0;
    let mut jobs = Vec::new();
    let view = plan.view.clone();
    let cell = plan.kit_cell.name.clone();
    let snapshot: Vec<ArcPlan> = plan.arcs.clone();
    for (index, arc) in snapshot.iter().enumerate() {
        let Misses { rows, columns, .. } = misses_of_arc(context, &view, &cell, arc, accuracy);
        if rows.is_empty() && columns.is_empty() {
            continue;
        }
        added += rows.len() + columns.len();
        let target = &mut plan.arcs[index];
        target.slews = tables::merge_index(&target.slews, &rows);
        target.loads = tables::merge_index(&target.loads, &columns);
        let grown = target.clone();
        jobs.extend(arc_grid_jobs(context, plan, &grown));
    }
    let hidden_snapshot = plan.hidden.clone();
    for (index, hidden) in hidden_snapshot.iter().enumerate() {
        let rows = hidden_misses(context, &view, &cell, hidden, accuracy).rows;
        if rows.is_empty() {
            continue;
        }
        added += rows.len();
        let target = &mut plan.hidden[index];
        target.slews = tables::merge_index(&target.slews, &rows);
        let grown = target.clone();
        jobs.extend(hidden_grid_jobs(context, plan, &grown));
    }
    (added, jobs)
}

/// Centres past half the gate's bound (as rows and columns to add) and centres whose point failed.
#[derive(Debug, Default, PartialEq)]
struct Misses {
    rows: Vec<f64>,
    columns: Vec<f64>,
    failed: Vec<String>,
}

/// The error of the first state that voids a point, or the state with no record.
fn point_failure(context: &Session, view: &str, cell: &str, input: &str, sides: &[&[(String, bool)]], slew: f64, load: f64) -> String {
    for side in sides {
        match context.records.get(&key(view, cell, input, side, slew, load)) {
            None => return format!("[{}] has no record", side_text(side)),
            Some(record) => {
                if let Some(error) = &record.error {
                    return format!("[{}] {error}", side_text(side));
                }
            }
        }
    }
    "no state gives both output edges".into()
}

fn misses_of_arc(context: &Session, view: &str, cell: &str, arc: &ArcPlan, accuracy: &Accuracy) -> Misses {
    let centres_1 = tables::geometric_midpoints(&arc.slews);
    let centres_2 = tables::geometric_midpoints(&arc.loads);
    let mut misses = Misses::default();
    let (mut rows, mut columns) = (Vec::new(), Vec::new());
    let sides: Vec<&[(String, bool)]> = arc.states.iter().map(|s| s.side.as_slice()).collect();
    let grid: Vec<Vec<Option<ArcPoint>>> =
        arc.slews.iter().map(|&s| arc.loads.iter().map(|&l| arc_point(context, view, cell, arc, s, l)).collect()).collect();
    for (i, &slew) in centres_1.iter().enumerate() {
        for (j, &load) in centres_2.iter().enumerate() {
            let Some(centre) = arc_point(context, view, cell, arc, slew, load) else {
                let cause = point_failure(context, view, cell, &arc.input, &sides, slew, load);
                misses.failed.push(format!("{} to {} centre at slew {slew:.4} ns load {load:.5} pF failed: {cause}", arc.input, arc.output));
                continue;
            };
            // a failed grid point voids its cell's tables and stands among its failed points
            let corners = [grid[i][j], grid[i][j + 1], grid[i + 1][j], grid[i + 1][j + 1]];
            if corners.iter().any(Option::is_none) {
                continue;
            }
            for (_, quantity, timing) in QUANTITIES {
                let table = Table {
                    template: String::new(),
                    index_1: vec![arc.slews[i], arc.slews[i + 1]],
                    index_2: vec![arc.loads[j], arc.loads[j + 1]],
                    values: corners.iter().map(|c| quantity(&c.unwrap())).collect(),
                };
                let estimate = tables::interpolate(&table, slew, load);
                let (pct, floor) = if timing {
                    (accuracy.unseen_timing.pct, accuracy.unseen_timing.floor_ps * 1e-3)
                } else {
                    (accuracy.unseen_energy.pct, accuracy.unseen_energy.floor_fj * 1e-3)
                };
                if !tables::within(quantity(&centre), estimate, pct / 2.0, floor / 2.0) {
                    rows.push(slew);
                    columns.push(load);
                    break;
                }
            }
        }
    }
    misses.rows = tables::merge_index(&[], &rows);
    misses.columns = tables::merge_index(&[], &columns);
    misses
}

fn hidden_misses(context: &Session, view: &str, cell: &str, hidden: &HiddenPlan, accuracy: &Accuracy) -> Misses {
    let mut misses = Misses::default();
    let centres = tables::geometric_midpoints(&hidden.slews);
    let side = [hidden.state.side.as_slice()];
    for (i, &slew) in centres.iter().enumerate() {
        let Some(c) = hidden_point(context, view, cell, hidden, slew) else {
            let cause = point_failure(context, view, cell, &hidden.state.input, &side, slew, hidden.load);
            misses.failed.push(format!(
                "{} when {} centre at slew {slew:.4} ns failed: {cause}",
                hidden.state.input,
                arcs::when_string(&hidden.state.side)
            ));
            continue;
        };
        let (Some(a), Some(b)) = (
            hidden_point(context, view, cell, hidden, hidden.slews[i]),
            hidden_point(context, view, cell, hidden, hidden.slews[i + 1]),
        ) else {
            continue;
        };
        for (left, right, middle) in [(a.rise, b.rise, c.rise), (a.fall, b.fall, c.fall)] {
            let table = Table { template: String::new(), index_1: vec![hidden.slews[i], hidden.slews[i + 1]], index_2: vec![], values: vec![left, right] };
            let estimate = tables::interpolate(&table, slew, 0.0);
            if !tables::within(middle, estimate, accuracy.unseen_energy.pct / 2.0, accuracy.unseen_energy.floor_fj * 1e-3 / 2.0) {
                misses.rows.push(slew);
                break;
            }
        }
    }
    misses
}

fn midpoint_misses(context: &Session, plan: &CellPlan, accuracy: &Accuracy) -> Vec<String> {
    let mut lines = Vec::new();
    let (view, name) = (&plan.view, &plan.kit_cell.name);
    for arc in &plan.arcs {
        let misses = misses_of_arc(context, view, name, arc, accuracy);
        if !misses.rows.is_empty() || !misses.columns.is_empty() {
            lines.push(format!(
                "after {PASSES} passes {view} {name} {} to {}: midpoints still past half the bound at slews {:?} loads {:?}",
                arc.input, arc.output, misses.rows, misses.columns
            ));
        }
        lines.extend(misses.failed.iter().map(|failure| format!("FAILED {view} {name} {failure}")));
    }
    for hidden in &plan.hidden {
        let misses = hidden_misses(context, view, name, hidden, accuracy);
        if !misses.rows.is_empty() {
            lines.push(format!(
                "after {PASSES} passes {view} {name} {} when {}: midpoints still past half the bound at slews {:?}",
                hidden.state.input,
                arcs::when_string(&hidden.state.side),
                misses.rows
            ));
        }
        lines.extend(misses.failed.iter().map(|failure| format!("FAILED {view} {name} {failure}")));
    }
    lines
}

/// Every failed point of a cell in any stage (grid, centres, refinement, unseen), sorted by key.
fn failed_points(context: &Session, view: &str, cell: &str) -> Vec<String> {
    let mut keys: Vec<&Key> = context.records.iter().filter(|(k, r)| k.view == view && k.cell == cell && r.error.is_some()).map(|(k, _)| k).collect();
    keys.sort();
    keys.into_iter()
        .map(|k| {
            let error = context.records[k].error.as_deref().unwrap_or_default();
            format!("{} [{}] slew {:.4} ns load {:.5} pF: {error}", k.input, k.side, f64::from_bits(k.slew), f64::from_bits(k.load))
        })
        .collect()
}

/// A failed point is a miss of its cell, so the cell is written only where the pending list names it.
fn failed_points_result(context: &Session, view: &str, cell: &str) -> GateResult {
    let failed = failed_points(context, view, cell);
    GateResult {
        gate: "failed_points".into(),
        view: view.into(),
        cell: cell.into(),
        figure: failed.len() as f64,
        bound: 0.0,
        unit: "points".into(),
        pass: failed.is_empty(),
        worst_item: failed.first().map(|first| format!("first {first}")),
    }
}

fn build_cell(context: &Session, plan: &CellPlan) -> Result<Cell> {
    let kit_cell = &plan.kit_cell;
    let mut cell = Cell {
        name: kit_cell.name.clone(),
        area: kit_cell.area,
        cell_footprint: kit_cell.cell_footprint.clone(),
        pg_pins: kit_cell.pg_pins.clone(),
        pins: Vec::new(),
    };
    let power_template = |pin: &Pin, two: bool| -> String {
        pin.power
            .iter()
            .find_map(|p| p.rise_power.as_ref().or(p.fall_power.as_ref()).map(|t| t.template.clone()))
            .unwrap_or_else(|| if two { "power_outputs_1".into() } else { "power_inputs_1".into() })
    };
    for kit_pin in &kit_cell.pins {
        let mut pin = Pin {
            name: kit_pin.name.clone(),
            direction: kit_pin.direction.clone(),
            function: kit_pin.function.clone(),
            three_state: kit_pin.three_state.clone(),
            related_power_pin: kit_pin.related_power_pin.clone(),
            related_ground_pin: kit_pin.related_ground_pin.clone(),
            ..Default::default()
        };
        if kit_pin.direction == "input" {
            let (rise, fall) = capacitance(context, plan, &kit_pin.name)?;
            pin.rise_capacitance = Some(rise);
            pin.fall_capacitance = Some(fall);
            pin.capacitance = Some(0.5 * (rise + fall));
            pin.max_transition = plan
                .hidden
                .iter()
                .filter(|h| h.state.input == kit_pin.name)
                .flat_map(|h| h.slews.last().copied())
                .chain(plan.arcs.iter().filter(|a| a.input == kit_pin.name).flat_map(|a| a.slews.last().copied()))
                .reduce(f64::max);
            let template = power_template(kit_pin, false);
            for hidden in plan.hidden.iter().filter(|h| h.state.input == kit_pin.name) {
                let point = |i: usize| hidden_point(context, &plan.view, &kit_cell.name, hidden, hidden.slews[i]);
                let rise = tables::build_table(&template, &hidden.slews, &[], |i, _| point(i).map(|p| p.rise))?;
                let fall = tables::build_table(&template, &hidden.slews, &[], |i, _| point(i).map(|p| p.fall))?;
                pin.power.push(Power {
                    related_pin: None,
                    when: Some(arcs::when_string(&hidden.state.side)),
                    rise_power: Some(rise),
                    fall_power: Some(fall),
                });
            }
        } else {
            let template = power_template(kit_pin, true);
            for arc in plan.arcs.iter().filter(|a| a.output == kit_pin.name) {
                let kit_timing = kit_pin.timing.iter().find(|t| t.related_pin == arc.input);
                let delay_template = kit_timing
                    .and_then(|t| t.cell_rise.as_ref().or(t.cell_fall.as_ref()))
                    .map(|t| t.template.clone())
                    .unwrap_or_else(|| "del_1_7_7".into());
                let states: Vec<&ArcState> = arc.states.iter().collect();
                let sense = arcs::timing_sense(&states)?;
                let table = |n: usize| arc_table(context, plan, arc, QUANTITIES[n].1, &delay_template, &arc.slews, &arc.loads);
                pin.timing.push(Timing {
                    related_pin: arc.input.clone(),
                    timing_sense: sense.to_string(),
                    timing_type: "combinational".into(),
                    when: None,
                    cell_rise: Some(table(0)?),
                    cell_fall: Some(table(1)?),
                    rise_transition: Some(table(2)?),
                    fall_transition: Some(table(3)?),
                });
                let rise = arc_table(context, plan, arc, QUANTITIES[4].1, &template, &arc.slews, &arc.loads)?;
                let fall = arc_table(context, plan, arc, QUANTITIES[5].1, &template, &arc.slews, &arc.loads)?;
                pin.power.push(Power { related_pin: Some(arc.input.clone()), when: None, rise_power: Some(rise), fall_power: Some(fall) });
                pin.max_capacitance = arc.loads.last().copied().map(|l| pin.max_capacitance.map_or(l, |m: f64| m.min(l)));
            }
        }
        cell.pins.push(pin);
    }
    Ok(cell)
}

/// Rise and fall pin capacitance (pF): charge delivered by the input source during its own ramp over
/// the swing, at the middle slew of the pin's kit grid and the smallest load, averaged over every
/// arc and hidden-power state of the pin.
fn capacitance(context: &Session, plan: &CellPlan, pin: &str) -> Result<(f64, f64)> {
    let mut rises = Vec::new();
    let mut falls = Vec::new();
    let mut pick = |side: &[(String, bool)], slew: f64, load: f64| {
        if let Some(record) = context.records.get(&key(&plan.view, &plan.kit_cell.name, pin, side, slew, load)) {
            if record.error.is_none() {
                for edge in &record.edges {
                    if edge.input_rise {
                        rises.push(edge.input_charge / context.vdd);
                    } else {
                        falls.push(-edge.input_charge / context.vdd);
                    }
                }
            }
        }
    };
    for hidden in plan.hidden.iter().filter(|h| h.state.input == pin) {
        let slew = hidden.kit_slews[hidden.kit_slews.len() / 2];
        pick(&hidden.state.side, slew, hidden.load);
    }
    for arc in plan.arcs.iter().filter(|a| a.input == pin) {
        let slew = arc.kit_slews[arc.kit_slews.len() / 2];
        for state in &arc.states {
            pick(&state.side, slew, arc.kit_loads[0]);
        }
    }
    if rises.is_empty() || falls.is_empty() {
        bail!("{} {}: no simulated point gives the capacitance of pin {pin}", plan.view, plan.kit_cell.name);
    }
    let mean = |v: &[f64]| v.iter().sum::<f64>() / v.len() as f64;
    Ok((mean(&rises), mean(&falls)))
}

fn capacitance_rows(view: &str, kit_cell: &Cell, cell: &Cell) -> Vec<String> {
    let femto = |value: Option<f64>| value.map_or("none".to_string(), |v| format!("{:.3}", v * 1e3));
    cell.inputs()
        .into_iter()
        .map(|pin| {
            let kit = kit_cell.pin(&pin.name);
            format!(
                "| {view} | {} | {} | {} | {} | {} | {} | {} | {} |",
                cell.name,
                pin.name,
                femto(pin.rise_capacitance),
                femto(kit.and_then(|k| k.rise_capacitance)),
                femto(pin.fall_capacitance),
                femto(kit.and_then(|k| k.fall_capacitance)),
                femto(pin.capacitance),
                femto(kit.and_then(|k| k.capacitance)),
            )
        })
        .collect()
}

/// Charge beyond each window, per cell and view: the tail is what a longer window would add.
fn tail_lines(context: &Session, cells: &[(String, String)]) -> Vec<String> {
    let mut lines = vec![
        "| view | cell | edges | tail charge summed (fC) | largest tail (fC) | its share of the window charge | at | median share |".to_string(),
        "| --- | --- | --- | --- | --- | --- | --- | --- |".to_string(),
    ];
    for (view, name) in cells {
        let mut tails = Vec::new();
        for (key, record) in context.records.iter().filter(|(k, r)| &k.view == view && &k.cell == name && r.error.is_none()) {
            for edge in &record.edges {
                let window_charge = edge.supply / context.vdd;
                let share = if window_charge.abs() > 0.0 { edge.tail / window_charge.abs() } else { f64::NAN };
                let at = format!(
                    "{} [{}] {} slew {:.4} ns load {:.5} pF",
                    key.input,
                    key.side,
                    if edge.input_rise { "rise" } else { "fall" },
                    f64::from_bits(key.slew),
                    f64::from_bits(key.load)
                );
                tails.push((edge.tail * 1e3, share, at));
            }
        }
        tails.sort_by(|a, b| a.2.cmp(&b.2));
        let summed: f64 = tails.iter().map(|t| t.0).sum();
        let largest = tails.iter().max_by(|a, b| a.0.total_cmp(&b.0));
        let mut shares: Vec<f64> = tails.iter().map(|t| t.1).filter(|s| s.is_finite()).collect();
        shares.sort_by(f64::total_cmp);
        let median = gates::median(&shares).ok().flatten();
        let percent = |value: Option<f64>| value.map_or("none".to_string(), |v| format!("{:.2} %", 100.0 * v));
        lines.push(match largest {
            Some((tail, share, at)) => format!(
                "| {view} | {name} | {} | {summed:.3} | {tail:.4} | {} | {at} | {} |",
                tails.len(),
                percent(Some(*share)),
                percent(median)
            ),
            None => format!("| {view} | {name} | 0 | none | none | none | no edge was measured | none |"),
        });
    }
    lines
}

fn evaluate(context: &Session, plan: &CellPlan, cell: &Cell, accuracy: &Accuracy, histograms: &mut String, notes: &mut Vec<String>) -> Result<Vec<GateResult>> {
    let view = &plan.view;
    let name = &plan.kit_cell.name;
    let mut results = vec![failed_points_result(context, view, name)];

    // kit power median: output groups against the kit's event energy, input-pin groups against the kit's group of that pin
    let comparison = compare_with_kit(&plan.kit_cell, cell, &plan.arcs);
    let mut output_pairs = Vec::new();
    let mut input_pairs = Vec::new();
    let mut without_well = Vec::new();
    for entry in &comparison.entries {
        let well = match &entry.related {
            Some(related) => {
                output_pairs.push((entry.ours, entry.kit));
                plan.arcs
                    .iter()
                    .find(|a| &a.input == related && a.output == entry.pin)
                    .and_then(|a| arc_point(context, view, name, a, grid_value(&a.slews, entry.slew), grid_value(&a.loads, entry.load)))
                    .map(|p| if entry.rise { p.rise_well } else { p.fall_well })
            }
            None => {
                input_pairs.push((entry.ours, entry.kit));
                plan.hidden
                    .iter()
                    .find(|h| h.state.input == entry.pin && Some(arcs::when_string(&h.state.side)) == entry.when)
                    .and_then(|h| hidden_point(context, view, name, h, grid_value(&h.slews, entry.slew)))
                    .map(|p| if entry.rise { p.rise_well } else { p.fall_well })
            }
        };
        if let Some(well) = well {
            without_well.push((entry.ours - well * 1e3, entry.kit));
        }
    }
    notes.push(format!(
        "kit power median {view} {name}: {} entries compared ({} output, {} input-pin); groups with no kit counterpart: {}",
        comparison.entries.len(),
        output_pairs.len(),
        input_pairs.len(),
        if comparison.unmatched.is_empty() { "none".to_string() } else { comparison.unmatched.len().to_string() }
    ));
    for unmatched in &comparison.unmatched {
        notes.push(format!("  no kit counterpart {view} {name}: {unmatched}"));
    }
    let bound = if view == "plain" { accuracy.kit_power_median.plain_pct } else { accuracy.kit_power_median.extracted_pct };
    let floor = accuracy.kit_power_median.floor_fj;
    let all: Vec<(f64, f64)> = output_pairs.iter().chain(input_pairs.iter()).copied().collect();
    let median = gates::kit_power_median(&all, floor)?.ok_or_else(|| anyhow!("{view} {name}: no internal_power entry to compare with the kit"))?;
    results.push(GateResult {
        gate: "kit_power_median".into(),
        view: view.clone(),
        cell: name.clone(),
        figure: median,
        bound,
        unit: "%".into(),
        pass: median <= bound,
        worst_item: None,
    });
    let errors = |pairs: &[(f64, f64)]| pairs.iter().map(|(o, k)| 100.0 * tables::relative_error(*o, *k, floor)).collect::<Vec<f64>>();
    let output_errors = errors(&output_pairs);
    let input_errors = errors(&input_pairs);
    let share_input = {
        let total: f64 = output_errors.iter().chain(input_errors.iter()).sum();
        if total > 0.0 { 100.0 * input_errors.iter().sum::<f64>() / total } else { 0.0 }
    };
    writeln!(histograms, "### {view} {name}\n")?;
    writeln!(histograms, "input-pin groups carry {share_input:.1} % of the summed power error against the kit\n")?;
    if let Some(alone) = gates::kit_power_median(&without_well, floor)? {
        writeln!(
            histograms,
            "with the supply taken as VPWR alone (VPB left out) the kit power median would be {alone:.1} % over {} entries, against {median:.1} % written\n",
            without_well.len()
        )?;
    }
    writeln!(histograms, "```\n{}```\n", gates::histogram("output power against the kit", &output_errors))?;
    writeln!(histograms, "```\n{}```\n", gates::histogram("hidden power against the kit (every when group against the kit's one group)", &input_errors))?;

    // unseen energy and timing
    let mut energy_checks = Vec::new();
    let mut timing_checks = Vec::new();
    let mut energy_errors = Vec::new();
    let mut delay_errors = Vec::new();
    let mut slew_errors = Vec::new();
    let energy_allowed = |value: f64| (accuracy.unseen_energy.pct / 100.0 * value.abs()).max(accuracy.unseen_energy.floor_fj);
    let timing_allowed = |value: f64| (accuracy.unseen_timing.pct / 100.0 * value.abs()).max(accuracy.unseen_timing.floor_ps);
    for arc in &plan.arcs {
        let pin = cell.pin(&arc.output).ok_or_else(|| anyhow!("no pin {}", arc.output))?;
        let timing = pin.timing.iter().find(|t| t.related_pin == arc.input).ok_or_else(|| anyhow!("no timing {}", arc.input))?;
        let power = pin.power.iter().find(|p| p.related_pin.as_deref() == Some(arc.input.as_str())).ok_or_else(|| anyhow!("no power"))?;
        for &slew in &tables::unseen_points(&arc.slews) {
            for &load in &tables::unseen_points(&arc.loads) {
                let item = format!("{} to {} at slew {:.4} ns load {:.5} pF", arc.input, arc.output, slew, load);
                let Some(point) = arc_point(context, view, name, arc, slew, load) else {
                    timing_checks.push(Check { item: format!("{item}: point failed"), ours: f64::NAN, reference: 0.0, allowed: 0.0 });
                    continue;
                };
                for (table, fresh) in [(&timing.cell_rise, point.rise_delay), (&timing.cell_fall, point.fall_delay)] {
                    let written = table_value_at(table.as_ref().unwrap(), slew, load) * 1e3;
                    delay_errors.push(100.0 * (written - fresh * 1e3) / (fresh * 1e3));
                    timing_checks.push(Check { item: format!("delay {item}"), ours: written, reference: fresh * 1e3, allowed: timing_allowed(fresh * 1e3) });
                }
                for (table, fresh) in [(&timing.rise_transition, point.rise_transition), (&timing.fall_transition, point.fall_transition)] {
                    let written = table_value_at(table.as_ref().unwrap(), slew, load) * 1e3;
                    slew_errors.push(100.0 * (written - fresh * 1e3) / (fresh * 1e3));
                    timing_checks.push(Check { item: format!("slew {item}"), ours: written, reference: fresh * 1e3, allowed: timing_allowed(fresh * 1e3) });
                }
                for (table, fresh) in [(&power.rise_power, point.rise_energy_stream), (&power.fall_power, point.fall_energy_stream)] {
                    let written = table_value_at(table.as_ref().unwrap(), slew, load) * 1e3;
                    energy_errors.push(100.0 * tables::relative_error(written, fresh * 1e3, accuracy.unseen_energy.floor_fj));
                    energy_checks.push(Check { item: format!("energy {item}"), ours: written, reference: fresh * 1e3, allowed: energy_allowed(fresh * 1e3) });
                }
            }
        }
    }
    let mut hidden_errors = Vec::new();
    for hidden in &plan.hidden {
        let when = arcs::when_string(&hidden.state.side);
        let pin = cell.pin(&hidden.state.input).ok_or_else(|| anyhow!("no pin"))?;
        let power = pin.power.iter().find(|p| p.when.as_deref() == Some(when.as_str())).ok_or_else(|| anyhow!("no hidden group {when}"))?;
        for &slew in &tables::unseen_points(&hidden.slews) {
            let item = format!("hidden {} when {} at slew {:.4} ns", hidden.state.input, when, slew);
            let Some(point) = hidden_point(context, view, name, hidden, slew) else {
                energy_checks.push(Check { item: format!("{item}: point failed"), ours: f64::NAN, reference: 0.0, allowed: 0.0 });
                continue;
            };
            for (edge, table, fresh) in [("rise", &power.rise_power, point.rise_stream), ("fall", &power.fall_power, point.fall_stream)] {
                let written = table_value_at(table.as_ref().unwrap(), slew, 0.0) * 1e3;
                hidden_errors.push(100.0 * tables::relative_error(written, fresh * 1e3, accuracy.unseen_energy.floor_fj));
                energy_checks.push(Check { item: format!("{item} {edge}"), ours: written, reference: fresh * 1e3, allowed: energy_allowed(fresh * 1e3) });
            }
        }
    }
    for (gate, checks, bound, unit) in [
        ("unseen_energy", &energy_checks, accuracy.unseen_energy.pct, "fJ"),
        ("unseen_timing", &timing_checks, accuracy.unseen_timing.pct, "ps"),
    ] {
        let worst = gates::worst(checks);
        let (figure, pass, item) = match worst {
            Some(w) => (w.excess(), w.excess() <= 1.0, Some(format!("{}: written {:.3} {unit}, fresh {:.3} {unit}, allowed {:.3} {unit}", w.item, w.ours, w.reference, w.allowed))),
            None => (f64::NAN, false, Some("no unseen point".into())),
        };
        results.push(GateResult {
            gate: gate.into(),
            view: view.clone(),
            cell: name.clone(),
            figure,
            bound: 1.0,
            unit: format!("of the allowed error ({bound} % or floor)"),
            pass,
            worst_item: item,
        });
    }

    // measure agreement at every grid point
    let mut agreement = Vec::new();
    let mut points = Vec::new();
    for arc in &plan.arcs {
        for state in &arc.states {
            for &slew in &arc.slews {
                for &load in &arc.loads {
                    points.push(key(view, name, &arc.input, &state.side, slew, load));
                }
            }
        }
    }
    for hidden in &plan.hidden {
        for &slew in &hidden.slews {
            points.push(key(view, name, &hidden.state.input, &hidden.state.side, slew, hidden.load));
        }
    }
    for point in &points {
        let Some(record) = context.records.get(point) else {
            agreement.push(Check { item: format!("{} [{}]: no record", point.input, point.side), ours: f64::NAN, reference: 0.0, allowed: 0.0 });
            continue;
        };
        for edge in &record.edges {
            let first = edge.energy_measure * 1e3;
            let second = edge.energy_stream * 1e3;
            agreement.push(Check {
                item: format!("{} [{}] slew {:.4} load {:.5} {}", point.input, point.side, f64::from_bits(point.slew), f64::from_bits(point.load), if edge.input_rise { "rise" } else { "fall" }),
                ours: first,
                reference: second,
                allowed: (accuracy.measure_agreement.pct / 100.0 * second.abs()).max(accuracy.measure_agreement.floor_fj),
            });
        }
    }
    let worst = gates::worst(&agreement);
    results.push(GateResult {
        gate: "measure_agreement".into(),
        view: view.clone(),
        cell: name.clone(),
        figure: worst.map_or(f64::NAN, Check::excess),
        bound: 1.0,
        unit: format!("of the allowed difference ({} % or {} fJ)", accuracy.measure_agreement.pct, accuracy.measure_agreement.floor_fj),
        pass: worst.map_or(false, |w| w.excess() <= 1.0),
        worst_item: worst.map(|w| format!("{}: .measure {:.4} fJ, callback {:.4} fJ", w.item, w.ours, w.reference)),
    });

    writeln!(histograms, "```\n{}```\n", gates::histogram("output energy, written table against fresh unseen runs", &energy_errors))?;
    writeln!(histograms, "```\n{}```\n", gates::histogram("hidden energy, written table against fresh unseen runs", &hidden_errors))?;
    writeln!(histograms, "```\n{}```\n", gates::histogram("delay, written table against fresh unseen runs", &delay_errors))?;
    writeln!(histograms, "```\n{}```\n", gates::histogram("slew, written table against fresh unseen runs", &slew_errors))?;
    Ok(results)
}

/// Input edges (true for rise) that give the output edge, one per sensitizing state.
fn input_edges(states: &[ArcState], output_rise: bool) -> Vec<bool> {
    states.iter().map(|s| if s.positive { output_rise } else { !output_rise }).collect()
}

/// The kit's input-pin energy (pJ) that OpenSTA adds to an event on that pin, as the mean over the
/// given input edges. The kit's input groups carry no when, so they are charged on every edge of
/// the pin, and its output groups hold only the rest of the event; zapcorn's output groups hold the
/// whole event, so the kit's figure for the same event is the sum of both. A part that the kit
/// lacks gives the reason, never zero.
fn kit_input_energy(kit_cell: &Cell, input: &str, edges: &[bool], slew: f64) -> std::result::Result<f64, String> {
    let pin = kit_cell.pin(input).ok_or_else(|| format!("the kit cell has no pin {input}"))?;
    let groups: Vec<&Power> = pin.power.iter().filter(|p| p.related_pin.is_none()).collect();
    if groups.is_empty() {
        return Err(format!("kit pin {input} has no internal_power group of its own"));
    }
    if edges.is_empty() {
        return Err(format!("no sensitizing state gives the input edge of pin {input}"));
    }
    let mut total = 0.0;
    for &rise in edges {
        let mut sum = 0.0;
        for group in &groups {
            let (table, name) = if rise { (&group.rise_power, "rise_power") } else { (&group.fall_power, "fall_power") };
            let table = table.as_ref().ok_or_else(|| format!("an internal_power group of kit pin {input} has no {name}"))?;
            sum += tables::interpolate(table, slew, 0.0);
        }
        total += sum / groups.len() as f64;
    }
    let energy = total / edges.len() as f64;
    if !energy.is_finite() {
        return Err(format!("the input power of kit pin {input} is not finite at slew {slew} ns"));
    }
    Ok(energy)
}

/// One written internal_power entry at a kit index point beside the kit's figure, in fJ.
#[derive(Clone, Debug, PartialEq)]
struct KitEntry {
    pin: String,
    related: Option<String>,
    when: Option<String>,
    /// rise_power, else fall_power
    rise: bool,
    slew: f64,
    load: f64,
    ours: f64,
    kit: f64,
}

#[derive(Debug, Default)]
struct KitComparison {
    entries: Vec<KitEntry>,
    /// written groups or tables with no kit counterpart, by name and reason
    unmatched: Vec<String>,
}

fn compare_with_kit(kit_cell: &Cell, cell: &Cell, arcs: &[ArcPlan]) -> KitComparison {
    let mut comparison = KitComparison::default();
    for pin in &cell.pins {
        for power in &pin.power {
            let group = match (&power.related_pin, &power.when) {
                (Some(related), _) => format!("pin {} related_pin {related}", pin.name),
                (None, Some(when)) => format!("pin {} when {when}", pin.name),
                (None, None) => format!("pin {}", pin.name),
            };
            let Some(kit_pin) = kit_cell.pin(&pin.name) else {
                comparison.unmatched.push(format!("{group}: the kit cell has no pin {}", pin.name));
                continue;
            };
            let kit_power = match &power.related_pin {
                Some(related) => kit_pin.power.iter().find(|p| p.related_pin.as_deref() == Some(related.as_str())),
                None => kit_pin.power.iter().find(|p| p.related_pin.is_none()),
            };
            let Some(kit_power) = kit_power else {
                comparison.unmatched.push(format!("{group}: the kit pin has no such internal_power group"));
                continue;
            };
            let arc = power.related_pin.as_ref().map(|related| arcs.iter().find(|a| &a.input == related && a.output == pin.name));
            if let Some(None) = arc {
                comparison.unmatched.push(format!("{group}: no characterised arc gives this group"));
                continue;
            }
            for (rise, table_name, ours, theirs) in
                [(true, "rise_power", &power.rise_power, &kit_power.rise_power), (false, "fall_power", &power.fall_power, &kit_power.fall_power)]
            {
                let Some(ours) = ours else { continue };
                let Some(theirs) = theirs else {
                    comparison.unmatched.push(format!("{group} {table_name}: the kit group has no {table_name}"));
                    continue;
                };
                let mut entries = Vec::new();
                let mut missing = None;
                for (i, &slew) in theirs.index_1.iter().enumerate() {
                    for j in 0..theirs.columns() {
                        let load = theirs.index_2.get(j).copied().unwrap_or(0.0);
                        let mut kit = theirs.at(i, j) * 1e3;
                        if let Some(Some(arc)) = arc {
                            match kit_input_energy(kit_cell, &arc.input, &input_edges(&arc.states, rise), slew) {
                                Ok(energy) => kit += energy * 1e3,
                                Err(reason) => {
                                    missing = Some(reason);
                                    break;
                                }
                            }
                        }
                        let ours = table_value_at(ours, slew, load) * 1e3;
                        entries.push(KitEntry { pin: pin.name.clone(), related: power.related_pin.clone(), when: power.when.clone(), rise, slew, load, ours, kit });
                    }
                    if missing.is_some() {
                        break;
                    }
                }
                match missing {
                    Some(reason) => comparison.unmatched.push(format!("{group} {table_name}: {reason}")),
                    None => comparison.entries.extend(entries),
                }
            }
        }
    }
    comparison
}

fn table_value_at(table: &Table, slew: f64, load: f64) -> f64 {
    // exact grid entries are read, not interpolated, so a refined row never shifts a kit point
    if let (Some(i), Some(j)) = (
        table.index_1.iter().position(|&v| same_point(v, slew)),
        if table.index_2.is_empty() { Some(0) } else { table.index_2.iter().position(|&v| same_point(v, load)) },
    ) {
        return table.at(i, j);
    }
    tables::interpolate(table, slew, load)
}

pub const POINTS_HEADER: [&str; 15] = [
    "view",
    "cell",
    "input",
    "side",
    "slew_ns",
    "load_pf",
    "input_edge",
    "energy_measure_pj",
    "energy_stream_pj",
    "bias_pj",
    "ground_charge_pc",
    "input_charge_pc",
    "tail_pc",
    "window_ns",
    "outputs",
];

/// One row per measured edge; a side state of several pins holds commas, so fields are quoted by the csv writer.
fn points_csv(records: &HashMap<Key, Record>) -> Result<String> {
    let mut writer = csv::Writer::from_writer(Vec::new());
    writer.write_record(POINTS_HEADER)?;
    let mut keys: Vec<&Key> = records.keys().collect();
    keys.sort();
    for key in keys {
        for edge in &records[key].edges {
            let outputs: Vec<String> =
                edge.outputs.iter().map(|o| format!("{}:{}:{:.6e}:{:.6e}", o.0, if o.1 { "rise" } else { "fall" }, o.2, o.3)).collect();
            writer.write_record([
                key.view.clone(),
                key.cell.clone(),
                key.input.clone(),
                key.side.clone(),
                format!("{:.6e}", f64::from_bits(key.slew)),
                format!("{:.6e}", f64::from_bits(key.load)),
                if edge.input_rise { "rise" } else { "fall" }.to_string(),
                format!("{:.6e}", edge.energy_measure),
                format!("{:.6e}", edge.energy_stream),
                format!("{:.6e}", edge.bias),
                format!("{:.6e}", edge.ground_charge),
                format!("{:.6e}", edge.input_charge),
                format!("{:.6e}", edge.tail),
                format!("{:.6e}", edge.window_ns),
                outputs.join(" "),
            ])?;
        }
    }
    let bytes = writer.into_inner().map_err(|error| anyhow!("writing points.csv: {error}"))?;
    Ok(String::from_utf8(bytes)?)
}

fn write_records(context: &Session, folder: &Path) -> Result<()> {
    let path = folder.join("points.csv");
    std::fs::write(&path, points_csv(&context.records)?).with_context(|| format!("cannot write {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn close_index_values_merge_and_far_ones_stay() {
        let merged = merge_close(&[0.01, 0.0230506, 0.1224740], &[0.01, 0.02305058, 0.1224745, 0.5]);
        assert_eq!(merged, vec![0.01, 0.0230506, 0.1224740, 0.5]);
        let apart = merge_close(&[1.0], &[1.0001]);
        assert_eq!(apart.len(), 2);
    }

    #[test]
    fn keys_of_close_points_agree() {
        let a = key("plain", "c", "A", &[("B".into(), true)], 0.1224740, 0.0075344300);
        let b = key("plain", "c", "A", &[("B".into(), true)], 0.1224740000001, 0.00753443);
        assert_eq!(a, b);
        let c = key("plain", "c", "A", &[("B".into(), false)], 0.1224740, 0.0075344300);
        assert_ne!(a, c);
    }

    fn result(gate: &str, pass: bool) -> GateResult {
        GateResult {
            gate: gate.into(),
            view: "plain".into(),
            cell: "cell_a".into(),
            figure: 1.0,
            bound: 1.0,
            unit: String::new(),
            pass,
            worst_item: None,
        }
    }

    #[test]
    fn a_miss_fails_unless_the_pending_list_names_the_cell() {
        let empty = gates::parse_pending("").unwrap();
        let named = gates::parse_pending("plain:liberty:cell_a/tt/present  kit power median 44 %\n").unwrap();
        let other = gates::parse_pending("extracted:liberty:cell_a/tt/present  kit power median 44 %\n").unwrap();
        let passing = [result("kit_power_median", true), result("unseen_energy", true)];
        let missing = [result("kit_power_median", false), result("unseen_energy", true)];
        assert_eq!(decide(&passing, &empty, "plain", "cell_a"), Decision::Write);
        assert_eq!(decide(&passing, &named, "plain", "cell_a"), Decision::Write);
        assert!(matches!(decide(&missing, &empty, "plain", "cell_a"), Decision::Fail(_)));
        assert!(matches!(decide(&missing, &other, "plain", "cell_a"), Decision::Fail(_)));
        assert!(matches!(decide(&missing, &named, "plain", "cell_b"), Decision::Fail(_)));
        assert!(matches!(decide(&missing, &named, "plain", "cell_a"), Decision::LeaveOut(_)));
    }

    fn session_with(states: &[(Vec<(String, bool)>, f64, f64, f64)]) -> Session {
        let mut session = Session {
            options: Options { root: PathBuf::from("."), views: vec![], cells: vec![], workers: 1, name: "test".into() },
            header: crate::model::Header::default(),
            vdd: 1.8,
            records: HashMap::new(),
            counters: Counters::default(),
            run_dir: PathBuf::from("."),
            batch: 0,
        };
        for (side, delay, transition, energy) in states {
            let edge = |input_rise: bool, output_rise: bool| crate::worker::EdgeRecord {
                input_rise,
                outputs: vec![("Y".into(), output_rise, *delay, *transition)],
                energy_measure: *energy,
                energy_stream: *energy,
                ..Default::default()
            };
            let record = Record { edges: vec![edge(true, false), edge(false, true)], ..Default::default() };
            session.records.insert(key("plain", "cell_a", "A", side, 0.1, 0.01), record);
        }
        session
    }

    #[test]
    fn the_largest_tail_is_named_in_either_order() {
        let low = vec![("B".to_string(), false)];
        let high = vec![("B".to_string(), true)];
        let cells = [("plain".to_string(), "cell_a".to_string()), ("plain".to_string(), "cell_b".to_string())];
        for (first, second) in [(0.002, 0.005), (0.005, 0.002)] {
            let mut session = session_with(&[(low.clone(), 0.2, 0.05, 0.01), (high.clone(), 0.2, 0.05, 0.01)]);
            for (side, tail) in [(&low, first), (&high, second)] {
                let record = session.records.get_mut(&key("plain", "cell_a", "A", side, 0.1, 0.01)).unwrap();
                for edge in &mut record.edges {
                    edge.tail = tail;
                    edge.supply = 0.018;
                }
            }
            let lines = tail_lines(&session, &cells);
            let larger = if first > second { "[B=0]" } else { "[B=1]" };
            // 0.005 pC against a window charge of 0.018 pJ / 1.8 V = 0.01 pC
            assert!(lines[2].starts_with("| plain | cell_a | 4 | 14.000 | 5.0000 | 50.00 % | A "), "{}", lines[2]);
            assert!(lines[2].contains(larger) && lines[2].ends_with("| 35.00 % |"), "{}", lines[2]);
            assert_eq!(lines[3], "| plain | cell_b | 0 | none | none | none | no edge was measured | none |");
        }
    }

    fn two_state_arc() -> ArcPlan {
        let state = |level: bool| ArcState { input: "A".into(), output: "Y".into(), side: vec![("B".into(), level)], positive: false };
        ArcPlan {
            input: "A".into(),
            output: "Y".into(),
            states: vec![state(false), state(true)],
            slews: vec![0.1],
            loads: vec![0.01],
            kit_slews: vec![0.1],
            kit_loads: vec![0.01],
        }
    }

    #[test]
    fn slowest_state_sets_delay_and_energy_is_the_mean_in_either_order() {
        let arc = two_state_arc();
        let low = vec![("B".to_string(), false)];
        let high = vec![("B".to_string(), true)];
        for (first, second) in [((0.2, 0.05, 0.010), (0.3, 0.04, 0.030)), ((0.3, 0.04, 0.030), (0.2, 0.05, 0.010))] {
            let session = session_with(&[(low.clone(), first.0, first.1, first.2), (high.clone(), second.0, second.1, second.2)]);
            let point = arc_point(&session, "plain", "cell_a", &arc, 0.1, 0.01).unwrap();
            assert_eq!(point.rise_delay, 0.3);
            assert_eq!(point.fall_delay, 0.3);
            assert_eq!(point.rise_transition, 0.05);
            assert!((point.rise_energy - 0.020).abs() < 1e-12);
            assert!((point.fall_energy_stream - 0.020).abs() < 1e-12);
        }
    }

    #[test]
    fn a_missing_or_failed_state_voids_the_point() {
        let arc = two_state_arc();
        let low = vec![("B".to_string(), false)];
        let session = session_with(&[(low.clone(), 0.2, 0.05, 0.01)]);
        assert!(arc_point(&session, "plain", "cell_a", &arc, 0.1, 0.01).is_none());
        let high = vec![("B".to_string(), true)];
        let mut session = session_with(&[(low, 0.2, 0.05, 0.01), (high.clone(), 0.3, 0.04, 0.03)]);
        session.records.get_mut(&key("plain", "cell_a", "A", &high, 0.1, 0.01)).unwrap().error = Some("measure failed".into());
        assert!(arc_point(&session, "plain", "cell_a", &arc, 0.1, 0.01).is_none());
    }

    #[test]
    fn kit_event_adds_the_input_group_of_the_edge_that_drives_it() {
        let table = |values: Vec<f64>| Table { template: "power_inputs_1".into(), index_1: vec![0.1, 1.0], index_2: vec![], values };
        let cell = Cell {
            name: "cell_a".into(),
            pins: vec![Pin {
                name: "A".into(),
                direction: "input".into(),
                power: vec![Power { related_pin: None, when: None, rise_power: Some(table(vec![-0.010, -0.020])), fall_power: Some(table(vec![0.030, 0.050])) }],
                ..Default::default()
            }],
            ..Default::default()
        };
        let state = |positive: bool| ArcState { input: "A".into(), output: "Y".into(), side: vec![], positive };
        // negative unate: the output rises on the falling input
        let edges = input_edges(&[state(false)], true);
        assert_eq!(edges, vec![false]);
        let energy = |edges: &[bool], slew: f64| kit_input_energy(&cell, "A", edges, slew).unwrap();
        assert!((energy(&edges, 0.1) - 0.030).abs() < 1e-12);
        assert!((energy(&input_edges(&[state(false)], false), 1.0) + 0.020).abs() < 1e-12);
        // positive unate, off the grid in slew
        assert!((energy(&input_edges(&[state(true)], true), 0.55) + 0.015).abs() < 1e-12);
        // both senses in one arc take the mean of both edges
        let both = input_edges(&[state(true), state(false)], true);
        assert!((energy(&both, 0.1) - 0.010).abs() < 1e-12);
    }

    fn kit_pin(name: &str, direction: &str, power: Vec<Power>) -> Pin {
        Pin { name: name.into(), direction: direction.into(), power, ..Default::default() }
    }

    fn power_table(values: Vec<f64>) -> Option<Table> {
        Some(Table { template: "power_inputs_1".into(), index_1: vec![0.1, 1.0], index_2: vec![], values })
    }

    fn output_table(values: Vec<f64>) -> Option<Table> {
        Some(Table { template: "power_outputs_1".into(), index_1: vec![0.1, 1.0], index_2: vec![0.01, 0.1], values })
    }

    #[test]
    fn a_missing_kit_part_is_a_reason_and_never_zero() {
        let full = Power { related_pin: None, when: None, rise_power: power_table(vec![0.01, 0.02]), fall_power: power_table(vec![0.03, 0.04]) };
        let no_fall = Power { fall_power: None, ..full.clone() };
        let cell = Cell { name: "cell_a".into(), pins: vec![kit_pin("A", "input", vec![no_fall]), kit_pin("B", "input", vec![])], ..Default::default() };
        assert!(kit_input_energy(&cell, "A", &[true], 0.1).is_ok());
        assert!(kit_input_energy(&cell, "A", &[false], 0.1).unwrap_err().contains("no fall_power"));
        assert!(kit_input_energy(&cell, "B", &[true], 0.1).unwrap_err().contains("no internal_power group"));
        assert!(kit_input_energy(&cell, "C", &[true], 0.1).unwrap_err().contains("no pin C"));
        assert!(kit_input_energy(&cell, "A", &[], 0.1).unwrap_err().contains("no sensitizing state"));
    }

    #[test]
    fn groups_without_a_kit_counterpart_are_named_and_left_out_of_the_median() {
        let input_group = |fall: bool| Power {
            related_pin: None,
            when: None,
            rise_power: power_table(vec![0.001, 0.002]),
            fall_power: if fall { power_table(vec![0.003, 0.004]) } else { None },
        };
        let output_group = |related: &str| Power {
            related_pin: Some(related.into()),
            when: None,
            rise_power: output_table(vec![0.01, 0.02, 0.03, 0.04]),
            fall_power: output_table(vec![0.05, 0.06, 0.07, 0.08]),
        };
        // the kit lacks the B arc group, the fall table of B's own group and the pin C
        let kit = Cell {
            name: "cell_a".into(),
            pins: vec![
                kit_pin("A", "input", vec![input_group(true)]),
                kit_pin("B", "input", vec![input_group(false)]),
                kit_pin("Y", "output", vec![output_group("A")]),
            ],
            ..Default::default()
        };
        let hidden = |when: &str| Power { when: Some(when.into()), ..input_group(true) };
        let ours = Cell {
            name: "cell_a".into(),
            pins: vec![
                kit_pin("A", "input", vec![hidden("B")]),
                kit_pin("B", "input", vec![hidden("!A")]),
                kit_pin("C", "input", vec![hidden("A")]),
                kit_pin("Y", "output", vec![output_group("A"), output_group("B")]),
            ],
            ..Default::default()
        };
        let comparison = compare_with_kit(&kit, &ours, &[arc_from("A"), arc_from("B")]);
        let unmatched = comparison.unmatched.join("\n");
        assert_eq!(comparison.unmatched.len(), 3, "{unmatched}");
        assert!(unmatched.contains("pin B when !A fall_power: the kit group has no fall_power"), "{unmatched}");
        assert!(unmatched.contains("pin C when A: the kit cell has no pin C"), "{unmatched}");
        assert!(unmatched.contains("pin Y related_pin B: the kit pin has no such internal_power group"), "{unmatched}");
        // A's hidden group (2 + 2), B's hidden rise (2) and Y from A (4 + 4)
        assert_eq!(comparison.entries.len(), 14);
        // Y rises on the falling A edge: kit output entry plus the kit's A fall energy at that slew
        let entry = comparison.entries.iter().find(|e| e.pin == "Y" && e.rise && e.slew == 1.0 && e.load == 0.1).unwrap();
        assert!((entry.kit - (0.04 + 0.004) * 1e3).abs() < 1e-9, "{entry:?}");
        assert!((entry.ours - 0.04 * 1e3).abs() < 1e-9, "{entry:?}");
    }

    #[test]
    fn a_kit_input_table_that_is_missing_leaves_its_output_group_unmatched() {
        let kit = Cell {
            name: "cell_a".into(),
            pins: vec![
                kit_pin("A", "input", vec![Power { related_pin: None, when: None, rise_power: power_table(vec![0.001, 0.002]), fall_power: None }]),
                kit_pin(
                    "Y",
                    "output",
                    vec![Power {
                        related_pin: Some("A".into()),
                        when: None,
                        rise_power: output_table(vec![0.01, 0.02, 0.03, 0.04]),
                        fall_power: output_table(vec![0.05, 0.06, 0.07, 0.08]),
                    }],
                ),
            ],
            ..Default::default()
        };
        let ours = Cell { pins: vec![kit.pins[1].clone()], ..kit.clone() };
        let arc = arc_from("A");
        // negative unate: Y rises on the falling A edge, whose kit table is missing
        let comparison = compare_with_kit(&kit, &ours, &[arc]);
        assert_eq!(comparison.unmatched, vec!["pin Y related_pin A rise_power: an internal_power group of kit pin A has no fall_power".to_string()]);
        assert_eq!(comparison.entries.len(), 4);
        assert!(comparison.entries.iter().all(|e| !e.rise));
    }

    #[test]
    fn same_point_limit_in_both_orders() {
        assert!(same_point(1.0, 1.0 + 0.99e-5));
        assert!(same_point(1.0 + 0.99e-5, 1.0));
        assert!(!same_point(1.0, 1.0 + 1.01e-5));
        assert!(!same_point(1.0 + 1.01e-5, 1.0));
    }

    #[test]
    fn kit_index_values_find_the_merged_grid_point() {
        let grid = merge_close(&[0.01, 0.1224740, 1.5], &[0.01, 0.1224745, 1.5]);
        assert_eq!(grid_value(&grid, 0.1224745), 0.1224740);
        assert_eq!(grid_value(&grid, 0.5), 0.5);
    }

    #[test]
    fn options_are_checked_at_their_limits() {
        let good = Options {
            root: PathBuf::from("."),
            views: vec!["plain".into(), "extracted".into()],
            cells: vec!["sky130_fd_sc_hd__inv_1".into()],
            workers: 1,
            name: "default".into(),
        };
        assert!(good.check().is_ok());
        let bad = |change: &dyn Fn(&mut Options)| {
            let mut options = good.clone();
            change(&mut options);
            options.check().unwrap_err().to_string()
        };
        assert!(bad(&|o| o.workers = 0).contains("--jobs"));
        assert!(bad(&|o| o.views = vec![]).contains("no view"));
        assert!(bad(&|o| o.views = vec!["nokit".into()]).contains("unknown view 'nokit'"));
        assert!(bad(&|o| o.views = vec!["Plain".into()]).contains("unknown view"));
        assert!(bad(&|o| o.views = vec!["extracted".into(), "extracted".into()]).contains("twice"));
        assert!(bad(&|o| o.cells = vec![]).contains("no cell"));
        assert!(bad(&|o| o.cells = vec![" ".into()]).contains("blank"));
        assert!(bad(&|o| o.cells = vec!["sky130_fd_sc_hd__inv_1\u{0}".into()]).contains("control"));
        assert!(bad(&|o| o.cells = vec!["a".into(), "b".into(), "a".into()]).contains("twice"));
        for name in ["", ".", "..", ".hidden", "a/b", "../default", "a b"] {
            assert!(bad(&|o| o.name = name.into()).contains("--name"), "{name:?}");
        }
        for name in ["release", "ci-2", "run_1.b"] {
            let mut options = good.clone();
            options.name = name.into();
            assert!(options.check().is_ok(), "{name}");
        }
    }

    #[test]
    fn a_kit_index_value_reads_the_grid_entry_it_was_merged_into() {
        // the kit writes 0.1224745 where the merged grid keeps 0.122474; the steep last column makes
        // interpolation at the kit value differ from the entry by about 0.36
        let table = Table {
            template: "t".into(),
            index_1: vec![0.01, 0.122474, 1.5],
            index_2: vec![0.0005, 0.1],
            values: vec![1.0, 2.0, 3.0, 7.0, 5.0, 1.0e6],
        };
        assert_eq!(table_value_at(&table, 0.1224745, 0.0005), 3.0);
        assert!((tables::interpolate(&table, 0.1224745, 0.0005) - 3.0).abs() > 1e-7);
        assert_eq!(table_value_at(&table, 0.122474, 0.1), 7.0);
        let interpolated = tables::interpolate(&table, 0.1224745, 0.1);
        assert!((interpolated - 7.0).abs() > 0.3, "{interpolated}");
        assert_eq!(table_value_at(&table, 0.1224745, 0.1), 7.0);
        // past SAME_POINT the point is interpolated
        assert_eq!(table_value_at(&table, 0.122474 * (1.0 + 2e-5), 0.1), tables::interpolate(&table, 0.122474 * (1.0 + 2e-5), 0.1));
    }

    #[test]
    fn a_side_state_of_three_pins_stays_one_csv_field() {
        let side = [("B".to_string(), true), ("C".to_string(), false), ("D_N".to_string(), true)];
        let edge = |input_rise: bool| crate::worker::EdgeRecord {
            input_rise,
            outputs: vec![("Y".into(), !input_rise, 0.25, 0.125)],
            energy_measure: 0.0105,
            energy_stream: 0.0106,
            ..Default::default()
        };
        let mut records = HashMap::new();
        records.insert(key("plain", "cell_a", "A", &side, 0.1, 0.01), Record { edges: vec![edge(true), edge(false)], ..Default::default() });
        records.insert(key("plain", "cell_a", "A", &side, 0.5, 0.01), Record { error: Some("measure failed".into()), ..Default::default() });
        let text = points_csv(&records).unwrap();
        let mut reader = csv::Reader::from_reader(text.as_bytes());
        assert_eq!(reader.headers().unwrap().len(), POINTS_HEADER.len());
        let rows: Vec<csv::StringRecord> = reader.records().map(Result::unwrap).collect();
        assert_eq!(rows.len(), 2);
        for row in &rows {
            assert_eq!(row.len(), POINTS_HEADER.len(), "{row:?}");
            assert_eq!(&row[3], "B=1,C=0,D_N=1");
            assert_eq!(&row[2], "A");
        }
        assert_eq!(&rows[0][6], "rise");
        assert_eq!(&rows[0][POINTS_HEADER.len() - 1], "Y:fall:2.500000e-1:1.250000e-1");
    }

    fn point_record(edges: bool, error: Option<&str>) -> Record {
        let edge = |input_rise: bool| crate::worker::EdgeRecord {
            input_rise,
            outputs: vec![("Y".into(), !input_rise, 0.2, 0.05)],
            energy_measure: 0.01,
            energy_stream: 0.01,
            ..Default::default()
        };
        Record { edges: if edges { vec![edge(true), edge(false)] } else { vec![] }, error: error.map(String::from), ..Default::default() }
    }

    fn one_state_arc() -> ArcPlan {
        arc_from("A")
    }

    fn arc_from(input: &str) -> ArcPlan {
        ArcPlan {
            input: input.into(),
            output: "Y".into(),
            states: vec![ArcState { input: input.into(), output: "Y".into(), side: vec![], positive: false }],
            slews: vec![0.1, 1.0],
            loads: vec![0.01, 0.1],
            kit_slews: vec![0.1, 1.0],
            kit_loads: vec![0.01, 0.1],
        }
    }

    fn accuracy() -> Accuracy {
        gates::read_accuracy(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("spec/accuracy.toml")).unwrap()
    }

    #[test]
    fn a_failed_centre_is_named_and_fails_its_cell() {
        let arc = one_state_arc();
        let mut session = session_with(&[]);
        for &slew in &arc.slews {
            for &load in &arc.loads {
                session.records.insert(key("plain", "cell_a", "A", &[], slew, load), point_record(true, None));
            }
        }
        let (slew, load) = ((0.1f64 * 1.0).sqrt(), (0.01f64 * 0.1).sqrt());
        session.records.insert(key("plain", "cell_a", "A", &[], slew, load), point_record(false, Some("output ends at 0.9 V, not at its rail")));
        let misses = misses_of_arc(&session, "plain", "cell_a", &arc, &accuracy());
        assert!(misses.rows.is_empty() && misses.columns.is_empty());
        assert_eq!(misses.failed.len(), 1);
        assert!(misses.failed[0].contains("centre at slew 0.3162 ns load 0.03162 pF failed: [] output ends at 0.9 V"), "{:?}", misses.failed);

        let result = failed_points_result(&session, "plain", "cell_a");
        assert!(!result.pass);
        assert_eq!(result.figure, 1.0);
        assert!(result.worst_item.as_deref().unwrap().contains("not at its rail"));
        assert!(failed_points_result(&session, "extracted", "cell_a").pass);
        assert!(failed_points_result(&session, "plain", "cell_b").pass);

        let empty = gates::parse_pending("").unwrap();
        let named = gates::parse_pending("plain:liberty:cell_a/tt/present  centre fails to settle\n").unwrap();
        assert!(matches!(decide(&[result.clone()], &empty, "plain", "cell_a"), Decision::Fail(_)));
        assert!(matches!(decide(&[result], &named, "plain", "cell_a"), Decision::LeaveOut(_)));
    }

    #[test]
    fn a_failed_hidden_centre_is_named() {
        let hidden = HiddenPlan {
            state: HiddenState { input: "A".into(), side: vec![("B".into(), true)] },
            slews: vec![0.1, 1.0],
            kit_slews: vec![0.1, 1.0],
            load: 0.0005,
        };
        let side = hidden.state.side.clone();
        let mut session = session_with(&[]);
        let hidden_record = |error: Option<&str>| {
            let mut record = point_record(true, error);
            record.edges.iter_mut().for_each(|e| e.outputs.clear());
            if error.is_some() {
                record.edges.clear();
            }
            record
        };
        session.records.insert(key("plain", "cell_a", "A", &side, 0.1, 0.0005), hidden_record(None));
        session.records.insert(key("plain", "cell_a", "A", &side, 1.0, 0.0005), hidden_record(None));
        session.records.insert(key("plain", "cell_a", "A", &side, 0.1f64.sqrt(), 0.0005), hidden_record(Some("energy window did not close")));
        let misses = hidden_misses(&session, "plain", "cell_a", &hidden, &accuracy());
        assert_eq!(misses.failed.len(), 1, "{:?}", misses.failed);
        assert!(misses.failed[0].contains("A when B centre at slew 0.3162 ns failed: [B=1] energy window did not close"), "{:?}", misses.failed);
    }
}
