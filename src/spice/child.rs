use std::ffi::{CStr, CString, c_char, c_int, c_void};
use std::io::Write;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, OnceLock};

use anyhow::{Context, Result, bail};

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

type SendChar = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = extern "C" fn(*const VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = extern "C" fn(*const c_void, c_int, *mut c_void) -> c_int;
type BgThreadRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;

unsafe extern "C" {
    fn ngSpice_Init(
        printfcn: SendChar,
        statfcn: SendStat,
        exitfcn: ControlledExit,
        datafcn: SendData,
        initdatafcn: SendInitData,
        bgtrunfcn: BgThreadRunning,
        userdata: *mut c_void,
    ) -> c_int;
    fn ngSpice_Command(command: *const c_char) -> c_int;
}

/// Exit status of a child that stopped a run at the deck's point limit.
pub const HALTED: i32 = 3;

/// The comment line by which a deck states its limit of accepted time points.
pub const LIMIT_KEY: &str = "* point_limit =";

static POINTS: AtomicUsize = AtomicUsize::new(0);
static LIMIT: AtomicUsize = AtomicUsize::new(usize::MAX);
static LAST_TIME: Mutex<f64> = Mutex::new(0.0);
static LOG: OnceLock<Mutex<std::fs::File>> = OnceLock::new();

fn log_line(line: &str) {
    if let Some(log) = LOG.get() {
        let mut file = log.lock().unwrap();
        let _ = writeln!(file, "{line}");
    }
}

extern "C" fn on_char(text: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    let text = unsafe { CStr::from_ptr(text) }.to_string_lossy();
    let (stream, line) = match text.split_once(' ') {
        Some((stream @ ("stdout" | "stderr"), rest)) => (stream, rest),
        _ => ("stdout", text.as_ref()),
    };
    log_line(line);
    if stream == "stderr" {
        eprintln!("{line}");
    } else {
        println!("{line}");
    }
    0
}

extern "C" fn on_stat(_text: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    let message = format!("wholepad: ngspice asked to exit with status {status}");
    log_line(&message);
    eprintln!("{message}");
    std::process::exit(if status == 0 { 1 } else { status });
}

extern "C" fn on_data(values: *const VecValuesAll, _count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    let points = POINTS.fetch_add(1, Ordering::SeqCst) + 1;
    let all = unsafe { &*values };
    for index in 0..all.veccount as usize {
        let value = unsafe { &**all.vecsa.add(index) };
        if value.is_scale {
            *LAST_TIME.lock().unwrap() = value.creal;
        }
    }
    if points > LIMIT.load(Ordering::SeqCst) {
        // Stop the whole child here: ngspice keeps no state worth saving once a run is void.
        let message = format!(
            "wholepad: halted past the deck's limit of {} accepted points, at time {:e}",
            LIMIT.load(Ordering::SeqCst),
            *LAST_TIME.lock().unwrap()
        );
        log_line(&message);
        eprintln!("{message}");
        std::process::exit(HALTED);
    }
    0
}

extern "C" fn on_init_data(_info: *const c_void, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_bg(_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

fn command(text: &str) -> Result<()> {
    let text = CString::new(text)?;
    let status = unsafe { ngSpice_Command(text.as_ptr()) };
    if status != 0 {
        bail!("ngspice refused the command {:?}", text);
    }
    Ok(())
}

fn init() {
    unsafe {
        ngSpice_Init(on_char, on_stat, on_exit, on_data, on_init_data, on_bg, std::ptr::null_mut());
    }
}

/// Reads the point limit that a deck states in its own text.
pub fn stated_limit(deck: &str) -> Result<usize> {
    let mut found = None;
    for line in deck.lines() {
        if let Some(rest) = line.strip_prefix(LIMIT_KEY) {
            if found.is_some() {
                bail!("the deck states its point limit twice");
            }
            let limit = rest.trim().parse::<usize>().with_context(|| format!("unreadable point limit {line:?}"))?;
            if limit == 0 {
                bail!("a point limit of 0 admits no run");
            }
            found = Some(limit);
        }
    }
    found.ok_or_else(|| anyhow::anyhow!("the deck states no point limit ({LIMIT_KEY} N)"))
}

fn cpu_seconds() -> f64 {
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    unsafe { libc::getrusage(libc::RUSAGE_SELF, &mut usage) };
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    seconds(usage.ru_utime) + seconds(usage.ru_stime)
}

/// Runs deck.sp in `folder` with libngspice in this process, which the runner starts as a child.
pub fn run_folder(folder: &Path) -> Result<()> {
    std::env::set_current_dir(folder).with_context(|| format!("cannot enter {}", folder.display()))?;
    let deck = std::fs::read_to_string("deck.sp").context("cannot read deck.sp")?;
    LIMIT.store(stated_limit(&deck)?, Ordering::SeqCst);
    let log = std::fs::File::create("run.log").context("cannot write run.log")?;
    let _ = LOG.set(Mutex::new(log));

    init();
    command("set num_threads=1")?;
    command("set rndseed=1")?;
    command("source deck.sp")?;
    command("run")?;

    let summary =
        format!("wholepad: points = {}\nwholepad: cpu_s = {:.3}", POINTS.load(Ordering::SeqCst), cpu_seconds());
    log_line(&summary);
    println!("{summary}");
    Ok(())
}

/// Prints the version line of the loaded libngspice.
pub fn print_version() -> Result<()> {
    init();
    command("version -s")
}
