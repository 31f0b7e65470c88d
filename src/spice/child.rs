use std::ffi::{CStr, CString, OsStr, c_char, c_int, c_void};
use std::fmt::Display;
use std::io::Write;
use std::os::unix::ffi::OsStrExt;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, OnceLock};

use anyhow::{Context, Result, anyhow, bail};

use super::cache::Engine;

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

/// Version of what the child and the runner say to each other: the exit statuses, the
/// point limit line and the `wholepad: NAME = VALUE` lines below. Raise it with any change
/// to them, so that the cache forgets what it read under the old ones.
pub const PROTOCOL: u32 = 2;

/// Exit status of a child that stopped a run at the deck's point limit.
pub const HALTED: i32 = 3;

/// The comment line by which a deck states its limit of accepted time points.
pub const LIMIT_KEY: &str = "* point_limit =";

const FIELD: &str = "wholepad: ";

/// One line that the child prints for the runner.
pub fn field_line(name: &str, value: impl Display) -> String {
    format!("{FIELD}{name} = {value}")
}

/// The value of the first `wholepad: NAME = VALUE` line in a child's output.
pub fn field<'a>(text: &'a str, name: &str) -> Option<&'a str> {
    let prefix = format!("{FIELD}{name} = ");
    text.lines().find_map(|line| line.strip_prefix(&prefix)).map(str::trim)
}

/// Reads what the `ngspice-version` verb printed.
pub fn read_engine(text: &str) -> Result<Engine> {
    let take = |name: &str| field(text, name).ok_or_else(|| anyhow!("the child printed no {name} line"));
    let protocol = take("protocol")?;
    let version: String =
        text.lines().filter(|line| !line.starts_with(FIELD)).map(|line| format!("{line}\n")).collect();
    if !version.contains("ngspice-") {
        bail!("unreadable libngspice version: {version:?}");
    }
    Ok(Engine {
        version,
        library: PathBuf::from(take("library")?),
        spinit: PathBuf::from(take("spinit")?),
        protocol: protocol.parse().with_context(|| format!("unreadable protocol {protocol:?}"))?,
    })
}

static POINTS: AtomicUsize = AtomicUsize::new(0);
static LIMIT: AtomicUsize = AtomicUsize::new(usize::MAX);
static LAST_TIME: Mutex<f64> = Mutex::new(0.0);
static LOG: OnceLock<Mutex<std::fs::File>> = OnceLock::new();
static CAPTURE: Mutex<Option<Vec<String>>> = Mutex::new(None);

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
    if let Some(lines) = CAPTURE.lock().unwrap().as_mut() {
        lines.push(line.to_string());
        return 0;
    }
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
    let deck = std::fs::read_to_string("deck.sp")
        .with_context(|| format!("cannot read {}", folder.join("deck.sp").display()))?;
    LIMIT.store(stated_limit(&deck)?, Ordering::SeqCst);
    let log = std::fs::File::create("run.log")
        .with_context(|| format!("cannot write {}", folder.join("run.log").display()))?;
    let _ = LOG.set(Mutex::new(log));

    init();
    command("set num_threads=1")?;
    command("set rndseed=1")?;
    command("source deck.sp")?;
    command("run")?;

    let summary = format!(
        "{}\n{}",
        field_line("points", POINTS.load(Ordering::SeqCst)),
        field_line("cpu_s", format!("{:.3}", cpu_seconds()))
    );
    log_line(&summary);
    println!("{summary}");
    Ok(())
}

/// Runs `work` and returns the lines that ngspice printed meanwhile, which go nowhere else.
fn captured(work: impl FnOnce() -> Result<()>) -> Result<Vec<String>> {
    *CAPTURE.lock().unwrap() = Some(Vec::new());
    let result = work();
    let lines = CAPTURE.lock().unwrap().take().unwrap_or_default();
    result.map(|_| lines)
}

/// The libngspice file that holds the ngSpice_Init this process calls.
fn loaded_library() -> Result<PathBuf> {
    let mut info: libc::Dl_info = unsafe { std::mem::zeroed() };
    let found = unsafe { libc::dladdr(ngSpice_Init as *const c_void, &mut info) };
    if found == 0 || info.dli_fname.is_null() {
        bail!("dladdr finds no shared object that holds ngSpice_Init");
    }
    let name = Path::new(OsStr::from_bytes(unsafe { CStr::from_ptr(info.dli_fname) }.to_bytes()));
    let library =
        std::fs::canonicalize(name).with_context(|| format!("the loaded libngspice {} is missing", name.display()))?;
    let binary = std::env::current_exe().context("cannot find the running wholepad binary")?;
    let binary = std::fs::canonicalize(&binary).with_context(|| format!("cannot find {}", binary.display()))?;
    if library == binary {
        bail!("ngSpice_Init resolves into {}, not into libngspice", library.display());
    }
    Ok(library)
}

/// The spinit file that ngSpice_Init read, given what it printed and the sourcepath it set.
///
/// ngspice sets sourcepath to ( . SCRIPTS ... ) and reads SCRIPTS/spinit, where SCRIPTS is
/// $SPICE_SCRIPTS, else $SPICE_LIB_DIR/scripts, else the scripts folder of the data folder
/// built into the library. Only ngspice knows the last, so we ask it rather than follow the rule.
fn read_spinit(init: &[String], sourcepath: &[String]) -> Result<PathBuf> {
    let words: Vec<&str> = sourcepath.iter().flat_map(|line| line.split_whitespace()).collect();
    let scripts = match words.as_slice() {
        [".", scripts, ..] => scripts,
        _ => bail!("unreadable sourcepath {sourcepath:?}"),
    };
    let spinit = Path::new(scripts).join("spinit");
    let unread = init.iter().any(|line| line.contains("initialization file spinit"));
    if unread || !spinit.is_file() {
        bail!("the spinit file {} is missing", spinit.display());
    }
    Ok(spinit)
}

/// Prints the version lines of the loaded libngspice, the library's file, the spinit file it
/// read and the protocol of this child.
pub fn print_version() -> Result<()> {
    let library = loaded_library()?;
    let init = captured(|| {
        init();
        Ok(())
    })?;
    let sourcepath = captured(|| command("echo $sourcepath"))?;
    let spinit = read_spinit(&init, &sourcepath)?;

    command("version -s")?;
    println!("{}", field_line("protocol", PROTOCOL));
    println!("{}", field_line("library", library.display()));
    println!("{}", field_line("spinit", spinit.display()));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_the_stated_limit() {
        assert_eq!(stated_limit("* deck\n* point_limit = 250\n.end\n").unwrap(), 250);
        assert_eq!(stated_limit("* point_limit = 1\n").unwrap(), 1);
    }

    #[test]
    fn a_limit_stated_twice_fails() {
        let error = stated_limit("* point_limit = 250\n* point_limit = 250\n").unwrap_err();
        assert!(error.to_string().contains("twice"), "{error:#}");
        assert!(stated_limit("* point_limit = 250\n* point_limit = 300\n").is_err());
        assert!(stated_limit("* point_limit = 300\n* point_limit = 250\n").is_err());
    }

    #[test]
    fn a_zero_limit_fails() {
        let error = stated_limit("* point_limit = 0\n").unwrap_err();
        assert!(error.to_string().contains("limit of 0"), "{error:#}");
    }

    #[test]
    fn an_unreadable_limit_fails() {
        for limit in ["2k", "-5", "", "1e3", "12 points", "4294967296000000000000"] {
            let deck = format!("* point_limit = {limit}\n");
            let error = stated_limit(&deck).unwrap_err();
            assert!(format!("{error:#}").contains("unreadable"), "{limit:?}: {error:#}");
        }
    }

    #[test]
    fn an_unstated_limit_fails() {
        assert!(stated_limit("* deck\n.end\n").is_err());
        assert!(stated_limit("* point_limit=250\n").is_err());
    }

    fn lines(text: &str) -> Vec<String> {
        text.lines().map(str::to_string).collect()
    }

    #[test]
    fn finds_spinit_on_the_sourcepath() {
        let scripts = std::env::temp_dir().join(format!("wholepad-spinit-{}", std::process::id()));
        std::fs::create_dir_all(&scripts).unwrap();
        std::fs::write(scripts.join("spinit"), "alias exit quit\n").unwrap();
        let spinit = scripts.join("spinit").display().to_string();
        let sourcepath = lines(&format!(". {} /elsewhere .", scripts.display()));
        let init = lines("******\n** ngspice-45 shared library\n******");
        assert_eq!(read_spinit(&init, &sourcepath).unwrap(), scripts.join("spinit"));

        let warned = lines("Warning: can't find the initialization file spinit.");
        let error = read_spinit(&warned, &sourcepath).unwrap_err();
        assert!(error.to_string().contains(&spinit), "{error:#}");

        std::fs::remove_dir_all(&scripts).unwrap();
        let error = read_spinit(&init, &sourcepath).unwrap_err();
        assert!(error.to_string().contains(&spinit), "{error:#}");

        assert!(read_spinit(&init, &lines("/nowhere")).is_err());
        assert!(read_spinit(&init, &[]).is_err());
    }

    const ENGINE: &str = "** ngspice-45\nwholepad: protocol = 2\nwholepad: library = /usr/lib/libngspice.so.0\n\
                          wholepad: spinit = /usr/share/ngspice/scripts/spinit\n";

    #[test]
    fn reads_the_engine_lines() {
        let engine = read_engine(ENGINE).unwrap();
        assert_eq!(engine.version, "** ngspice-45\n");
        assert_eq!(engine.protocol, 2);
        assert_eq!(engine.library, PathBuf::from("/usr/lib/libngspice.so.0"));
        assert_eq!(engine.spinit, PathBuf::from("/usr/share/ngspice/scripts/spinit"));
    }

    #[test]
    fn missing_or_garbled_engine_lines_fail() {
        for name in ["protocol", "library", "spinit"] {
            let text: String =
                ENGINE.lines().filter(|line| !line.contains(name)).map(|line| format!("{line}\n")).collect();
            let error = read_engine(&text).unwrap_err();
            assert!(error.to_string().contains(name), "{error:#}");
        }
        assert!(read_engine(&ENGINE.replace("protocol = 2", "protocol = two")).is_err());
        assert!(read_engine(&ENGINE.replace("ngspice-45", "spice")).is_err());
    }
}
