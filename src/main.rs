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
        #[arg(long, value_delimiter = ',', default_values_t = zapcorn::run::VIEWS.map(String::from).to_vec())]
        views: Vec<String>,
        #[arg(long, value_delimiter = ',', default_values_t = zapcorn::run::DEFAULT_CELLS.map(String::from).to_vec())]
        cells: Vec<String>,
        /// worker processes (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "default")]
        name: String,
    },
    /// print signoff/pending; fails when a row names an accuracy gate
    Pending,
    /// run one worker: one circuit, its jobs, one ngspice instance
    Worker { circuit: PathBuf, jobs: PathBuf, records: PathBuf },
}

fn main() -> Result<()> {
    match Cli::parse().command {
        Command::Run { views, cells, jobs, name } => {
            let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(2, |n| n.get()));
            let options = zapcorn::run::Options { root: std::env::current_dir()?, views, cells, workers, name };
            zapcorn::jobs::stop_on_signals()?;
            if !zapcorn::run::characterise(options)? {
                eprintln!("zapcorn: a gate missed or a point failed, and signoff/pending does not name the cell");
                std::process::exit(1);
            }
            Ok(())
        }
        Command::Pending => {
            let pending = zapcorn::gates::read_pending(std::path::Path::new("signoff/pending"))?;
            for row in &pending.rows {
                println!("{}  {}", row.key, row.reason);
            }
            println!("{} open rows", pending.rows.len());
            let gates = pending.gate_rows();
            if !gates.is_empty() {
                for row in gates {
                    eprintln!("signoff/pending line {} names an accuracy gate, which is never pending: {}", row.line, row.key);
                }
                std::process::exit(1);
            }
            Ok(())
        }
        Command::Worker { circuit, jobs, records } => {
            // skip libngspice's atexit handlers, which fault after a shared-library session
            match zapcorn::worker::run(&circuit, &jobs, &records) {
                Ok(()) => std::process::exit(0),
                Err(error) => {
                    eprintln!("{} {error:#}", zapcorn::jobs::ERROR_PREFIX);
                    std::process::exit(1)
                }
            }
        }
    }
}
