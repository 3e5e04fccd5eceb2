use crate::sim::decks::{self, Circuit};
use crate::sim::measure::{self, Trace};
use crate::sim::ngspice::{Ngspice, Stream};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::HashMap;
use std::io::Write;
use std::path::Path;
use std::time::Instant;

/// Time before the first edge, in s.
const LEAD: f64 = 50e-12;
/// Largest time step of any transient, in s.
const STEP_CAP: f64 = 50e-12;
/// Largest time step of a three-state transient, in s. At STEP_CAP an enable edge of plain
/// ebufn_2 (0.80 ns, 34.5 fF) gave .measure and callback energies 0.10 % apart in run eb1.
const THREE_STATE_STEP_CAP: f64 = 20e-12;
/// Times the period doubles when an energy window does not close.
pub const DOUBLINGS: usize = 4;
/// Pull on a three-state output that takes it to the opposite rail before an enable edge (S).
pub const PRECHARGE_CONDUCTANCE: f64 = 1e-3;
/// Pull that holds a three-state output at the opposite rail during a disable edge (S). At
/// 1 S its RC with the largest load index is below a picosecond.
pub const DISABLE_CONDUCTANCE: f64 = 1.0;
/// Share of its current at the edge start that the driver still gives when the disable delay ends.
pub const DISABLE_SHARE: f64 = 0.1;
/// Conductance that drives a three-state output while its capacitance is measured (S).
pub const DRIVE_CONDUCTANCE: f64 = 1.0;
/// The precharged output must be this close to its rail, as a share of VDD, when the enable edge starts.
const PRECHARGE_SHARE: f64 = 0.01;
/// Switching time of the pull element (s).
const PULL_EDGE: f64 = 10e-12;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum JobKind {
    /// DC operating point with every input at the levels in `side`
    Dc,
    /// falling, rising and falling edge on `input` with the others held at `side`; the last two are measured
    Edge,
    /// disable, enable and disable edge of a three-state output by `input`; the last two are measured
    ThreeState,
    /// a three-state output (`input`) driven by a ramp with its driver off, for its capacitance
    Capacitance,
}

/// The three-state output of a job, with the capacitance written on it, which its load index
/// includes, so the ideal capacitor on the pin is the load less this.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ThreeStateOutput {
    pub pin: String,
    /// pF
    pub own: f64,
    /// the pin is driven with the job's input low and high
    pub driven: [bool; 2],
    /// its level where driven, with the input low and high
    pub high: [bool; 2],
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Job {
    pub id: usize,
    pub kind: JobKind,
    pub input: String,
    pub side: Vec<(String, bool)>,
    /// outputs expected to toggle on this input's edges
    pub toggles: Vec<String>,
    /// input slew as written in the table (ns) and the ramp that gives it (s, 0 to 100 %)
    pub slew: f64,
    pub full_ramp: f64,
    /// load on the timed output (pF), and on every output of a hidden-power job
    pub load: f64,
    /// load of every other output of an edge with a timed output (pF)
    pub other_loads: Vec<(String, f64)>,
    /// time allowed for each edge to settle (s)
    pub period: f64,
    /// measurement thresholds, as shares of the swing
    pub input_share: f64,
    pub output_share: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
    pub slew_derate: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub three_state: Option<ThreeStateOutput>,
}

impl Job {
    /// A DC operating point with every input at its level in `side`.
    pub fn dc(side: Vec<(String, bool)>) -> Job {
        Job {
            id: 0,
            kind: JobKind::Dc,
            input: String::new(),
            side,
            toggles: vec![],
            slew: 0.0,
            full_ramp: 0.0,
            load: 0.0,
            other_loads: vec![],
            period: 0.0,
            input_share: 0.5,
            output_share: 0.5,
            slew_lower: 0.2,
            slew_upper: 0.8,
            slew_derate: 1.0,
            three_state: None,
        }
    }
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct EdgeRecord {
    pub input_rise: bool,
    /// per toggling output: (name, output rises, delay ns, transition ns)
    pub outputs: Vec<(String, bool, f64, f64)>,
    /// internal energy after the split, pJ, from .measure and from the SendData samples; an edge
    /// that switches several outputs is shared equally among them
    pub energy_measure: f64,
    pub energy_stream: f64,
    /// supply energy (VPWR and VPB) before the split, pJ
    pub supply: f64,
    /// the VPB share of `supply`, pJ
    pub bias: f64,
    /// charge into VGND over the window, pC
    pub ground_charge: f64,
    /// charge from the switching input's source during its ramp, pC
    pub input_charge: f64,
    /// charge above the DC leakage from the window end to the next edge, pC
    pub tail: f64,
    /// DC leakage of the state after the edge, VPWR and VPB, nA with ngspice's sign
    pub leakage: f64,
    pub window_ns: f64,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct Record {
    pub id: usize,
    pub error: Option<String>,
    pub levels: Vec<(String, f64)>,
    pub edges: Vec<EdgeRecord>,
    /// doublings of the energy transient
    pub doublings: usize,
    /// doublings of the transients that time the edges from the DC point
    #[serde(default)]
    pub timing_doublings: usize,
    pub transients: usize,
    pub seconds: f64,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct Summary {
    pub loads: usize,
    pub load_seconds: f64,
    pub transients: usize,
    pub transient_seconds: f64,
}

/// Worker entry: loads the circuit once, runs every job in order and appends one JSON record
/// per line to `records`, so a crash keeps what was done.
pub fn run(circuit_path: &Path, jobs_path: &Path, records_path: &Path) -> Result<()> {
    // the worker changes into its folder, so every path is made absolute first
    let absolute = |path: &Path| std::path::absolute(path).with_context(|| format!("cannot form an absolute path from {}", path.display()));
    let (circuit_path, jobs_path, records_path) = (absolute(circuit_path)?, absolute(jobs_path)?, absolute(records_path)?);
    let read = |path: &Path| std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()));
    let circuit: Circuit = serde_json::from_str(&read(&circuit_path)?).with_context(|| format!("bad circuit in {}", circuit_path.display()))?;
    let jobs: Vec<Job> = serde_json::from_str(&read(&jobs_path)?).with_context(|| format!("bad job list in {}", jobs_path.display()))?;
    let folder = records_path.parent().ok_or_else(|| anyhow!("records path {} has no folder", records_path.display()))?.to_path_buf();
    let write = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))
    };
    let create = |path: &Path| std::fs::File::create(path).with_context(|| format!("cannot create {}", path.display()));
    write("circuit.sp", &decks::render(decks::CELL_TEMPLATE, &circuit)?)?;

    let mut out = create(&records_path)?;
    let mut log = create(&folder.join("ngspice.txt"))?;
    let started = Instant::now();
    let spice = Ngspice::open_in(&folder)?;
    let lines = spice.run("source circuit.sp").context("loading the circuit")?;
    writeln!(log, "{}", lines.join("\n"))?;
    let mut summary = Summary { loads: 1, load_seconds: started.elapsed().as_secs_f64(), ..Default::default() };
    let mut saved: Vec<String> = vec!["time".into()];
    saved.extend(circuit.outputs.iter().map(|p| format!("v({})", decks::node(p))));
    saved.extend(circuit.inputs.iter().map(|p| format!("v({})", decks::node(p))));
    saved.extend(circuit.inputs.iter().map(|p| format!("i({})", decks::source(p))));
    saved.extend(circuit.three_state.iter().map(|p| format!("i({})", decks::pull_sense(p))));
    saved.push("i(vvpwr)".into());
    saved.push("i(vvpb)".into());
    saved.push("i(vvgnd)".into());
    spice.run(&format!("save {}", saved[1..].join(" ")))?;

    let mut leakages = Leakages::default();
    for job in &jobs {
        let clock = Instant::now();
        let mut record = Record { id: job.id, ..Default::default() };
        let result = release_pulls(&spice, &circuit).and_then(|()| match job.kind {
            JobKind::Dc => dc(&spice, &circuit, job, &mut record),
            JobKind::Edge | JobKind::ThreeState => edges(&spice, &circuit, job, &mut leakages, &mut record),
            JobKind::Capacitance => pin_capacitance(&spice, &circuit, job, &mut record),
        });
        if let Err(error) = result {
            writeln!(log, "job {}: {error:#}", job.id)?;
            record.error = Some(format!("{error:#}"));
        }
        let _ = spice.run("destroy all");
        record.seconds = clock.elapsed().as_secs_f64();
        summary.transients += record.transients;
        summary.transient_seconds += record.seconds;
        writeln!(out, "{}", serde_json::to_string(&record)?)?;
        out.flush()?;
    }
    write("summary.json", &serde_json::to_string(&summary)?)?;
    Ok(())
}

/// Opens every pull element, so operating points and ordinary edges see none.
fn release_pulls(spice: &Ngspice, circuit: &Circuit) -> Result<()> {
    for pin in &circuit.three_state {
        set_pull(spice, pin, &decks::constant(0.0), &decks::constant(0.0))?;
    }
    Ok(())
}

fn set_pull(spice: &Ngspice, pin: &str, conductance: &[(f64, f64)], target: &[(f64, f64)]) -> Result<()> {
    spice.run(&format!("alter @{}[pwl] = {}", decks::pull_conductance(pin), decks::pwl_vector(conductance)))?;
    spice.run(&format!("alter @{}[pwl] = {}", decks::pull_target(pin), decks::pwl_vector(target)))?;
    Ok(())
}

fn set_levels(spice: &Ngspice, circuit: &Circuit, side: &[(String, bool)]) -> Result<()> {
    for (pin, high) in side {
        let level = if *high { circuit.vdd } else { 0.0 };
        spice.run(&format!("alter @{}[pwl] = {}", decks::source(pin), decks::pwl_vector(&decks::constant(level))))?;
    }
    Ok(())
}

fn dc(spice: &Ngspice, circuit: &Circuit, job: &Job, record: &mut Record) -> Result<()> {
    set_levels(spice, circuit, &job.side)?;
    spice.run("op")?;
    for pin in &circuit.outputs {
        let name = decks::node(pin);
        let value = spice.scalar(&name).or_else(|| spice.scalar(&format!("v({name})")));
        let value = value.ok_or_else(|| anyhow!("no operating point for {pin}"))?;
        record.levels.push((pin.clone(), value));
    }
    Ok(())
}

/// DC leakage of VPWR and VPB together, and of VPB alone, in A with ngspice's sign.
#[derive(Clone, Copy, Debug)]
struct Leakage {
    supply: f64,
    well: f64,
}

/// Operating points of the input states, solved at LEAKAGE_TOLERANCES. A state's leakage does not
/// depend on the load or the slew, so each is solved once per session.
#[derive(Default)]
struct Leakages {
    solved: HashMap<String, Leakage>,
}

impl Leakages {
    fn get(&mut self, spice: &Ngspice, circuit: &Circuit, state: &[(String, bool)]) -> Result<Leakage> {
        let key: Vec<String> = state.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
        let key = key.join(",");
        if let Some(leakage) = self.solved.get(&key) {
            return Ok(*leakage);
        }
        set_levels(spice, circuit, state)?;
        spice.run(&format!("option {}", decks::LEAKAGE_TOLERANCES))?;
        let solved = spice.run("op");
        spice.run(&format!("option {}", decks::TRANSIENT_TOLERANCES))?;
        solved.with_context(|| format!("operating point of [{key}]"))?;
        let read = |source: &str| spice.scalar(&format!("{source}#branch")).ok_or_else(|| anyhow!("no current of {source} at the operating point of [{key}]"));
        let leakage = Leakage { supply: read("vvpwr")? + read("vvpb")?, well: read("vvpb")? };
        spice.take_stream();
        spice.run("destroy all")?;
        self.solved.insert(key, leakage);
        Ok(leakage)
    }
}

fn edges(spice: &Ngspice, circuit: &Circuit, job: &Job, leakages: &mut Leakages, record: &mut Record) -> Result<()> {
    let state = |high: bool| {
        let mut state = job.side.clone();
        state.push((job.input.clone(), high));
        state
    };
    let after_fall = leakages.get(spice, circuit, &state(false))?;
    let after_rise = leakages.get(spice, circuit, &state(true))?;
    set_levels(spice, circuit, &job.side)?;
    set_capacitors(spice, circuit, job)?;
    if job.kind != JobKind::ThreeState {
        // a hidden-power point has no timed output, so it needs no rise from the DC point
        let rise = if job.toggles.is_empty() {
            Vec::new()
        } else {
            let (rise, doublings) = with_doublings(spice, job, record, |period, record| rise_from_dc(spice, circuit, job, period, after_rise, record))
                .context("rise from the DC point")?;
            record.timing_doublings = doublings;
            rise
        };
        let ((), doublings) = with_doublings(spice, job, record, |period, record| edge_sequence(spice, circuit, job, period, [after_fall, after_rise], &rise, record))?;
        record.doublings = doublings;
        return Ok(());
    }
    let output = job.three_state.as_ref().ok_or_else(|| anyhow!("three-state job {} names no three-state output", job.id))?;
    let enable_high = match output.driven {
        [false, true] => true,
        [true, false] => false,
        other => bail!("input {} does not enable {} on one level and disable it on the other ({other:?})", job.input, output.pin),
    };
    let leakage = if enable_high { [after_rise, after_fall] } else { [after_fall, after_rise] };
    let (timed, doublings) = with_doublings(spice, job, record, |period, record| {
        let enable = enable_from_dc(spice, circuit, job, output, enable_high, period, leakage[0], record).context("enable from the DC point")?;
        let disable = disable_from_dc(spice, circuit, job, output, enable_high, period, leakage[1], record).context("disable from the DC point")?;
        Ok([enable, disable])
    })?;
    record.timing_doublings = doublings;
    let ((), doublings) = with_doublings(spice, job, record, |period, record| three_state_sequence(spice, circuit, job, output, enable_high, period, leakage, &timed, record))?;
    record.doublings = doublings;
    Ok(())
}

fn set_capacitors(spice: &Ngspice, circuit: &Circuit, job: &Job) -> Result<()> {
    for pin in &circuit.outputs {
        spice.run(&format!("alter {} = {:e}", decks::load(pin), capacitor(job, pin)? * 1e-12))?;
    }
    Ok(())
}

/// Runs a sequence, doubling the period while a window does not close, and gives its result with
/// the doublings that it took.
fn with_doublings<T>(spice: &Ngspice, job: &Job, record: &mut Record, mut sequence: impl FnMut(f64, &mut Record) -> Result<T>) -> Result<(T, usize)> {
    let mut period = job.period;
    let mut last = None;
    let mut doublings = 0;
    for attempt in 0..=DOUBLINGS {
        doublings = attempt;
        match sequence(period, record) {
            Ok(result) => return Ok((result, attempt)),
            Err(error) => {
                let retry = format!("{error:#}").contains("did not close");
                last = Some(error);
                let _ = spice.run("destroy all");
                if !retry {
                    break;
                }
                period *= 2.0;
            }
        }
    }
    let error = last.unwrap_or_else(|| anyhow!("no attempt ran"));
    Err(error.context(format!("after {doublings} period doublings")))
}

/// Ideal capacitor on an output (pF): its load, less the capacitance written on a three-state
/// output, because that output's load index is the total on the net.
pub fn capacitor(job: &Job, pin: &str) -> Result<f64> {
    let load = output_load(job, pin)?;
    match &job.three_state {
        Some(output) if output.pin == pin => {
            // an index equal to the pin's own capacitance is the pin with no load
            let capacitor = load - output.own;
            if !(capacitor >= -1e-5 * load) {
                bail!("load index {load} pF of {pin} is below the capacitance {} pF written on it", output.own);
            }
            Ok(capacitor.max(0.0))
        }
        _ => Ok(load),
    }
}

/// Load of an output in a job (pF).
pub fn output_load(job: &Job, pin: &str) -> Result<f64> {
    match job.toggles.first() {
        None => Ok(job.load),
        Some(timed) if timed == pin => Ok(job.load),
        Some(_) => job
            .other_loads
            .iter()
            .find(|(name, _)| name == pin)
            .map(|(_, load)| *load)
            .ok_or_else(|| anyhow!("job {} gives output {pin} no load", job.id)),
    }
}

/// One output that an edge switches, with its load (F).
#[derive(Clone, Copy, Debug)]
pub struct Toggle {
    pub load: f64,
    pub rises: bool,
}

/// Energy of the first output's internal_power group for one edge (J). The charge that the rising
/// outputs store in their loads comes off the supply energy, and the rest is shared equally among
/// the outputs that switch, because OpenSTA charges the group of every output that toggles. Each
/// group keeps its own output's load term of the split model (+1/2 C*VDD^2 rising, -1/2 falling),
/// so a single output gets the supply energy less 1/2 C*VDD^2 on either edge, and OpenSTA's sum of
/// the groups and the switching power of every output is the supply energy. A hidden-power edge
/// keeps the whole energy.
pub fn group_energy(supply: f64, toggles: &[Toggle], vdd: f64) -> f64 {
    let Some(own) = toggles.first() else {
        return supply;
    };
    let stored: f64 = toggles.iter().filter(|t| t.rises).map(|t| t.load * vdd * vdd).sum();
    let sign = if own.rises { 0.5 } else { -0.5 };
    (supply - stored) / toggles.len() as f64 + sign * own.load * vdd * vdd
}

/// Rail that a pin settles at after the edge: the opposite one for a toggling output, else the
/// nearer one to its level at the edge start.
fn rail_after(level: f64, vdd: f64, toggles: bool) -> f64 {
    let high = level >= vdd / 2.0;
    if high != toggles { vdd } else { 0.0 }
}

/// The energy transient of a point. The input falls from the DC point with the input high, which
/// is the timed fall, and then rises and falls one period apart, which are the edges whose energy
/// is measured. `rise` holds the outputs as timed on the rise from the DC point.
fn edge_sequence(
    spice: &Ngspice,
    circuit: &Circuit,
    job: &Job,
    period: f64,
    leakage: [Leakage; 2],
    rise: &[TimedOutput],
    record: &mut Record,
) -> Result<()> {
    record.edges.clear();
    let vdd = circuit.vdd;
    let starts = decks::edge_starts(LEAD, period);
    let stop = LEAD + 3.0 * period;
    let ramp = decks::edge_sequence(vdd, LEAD, period, job.full_ramp);
    spice.run(&format!("alter @{}[pwl] = {}", decks::source(&job.input), decks::pwl_vector(&ramp)))?;
    let stream = transient(spice, job, stop, record)?;

    // the first fall must settle too, so that the measured rise starts from its end state
    event_window(&stream, circuit, job, starts[0], starts[1], leakage[0].supply, false).context("preconditioning edge")?;
    let fall = timed_outputs(spice, &stream, job, vdd, false, starts[0]).context("fall from the DC point")?;

    for (index, (start, end)) in [(starts[1], starts[2]), (starts[2], stop)].into_iter().enumerate() {
        let input_rise = index == 0;
        let outputs = if input_rise { rise.to_vec() } else { fall.clone() };
        let mut toggled = Vec::new();
        for (pin, rises, _, _) in &outputs {
            let before = value_at(&stream, &format!("v({})", decks::node(pin)), start)?;
            if (before < vdd / 2.0) != *rises {
                bail!("{pin} {} on the edge from the DC point but starts at {before:.4} V on the measured edge", if *rises { "rises" } else { "falls" });
            }
            toggled.push(Toggle { load: output_load(job, pin)? * 1e-12, rises: *rises });
        }
        let quiet = leakage[usize::from(input_rise)];
        record.edges.push(edge_record(spice, &stream, circuit, job, (start, end), input_rise, quiet, outputs, &toggled)?);
    }
    Ok(())
}

/// An output timed on one edge: (name, output rises, delay ns, transition ns).
type TimedOutput = (String, bool, f64, f64);

/// Delay and transition of every output that the job toggles, on the input edge that starts at `start`.
fn timed_outputs(spice: &Ngspice, stream: &Stream, job: &Job, vdd: f64, input_rise: bool, start: f64) -> Result<Vec<TimedOutput>> {
    let mut outputs = Vec::new();
    for pin in &job.toggles {
        let before = value_at(stream, &format!("v({})", decks::node(pin)), start)?;
        let rises = before < vdd / 2.0;
        let (delay, transition) = timing(spice, job, vdd, pin, rises, input_rise, start)?;
        outputs.push((pin.clone(), rises, delay, transition));
    }
    Ok(outputs)
}

/// The rise of the input from the DC point with the input low, which a transient of its own
/// times. Its window must close one period after the edge, as every other edge's must.
fn rise_from_dc(spice: &Ngspice, circuit: &Circuit, job: &Job, period: f64, after: Leakage, record: &mut Record) -> Result<Vec<TimedOutput>> {
    let vdd = circuit.vdd;
    let stop = LEAD + period;
    let ramp = decks::one_edge(0.0, vdd, LEAD, job.full_ramp);
    spice.run(&format!("alter @{}[pwl] = {}", decks::source(&job.input), decks::pwl_vector(&ramp)))?;
    let stream = transient(spice, job, stop, record)?;
    event_window(&stream, circuit, job, LEAD, stop, after.supply, true)?;
    timed_outputs(spice, &stream, job, vdd, true, LEAD)
}

fn transient(spice: &Ngspice, job: &Job, stop: f64, record: &mut Record) -> Result<Stream> {
    let step = (job.full_ramp / 10.0).clamp(1e-12, 20e-12);
    // the step cap keeps the Simpson (.measure) and trapezoid (callback) energies within the measure
    // agreement gate; it follows the first period, because a doubled period's cap of 100 ps and
    // more let a slow 72 fF output edge of nor4b_4 differ by 0.12 %
    let cap = if job.kind == JobKind::ThreeState { THREE_STATE_STEP_CAP } else { STEP_CAP };
    let largest = (job.full_ramp / 2.0).min(job.period / 200.0).min(cap).max(1e-13);
    spice.run(&format!("tran {step:e} {stop:e} 0 {largest:e}"))?;
    record.transients += 1;
    Ok(spice.take_stream())
}

/// Energy figures of one measured edge over its window, by both measures. `toggled` are the
/// outputs that switch, whose load terms the split takes off.
#[allow(clippy::too_many_arguments)]
fn edge_record(
    spice: &Ngspice,
    stream: &Stream,
    circuit: &Circuit,
    job: &Job,
    (start, end): (f64, f64),
    input_rise: bool,
    quiet: Leakage,
    outputs: Vec<(String, bool, f64, f64)>,
    toggled: &[Toggle],
) -> Result<EdgeRecord> {
    let vdd = circuit.vdd;
    let mut edge = EdgeRecord { input_rise, outputs, leakage: quiet.supply * 1e9, ..Default::default() };
    let (trace, window) = event_window(stream, circuit, job, start, end, quiet.supply, input_rise)?;
    let window_start = trace.time[window.start];
    let window_end = trace.time[window.end];
    edge.window_ns = (window_end - window_start) * 1e9;

    // second measure: callback samples
    let supply = measure::supply_energy(&trace, window, vdd, quiet.supply)?;
    edge.supply = supply * 1e12;
    edge.energy_stream = group_energy(supply, toggled, vdd) * 1e12;
    edge.input_charge = measure::ramp_charge(&trace, start + job.full_ramp)? * 1e12;
    edge.tail = measure::tail_charge(&trace, window, quiet.supply)? * 1e12;
    let well = window_integral(stream, "i(vvpb)", start, end, window.end)?;
    edge.bias = -vdd * (well - quiet.well * (window_end - window_start)) * 1e12;
    edge.ground_charge = window_integral(stream, "i(vvgnd)", start, end, window.end)? * 1e12;

    // first measure: .measure integ over the same window, less the same DC leakage
    let tag = if input_rise { "r" } else { "f" };
    let mut integ = 0.0;
    for source in ["vvpwr", "vvpb"] {
        spice.run(&format!("meas tran integ_{tag}_{source} integ i({source}) from={window_start:e} to={window_end:e}"))?;
        integ += spice.scalar(&format!("integ_{tag}_{source}")).ok_or_else(|| anyhow!("measure integ_{tag}_{source} failed"))?;
    }
    let measured = -vdd * (integ - quiet.supply * (window_end - window_start));
    edge.energy_measure = group_energy(measured, toggled, vdd) * 1e12;
    Ok(edge)
}

/// The energy transient of an enable and disable point. The input starts at the level that enables
/// the driver, so the DC point has the output at its driven level. The preconditioning disable takes
/// the output to the opposite rail through the precharge pull, which opens a quarter period before
/// the measured enable, so the enable starts from the other rail with no fight. `timed` holds the
/// output as timed on the enable and the disable from the DC point.
#[allow(clippy::too_many_arguments)]
fn three_state_sequence(
    spice: &Ngspice,
    circuit: &Circuit,
    job: &Job,
    output: &ThreeStateOutput,
    enable_high: bool,
    period: f64,
    [enabled, disabled]: [Leakage; 2],
    timed: &[TimedOutput; 2],
    record: &mut Record,
) -> Result<()> {
    record.edges.clear();
    let vdd = circuit.vdd;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let [precondition, enable, disable] = decks::edge_starts(LEAD, period);
    let stop = LEAD + 3.0 * period;
    let quarter = period / 4.0;
    let driven_high = output.high[usize::from(enable_high)];
    let opposite = level(!driven_high);
    let ramp = decks::three_state_sequence(level(enable_high), level(!enable_high), LEAD, period, job.full_ramp);
    spice.run(&format!("alter @{}[pwl] = {}", decks::source(&job.input), decks::pwl_vector(&ramp)))?;
    let conductance = [
        (0.0, 0.0),
        (precondition, 0.0),
        (precondition + PULL_EDGE, PRECHARGE_CONDUCTANCE),
        (enable - quarter, PRECHARGE_CONDUCTANCE),
        (enable - quarter + PULL_EDGE, 0.0),
        (stop + 1.0, 0.0),
    ];
    set_pull(spice, &output.pin, &conductance, &decks::constant(opposite))?;
    let stream = transient(spice, job, stop, record)?;
    let node = decks::node(&output.pin);

    // precharge
    let precharged = value_at(&stream, &format!("v({node})"), enable - quarter)?;
    if (precharged - opposite).abs() > PRECHARGE_SHARE * vdd {
        bail!("precharge of {} did not close: {precharged:.4} V against {opposite} V when the pull opens", output.pin);
    }

    // enable, then disable
    let toggled = [Toggle { load: job.load * 1e-12, rises: driven_high }];
    record.edges.push(edge_record(spice, &stream, circuit, job, (enable, disable - quarter), enable_high, enabled, vec![timed[0].clone()], &toggled)?);
    record.edges.push(edge_record(spice, &stream, circuit, job, (disable, stop), !enable_high, disabled, vec![timed[1].clone()], &[])?);
    Ok(())
}

/// The enable edge from the DC point with the driver off and its output held at the opposite rail
/// by the precharge pull, which opens just before the edge, so the output starts at the other rail
/// as the signoff arcs check starts it.
#[allow(clippy::too_many_arguments)]
fn enable_from_dc(
    spice: &Ngspice,
    circuit: &Circuit,
    job: &Job,
    output: &ThreeStateOutput,
    enable_high: bool,
    period: f64,
    enabled: Leakage,
    record: &mut Record,
) -> Result<TimedOutput> {
    let vdd = circuit.vdd;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let stop = LEAD + period;
    let driven_high = output.high[usize::from(enable_high)];
    let opposite = level(!driven_high);
    let ramp = decks::one_edge(level(!enable_high), level(enable_high), LEAD, job.full_ramp);
    spice.run(&format!("alter @{}[pwl] = {}", decks::source(&job.input), decks::pwl_vector(&ramp)))?;
    let opens = LEAD - PULL_EDGE;
    let conductance = [(0.0, PRECHARGE_CONDUCTANCE), (opens - PULL_EDGE, PRECHARGE_CONDUCTANCE), (opens, 0.0), (stop + 1.0, 0.0)];
    set_pull(spice, &output.pin, &conductance, &decks::constant(opposite))?;
    let stream = transient(spice, job, stop, record)?;

    let start = value_at(&stream, &format!("v({})", decks::node(&output.pin)), LEAD)?;
    if (start - opposite).abs() > PRECHARGE_SHARE * vdd {
        bail!("{} starts its enable at {start:.4} V, not at the opposite rail ({opposite} V)", output.pin);
    }
    event_window(&stream, circuit, job, LEAD, stop, enabled.supply, enable_high)?;
    let (delay, transition) = timing(spice, job, vdd, &output.pin, driven_high, enable_high, LEAD)?;
    Ok((output.pin.clone(), driven_high, delay, transition))
}

/// The disable edge from the DC point with the driver on and a stiff pull holding its output at the
/// opposite rail. The delay ends when the driver's current into that pull has fallen to
/// DISABLE_SHARE of its value at the edge start. 0 to Z is the rise of a disable arc, as Liberty
/// has it, and its transition is the kit's fixed zero.
#[allow(clippy::too_many_arguments)]
fn disable_from_dc(
    spice: &Ngspice,
    circuit: &Circuit,
    job: &Job,
    output: &ThreeStateOutput,
    enable_high: bool,
    period: f64,
    disabled: Leakage,
    record: &mut Record,
) -> Result<TimedOutput> {
    let vdd = circuit.vdd;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let stop = LEAD + period;
    let driven_high = output.high[usize::from(enable_high)];
    let ramp = decks::one_edge(level(enable_high), level(!enable_high), LEAD, job.full_ramp);
    spice.run(&format!("alter @{}[pwl] = {}", decks::source(&job.input), decks::pwl_vector(&ramp)))?;
    set_pull(spice, &output.pin, &decks::constant(DISABLE_CONDUCTANCE), &decks::constant(level(!driven_high)))?;
    let stream = transient(spice, job, stop, record)?;

    let node = decks::node(&output.pin);
    let sense = format!("i({})", decks::pull_sense(&output.pin));
    let on = value_at(&stream, &sense, LEAD)?;
    if !on.is_finite() || on == 0.0 {
        bail!("{} carries {on:e} A into the pull at the disable edge, so it has no on current to fall from", output.pin);
    }
    event_window(&stream, circuit, job, LEAD, stop, disabled.supply, !enable_high)?;
    let edge = |rise: bool| if rise { "rise" } else { "fall" };
    spice.run(&format!(
        "meas tran disable_{node} trig v({}) val={:e} td={LEAD:e} {}=1 targ {sense} val={:e} td={LEAD:e} cross=1",
        decks::node(&job.input),
        job.input_share * vdd,
        edge(!enable_high),
        DISABLE_SHARE * on,
    ))?;
    let delay = spice
        .scalar(&format!("disable_{node}"))
        .ok_or_else(|| anyhow!("disable measure of {} failed: its current never fell from {on:e} A to {} of it", output.pin, DISABLE_SHARE))?;
    if !delay.is_finite() {
        bail!("{}: disable delay {delay:e} s is not finite", output.pin);
    }
    Ok((output.pin.clone(), !driven_high, delay * 1e9, 0.0))
}

/// Capacitance of a three-state output with its driver off: the pin is driven through the pull
/// element at DRIVE_CONDUCTANCE along a falling, rising and falling ramp, with no load capacitor,
/// and each measured edge keeps the charge that the pin takes during its ramp.
fn pin_capacitance(spice: &Ngspice, circuit: &Circuit, job: &Job, record: &mut Record) -> Result<()> {
    let output = job.three_state.as_ref().ok_or_else(|| anyhow!("capacitance job {} names no three-state output", job.id))?;
    if output.pin != job.input {
        bail!("capacitance job {} drives {} but names {}", job.id, job.input, output.pin);
    }
    set_levels(spice, circuit, &job.side)?;
    for pin in &circuit.outputs {
        spice.run(&format!("alter {} = 0", decks::load(pin)))?;
    }
    let vdd = circuit.vdd;
    let starts = decks::edge_starts(LEAD, job.period);
    let stop = LEAD + 3.0 * job.period;
    let ramp = decks::edge_sequence(vdd, LEAD, job.period, job.full_ramp);
    set_pull(spice, &output.pin, &decks::constant(DRIVE_CONDUCTANCE), &ramp)?;
    let stream = transient(spice, job, stop, record)?;
    let sense = format!("i({})", decks::pull_sense(&output.pin));
    let column = stream.column(&sense).ok_or_else(|| anyhow!("no {sense} in the stream"))?;
    let clock = stream.time().ok_or_else(|| anyhow!("no time in the stream"))?;
    for (input_rise, start) in [(true, starts[1]), (false, starts[2])] {
        let mut trace = Trace::default();
        for row in rows_between(&stream, start, start + job.full_ramp + 2.0 * STEP_CAP) {
            trace.time.push(row[clock]);
            trace.input.push(row[column]);
            trace.output.push(0.0);
            trace.supply.push(0.0);
        }
        let charge = measure::ramp_charge(&trace, start + job.full_ramp).with_context(|| format!("charge of {} on its ramp", output.pin))?;
        record.edges.push(EdgeRecord { input_rise, input_charge: charge * 1e12, ..Default::default() });
    }
    Ok(())
}

/// The window of one edge span and the trace it was found on. Every output that the edge switches
/// must reach its rail, so the window is the latest of their windows. A hidden-power edge holds the
/// first output at the rail nearer its level.
fn event_window(stream: &Stream, circuit: &Circuit, job: &Job, start: f64, end: f64, leakage: f64, after_high: bool) -> Result<(Trace, measure::Window)> {
    let undriven = |pin: &str| job.three_state.as_ref().is_some_and(|o| o.pin == pin && !o.driven[usize::from(after_high)]);
    let watched: Vec<&str> = if job.toggles.is_empty() {
        circuit.outputs.first().map(String::as_str).into_iter().collect()
    } else {
        job.toggles.iter().map(String::as_str).collect()
    };
    let watched: Vec<&str> = watched.into_iter().filter(|pin| !undriven(pin)).collect();

    // an edge that leaves every watched output undriven ends on the supply current alone
    if watched.is_empty() {
        let trace = trace(stream, circuit, job, None, start, end)?;
        let window = measure::window(&trace, None, circuit.vdd, leakage).context("supply current alone, the output being undriven")?;
        return Ok((trace, window));
    }
    let mut latest: Option<(Trace, measure::Window)> = None;
    for output in watched {
        let trace = trace(stream, circuit, job, Some(output), start, end)?;
        let level = value_at(stream, &format!("v({})", decks::node(output)), start)?;
        let rail = match &job.three_state {
            Some(three_state) if three_state.pin == output => {
                if three_state.high[usize::from(after_high)] { circuit.vdd } else { 0.0 }
            }
            _ => rail_after(level, circuit.vdd, !job.toggles.is_empty()),
        };
        let window = measure::window(&trace, Some(rail), circuit.vdd, leakage).with_context(|| format!("output {output}"))?;
        if latest.as_ref().map_or(true, |(_, last)| window.end > last.end) {
            latest = Some((trace, window));
        }
    }
    latest.ok_or_else(|| anyhow!("{} has no output to close a window on", circuit.cell))
}

fn timing(
    spice: &Ngspice,
    job: &Job,
    vdd: f64,
    pin: &str,
    output_rise: bool,
    input_rise: bool,
    start: f64,
) -> Result<(f64, f64)> {
    let node = decks::node(pin);
    let input = decks::node(&job.input);
    let sense = |rise: bool| if rise { "rise" } else { "fall" };
    let tag = format!("{}_{}", node, if input_rise { "r" } else { "f" });
    spice.run(&format!(
        "meas tran delay_{tag} trig v({input}) val={:e} td={start:e} {}=1 targ v({node}) val={:e} td={start:e} {}=1",
        job.input_share * vdd,
        sense(input_rise),
        job.output_share * vdd,
        sense(output_rise)
    ))?;
    let (from, to) = if output_rise { (job.slew_lower, job.slew_upper) } else { (job.slew_upper, job.slew_lower) };
    spice.run(&format!(
        "meas tran slew_{tag} trig v({node}) val={:e} td={start:e} {}=1 targ v({node}) val={:e} td={start:e} {}=1",
        from * vdd,
        sense(output_rise),
        to * vdd,
        sense(output_rise)
    ))?;
    let delay = spice.scalar(&format!("delay_{tag}"));
    let slew = spice.scalar(&format!("slew_{tag}"));
    let (delay, slew) = edge_timing(pin, delay, slew)?;
    Ok((delay * 1e9, slew * 1e9 / job.slew_derate))
}

/// Delay and transition of one output edge, in s. A slow ramp into a light load can carry the
/// output past its threshold before the input gets there, and that negative delay is kept as
/// measured, because Liberty and OpenSTA take it. A missing crossing voids the point.
pub fn edge_timing(pin: &str, delay: Option<f64>, slew: Option<f64>) -> Result<(f64, f64)> {
    let delay = delay.ok_or_else(|| anyhow!("delay measure of {pin} failed"))?;
    let slew = slew.ok_or_else(|| anyhow!("slew measure of {pin} failed"))?;
    if !delay.is_finite() {
        bail!("{pin}: delay {delay:e} s is not finite");
    }
    if !(slew.is_finite() && slew > 0.0) {
        bail!("{pin}: slew {slew:e} s is not positive");
    }
    Ok((delay, slew))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fa_1_job(toggles: &[&str]) -> Job {
        Job {
            toggles: toggles.iter().map(|t| t.to_string()).collect(),
            load: 0.012,
            other_loads: vec![("SUM".into(), 0.0005)],
            ..Job::dc(vec![])
        }
    }

    #[test]
    fn the_timed_output_takes_the_point_load_and_the_other_its_own() {
        let job = fa_1_job(&["COUT", "SUM"]);
        assert_eq!(output_load(&job, "COUT").unwrap(), 0.012);
        assert_eq!(output_load(&job, "SUM").unwrap(), 0.0005);
        assert!(output_load(&job, "X").unwrap_err().to_string().contains("no load"));

        // a hidden-power job loads every output alike
        let hidden = Job { load: 0.0005, ..Job::dc(vec![]) };
        assert_eq!(output_load(&hidden, "SUM").unwrap(), 0.0005);
        assert_eq!(output_load(&hidden, "COUT").unwrap(), 0.0005);
    }

    fn femto(value: f64, expected: f64) {
        assert!((value - expected * 1e-15).abs() < 1e-21, "{value:e} against {expected} fJ");
    }

    #[test]
    fn a_two_output_edge_shares_what_the_loads_do_not_store() {
        let vdd = 1.8;
        let rising = |load_ff: f64| Toggle { load: load_ff * 1e-15, rises: true };
        let falling = |load_ff: f64| Toggle { load: load_ff * 1e-15, rises: false };

        // COUT rises into 12 fF, SUM falls at 0.5 fF: (40 - 38.88) / 2 + 19.44 = 20.0 fJ
        femto(group_energy(40e-15, &[rising(12.0), falling(0.5)], vdd), 20.0);
        // the same event timed on SUM: (40 - 38.88) / 2 - 0.81 = -0.25 fJ
        femto(group_energy(40e-15, &[falling(0.5), rising(12.0)], vdd), -0.25);
        // SUM timed at 12 fF and falling, COUT rising at 0.5 fF: (25 - 1.62) / 2 - 19.44 = -7.75 fJ
        femto(group_energy(25e-15, &[falling(12.0), rising(0.5)], vdd), -7.75);

        // one output keeps the supply energy less half C*VDD^2 on either edge
        femto(group_energy(40e-15, &[rising(12.0)], vdd), 20.56);
        femto(group_energy(40e-15, &[falling(12.0)], vdd), 20.56);
        // a hidden-power edge has no load term
        assert_eq!(group_energy(3e-15, &[], vdd), 3e-15);
    }

    #[test]
    fn both_groups_and_the_switching_power_give_back_the_supply_energy() {
        let vdd = 1.8;
        let (cout, sum) = (Toggle { load: 9e-15, rises: true }, Toggle { load: 4e-15, rises: false });
        let supply = 61e-15;
        let groups = group_energy(supply, &[cout, sum], vdd) + group_energy(supply, &[sum, cout], vdd);
        let switching = 0.5 * (cout.load + sum.load) * vdd * vdd;
        assert!((groups + switching - supply).abs() < 1e-27, "{:e}", groups + switching - supply);
    }

    #[test]
    fn a_negative_delay_is_kept_as_measured() {
        let (delay, slew) = edge_timing("Y", Some(-4.017e-12), Some(1.648e-10)).unwrap();
        assert_eq!(delay, -4.017e-12);
        assert_eq!(slew, 1.648e-10);
    }

    #[test]
    fn a_missing_crossing_voids_the_point() {
        let error = edge_timing("Y", None, Some(1.648e-10)).unwrap_err().to_string();
        assert!(error.contains("delay measure of Y failed"), "{error}");
        let error = edge_timing("Y", Some(2.0e-11), None).unwrap_err().to_string();
        assert!(error.contains("slew measure of Y failed"), "{error}");
    }

    #[test]
    fn a_transition_must_be_positive() {
        for slew in [0.0, -1e-12, f64::NAN] {
            assert!(edge_timing("Y", Some(2.0e-11), Some(slew)).is_err(), "{slew}");
        }
        assert!(edge_timing("Y", Some(f64::INFINITY), Some(1e-10)).is_err());
        // just inside the limit
        assert!(edge_timing("Y", Some(0.0), Some(1e-18)).is_ok());
    }
}

/// Trapezoid integral of one streamed column from `start` over the first `samples` intervals.
fn window_integral(stream: &Stream, name: &str, start: f64, end: f64, samples: usize) -> Result<f64> {
    let column = stream.column(name).ok_or_else(|| anyhow!("no {name} in the stream"))?;
    let clock = stream.time().ok_or_else(|| anyhow!("no time in the stream"))?;
    let values: Vec<f64> = rows_between(stream, start, end).map(|r| r[column]).collect();
    let times: Vec<f64> = rows_between(stream, start, end).map(|r| r[clock]).collect();
    if let Some(k) = values.iter().position(|v| !v.is_finite()) {
        bail!("{name} sample {k} after {start:e} s is {}", values[k]);
    }
    if samples >= times.len() {
        bail!("{name}: a window of {samples} intervals needs more than the {} samples after {start:e} s", times.len());
    }
    Ok(measure::trapezoid(&times, &values, 0, samples))
}

fn rows_between(stream: &Stream, start: f64, end: f64) -> impl Iterator<Item = &Vec<f64>> {
    let time = stream.time().unwrap_or(0);
    stream.rows.iter().filter(move |r| r[time] >= start && r[time] <= end)
}

fn value_at(stream: &Stream, name: &str, time: f64) -> Result<f64> {
    let column = stream.column(name).ok_or_else(|| anyhow!("no {name} in the stream ({:?})", stream.names))?;
    let clock = stream.time().ok_or_else(|| anyhow!("no time in the stream"))?;
    stream
        .rows
        .iter()
        .take_while(|r| r[clock] <= time)
        .last()
        .map(|r| r[column])
        .ok_or_else(|| anyhow!("no sample of {name} before {time:e} s"))
}

fn trace(stream: &Stream, circuit: &Circuit, job: &Job, output: Option<&str>, start: f64, end: f64) -> Result<Trace> {
    let column = |name: String| stream.column(&name).ok_or_else(|| anyhow!("no {name} in the stream ({:?})", stream.names));
    let output = output.or(circuit.outputs.first().map(String::as_str)).unwrap_or_default();
    let out = column(format!("v({})", decks::node(output)))?;
    let supply = column("i(vvpwr)".into())?;
    let well = column("i(vvpb)".into())?;
    let input = column(format!("i({})", decks::source(&job.input)))?;
    let clock = column("time".into())?;
    let mut trace = Trace::default();
    for row in rows_between(stream, start, end) {
        trace.time.push(row[clock]);
        trace.output.push(row[out]);
        trace.supply.push(row[supply] + row[well]);
        trace.input.push(row[input]);
    }
    if trace.time.len() < 10 {
        bail!("only {} samples between {start:e} and {end:e} s", trace.time.len());
    }
    Ok(trace)
}
