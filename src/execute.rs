use crate::arcs;
use crate::jobs;
use crate::logic;
use crate::plan::{dc_jobs, CellPlan, Key, Planned, Session};
use crate::worker::{Job, Record};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};
use std::process::Child;
use std::time::Duration;

/// Jobs a worker takes before a circuit group is split over more workers.
pub(crate) const JOBS_PER_WORKER: usize = 250;

/// Runs the planned jobs that have no record yet, grouped by circuit and split over workers.
pub(crate) fn execute(context: &mut Session, plans: &[CellPlan], planned: Vec<Planned>, stage: &str) -> Result<()> {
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
    if context.options.replay {
        let first = groups.values().flatten().next().map(|item| describe(&item.key)).unwrap_or_default();
        bail!(
            "run {} has no record of {total} jobs of stage {stage} (first: {first}); its records were made by other sources, options or kit, so it must be run again",
            context.options.name
        );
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

fn describe(key: &Key) -> String {
    format!("{} {} {} [{}] slew {:e} ns load {:e} pF", key.view, key.cell, key.input, key.side, f64::from_bits(key.slew), f64::from_bits(key.load))
}

/// Reads every record of the run's worker folders, keyed by the circuit and job that made it.
pub(crate) fn load_records(context: &mut Session) -> Result<()> {
    let run_dir = context.run_dir.clone();
    let mut folders: Vec<PathBuf> = std::fs::read_dir(&run_dir)
        .with_context(|| format!("cannot read the run folder {}", run_dir.display()))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|path| path.is_dir() && path.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.starts_with('w')))
        .collect();
    folders.sort();
    if folders.is_empty() {
        bail!("the run folder {} holds no worker folder", run_dir.display());
    }
    for folder in folders {
        let read = |name: &str| {
            let path = folder.join(name);
            std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))
        };
        let circuit: crate::decks::Circuit = serde_json::from_str(&read("circuit.json")?).with_context(|| format!("bad circuit.json in {}", folder.display()))?;
        let jobs: Vec<Job> = serde_json::from_str(&read("jobs.json")?).with_context(|| format!("bad jobs.json in {}", folder.display()))?;
        let mut got = 0;
        for (line, text) in read("records.jsonl")?.lines().enumerate() {
            let record: Record = serde_json::from_str(text).with_context(|| format!("record {} in {}", line + 1, folder.display()))?;
            let job = jobs.get(record.id).ok_or_else(|| anyhow!("record id {} out of range in {}", record.id, folder.display()))?;
            let key = crate::plan::key(&circuit.view, &circuit.cell, &job.input, &job.side, job.slew, job.load);
            context.counters.transients += record.transients;
            context.counters.transient_seconds += record.seconds;
            if context.records.insert(key.clone(), record).is_some() {
                bail!("{} holds a second record of {}", folder.display(), describe(&key));
            }
            got += 1;
        }
        if got < jobs.len() {
            bail!("{} holds {got} records of its {} jobs", folder.display(), jobs.len());
        }
        let summary: crate::worker::Summary = serde_json::from_str(&read("summary.json")?).with_context(|| format!("bad summary.json in {}", folder.display()))?;
        context.counters.loads += summary.loads;
        context.counters.load_seconds += summary.load_seconds;
    }
    Ok(())
}

pub(crate) fn count_lines(path: &Path) -> usize {
    std::fs::read(path).map(|b| b.iter().filter(|&&c| c == b'\n').count()).unwrap_or(0)
}

pub(crate) fn check_truth(context: &Session, plan: &CellPlan) -> Result<()> {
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
pub(crate) fn points_csv(records: &HashMap<Key, Record>) -> Result<String> {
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

pub(crate) fn write_records(context: &Session, folder: &Path) -> Result<()> {
    let path = folder.join("points.csv");
    std::fs::write(&path, points_csv(&context.records)?).with_context(|| format!("cannot write {}", path.display()))
}
