use crate::characterise::options::Options;
use crate::characterise::plan::{Counters, Session};
use crate::sim::decks::Circuit;
use std::collections::HashMap;
use std::path::{Path, PathBuf};

/// A session of one plain cell_a with no record, for tests that fill in their own.
pub(crate) fn session(name: &str, run_dir: &Path, replay: bool) -> Session {
    Session {
        options: Options {
            root: PathBuf::from("."),
            views: vec!["plain".into()],
            cells: vec!["cell_a".into()],
            pairs: None,
            workers: 1,
            name: name.into(),
            replay,
        },
        header: crate::kit::model::Header::default(),
        vdd: 1.8,
        records: HashMap::new(),
        counters: Counters::default(),
        run_dir: run_dir.to_path_buf(),
        batch: 0,
    }
}

/// A circuit with no model, netlist or port, for tests that only need its view and cell.
pub(crate) fn circuit(view: &str, cell: &str) -> Circuit {
    Circuit {
        view: view.into(),
        corner: "tt".into(),
        cell: cell.into(),
        vdd: 1.8,
        temp: 25.0,
        models: vec![],
        netlist: PathBuf::new(),
        ports: vec![],
        inputs: vec![],
        outputs: vec![],
        three_state: vec![],
    }
}

/// The measurement thresholds of the kit's header: 50 % delay, 20 % and 80 % slew, derate 1.0.
pub(crate) fn kit_thresholds() -> crate::kit::model::Thresholds {
    crate::kit::model::Thresholds {
        input_rise_pct: 50.0,
        input_fall_pct: 50.0,
        output_rise_pct: 50.0,
        output_fall_pct: 50.0,
        slew_lower_rise_pct: 20.0,
        slew_lower_fall_pct: 20.0,
        slew_upper_rise_pct: 80.0,
        slew_upper_fall_pct: 80.0,
        slew_derate: 1.0,
    }
}

/// Hand bilinear lookup in a 2x2 table, `values[slew][load]`, over the given index pairs.
pub(crate) fn bilinear(values: &[[f64; 2]; 2], slews: [f64; 2], loads: [f64; 2], slew: f64, load: f64) -> f64 {
    let x = (slew - slews[0]) / (slews[1] - slews[0]);
    let y = (load - loads[0]) / (loads[1] - loads[0]);
    values[0][0] * (1.0 - x) * (1.0 - y) + values[0][1] * (1.0 - x) * y + values[1][0] * x * (1.0 - y) + values[1][1] * x * y
}
