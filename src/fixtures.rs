use crate::decks::Circuit;
use crate::plan::{Counters, Session};
use crate::run::Options;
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
        header: crate::model::Header::default(),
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
