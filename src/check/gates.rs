use std::fmt;
use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::characterise::options::{CONFIG_CORNER, VIEWS};
use crate::kit::tables::relative_error;

// statistics

/// Median, with the mean of the middle two for an even count. An empty slice has none,
/// and a NaN is refused because it would sort to an arbitrary place.
pub fn median(values: &[f64]) -> Result<Option<f64>> {
    if let Some(position) = values.iter().position(|value| value.is_nan()) {
        bail!("median of {} values: value {position} is NaN", values.len());
    }
    if values.is_empty() {
        return Ok(None);
    }

    let mut sorted = values.to_vec();
    sorted.sort_by(|a, b| a.total_cmp(b));
    let middle = sorted.len() / 2;
    if sorted.len() % 2 == 1 {
        Ok(Some(sorted[middle]))
    } else {
        Ok(Some((sorted[middle - 1] + sorted[middle]) / 2.0))
    }
}

/// Median of |ours - kit| / max(|kit|, floor) in percent over (ours, kit) pairs in fJ.
pub fn kit_power_median(pairs: &[(f64, f64)], floor: f64) -> Result<Option<f64>> {
    if let Some(position) = pairs
        .iter()
        .position(|(ours, kit)| !ours.is_finite() || !kit.is_finite())
    {
        let (ours, kit) = pairs[position];
        bail!("kit power pair {position} is not finite (ours {ours} fJ, kit {kit} fJ)");
    }
    let errors: Vec<f64> = pairs
        .iter()
        .map(|&(ours, kit)| 100.0 * relative_error(ours, kit, floor))
        .collect();
    median(&errors)
}

// worst point

#[derive(Clone, Debug, PartialEq)]
pub struct Check {
    pub item: String,
    pub ours: f64,
    pub reference: f64,
    pub allowed: f64,
}

impl Check {
    /// Error as a multiple of the allowance; above 1 fails. A value or allowance that is
    /// not finite, a negative allowance, or a zero allowance with any error counts as
    /// infinite, so a broken point is always the worst one.
    pub fn excess(&self) -> f64 {
        let finite =
            self.ours.is_finite() && self.reference.is_finite() && self.allowed.is_finite();
        if !finite || self.allowed < 0.0 {
            return f64::INFINITY;
        }
        let error = (self.ours - self.reference).abs();
        if error == 0.0 {
            0.0
        } else {
            (error / self.allowed).abs()
        }
    }
}

pub fn worst(checks: &[Check]) -> Option<&Check> {
    let mut worst: Option<&Check> = None;
    for check in checks {
        match worst {
            Some(kept) if check.excess() <= kept.excess() => {}
            _ => worst = Some(check),
        }
    }
    worst
}

// gate results

#[derive(Clone, Debug, PartialEq)]
pub struct GateResult {
    pub gate: String,
    pub view: String,
    pub cell: String,
    pub figure: f64,
    pub bound: f64,
    pub unit: String,
    pub pass: bool,
    pub worst_item: Option<String>,
}

fn number(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    if value.abs() < 0.01 || value.abs() >= 1e6 {
        return format!("{value:.3e}");
    }
    let fixed = format!("{value:.3}");
    fixed
        .trim_end_matches('0')
        .trim_end_matches('.')
        .to_string()
}

fn with_unit(value: f64, unit: &str) -> String {
    if unit.is_empty() {
        number(value)
    } else {
        format!("{} {unit}", number(value))
    }
}

impl fmt::Display for GateResult {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            formatter,
            "{} {} {} {} {} (bound {})",
            if self.pass { "PASS" } else { "FAIL" },
            self.gate,
            self.view,
            self.cell,
            with_unit(self.figure, &self.unit),
            with_unit(self.bound, &self.unit),
        )?;
        if let Some(item) = &self.worst_item {
            write!(formatter, " worst {item}")?;
        }
        Ok(())
    }
}

#[derive(Debug, PartialEq)]
pub enum Decision {
    Write,
    LeaveOut(String),
    Fail(String),
}

/// A cell that misses a gate is left out only where the committed pending list names it for the
/// run's scope, and its row must name every gate that it misses, so a new miss behind an old row
/// still fails. A row that leaves out a cell passing every gate fails too, because signoff wants
/// a row with nothing under it removed.
pub fn decide(results: &[GateResult], pending: &Pending, run: &str, view: &str, cell: &str, corner: &str) -> Decision {
    let misses: Vec<&str> = results.iter().filter(|r| !r.pass).map(|r| r.gate.as_str()).collect();
    match (pending.cell_left_out(view, run, cell, corner), misses.is_empty()) {
        (None, true) => Decision::Write,
        (Some(row), true) => Decision::Fail(format!(
            "FAIL {view} {cell}: passes every gate, so nothing fails under signoff/pending line {} {}, which must be removed",
            row.line, row.key
        )),
        (Some(row), false) => {
            let named = |gate: &str| row.reason.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).any(|word| word == gate);
            let unnamed: Vec<&str> = misses.iter().copied().filter(|gate| !named(gate)).collect();
            if unnamed.is_empty() {
                Decision::LeaveOut(format!("LEFT OUT {view} {cell}: missed {}; signoff/pending line {} names it ({})", misses.join(", "), row.line, row.reason))
            } else {
                Decision::Fail(format!(
                    "FAIL {view} {cell}: missed {}, which signoff/pending line {} does not name ({})",
                    unnamed.join(", "),
                    row.line,
                    row.reason
                ))
            }
        }
        (None, false) => {
            let elsewhere: Vec<String> = pending
                .rows_of_other_scopes(view, run, cell, corner)
                .iter()
                .map(|row| format!("; line {} {} leaves it out in a run of another scope", row.line, row.key))
                .collect();
            Decision::Fail(format!(
                "FAIL {view} {cell}: missed {} and signoff/pending has no row {}{}",
                misses.join(", "),
                present_key(view, cell, corner),
                elsewhere.concat()
            ))
        }
    }
}

// pending list

const GATE_NAMES: [&str; 7] = [
    "kit_power_median",
    "unseen_energy",
    "unseen_timing",
    "measure_agreement",
    "timed_paths",
    "expansion",
    "reference",
];

const WILDCARDS: [char; 2] = ['*', '?'];

// signoff checks whose rows must name one item, because a missing cell or a failed arc hides under a wildcard
const EXACT_CHECKS: [&str; 4] = ["liberty", "arcs", "reference", "logic"];

#[derive(Clone, Debug, PartialEq)]
pub struct PendingRow {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Pending {
    pub rows: Vec<PendingRow>,
}

fn present_key(view: &str, cell: &str, corner: &str) -> String {
    format!("{view}:liberty:{cell}/{corner}/present")
}

// VIEW[-SCOPE]:liberty:CELL/CORNER/present, or CORNER/present for a whole corner
struct Present<'a> {
    view: &'a str,
    scope: Option<&'a str>,
    cell: Option<&'a str>,
    corner: &'a str,
}

fn present_parts(key: &str) -> Option<Present<'_>> {
    let mut parts = key.splitn(3, ':');
    let (name, check, item) = (parts.next()?, parts.next()?, parts.next()?);
    let path = item.strip_suffix("/present").filter(|_| check == "liberty")?;
    let (cell, corner) = match path.split_once('/') {
        Some((cell, corner)) => (Some(cell), corner),
        None => (None, path),
    };
    let (view, scope) = match name.split_once('-') {
        Some((view, scope)) => (view, Some(scope)),
        None => (name, None),
    };
    Some(Present { view, scope, cell, corner })
}

// one view, one cell and one corner, each written out in full
fn check_present_row(key: &str) -> Result<()> {
    let parts: Vec<&str> = key.split(':').collect();
    let path: Vec<&str> = match parts.as_slice() {
        [_, _, item] => item.split('/').collect(),
        _ => bail!("present row {key} is not VIEW:liberty:CELL/CORNER/present"),
    };
    // signoff also takes VIEW:liberty:CORNER/present for a corner left out whole
    let (view, cell, corner) = match path.as_slice() {
        [cell, corner, "present"] => (parts[0], *cell, *corner),
        [corner, "present"] => (parts[0], "whole corner", *corner),
        _ => bail!("present row {key} is not VIEW:liberty:CELL/CORNER/present or VIEW:liberty:CORNER/present"),
    };
    // a row narrowed to one signoff scope is named VIEW-SCOPE, as plain-release
    let (view, scope) = view.split_once('-').unwrap_or((view, "all"));
    if !VIEWS.contains(&view) {
        bail!(
            "present row {key} names view {view}, which is not one of {}",
            VIEWS.join(", ")
        );
    }
    if scope.is_empty() {
        bail!("present row {key} must name one scope after its view, or none");
    }
    if cell.is_empty() {
        bail!("present row {key} must name exactly one cell");
    }
    if corner.is_empty() {
        bail!("present row {key} must name exactly one corner");
    }
    Ok(())
}

fn check_wildcards(key: &str, check: &str, item: Option<&str>) -> Result<()> {
    let wild = |text: &str| text.contains(|c: char| WILDCARDS.contains(&c));
    if wild(check) {
        bail!("key {key} holds a wildcard in its check, so it could cover a whole configuration");
    }
    let check = check.to_ascii_lowercase();
    if !EXACT_CHECKS.contains(&check.as_str()) {
        return Ok(());
    }
    if wild(key) {
        bail!("key {key} holds a wildcard, so it could cover a missing cell or a failed {check} item");
    }
    // signoff reads NAME:CHECK as every item of CHECK
    if item.is_none() {
        bail!("key {key} names no item, so it would cover every {check} item");
    }
    Ok(())
}

fn check_key(key: &str) -> Result<()> {
    if let Some(character) = key.chars().find(|c| !c.is_ascii_graphic()) {
        bail!("key {key} holds {character:?}, which is not printable ASCII");
    }
    let parts: Vec<&str> = key.split(':').collect();
    if parts.len() < 2 || parts.iter().any(|part| part.is_empty()) {
        bail!("key {key} is not NAME:CHECK or NAME:CHECK:ITEM with no empty part");
    }
    check_wildcards(key, parts[1], parts.get(2).copied())?;
    if parts[1] == "liberty" && key.ends_with("/present") {
        check_present_row(key)?;
    }
    Ok(())
}

pub fn parse_pending(text: &str) -> Result<Pending> {
    let mut rows: Vec<PendingRow> = Vec::new();
    for (number, raw) in text.split('\n').enumerate() {
        let line = number + 1;
        let raw = raw.strip_suffix('\r').unwrap_or(raw);
        if let Some(control) = raw.chars().find(|&c| c.is_control() && c != '\t') {
            bail!(
                "line {line} holds control character U+{:04X}",
                u32::from(control)
            );
        }
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }

        let (key, reason) = match trimmed.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (trimmed, ""),
        };
        check_key(key).with_context(|| format!("line {line}"))?;
        if reason.is_empty() {
            bail!("line {line}: row {key} gives no reason");
        }
        if let Some(earlier) = rows.iter().find(|row| row.key == key) {
            bail!(
                "line {line}: key {key} is already listed on line {}",
                earlier.line
            );
        }
        rows.push(PendingRow {
            key: key.to_string(),
            reason: reason.to_string(),
            line,
        });
    }
    Ok(Pending { rows })
}

// the list as text, or the first line that is not UTF-8
fn pending_text(bytes: &[u8]) -> Result<&str> {
    for (number, line) in bytes.split(|&byte| byte == b'\n').enumerate() {
        if let Err(error) = std::str::from_utf8(line) {
            bail!(
                "line {} is not valid UTF-8 (from byte {} of the line)",
                number + 1,
                error.valid_up_to() + 1
            );
        }
    }
    Ok(std::str::from_utf8(bytes)?)
}

/// Reads the pending list and checks each row narrowed to a scope against the scope files
/// SCOPE.VIEW.toml in the folder scope/ beside the list.
pub fn read_pending(path: &Path) -> Result<Pending> {
    let bytes = std::fs::read(path)
        .with_context(|| format!("cannot read pending list {}", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new("")).join("scope");
    pending_text(&bytes)
        .and_then(parse_pending)
        .and_then(|pending| pending.check_scopes(&folder).map(|()| pending))
        .with_context(|| format!("bad pending list {}", path.display()))
}

// the scopes of a view, from the scope files SCOPE.VIEW.toml in folder
fn defined_scopes(folder: &Path, view: &str) -> Result<Vec<String>> {
    let entries = match std::fs::read_dir(folder) {
        Ok(entries) => entries,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(Vec::new()),
        Err(error) => return Err(error).with_context(|| format!("cannot read the scope folder {}", folder.display())),
    };
    let suffix = format!(".{view}.toml");
    let mut scopes = Vec::new();
    for entry in entries {
        let entry = entry.with_context(|| format!("cannot read the scope folder {}", folder.display()))?;
        if let Some(scope) = entry.file_name().to_str().and_then(|name| name.strip_suffix(&suffix)) {
            scopes.push(scope.to_string());
        }
    }
    Ok(scopes)
}

// '*' for any run of characters and '?' for one, as signoff reads a key
fn glob_match(pattern: &[u8], text: &[u8]) -> bool {
    match pattern.split_first() {
        None => text.is_empty(),
        Some((b'*', rest)) => (0..=text.len()).any(|skip| glob_match(rest, &text[skip..])),
        Some((&first, rest)) => text
            .split_first()
            .is_some_and(|(&head, tail)| (first == b'?' || first == head) && glob_match(rest, tail)),
    }
}

// a part holds a gate when the gate's name is found anywhere in it, in any case
fn holds_gate(part: &str) -> bool {
    let part = part.to_lowercase();
    part.contains("kit_median") || GATE_NAMES.iter().any(|gate| part.contains(gate))
}

impl Pending {
    /// The row that leaves a cell out of a view in run RUN. A row VIEW:... holds in every run, and
    /// a row VIEW-SCOPE:... only in the run named SCOPE, which signoff reads with -D scope=SCOPE.
    pub fn cell_left_out(&self, view: &str, run: &str, cell: &str, corner: &str) -> Option<&PendingRow> {
        self.present_rows(view, cell, corner).into_iter().find(|(_, scope)| scope.is_none_or(|scope| scope == run)).map(|(row, _)| row)
    }

    /// Rows that leave the cell out of the view in runs of another scope than RUN.
    pub fn rows_of_other_scopes(&self, view: &str, run: &str, cell: &str, corner: &str) -> Vec<&PendingRow> {
        self.present_rows(view, cell, corner).into_iter().filter(|(_, scope)| scope.is_some_and(|scope| scope != run)).map(|(row, _)| row).collect()
    }

    // the present rows of the cell in the view, with the scope that each is narrowed to
    fn present_rows(&self, view: &str, cell: &str, corner: &str) -> Vec<(&PendingRow, Option<&str>)> {
        self.rows
            .iter()
            .filter_map(|row| {
                let present = present_parts(&row.key)?;
                (present.view == view && present.cell == Some(cell) && present.corner == corner).then_some((row, present.scope))
            })
            .collect()
    }

    /// One line for each present row, naming the run that can judge it.
    pub fn present_row_judges(&self) -> Vec<String> {
        self.rows
            .iter()
            .filter_map(|row| {
                let present = present_parts(&row.key)?;
                let judge = match (present.cell, present.scope) {
                    (None, _) => "no zapcorn run judges it, because it names a whole corner".to_string(),
                    _ if present.corner != CONFIG_CORNER => format!("no zapcorn run judges it, because every run writes corner {CONFIG_CORNER} alone"),
                    (Some(_), Some(scope)) => format!("judged by a run of scope {scope} that holds the cell"),
                    (Some(_), None) => "judged by any run that holds the cell".to_string(),
                };
                Some(format!("line {} {}: {judge}", row.line, row.key))
            })
            .collect()
    }

    /// A row named VIEW-SCOPE must find its scope among the scope files of its view in folder,
    /// for every check, or signoff would never read it.
    pub fn check_scopes(&self, folder: &Path) -> Result<()> {
        for row in &self.rows {
            let name = row.key.split(':').next().unwrap_or_default();
            let Some((view, scope)) = name.split_once('-').filter(|(view, _)| VIEWS.contains(view)) else {
                continue;
            };
            let plain = scope.chars().all(|c| c.is_ascii_alphanumeric() || "_-.".contains(c) || WILDCARDS.contains(&c));
            if scope.is_empty() || scope.starts_with('.') || !plain {
                bail!("line {}: key {} names scope '{scope}', which is not a plain scope name", row.line, row.key);
            }
            let scopes = defined_scopes(folder, view)?;
            if !scopes.iter().any(|defined| glob_match(scope.as_bytes(), defined.as_bytes())) {
                bail!(
                    "line {}: key {} names scope {scope}, which no scope file of view {view} defines (no {})",
                    row.line,
                    row.key,
                    folder.join(format!("{scope}.{view}.toml")).display()
                );
            }
        }
        Ok(())
    }

    /// Rows that excuse an accuracy gate rather than a single cell.
    pub fn gate_rows(&self) -> Vec<&PendingRow> {
        self.rows
            .iter()
            .filter(|row| row.key.split(':').any(holds_gate))
            .collect()
    }

    pub fn refuse_gate_rows(&self) -> Result<()> {
        let rows = self.gate_rows();
        if rows.is_empty() {
            return Ok(());
        }
        let listed: Vec<String> = rows
            .iter()
            .map(|row| format!("line {} {}", row.line, row.key))
            .collect();
        bail!(
            "an accuracy gate is never pending, yet the list names one in {}",
            listed.join(", ")
        )
    }
}

// error histogram

const BIN_EDGES: [f64; 7] = [1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0];
const BIN_LABELS: [&str; 8] = [
    "0-1", "1-2", "2-5", "5-10", "10-20", "20-50", "50-100", ">100",
];
const BAR_WIDTH: usize = 40;

/// Text histogram of absolute errors in percent. A value on a bin edge goes to the
/// upper bin. NaN errors are counted on a line of their own and kept out of the bins.
pub fn histogram(title: &str, errors_pct: &[f64]) -> String {
    let mut text = format!("{title}\n");
    if errors_pct.is_empty() {
        text.push_str("  no points\n");
        return text;
    }

    let magnitudes: Vec<f64> = errors_pct
        .iter()
        .filter(|error| !error.is_nan())
        .map(|error| error.abs())
        .collect();
    let not_numbers = errors_pct.len() - magnitudes.len();

    let mut counts = [0usize; 8];
    for magnitude in &magnitudes {
        let bin = BIN_EDGES.partition_point(|&edge| edge <= *magnitude);
        counts[bin] += 1;
    }

    // bars
    let largest = counts.iter().copied().max().unwrap_or(0).max(1);
    for (label, count) in BIN_LABELS.iter().zip(counts) {
        let mut bar = count * BAR_WIDTH / largest;
        if count > 0 && bar == 0 {
            bar = 1;
        }
        let line = format!("  {label:>8} % {count:>7} {}", "#".repeat(bar));
        text.push_str(line.trim_end());
        text.push('\n');
    }
    if not_numbers > 0 {
        text.push_str(&format!("  {not_numbers} not a number\n"));
    }

    // summary
    let median = median(&magnitudes).ok().flatten();
    let max = magnitudes
        .iter()
        .copied()
        .fold(None, |kept: Option<f64>, value| {
            Some(kept.map_or(value, |kept| kept.max(value)))
        });
    let show =
        |value: Option<f64>| value.map_or("none".to_string(), |v| format!("{} %", number(v)));
    text.push_str(&format!(
        "  count {}, median {}, max {}\n",
        errors_pct.len(),
        show(median),
        show(max)
    ));
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn error_text<T: fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn median_odd_even_and_order() {
        assert_eq!(median(&[]).unwrap(), None);
        assert_eq!(median(&[4.0]).unwrap(), Some(4.0));
        assert_eq!(median(&[9.0, 1.0, 5.0]).unwrap(), Some(5.0));
        assert_eq!(median(&[1.0, 5.0, 9.0]).unwrap(), Some(5.0));
        assert_eq!(median(&[8.0, 1.0, 2.0, 4.0]).unwrap(), Some(3.0));
        assert_eq!(median(&[1.0, 2.0, 4.0, 8.0]).unwrap(), Some(3.0));
        assert!(error_text(median(&[1.0, f64::NAN])).contains("NaN"));
    }

    #[test]
    fn kit_power_median_uses_floor() {
        // errors 10 %, 50 %, 40 % (kit below floor 0.5 uses 0.5)
        let pairs = [(110.0, 100.0), (3.0, 2.0), (0.3, 0.1)];
        let figure = kit_power_median(&pairs, 0.5).unwrap().unwrap();
        assert!((figure - 40.0).abs() < 1e-9, "{figure}");

        let reversed: Vec<_> = pairs.iter().rev().copied().collect();
        let figure = kit_power_median(&reversed, 0.5).unwrap().unwrap();
        assert!((figure - 40.0).abs() < 1e-9, "{figure}");

        assert_eq!(kit_power_median(&[], 0.5).unwrap(), None);
        assert!(kit_power_median(&[(f64::NAN, 1.0)], 0.5).is_err());
    }

    fn check(item: &str, ours: f64, reference: f64, allowed: f64) -> Check {
        Check {
            item: item.into(),
            ours,
            reference,
            allowed,
        }
    }

    #[test]
    fn worst_picks_largest_excess_in_either_order() {
        // excess 0.5 and 2.0
        let small = check("small", 10.5, 10.0, 1.0);
        let large = check("large", 8.0, 10.0, 1.0);
        assert_eq!(
            worst(&[small.clone(), large.clone()]).unwrap().item,
            "large"
        );
        assert_eq!(
            worst(&[large.clone(), small.clone()]).unwrap().item,
            "large"
        );
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn worst_keeps_first_of_a_tie() {
        let first = check("first", 11.0, 10.0, 1.0);
        let second = check("second", 9.0, 10.0, 1.0);
        assert_eq!(
            worst(&[first.clone(), second.clone()]).unwrap().item,
            "first"
        );
        assert_eq!(worst(&[second, first]).unwrap().item, "second");
    }

    #[test]
    fn broken_point_is_worst() {
        let normal = check("normal", 30.0, 10.0, 1.0);
        let broken = check("broken", f64::NAN, 10.0, 1.0);
        assert_eq!(
            worst(&[normal.clone(), broken.clone()]).unwrap().item,
            "broken"
        );
        assert_eq!(worst(&[broken, normal]).unwrap().item, "broken");
        assert_eq!(check("exact", 1.0, 1.0, 0.0).excess(), 0.0);
        assert_eq!(check("off", 1.1, 1.0, 0.0).excess(), f64::INFINITY);
    }

    #[test]
    fn infinite_values_and_bad_allowances_are_worst() {
        let normal = check("normal", 12.0, 10.0, 1.0);
        for broken in [
            check("both infinite", f64::INFINITY, f64::INFINITY, 1.0),
            check("both below", f64::NEG_INFINITY, f64::NEG_INFINITY, 1.0),
            check("ours infinite", f64::INFINITY, 10.0, 1.0),
            check("reference infinite", 10.0, f64::INFINITY, 1.0),
            check("reference NaN", 10.0, f64::NAN, 1.0),
            check("NaN allowance", 10.0, 10.0, f64::NAN),
            check("infinite allowance", 11.0, 10.0, f64::INFINITY),
            check("negative allowance", 11.0, 10.0, -1.0),
            check("negative allowance, no error", 10.0, 10.0, -1e-12),
        ] {
            assert_eq!(broken.excess(), f64::INFINITY, "{}", broken.item);
            assert_eq!(
                worst(&[normal.clone(), broken.clone()]).unwrap().item,
                broken.item
            );
            assert_eq!(
                worst(&[broken.clone(), normal.clone()]).unwrap().item,
                broken.item
            );
        }

        assert_eq!(check("exact", 10.0, 10.0, 0.0).excess(), 0.0);
        assert_eq!(check("exact", 10.0, 10.0, 1e-12).excess(), 0.0);
        assert_eq!(check("largest", f64::MAX, f64::MAX, 0.0).excess(), 0.0);
        assert_eq!(
            check("apart", f64::MAX, -f64::MAX, 1.0).excess(),
            f64::INFINITY
        );
    }

    #[test]
    fn gate_result_line() {
        let mut result = GateResult {
            gate: "kit_power_median".into(),
            view: "plain".into(),
            cell: "sky130_fd_sc_hd__nor4b_4".into(),
            figure: 12.3,
            bound: 35.0,
            unit: "%".into(),
            pass: true,
            worst_item: None,
        };
        assert_eq!(
            result.to_string(),
            "PASS kit_power_median plain sky130_fd_sc_hd__nor4b_4 12.3 % (bound 35 %)"
        );

        result.pass = false;
        result.figure = 36.123456;
        result.worst_item = Some("A rise".into());
        assert_eq!(
            result.to_string(),
            "FAIL kit_power_median plain sky130_fd_sc_hd__nor4b_4 36.123 % (bound 35 %) worst A rise"
        );

        result.gate = "expansion".into();
        result.unit = String::new();
        result.figure = 2e-7;
        result.bound = 1e-6;
        result.pass = true;
        result.worst_item = None;
        assert_eq!(
            result.to_string(),
            "PASS expansion plain sky130_fd_sc_hd__nor4b_4 2.000e-7 (bound 1.000e-6)"
        );
    }

    const PENDING: &str = "
# rows left out of the gates
plain:liberty:sky130_fd_sc_hd__dlrtp_1/ss_100C_1v60/present   latch reset arc not yet characterised
extracted:liberty:sky130_fd_sc_hd__sdfxtp_4/tt_025C_1v80/present  scan flops wait for the sequential benches

extracted:kit_power_median   parasitic kit tables are older than the layout
plain:kit_median_xor  xor kit tables use a different load model
";

    #[test]
    fn pending_cell_matches() {
        let pending = parse_pending(PENDING).unwrap();
        assert_eq!(pending.rows.len(), 4);

        let row = pending
            .cell_left_out("plain", "default", "sky130_fd_sc_hd__dlrtp_1", "ss_100C_1v60")
            .unwrap();
        assert_eq!(row.line, 3);
        assert_eq!(row.reason, "latch reset arc not yet characterised");

        // other view, other corner, other cell
        assert!(pending
            .cell_left_out("extracted", "default", "sky130_fd_sc_hd__dlrtp_1", "ss_100C_1v60")
            .is_none());
        assert!(pending
            .cell_left_out("plain", "default", "sky130_fd_sc_hd__dlrtp_1", "tt_025C_1v80")
            .is_none());
        assert!(pending
            .cell_left_out("plain", "default", "sky130_fd_sc_hd__dlrtp_2", "ss_100C_1v60")
            .is_none());
    }

    #[test]
    fn pending_present_rows_match_exactly() {
        let pending = parse_pending(PENDING).unwrap();
        let row = pending
            .cell_left_out("extracted", "default", "sky130_fd_sc_hd__sdfxtp_4", "tt_025C_1v80")
            .unwrap();
        assert_eq!(row.line, 4);
        for (view, cell) in [
            ("plain", "sky130_fd_sc_hd__sdfxtp_4"),
            ("extracted", "sky130_fd_sc_hd__sdfxtp_44"),
            ("extracted", "sky130_fd_sc_hd__sdfxtp"),
            ("extracted", "sky130_fd_sc_hd__sdf*"),
            ("*", "sky130_fd_sc_hd__sdfxtp_4"),
        ] {
            assert!(
                pending.cell_left_out(view, "default", cell, "tt_025C_1v80").is_none(),
                "{view} {cell}"
            );
        }

        // a glob row built around the parser matches only its own text
        let unparsed = Pending {
            rows: vec![PendingRow {
                key: "*:liberty:*/tt/present".into(),
                reason: "every cell".into(),
                line: 1,
            }],
        };
        assert!(unparsed
            .cell_left_out("plain", "default", "sky130_fd_sc_hd__nor4b_4", "tt")
            .is_none());
    }

    #[test]
    fn pending_glob_and_loose_present_rows_are_refused() {
        for key in [
            "*:liberty:*/tt/present",
            "*:liberty:sky130_fd_sc_hd__sdfxtp_4/tt/present",
            "plain*:liberty:sky130_fd_sc_hd__sdfxtp_4/tt/present",
            "plain:liberty:*/tt/present",
            "plain:liberty:sky130_fd_sc_hd__sdf*/tt/present",
            "plain:liberty:sky130_fd_sc_hd__sdfxtp_4/*/present",
            "plain:liberty:sky130_fd_sc_hd__sdfxtp_4/t*/present",
            "Plain:liberty:sky130_fd_sc_hd__sdfxtp_4/tt/present",
            "extracted_2:liberty:sky130_fd_sc_hd__sdfxtp_4/tt/present",
            "plain:liberty:/tt/present",
            "plain:liberty:sky130_fd_sc_hd__sdfxtp_4//present",
            "plain:liberty:*/present",
            "*:liberty:tt/present",
            "plain:liberty:/present",
            "plain:liberty:lib/sky130_fd_sc_hd__sdfxtp_4/tt/present",
            "plain:liberty:sky130_fd_sc_hd__sdfxtp_4:x/tt/present",
        ] {
            let text = format!(
                "# list
{key}  scan flops wait
"
            );
            let error = error_text(parse_pending(&text));
            assert!(
                error.contains("line 2") && error.contains(key),
                "{key}: {error}"
            );
        }

        let text = PENDING.replace(
            "extracted:liberty:sky130_fd_sc_hd__sdfxtp_4",
            "*:liberty:sky130_fd_sc_hd__sdf*",
        );
        let error = error_text(parse_pending(&text));
        assert!(error.contains("line 4"), "{error}");

        // one view and one cell, or one view and a whole corner, written out, is taken
        for view in VIEWS {
            let text =
                format!("{view}:liberty:sky130_fd_sc_hd__sdfxtp_4/tt/present  scan flops wait\n{view}:liberty:tt/present  corner left out\n");
            let pending = parse_pending(&text).unwrap();
            assert_eq!(pending.rows.len(), 2);
            assert!(pending.cell_left_out(view, "default", "tt", "present").is_none());
        }
    }

    #[test]
    fn a_present_row_narrowed_to_one_scope_leaves_the_cell_out_of_its_view_in_that_scope_alone() {
        let pending = parse_pending("plain-release:liberty:sky130_fd_sc_hd__fa_1/tt/present  kit_power_median 85 %\n").unwrap();
        let row = pending.cell_left_out("plain", "release", "sky130_fd_sc_hd__fa_1", "tt").unwrap();
        assert_eq!(row.line, 1);
        assert!(pending.cell_left_out("extracted", "release", "sky130_fd_sc_hd__fa_1", "tt").is_none());
        assert!(pending.cell_left_out("plain", "release", "sky130_fd_sc_hd__fa_2", "tt").is_none());
        assert!(pending.cell_left_out("plain", "release", "sky130_fd_sc_hd__fa_1", "ss").is_none());
        for run in ["ci", "default", "releases", "Release", "fa1trial2"] {
            assert!(pending.cell_left_out("plain", run, "sky130_fd_sc_hd__fa_1", "tt").is_none(), "{run}");
            let others = pending.rows_of_other_scopes("plain", run, "sky130_fd_sc_hd__fa_1", "tt");
            assert_eq!(others.len(), 1, "{run}");
        }
        assert!(pending.rows_of_other_scopes("plain", "release", "sky130_fd_sc_hd__fa_1", "tt").is_empty());

        // a row for every scope holds in every run, and comes first where both are listed
        let pending = parse_pending(
            "plain-ci:liberty:sky130_fd_sc_hd__fa_1/tt/present  kit_power_median 85 %\n\
             plain:liberty:sky130_fd_sc_hd__fa_1/tt/present  kit_power_median 85 %\n",
        )
        .unwrap();
        assert_eq!(pending.cell_left_out("plain", "ci", "sky130_fd_sc_hd__fa_1", "tt").unwrap().line, 1);
        for run in ["release", "default"] {
            assert_eq!(pending.cell_left_out("plain", run, "sky130_fd_sc_hd__fa_1", "tt").unwrap().line, 2, "{run}");
        }

        for key in [
            "plain-:liberty:sky130_fd_sc_hd__fa_1/tt/present",
            "plain-rel*:liberty:sky130_fd_sc_hd__fa_1/tt/present",
            "plainer-release:liberty:sky130_fd_sc_hd__fa_1/tt/present",
            "-release:liberty:sky130_fd_sc_hd__fa_1/tt/present",
        ] {
            let error = error_text(parse_pending(&format!("{key}  kit_power_median 85 %\n")));
            assert!(error.contains(key), "{key}: {error}");
        }
    }

    fn scope_folder(name: &str, files: &[&str]) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("zapcorn-scopes-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("scope")).unwrap();
        for file in files {
            std::fs::write(folder.join("scope").join(file), "[library]\n").unwrap();
        }
        folder
    }

    #[test]
    fn a_row_narrowed_to_a_scope_without_a_scope_file_is_refused_for_every_check() {
        let folder = scope_folder("refused", &["ci.plain.toml", "release.plain.toml", "release.extracted.toml"]);
        let list = folder.join("pending");
        for key in [
            "plain-nokit:liberty:sky130_fd_sc_hd__ebufn_2/tt/present",
            "plain-nokit:liberty:tt/present",
            "extracted-nokit:arcs:sky130_fd_sc_hd__ebufn_2/tt/energy/Z",
            "plain-nokit:rebuilt:*",
            "extracted-ci:rebuilt:*",
            "plain-releas:faults:kss",
            "plain-release_:faults:kss",
            "plain-Release:faults:kss",
            "plain-no*:faults:kss",
            "extracted-c?:faults:kss",
            "plain-../scope/ci:faults:kss",
            "plain-.hidden:faults:kss",
            "plain-:faults:kss",
        ] {
            std::fs::write(&list, format!("a:b  first\n{key}  open until the next release\n")).unwrap();
            let error = error_text(read_pending(&list));
            assert!(error.contains("line 2") && error.contains(key) && error.contains(&list.display().to_string()), "{key}: {error}");
        }
        std::fs::write(&list, "plain-nokit:rebuilt:*  waits\n").unwrap();
        let error = error_text(read_pending(&list));
        assert!(error.contains(&folder.join("scope/nokit.plain.toml").display().to_string()), "{error}");

        let taken = "\
plain-ci:rebuilt:*  the sample is rebuilt at the next release
plain-release:liberty:sky130_fd_sc_hd__fa_1/tt/present  kit_power_median 85 %
extracted-release:arcs:sky130_fd_sc_hd__ebufn_2/tt/energy/Z  tool: the deck adds the Z capacitance
plain-*:faults:kss  every scope
extracted-rel?ase:faults:kss  the release scope
zapcorn-nokit:design:mapping  a name of the project's own
*:faults:kss  every configuration
plain:liberty:sky130_fd_sc_hd__fa_1/tt/present  kit_power_median 85 %
";
        std::fs::write(&list, taken).unwrap();
        assert_eq!(read_pending(&list).unwrap().rows.len(), 8);

        // without a scope folder no scope is defined
        std::fs::remove_dir_all(folder.join("scope")).unwrap();
        let error = error_text(read_pending(&list));
        assert!(error.contains("line 1") && error.contains("plain-ci:rebuilt:*"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn glob_matches_at_its_edges() {
        for (pattern, text) in [("*", ""), ("*", "release"), ("rel?ase", "release"), ("r*e", "release"), ("release", "release"), ("*e*", "ci-extended")] {
            assert!(glob_match(pattern.as_bytes(), text.as_bytes()), "{pattern} {text}");
        }
        for (pattern, text) in [("?", ""), ("releas", "release"), ("release", "releas"), ("r*x", "release"), ("ci?", "ci"), ("", "ci")] {
            assert!(!glob_match(pattern.as_bytes(), text.as_bytes()), "{pattern} {text}");
        }
    }

    #[test]
    fn each_present_row_names_the_run_that_judges_it() {
        let pending = parse_pending(
            "plain-release:liberty:sky130_fd_sc_hd__fa_1/tt/present  kit_power_median 85 %\n\
             extracted:liberty:sky130_fd_sc_hd__ebufn_2/tt/present  kit_power_median 40 %\n\
             plain:liberty:sky130_fd_sc_hd__ebufn_2/ss/present  ss waits\n\
             plain-ci:liberty:tt/present  corner left out\n\
             plain-release:arcs:sky130_fd_sc_hd__ebufn_2/tt/energy/Z  tool: the deck adds the Z capacitance\n\
             zapcorn:leakage  not written\n",
        )
        .unwrap();
        assert_eq!(
            pending.present_row_judges(),
            [
                "line 1 plain-release:liberty:sky130_fd_sc_hd__fa_1/tt/present: judged by a run of scope release that holds the cell",
                "line 2 extracted:liberty:sky130_fd_sc_hd__ebufn_2/tt/present: judged by any run that holds the cell",
                "line 3 plain:liberty:sky130_fd_sc_hd__ebufn_2/ss/present: no zapcorn run judges it, because every run writes corner tt alone",
                "line 4 plain-ci:liberty:tt/present: no zapcorn run judges it, because it names a whole corner",
            ]
        );
        assert!(parse_pending("zapcorn:leakage  not written\n").unwrap().present_row_judges().is_empty());
    }

    #[test]
    fn pending_control_characters_fail_with_line() {
        for (text, code) in [
            ("a:b  first\n\0  nul row\n", "U+0000"),
            ("a:b  first\nc:d\0  nul in key\n", "U+0000"),
            ("a:b  first\nc:d  nul in reason\0\n", "U+0000"),
            ("a:b  first\n# comment \u{7}\n", "U+0007"),
            ("a:b  first\nc:d  colour \u{1b}[31m\n", "U+001B"),
            ("a:b  first\nc:d  one\re:f  two\n", "U+000D"),
            ("a:b  first\nc:d  delete \u{7f}\n", "U+007F"),
            ("a:b  first\nc:d  next line \u{85}\n", "U+0085"),
            ("a:b  first\n\u{c}\n", "U+000C"),
        ] {
            let error = error_text(parse_pending(text));
            assert!(
                error.contains("line 2") && error.contains(code),
                "{text:?}: {error}"
            );
        }

        let pending = parse_pending("a:b\tfirst\twith tab\r\nc:d  second\r\n").unwrap();
        assert_eq!(pending.rows.len(), 2);
        assert_eq!(pending.rows[0].key, "a:b");
        assert_eq!(pending.rows[0].reason, "first\twith tab");
        assert_eq!(pending.rows[1].reason, "second");
    }

    #[test]
    fn pending_keys_must_be_printable_with_every_part() {
        for key in [
            "a",
            "a:",
            ":b",
            "a::b",
            "a:b:",
            "a:b::c",
            "a:bé",
            "a:b\u{200b}c",
            "\u{feff}a:b",
        ] {
            let text = format!("x:y  first\n{key}  reason\n");
            let error = error_text(parse_pending(&text));
            assert!(error.contains("line 2"), "{key:?}: {error}");
        }

        let pending =
            parse_pending("a:b  short\na:b:c:d/e  long\n!:~  edges of printable\nf:g  café\n")
                .unwrap();
        let keys: Vec<&str> = pending.rows.iter().map(|row| row.key.as_str()).collect();
        assert_eq!(keys, ["a:b", "a:b:c:d/e", "!:~", "f:g"]);
        assert_eq!(pending.rows[3].reason, "café");
    }

    #[test]
    fn pending_invalid_utf8_names_its_line() {
        let error = error_text(pending_text(b"a:b  first\nc:d  caf\xe9\ne:f  third\n"));
        assert!(
            error.contains("line 2") && error.contains("UTF-8"),
            "{error}"
        );
        let error = error_text(pending_text(b"\xff"));
        assert!(error.contains("line 1"), "{error}");
        assert_eq!(
            pending_text("a:b  café\n".as_bytes()).unwrap(),
            "a:b  café\n"
        );

        let path = std::env::temp_dir().join(format!("zapcorn-pending-{}", std::process::id()));
        std::fs::write(&path, b"# list\na:b  first\n\nc:d  s\xc3\n").unwrap();
        let error = error_text(read_pending(&path));
        std::fs::remove_file(&path).unwrap();
        assert!(
            error.contains("line 4") && error.contains(&path.display().to_string()),
            "{error}"
        );
    }

    #[test]
    fn pending_other_key_forms_do_not_match_cells() {
        let pending = parse_pending(
            "plain:verilog:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  other kind\n\
             plain:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/absent  other state\n\
             plain:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80  short path\n",
        )
        .unwrap();
        assert!(pending
            .cell_left_out("plain", "default", "sky130_fd_sc_hd__inv_1", "tt_025C_1v80")
            .is_none());
    }

    #[test]
    fn pending_gate_rows() {
        let pending = parse_pending(PENDING).unwrap();
        let keys: Vec<&str> = pending
            .gate_rows()
            .iter()
            .map(|row| row.key.as_str())
            .collect();
        assert_eq!(
            keys,
            vec!["extracted:kit_power_median", "plain:kit_median_xor"]
        );

        let pending = parse_pending(
            "extracted:reference:sky130_fd_sc_hd__inv_1  old layout\n\
             plain:timed_paths  sta path through a latch\n\
             plain:references  holds a gate name\n\
             plain:unseen_energy_extra  holds a gate name too\n\
             plain:unseen-energy  only resembles one\n",
        )
        .unwrap();
        let keys: Vec<&str> = pending
            .gate_rows()
            .iter()
            .map(|row| row.key.as_str())
            .collect();
        assert_eq!(
            keys,
            vec![
                "extracted:reference:sky130_fd_sc_hd__inv_1",
                "plain:timed_paths",
                "plain:references",
                "plain:unseen_energy_extra"
            ]
        );
    }

    #[test]
    fn pending_rows_that_hold_a_gate_name_in_any_case_are_refused() {
        for key in [
            "plain:Unseen_Energy",
            "zapcorn:unseen_energy_a2bb2o",
            "zapcorn:UNSEEN_TIMING",
            "plain:goals:fa_1_Kit_Power_Median",
            "zapcorn:Kit_Median",
            "zapcorn:design:sta_timed_paths",
            "zapcorn:corners:pre_Expansion",
            "zapcorn:measure_agreement:mux2i_2",
            "plain-release:arcs:sky130_fd_sc_hd__fa_1/tt/Reference",
        ] {
            let pending = parse_pending(&format!("a:b  first\n{key}  open until the next release\n")).unwrap();
            let error = error_text(pending.refuse_gate_rows());
            assert!(error.contains(&format!("line 2 {key}")), "{key}: {error}");
        }

        // parts that resemble a gate name without holding one
        let pending = parse_pending(
            "zapcorn:unseen-energy_a2bb2o  hyphen in place of the underscore\n\
             zapcorn:unseen_energ  one letter short\n\
             zapcorn:kit_power:median  split by the colon\n\
             zapcorn:timed:paths  split by the colon\n\
             zapcorn:refer_ence  broken by an underscore\n\
             zapcorn:expanse  another word\n",
        )
        .unwrap();
        assert_eq!(pending.rows.len(), 6);
        assert!(pending.refuse_gate_rows().is_ok(), "{:?}", pending.gate_rows());
    }

    #[test]
    fn pending_wildcard_rows_are_refused_only_where_they_could_hide_a_cell_or_an_item() {
        for key in [
            "*:liberty:*",
            "plain:liberty:*",
            "plain:*",
            "plain:liberty:sky130_fd_sc_hd__a2bb2o_?/tt/present",
            "*:*",
            "plain:*:sky130_fd_sc_hd__a2bb2o_1",
            "plain:l?berty:sky130_fd_sc_hd__a2bb2o_1/tt/present",
            "plain:arcs:sky130_fd_sc_hd__ebufn_2/tt/*",
            "plain-release:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z/fal?",
            "*:arcs:sky130_fd_sc_hd__ebufn_2/tt/energy/Z",
            "plain-*:reference:sky130_fd_sc_hd__inv_1",
            "extracted:logic:sky130_fd_sc_hd__mux2i_?",
            "PLAIN:Liberty:sky130_fd_sc_hd__A2BB2O_*/tt/present",
            "plain:ARCS:*",
            "Plain:LoGiC:?",
        ] {
            let text = format!("# list\n{key}  open until the next release\n");
            let error = error_text(parse_pending(&text));
            assert!(
                error.contains("line 2") && error.contains(key) && error.contains("wildcard"),
                "{key}: {error}"
            );
        }

        // wildcards in the name or item of another check, and rows spelled out
        let text = "\
plain:faults:*  every planted fault waits for the new benches
*:faults:kss_res_low_cap_low  the expander fault waits for the corner proof
plain-ci:rebuilt:*  the sample is rebuilt at the next release
extracted:spec:row?  spec rows wait for their benches
zapcorn:design:*  no design is mapped yet
zapcorn:families:n?0C  the cold corner families are not run
plain:liberty:sky130_fd_sc_hd__a2bb2o_1/tt/present  kit_power_median 40 %
plain-release:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/TE_B-Z~neg/fall  tool: the deck adds the Z capacitance
extracted:logic:sky130_fd_sc_hd__mux2i_2  tool: the floating node reads as a latch
";
        let pending = parse_pending(text).unwrap();
        assert_eq!(pending.rows.len(), 9);
        assert!(pending.refuse_gate_rows().is_ok());
        let row = pending.cell_left_out("plain", "default", "sky130_fd_sc_hd__a2bb2o_1", "tt").unwrap();
        assert_eq!(row.line, 7);
        assert!(pending.cell_left_out("plain", "default", "sky130_fd_sc_hd__a2bb2o_2", "tt").is_none());
    }

    #[test]
    fn pending_rows_of_the_cell_and_arc_checks_must_name_an_item() {
        for key in ["plain:liberty", "extracted:arcs", "plain-release:reference", "plain-ci:logic", "plain:Arcs"] {
            let error = error_text(parse_pending(&format!("a:b  first\n{key}  open until the next release\n")));
            assert!(error.contains("line 2") && error.contains(key) && error.contains("no item"), "{key}: {error}");
        }
    }

    #[test]
    fn pending_gate_rows_are_refused_with_every_line() {
        let error = error_text(parse_pending(PENDING).unwrap().refuse_gate_rows());
        assert!(
            error.contains("line 6 extracted:kit_power_median")
                && error.contains("line 7 plain:kit_median_xor"),
            "{error}"
        );

        let one =
            parse_pending("a:b  first\nplain:timed_paths  sta path through a latch\n").unwrap();
        let error = error_text(one.refuse_gate_rows());
        assert!(error.contains("line 2 plain:timed_paths"), "{error}");

        let cells = PENDING
            .replace("extracted:kit_power_median", "extracted:kit_power")
            .replace("plain:kit_median_xor", "plain:kit_xor");
        assert!(parse_pending(&cells).unwrap().refuse_gate_rows().is_ok());
        assert!(Pending::default().refuse_gate_rows().is_ok());
    }

    #[test]
    fn project_pending_list_parses_without_gate_rows() {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
        let pending = read_pending(&path).unwrap();
        assert!(!pending.rows.is_empty());
        pending.refuse_gate_rows().unwrap();
    }

    #[test]
    fn pending_garbled_rows_fail() {
        let error = error_text(parse_pending("# list\nplain:liberty:x/tt/present\n"));
        assert!(
            error.contains("line 2") && error.contains("no reason"),
            "{error}"
        );

        let error = error_text(parse_pending("a:b  first\n\na:b  second\n"));
        assert!(
            error.contains("line 3") && error.contains("line 1"),
            "{error}"
        );

        let error = error_text(read_pending(Path::new("signoff/nokit.pending")));
        assert!(error.contains("nokit.pending"), "{error}");

        assert!(parse_pending("").unwrap().rows.is_empty());
    }

    fn bin_count(text: &str, label: &str) -> usize {
        let line = text
            .lines()
            .find(|line| line.split_whitespace().next() == Some(label))
            .unwrap();
        line.split_whitespace().nth(2).unwrap().parse().unwrap()
    }

    #[test]
    fn histogram_bins_edges_upward() {
        let text = histogram("unseen energy", &[5.0, 4.999, 100.0, 0.0]);
        assert_eq!(bin_count(&text, "5-10"), 1);
        assert_eq!(bin_count(&text, "2-5"), 1);
        assert_eq!(bin_count(&text, ">100"), 1);
        assert_eq!(bin_count(&text, "50-100"), 0);
        assert_eq!(bin_count(&text, "0-1"), 1);
        assert!(text.starts_with("unseen energy\n"));
        assert!(
            text.contains("count 4, median 4.999 %, max 100 %"),
            "{text}"
        );
    }

    #[test]
    fn histogram_uses_magnitude() {
        let text = histogram("kit power", &[-12.0, 3.0]);
        assert_eq!(bin_count(&text, "10-20"), 1);
        assert_eq!(bin_count(&text, "2-5"), 1);
        assert!(text.contains("max 12 %"), "{text}");
    }

    #[test]
    fn histogram_bar_scale() {
        let mut errors = vec![0.5; 80];
        errors.push(30.0);
        let text = histogram("scale", &errors);
        let longest = text
            .lines()
            .map(|line| line.matches('#').count())
            .max()
            .unwrap();
        assert_eq!(longest, 40);
        let line = text.lines().find(|line| line.contains("20-50")).unwrap();
        assert_eq!(line.matches('#').count(), 1);
    }

    #[test]
    fn histogram_empty_and_nan() {
        assert!(histogram("empty", &[]).contains("no points"));
        let text = histogram("broken", &[f64::NAN, 1.5]);
        assert!(text.contains("1 not a number"), "{text}");
        assert_eq!(bin_count(&text, "1-2"), 1);
    }
}
