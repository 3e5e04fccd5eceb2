use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const RUN: &str = "records";
const HEADER: &str = "view,cell,input,output,side,slew_ns,load_pf,input_edge,energy_measure_pj,energy_stream_pj,bias_pj,ground_charge_pc,input_charge_pc,tail_pc,window_ns,outputs";

// the case reads lines 2 and 3, and lines 4 and 5 belong to a state that no case names. The charges
// of the case are the 8.065 and 8.091 fF of doc/results/independent.md times VDD.
const CASE_ROWS: &str = "plain,sky130_fd_sc_hd__nor4b_4,A,Y,\"B=0,C=0,D_N=1\",1.500000e0,5.000000e-4,rise,1,1,0,0,1.451700e-2,0,3,
plain,sky130_fd_sc_hd__nor4b_4,A,Y,\"B=0,C=0,D_N=1\",1.500000e0,5.000000e-4,fall,1,1,0,0,-1.456380e-2,0,3,
";
const OTHER_ROWS: &str = "plain,sky130_fd_sc_hd__nor4b_4,A,,\"B=1,C=0,D_N=1\",1.500000e0,5.000000e-4,rise,1,1,0,0,1.303190e-2,0,3,
plain,sky130_fd_sc_hd__nor4b_4,A,,\"B=1,C=0,D_N=1\",1.500000e0,5.000000e-4,fall,1,1,0,0,-1.303190e-2,0,3,
";

// one deck of each kind, trimmed from tests/cases/independent_ci.toml
const CASES: &str = r#"[[output_point]]
name = "plain nor4b_4 C"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "C"
output = "Y"
states = ["A=0,B=0,D_N=1"]
slew = 0.2
load = 0.004
edges = ["fall"]

[[hidden_point]]
name = "plain nor4b_4 A hidden"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
state = "B=0,C=0,D_N=0"
when = "!B&!C&!D_N"
slew = 0.3
edges = ["rise"]

[[capacitance]]
name = "plain nor4b_4 A switching"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
state = "B=0,C=0,D_N=1"
kind = "switching"
"#;

/// A project folder with the accuracy bounds, the case file and the committed plain sample library
/// as run RUN, whose A to Y grid of nor4b_4 ends at 1.5 ns and starts at 0.0005 pF.
fn project(label: &str) -> PathBuf {
    let source = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = std::env::temp_dir().join(format!("zapcorn_independent_records_{label}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let library = folder.join("build/lib").join(RUN).join("plain/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib");
    std::fs::create_dir_all(library.parent().unwrap()).unwrap();
    std::fs::copy(source.join("doc/results/sample/plain/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib"), &library).unwrap();
    std::fs::create_dir_all(folder.join("spec")).unwrap();
    std::fs::copy(source.join("spec/accuracy.toml"), folder.join("spec/accuracy.toml")).unwrap();
    std::fs::write(folder.join("cases.toml"), CASES).unwrap();
    folder
}

fn write_points(folder: &Path, rows: &str) {
    let path = folder.join("build/reports").join(RUN).join("points.csv");
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::write(path, format!("{HEADER}\n{rows}")).unwrap();
}

fn independent(folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_zapcorn"))
        .args(["independent", "--run", RUN, "--cases", "cases.toml", "--jobs", "1"])
        .current_dir(folder)
        .output()
        .unwrap()
}

fn said(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn decks(folder: &Path) -> Vec<String> {
    match std::fs::read_dir(folder.join("build/independent")) {
        Ok(entries) => entries.map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect(),
        Err(_) => Vec::new(),
    }
}

fn report(folder: &Path) -> PathBuf {
    folder.join("build/reports/independent/report.md")
}

fn failed_report(folder: &Path) -> PathBuf {
    folder.join("build/reports/independent/report.failed.md")
}

#[test]
fn a_good_record_file_passes() {
    let folder = project("good");
    write_points(&folder, &format!("{CASE_ROWS}{OTHER_ROWS}"));
    let output = independent(&folder);
    let text = said(&output);
    assert!(output.status.success(), "{text}");
    assert!(text.contains("independent: 6 items agreed, 0 missed"), "{text}");
    assert!(report(&folder).is_file());
    assert!(!failed_report(&folder).exists());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_garbled_row_that_no_case_reads_fails_with_its_line() {
    let folder = project("garbled");
    let last = OTHER_ROWS.lines().nth(1).unwrap();
    let mut wrong = Vec::new();
    for (garbled, expected) in [
        (last.replace("-1.303190e-2", "-1.30x190e-2"), "points.csv line 5: input_charge_pc = \"-1.30x190e-2\" is not a number"),
        (last.replace(",0,3,", ",0,"), "points.csv line 5: 15 fields where the header has 16"),
        (last.replace("1.500000e0", ""), "points.csv line 5: slew_ns = \"\" is not a number"),
        (last.replace("5.000000e-4", "NaN"), "points.csv line 5: load_pf = NaN is not finite"),
        (last.replace("1.500000e0", "inf"), "points.csv line 5: slew_ns = inf is not finite"),
    ] {
        let first = OTHER_ROWS.lines().next().unwrap();
        write_points(&folder, &format!("{CASE_ROWS}{first}\n{garbled}\n"));
        let output = independent(&folder);
        let text = said(&output);
        let written: Vec<String> = decks(&folder).into_iter().filter(|name| name.ends_with(".sp")).collect();
        if output.status.success() || !text.contains(expected) || !written.is_empty() {
            let lines: Vec<&str> =
                text.lines().filter(|line| line.contains("points.csv") || line.starts_with("independent:")).collect();
            wrong.push(format!("wanted {expected}\n  got {}, decks {written:?}, {}", output.status, lines.join(" / ")));
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n\n"));
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_failed_run_leaves_no_report_of_the_run_before() {
    let folder = project("stale");
    let good = format!("{CASE_ROWS}{OTHER_ROWS}");
    let passes = || {
        std::fs::write(folder.join("cases.toml"), CASES).unwrap();
        write_points(&folder, &good);
        let output = independent(&folder);
        assert!(output.status.success(), "{}", said(&output));
        assert!(report(&folder).is_file());
        assert!(!failed_report(&folder).exists());
        assert!(decks(&folder).iter().any(|name| name.ends_with(".sp")));
    };

    // a case file that cannot be read
    passes();
    std::fs::write(folder.join("cases.toml"), CASES.replace("kind = \"switching\"", "kind = \"both\"")).unwrap();
    let output = independent(&folder);
    assert!(!output.status.success(), "{}", said(&output));
    assert!(said(&output).contains("case file cases.toml"), "{}", said(&output));
    assert!(!report(&folder).exists());
    assert_eq!(decks(&folder), Vec::<String>::new());

    // a charge twice the admittance misses, and only a report named as failed is written
    passes();
    write_points(&folder, &good.replace("1.451700e-2", "2.903400e-2"));
    let output = independent(&folder);
    let text = said(&output);
    assert!(!output.status.success(), "{text}");
    assert!(text.contains("independent: 5 items agreed, 1 missed"), "{text}");
    assert!(!report(&folder).exists());
    let failed = std::fs::read_to_string(failed_report(&folder)).unwrap();
    assert!(failed.contains("input rise, switching state at 1.5 ns, 0.0005 pF | 16.130 |"), "{failed}");
    assert!(failed.contains("| misses |"), "{failed}");

    // records garbled on a row that no case reads take the failed report and its decks away too
    write_points(&folder, &good.replace("-1.303190e-2", "x"));
    let output = independent(&folder);
    assert!(!output.status.success(), "{}", said(&output));
    assert!(!report(&folder).exists());
    assert!(!failed_report(&folder).exists());
    assert_eq!(decks(&folder), Vec::<String>::new());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn jobs_0_is_refused_before_the_reports_of_the_run_before_are_touched() {
    let folder = project("jobs0");
    let old = report(&folder);
    std::fs::create_dir_all(old.parent().unwrap()).unwrap();
    std::fs::write(&old, "old\n").unwrap();
    std::fs::create_dir_all(folder.join("build/independent")).unwrap();
    std::fs::write(folder.join("build/independent/old.sp"), "* old\n").unwrap();

    let output = Command::new(env!("CARGO_BIN_EXE_zapcorn"))
        .args(["independent", "--run", RUN, "--cases", "cases.toml", "--jobs", "0"])
        .current_dir(&folder)
        .output()
        .unwrap();
    assert!(!output.status.success(), "{}", said(&output));
    assert!(said(&output).contains("--jobs 0 runs nothing; give at least 1"), "{}", said(&output));
    assert!(old.is_file());
    assert_eq!(decks(&folder), vec!["old.sp".to_string()]);
    std::fs::remove_dir_all(&folder).unwrap();
}
