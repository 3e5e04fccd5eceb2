// Options, worker failures, failed commands and signals of `zapcorn run`, `zapcorn write` and
// `zapcorn worker`, each in a project folder of its own under the target's temporary folder.

use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::sync::OnceLock;
use std::time::Duration;
use common::copy_folder;
use zapcorn::sim::decks::Circuit;
use zapcorn::sim::worker::{Job, Record};

mod common;

const CELL: &str = "sky130_fd_sc_hd__inv_1";

fn project(name: &str) -> PathBuf {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("run_control").join(name);
    let _ = std::fs::remove_dir_all(&root);
    let source = Path::new(env!("CARGO_MANIFEST_DIR"));
    for file in ["spec/accuracy.toml", "signoff/pending", "cells.toml"] {
        std::fs::create_dir_all(root.join(file).parent().unwrap()).unwrap();
        std::fs::copy(source.join(file), root.join(file)).unwrap();
    }
    copy_folder(&source.join("signoff/scope"), &root.join("signoff/scope"));
    root
}

fn zapcorn(root: &Path, args: &[&str], environment: &[(&str, &str)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_zapcorn"));
    command.args(args).current_dir(root).env("RUST_BACKTRACE", "0");
    for (key, value) in environment {
        command.env(key, value);
    }
    command.output().expect("zapcorn starts")
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn run_inverter(root: &Path, name: &str, environment: &[(&str, &str)]) -> Output {
    zapcorn(root, &["run", "--views", "plain", "--cells", CELL, "--jobs", "2", "--name", name], environment)
}

// options

#[test]
fn a_bad_option_fails_before_the_run_folder_is_touched() {
    let root = project("options");
    let kept = root.join("build/runs/keep/w001/records.jsonl");
    std::fs::create_dir_all(kept.parent().unwrap()).unwrap();
    std::fs::write(&kept, "{}\n").unwrap();
    let cases: [(&[&str], &str); 6] = [
        (&["--views", "bogus"], "unknown view 'bogus'"),
        (&["--jobs", "0"], "--jobs 0 runs nothing; give at least 1"),
        (&["--cells", ""], "blank"),
        (&["--cells", "sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_1"], "twice"),
        (&["--views", "plain,plain"], "twice"),
        (&["--name", "../keep"], "--name"),
    ];
    for (options, says) in cases {
        let mut args = vec!["run", "--name", "keep"];
        args.extend_from_slice(options);
        let output = zapcorn(&root, &args, &[]);
        let text = stderr(&output);
        assert!(!output.status.success(), "{options:?} was accepted");
        assert!(text.contains(says), "{options:?}: {text}");
        assert!(kept.exists(), "{options:?} touched build/runs/keep");
    }
    for name in ["../runs/keep", ".keep", "keep/w001"] {
        let output = zapcorn(&root, &["write", name], &[]);
        let text = stderr(&output);
        assert!(!output.status.success(), "write {name} was accepted");
        assert!(text.contains("must be a folder name"), "write {name}: {text}");
        assert!(kept.exists(), "write {name} touched build/runs/keep");
    }
}

#[test]
fn a_pending_row_that_names_a_gate_stops_the_run_before_any_folder_is_touched() {
    let root = project("gate_row");
    let kept = root.join("build/runs/keep/w001/records.jsonl");
    std::fs::create_dir_all(kept.parent().unwrap()).unwrap();
    std::fs::write(&kept, "{}\n").unwrap();
    let list = root.join("signoff/pending");
    let mut text = std::fs::read_to_string(&list).unwrap();
    text.push_str("extracted:kit_power_median  parasitic tables differ\n");
    std::fs::write(&list, &text).unwrap();
    let line = text.lines().count();
    for command in [&["run", "--name", "keep"][..], &["pending"][..]] {
        let output = zapcorn(&root, command, &[]);
        let says = stderr(&output);
        assert!(!output.status.success(), "{command:?}");
        assert!(says.contains(&format!("line {line}")) && says.contains("extracted:kit_power_median"), "{command:?}: {says}");
    }
    assert!(kept.exists());

    std::fs::write(&list, "*:liberty:*/tt/present  every cell\n").unwrap();
    for command in [&["run", "--name", "keep"][..], &["pending"][..]] {
        let output = zapcorn(&root, command, &[]);
        assert!(!output.status.success(), "{command:?}");
        assert!(stderr(&output).contains("line 1"), "{command:?}: {}", stderr(&output));
    }
    assert!(kept.exists());
}

// worker failures

#[test]
fn a_library_that_is_missing_is_named_on_the_console() {
    let root = project("missing_library");
    let output = run_inverter(&root, "missing", &[("ZAPCORN_LIBNGSPICE", "/nokit/libngspice.so.0")]);
    let text = stderr(&output);
    assert!(!output.status.success());
    assert!(text.contains("cannot load libngspice from /nokit/libngspice.so.0"), "{text}");
    assert!(text.contains("build/runs/missing/w001"), "{text}");
}

#[test]
fn an_executable_that_is_not_a_library_is_named_on_the_console() {
    let root = project("not_a_library");
    let output = run_inverter(&root, "executable", &[("ZAPCORN_LIBNGSPICE", "/bin/true")]);
    let text = stderr(&output);
    assert!(!output.status.success());
    assert!(text.contains("cannot load libngspice from /bin/true"), "{text}");
    assert!(text.contains("build/runs/executable/w001"), "{text}");
}

#[test]
fn a_model_library_cut_inside_section_tt_is_named_on_the_console() {
    let root = project("cut_models");
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit")).join("sky130A");
    let fake = root.join("pdk/sky130A");
    let combined = fake.join("libs.tech/combined");
    std::fs::create_dir_all(&combined).unwrap();
    std::os::unix::fs::symlink(kit.join("libs.ref"), fake.join("libs.ref")).unwrap();
    for entry in std::fs::read_dir(kit.join("libs.tech/combined")).unwrap() {
        let entry = entry.unwrap();
        if entry.file_name() != "sky130.lib.spice" {
            std::os::unix::fs::symlink(entry.path(), combined.join(entry.file_name())).unwrap();
        }
    }
    let library = std::fs::read_to_string(kit.join("libs.tech/combined/sky130.lib.spice")).unwrap();
    let start = library.find("\n.lib tt\n").expect("section tt");
    let cut = &library[..start + library[start..].find(".include").unwrap()];
    std::fs::write(combined.join("sky130.lib.spice"), cut).unwrap();

    let pdk = root.join("pdk");
    let output = run_inverter(&root, "cut", &[("PDK_ROOT", pdk.to_str().unwrap())]);
    let text = stderr(&output);
    assert!(!output.status.success());
    assert!(text.contains(".endl not found"), "{text}");
    assert!(text.contains("build/runs/cut/w001"), "{text}");
}

fn resistor_worker(folder: &Path) {
    std::fs::create_dir_all(folder).unwrap();
    std::fs::write(folder.join("divider.spice"), ".subckt divider A VGND VNB VPB VPWR Y\nr1 A Y 1k\nr2 Y VGND 1k\n.ends\n").unwrap();
    let circuit = Circuit {
        view: "plain".into(),
        corner: "none".into(),
        cell: "divider".into(),
        vdd: 1.8,
        temp: 25.0,
        models: vec![],
        netlist: std::path::absolute(folder.join("divider.spice")).unwrap(),
        ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
        inputs: vec!["A".into()],
        outputs: vec!["Y".into()],
        three_state: vec![],
    };
    let job = Job::dc(vec![("A".into(), true)]);
    std::fs::write(folder.join("circuit.json"), serde_json::to_string(&circuit).unwrap()).unwrap();
    std::fs::write(folder.join("jobs.json"), serde_json::to_string(&vec![job]).unwrap()).unwrap();
}

#[test]
fn a_worker_given_relative_paths_writes_its_summary_in_its_folder() {
    let root = project("relative_worker");
    resistor_worker(&root.join("w001"));
    let output = zapcorn(&root, &["worker", "w001/circuit.json", "w001/jobs.json", "w001/records.jsonl"], &[]);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(root.join("w001/summary.json").is_file());
    let text = std::fs::read_to_string(root.join("w001/records.jsonl")).unwrap();
    let record: Record = serde_json::from_str(text.lines().next().unwrap()).unwrap();
    assert!(record.error.is_none(), "{:?}", record.error);
    let level = record.levels.iter().find(|(pin, _)| pin == "Y").unwrap().1;
    assert!((level - 0.9).abs() < 1e-6, "divider output {level} V");
}

#[test]
fn a_worker_names_the_file_that_it_cannot_read() {
    let root = project("worker_missing_file");
    let output = zapcorn(&root, &["worker", "w009/circuit.json", "w009/jobs.json", "w009/records.jsonl"], &[]);
    let text = stderr(&output);
    assert!(!output.status.success());
    assert!(text.contains("zapcorn worker:") && text.contains("w009/circuit.json"), "{text}");
}

// outputs of a failed command

const GOOD: &str = "good";
const LIBRARY: &str = "tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib";

/// One good run of the inverter, made once, which each test copies into a folder of its own.
fn good_run() -> &'static Path {
    static ROOT: OnceLock<PathBuf> = OnceLock::new();
    ROOT.get_or_init(|| {
        let root = project("good_run");
        let output = run_inverter(&root, GOOD, &[]);
        assert!(output.status.success(), "the good run failed: {}", stderr(&output));
        root
    })
}

fn copy_of_good_run(name: &str) -> PathBuf {
    let good = good_run();
    let root = project(name);
    copy_folder(&good.join("build"), &root.join("build"));
    root
}

/// build/lib/good/FOLDER/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib
fn library(root: &Path, folder: &str) -> PathBuf {
    root.join("build/lib").join(GOOD).join(folder).join(LIBRARY)
}

/// The plain library, report.md and points.csv of the run.
fn outputs(root: &Path) -> [PathBuf; 3] {
    let reports = root.join("build/reports").join(GOOD);
    [library(root, "plain"), reports.join("report.md"), reports.join("points.csv")]
}

fn assert_no_output(root: &Path, command: &str) {
    for path in outputs(root) {
        assert!(!path.exists(), "{command} left {}", path.display());
    }
    let libraries = root.join("build/lib").join(GOOD);
    assert!(!libraries.exists(), "{command} left {}", libraries.display());
    let staged = root.join("build/lib").join(format!(".{GOOD}.partial"));
    assert!(!staged.exists(), "{command} left {}", staged.display());
}

#[test]
fn a_run_whose_workers_fail_leaves_no_output_of_the_run_before() {
    let root = copy_of_good_run("failed_run");
    for folder in ["left_out/plain", "sample/plain"] {
        let path = library(&root, folder);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::copy(library(&root, "plain"), path).unwrap();
    }
    for path in outputs(&root) {
        assert!(path.is_file(), "the good run wrote no {}", path.display());
    }

    let output = run_inverter(&root, GOOD, &[("ZAPCORN_LIBNGSPICE", "/nokit/libngspice.so.0")]);
    let text = stderr(&output);
    assert!(!output.status.success());
    assert!(text.contains("cannot load libngspice from /nokit/libngspice.so.0"), "{text}");
    assert_no_output(&root, "the failed run");
    assert!(root.join("build/runs").join(GOOD).join("w001").is_dir(), "the failed run's own folder is gone");
}

#[test]
fn a_write_whose_records_are_short_leaves_no_output_of_the_write_before() {
    let root = copy_of_good_run("failed_write");
    let plain = library(&root, "plain");
    let from_run = std::fs::read(&plain).unwrap();
    let write = || zapcorn(&root, &["write", GOOD], &[]);

    let output = write();
    assert!(output.status.success(), "{}", stderr(&output));
    assert_eq!(std::fs::read(&plain).unwrap(), from_run, "the write changed the run's library");

    // the last record line of the first worker cut off
    let records = root.join("build/runs").join(GOOD).join("w001/records.jsonl");
    let text = std::fs::read_to_string(&records).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    std::fs::write(&records, lines[..lines.len() - 1].join("\n") + "\n").unwrap();
    let output = write();
    let says = stderr(&output);
    assert!(!output.status.success());
    assert!(says.contains(&format!("holds {} records of its {} jobs", lines.len() - 1, lines.len())), "{says}");
    assert_no_output(&root, "the write with a record cut off");

    std::fs::write(&records, &text).unwrap();
    let output = write();
    assert!(output.status.success(), "{}", stderr(&output));
    assert_eq!(std::fs::read(&plain).unwrap(), from_run);

    // the last worker folder removed
    let mut folders: Vec<PathBuf> = std::fs::read_dir(root.join("build/runs").join(GOOD)).unwrap().map(|e| e.unwrap().path()).filter(|p| p.is_dir()).collect();
    folders.sort();
    std::fs::remove_dir_all(folders.last().unwrap()).unwrap();
    let output = write();
    let says = stderr(&output);
    assert!(!output.status.success());
    assert!(says.contains("has no record of"), "{says}");
    assert_no_output(&root, "the write without its last worker folder");
}

/// Every callback energy of the run doubled, so measure_agreement misses.
fn double_callback_energy(run: &Path) {
    for entry in std::fs::read_dir(run).unwrap() {
        let path = entry.unwrap().path().join("records.jsonl");
        if !path.is_file() {
            continue;
        }
        let mut text = String::new();
        for line in std::fs::read_to_string(&path).unwrap().lines() {
            let mut record: Record = serde_json::from_str(line).unwrap();
            record.edges.iter_mut().for_each(|edge| edge.energy_stream *= 2.0);
            text.push_str(&serde_json::to_string(&record).unwrap());
            text.push('\n');
        }
        std::fs::write(&path, text).unwrap();
    }
}

#[test]
fn a_write_that_misses_a_gate_writes_no_library_and_says_so_first() {
    let root = copy_of_good_run("missed_gate");
    double_callback_energy(&root.join("build/runs").join(GOOD));

    let output = zapcorn(&root, &["write", GOOD], &[]);
    let says = stderr(&output);
    assert_eq!(output.status.code(), Some(1), "{says}");
    assert!(says.contains("a gate missed"), "{says}");
    let libraries = root.join("build/lib").join(GOOD);
    assert!(!libraries.exists(), "the failed write left {}", libraries.display());
    let [_, report, points] = outputs(&root);
    assert!(points.is_file(), "the failed write wrote no points.csv");
    let text = std::fs::read_to_string(&report).unwrap();
    let top: Vec<&str> = text.lines().take(3).collect();
    assert_eq!(top[0], format!("# zapcorn run {GOOD}"));
    assert!(top[2].starts_with("**This run failed.**"), "{text}");
    let gates = text.find("## gates").unwrap();
    let first = text.find("FAIL measure_agreement plain sky130_fd_sc_hd__inv_1").unwrap_or(usize::MAX);
    assert!(first < gates, "the failures are not listed at the top: {text}");
}

#[test]
fn a_write_whose_run_folder_is_damaged_leaves_no_output_of_the_run_before() {
    let runs = |root: &Path| root.join("build/runs").join(GOOD);
    let edit = |path: PathBuf, from: &str, to: &str| {
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains(from), "{} holds no {from}", path.display());
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    };
    let cell = format!("\"{CELL}\"");
    let other = "\"sky130_fd_sc_hd__nand2_1\"";
    let cases: [(&str, &dyn Fn(&Path), &str); 6] = [
        ("garbled_record", &|root| {
            let path = runs(root).join("w001/records.jsonl");
            let text = std::fs::read_to_string(&path).unwrap();
            let mut lines: Vec<&str> = text.lines().collect();
            lines[1] = "{\"id\": 1, \"edges\": [";
            std::fs::write(&path, lines.join("\n") + "\n").unwrap();
        }, "line 2 of"),
        ("circuit_of_another_cell", &|root| edit(runs(root).join("w001/circuit.json"), &cell, other), "w001/circuit.json names circuit plain sky130_fd_sc_hd__nand2_1"),
        ("run_of_another_cell", &|root| edit(runs(root).join("run.json"), &cell, other), "w001/circuit.json names circuit plain sky130_fd_sc_hd__inv_1, which is not among the circuits of"),
        ("run_of_another_name", &|root| edit(runs(root).join("run.json"), "\"name\": \"good\"", "\"name\": \"other\""), "names run other"),
        ("garbled_run", &|root| edit(runs(root).join("run.json"), "\"views\"", "\"views"), "run.json"),
        ("missing_run", &|root| std::fs::remove_file(runs(root).join("run.json")).unwrap(), "run.json"),
    ];
    for (name, damage, says) in cases {
        let root = copy_of_good_run(&format!("damaged_{name}"));
        for path in outputs(&root) {
            assert!(path.is_file(), "{name}: the good run wrote no {}", path.display());
        }
        damage(&root);
        let output = zapcorn(&root, &["write", GOOD], &[]);
        let text = stderr(&output);
        assert_eq!(output.status.code(), Some(1), "{name}: {text}");
        assert!(text.contains(says), "{name}: {text}");
        assert_no_output(&root, name);
        assert!(!root.join("build/lib/other").exists() && !root.join("build/reports/other").exists(), "{name}");
    }
}

// pending rows judged by a run

/// A copy of the good run whose run folder is also copied to build/runs/release as a run of that name.
fn copy_with_release_run(name: &str) -> PathBuf {
    let root = copy_of_good_run(name);
    let release = root.join("build/runs/release");
    copy_folder(&root.join("build/runs").join(GOOD), &release);
    let path = release.join("run.json");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replace("\"name\": \"good\"", "\"name\": \"release\"")).unwrap();
    root
}

fn add_row(root: &Path, row: &str) -> usize {
    let path = root.join("signoff/pending");
    let committed = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
    std::fs::write(&path, format!("{committed}{row}\n")).unwrap();
    committed.lines().count() + 1
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

#[test]
fn a_write_that_finds_nothing_under_a_present_row_fails_and_names_the_row() {
    let root = copy_with_release_run("stale_row");
    let library_of = |run: &str| root.join("build/lib").join(run).join("plain").join(LIBRARY);

    for (key, run) in [
        (format!("plain:liberty:{CELL}/tt/present"), GOOD),
        (format!("plain:liberty:{CELL}/tt/present"), "release"),
        (format!("plain-release:liberty:{CELL}/tt/present"), "release"),
    ] {
        let line = add_row(&root, &format!("{key}  kit_power_median 40 %"));
        let output = zapcorn(&root, &["write", run], &[]);
        let printed = stdout(&output);
        assert_eq!(output.status.code(), Some(1), "{key} in run {run}: {}", stderr(&output));
        let fail = format!("FAIL plain {CELL}: passes every gate, so nothing fails under signoff/pending line {line} {key}");
        assert!(printed.contains(&fail), "{key} in run {run}: {printed}");
        let report = std::fs::read_to_string(root.join("build/reports").join(run).join("report.md")).unwrap();
        let gates = report.find("## gates").unwrap();
        assert!(report.find(&fail).is_some_and(|first| first < gates), "{key} in run {run}: {report}");
        assert!(!root.join("build/lib").join(run).exists(), "{key} in run {run} wrote a library");
    }

    // a row narrowed to another scope is not judged
    for (key, run) in [(format!("plain-release:liberty:{CELL}/tt/present"), GOOD), (format!("plain-ci:liberty:{CELL}/tt/present"), "release")] {
        add_row(&root, &format!("{key}  kit_power_median 40 %"));
        let output = zapcorn(&root, &["write", run], &[]);
        assert!(output.status.success(), "{key} in run {run}: {}", stderr(&output));
        assert!(library_of(run).is_file(), "{key} in run {run}");
    }
}

#[test]
fn a_present_row_narrowed_to_one_scope_leaves_the_cell_out_only_in_a_run_of_that_scope() {
    let root = copy_with_release_run("narrowed_row");
    for run in [GOOD, "release"] {
        double_callback_energy(&root.join("build/runs").join(run));
    }
    let left_out = |run: &str| root.join("build/lib").join(run).join("left_out/plain").join(LIBRARY);
    let reason = "measure_agreement 500 and unseen_energy 10 times their allowed error";

    for (key, run, leaves_out) in [
        (format!("plain-release:liberty:{CELL}/tt/present"), "release", true),
        (format!("plain-release:liberty:{CELL}/tt/present"), GOOD, false),
        (format!("plain-ci:liberty:{CELL}/tt/present"), "release", false),
        (format!("plain-ci:liberty:{CELL}/tt/present"), GOOD, false),
        (format!("extracted-release:liberty:{CELL}/tt/present"), "release", false),
        (format!("plain:liberty:{CELL}/tt/present"), GOOD, true),
        (format!("plain:liberty:{CELL}/tt/present"), "release", true),
    ] {
        let line = add_row(&root, &format!("{key}  {reason}"));
        let output = zapcorn(&root, &["write", run], &[]);
        let printed = stdout(&output);
        if leaves_out {
            assert!(output.status.success(), "{key} in run {run}: {}", stderr(&output));
            assert!(printed.contains(&format!("LEFT OUT plain {CELL}: missed unseen_energy, measure_agreement; signoff/pending line {line} names it")), "{key} in run {run}: {printed}");
            assert!(left_out(run).is_file(), "{key} in run {run}");
        } else {
            assert_eq!(output.status.code(), Some(1), "{key} in run {run}: {}", stderr(&output));
            assert!(printed.contains(&format!("FAIL plain {CELL}: missed unseen_energy, measure_agreement and signoff/pending has no row plain:liberty:{CELL}/tt/present")), "{key} in run {run}: {printed}");
            assert!(!root.join("build/lib").join(run).exists(), "{key} in run {run} wrote a library");
        }
    }
}

// signals

fn children_of(parent: u32) -> Vec<u32> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<u32>() else { continue };
        let Ok(stat) = std::fs::read_to_string(entry.path().join("stat")) else { continue };
        let after = &stat[stat.rfind(')').map_or(0, |p| p + 1)..];
        if after.split_whitespace().nth(1).and_then(|f| f.parse::<u32>().ok()) == Some(parent) {
            found.push(pid);
        }
    }
    found
}

#[test]
fn a_terminated_run_stops_its_workers_by_their_own_ids() {
    let root = project("terminated");
    let run = Command::new(env!("CARGO_BIN_EXE_zapcorn"))
        .args(["run", "--views", "plain", "--cells", CELL, "--jobs", "2", "--name", "terminated"])
        .current_dir(&root)
        .env("RUST_BACKTRACE", "0")
        .stdout(Stdio::null())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    let mut workers = Vec::new();
    for _ in 0..600 {
        workers = children_of(run.id());
        if !workers.is_empty() {
            break;
        }
        std::thread::sleep(Duration::from_millis(50));
    }
    assert!(!workers.is_empty(), "no worker started within 600 polls");
    std::thread::sleep(Duration::from_millis(500));
    unsafe { libc::kill(run.id() as libc::pid_t, libc::SIGTERM) };
    let output = run.wait_with_output().unwrap();
    let text = stderr(&output);
    assert_eq!(output.status.code(), Some(128 + libc::SIGTERM), "{text}");
    assert!(text.contains("SIGTERM received"), "{text}");
    for pid in workers {
        assert!(text.contains(&format!("pid {pid} ")), "{text}");
        assert!(!Path::new(&format!("/proc/{pid}")).exists(), "worker {pid} still runs");
    }
}
