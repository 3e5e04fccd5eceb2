use anyhow::{bail, Result};

/// Samples of one edge period, as streamed by SendData: times in s, voltages in V, currents in A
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
/// Share of the peak current deviation within which the supply counts as static.
pub const CURRENT_SHARE: f64 = 1e-3;
/// Absolute floor of that tolerance, in A.
pub const CURRENT_FLOOR: f64 = 1e-8;
/// Share of the period, at its end, over which the static current is averaged.
pub const STATIC_SHARE: f64 = 0.1;

pub fn trapezoid(time: &[f64], values: &[f64], from: usize, to: usize) -> f64 {
    (from..to).map(|k| 0.5 * (values[k] + values[k + 1]) * (time[k + 1] - time[k])).sum()
}

/// First sample of the static span at the end of the trace.
pub fn static_start(time: &[f64]) -> usize {
    let n = time.len();
    let begin = time[n - 1] - STATIC_SHARE * (time[n - 1] - time[0]);
    time.iter().position(|&t| t >= begin).unwrap_or(n - 2).min(n - 2)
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
    Ok(())
}

/// Time-weighted mean over the last STATIC_SHARE of the trace.
pub fn static_level(time: &[f64], values: &[f64]) -> Result<f64> {
    let n = time.len();
    if n < 3 {
        bail!("trace has {n} samples, too few for a static level");
    }
    if values.len() != n {
        bail!("{} values for {n} time samples", values.len());
    }
    check_samples("time", time)?;
    check_samples("value", values)?;
    let first = static_start(time);
    let span = time[n - 1] - time[first];
    if span <= 0.0 {
        bail!("static span is empty");
    }
    Ok(trapezoid(time, values, first, n - 1) / span)
}

/// The energy window: from the first sample to the first sample after which the output stays
/// within RAIL_SHARE of `rail` (if given) and the supply current within tolerance of its static
/// value. Fails when it does not close before the static span at the end of the trace.
pub fn window(trace: &Trace, rail: Option<f64>, vdd: f64) -> Result<Window> {
    check_trace(trace)?;
    if !vdd.is_finite() || vdd <= 0.0 {
        bail!("supply voltage {vdd} V is not a finite, positive value");
    }
    if let Some(r) = rail.filter(|r| !r.is_finite()) {
        bail!("output rail {r} V is not finite");
    }
    let n = trace.time.len();
    let quiet = static_level(&trace.time, &trace.supply)?;
    let peak = trace.supply.iter().map(|i| (i - quiet).abs()).fold(0.0, f64::max);
    let tolerance = (CURRENT_SHARE * peak).max(CURRENT_FLOOR);
    let mut last_busy = 0;
    for k in 0..n {
        let output_busy = rail.map_or(false, |r| (trace.output[k] - r).abs() > RAIL_SHARE * vdd);
        let current_busy = (trace.supply[k] - quiet).abs() > tolerance;
        if output_busy || current_busy {
            last_busy = k;
        }
    }
    let end = (last_busy + 1).min(n - 1);
    let limit = trace.time[n - 1] - STATIC_SHARE * (trace.time[n - 1] - trace.time[0]);
    if trace.time[end] > limit {
        bail!(
            "energy window did not close: still busy at {:.4e} s, static span starts at {:.4e} s",
            trace.time[last_busy],
            limit
        );
    }
    if let Some(r) = rail {
        if (trace.output[n - 1] - r).abs() > RAIL_SHARE * vdd {
            bail!("output ends at {:.4} V, not at its rail {:.4} V", trace.output[n - 1], r);
        }
    }
    Ok(Window { start: 0, end })
}

/// Supply energy over the window less the static current times its length, in J.
pub fn supply_energy(trace: &Trace, window: Window, vdd: f64) -> Result<f64> {
    check_trace(trace)?;
    if window.start > window.end || window.end >= trace.time.len() {
        bail!(
            "window {}..{} does not lie within the {} samples of the trace",
            window.start,
            window.end,
            trace.time.len()
        );
    }
    let quiet = static_level(&trace.time, &trace.supply)?;
    let charge = trapezoid(&trace.time, &trace.supply, window.start, window.end);
    let length = trace.time[window.end] - trace.time[window.start];
    Ok(-vdd * (charge - quiet * length))
}

/// Charge delivered by the input source over the window, in C.
pub fn input_charge(trace: &Trace, window: Window) -> f64 {
    -trapezoid(&trace.time, &trace.input, window.start, window.end)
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

    fn ramp_trace(tau: f64, load: f64, vdd: f64, leak: f64) -> Trace {
        ramp_trace_over(tau, load, vdd, leak, 40.0 * tau)
    }

    fn ramp_trace_over(tau: f64, load: f64, vdd: f64, leak: f64, stop: f64) -> Trace {
        // ideal pull-up charging `load` through a resistor: i = -(vdd/r) e^(-t/tau) - leak
        let r = tau / load;
        let mut trace = Trace::default();
        let steps = 4000;
        for k in 0..=steps {
            let t = stop * k as f64 / steps as f64;
            trace.time.push(t);
            trace.output.push(vdd * (1.0 - (-t / tau).exp()));
            trace.supply.push(-(vdd / r) * (-t / tau).exp() - leak);
            trace.input.push(0.0);
        }
        trace
    }

    #[test]
    fn rc_charge_draws_cv2_from_the_supply() {
        let (load, vdd) = (10e-15, 1.8);
        let trace = ramp_trace(50e-12, load, vdd, 2e-9);
        let span = window(&trace, Some(vdd), vdd).unwrap();
        let energy = supply_energy(&trace, span, vdd).unwrap();
        let expected = load * vdd * vdd;
        assert!((energy - expected).abs() < 1e-3 * expected, "{energy} vs {expected}");
        let split = split_energy(energy, load, vdd, true);
        assert!((split - 0.5 * expected).abs() < 2e-3 * expected);
    }

    #[test]
    fn window_that_never_closes_fails() {
        // the output is still 0.5 % off its rail when the static span begins
        let trace = ramp_trace_over(50e-12, 10e-15, 1.8, 0.0, 6.0 * 50e-12);
        assert!(window(&trace, Some(1.8), 1.8).is_err());
        let trace = ramp_trace_over(50e-12, 10e-15, 1.8, 0.0, 12.0 * 50e-12);
        assert!(window(&trace, Some(1.8), 1.8).is_ok());
    }

    #[test]
    fn output_off_its_rail_fails() {
        let trace = ramp_trace(50e-12, 10e-15, 1.8, 0.0);
        assert!(window(&trace, Some(0.0), 1.8).is_err());
    }

    #[test]
    fn rail_just_inside_and_just_outside() {
        let mut trace = ramp_trace(50e-12, 10e-15, 1.8, 0.0);
        let n = trace.output.len();
        trace.output[n - 1] = 1.8 - 0.99 * RAIL_SHARE * 1.8;
        assert!(window(&trace, Some(1.8), 1.8).is_ok());
        trace.output[n - 1] = 1.8 - 1.01 * RAIL_SHARE * 1.8;
        assert!(window(&trace, Some(1.8), 1.8).is_err());
    }

    fn error_text(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.expect_err("a broken trace must fail"))
    }

    #[test]
    fn nan_output_does_not_count_as_settled() {
        let mut trace = ramp_trace(50e-12, 10e-15, 1.8, 0.0);
        trace.output.iter_mut().for_each(|v| *v = f64::NAN);
        let error = error_text(window(&trace, Some(1.8), 1.8));
        assert!(error.contains("output sample 0"), "{error}");

        // without a rail the output is still read
        let error = error_text(window(&trace, None, 1.8));
        assert!(error.contains("output sample 0"), "{error}");
    }

    #[test]
    fn nan_supply_sample_does_not_count_as_quiet() {
        let mut trace = ramp_trace(50e-12, 10e-15, 1.8, 0.0);
        trace.supply[7] = f64::NAN;
        let error = error_text(window(&trace, Some(1.8), 1.8));
        assert!(error.contains("supply sample 7"), "{error}");
        let span = Window { start: 0, end: 100 };
        let error = error_text(supply_energy(&trace, span, 1.8));
        assert!(error.contains("supply sample 7"), "{error}");

        let error = error_text(static_level(&trace.time, &trace.supply));
        assert!(error.contains("sample 7"), "{error}");
    }

    #[test]
    fn non_finite_input_or_time_fails() {
        let clean = ramp_trace(50e-12, 10e-15, 1.8, 0.0);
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
            let error = error_text(window(&trace, Some(1.8), 1.8));
            assert!(error.contains(&format!("{signal} sample 3999")), "{error}");
        }

        let mut trace = clean.clone();
        trace.time[0] = f64::INFINITY;
        let error = error_text(static_level(&trace.time, &trace.supply));
        assert!(error.contains("time sample 0"), "{error}");

        let mut trace = clean.clone();
        let n = trace.input.len();
        trace.input[n - 1] = f64::NAN;
        let error = error_text(supply_energy(&trace, Window { start: 0, end: 10 }, 1.8));
        assert!(error.contains(&format!("input sample {}", n - 1)), "{error}");
    }

    #[test]
    fn clean_trace_passes_the_sample_checks() {
        let trace = ramp_trace(50e-12, 10e-15, 1.8, 2e-9);
        check_trace(&trace).unwrap();
        let span = window(&trace, Some(1.8), 1.8).unwrap();
        assert!(supply_energy(&trace, span, 1.8).unwrap().is_finite());
        assert!(window(&trace, None, 1.8).is_ok());
    }

    #[test]
    fn garbled_trace_or_arguments_fail() {
        let clean = ramp_trace(50e-12, 10e-15, 1.8, 0.0);

        let mut trace = clean.clone();
        trace.input.pop();
        let error = error_text(window(&trace, Some(1.8), 1.8));
        assert!(error.contains("input has 4000 samples"), "{error}");
        let mut trace = clean.clone();
        trace.output.push(1.8);
        assert!(window(&trace, Some(1.8), 1.8).is_err());
        assert!(static_level(&clean.time, &clean.supply[1..]).is_err());

        for vdd in [f64::NAN, f64::INFINITY, 0.0, -1.8] {
            assert!(window(&clean, Some(1.8), vdd).is_err(), "{vdd}");
        }
        assert!(window(&clean, Some(f64::NAN), 1.8).is_err());

        let n = clean.time.len();
        assert!(supply_energy(&clean, Window { start: 0, end: n - 1 }, 1.8).is_ok());
        assert!(supply_energy(&clean, Window { start: 0, end: n }, 1.8).is_err());
        assert!(supply_energy(&clean, Window { start: 5, end: 4 }, 1.8).is_err());
    }

    #[test]
    fn short_trace_fails() {
        assert!(static_level(&[0.0, 1.0], &[0.0, 0.0]).is_err());
    }
}
