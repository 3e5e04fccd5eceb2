use std::collections::HashSet;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::characterise::accuracy::Accuracy;
use crate::kit::model::{units, Cell, Header, Library, Pin, Table, Units};
use crate::kit::tables::relative_error;
use crate::kit;

// index values closer than this, relative to the larger, are one point
const SAME_POINT: f64 = 1e-5;

const ONE_PERCENT: f64 = 0.01;
const CAPACITANCE_PCT: f64 = 5.0;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Class {
    Delay,
    Transition,
    OutputPower,
    HiddenPower,
    Capacitance,
}

impl Class {
    pub const ALL: [Class; 5] = [
        Class::Delay,
        Class::Transition,
        Class::OutputPower,
        Class::HiddenPower,
        Class::Capacitance,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Class::Delay => "delay",
            Class::Transition => "transition",
            Class::OutputPower => "output power",
            Class::HiddenPower => "hidden power",
            Class::Capacitance => "capacitance",
        }
    }
}

// units and bounds

fn same_units(first: Units, second: Units) -> bool {
    let close = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs());
    close(first.time_ns, second.time_ns)
        && close(first.capacitance_pf, second.capacitance_pf)
        && close(first.energy_pj, second.energy_pj)
}

/// Relative bound and floor of one class, the floor in library units.
#[derive(Clone, Debug, PartialEq)]
pub struct Bound {
    pub relative: f64,
    pub floor: f64,
    pub label: String,
}

pub fn bounds(accuracy: &Accuracy, units: Units) -> [Bound; 5] {
    let timing = &accuracy.unseen_timing;
    let timing = Bound {
        relative: timing.pct / 100.0,
        floor: timing.floor_ps * 1e-3 / units.time_ns,
        label: format!("{} %, floor {} ps", timing.pct, timing.floor_ps),
    };
    let energy = &accuracy.unseen_energy;
    let energy = Bound {
        relative: energy.pct / 100.0,
        floor: energy.floor_fj * 1e-3 / units.energy_pj,
        label: format!("{} %, floor {} fJ", energy.pct, energy.floor_fj),
    };
    let capacitance = Bound {
        relative: CAPACITANCE_PCT / 100.0,
        floor: 0.0,
        label: format!("{CAPACITANCE_PCT} %"),
    };
    [timing.clone(), timing, energy.clone(), energy, capacitance]
}

/// A value that is not finite, or any change from a zero reference with no floor, is an
/// infinite move, so it is counted over every bound instead of vanishing as NaN.
pub fn relative_move(old: f64, new: f64, floor: f64) -> f64 {
    if !old.is_finite() || !new.is_finite() {
        return f64::INFINITY;
    }
    if old == new {
        return 0.0;
    }
    relative_error(new, old, floor)
}

// shared index points

/// Pairs of positions at which two increasing indices hold the same point. Two empty
/// indices share their one position, as a scalar or a 1-D table has one row or column.
pub fn shared(old: &[f64], new: &[f64]) -> Vec<(usize, usize)> {
    if old.is_empty() && new.is_empty() {
        return vec![(0, 0)];
    }
    let mut pairs = Vec::new();
    let (mut i, mut j) = (0, 0);
    while i < old.len() && j < new.len() {
        let (a, b) = (old[i], new[j]);
        if (a - b).abs() <= SAME_POINT * a.abs().max(b.abs()) {
            pairs.push((i, j));
            i += 1;
            j += 1;
        } else if a < b {
            i += 1;
        } else {
            j += 1;
        }
    }
    pairs
}

fn point(table: &Table, row: usize, column: usize) -> String {
    match (table.index_1.get(row), table.index_2.get(column)) {
        (None, _) => "the scalar value".to_string(),
        (Some(first), None) => format!("index_1 {first}"),
        (Some(first), Some(second)) => format!("index_1 {first}, index_2 {second}"),
    }
}

fn variables<'a>(header: &'a Header, template: &str) -> Option<&'a Vec<String>> {
    header
        .templates
        .iter()
        .find(|candidate| candidate.name == template)
        .map(|candidate| &candidate.variables)
}

// comparison

#[derive(Clone, Debug, PartialEq)]
pub struct Largest {
    pub relative: f64,
    pub old: f64,
    pub new: f64,
    pub place: String,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Row {
    pub compared: usize,
    pub over_percent: usize,
    pub over_bound: usize,
    pub old_unshared: usize,
    pub new_unshared: usize,
    pub largest: Option<Largest>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub bounds: [Bound; 5],
    pub rows: [Row; 5],
    pub only_old: Vec<String>,
    pub only_new: Vec<String>,
    pub not_compared: Vec<String>,
}

impl Comparison {
    pub fn row(&self, class: Class) -> &Row {
        &self.rows[class as usize]
    }
}

struct Group<'a> {
    label: String,
    tables: Vec<(&'static str, Option<&'a Table>, Option<Class>)>,
}

fn label(
    kind: &str,
    related_pin: Option<&str>,
    when: Option<&str>,
    timing_type: Option<&str>,
) -> String {
    let mut parts = Vec::new();
    if let Some(pin) = related_pin {
        parts.push(format!("related_pin {pin}"));
    }
    if let Some(when) = when {
        parts.push(format!("when {when}"));
    }
    if let Some(timing_type) = timing_type.filter(|&kind| kind != "combinational") {
        parts.push(format!("timing_type {timing_type}"));
    }
    format!("{kind} ({})", parts.join(", "))
}

fn groups(pin: &Pin) -> Vec<Group<'_>> {
    let mut groups = Vec::new();
    for timing in &pin.timing {
        groups.push(Group {
            label: label(
                "timing",
                Some(&timing.related_pin),
                timing.when.as_deref(),
                Some(&timing.timing_type),
            ),
            tables: vec![
                ("cell_rise", timing.cell_rise.as_ref(), Some(Class::Delay)),
                ("cell_fall", timing.cell_fall.as_ref(), Some(Class::Delay)),
                (
                    "rise_transition",
                    timing.rise_transition.as_ref(),
                    Some(Class::Transition),
                ),
                (
                    "fall_transition",
                    timing.fall_transition.as_ref(),
                    Some(Class::Transition),
                ),
            ],
        });
    }
    for power in &pin.power {
        let class = match (pin.direction.as_str(), &power.related_pin, &power.when) {
            ("output", Some(_), _) => Some(Class::OutputPower),
            ("input", _, Some(_)) => Some(Class::HiddenPower),
            _ => None,
        };
        groups.push(Group {
            label: label(
                "internal_power",
                power.related_pin.as_deref(),
                power.when.as_deref(),
                None,
            ),
            tables: vec![
                ("rise_power", power.rise_power.as_ref(), class),
                ("fall_power", power.fall_power.as_ref(), class),
            ],
        });
    }
    groups
}

fn unique<'a, T>(
    items: &'a [T],
    name: impl Fn(&'a T) -> &'a str,
    what: &str,
    side: &str,
) -> Result<()> {
    let mut seen = HashSet::new();
    for item in items {
        let name = name(item);
        if !seen.insert(name) {
            bail!("{what} {name} appears twice in the {side} library, so it cannot be matched");
        }
    }
    Ok(())
}

struct Comparer<'a> {
    old: &'a Header,
    new: &'a Header,
    result: Comparison,
}

impl Comparer<'_> {
    fn entry(&mut self, class: Class, old: f64, new: f64, place: impl FnOnce() -> String) {
        let bound = &self.result.bounds[class as usize];
        let relative = relative_move(old, new, bound.floor);
        let over_bound = relative > bound.relative;
        let row = &mut self.result.rows[class as usize];
        row.compared += 1;
        if relative > ONE_PERCENT {
            row.over_percent += 1;
        }
        if over_bound {
            row.over_bound += 1;
        }
        if row
            .largest
            .as_ref()
            .is_none_or(|kept| relative > kept.relative)
        {
            row.largest = Some(Largest {
                relative,
                old,
                new,
                place: place(),
            });
        }
    }

    fn skip(&mut self, class: Class, old: &Table, new: &Table, reason: String) {
        let row = &mut self.result.rows[class as usize];
        row.old_unshared += old.values.len();
        row.new_unshared += new.values.len();
        self.result.not_compared.push(reason);
    }

    fn tables(&mut self, class: Class, old: &Table, new: &Table, place: &str) {
        if old.index_1.is_empty() != new.index_1.is_empty()
            || old.index_2.is_empty() != new.index_2.is_empty()
        {
            self.skip(
                class,
                old,
                new,
                format!("{place}: the tables have different dimensions"),
            );
            return;
        }
        let old_variables = variables(self.old, &old.template);
        let new_variables = variables(self.new, &new.template);
        if old_variables != new_variables {
            let axes = |variables: Option<&Vec<String>>| {
                variables.map_or("no template".to_string(), |names| {
                    format!("({})", names.join(", "))
                })
            };
            let reason = format!(
                "{place}: index variables {} in the old file and {} in the new",
                axes(old_variables),
                axes(new_variables)
            );
            self.skip(class, old, new, reason);
            return;
        }

        let rows = shared(&old.index_1, &new.index_1);
        let columns = shared(&old.index_2, &new.index_2);
        let compared = rows.len() * columns.len();
        let row = &mut self.result.rows[class as usize];
        row.old_unshared += old.values.len() - compared;
        row.new_unshared += new.values.len() - compared;
        for &(old_row, new_row) in &rows {
            for &(old_column, new_column) in &columns {
                self.entry(
                    class,
                    old.at(old_row, old_column),
                    new.at(new_row, new_column),
                    || format!("{place} at {}", point(old, old_row, old_column)),
                );
            }
        }
    }

    fn pin(&mut self, cell: &str, old: &Pin, new: &Pin) -> Result<()> {
        let place = format!("{cell} pin {}", old.name);
        if old.direction != new.direction {
            self.result.not_compared.push(format!(
                "{place}: direction {} in the old file and {} in the new",
                old.direction, new.direction
            ));
            return Ok(());
        }

        // input capacitance
        if old.direction == "input" {
            for (name, old_value, new_value) in [
                ("capacitance", old.capacitance, new.capacitance),
                (
                    "rise_capacitance",
                    old.rise_capacitance,
                    new.rise_capacitance,
                ),
                (
                    "fall_capacitance",
                    old.fall_capacitance,
                    new.fall_capacitance,
                ),
            ] {
                match (old_value, new_value) {
                    (Some(old_value), Some(new_value)) => {
                        self.entry(Class::Capacitance, old_value, new_value, || {
                            format!("{place} {name}")
                        })
                    }
                    (Some(_), None) => self.result.only_old.push(format!("{place} {name}")),
                    (None, Some(_)) => self.result.only_new.push(format!("{place} {name}")),
                    (None, None) => {}
                }
            }
        }

        // timing and internal_power groups
        let old_groups = groups(old);
        let new_groups = groups(new);
        unique(
            &old_groups,
            |group| group.label.as_str(),
            &format!("{place} group"),
            "old",
        )?;
        unique(
            &new_groups,
            |group| group.label.as_str(),
            &format!("{place} group"),
            "new",
        )?;
        for group in &old_groups {
            let group_place = format!("{place} {}", group.label);
            let Some(other) = new_groups.iter().find(|other| other.label == group.label) else {
                self.result.only_old.push(group_place);
                continue;
            };
            // the classes agree, as the label holds related_pin and when and the directions match
            for (&(name, old_table, class), &(_, new_table, _)) in
                group.tables.iter().zip(&other.tables)
            {
                let table_place = format!("{group_place} {name}");
                match (old_table, new_table, class) {
                    (Some(old_table), Some(new_table), Some(class)) => {
                        self.tables(class, old_table, new_table, &table_place)
                    }
                    (Some(_), Some(_), None) => self
                        .result
                        .not_compared
                        .push(format!("{table_place}: in no arc class")),
                    (Some(_), None, _) => self.result.only_old.push(table_place),
                    (None, Some(_), _) => self.result.only_new.push(table_place),
                    (None, None, _) => {}
                }
            }
        }
        for group in &new_groups {
            if !old_groups.iter().any(|other| other.label == group.label) {
                self.result
                    .only_new
                    .push(format!("{place} {}", group.label));
            }
        }
        Ok(())
    }

    fn cell(&mut self, old: &Cell, new: &Cell) -> Result<()> {
        let what = format!("cell {} pin", old.name);
        unique(&old.pins, |pin| pin.name.as_str(), &what, "old")?;
        unique(&new.pins, |pin| pin.name.as_str(), &what, "new")?;
        for pin in &old.pins {
            match new.pin(&pin.name) {
                Some(other) => self.pin(&old.name, pin, other)?,
                None => self
                    .result
                    .only_old
                    .push(format!("{} pin {}", old.name, pin.name)),
            }
        }
        for pin in &new.pins {
            if old.pin(&pin.name).is_none() {
                self.result
                    .only_new
                    .push(format!("{} pin {}", new.name, pin.name));
            }
        }
        Ok(())
    }
}

pub fn compare(old: &Library, new: &Library, accuracy: &Accuracy) -> Result<Comparison> {
    let old_units = units(&old.header).context("old library")?;
    let new_units = units(&new.header).context("new library")?;
    if !same_units(old_units, new_units) {
        let describe = |units: Units| {
            format!(
                "{} ns, {} pF and {} pJ",
                units.time_ns, units.capacitance_pf, units.energy_pj
            )
        };
        bail!(
            "the libraries use different units (old {}, new {}), so their values are not comparable",
            describe(old_units),
            describe(new_units)
        );
    }

    let mut comparer = Comparer {
        old: &old.header,
        new: &new.header,
        result: Comparison {
            bounds: bounds(accuracy, old_units),
            rows: Default::default(),
            only_old: Vec::new(),
            only_new: Vec::new(),
            not_compared: Vec::new(),
        },
    };
    for cell in &old.cells {
        match new.cells.iter().find(|other| other.name == cell.name) {
            Some(other) => comparer.cell(cell, other)?,
            None => comparer.result.only_old.push(format!("cell {}", cell.name)),
        }
    }
    for cell in &new.cells {
        if !old.cells.iter().any(|other| other.name == cell.name) {
            comparer.result.only_new.push(format!("cell {}", cell.name));
        }
    }

    let result = comparer.result;
    if result.rows.iter().all(|row| row.compared == 0) {
        bail!("the two libraries share no entry to compare");
    }
    Ok(result)
}

// reading and printing

/// Reads every cell of a Liberty file. A file without cells is refused, because it would
/// compare as equal to anything.
pub fn read(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read liberty file {}", path.display()))?;
    let names = kit::liberty_cell_names(&text)
        .with_context(|| format!("liberty file {}", path.display()))?;
    if names.is_empty() {
        bail!("liberty file {} has no cell group", path.display());
    }
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    kit::parse_liberty(&text, &names).with_context(|| format!("liberty file {}", path.display()))
}

fn percent(relative: f64) -> String {
    if relative.is_finite() {
        format!("{:.3} %", 100.0 * relative)
    } else {
        "infinite".to_string()
    }
}

// a when such as A|B would otherwise split the Markdown cell
fn escaped(text: &str) -> String {
    text.replace('|', "\\|")
}

pub fn render(comparison: &Comparison, old: &Path, new: &Path) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "Old library {}, new library {}.\n",
        old.display(),
        new.display()
    );
    let _ = writeln!(
        text,
        "| class | bound | compared | over 1 % | over bound | old entries not shared | new entries not shared | largest move | at |"
    );
    let _ = writeln!(
        text,
        "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |"
    );
    for class in Class::ALL {
        let row = comparison.row(class);
        let (largest, place) = match &row.largest {
            None => ("none".to_string(), "no entry compared".to_string()),
            Some(largest) if largest.relative == 0.0 => {
                (percent(0.0), "no entry moved".to_string())
            }
            Some(largest) => (
                percent(largest.relative),
                format!(
                    "{} ({} to {})",
                    escaped(&largest.place),
                    largest.old,
                    largest.new
                ),
            ),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {largest} | {place} |",
            class.name(),
            comparison.bounds[class as usize].label,
            row.compared,
            row.over_percent,
            row.over_bound,
            row.old_unshared,
            row.new_unshared,
        );
    }

    let old_unshared: usize = comparison.rows.iter().map(|row| row.old_unshared).sum();
    let new_unshared: usize = comparison.rows.iter().map(|row| row.new_unshared).sum();
    let _ = writeln!(
        text,
        "\n{old_unshared} entries of the old file and {new_unshared} of the new have no shared index point and were not compared."
    );

    let lists = [
        ("Only in the old file:", &comparison.only_old),
        ("Only in the new file:", &comparison.only_new),
        ("Not compared:", &comparison.not_compared),
    ];
    if lists.iter().all(|(_, items)| items.is_empty()) {
        let _ = writeln!(text, "\nEvery cell, pin, group and table is in both files.");
    }
    for (title, items) in lists {
        if items.is_empty() {
            continue;
        }
        let _ = writeln!(text, "\n{title}\n");
        for item in items.iter() {
            let _ = writeln!(text, "- {item}");
        }
    }
    text
}

pub fn report(old: &Path, new: &Path, accuracy: &Accuracy) -> Result<String> {
    let old_library = read(old)?;
    let new_library = read(new)?;
    let comparison = compare(&old_library, &new_library, accuracy)
        .with_context(|| format!("comparing {} with {}", new.display(), old.display()))?;
    Ok(render(&comparison, old, new))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::accuracy::parse_accuracy;

    const ACCURACY: &str = include_str!("../../spec/accuracy.toml");
    const COLUMNS: &str = "0.001, 0.002, 0.004, 0.008";
    const HIDDEN_INDEX: &str = "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28";

    // moves of 0.9 % and 1.1 % and just inside and outside 5 %, up and down
    const MOVED: [f64; 8] = [1.009, 0.991, 1.011, 0.989, 1.0499, 0.9501, 1.0501, 0.9499];

    #[derive(Clone)]
    struct Sample {
        rows: Vec<f64>,
        timing: Vec<f64>,
        energy: Vec<f64>,
        hidden: Vec<(Option<&'static str>, Vec<f64>)>,
        capacitance: [f64; 6],
    }

    impl Default for Sample {
        fn default() -> Self {
            Sample {
                rows: vec![0.01, 0.1],
                timing: vec![1.0; 8],
                energy: vec![1.0; 8],
                hidden: vec![(Some("B"), vec![1.0; 8])],
                capacitance: [0.002; 6],
            }
        }
    }

    fn list(values: &[f64]) -> String {
        values
            .iter()
            .map(f64::to_string)
            .collect::<Vec<_>>()
            .join(", ")
    }

    fn grid(rows: &[f64], values: &[f64]) -> String {
        let lines: Vec<String> = values
            .chunks(4)
            .map(|row| format!("\"{}\"", list(row)))
            .collect();
        format!(
            "index_1 (\"{}\");\n index_2 (\"{COLUMNS}\");\n values ({});",
            list(rows),
            lines.join(", \\\n")
        )
    }

    fn cell(name: &str, sample: &Sample) -> String {
        let hidden: String = sample
            .hidden
            .iter()
            .map(|(when, values)| {
                let when = when.map(|when| format!("when : \"{when}\";")).unwrap_or_default();
                format!(
                    "internal_power () {{ {when}\n rise_power (\"hidden\") {{ index_1 (\"{HIDDEN_INDEX}\"); values (\"{}\"); }} }}\n",
                    list(values)
                )
            })
            .collect();
        let [a, a_rise, a_fall, b, b_rise, b_fall] = sample.capacitance;
        format!(
            r#"cell ("{name}") {{
        area : 5.0;
        pin ("A") {{
            direction : "input";
            capacitance : {a};
            rise_capacitance : {a_rise};
            fall_capacitance : {a_fall};
            {hidden}
        }}
        pin ("B") {{
            direction : "input";
            capacitance : {b};
            rise_capacitance : {b_rise};
            fall_capacitance : {b_fall};
        }}
        pin ("Y") {{
            direction : "output";
            timing () {{
                related_pin : "A";
                cell_rise ("delay") {{ {timing} }}
                rise_transition ("delay") {{ {timing} }}
            }}
            internal_power () {{
                related_pin : "A";
                rise_power ("energy") {{ {energy} }}
            }}
        }}
    }}
"#,
            timing = grid(&sample.rows, &sample.timing),
            energy = grid(&sample.rows, &sample.energy),
        )
    }

    fn library_with_units(time: &str, load: &str, cells: &str) -> String {
        format!(
            r#"library (demo) {{
    time_unit : "{time}";
    voltage_unit : "1V";
    capacitive_load_unit ({load});
    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("delay") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }}
    power_lut_template ("energy") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
    }}
    power_lut_template ("hidden") {{
        variable_1 : "input_transition_time";
    }}
    {cells}
}}
"#
        )
    }

    fn library(cells: &[(&str, &Sample)]) -> String {
        let cells: String = cells
            .iter()
            .map(|(name, sample)| cell(name, sample))
            .collect();
        library_with_units("1ns", "1, \"pf\"", &cells)
    }

    fn parsed(text: &str) -> Library {
        let names = kit::liberty_cell_names(text).unwrap();
        let names: Vec<&str> = names.iter().map(String::as_str).collect();
        kit::parse_liberty(text, &names).unwrap()
    }

    fn accuracy() -> Accuracy {
        parse_accuracy(ACCURACY).unwrap()
    }

    fn compared(old: &Sample, new: &Sample) -> Comparison {
        let old = parsed(&library(&[("demo", old)]));
        let new = parsed(&library(&[("demo", new)]));
        compare(&old, &new, &accuracy()).unwrap()
    }

    fn counts(row: &Row) -> (usize, usize, usize) {
        (row.compared, row.over_percent, row.over_bound)
    }

    fn temporary(label: &str, text: &str) -> std::path::PathBuf {
        let path = std::env::temp_dir().join(format!(
            "zapcorn-compare-{}-{label}.lib",
            std::process::id()
        ));
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn moves_are_counted_past_one_percent_and_past_the_bound() {
        let old = Sample::default();
        let new = Sample {
            timing: MOVED.to_vec(),
            energy: MOVED.to_vec(),
            hidden: vec![(Some("B"), MOVED.to_vec())],
            capacitance: [
                0.002 * 1.009,
                0.002 * 0.989,
                0.002 * 1.049,
                0.002 * 0.951,
                0.002 * 1.051,
                0.002 * 0.949,
            ],
            ..old.clone()
        };
        let comparison = compared(&old, &new);
        for class in [
            Class::Delay,
            Class::Transition,
            Class::OutputPower,
            Class::HiddenPower,
        ] {
            assert_eq!(counts(comparison.row(class)), (8, 6, 2), "{}", class.name());
        }
        assert_eq!(counts(comparison.row(Class::Capacitance)), (6, 5, 2));
        assert!(comparison.only_old.is_empty() && comparison.only_new.is_empty());
        assert!(comparison.not_compared.is_empty());
    }

    #[test]
    fn floors_hold_below_two_picoseconds_and_half_a_femtojoule() {
        let old = Sample {
            timing: vec![0.001; 8],
            energy: vec![0.0001; 8],
            ..Sample::default()
        };
        let timing = [
            0.0010999, 0.0009001, 0.001101, 0.000899, 0.001, 0.001, 0.001, 0.001,
        ];
        let energy = [
            0.0001249, 0.0000751, 0.0001251, 0.0000749, 0.0001, 0.0001, 0.0001, 0.0001,
        ];
        let new = Sample {
            timing: timing.to_vec(),
            energy: energy.to_vec(),
            ..old.clone()
        };
        let comparison = compared(&old, &new);
        assert_eq!(counts(comparison.row(Class::Delay)), (8, 4, 2));
        assert_eq!(counts(comparison.row(Class::OutputPower)), (8, 4, 2));
    }

    #[test]
    fn largest_move_is_found_in_either_order() {
        let at = |first: usize, second: usize| {
            let mut timing = vec![1.0; 8];
            timing[first] = 1.02;
            timing[second] = 0.97;
            let new = Sample {
                timing,
                ..Sample::default()
            };
            compared(&Sample::default(), &new)
                .row(Class::Delay)
                .largest
                .clone()
                .unwrap()
        };
        let forward = at(1, 6);
        assert!((forward.relative - 0.03).abs() < 1e-12);
        assert_eq!(forward.new, 0.97);
        assert!(
            forward
                .place
                .ends_with("cell_rise at index_1 0.1, index_2 0.004"),
            "{}",
            forward.place
        );
        let backward = at(6, 1);
        assert!((backward.relative - 0.03).abs() < 1e-12);
        assert!(
            backward
                .place
                .ends_with("cell_rise at index_1 0.01, index_2 0.002"),
            "{}",
            backward.place
        );
    }

    #[test]
    fn group_pin_or_cell_on_one_side_is_listed() {
        let old = Sample::default();
        let new = Sample {
            hidden: vec![(Some("!B"), vec![1.0; 8])],
            ..Sample::default()
        };
        let old_text = library(&[("demo", &old)]);
        let new_text =
            library(&[("demo", &new), ("demo_two", &new)]).replace("pin (\"B\")", "pin (\"C\")");
        let comparison = compare(&parsed(&old_text), &parsed(&new_text), &accuracy()).unwrap();
        assert_eq!(
            comparison.only_old,
            ["demo pin A internal_power (when B)", "demo pin B"]
        );
        assert_eq!(
            comparison.only_new,
            [
                "demo pin A internal_power (when !B)",
                "demo pin C",
                "cell demo_two"
            ]
        );
        let text = render(&comparison, Path::new("old.lib"), Path::new("new.lib"));
        assert!(
            text.contains("Only in the old file:\n\n- demo pin A internal_power (when B)\n"),
            "{text}"
        );
        assert!(text.contains("- cell demo_two\n"), "{text}");
    }

    #[test]
    fn power_group_in_no_class_is_named() {
        let sample = Sample {
            hidden: vec![(None, vec![1.0; 8])],
            ..Sample::default()
        };
        let comparison = compared(&sample, &sample);
        assert_eq!(comparison.row(Class::HiddenPower).compared, 0);
        assert_eq!(
            comparison.not_compared,
            ["demo pin A internal_power () rise_power: in no arc class"]
        );
    }

    #[test]
    fn refined_index_compares_shared_points_only() {
        let old = Sample::default();
        let new = Sample {
            rows: vec![0.01, 0.05, 0.1],
            timing: vec![1.0; 12],
            energy: vec![1.0; 12],
            ..Sample::default()
        };
        let comparison = compared(&old, &new);
        for class in [Class::Delay, Class::Transition, Class::OutputPower] {
            let row = comparison.row(class);
            assert_eq!(
                (row.compared, row.old_unshared, row.new_unshared),
                (8, 0, 4),
                "{}",
                class.name()
            );
        }
        let text = render(&comparison, Path::new("old.lib"), Path::new("new.lib"));
        assert!(
            text.contains("0 entries of the old file and 12 of the new have no shared index point"),
            "{text}"
        );

        let swapped = compared(&new, &old);
        assert_eq!(swapped.row(Class::Delay).old_unshared, 4);
    }

    #[test]
    fn tables_on_other_axes_are_named_and_counted() {
        let old_text = library(&[("demo", &Sample::default())]);
        let swapped = old_text
            .replace(
                "variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";",
                "variable_1 : \"total_output_net_capacitance\";\n        variable_2 : \"input_net_transition\";",
            )
            .replace(
                &format!("rise_power (\"hidden\") {{ index_1 (\"{HIDDEN_INDEX}\");"),
                &format!("rise_power (\"hidden\") {{ index_1 (\"{HIDDEN_INDEX}\"); index_2 (\"0.001\");"),
            );
        let comparison = compare(&parsed(&old_text), &parsed(&swapped), &accuracy()).unwrap();
        assert_eq!(
            comparison.not_compared,
            [
                "demo pin A internal_power (when B) rise_power: the tables have different dimensions",
                "demo pin Y timing (related_pin A) cell_rise: index variables (input_net_transition, total_output_net_capacitance) in the old file and (total_output_net_capacitance, input_net_transition) in the new",
                "demo pin Y timing (related_pin A) rise_transition: index variables (input_net_transition, total_output_net_capacitance) in the old file and (total_output_net_capacitance, input_net_transition) in the new",
            ]
        );
        for class in [Class::Delay, Class::Transition, Class::HiddenPower] {
            let row = comparison.row(class);
            assert_eq!(
                (row.compared, row.old_unshared, row.new_unshared),
                (0, 8, 8),
                "{}",
                class.name()
            );
        }
        assert_eq!(comparison.row(Class::OutputPower).compared, 8);
    }

    #[test]
    fn index_points_are_shared_within_one_part_in_a_hundred_thousand() {
        assert_eq!(
            shared(&[0.01, 0.1], &[0.01 * (1.0 + 0.9e-5), 0.1 * (1.0 + 1.1e-5)]),
            [(0, 0)]
        );
        assert_eq!(
            shared(&[0.01 * (1.0 - 1.1e-5), 0.1], &[0.01, 0.1 * (1.0 - 0.9e-5)]),
            [(1, 1)]
        );
        assert_eq!(
            shared(&[0.01, 0.05, 0.1], &[0.01, 0.1, 0.2]),
            [(0, 0), (2, 1)]
        );
        assert_eq!(shared(&[], &[]), [(0, 0)]);
        assert!(shared(&[0.01], &[]).is_empty());
    }

    #[test]
    fn moves_of_broken_or_zero_values_are_infinite() {
        assert_eq!(relative_move(0.002, 0.002, 0.0), 0.0);
        assert_eq!(relative_move(0.0, 0.0, 0.0), 0.0);
        assert_eq!(relative_move(0.0, 1e-9, 0.0), f64::INFINITY);
        assert_eq!(relative_move(f64::NAN, 1.0, 0.5), f64::INFINITY);
        assert_eq!(relative_move(1.0, f64::INFINITY, 0.5), f64::INFINITY);
        assert!((relative_move(0.001, 0.0011, 0.002) - 0.05).abs() < 1e-12);
        assert!((relative_move(-2.0, -1.0, 0.5) - 0.5).abs() < 1e-12);
    }

    #[test]
    fn units_set_the_floors() {
        let units_of = |time: &str, load: &str| {
            units(
                &parsed(&library_with_units(
                    time,
                    load,
                    &cell("demo", &Sample::default()),
                ))
                .header,
            )
        };
        let nanoseconds = units_of("1ns", "1, \"pf\"").unwrap();
        let floors = bounds(&accuracy(), nanoseconds);
        assert!((floors[Class::Delay as usize].floor - 0.002).abs() < 1e-15);
        assert!((floors[Class::OutputPower as usize].floor - 0.0005).abs() < 1e-15);
        assert_eq!(floors[Class::Capacitance as usize].floor, 0.0);

        let picoseconds = units_of("1ps", "1, \"ff\"").unwrap();
        let floors = bounds(&accuracy(), picoseconds);
        assert!((floors[Class::Transition as usize].floor - 2.0).abs() < 1e-12);
        assert!((floors[Class::HiddenPower as usize].floor - 0.5).abs() < 1e-12);

        for (time, load, expected) in [
            ("1 fortnight", "1, \"pf\"", "time_unit"),
            ("1ns", "1, \"nf\"", "capacitive_load_unit"),
            ("-1ns", "1, \"pf\"", "time_unit"),
        ] {
            let message = format!("{:#}", units_of(time, load).unwrap_err());
            assert!(message.contains(expected), "{message}");
        }
        let text = library(&[("demo", &Sample::default())]).replace("voltage_unit : \"1V\";", "");
        let message = format!("{:#}", units(&parsed(&text).header).unwrap_err());
        assert!(message.contains("no voltage_unit"), "{message}");
    }

    #[test]
    fn libraries_in_different_units_are_refused() {
        let sample = Sample::default();
        let old = parsed(&library(&[("demo", &sample)]));
        let new = parsed(&library_with_units(
            "1ps",
            "1, \"pf\"",
            &cell("demo", &sample),
        ));
        let message = format!("{:#}", compare(&old, &new, &accuracy()).unwrap_err());
        assert!(message.contains("different units"), "{message}");
    }

    #[test]
    fn repeated_group_or_nothing_shared_fails() {
        let sample = Sample {
            hidden: vec![(Some("B"), vec![1.0; 8]), (Some("B"), vec![1.0; 8])],
            ..Sample::default()
        };
        let old = parsed(&library(&[("demo", &Sample::default())]));
        let new = parsed(&library(&[("demo", &sample)]));
        let message = format!("{:#}", compare(&old, &new, &accuracy()).unwrap_err());
        assert!(
            message.contains("internal_power (when B) appears twice in the new library"),
            "{message}"
        );

        let other = parsed(&library(&[("other", &Sample::default())]));
        let message = format!("{:#}", compare(&old, &other, &accuracy()).unwrap_err());
        assert!(message.contains("share no entry"), "{message}");
    }

    #[test]
    fn missing_garbled_or_empty_file_fails() {
        let good = temporary("good", &library(&[("demo", &Sample::default())]));
        let missing = std::env::temp_dir().join(format!(
            "zapcorn-compare-{}-missing.lib",
            std::process::id()
        ));
        let garbled_text = library(&[("demo", &Sample::default())]).replacen(
            "values (\"1, 1, 1, 1\"",
            "values (\"1, 1, x, 1\"",
            1,
        );
        let garbled = temporary("garbled", &garbled_text);
        let whole = library(&[("demo", &Sample::default())]);
        let truncated = temporary("truncated", whole.trim_end().strip_suffix('}').unwrap());
        let empty = temporary("empty", &library(&[]));

        for (path, expected) in [
            (&missing, "cannot read liberty file"),
            (&garbled, "'x' is not a number"),
            (&truncated, "never closed"),
            (&empty, "has no cell group"),
        ] {
            for (old, new) in [(&good, path), (path, &good)] {
                let message = format!("{:#}", report(old, new, &accuracy()).unwrap_err());
                assert!(message.contains(expected), "{message}");
                assert!(message.contains(&path.display().to_string()), "{message}");
            }
        }
        for path in [good, garbled, truncated, empty] {
            std::fs::remove_file(path).unwrap();
        }
    }

    #[test]
    fn committed_library_matches_itself() {
        let path =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/results/tt_first_cells.plain.lib");
        let library = read(&path).unwrap();
        let comparison = compare(&library, &library, &accuracy()).unwrap();
        for class in Class::ALL {
            let row = comparison.row(class);
            assert!(row.compared > 0, "{}", class.name());
            assert_eq!(
                (row.over_percent, row.old_unshared, row.new_unshared),
                (0, 0, 0)
            );
            assert_eq!(row.largest.as_ref().unwrap().relative, 0.0);
        }
        let text = render(&comparison, &path, &path);
        assert!(
            text.contains("Every cell, pin, group and table is in both files."),
            "{text}"
        );
    }
}
