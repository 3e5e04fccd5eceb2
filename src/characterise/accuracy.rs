use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Accuracy {
    pub kit_power_median: KitPowerMedian,
    pub unseen_energy: UnseenEnergy,
    pub unseen_timing: UnseenTiming,
    pub measure_agreement: MeasureAgreement,
    pub timed_paths: TimedPaths,
    pub expansion: Expansion,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KitPowerMedian {
    pub plain_pct: f64,
    pub extracted_pct: f64,
    pub floor_fj: f64,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnseenEnergy {
    pub pct: f64,
    pub floor_fj: f64,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnseenTiming {
    pub pct: f64,
    pub floor_ps: f64,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MeasureAgreement {
    pub pct: f64,
    pub floor_fj: f64,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TimedPaths {
    pub pct: f64,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Expansion {
    pub relative: f64,
}

impl Accuracy {
    fn bounds(&self) -> [(&'static str, f64); 11] {
        [
            (
                "kit_power_median.plain_pct",
                self.kit_power_median.plain_pct,
            ),
            (
                "kit_power_median.extracted_pct",
                self.kit_power_median.extracted_pct,
            ),
            ("kit_power_median.floor_fj", self.kit_power_median.floor_fj),
            ("unseen_energy.pct", self.unseen_energy.pct),
            ("unseen_energy.floor_fj", self.unseen_energy.floor_fj),
            ("unseen_timing.pct", self.unseen_timing.pct),
            ("unseen_timing.floor_ps", self.unseen_timing.floor_ps),
            ("measure_agreement.pct", self.measure_agreement.pct),
            (
                "measure_agreement.floor_fj",
                self.measure_agreement.floor_fj,
            ),
            ("timed_paths.pct", self.timed_paths.pct),
            ("expansion.relative", self.expansion.relative),
        ]
    }
}

pub fn parse_accuracy(text: &str) -> Result<Accuracy> {
    let accuracy: Accuracy = toml::from_str(text)?;
    for (key, bound) in accuracy.bounds() {
        if !bound.is_finite() || bound < 0.0 {
            bail!("{key} = {bound} is not a finite, non-negative bound");
        }
    }
    Ok(accuracy)
}

pub fn read_accuracy(path: &Path) -> Result<Accuracy> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read accuracy bounds {}", path.display()))?;
    parse_accuracy(&text).with_context(|| format!("bad accuracy bounds in {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fmt;
    use std::path::PathBuf;

    const GOOD: &str = "
[kit_power_median]
plain_pct = 35.0
extracted_pct = 20
floor_fj = 0.5
[unseen_energy]
pct = 5.0
floor_fj = 0.5
[unseen_timing]
pct = 5.0
floor_ps = 2.0
[measure_agreement]
pct = 0.1
floor_fj = 0.05
[timed_paths]
pct = 10.0
[expansion]
relative = 1e-6
";

    fn error_text<T: fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn reads_project_bounds() {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("spec/accuracy.toml");
        let accuracy = read_accuracy(&path).unwrap();
        assert!(accuracy.kit_power_median.plain_pct > 0.0);
        assert!(accuracy.kit_power_median.extracted_pct > 0.0);
        assert!(accuracy.expansion.relative > 0.0);
    }

    #[test]
    fn parses_good_bounds() {
        let accuracy = parse_accuracy(GOOD).unwrap();
        assert_eq!(accuracy.kit_power_median.extracted_pct, 20.0);
        assert_eq!(accuracy.unseen_timing.floor_ps, 2.0);
        assert_eq!(accuracy.expansion.relative, 1e-6);
    }

    #[test]
    fn missing_bounds_file_fails() {
        let error = error_text(read_accuracy(Path::new("spec/nokit_accuracy.toml")));
        assert!(error.contains("nokit_accuracy.toml"), "{error}");
    }

    #[test]
    fn garbled_bounds_fail() {
        let missing = GOOD.replace("floor_ps = 2.0\n", "");
        assert!(error_text(parse_accuracy(&missing)).contains("floor_ps"));

        let unknown = GOOD.replace("[timed_paths]\n", "[timed_paths]\nslack_ps = 3\n");
        assert!(error_text(parse_accuracy(&unknown)).contains("slack_ps"));

        let unknown_table = format!("{GOOD}\n[nokit]\npct = 1\n");
        assert!(error_text(parse_accuracy(&unknown_table)).contains("nokit"));

        let text = GOOD.replace("pct = 10.0", "pct = \"10\"");
        assert!(parse_accuracy(&text).is_err());

        let negative = GOOD.replace("relative = 1e-6", "relative = -1e-6");
        assert!(error_text(parse_accuracy(&negative)).contains("expansion.relative"));

        let infinite = GOOD.replace("pct = 0.1", "pct = inf");
        assert!(error_text(parse_accuracy(&infinite)).contains("measure_agreement.pct"));

        assert!(parse_accuracy("[kit_power_median\nplain_pct = 35").is_err());
        assert!(parse_accuracy("").is_err());
    }
}
