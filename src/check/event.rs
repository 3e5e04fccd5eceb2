use std::fmt::Write as _;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use crate::characterise::accuracy::UnseenEnergy;
use crate::characterise::options::VIEWS;
use crate::check::independent::{printed, read_columns, read_text, simulate, write_text, Simulation};
use crate::kit::model::{units, Header};

pub const VDD: f64 = 1.8;
const TEMPERATURE: f64 = 25.0;
pub const CELL: &str = "sky130_fd_sc_hd__fa_1";
const INSTANCE: &str = "adder";
const PORTS: [&str; 9] = ["A", "B", "CIN", "SUM", "COUT", "VPWR", "VPB", "VGND", "VNB"];
const SCRIPT: &str = "sta/fa_1_event.tcl";

/// Side states (B, CIN) of the mean, and the one held state that is reported for information.
pub const SIDES: [(bool, bool); 4] = [(false, false), (false, true), (true, false), (true, true)];
pub const HELD: (bool, bool) = (true, false);

// full ramp over the 20 % to 80 % slew of the header
const RAMP_PER_SLEW: f64 = 1.0 / 0.6;

// transient layout
const LEAD: f64 = 0.5e-9;
const HOLD: f64 = 10e-9;
const LARGEST_STEP: f64 = 10e-12;
const STEPS_PER_RAMP: f64 = 50.0;

// window rule
const RAIL_FRACTION: f64 = 1e-3;
const PEAK_FRACTION: f64 = 1e-3;
const CURRENT_FLOOR: f64 = 10e-9;
const QUIET_FRACTION: f64 = 0.1;

/// Options of the OpenSTA checks of one library, `zapcorn event` and `zapcorn zload`.
pub struct Options {
    /// folder that holds sta/, build/extracted and receives the check's build folder
    pub root: PathBuf,
    pub view: String,
    pub liberty: PathBuf,
    pub workers: usize,
    pub pdk_root: PathBuf,
    pub accuracy: PathBuf,
}

impl Options {
    /// Every option is checked here, before any output is touched.
    pub fn check(&self) -> Result<()> {
        crate::characterise::options::check_jobs(self.workers)?;
        if !VIEWS.contains(&self.view.as_str()) {
            bail!("--view {:?} is neither plain nor extracted", self.view);
        }
        Ok(())
    }

    /// Checks the options and then removes the outputs of an earlier run, build/CHECK/VIEW, which
    /// it returns. Every later step that can fail comes after, so a failed run leaves no old report.
    pub(crate) fn start(&self, check: &str) -> Result<PathBuf> {
        self.check()?;
        let folder = self.root.join("build").join(check).join(&self.view);
        crate::outputs::remove(&folder)?;
        if self.pdk_root.as_os_str().is_empty() {
            bail!("PDK_ROOT is not set");
        }
        Ok(folder)
    }
}

/// Refuses a library whose units differ from those of the script and the decks. OpenSTA takes its
/// units from the library, so the script's slew and loads and every figure it prints are in them,
/// while the check reads them as ns and pF (and the internal energy as pJ when `energy` is set).
pub(crate) fn check_units(header: &Header, energy: bool) -> Result<()> {
    let found = units(header)?;
    let one = |value: f64| (value - 1.0).abs() <= 1e-9;
    if one(found.time_ns) && one(found.capacitance_pf) && (!energy || one(found.energy_pj)) {
        return Ok(());
    }
    let (found_text, wanted) = if energy {
        (
            format!("{} ns, {} pF and {} pJ of energy", found.time_ns, found.capacitance_pf, found.energy_pj),
            "1 ns, 1 pF and 1 pJ (voltage_unit 1V)",
        )
    } else {
        (format!("{} ns and {} pF", found.time_ns, found.capacitance_pf), "1 ns and 1 pF")
    };
    bail!("the library's units are {found_text}, and the check needs {wanted}, because OpenSTA takes its units from the library")
}

fn level(high: bool) -> f64 {
    if high {
        VDD
    } else {
        0.0
    }
}

fn bit(high: bool) -> char {
    if high {
        '1'
    } else {
        '0'
    }
}

pub fn side_key(side: (bool, bool)) -> String {
    format!("{}{}", bit(side.0), bit(side.1))
}

fn side_text(side: (bool, bool)) -> String {
    format!("B={} CIN={}", bit(side.0), bit(side.1))
}

/// SUM and COUT of the full adder.
pub fn outputs(a: bool, side: (bool, bool)) -> (bool, bool) {
    let (b, cin) = side;
    (a ^ b ^ cin, (a && b) || (a && cin) || (b && cin))
}

/// Transitions of SUM and COUT per transition of A, over the given side states.
pub fn toggle_rates(sides: &[(bool, bool)]) -> (f64, f64) {
    let mut rates = (0.0, 0.0);
    for &side in sides {
        let (before, after) = (outputs(false, side), outputs(true, side));
        rates.0 += f64::from(u8::from(before.0 != after.0)) / sides.len() as f64;
        rates.1 += f64::from(u8::from(before.1 != after.1)) / sides.len() as f64;
    }
    rates
}

/// The side states that a side of the script stands for: "mean" or the levels of B and CIN.
pub fn sides_of(side: &str) -> Result<Vec<(bool, bool)>> {
    if side == "mean" {
        return Ok(SIDES.to_vec());
    }
    SIDES
        .iter()
        .find(|&&state| side_key(state) == side)
        .map(|&state| vec![state])
        .ok_or_else(|| anyhow!("side {side:?} is neither mean nor the levels of B and CIN"))
}

// OpenSTA

#[derive(Clone, Debug, PartialEq)]
pub struct StaFigures {
    pub side: String,
    pub slew_ns: f64,
    pub sum_load_pf: f64,
    pub cout_load_pf: f64,
    /// transitions per second of A
    pub density: f64,
    pub internal_w: f64,
    pub switching_w: f64,
    pub leakage_w: f64,
}

impl StaFigures {
    /// Internal and switching energy per transition of A (fJ); leakage is not an event energy.
    pub fn energy_fj(&self) -> f64 {
        (self.internal_w + self.switching_w) / self.density * 1e15
    }

    pub fn internal_fj(&self) -> f64 {
        self.internal_w / self.density * 1e15
    }
}

/// A number of an OpenSTA report, which must be finite.
pub(crate) fn number(text: &str, what: &str) -> Result<f64> {
    let value: f64 = text
        .trim()
        .parse()
        .map_err(|_| anyhow!("{what} {text:?} is not a number"))?;
    if !value.is_finite() {
        bail!("{what} {text} is not finite");
    }
    Ok(value)
}

/// The words after `event KEY` on the one line that carries them.
fn event_line<'a>(text: &'a str, key: &[&str]) -> Result<Vec<&'a str>> {
    let mut found = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"event")
            || words.len() < key.len() + 2
            || words[1..=key.len()] != *key
        {
            continue;
        }
        if found.is_some() {
            bail!("event {} is printed twice", key.join(" "));
        }
        found = Some(words[key.len() + 1..].to_vec());
    }
    found.ok_or_else(|| anyhow!("the sta output has no line event {}", key.join(" ")))
}

fn event_value(text: &str, key: &[&str]) -> Result<f64> {
    let words = event_line(text, key)?;
    if words.len() != 1 {
        bail!(
            "event {} carries {} words, not one",
            key.join(" "),
            words.len()
        );
    }
    number(words[0], &format!("event {}", key.join(" ")))
}

/// Internal, switching and leakage power of the instance row of `report_power -instances`.
fn power_row(text: &str) -> Result<(f64, f64, f64)> {
    let mut lines = text.lines().skip_while(|line| {
        line.split_whitespace().collect::<Vec<_>>() != ["Internal", "Switching", "Leakage", "Total"]
    });
    if lines.next().is_none() {
        bail!("the sta output has no report_power header (Internal Switching Leakage Total)");
    }
    let units = lines.next().unwrap_or("");
    if !units.contains("Power (Watts)") {
        bail!("the report_power header is followed by {units:?}, not its units line");
    }
    let mut row = None;
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.last() != Some(&INSTANCE) {
            continue;
        }
        if row.is_some() {
            bail!("report_power gives instance {INSTANCE} twice");
        }
        if words.len() != 5 {
            bail!(
                "the report_power row of {INSTANCE} has {} columns, not 4 and the name: {line:?}",
                words.len() - 1
            );
        }
        let values = words[..4]
            .iter()
            .zip(["internal", "switching", "leakage", "total"])
            .map(|(word, name)| number(word, &format!("report_power {name} power")))
            .collect::<Result<Vec<f64>>>()?;
        let sum = values[0] + values[1] + values[2];
        if (sum - values[3]).abs() > 1e-6 * values[3].abs().max(1e-30) {
            bail!(
                "report_power total {} is not internal + switching + leakage ({sum})",
                values[3]
            );
        }
        row = Some((values[0], values[1], values[2]));
    }
    row.ok_or_else(|| anyhow!("report_power has no row for instance {INSTANCE}"))
}

pub fn parse_sta(text: &str, side: &str) -> Result<StaFigures> {
    let printed = event_line(text, &["side"])?;
    if printed != [side] {
        bail!("sta ran side {printed:?}, not {side}");
    }
    for pin in ["SUM", "COUT"] {
        let capacitance = event_value(text, &["pin_capacitance_pf", pin])?;
        if capacitance != 0.0 {
            bail!("the library writes capacitance {capacitance} pF on {pin}, which OpenSTA adds to the load and the deck does not");
        }
    }

    // density per second, duty and origin of each pin
    let activity = |pin: &str| -> Result<(f64, String)> {
        let words = event_line(text, &["activity", pin])?;
        if words.len() != 3 {
            bail!(
                "activity of {pin} carries {} words, not density, duty and origin",
                words.len()
            );
        }
        number(words[1], &format!("duty of {pin}"))?;
        Ok((
            number(words[0], &format!("density of {pin}"))?,
            words[2].to_string(),
        ))
    };
    let (density, _) = activity("A")?;
    if density <= 0.0 {
        bail!("A has density {density}, so the event is never counted");
    }
    for pin in ["B", "CIN"] {
        let (other, _) = activity(pin)?;
        if other != 0.0 {
            bail!("{pin} has density {other}, so the report holds more than the events of A");
        }
    }
    let (sum_rate, cout_rate) = toggle_rates(&sides_of(side)?);
    for (pin, rate) in [("SUM", sum_rate), ("COUT", cout_rate)] {
        let (found, origin) = activity(pin)?;
        if origin != "propagated" || (found - rate * density).abs() > 1e-4 * density {
            bail!("{pin} has density {found} ({origin}), not {rate} of the density of A propagated through the cell");
        }
    }

    let (internal_w, switching_w, leakage_w) = power_row(text)?;
    Ok(StaFigures {
        side: side.to_string(),
        slew_ns: event_value(text, &["slew_ns"])?,
        sum_load_pf: event_value(text, &["load_pf", "SUM"])?,
        cout_load_pf: event_value(text, &["load_pf", "COUT"])?,
        density,
        internal_w,
        switching_w,
        leakage_w,
    })
}

fn run_sta(root: &Path, folder: &Path, liberty: &Path, side: &str) -> Result<StaFigures> {
    let script = root.join(SCRIPT);
    if !script.is_file() {
        bail!("the OpenSTA script {} is missing", script.display());
    }
    let log = folder.join(format!("sta_{side}.log"));
    let create = |path: &Path| {
        File::create(path).with_context(|| format!("cannot create {}", path.display()))
    };
    let mut command = Command::new("sta");
    command
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("EVENT_LIBERTY", liberty)
        .env("EVENT_SIDE", side)
        .current_dir(folder)
        .stdout(create(&log)?)
        .stderr(create(&folder.join(format!("sta_{side}.err")))?);
    let mut child =
        crate::sim::jobs::spawn(&mut command, folder).context("sta (OpenSTA) must be on PATH")?;
    let status = crate::sim::jobs::wait(&mut child)?;
    let text = read_text(&log)?;
    if !status.success() {
        let errors = read_text(&folder.join(format!("sta_{side}.err"))).unwrap_or_default();
        let messages: Vec<&str> = text
            .lines()
            .chain(errors.lines())
            .filter(|line| line.starts_with("Error") || line.starts_with("Warning"))
            .collect();
        bail!(
            "sta ended with {status} for side {side} (see {}): {}",
            log.display(),
            messages.join("; ")
        );
    }
    parse_sta(&text, side).with_context(|| format!("sta output {}", log.display()))
}

// decks

#[derive(Clone, Debug)]
pub struct Deck {
    pub title: String,
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub side: (bool, bool),
    pub slew_ns: f64,
    pub sum_load_pf: f64,
    pub cout_load_pf: f64,
    pub data: String,
}

impl Deck {
    pub fn ramp(&self) -> f64 {
        self.slew_ns * 1e-9 * RAMP_PER_SLEW
    }

    /// Starts of the measured rise and fall and the end of the transient.
    pub fn times(&self) -> (f64, f64, f64) {
        let cycle = self.ramp() + HOLD;
        (LEAD + cycle, LEAD + 2.0 * cycle, LEAD + 3.0 * cycle)
    }
}

pub fn render(deck: &Deck) -> String {
    let mut out = String::new();
    writeln!(out, "* {}", deck.title).unwrap();
    writeln!(out, ".lib \"{}\" tt", deck.models.display()).unwrap();
    writeln!(out, ".include \"{}\"", deck.netlist.display()).unwrap();
    writeln!(out, ".temp {TEMPERATURE}").unwrap();
    let nodes: Vec<String> = deck
        .ports
        .iter()
        .map(|port| port.to_ascii_lowercase())
        .collect();
    writeln!(out, "xadder {} {CELL}", nodes.join(" ")).unwrap();
    for (supply, volts) in [("vpwr", VDD), ("vpb", VDD), ("vgnd", 0.0), ("vnb", 0.0)] {
        writeln!(out, "v{supply} {supply} 0 {volts}").unwrap();
    }

    // A starts high, falls once to precondition, then the measured rise and fall
    let ramp = deck.ramp();
    let (rise, fall, stop) = deck.times();
    let corners = [
        (0.0, VDD),
        (LEAD, VDD),
        (LEAD + ramp, 0.0),
        (rise, 0.0),
        (rise + ramp, VDD),
        (fall, VDD),
        (fall + ramp, 0.0),
        (stop, 0.0),
    ];
    let pwl: Vec<String> = corners
        .iter()
        .map(|(time, volts)| format!("{time:.9e} {volts}"))
        .collect();
    writeln!(out, "va a 0 dc 0 pwl({})", pwl.join(" ")).unwrap();
    writeln!(out, "vb b 0 {}", level(deck.side.0)).unwrap();
    writeln!(out, "vcin cin 0 {}", level(deck.side.1)).unwrap();
    writeln!(out, "cload_sum sum 0 {:e}p", deck.sum_load_pf).unwrap();
    writeln!(out, "cload_cout cout 0 {:e}p", deck.cout_load_pf).unwrap();

    // leakage of both A levels, then the transient, which starts from A high as the pwl does
    writeln!(out, ".control").unwrap();
    writeln!(out, "set numdgt=15").unwrap();
    writeln!(out, "option reltol=1e-6 abstol=1e-15").unwrap();
    for (name, volts) in [("high", VDD), ("low", 0.0)] {
        writeln!(out, "alter va dc={volts}").unwrap();
        writeln!(out, "op").unwrap();
        writeln!(out, "let dc_{name} = i(vvpwr) + i(vvpb)").unwrap();
        writeln!(out, "let sum_{name} = v(sum)").unwrap();
        writeln!(out, "let cout_{name} = v(cout)").unwrap();
        writeln!(out, "print dc_{name} sum_{name} cout_{name}").unwrap();
    }
    writeln!(
        out,
        "option reltol=1e-4 abstol=1e-13 chgtol=1e-16 method=gear"
    )
    .unwrap();
    let step = (ramp / STEPS_PER_RAMP).min(LARGEST_STEP);
    writeln!(out, "tran {step:.9e} {stop:.9e} 0 {step:.9e}").unwrap();
    writeln!(out, "set wr_singlescale").unwrap();
    writeln!(out, "set wr_vecnames").unwrap();
    writeln!(out, "wrdata {} i(vvpwr) i(vvpb) v(sum) v(cout)", deck.data).unwrap();
    writeln!(out, ".endc").unwrap();
    writeln!(out, ".end").unwrap();
    out
}

// ngspice output

/// time, supply current (VPWR and VPB), v(sum) and v(cout) of a wrdata file.
pub fn read_data(text: &str) -> Result<[Vec<f64>; 4]> {
    let columns = read_columns(text, &["time", "i(vvpwr)", "i(vvpb)", "v(sum)", "v(cout)"])?;
    if columns[0].len() < 2 {
        bail!("the data file holds {} rows", columns[0].len());
    }
    let supply: Vec<f64> = columns[1].iter().zip(&columns[2]).map(|(a, b)| a + b).collect();
    Ok([columns[0].clone(), supply, columns[3].clone(), columns[4].clone()])
}

#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub length: f64,
    /// supply energy above the DC leakage over the window (fJ)
    pub energy_fj: f64,
    /// supply energy above the DC leakage from the window end to the end of the span (fJ)
    pub tail_fj: f64,
}

fn trapezoid(time: &[f64], current: &[f64], dc: f64, from: usize, to: usize) -> f64 {
    (from..to)
        .map(|i| 0.5 * (current[i] + current[i + 1] - 2.0 * dc) * (time[i + 1] - time[i]))
        .sum()
}

/// The window of one edge over the span [start, end]: it closes at the first sample after which
/// both outputs stay at their rails and the current stays near the DC leakage to the end of the span.
pub fn window(
    columns: &[Vec<f64>; 4],
    start: f64,
    end: f64,
    dc: f64,
    rails: (f64, f64),
) -> Result<Window> {
    let [time, current, sum, cout] = columns;
    let first = time.partition_point(|&t| t < start - 1e-15);
    let last = time
        .partition_point(|&t| t <= end + 1e-15)
        .saturating_sub(1);
    if first >= last || (time[first] - start).abs() > 1e-15 {
        bail!("no sample at the span start {start:e} s, or no samples after it");
    }
    let excess = |i: usize| (current[i] - dc).abs();
    let peak = (first..=last).map(excess).fold(0.0, f64::max);
    let tolerance = (PEAK_FRACTION * peak).max(CURRENT_FLOOR);
    let away = |value: f64, rail: f64| (value - rail).abs() > RAIL_FRACTION * VDD;
    let busy = |i: usize| excess(i) > tolerance || away(sum[i], rails.0) || away(cout[i], rails.1);
    let close = (first..=last)
        .rev()
        .find(|&i| busy(i))
        .map_or(first, |i| i + 1);
    if close > last || time[last] - time[close] < QUIET_FRACTION * (time[last] - start) {
        bail!("the edge at {start:e} s has not settled by {end:e} s");
    }
    Ok(Window {
        length: time[close] - start,
        energy_fj: -VDD * trapezoid(time, current, dc, first, close) * 1e15,
        tail_fj: -VDD * trapezoid(time, current, dc, close, last) * 1e15,
    })
}

/// The rise and the fall of A in one deck.
pub fn read_deck(deck: &Deck, log: &str, data: &str) -> Result<[Window; 2]> {
    let columns = read_data(data)?;
    let (rise, fall, stop) = deck.times();
    if (columns[0].last().unwrap() - stop).abs() > 1e-3 * stop {
        bail!(
            "the transient ends at {:e} s, not {stop:e} s",
            columns[0].last().unwrap()
        );
    }
    let mut windows = Vec::new();
    for (a, name, start, end) in [(true, "high", rise, fall), (false, "low", fall, stop)] {
        let (sum, cout) = outputs(a, deck.side);
        let rails = (level(sum), level(cout));
        for (output, rail) in [("sum", rails.0), ("cout", rails.1)] {
            let volts = printed(log, &format!("{output}_{name}"))?;
            if (volts - rail).abs() > RAIL_FRACTION * VDD {
                bail!("{output} is {volts} V with A {name} and {}, where the full adder gives {rail} V", side_text(deck.side));
            }
        }
        let dc = printed(log, &format!("dc_{name}"))?;
        windows.push(
            window(&columns, start, end, dc, rails)
                .with_context(|| format!("A {} edge", if a { "rise" } else { "fall" }))?,
        );
    }
    Ok([windows[0].clone(), windows[1].clone()])
}

/// Half of C·VDD² for every output that the edge toggles (fJ), which the written tables leave out.
pub fn load_share_fj(side: (bool, bool), sum_load_pf: f64, cout_load_pf: f64) -> f64 {
    let (sum_low, cout_low) = outputs(false, side);
    let (sum_high, cout_high) = outputs(true, side);
    let toggled = |load: f64, before: bool, after: bool| {
        if before != after {
            0.5 * load * VDD * VDD * 1e3
        } else {
            0.0
        }
    };
    toggled(sum_load_pf, sum_low, sum_high) + toggled(cout_load_pf, cout_low, cout_high)
}

// the check

#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub sta_fj: f64,
    pub deck_fj: f64,
    pub allowed_fj: f64,
}

impl Comparison {
    /// The deck is the reference of the bound.
    pub fn new(sta_fj: f64, deck_fj: f64, bound: &UnseenEnergy) -> Comparison {
        let allowed_fj = (bound.pct / 100.0 * deck_fj.abs()).max(bound.floor_fj);
        Comparison {
            sta_fj,
            deck_fj,
            allowed_fj,
        }
    }

    pub fn error_fj(&self) -> f64 {
        self.sta_fj - self.deck_fj
    }

    pub fn agrees(&self) -> bool {
        self.sta_fj.is_finite()
            && self.deck_fj.is_finite()
            && self.error_fj().abs() <= self.allowed_fj
    }
}

/// The netlist of `cell` in the view of the options: the kit's cell netlist, or the extraction.
pub(crate) fn netlist(options: &Options, cell: &str) -> Result<PathBuf> {
    let path = match options.view.as_str() {
        "plain" => options
            .pdk_root
            .join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        "extracted" => options.root.join(format!("build/extracted/{cell}.spice")),
        other => bail!("view {other:?} is neither plain nor extracted"),
    };
    if !path.is_file() {
        let hint = if options.view == "extracted" {
            format!("; zapcorn run makes it with signoff extract signoff/extracted.toml {cell}")
        } else {
            String::new()
        };
        bail!(
            "the {} netlist {} is missing{hint}",
            options.view,
            path.display()
        );
    }
    Ok(path)
}

/// The ports of `cell` in its netlist, in their order, which must be `expected` in some order.
pub(crate) fn ports(path: &Path, cell: &str, expected: &[&str]) -> Result<Vec<String>> {
    let text = read_text(path)?;
    let ports = crate::kit::parse_subckt(&text, cell)
        .with_context(|| format!("netlist {}", path.display()))?
        .ports;
    let mut sorted: Vec<String> = ports.iter().map(|port| port.to_ascii_uppercase()).collect();
    sorted.sort();
    let mut wanted: Vec<String> = expected.iter().map(|port| port.to_string()).collect();
    wanted.sort();
    if sorted != wanted {
        bail!(
            "{cell} in {} has ports {ports:?}, not {expected:?}",
            path.display()
        );
    }
    Ok(ports)
}

fn figure(value: f64) -> String {
    format!("{value:.3}")
}

/// Runs OpenSTA and the decks, prints the comparison, and returns whether it is within the bound.
pub fn main(options: &Options) -> Result<bool> {
    let folder = options.start("event")?;
    let bound = crate::characterise::accuracy::read_accuracy(&options.accuracy)?.unseen_energy;
    if !options.liberty.is_file() {
        bail!("the Liberty file {} is missing", options.liberty.display());
    }
    let liberty = options
        .liberty
        .canonicalize()
        .with_context(|| format!("resolving {}", options.liberty.display()))?;
    let library = crate::kit::read_liberty(&liberty, &[CELL])?;
    check_units(&library.header, true).with_context(|| format!("liberty file {}", liberty.display()))?;
    let models = options
        .pdk_root
        .join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !models.is_file() {
        bail!("the model library {} is missing", models.display());
    }
    let netlist = netlist(options, CELL)?;
    let ports = ports(&netlist, CELL, &PORTS)?;
    std::fs::create_dir_all(&folder)
        .with_context(|| format!("cannot create {}", folder.display()))?;

    // OpenSTA, then the decks at its slew and loads
    let mean = run_sta(&options.root, &folder, &liberty, "mean")?;
    let held = run_sta(&options.root, &folder, &liberty, &side_key(HELD))?;
    if (held.slew_ns, held.sum_load_pf, held.cout_load_pf)
        != (mean.slew_ns, mean.sum_load_pf, mean.cout_load_pf)
    {
        bail!("the two sta runs differ in slew or load");
    }
    let decks: Vec<Deck> = SIDES
        .iter()
        .map(|&side| Deck {
            title: format!(
                "fa_1 event deck: {} view, {}, A falls, rises and falls",
                options.view,
                side_text(side)
            ),
            models: models.clone(),
            netlist: netlist.clone(),
            ports: ports.clone(),
            side,
            slew_ns: mean.slew_ns,
            sum_load_pf: mean.sum_load_pf,
            cout_load_pf: mean.cout_load_pf,
            data: format!("side_{}.data", side_key(side)),
        })
        .collect();
    for deck in &decks {
        write_text(
            &folder.join(format!("side_{}.sp", side_key(deck.side))),
            &render(deck),
        )?;
    }

    let stem = |deck: &Deck| format!("side_{}", side_key(deck.side));
    let simulations: Vec<Simulation> = decks
        .iter()
        .map(|deck| Simulation {
            folder: folder.clone(),
            deck: format!("{}.sp", stem(deck)),
            log: format!("{}.log", stem(deck)),
            errors: format!("{}.err", stem(deck)),
        })
        .collect();
    let outcomes = simulate(Path::new("ngspice"), &simulations, options.workers);
    let mut results = Vec::new();
    for (deck, outcome) in decks.iter().zip(outcomes) {
        let read = || -> Result<[Window; 2]> {
            outcome?;
            let log = read_text(&folder.join(format!("{}.log", stem(deck))))?;
            let data = read_text(&folder.join(&deck.data))?;
            read_deck(deck, &log, &data)
        };
        results.push(read().with_context(|| format!("deck {}", folder.join(format!("{}.sp", stem(deck))).display()))?);
    }

    // per state, then the mean of the eight edges
    let mut report = String::new();
    writeln!(report, "{CELL}, {} view, A switching", options.view).unwrap();
    writeln!(report, "library {}", liberty.display()).unwrap();
    writeln!(
        report,
        "slew {} ns, load {} pF on SUM and {} pF on COUT",
        mean.slew_ns, mean.sum_load_pf, mean.cout_load_pf
    )
    .unwrap();
    writeln!(report).unwrap();
    writeln!(report, "| B | CIN | A rise (fJ) | A fall (fJ) | mean (fJ) | internal (fJ) | windows (ns) | tails (fJ) |").unwrap();
    writeln!(report, "| --- | --- | --- | --- | --- | --- | --- | --- |").unwrap();
    let mut totals = Vec::new();
    let mut internals = Vec::new();
    let mut held_deck = f64::NAN;
    for (deck, [rise, fall]) in decks.iter().zip(&results) {
        let total = 0.5 * (rise.energy_fj + fall.energy_fj);
        let internal = total - load_share_fj(deck.side, deck.sum_load_pf, deck.cout_load_pf);
        writeln!(
            report,
            "| {} | {} | {} | {} | {} | {} | {:.3}, {:.3} | {:.4}, {:.4} |",
            bit(deck.side.0),
            bit(deck.side.1),
            figure(rise.energy_fj),
            figure(fall.energy_fj),
            figure(total),
            figure(internal),
            rise.length * 1e9,
            fall.length * 1e9,
            rise.tail_fj,
            fall.tail_fj
        )
        .unwrap();
        if deck.side == HELD {
            held_deck = total;
        }
        totals.push(total);
        internals.push(internal);
    }
    let deck_mean = totals.iter().sum::<f64>() / totals.len() as f64;
    let deck_internal = internals.iter().sum::<f64>() / internals.len() as f64;
    let check = Comparison::new(mean.energy_fj(), deck_mean, &bound);
    writeln!(report).unwrap();
    writeln!(
        report,
        "| figure | OpenSTA (fJ) | deck (fJ) | error (fJ) | error (%) |"
    )
    .unwrap();
    writeln!(report, "| --- | --- | --- | --- | --- |").unwrap();
    for (name, sta, deck) in [
        (
            "energy per A transition, B and CIN at duty 0.5",
            check.sta_fj,
            check.deck_fj,
        ),
        ("internal part", mean.internal_fj(), deck_internal),
        ("information: B=1 CIN=0 held", held.energy_fj(), held_deck),
    ] {
        writeln!(
            report,
            "| {name} | {} | {} | {:+.3} | {:+.2} |",
            figure(sta),
            figure(deck),
            sta - deck,
            100.0 * (sta - deck) / deck
        )
        .unwrap();
    }
    writeln!(report).unwrap();
    writeln!(
        report,
        "OpenSTA leakage {:.3e} W is not an event energy and is left out; the decks subtract the DC leakage",
        mean.leakage_w
    )
    .unwrap();
    let agrees = check.agrees();
    writeln!(
        report,
        "error {:+.3} fJ against {} fJ allowed ({} % or {} fJ): {}",
        check.error_fj(),
        figure(check.allowed_fj),
        bound.pct,
        bound.floor_fj,
        if agrees { "pass" } else { "FAIL" }
    )
    .unwrap();
    print!("{report}");
    write_text(&folder.join("report.md"), &report)?;
    Ok(agrees)
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = "\
event side mean
event slew_ns 0.2
event load_pf SUM 0.01
event load_pf COUT 0.005
event pin_capacitance_pf SUM 0.000000
event pin_capacitance_pf COUT 0.000000
event activity A 1.00000e+08 0.500 propagated
event activity B 0.00000e+00 0.500 propagated
event activity CIN 0.00000e+00 0.500 propagated
event activity SUM 1.00000e+08 0.500 propagated
event activity COUT 5.00000e+07 0.500 propagated
       Internal      Switching        Leakage          Total
          Power          Power          Power          Power (Watts)
------------------------------------------------------------
 1.75613081e-06 2.02499996e-06 0.00000000e+00 3.78113077e-06 adder
";

    fn close(value: f64, expected: f64, tolerance: f64) {
        assert!(
            (value - expected).abs() <= tolerance,
            "{value} is not within {tolerance} of {expected}"
        );
    }

    #[test]
    fn reads_report_power() {
        let figures = parse_sta(REPORT, "mean").unwrap();
        assert_eq!(
            (figures.slew_ns, figures.sum_load_pf, figures.cout_load_pf),
            (0.2, 0.01, 0.005)
        );
        assert_eq!(figures.density, 1e8);
        close(figures.energy_fj(), 37.8113077, 1e-6);
        close(figures.internal_fj(), 17.5613081, 1e-6);
    }

    #[test]
    fn refuses_broken_reports() {
        let missing_column = REPORT.replace(
            " 0.00000000e+00 3.78113077e-06 adder",
            " 3.78113077e-06 adder",
        );
        let garbled = REPORT.replace("1.75613081e-06", "1.7561x081e-06");
        let no_row = REPORT.replace(" adder\n", "\n");
        let no_load = REPORT.replace("event load_pf COUT 0.005\n", "");
        let busy_side = REPORT.replace(
            "event activity B 0.00000e+00",
            "event activity B 1.00000e+08",
        );
        let pin_capacitance = REPORT.replace(
            "pin_capacitance_pf SUM 0.000000",
            "pin_capacitance_pf SUM 0.001",
        );
        let default_activity = REPORT.replace(
            "COUT 5.00000e+07 0.500 propagated",
            "COUT 5.00000e+07 0.500 input",
        );
        let full_cout = REPORT.replace("COUT 5.00000e+07", "COUT 1.00000e+08");
        for text in [
            &missing_column,
            &garbled,
            &no_row,
            &no_load,
            &busy_side,
            &pin_capacitance,
            &default_activity,
            &full_cout,
        ] {
            assert!(parse_sta(text, "mean").is_err(), "accepted:\n{text}");
        }
        assert!(parse_sta(REPORT, "10").is_err());
    }

    #[test]
    fn bound_is_five_percent_or_half_a_femtojoule() {
        let bound = UnseenEnergy {
            pct: 5.0,
            floor_fj: 0.5,
        };
        assert!(Comparison::new(41.99, 40.0, &bound).agrees());
        assert!(!Comparison::new(42.01, 40.0, &bound).agrees());
        assert!(Comparison::new(38.01, 40.0, &bound).agrees());
        assert!(!Comparison::new(37.99, 40.0, &bound).agrees());
        assert!(Comparison::new(4.49, 4.0, &bound).agrees());
        assert!(!Comparison::new(3.49, 4.0, &bound).agrees());
        assert!(!Comparison::new(f64::NAN, 4.0, &bound).agrees());
    }

    #[test]
    fn cout_toggles_with_b_and_cin_unequal() {
        assert_eq!(toggle_rates(&sides_of("mean").unwrap()), (1.0, 0.5));
        assert_eq!(toggle_rates(&sides_of("10").unwrap()), (1.0, 1.0));
        assert_eq!(toggle_rates(&sides_of("11").unwrap()), (1.0, 0.0));
        assert!(sides_of("1").is_err());
    }

    #[test]
    fn load_share_counts_each_toggling_output() {
        // SUM always toggles; COUT only with B and CIN unequal
        close(load_share_fj((false, false), 0.01, 0.005), 16.2, 1e-9);
        close(load_share_fj((true, false), 0.01, 0.005), 16.2 + 8.1, 1e-9);
        close(load_share_fj((false, true), 0.01, 0.005), 16.2 + 8.1, 1e-9);
        close(load_share_fj((true, true), 0.01, 0.005), 16.2, 1e-9);
    }

    fn trace(settle: f64) -> [Vec<f64>; 4] {
        // a 1 ns pulse of 100 uA into a trace that ends at 10 ns, the output at its rail after settle
        let time: Vec<f64> = (0..=1000).map(|i| i as f64 * 1e-11).collect();
        let current = time
            .iter()
            .map(|&t| {
                if t > 1e-9 && t < 2e-9 {
                    -100e-6
                } else {
                    -1e-11
                }
            })
            .collect();
        let sum = time
            .iter()
            .map(|&t| if t < settle { 0.9 } else { VDD })
            .collect();
        let cout = vec![0.0; time.len()];
        [time, current, sum, cout]
    }

    #[test]
    fn window_closes_after_the_last_busy_sample() {
        let found = window(&trace(3e-9), 0.0, 10e-9, -1e-11, (VDD, 0.0)).unwrap();
        close(found.length, 3e-9, 1e-15);
        close(found.energy_fj, VDD * (100e-6 - 1e-11) * 1e-9 * 1e15, 1e-9);
        close(found.tail_fj, 0.0, 1e-12);
        assert!(window(&trace(9.05e-9), 0.0, 10e-9, -1e-11, (VDD, 0.0)).is_err());
        assert!(window(&trace(8.95e-9), 0.0, 10e-9, -1e-11, (VDD, 0.0)).is_ok());
    }

    #[test]
    fn refuses_garbled_decks() {
        assert!(printed("dc_high = -2.1e-11\n", "dc_high").is_ok());
        assert!(printed("dc_high = -2.1x-11\n", "dc_high").is_err());
        assert!(printed("dc_high = 1\ndc_high = 1\n", "dc_high").is_err());
        assert!(printed("dc_low = 1\n", "dc_high").is_err());
        let good = "time i(vvpwr) i(vvpb) v(sum) v(cout)\n0 1 2 3 4\n1e-9 1 2 3 4\n";
        assert_eq!(read_data(good).unwrap()[1], vec![3.0, 3.0]);
        assert!(read_data(&good.replace("0 1 2 3 4", "0 1 2 3")).is_err());
        assert!(read_data(&good.replace("0 1 2 3 4", "0 1 nan 3 4")).is_err());
        assert!(read_data(&good.replace("v(cout)", "v(a)")).is_err());
    }

    // Two made-up groups with every corner different, at slew 0.1 and 0.3 ns and load 0.002 and 0.02 pF.
    // rise_power rows are slews, columns loads.
    const SUM_RISE: [[f64; 2]; 2] = [[0.011, 0.017], [0.013, 0.023]];
    const SUM_FALL: [[f64; 2]; 2] = [[0.002, -0.005], [0.003, -0.007]];
    const COUT_RISE: [[f64; 2]; 2] = [[0.031, 0.037], [0.041, 0.053]];
    const COUT_FALL: [[f64; 2]; 2] = [[0.005, -0.002], [0.011, -0.019]];

    fn table(name: &str, values: &[[f64; 2]; 2]) -> String {
        format!(
            "{name} (energy) {{ index_1 (\"0.1, 0.3\"); index_2 (\"0.002, 0.02\"); values (\"{}, {}\", \"{}, {}\"); }}",
            values[0][0], values[0][1], values[1][0], values[1][1]
        )
    }

    fn group(related: &str, rise: &[[f64; 2]; 2], fall: &[[f64; 2]; 2]) -> String {
        format!(
            "internal_power () {{ related_pin : \"{related}\"; {} {} }}",
            table("rise_power", rise),
            table("fall_power", fall)
        )
    }

    // without arcs OpenSTA gives the outputs the default input activity
    fn arc(related: &str) -> String {
        let scalar = |name: &str| format!("{name} (scalar) {{ values (\"0.1\"); }}");
        format!(
            "timing () {{ related_pin : \"{related}\"; timing_sense : non_unate; {} {} {} {} }}",
            scalar("cell_rise"),
            scalar("cell_fall"),
            scalar("rise_transition"),
            scalar("fall_transition")
        )
    }

    fn made_up_library() -> String {
        let zero = [[0.0; 2]; 2];
        let mut pins = String::new();
        for input in ["A", "B", "CIN"] {
            write!(
                pins,
                "pin ({input}) {{ direction : input; capacitance : 0.002; }}\n"
            )
            .unwrap();
        }
        for (output, function, rise, fall) in [
            ("SUM", "(A^B^CIN)", &SUM_RISE, &SUM_FALL),
            ("COUT", "(A&B) | (A&CIN) | (B&CIN)", &COUT_RISE, &COUT_FALL),
        ] {
            write!(
                pins,
                "pin ({output}) {{ direction : output; function : \"{function}\";\n{}\n{}\n{}\n{}\n}}\n",
                group("A", rise, fall),
                group("B", &zero, &zero),
                group("CIN", &zero, &zero),
                ["A", "B", "CIN"].map(arc).join("\n")
            )
            .unwrap();
        }
        format!(
            "library (made_up) {{
  delay_model : table_lookup;
  time_unit : \"1ns\"; voltage_unit : \"1V\"; current_unit : \"1mA\";
  leakage_power_unit : \"1nW\"; capacitive_load_unit (1, pf);
  nom_voltage : 1.8; nom_temperature : 25; nom_process : 1;
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  voltage_map (VPWR, 1.8); voltage_map (VGND, 0);
  operating_conditions (typical) {{ process : 1; temperature : 25; voltage : 1.8; }}
  default_operating_conditions : typical;
  power_lut_template (energy) {{ variable_1 : input_transition_time; variable_2 : total_output_net_capacitance;
    index_1 (\"0.1, 0.3\"); index_2 (\"0.002, 0.02\"); }}
  cell ({CELL}) {{
{pins}  }}
}}
"
        )
    }

    fn bilinear(values: &[[f64; 2]; 2], slew: f64, load: f64) -> f64 {
        crate::fixtures::bilinear(values, [0.1, 0.3], [0.002, 0.02], slew, load)
    }

    #[test]
    fn library_must_be_in_nanoseconds_picofarads_and_volts() {
        let release = std::fs::read_to_string(
            Path::new(env!("CARGO_MANIFEST_DIR"))
                .join("doc/results/release/plain/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib"),
        )
        .unwrap();
        let edited = |from: &str, to: &str| {
            assert!(release.contains(from), "{from}");
            release.replace(from, to)
        };
        let check = |text: String| {
            crate::kit::parse_liberty(&text, &[])
                .and_then(|library| check_units(&library.header, true))
                .map_err(|error| format!("{error:#}"))
        };

        check(release.clone()).unwrap();
        check(edited("\"1ns\"", "\"1000ps\"")).unwrap();
        let refused = [
            (edited("\"1ns\"", "\"1ps\""), "0.001 ns, 1 pF"),
            (edited("\"pf\")", "\"ff\")"), "1 ns, 0.001 pF"),
            (edited("\"1V\"", "\"1mV\""), "0.000001 pJ"),
            (edited("time_unit : \"1ns\";", ""), "no time_unit"),
            (edited("voltage_unit : \"1V\";", ""), "no voltage_unit"),
            (edited("capacitive_load_unit(1.0000000000, \"pf\");", ""), "no capacitive_load_unit"),
        ];
        for (text, expected) in refused {
            let message = check(text).unwrap_err();
            assert!(message.contains(expected), "{message}");
        }
    }

    #[test]
    fn options_are_checked_before_the_outputs_are_cleared() {
        let root = std::env::temp_dir().join(format!("zapcorn-event-start-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        let options = |view: &str, workers: usize, pdk_root: &str| Options {
            root: root.clone(),
            view: view.to_string(),
            liberty: root.join("made_up.lib"),
            workers,
            pdk_root: PathBuf::from(pdk_root),
            accuracy: root.join("spec/accuracy.toml"),
        };
        let old = |view: &str| root.join("build/event").join(view).join("report.md");
        let place = || {
            for view in VIEWS {
                std::fs::create_dir_all(old(view).parent().unwrap()).unwrap();
                std::fs::write(old(view), "old\n").unwrap();
            }
        };

        // refused with every output in place
        place();
        for (view, workers) in [("plain", 0), ("typical", 1), ("plain/..", 1), ("", 1), ("Plain", 1)] {
            let message = format!("{:#}", options(view, workers, "/kit").start("event").unwrap_err());
            assert!(message.contains(if workers == 0 { "--jobs 0" } else { "--view" }), "{message}");
            assert!(VIEWS.iter().all(|view| old(view).is_file()), "{view}");
        }

        // cleared for its own view only, then an unset PDK_ROOT is refused
        let message = format!("{:#}", options("plain", 1, "").start("event").unwrap_err());
        assert!(message.contains("PDK_ROOT is not set"), "{message}");
        assert!(!old("plain").exists() && old("extracted").is_file());
        place();
        assert_eq!(options("extracted", 1, "/kit").start("event").unwrap(), root.join("build/event/extracted"));
        assert!(old("plain").is_file() && !old("extracted").exists());
        assert_eq!(options("plain", 1, "/kit").start("event").unwrap(), root.join("build/event/plain"));
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn opensta_charges_sum_and_half_of_cout() {
        let folder = std::env::temp_dir().join(format!("zapcorn-event-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let liberty = folder.join("made_up.lib");
        std::fs::write(&liberty, made_up_library()).unwrap();
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));

        // hand calculation at the script's slew and loads, in fJ: each group is the mean of its rise and
        // fall tables, SUM toggles on every A edge and COUT on half of them, plus C·VDD²/2 per toggle
        let (slew, sum_load, cout_load) = (0.2, 0.01, 0.005);
        let group_fj = |rise, fall| {
            0.5 * (bilinear(rise, slew, sum_load) + bilinear(fall, slew, sum_load)) * 1e3
        };
        let sum_fj = group_fj(&SUM_RISE, &SUM_FALL);
        let cout_fj = 0.5
            * (bilinear(&COUT_RISE, slew, cout_load) + bilinear(&COUT_FALL, slew, cout_load))
            * 1e3;
        let switching_fj = 0.5 * VDD * VDD * (sum_load + 0.5 * cout_load) * 1e3;
        let expected = sum_fj + 0.5 * cout_fj;
        close(sum_fj, 7.25 - 1.0 / 9.0, 1e-9);
        close(cout_fj, 0.5 * (45.5 - 18.5 / 6.0), 1e-9);
        close(expected, 17.743056, 1e-6);

        let figures = run_sta(root, &folder, &liberty, "mean").unwrap();
        close(figures.internal_fj(), expected, 1e-5 * expected);
        close(
            figures.energy_fj(),
            expected + switching_fj,
            1e-5 * (expected + switching_fj),
        );
        assert_eq!(figures.leakage_w, 0.0);

        // held B=1, CIN=0: COUT toggles on every edge of A
        let held = run_sta(root, &folder, &liberty, "10").unwrap();
        close(
            held.internal_fj(),
            sum_fj + cout_fj,
            1e-5 * (sum_fj + cout_fj),
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
