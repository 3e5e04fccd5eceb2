// Options, worker failures and signals of `zapcorn run` and `zapcorn worker`, each in a project
// folder of its own under the target's temporary folder.

use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::time::Duration;
use zapcorn::decks::Circuit;
use zapcorn::worker::{Job, Record};

const CELL: &str = "sky130_fd_sc_hd__inv_1";

fn project(name: &str) -> PathBuf {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("run_control").join(name);
    let _ = std::fs::remove_dir_all(&root);
    let source = Path::new(env!("CARGO_MANIFEST_DIR"));
    for file in ["spec/accuracy.toml", "signoff/pending", "cells.toml"] {
        std::fs::create_dir_all(root.join(file).parent().unwrap()).unwrap();
        std::fs::copy(source.join(file), root.join(file)).unwrap();
    }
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
        (&["--jobs", "0"], "--jobs must be 1 or more"),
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
