use std::path::Path;
use std::process::{Command, Output};

fn compare(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_zapcorn"))
        .arg("compare")
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("RUST_BACKTRACE", "0")
        .output()
        .expect("zapcorn starts")
}

#[test]
fn committed_libraries_compare_equal_to_themselves() {
    for view in ["plain", "extracted"] {
        let path = format!("doc/results/tt_first_cells.{view}.lib");
        let output = compare(&[&path, &path]);
        let text = String::from_utf8_lossy(&output.stdout);
        assert!(
            output.status.success(),
            "{}",
            String::from_utf8_lossy(&output.stderr)
        );
        let rows: Vec<&str> = text
            .lines()
            .filter(|line| line.contains("| no entry moved |"))
            .collect();
        assert_eq!(rows.len(), 5, "{text}");
        assert!(
            rows.iter()
                .all(|row| row.contains("| 0 | 0 | 0 | 0 | 0.000 % |")),
            "{text}"
        );
        assert!(
            text.contains("0 entries of the old file and 0 of the new"),
            "{text}"
        );
    }
}

#[test]
fn missing_bounds_or_library_fails() {
    let library = "doc/results/tt_first_cells.plain.lib";
    let output = compare(&[library, library, "--bounds", "spec/nokit.toml"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("spec/nokit.toml"));

    let missing = Path::new("doc/results/nokit.lib");
    let output = compare(&[library, missing.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr)
        .contains("cannot read liberty file doc/results/nokit.lib"));
}
