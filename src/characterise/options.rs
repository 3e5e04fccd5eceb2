use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const DEFAULT_CELLS: [&str; 2] = ["sky130_fd_sc_hd__nor4b_4", "sky130_fd_sc_hd__a2bb2o_1"];
pub const VIEWS: [&str; 2] = ["plain", "extracted"];
pub const KIT_CORNER: &str = "tt_025C_1v80";
pub const CONFIG_CORNER: &str = "tt";
pub const LIBRARY_NAME: &str = "zapcorn_sky130_fd_sc_hd__tt_025C_1v80";
/// The cell list of the release, its CI sample and the driver waveform slews.
pub const CELL_LIST: &str = "cells.toml";
/// The run whose libraries are committed and given to users.
pub const RELEASE: &str = "release";

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Options {
    pub root: PathBuf,
    pub views: Vec<String>,
    pub cells: Vec<String>,
    /// only these (view, cell) circuits, when given; otherwise every view with every cell
    pub pairs: Option<Vec<(String, String)>>,
    pub workers: usize,
    pub name: String,
    /// write the library again from the records of an earlier run of this name, simulating nothing
    pub replay: bool,
}

/// cells.toml: the release's cells, the sample that CI characterises afresh, and the slews that
/// normalized_driver_waveform lists in every library.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellList {
    pub cells: Vec<String>,
    pub sample: BTreeMap<String, Vec<String>>,
    pub waveform: Waveform,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Waveform {
    pub slews: Vec<f64>,
}

impl CellList {
    pub fn read(root: &Path) -> Result<CellList> {
        let path = root.join(CELL_LIST);
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let list: CellList = toml::from_str(&text).with_context(|| format!("bad cell list {}", path.display()))?;
        list.check().with_context(|| format!("in {}", path.display()))?;
        Ok(list)
    }

    pub fn check(&self) -> Result<()> {
        if self.cells.is_empty() {
            bail!("cells names no cell");
        }
        for (view, cells) in &self.sample {
            if !VIEWS.contains(&view.as_str()) {
                bail!("sample: unknown view '{view}'; the views are {}", VIEWS.join(" and "));
            }
            for cell in cells {
                if !self.cells.contains(cell) {
                    bail!("sample {view}: {cell} is not among the cells");
                }
            }
        }
        if self.sample.values().all(Vec::is_empty) {
            bail!("the sample names no cell");
        }
        let slews = &self.waveform.slews;
        if slews.is_empty() || slews.iter().any(|s| !(s.is_finite() && *s > 0.0)) || slews.windows(2).any(|w| w[1] <= w[0]) {
            bail!("waveform slews {slews:?} must be positive and rising");
        }
        Ok(())
    }

    /// The sample's (view, cell) circuits, view by view in the order of VIEWS.
    pub fn sample_pairs(&self) -> Vec<(String, String)> {
        VIEWS
            .iter()
            .flat_map(|view| self.sample.get(*view).into_iter().flatten().map(move |cell| (view.to_string(), cell.clone())))
            .collect()
    }
}

/// build/lib/RUN/VIEW/tt_025C_1v80/LIBRARY_NAME.lib
pub fn library_path(root: &Path, run: &str, view: &str) -> PathBuf {
    root.join("build/lib").join(run).join(view).join(KIT_CORNER).join(format!("{LIBRARY_NAME}.lib"))
}

/// build/lib/RUN/sample/VIEW/tt_025C_1v80/LIBRARY_NAME.lib, the library of the CI sample alone
pub fn sample_library_path(root: &Path, run: &str, view: &str) -> PathBuf {
    root.join("build/lib").join(run).join("sample").join(view).join(KIT_CORNER).join(format!("{LIBRARY_NAME}.lib"))
}

/// build/lib/RUN/left_out/VIEW/tt_025C_1v80/LIBRARY_NAME.lib: the cells that the pending list
/// leaves out, written apart so that their tables can still be studied; never signed off
pub fn left_out_library_path(root: &Path, run: &str, view: &str) -> PathBuf {
    root.join("build/lib").join(run).join("left_out").join(view).join(KIT_CORNER).join(format!("{LIBRARY_NAME}.lib"))
}

/// The run folder build/runs/NAME is emptied, so NAME must stay a single plain folder name.
pub fn plain_run_name(name: &str) -> bool {
    let plain = name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-' || c == '.');
    !name.is_empty() && plain && !name.starts_with('.')
}

/// Every command that runs workers refuses --jobs 0 with the same words.
pub fn check_jobs(workers: usize) -> Result<()> {
    if workers == 0 {
        bail!("--jobs 0 runs nothing; give at least 1");
    }
    Ok(())
}

impl Options {
    /// Every option is checked here, before any folder is touched.
    pub fn check(&self) -> Result<()> {
        check_jobs(self.workers)?;
        if self.views.is_empty() {
            bail!("--views names no view; the views are {}", VIEWS.join(" and "));
        }
        for (position, view) in self.views.iter().enumerate() {
            if !VIEWS.contains(&view.as_str()) {
                bail!("--views: unknown view '{view}'; the views are {}", VIEWS.join(" and "));
            }
            if self.views[..position].contains(view) {
                bail!("--views names {view} twice");
            }
        }
        if self.cells.is_empty() {
            bail!("--cells names no cell");
        }
        for (position, cell) in self.cells.iter().enumerate() {
            if cell.trim().is_empty() {
                bail!("--cells: cell {} of the list is blank", position + 1);
            }
            if cell.chars().any(|c| c.is_whitespace() || c.is_control()) {
                bail!("--cells: '{}' holds white space or a control character", cell.escape_debug());
            }
            if self.cells[..position].contains(cell) {
                bail!("--cells names {cell} twice");
            }
        }
        if let Some(pairs) = &self.pairs {
            if pairs.is_empty() {
                bail!("the circuit list names no circuit");
            }
            for (position, (view, cell)) in pairs.iter().enumerate() {
                if !self.views.contains(view) || !self.cells.contains(cell) {
                    bail!("circuit {view} {cell} is outside the views and cells of the run");
                }
                if pairs[..position].contains(&(view.clone(), cell.clone())) {
                    bail!("circuit {view} {cell} is named twice");
                }
            }
        }
        if !plain_run_name(&self.name) {
            bail!("--name '{}' must be a folder name of letters, digits, '_', '-' and '.', not starting with '.'", self.name.escape_debug());
        }
        Ok(())
    }

    /// The (view, cell) circuits of the run, view by view.
    pub fn circuits(&self) -> Vec<(String, String)> {
        match &self.pairs {
            Some(pairs) => self.views.iter().flat_map(|view| pairs.iter().filter(move |(v, _)| v == view).cloned()).collect(),
            None => self.views.iter().flat_map(|view| self.cells.iter().map(move |cell| (view.clone(), cell.clone()))).collect(),
        }
    }

    /// The options of `zapcorn run`. The release run takes every cell of cells.toml in both views,
    /// and --sample takes the sample's circuits; neither takes --cells or --views.
    pub fn from_command(root: PathBuf, views: Option<Vec<String>>, cells: Option<Vec<String>>, sample: bool, workers: usize, name: String) -> Result<Options> {
        let fixed = if sample { Some("--sample") } else if name == RELEASE { Some("--name release") } else { None };
        if let Some(what) = fixed {
            if views.is_some() || cells.is_some() {
                bail!("{what} takes its cells and views from {CELL_LIST}, so --cells and --views are refused");
            }
        }
        let all_views = || VIEWS.map(String::from).to_vec();
        let options = if sample {
            let list = CellList::read(&root)?;
            let pairs = list.sample_pairs();
            let mut cells: Vec<String> = Vec::new();
            for (_, cell) in &pairs {
                if !cells.contains(cell) {
                    cells.push(cell.clone());
                }
            }
            let views = all_views().into_iter().filter(|view| pairs.iter().any(|(v, _)| v == view)).collect();
            Options { root, views, cells, pairs: Some(pairs), workers, name, replay: false }
        } else if name == RELEASE {
            let list = CellList::read(&root)?;
            Options { root, views: all_views(), cells: list.cells, pairs: None, workers, name, replay: false }
        } else {
            Options {
                root,
                views: views.unwrap_or_else(all_views),
                cells: cells.unwrap_or_else(|| DEFAULT_CELLS.map(String::from).to_vec()),
                pairs: None,
                workers,
                name,
                replay: false,
            }
        };
        options.check()?;
        Ok(options)
    }

    /// The options of a run as saved in its folder, for a replay.
    pub fn saved(root: &Path, name: &str, workers: usize) -> Result<Options> {
        let path = root.join("build/runs").join(name).join("run.json");
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}; was run {name} made?", path.display()))?;
        let mut options: Options = serde_json::from_str(&text).with_context(|| format!("bad run options in {}", path.display()))?;
        if options.name != name {
            bail!("{} names run {}, not {name}, whose folder holds it", path.display(), options.name.escape_debug());
        }
        options.root = root.to_path_buf();
        options.workers = workers;
        options.replay = true;
        options.check().with_context(|| format!("bad run options in {}", path.display()))?;
        Ok(options)
    }
}
