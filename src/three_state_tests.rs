use crate::characterise::arcs::{self, ArcKind, ArcState};
use crate::characterise::build::arc_point_of;
use crate::characterise::plan::{key, three_state_output, ArcPlan, CellPlan, HiddenPlan};
use crate::check::evaluate::compare_with_kit;
use crate::kit::logic::parse;
use crate::kit::model::{Cell, Pin, Power, Table};
use crate::sim::worker::{capacitor, EdgeRecord, Job, Record, ThreeStateOutput};
use std::collections::BTreeMap;
use std::path::Path;

fn side(pairs: &[(&str, bool)]) -> Vec<(String, bool)> {
    pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
}

fn buffer_arcs() -> arcs::Arcs {
    let inputs = vec!["A".to_string(), "TE_B".to_string()];
    arcs::enumerate_three_state(&inputs, &[("Z".into(), parse("A").unwrap())], &[("Z".into(), parse("TE_B").unwrap())]).unwrap()
}

fn buffer_plan(loads: Vec<f64>) -> CellPlan {
    let found = buffer_arcs();
    let arc = |input: &str, kind: ArcKind| ArcPlan {
        input: input.into(),
        output: "Z".into(),
        kind,
        hidden_load: loads[0],
        states: found.timing.iter().filter(|s| s.input == input && s.kind == kind).cloned().collect(),
        slews: vec![0.01, 1.5],
        loads: loads.clone(),
        kit_slews: vec![0.01, 1.5],
        kit_loads: loads.clone(),
    };
    let mut circuit = crate::fixtures::circuit("plain", "ebufn");
    circuit.outputs = vec!["Z".into()];
    circuit.three_state = vec!["Z".into()];
    CellPlan {
        view: "plain".into(),
        kit_cell: Cell { name: "ebufn".into(), ..Default::default() },
        circuit,
        arcs: vec![arc("A", ArcKind::Combinational), arc("TE_B", ArcKind::Enable), arc("TE_B", ArcKind::Disable)],
        hidden: found.hidden.iter().map(|state| HiddenPlan { state: state.clone(), slews: vec![0.01, 1.5], kit_slews: vec![0.01, 1.5], load: loads[0] }).collect(),
        events: found.events,
        inputs: vec!["A".into(), "TE_B".into()],
        three_state: vec![("Z".into(), parse("A").unwrap(), parse("TE_B").unwrap())],
        own: vec![],
    }
}

#[test]
fn a_three_state_buffer_has_one_arc_two_enables_two_disables_and_three_hidden_states() {
    let found = buffer_arcs();
    let of = |kind: ArcKind| -> Vec<&ArcState> { found.timing.iter().filter(|s| s.kind == kind).collect() };
    assert_eq!(of(ArcKind::Combinational).len(), 1);
    assert_eq!(of(ArcKind::Combinational)[0].side, side(&[("TE_B", false)]));
    for (kind, sense) in [(ArcKind::Enable, "negative_unate"), (ArcKind::Disable, "positive_unate")] {
        let states: Vec<&ArcState> = of(kind);
        assert_eq!(states.len(), 2, "{kind:?}");
        assert!(states.iter().all(|s| s.input == "TE_B"));
        assert_eq!(arcs::timing_sense(&states).unwrap(), sense);
    }
    // A with TE_B high, and the enable circuit's own energy on TE_B in both states of A
    let hidden: Vec<(String, Vec<(String, bool)>)> = found.hidden.iter().map(|h| (h.input.clone(), h.side.clone())).collect();
    assert_eq!(hidden.len(), 3, "{hidden:?}");
    assert!(hidden.contains(&("A".into(), side(&[("TE_B", true)]))));
    assert!(hidden.contains(&("TE_B".into(), side(&[("A", false)]))));
    assert!(hidden.contains(&("TE_B".into(), side(&[("A", true)]))));
}

#[test]
fn a_three_state_expression_must_read_inputs_of_an_output() {
    let inputs = vec!["A".to_string(), "TE_B".to_string()];
    let outputs = [("Z".to_string(), parse("A").unwrap())];
    assert!(arcs::enumerate_three_state(&inputs, &outputs, &[("Y".into(), parse("TE_B").unwrap())]).is_err());
    assert!(arcs::enumerate_three_state(&inputs, &outputs, &[("Z".into(), parse("OE").unwrap())]).is_err());
}

#[test]
fn undriven_rows_are_present_but_not_judged() {
    let row = |a: bool, te: bool, volts: f64| (BTreeMap::from([("A".to_string(), a), ("TE_B".to_string(), te)]), volts);
    let (function, off) = (parse("A").unwrap(), parse("TE_B").unwrap());
    let good = [row(false, false, 0.0), row(true, false, 1.8), row(false, true, 0.45), row(true, true, 1.35)];
    arcs::check_three_state_table("Z", &function, Some(&off), &good, 1.8).unwrap();
    // without the three-state expression the floating rows fail
    assert!(arcs::check_three_state_table("Z", &function, None, &good, 1.8).is_err());
    // a driven row at the wrong level, a missing undriven row and a level that is not a number
    let wrong = [row(false, false, 1.8), row(true, false, 1.8), row(false, true, 0.45), row(true, true, 1.35)];
    assert!(arcs::check_three_state_table("Z", &function, Some(&off), &wrong, 1.8).is_err());
    assert!(arcs::check_three_state_table("Z", &function, Some(&off), &good[..3], 1.8).unwrap_err().to_string().contains("missing"));
    let garbled = [row(false, false, 0.0), row(true, false, 1.8), row(false, true, f64::NAN), row(true, true, 1.35)];
    assert!(arcs::check_three_state_table("Z", &function, Some(&off), &garbled, 1.8).is_err());
}

#[test]
fn the_capacitor_is_the_index_less_the_written_pin_capacitance() {
    let job = |load: f64| Job {
        load,
        three_state: Some(ThreeStateOutput { pin: "Z".into(), own: 0.0026, driven: [true, false], high: [true, true] }),
        ..Job::dc(vec![])
    };
    assert!((capacitor(&job(0.0059), "Z").unwrap() - 0.0033).abs() < 1e-15);
    // the index equal to the pin's capacitance is the pin with no load, and just below it fails
    assert_eq!(capacitor(&job(0.0026), "Z").unwrap(), 0.0);
    let error = capacitor(&job(0.0025999), "Z").unwrap_err().to_string();
    assert!(error.contains("below the capacitance"), "{error}");
    // a job whose capacitance was never measured fails rather than loading the pin with NaN
    let mut unmeasured = job(0.0059);
    unmeasured.three_state.as_mut().unwrap().own = f64::NAN;
    assert!(capacitor(&unmeasured, "Z").is_err());
    // an ordinary output keeps its load
    assert_eq!(capacitor(&Job { load: 0.0059, ..Job::dc(vec![]) }, "Z").unwrap(), 0.0059);
}

#[test]
fn index_values_below_the_pin_capacitance_leave_the_grid() {
    let mut plan = buffer_plan(vec![0.0032537, 0.0059072, 0.128191]);
    plan.take_own(vec![("Z".into(), 0.0041)]);
    assert_eq!(plan.arcs[0].loads, vec![0.0041, 0.0059072, 0.128191]);
    assert!(plan.hidden.iter().all(|h| h.load == 0.0041) && plan.arcs.iter().all(|a| a.hidden_load == 0.0041));

    // a capacitance below every index value changes nothing
    let mut plan = buffer_plan(vec![0.0032537, 0.0059072, 0.128191]);
    plan.take_own(vec![("Z".into(), 0.0026)]);
    assert_eq!(plan.arcs[0].loads, vec![0.0032537, 0.0059072, 0.128191]);
    assert_eq!(plan.own, vec![("Z".to_string(), 0.0026)]);
}

#[test]
fn a_job_sees_the_output_driven_and_its_level_from_the_functions() {
    let mut plan = buffer_plan(vec![0.0032537, 0.128191]);
    plan.own = vec![("Z".into(), 0.0026)];
    let te_b = three_state_output(&plan, "TE_B", &side(&[("A", true)])).unwrap();
    assert_eq!((te_b.driven, te_b.high, te_b.own), ([true, false], [true, true], 0.0026));
    let a = three_state_output(&plan, "A", &side(&[("TE_B", false)])).unwrap();
    assert_eq!((a.driven, a.high), ([true, true], [false, true]));
    let held = three_state_output(&plan, "A", &side(&[("TE_B", true)])).unwrap();
    assert_eq!(held.driven, [false, false]);
}

fn edge(input_rise: bool, output: Option<(bool, f64, f64)>, measure: f64, stream: f64) -> EdgeRecord {
    EdgeRecord {
        input_rise,
        outputs: output.map(|(rise, delay, transition)| vec![("Z".to_string(), rise, delay, transition)]).unwrap_or_default(),
        energy_measure: measure,
        energy_stream: stream,
        ..Default::default()
    }
}

#[test]
fn an_enable_point_leaves_out_the_pins_own_energy_of_the_same_edge() {
    let plan = buffer_plan(vec![0.0032537, 0.128191]);
    let mut session = crate::fixtures::session("three_state", Path::new("target/three_state_tests"), true);
    let (slew, load) = (0.01, 0.128191);
    let record = |edges: Vec<EdgeRecord>| Record { edges, ..Default::default() };
    // A = 1: the enable (TE_B falling) drives Z up, the disable leaves it from 1
    session.records.insert(
        key("plain", "ebufn", "TE_B", "Z", &side(&[("A", true)]), slew, load),
        record(vec![edge(false, Some((true, 0.30, 0.40)), 0.050, 0.051), edge(true, Some((false, 0.06, 0.0)), -0.002, -0.002)]),
    );
    session.records.insert(
        key("plain", "ebufn", "TE_B", "Z", &side(&[("A", false)]), slew, load),
        record(vec![edge(false, Some((false, 0.20, 0.10)), 0.030, 0.031), edge(true, Some((true, 0.05, 0.0)), -0.001, -0.001)]),
    );
    for (a, own) in [(true, 0.004), (false, 0.003)] {
        session.records.insert(
            key("plain", "ebufn", "TE_B", "", &side(&[("A", a)]), slew, 0.0032537),
            record(vec![edge(true, None, 0.009, 0.009), edge(false, None, own, own + 0.0005)]),
        );
    }
    fn states(arc: &ArcPlan) -> Vec<&ArcState> {
        arc.states.iter().collect()
    }
    let enable = &plan.arcs[1];
    let point = arc_point_of(&session, "plain", "ebufn", enable, &states(enable), slew, load).unwrap();
    assert_eq!((point.rise_delay, point.fall_delay, point.rise_transition, point.fall_transition), (0.30, 0.20, 0.40, 0.10));
    assert!((point.rise_energy - 0.046).abs() < 1e-12 && (point.rise_energy_stream - 0.0465).abs() < 1e-12, "{point:?}");
    assert!((point.fall_energy - 0.027).abs() < 1e-12 && (point.fall_energy_stream - 0.0275).abs() < 1e-12, "{point:?}");

    // one state alone gives its own output edge and NaN for the other
    let one = arc_point_of(&session, "plain", "ebufn", enable, &[&enable.states.iter().find(|s| s.side == side(&[("A", true)])).unwrap().clone()], slew, load).unwrap();
    assert!(one.rise_energy.is_finite() && one.fall_energy.is_nan());

    // the disable point: 0 to Z is its rise, its transitions are zero and it has no energy
    let disable = &plan.arcs[2];
    let point = arc_point_of(&session, "plain", "ebufn", disable, &states(disable), slew, load).unwrap();
    assert_eq!((point.rise_delay, point.fall_delay, point.rise_transition, point.fall_transition), (0.05, 0.06, 0.0, 0.0));
    assert_eq!((point.rise_energy, point.fall_energy), (0.0, 0.0));

    // an enable point whose share is missing fails
    session.records.remove(&key("plain", "ebufn", "TE_B", "", &side(&[("A", false)]), slew, 0.0032537));
    assert!(arc_point_of(&session, "plain", "ebufn", enable, &states(enable), slew, load).is_none());
}

fn table(template: &str, index_2: Vec<f64>, values: Vec<f64>) -> Option<Table> {
    Some(Table { template: template.into(), index_1: vec![0.01, 1.5], index_2, values })
}

#[test]
fn the_kit_three_state_power_is_read_at_its_load_plus_its_pin_and_loses_half_its_cv2() {
    let power = |when: &str, rise: Vec<f64>| Power {
        related_pin: Some("TE_B".into()),
        when: Some(when.into()),
        rise_power: table("power_outputs_1", vec![0.0005, 0.1], rise.clone()),
        fall_power: table("power_outputs_1", vec![0.0005, 0.1], rise.iter().map(|v| v * 2.0).collect()),
    };
    let kit_z = Pin {
        name: "Z".into(),
        direction: "output".into(),
        three_state: Some("(TE_B)".into()),
        capacitance: Some(0.0025),
        power: vec![power("!A", vec![0.011, 0.012, 0.013, 0.014]), power("A", vec![0.021, 0.022, 0.023, 0.024])],
        ..Default::default()
    };
    let te_b = Pin { name: "TE_B".into(), direction: "input".into(), ..Default::default() };
    let kit = Cell { name: "ebufn".into(), pins: vec![te_b.clone(), kit_z], ..Default::default() };
    let ours_z = Pin {
        name: "Z".into(),
        direction: "output".into(),
        power: vec![Power {
            related_pin: Some("TE_B".into()),
            when: Some("A".into()),
            rise_power: table("power_outputs_1", vec![0.003, 0.1025], vec![0.031, 0.032, 0.033, 0.034]),
            fall_power: None,
        }],
        ..Default::default()
    };
    let share = Power { related_pin: None, when: Some("A".into()), rise_power: None, fall_power: Some(Table { template: "power_inputs_1".into(), index_1: vec![0.01, 1.5], index_2: vec![], values: vec![0.005, 0.006] }) };
    let ours_te_b = Pin { power: vec![share], ..te_b.clone() };
    let ours = Cell { name: "ebufn".into(), pins: vec![ours_te_b, ours_z], ..Default::default() };
    let plan = buffer_plan(vec![0.003, 0.1025]);
    let comparison = compare_with_kit(&kit, &ours, &plan.arcs, 1e3, 1e3, 1.8);
    assert_eq!(comparison.entries.len(), 4, "{:?}", comparison.unmatched);
    // the when A group meets the kit's when A group, not the first of the pin, and is read at
    // 0.5 fF + 2.5 fF with TE_B's own fall_power when A added; the kit loses
    // 0.5 * 2.5 fF * 1.8 V^2 = 4.05 fJ
    let first = comparison.entries.iter().find(|e| e.slew == 0.01 && (e.load - 0.003).abs() < 1e-12).unwrap();
    assert!((first.ours - 36.0).abs() < 1e-9, "{first:?}");
    assert!((first.kit - (21.0 - 4.05)).abs() < 1e-9, "{first:?}");
    let last = comparison.entries.iter().find(|e| e.slew == 1.5 && (e.load - 0.1025).abs() < 1e-12).unwrap();
    assert!((last.ours - 40.0).abs() < 1e-9 && (last.kit - (24.0 - 4.05)).abs() < 1e-9, "{last:?}");

    // without the enable pin's group the entries are left out with the reason
    let bare = Cell { pins: vec![Pin { name: "TE_B".into(), direction: "input".into(), ..Default::default() }, ours.pins[1].clone()], ..ours.clone() };
    let comparison = compare_with_kit(&kit, &bare, &plan.arcs, 1e3, 1e3, 1.8);
    assert!(comparison.entries.is_empty());
    assert!(comparison.unmatched.iter().any(|u| u.contains("no internal_power group when A")), "{:?}", comparison.unmatched);
}

#[test]
fn a_timing_group_is_read_by_its_timing_type() {
    assert!(ArcKind::Combinational.writes("combinational") && ArcKind::Combinational.writes(""));
    assert!(ArcKind::Enable.writes("three_state_enable") && !ArcKind::Enable.writes("three_state_disable"));
    assert!(ArcKind::Disable.writes("three_state_disable") && !ArcKind::Disable.writes("three_state_enable"));
    assert!(!ArcKind::Enable.writes("") && !ArcKind::Disable.writes("combinational"));
}

#[test]
#[should_panic(expected = "TE_B")]
fn a_job_state_that_misses_an_input_of_the_three_state_expression_stops_the_planner() {
    let plan = buffer_plan(vec![0.0032537, 0.128191]);
    three_state_output(&plan, "A", &[]);
}
