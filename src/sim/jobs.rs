use anyhow::{bail, Context, Result};
use signal_hook::consts::{SIGHUP, SIGINT, SIGTERM};
use signal_hook::iterator::Signals;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus};
use std::sync::{Mutex, MutexGuard};
use std::time::Duration;

/// First word of the line in worker.err that carries a worker's error.
pub const ERROR_PREFIX: &str = "zapcorn worker:";
/// Polls of a stopped child, 20 ms apart, before it is killed outright.
const STOP_POLLS: usize = 100;

struct Tracked {
    pid: u32,
    folder: PathBuf,
}

struct Registry {
    stopping: bool,
    children: Vec<Tracked>,
}

static REGISTRY: Mutex<Registry> = Mutex::new(Registry { stopping: false, children: Vec::new() });

fn registry() -> MutexGuard<'static, Registry> {
    REGISTRY.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

pub fn signal_name(signal: i32) -> String {
    match signal {
        SIGINT => "SIGINT".into(),
        SIGTERM => "SIGTERM".into(),
        SIGHUP => "SIGHUP".into(),
        other => format!("signal {other}"),
    }
}

/// On SIGINT, SIGTERM or SIGHUP every tracked child is stopped by its own process id, the
/// stopped ones are named, and the process ends with 128 plus the signal number.
pub fn stop_on_signals() -> Result<()> {
    let mut signals = Signals::new([SIGINT, SIGTERM, SIGHUP]).context("installing the handler of SIGINT, SIGTERM and SIGHUP")?;
    std::thread::spawn(move || {
        if let Some(signal) = signals.forever().next() {
            let stopped = stop_all();
            eprintln!("{}", stop_message(signal, &stopped));
            std::process::exit(128 + signal);
        }
    });
    Ok(())
}

fn stop_message(signal: i32, stopped: &[(u32, PathBuf)]) -> String {
    let name = signal_name(signal);
    if stopped.is_empty() {
        return format!("zapcorn: {name} received; no worker was running");
    }
    let list: Vec<String> = stopped.iter().map(|(pid, folder)| format!("pid {pid} ({})", folder.display())).collect();
    format!(
        "zapcorn: {name} received; stopped {} by process id: {}; their run folders are kept",
        if stopped.len() == 1 { "1 worker".to_string() } else { format!("{} workers", stopped.len()) },
        list.join(", ")
    )
}

/// Sends SIGTERM to every tracked child, reaps it, and kills one that has not ended after STOP_POLLS polls.
fn stop_all() -> Vec<(u32, PathBuf)> {
    let mut registry = registry();
    registry.stopping = true;
    let children = std::mem::take(&mut registry.children);
    for child in &children {
        unsafe { libc::kill(child.pid as libc::pid_t, libc::SIGTERM) };
    }
    for child in &children {
        let pid = child.pid as libc::pid_t;
        let mut ended = false;
        for _ in 0..STOP_POLLS {
            let mut status = 0;
            let reaped = unsafe { libc::waitpid(pid, &mut status, libc::WNOHANG) };
            if reaped != 0 {
                ended = true;
                break;
            }
            std::thread::sleep(Duration::from_millis(20));
        }
        if !ended {
            let mut status = 0;
            unsafe {
                libc::kill(pid, libc::SIGKILL);
                libc::waitpid(pid, &mut status, 0);
            }
        }
    }
    children.into_iter().map(|child| (child.pid, child.folder)).collect()
}

/// Stops every tracked child after an error of the run itself, so that no worker goes on
/// simulating under PID 1, and names them.
pub fn stop_after_error() -> String {
    let stopped = stop_all();
    if stopped.is_empty() {
        return "no worker was running".into();
    }
    let list: Vec<String> = stopped.iter().map(|(pid, folder)| format!("pid {pid} ({})", folder.display())).collect();
    let count = if stopped.len() == 1 { "1 running worker".to_string() } else { format!("{} running workers", stopped.len()) };
    format!("stopped {count} by process id: {}; their run folders are kept", list.join(", "))
}

/// Starts a child that a signal to the run stops; none starts once the run is stopping.
pub fn spawn(command: &mut Command, folder: &Path) -> Result<Child> {
    let mut registry = registry();
    if registry.stopping {
        bail!("the run is stopping, so no process is started in {}", folder.display());
    }
    let child = command.spawn().with_context(|| format!("starting {:?} in {}", command.get_program(), folder.display()))?;
    registry.children.push(Tracked { pid: child.id(), folder: folder.to_path_buf() });
    Ok(child)
}

/// Starts this binary as a tracked worker with one OpenMP thread and its output in the
/// folder's worker.out and worker.err.
pub fn start_worker<S: AsRef<std::ffi::OsStr>>(arguments: &[S], folder: &Path) -> Result<Child> {
    let create = |name: &str| {
        let path = folder.join(name);
        std::fs::File::create(&path).with_context(|| format!("cannot create {}", path.display()))
    };
    let executable = std::env::current_exe().context("finding the zapcorn binary")?;
    let mut command = Command::new(executable);
    command.args(arguments).env("OMP_NUM_THREADS", "1").stdout(create("worker.out")?).stderr(create("worker.err")?);
    spawn(&mut command, folder)
}

/// try_wait under the registry lock, so a reaped child is never signalled by its old id.
pub fn poll(child: &mut Child) -> Result<Option<ExitStatus>> {
    let mut registry = registry();
    let status = child.try_wait().context("waiting for a child process")?;
    if status.is_some() {
        let pid = child.id();
        registry.children.retain(|tracked| tracked.pid != pid);
    }
    Ok(status)
}

pub fn wait(child: &mut Child) -> Result<ExitStatus> {
    loop {
        if let Some(status) = poll(child)? {
            return Ok(status);
        }
        std::thread::sleep(Duration::from_millis(50));
    }
}

/// The cause of a worker's failure: its error line in worker.err, else the first line there.
pub fn failure(folder: &Path, status: ExitStatus) -> String {
    let path = folder.join("worker.err");
    let cause = match std::fs::read(&path) {
        Ok(bytes) => first_error(&String::from_utf8_lossy(&bytes)),
        Err(error) => Some(format!("cannot read {}: {error}", path.display())),
    };
    match cause {
        Some(cause) => format!("worker {} failed ({status}): {cause}", folder.display()),
        None => format!("worker {} failed ({status}) and wrote nothing to {}", folder.display(), path.display()),
    }
}

fn first_error(text: &str) -> Option<String> {
    let mut lines = text.lines().map(str::trim).filter(|line| !line.is_empty());
    let tagged = text.lines().find_map(|line| line.trim().strip_prefix(ERROR_PREFIX)).map(|rest| rest.trim().to_string());
    tagged.or_else(|| lines.next().map(String::from))
}

fn usage_seconds(who: libc::c_int) -> f64 {
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    if unsafe { libc::getrusage(who, &mut usage) } != 0 {
        return f64::NAN;
    }
    let time = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    time(usage.ru_utime) + time(usage.ru_stime)
}

/// CPU seconds of the finished children of this process, NaN when the kernel does not answer.
pub fn children_cpu_seconds() -> f64 {
    usage_seconds(libc::RUSAGE_CHILDREN)
}

/// CPU seconds of this process and its finished children, NaN when the kernel does not answer.
pub fn cpu_seconds() -> f64 {
    usage_seconds(libc::RUSAGE_SELF) + children_cpu_seconds()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_busy_child_adds_to_both_cpu_counts() {
        let (children, total) = (children_cpu_seconds(), cpu_seconds());
        assert!(children.is_finite() && total >= children, "{children} {total}");
        let status = Command::new("sh").args(["-c", "i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done"]).status().unwrap();
        assert!(status.success());
        let spent = children_cpu_seconds() - children;
        assert!(spent > 0.05, "{spent} s");
        assert!(cpu_seconds() - total >= spent * 0.99, "{}", cpu_seconds() - total);
    }

    #[test]
    fn the_tagged_error_line_wins_over_ngspice_noise() {
        let text = "\nWarning: unused model\nzapcorn worker: loading the circuit: ngspice error on 'source circuit.sp': Error: .endl not found\n";
        assert_eq!(first_error(text).unwrap(), "loading the circuit: ngspice error on 'source circuit.sp': Error: .endl not found");
        assert_eq!(first_error("\n  \nthread 'main' panicked\nmore\n").unwrap(), "thread 'main' panicked");
        assert_eq!(first_error(""), None);
        assert_eq!(first_error("\n \n"), None);
    }

    #[test]
    fn a_missing_error_file_is_named() {
        use std::os::unix::process::ExitStatusExt;
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/nokit_worker_folder");
        let text = failure(&folder, ExitStatus::from_raw(256));
        assert!(text.contains("cannot read") && text.contains("target/nokit_worker_folder/worker.err"), "{text}");
        assert!(text.contains("exit status: 1"), "{text}");
    }

    #[test]
    fn stop_message_names_each_process() {
        let stopped = vec![(41, PathBuf::from("build/runs/a/w001")), (42, PathBuf::from("build/runs/a/w002"))];
        let text = stop_message(SIGTERM, &stopped);
        assert!(text.contains("SIGTERM") && text.contains("stopped 2 workers by process id"), "{text}");
        assert!(text.contains("pid 41 (build/runs/a/w001)") && text.contains("pid 42 (build/runs/a/w002)"), "{text}");
        assert!(stop_message(SIGINT, &[]).contains("SIGINT received; no worker was running"));
        assert_eq!(signal_name(SIGHUP), "SIGHUP");
    }
}
