use anyhow::Result;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "zapcorn", about = "internal-power characterisation of sky130_fd_sc_hd cells on libngspice")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// characterise the cells in both views at tt and write Liberty (default: the two first cells)
    Run {
        /// views to characterise (default: plain and extracted)
        #[arg(long, value_delimiter = ',')]
        views: Option<Vec<String>>,
        /// cells to characterise, by full name (default: the two first cells; run release: every cell of cells.toml)
        #[arg(long, value_delimiter = ',')]
        cells: Option<Vec<String>>,
        /// characterise the sample of cells.toml, each cell in the views that it names there
        #[arg(long)]
        sample: bool,
        /// worker processes (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "default")]
        name: String,
    },
    /// write the libraries of a run again from the records in its run folder, with every gate, simulating nothing
    Write {
        name: String,
    },
    /// print signoff/pending and the run that judges each present row; fails when a row names an accuracy gate
    Pending,
    /// run one worker: one circuit, its jobs, one ngspice instance
    Worker { circuit: PathBuf, jobs: PathBuf, records: PathBuf },
    /// write build/corners/K<section>.spice for every section of the kit's sky130.lib.spice, with its A form
    Expand {
        /// corners to expand, such as Kss (default: every corner of corners.toml)
        #[arg(long, value_delimiter = ',')]
        sections: Vec<String>,
    },
    /// expand every section of the kit's sky130.lib.spice into build/corners and prove each equal to its .lib form
    Corners {
        /// corners to prove, such as Kss (default: every corner of corners.toml)
        #[arg(long, value_delimiter = ',')]
        sections: Vec<String>,
        /// bench sessions at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// write the wiring and proof report here
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// run one equivalence bench session in FOLDER
    Bench { folder: PathBuf },
    /// compare every table entry and input capacitance of NEW with OLD and print a table per arc class
    Compare {
        old: PathBuf,
        new: PathBuf,
        #[arg(long, default_value = "spec/accuracy.toml")]
        bounds: PathBuf,
    },
    /// simulate the points of a case file with plain ngspice decks and compare them with the written Liberty
    Independent {
        /// run whose libraries (build/lib/RUN) and records (build/reports/RUN/points.csv) are read
        #[arg(long, default_value = "default")]
        run: String,
        /// decks at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "tests/cases/independent.toml")]
        cases: PathBuf,
        /// folder whose build/ holds the libraries, extracted netlists and run records (default: the current folder)
        #[arg(long)]
        root: Option<PathBuf>,
    },
    /// compare the energy that OpenSTA reports for fa_1 events of A with a transistor-level run
    Event {
        /// the Liberty file that OpenSTA reads
        #[arg(long)]
        lib: PathBuf,
        /// netlist of the decks: plain or extracted
        #[arg(long)]
        view: String,
        /// decks at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// compare the A to Z delay that OpenSTA reports for ebufn_2 at two Z loads with a transistor-level run
    Zload {
        /// the Liberty file that OpenSTA reads
        #[arg(long)]
        lib: PathBuf,
        /// netlist of the decks: plain or extracted
        #[arg(long)]
        view: String,
        /// decks at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// compare the release inputs and the committed libraries with doc/results/release.toml
    Release {
        /// compare, and exit 1 on any difference; `zapcorn run --name release` writes the record
        #[arg(long, required = true)]
        check: bool,
    },
}

const FAILED: &str = "zapcorn: a gate missed or a point failed where signoff/pending does not name the cell, or a pending row has nothing under it; the FAIL lines above say which";

fn main() -> Result<()> {
    match Cli::parse().command {
        Command::Run { views, cells, sample, jobs, name } => {
            let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(2, |n| n.get()));
            let options = zapcorn::characterise::options::Options::from_command(std::env::current_dir()?, views, cells, sample, workers, name)?;
            zapcorn::sim::jobs::stop_on_signals()?;
            if options.name == zapcorn::characterise::options::RELEASE {
                // exit here, as the worker does, because libngspice was loaded for its version
                match zapcorn::run::release(options) {
                    Ok(true) => std::process::exit(0),
                    Ok(false) => std::process::exit(1),
                    Err(error) => {
                        eprintln!("zapcorn run: {error:#}");
                        std::process::exit(1)
                    }
                }
            }
            if !zapcorn::run::characterise(options)? {
                eprintln!("{FAILED}");
                std::process::exit(1);
            }
            Ok(())
        }
        Command::Write { name } => {
            if !zapcorn::run::write(&std::env::current_dir()?, &name)? {
                eprintln!("{FAILED}");
                std::process::exit(1);
            }
            Ok(())
        }
        Command::Pending => {
            let pending = zapcorn::check::gates::read_pending(std::path::Path::new("signoff/pending"))?;
            for row in &pending.rows {
                println!("{}  {}", row.key, row.reason);
            }
            println!("{} open rows", pending.rows.len());
            // a present row is judged only by a run that writes its cell
            for line in pending.present_row_judges() {
                println!("{line}");
            }
            let gates = pending.gate_rows();
            if !gates.is_empty() {
                for row in gates {
                    eprintln!("signoff/pending line {} names an accuracy gate, which is never pending: {}", row.line, row.key);
                }
                std::process::exit(1);
            }
            Ok(())
        }
        Command::Expand { sections } => {
            for path in zapcorn::check::proof::expand(&std::env::current_dir()?, &sections)? {
                println!("{}", path.display());
            }
            Ok(())
        }
        Command::Corners { sections, jobs, report } => {
            let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(2, |n| n.get()));
            zapcorn::characterise::options::check_jobs(workers)?;
            zapcorn::sim::jobs::stop_on_signals()?;
            let options = zapcorn::check::proof::Options { root: std::env::current_dir()?, sections, workers, report };
            if !zapcorn::check::proof::main(&options)? {
                std::process::exit(1);
            }
            Ok(())
        }
        Command::Compare { old, new, bounds } => {
            let accuracy = zapcorn::characterise::accuracy::read_accuracy(&bounds)?;
            print!("{}", zapcorn::check::compare::report(&old, &new, &accuracy)?);
            Ok(())
        }
        Command::Independent { run, jobs, cases, root } => {
            let here = std::env::current_dir()?;
            // an unset PDK_ROOT is refused by the check itself, once it has cleared its outputs
            let pdk_root = std::env::var_os("PDK_ROOT").unwrap_or_default();
            let options = zapcorn::check::independent::Options {
                root: root.unwrap_or_else(|| here.clone()),
                output: here.clone(),
                run,
                workers: jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(2, |n| n.get())),
                cases,
                accuracy: here.join("spec/accuracy.toml"),
                pdk_root: PathBuf::from(pdk_root),
                ngspice: PathBuf::from("ngspice"),
            };
            zapcorn::sim::jobs::stop_on_signals()?;
            if !zapcorn::check::independent::main(&options)? {
                std::process::exit(1);
            }
            Ok(())
        }
        Command::Event { lib, view, jobs } => {
            let options = check_options(lib, view, jobs)?;
            zapcorn::sim::jobs::stop_on_signals()?;
            if !zapcorn::check::event::main(&options)? {
                std::process::exit(1);
            }
            Ok(())
        }
        Command::Zload { lib, view, jobs } => {
            let options = check_options(lib, view, jobs)?;
            zapcorn::sim::jobs::stop_on_signals()?;
            if !zapcorn::check::zload::main(&options)? {
                std::process::exit(1);
            }
            Ok(())
        }
        Command::Bench { folder } => match zapcorn::check::proof::run_bench(&folder) {
            Ok(()) => std::process::exit(0),
            Err(error) => {
                eprintln!("{} {error:#}", zapcorn::sim::jobs::ERROR_PREFIX);
                std::process::exit(1)
            }
        },
        Command::Worker { circuit, jobs, records } => {
            // skip libngspice's atexit handlers, which fault after a shared-library session
            match zapcorn::sim::worker::run(&circuit, &jobs, &records) {
                Ok(()) => std::process::exit(0),
                Err(error) => {
                    eprintln!("{} {error:#}", zapcorn::sim::jobs::ERROR_PREFIX);
                    std::process::exit(1)
                }
            }
        }
        Command::Release { check: _ } => match zapcorn::check::release::check(&std::env::current_dir()?) {
            // exit here, as the worker does, because libngspice was loaded for its version
            Ok(matched) => std::process::exit(if matched { 0 } else { 1 }),
            Err(error) => {
                eprintln!("zapcorn release: {error:#}");
                std::process::exit(1)
            }
        },
    }
}

/// Options of an OpenSTA check of one library, run from the project root.
fn check_options(liberty: PathBuf, view: String, jobs: Option<usize>) -> Result<zapcorn::check::event::Options> {
    let here = std::env::current_dir()?;
    // an unset PDK_ROOT is refused by the check itself, once it has cleared its outputs
    let pdk_root = std::env::var_os("PDK_ROOT").unwrap_or_default();
    Ok(zapcorn::check::event::Options {
        root: here.clone(),
        view,
        liberty,
        workers: jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(2, |n| n.get())),
        pdk_root: PathBuf::from(pdk_root),
        accuracy: here.join("spec/accuracy.toml"),
    })
}
