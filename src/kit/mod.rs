use std::ops::RangeInclusive;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

mod expression;
pub mod lef;
pub mod liberty;
mod models;
pub mod netlist;
pub mod repair;
mod scan;

pub const KIT: &str = "ihp-sg13g2";

/// The kit's stdcell netlist, in a folder that the kit's .spiceinit puts on ngspice's
/// sourcepath.
pub const STDCELL_NETLIST: &str = "sg13g2_stdcell.spice";

/// In C. A corner outside this range is marked as extrapolated.
pub const TEMPERATURE_RANGE: RangeInclusive<f64> = -40.0..=125.0;

pub struct Kit {
    pub pdk_root: PathBuf,
    pub root: PathBuf,
    pub io_netlist: PathBuf,
    pub spiceinit: PathBuf,
    pub models: PathBuf,
    pub lef: PathBuf,
    pub stdcell_netlist: PathBuf,
    /// The folder of the kit's stdcell Liberty files, one for each corner.
    pub stdcell_liberty: PathBuf,
    pub corners: Vec<Corner>,
}

impl Kit {
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit> {
        let root = pdk_root.join(name);
        if name != KIT {
            bail!("{}: wholepad reads only the {KIT} kit, not {name}", root.display());
        }
        if !root.is_dir() {
            bail!("{}: kit folder not found", root.display());
        }

        let io = root.join("libs.ref/sg13g2_io");
        let ngspice = root.join("libs.tech/ngspice");
        let stdcell = root.join("libs.ref/sg13g2_stdcell");
        let mut kit = Kit {
            pdk_root: pdk_root.to_path_buf(),
            io_netlist: io.join("spice/sg13g2_io.spi"),
            spiceinit: ngspice.join(".spiceinit"),
            models: ngspice.join("models"),
            lef: io.join("lef/sg13g2_io.lef"),
            stdcell_netlist: stdcell.join("spice").join(STDCELL_NETLIST),
            stdcell_liberty: stdcell.join("lib"),
            root,
            corners: Vec::new(),
        };

        // Kit files
        for file in [&kit.io_netlist, &kit.spiceinit, &kit.lef] {
            std::fs::read(file).with_context(|| format!("cannot read {}", file.display()))?;
        }
        if !kit.models.is_dir() {
            bail!("{}: model folder not found", kit.models.display());
        }

        // Corners
        let folder = io.join("lib");
        let mut files = Vec::new();
        for entry in std::fs::read_dir(&folder).with_context(|| format!("cannot list {}", folder.display()))? {
            let path = entry.with_context(|| format!("cannot list {}", folder.display()))?.path();
            let Some(file) = path.file_name().and_then(|name| name.to_str()) else { continue };
            if file.starts_with("sg13g2_io_") && file.ends_with(".lib") && file != "sg13g2_io_dummy.lib" {
                files.push(path);
            }
        }
        if files.is_empty() {
            bail!("{}: no io Liberty files", folder.display());
        }
        for file in &files {
            kit.corners.push(liberty::corner_of(file, &kit.models)?);
        }
        kit.corners.sort_by(|a, b| a.name.cmp(&b.name));

        check_headers(&kit.corners)?;
        Ok(kit)
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        match self.corners.iter().find(|corner| corner.name == name) {
            Some(corner) => Ok(corner),
            None => {
                let known: Vec<&str> = self.corners.iter().map(|corner| corner.name.as_str()).collect();
                bail!("{}: no io corner {name}, the kit has {}", self.root.display(), known.join(", "))
            }
        }
    }

    /// The kit's stdcell Liberty file of an io corner, whose header must agree with it.
    pub fn stdcell_liberty(&self, corner: &Corner) -> Result<PathBuf> {
        liberty::stdcell_liberty(&self.stdcell_liberty, corner)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Process {
    Typ,
    Slow,
    Fast,
}

impl Process {
    pub fn name(self) -> &'static str {
        match self {
            Process::Typ => "typ",
            Process::Slow => "slow",
            Process::Fast => "fast",
        }
    }

    pub fn signoff(self) -> &'static str {
        match self {
            Process::Typ => "tt",
            Process::Slow => "ss",
            Process::Fast => "ff",
        }
    }

    pub fn sections(self) -> Sections {
        let (mos, res, dio) = match self {
            Process::Typ => ("mos_tt", "res_typ", "dio_tt"),
            Process::Slow => ("mos_ss", "res_wcs", "dio_ss"),
            Process::Fast => ("mos_ff", "res_bcs", "dio_ff"),
        };
        Sections { mos: mos.to_string(), res: res.to_string(), dio: dio.to_string() }
    }

    fn from_name(name: &str) -> Option<Process> {
        [Process::Typ, Process::Slow, Process::Fast].into_iter().find(|process| process.name() == name)
    }
}

#[derive(Clone, Debug)]
pub struct Sections {
    pub mos: String,
    pub res: String,
    pub dio: String,
}

#[derive(Clone, Debug)]
pub struct Corner {
    /// The library name without its sg13g2_io_ prefix, e.g. typ_1p2V_3p3V_25C.
    pub name: String,
    pub library: String,
    pub liberty: PathBuf,
    pub process: Process,
    pub vdd: f64,
    pub iovdd: f64,
    pub temperature: f64,
    pub extrapolated: bool,
    pub sections: Sections,
    pub header: liberty::Header,
}

/// Every corner's header must give the same units, thresholds and slew derate.
fn check_headers(corners: &[Corner]) -> Result<()> {
    let Some((first, others)) = corners.split_first() else { return Ok(()) };
    for corner in others {
        for ((name, ours), (_, theirs)) in first.header.shared().into_iter().zip(corner.header.shared()) {
            if ours != theirs {
                bail!(
                    "kit headers disagree on {name}: {} gives {ours} and {} gives {theirs}",
                    first.liberty.display(),
                    corner.liberty.display()
                );
            }
        }
    }
    Ok(())
}

pub fn extrapolated(temperature: f64) -> bool {
    !TEMPERATURE_RANGE.contains(&temperature)
}

/// The sentence that every view of an extrapolated corner carries.
pub fn extrapolation(corner: &Corner) -> Option<String> {
    corner.extrapolated.then(|| {
        format!(
            "The temperature {} C lies outside {} to {} C and is extrapolated.",
            corner.temperature,
            TEMPERATURE_RANGE.start(),
            TEMPERATURE_RANGE.end()
        )
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    pub(super) fn pdk_root() -> PathBuf {
        let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set"));
        assert!(root.join(KIT).is_dir(), "the kit is not installed at {}", root.join(KIT).display());
        root
    }

    #[test]
    fn kit_opens_with_six_corners() {
        let kit = Kit::open(&pdk_root(), KIT).unwrap();
        let names: Vec<&str> = kit.corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(
            names,
            [
                "fast_1p32V_3p6V_m40C",
                "fast_1p65V_3p6V_m40C",
                "slow_1p08V_3p0V_125C",
                "slow_1p35V_3p0V_125C",
                "typ_1p2V_3p3V_25C",
                "typ_1p5V_3p3V_25C"
            ]
        );

        let slow = kit.corner("slow_1p08V_3p0V_125C").unwrap();
        assert_eq!((slow.process, slow.vdd, slow.iovdd, slow.temperature), (Process::Slow, 1.08, 3.0, 125.0));
        assert_eq!(slow.sections.res, "res_wcs");
        assert!(!slow.extrapolated);
        assert!(kit.corner("typ_1p8V_3p3V_25C").is_err());
    }

    #[test]
    fn unknown_kit_names_its_path() {
        let root = pdk_root();
        let error = Kit::open(&root, "nokit").err().unwrap().to_string();
        assert!(error.contains(&root.join("nokit").display().to_string()), "{error}");
    }

    #[test]
    fn temperatures_past_the_range_are_extrapolated() {
        assert!(extrapolated(-40.1));
        assert!(extrapolated(125.1));
        assert!(!extrapolated(-40.0));
        assert!(!extrapolated(125.0));
    }
}
