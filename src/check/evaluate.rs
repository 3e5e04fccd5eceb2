use crate::characterise::accuracy::Accuracy;
use crate::characterise::arcs::{self, ArcKind, ArcState};
use crate::characterise::build::{arc_point, arc_point_of, hidden_point};
use crate::characterise::plan::{grid_value, key, same_point, ArcPlan, CellPlan, Key, Session};
use crate::check::gates::{self, Check, GateResult};
use crate::kit::model::Units;
use crate::kit::model::{Cell, Power, Table};
use crate::kit::tables;
use anyhow::{anyhow, Context, Result};
use std::fmt::Write as _;

/// Every failed point of a cell in any stage (grid, centres, refinement, unseen), sorted by key.
pub(crate) fn failed_points(context: &Session, view: &str, cell: &str) -> Vec<String> {
    let mut keys: Vec<&Key> = context.records.iter().filter(|(k, r)| k.view == view && k.cell == cell && r.error.is_some()).map(|(k, _)| k).collect();
    keys.sort();
    keys.into_iter()
        .map(|k| {
            let error = context.records[k].error.as_deref().unwrap_or_default();
            format!("{} [{}] slew {:.4} ns load {:.5} pF: {error}", k.input, k.side, f64::from_bits(k.slew), f64::from_bits(k.load))
        })
        .collect()
}

/// A failed point is a miss of its cell, so the cell is written only where the pending list names it.
pub(crate) fn failed_points_result(context: &Session, view: &str, cell: &str) -> GateResult {
    let failed = failed_points(context, view, cell);
    GateResult {
        gate: "failed_points".into(),
        view: view.into(),
        cell: cell.into(),
        figure: failed.len() as f64,
        bound: 0.0,
        unit: "points".into(),
        pass: failed.is_empty(),
        worst_item: failed.first().map(|first| format!("first {first}")),
    }
}


pub(crate) fn capacitance_rows(view: &str, kit_cell: &Cell, cell: &Cell) -> Vec<String> {
    let femto = |value: Option<f64>| value.map_or("none".to_string(), |v| format!("{:.3}", v * 1e3));
    cell.inputs()
        .into_iter()
        .map(|pin| {
            let kit = kit_cell.pin(&pin.name);
            format!(
                "| {view} | {} | {} | {} | {} | {} | {} | {} | {} |",
                cell.name,
                pin.name,
                femto(pin.rise_capacitance),
                femto(kit.and_then(|k| k.rise_capacitance)),
                femto(pin.fall_capacitance),
                femto(kit.and_then(|k| k.fall_capacitance)),
                femto(pin.capacitance),
                femto(kit.and_then(|k| k.capacitance)),
            )
        })
        .collect()
}

/// Charge beyond each window, per cell and view: the tail is what a longer window would add.
pub(crate) fn tail_lines(context: &Session, cells: &[(String, String)]) -> Vec<String> {
    let mut lines = vec![
        "| view | cell | edges | tail charge summed (fC) | largest tail (fC) | its share of the window charge | at | median share |".to_string(),
        "| --- | --- | --- | --- | --- | --- | --- | --- |".to_string(),
    ];
    for (view, name) in cells {
        let mut tails = Vec::new();
        for (key, record) in context.records.iter().filter(|(k, r)| &k.view == view && &k.cell == name && r.error.is_none()) {
            for edge in &record.edges {
                let window_charge = edge.supply / context.vdd;
                let share = if window_charge.abs() > 0.0 { edge.tail / window_charge.abs() } else { f64::NAN };
                let at = format!(
                    "{} [{}] {} slew {:.4} ns load {:.5} pF",
                    key.input,
                    key.side,
                    if edge.input_rise { "rise" } else { "fall" },
                    f64::from_bits(key.slew),
                    f64::from_bits(key.load)
                );
                tails.push((edge.tail * 1e3, share, at));
            }
        }
        tails.sort_by(|a, b| a.2.cmp(&b.2));
        let summed: f64 = tails.iter().map(|t| t.0).sum();
        let largest = tails.iter().max_by(|a, b| a.0.total_cmp(&b.0));
        let mut shares: Vec<f64> = tails.iter().map(|t| t.1).filter(|s| s.is_finite()).collect();
        shares.sort_by(f64::total_cmp);
        let median = gates::median(&shares).ok().flatten();
        let percent = |value: Option<f64>| value.map_or("none".to_string(), |v| format!("{:.2} %", 100.0 * v));
        lines.push(match largest {
            Some((tail, share, at)) => format!(
                "| {view} | {name} | {} | {summed:.3} | {tail:.4} | {} | {at} | {} |",
                tails.len(),
                percent(Some(*share)),
                percent(median)
            ),
            None => format!("| {view} | {name} | 0 | none | none | none | no edge was measured | none |"),
        });
    }
    lines
}

/// Unseen-point checks of one cell and the errors of its histograms.
#[derive(Default)]
pub(crate) struct Unseen {
    pub(crate) energy: Vec<Check>,
    pub(crate) timing: Vec<Check>,
    pub(crate) energy_errors: Vec<f64>,
    pub(crate) three_state_errors: Vec<f64>,
    pub(crate) hidden_errors: Vec<f64>,
    pub(crate) delay_errors: Vec<f64>,
    pub(crate) slew_errors: Vec<f64>,
}

/// The written tables at every unseen point against the fresh runs there. Each written group is
/// found by its own related_pin, timing_sense and when, and an input-pin group is compared in
/// the state that its when names, so a group written for the wrong state or sense fails.
pub(crate) fn unseen_checks(context: &Session, plan: &CellPlan, cell: &Cell, units: Units, accuracy: &Accuracy) -> Result<Unseen> {
    let view = &plan.view;
    let name = &plan.kit_cell.name;
    let mut unseen = Unseen::default();
    let Unseen { energy: energy_checks, timing: timing_checks, energy_errors, three_state_errors, hidden_errors, delay_errors, slew_errors } = &mut unseen;
    let energy_allowed = |value: f64| (accuracy.unseen_energy.pct / 100.0 * value.abs()).max(accuracy.unseen_energy.floor_fj);
    let timing_allowed = |value: f64| (accuracy.unseen_timing.pct / 100.0 * value.abs()).max(accuracy.unseen_timing.floor_ps);
    let failed = |item: String| Check { item, ours: f64::NAN, reference: 0.0, allowed: 0.0 };
    let ps = units.time_ns * 1e3;
    let fj = units.energy_pj * 1e3;
    for arc in &plan.arcs {
        let Some(pin) = cell.pin(&arc.output) else {
            timing_checks.push(failed(format!("{} to {}: the written cell has no pin {}", arc.input, arc.output, arc.output)));
            continue;
        };
        let groups = arcs::sense_groups(&arc.states)?;
        let of_kind = |t: &&crate::kit::model::Timing| t.related_pin == arc.input && arc.kind.writes(&t.timing_type);
        for timing in pin.timing.iter().filter(of_kind) {
            if !groups.iter().any(|(sense, _)| *sense == timing.timing_sense) {
                timing_checks.push(failed(format!("{} to {}: written {} group has no such sensitizing state", arc.input, arc.output, timing.timing_sense)));
            }
        }
        for (sense, states) in &groups {
            let Some(timing) = pin.timing.iter().filter(of_kind).find(|t| t.timing_sense == *sense) else {
                timing_checks.push(failed(format!("{} to {}: no written {sense} {} group", arc.input, arc.output, arc.kind.timing_type())));
                continue;
            };
            for &slew in &tables::unseen_points(&arc.slews) {
                for &load in &tables::unseen_points(&arc.loads) {
                    let item = match arc.kind {
                        ArcKind::Combinational => format!("{} to {} {sense} at slew {:.4} ns load {:.5} pF", arc.input, arc.output, slew, load),
                        kind => format!("{} to {} {} at slew {:.4} ns load {:.5} pF", arc.input, arc.output, kind.timing_type(), slew, load),
                    };
                    let Some(point) = arc_point_of(context, view, name, arc, states, slew, load) else {
                        timing_checks.push(failed(format!("{item}: point failed")));
                        continue;
                    };
                    for (label, table, fresh) in [
                        ("delay", &timing.cell_rise, point.rise_delay),
                        ("delay", &timing.cell_fall, point.fall_delay),
                        ("slew", &timing.rise_transition, point.rise_transition),
                        ("slew", &timing.fall_transition, point.fall_transition),
                    ] {
                        // a disable arc's transitions are the kit's fixed zero, not a measurement
                        if arc.kind == ArcKind::Disable && label == "slew" {
                            continue;
                        }
                        let written = written_at(table, slew, load) * ps;
                        let error = 100.0 * tables::relative_error(written, fresh * 1e3, accuracy.unseen_timing.floor_ps);
                        if label == "delay" { delay_errors.push(error) } else { slew_errors.push(error) }
                        timing_checks.push(Check { item: format!("{label} {item}"), ours: written, reference: fresh * 1e3, allowed: timing_allowed(fresh * 1e3) });
                    }
                }
            }
        }
        match arc.kind {
            ArcKind::Combinational => {}
            ArcKind::Disable => continue,
            ArcKind::Enable => {
                enable_checks(context, plan, arc, pin, fj, &energy_allowed, accuracy, energy_checks, three_state_errors)?;
                continue;
            }
        }
        let Some(power) = pin.power.iter().find(|p| p.related_pin.as_deref() == Some(arc.input.as_str())) else {
            energy_checks.push(failed(format!("{} to {}: no written internal_power group", arc.input, arc.output)));
            continue;
        };
        for &slew in &tables::unseen_points(&arc.slews) {
            for &load in &tables::unseen_points(&arc.loads) {
                let item = format!("energy {} to {} at slew {:.4} ns load {:.5} pF", arc.input, arc.output, slew, load);
                let Some(point) = arc_point(context, view, name, arc, slew, load) else {
                    energy_checks.push(failed(format!("{item}: point failed")));
                    continue;
                };
                for (table_name, table, fresh) in [("rise_power", &power.rise_power, point.rise_energy_stream), ("fall_power", &power.fall_power, point.fall_energy_stream)] {
                    let written = written_at(table, slew, load) * fj;
                    energy_errors.push(100.0 * tables::relative_error(written, fresh * 1e3, accuracy.unseen_energy.floor_fj));
                    energy_checks.push(Check { item: format!("{item} {table_name}"), ours: written, reference: fresh * 1e3, allowed: energy_allowed(fresh * 1e3) });
                }
            }
        }
    }

    // an input-pin group is compared in the state that its written when names, not the one it was built from
    let mut named = vec![false; plan.hidden.len()];
    for pin in cell.inputs() {
        let others: Vec<String> = plan.inputs.iter().filter(|p| **p != pin.name).cloned().collect();
        for power in pin.power.iter().filter(|p| p.related_pin.is_none()) {
            let Some(when) = &power.when else {
                energy_checks.push(failed(format!("hidden {}: an internal_power group without when", pin.name)));
                continue;
            };
            let side = match arcs::state_of_when(when, &others) {
                Ok(side) => side,
                Err(error) => {
                    energy_checks.push(failed(format!("hidden {}: {error:#}", pin.name)));
                    continue;
                }
            };
            let Some(index) = plan.hidden.iter().position(|h| h.state.input == pin.name && h.state.side == side) else {
                energy_checks.push(failed(format!("hidden {} when {when}: not a hidden-power state of the pin", pin.name)));
                continue;
            };
            named[index] = true;
            let hidden = &plan.hidden[index];
            for &slew in &tables::unseen_points(&hidden.slews) {
                let item = format!("hidden {} when {when} at slew {:.4} ns", pin.name, slew);
                let Some(point) = hidden_point(context, view, name, hidden, slew) else {
                    energy_checks.push(failed(format!("{item}: point failed")));
                    continue;
                };
                for (edge, table, fresh) in [("rise", &power.rise_power, point.rise_stream), ("fall", &power.fall_power, point.fall_stream)] {
                    let written = written_at(table, slew, 0.0) * fj;
                    hidden_errors.push(100.0 * tables::relative_error(written, fresh * 1e3, accuracy.unseen_energy.floor_fj));
                    energy_checks.push(Check { item: format!("{item} {edge}"), ours: written, reference: fresh * 1e3, allowed: energy_allowed(fresh * 1e3) });
                }
            }
        }
    }
    for (hidden, named) in plan.hidden.iter().zip(named) {
        if !named {
            let when = arcs::when_string(&hidden.state.side);
            energy_checks.push(failed(format!("hidden {} when {when}: no written group names this state", hidden.state.input)));
        }
    }
    Ok(unseen)
}

/// The enable arc's groups at every unseen point, each found by its when and holding the one
/// output edge that the enable gives in that state.
#[allow(clippy::too_many_arguments)]
fn enable_checks(
    context: &Session,
    plan: &CellPlan,
    arc: &ArcPlan,
    pin: &crate::kit::model::Pin,
    fj: f64,
    allowed: &dyn Fn(f64) -> f64,
    accuracy: &Accuracy,
    checks: &mut Vec<Check>,
    errors: &mut Vec<f64>,
) -> Result<()> {
    let (view, name) = (&plan.view, &plan.kit_cell.name);
    for state in &arc.states {
        let when = arcs::when_string(&state.side);
        let Some(power) = pin.power.iter().find(|p| p.related_pin.as_deref() == Some(arc.input.as_str()) && p.when.as_deref() == Some(when.as_str())) else {
            checks.push(Check { item: format!("{} to {} when {when}: no written internal_power group", arc.input, arc.output), ours: f64::NAN, reference: 0.0, allowed: 0.0 });
            continue;
        };
        let rises = crate::characterise::build::enable_rises(plan, state)?;
        let (table_name, table) = if rises { ("rise_power", &power.rise_power) } else { ("fall_power", &power.fall_power) };
        for &slew in &tables::unseen_points(&arc.slews) {
            for &load in &tables::unseen_points(&arc.loads) {
                let item = format!("energy {} to {} when {when} at slew {:.4} ns load {:.5} pF {table_name}", arc.input, arc.output, slew, load);
                let fresh = arc_point_of(context, view, name, arc, &[state], slew, load).map(|p| if rises { p.rise_energy_stream } else { p.fall_energy_stream });
                let Some(fresh) = fresh.filter(|f| f.is_finite()) else {
                    checks.push(Check { item: format!("{item}: point failed"), ours: f64::NAN, reference: 0.0, allowed: 0.0 });
                    continue;
                };
                let written = written_at(table, slew, load) * fj;
                errors.push(100.0 * tables::relative_error(written, fresh * 1e3, accuracy.unseen_energy.floor_fj));
                checks.push(Check { item, ours: written, reference: fresh * 1e3, allowed: allowed(fresh * 1e3) });
            }
        }
    }
    Ok(())
}

/// One class of timing tables (a timing type and a table) of a cell against the kit's tables of
/// the same pin, related pin and when, read at the kit's own grid points.
#[derive(Debug, PartialEq)]
pub(crate) struct KitTiming {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub table: &'static str,
    pub points: usize,
    /// ps
    pub median_difference: f64,
    /// written less the kit at the point of largest magnitude, ps
    pub worst_difference: f64,
    /// slew and load of that point, in the kit's units
    pub worst_point: (f64, f64),
}

/// Delay and slew tables against the kit's at every kit grid point, where ours is read by
/// bilinear lookup, so grids of either side may differ. Scalar tables and groups without a kit
/// counterpart are left out.
pub(crate) fn timing_against_kit(kit_cell: &Cell, cell: &Cell, units: Units, kit_units: Units) -> Result<Vec<KitTiming>> {
    let slew_scale = kit_units.time_ns / units.time_ns;
    let load_scale = kit_units.capacitance_pf / units.capacitance_pf;
    let mut classes = Vec::new();
    for pin in &cell.pins {
        let Some(kit_pin) = kit_cell.pin(&pin.name) else { continue };
        for timing in &pin.timing {
            let kind = if timing.timing_type.is_empty() { "combinational" } else { timing.timing_type.as_str() };
            let kit = kit_pin.timing.iter().find(|k| {
                let kit_kind = if k.timing_type.is_empty() { "combinational" } else { k.timing_type.as_str() };
                k.related_pin == timing.related_pin && kit_kind == kind && k.when == timing.when
            });
            let Some(kit) = kit else { continue };
            for (table, written, shipped) in [
                ("cell_rise", &timing.cell_rise, &kit.cell_rise),
                ("cell_fall", &timing.cell_fall, &kit.cell_fall),
                ("rise_transition", &timing.rise_transition, &kit.rise_transition),
                ("fall_transition", &timing.fall_transition, &kit.fall_transition),
            ] {
                let (Some(written), Some(shipped)) = (written, shipped) else { continue };
                if written.index_1.is_empty() || shipped.index_1.is_empty() {
                    continue;
                }
                tables::check_table(written).with_context(|| format!("{} {} from {} {table}", cell.name, pin.name, timing.related_pin))?;
                tables::check_table(shipped).with_context(|| format!("kit {} {} from {} {table}", cell.name, pin.name, timing.related_pin))?;
                let mut differences = Vec::new();
                let mut worst: Option<(f64, (f64, f64))> = None;
                for (row, &slew) in shipped.index_1.iter().enumerate() {
                    for column in 0..shipped.columns() {
                        let load = shipped.index_2.get(column).copied().unwrap_or(0.0);
                        let ours = tables::interpolate(written, slew * slew_scale, load * load_scale) * units.time_ns * 1e3;
                        let difference = ours - shipped.at(row, column) * kit_units.time_ns * 1e3;
                        if !difference.is_finite() {
                            anyhow::bail!("{} {} from {} {table}: no finite difference at slew {slew} load {load}", cell.name, pin.name, timing.related_pin);
                        }
                        differences.push(difference.abs());
                        if worst.is_none_or(|(largest, _)| difference.abs() > largest.abs()) {
                            worst = Some((difference, (slew, load)));
                        }
                    }
                }
                let Some((worst_difference, worst_point)) = worst else { continue };
                classes.push(KitTiming {
                    pin: pin.name.clone(),
                    related_pin: timing.related_pin.clone(),
                    timing_type: kind.to_string(),
                    table,
                    points: differences.len(),
                    median_difference: gates::median(&differences)?.unwrap_or(f64::NAN),
                    worst_difference,
                    worst_point,
                });
            }
        }
    }
    Ok(classes)
}

/// The gates of one cell, judged on the cell as read back from the written Liberty, whose
/// values are in the library's units.
pub(crate) fn evaluate(context: &Session, plan: &CellPlan, cell: &Cell, units: Units, accuracy: &Accuracy, histograms: &mut String, notes: &mut Vec<String>) -> Result<Vec<GateResult>> {
    let view = &plan.view;
    let name = &plan.kit_cell.name;
    let mut results = vec![failed_points_result(context, view, name)];

    // kit power median: output groups against the kit's event energy, input-pin groups against the kit's group of that pin
    let kit_units = crate::kit::model::units(&context.header).context("units of the kit's library")?;
    let comparison = compare_with_kit(&plan.kit_cell, cell, &plan.arcs, units.energy_pj * 1e3, kit_units.energy_pj * 1e3, context.vdd);
    let mut output_pairs = Vec::new();
    let mut three_state_pairs = Vec::new();
    let mut input_pairs = Vec::new();
    let mut without_well = Vec::new();
    for entry in &comparison.entries {
        let well = match &entry.related {
            Some(related) => {
                let enables = plan.arcs.iter().any(|a| &a.input == related && a.output == entry.pin && a.kind == ArcKind::Enable);
                if enables { three_state_pairs.push((entry.ours, entry.kit)) } else { output_pairs.push((entry.ours, entry.kit)) }
                plan.arcs
                    .iter()
                    .find(|a| &a.input == related && a.output == entry.pin)
                    .and_then(|a| arc_point(context, view, name, a, grid_value(&a.slews, entry.slew), grid_value(&a.loads, entry.load)))
                    .map(|p| if entry.rise { p.rise_well } else { p.fall_well })
            }
            None => {
                input_pairs.push((entry.ours, entry.kit));
                plan.hidden
                    .iter()
                    .find(|h| h.state.input == entry.pin && Some(arcs::when_string(&h.state.side)) == entry.when)
                    .and_then(|h| hidden_point(context, view, name, h, grid_value(&h.slews, entry.slew)))
                    .map(|p| if entry.rise { p.rise_well } else { p.fall_well })
            }
        };
        if let Some(well) = well {
            without_well.push((entry.ours - well * 1e3, entry.kit));
        }
    }
    notes.push(format!(
        "kit power median {view} {name}: {} entries compared ({} output, {} three-state, {} input-pin); groups with no kit counterpart: {}",
        comparison.entries.len(),
        output_pairs.len(),
        three_state_pairs.len(),
        input_pairs.len(),
        if comparison.unmatched.is_empty() { "none".to_string() } else { comparison.unmatched.len().to_string() }
    ));
    for unmatched in &comparison.unmatched {
        notes.push(format!("  no kit counterpart {view} {name}: {unmatched}"));
    }
    let bound = if view == "plain" { accuracy.kit_power_median.plain_pct } else { accuracy.kit_power_median.extracted_pct };
    let floor = accuracy.kit_power_median.floor_fj;
    let all: Vec<(f64, f64)> = output_pairs.iter().chain(three_state_pairs.iter()).chain(input_pairs.iter()).copied().collect();
    let median = gates::kit_power_median(&all, floor)?.ok_or_else(|| anyhow!("{view} {name}: no internal_power entry to compare with the kit"))?;
    results.push(GateResult {
        gate: "kit_power_median".into(),
        view: view.clone(),
        cell: name.clone(),
        figure: median,
        bound,
        unit: "%".into(),
        pass: median <= bound,
        worst_item: None,
    });
    let errors = |pairs: &[(f64, f64)]| pairs.iter().map(|(o, k)| 100.0 * tables::relative_error(*o, *k, floor)).collect::<Vec<f64>>();
    let output_errors = errors(&output_pairs);
    let three_state_kit_errors = errors(&three_state_pairs);
    let input_errors = errors(&input_pairs);
    let share_input = {
        let total: f64 = output_errors.iter().chain(three_state_kit_errors.iter()).chain(input_errors.iter()).sum();
        if total > 0.0 { 100.0 * input_errors.iter().sum::<f64>() / total } else { 0.0 }
    };
    writeln!(histograms, "### {view} {name}\n")?;
    writeln!(histograms, "input-pin groups carry {share_input:.1} % of the summed power error against the kit\n")?;
    if let Some(alone) = gates::kit_power_median(&without_well, floor)? {
        writeln!(
            histograms,
            "with the supply taken as VPWR alone (VPB left out) the kit power median would be {alone:.1} % over {} entries, against {median:.1} % written\n",
            without_well.len()
        )?;
    }
    writeln!(histograms, "```\n{}```\n", gates::histogram("output power against the kit", &output_errors))?;
    if !three_state_pairs.is_empty() {
        writeln!(histograms, "```\n{}```\n", gates::histogram("three-state power against the kit", &three_state_kit_errors))?;
    }
    writeln!(histograms, "```\n{}```\n", gates::histogram("hidden power against the kit (every when group against the kit's one group)", &input_errors))?;

    // delay and slew tables at the kit's grid points
    let classes = timing_against_kit(&plan.kit_cell, cell, units, kit_units)?;
    if !classes.is_empty() {
        writeln!(histograms, "timing against the kit at its grid points (written less the kit)\n")?;
        writeln!(histograms, "| pin | related pin | timing type | table | points | median of the magnitude (ps) | largest (ps) | at slew, load |")?;
        writeln!(histograms, "| --- | --- | --- | --- | --- | --- | --- | --- |")?;
        for class in &classes {
            writeln!(
                histograms,
                "| {} | {} | {} | {} | {} | {:.1} | {:.1} | {}, {} |",
                class.pin,
                class.related_pin,
                class.timing_type,
                class.table,
                class.points,
                class.median_difference,
                class.worst_difference,
                class.worst_point.0,
                class.worst_point.1
            )?;
        }
        writeln!(histograms)?;
    }

    let Unseen { energy: energy_checks, timing: timing_checks, energy_errors, three_state_errors, hidden_errors, delay_errors, slew_errors } =
        unseen_checks(context, plan, cell, units, accuracy)?;
    for (gate, checks, bound, unit) in [
        ("unseen_energy", &energy_checks, accuracy.unseen_energy.pct, "fJ"),
        ("unseen_timing", &timing_checks, accuracy.unseen_timing.pct, "ps"),
    ] {
        let worst = gates::worst(checks);
        let (figure, pass, item) = match worst {
            Some(w) => (w.excess(), w.excess() <= 1.0, Some(format!("{}: written {:.3} {unit}, fresh {:.3} {unit}, allowed {:.3} {unit}", w.item, w.ours, w.reference, w.allowed))),
            None => (f64::NAN, false, Some("no unseen point".into())),
        };
        results.push(GateResult {
            gate: gate.into(),
            view: view.clone(),
            cell: name.clone(),
            figure,
            bound: 1.0,
            unit: format!("of the allowed error ({bound} % or floor)"),
            pass,
            worst_item: item,
        });
    }

    // measure agreement at every grid point
    let mut agreement = Vec::new();
    let mut points = Vec::new();
    for arc in &plan.arcs {
        for state in &arc.states {
            for &slew in &arc.slews {
                for &load in &arc.loads {
                    points.push(key(view, name, &arc.input, &arc.output, &state.side, slew, load));
                }
            }
        }
    }
    for hidden in &plan.hidden {
        for &slew in &hidden.slews {
            points.push(key(view, name, &hidden.state.input, "", &hidden.state.side, slew, hidden.load));
        }
    }
    for point in &points {
        let Some(record) = context.records.get(point) else {
            agreement.push(Check { item: format!("{} [{}]: no record", point.input, point.side), ours: f64::NAN, reference: 0.0, allowed: 0.0 });
            continue;
        };
        for edge in &record.edges {
            let first = edge.energy_measure * 1e3;
            let second = edge.energy_stream * 1e3;
            agreement.push(Check {
                item: format!("{} [{}] slew {:.4} load {:.5} {}", point.input, point.side, f64::from_bits(point.slew), f64::from_bits(point.load), if edge.input_rise { "rise" } else { "fall" }),
                ours: first,
                reference: second,
                allowed: (accuracy.measure_agreement.pct / 100.0 * second.abs()).max(accuracy.measure_agreement.floor_fj),
            });
        }
    }
    let worst = gates::worst(&agreement);
    results.push(GateResult {
        gate: "measure_agreement".into(),
        view: view.clone(),
        cell: name.clone(),
        figure: worst.map_or(f64::NAN, Check::excess),
        bound: 1.0,
        unit: format!("of the allowed difference ({} % or {} fJ)", accuracy.measure_agreement.pct, accuracy.measure_agreement.floor_fj),
        pass: worst.map_or(false, |w| w.excess() <= 1.0),
        worst_item: worst.map(|w| format!("{}: .measure {:.4} fJ, callback {:.4} fJ", w.item, w.ours, w.reference)),
    });

    writeln!(histograms, "```\n{}```\n", gates::histogram("output energy, written table against fresh unseen runs", &energy_errors))?;
    if plan.arcs.iter().any(|a| a.kind == ArcKind::Enable) {
        writeln!(histograms, "```\n{}```\n", gates::histogram("three-state energy, written table against fresh unseen runs", &three_state_errors))?;
    }
    writeln!(histograms, "```\n{}```\n", gates::histogram("hidden energy, written table against fresh unseen runs", &hidden_errors))?;
    writeln!(histograms, "```\n{}```\n", gates::histogram("delay, written table against fresh unseen runs", &delay_errors))?;
    writeln!(histograms, "```\n{}```\n", gates::histogram("slew, written table against fresh unseen runs", &slew_errors))?;
    Ok(results)
}

/// Input edges (true for rise) that give the output edge, one per sensitizing state.
pub(crate) fn input_edges(states: &[ArcState], output_rise: bool) -> Vec<bool> {
    states.iter().map(|s| if s.positive { output_rise } else { !output_rise }).collect()
}

/// The kit's input-pin energy (pJ) that OpenSTA adds to an event on that pin, as the mean over the
/// given input edges. The kit's input groups carry no when, so they are charged on every edge of
/// the pin, and its output groups hold only the rest of the event; zapcorn's output groups hold the
/// whole event, so the kit's figure for the same event is the sum of both. A kit pin with no
/// internal_power group at all (every input of xnor3_1) is charged nothing by OpenSTA, so its
/// events are the kit's output entry alone. A table that a kit group lacks gives the reason, never zero.
pub(crate) fn kit_input_energy(kit_cell: &Cell, input: &str, edges: &[bool], slew: f64) -> std::result::Result<f64, String> {
    let pin = kit_cell.pin(input).ok_or_else(|| format!("the kit cell has no pin {input}"))?;
    let groups: Vec<&Power> = pin.power.iter().filter(|p| p.related_pin.is_none()).collect();
    if edges.is_empty() {
        return Err(format!("no sensitizing state gives the input edge of pin {input}"));
    }
    if pin.power.is_empty() {
        return Ok(0.0);
    }
    if groups.is_empty() {
        return Err(format!("kit pin {input} has internal_power groups, none of its own"));
    }
    let mut total = 0.0;
    for &rise in edges {
        let mut sum = 0.0;
        for group in &groups {
            let (table, name) = if rise { (&group.rise_power, "rise_power") } else { (&group.fall_power, "fall_power") };
            let table = table.as_ref().ok_or_else(|| format!("an internal_power group of kit pin {input} has no {name}"))?;
            sum += tables::interpolate(table, slew, 0.0);
        }
        total += sum / groups.len() as f64;
    }
    let energy = total / edges.len() as f64;
    if !energy.is_finite() {
        return Err(format!("the input power of kit pin {input} is not finite at slew {slew} ns"));
    }
    Ok(energy)
}

/// One written internal_power entry at a kit index point beside the kit's figure, in fJ.
#[derive(Clone, Debug, PartialEq)]
pub(crate) struct KitEntry {
    pub(crate) pin: String,
    pub(crate) related: Option<String>,
    pub(crate) when: Option<String>,
    /// rise_power, else fall_power
    pub(crate) rise: bool,
    pub(crate) slew: f64,
    pub(crate) load: f64,
    pub(crate) ours: f64,
    pub(crate) kit: f64,
}

#[derive(Debug, Default)]
pub(crate) struct KitComparison {
    pub(crate) entries: Vec<KitEntry>,
    /// written groups or tables with no kit counterpart, by name and reason
    pub(crate) unmatched: Vec<String>,
}

/// Entries in fJ: `ours_fj` and `kit_fj` are one energy unit of each library in fJ.
pub(crate) fn compare_with_kit(kit_cell: &Cell, cell: &Cell, arcs: &[ArcPlan], ours_fj: f64, kit_fj: f64, vdd: f64) -> KitComparison {
    let mut comparison = KitComparison::default();
    for pin in &cell.pins {
        for power in &pin.power {
            let group = match (&power.related_pin, &power.when) {
                (Some(related), _) => format!("pin {} related_pin {related}", pin.name),
                (None, Some(when)) => format!("pin {} when {when}", pin.name),
                (None, None) => format!("pin {}", pin.name),
            };
            let Some(kit_pin) = kit_cell.pin(&pin.name) else {
                comparison.unmatched.push(format!("{group}: the kit cell has no pin {}", pin.name));
                continue;
            };
            // a group with when meets the kit's group of the same when where the kit has one
            let kit_power = match &power.related_pin {
                Some(related) => {
                    let of_pin: Vec<&Power> = kit_pin.power.iter().filter(|p| p.related_pin.as_deref() == Some(related.as_str())).collect();
                    of_pin.iter().find(|p| p.when.is_some() && p.when == power.when).or(of_pin.first()).copied()
                }
                None => kit_pin.power.iter().find(|p| p.related_pin.is_none()),
            };
            // the kit indexes a three-state output's power by the external load and takes half of
            // that load's C*VDD^2 off, zapcorn indexes by the net's total and takes half of the
            // total off, so the kit's figure is read at its load plus its pin capacitance and loses
            // half of that capacitance's C*VDD^2
            let offset = if kit_pin.three_state.is_some() { kit_pin.capacitance.unwrap_or(0.0) } else { 0.0 };
            let kit_split = 0.5 * offset * vdd * vdd * 1e3 / kit_fj;
            let Some(kit_power) = kit_power else {
                comparison.unmatched.push(format!("{group}: the kit pin has no such internal_power group"));
                continue;
            };
            let arc = power.related_pin.as_ref().map(|related| arcs.iter().find(|a| &a.input == related && a.output == pin.name));
            if let Some(None) = arc {
                comparison.unmatched.push(format!("{group}: no characterised arc gives this group"));
                continue;
            }
            for (rise, table_name, ours, theirs) in
                [(true, "rise_power", &power.rise_power, &kit_power.rise_power), (false, "fall_power", &power.fall_power, &kit_power.fall_power)]
            {
                let Some(ours) = ours else { continue };
                let Some(theirs) = theirs else {
                    comparison.unmatched.push(format!("{group} {table_name}: the kit group has no {table_name}"));
                    continue;
                };
                let mut entries = Vec::new();
                let mut missing = None;
                for (i, &slew) in theirs.index_1.iter().enumerate() {
                    for j in 0..theirs.columns() {
                        let load = theirs.index_2.get(j).copied().unwrap_or(0.0);
                        let mut kit = (theirs.at(i, j) - kit_split) * kit_fj;
                        let mut share = 0.0;
                        if let Some(Some(arc)) = arc {
                            // an enable's input edge is the same for both output edges
                            let edges = match arc.kind {
                                ArcKind::Combinational => input_edges(&arc.states, rise),
                                _ => arc.states.iter().map(|s| s.positive).collect(),
                            };
                            match kit_input_energy(kit_cell, &arc.input, &edges, slew) {
                                Ok(energy) => kit += energy * kit_fj,
                                Err(reason) => {
                                    missing = Some(reason);
                                    break;
                                }
                            }
                            // zapcorn charges an enable event partly to the enable pin's own group
                            // of the same when, the kit all to the output's
                            if arc.kind == ArcKind::Enable {
                                match own_input_energy(cell, &arc.input, power.when.as_deref(), edges[0], slew) {
                                    Ok(energy) => share = energy * ours_fj,
                                    Err(reason) => {
                                        missing = Some(reason);
                                        break;
                                    }
                                }
                            }
                        }
                        let ours = table_value_at(ours, slew, load + offset) * ours_fj + share;
                        entries.push(KitEntry { pin: pin.name.clone(), related: power.related_pin.clone(), when: power.when.clone(), rise, slew, load: load + offset, ours, kit });
                    }
                    if missing.is_some() {
                        break;
                    }
                }
                match missing {
                    Some(reason) => comparison.unmatched.push(format!("{group} {table_name}: {reason}")),
                    None => comparison.entries.extend(entries),
                }
            }
        }
    }
    comparison
}

/// The written energy of an input pin's group of the given when, for one input edge (library units).
fn own_input_energy(cell: &Cell, input: &str, when: Option<&str>, rise: bool, slew: f64) -> std::result::Result<f64, String> {
    let pin = cell.pin(input).ok_or_else(|| format!("the written cell has no pin {input}"))?;
    let group = pin
        .power
        .iter()
        .find(|p| p.related_pin.is_none() && p.when.as_deref() == when)
        .ok_or_else(|| format!("written pin {input} has no internal_power group when {}", when.unwrap_or("(none)")))?;
    let table = if rise { &group.rise_power } else { &group.fall_power };
    let table = table.as_ref().ok_or_else(|| format!("the group of written pin {input} has no {}", if rise { "rise_power" } else { "fall_power" }))?;
    Ok(table_value_at(table, slew, 0.0))
}

/// A written table read at a point, NaN when the table is missing, so its check fails.
fn written_at(table: &Option<Table>, slew: f64, load: f64) -> f64 {
    table.as_ref().map_or(f64::NAN, |table| table_value_at(table, slew, load))
}

pub(crate) fn table_value_at(table: &Table, slew: f64, load: f64) -> f64 {
    // exact grid entries are read, not interpolated, so a refined row never shifts a kit point
    if let (Some(i), Some(j)) = (
        table.index_1.iter().position(|&v| same_point(v, slew)),
        if table.index_2.is_empty() { Some(0) } else { table.index_2.iter().position(|&v| same_point(v, load)) },
    ) {
        return table.at(i, j);
    }
    tables::interpolate(table, slew, load)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::arcs::HiddenState;
    use crate::characterise::plan::HiddenPlan;
    use crate::kit::model::{Pin, Timing};
    use crate::sim::worker::{EdgeRecord, Record};
    use std::path::{Path, PathBuf};

    const SLEWS: [f64; 2] = [0.1, 0.4];
    const LOADS: [f64; 2] = [0.01, 0.04];
    const HIDDEN_LOAD: f64 = 0.0005;
    const UNITS: Units = Units { time_ns: 1.0, capacitance_pf: 1.0, energy_pj: 1.0 };

    fn side(pairs: &[(&str, bool)]) -> Vec<(String, bool)> {
        pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
    }

    fn state(input: &str, pairs: &[(&str, bool)], positive: bool) -> ArcState {
        ArcState { input: input.into(), output: "Y".into(), side: side(pairs), positive, ..Default::default() }
    }

    // a mux whose select arc has a state of each sense and whose A0 has two hidden-power states
    fn plan() -> CellPlan {
        let arc = |input: &str, states: Vec<ArcState>| ArcPlan {
            kind: crate::characterise::arcs::ArcKind::Combinational,
            hidden_load: 0.0005,
            input: input.into(),
            output: "Y".into(),
            states,
            slews: SLEWS.to_vec(),
            loads: LOADS.to_vec(),
            kit_slews: SLEWS.to_vec(),
            kit_loads: LOADS.to_vec(),
        };
        let hidden = |pairs: &[(&str, bool)]| HiddenPlan {
            state: HiddenState { input: "A0".into(), side: side(pairs) },
            slews: SLEWS.to_vec(),
            kit_slews: SLEWS.to_vec(),
            load: HIDDEN_LOAD,
        };
        CellPlan {
            view: "plain".into(),
            kit_cell: Cell { name: "mux".into(), ..Default::default() },
            circuit: crate::fixtures::circuit("plain", "mux"),
            arcs: vec![
                arc("S", vec![state("S", &[("A0", false), ("A1", true)], false), state("S", &[("A0", true), ("A1", false)], true)]),
                arc("A1", vec![state("A1", &[("A0", false), ("S", true)], false), state("A1", &[("A0", true), ("S", true)], false)]),
            ],
            hidden: vec![hidden(&[("A1", false), ("S", true)]), hidden(&[("A1", true), ("S", true)])],
            events: vec![],
            inputs: vec!["A0".into(), "A1".into(), "S".into()],
            three_state: vec![],
            own: vec![],
        }
    }

    fn edge(input_rise: bool, output: Option<bool>, delay: f64, energy: f64) -> EdgeRecord {
        EdgeRecord {
            input_rise,
            outputs: output.map(|rise| vec![("Y".to_string(), rise, delay, 0.05)]).unwrap_or_default(),
            energy_measure: energy,
            energy_stream: energy,
            ..Default::default()
        }
    }

    // the select is 0.4 ns slow in its negative state and 0.2 ns in its positive one; the A0
    // hidden states draw 10 and 20 fJ on a rise and 8 and 16 fJ on a fall
    fn session(plan: &CellPlan) -> Session {
        let mut session = crate::fixtures::session("test", Path::new("."), false);
        let slews: Vec<f64> = SLEWS.iter().copied().chain(tables::unseen_points(&SLEWS)).collect();
        let loads: Vec<f64> = LOADS.iter().copied().chain(tables::unseen_points(&LOADS)).collect();
        for arc in &plan.arcs {
            for state in &arc.states {
                let delay = if state.positive { 0.2 } else { 0.4 };
                let record = Record { edges: vec![edge(true, Some(state.positive), delay, 0.01), edge(false, Some(!state.positive), delay, 0.01)], ..Default::default() };
                for &slew in &slews {
                    for &load in &loads {
                        session.records.insert(key("plain", "mux", &arc.input, &arc.output, &state.side, slew, load), record.clone());
                    }
                }
            }
        }
        for (hidden, scale) in plan.hidden.iter().zip([1.0, 2.0]) {
            let record = Record { edges: vec![edge(true, None, 0.0, 0.010 * scale), edge(false, None, 0.0, 0.008 * scale)], ..Default::default() };
            for &slew in &slews {
                session.records.insert(key("plain", "mux", "A0", "", &hidden.state.side, slew, HIDDEN_LOAD), record.clone());
            }
        }
        session
    }

    fn flat(value: f64, loads: &[f64]) -> Option<Table> {
        Some(Table { template: String::new(), index_1: SLEWS.to_vec(), index_2: loads.to_vec(), values: vec![value; SLEWS.len() * loads.len().max(1)] })
    }

    fn timing(related: &str, sense: &str, delay: f64) -> Timing {
        Timing {
            related_pin: related.into(),
            timing_sense: sense.into(),
            timing_type: "combinational".into(),
            when: None,
            cell_rise: flat(delay, &LOADS),
            cell_fall: flat(delay, &LOADS),
            rise_transition: flat(0.05, &LOADS),
            fall_transition: flat(0.05, &LOADS),
        }
    }

    fn hidden_group(when: &str, rise: f64, fall: f64) -> Power {
        Power { related_pin: None, when: Some(when.into()), rise_power: flat(rise, &[]), fall_power: flat(fall, &[]) }
    }

    fn written(select: Vec<Timing>, hidden: Vec<Power>) -> Cell {
        let output_power = |related: &str| Power { related_pin: Some(related.into()), when: None, rise_power: flat(0.01, &LOADS), fall_power: flat(0.01, &LOADS) };
        let mut timing = select;
        timing.push(self::timing("A1", "negative_unate", 0.4));
        Cell {
            name: "mux".into(),
            pins: vec![
                Pin { name: "A0".into(), direction: "input".into(), power: hidden, ..Default::default() },
                Pin { name: "A1".into(), direction: "input".into(), ..Default::default() },
                Pin { name: "S".into(), direction: "input".into(), ..Default::default() },
                Pin { name: "Y".into(), direction: "output".into(), timing, power: vec![output_power("S"), output_power("A1")], ..Default::default() },
            ],
            ..Default::default()
        }
    }

    fn good_hidden() -> Vec<Power> {
        vec![hidden_group("!A1&S", 0.010, 0.008), hidden_group("A1&S", 0.020, 0.016)]
    }

    fn worst(checks: &[Check]) -> (f64, String) {
        let worst = gates::worst(checks).unwrap();
        (worst.excess(), worst.item.clone())
    }

    fn accuracy() -> Accuracy {
        crate::characterise::accuracy::read_accuracy(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("spec/accuracy.toml")).unwrap()
    }

    fn checks(cell: &Cell) -> Unseen {
        let plan = plan();
        unseen_checks(&session(&plan), &plan, cell, UNITS, &accuracy()).unwrap()
    }

    #[test]
    fn each_sense_group_is_held_to_its_own_states() {
        let good = checks(&written(vec![timing("S", "negative_unate", 0.4), timing("S", "positive_unate", 0.2)], good_hidden()));
        assert_eq!(worst(&good.timing).0, 0.0);
        assert_eq!(worst(&good.energy).0, 0.0);
        // 2 unseen points a group times four tables, for the two select groups and the unate A1 group
        assert_eq!(good.timing.len(), 12);

        let swapped = checks(&written(vec![timing("S", "negative_unate", 0.2), timing("S", "positive_unate", 0.4)], good_hidden()));
        let (excess, item) = worst(&swapped.timing);
        // the positive group is 200 ps off against 5 % of its fresh 200 ps
        assert!((excess - 20.0).abs() < 1e-9 && item.contains("S to Y positive_unate"), "{excess} {item}");
    }

    #[test]
    fn a_missing_or_foreign_sense_group_fails() {
        let one = checks(&written(vec![timing("S", "non_unate", 0.4)], good_hidden()));
        let failed: Vec<&str> = one.timing.iter().filter(|c| c.excess() > 1.0).map(|c| c.item.as_str()).collect();
        assert!(failed.iter().any(|item| item.contains("written non_unate group has no such sensitizing state")), "{failed:?}");
        assert!(failed.iter().any(|item| item.contains("no written negative_unate combinational group")), "{failed:?}");
        assert!(failed.iter().any(|item| item.contains("no written positive_unate combinational group")), "{failed:?}");
    }

    #[test]
    fn a_hidden_group_is_judged_in_the_state_its_when_names() {
        // the two groups trade their when strings, so each table meets the other state's runs
        let traded = checks(&written(
            vec![timing("S", "negative_unate", 0.4), timing("S", "positive_unate", 0.2)],
            vec![hidden_group("A1&S", 0.010, 0.008), hidden_group("!A1&S", 0.020, 0.016)],
        ));
        let (excess, item) = worst(&traded.energy);
        assert!(excess > 1.0 && item.starts_with("hidden A0 when "), "{excess} {item}");

        // every literal inverted names a state where A0 switches Y
        let inverted = checks(&written(
            vec![timing("S", "negative_unate", 0.4), timing("S", "positive_unate", 0.2)],
            vec![hidden_group("A1&!S", 0.010, 0.008), hidden_group("A1&S", 0.020, 0.016)],
        ));
        let failed: Vec<&str> = inverted.energy.iter().filter(|c| c.excess() > 1.0).map(|c| c.item.as_str()).collect();
        assert!(failed.iter().any(|item| item.contains("when A1&!S: not a hidden-power state")), "{failed:?}");
        assert!(failed.iter().any(|item| item.contains("when !A1&S: no written group names this state")), "{failed:?}");

        // a when of two states, and a garbled one
        for when in ["S", "A1&&S"] {
            let wide = checks(&written(
                vec![timing("S", "negative_unate", 0.4), timing("S", "positive_unate", 0.2)],
                vec![hidden_group(when, 0.010, 0.008), hidden_group("A1&S", 0.020, 0.016)],
            ));
            assert!(worst(&wide.energy).0.is_infinite(), "{when}");
        }
    }

    // timing against the kit

    fn table(index_1: &[f64], index_2: &[f64], values: Vec<f64>) -> Table {
        Table { template: "t".into(), index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
    }

    // bilinear, so a lookup anywhere on or beyond the grid gives it exactly
    fn plane(slew: f64, load: f64) -> f64 {
        0.1 + 0.5 * slew + 3.0 * load + 10.0 * slew * load
    }

    fn timing_cell(related: &str, timing_type: &str, cell_rise: Table) -> Cell {
        let timing = Timing { related_pin: related.into(), timing_type: timing_type.into(), cell_rise: Some(cell_rise), ..Default::default() };
        Cell { name: "c".into(), pins: vec![Pin { name: "Z".into(), direction: "output".into(), timing: vec![timing], ..Default::default() }], ..Default::default() }
    }

    // ours on a grid that the kit's points miss in both axes, the last beyond it
    fn ours(units_ns: f64, units_pf: f64) -> Cell {
        let slews = [0.05, 0.3];
        let loads = [0.005, 0.03];
        let values = slews.iter().flat_map(|&s| loads.iter().map(move |&c| plane(s, c) / units_ns)).collect();
        let index_1: Vec<f64> = slews.iter().map(|s| s / units_ns).collect();
        let index_2: Vec<f64> = loads.iter().map(|c| c / units_pf).collect();
        timing_cell("TE_B", "three_state_disable", table(&index_1, &index_2, values))
    }

    fn kit(values: Vec<f64>) -> Cell {
        timing_cell("TE_B", "three_state_disable", table(&[0.1, 0.4], &[0.01, 0.04], values))
    }

    #[test]
    fn timing_against_the_kit_reads_ours_at_the_kit_points_by_hand() {
        // ours at the kit points: 0.1+0.05+0.03+0.01 = 0.19, 0.1+0.05+0.12+0.04 = 0.31, 0.1+0.2+0.03+0.04 = 0.37, 0.1+0.2+0.12+0.16 = 0.58 ns
        let kit_cell = kit(vec![0.18, 0.33, 0.37, 0.50]);
        let classes = timing_against_kit(&kit_cell, &ours(1.0, 1.0), UNITS, UNITS).unwrap();
        assert_eq!(classes.len(), 1);
        let class = &classes[0];
        assert_eq!((class.pin.as_str(), class.related_pin.as_str(), class.timing_type.as_str(), class.table), ("Z", "TE_B", "three_state_disable", "cell_rise"));
        assert_eq!(class.points, 4);
        // differences 10, -20, 0 and 80 ps
        assert!((class.median_difference - 15.0).abs() < 1e-9, "{class:?}");
        assert!((class.worst_difference - 80.0).abs() < 1e-9, "{class:?}");
        assert_eq!(class.worst_point, (0.4, 0.04));
    }

    #[test]
    fn timing_against_the_kit_keeps_the_sign_of_the_largest_in_either_order() {
        // -90 ps at the first point, +80 ps at the last
        let classes = timing_against_kit(&kit(vec![0.28, 0.31, 0.37, 0.50]), &ours(1.0, 1.0), UNITS, UNITS).unwrap();
        assert!((classes[0].worst_difference + 90.0).abs() < 1e-9, "{:?}", classes[0]);
        assert_eq!(classes[0].worst_point, (0.1, 0.01));
        // +80 ps first, -90 ps last
        let classes = timing_against_kit(&kit(vec![0.11, 0.31, 0.37, 0.67]), &ours(1.0, 1.0), UNITS, UNITS).unwrap();
        assert!((classes[0].worst_difference + 90.0).abs() < 1e-9, "{:?}", classes[0]);
        assert_eq!(classes[0].worst_point, (0.4, 0.04));
    }

    #[test]
    fn timing_against_the_kit_converts_the_written_units() {
        let kit_cell = kit(vec![0.18, 0.33, 0.37, 0.50]);
        let in_ps = Units { time_ns: 0.001, capacitance_pf: 0.001, energy_pj: 1.0 };
        let classes = timing_against_kit(&kit_cell, &ours(0.001, 0.001), in_ps, UNITS).unwrap();
        assert!((classes[0].median_difference - 15.0).abs() < 1e-6, "{:?}", classes[0]);
        assert!((classes[0].worst_difference - 80.0).abs() < 1e-6, "{:?}", classes[0]);
    }

    #[test]
    fn timing_against_the_kit_skips_groups_it_has_no_counterpart_for_and_scalars() {
        let kit_cell = kit(vec![0.18, 0.33, 0.37, 0.50]);
        let other_type = timing_cell("TE_B", "three_state_enable", ours(1.0, 1.0).pins[0].timing[0].cell_rise.clone().unwrap());
        assert!(timing_against_kit(&kit_cell, &other_type, UNITS, UNITS).unwrap().is_empty());
        let other_pin = timing_cell("A", "three_state_disable", ours(1.0, 1.0).pins[0].timing[0].cell_rise.clone().unwrap());
        assert!(timing_against_kit(&kit_cell, &other_pin, UNITS, UNITS).unwrap().is_empty());
        let scalar = timing_cell("TE_B", "three_state_disable", table(&[], &[], vec![0.0]));
        assert!(timing_against_kit(&kit_cell, &scalar, UNITS, UNITS).unwrap().is_empty());
    }

    #[test]
    fn timing_against_the_kit_fails_on_a_garbled_table() {
        let kit_cell = kit(vec![0.18, 0.33, 0.37]);
        let error = timing_against_kit(&kit_cell, &ours(1.0, 1.0), UNITS, UNITS).unwrap_err();
        assert!(format!("{error:#}").contains("kit c Z from TE_B cell_rise"), "{error:#}");
    }

}
