use std::path::{Path, PathBuf};

use zapcorn::characterise::options::CellList;
use zapcorn::check::independent::{
    self, Disable, Edge, Kind, Levels, Method, Simulation, Start, Sweep, ThreeState, Transient, BIAS_STEPS, VDD,
};
use zapcorn::kit::model::Thresholds;

const CELL: &str = "sky130_fd_sc_hd__inv_1";
const LOAD_PF: f64 = 0.05;

/// The kit's root, its cell netlist and the ports of `cell` in it.
fn kit_cell(cell: &str) -> (PathBuf, PathBuf, Vec<String>) {
    let kit = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the kit"));
    let netlist = kit.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let text = std::fs::read_to_string(&netlist).expect("the kit's cell netlist");
    let ports = zapcorn::kit::parse_subckt(&text, cell).unwrap().ports;
    (kit, netlist, ports)
}

#[test]
fn an_inverter_edge_through_the_ngspice_program() {
    let (kit, netlist, ports) = kit_cell(CELL);

    let levels = thresholds();
    let full_ramp = levels.full_ramp(0.05, Edge::Fall, VDD);
    let spec = Transient {
        title: "independent deck: plain sky130_fd_sc_hd__inv_1 A fall".into(),
        cell: CELL.into(),
        models: kit.join("sky130A/libs.tech/combined/sky130.lib.spice"),
        netlist,
        ports,
        pin: "A".into(),
        output: "Y".into(),
        side: vec![],
        edge: Edge::Fall,
        from: Start::Cycle,
        full_ramp,
        hold: 3e-9,
        load_pf: Some(LOAD_PF),
        other_outputs: vec![],
        method: Method::Gear,
        levels,
        measure: true,
        data: "inv.dat".into(),
    };
    let result = simulate("independent_deck", "inv", &spec);
    assert_eq!(result.output_edge, Some(Edge::Rise));
    assert!(result.window.closed, "{result:?}");
    // a rising output draws C*VDD^2 from the supply and the written energy leaves out half of it; the
    // short-circuit and internal charge of inv_1 stay under 10 fJ at this slew
    let half = 0.5 * LOAD_PF * VDD * VDD * 1e3;
    assert!(
        result.energy_fj > half && result.energy_fj < half + 10.0,
        "{} fJ against {half} fJ",
        result.energy_fj
    );
    let delay = result.delay_ps.unwrap();
    assert!(delay > 50.0 && delay < 1000.0, "{delay} ps");
}

#[test]
fn a_full_adder_edge_of_both_outputs_through_the_ngspice_program() {
    let cell = "sky130_fd_sc_hd__fa_1";
    let (kit, netlist, ports) = kit_cell(cell);

    // A rising with B=0 and CIN=1 takes SUM low and COUT high; COUT carries the heavy load here
    let levels = thresholds();
    let full_ramp = levels.full_ramp(0.1, Edge::Rise, VDD);
    let (sum_load, cout_load) = (0.0005, 0.05);
    let spec = Transient {
        title: "independent deck: plain sky130_fd_sc_hd__fa_1 A rise with B=0,CIN=1".into(),
        cell: cell.into(),
        models: kit.join("sky130A/libs.tech/combined/sky130.lib.spice"),
        netlist,
        ports,
        pin: "A".into(),
        output: "SUM".into(),
        side: vec![("B".into(), false), ("CIN".into(), true)],
        edge: Edge::Rise,
        from: Start::Cycle,
        full_ramp,
        hold: 3e-9,
        load_pf: Some(sum_load),
        other_outputs: vec![("COUT".into(), cout_load)],
        method: Method::Gear,
        levels,
        measure: true,
        data: "adder.dat".into(),
    };
    let result = simulate("independent_adder", "adder", &spec);
    assert_eq!(result.output_edge, Some(Edge::Fall));
    assert_eq!(result.toggled, ["SUM", "COUT"]);
    assert!(result.window.closed, "{result:?}");
    // the rising COUT stores C*VDD^2 of the supply energy, each group has half of the rest, and the
    // falling SUM's group gives up its own half of C*VDD^2; with COUT's group and both load halves
    // the supply energy comes back
    let supply = result.window.energy_fj(VDD);
    let own = supply - cout_load * VDD * VDD * 1e3;
    assert!(own > 0.0 && own < 40.0, "{own} fJ of the cell's own against {supply} fJ from the supply");
    let sum_group = own / 2.0 - 0.5 * sum_load * VDD * VDD * 1e3;
    assert!((result.energy_fj - sum_group).abs() < 1e-9 * supply, "{result:?}");
    let cout_group = own / 2.0 + 0.5 * cout_load * VDD * VDD * 1e3;
    let load_halves = 0.5 * (sum_load + cout_load) * VDD * VDD * 1e3;
    assert!((result.energy_fj + cout_group + load_halves - supply).abs() < 1e-9 * supply, "{result:?}");
}

#[test]
fn an_ebufn_2_edge_that_leaves_z_floating_through_the_ngspice_program() {
    let cell = "sky130_fd_sc_hd__ebufn_2";
    let (kit, netlist, ports) = kit_cell(cell);

    // TE_B rising with A high, after a preconditioning fall that drives Z high. The measured rise turns
    // the driver off, and the deck places the smallest index less the kit's 2.754 fF of Z.
    let levels = thresholds();
    let full_ramp = levels.full_ramp(0.122474, Edge::Rise, VDD);
    let spec = Transient {
        title: "independent deck: plain sky130_fd_sc_hd__ebufn_2 TE_B rise with A=1".into(),
        cell: cell.into(),
        models: kit.join("sky130A/libs.tech/combined/sky130.lib.spice"),
        netlist: netlist.clone(),
        ports: ports.clone(),
        pin: "TE_B".into(),
        output: "Z".into(),
        side: vec![("A".into(), true)],
        edge: Edge::Rise,
        from: Start::Cycle,
        full_ramp,
        hold: 3e-9,
        load_pf: Some(0.0032537),
        other_outputs: vec![],
        method: Method::Gear,
        levels,
        measure: false,
        data: "ebufn.dat".into(),
    };
    let off = ThreeState {
        pin_pf: 0.002754,
        undriven_before: false,
        undriven_after: true,
    };
    let result = simulate_output("independent_ebufn", "ebufn", &spec, Some(&off));
    assert_eq!((result.output_edge, result.rail), (None, None));
    assert!(result.toggled.is_empty());
    assert!(result.window.closed, "{result:?}");

    // Z with the driver off, where A decides which inner node of the output stack Z reaches
    for (a, low_bias_larger) in [(false, true), (true, false)] {
        let sweep = Sweep {
            title: format!("independent admittance deck: plain {cell} Z with A={},TE_B=1", u8::from(a)),
            cell: cell.into(),
            models: kit.join("sky130A/libs.tech/combined/sky130.lib.spice"),
            netlist: netlist.clone(),
            ports: ports.clone(),
            pin: "Z".into(),
            side: vec![("A".into(), a), ("TE_B".into(), true)],
            output: None,
            other_outputs: vec![],
        };
        let figures = sweep_in("independent_ebufn_sweep", &format!("z_a{}", u8::from(a)), &sweep);
        let (low, high) = (figures.capacitance_ff[0], figures.capacitance_ff[BIAS_STEPS - 1]);
        assert!(figures.mean_ff > 0.0 && figures.output_levels.is_none(), "{figures:?}");
        // with A low the NMOS pair is on while Z is low and joins Z to the node above the off NMOS
        // switch, and with A high the PMOS pair does the same while Z is high
        assert_eq!(low > high, low_bias_larger, "A={a}: {low} fF at 0 V, {high} fF at VDD");
    }
}

#[test]
fn an_ebufn_2_disable_through_the_ngspice_program() {
    let cell = "sky130_fd_sc_hd__ebufn_2";
    let (kit, netlist, ports) = kit_cell(cell);

    // TE_B rising at 1.5 ns; the capacitors are the kit's delay indices 5.9 and 128 fF less its 2.754 fF of Z
    let levels = thresholds();
    let spec = |a: bool, capacitor_pf: f64| Disable {
        title: format!("independent disable deck: plain {cell} TE_B rise with A={}", u8::from(a)),
        cell: cell.into(),
        models: kit.join("sky130A/libs.tech/combined/sky130.lib.spice"),
        netlist: netlist.clone(),
        ports: ports.clone(),
        pin: "TE_B".into(),
        output: "Z".into(),
        side: vec![("A".into(), a)],
        edge: Edge::Rise,
        driven_high: a,
        full_ramp: levels.full_ramp(1.5, Edge::Rise, VDD),
        capacitor_pf,
        other_outputs: vec![],
        levels: levels.clone(),
        data: "disable.dat".into(),
    };
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("independent_disable");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    let cases = [(true, 0.0031532), (true, 0.125437), (false, 0.0031532)];
    let specs: Vec<Disable> = cases
        .iter()
        .enumerate()
        .map(|(index, &(a, capacitor))| Disable {
            data: format!("d{index}.dat"),
            ..spec(a, capacitor)
        })
        .collect();
    let simulations: Vec<Simulation> = (0..specs.len())
        .map(|index| {
            std::fs::write(folder.join(format!("d{index}.sp")), independent::disable_deck(&specs[index])).unwrap();
            Simulation {
                folder: folder.clone(),
                deck: format!("d{index}.sp"),
                log: format!("d{index}.log"),
                errors: format!("d{index}.err"),
            }
        })
        .collect();
    let outcomes = independent::simulate(&PathBuf::from("ngspice"), &simulations, 2);
    let results: Vec<independent::DisableResult> = specs
        .iter()
        .enumerate()
        .map(|(index, spec)| {
            outcomes[index].as_ref().unwrap_or_else(|error| panic!("ngspice -b d{index}.sp: {error}"));
            let log = std::fs::read_to_string(folder.join(format!("d{index}.log"))).unwrap();
            let data = std::fs::read_to_string(folder.join(&spec.data)).unwrap();
            independent::read_disable(spec, &log, &data).unwrap()
        })
        .collect();

    // the pull sinks the current of a high Z and sources that of a low one, and holds Z within 1 mV
    let (high, heavy, low) = (&results[0], &results[1], &results[2]);
    assert!(high.release.on_current > 10e-6 && low.release.on_current < -10e-6, "{results:?}");
    assert!(high.held.abs() < 1e-3 && (VDD - low.held).abs() < 1e-3, "{results:?}");
    // a slow edge releases the high Z before the input's 50 % point and the low Z after it, and against
    // the 1 S pull the load moves the delay by less than 1 ps
    assert!(high.release.delay_ps < 0.0 && low.release.delay_ps > 0.0, "{results:?}");
    assert!((high.release.delay_ps - heavy.release.delay_ps).abs() < 1.0, "{results:?}");
}

#[test]
fn a_nor4b_4_rise_is_slower_from_the_dc_point_through_the_ngspice_program() {
    let cell = "sky130_fd_sc_hd__nor4b_4";
    let (kit, netlist, ports) = kit_cell(cell);

    // A falling with B=C=0 and D_N=1 at 1.0993 ns and 0.64 fF, as case 1
    let levels = thresholds();
    let full_ramp = levels.full_ramp(1.0993, Edge::Fall, VDD);
    let spec = |from: Start| Transient {
        title: format!("independent deck: plain {cell} A fall with B=0,C=0,D_N=1 from the {} start", from.name()),
        cell: cell.into(),
        models: kit.join("sky130A/libs.tech/combined/sky130.lib.spice"),
        netlist: netlist.clone(),
        ports: ports.clone(),
        pin: "A".into(),
        output: "Y".into(),
        side: vec![("B".into(), false), ("C".into(), false), ("D_N".into(), true)],
        edge: Edge::Fall,
        from,
        full_ramp,
        hold: full_ramp + 5e-9,
        load_pf: Some(0.00064),
        other_outputs: vec![],
        method: Method::Gear,
        levels: levels.clone(),
        measure: true,
        data: format!("{}.dat", from.name()),
    };
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("independent_nor4b_starts");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    let specs = [spec(Start::Cycle), spec(Start::Dc)];
    let simulations: Vec<Simulation> = specs
        .iter()
        .map(|spec| {
            let stem = spec.from.name();
            std::fs::write(folder.join(format!("{stem}.sp")), independent::transient_deck(spec)).unwrap();
            Simulation {
                folder: folder.clone(),
                deck: format!("{stem}.sp"),
                log: format!("{stem}.log"),
                errors: format!("{stem}.err"),
            }
        })
        .collect();
    let outcomes = independent::simulate(&PathBuf::from("ngspice"), &simulations, 2);
    let delays: Vec<f64> = specs
        .iter()
        .zip(&outcomes)
        .map(|(spec, outcome)| {
            let stem = spec.from.name();
            outcome.as_ref().unwrap_or_else(|error| panic!("ngspice -b {stem}.sp: {error}"));
            let log = std::fs::read_to_string(folder.join(format!("{stem}.log"))).unwrap();
            let data = std::fs::read_to_string(folder.join(&spec.data)).unwrap();
            let result = independent::read_transient(spec, &log, &data).unwrap();
            assert_eq!(result.output_edge, Some(Edge::Rise), "{stem}: {result:?}");
            result.delay_ps.unwrap()
        })
        .collect();
    let (cycle, dc) = (delays[0], delays[1]);
    assert!(dc > 1.03 * cycle, "{dc} ps from the DC point against {cycle} ps after a cycle");
}

/// Runs one admittance deck with the ngspice program in a fresh folder and reads its result.
fn sweep_in(folder: &str, stem: &str, spec: &Sweep) -> independent::SweepResult {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    std::fs::write(folder.join(format!("{stem}.sp")), independent::sweep_deck(spec)).unwrap();
    let simulation = Simulation {
        folder: folder.clone(),
        deck: format!("{stem}.sp").into(),
        log: format!("{stem}.log").into(),
        errors: format!("{stem}.err").into(),
    };
    let outcome = independent::simulate(&PathBuf::from("ngspice"), &[simulation], 1);
    outcome[0].as_ref().unwrap_or_else(|error| panic!("ngspice -b {stem}.sp: {error}"));
    let log = std::fs::read_to_string(folder.join(format!("{stem}.log"))).unwrap();
    independent::read_sweep(&log, false).unwrap()
}

/// Runs one deck with the ngspice program in a fresh folder and reads its result.
fn simulate(folder: &str, stem: &str, spec: &Transient) -> independent::EdgeResult {
    simulate_output(folder, stem, spec, None)
}

fn simulate_output(folder: &str, stem: &str, spec: &Transient, output: Option<&ThreeState>) -> independent::EdgeResult {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(folder);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    let deck = match output {
        Some(output) => independent::three_state_deck(spec, output),
        None => independent::transient_deck(spec),
    };
    std::fs::write(folder.join(format!("{stem}.sp")), deck).unwrap();
    let simulation = Simulation {
        folder: folder.clone(),
        deck: format!("{stem}.sp").into(),
        log: format!("{stem}.log").into(),
        errors: format!("{stem}.err").into(),
    };
    let outcome = independent::simulate(&PathBuf::from("ngspice"), &[simulation], 1);
    outcome[0].as_ref().unwrap_or_else(|error| panic!("ngspice -b {stem}.sp: {error}"));
    let log = std::fs::read_to_string(folder.join(format!("{stem}.log"))).unwrap();
    let data = std::fs::read_to_string(folder.join(format!("{stem}.dat"))).unwrap();
    match output {
        Some(output) => independent::read_three_state(spec, output, &log, &data).unwrap(),
        None => independent::read_transient(spec, &log, &data).unwrap(),
    }
}

fn thresholds() -> Levels {
    let thresholds = Thresholds {
        input_rise_pct: 50.0,
        input_fall_pct: 50.0,
        output_rise_pct: 50.0,
        output_fall_pct: 50.0,
        slew_lower_rise_pct: 20.0,
        slew_lower_fall_pct: 20.0,
        slew_upper_rise_pct: 80.0,
        slew_upper_fall_pct: 80.0,
        slew_derate: 1.0,
    };
    Levels::from_thresholds(&thresholds, VDD).unwrap()
}

#[test]
fn the_ci_cases_are_the_sample_part_of_the_full_set() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let sample = CellList::read(root).unwrap().sample_pairs();
    let read = |name: &str| independent::read_cases(&root.join("tests/cases").join(name)).unwrap();
    let full = read("independent.toml");
    let ci = read("independent_ci.toml");
    if let Err(error) = independent::check_sample_cases(&ci, &full, &sample) {
        panic!("independent_ci.toml: {error:#}");
    }

    for name in ["case 1 at 1.5 ns", "case 1 at 1.0993 ns", "case 2"] {
        assert!(ci.points.iter().any(|point| point.name == name), "{name}");
    }
    let mux = |kind: fn(&Kind) -> bool| {
        ci.points
            .iter()
            .any(|point| point.view == "extracted" && point.cell == "sky130_fd_sc_hd__mux2i_2" && kind(&point.kind))
    };
    assert!(mux(|kind| *kind == Kind::Output));
    assert!(mux(|kind| matches!(kind, Kind::Hidden { .. })));

    // the fault entry runs this file against the libraries of the CI run
    let fault = read("independent_fault.toml");
    assert_eq!(independent::outside_sample(&fault, &sample), Vec::<String>::new());
    let outputs: Vec<&str> = fault
        .points
        .iter()
        .filter(|point| point.kind == Kind::Output)
        .map(|point| point.name.as_str())
        .collect();
    assert_eq!(outputs, ["case 2"]);
    let case_2 = |cases: &independent::Cases| cases.points.iter().find(|point| point.name == "case 2").cloned();
    assert_eq!(case_2(&fault), case_2(&full));
}
