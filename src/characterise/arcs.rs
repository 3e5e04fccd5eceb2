use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, bail, Result};

use crate::kit::logic::Expr;

// exhaustive enumeration, so the pin count is bounded
const MAX_INPUTS: usize = 16;

/// How an input edge reaches an output: through its function, or by enabling or disabling a
/// three-state driver.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash)]
pub enum ArcKind {
    #[default]
    Combinational,
    Enable,
    Disable,
}

impl ArcKind {
    pub fn timing_type(self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::Enable => "three_state_enable",
            ArcKind::Disable => "three_state_disable",
        }
    }

    /// A timing group of this timing_type holds arcs of this kind; Liberty's default is combinational.
    pub fn writes(self, timing_type: &str) -> bool {
        timing_type == self.timing_type() || (self == ArcKind::Combinational && timing_type.is_empty())
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct ArcState {
    pub input: String,
    pub output: String,
    pub side: Vec<(String, bool)>,
    /// the output moves in the same direction as the input; for a three-state arc, the input
    /// edge that enables or disables is a rising one
    pub positive: bool,
    pub kind: ArcKind,
}

#[derive(Clone, Debug, PartialEq)]
pub struct HiddenState {
    pub input: String,
    pub side: Vec<(String, bool)>,
}

/// One single-input change with the outputs that toggle; `outputs` is empty for a hidden change.
#[derive(Clone, Debug, PartialEq)]
pub struct Event {
    pub input: String,
    pub side: Vec<(String, bool)>,
    pub outputs: Vec<String>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Arcs {
    pub timing: Vec<ArcState>,
    pub hidden: Vec<HiddenState>,
    pub events: Vec<Event>,
}

fn check_pins(inputs: &[String], outputs: &[(String, Expr)]) -> Result<()> {
    if inputs.len() > MAX_INPUTS {
        bail!(
            "cell has {} inputs, more than the {MAX_INPUTS} that can be enumerated",
            inputs.len()
        );
    }
    let mut seen = BTreeSet::new();
    for input in inputs {
        if !seen.insert(input.as_str()) {
            bail!("input pin {input} is listed twice");
        }
    }
    for (output, function) in outputs {
        if seen.contains(output.as_str()) {
            bail!("output pin {output} is also listed as an input");
        }
        for name in function.variables() {
            if !seen.contains(name.as_str()) {
                bail!("function of output {output} reads {name}, which is not an input pin");
            }
        }
    }
    Ok(())
}

pub fn enumerate(inputs: &[String], outputs: &[(String, Expr)]) -> Result<Arcs> {
    enumerate_three_state(inputs, outputs, &[])
}

/// Arcs of a cell whose outputs may be three-state: `three_state` gives, per output, the
/// expression under which it is undriven. An input that moves that expression gets an enable
/// and a disable arc in each side state, and a hidden-power state for the energy of the enable
/// circuit itself; an input edge while the output is undriven toggles nothing.
pub fn enumerate_three_state(inputs: &[String], outputs: &[(String, Expr)], three_state: &[(String, Expr)]) -> Result<Arcs> {
    check_pins(inputs, outputs)?;
    for (output, expr) in three_state {
        if !outputs.iter().any(|(name, _)| name == output) {
            bail!("three_state is given for {output}, which is not an output");
        }
        for name in expr.variables() {
            if !inputs.contains(&name) {
                bail!("three_state of output {output} reads {name}, which is not an input pin");
            }
        }
    }
    let mut arcs = Arcs::default();

    for input in inputs {
        let others: Vec<&String> = inputs.iter().filter(|name| *name != input).collect();
        let count = 1usize << others.len();

        // first side pin is the most significant bit
        for code in 0..count {
            let side: Vec<(String, bool)> = others
                .iter()
                .enumerate()
                .map(|(bit, name)| {
                    let shift = others.len() - 1 - bit;
                    ((*name).clone(), (code >> shift) & 1 == 1)
                })
                .collect();

            let mut values: BTreeMap<String, bool> = side.iter().cloned().collect();
            let mut toggled = Vec::new();
            let mut enables = false;
            for (output, function) in outputs {
                let off = three_state.iter().find(|(name, _)| name == output).map(|(_, expr)| expr);
                let undriven = |values: &BTreeMap<String, bool>| -> Result<bool> { off.map_or(Ok(false), |expr| expr.eval(values)) };
                values.insert(input.clone(), false);
                let (low, low_off) = (function.eval(&values)?, undriven(&values)?);
                values.insert(input.clone(), true);
                let (high, high_off) = (function.eval(&values)?, undriven(&values)?);
                if low_off != high_off {
                    enables = true;
                    for (kind, rising) in [(ArcKind::Enable, low_off), (ArcKind::Disable, high_off)] {
                        arcs.timing.push(ArcState { input: input.clone(), output: output.clone(), side: side.clone(), positive: rising, kind });
                    }
                } else if !low_off && low != high {
                    toggled.push(output.clone());
                    arcs.timing.push(ArcState {
                        input: input.clone(),
                        output: output.clone(),
                        side: side.clone(),
                        positive: high,
                        kind: ArcKind::Combinational,
                    });
                }
            }

            if toggled.is_empty() || enables {
                arcs.hidden.push(HiddenState {
                    input: input.clone(),
                    side: side.clone(),
                });
            }
            arcs.events.push(Event {
                input: input.clone(),
                side,
                outputs: toggled,
            });
        }
    }
    Ok(arcs)
}

pub fn timing_sense(states: &[&ArcState]) -> Result<&'static str> {
    let first = states
        .first()
        .ok_or_else(|| anyhow!("timing sense asked for an arc with no states"))?;
    for state in states {
        if state.input != first.input || state.output != first.output {
            bail!(
                "timing sense mixes arcs {} -> {} and {} -> {}",
                first.input,
                first.output,
                state.input,
                state.output
            );
        }
    }
    let positive = states.iter().any(|state| state.positive);
    let negative = states.iter().any(|state| !state.positive);
    Ok(match (positive, negative) {
        (true, false) => "positive_unate",
        (false, true) => "negative_unate",
        _ => "non_unate",
    })
}

/// Timing groups of one arc. A pin whose sensitizing states have both senses gets one group
/// of each sense, as the kit writes them, because a single non_unate group gives a rising and a
/// falling input the same cell_rise and a timed path through it is wrong by the difference.
/// The groups come negative_unate first, in the kit's order.
pub fn sense_groups<'a>(states: &'a [ArcState]) -> Result<Vec<(&'static str, Vec<&'a ArcState>)>> {
    let all: Vec<&ArcState> = states.iter().collect();
    timing_sense(&all)?;
    let mut groups = Vec::new();
    for (sense, positive) in [("negative_unate", false), ("positive_unate", true)] {
        let members: Vec<&ArcState> = states.iter().filter(|state| state.positive == positive).collect();
        if !members.is_empty() {
            groups.push((sense, members));
        }
    }
    Ok(groups)
}

/// The one side state that a written when string names, over the given pins in their order.
/// A when that holds in no state or in more than one, or that reads another pin, is refused.
pub fn state_of_when(when: &str, pins: &[String]) -> Result<Vec<(String, bool)>> {
    let expr = crate::kit::logic::parse(when).map_err(|error| anyhow!("when \"{when}\" cannot be read: {error:#}"))?;
    for name in expr.variables() {
        if !pins.contains(&name) {
            bail!("when \"{when}\" reads {name}, which is not a side pin ({})", pins.join(" "));
        }
    }
    if pins.len() > MAX_INPUTS {
        bail!("{} side pins is more than {MAX_INPUTS}", pins.len());
    }
    let mut found = Vec::new();
    for code in 0..(1usize << pins.len()) {
        let side: Vec<(String, bool)> =
            pins.iter().enumerate().map(|(bit, name)| (name.clone(), (code >> (pins.len() - 1 - bit)) & 1 == 1)).collect();
        let values: BTreeMap<String, bool> = side.iter().cloned().collect();
        if expr.eval(&values)? {
            found.push(side);
        }
    }
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => bail!("when \"{when}\" holds in no side state"),
        n => bail!("when \"{when}\" holds in {n} side states, not one"),
    }
}

pub fn when_string(side: &[(String, bool)]) -> String {
    side.iter()
        .map(|(name, value)| {
            if *value {
                name.clone()
            } else {
                format!("!{name}")
            }
        })
        .collect::<Vec<_>>()
        .join("&")
}

fn describe(assignment: &BTreeMap<String, bool>) -> String {
    if assignment.is_empty() {
        return "(no inputs)".to_string();
    }
    assignment
        .iter()
        .map(|(name, value)| format!("{name}={}", u8::from(*value)))
        .collect::<Vec<_>>()
        .join(" ")
}

pub fn check_truth_table(
    output: &str,
    function: &Expr,
    measured: &[(BTreeMap<String, bool>, f64)],
    vdd: f64,
) -> Result<()> {
    check_three_state_table(output, function, None, measured, vdd)
}

/// The truth table of an output that is undriven where `off` holds. Every row must be present,
/// and an undriven row's level, which floats between the rails, is not judged.
pub fn check_three_state_table(
    output: &str,
    function: &Expr,
    off: Option<&Expr>,
    measured: &[(BTreeMap<String, bool>, f64)],
    vdd: f64,
) -> Result<()> {
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("truth table of {output}: supply {vdd} V is not a positive voltage");
    }

    // every row carries the same pins, which must include all the function reads
    let pins: BTreeSet<String> = match measured.first() {
        Some((assignment, _)) => assignment.keys().cloned().collect(),
        None => function.variables(),
    };
    for name in function.variables() {
        if !pins.contains(&name) {
            bail!("truth table of {output}: function reads {name}, which the table does not set");
        }
    }
    if pins.len() > MAX_INPUTS {
        bail!(
            "truth table of {output}: {} inputs is more than {MAX_INPUTS}",
            pins.len()
        );
    }

    let high = 0.9 * vdd;
    let low = 0.1 * vdd;
    let mut seen = BTreeSet::new();
    for (assignment, voltage) in measured {
        let keys: BTreeSet<String> = assignment.keys().cloned().collect();
        if keys != pins {
            bail!(
                "truth table of {output}: row {} sets pins other than {}",
                describe(assignment),
                pins.iter().cloned().collect::<Vec<_>>().join(" ")
            );
        }
        if !seen.insert(assignment.clone()) {
            bail!(
                "truth table of {output}: row {} appears twice",
                describe(assignment)
            );
        }

        if let Some(off) = off {
            if off.eval(assignment)? {
                if !voltage.is_finite() {
                    bail!("truth table of {output}: {voltage} V at {} is not finite", describe(assignment));
                }
                continue;
            }
        }
        let level = if voltage.is_finite() && *voltage > high {
            true
        } else if voltage.is_finite() && *voltage < low {
            false
        } else {
            bail!(
                "truth table of {output}: {voltage} V at {} is not a valid level (below {low} V or above {high} V)",
                describe(assignment)
            );
        };
        let expected = function.eval(assignment)?;
        if level != expected {
            bail!(
                "truth table of {output}: {} gives {} ({voltage} V) but the function gives {}",
                describe(assignment),
                u8::from(level),
                u8::from(expected)
            );
        }
    }

    let required = 1usize << pins.len();
    if seen.len() != required {
        let names: Vec<&String> = pins.iter().collect();
        let missing = (0..required)
            .map(|code| {
                names
                    .iter()
                    .enumerate()
                    .map(|(bit, name)| {
                        ((*name).clone(), (code >> (names.len() - 1 - bit)) & 1 == 1)
                    })
                    .collect::<BTreeMap<String, bool>>()
            })
            .find(|assignment| !seen.contains(assignment));
        match missing {
            Some(assignment) => bail!(
                "truth table of {output}: {} of {required} rows present, {} is missing",
                seen.len(),
                describe(&assignment)
            ),
            None => bail!(
                "truth table of {output}: {} rows for {required} combinations",
                seen.len()
            ),
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::logic::parse;

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn cell(inputs: &[&str], outputs: &[(&str, &str)]) -> Arcs {
        let functions: Vec<(String, Expr)> = outputs
            .iter()
            .map(|(name, text)| (name.to_string(), parse(text).unwrap()))
            .collect();
        enumerate(&pins(inputs), &functions).unwrap()
    }

    fn states<'a>(arcs: &'a Arcs, input: &str, output: &str) -> Vec<&'a ArcState> {
        arcs.timing
            .iter()
            .filter(|state| state.input == input && state.output == output)
            .collect()
    }

    fn side(pairs: &[(&str, bool)]) -> Vec<(String, bool)> {
        pairs
            .iter()
            .map(|(name, value)| (name.to_string(), *value))
            .collect()
    }

    fn nor4b() -> Arcs {
        cell(&["A", "B", "C", "D_N"], &[("Y", "(!A&!B&!C&D_N)")])
    }

    #[test]
    fn nor4b_4_counts_and_sense() {
        let arcs = nor4b();
        assert_eq!(arcs.timing.len(), 4);
        assert_eq!(arcs.hidden.len(), 28);
        assert_eq!(arcs.events.len(), 32);
        assert_eq!(
            timing_sense(&states(&arcs, "A", "Y")).unwrap(),
            "negative_unate"
        );
        assert_eq!(
            timing_sense(&states(&arcs, "D_N", "Y")).unwrap(),
            "positive_unate"
        );
        assert_eq!(when_string(&states(&arcs, "A", "Y")[0].side), "!B&!C&D_N");
        assert_eq!(when_string(&states(&arcs, "D_N", "Y")[0].side), "!A&!B&!C");
    }

    #[test]
    fn a2bb2o_1_counts_and_sense() {
        let arcs = cell(
            &["A1_N", "A2_N", "B1", "B2"],
            &[("X", "((B1&B2) | (!A1_N&!A2_N))")],
        );
        assert_eq!(arcs.timing.len(), 12);
        assert_eq!(arcs.hidden.len(), 20);
        assert_eq!(
            timing_sense(&states(&arcs, "A1_N", "X")).unwrap(),
            "negative_unate"
        );
        assert_eq!(
            timing_sense(&states(&arcs, "B1", "X")).unwrap(),
            "positive_unate"
        );
        let whens: Vec<String> = states(&arcs, "A1_N", "X")
            .iter()
            .map(|state| when_string(&state.side))
            .collect();
        assert_eq!(whens, vec!["!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"]);
    }

    #[test]
    fn mux2i_2_counts_and_sense() {
        let arcs = cell(&["A0", "A1", "S"], &[("Y", "(!A0&!S) | (!A1&S)")]);
        assert_eq!(arcs.timing.len(), 6);
        assert_eq!(arcs.hidden.len(), 6);
        assert_eq!(timing_sense(&states(&arcs, "S", "Y")).unwrap(), "non_unate");
        assert_eq!(
            timing_sense(&states(&arcs, "A0", "Y")).unwrap(),
            "negative_unate"
        );
        let select = states(&arcs, "S", "Y");
        assert_eq!(when_string(&select[0].side), "!A0&A1");
        assert!(!select[0].positive);
        assert_eq!(when_string(&select[1].side), "A0&!A1");
        assert!(select[1].positive);
    }

    fn group_summary(arcs: &Arcs, input: &str, output: &str) -> Vec<(&'static str, Vec<String>)> {
        let owned: Vec<ArcState> = states(arcs, input, output).into_iter().cloned().collect();
        sense_groups(&owned)
            .unwrap()
            .into_iter()
            .map(|(sense, members)| (sense, members.iter().map(|state| when_string(&state.side)).collect()))
            .collect()
    }

    #[test]
    fn a_pin_of_both_senses_gets_two_groups() {
        let mux = cell(&["A0", "A1", "S"], &[("Y", "(!A0&!S) | (!A1&S)")]);
        assert_eq!(
            group_summary(&mux, "S", "Y"),
            vec![("negative_unate", vec!["!A0&A1".to_string()]), ("positive_unate", vec!["A0&!A1".to_string()])]
        );
        let xnor = cell(&["A", "B", "C"], &[("X", "(!A&!B&!C) | (A&B&!C) | (A&!B&C) | (!A&B&C)")]);
        for input in ["A", "B", "C"] {
            let groups = group_summary(&xnor, input, "X");
            assert_eq!(groups.len(), 2, "{input}");
            assert_eq!(groups[0].0, "negative_unate");
            assert_eq!(groups[1].0, "positive_unate");
            assert_eq!(groups[0].1.len() + groups[1].1.len(), 4, "{input}");
        }
        // X follows A when B and C differ
        assert_eq!(group_summary(&xnor, "A", "X")[1].1, vec!["!B&C", "B&!C"]);
    }

    #[test]
    fn a_unate_pin_stays_one_group() {
        let mux = cell(&["A0", "A1", "S"], &[("Y", "(!A0&!S) | (!A1&S)")]);
        assert_eq!(group_summary(&mux, "A0", "Y"), vec![("negative_unate", vec!["!A1&!S".to_string(), "A1&!S".to_string()])]);
        let nor = nor4b();
        assert_eq!(group_summary(&nor, "D_N", "Y"), vec![("positive_unate", vec!["!A&!B&!C".to_string()])]);
    }

    #[test]
    fn groups_of_no_state_or_two_arcs_are_refused() {
        assert!(sense_groups(&[]).is_err());
        let nor = nor4b();
        let mixed: Vec<ArcState> = nor.timing.iter().filter(|state| state.input == "A" || state.input == "B").cloned().collect();
        assert!(sense_groups(&mixed).is_err());
    }

    #[test]
    fn a_when_string_names_its_one_state() {
        let pins: Vec<String> = ["B", "C", "D_N"].iter().map(|p| p.to_string()).collect();
        let state = state_of_when("!B&C&D_N", &pins).unwrap();
        assert_eq!(when_string(&state), "!B&C&D_N");
        // every literal inverted names another state
        assert_eq!(when_string(&state_of_when("B&!C&!D_N", &pins).unwrap()), "B&!C&!D_N");
        // the order of the literals does not matter
        assert_eq!(when_string(&state_of_when("D_N&C&!B", &pins).unwrap()), "!B&C&D_N");
    }

    #[test]
    fn a_when_of_many_states_none_or_garbled_is_refused() {
        let pins: Vec<String> = ["B", "C"].iter().map(|p| p.to_string()).collect();
        assert!(state_of_when("!(B&C)", &pins).unwrap_err().to_string().contains("3 side states"));
        assert!(state_of_when("B&!B", &pins).unwrap_err().to_string().contains("no side state"));
        assert!(state_of_when("B&X", &pins).unwrap_err().to_string().contains("reads X"));
        assert!(state_of_when("B&&", &pins).is_err());
        assert!(state_of_when("", &pins).is_err());
    }

    #[test]
    fn fa_1_counts() {
        let arcs = cell(
            &["A", "B", "CIN"],
            &[
                ("COUT", "(A&B) | (A&CIN) | (B&CIN)"),
                ("SUM", "(A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)"),
            ],
        );
        assert_eq!(arcs.timing.len(), 18);
        assert_eq!(
            arcs.timing
                .iter()
                .filter(|state| state.output == "SUM")
                .count(),
            12
        );
        assert_eq!(
            arcs.timing
                .iter()
                .filter(|state| state.output == "COUT")
                .count(),
            6
        );
        assert!(arcs.hidden.is_empty());
        assert_eq!(
            timing_sense(&states(&arcs, "A", "COUT")).unwrap(),
            "positive_unate"
        );
        assert_eq!(
            timing_sense(&states(&arcs, "A", "SUM")).unwrap(),
            "non_unate"
        );
        let both = arcs
            .events
            .iter()
            .filter(|event| event.outputs.len() == 2)
            .count();
        assert_eq!(both, 6);
        assert_eq!(arcs.events[1].outputs, vec!["COUT", "SUM"]);
    }

    #[test]
    fn xnor3_1_counts() {
        let arcs = cell(
            &["A", "B", "C"],
            &[("X", "(!A&!B&!C) | (!A&B&C) | (A&!B&C) | (A&B&!C)")],
        );
        assert_eq!(arcs.timing.len(), 12);
        assert!(arcs.hidden.is_empty());
    }

    #[test]
    fn side_order_counts_in_binary() {
        let arcs = nor4b();
        let first: Vec<String> = arcs
            .events
            .iter()
            .filter(|event| event.input == "B")
            .take(3)
            .map(|event| when_string(&event.side))
            .collect();
        assert_eq!(first, vec!["!A&!C&!D_N", "!A&!C&D_N", "!A&C&!D_N"]);
        assert_eq!(arcs.events[0].input, "A");
        assert_eq!(arcs.events[31].input, "D_N");
    }

    #[test]
    fn unread_input_gets_hidden_states() {
        let arcs = cell(&["A", "B"], &[("Y", "!A")]);
        assert_eq!(arcs.timing.len(), 2);
        let hidden: Vec<&HiddenState> = arcs
            .hidden
            .iter()
            .filter(|state| state.input == "B")
            .collect();
        assert_eq!(hidden.len(), 2);
        assert_eq!(hidden[0].side, side(&[("A", false)]));
        assert_eq!(hidden[1].side, side(&[("A", true)]));
        assert!(arcs
            .events
            .iter()
            .filter(|event| event.input == "B")
            .all(|event| event.outputs.is_empty()));
    }

    #[test]
    fn unknown_pin_in_function_fails() {
        let error =
            enumerate(&pins(&["A"]), &[("Y".to_string(), parse("A&B").unwrap())]).unwrap_err();
        assert!(error.to_string().contains("reads B"), "{error}");
    }

    #[test]
    fn duplicate_input_fails() {
        assert!(enumerate(
            &pins(&["A", "A"]),
            &[("Y".to_string(), parse("!A").unwrap())]
        )
        .is_err());
    }

    #[test]
    fn sense_mixed_in_either_order_is_non_unate() {
        let rise = ArcState {
            input: "S".into(),
            output: "Y".into(),
            side: vec![],
            positive: true,
            ..Default::default()
        };
        let fall = ArcState {
            positive: false,
            ..rise.clone()
        };
        assert_eq!(timing_sense(&[&rise, &fall]).unwrap(), "non_unate");
        assert_eq!(timing_sense(&[&fall, &rise]).unwrap(), "non_unate");
        assert_eq!(timing_sense(&[&rise]).unwrap(), "positive_unate");
        assert_eq!(timing_sense(&[&fall]).unwrap(), "negative_unate");
    }

    #[test]
    fn sense_of_nothing_fails() {
        assert!(timing_sense(&[]).is_err());
    }

    #[test]
    fn sense_of_mixed_arcs_fails() {
        let first = ArcState {
            input: "A".into(),
            output: "Y".into(),
            side: vec![],
            positive: true,
            ..Default::default()
        };
        let second = ArcState {
            input: "B".into(),
            ..first.clone()
        };
        assert!(timing_sense(&[&first, &second]).is_err());
    }

    #[test]
    fn when_string_forms() {
        assert_eq!(when_string(&[]), "");
        assert_eq!(when_string(&side(&[("B", true)])), "B");
        assert_eq!(when_string(&side(&[("S", false), ("A0", true)])), "!S&A0");
    }

    const VDD: f64 = 1.8;

    fn nand_table(voltages: [f64; 4]) -> Vec<(BTreeMap<String, bool>, f64)> {
        let mut rows = Vec::new();
        for (code, voltage) in voltages.iter().enumerate() {
            let assignment = BTreeMap::from([
                ("A".to_string(), code & 2 != 0),
                ("B".to_string(), code & 1 != 0),
            ]);
            rows.push((assignment, *voltage));
        }
        rows
    }

    fn nand() -> Expr {
        parse("!(A&B)").unwrap()
    }

    #[test]
    fn truth_table_passes() {
        check_truth_table("Y", &nand(), &nand_table([1.8, 1.79, 1.7, 0.0]), VDD).unwrap();
    }

    #[test]
    fn truth_table_low_level_limits() {
        let just_below = 0.1 * VDD - 1e-6;
        let just_above = 0.1 * VDD + 1e-6;
        check_truth_table("Y", &nand(), &nand_table([1.8, 1.8, 1.8, just_below]), VDD).unwrap();
        let error = check_truth_table("Y", &nand(), &nand_table([1.8, 1.8, 1.8, just_above]), VDD)
            .unwrap_err()
            .to_string();
        assert!(error.contains("A=1 B=1"), "{error}");
    }

    #[test]
    fn truth_table_high_level_limits() {
        let just_above = 0.9 * VDD + 1e-6;
        let just_below = 0.9 * VDD - 1e-6;
        check_truth_table("Y", &nand(), &nand_table([just_above, 1.8, 1.8, 0.0]), VDD).unwrap();
        let error = check_truth_table("Y", &nand(), &nand_table([just_below, 1.8, 1.8, 0.0]), VDD)
            .unwrap_err()
            .to_string();
        assert!(error.contains("A=0 B=0"), "{error}");
    }

    #[test]
    fn truth_table_mismatch_fails() {
        let error = check_truth_table("Y", &nand(), &nand_table([1.8, 0.0, 1.8, 0.0]), VDD)
            .unwrap_err()
            .to_string();
        assert!(error.contains("A=0 B=1"), "{error}");
    }

    #[test]
    fn truth_table_missing_row_fails() {
        let mut rows = nand_table([1.8, 1.8, 1.8, 0.0]);
        rows.remove(2);
        let error = check_truth_table("Y", &nand(), &rows, VDD)
            .unwrap_err()
            .to_string();
        assert!(error.contains("A=1 B=0 is missing"), "{error}");
    }

    #[test]
    fn truth_table_duplicate_row_fails() {
        let mut rows = nand_table([1.8, 1.8, 1.8, 0.0]);
        rows.push(rows[1].clone());
        let error = check_truth_table("Y", &nand(), &rows, VDD)
            .unwrap_err()
            .to_string();
        assert!(error.contains("A=0 B=1 appears twice"), "{error}");
    }

    #[test]
    fn truth_table_empty_fails() {
        assert!(check_truth_table("Y", &nand(), &[], VDD).is_err());
    }

    #[test]
    fn truth_table_row_without_function_pin_fails() {
        let rows = vec![(BTreeMap::from([("A".to_string(), false)]), 1.8)];
        assert!(check_truth_table("Y", &nand(), &rows, VDD).is_err());
    }

    #[test]
    fn truth_table_bad_supply_fails() {
        assert!(check_truth_table("Y", &nand(), &nand_table([1.8, 1.8, 1.8, 0.0]), 0.0).is_err());
        assert!(
            check_truth_table("Y", &nand(), &nand_table([1.8, 1.8, 1.8, f64::NAN]), VDD).is_err()
        );
    }
}
