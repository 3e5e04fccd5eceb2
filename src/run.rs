use crate::characterise::build::build_cell;
use crate::characterise::execute::{check_truth, execute, load_records, write_records};
use crate::characterise::accuracy::Accuracy;
use crate::characterise::options::{plain_run_name, CONFIG_CORNER, CellList, KIT_CORNER, LIBRARY_NAME, Options, left_out_library_path, library_path, sample_library_path};
use crate::characterise::plan::{dc_jobs, grid_jobs, pin_capacitances, pin_jobs, plan_cell, unseen_jobs, CellPlan, Counters, Session};
use crate::characterise::refine::{midpoint_misses, refine, PASSES};
use crate::check::evaluate::{capacitance_rows, evaluate, failed_points, tail_lines};
use crate::check::gates::{self, Decision};
use crate::kit::model::{Cell, Library};
use crate::kit::{self, KitPaths};
use crate::liberty;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The release run: the inputs are taken before any simulation and again at the end, every
/// cell of both views is characterised, and the libraries are put in place and signed off by
/// crate::check::release::finish, which writes doc/results/release.toml only when both runs pass or are open.
pub fn release(options: Options) -> Result<bool> {
    let root = options.root.clone();
    let inputs = crate::check::release::checked_inputs(&root, &options.views, &options.cells)?;
    let relative = |path: PathBuf| path.strip_prefix(&root).map(Path::to_path_buf).unwrap_or(path);
    let libraries: Vec<(String, PathBuf)> = options.views.iter().map(|view| (view.clone(), relative(library_path(&root, &options.name, view)))).collect();
    let list = CellList::read(&root)?;
    let samples: Vec<(String, PathBuf)> =
        list.sample.keys().map(|view| (view.clone(), relative(sample_library_path(&root, &options.name, view)))).collect();
    crate::check::release::refuse_stray_files(&root, &libraries, &samples)?;
    if !characterise(options.clone())? {
        eprintln!("zapcorn: the release run failed, so nothing is signed off or recorded");
        return Ok(false);
    }
    let again = crate::check::release::checked_inputs(&root, &options.views, &options.cells)?;
    if crate::check::release::digest(&again) != crate::check::release::digest(&inputs) {
        for line in crate::check::release::input_changes(&inputs, &again) {
            eprintln!("{line}");
        }
        bail!("the release inputs changed while the run went on, so its libraries are not recorded");
    }
    crate::check::release::finish(&root, &inputs, &libraries, &samples)
}

pub fn characterise(options: Options) -> Result<bool> {
    let started = Instant::now();
    options.check()?;
    let (accuracy, pending) = read_bounds_and_pending(&options.root)?;
    clear_outputs(&options.root, &options.name)?;
    characterise_checked(options, &accuracy, &pending, started)
}

/// `zapcorn write RUN`: the outputs of RUN are cleared before its run.json or any record is read,
/// so a write that fails on a damaged run folder leaves nothing of an earlier write behind.
pub fn write(root: &Path, run: &str) -> Result<bool> {
    let started = Instant::now();
    if !plain_run_name(run) {
        bail!("run '{}' must be a folder name of letters, digits, '_', '-' and '.', not starting with '.'", run.escape_debug());
    }
    let (accuracy, pending) = read_bounds_and_pending(root)?;
    clear_outputs(root, run)?;
    let options = Options::saved(root, run, 1)?;
    characterise_checked(options, &accuracy, &pending, started)
}

fn read_bounds_and_pending(root: &Path) -> Result<(Accuracy, gates::Pending)> {
    let accuracy = crate::characterise::accuracy::read_accuracy(&root.join("spec/accuracy.toml"))?;
    let pending = gates::read_pending(&root.join("signoff/pending"))?;
    pending.refuse_gate_rows()?;
    Ok((accuracy, pending))
}

// the options and lists are checked and the outputs of the run cleared
fn characterise_checked(options: Options, accuracy: &Accuracy, pending: &gates::Pending, started: Instant) -> Result<bool> {
    let root = options.root.clone();
    let list = CellList::read(&root)?;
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
    let mut context = Session {
        options: options.clone(),
        header: header.clone(),
        vdd: corner.voltage,
        records: HashMap::new(),
        counters: Counters::default(),
        run_dir: run_dir.clone(),
        batch: 0,
    };
    if options.replay {
        check_worker_circuits(&run_dir, &options)?;
        load_records(&mut context)?;
    } else {
        crate::outputs::remove(&run_dir)?;
        std::fs::create_dir_all(&run_dir)?;
        std::fs::write(run_dir.join("run.json"), serde_json::to_string_pretty(&options)?)?;
    }

    let mut plans = Vec::new();
    for (view, name) in options.circuits() {
        let cell = kit_library.cells.iter().find(|c| c.name == name).ok_or_else(|| anyhow!("the kit's library has no cell {name}"))?;
        plans.push(plan_cell(&root, &paths, &view, cell, &corner)?);
    }

    // the capacitance of three-state outputs, which their load indices include
    let jobs: Vec<_> = plans.iter().flat_map(|plan| pin_jobs(&context, plan)).collect();
    execute(&mut context, &plans, jobs, "pins")?;
    for plan in plans.iter_mut() {
        let own = pin_capacitances(&context, plan)?;
        plan.take_own(own);
    }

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
            let (rows, new_jobs) = refine(&context, plan, accuracy);
            added += rows;
            jobs.extend(new_jobs);
        }
        refinement.push(format!("pass {pass}: {added} rows or columns added"));
        if jobs.is_empty() {
            break;
        }
        execute(&mut context, &plans, jobs, &format!("refine{pass}"))?;
    }
    let worst_midpoints: Vec<String> = plans.iter().flat_map(|plan| midpoint_misses(&context, plan, accuracy)).collect();

    // unseen points, simulated fresh
    let mut jobs = Vec::new();
    for plan in &plans {
        jobs.extend(unseen_jobs(&context, plan));
    }
    execute(&mut context, &plans, jobs, "unseen")?;

    // tables
    let mut all_pass = true;
    let mut gate_lines = Vec::new();
    let mut histograms = String::new();
    let mut capacitances = vec![
        "| view | cell | pin | rise_capacitance (fF) | kit | fall_capacitance (fF) | kit | capacitance (fF) | kit |".to_string(),
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |".to_string(),
    ];
    let mut built: Vec<(&CellPlan, Cell)> = Vec::new();
    for plan in &plans {
        let groups: usize = plan.arcs.iter().map(|arc| crate::characterise::arcs::sense_groups(&arc.states).map_or(0, |g| g.len())).sum();
        let pairs: usize = plan.arcs.iter().map(|arc| arc.states.len()).sum();
        let of_kind = |kind: crate::characterise::arcs::ArcKind| -> usize { plan.arcs.iter().filter(|a| a.kind == kind).map(|a| a.states.len()).sum() };
        let kinds = if plan.three_state.is_empty() {
            String::new()
        } else {
            use crate::characterise::arcs::ArcKind::*;
            format!(" ({} combinational, {} enable, {} disable)", of_kind(Combinational), of_kind(Enable), of_kind(Disable))
        };
        gate_lines.push(format!(
            "arcs {} {}: {pairs} sensitized pairs{kinds} in {groups} timing groups, {} hidden-power states",
            plan.view,
            plan.kit_cell.name,
            plan.hidden.len()
        ));
        match build_cell(&context, plan) {
            Ok(cell) => {
                capacitances.extend(capacitance_rows(&plan.view, &plan.kit_cell, &cell));
                built.push((plan, cell));
            }
            Err(error) => {
                all_pass = false;
                gate_lines.push(format!("FAIL tables {} {}: {error:#}", plan.view, plan.kit_cell.name));
            }
        }
    }

    // the gates judge each view's library as written and read back, so a fault of the writer
    // reaches them; the cells that pass are then written again without the others
    let waveform = liberty::driver_waveform(&list.waveform.slews, header.thresholds.slew_lower_rise_pct, header.thresholds.slew_upper_rise_pct);
    let mut written: BTreeMap<String, Vec<Cell>> = BTreeMap::new();
    let mut left_out: BTreeMap<String, Vec<Cell>> = BTreeMap::new();
    for view in &options.views {
        let cells: Vec<(&CellPlan, &Cell)> = built.iter().filter(|(plan, _)| &plan.view == view).map(|(plan, cell)| (*plan, cell)).collect();
        if cells.is_empty() {
            continue;
        }
        let library = Library { header: header.clone(), cells: cells.iter().map(|(_, cell)| (*cell).clone()).collect() };
        let text = liberty::write_library(&library, LIBRARY_NAME, &corner, &waveform)?;
        let cell_names: Vec<&str> = cells.iter().map(|(_, cell)| cell.name.as_str()).collect();
        let read_back = kit::parse_liberty(&text, &cell_names).with_context(|| format!("reading back the {view} library as written"))?;
        let units = crate::kit::model::units(&read_back.header).with_context(|| format!("units of the {view} library as written"))?;
        for (plan, cell) in cells {
            let as_written = read_back.cells.iter().find(|c| c.name == cell.name).ok_or_else(|| anyhow!("{view} {} is missing from the written text", cell.name))?;
            let mut notes = Vec::new();
            let results = evaluate(&context, plan, as_written, units, accuracy, &mut histograms, &mut notes)?;
            for result in &results {
                gate_lines.push(result.to_string());
            }
            gate_lines.extend(notes);
            match gates::decide(&results, pending, &options.name, view, &cell.name, CONFIG_CORNER) {
                Decision::Write => written.entry(view.clone()).or_default().push(cell.clone()),
                Decision::LeaveOut(line) => {
                    gate_lines.push(line);
                    left_out.entry(view.clone()).or_default().push(cell.clone());
                }
                Decision::Fail(line) => {
                    gate_lines.push(line);
                    all_pass = false;
                }
            }
        }
    }

    // libraries are staged beside build/lib/RUN and moved into place once the report is out
    let staging = staging_folder(&root, &options.name);
    let stage = |path: PathBuf, text: String| -> Result<String> {
        let inside = path.strip_prefix(root.join("build/lib").join(&options.name))?;
        liberty::write_file(&staging.join(inside), &text)?;
        Ok(path.strip_prefix(&root).unwrap_or(&path).display().to_string())
    };
    let circuits = options.circuits();
    if all_pass {
        for view in &options.views {
            match written.get(view) {
                Some(cells) => {
                    let library = Library { header: header.clone(), cells: cells.clone() };
                    let shown = stage(library_path(&root, &options.name, view), liberty::write_library(&library, LIBRARY_NAME, &corner, &waveform)?)?;
                    gate_lines.push(format!("wrote {shown} ({} cells)", cells.len()));
                }
                None => gate_lines.push(format!("no library written for {view}")),
            }
            if let Some(cells) = left_out.get(view) {
                let library = Library { header: header.clone(), cells: cells.clone() };
                let shown = stage(left_out_library_path(&root, &options.name, view), liberty::write_library(&library, LIBRARY_NAME, &corner, &waveform)?)?;
                gate_lines.push(format!("wrote the left-out cells to {shown} ({} cells)", cells.len()));
            }
        }

        // the sample's own library, from the same records, for the rebuilt comparison of CI
        let sample = list.sample_pairs();
        if sample.iter().all(|pair| circuits.contains(pair)) {
            for (view, cells) in &list.sample {
                let chosen: Vec<Cell> = cells.iter().filter_map(|name| written.get(view).and_then(|w| w.iter().find(|c| &c.name == name)).cloned()).collect();
                if chosen.len() < cells.len() {
                    gate_lines.push(format!("no sample library for {view}: {} of its {} cells were written", chosen.len(), cells.len()));
                    continue;
                }
                let library = Library { header: header.clone(), cells: chosen };
                let shown = stage(sample_library_path(&root, &options.name, view), liberty::write_library(&library, LIBRARY_NAME, &corner, &waveform)?)?;
                gate_lines.push(format!("wrote {shown} ({} cells)", cells.len()));
            }
        } else {
            gate_lines.push("no sample library: the run does not hold every circuit of the sample".to_string());
        }
    } else {
        gate_lines.push("no library written, because the run failed".to_string());
    }

    let mut report = String::new();
    let counters = &context.counters;
    let mean = if counters.transients > 0 { counters.transient_seconds / counters.transients as f64 } else { 0.0 };
    writeln!(report, "# zapcorn run {}\n", options.name)?;
    if !all_pass {
        writeln!(report, "**This run failed.** A gate missed or a point failed where signoff/pending does not name the cell, or a pending row has nothing under it.")?;
        writeln!(report, "No library was written, so build/lib/{} is absent. The failures were:\n", options.name)?;
        for line in gate_lines.iter().filter(|line| line.starts_with("FAIL ")) {
            writeln!(report, "    {line}")?;
        }
        writeln!(report)?;
    }
    if options.replay {
        writeln!(report, "written again from the records of build/runs/{}, with no simulation\n", options.name)?;
    }
    writeln!(report, "views: {}", options.views.join(" "))?;
    writeln!(report, "cells: {}", options.cells.join(" "))?;
    let circuit_names: Vec<String> = circuits.iter().map(|(view, cell)| format!("{view} {cell}")).collect();
    writeln!(report, "circuits: {}", circuit_names.join(", "))?;
    writeln!(report, "workers: {}", options.workers)?;
    writeln!(report, "circuit loads: {} ({:.1} s)", counters.loads, counters.load_seconds)?;
    writeln!(report, "transients: {}", counters.transients)?;
    writeln!(report, "mean transient time: {:.3} s", mean)?;
    let energy: fn(&crate::sim::worker::Record) -> usize = |record| record.doublings;
    let timing: fn(&crate::sim::worker::Record) -> usize = |record| record.timing_doublings;
    for (what, doublings) in [("energy", energy), ("timing", timing)] {
        let doubled: Vec<usize> = context.records.values().map(doublings).filter(|d| *d > 0).collect();
        writeln!(
            report,
            "points whose {what} period doubled: {} of {} (at most {} doublings)",
            doubled.len(),
            context.records.len(),
            doubled.iter().max().copied().unwrap_or(0)
        )?;
    }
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
    if staging.exists() {
        let folder = root.join("build/lib").join(&options.name);
        std::fs::rename(&staging, &folder).with_context(|| format!("cannot move {} to {}", staging.display(), folder.display()))?;
    }
    println!("{report}");
    Ok(all_pass)
}

/// Every worker folder of a run that is written again must hold one of the run's circuits, because
/// its records would otherwise stand in for a cell that run.json does not name.
fn check_worker_circuits(run_dir: &Path, options: &Options) -> Result<()> {
    let circuits = options.circuits();
    let mut folders = Vec::new();
    for entry in std::fs::read_dir(run_dir).with_context(|| format!("cannot read the run folder {}", run_dir.display()))? {
        let folder = entry.with_context(|| format!("cannot read the run folder {}", run_dir.display()))?.path();
        let worker = folder.file_name().and_then(|name| name.to_str()).is_some_and(|name| name.starts_with('w'));
        if worker && folder.is_dir() {
            folders.push(folder);
        }
    }
    folders.sort();
    for folder in folders {
        let path = folder.join("circuit.json");
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let circuit: crate::sim::decks::Circuit = serde_json::from_str(&text).with_context(|| format!("bad circuit {}", path.display()))?;
        if !circuits.contains(&(circuit.view.clone(), circuit.cell.clone())) {
            bail!(
                "{} names circuit {} {}, which is not among the circuits of {}",
                path.display(),
                circuit.view,
                circuit.cell,
                run_dir.join("run.json").display()
            );
        }
    }
    Ok(())
}

/// build/lib/.RUN.partial holds the libraries until the report is written. A run name never
/// starts with '.', so no run can own this folder.
fn staging_folder(root: &Path, run: &str) -> PathBuf {
    root.join("build/lib").join(format!(".{run}.partial"))
}

/// Removes every library of an earlier run of this name, its report and points.csv, so that
/// whatever the run leaves behind is its own, even when it fails.
fn clear_outputs(root: &Path, run: &str) -> Result<()> {
    let reports = root.join("build/reports").join(run);
    for path in [root.join("build/lib").join(run), staging_folder(root, run), reports.join("report.md"), reports.join("points.csv")] {
        crate::outputs::remove(&path)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::accuracy::Accuracy;
    use crate::characterise::arcs::{ArcState, HiddenState};
    use crate::characterise::build::*;
    use crate::characterise::execute::*;
    use crate::check::evaluate::*;
use crate::check::gates::GateResult;
    use crate::characterise::plan::*;
    use crate::characterise::refine::*;
    use crate::kit::model::{Pin, Power, Table};
    use crate::kit::tables;
    use crate::sim::worker::Record;

    #[test]
    fn close_index_values_merge_and_far_ones_stay() {
        let merged = merge_close(&[0.01, 0.0230506, 0.1224740], &[0.01, 0.02305058, 0.1224745, 0.5]);
        assert_eq!(merged, vec![0.01, 0.0230506, 0.1224740, 0.5]);
        let apart = merge_close(&[1.0], &[1.0001]);
        assert_eq!(apart.len(), 2);
    }

    #[test]
    fn keys_of_close_points_agree() {
        let a = key("plain", "c", "A", "Y", &[("B".into(), true)], 0.1224740, 0.0075344300);
        let b = key("plain", "c", "A", "Y", &[("B".into(), true)], 0.1224740000001, 0.00753443);
        assert_eq!(a, b);
        let c = key("plain", "c", "A", "Y", &[("B".into(), false)], 0.1224740, 0.0075344300);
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
        let named = gates::parse_pending("plain:liberty:cell_a/tt/present  kit_power_median 44 %\n").unwrap();
        let other = gates::parse_pending("extracted:liberty:cell_a/tt/present  kit_power_median 44 %\n").unwrap();
        let passing = [result("kit_power_median", true), result("unseen_energy", true)];
        let missing = [result("kit_power_median", false), result("unseen_energy", true)];
        assert_eq!(gates::decide(&passing, &empty, "default", "plain", "cell_a", CONFIG_CORNER), Decision::Write);
        assert_eq!(gates::decide(&passing, &other, "default", "plain", "cell_a", CONFIG_CORNER), Decision::Write);
        assert!(matches!(gates::decide(&missing, &empty, "default", "plain", "cell_a", CONFIG_CORNER), Decision::Fail(_)));
        assert!(matches!(gates::decide(&missing, &other, "default", "plain", "cell_a", CONFIG_CORNER), Decision::Fail(_)));
        assert!(matches!(gates::decide(&missing, &named, "default", "plain", "cell_b", CONFIG_CORNER), Decision::Fail(_)));
        assert!(matches!(gates::decide(&missing, &named, "default", "plain", "cell_a", CONFIG_CORNER), Decision::LeaveOut(_)));
    }

    #[test]
    fn a_row_that_leaves_out_a_cell_passing_every_gate_fails_in_the_runs_that_it_holds_for() {
        let passing = [result("kit_power_median", true), result("unseen_energy", true)];
        let every = gates::parse_pending("# list\nplain:liberty:cell_a/tt/present  kit_power_median 40 %\n").unwrap();
        for run in ["default", "ci", "release"] {
            match gates::decide(&passing, &every, run, "plain", "cell_a", CONFIG_CORNER) {
                Decision::Fail(line) => assert_eq!(
                    line,
                    "FAIL plain cell_a: passes every gate, so nothing fails under signoff/pending line 2 plain:liberty:cell_a/tt/present, which must be removed"
                ),
                other => panic!("{run}: {other:?}"),
            }
        }
        // the row is judged only where it holds: its view, its cell and its scope
        assert_eq!(gates::decide(&passing, &every, "default", "extracted", "cell_a", CONFIG_CORNER), Decision::Write);
        assert_eq!(gates::decide(&passing, &every, "default", "plain", "cell_b", CONFIG_CORNER), Decision::Write);
        let release = gates::parse_pending("plain-release:liberty:cell_a/tt/present  kit_power_median 40 %\n").unwrap();
        assert!(matches!(gates::decide(&passing, &release, "release", "plain", "cell_a", CONFIG_CORNER), Decision::Fail(_)));
        for run in ["ci", "default"] {
            assert_eq!(gates::decide(&passing, &release, run, "plain", "cell_a", CONFIG_CORNER), Decision::Write, "{run}");
        }
    }

    #[test]
    fn a_row_narrowed_to_one_scope_leaves_the_cell_out_in_that_scope_alone() {
        let missing = [result("kit_power_median", false), result("unseen_energy", true)];
        let release = gates::parse_pending("# list\nplain-release:liberty:cell_a/tt/present  kit_power_median 85 %\n").unwrap();
        assert!(matches!(gates::decide(&missing, &release, "release", "plain", "cell_a", CONFIG_CORNER), Decision::LeaveOut(_)));
        for run in ["ci", "default", "release2"] {
            match gates::decide(&missing, &release, run, "plain", "cell_a", CONFIG_CORNER) {
                Decision::Fail(line) => assert_eq!(
                    line,
                    "FAIL plain cell_a: missed kit_power_median and signoff/pending has no row plain:liberty:cell_a/tt/present; \
                     line 2 plain-release:liberty:cell_a/tt/present leaves it out in a run of another scope"
                ),
                other => panic!("{run}: {other:?}"),
            }
        }
    }

    #[test]
    fn a_row_must_name_every_gate_that_the_cell_misses() {
        let both = [result("kit_power_median", false), result("unseen_energy", false)];
        let row = |reason: &str| gates::parse_pending(&format!("plain:liberty:cell_a/tt/present  {reason}\n")).unwrap();
        let decide = |reason: &str| gates::decide(&both, &row(reason), "default", "plain", "cell_a", CONFIG_CORNER);

        // either gate named alone leaves the other one failing
        for (reason, unnamed) in [("kit_power_median 51.4 %", "unseen_energy"), ("unseen_energy 1.2", "kit_power_median")] {
            match decide(reason) {
                Decision::Fail(line) => assert!(line.contains(&format!("missed {unnamed}, which")), "{line}"),
                other => panic!("{reason}: {other:?}"),
            }
        }
        assert!(matches!(decide("kit_power_median 51.4 %, unseen_energy 1.2"), Decision::LeaveOut(_)));
        // a gate name inside a longer word, or spelt apart, names nothing
        assert!(matches!(decide("kit_power_median_old and unseen energy"), Decision::Fail(_)));
    }

    fn session_with(states: &[(Vec<(String, bool)>, f64, f64, f64)]) -> Session {
        let mut session = crate::fixtures::session("test", Path::new("."), false);
        for (side, delay, transition, energy) in states {
            let edge = |input_rise: bool, output_rise: bool| crate::sim::worker::EdgeRecord {
                input_rise,
                outputs: vec![("Y".into(), output_rise, *delay, *transition)],
                energy_measure: *energy,
                energy_stream: *energy,
                ..Default::default()
            };
            let record = Record { edges: vec![edge(true, false), edge(false, true)], ..Default::default() };
            session.records.insert(key("plain", "cell_a", "A", "Y", side, 0.1, 0.01), record);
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
                let record = session.records.get_mut(&key("plain", "cell_a", "A", "Y", side, 0.1, 0.01)).unwrap();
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
        let state = |level: bool| ArcState { input: "A".into(), output: "Y".into(), side: vec![("B".into(), level)], positive: false, ..Default::default() };
        ArcPlan {
            kind: crate::characterise::arcs::ArcKind::Combinational,
            hidden_load: 0.0005,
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
        session.records.get_mut(&key("plain", "cell_a", "A", "Y", &high, 0.1, 0.01)).unwrap().error = Some("measure failed".into());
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
        let state = |positive: bool| ArcState { input: "A".into(), output: "Y".into(), side: vec![], positive, ..Default::default() };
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
        let related = Power { related_pin: Some("B".into()), ..full.clone() };
        let cell = Cell {
            name: "cell_a".into(),
            pins: vec![kit_pin("A", "input", vec![no_fall]), kit_pin("B", "input", vec![]), kit_pin("D", "input", vec![related])],
            ..Default::default()
        };
        assert!(kit_input_energy(&cell, "A", &[true], 0.1).is_ok());
        assert!(kit_input_energy(&cell, "A", &[false], 0.1).unwrap_err().contains("no fall_power"));
        // a pin that the kit charges nothing is the output entry alone
        assert_eq!(kit_input_energy(&cell, "B", &[true], 0.1), Ok(0.0));
        assert!(kit_input_energy(&cell, "D", &[true], 0.1).unwrap_err().contains("none of its own"));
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
        let comparison = compare_with_kit(&kit, &ours, &[arc_from("A"), arc_from("B")], 1e3, 1e3, 1.8);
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
        let comparison = compare_with_kit(&kit, &ours, &[arc], 1e3, 1e3, 1.8);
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
            pairs: None,
            workers: 1,
            name: "default".into(),
            replay: false,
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
        let inverter = |view: &str| (view.to_string(), "sky130_fd_sc_hd__inv_1".to_string());
        assert!(bad(&|o| o.pairs = Some(vec![])).contains("no circuit"));
        assert!(bad(&|o| o.pairs = Some(vec![inverter("plain"), inverter("plain")])).contains("twice"));
        assert!(bad(&|o| o.pairs = Some(vec![("plain".into(), "sky130_fd_sc_hd__nand2_1".into())])).contains("outside"));
        let mut one = good.clone();
        one.pairs = Some(vec![inverter("extracted")]);
        assert!(one.check().is_ok());
        assert_eq!(one.circuits(), vec![inverter("extracted")]);
        assert_eq!(good.circuits(), vec![inverter("plain"), inverter("extracted")]);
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
        let edge = |input_rise: bool| crate::sim::worker::EdgeRecord {
            input_rise,
            outputs: vec![("Y".into(), !input_rise, 0.25, 0.125)],
            energy_measure: 0.0105,
            energy_stream: 0.0106,
            ..Default::default()
        };
        let mut records = HashMap::new();
        records.insert(key("plain", "cell_a", "A", "Y", &side, 0.1, 0.01), Record { edges: vec![edge(true), edge(false)], ..Default::default() });
        records.insert(key("plain", "cell_a", "A", "Y", &side, 0.5, 0.01), Record { error: Some("measure failed".into()), ..Default::default() });
        let text = points_csv(&records).unwrap();
        let mut reader = csv::Reader::from_reader(text.as_bytes());
        assert_eq!(reader.headers().unwrap().len(), POINTS_HEADER.len());
        let rows: Vec<csv::StringRecord> = reader.records().map(Result::unwrap).collect();
        assert_eq!(rows.len(), 2);
        for row in &rows {
            assert_eq!(row.len(), POINTS_HEADER.len(), "{row:?}");
            assert_eq!(&row[4], "B=1,C=0,D_N=1");
            assert_eq!(&row[2], "A");
            assert_eq!(&row[3], "Y");
        }
        assert_eq!(&rows[0][7], "rise");
        assert_eq!(&rows[0][POINTS_HEADER.len() - 1], "Y:fall:2.500000e-1:1.250000e-1");
    }

    fn point_record(edges: bool, error: Option<&str>) -> Record {
        let edge = |input_rise: bool| crate::sim::worker::EdgeRecord {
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
            kind: crate::characterise::arcs::ArcKind::Combinational,
            hidden_load: 0.0005,
            input: input.into(),
            output: "Y".into(),
            states: vec![ArcState { input: input.into(), output: "Y".into(), side: vec![], positive: false, ..Default::default() }],
            slews: vec![0.1, 1.0],
            loads: vec![0.01, 0.1],
            kit_slews: vec![0.1, 1.0],
            kit_loads: vec![0.01, 0.1],
        }
    }

    fn accuracy() -> Accuracy {
        crate::characterise::accuracy::read_accuracy(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("spec/accuracy.toml")).unwrap()
    }

    #[test]
    fn a_failed_centre_is_named_and_fails_its_cell() {
        let arc = one_state_arc();
        let mut session = session_with(&[]);
        for &slew in &arc.slews {
            for &load in &arc.loads {
                session.records.insert(key("plain", "cell_a", "A", "Y", &[], slew, load), point_record(true, None));
            }
        }
        let (slew, load) = ((0.1f64 * 1.0).sqrt(), (0.01f64 * 0.1).sqrt());
        session.records.insert(key("plain", "cell_a", "A", "Y", &[], slew, load), point_record(false, Some("output ends at 0.9 V, not at its rail")));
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
        let named = gates::parse_pending("plain:liberty:cell_a/tt/present  failed_points: a centre fails to settle\n").unwrap();
        assert!(matches!(gates::decide(&[result.clone()], &empty, "default", "plain", "cell_a", CONFIG_CORNER), Decision::Fail(_)));
        assert!(matches!(gates::decide(&[result], &named, "default", "plain", "cell_a", CONFIG_CORNER), Decision::LeaveOut(_)));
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
        session.records.insert(key("plain", "cell_a", "A", "", &side, 0.1, 0.0005), hidden_record(None));
        session.records.insert(key("plain", "cell_a", "A", "", &side, 1.0, 0.0005), hidden_record(None));
        session.records.insert(key("plain", "cell_a", "A", "", &side, 0.1f64.sqrt(), 0.0005), hidden_record(Some("energy window did not close")));
        let misses = hidden_misses(&session, "plain", "cell_a", &hidden, &accuracy());
        assert_eq!(misses.failed.len(), 1, "{:?}", misses.failed);
        assert!(misses.failed[0].contains("A when B centre at slew 0.3162 ns failed: [B=1] energy window did not close"), "{:?}", misses.failed);
    }
}

