use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const SECTIONS: [&str; 19] = [
    "tt", "ss", "ff", "sf", "fs", "hh", "hl", "lh", "ll", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm", "hh_mm", "hl_mm", "lh_mm", "ll_mm", "mc",
];

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A scratch project root holding corners.toml (edited by `edit`) and spec/accuracy.toml.
fn scratch(name: &str, edit: impl Fn(String) -> String) -> PathBuf {
    let root = project().join("target/test-corner-proof").join(name);
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(root.join("spec")).unwrap();
    let table = std::fs::read_to_string(project().join("corners.toml")).unwrap();
    std::fs::write(root.join("corners.toml"), edit(table)).unwrap();
    std::fs::copy(project().join("spec/accuracy.toml"), root.join("spec/accuracy.toml")).unwrap();
    root
}

fn corners(root: &Path, arguments: &[&str], pdk: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_zapcorn"));
    command.arg("corners").args(arguments).current_dir(root).env("RUST_BACKTRACE", "0");
    if let Some(pdk) = pdk {
        command.env("PDK_ROOT", pdk);
    }
    command.output().unwrap()
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn energies(root: &Path, corner: &str) -> BTreeMap<String, f64> {
    let proof: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(root.join("build/corners/proof.json")).unwrap()).unwrap();
    let entry = proof.as_array().unwrap().iter().find(|r| r["k"] == corner).unwrap();
    serde_json::from_value(entry["k_energies"].clone()).unwrap()
}

fn near(value: f64, expected: f64, share: f64) -> bool {
    (value - expected).abs() <= share * expected.abs()
}

#[test]
fn probe_energies_match_a_hand_calculation_and_the_seed_moves_the_mismatch_bench() {
    let root = scratch("seed17", |t| t);
    let output = corners(&root, &["--sections", "Ktt,Ktt_mm", "--jobs", "4"], None);
    assert!(output.status.success(), "{}", text(&output));
    let tt = energies(&root, "Ktt");

    // the bench edges: 1.8 V, a 100 ps ramp at 0.2 ns, the fall at 2.2 ns, windows split at 2 ns
    let (vdd, ramp) = (1.8, 100e-12);
    // mrcl1 takes rcl1 = 9.3 ohm of res_typical__cap_typical; a ramp adds a third of its length
    let power = vdd * vdd / 9.3;
    let rise = power * (2.0e-9 - 0.3e-9 + ramp / 3.0) * 1e12;
    let fall = power * (0.2e-9 + ramp / 3.0) * 1e12;
    assert!(near(tt["p_mrcl1/rise"], rise, 0.02), "{} against {rise} pJ", tt["p_mrcl1/rise"]);
    assert!(near(tt["p_mrcl1/fall"], fall, 0.02), "{} against {fall} pJ", tt["p_mrcl1/fall"]);
    // the MIM capacitor takes 2 fF/um2 over (10 + 0.15) um squared; a source charging it gives C V2 / 2
    let capacitance = 2e-15 * 10.15 * 10.15;
    let charge = 0.5 * capacitance * vdd * vdd * 1e12;
    assert!(near(tt["p_cap_mim_m3_1/rise"], charge, 0.02), "{} against {charge} pJ", tt["p_cap_mim_m3_1/rise"]);
    assert!(near(tt["p_cap_mim_m3_1/fall"], -charge, 0.02), "{} against {} pJ", tt["p_cap_mim_m3_1/fall"], -charge);

    // mismatch draws move the cells, and another seed draws another sample
    let mm = energies(&root, "Ktt_mm");
    assert!(tt.keys().filter(|k| k.starts_with('c')).any(|k| tt[k] != mm[k]), "Ktt_mm drew nothing");
    let other = scratch("seed18", |t| t.replace("seed = 17", "seed = 18"));
    let output = corners(&other, &["--sections", "Ktt_mm", "--jobs", "2"], None);
    assert!(output.status.success(), "{}", text(&output));
    let drawn = energies(&other, "Ktt_mm");
    assert!(mm.keys().filter(|k| k.starts_with('c')).any(|k| mm[k] != drawn[k]), "seeds 17 and 18 drew the same sample");
}

/// A made-up kit: every section of corners.toml, each including one parameter file, with
/// `change` applied to the library text.
fn fake_kit(name: &str, change: impl Fn(String) -> String) -> PathBuf {
    let pdk = project().join("target/test-corner-proof/kits").join(name);
    let _ = std::fs::remove_dir_all(&pdk);
    let combined = pdk.join("sky130A/libs.tech/combined");
    std::fs::create_dir_all(combined.join("continuous")).unwrap();
    std::fs::create_dir_all(pdk.join("sky130A/libs.ref/sky130_fd_sc_hd/spice")).unwrap();
    std::fs::create_dir_all(pdk.join("sky130A/libs.ref/sky130_fd_sc_hd/lib")).unwrap();
    std::fs::write(pdk.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"), "* nokit cells\n").unwrap();
    std::fs::write(combined.join("continuous/parameters.spice"), "* nokit parameters\n.param nokit_r = 1\n").unwrap();
    let mut library = String::from("* nokit model library\n");
    for section in SECTIONS {
        library.push_str(&format!(".lib {section}\n.param mismatch_factor=1\n.include continuous/parameters.spice\n.endl {section}\n\n"));
    }
    std::fs::write(combined.join("sky130.lib.spice"), change(library)).unwrap();
    pdk
}

#[test]
fn a_garbled_kit_library_fails_with_a_clear_message_before_any_session() {
    let cases: Vec<(&str, Box<dyn Fn(String) -> String>, &str)> = vec![
        ("no_endl", Box::new(|t: String| t.replace(".endl ss\n", "")), "section ff opens inside section ss of line 7, whose .endl is missing"),
        ("last_no_endl", Box::new(|t: String| t.replace(".endl mc\n", "")), "section mc has no .endl"),
        ("unknown_include", Box::new(|t: String| t.replacen("continuous/parameters.spice", "continuous/nokit_models.spice", 1)), "cannot read included file"),
        ("twice", Box::new(|t: String| t.replacen(".param mismatch_factor=1\n", ".param mismatch_factor=1\n.param mismatch_factor=2\n", 1)), "parameter mismatch_factor is given twice"),
        ("unknown_section", Box::new(|t: String| t.replace(".lib mc\n", ".lib nokit\n").replace(".endl mc\n", ".endl nokit\n")), "corner Kmc names section mc"),
    ];
    for (name, change, expected) in cases {
        let pdk = fake_kit(name, change);
        let root = scratch(&format!("kit_{name}"), |t| t);
        let output = corners(&root, &["--jobs", "1"], Some(&pdk));
        assert!(!output.status.success(), "{name}: {}", text(&output));
        assert!(text(&output).contains(expected), "{name}: {}", text(&output));
        assert!(!root.join("build/corners/bench/Ktt").exists(), "{name}: a bench was written");
    }

    // a cycle of includes
    let pdk = fake_kit("cycle", |t| t);
    std::fs::write(pdk.join("sky130A/libs.tech/combined/continuous/parameters.spice"), ".include ../continuous/loop.spice\n").unwrap();
    std::fs::write(pdk.join("sky130A/libs.tech/combined/continuous/loop.spice"), ".include parameters.spice\n").unwrap();
    let root = scratch("kit_cycle", |t| t);
    let output = corners(&root, &["--jobs", "1"], Some(&pdk));
    assert!(!output.status.success() && text(&output).contains("include cycle"), "{}", text(&output));

    // a kit with no model library at all
    let pdk = fake_kit("missing", |t| t);
    std::fs::remove_file(pdk.join("sky130A/libs.tech/combined/sky130.lib.spice")).unwrap();
    let output = corners(&root, &["--jobs", "1"], Some(&pdk));
    assert!(!output.status.success() && text(&output).contains("model library"), "{}", text(&output));
}

#[test]
fn bad_options_fail() {
    let root = scratch("options", |t| t);
    let output = corners(&root, &["--sections", "Knokit"], None);
    assert!(!output.status.success() && text(&output).contains("no corner Knokit in corners.toml"), "{}", text(&output));
    let output = corners(&root, &["--sections", "Ktt,tt"], None);
    assert!(!output.status.success() && text(&output).contains("given twice"), "{}", text(&output));
    let output = corners(&root, &["--jobs", "0"], None);
    assert!(!output.status.success() && text(&output).contains("--jobs 0"), "{}", text(&output));
    std::fs::write(root.join("corners.toml"), "[names]\nfirst_family = [\"Ktt\"]\n").unwrap();
    let output = corners(&root, &[], None);
    assert!(!output.status.success() && text(&output).contains("bad corner table"), "{}", text(&output));
}

#[test]
fn expand_writes_the_section_and_nothing_else() {
    let root = scratch("expand", |t| t);
    let output = Command::new(env!("CARGO_BIN_EXE_zapcorn")).args(["expand", "--sections", "Kss,Ktt_mm"]).current_dir(&root).output().unwrap();
    assert!(output.status.success(), "{}", text(&output));
    let listed: Vec<String> = String::from_utf8_lossy(&output.stdout).lines().map(|l| l.rsplit('/').next().unwrap().to_string()).collect();
    assert_eq!(listed, ["Kss.spice", "Ass.spice", "Ktt_mm.spice", "Att_mm.spice", "Ktt_mm_reading2.spice"]);

    // every statement of Kss is a line of section ss, with its include made absolute
    let library = PathBuf::from(std::env::var("PDK_ROOT").unwrap()).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let kit = std::fs::read_to_string(&library).unwrap();
    let body: Vec<String> = kit
        .lines()
        .skip_while(|l| l.trim() != ".lib ss")
        .skip(1)
        .take_while(|l| l.trim() != ".endl ss")
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('*'))
        .map(|l| match l.strip_prefix(".include ") {
            Some(path) => format!(".include \"{}\"", library.parent().unwrap().join(path.trim_matches('"')).display()),
            None => l.to_string(),
        })
        .collect();
    let deck = std::fs::read_to_string(root.join("build/corners/Kss.spice")).unwrap();
    let statements: Vec<&str> = deck.lines().filter(|l| !l.starts_with('*')).collect();
    assert_eq!(statements, body);
    assert_eq!(std::fs::read_to_string(root.join("build/corners/Ass.spice")).unwrap().lines().nth(1).unwrap(), format!(".lib \"{}\" ss", library.display()));

    let second = std::fs::read_to_string(root.join("build/corners/Ktt_mm_reading2.spice")).unwrap();
    assert!(second.contains(".param mismatch_factor={1/3}") && second.contains("* second sigma reading: mismatch_factor"), "{second}");
    assert!(!root.join("build/corners/Kss_reading2.spice").exists());
}

fn expand(root: &Path, pdk: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_zapcorn"))
        .args(["expand", "--sections", "Ktt,Kss"])
        .current_dir(root)
        .env("PDK_ROOT", pdk)
        .env("RUST_BACKTRACE", "0")
        .output()
        .unwrap()
}

fn decks(root: &Path) -> Vec<String> {
    let Ok(entries) = std::fs::read_dir(root.join("build/corners")) else { return vec![] };
    let mut names: Vec<String> = entries.map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).filter(|name| name.ends_with(".spice")).collect();
    names.sort();
    names
}

/// A made-up kit and a project root that holds its expanded Ktt and Kss.
fn expanded(name: &str) -> (PathBuf, PathBuf) {
    let pdk = fake_kit(&format!("expand_{name}"), |t| t);
    let root = scratch(&format!("expand_{name}"), |t| t);
    let output = expand(&root, &pdk);
    assert!(output.status.success(), "{}", text(&output));
    assert_eq!(decks(&root), ["Ass.spice", "Att.spice", "Kss.spice", "Ktt.spice"]);
    (pdk, root)
}

fn combined(pdk: &Path) -> PathBuf {
    pdk.join("sky130A/libs.tech/combined")
}

/// Points section ss of the kit's library at `include` and writes `files` beside the library;
/// returns the line of that include.
fn break_ss(pdk: &Path, include: &str, files: &[(&str, &str)]) -> usize {
    let path = combined(pdk).join("sky130.lib.spice");
    let shared = ".lib ss\n.param mismatch_factor=1\n.include continuous/parameters.spice\n";
    let library = std::fs::read_to_string(&path).unwrap().replacen(shared, &format!(".lib ss\n.param mismatch_factor=1\n.include {include}\n"), 1);
    std::fs::write(&path, &library).unwrap();
    for (name, body) in files {
        std::fs::write(combined(pdk).join(name), body).unwrap();
    }
    library.lines().position(|line| line.contains(include)).unwrap() + 1
}

/// Expands Ktt and Kss again, which must fail with `expected` and leave no deck of either.
fn expand_fails(root: &Path, pdk: &Path, expected: &str) {
    let output = expand(root, pdk);
    assert!(!output.status.success(), "{}", text(&output));
    assert!(text(&output).contains(expected), "{}", text(&output));
    assert!(decks(root).is_empty(), "decks left: {:?}", decks(root));
}

#[test]
fn expand_names_the_include_that_closes_a_cycle_and_leaves_no_deck() {
    let (pdk, root) = expanded("cycle");
    break_ss(&pdk, "continuous/ss.spice", &[("continuous/ss.spice", "* ss\n.include loop.spice\n"), ("continuous/loop.spice", "* loop\n.param nokit_c = 1\n.include ss.spice\n")]);
    let closing = combined(&pdk).join("continuous/loop.spice");
    expand_fails(&root, &pdk, &format!("{} line 3: include cycle", closing.display()));
}

#[test]
fn expand_names_a_missing_include_of_the_library_and_leaves_no_deck() {
    let (pdk, root) = expanded("missing_top");
    let line = break_ss(&pdk, "continuous/nokit_models.spice", &[]);
    let library = combined(&pdk).join("sky130.lib.spice");
    expand_fails(&root, &pdk, &format!("{} line {line}: cannot read included file", library.display()));
}

#[test]
fn expand_names_a_missing_nested_include_and_leaves_no_deck() {
    let (pdk, root) = expanded("missing_nested");
    break_ss(&pdk, "continuous/ss.spice", &[("continuous/ss.spice", "* ss\n.include parameters.spice\n.include nokit_models.spice\n")]);
    let including = combined(&pdk).join("continuous/ss.spice");
    expand_fails(&root, &pdk, &format!("{} line 3: cannot read included file", including.display()));
}

#[test]
fn expand_names_a_parameter_given_twice_across_files_and_leaves_no_deck() {
    let (pdk, root) = expanded("twice");
    break_ss(&pdk, "continuous/ss.spice", &[("continuous/ss.spice", "* ss\n.include parameters.spice\n.param nokit_r = 2\n")]);
    let first = combined(&pdk).join("continuous/parameters.spice");
    let again = combined(&pdk).join("continuous/ss.spice");
    expand_fails(&root, &pdk, &format!("{} line 3: parameter nokit_r is given twice (first at {} line 2)", again.display(), first.display()));
}

#[test]
fn expand_names_the_kit_by_absolute_paths_from_a_relative_pdk_root() {
    let (pdk, root) = expanded("relative");
    let relative = Path::new("../kits/expand_relative");
    let output = expand(&root, relative);
    assert!(output.status.success(), "{}", text(&output));
    let deck = std::fs::read_to_string(root.join("build/corners/Kss.spice")).unwrap();
    let include = format!(".include \"{}\"", combined(&pdk).join("continuous/parameters.spice").display());
    assert!(deck.lines().any(|line| line == include), "{deck}");
}

#[test]
fn a_failed_proof_leaves_neither_proof_nor_report_of_an_earlier_run() {
    let root = scratch("stale", |t| t);
    let report = root.join("corners.md");
    let proof = root.join("build/corners/proof.json");
    let arguments = ["--sections", "Ktt", "--jobs", "2", "--report", report.to_str().unwrap()];
    let output = corners(&root, &arguments, None);
    assert!(output.status.success(), "{}", text(&output));
    assert!(proof.is_file() && report.is_file() && root.join("build/corners/bench/Ktt").is_dir());

    // an unknown corner is an option error and touches nothing
    let output = corners(&root, &["--sections", "Knokit", "--report", report.to_str().unwrap()], None);
    assert!(!output.status.success() && text(&output).contains("no corner Knokit"), "{}", text(&output));
    assert!(proof.is_file() && report.is_file());

    // the made-up kit flattens but has no bench cells
    let pdk = fake_kit("stale", |t| t);
    let output = corners(&root, &arguments, Some(&pdk));
    assert!(!output.status.success(), "{}", text(&output));
    assert!(!proof.exists(), "proof.json of the earlier run is left");
    assert!(!report.exists(), "the report of the earlier run is left");
    assert!(!root.join("build/corners/bench/Ktt").exists(), "the bench of the earlier run is left");

    // a kit that does not flatten leaves no deck of Ktt
    let pdk = fake_kit("stale_include", |t| t.replacen("continuous/parameters.spice", "continuous/nokit_models.spice", 1));
    let output = corners(&root, &arguments, Some(&pdk));
    assert!(!output.status.success() && text(&output).contains("cannot read included file"), "{}", text(&output));
    assert!(!proof.exists() && !report.exists());
    assert!(!root.join("build/corners/Ktt.spice").exists() && !root.join("build/corners/Att.spice").exists(), "decks: {:?}", decks(&root));
}
