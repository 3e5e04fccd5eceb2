// A job's record must not depend on what its session ran before, so that the sharding that
// --jobs chooses cannot change a table. The same job runs first, after a job that shares its
// states and after one that shares none, on plain nor4b_4 A falling with B = C = 0 and D_N = 1
// (case 1 of the start-state fault, 1.5 ns and 0.5 fF).

mod common;

use std::path::PathBuf;
use zapcorn::sim::worker::{Job, JobKind, Record};

const CELL: &str = "sky130_fd_sc_hd__nor4b_4";

fn job(input: &str, side: &[(&str, bool)], toggles: bool, slew: f64, load: f64, period: f64) -> Job {
    Job {
        id: 0,
        kind: JobKind::Edge,
        input: input.into(),
        side: side.iter().map(|(pin, high)| (pin.to_string(), *high)).collect(),
        toggles: if toggles { vec!["Y".into()] } else { vec![] },
        slew,
        full_ramp: slew * 1e-9 / 0.6,
        load,
        other_loads: vec![],
        period,
        input_share: 0.5,
        output_share: 0.5,
        slew_lower: 0.2,
        slew_upper: 0.8,
        slew_derate: 1.0,
        three_state: None,
    }
}

fn run_session(name: &str, jobs: &[Job]) -> Vec<Record> {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("start_state").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    common::run_worker(&folder, &common::kit_circuit(&folder, CELL, &["A", "B", "C", "D_N"], &["Y"]), jobs)
}

/// Every measured figure of a record, for an exact comparison.
fn figures(record: &Record) -> Vec<(String, f64)> {
    let mut figures = vec![("doublings".to_string(), record.doublings as f64), ("transients".to_string(), record.transients as f64)];
    for edge in &record.edges {
        let tag = if edge.input_rise { "rise" } else { "fall" };
        for (name, value) in [
            ("energy_measure", edge.energy_measure),
            ("energy_stream", edge.energy_stream),
            ("supply", edge.supply),
            ("bias", edge.bias),
            ("ground_charge", edge.ground_charge),
            ("input_charge", edge.input_charge),
            ("tail", edge.tail),
            ("leakage", edge.leakage),
            ("window_ns", edge.window_ns),
        ] {
            figures.push((format!("{tag} {name}"), value));
        }
        for (pin, rises, delay, transition) in &edge.outputs {
            figures.push((format!("{tag} {pin} rises"), f64::from(u8::from(*rises))));
            figures.push((format!("{tag} {pin} delay"), *delay));
            figures.push((format!("{tag} {pin} transition"), *transition));
        }
    }
    figures
}

#[test]
fn a_record_does_not_depend_on_the_jobs_before_it() {
    let side = [("B", false), ("C", false), ("D_N", true)];
    let measured = job("A", &side, true, 1.5, 0.0005, 6e-9);
    let same_states = job("A", &side, true, 0.01, 0.0015, 2e-9);
    let other_states = job("D_N", &[("A", true), ("B", false), ("C", false)], false, 0.01, 0.0005, 2e-9);

    let alone = run_session("alone", &[measured.clone()]);
    let after_same = run_session("after_same", &[same_states, measured.clone()]);
    let after_other = run_session("after_other", &[other_states, measured]);
    let reference = figures(&alone[0]);
    for (name, records) in [("after a job of the same states", &after_same), ("after a job of other states", &after_other)] {
        let got = figures(&records[1]);
        assert_eq!(got.len(), reference.len(), "{name}");
        for ((label, expected), (_, value)) in reference.iter().zip(&got) {
            assert!(expected.to_bits() == value.to_bits(), "{name}: {label} is {value:e}, alone {expected:e}");
        }
    }

    // A falling gives Y rising; its delay comes from the preconditioned start, which a plain deck
    // puts at 416.7 ps after a rising A edge and 443.0 ps from the DC point
    let falling = alone[0].edges.iter().find(|e| !e.input_rise).expect("a falling edge");
    let (_, rises, delay, _) = &falling.outputs[0];
    assert!(*rises, "Y rises when A falls");
    let delay_ps = delay * 1e3;
    assert!((delay_ps - 416.7).abs() < 0.02 * 416.7, "delay {delay_ps:.2} ps");
    assert!(delay_ps < 0.97 * 443.0, "delay {delay_ps:.2} ps lies near the DC start");
}
