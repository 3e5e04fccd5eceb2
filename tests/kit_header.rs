// The shipped tt_025C_1v80 header, read by the kit reader and written again by the Liberty writer,
// keeps every voltage_map and the technology once and reads in OpenSTA with no warning.

use std::process::Command;
use zapcorn::kit::model::Library;
use zapcorn::kit::{self, KitPaths};
use zapcorn::liberty;

#[test]
fn shipped_header_writes_once_and_reads_cleanly() {
    let paths = KitPaths::from_env().expect("PDK_ROOT must name the kit");
    let kit_library = kit::read_liberty(&paths.liberty("tt_025C_1v80"), &[]).unwrap();
    let header = kit_library.header.clone();
    let corner = header.operating_conditions.iter().find(|c| c.name == "tt_025C_1v80").unwrap().clone();
    let waveform = liberty::driver_waveform(&[0.01, 0.1, 1.5], 20.0, 80.0);
    let text = liberty::write_library(&Library { header: header.clone(), cells: vec![] }, "header_only", &corner, &waveform).unwrap();

    for (rail, _) in &header.voltage_map {
        let line = format!("voltage_map(\"{rail}\",");
        assert_eq!(text.matches(&line).count(), 1, "{line} written {} times", text.matches(&line).count());
    }
    assert_eq!(text.matches("technology(").count(), 1);
    assert!(text.contains("switching_power_split_model : \"true\";"));
    assert!(text.contains("slew_derate_from_library : 1.0000000000;"));
    assert_eq!(text.matches("operating_conditions (").count(), 1);

    let folder = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("kit_header");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("header_only.lib");
    liberty::write_file(&path, &text).unwrap();
    let script = folder.join("read.tcl");
    std::fs::write(&script, format!("read_liberty {}\n", path.display())).unwrap();
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).output().expect("sta runs");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{log}");
    assert!(!log.contains("Warning") && !log.contains("Error"), "{log}");
}
