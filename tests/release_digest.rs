use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use zapcorn::check::release::{self, Input, LibraryEntry, Record};

mod common;

const CELL: &str = "sky130_fd_sc_hd__nor4b_4";

fn scratch(name: &str) -> PathBuf {
    common::release_project("test-release-digest", name, CELL)
}

fn views() -> Vec<String> {
    vec!["plain".into(), "extracted".into()]
}

fn cells() -> Vec<String> {
    vec![CELL.into()]
}

fn inputs(root: &Path) -> Vec<Input> {
    release::release_inputs(root, &views(), &cells()).unwrap()
}

fn edit(path: &Path, change: impl Fn(String) -> String) {
    let text = std::fs::read_to_string(path).unwrap();
    let changed = change(text.clone());
    assert_ne!(changed, text, "{} is unchanged", path.display());
    std::fs::write(path, changed).unwrap();
}

fn extracted(root: &Path) -> PathBuf {
    root.join(format!("build/extracted/{CELL}.spice"))
}

#[test]
fn the_inputs_are_named_without_the_roots() {
    let first = scratch("names-a");
    let second = scratch("names-b");
    let before = inputs(&first);
    let names: Vec<&str> = before.iter().map(|input| input.name.as_str()).collect();
    for name in [
        format!("testbench plain {CELL}"),
        format!("testbench extracted {CELL}"),
        format!("jobs extracted {CELL}"),
        format!("netlist build/netlists/plain/{CELL}.spice"),
        format!("netlist build/extracted/{CELL}.spice"),
        "model $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice".into(),
        "liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib".into(),
        "spec spec/accuracy.toml".into(),
        "cells cells.toml".into(),
        "source templates/cell.sp".into(),
        "source src/liberty.rs".into(),
        "version libngspice".into(),
        "version signoff".into(),
    ] {
        assert!(names.contains(&name.as_str()), "{name} is not among {names:?}");
    }
    let models = names.iter().filter(|name| name.starts_with("model $PDK_ROOT/")).count();
    assert!(models > 3, "only {models} model files in {names:?}");
    for name in &names {
        assert!(!name.contains("pending") && !name.contains("independent") && !name.contains("signoff/"), "{name}");
        assert!(!name.contains(&*first.display().to_string()), "{name}");
    }
    let versions: Vec<&str> = before.iter().filter(|input| input.name.starts_with("version ")).filter_map(|input| input.text.as_deref()).collect();
    assert!(versions.iter().any(|line| line.contains("ngspice-")), "{versions:?}");
    assert!(versions.iter().any(|line| line.starts_with("signoff ")), "{versions:?}");

    // a second checkout gives the same digest
    assert_eq!(release::digest(&before), release::digest(&inputs(&second)));
}

#[test]
fn pending_rows_fault_entries_and_study_code_leave_the_digest_alone() {
    let root = scratch("pending");
    let before = release::digest(&inputs(&root));
    edit(&root.join("signoff/pending"), |text| {
        let text = text.replacen("not characterised yet", "not characterised in this release", 1);
        format!("{text}zapcorn:cell:sky130_fd_sc_hd__dfxtp_1  not characterised yet\n")
    });
    edit(&root.join("signoff/extracted.toml"), |text| {
        format!("{text}\n[[fault]]\nname = \"extra\"\nbuild = \"true\"\ncommand = \"false\"\nsays = \"x\"\n")
    });
    edit(&root.join("src/check/independent.rs"), |text| format!("{text}\n// moved\n"));
    edit(&root.join("src/kit/corners.rs"), |text| format!("{text}\n// moved\n"));
    assert_eq!(release::digest(&inputs(&root)), before);
}

#[test]
fn a_changed_netlist_moves_the_digest() {
    let root = scratch("netlist");
    let before = inputs(&root);
    edit(&extracted(&root), |text| text.replacen("w=0.65", "w=0.66", 1));
    let after = inputs(&root);
    assert_ne!(release::digest(&after), release::digest(&before));
    assert_eq!(release::input_changes(&before, &after), vec![format!("changed  netlist build/extracted/{CELL}.spice")]);
}

#[test]
fn a_changed_liberty_writer_moves_the_digest() {
    let root = scratch("writer");
    let before = inputs(&root);
    edit(&root.join("src/liberty.rs"), |text| text.replacen("const INDENT: &str = \"    \";", "const INDENT: &str = \"  \";", 1));
    let after = inputs(&root);
    assert_ne!(release::digest(&after), release::digest(&before));
    assert_eq!(release::input_changes(&before, &after), vec!["changed  source src/liberty.rs".to_string()]);

    // its unit tests are not an input
    edit(&root.join("src/liberty.rs"), |text| in_tests(&text, "    // moved\n"));
    assert_eq!(release::digest(&inputs(&root)), release::digest(&after));
}

/// `text` with `line` put first in its test module.
fn in_tests(text: &str, line: &str) -> String {
    let head = "\n#[cfg(test)]\nmod tests {\n";
    let at = text.find(head).expect("a test module") + head.len();
    format!("{}{line}{}", &text[..at], &text[at..])
}

fn sha(inputs: &[Input], name: &str) -> String {
    inputs.iter().find(|input| input.name == name).unwrap_or_else(|| panic!("no input {name}")).sha256.clone()
}

#[test]
fn a_function_below_the_test_module_is_an_input() {
    let root = scratch("below");
    let path = root.join("src/liberty.rs");
    let function = "fn numbers(values: &[f64]) -> Result<String> {\n    let texts = values\n        .iter()\n        .map(|value| number(*value))\n        .collect::<Result<Vec<_>>>()?;\n    Ok(texts.join(\", \"))\n}\n";
    let before = inputs(&root);
    edit(&path, |text| format!("{}\n{function}", text.replacen(function, "", 1)));
    let moved = inputs(&root);
    assert_ne!(release::digest(&moved), release::digest(&before));

    edit(&path, |text| text.replacen("Ok(texts.join(\", \"))", "Ok(texts.join(\",\"))", 1));
    let changed = inputs(&root);
    assert_ne!(release::digest(&changed), release::digest(&moved));
    assert_eq!(release::input_changes(&moved, &changed), vec!["changed  source src/liberty.rs".to_string()]);
}

#[test]
fn code_after_the_test_module_of_every_source_is_an_input() {
    let root = scratch("after");
    let before = inputs(&root);
    let sources: Vec<&str> = release::SOURCES.iter().copied().filter(|name| name.ends_with(".rs")).collect();
    for name in &sources {
        edit(&root.join(name), |text| format!("{text}\nfn probe() {{}}\n"));
    }
    let after = inputs(&root);
    for name in &sources {
        let input = format!("source {name}");
        assert_ne!(sha(&after, &input), sha(&before, &input), "{name}");
    }

    // a line in a test module is not
    for name in &sources {
        let path = root.join(name);
        if std::fs::read_to_string(&path).unwrap().contains("\n#[cfg(test)]\nmod tests {\n") {
            edit(&path, |text| in_tests(&text, "    // probe\n"));
        }
    }
    assert_eq!(release::digest(&inputs(&root)), release::digest(&after));
}

#[test]
fn an_unbalanced_test_module_is_refused() {
    let root = scratch("unbalanced");
    edit(&root.join("src/liberty.rs"), |text| {
        let end = text.trim_end().len() - 1;
        assert_eq!(&text[end..end + 1], "}");
        format!("{}\n", &text[..end])
    });
    let Err(error) = release::release_inputs(&root, &views(), &cells()) else { panic!("an unbalanced src/liberty.rs was taken") };
    let error = format!("{error:#}");
    assert!(error.contains("src/liberty.rs"), "{error}");
}

#[test]
fn a_stale_extracted_netlist_is_refused() {
    let root = scratch("stale");
    release::checked_inputs(&root, &views(), &cells()).unwrap();
    release::check_extracted(&root, &cells()).unwrap();

    edit(&extracted(&root), |text| text.replacen("w=0.65", "w=0.66", 1));
    let error = format!("{:#}", release::check_extracted(&root, &cells()).unwrap_err());
    assert!(error.contains(&format!("build/extracted/{CELL}.spice differs from a fresh")), "{error}");
    let error = format!("{:#}", release::checked_inputs(&root, &views(), &cells()).unwrap_err());
    assert!(error.contains(&format!("build/extracted/{CELL}.spice")), "{error}");
}

#[test]
fn check_needs_a_sound_record_and_names_what_changed() {
    let root = scratch("check");
    let error = format!("{:#}", release::check(&root).unwrap_err());
    assert!(error.contains("doc/results/release.toml is missing"), "{error}");

    let record = root.join(release::RECORD);
    std::fs::create_dir_all(record.parent().unwrap()).unwrap();
    std::fs::write(&record, "digest = \"abc\"\n[[input]\nname = ").unwrap();
    let error = format!("{:#}", release::check(&root).unwrap_err());
    assert!(error.contains("is not a release record"), "{error}");

    // a record of the current inputs with one committed library
    let current = release::checked_inputs(&root, &views(), &cells()).unwrap();
    let library = root.join("doc/results/release/plain/z.lib");
    std::fs::create_dir_all(library.parent().unwrap()).unwrap();
    std::fs::write(&library, "library (z) { }\n").unwrap();
    let written = Record::new(
        BTreeMap::from([("plain".into(), "SIGNOFF PASS plain-release".into()), ("extracted".into(), "SIGNOFF OPEN extracted-release".into())]),
        vec![LibraryEntry {
            scope: "release".into(),
            view: "plain".into(),
            path: "doc/results/release/plain/z.lib".into(),
            built: "build/lib/release/plain/tt_025C_1v80/z.lib".into(),
            sha256: release::file_sha256(&library).unwrap(),
        }],
        current,
    );
    release::write_record(&root, &written).unwrap();
    assert!(std::fs::read_to_string(&record).unwrap().starts_with("# generated by `zapcorn run --name release`"));
    assert!(release::check(&root).unwrap());

    edit(&root.join("src/sim/measure.rs"), |text| text.replacen("pub const RAIL_SHARE: f64 = 1e-3;", "pub const RAIL_SHARE: f64 = 2e-3;", 1));
    assert!(!release::check(&root).unwrap());
    edit(&root.join("src/sim/measure.rs"), |text| text.replacen("pub const RAIL_SHARE: f64 = 2e-3;", "pub const RAIL_SHARE: f64 = 1e-3;", 1));
    assert!(release::check(&root).unwrap());
    std::fs::write(&library, "library (z) { cell (a) { } }\n").unwrap();
    assert!(!release::check(&root).unwrap());
}
