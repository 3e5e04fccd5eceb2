use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use common::copy_folder;

mod common;

const CELL: &str = "sky130_fd_sc_hd__inv_1";

fn project(name: &str) -> PathBuf {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("pending_rows").join(name);
    let _ = std::fs::remove_dir_all(&root);
    let source = Path::new(env!("CARGO_MANIFEST_DIR"));
    for file in ["spec/accuracy.toml", "signoff/pending", "cells.toml"] {
        std::fs::create_dir_all(root.join(file).parent().unwrap()).unwrap();
        std::fs::copy(source.join(file), root.join(file)).unwrap();
    }
    copy_folder(&source.join("signoff/scope"), &root.join("signoff/scope"));
    let kept = root.join("build/runs/keep/w001/records.jsonl");
    std::fs::create_dir_all(kept.parent().unwrap()).unwrap();
    std::fs::write(&kept, "{}\n").unwrap();
    root
}

// the kit is named nokit, so a list that is wrongly taken stops at the kit instead of simulating
fn zapcorn(root: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_zapcorn"))
        .args(args)
        .current_dir(root)
        .env("RUST_BACKTRACE", "0")
        .env("PDK_ROOT", "/nokit")
        .output()
        .expect("zapcorn starts")
}

fn tree(root: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    let mut found = Vec::new();
    let mut folders = vec![root.to_path_buf()];
    while let Some(folder) = folders.pop() {
        for entry in std::fs::read_dir(&folder).unwrap() {
            let path = entry.unwrap().path();
            let relative = path.strip_prefix(root).unwrap().to_path_buf();
            if path.is_dir() {
                found.push((relative, Vec::new()));
                folders.push(path);
            } else {
                found.push((relative, std::fs::read(&path).unwrap()));
            }
        }
    }
    found.sort();
    found
}

const LINE: usize = 4;

fn with_row(root: &Path, committed: &str, row: &str) {
    let mut lines: Vec<&str> = committed.lines().collect();
    lines.insert(LINE - 1, row);
    std::fs::write(root.join("signoff/pending"), lines.join("\n") + "\n").unwrap();
}

fn refused_everywhere(root: &Path, committed: &str, rows: &[&str]) {
    for row in rows {
        with_row(root, committed, row);
        let key = row.split_whitespace().next().unwrap();
        let before = tree(root);
        for command in [
            &["pending"][..],
            &["run", "--name", "keep"][..],
            &["write", "keep"][..],
            &["run", "--views", "plain", "--cells", CELL, "--jobs", "1", "--name", "fresh"][..],
        ] {
            let output = zapcorn(root, command);
            let says = String::from_utf8_lossy(&output.stderr);
            assert!(!output.status.success(), "{key}: {command:?} was accepted");
            assert!(says.contains(&format!("line {LINE}")) && says.contains(key), "{key}: {command:?}: {says}");
        }
        assert!(tree(root) == before, "{key}: a refused list left the project changed");
        assert!(root.join("build/runs/keep/w001/records.jsonl").is_file());
        assert!(!root.join("build/runs/fresh").exists());
    }
}

// taken by both commands, so the run goes on to the kit and stops there
fn taken_everywhere(root: &Path, committed: &str, row: &str) {
    with_row(root, committed, row);
    let output = zapcorn(root, &["pending"]);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{row}: {}", String::from_utf8_lossy(&output.stderr));
    let rows = committed.lines().filter(|text| !text.trim().is_empty() && !text.starts_with('#')).count() + 1;
    assert!(printed.contains(row) && printed.contains(&format!("{rows} open rows")), "{row}: {printed}");

    let output = zapcorn(root, &["run", "--views", "plain", "--cells", CELL, "--jobs", "1", "--name", "fresh"]);
    let says = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(says.contains("/nokit") && !says.contains("pending"), "{row}: {says}");
    assert!(!root.join("build/runs/fresh").exists());
}

#[test]
fn wildcard_rows_are_refused_before_any_folder_is_touched_unless_they_only_cover_faults() {
    let root = project("wildcard");
    let committed = std::fs::read_to_string(root.join("signoff/pending")).unwrap();
    refused_everywhere(
        &root,
        &committed,
        &[
            "*:liberty:*  every cell of every configuration",
            "plain:liberty:*  every cell of the plain library",
            "plain:*  the whole plain configuration",
            "plain:liberty:sky130_fd_sc_hd__a2bb2o_?/tt/present  every a2bb2o drive",
            "Plain:ARCS:sky130_fd_sc_hd__ebufn_2/tt/*  every ebufn_2 arc",
        ],
    );
    taken_everywhere(&root, &committed, "plain:faults:*  every planted fault waits for the new benches");
}

#[test]
fn rows_that_hold_a_gate_name_in_any_case_are_refused_before_any_folder_is_touched() {
    let root = project("gate_name");
    let committed = std::fs::read_to_string(root.join("signoff/pending")).unwrap();
    refused_everywhere(
        &root,
        &committed,
        &[
            "plain:Unseen_Energy  the hidden power of a2bb2o is high",
            "zapcorn:unseen_energy_a2bb2o  the hidden power of a2bb2o is high",
        ],
    );
    taken_everywhere(&root, &committed, "zapcorn:unseen-energy_a2bb2o  the hidden power of a2bb2o is high");
}

#[test]
fn rows_narrowed_to_a_scope_without_a_scope_file_are_refused_before_any_folder_is_touched() {
    let root = project("unknown_scope");
    let committed = std::fs::read_to_string(root.join("signoff/pending")).unwrap();
    refused_everywhere(
        &root,
        &committed,
        &[
            "plain-nokit:liberty:sky130_fd_sc_hd__ebufn_2/tt/present  kit_power_median 40 %",
            "extracted-nokit:arcs:sky130_fd_sc_hd__ebufn_2/tt/energy/Z  tool: the deck adds the Z capacitance",
            "plain-nokit:rebuilt:*  the sample is rebuilt at the next release",
            "extracted-no*:faults:*  every planted fault waits for the new benches",
            "plain-../scope/ci:faults:*  every planted fault waits for the new benches",
        ],
    );
    with_row(&root, &committed, "plain-nokit:rebuilt:*  the sample is rebuilt at the next release");
    let says = String::from_utf8_lossy(&zapcorn(&root, &["pending"]).stderr).into_owned();
    assert!(says.contains("signoff/scope/nokit.plain.toml"), "{says}");

    // a scope file of the other view defines nothing for this one
    std::fs::remove_file(root.join("signoff/scope/ci.plain.toml")).unwrap();
    refused_everywhere(&root, &committed, &["plain-ci:rebuilt:*  the sample is rebuilt at the next release"]);
    taken_everywhere(&root, &committed, "extracted-ci:rebuilt:*  the sample is rebuilt at the next release");
    taken_everywhere(&root, &committed, "extracted-*:faults:*  every planted fault waits for the new benches");
    taken_everywhere(&root, &committed, "zapcorn-nokit:design:mapping  a name of the project's own");
}

fn line_of(text: &str, key: &str) -> usize {
    text.lines().position(|line| line.split_whitespace().next() == Some(key)).unwrap() + 1
}

#[test]
fn pending_names_the_run_that_judges_each_present_row() {
    let root = project("judged_by");
    let committed = std::fs::read_to_string(root.join("signoff/pending")).unwrap();
    let cell = "plain:liberty:sky130_fd_sc_hd__ebufn_2/tt/present";
    with_row(&root, &committed, &format!("{cell}  kit_power_median 40 %"));
    let text = std::fs::read_to_string(root.join("signoff/pending")).unwrap();
    let output = zapcorn(&root, &["pending"]);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(printed.contains(&format!("line {LINE} {cell}: judged by any run that holds the cell\n")), "{printed}");
    for view in ["plain", "extracted"] {
        let key = format!("{view}-release:liberty:sky130_fd_sc_hd__fa_1/tt/present");
        let line = line_of(&text, &key);
        assert!(printed.contains(&format!("line {line} {key}: judged by a run of scope release that holds the cell\n")), "{printed}");
    }
    let arc = "plain-release:arcs:sky130_fd_sc_hd__ebufn_2/tt/energy/Z";
    assert!(!printed.contains(&format!("line {} {arc}", line_of(&text, arc))), "{printed}");

    // a corner that no run writes
    let other = "extracted:liberty:sky130_fd_sc_hd__ebufn_2/ss/present";
    with_row(&root, &committed, &format!("{other}  kit_power_median 40 %"));
    let output = zapcorn(&root, &["pending"]);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success());
    assert!(printed.contains(&format!("line {LINE} {other}: no zapcorn run judges it")), "{printed}");
}
