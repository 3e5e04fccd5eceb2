use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use zapcorn::check::release::{self, Input, LibraryEntry, Record};

mod common;

const CELL: &str = "sky130_fd_sc_hd__nor4b_4";
const PLAIN: &str = "doc/results/release/plain/tt_025C_1v80/z.lib";

fn scratch(name: &str) -> PathBuf {
    common::release_project("test-release-record", name, CELL)
}

fn seal(signoff: BTreeMap<String, String>, library: Vec<LibraryEntry>, input: Vec<Input>) -> Record {
    Record::new(signoff, library, input)
}

/// Puts a library of each scope and view in place and writes a record of them and of the
/// current inputs.
fn released(root: &Path) -> Record {
    let views = vec!["plain".to_string(), "extracted".to_string()];
    let inputs = release::checked_inputs(root, &views, &[CELL.to_string()]).unwrap();
    let mut library = Vec::new();
    for scope in ["release", "sample"] {
        for view in &views {
            let path = format!("doc/results/{scope}/{view}/tt_025C_1v80/z.lib");
            let file = root.join(&path);
            std::fs::create_dir_all(file.parent().unwrap()).unwrap();
            std::fs::write(&file, format!("library ({scope} {view}) {{ }}\n")).unwrap();
            library.push(LibraryEntry {
                scope: scope.into(),
                view: view.clone(),
                built: format!("build/lib/{scope}/{view}/tt_025C_1v80/z.lib"),
                sha256: release::file_sha256(&file).unwrap(),
                path,
            });
        }
    }
    let signoff = BTreeMap::from([
        ("plain".to_string(), "SIGNOFF OPEN plain-release (not signed off): 4 passed; open: liberty, arcs".to_string()),
        ("extracted".to_string(), "SIGNOFF PASS extracted-release".to_string()),
    ]);
    let record = seal(signoff, library, inputs);
    release::write_record(root, &record).unwrap();
    record
}

/// Writes `record` as it stands, as a hand edit would leave it.
fn put(root: &Path, record: &Record) {
    std::fs::write(root.join(release::RECORD), record.render().unwrap()).unwrap();
}

/// Exit code and output of `zapcorn release --check` in `root`.
fn check(root: &Path) -> (i32, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_zapcorn")).args(["release", "--check"]).current_dir(root).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.code().unwrap_or(-1), text)
}

#[test]
fn a_library_without_an_entry_is_refused() {
    let root = scratch("unlisted");
    let record = released(&root);
    let (code, output) = check(&root);
    assert_eq!(code, 0, "{output}");

    // one byte changed and its entry taken out
    let mut bytes = std::fs::read(root.join(PLAIN)).unwrap();
    bytes[0] = b'L';
    std::fs::write(root.join(PLAIN), bytes).unwrap();
    let library: Vec<LibraryEntry> = record.library.iter().filter(|entry| entry.path != PLAIN).cloned().collect();
    put(&root, &Record { library: library.clone(), ..record.clone() });
    let (code, output) = check(&root);
    assert_eq!(code, 1, "{output}");

    // the same with the digest made again
    put(&root, &seal(record.signoff.clone(), library, record.input.clone()));
    let (code, output) = check(&root);
    assert_eq!(code, 1, "{output}");
    assert!(output.contains(&format!("{PLAIN} has no entry")), "{output}");

    // a stray file among the sample libraries
    release::write_record(&root, &record).unwrap();
    std::fs::write(root.join(PLAIN), "library (release plain) { }\n").unwrap();
    assert_eq!(check(&root).0, 0);
    let stray = "doc/results/sample/extracted/tt_025C_1v80/old.lib";
    std::fs::write(root.join(stray), "library (old) { }\n").unwrap();
    let (code, output) = check(&root);
    assert_eq!(code, 1, "{output}");
    assert!(output.contains(&format!("{stray} has no entry")), "{output}");
}

#[test]
fn an_entry_without_its_file_is_refused() {
    let root = scratch("no-file");
    released(&root);
    let path = "doc/results/sample/extracted/tt_025C_1v80/z.lib";
    std::fs::remove_file(root.join(path)).unwrap();
    let (code, output) = check(&root);
    assert_eq!(code, 1, "{output}");
    assert!(output.contains(&format!("{path} is missing")), "{output}");
}

#[test]
fn an_edited_verdict_is_refused() {
    let root = scratch("verdict");
    let record = released(&root);
    let (code, output) = check(&root);
    assert_eq!(code, 0, "{output}");
    let plain = record.signoff["plain"].clone();
    let text = std::fs::read_to_string(root.join(release::RECORD)).unwrap();
    let edited = |verdict: &str| {
        assert!(text.contains(&plain));
        std::fs::write(root.join(release::RECORD), text.replace(&plain, verdict)).unwrap();
        check(&root)
    };

    // a verdict edited in the record
    let (code, output) = edited("SIGNOFF PASS nokit");
    assert_eq!(code, 1, "{output}");
    let (code, output) = edited("SIGNOFF PASS plain-release");
    assert_eq!(code, 1, "{output}");
    assert!(output.contains("is not the digest"), "{output}");

    // a verdict of another configuration, with the digest made again
    for verdict in ["SIGNOFF PASS nokit", "SIGNOFF PASS extracted-release", "SIGNOFF PASS plain-releases"] {
        let signoff = BTreeMap::from([("plain".to_string(), verdict.to_string()), ("extracted".to_string(), record.signoff["extracted"].clone())]);
        put(&root, &seal(signoff, record.library.clone(), record.input.clone()));
        let (code, output) = check(&root);
        assert_eq!(code, 1, "{output}");
        assert!(output.contains(&format!("'{verdict}'")) && output.contains("plain-release"), "{output}");
    }
}

#[test]
fn a_stray_committed_file_stops_the_release_run_before_it_characterises() {
    let root = scratch("stray");
    let stray = root.join("doc/results/sample/plain/tt_025C_1v80/old.lib");
    std::fs::create_dir_all(stray.parent().unwrap()).unwrap();
    std::fs::write(&stray, "library (old) { }\n").unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_zapcorn")).args(["run", "--name", "release", "--jobs", "1"]).current_dir(&root).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert_eq!(output.status.code(), Some(1), "{text}");
    assert!(text.contains("doc/results/sample/plain/tt_025C_1v80/old.lib are none of the libraries of this run"), "{text}");
    assert!(!root.join("build/runs/release").exists(), "the run characterised before it refused the stray file: {text}");
    assert!(stray.is_file());
}
