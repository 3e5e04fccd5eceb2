// each test crate takes only the helpers that it needs
#![allow(dead_code)]

use std::path::Path;
use std::process::Command;
use zapcorn::kit::{self, KitPaths};
use zapcorn::sim::decks::Circuit;
use zapcorn::sim::worker::{Job, Record};

/// A plain-view tt circuit of a kit cell, its subcircuit copied into `folder`.
pub fn kit_circuit(folder: &Path, cell: &str, inputs: &[&str], outputs: &[&str]) -> Circuit {
    let paths = KitPaths::from_env().expect("PDK_ROOT must name the kit");
    let subckt = kit::read_subckt(&paths.cell_spice, cell).unwrap();
    let netlist = folder.join(format!("{cell}.spice"));
    std::fs::write(&netlist, &subckt.text).unwrap();
    Circuit {
        view: "plain".into(),
        corner: "tt_025C_1v80".into(),
        cell: cell.into(),
        vdd: 1.8,
        temp: 25.0,
        models: vec![format!(".lib \"{}\" tt", paths.model_lib.display())],
        netlist,
        ports: subckt.ports,
        inputs: inputs.iter().map(|pin| pin.to_string()).collect(),
        outputs: outputs.iter().map(|pin| pin.to_string()).collect(),
        three_state: vec![],
    }
}

/// Runs one worker session in `folder` and returns its records, one per job in order.
pub fn run_worker(folder: &Path, circuit: &Circuit, jobs: &[Job]) -> Vec<Record> {
    let jobs: Vec<Job> = jobs.iter().enumerate().map(|(id, job)| Job { id, ..job.clone() }).collect();
    std::fs::write(folder.join("circuit.json"), serde_json::to_string(circuit).unwrap()).unwrap();
    std::fs::write(folder.join("jobs.json"), serde_json::to_string(&jobs).unwrap()).unwrap();
    let status = Command::new(env!("CARGO_BIN_EXE_zapcorn"))
        .arg("worker")
        .arg(folder.join("circuit.json"))
        .arg(folder.join("jobs.json"))
        .arg(folder.join("records.jsonl"))
        .status()
        .expect("worker starts");
    assert!(status.success(), "worker failed; see {}", folder.display());
    let text = std::fs::read_to_string(folder.join("records.jsonl")).unwrap();
    let records: Vec<Record> = text.lines().map(|line| serde_json::from_str(line).unwrap()).collect();
    assert_eq!(records.len(), jobs.len(), "records in {}", folder.display());
    for record in &records {
        assert!(record.error.is_none(), "{}: {:?}", folder.display(), record.error);
    }
    records
}

pub fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}

/// A copy of the project's sources, templates, bounds and signoff files under target/FOLDER/NAME,
/// with `cell` as the only release cell and the whole sample.
pub fn release_project(folder: &str, name: &str, cell: &str) -> std::path::PathBuf {
    let project = Path::new(env!("CARGO_MANIFEST_DIR"));
    let root = project.join("target").join(folder).join(name);
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();
    for part in ["src", "templates", "spec", "signoff"] {
        copy_folder(&project.join(part), &root.join(part));
    }
    std::fs::copy(project.join("Cargo.toml"), root.join("Cargo.toml")).unwrap();
    let list = format!(
        "cells = [\"{cell}\"]\n\n[sample]\nplain = [\"{cell}\"]\nextracted = [\"{cell}\"]\n\n[waveform]\nslews = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]\n"
    );
    std::fs::write(root.join("cells.toml"), list).unwrap();
    root
}
