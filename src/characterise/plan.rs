use crate::characterise::arcs::{self, ArcKind, ArcState, Event, HiddenState};
use crate::characterise::options::{Options, KIT_CORNER};
use crate::kit::logic;
use crate::kit::model::{Cell, OperatingConditions};
use crate::kit::tables;
use crate::kit::{self, KitPaths};
use crate::sim::decks::Circuit;
use crate::sim::jobs;
use crate::sim::worker::{Job, JobKind, Record, ThreeStateOutput};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Index values this close (relative) are one simulated point.
pub(crate) const SAME_POINT: f64 = 1e-5;

/// Load of a cell with no timing arc to take a smallest load from (pF).
pub(crate) const HIDDEN_LOAD: f64 = 0.0005;

/// Time added to every period beyond three kit delays (ns). A transient costs about the same at
/// any period, because the step cap scales with it, while a doubling costs a whole transient.
pub(crate) const SETTLE_MARGIN: f64 = 6.0;

/// Full ramp (s) that drives a three-state output for its capacitance. The inner stack node
/// behind Z's pass pair charges slowly through a weakly conducting transistor, so the charge
/// over swing of plain ebufn_2, on the circuits of run eb2, grew from 2.611 fF on a 0.204 ns ramp to 2.759 fF on 2.5 ns,
/// 2.814 fF on 20 ns and 2.861 fF on 200 ns (extracted 4.285, 4.559, 4.676 and 4.783 fF).
/// Liberty gives the pin one capacitance for every edge, so the slow limit is written, which
/// loads a driver of the net at most by the charge that a fast edge leaves behind.
pub(crate) const OUTPUT_RAMP: f64 = 200e-9;

/// Time after a capacitance ramp before the next (s).
pub(crate) const CAPACITANCE_SETTLE: f64 = 1e-9;

/// Where a job's result is filed: one (arc, state) or hidden state at one point.
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub(crate) struct Key {
    pub(crate) view: String,
    pub(crate) cell: String,
    pub(crate) input: String,
    /// the timed output; empty for a hidden-power or DC point
    pub(crate) output: String,
    pub(crate) side: String,
    pub(crate) slew: u64,
    pub(crate) load: u64,
}

pub(crate) fn bits(value: f64) -> u64 {
    // six significant digits absorb float noise in a grid value; kit index values that differ from
    // the grid only in their last digits are mapped onto the grid by grid_value before a lookup
    let rounded = format!("{:.5e}", value);
    rounded.parse::<f64>().unwrap_or(value).to_bits()
}

#[derive(Default)]
pub(crate) struct Counters {
    pub(crate) loads: usize,
    pub(crate) load_seconds: f64,
    pub(crate) transients: usize,
    pub(crate) transient_seconds: f64,
}

/// Timing arc of one input to one output, with its states and its grid.
#[derive(Clone, Debug)]
pub(crate) struct ArcPlan {
    pub(crate) input: String,
    pub(crate) output: String,
    pub(crate) kind: ArcKind,
    /// load of the input's hidden-power points, whose energy an enable arc's group leaves out
    pub(crate) hidden_load: f64,
    pub(crate) states: Vec<ArcState>,
    pub(crate) slews: Vec<f64>,
    pub(crate) loads: Vec<f64>,
    pub(crate) kit_slews: Vec<f64>,
    pub(crate) kit_loads: Vec<f64>,
}

#[derive(Clone, Debug)]
pub(crate) struct HiddenPlan {
    pub(crate) state: HiddenState,
    pub(crate) slews: Vec<f64>,
    pub(crate) kit_slews: Vec<f64>,
    pub(crate) load: f64,
}

pub(crate) struct CellPlan {
    pub(crate) view: String,
    pub(crate) kit_cell: Cell,
    pub(crate) circuit: Circuit,
    pub(crate) arcs: Vec<ArcPlan>,
    pub(crate) hidden: Vec<HiddenPlan>,
    /// every single-input change with the outputs that it switches
    pub(crate) events: Vec<Event>,
    pub(crate) inputs: Vec<String>,
    /// three-state outputs with their function and the expression under which they are undriven
    pub(crate) three_state: Vec<(String, logic::Expr, logic::Expr)>,
    /// capacitance of each three-state output with its driver off (pF), once measured; its load
    /// indices include it
    pub(crate) own: Vec<(String, f64)>,
}

pub(crate) struct Session {
    pub(crate) options: Options,
    pub(crate) header: crate::kit::model::Header,
    pub(crate) vdd: f64,
    pub(crate) records: HashMap<Key, Record>,
    pub(crate) counters: Counters,
    pub(crate) run_dir: PathBuf,
    pub(crate) batch: usize,
}

pub(crate) fn plan_cell(root: &Path, paths: &KitPaths, view: &str, cell: &Cell, corner: &OperatingConditions) -> Result<CellPlan> {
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
    let mut three_state = Vec::new();
    for pin in cell.outputs() {
        let text = pin.function.as_deref().ok_or_else(|| anyhow!("{} pin {} has no function", cell.name, pin.name))?;
        let expr = logic::parse(text.trim_matches('"')).with_context(|| format!("{} pin {}", cell.name, pin.name))?;
        if let Some(off) = pin.three_state.as_deref() {
            let off = logic::parse(off.trim_matches('"')).with_context(|| format!("{} pin {} three_state", cell.name, pin.name))?;
            three_state.push((pin.name.clone(), expr.clone(), off));
        }
        functions.push((pin.name.clone(), expr));
    }
    let undriven: Vec<(String, logic::Expr)> = three_state.iter().map(|(pin, _, off)| (pin.clone(), off.clone())).collect();
    let found = arcs::enumerate_three_state(&inputs, &functions, &undriven).with_context(|| format!("arcs of {}", cell.name))?;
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
        three_state: three_state.iter().map(|(pin, _, _)| pin.clone()).collect(),
    };

    let mut arc_plans: Vec<ArcPlan> = Vec::new();
    for state in &found.timing {
        if let Some(plan) = arc_plans.iter_mut().find(|a| a.input == state.input && a.output == state.output && a.kind == state.kind) {
            plan.states.push(state.clone());
            continue;
        }
        let output = cell.pin(&state.output).ok_or_else(|| anyhow!("{} has no pin {}", cell.name, state.output))?;
        // a pin of both senses has a kit group of each, and the grid is the union of their indices
        let of_kind = |t: &&crate::kit::model::Timing| state.kind.writes(&t.timing_type);
        let delays: Vec<&crate::kit::model::Table> = output
            .timing
            .iter()
            .filter(|t| t.related_pin == state.input)
            .filter(of_kind)
            .map(|timing| {
                timing
                    .cell_rise
                    .as_ref()
                    .or(timing.cell_fall.as_ref())
                    .ok_or_else(|| anyhow!("{} {} from {}: no delay table in the kit", cell.name, state.output, state.input))
            })
            .collect::<Result<_>>()?;
        let Some(first) = delays.first() else {
            bail!("{} {}: the kit has no timing group for related pin {}", cell.name, state.output, state.input);
        };
        let (mut slews, mut loads) = (first.index_1.clone(), first.index_2.clone());
        for delay in &delays[1..] {
            slews = merge_close(&slews, &delay.index_1);
            loads = merge_close(&loads, &delay.index_2);
        }
        // a three-state output's power index is its external load, which its delay index already
        // holds less the pin's own capacitance, so only the delay index is taken
        let power = output.power.iter().find(|p| p.related_pin.as_deref() == Some(state.input.as_str()));
        if let Some(table) = power.and_then(|p| p.rise_power.as_ref().or(p.fall_power.as_ref())).filter(|_| output.three_state.is_none()) {
            slews = merge_close(&slews, &table.index_1);
            loads = merge_close(&loads, &table.index_2);
        }
        arc_plans.push(ArcPlan {
            input: state.input.clone(),
            output: state.output.clone(),
            kind: state.kind,
            hidden_load: HIDDEN_LOAD,
            states: vec![state.clone()],
            kit_slews: slews.clone(),
            kit_loads: loads.clone(),
            slews,
            loads,
        });
    }
    let smallest_load = arc_plans.iter().filter_map(|a| a.loads.first().copied()).fold(f64::INFINITY, f64::min);
    let smallest_load = if smallest_load.is_finite() { smallest_load } else { HIDDEN_LOAD };
    for arc in arc_plans.iter_mut() {
        arc.hidden_load = smallest_load;
    }
    let mut hidden = Vec::new();
    for state in &found.hidden {
        let pin = cell.pin(&state.input).ok_or_else(|| anyhow!("{} has no pin {}", cell.name, state.input))?;
        // an enable pin with no input power table in the kit takes the slews of its arcs
        let slews = pin
            .power
            .iter()
            .find_map(|p| p.rise_power.as_ref().or(p.fall_power.as_ref()))
            .map(|table| table.index_1.clone())
            .or_else(|| arc_plans.iter().find(|a| a.input == pin.name && a.kind != ArcKind::Combinational).map(|a| a.kit_slews.clone()))
            .ok_or_else(|| anyhow!("{} pin {}: the kit has no input power table to take a grid from", cell.name, pin.name))?;
        hidden.push(HiddenPlan { state: state.clone(), kit_slews: slews.clone(), slews, load: smallest_load });
    }
    Ok(CellPlan { view: view.to_string(), kit_cell: cell.clone(), circuit, arcs: arc_plans, hidden, events: found.events, inputs, three_state, own: Vec::new() })
}

/// Union of two indices, where values within SAME_POINT are one point and the first index's value is kept.
pub(crate) fn merge_close(first: &[f64], second: &[f64]) -> Vec<f64> {
    let mut merged: Vec<f64> = first.to_vec();
    for &value in second {
        if !merged.iter().any(|&m| same_point(m, value)) {
            merged.push(value);
        }
    }
    merged.sort_by(|a, b| a.partial_cmp(b).unwrap());
    merged
}

pub(crate) fn same_point(a: f64, b: f64) -> bool {
    (a - b).abs() <= SAME_POINT * a.abs().max(b.abs())
}

/// The grid's own value for an index value within SAME_POINT of it.
pub(crate) fn grid_value(index: &[f64], value: f64) -> f64 {
    index.iter().copied().find(|&v| same_point(v, value)).unwrap_or(value)
}

pub(crate) fn side_text(side: &[(String, bool)]) -> String {
    side.iter().map(|(p, v)| format!("{p}={}", u8::from(*v))).collect::<Vec<_>>().join(",")
}

pub(crate) fn key(view: &str, cell: &str, input: &str, output: &str, side: &[(String, bool)], slew: f64, load: f64) -> Key {
    Key { view: view.into(), cell: cell.into(), input: input.into(), output: output.into(), side: side_text(side), slew: bits(slew), load: bits(load) }
}

pub(crate) struct Planned {
    pub(crate) key: Key,
    pub(crate) job: Job,
}

pub(crate) fn dc_jobs(plan: &CellPlan) -> Vec<Planned> {
    let count = plan.inputs.len();
    (0..(1usize << count))
        .map(|code| {
            let side: Vec<(String, bool)> =
                plan.inputs.iter().enumerate().map(|(k, pin)| (pin.clone(), code >> (count - 1 - k) & 1 == 1)).collect();
            Planned {
                key: key(&plan.view, &plan.kit_cell.name, "", "", &side, 0.0, 0.0),
                job: Job::dc(side),
            }
        })
        .collect()
}

/// One edge job. The timed output carries `load`, and every other output the smallest load of its
/// own grid for that input. A hidden-power job (`timed` is None) loads every output with `load`.
pub(crate) fn edge_job(context: &Session, plan: &CellPlan, input: &str, side: &[(String, bool)], timed: Option<&str>, slew: f64, load: f64) -> Planned {
    let t = &context.header.thresholds;
    let share = (t.slew_upper_rise_pct - t.slew_lower_rise_pct) / 100.0;
    let full_ramp = slew * 1e-9 * t.slew_derate / share;
    let toggles = toggled_outputs(plan, input, side, timed);
    let other_loads: Vec<(String, f64)> = match timed {
        Some(timed) => plan.circuit.outputs.iter().filter(|o| *o != timed).map(|o| (o.clone(), smallest_load(plan, input, o))).collect(),
        None => Vec::new(),
    };
    let period = full_ramp + settle_estimate(plan, input, side, &toggles, slew, load);
    Planned {
        key: key(&plan.view, &plan.kit_cell.name, input, timed.unwrap_or(""), side, slew, load),
        job: Job {
            id: 0,
            kind: JobKind::Edge,
            input: input.to_string(),
            side: side.to_vec(),
            toggles,
            slew,
            full_ramp,
            load,
            other_loads,
            period,
            input_share: t.input_threshold_share(),
            output_share: t.output_rise_pct / 100.0,
            slew_lower: t.slew_lower_rise_pct / 100.0,
            slew_upper: t.slew_upper_rise_pct / 100.0,
            slew_derate: t.slew_derate,
            three_state: three_state_output(plan, input, side),
        },
    }
}

/// The job of one arc point: an ordinary edge job, or the enable and disable of a three-state arc.
pub(crate) fn arc_job(context: &Session, plan: &CellPlan, arc: &ArcPlan, side: &[(String, bool)], slew: f64, load: f64) -> Planned {
    let mut planned = edge_job(context, plan, &arc.input, side, Some(&arc.output), slew, load);
    if arc.kind != ArcKind::Combinational {
        planned.job.kind = JobKind::ThreeState;
    }
    planned
}

/// Hidden-power points of an enable arc's input at the arc's own slews, whose energy the arc's
/// group leaves out, so that each point of the arc has its share at the same slew.
pub(crate) fn share_jobs(context: &Session, plan: &CellPlan, arc: &ArcPlan, side: &[(String, bool)], slews: &[f64]) -> Vec<Planned> {
    if arc.kind != ArcKind::Enable {
        return Vec::new();
    }
    slews.iter().map(|&slew| edge_job(context, plan, &arc.input, side, None, slew, arc.hidden_load)).collect()
}

/// The cell's three-state output as a job on `input` in `side` sees it, with the written
/// capacitance of the output (NaN until it is measured, so a job given no capacitance fails).
/// A job's side state and input hold every input, which the enumerator has checked the
/// expressions to read, so an expression that cannot be evaluated is a fault of the planner.
pub(crate) fn three_state_output(plan: &CellPlan, input: &str, side: &[(String, bool)]) -> Option<ThreeStateOutput> {
    let (pin, function, off) = plan.three_state.first()?;
    let at = |level: bool| -> (bool, bool) {
        let mut values: std::collections::BTreeMap<String, bool> = side.iter().cloned().collect();
        if plan.inputs.iter().any(|p| p == input) {
            values.insert(input.to_string(), level);
        }
        let evaluate = |expr: &logic::Expr| expr.eval(&values).unwrap_or_else(|error| panic!("{} {pin} in [{}]: {error:#}", plan.kit_cell.name, side_text(side)));
        (!evaluate(off), evaluate(function))
    };
    let (low, high) = (at(false), at(true));
    let own = plan.own.iter().find(|(name, _)| name == pin).map_or(f64::NAN, |(_, value)| *value);
    Some(ThreeStateOutput { pin: pin.clone(), own, driven: [low.0, high.0], high: [low.1, high.1] })
}

/// Capacitance jobs of every three-state output, in each input state that leaves it undriven,
/// on a ramp of OUTPUT_RAMP.
pub(crate) fn pin_jobs(context: &Session, plan: &CellPlan) -> Vec<Planned> {
    let t = &context.header.thresholds;
    let share = (t.slew_upper_rise_pct - t.slew_lower_rise_pct) / 100.0;
    let full_ramp = OUTPUT_RAMP;
    let slew = full_ramp * 1e9 * share / t.slew_derate;
    let mut jobs = Vec::new();
    for (pin, _, _) in &plan.three_state {
        for planned in dc_jobs(plan) {
            let side = planned.job.side;
            let Some(output) = three_state_output(plan, pin, &side) else { continue };
            if output.driven[0] {
                continue;
            }
            let mut job = Job { kind: JobKind::Capacitance, input: pin.clone(), slew, full_ramp, period: full_ramp + CAPACITANCE_SETTLE, ..Job::dc(side.clone()) };
            job.three_state = Some(ThreeStateOutput { own: 0.0, ..output });
            jobs.push(Planned { key: key(&plan.view, &plan.kit_cell.name, pin, "", &side, slew, 0.0), job });
        }
    }
    jobs
}

impl CellPlan {
    /// Takes the measured capacitance of the three-state outputs. No net can load such an output
    /// with less than its own capacitance, so index values below it leave the output's grids, and
    /// where any did, the capacitance itself (the output with no load) becomes their first value. The loads of
    /// hidden-power points follow the new smallest index.
    pub(crate) fn take_own(&mut self, own: Vec<(String, f64)>) {
        for arc in self.arcs.iter_mut() {
            if let Some((_, c)) = own.iter().find(|(pin, _)| *pin == arc.output) {
                let lift = |index: &[f64]| -> Vec<f64> {
                    let kept: Vec<f64> = index.iter().copied().filter(|&v| v > *c && !same_point(v, *c)).collect();
                    if kept.len() == index.len() {
                        return kept;
                    }
                    let mut lifted = vec![*c];
                    lifted.extend(kept);
                    lifted
                };
                arc.loads = lift(&arc.loads);
                arc.kit_loads = lift(&arc.kit_loads);
            }
        }
        let smallest = self.arcs.iter().filter_map(|a| a.loads.first().copied()).fold(f64::INFINITY, f64::min);
        if smallest.is_finite() {
            for hidden in self.hidden.iter_mut() {
                hidden.load = smallest;
            }
            for arc in self.arcs.iter_mut() {
                arc.hidden_load = smallest;
            }
        }
        self.own = own;
    }
}

/// Capacitance of each three-state output (pF): the mean charge over the swing of its rising and
/// falling ramps in every state that leaves it undriven.
pub(crate) fn pin_capacitances(context: &Session, plan: &CellPlan) -> Result<Vec<(String, f64)>> {
    let mut found: Vec<(String, f64)> = Vec::new();
    for (pin, _, _) in &plan.three_state {
        let mut figures = Vec::new();
        for planned in pin_jobs(context, plan).into_iter().filter(|p| &p.job.input == pin) {
            let record = context.records.get(&planned.key).ok_or_else(|| anyhow!("{} {}: capacitance of {pin} [{}] has no record", plan.view, plan.kit_cell.name, planned.key.side))?;
            if let Some(error) = &record.error {
                bail!("{} {}: capacitance of {pin} [{}] failed: {error}", plan.view, plan.kit_cell.name, planned.key.side);
            }
            for edge in &record.edges {
                let sign = if edge.input_rise { 1.0 } else { -1.0 };
                figures.push(sign * edge.input_charge / context.vdd);
            }
        }
        if figures.len() < 2 || figures.iter().any(|f| !(f.is_finite() && *f > 0.0)) {
            bail!("{} {}: no positive capacitance of {pin} from its ramps ({figures:?})", plan.view, plan.kit_cell.name);
        }
        found.push((pin.clone(), figures.iter().sum::<f64>() / figures.len() as f64));
    }
    Ok(found)
}

/// Outputs that an edge of `input` switches in `side`, the timed one first; none for a hidden-power job.
pub(crate) fn toggled_outputs(plan: &CellPlan, input: &str, side: &[(String, bool)], timed: Option<&str>) -> Vec<String> {
    let Some(timed) = timed else {
        return Vec::new();
    };
    let mut toggles = vec![timed.to_string()];
    if let Some(event) = plan.events.iter().find(|e| e.input == input && e.side == side) {
        toggles.extend(event.outputs.iter().filter(|o| *o != timed).cloned());
    }
    toggles
}

/// Smallest load index of an output's arc from `input`, or of any of its arcs, or the cell's smallest.
pub(crate) fn smallest_load(plan: &CellPlan, input: &str, output: &str) -> f64 {
    let first = |arc: &&ArcPlan| arc.loads.first().copied();
    plan.arcs
        .iter()
        .filter(|a| a.input == input && a.output == output)
        .find_map(|a| first(&a))
        .or_else(|| plan.arcs.iter().filter(|a| a.output == output).filter_map(|a| first(&a)).reduce(f64::min))
        .or_else(|| plan.arcs.iter().filter_map(|a| first(&a)).reduce(f64::min))
        .unwrap_or(HIDDEN_LOAD)
}

pub(crate) trait Shares {
    fn input_threshold_share(&self) -> f64;
}

impl Shares for crate::kit::model::Thresholds {
    fn input_threshold_share(&self) -> f64 {
        self.input_rise_pct / 100.0
    }
}

/// Settling time after the input ramp, from the kit's own delay and transition at that point.
/// The SETTLE_MARGIN covers the slow tail of a series stack, which the kit tables do not show;
/// a window that does not close within the period is run again with the period doubled.
pub(crate) fn settle_estimate(plan: &CellPlan, input: &str, side: &[(String, bool)], outputs: &[String], slew: f64, load: f64) -> f64 {
    let mut longest: f64 = 0.0;
    for output in outputs.iter().filter_map(|o| plan.kit_cell.pin(o)) {
        let positive = plan
            .arcs
            .iter()
            .filter(|arc| arc.input == input && arc.output == output.name)
            .flat_map(|arc| arc.states.iter())
            .find(|state| state.side == side)
            .map(|state| state.positive);
        for timing in kit_groups(&output.timing, input, positive) {
            for table in [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition].into_iter().flatten() {
                longest = longest.max(tables::interpolate(table, slew, load));
            }
        }
    }
    (3.0 * longest.max(0.0) + SETTLE_MARGIN) * 1e-9
}

/// The kit's timing groups of a related pin that hold a state of the given sense: the group of
/// the same sense where the kit writes one of each, and otherwise every group of the pin.
pub(crate) fn kit_groups<'a>(timing: &'a [crate::kit::model::Timing], input: &str, positive: Option<bool>) -> Vec<&'a crate::kit::model::Timing> {
    let of_pin: Vec<&crate::kit::model::Timing> = timing.iter().filter(|t| t.related_pin == input).collect();
    let sense = match positive {
        Some(true) => "positive_unate",
        Some(false) => "negative_unate",
        None => return of_pin,
    };
    let same: Vec<&crate::kit::model::Timing> = of_pin.iter().copied().filter(|t| t.timing_sense == sense).collect();
    if same.is_empty() { of_pin } else { same }
}

/// Every grid point and cell centre of an arc, for each of its states.
pub(crate) fn arc_grid_jobs(context: &Session, plan: &CellPlan, arc: &ArcPlan) -> Vec<Planned> {
    let mut jobs = Vec::new();
    let centres_1 = tables::geometric_midpoints(&arc.slews);
    let centres_2 = tables::geometric_midpoints(&arc.loads);
    for state in &arc.states {
        let points = arc.slews.iter().flat_map(|&s| arc.loads.iter().map(move |&l| (s, l)));
        let centres = centres_1.iter().flat_map(|&s| centres_2.iter().map(move |&l| (s, l)));
        for (slew, load) in points.chain(centres) {
            jobs.push(arc_job(context, plan, arc, &state.side, slew, load));
        }
        let slews: Vec<f64> = arc.slews.iter().chain(&centres_1).copied().collect();
        jobs.extend(share_jobs(context, plan, arc, &state.side, &slews));
    }
    jobs
}

pub(crate) fn hidden_grid_jobs(context: &Session, plan: &CellPlan, hidden: &HiddenPlan) -> Vec<Planned> {
    hidden
        .slews
        .iter()
        .chain(tables::geometric_midpoints(&hidden.slews).iter())
        .map(|&slew| edge_job(context, plan, &hidden.state.input, &hidden.state.side, None, slew, hidden.load))
        .collect()
}

pub(crate) fn grid_jobs(context: &Session, plan: &CellPlan) -> Vec<Planned> {
    let mut jobs = Vec::new();
    for arc in &plan.arcs {
        jobs.extend(arc_grid_jobs(context, plan, arc));
    }
    for hidden in &plan.hidden {
        jobs.extend(hidden_grid_jobs(context, plan, hidden));
    }
    jobs
}

pub(crate) fn unseen_jobs(context: &Session, plan: &CellPlan) -> Vec<Planned> {
    let mut jobs = Vec::new();
    for arc in &plan.arcs {
        for state in &arc.states {
            for &slew in &tables::unseen_points(&arc.slews) {
                for &load in &tables::unseen_points(&arc.loads) {
                    jobs.push(arc_job(context, plan, arc, &state.side, slew, load));
                }
            }
            jobs.extend(share_jobs(context, plan, arc, &state.side, &tables::unseen_points(&arc.slews)));
        }
    }
    for hidden in &plan.hidden {
        for &slew in &tables::unseen_points(&hidden.slews) {
            jobs.push(edge_job(context, plan, &hidden.state.input, &hidden.state.side, None, slew, hidden.load));
        }
    }
    jobs
}

/// One circuit of a run as the release digest reads it: the rendered testbench and the job list
/// of its first stage, both computed without simulating. The project root and the kit root are
/// written as $ROOT and $PDK_ROOT, so the text does not depend on where the project is checked out.
pub struct CircuitInputs {
    pub view: String,
    pub cell: String,
    pub netlist: PathBuf,
    pub testbench: String,
    pub jobs: String,
}

pub fn circuit_inputs(root: &Path, views: &[String], cells: &[String]) -> Result<Vec<CircuitInputs>> {
    let paths = KitPaths::from_env()?;
    let names: Vec<&str> = cells.iter().map(String::as_str).collect();
    let kit_library = kit::read_liberty(&paths.liberty(KIT_CORNER), &names)?;
    let corner = kit_library
        .header
        .operating_conditions
        .iter()
        .find(|c| c.name == KIT_CORNER)
        .cloned()
        .ok_or_else(|| anyhow!("the kit's {KIT_CORNER} library has no operating_conditions {KIT_CORNER}"))?;
    let context = Session {
        options: Options { root: root.to_path_buf(), views: views.to_vec(), cells: cells.to_vec(), pairs: None, workers: 1, name: String::new(), replay: false },
        header: kit_library.header.clone(),
        vdd: corner.voltage,
        records: HashMap::new(),
        counters: Counters::default(),
        run_dir: PathBuf::new(),
        batch: 0,
    };
    let root_text = root.display().to_string();
    let kit_text = paths.root.display().to_string();
    let placeholders = |text: String| text.replace(&root_text, "$ROOT").replace(&kit_text, "$PDK_ROOT");
    let mut circuits = Vec::new();
    for view in views {
        for cell in &kit_library.cells {
            let plan = plan_cell(root, &paths, view, cell, &corner)?;
            let testbench = crate::sim::decks::render(crate::sim::decks::CELL_TEMPLATE, &plan.circuit)?;
            // a three-state cell's grid waits on the capacitance of its output, so its first stage is that
            let mut planned = dc_jobs(&plan);
            if plan.three_state.is_empty() {
                planned.extend(grid_jobs(&context, &plan));
            } else {
                planned.extend(pin_jobs(&context, &plan));
            }
            let jobs: Vec<Job> = planned.into_iter().map(|p| p.job).collect();
            circuits.push(CircuitInputs {
                view: view.clone(),
                cell: cell.name.clone(),
                netlist: plan.circuit.netlist.clone(),
                testbench: placeholders(testbench),
                jobs: placeholders(serde_json::to_string(&jobs)?),
            });
        }
    }
    Ok(circuits)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::model::Timing;

    fn group(sense: &str, related: &str) -> Timing {
        Timing { related_pin: related.into(), timing_sense: sense.into(), ..Default::default() }
    }

    fn fa_1_plan(sum_first_load: f64) -> CellPlan {
        let functions = [
            ("COUT".to_string(), crate::kit::logic::parse("(A&B) | (A&CIN) | (B&CIN)").unwrap()),
            ("SUM".to_string(), crate::kit::logic::parse("(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)").unwrap()),
        ];
        let inputs: Vec<String> = ["A", "B", "CIN"].map(String::from).to_vec();
        let found = arcs::enumerate(&inputs, &functions).unwrap();
        let arc = |input: &str, output: &str, first: f64| ArcPlan {
            kind: crate::characterise::arcs::ArcKind::Combinational,
            hidden_load: 0.0005,
            input: input.into(),
            output: output.into(),
            states: found.timing.iter().filter(|s| s.input == input && s.output == output).cloned().collect(),
            slews: vec![0.01, 1.5],
            loads: vec![first, 0.15],
            kit_slews: vec![0.01, 1.5],
            kit_loads: vec![first, 0.15],
        };
        let mut circuit = crate::fixtures::circuit("plain", "fa");
        circuit.outputs = vec!["COUT".into(), "SUM".into()];
        CellPlan {
            view: "plain".into(),
            kit_cell: crate::kit::model::Cell { name: "fa".into(), ..Default::default() },
            circuit,
            arcs: vec![arc("A", "COUT", 0.0007), arc("A", "SUM", sum_first_load), arc("B", "SUM", 0.0002)],
            hidden: vec![],
            events: found.events,
            inputs,
            three_state: vec![],
            own: vec![],
        }
    }

    fn side(pairs: &[(&str, bool)]) -> Vec<(String, bool)> {
        pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
    }

    #[test]
    fn an_edge_that_switches_both_outputs_lists_both_timed_first() {
        let plan = fa_1_plan(0.0005);
        let unequal = side(&[("B", true), ("CIN", false)]);
        assert_eq!(toggled_outputs(&plan, "A", &unequal, Some("SUM")), vec!["SUM", "COUT"]);
        assert_eq!(toggled_outputs(&plan, "A", &unequal, Some("COUT")), vec!["COUT", "SUM"]);
        // with B and CIN equal only SUM follows A
        let equal = side(&[("B", true), ("CIN", true)]);
        assert_eq!(toggled_outputs(&plan, "A", &equal, Some("SUM")), vec!["SUM"]);
        assert!(toggled_outputs(&plan, "A", &equal, None).is_empty());
    }

    #[test]
    fn the_other_output_takes_the_smallest_load_of_its_own_arc() {
        // the arc from the same input decides, whether its first load is the larger or the smaller
        assert_eq!(smallest_load(&fa_1_plan(0.0005), "A", "SUM"), 0.0005);
        assert_eq!(smallest_load(&fa_1_plan(0.0009), "A", "SUM"), 0.0009);
        assert_eq!(smallest_load(&fa_1_plan(0.0005), "A", "COUT"), 0.0007);
        // an output with no arc from the input takes the least of its other arcs
        assert_eq!(smallest_load(&fa_1_plan(0.0005), "CIN", "SUM"), 0.0002);
        assert_eq!(smallest_load(&fa_1_plan(0.0001), "CIN", "SUM"), 0.0001);
        assert_eq!(smallest_load(&fa_1_plan(0.0005), "CIN", "NONE"), 0.0002);
    }

    #[test]
    fn a_state_is_paired_with_the_kit_group_of_its_sense() {
        let split = [group("negative_unate", "A"), group("positive_unate", "A"), group("negative_unate", "B")];
        let senses = |positive: Option<bool>| -> Vec<(String, String)> {
            kit_groups(&split, "A", positive).iter().map(|t| (t.related_pin.clone(), t.timing_sense.clone())).collect()
        };
        assert_eq!(senses(Some(true)), vec![("A".to_string(), "positive_unate".to_string())]);
        assert_eq!(senses(Some(false)), vec![("A".to_string(), "negative_unate".to_string())]);
        assert_eq!(senses(None).len(), 2);

        // a kit that writes the pin as one group of another sense serves every state
        let single = [group("non_unate", "A")];
        assert_eq!(kit_groups(&single, "A", Some(true)).len(), 1);
        assert!(kit_groups(&single, "C", Some(true)).is_empty());
    }
}
