use std::collections::BTreeSet;
use std::path::{Component, Path, PathBuf};

use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};

/// What the child reports about the simulator it runs.
#[derive(Clone, Debug)]
pub struct Engine {
    /// ngspice's own version lines.
    pub version: String,
    /// The libngspice file the child loads.
    pub library: PathBuf,
    /// The spinit file that libngspice reads when it starts.
    pub spinit: PathBuf,
    /// The child's protocol, `child::PROTOCOL` of the binary that ran.
    pub protocol: u32,
}

/// What every deck shares: the kit's .spiceinit, the folders it adds to ngspice's
/// sourcepath, the OSDI files it loads and the simulator.
#[derive(Clone, Debug)]
pub struct Environment {
    pub spiceinit: PathBuf,
    pub sourcepath: Vec<PathBuf>,
    pub osdi: Vec<PathBuf>,
    pub engine: Engine,
}

/// The sha256 of `bytes` in lower-case hex.
pub fn sha256_hex(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|byte| format!("{byte:02x}")).collect()
}

impl Environment {
    /// Reads the sourcepath and osdi lines of a .spiceinit, with $PDK_ROOT and $PDK expanded.
    pub fn read(spiceinit: &Path, pdk_root: &Path, pdk: &str, engine: Engine) -> Result<Environment> {
        let text =
            std::fs::read_to_string(spiceinit).with_context(|| format!("cannot read {}", spiceinit.display()))?;
        let expand = |word: &str| {
            word.trim_matches(|c| c == '\'' || c == '"')
                .replace("$PDK_ROOT", &pdk_root.display().to_string())
                .replace("$PDK", pdk)
        };
        let mut sourcepath = Vec::new();
        let mut osdi = Vec::new();
        for line in text.lines().map(str::trim) {
            if line.starts_with('*') {
                continue;
            }
            if let Some(rest) = line.strip_prefix("setcs sourcepath") {
                let list = rest
                    .split_once('(')
                    .and_then(|(_, tail)| tail.split_once(')'))
                    .map(|(list, _)| list)
                    .with_context(|| format!("unparsed sourcepath line {line:?}"))?;
                for word in list.split_whitespace().filter(|word| *word != "$sourcepath") {
                    let folder = PathBuf::from(expand(word));
                    if !sourcepath.contains(&folder) {
                        sourcepath.push(folder);
                    }
                }
            } else if let Some(rest) = line.strip_prefix("osdi") {
                let file = PathBuf::from(expand(rest.trim()));
                if !file.is_file() {
                    bail!("{} loads {}, which does not exist", spiceinit.display(), file.display());
                }
                osdi.push(file);
            }
        }
        if osdi.is_empty() {
            bail!("{} loads no OSDI model", spiceinit.display());
        }
        Ok(Environment { spiceinit: spiceinit.to_path_buf(), sourcepath, osdi, engine })
    }

    fn resolve(&self, name: &str, from: &Path) -> Result<PathBuf> {
        let name = name.trim_matches(|c| c == '\'' || c == '"');
        let candidate = Path::new(name);
        if candidate.is_absolute() {
            return if candidate.is_file() {
                Ok(candidate.to_path_buf())
            } else {
                bail!("included file {name} does not exist")
            };
        }
        let mut places = vec![from.to_path_buf()];
        places.extend(self.sourcepath.iter().cloned());
        for place in places {
            let path = normalize(&place.join(candidate));
            if path.is_file() {
                return Ok(path);
            }
        }
        bail!("included file {name} is neither beside {} nor on the sourcepath", from.display())
    }

    /// Every file that `text` includes at any depth, in the order ngspice meets them.
    pub fn includes(&self, text: &str, folder: &Path) -> Result<Vec<PathBuf>> {
        let mut found = Vec::new();
        let mut seen = BTreeSet::new();
        self.collect(text, folder, &mut found, &mut seen)?;
        Ok(found)
    }

    fn collect(&self, text: &str, folder: &Path, found: &mut Vec<PathBuf>, seen: &mut BTreeSet<PathBuf>) -> Result<()> {
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            let first = first.to_ascii_lowercase();
            let file = match first.as_str() {
                ".include" | ".inc" if words.len() >= 2 => words[1],
                ".lib" if words.len() >= 3 => words[1],
                _ => continue,
            };
            let path = self.resolve(file, folder)?;
            if seen.insert(path.clone()) {
                let inner = std::fs::read(&path).with_context(|| format!("cannot read {}", path.display()))?;
                found.push(path.clone());
                let parent = path.parent().unwrap_or(Path::new(".")).to_path_buf();
                self.collect(&String::from_utf8_lossy(&inner), &parent, found, seen)?;
            }
        }
        Ok(())
    }

    /// The cache key of a deck that will run in `folder`.
    pub fn key(&self, deck: &str, folder: &Path) -> Result<String> {
        let mut hash = Sha256::new();
        let mut add = |label: &str, bytes: &[u8]| {
            hash.update(label.as_bytes());
            hash.update((bytes.len() as u64).to_le_bytes());
            hash.update(bytes);
        };
        add("deck", deck.as_bytes());
        for path in self.includes(deck, folder)? {
            let bytes = std::fs::read(&path).with_context(|| format!("cannot read {}", path.display()))?;
            add("include", &bytes);
        }
        let spiceinit =
            std::fs::read(&self.spiceinit).with_context(|| format!("cannot read {}", self.spiceinit.display()))?;
        add("spiceinit", &spiceinit);
        for file in &self.osdi {
            add("osdi", &std::fs::read(file).with_context(|| format!("cannot read {}", file.display()))?);
        }

        // ngspice 45 prints one version text for every build, so we hash the library itself.
        let engine = &self.engine;
        add("ngspice", engine.version.as_bytes());
        let library = std::fs::read(&engine.library)
            .with_context(|| format!("cannot read the libngspice file {}", engine.library.display()))?;
        add("libngspice", &library);
        let spinit = std::fs::read(&engine.spinit)
            .with_context(|| format!("cannot read the spinit file {}", engine.spinit.display()))?;
        add("spinit", &spinit);
        add("protocol", &engine.protocol.to_le_bytes());
        Ok(hash.finalize().iter().map(|byte| format!("{byte:02x}")).collect())
    }
}

/// Removes `.` and `..` from a path without asking the file system.
pub fn normalize(path: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for part in path.components() {
        match part {
            Component::CurDir => {}
            Component::ParentDir => {
                let at_root = matches!(out.components().next_back(), None | Some(Component::ParentDir));
                if at_root {
                    out.push("..");
                } else {
                    out.pop();
                }
            }
            other => out.push(other.as_os_str()),
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    struct Files {
        folder: PathBuf,
    }

    impl Files {
        fn new(name: &str) -> Files {
            let folder = std::env::temp_dir().join(format!("wholepad-cache-{name}-{}", std::process::id()));
            let _ = std::fs::remove_dir_all(&folder);
            std::fs::create_dir_all(folder.join("models")).unwrap();
            Files { folder }
        }

        fn write(&self, name: &str, text: &str) -> PathBuf {
            let path = self.folder.join(name);
            std::fs::write(&path, text).unwrap();
            path
        }

        fn engine(&self) -> Engine {
            Engine {
                version: "ngspice-45".to_string(),
                library: self.write("libngspice.so", "shared library"),
                spinit: self.write("spinit", "alias exit quit\n"),
                protocol: 2,
            }
        }

        fn environment(&self) -> Environment {
            let spiceinit = self.write(".spiceinit", "osdi 'model.osdi'\n");
            let osdi = self.write("model.osdi", "compiled model");
            Environment {
                spiceinit,
                sourcepath: vec![self.folder.join("models")],
                osdi: vec![osdi],
                engine: self.engine(),
            }
        }
    }

    impl Drop for Files {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.folder);
        }
    }

    const DECK: &str = "* deck\n.lib corner.lib typical\n.include cell.spi\n.end\n";

    fn setup(files: &Files) -> Environment {
        files.write("models/corner.lib", ".lib typical\n.include device.lib\n.endl typical\n");
        files.write("models/device.lib", ".model d1 d is=1e-14\n");
        files.write("cell.spi", ".subckt cell a b\nD1 a b d1\n.ends\n");
        files.environment()
    }

    #[test]
    fn finds_includes_at_any_depth() {
        let files = Files::new("depth");
        let environment = setup(&files);
        let found = environment.includes(DECK, &files.folder).unwrap();
        let names: Vec<String> =
            found.iter().map(|path| path.file_name().unwrap().to_string_lossy().to_string()).collect();
        assert_eq!(names, ["corner.lib", "device.lib", "cell.spi"]);
    }

    #[test]
    fn every_input_changes_the_key() {
        let files = Files::new("key");
        let environment = setup(&files);
        let key = |environment: &Environment| environment.key(DECK, &files.folder).unwrap();
        let first = key(&environment);
        assert_eq!(first, key(&environment));

        files.write("models/device.lib", ".model d1 d is=2e-14\n");
        let nested = key(&environment);
        assert_ne!(nested, first);

        files.write(".spiceinit", "osdi 'model.osdi'\nset num_threads=1\n");
        let spiceinit = key(&environment);
        assert_ne!(spiceinit, nested);

        files.write("model.osdi", "recompiled model");
        let osdi = key(&environment);
        assert_ne!(osdi, spiceinit);

        let mut newer = environment.clone();
        newer.engine.version = "ngspice-46".to_string();
        assert_ne!(key(&newer), osdi);
        assert_ne!(environment.key(&DECK.replace("typical", "slow"), &files.folder).ok(), Some(osdi));
    }

    #[test]
    fn the_library_spinit_and_protocol_change_the_key() {
        let files = Files::new("engine");
        let environment = setup(&files);
        let key = |environment: &Environment| environment.key(DECK, &files.folder).unwrap();
        let first = key(&environment);

        files.write("libngspice.so", "shared library, rebuilt");
        let library = key(&environment);
        assert_ne!(library, first);

        files.write("spinit", "alias exit quit\nunset osdi_enabled\n");
        let spinit = key(&environment);
        assert_ne!(spinit, library);

        let mut newer = environment.clone();
        newer.engine.protocol = 3;
        assert_ne!(key(&newer), spinit);
        assert_eq!(key(&environment), spinit);
    }

    #[test]
    fn a_missing_spiceinit_library_or_spinit_fails() {
        let files = Files::new("absent");
        let environment = setup(&files);
        for name in [".spiceinit", "libngspice.so", "spinit"] {
            let mut moved = environment.clone();
            let path = files.folder.join("absent").join(name);
            match name {
                ".spiceinit" => moved.spiceinit = path.clone(),
                "spinit" => moved.engine.spinit = path.clone(),
                _ => moved.engine.library = path.clone(),
            }
            let error = format!("{:#}", moved.key(DECK, &files.folder).unwrap_err());
            assert!(error.contains(&path.display().to_string()), "{error}");
        }
    }

    #[test]
    fn a_missing_include_fails() {
        let files = Files::new("missing");
        let environment = setup(&files);
        assert!(environment.key(".include absent.spi\n", &files.folder).is_err());
    }

    #[test]
    fn reads_the_kit_spiceinit_form() {
        let files = Files::new("spiceinit");
        files.write("model.osdi", "compiled model");
        let text = format!(
            "* comment\nsetcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/models )\nosdi '{}'\n",
            files.folder.join("model.osdi").display()
        );
        let spiceinit = files.write(".spiceinit", &text);
        let environment = Environment::read(&spiceinit, Path::new("/kits"), "nokit", files.engine()).unwrap();
        assert_eq!(environment.sourcepath, vec![PathBuf::from("/kits/nokit/models")]);
        assert_eq!(environment.osdi.len(), 1);

        files.write(".spiceinit", "setcs sourcepath = ( $sourcepath\n");
        assert!(Environment::read(&spiceinit, Path::new("/kits"), "nokit", files.engine()).is_err());
    }

    #[test]
    fn normalizes_lexically() {
        assert_eq!(normalize(Path::new("build/runs/a/../../netlists/x.spi")), PathBuf::from("build/netlists/x.spi"));
        assert_eq!(normalize(Path::new("../../x")), PathBuf::from("../../x"));
    }
}
