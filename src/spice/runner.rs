use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, anyhow, bail};
use indicatif::{ProgressBar, ProgressStyle};

use super::cache::{Environment, sha256_hex};
use super::child::{self, HALTED, PROTOCOL};
use super::measure;
use crate::kit::{KIT, Kit};

/// A rendered deck, the folder name it runs in and the figures it must print.
#[derive(Clone, Debug)]
pub struct Deck {
    pub name: String,
    pub text: String,
    pub expect: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Outcome {
    pub figures: BTreeMap<String, f64>,
    pub points: usize,
    pub cpu_s: f64,
    pub cached: bool,
    /// ngspice's note and warning lines, such as those of gmin or source stepping, each
    /// stream in the order it printed them. The cache keeps no such lines, so an outcome
    /// read from it has None.
    pub notes: Option<Vec<String>>,
}

#[cfg(test)]
impl Outcome {
    /// A finished run that measured `figures`, for the tests of what reads one.
    pub fn measured(figures: &[(&str, f64)]) -> Outcome {
        Outcome {
            figures: figures.iter().map(|(name, value)| (name.to_string(), *value)).collect(),
            points: 0,
            cpu_s: 0.0,
            cached: false,
            notes: None,
        }
    }
}

pub struct Runner {
    pub build: PathBuf,
    pub env: Environment,
    pub pdk_root: PathBuf,
    /// The wholepad binary, started as `wholepad spice FOLDER` for each run.
    pub child: PathBuf,
    pub jobs: usize,
    bad_entries: Mutex<Vec<String>>,
}

/// Lines of ngspice's output that void a run even when every measure printed.
const FATAL: [&str; 5] = ["error", "timestep too small", "aborted", "simulation interrupted", "fatal"];

impl Runner {
    /// A runner of the kit's decks that starts `child` for each run and builds into `build`.
    pub fn for_kit(kit: &Kit, build: &Path, child: PathBuf, jobs: usize) -> Result<Runner> {
        // The version child starts like a run, beside the kit's .spiceinit, so that no other
        // .spiceinit can move the sourcepath from which it learns where spinit is.
        let folder = build.join("engine");
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
        let spiceinit = folder.join(".spiceinit");
        std::fs::copy(&kit.spiceinit, &spiceinit)
            .with_context(|| format!("cannot copy {} to {}", kit.spiceinit.display(), spiceinit.display()))?;
        let output = child_command(&child, &kit.pdk_root)
            .arg("ngspice-version")
            .current_dir(&folder)
            .output()
            .with_context(|| format!("cannot start {}", child.display()))?;
        if !output.status.success() {
            bail!("libngspice did not report its version: {}", last_line(&String::from_utf8_lossy(&output.stderr)));
        }
        let engine = child::read_engine(&String::from_utf8_lossy(&output.stdout))?;
        if engine.protocol != PROTOCOL {
            bail!("{} speaks protocol {}, and this runner {PROTOCOL}", child.display(), engine.protocol);
        }
        let env = Environment::read(&kit.spiceinit, &kit.pdk_root, KIT, engine)?;
        Ok(Runner {
            build: std::fs::canonicalize(build).with_context(|| format!("cannot find {}", build.display()))?,
            env,
            pdk_root: kit.pdk_root.clone(),
            child,
            jobs,
            bad_entries: Mutex::new(Vec::new()),
        })
    }

    /// The reports of bad cache entries that this runner met and ran again, in the order met.
    pub fn bad_entries(&self) -> Vec<String> {
        self.bad_entries.lock().unwrap().clone()
    }

    pub fn folder(&self, deck: &Deck) -> PathBuf {
        self.build.join("runs").join(&deck.name)
    }

    fn cache_file(&self, key: &str) -> PathBuf {
        self.build.join("cache").join(format!("{key}.txt"))
    }

    /// Runs one deck, or returns what the cache holds for it.
    pub fn run(&self, deck: &Deck) -> Result<Outcome> {
        let folder = self.folder(deck);
        let key = self.env.key(&deck.text, &folder)?;
        let cached = self.cache_file(&key);
        if cached.exists() {
            match read_cache(&cached, &key, deck) {
                Ok(outcome) => return Ok(outcome),
                Err(error) => self.drop_bad_entry(&cached, deck, &error)?,
            }
        }
        let outcome = self
            .simulate(deck, &folder)
            .with_context(|| format!("run of {} failed", folder.join("deck.sp").display()))?;
        write_cache(&cached, &key, deck, &outcome)?;
        Ok(outcome)
    }

    /// Runs one deck without reading or writing the cache, so that the outcome holds the
    /// notes of this run.
    pub fn run_fresh(&self, deck: &Deck) -> Result<Outcome> {
        let folder = self.folder(deck);
        self.simulate(deck, &folder).with_context(|| format!("run of {} failed", folder.join("deck.sp").display()))
    }

    /// Reports a cache entry that cannot be trusted and removes it, so that the deck runs again.
    fn drop_bad_entry(&self, path: &Path, deck: &Deck, error: &anyhow::Error) -> Result<()> {
        let report = format!("cache entry {} is bad, so {} runs again: {error:#}", path.display(), deck.name);
        eprintln!("wholepad: {report}");
        self.bad_entries.lock().unwrap().push(report);
        std::fs::remove_file(path).with_context(|| format!("cannot remove the bad cache entry {}", path.display()))
    }

    fn simulate(&self, deck: &Deck, folder: &Path) -> Result<Outcome> {
        if folder.exists() {
            std::fs::remove_dir_all(folder).with_context(|| format!("cannot clear {}", folder.display()))?;
        }
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        let file = folder.join("deck.sp");
        std::fs::write(&file, &deck.text).with_context(|| format!("cannot write {}", file.display()))?;
        let spiceinit = folder.join(".spiceinit");
        std::fs::copy(&self.env.spiceinit, &spiceinit)
            .with_context(|| format!("cannot copy {} to {}", self.env.spiceinit.display(), spiceinit.display()))?;

        let output = child_command(&self.child, &self.pdk_root)
            .arg("spice")
            .arg(folder)
            .output()
            .with_context(|| format!("cannot start {}", self.child.display()))?;
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);

        match output.status.code() {
            Some(0) => {}
            Some(HALTED) => bail!("{}", last_line(&stderr)),
            Some(code) => bail!("ngspice child exited with status {code}: {}", error_line(&stderr, &stdout)),
            None => bail!("ngspice child was killed by a signal"),
        }
        for line in stdout.lines().chain(stderr.lines()) {
            let lower = line.to_ascii_lowercase();
            if FATAL.iter().any(|word| lower.contains(word)) {
                bail!("ngspice reported {line:?}");
            }
        }

        let figures = measure::parse(&stdout, &deck.expect)?;
        let notes = stderr
            .lines()
            .chain(stdout.lines())
            .map(str::trim)
            .filter(|line| line.starts_with("Note:") || line.starts_with("Warning:"))
            .map(String::from)
            .collect();
        let summary = |name: &str| -> Result<f64> {
            child::field(&stdout, name)
                .ok_or_else(|| anyhow!("the child printed no {name}"))?
                .parse::<f64>()
                .with_context(|| format!("unreadable {name}"))
        };
        Ok(Outcome {
            figures,
            points: summary("points")? as usize,
            cpu_s: summary("cpu_s")?,
            cached: false,
            notes: Some(notes),
        })
    }

    /// Runs decks on a pool of `jobs` workers, one ngspice run each, in the order given.
    pub fn run_all(&self, decks: &[Deck], label: &str) -> Vec<Result<Outcome>> {
        self.pool(decks, label, |deck| self.run(deck))
    }

    /// As run_all, with every deck run afresh as run_fresh runs it.
    pub fn run_all_fresh(&self, decks: &[Deck], label: &str) -> Vec<Result<Outcome>> {
        self.pool(decks, label, |deck| self.run_fresh(deck))
    }

    fn pool(&self, decks: &[Deck], label: &str, run: impl Fn(&Deck) -> Result<Outcome> + Sync) -> Vec<Result<Outcome>> {
        let bar = ProgressBar::new(decks.len() as u64);
        bar.set_style(
            ProgressStyle::with_template("{prefix:>12} [{bar:40}] {pos}/{len} decks {elapsed}")
                .unwrap()
                .progress_chars("=> "),
        );
        bar.set_prefix(label.to_string());
        let next = AtomicUsize::new(0);
        let results: Mutex<Vec<Option<Result<Outcome>>>> = Mutex::new((0..decks.len()).map(|_| None).collect());
        std::thread::scope(|scope| {
            for _ in 0..self.jobs.max(1) {
                scope.spawn(|| {
                    loop {
                        let index = next.fetch_add(1, Ordering::SeqCst);
                        if index >= decks.len() {
                            break;
                        }
                        let result = run(&decks[index]);
                        results.lock().unwrap()[index] = Some(result);
                        bar.inc(1);
                    }
                });
            }
        });
        bar.finish_and_clear();
        results.into_inner().unwrap().into_iter().map(|result| result.unwrap()).collect()
    }
}

/// The wholepad binary as a child, with the environment of every run.
fn child_command(child: &Path, pdk_root: &Path) -> Command {
    let mut command = Command::new(child);
    command.env("PDK_ROOT", pdk_root).env("PDK", KIT).env("OMP_NUM_THREADS", "1");
    command
}

fn last_line(text: &str) -> String {
    text.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("no message").to_string()
}

/// ngspice's first error line, or the child's last line when ngspice printed none.
fn error_line(stderr: &str, stdout: &str) -> String {
    let ngspice = |line: &&str| {
        let lower = line.to_ascii_lowercase();
        !line.starts_with("wholepad: ") && FATAL.iter().any(|word| lower.contains(word))
    };
    match stderr.lines().chain(stdout.lines()).find(ngspice) {
        Some(line) => line.trim().to_string(),
        None => last_line(stderr),
    }
}

const CHECKSUM: &str = "# sha256 ";

fn write_cache(path: &Path, key: &str, deck: &Deck, outcome: &Outcome) -> Result<()> {
    let folder = path.parent().unwrap();
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut body =
        format!("# key {key}\n# deck {}\n# points {}\n# cpu_s {:.3}\n", deck.name, outcome.points, outcome.cpu_s);
    for (name, value) in &outcome.figures {
        body.push_str(&format!("{name} = {value:e}\n"));
    }
    let text = format!("{CHECKSUM}{}\n{body}", sha256_hex(body.as_bytes()));

    // Write beside and rename, so that a killed build leaves no half-written entry.
    let partial = path.with_extension("part");
    std::fs::write(&partial, text).with_context(|| format!("cannot write {}", partial.display()))?;
    std::fs::rename(&partial, path).with_context(|| format!("cannot write {}", path.display()))
}

/// Reads a cache entry whose first line holds the sha256 of the rest, its body, and whose
/// body holds the key it was stored under.
fn read_cache(path: &Path, key: &str, deck: &Deck) -> Result<Outcome> {
    let bytes = std::fs::read(path).context("cannot read it")?;
    let text = String::from_utf8(bytes).map_err(|_| anyhow!("it is not UTF-8 text"))?;
    let (first, body) = text.split_once('\n').ok_or_else(|| anyhow!("it holds no whole line"))?;
    let stated = first.strip_prefix(CHECKSUM).ok_or_else(|| anyhow!("its first line holds no sha256"))?;
    if stated != sha256_hex(body.as_bytes()) {
        bail!("its body does not match the sha256 on its first line, so it was cut or edited");
    }

    let header = |name: &str| -> Result<&str> {
        let prefix = format!("# {name} ");
        let value =
            body.lines().find_map(|line| line.strip_prefix(&prefix)).ok_or_else(|| anyhow!("it has no {name}"))?;
        Ok(value.trim())
    };

    // A valid entry copied over another's file passes its checksum, so we also compare keys.
    let stored = header("key")?;
    if stored != key {
        bail!("it was stored under the key {stored}, and this deck's key is {key}");
    }

    let number = |name: &str| -> Result<f64> {
        header(name)?.parse::<f64>().with_context(|| format!("it has an unreadable {name}"))
    };
    let figures = measure::parse(body, &deck.expect)?;
    Ok(Outcome { figures, points: number("points")? as usize, cpu_s: number("cpu_s")?, cached: true, notes: None })
}
