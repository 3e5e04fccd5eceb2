use crate::characterise::accuracy::Accuracy;
use crate::characterise::arcs::{self, ArcState};
use crate::characterise::build::{arc_point_of, hidden_point, ArcPoint, QUANTITIES};
use crate::characterise::plan::{arc_grid_jobs, hidden_grid_jobs, key, side_text, ArcPlan, CellPlan, HiddenPlan, Planned, Session};
use crate::kit::model::Table;
use crate::kit::tables;

/// Refinement passes at most.
pub const PASSES: usize = 3;

/// Adds the slew row and load column of every cell centre whose value misses bilinear
/// interpolation of the current grid by more than half the gate's bound.
pub(crate) fn refine(context: &Session, plan: &mut CellPlan, accuracy: &Accuracy) -> (usize, Vec<Planned>) {
    let mut added = 0;
    let mut jobs = Vec::new();
    let view = plan.view.clone();
    let cell = plan.kit_cell.name.clone();
    let snapshot: Vec<ArcPlan> = plan.arcs.clone();
    for (index, arc) in snapshot.iter().enumerate() {
        let Misses { rows, columns, .. } = misses_of_arc(context, &view, &cell, arc, accuracy);
        if rows.is_empty() && columns.is_empty() {
            continue;
        }
        added += rows.len() + columns.len();
        let target = &mut plan.arcs[index];
        target.slews = tables::merge_index(&target.slews, &rows);
        target.loads = tables::merge_index(&target.loads, &columns);
        let grown = target.clone();
        jobs.extend(arc_grid_jobs(context, plan, &grown));
    }
    let hidden_snapshot = plan.hidden.clone();
    for (index, hidden) in hidden_snapshot.iter().enumerate() {
        let rows = hidden_misses(context, &view, &cell, hidden, accuracy).rows;
        if rows.is_empty() {
            continue;
        }
        added += rows.len();
        let target = &mut plan.hidden[index];
        target.slews = tables::merge_index(&target.slews, &rows);
        let grown = target.clone();
        jobs.extend(hidden_grid_jobs(context, plan, &grown));
    }
    (added, jobs)
}

/// Centres past half the gate's bound (as rows and columns to add) and centres whose point failed.
#[derive(Debug, Default, PartialEq)]
pub(crate) struct Misses {
    pub(crate) rows: Vec<f64>,
    pub(crate) columns: Vec<f64>,
    pub(crate) failed: Vec<String>,
}

/// The error of the first state that voids a point, or the state with no record.
pub(crate) fn point_failure(context: &Session, view: &str, cell: &str, input: &str, output: &str, sides: &[&[(String, bool)]], slew: f64, load: f64) -> String {
    for side in sides {
        match context.records.get(&key(view, cell, input, output, side, slew, load)) {
            None => return format!("[{}] has no record", side_text(side)),
            Some(record) => {
                if let Some(error) = &record.error {
                    return format!("[{}] {error}", side_text(side));
                }
            }
        }
    }
    "no state gives both output edges".into()
}

pub(crate) fn misses_of_arc(context: &Session, view: &str, cell: &str, arc: &ArcPlan, accuracy: &Accuracy) -> Misses {
    let centres_1 = tables::geometric_midpoints(&arc.slews);
    let centres_2 = tables::geometric_midpoints(&arc.loads);
    let mut misses = Misses::default();
    let (mut rows, mut columns) = (Vec::new(), Vec::new());
    let sides: Vec<&[(String, bool)]> = arc.states.iter().map(|s| s.side.as_slice()).collect();

    // timing is judged per sense group, as it is written; energy over every state
    let all: Vec<&ArcState> = arc.states.iter().collect();
    let mut views: Vec<(Vec<&ArcState>, bool)> = arcs::sense_groups(&arc.states)
        .map(|groups| groups.into_iter().map(|(_, states)| (states, true)).collect())
        .unwrap_or_default();
    views.push((all, false));

    for (states, timing) in &views {
        let point = |slew: f64, load: f64| arc_point_of(context, view, cell, arc, states, slew, load);
        let grid: Vec<Vec<Option<ArcPoint>>> = arc.slews.iter().map(|&s| arc.loads.iter().map(|&l| point(s, l)).collect()).collect();
        for (i, &slew) in centres_1.iter().enumerate() {
            for (j, &load) in centres_2.iter().enumerate() {
                let Some(centre) = point(slew, load) else {
                    if !*timing {
                        let cause = point_failure(context, view, cell, &arc.input, &arc.output, &sides, slew, load);
                        misses.failed.push(format!("{} to {} centre at slew {slew:.4} ns load {load:.5} pF failed: {cause}", arc.input, arc.output));
                    }
                    continue;
                };
                // a failed grid point voids its cell's tables and stands among its failed points
                let corners = [grid[i][j], grid[i][j + 1], grid[i + 1][j], grid[i + 1][j + 1]];
                if corners.iter().any(Option::is_none) {
                    continue;
                }
                for (_, quantity, of_timing) in QUANTITIES {
                    if of_timing != *timing {
                        continue;
                    }
                    let table = Table {
                        template: String::new(),
                        index_1: vec![arc.slews[i], arc.slews[i + 1]],
                        index_2: vec![arc.loads[j], arc.loads[j + 1]],
                        values: corners.iter().map(|c| quantity(&c.unwrap())).collect(),
                    };
                    let estimate = tables::interpolate(&table, slew, load);
                    let (pct, floor) = if of_timing {
                        (accuracy.unseen_timing.pct, accuracy.unseen_timing.floor_ps * 1e-3)
                    } else {
                        (accuracy.unseen_energy.pct, accuracy.unseen_energy.floor_fj * 1e-3)
                    };
                    if !tables::within(quantity(&centre), estimate, pct / 2.0, floor / 2.0) {
                        rows.push(slew);
                        columns.push(load);
                        break;
                    }
                }
            }
        }
    }
    misses.rows = tables::merge_index(&[], &rows);
    misses.columns = tables::merge_index(&[], &columns);
    misses
}

pub(crate) fn hidden_misses(context: &Session, view: &str, cell: &str, hidden: &HiddenPlan, accuracy: &Accuracy) -> Misses {
    let mut misses = Misses::default();
    let centres = tables::geometric_midpoints(&hidden.slews);
    let side = [hidden.state.side.as_slice()];
    for (i, &slew) in centres.iter().enumerate() {
        let Some(c) = hidden_point(context, view, cell, hidden, slew) else {
            let cause = point_failure(context, view, cell, &hidden.state.input, "", &side, slew, hidden.load);
            misses.failed.push(format!(
                "{} when {} centre at slew {slew:.4} ns failed: {cause}",
                hidden.state.input,
                arcs::when_string(&hidden.state.side)
            ));
            continue;
        };
        let (Some(a), Some(b)) = (
            hidden_point(context, view, cell, hidden, hidden.slews[i]),
            hidden_point(context, view, cell, hidden, hidden.slews[i + 1]),
        ) else {
            continue;
        };
        for (left, right, middle) in [(a.rise, b.rise, c.rise), (a.fall, b.fall, c.fall)] {
            let table = Table { template: String::new(), index_1: vec![hidden.slews[i], hidden.slews[i + 1]], index_2: vec![], values: vec![left, right] };
            let estimate = tables::interpolate(&table, slew, 0.0);
            if !tables::within(middle, estimate, accuracy.unseen_energy.pct / 2.0, accuracy.unseen_energy.floor_fj * 1e-3 / 2.0) {
                misses.rows.push(slew);
                break;
            }
        }
    }
    misses
}

pub(crate) fn midpoint_misses(context: &Session, plan: &CellPlan, accuracy: &Accuracy) -> Vec<String> {
    let mut lines = Vec::new();
    let (view, name) = (&plan.view, &plan.kit_cell.name);
    for arc in &plan.arcs {
        let misses = misses_of_arc(context, view, name, arc, accuracy);
        if !misses.rows.is_empty() || !misses.columns.is_empty() {
            lines.push(format!(
                "after {PASSES} passes {view} {name} {} to {}: midpoints still past half the bound at slews {:?} loads {:?}",
                arc.input, arc.output, misses.rows, misses.columns
            ));
        }
        lines.extend(misses.failed.iter().map(|failure| format!("FAILED {view} {name} {failure}")));
    }
    for hidden in &plan.hidden {
        let misses = hidden_misses(context, view, name, hidden, accuracy);
        if !misses.rows.is_empty() {
            lines.push(format!(
                "after {PASSES} passes {view} {name} {} when {}: midpoints still past half the bound at slews {:?}",
                hidden.state.input,
                arcs::when_string(&hidden.state.side),
                misses.rows
            ));
        }
        lines.extend(misses.failed.iter().map(|failure| format!("FAILED {view} {name} {failure}")));
    }
    lines
}
