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

    // A falling gives Y rising, timed as one edge from the DC point, which a plain deck puts at
    // 443.0 ps, against 416.7 ps after a rising A edge
    let falling = alone[0].edges.iter().find(|e| !e.input_rise).expect("a falling edge");
    let (_, rises, delay, _) = &falling.outputs[0];
    assert!(*rises, "Y rises when A falls");
    let delay_ps = delay * 1e3;
    assert!((delay_ps - 443.0).abs() < 0.02 * 443.0, "delay {delay_ps:.2} ps");
    assert!(delay_ps > 1.03 * 416.7, "delay {delay_ps:.2} ps lies near the preconditioned start");
}

/// Runs a plain deck with the ngspice program and reads the values that its control block prints.
fn plain_deck(folder: &std::path::Path, name: &str, text: &str, names: &[&str]) -> Vec<f64> {
    std::fs::write(folder.join(format!("{name}.sp")), text).unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg(format!("{name}.sp")).current_dir(folder).output().expect("ngspice starts");
    let log = String::from_utf8_lossy(&output.stdout);
    names
        .iter()
        .map(|wanted| {
            log.lines()
                .find_map(|line| {
                    let (key, value) = line.split_once('=')?;
                    (key.trim() == *wanted).then(|| value.split_whitespace().next()?.parse::<f64>().ok()).flatten()
                })
                .unwrap_or_else(|| panic!("{name}.sp printed no {wanted}:\n{log}"))
        })
        .collect()
}

#[test]
fn ebufn_2_enable_and_disable_from_the_dc_point_agree_with_plain_decks() {
    use zapcorn::sim::worker::ThreeStateOutput;
    let cell = "sky130_fd_sc_hd__ebufn_2";
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("start_state").join("ebufn_2");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let mut circuit = common::kit_circuit(&folder, cell, &["A", "TE_B"], &["Z"]);
    circuit.three_state = vec!["Z".into()];

    // TE_B at 0.2823 ns with A high, so Z rises on the enable and goes from 1 to Z on the disable
    let (slew, load, own) = (0.282311, 0.010, 0.002861);
    let job = Job {
        kind: JobKind::ThreeState,
        input: "TE_B".into(),
        side: vec![("A".into(), true)],
        toggles: vec!["Z".into()],
        three_state: Some(ThreeStateOutput { pin: "Z".into(), own, driven: [true, false], high: [true, true] }),
        ..job("TE_B", &[], true, slew, load, 4e-9)
    };
    let records = common::run_worker(&folder, &circuit, &[job]);
    let enable = records[0].edges.iter().find(|e| !e.input_rise).expect("an enable edge");
    let disable = records[0].edges.iter().find(|e| e.input_rise).expect("a disable edge");
    let (_, enable_rises, enable_delay, enable_transition) = enable.outputs[0].clone();
    let (_, disable_rises, disable_delay, _) = disable.outputs[0].clone();
    assert!(enable_rises && !disable_rises, "{records:?}");

    // plain decks: Z held at 0 V by .ic for the enable, and at 0 V by a 1 S pull for the disable
    let subckt = zapcorn::kit::read_subckt(&circuit.netlist, cell).unwrap();
    let nodes: Vec<String> = subckt.ports.iter().map(|port| port.to_ascii_lowercase()).collect();
    let ramp = slew * 1e-9 / 0.6;
    let head = format!(
        "{}\n.include \"{}\"\n.temp 25\nxdut {} {cell}\nvpwr vpwr 0 1.8\nvpb vpb 0 1.8\nvgnd vgnd 0 0\nvnb vnb 0 0\nva a 0 1.8\ncz z 0 {:e}\n.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16\n",
        circuit.models[0],
        circuit.netlist.display(),
        nodes.join(" "),
        (load - own) * 1e-12
    );
    let enable_deck = format!(
        "* plain ebufn_2 enable from the DC point\n{head}vte te_b 0 pwl(0 1.8 0.5n 1.8 {:e} 0)\n.ic v(z)=0\n.control\ntran 1p 4n\nmeas tran delay trig v(te_b) val=0.9 fall=1 targ v(z) val=0.9 rise=1\nmeas tran slew trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1\nprint delay slew\n.endc\n.end\n",
        0.5e-9 + ramp
    );
    let disable_deck = format!(
        "* plain ebufn_2 disable from the DC point\n{head}vte te_b 0 pwl(0 0 0.5n 0 {:e} 1.8)\nvsense z pull 0\nrpull pull 0 1\n.control\ntran 1p 4n\nmeas tran on find i(vsense) at=0.5n\nlet share = on * 0.1\nmeas tran delay trig v(te_b) val=0.9 rise=1 targ i(vsense) val=$&share cross=1\nprint delay\n.endc\n.end\n",
        0.5e-9 + ramp
    );
    let enabled = plain_deck(&folder, "enable", &enable_deck, &["delay", "slew"]);
    let disabled = plain_deck(&folder, "disable", &disable_deck, &["delay"]);
    let close = |worker_ns: f64, deck_s: f64| (worker_ns * 1e3 - deck_s * 1e12).abs() < (0.01 * (deck_s * 1e12).abs()).max(1.0);
    assert!(close(enable_delay, enabled[0]), "enable delay {enable_delay} ns, deck {:e} s", enabled[0]);
    assert!(close(enable_transition, enabled[1]), "enable transition {enable_transition} ns, deck {:e} s", enabled[1]);
    assert!(close(disable_delay, disabled[0]), "disable delay {disable_delay} ns, deck {:e} s", disabled[0]);
}
