use crate::characterise::arcs::{self, ArcKind, ArcState};
use crate::characterise::plan::{key, three_state_output, ArcPlan, CellPlan, HiddenPlan, Session};
use crate::kit::model::{Cell, Pin, Power, Table, Timing};
use crate::kit::tables;
use anyhow::{bail, Context, Result};

/// Values at one point of an arc: worst delay and transition per output edge and mean energies.
#[derive(Clone, Copy, Debug, Default)]
pub(crate) struct ArcPoint {
    pub(crate) rise_delay: f64,
    pub(crate) fall_delay: f64,
    pub(crate) rise_transition: f64,
    pub(crate) fall_transition: f64,
    pub(crate) rise_energy: f64,
    pub(crate) fall_energy: f64,
    pub(crate) rise_energy_stream: f64,
    pub(crate) fall_energy_stream: f64,
    /// the VPB share of the mean energies
    pub(crate) rise_well: f64,
    pub(crate) fall_well: f64,
}

pub(crate) fn arc_point(context: &Session, view: &str, cell: &str, arc: &ArcPlan, slew: f64, load: f64) -> Option<ArcPoint> {
    let states: Vec<&ArcState> = arc.states.iter().collect();
    arc_point_of(context, view, cell, arc, &states, slew, load)
}

/// The point over some of the arc's states, such as those of one timing sense.
pub(crate) fn arc_point_of(context: &Session, view: &str, cell: &str, arc: &ArcPlan, states: &[&ArcState], slew: f64, load: f64) -> Option<ArcPoint> {
    if arc.kind != ArcKind::Combinational {
        return three_state_point(context, view, cell, arc, states, slew, load);
    }
    // a delay can be negative, so the slowest state is sought from below zero
    let mut point = ArcPoint {
        rise_delay: f64::NEG_INFINITY,
        fall_delay: f64::NEG_INFINITY,
        rise_transition: f64::NEG_INFINITY,
        fall_transition: f64::NEG_INFINITY,
        ..Default::default()
    };
    let (mut rises, mut falls) = (0.0, 0.0);
    for state in states {
        let record = context.records.get(&key(view, cell, &arc.input, &arc.output, &state.side, slew, load))?;
        if record.error.is_some() {
            return None;
        }
        for edge in &record.edges {
            let (_, output_rise, delay, transition) = edge.outputs.iter().find(|o| o.0 == arc.output)?.clone();
            if output_rise {
                point.rise_delay = point.rise_delay.max(delay);
                point.rise_transition = point.rise_transition.max(transition);
                point.rise_energy += edge.energy_measure;
                point.rise_energy_stream += edge.energy_stream;
                point.rise_well += edge.bias;
                rises += 1.0;
            } else {
                point.fall_delay = point.fall_delay.max(delay);
                point.fall_transition = point.fall_transition.max(transition);
                point.fall_energy += edge.energy_measure;
                point.fall_energy_stream += edge.energy_stream;
                point.fall_well += edge.bias;
                falls += 1.0;
            }
        }
    }
    if rises == 0.0 || falls == 0.0 {
        return None;
    }
    point.rise_energy /= rises;
    point.fall_energy /= falls;
    point.rise_energy_stream /= rises;
    point.fall_energy_stream /= falls;
    point.rise_well /= rises;
    point.fall_well /= falls;
    Some(point)
}

/// A point of an enable or disable arc, from the edge of each state's record that enables or
/// disables. An output edge that no state gives stays NaN. An enable point's energies leave out
/// the input's own hidden-power energy of the same edge at the same slew, which its input-pin
/// group carries. A disable arc has no energy of its own, because its edge is charged to the
/// input-pin group, and its transitions are the kit's fixed zero.
fn three_state_point(context: &Session, view: &str, cell: &str, arc: &ArcPlan, states: &[&ArcState], slew: f64, load: f64) -> Option<ArcPoint> {
    let nan = f64::NAN;
    let mut point = ArcPoint {
        rise_delay: nan,
        fall_delay: nan,
        rise_transition: nan,
        fall_transition: nan,
        rise_energy: nan,
        fall_energy: nan,
        rise_energy_stream: nan,
        fall_energy_stream: nan,
        rise_well: nan,
        fall_well: nan,
    };
    let slowest = |now: f64, value: f64| if now.is_nan() { value } else { now.max(value) };
    let mut sums = [[0.0; 3]; 2];
    let mut counts = [0.0; 2];
    for state in states {
        let record = context.records.get(&key(view, cell, &arc.input, &arc.output, &state.side, slew, load))?;
        if record.error.is_some() {
            return None;
        }
        let edge = record.edges.iter().find(|e| e.input_rise == state.positive)?;
        let (_, rise, delay, transition) = edge.outputs.iter().find(|o| o.0 == arc.output)?.clone();
        let energies = match arc.kind {
            ArcKind::Enable => {
                let share = context.records.get(&key(view, cell, &arc.input, "", &state.side, slew, arc.hidden_load))?;
                if share.error.is_some() {
                    return None;
                }
                let own = share.edges.iter().find(|e| e.input_rise == state.positive)?;
                [edge.energy_measure - own.energy_measure, edge.energy_stream - own.energy_stream, edge.bias - own.bias]
            }
            _ => [0.0; 3],
        };
        let transition = if arc.kind == ArcKind::Disable { 0.0 } else { transition };
        let side = usize::from(!rise);
        if rise {
            point.rise_delay = slowest(point.rise_delay, delay);
            point.rise_transition = slowest(point.rise_transition, transition);
        } else {
            point.fall_delay = slowest(point.fall_delay, delay);
            point.fall_transition = slowest(point.fall_transition, transition);
        }
        for (sum, value) in sums[side].iter_mut().zip(energies) {
            *sum += value;
        }
        counts[side] += 1.0;
    }
    if counts == [0.0, 0.0] {
        return None;
    }
    let mean = |side: usize, k: usize| if counts[side] > 0.0 { sums[side][k] / counts[side] } else { nan };
    (point.rise_energy, point.rise_energy_stream, point.rise_well) = (mean(0, 0), mean(0, 1), mean(0, 2));
    (point.fall_energy, point.fall_energy_stream, point.fall_well) = (mean(1, 0), mean(1, 1), mean(1, 2));
    Some(point)
}

/// Energies of one hidden-power point by input edge: first measure, second measure and VPB share.
#[derive(Clone, Copy, Debug)]
pub(crate) struct HiddenPoint {
    pub(crate) rise: f64,
    pub(crate) fall: f64,
    pub(crate) rise_stream: f64,
    pub(crate) fall_stream: f64,
    pub(crate) rise_well: f64,
    pub(crate) fall_well: f64,
}

pub(crate) fn hidden_point(context: &Session, view: &str, cell: &str, hidden: &HiddenPlan, slew: f64) -> Option<HiddenPoint> {
    let record = context.records.get(&key(view, cell, &hidden.state.input, "", &hidden.state.side, slew, hidden.load))?;
    if record.error.is_some() || record.edges.len() != 2 {
        return None;
    }
    let rise = record.edges.iter().find(|e| e.input_rise)?;
    let fall = record.edges.iter().find(|e| !e.input_rise)?;
    Some(HiddenPoint {
        rise: rise.energy_measure,
        fall: fall.energy_measure,
        rise_stream: rise.energy_stream,
        fall_stream: fall.energy_stream,
        rise_well: rise.bias,
        fall_well: fall.bias,
    })
}

pub(crate) type Quantity = fn(&ArcPoint) -> f64;

pub(crate) const QUANTITIES: [(&str, Quantity, bool); 6] = [
    ("cell_rise", |p| p.rise_delay, true),
    ("cell_fall", |p| p.fall_delay, true),
    ("rise_transition", |p| p.rise_transition, true),
    ("fall_transition", |p| p.fall_transition, true),
    ("rise_power", |p| p.rise_energy, false),
    ("fall_power", |p| p.fall_energy, false),
];

pub(crate) fn arc_table(context: &Session, plan: &CellPlan, arc: &ArcPlan, states: &[&ArcState], quantity: Quantity, template: &str) -> Result<Table> {
    tables::build_table(template, &arc.slews, &arc.loads, |i, j| {
        arc_point_of(context, &plan.view, &plan.kit_cell.name, arc, states, arc.slews[i], arc.loads[j]).map(|p| quantity(&p))
    })
    .with_context(|| format!("{} {} {} to {}", plan.view, plan.kit_cell.name, arc.input, arc.output))
}


pub(crate) fn build_cell(context: &Session, plan: &CellPlan) -> Result<Cell> {
    let kit_cell = &plan.kit_cell;
    let mut cell = Cell {
        name: kit_cell.name.clone(),
        area: kit_cell.area,
        cell_footprint: kit_cell.cell_footprint.clone(),
        pg_pins: kit_cell.pg_pins.clone(),
        pins: Vec::new(),
    };
    let power_template = |pin: &Pin, two: bool| -> String {
        pin.power
            .iter()
            .find_map(|p| p.rise_power.as_ref().or(p.fall_power.as_ref()).map(|t| t.template.clone()))
            .unwrap_or_else(|| if two { "power_outputs_1".into() } else { "power_inputs_1".into() })
    };
    for kit_pin in &kit_cell.pins {
        let mut pin = Pin {
            name: kit_pin.name.clone(),
            direction: kit_pin.direction.clone(),
            function: kit_pin.function.clone(),
            three_state: kit_pin.three_state.clone(),
            related_power_pin: kit_pin.related_power_pin.clone(),
            related_ground_pin: kit_pin.related_ground_pin.clone(),
            ..Default::default()
        };
        if kit_pin.direction == "input" {
            let (rise, fall) = capacitance(context, plan, &kit_pin.name)?;
            pin.rise_capacitance = Some(rise);
            pin.fall_capacitance = Some(fall);
            pin.capacitance = Some(0.5 * (rise + fall));
            pin.max_transition = plan
                .hidden
                .iter()
                .filter(|h| h.state.input == kit_pin.name)
                .flat_map(|h| h.slews.last().copied())
                .chain(plan.arcs.iter().filter(|a| a.input == kit_pin.name).flat_map(|a| a.slews.last().copied()))
                .reduce(f64::max);
            let template = power_template(kit_pin, false);
            for hidden in plan.hidden.iter().filter(|h| h.state.input == kit_pin.name) {
                let point = |i: usize| hidden_point(context, &plan.view, &kit_cell.name, hidden, hidden.slews[i]);
                let rise = tables::build_table(&template, &hidden.slews, &[], |i, _| point(i).map(|p| p.rise))?;
                let fall = tables::build_table(&template, &hidden.slews, &[], |i, _| point(i).map(|p| p.fall))?;
                pin.power.push(Power {
                    related_pin: None,
                    when: Some(arcs::when_string(&hidden.state.side)),
                    rise_power: Some(rise),
                    fall_power: Some(fall),
                });
            }
        } else {
            let template = power_template(kit_pin, true);
            if kit_pin.three_state.is_some() {
                let own = plan.own.iter().find(|(name, _)| name == &kit_pin.name).map(|(_, c)| *c);
                pin.capacitance = Some(own.with_context(|| format!("{} {}: three-state pin {} has no measured capacitance", plan.view, kit_cell.name, kit_pin.name))?);
            }
            for arc in plan.arcs.iter().filter(|a| a.output == kit_pin.name) {
                let kit_timing = kit_pin.timing.iter().find(|t| t.related_pin == arc.input);
                let delay_template = kit_timing
                    .and_then(|t| t.cell_rise.as_ref().or(t.cell_fall.as_ref()))
                    .map(|t| t.template.clone())
                    .unwrap_or_else(|| "del_1_7_7".into());
                for (sense, states) in arcs::sense_groups(&arc.states)? {
                    let table = |n: usize| arc_table(context, plan, arc, &states, QUANTITIES[n].1, &delay_template);
                    // the kit writes a disable arc's transitions as a scalar zero, the output being undriven
                    let transition = |n: usize| match arc.kind {
                        ArcKind::Disable => Ok(Table { template: crate::kit::model::SCALAR.into(), index_1: vec![], index_2: vec![], values: vec![0.0] }),
                        _ => table(n),
                    };
                    pin.timing.push(Timing {
                        related_pin: arc.input.clone(),
                        timing_sense: sense.to_string(),
                        timing_type: arc.kind.timing_type().into(),
                        when: None,
                        cell_rise: Some(table(0)?),
                        cell_fall: Some(table(1)?),
                        rise_transition: Some(transition(2)?),
                        fall_transition: Some(transition(3)?),
                    });
                }
                match arc.kind {
                    ArcKind::Combinational => {
                        let all: Vec<&ArcState> = arc.states.iter().collect();
                        let rise = arc_table(context, plan, arc, &all, QUANTITIES[4].1, &template)?;
                        let fall = arc_table(context, plan, arc, &all, QUANTITIES[5].1, &template)?;
                        pin.power.push(Power { related_pin: Some(arc.input.clone()), when: None, rise_power: Some(rise), fall_power: Some(fall) });
                    }
                    // one group per state, holding the one output edge that the enable gives there
                    ArcKind::Enable => {
                        for state in &arc.states {
                            let rises = enable_rises(plan, state)?;
                            let table = arc_table(context, plan, arc, &[state], QUANTITIES[if rises { 4 } else { 5 }].1, &template)?;
                            let (rise_power, fall_power) = if rises { (Some(table), None) } else { (None, Some(table)) };
                            pin.power.push(Power { related_pin: Some(arc.input.clone()), when: Some(arcs::when_string(&state.side)), rise_power, fall_power });
                        }
                    }
                    ArcKind::Disable => {}
                }
                pin.max_capacitance = arc.loads.last().copied().map(|l| pin.max_capacitance.map_or(l, |m: f64| m.min(l)));
            }
        }
        cell.pins.push(pin);
    }
    Ok(cell)
}

/// The output rises on the enable edge of a three-state arc state.
pub(crate) fn enable_rises(plan: &CellPlan, state: &ArcState) -> Result<bool> {
    let output = three_state_output(plan, &state.input, &state.side).with_context(|| format!("{} has no three-state output", plan.kit_cell.name))?;
    let enabled = usize::from(state.positive);
    if !output.driven[enabled] || output.pin != state.output {
        bail!("{} {} does not drive {} after its enable edge", plan.kit_cell.name, state.input, state.output);
    }
    Ok(output.high[enabled])
}

/// Rise and fall pin capacitance (pF): charge delivered by the input source during its own ramp over
/// the swing, at the middle slew of the pin's kit grid and the smallest load, averaged over every
/// arc and hidden-power state of the pin. A side state that switches two outputs is taken once, from
/// the first arc that holds it, because every output is at its smallest load there.
pub(crate) fn capacitance(context: &Session, plan: &CellPlan, pin: &str) -> Result<(f64, f64)> {
    let mut rises = Vec::new();
    let mut falls = Vec::new();
    let mut taken: Vec<&[(String, bool)]> = Vec::new();
    let mut pick = |output: &str, side: &[(String, bool)], slew: f64, load: f64| {
        if let Some(record) = context.records.get(&key(&plan.view, &plan.kit_cell.name, pin, output, side, slew, load)) {
            if record.error.is_none() {
                for edge in &record.edges {
                    if edge.input_rise {
                        rises.push(edge.input_charge / context.vdd);
                    } else {
                        falls.push(-edge.input_charge / context.vdd);
                    }
                }
            }
        }
    };
    for hidden in plan.hidden.iter().filter(|h| h.state.input == pin) {
        let slew = hidden.kit_slews[hidden.kit_slews.len() / 2];
        pick("", &hidden.state.side, slew, hidden.load);
    }
    // a three-state arc's records hold the pull of its output, so an enable pin is taken from its hidden-power states
    for arc in plan.arcs.iter().filter(|a| a.input == pin && a.kind == ArcKind::Combinational) {
        let slew = arc.kit_slews[arc.kit_slews.len() / 2];
        for state in &arc.states {
            if !taken.contains(&state.side.as_slice()) {
                taken.push(&state.side);
                pick(&arc.output, &state.side, slew, arc.kit_loads[0]);
            }
        }
    }
    if rises.is_empty() || falls.is_empty() {
        bail!("{} {}: no simulated point gives the capacitance of pin {pin}", plan.view, plan.kit_cell.name);
    }
    let mean = |v: &[f64]| v.iter().sum::<f64>() / v.len() as f64;
    Ok((mean(&rises), mean(&falls)))
}
