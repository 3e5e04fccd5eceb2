use anyhow::{anyhow, bail, Context, Result};
use libloading::{Library, Symbol};
use std::ffi::{c_char, c_int, c_void, CStr, CString};
use std::path::PathBuf;
use std::sync::Mutex;

#[repr(C)]
struct VecValues {
    name: *const c_char,
    creal: f64,
    cimag: f64,
    is_scale: bool,
    is_complex: bool,
}

#[repr(C)]
struct VecValuesAll {
    veccount: c_int,
    vecindex: c_int,
    vecsa: *const *const VecValues,
}

#[repr(C)]
struct VecInfo {
    number: c_int,
    vecname: *const c_char,
    is_real: bool,
    pdvec: *const c_void,
    pdvecscale: *const c_void,
}

#[repr(C)]
struct VecInfoAll {
    name: *const c_char,
    title: *const c_char,
    date: *const c_char,
    kind: *const c_char,
    veccount: c_int,
    vecs: *const *const VecInfo,
}

#[repr(C)]
struct VectorInfo {
    v_name: *const c_char,
    v_type: c_int,
    v_flags: i16,
    v_realdata: *const f64,
    v_compdata: *const c_void,
    v_length: c_int,
}

type SendChar = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = extern "C" fn(*const VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = extern "C" fn(*const VecInfoAll, c_int, *mut c_void) -> c_int;
type BgThreadRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;
type InitFn = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BgThreadRunning>,
    *mut c_void,
) -> c_int;
type CommandFn = unsafe extern "C" fn(*const c_char) -> c_int;
type VecInfoFn = unsafe extern "C" fn(*const c_char) -> *const VectorInfo;

/// Samples streamed by SendData: one row per accepted time point, columns in the order of `names`.
#[derive(Default, Debug, Clone)]
pub struct Stream {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Stream {
    /// Accepts v(node) and i(source) as well as ngspice's own names (node, source#branch).
    pub fn column(&self, name: &str) -> Option<usize> {
        let lower = name.to_ascii_lowercase();
        let wanted = if let Some(node) = lower.strip_prefix("v(").and_then(|r| r.strip_suffix(')')) {
            node.to_string()
        } else if let Some(source) = lower.strip_prefix("i(").and_then(|r| r.strip_suffix(')')) {
            format!("{source}#branch")
        } else {
            lower
        };
        self.names.iter().position(|n| n.to_ascii_lowercase() == wanted)
    }

    pub fn time(&self) -> Option<usize> {
        self.column("time")
    }
}

#[derive(Default)]
struct Shared {
    output: Vec<String>,
    stream: Stream,
    exited: Option<i32>,
}

static SHARED: Mutex<Option<Shared>> = Mutex::new(None);

fn with_shared<T>(action: impl FnOnce(&mut Shared) -> T) -> T {
    let mut guard = SHARED.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let shared = guard.get_or_insert_with(Shared::default);
    action(shared)
}

extern "C" fn on_char(text: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if !text.is_null() {
        let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
        with_shared(|shared| shared.output.push(line));
    }
    0
}

extern "C" fn on_stat(_text: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    with_shared(|shared| shared.exited = Some(status));
    0
}

extern "C" fn on_data(values: *const VecValuesAll, _count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    if values.is_null() {
        return 0;
    }
    let all = unsafe { &*values };
    let mut row = Vec::with_capacity(all.veccount.max(0) as usize);
    let mut names = Vec::new();
    for k in 0..all.veccount.max(0) as usize {
        let value = unsafe { &**all.vecsa.add(k) };
        row.push(value.creal);
        names.push(value.name);
    }
    with_shared(|shared| {
        if shared.stream.names.len() != names.len() {
            shared.stream.names = names
                .iter()
                .map(|&name| unsafe { CStr::from_ptr(name) }.to_string_lossy().into_owned())
                .collect();
        }
        shared.stream.rows.push(row);
    });
    0
}

extern "C" fn on_init_data(info: *const VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    if info.is_null() {
        return 0;
    }
    let all = unsafe { &*info };
    let mut names = Vec::new();
    for k in 0..all.veccount.max(0) as usize {
        let vec = unsafe { &**all.vecs.add(k) };
        names.push(unsafe { CStr::from_ptr(vec.vecname) }.to_string_lossy().into_owned());
    }
    with_shared(|shared| {
        shared.stream = Stream { names, rows: Vec::new() };
    });
    0
}

extern "C" fn on_bg(_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

/// One libngspice instance. The library keeps global state, so a process holds at most one.
pub struct Ngspice {
    // never unloaded, because libngspice faults in its exit handlers after dlclose
    _library: std::mem::ManuallyDrop<Library>,
    command: CommandFn,
    vec_info: VecInfoFn,
}

pub fn library_path() -> PathBuf {
    std::env::var_os("ZAPCORN_LIBNGSPICE")
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("libngspice.so.0"))
}

impl Ngspice {
    pub fn load() -> Result<Ngspice> {
        let path = library_path();
        let library = unsafe { Library::new(&path) }
            .with_context(|| format!("cannot load libngspice from {} (set ZAPCORN_LIBNGSPICE to its path)", path.display()))?;
        let (init, command, vec_info) = unsafe {
            let init: Symbol<InitFn> = library
                .get(b"ngSpice_Init\0")
                .map_err(|e| anyhow!("{} has no symbol ngSpice_Init: {e}", path.display()))?;
            let command: Symbol<CommandFn> = library
                .get(b"ngSpice_Command\0")
                .map_err(|e| anyhow!("{} has no symbol ngSpice_Command: {e}", path.display()))?;
            let vec_info: Symbol<VecInfoFn> = library
                .get(b"ngGet_Vec_Info\0")
                .map_err(|e| anyhow!("{} has no symbol ngGet_Vec_Info: {e}", path.display()))?;
            (*init, *command, *vec_info)
        };
        let status = unsafe {
            init(
                Some(on_char),
                Some(on_stat),
                Some(on_exit),
                Some(on_data),
                Some(on_init_data),
                Some(on_bg),
                std::ptr::null_mut(),
            )
        };
        if status != 0 {
            bail!("ngSpice_Init returned {status}");
        }
        Ok(Ngspice { _library: std::mem::ManuallyDrop::new(library), command, vec_info })
    }

    /// Changes into `folder`, writes its .spiceinit and opens a session with the settings of
    /// every zapcorn deck: HSPICE-style parsing, no model check and one thread.
    pub fn open_in(folder: &std::path::Path) -> Result<Ngspice> {
        let settings = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"];
        let init = folder.join(".spiceinit");
        std::fs::write(&init, format!("{}\n", settings.join("\n"))).with_context(|| format!("cannot write {}", init.display()))?;
        std::env::set_current_dir(folder).with_context(|| format!("cannot change into {}", folder.display()))?;
        let spice = Ngspice::load()?;
        // libngspice is built with OpenMP; one worker is one thread
        for line in settings {
            spice.run(line)?;
        }
        Ok(spice)
    }

    /// Runs one control command in this thread; an error message from ngspice fails it.
    pub fn run(&self, line: &str) -> Result<Vec<String>> {
        with_shared(|shared| shared.output.clear());
        let text = CString::new(line).context("command holds a NUL byte")?;
        let status = unsafe { (self.command)(text.as_ptr()) };
        let output = with_shared(|shared| std::mem::take(&mut shared.output));
        if let Some(code) = with_shared(|shared| shared.exited.take()) {
            bail!("ngspice exited with status {code} on '{line}': {}", output.join(" | "));
        }
        if status != 0 {
            bail!("ngspice rejected '{line}': {}", output.join(" | "));
        }
        if let Some(error) = output.iter().find(|l| is_error(l)) {
            bail!("ngspice error on '{line}': {error}");
        }
        Ok(output)
    }

    pub fn take_stream(&self) -> Stream {
        with_shared(|shared| std::mem::take(&mut shared.stream))
    }

    pub fn vector(&self, name: &str) -> Option<Vec<f64>> {
        let text = CString::new(name).ok()?;
        let info = unsafe { (self.vec_info)(text.as_ptr()) };
        if info.is_null() {
            return None;
        }
        let info = unsafe { &*info };
        if info.v_realdata.is_null() || info.v_length <= 0 {
            return None;
        }
        let data = unsafe { std::slice::from_raw_parts(info.v_realdata, info.v_length as usize) };
        Some(data.to_vec())
    }

    pub fn scalar(&self, name: &str) -> Option<f64> {
        self.vector(name).and_then(|v| v.first().copied()).filter(|v| v.is_finite())
    }
}

fn is_error(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    let text = lower.trim_start_matches("stderr ").trim_start_matches("stdout ");
    text.starts_with("error") || text.contains("fatal") || text.contains("simulation interrupted")
        || text.contains("timestep too small") || text.contains("singular matrix")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stream_columns_by_either_name() {
        let stream = Stream { names: vec!["va#branch".into(), "y".into(), "time".into()], rows: vec![] };
        assert_eq!(stream.column("i(va)"), Some(0));
        assert_eq!(stream.column("v(Y)"), Some(1));
        assert_eq!(stream.time(), Some(2));
        assert_eq!(stream.column("v(z)"), None);
    }

    #[test]
    fn error_lines_are_seen() {
        assert!(is_error("stderr Error: no such vector v(x)"));
        assert!(is_error("stderr doAnalyses: TRAN:  Timestep too small; time = 1e-9"));
        assert!(!is_error("stdout Circuit: inverter"));
    }
}
