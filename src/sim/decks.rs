use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};
use std::path::PathBuf;

pub const CELL_TEMPLATE: &str = include_str!("../../templates/cell.sp");
/// Tolerances of every transient, the signoff option line's.
pub const TRANSIENT_TOLERANCES: &str = "reltol=1e-3 abstol=1.8e-09";
/// Tolerances of the operating points that give the DC leakage, tight enough for picoamperes.
pub const LEAKAGE_TOLERANCES: &str = "reltol=1e-6 abstol=1e-15";

/// One loaded circuit: a model set, a view and a cell.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Circuit {
    pub view: String,
    pub corner: String,
    pub cell: String,
    pub vdd: f64,
    pub temp: f64,
    /// model lines, such as a .lib line into the kit's sky130.lib.spice
    pub models: Vec<String>,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// outputs with a three-state driver, which get a pull element
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub three_state: Vec<String>,
}

pub fn node(port: &str) -> String {
    port.to_ascii_lowercase()
}

pub fn source(pin: &str) -> String {
    format!("v{}", node(pin))
}

pub fn load(pin: &str) -> String {
    format!("cload_{}", node(pin))
}

/// Source whose value is the conductance (S) of the pull element on a three-state output.
pub fn pull_conductance(pin: &str) -> String {
    format!("vgpull_{}", node(pin))
}

/// Source whose value is the voltage that the pull element draws the output towards.
pub fn pull_target(pin: &str) -> String {
    format!("vtpull_{}", node(pin))
}

/// Zero-volt source in series with the pull element, whose current is the pull's.
pub fn pull_sense(pin: &str) -> String {
    format!("vsense_{}", node(pin))
}

/// A current i = g*(v(pin) - target) from the pin, with g and the target given by two sources.
/// With g at zero it is open, with a large g it drives the pin to the target, and with a small g
/// it is a resistive pull.
fn pull_lines(pin: &str) -> Vec<String> {
    let n = node(pin);
    vec![
        format!("{} {n} pull_{n} 0", pull_sense(pin)),
        format!("bpull_{n} pull_{n} 0 i=v(gpull_{n})*(v(pull_{n})-v(tpull_{n}))"),
        format!("{} gpull_{n} 0 pwl(0 0 1 0)", pull_conductance(pin)),
        format!("{} tpull_{n} 0 pwl(0 0 1 0)", pull_target(pin)),
    ]
}

pub fn render(template: &str, circuit: &Circuit) -> Result<String> {
    for supply in ["VPWR", "VGND", "VPB", "VNB"] {
        if !circuit.ports.iter().any(|p| p == supply) {
            bail!("{} has no port {supply}", circuit.cell);
        }
    }
    for pin in circuit.inputs.iter().chain(&circuit.outputs) {
        if !circuit.ports.iter().any(|p| p == pin) {
            bail!("{} has no port {pin} in its netlist", circuit.cell);
        }
    }
    for pin in &circuit.three_state {
        if !circuit.outputs.contains(pin) {
            bail!("{}: three-state pin {pin} is not an output", circuit.cell);
        }
    }
    let nodes: Vec<String> = circuit.ports.iter().map(|p| node(p)).collect();
    let inputs: Vec<String> = circuit
        .inputs
        .iter()
        .map(|pin| format!("{} {} 0 pwl(0 0 1 0)", source(pin), node(pin)))
        .collect();
    let mut loads: Vec<String> = circuit
        .outputs
        .iter()
        .map(|pin| format!("{} {} 0 1f", load(pin), node(pin)))
        .collect();
    for pin in &circuit.three_state {
        loads.extend(pull_lines(pin));
    }
    let values = [
        ("view", circuit.view.clone()),
        ("cell", circuit.cell.clone()),
        ("corner", circuit.corner.clone()),
        ("vdd", format!("{}", circuit.vdd)),
        ("temp", format!("{}", circuit.temp)),
        ("models", circuit.models.join("\n")),
        ("netlist", circuit.netlist.display().to_string()),
        ("nodes", nodes.join(" ")),
        ("inputs", inputs.join("\n")),
        ("loads", loads.join("\n")),
        ("tolerances", TRANSIENT_TOLERANCES.to_string()),
    ];
    let mut text = template.to_string();
    for (key, value) in values {
        text = text.replace(&format!("{{{key}}}"), &value);
    }
    if let Some(start) = text.find('{') {
        let rest = &text[start..];
        let end = rest.find('}').map_or(rest.len(), |e| e + 1);
        bail!("template keeps an unknown placeholder {}", &rest[..end]);
    }
    Ok(text)
}

/// ngspice vector form of a piecewise-linear source, for `alter @v[pwl] = [...]`.
pub fn pwl_vector(points: &[(f64, f64)]) -> String {
    let body: Vec<String> = points.iter().map(|(t, v)| format!("{t:e} {v}")).collect();
    format!("[ {} ]", body.join(" "))
}

/// A level held from time zero.
pub fn constant(level: f64) -> Vec<(f64, f64)> {
    vec![(0.0, level), (1.0, level)]
}

/// Start times (s) of the preconditioning fall and the measured rise and fall of `edge_sequence`.
pub fn edge_starts(lead: f64, period: f64) -> [f64; 3] {
    [lead, lead + period, lead + 2.0 * period]
}

/// Input of a three-state arc: it starts at the level that enables the driver, disables it to
/// precondition, enables it (measured) and disables it again (measured), one period apart.
pub fn three_state_sequence(enable_level: f64, disable_level: f64, lead: f64, period: f64, full: f64) -> Vec<(f64, f64)> {
    let [precondition, enable, disable] = edge_starts(lead, period);
    vec![
        (0.0, enable_level),
        (precondition, enable_level),
        (precondition + full, disable_level),
        (enable, disable_level),
        (enable + full, enable_level),
        (disable, enable_level),
        (disable + full, disable_level),
        (disable + 1.0, disable_level),
    ]
}

/// One edge from `from` to `to` that starts at `lead` and lasts `full` (s), the level before it
/// held from time zero, so the transient starts at the DC point of that level.
pub fn one_edge(from: f64, to: f64, lead: f64, full: f64) -> Vec<(f64, f64)> {
    vec![(0.0, from), (lead, from), (lead + full, to), (lead + full + 1.0, to)]
}

/// The input starts high and falls, so that the measured rise and fall that follow one period
/// apart each come after the opposite edge. Every ramp lasts `full` (s).
pub fn edge_sequence(vdd: f64, lead: f64, period: f64, full: f64) -> Vec<(f64, f64)> {
    let [precondition, rise, fall] = edge_starts(lead, period);
    vec![
        (0.0, vdd),
        (precondition, vdd),
        (precondition + full, 0.0),
        (rise, 0.0),
        (rise + full, vdd),
        (fall, vdd),
        (fall + full, 0.0),
        (fall + 1.0, 0.0),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    fn circuit() -> Circuit {
        Circuit {
            view: "plain".into(),
            corner: "tt".into(),
            cell: "test_inv".into(),
            vdd: 1.8,
            temp: 25.0,
            models: vec![".lib \"models.lib\" tt".into()],
            netlist: PathBuf::from("cell.spice"),
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
            three_state: vec![],
        }
    }

    #[test]
    fn renders_every_placeholder() {
        let text = render(CELL_TEMPLATE, &circuit()).unwrap();
        assert!(text.starts_with("* zapcorn plain test_inv"));
        assert!(text.contains("xdut a vgnd vnb vpb vpwr y test_inv"));
        assert!(text.contains("va a 0 pwl(0 0 1 0)"));
        assert!(text.contains("cload_y y 0 1f"));
        assert!(text.contains(TRANSIENT_TOLERANCES));
        assert!(!text.contains('{'));
    }

    #[test]
    fn a_three_state_output_gets_its_pull_and_others_none() {
        let plain = render(CELL_TEMPLATE, &circuit()).unwrap();
        assert!(!plain.contains("pull"));
        let mut buffer = circuit();
        buffer.three_state = vec!["Y".into()];
        let text = render(CELL_TEMPLATE, &buffer).unwrap();
        assert!(text.contains("vsense_y y pull_y 0"), "{text}");
        assert!(text.contains("bpull_y pull_y 0 i=v(gpull_y)*(v(pull_y)-v(tpull_y))"), "{text}");
        assert!(text.contains("vgpull_y gpull_y 0 pwl(0 0 1 0)") && text.contains("vtpull_y tpull_y 0 pwl(0 0 1 0)"), "{text}");
        buffer.three_state = vec!["A".into()];
        assert!(render(CELL_TEMPLATE, &buffer).unwrap_err().to_string().contains("not an output"));
    }

    #[test]
    fn unknown_placeholder_fails() {
        assert!(render("{cell} {nosuch}", &circuit()).is_err());
    }

    #[test]
    fn missing_port_fails() {
        let mut bad = circuit();
        bad.inputs.push("B".into());
        assert!(render(CELL_TEMPLATE, &bad).is_err());
        let mut bad = circuit();
        bad.ports.retain(|p| p != "VPB");
        assert!(render(CELL_TEMPLATE, &bad).is_err());
    }

    #[test]
    fn one_edge_holds_its_start_level_from_time_zero() {
        let points = one_edge(0.0, 1.8, 5e-11, 5e-10);
        assert_eq!(points[0], (0.0, 0.0));
        assert_eq!(points[1], (5e-11, 0.0));
        assert!((points[2].0 - 5.5e-10).abs() < 1e-20 && points[2].1 == 1.8, "{points:?}");
        assert!(points[3].0 > 1.0 && points[3].1 == 1.8, "{points:?}");
        let falling = one_edge(1.8, 0.0, 5e-11, 5e-10);
        assert_eq!((falling[0].1, falling[3].1), (1.8, 0.0));
        assert!(points.windows(2).all(|pair| pair[1].0 > pair[0].0));
    }

    #[test]
    fn every_measured_edge_follows_the_opposite_edge() {
        let points = edge_sequence(1.8, 5e-11, 2e-9, 5e-10);
        let expected = [(0.0, 1.8), (5e-11, 1.8), (5.5e-10, 0.0), (2.05e-9, 0.0), (2.55e-9, 1.8), (4.05e-9, 1.8), (4.55e-9, 0.0)];
        for ((time, level), (want_time, want_level)) in points.iter().zip(expected) {
            assert!((time - want_time).abs() < 1e-20 && *level == want_level, "{points:?}");
        }
        let starts = edge_starts(5e-11, 2e-9);
        assert!((starts[1] - 2.05e-9).abs() < 1e-20 && (starts[2] - 4.05e-9).abs() < 1e-20, "{starts:?}");
        assert!(points.windows(2).all(|pair| pair[1].0 > pair[0].0));
    }
}
