// The energy of one inverter output edge against C*VDD^2 plus the short-circuit charge seen at
// VGND, on the kit's inv_1 netlist. The hand figure leaves out the charge that the input edge
// couples into VPWR through the gate overlap, about 7 fJ here, so internal energies are held to
// a tenth of C*VDD^2/2 (16 fJ); a factor of 2 or a swapped edge misses by 80 fJ or more.

mod common;

use std::path::PathBuf;
use zapcorn::sim::worker::{Job, JobKind, Record};

const CELL: &str = "sky130_fd_sc_hd__inv_1";
const LOAD_PF: f64 = 0.1;
const VDD: f64 = 1.8;

fn run_inverter_edge() -> Record {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_energy");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let circuit = common::kit_circuit(&folder, CELL, &["A"], &["Y"]);
    let job = Job {
        id: 0,
        kind: JobKind::Edge,
        input: "A".into(),
        side: vec![],
        toggles: vec!["Y".into()],
        slew: 0.05,
        full_ramp: 0.05e-9 / 0.6,
        load: LOAD_PF,
        other_loads: vec![],
        period: 4e-9,
        input_share: 0.5,
        output_share: 0.5,
        slew_lower: 0.2,
        slew_upper: 0.8,
        slew_derate: 1.0,
        three_state: None,
    };
    common::run_worker(&folder, &circuit, &[job]).remove(0)
}

#[test]
fn inverter_edges_match_the_hand_calculation() {
    let record = run_inverter_edge();
    let load_charge = LOAD_PF * VDD; // pC
    let half_cv2 = 0.5 * LOAD_PF * VDD * VDD; // pJ

    // input falls, output rises: the supply charges the load and feeds the short-circuit current to VGND
    let rising = record.edges.iter().find(|e| !e.input_rise).unwrap();
    assert!(rising.outputs[0].1, "output rises on the falling input");
    let expected_supply = VDD * (load_charge + rising.ground_charge);
    let expected_internal = expected_supply - half_cv2;
    assert!((rising.supply - expected_supply).abs() < 0.05 * expected_supply, "rise supply {} pJ, hand {} pJ", rising.supply, expected_supply);
    assert!((rising.energy_measure - expected_internal).abs() < 0.1 * half_cv2, "rise internal {} pJ, hand {} pJ", rising.energy_measure, expected_internal);

    // input rises, output falls: VGND takes the load charge plus the short-circuit charge from VPWR
    let falling = record.edges.iter().find(|e| e.input_rise).unwrap();
    assert!(!falling.outputs[0].1, "output falls on the rising input");
    let short_circuit = falling.ground_charge - load_charge;
    let expected_supply = VDD * short_circuit;
    let expected_internal = expected_supply - half_cv2;
    assert!((falling.supply - expected_supply).abs() < 0.1 * half_cv2, "fall supply {} pJ, hand {} pJ", falling.supply, expected_supply);
    assert!((falling.energy_measure - expected_internal).abs() < 0.1 * half_cv2, "fall internal {} pJ, hand {} pJ", falling.energy_measure, expected_internal);
}
