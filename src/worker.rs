use crate::decks::{self, Circuit};
use crate::measure::{self, Trace};
use crate::ngspice::{Ngspice, Stream};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::io::Write;
use std::path::Path;
use std::time::Instant;

/// Time before the first edge, in s.
const LEAD: f64 = 50e-12;
/// Longer periods tried when an energy window does not close.
const RETRIES: usize = 2;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub enum JobKind {
    /// DC operating point with every input at the levels in `side`
    Dc,
    /// rising then falling edge on `input` with the others held at `side`
    Edge,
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
    /// load on the timed output (pF); other outputs carry `other_load`
    pub load: f64,
    pub other_load: f64,
    /// time allowed for each edge to settle (s)
    pub period: f64,
    /// measurement thresholds, as shares of the swing
    pub input_share: f64,
    pub output_share: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
    pub slew_derate: f64,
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
            other_load: 0.0,
            period: 0.0,
            input_share: 0.5,
            output_share: 0.5,
            slew_lower: 0.2,
            slew_upper: 0.8,
            slew_derate: 1.0,
        }
    }
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct EdgeRecord {
    pub input_rise: bool,
    /// per toggling output: (name, output rises, delay ns, transition ns)
    pub outputs: Vec<(String, bool, f64, f64)>,
    /// internal energy after the split, pJ: from .measure, and from the SendData samples
    pub energy_measure: f64,
    pub energy_stream: f64,
    /// supply energy (VPWR and VPB) before the split, pJ
    pub supply: f64,
    /// the VPB share of `supply`, pJ
    pub bias: f64,
    /// charge into VGND over the window, pC
    pub ground_charge: f64,
    /// charge from the switching input's source, pC
    pub input_charge: f64,
    pub window_ns: f64,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct Record {
    pub id: usize,
    pub error: Option<String>,
    pub levels: Vec<(String, f64)>,
    pub edges: Vec<EdgeRecord>,
    pub retries: usize,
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
    saved.push("i(vvpwr)".into());
    saved.push("i(vvpb)".into());
    saved.push("i(vvgnd)".into());
    spice.run(&format!("save {}", saved[1..].join(" ")))?;

    for job in &jobs {
        let clock = Instant::now();
        let mut record = Record { id: job.id, ..Default::default() };
        let result = match job.kind {
            JobKind::Dc => dc(&spice, &circuit, job, &mut record),
            JobKind::Edge => edges(&spice, &circuit, job, &mut record),
        };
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

fn set_levels(spice: &Ngspice, circuit: &Circuit, job: &Job) -> Result<()> {
    for (pin, high) in &job.side {
        let level = if *high { circuit.vdd } else { 0.0 };
        spice.run(&format!("alter @{}[pwl] = {}", decks::source(pin), decks::pwl_vector(&decks::constant(level))))?;
    }
    Ok(())
}

fn dc(spice: &Ngspice, circuit: &Circuit, job: &Job, record: &mut Record) -> Result<()> {
    set_levels(spice, circuit, job)?;
    spice.run("op")?;
    for pin in &circuit.outputs {
        let name = decks::node(pin);
        let value = spice.scalar(&name).or_else(|| spice.scalar(&format!("v({name})")));
        let value = value.ok_or_else(|| anyhow!("no operating point for {pin}"))?;
        record.levels.push((pin.clone(), value));
    }
    Ok(())
}

fn edges(spice: &Ngspice, circuit: &Circuit, job: &Job, record: &mut Record) -> Result<()> {
    set_levels(spice, circuit, job)?;
    for pin in &circuit.outputs {
        let value = if job.toggles.first() == Some(pin) || job.toggles.is_empty() { job.load } else { job.other_load };
        spice.run(&format!("alter {} = {:e}", decks::load(pin), value * 1e-12))?;
    }
    let mut period = job.period;
    let mut last = None;
    for attempt in 0..=RETRIES {
        record.retries = attempt;
        record.edges.clear();
        match edge_pair(spice, circuit, job, period, record) {
            Ok(()) => return Ok(()),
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
    Err(last.unwrap_or_else(|| anyhow!("no attempt ran")))
}

fn edge_pair(spice: &Ngspice, circuit: &Circuit, job: &Job, period: f64, record: &mut Record) -> Result<()> {
    let vdd = circuit.vdd;
    let first = LEAD;
    let second = LEAD + period;
    let stop = LEAD + 2.0 * period;
    let ramp = decks::edge_pair(vdd, first, second, job.full_ramp);
    spice.run(&format!("alter @{}[pwl] = {}", decks::source(&job.input), decks::pwl_vector(&ramp)))?;
    let step = (job.full_ramp / 10.0).clamp(1e-12, 20e-12);
    // a step cap of stop/400 keeps the Simpson (.measure) and trapezoid (callback) energies close
    // enough for the measure agreement gate; stop/100 missed it by half again on slow edges
    let largest = (job.full_ramp / 2.0).min(stop / 400.0).max(1e-13);
    spice.run(&format!("tran {step:e} {stop:e} 0 {largest:e}"))?;
    record.transients += 1;
    let stream = spice.take_stream();

    let before: Vec<(String, f64)> = job
        .toggles
        .iter()
        .map(|pin| Ok((pin.clone(), value_at(&stream, &format!("v({})", decks::node(pin)), first)?)))
        .collect::<Result<_>>()?;
    for (index, (start, end)) in [(first, second), (second, stop)].into_iter().enumerate() {
        let input_rise = index == 0;
        let mut edge = EdgeRecord { input_rise, ..Default::default() };
        let timed = job.toggles.first();
        let trace = trace(&stream, circuit, job, timed.map(String::as_str), start, end)?;
        let rail = match timed {
            Some(pin) => {
                let low_before = before.iter().find(|(p, _)| p == pin).map(|(_, v)| *v < vdd / 2.0).unwrap_or(true);
                let rises = low_before == input_rise;
                Some(if rises { vdd } else { 0.0 })
            }
            None => None,
        };
        let window = measure::window(&trace, rail, vdd)?;
        let window_start = trace.time[window.start];
        let window_end = trace.time[window.end];
        edge.window_ns = (window_end - window_start) * 1e9;

        // second measure: callback samples
        let supply = measure::supply_energy(&trace, window, vdd)?;
        edge.supply = supply * 1e12;
        let mut load_charged = 0.0;
        for pin in &job.toggles {
            let low_before = before.iter().find(|(p, _)| p == pin).map(|(_, v)| *v < vdd / 2.0).unwrap_or(true);
            let rises = low_before == input_rise;
            let (delay, transition) = timing(spice, job, vdd, pin, rises, input_rise, start)?;
            edge.outputs.push((pin.clone(), rises, delay, transition));
            let load = if Some(pin) == timed { job.load } else { job.other_load };
            load_charged += 0.5 * load * 1e-12 * vdd * vdd;
        }
        edge.energy_stream = (supply - load_charged) * 1e12;
        edge.input_charge = measure::input_charge(&trace, window) * 1e12;
        edge.bias = -vdd * window_integral(&stream, "i(vvpb)", start, end, window.end)? * 1e12;
        edge.ground_charge = window_integral(&stream, "i(vvgnd)", start, end, window.end)? * 1e12;

        // first measure: .measure integ over the same window, static level by .measure avg
        let static_from = trace.time[measure::static_start(&trace.time)];
        let tag = if input_rise { "r" } else { "f" };
        let static_to = trace.time[trace.time.len() - 1];
        let mut integ = 0.0;
        let mut quiet = 0.0;
        for source in ["vvpwr", "vvpb"] {
            spice.run(&format!("meas tran integ_{tag}_{source} integ i({source}) from={window_start:e} to={window_end:e}"))?;
            spice.run(&format!("meas tran quiet_{tag}_{source} avg i({source}) from={static_from:e} to={static_to:e}"))?;
            integ += spice.scalar(&format!("integ_{tag}_{source}")).ok_or_else(|| anyhow!("measure integ_{tag}_{source} failed"))?;
            quiet += spice.scalar(&format!("quiet_{tag}_{source}")).ok_or_else(|| anyhow!("measure quiet_{tag}_{source} failed"))?;
        }
        let measured = -vdd * (integ - quiet * (window_end - window_start));
        edge.energy_measure = (measured - load_charged) * 1e12;
        record.edges.push(edge);
    }
    Ok(())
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
    let delay = spice.scalar(&format!("delay_{tag}")).ok_or_else(|| anyhow!("delay measure of {pin} failed"))?;
    let slew = spice.scalar(&format!("slew_{tag}")).ok_or_else(|| anyhow!("slew measure of {pin} failed"))?;
    if delay <= 0.0 || slew <= 0.0 {
        bail!("{pin}: delay {delay:e} s or slew {slew:e} s is not positive");
    }
    Ok((delay * 1e9, slew * 1e9 / job.slew_derate))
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
