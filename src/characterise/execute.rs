use crate::characterise::arcs;
use crate::characterise::plan::{dc_jobs, CellPlan, Key, Planned, Session};
use crate::kit::logic;
use crate::sim::jobs;
use crate::sim::worker::{Job, Record};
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
            match jobs::start_worker(&arguments, folder) {
                Ok(child) => running.push((index, child)),
                Err(error) => return Err(error.context(jobs::stop_after_error())),
            }
        }
        if running.is_empty() {
            break;
        }
        std::thread::sleep(Duration::from_millis(300));
        let mut still = Vec::new();
        for (index, mut child) in running {
            let status = match jobs::poll(&mut child) {
                Ok(status) => status,
                Err(error) => return Err(error.context(jobs::stop_after_error())),
            };
            match status {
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
        for (line, text) in text.lines().enumerate() {
            let record: Record = serde_json::from_str(text).with_context(|| format!("line {} of {}", line + 1, path.display()))?;
            let key = keys.get(record.id).ok_or_else(|| anyhow!("line {} of {}: record id {} out of range", line + 1, path.display(), record.id))?;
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
        let summary: crate::sim::worker::Summary = serde_json::from_str(&summary).with_context(|| format!("bad summary {}", path.display()))?;
        context.counters.loads += summary.loads;
        context.counters.load_seconds += summary.load_seconds;
    }
    Ok(())
}

fn describe(key: &Key) -> String {
    let timed = if key.output.is_empty() { String::new() } else { format!(" to {}", key.output) };
    format!("{} {} {}{timed} [{}] slew {:e} ns load {:e} pF", key.view, key.cell, key.input, key.side, f64::from_bits(key.slew), f64::from_bits(key.load))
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
        let circuit: crate::sim::decks::Circuit = serde_json::from_str(&read("circuit.json")?).with_context(|| format!("bad circuit.json in {}", folder.display()))?;
        let jobs: Vec<Job> = serde_json::from_str(&read("jobs.json")?).with_context(|| format!("bad jobs.json in {}", folder.display()))?;
        let mut got = 0;
        let records = folder.join("records.jsonl");
        for (line, text) in read("records.jsonl")?.lines().enumerate() {
            let record: Record = serde_json::from_str(text).with_context(|| format!("line {} of {}", line + 1, records.display()))?;
            let job = jobs.get(record.id).ok_or_else(|| anyhow!("line {} of {}: record id {} out of range", line + 1, records.display(), record.id))?;
            let timed = job.toggles.first().map_or("", String::as_str);
            let key = crate::characterise::plan::key(&circuit.view, &circuit.cell, &job.input, timed, &job.side, job.slew, job.load);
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
        let summary: crate::sim::worker::Summary = serde_json::from_str(&read("summary.json")?).with_context(|| format!("bad summary.json in {}", folder.display()))?;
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
        let off = plan.three_state.iter().find(|(pin, _, _)| pin == output).map(|(_, _, off)| off);
        arcs::check_three_state_table(output, &expr, off, &measured, context.vdd)
            .with_context(|| format!("{} netlist of {} against its Liberty function", plan.view, plan.kit_cell.name))?;
    }
    Ok(())
}


pub const POINTS_HEADER: [&str; 16] = [
    "view",
    "cell",
    "input",
    "output",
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
                key.output.clone(),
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::plan::key;
    use crate::sim::worker::{Job, Summary};

    fn scratch(label: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("zapcorn-execute-{}-{label}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn session(run_dir: &Path) -> Session {
        crate::fixtures::session("old", run_dir, true)
    }

    fn job(slew: f64) -> Job {
        Job { input: "A".into(), side: vec![("B".into(), true)], toggles: vec!["Y".into()], slew, load: 0.01, ..Job::dc(vec![]) }
    }

    /// A worker folder with two jobs and the given records.jsonl text.
    fn worker(run_dir: &Path, name: &str, records: &str) {
        let folder = run_dir.join(name);
        std::fs::create_dir_all(&folder).unwrap();
        let circuit = crate::fixtures::circuit("plain", "cell_a");
        std::fs::write(folder.join("circuit.json"), serde_json::to_string(&circuit).unwrap()).unwrap();
        std::fs::write(folder.join("jobs.json"), serde_json::to_string(&[job(0.1), job(0.2)]).unwrap()).unwrap();
        std::fs::write(folder.join("records.jsonl"), records).unwrap();
        let summary = Summary { loads: 1, load_seconds: 7.0, transients: 3, transient_seconds: 1.0 };
        std::fs::write(folder.join("summary.json"), serde_json::to_string(&summary).unwrap()).unwrap();
    }

    fn record(id: usize, transients: usize) -> String {
        serde_json::to_string(&Record { id, transients, ..Default::default() }).unwrap() + "\n"
    }

    #[test]
    fn a_run_folder_is_read_back_by_circuit_and_job() {
        let run_dir = scratch("read");
        worker(&run_dir, "w001", &(record(1, 2) + &record(0, 1)));
        let mut context = session(&run_dir);
        load_records(&mut context).unwrap();
        assert_eq!(context.records.len(), 2);
        let side = vec![("B".to_string(), true)];
        assert_eq!(context.records[&key("plain", "cell_a", "A", "Y", &side, 0.2, 0.01)].transients, 2);
        assert_eq!(context.records[&key("plain", "cell_a", "A", "Y", &side, 0.1, 0.01)].transients, 1);
        assert_eq!((context.counters.transients, context.counters.loads), (3, 1));
        let _ = std::fs::remove_dir_all(&run_dir);
    }

    #[test]
    fn a_short_garbled_or_doubled_folder_is_refused() {
        for (label, records, says) in [
            ("short", record(0, 1), "holds 1 records of its 2 jobs"),
            ("garbled", record(0, 1) + "{\"id\": 1, \"transients\": \n", "line 2 of "),
            ("range", record(0, 1) + &record(2, 1), "w001/records.jsonl: record id 2 out of range"),
        ] {
            let run_dir = scratch(label);
            worker(&run_dir, "w001", &records);
            let error = format!("{:#}", load_records(&mut session(&run_dir)).unwrap_err());
            assert!(error.contains(says), "{label}: {error}");
            if label != "short" {
                assert!(error.contains("w001/records.jsonl"), "{label}: {error}");
            }
            let _ = std::fs::remove_dir_all(&run_dir);
        }
        let run_dir = scratch("twice");
        worker(&run_dir, "w001", &(record(0, 1) + &record(1, 1)));
        worker(&run_dir, "w002", &(record(0, 1) + &record(1, 1)));
        let error = format!("{:#}", load_records(&mut session(&run_dir)).unwrap_err());
        assert!(error.contains("second record"), "{error}");
        let _ = std::fs::remove_dir_all(&run_dir);

        let empty = scratch("empty");
        assert!(format!("{:#}", load_records(&mut session(&empty)).unwrap_err()).contains("no worker folder"));
        let _ = std::fs::remove_dir_all(&empty);
        assert!(load_records(&mut session(&empty)).is_err());
    }

    #[test]
    fn a_replay_refuses_a_job_without_a_record() {
        let run_dir = scratch("replay");
        worker(&run_dir, "w001", &(record(0, 1) + &record(1, 1)));
        let mut context = session(&run_dir);
        load_records(&mut context).unwrap();
        let side = vec![("B".to_string(), true)];
        let planned = |slew: f64| Planned { key: key("plain", "cell_a", "A", "Y", &side, slew, 0.01), job: job(slew) };
        execute(&mut context, &[], vec![planned(0.1), planned(0.2)], "grid").unwrap();
        let error = format!("{:#}", execute(&mut context, &[], vec![planned(0.1), planned(0.3)], "refine1").unwrap_err());
        assert!(error.contains("run old has no record of 1 jobs of stage refine1"), "{error}");
        assert!(error.contains("slew 3e-1 ns"), "{error}");
        let _ = std::fs::remove_dir_all(&run_dir);
    }
}
