use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const RELEASE: &str = "doc/results/release/plain/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib";
const KIT: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const CHECKS: [&str; 2] = ["zload", "event"];
const VIEWS: [&str; 2] = ["plain", "extracted"];

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the kit"))
}

/// A scratch project root with sta/, spec/accuracy.toml and an old report and deck of each check and view.
fn scratch(name: &str) -> PathBuf {
    let root = project().join("target/test-opensta-checks").join(name);
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(root.join("spec")).unwrap();
    std::fs::copy(project().join("spec/accuracy.toml"), root.join("spec/accuracy.toml")).unwrap();
    std::fs::create_dir_all(root.join("sta")).unwrap();
    for entry in std::fs::read_dir(project().join("sta")).unwrap() {
        let entry = entry.unwrap();
        std::fs::copy(entry.path(), root.join("sta").join(entry.file_name())).unwrap();
    }
    for check in CHECKS {
        for view in VIEWS {
            let folder = root.join("build").join(check).join(view);
            std::fs::create_dir_all(&folder).unwrap();
            std::fs::write(folder.join("report.md"), "old report\n").unwrap();
            std::fs::write(folder.join("old.sp"), "* old deck\n").unwrap();
        }
    }
    root
}

fn old_report(root: &Path, check: &str, view: &str) -> bool {
    root.join("build").join(check).join(view).join("report.md").exists()
}

/// A library written into the root from `source`, edited.
fn library(root: &Path, name: &str, source: &Path, edit: impl Fn(String) -> String) -> PathBuf {
    let path = root.join(name);
    std::fs::write(&path, edit(std::fs::read_to_string(source).unwrap())).unwrap();
    path
}

fn replaced(text: String, from: &str, to: &str) -> String {
    assert!(text.contains(from), "{from}");
    text.replace(from, to)
}

fn zapcorn(root: &Path, arguments: &[&str], pdk_root: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_zapcorn"));
    command.args(arguments).current_dir(root).env("RUST_BACKTRACE", "0");
    match pdk_root {
        Some(path) => command.env("PDK_ROOT", path),
        None => command.env_remove("PDK_ROOT"),
    };
    command.output().unwrap()
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn refused(output: &Output, expected: &str) {
    assert!(!output.status.success() && text(output).contains(expected), "wanted {expected:?}:\n{}", text(output));
}

#[test]
fn zload_refuses_a_library_in_picoseconds_or_femtofarads() {
    let root = scratch("zload_units");
    let release = project().join(RELEASE);
    let cases = [
        ("picoseconds.lib", ("time_unit : \"1ns\"", "time_unit : \"1ps\""), "units are 0.001 ns and 1 pF"),
        ("femtofarads.lib", ("(1.0000000000, \"pf\")", "(1.0000000000, \"ff\")"), "units are 1 ns and 0.001 pF"),
    ];
    for (name, (from, to), expected) in cases {
        let path = library(&root, name, &release, |text| replaced(text, from, to));
        let output = zapcorn(&root, &["zload", "--lib", path.to_str().unwrap(), "--view", "plain", "--jobs", "2"], Some(&pdk_root()));
        refused(&output, expected);
        assert!(!old_report(&root, "zload", "plain"), "{name}");
        assert!(old_report(&root, "zload", "extracted"), "{name}");
    }
}

#[test]
fn event_refuses_a_library_in_other_units() {
    let root = scratch("event_units");
    let kit = pdk_root().join(KIT);
    let cases = [
        ("picoseconds.lib", ("time_unit : \"1ns\"", "time_unit : \"1ps\""), "units are 0.001 ns, 1 pF"),
        ("femtofarads.lib", ("(1.0000000000, \"pf\")", "(1.0000000000, \"ff\")"), "units are 1 ns, 0.001 pF"),
        ("millivolts.lib", ("voltage_unit : \"1V\"", "voltage_unit : \"1mV\""), "0.000001 pJ"),
        ("no_load_unit.lib", ("capacitive_load_unit(1.0000000000, \"pf\");", ""), "no capacitive_load_unit"),
    ];
    for (name, (from, to), expected) in cases {
        let path = library(&root, name, &kit, |text| replaced(text, from, to));
        let output = zapcorn(&root, &["event", "--lib", path.to_str().unwrap(), "--view", "plain", "--jobs", "2"], Some(&pdk_root()));
        refused(&output, expected);
        assert!(!old_report(&root, "event", "plain"), "{name}");
        std::fs::remove_file(&path).unwrap();
    }
}

#[test]
fn jobs_0_is_refused_before_any_output_is_touched() {
    let root = scratch("jobs_0");
    let libraries = [("zload", project().join(RELEASE)), ("event", pdk_root().join(KIT))];
    for (check, path) in libraries {
        let output = zapcorn(&root, &[check, "--lib", path.to_str().unwrap(), "--view", "plain", "--jobs", "0"], Some(&pdk_root()));
        refused(&output, "--jobs 0 runs nothing; give at least 1");
        assert!(CHECKS.iter().all(|check| VIEWS.iter().all(|view| old_report(&root, check, view))), "{check}");
    }
}

#[test]
fn a_failed_check_leaves_no_report_of_an_earlier_run() {
    let root = scratch("failures");
    let release = project().join(RELEASE);
    let missing = root.join("missing.lib");
    let garbled = library(&root, "garbled.lib", &release, |text| text[..text.len() / 2].to_string());
    let without_ebufn_2 =
        library(&root, "without_ebufn_2.lib", &release, |text| text.replace("sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__ebufn_1"));
    let pdk = pdk_root();
    let cases = [
        ("zload", &missing, Some(pdk.as_path()), "is missing"),
        ("zload", &garbled, Some(pdk.as_path()), "garbled.lib"),
        ("zload", &without_ebufn_2, Some(pdk.as_path()), "cell sky130_fd_sc_hd__ebufn_2 is not in library"),
        ("zload", &release, None, "PDK_ROOT is not set"),
        ("event", &missing, Some(pdk.as_path()), "is missing"),
        ("event", &garbled, Some(pdk.as_path()), "garbled.lib"),
        ("event", &release, Some(pdk.as_path()), "cell sky130_fd_sc_hd__fa_1 is not in library"),
        ("event", &release, None, "PDK_ROOT is not set"),
    ];
    for (check, path, pdk_root, expected) in cases {
        for view in VIEWS {
            let folder = root.join("build").join(check).join(view);
            std::fs::create_dir_all(&folder).unwrap();
            std::fs::write(folder.join("report.md"), "old report\n").unwrap();
        }
        let output = zapcorn(&root, &[check, "--lib", path.to_str().unwrap(), "--view", "extracted", "--jobs", "2"], pdk_root);
        refused(&output, expected);
        assert!(!root.join("build").join(check).join("extracted").exists(), "{check} {expected}");
        assert!(old_report(&root, check, "plain"), "{check} {expected}");
    }
}

#[test]
fn a_wrong_view_touches_no_output() {
    let root = scratch("wrong_view");
    let libraries = [("zload", project().join(RELEASE)), ("event", pdk_root().join(KIT))];
    for (check, path) in libraries {
        for view in ["typical", "plain/..", "../zload/plain", "", "Plain"] {
            let output = zapcorn(&root, &[check, "--lib", path.to_str().unwrap(), "--view", view, "--jobs", "2"], Some(&pdk_root()));
            refused(&output, "is neither plain nor extracted");
            assert!(CHECKS.iter().all(|check| VIEWS.iter().all(|view| old_report(&root, check, view))), "{check} {view:?}");
        }
    }
}

// needs sta and ngspice on PATH, and fails without them
#[test]
fn zload_passes_the_release_library_and_replaces_the_old_outputs() {
    let root = scratch("zload_release");
    let path = library(&root, "release.lib", &project().join(RELEASE), |text| text);
    let output = zapcorn(&root, &["zload", "--lib", path.to_str().unwrap(), "--view", "plain", "--jobs", "2"], Some(&pdk_root()));
    assert!(output.status.success(), "{}", text(&output));
    let folder = root.join("build/zload/plain");
    let report = std::fs::read_to_string(folder.join("report.md")).unwrap();
    assert!(report.contains("whichever is larger: pass"), "{report}");
    assert!(!folder.join("old.sp").exists());
    assert!(old_report(&root, "zload", "extracted"));
}
