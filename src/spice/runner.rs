use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, anyhow, bail};
use indicatif::{ProgressBar, ProgressStyle};

use super::cache::Environment;
use super::child::HALTED;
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
}

pub struct Runner {
    pub build: PathBuf,
    pub env: Environment,
    pub pdk_root: PathBuf,
    /// The wholepad binary, started as `wholepad spice FOLDER` for each run.
    pub child: PathBuf,
    pub jobs: usize,
}

/// Lines of ngspice's output that void a run even when every measure printed.
const FATAL: [&str; 5] = ["error", "timestep too small", "aborted", "simulation interrupted", "fatal"];

impl Runner {
    /// A runner of the kit's decks that starts `child` for each run and builds into `build`.
    pub fn for_kit(kit: &Kit, build: &Path, child: PathBuf, jobs: usize) -> Result<Runner> {
        let output = Command::new(&child)
            .arg("ngspice-version")
            .output()
            .with_context(|| format!("cannot start {}", child.display()))?;
        if !output.status.success() {
            bail!("libngspice did not report its version");
        }
        let version = String::from_utf8_lossy(&output.stdout).to_string();
        if !version.contains("ngspice-") {
            bail!("unreadable libngspice version: {version:?}");
        }
        let env = Environment::read(&kit.spiceinit, &kit.pdk_root, KIT, &version)?;
        std::fs::create_dir_all(build)?;
        Ok(Runner { build: std::fs::canonicalize(build)?, env, pdk_root: kit.pdk_root.clone(), child, jobs })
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
        if cached.is_file() {
            return read_cache(&cached, deck);
        }
        let outcome = self
            .simulate(deck, &folder)
            .with_context(|| format!("run of {} failed", folder.join("deck.sp").display()))?;
        write_cache(&cached, deck, &outcome)?;
        Ok(outcome)
    }

    fn simulate(&self, deck: &Deck, folder: &Path) -> Result<Outcome> {
        if folder.exists() {
            std::fs::remove_dir_all(folder)?;
        }
        std::fs::create_dir_all(folder)?;
        std::fs::write(folder.join("deck.sp"), &deck.text)?;
        std::fs::copy(&self.env.spiceinit, folder.join(".spiceinit"))
            .with_context(|| format!("cannot copy {}", self.env.spiceinit.display()))?;

        let output = Command::new(&self.child)
            .arg("spice")
            .arg(folder)
            .env("PDK_ROOT", &self.pdk_root)
            .env("PDK", KIT)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .with_context(|| format!("cannot start {}", self.child.display()))?;
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);

        match output.status.code() {
            Some(0) => {}
            Some(HALTED) => bail!("{}", last_line(&stderr)),
            Some(code) => bail!("ngspice child exited with status {code}: {}", last_line(&stderr)),
            None => bail!("ngspice child was killed by a signal"),
        }
        for line in stdout.lines().chain(stderr.lines()) {
            let lower = line.to_ascii_lowercase();
            if FATAL.iter().any(|word| lower.contains(word)) {
                bail!("ngspice reported {line:?}");
            }
        }

        let figures = measure::parse(&stdout, &deck.expect)?;
        let summary = |name: &str| -> Result<f64> {
            let prefix = format!("wholepad: {name} = ");
            stdout
                .lines()
                .find_map(|line| line.strip_prefix(&prefix))
                .ok_or_else(|| anyhow!("the child printed no {name}"))?
                .trim()
                .parse::<f64>()
                .with_context(|| format!("unreadable {name}"))
        };
        Ok(Outcome { figures, points: summary("points")? as usize, cpu_s: summary("cpu_s")?, cached: false })
    }

    /// Runs decks on a pool of `jobs` workers, one ngspice run each, in the order given.
    pub fn run_all(&self, decks: &[Deck], label: &str) -> Vec<Result<Outcome>> {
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
                        let result = self.run(&decks[index]);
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

fn last_line(text: &str) -> String {
    text.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("no message").to_string()
}

fn write_cache(path: &Path, deck: &Deck, outcome: &Outcome) -> Result<()> {
    std::fs::create_dir_all(path.parent().unwrap())?;
    let mut text = format!("# deck {}\n# points {}\n# cpu_s {:.3}\n", deck.name, outcome.points, outcome.cpu_s);
    for (name, value) in &outcome.figures {
        text.push_str(&format!("{name} = {value:e}\n"));
    }
    // Write beside and rename, so that a killed build leaves no half-written entry.
    let partial = path.with_extension("part");
    std::fs::write(&partial, text)?;
    std::fs::rename(&partial, path)?;
    Ok(())
}

fn read_cache(path: &Path, deck: &Deck) -> Result<Outcome> {
    let text = std::fs::read_to_string(path)?;
    let header = |name: &str| -> Result<f64> {
        let prefix = format!("# {name} ");
        text.lines()
            .find_map(|line| line.strip_prefix(&prefix))
            .ok_or_else(|| anyhow!("cache entry {} has no {name}", path.display()))?
            .trim()
            .parse::<f64>()
            .with_context(|| format!("cache entry {} has an unreadable {name}", path.display()))
    };
    let figures =
        measure::parse(&text, &deck.expect).with_context(|| format!("cache entry {} is unreadable", path.display()))?;
    Ok(Outcome { figures, points: header("points")? as usize, cpu_s: header("cpu_s")?, cached: true })
}
