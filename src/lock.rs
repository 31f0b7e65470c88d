use std::fs::File;
use std::io::Write;
use std::os::fd::AsRawFd;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

/// The kernel drops the lock when the process ends, however it ends, so a killed run
/// leaves no stale lock.
pub struct BuildLock {
    _file: File,
    pub path: PathBuf,
}

impl BuildLock {
    pub fn take(build: &Path, verb: &str) -> Result<BuildLock> {
        std::fs::create_dir_all(build).with_context(|| format!("cannot create {}", build.display()))?;
        let path = build.join("wholepad.lock");
        let mut file = std::fs::OpenOptions::new()
            .read(true)
            .write(true)
            .create(true)
            .truncate(false)
            .open(&path)
            .with_context(|| format!("cannot open {}", path.display()))?;
        let status = unsafe { libc::flock(file.as_raw_fd(), libc::LOCK_EX | libc::LOCK_NB) };
        if status != 0 {
            let error = std::io::Error::last_os_error();
            if error.raw_os_error() == Some(libc::EWOULDBLOCK) {
                let holder = std::fs::read_to_string(&path)
                    .unwrap_or_else(|error| format!("cannot read {}: {error}", path.display()));
                bail!(
                    "another wholepad run is writing into {} ({}); wait for it to end, or run in another checkout",
                    build.display(),
                    holder.trim()
                );
            }
            return Err(error).with_context(|| format!("cannot lock {}", path.display()));
        }
        file.set_len(0).with_context(|| format!("cannot write {}", path.display()))?;
        write!(file, "{verb}, process {}", std::process::id())
            .with_context(|| format!("cannot write {}", path.display()))?;
        Ok(BuildLock { _file: file, path })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_second_run_is_refused_until_the_first_ends() {
        let build = std::env::temp_dir().join(format!("wholepad-lock-{}", std::process::id()));
        let first = BuildLock::take(&build, "build").unwrap();
        let error = format!("{:#}", BuildLock::take(&build, "check").err().unwrap());
        assert!(error.contains("another wholepad run") && error.contains("build, process"), "{error}");
        drop(first);
        BuildLock::take(&build, "check").unwrap();
        std::fs::remove_dir_all(build).unwrap();
    }
}
