use anyhow::{bail, Result};

/// Samples of one edge span, as streamed by SendData: times in s, voltages in V, currents in A
/// with ngspice's sign (a source that delivers current reads negative).
#[derive(Clone, Debug, Default)]
pub struct Trace {
    pub time: Vec<f64>,
    pub output: Vec<f64>,
    pub supply: Vec<f64>,
    pub input: Vec<f64>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Window {
    pub start: usize,
    pub end: usize,
}

/// Share of the swing within which the output counts as settled at its rail.
pub const RAIL_SHARE: f64 = 1e-3;
/// Share of the peak deviation from the DC leakage within which the supply counts as settled.
pub const CURRENT_SHARE: f64 = 1e-3;
/// Absolute floor of that tolerance, in A.
pub const CURRENT_FLOOR: f64 = 1e-8;
/// Share of the span, at its end, that must stay settled after the window for the window to count as closed.
pub const SETTLED_SHARE: f64 = 0.1;

pub fn trapezoid(time: &[f64], values: &[f64], from: usize, to: usize) -> f64 {
    (from..to).map(|k| 0.5 * (values[k] + values[k + 1]) * (time[k + 1] - time[k])).sum()
}

fn check_samples(signal: &str, values: &[f64]) -> Result<()> {
    if let Some(k) = values.iter().position(|value| !value.is_finite()) {
        bail!("{signal} sample {k} is {}", values[k]);
    }
    Ok(())
}

/// Every signal must have one finite sample per time point. A NaN would otherwise pass for
/// a settled output or a quiet supply and close the window early.
pub fn check_trace(trace: &Trace) -> Result<()> {
    let n = trace.time.len();
    if n < 3 {
        bail!("trace has {n} samples, too few for a window");
    }
    for (signal, values) in [
        ("time", &trace.time),
        ("output", &trace.output),
        ("supply", &trace.supply),
        ("input", &trace.input),
    ] {
        if values.len() != n {
            bail!("{signal} has {} samples but time has {n}", values.len());
        }
        check_samples(signal, values)?;
    }
    if trace.time.windows(2).any(|pair| pair[1] < pair[0]) {
        bail!("time samples are not in order");
    }
    Ok(())
}

fn check_leakage(leakage: f64) -> Result<()> {
    if !leakage.is_finite() {
        bail!("DC leakage {leakage} A is not finite");
    }
    Ok(())
}

/// The energy window: from the first sample to the first sample after which the output stays
/// within RAIL_SHARE of `rail` (if given) and the supply current within its tolerance of the DC
/// leakage. It has no maximum length. It counts as closed only when at least SETTLED_SHARE of the
/// span follows it; the caller then runs a longer span.
pub fn window(trace: &Trace, rail: Option<f64>, vdd: f64, leakage: f64) -> Result<Window> {
    check_trace(trace)?;
    check_leakage(leakage)?;
    if !vdd.is_finite() || vdd <= 0.0 {
        bail!("supply voltage {vdd} V is not a finite, positive value");
    }
    if let Some(r) = rail.filter(|r| !r.is_finite()) {
        bail!("output rail {r} V is not finite");
    }
    let n = trace.time.len();
    let peak = trace.supply.iter().map(|i| (i - leakage).abs()).fold(0.0, f64::max);
    let tolerance = (CURRENT_SHARE * peak).max(CURRENT_FLOOR);
    let busy = |k: usize| {
        let output_busy = rail.map_or(false, |r| (trace.output[k] - r).abs() > RAIL_SHARE * vdd);
        output_busy || (trace.supply[k] - leakage).abs() > tolerance
    };
    let last_busy = (0..n).rev().find(|&k| busy(k));
    let end = last_busy.map_or(1, |k| k + 1);
    let span = trace.time[n - 1] - trace.time[0];
    let limit = trace.time[n - 1] - SETTLED_SHARE * span;
    if end >= n || trace.time[end] > limit {
        let at = last_busy.map_or(trace.time[0], |k| trace.time[k]);
        let what = match rail {
            Some(r) if (trace.output[n - 1] - r).abs() > RAIL_SHARE * vdd => {
                format!("output at {:.4} V against its rail {r:.4} V", trace.output[n - 1])
            }
            _ => format!("supply current {:.3e} A against {:.3e} A of leakage, tolerance {tolerance:.3e} A", trace.supply[n - 1], leakage),
        };
        bail!("energy window did not close: still busy at {at:.4e} s, settled span must start by {limit:.4e} s; at the end {what}");
    }
    Ok(Window { start: 0, end })
}

fn check_window(trace: &Trace, window: Window) -> Result<()> {
    if window.start > window.end || window.end >= trace.time.len() {
        bail!("window {}..{} does not lie within the {} samples of the trace", window.start, window.end, trace.time.len());
    }
    Ok(())
}

/// Supply energy over the window less the DC leakage over its length, in J.
pub fn supply_energy(trace: &Trace, window: Window, vdd: f64, leakage: f64) -> Result<f64> {
    check_trace(trace)?;
    check_leakage(leakage)?;
    check_window(trace, window)?;
    let charge = trapezoid(&trace.time, &trace.supply, window.start, window.end);
    let length = trace.time[window.end] - trace.time[window.start];
    Ok(-vdd * (charge - leakage * length))
}

/// Charge the supply delivers above the DC leakage from the window end to the end of the span, in C.
pub fn tail_charge(trace: &Trace, window: Window, leakage: f64) -> Result<f64> {
    check_trace(trace)?;
    check_leakage(leakage)?;
    check_window(trace, window)?;
    let n = trace.time.len();
    let charge = trapezoid(&trace.time, &trace.supply, window.end, n - 1);
    Ok(-(charge - leakage * (trace.time[n - 1] - trace.time[window.end])))
}

/// Charge delivered by the input source from the start of the span to `ramp_end` (s), the end of
/// its ramp, in C; a sample that does not fall on `ramp_end` is closed by linear interpolation.
pub fn ramp_charge(trace: &Trace, ramp_end: f64) -> Result<f64> {
    check_trace(trace)?;
    let time = &trace.time;
    let n = time.len();
    if !(ramp_end > time[0] && ramp_end <= time[n - 1]) {
        bail!("ramp end {ramp_end:.4e} s lies outside the span {:.4e} to {:.4e} s", time[0], time[n - 1]);
    }
    let last = time.iter().rposition(|&t| t <= ramp_end).unwrap_or(0);
    let mut charge = trapezoid(time, &trace.input, 0, last);
    if time[last] < ramp_end {
        let share = (ramp_end - time[last]) / (time[last + 1] - time[last]);
        let at_end = trace.input[last] + share * (trace.input[last + 1] - trace.input[last]);
        charge += 0.5 * (trace.input[last] + at_end) * (ramp_end - time[last]);
    }
    Ok(-charge)
}

/// The switching-power split: half of C*VDD^2 comes off both output edges.
pub fn split_energy(supply: f64, load: f64, vdd: f64, output_toggles: bool) -> f64 {
    if output_toggles {
        supply - 0.5 * load * vdd * vdd
    } else {
        supply
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;
    const TAU: f64 = 50e-12;
    const LOAD: f64 = 10e-15;

    /// An ideal pull-up charging LOAD through a resistor, with a static current `leak` drawn beside it.
    fn rc_trace(stop: f64, leak: f64) -> Trace {
        let r = TAU / LOAD;
        let mut trace = Trace::default();
        let steps = 4000;
        for k in 0..=steps {
            let t = stop * k as f64 / steps as f64;
            trace.time.push(t);
            trace.output.push(VDD * (1.0 - (-t / TAU).exp()));
            trace.supply.push(-(VDD / r) * (-t / TAU).exp() - leak);
            trace.input.push(0.0);
        }
        trace
    }

    fn error_text(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.expect_err("a broken trace must fail"))
    }

    /// time at which the RC trace settles by both the rail and the current rule
    fn settle_time() -> f64 {
        TAU * (1.0 / RAIL_SHARE).ln()
    }

    #[test]
    fn rc_charge_draws_cv2_from_the_supply() {
        let leak = 2e-9;
        let trace = rc_trace(40.0 * TAU, leak);
        let span = window(&trace, Some(VDD), VDD, -leak).unwrap();
        let energy = supply_energy(&trace, span, VDD, -leak).unwrap();
        let expected = LOAD * VDD * VDD;
        assert!((energy - expected).abs() < 1e-3 * expected, "{energy} vs {expected}");
        let split = split_energy(energy, LOAD, VDD, true);
        assert!((split - 0.5 * expected).abs() < 2e-3 * expected);

        // without the leakage subtracted the window would carry leak * length on top
        let length = trace.time[span.end] - trace.time[span.start];
        let unsubtracted = supply_energy(&trace, span, VDD, 0.0).unwrap();
        assert!((unsubtracted - energy - VDD * leak * length).abs() < 1e-6 * expected);
    }

    #[test]
    fn window_ends_where_the_rc_settles() {
        let trace = rc_trace(40.0 * TAU, 0.0);
        let span = window(&trace, Some(VDD), VDD, 0.0).unwrap();
        let end = trace.time[span.end];
        let step = trace.time[1];
        assert!(end >= settle_time() && end <= settle_time() + 2.0 * step, "{end} against {}", settle_time());
    }

    #[test]
    fn settled_share_just_inside_and_just_past() {
        // the window must leave SETTLED_SHARE of the span after it
        let inside = rc_trace(settle_time() / (1.0 - SETTLED_SHARE) * 1.02, 0.0);
        assert!(window(&inside, Some(VDD), VDD, 0.0).is_ok());
        let past = rc_trace(settle_time() / (1.0 - SETTLED_SHARE) * 0.98, 0.0);
        let error = error_text(window(&past, Some(VDD), VDD, 0.0));
        assert!(error.contains("did not close"), "{error}");
    }

    #[test]
    fn window_that_never_closes_fails() {
        // the output is still 0.25 % off its rail at the end
        let trace = rc_trace(6.0 * TAU, 0.0);
        let error = error_text(window(&trace, Some(VDD), VDD, 0.0));
        assert!(error.contains("did not close") && error.contains("output at"), "{error}");
    }

    #[test]
    fn output_off_its_rail_fails() {
        let trace = rc_trace(40.0 * TAU, 0.0);
        assert!(window(&trace, Some(0.0), VDD, 0.0).is_err());
    }

    #[test]
    fn rail_just_inside_and_just_outside() {
        let mut trace = rc_trace(40.0 * TAU, 0.0);
        let n = trace.output.len();
        trace.output[n - 1] = VDD - 0.99 * RAIL_SHARE * VDD;
        assert!(window(&trace, Some(VDD), VDD, 0.0).is_ok());
        trace.output[n - 1] = VDD - 1.01 * RAIL_SHARE * VDD;
        assert!(window(&trace, Some(VDD), VDD, 0.0).is_err());
        trace.output[n - 1] = VDD + 1.01 * RAIL_SHARE * VDD;
        assert!(window(&trace, Some(VDD), VDD, 0.0).is_err());
    }

    #[test]
    fn current_share_just_inside_and_just_outside() {
        // a trace that ends off the given leakage by `offset`; the peak grows by the offset too
        let trace = rc_trace(40.0 * TAU, 0.0);
        let peak = VDD * LOAD / TAU;
        let limit = CURRENT_SHARE * peak / (1.0 - CURRENT_SHARE);
        assert!(limit > CURRENT_FLOOR);
        for (offset, closes) in [(0.99 * limit, true), (1.01 * limit, false), (-0.99 * limit, true)] {
            let result = window(&trace, None, VDD, offset);
            assert_eq!(result.is_ok(), closes, "offset {offset:e}: {result:?}");
        }
        // the other sign: the trace draws more than the leakage
        let trace = rc_trace(40.0 * TAU, 1.01 * CURRENT_SHARE * peak / (1.0 + CURRENT_SHARE));
        assert!(window(&trace, None, VDD, 0.0).is_err());
    }

    #[test]
    fn current_floor_just_inside_and_just_outside() {
        // a peak so small that the share falls below the floor
        let mut trace = rc_trace(40.0 * TAU, 0.0);
        trace.supply.iter_mut().for_each(|i| *i *= 1e-6);
        assert!(CURRENT_SHARE * trace.supply[0].abs() < CURRENT_FLOOR);
        assert!(window(&trace, None, VDD, 0.99 * CURRENT_FLOOR).is_ok());
        assert!(window(&trace, None, VDD, 1.01 * CURRENT_FLOOR).is_err());
    }

    #[test]
    fn slow_tail_is_charged_to_the_tail_not_the_leakage() {
        // a 1/t tail after a fast event: the window ends where the tail falls below the tolerance,
        // and what follows is the tail charge
        let stop = 20e-9;
        let mut trace = rc_trace(stop, 0.0);
        let tail = |t: f64| -1e-6 * 1e-9 / (t + 1e-9);
        for (k, &t) in trace.time.clone().iter().enumerate() {
            trace.supply[k] += tail(t);
        }
        let leakage = -3e-12;
        let span = window(&trace, Some(VDD), VDD, leakage).unwrap();
        let peak = trace.supply.iter().map(|i| (i - leakage).abs()).fold(0.0, f64::max);
        let end = trace.time[span.end];
        let crossing = 1e-9 * (1e-6 / (CURRENT_SHARE * peak) - 1.0);
        assert!((end - crossing).abs() < 2.0 * trace.time[1], "{end:e} against {crossing:e}");

        let expected = 1e-6 * 1e-9 * ((stop + 1e-9) / (end + 1e-9)).ln() + leakage * (stop - end);
        let charge = tail_charge(&trace, span, leakage).unwrap();
        assert!((charge - expected).abs() < 1e-3 * expected, "{charge:e} against {expected:e}");
    }

    #[test]
    fn ramp_charge_of_a_linear_capacitor() {
        // i = -C dv/dt on a ramp over 100 ps, then nothing
        let (cap, full) = (2e-15, 100e-12);
        let mut trace = Trace::default();
        for k in 0..=300 {
            let t = k as f64 * 1e-12;
            trace.time.push(t);
            trace.output.push(0.0);
            trace.supply.push(0.0);
            trace.input.push(if t < full { -cap * VDD / full } else { 0.0 });
        }
        let charge = ramp_charge(&trace, full).unwrap();
        assert!((charge - cap * VDD).abs() < 0.02 * cap * VDD, "{charge:e}");
        // an end between samples is interpolated
        let half = ramp_charge(&trace, 0.5e-12 + full / 2.0).unwrap();
        assert!((half - cap * VDD * (0.5e-12 + full / 2.0) / full).abs() < 1e-3 * cap * VDD, "{half:e}");
        assert!(ramp_charge(&trace, 0.0).is_err());
        assert!(ramp_charge(&trace, 301e-12).is_err());
        assert!(ramp_charge(&trace, f64::NAN).is_err());
    }

    #[test]
    fn nan_output_does_not_count_as_settled() {
        let mut trace = rc_trace(40.0 * TAU, 0.0);
        trace.output.iter_mut().for_each(|v| *v = f64::NAN);
        let error = error_text(window(&trace, Some(VDD), VDD, 0.0));
        assert!(error.contains("output sample 0"), "{error}");
        let error = error_text(window(&trace, None, VDD, 0.0));
        assert!(error.contains("output sample 0"), "{error}");
    }

    #[test]
    fn nan_supply_sample_does_not_count_as_quiet() {
        let mut trace = rc_trace(40.0 * TAU, 0.0);
        trace.supply[7] = f64::NAN;
        let error = error_text(window(&trace, Some(VDD), VDD, 0.0));
        assert!(error.contains("supply sample 7"), "{error}");
        let span = Window { start: 0, end: 100 };
        let error = error_text(supply_energy(&trace, span, VDD, 0.0));
        assert!(error.contains("supply sample 7"), "{error}");
        let error = error_text(tail_charge(&trace, span, 0.0));
        assert!(error.contains("supply sample 7"), "{error}");
    }

    #[test]
    fn non_finite_leakage_or_sample_fails() {
        let clean = rc_trace(40.0 * TAU, 0.0);
        for leakage in [f64::NAN, f64::INFINITY] {
            assert!(window(&clean, Some(VDD), VDD, leakage).is_err());
            assert!(supply_energy(&clean, Window { start: 0, end: 10 }, VDD, leakage).is_err());
            assert!(tail_charge(&clean, Window { start: 0, end: 10 }, leakage).is_err());
        }
        for (signal, value) in [
            ("input", f64::INFINITY),
            ("input", f64::NEG_INFINITY),
            ("time", f64::NAN),
            ("output", f64::INFINITY),
            ("supply", f64::NEG_INFINITY),
        ] {
            let mut trace = clean.clone();
            let samples = match signal {
                "input" => &mut trace.input,
                "time" => &mut trace.time,
                "output" => &mut trace.output,
                _ => &mut trace.supply,
            };
            samples[3999] = value;
            let error = error_text(window(&trace, Some(VDD), VDD, 0.0));
            assert!(error.contains(&format!("{signal} sample 3999")), "{error}");
        }
    }

    #[test]
    fn garbled_trace_or_arguments_fail() {
        let clean = rc_trace(40.0 * TAU, 0.0);

        let mut trace = clean.clone();
        trace.input.pop();
        let error = error_text(window(&trace, Some(VDD), VDD, 0.0));
        assert!(error.contains("input has 4000 samples"), "{error}");
        let mut trace = clean.clone();
        trace.output.push(VDD);
        assert!(window(&trace, Some(VDD), VDD, 0.0).is_err());
        let mut trace = clean.clone();
        trace.time.swap(10, 11);
        assert!(error_text(window(&trace, Some(VDD), VDD, 0.0)).contains("not in order"));
        let short = Trace { time: vec![0.0, 1.0], output: vec![0.0; 2], supply: vec![0.0; 2], input: vec![0.0; 2] };
        assert!(window(&short, None, VDD, 0.0).is_err());

        for vdd in [f64::NAN, f64::INFINITY, 0.0, -1.8] {
            assert!(window(&clean, Some(VDD), vdd, 0.0).is_err(), "{vdd}");
        }
        assert!(window(&clean, Some(f64::NAN), VDD, 0.0).is_err());

        let n = clean.time.len();
        assert!(supply_energy(&clean, Window { start: 0, end: n - 1 }, VDD, 0.0).is_ok());
        assert!(supply_energy(&clean, Window { start: 0, end: n }, VDD, 0.0).is_err());
        assert!(supply_energy(&clean, Window { start: 5, end: 4 }, VDD, 0.0).is_err());
        assert!(tail_charge(&clean, Window { start: 0, end: n }, 0.0).is_err());
    }
}
