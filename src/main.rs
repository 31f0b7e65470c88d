use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};

use wholepad::char::cells::{self, CellSpec};
use wholepad::char::library::{self, Plan, liberty_path};
use wholepad::char::netlists::{self, Netlist};
use wholepad::char::{grid, ibis, recipe};
use wholepad::check::{
    agreement, antenna, icarus, iv_recheck, kit_compare, mapping, pad_load, paths, pins, waveform_ends,
};
use wholepad::kit::{Corner, KIT, Kit};
use wholepad::limits::{LIMITS_FILE, Limits};
use wholepad::lock::BuildLock;
use wholepad::pending::{PENDING_FILE, Pending};
use wholepad::spice::runner::Runner;
use wholepad::views::{liberty, verilog};

#[derive(Parser)]
#[command(name = "wholepad", about = "Characterises the IHP SG13G2 I/O pads from the kit's netlist")]
struct Cli {
    #[command(subcommand)]
    verb: Verb,
}

#[derive(clap::Args)]
struct Common {
    /// Simulations at once; one ngspice thread each.
    #[arg(long, default_value_t = default_jobs())]
    jobs: usize,
    /// Folder of the kits.
    #[arg(long, env = "PDK_ROOT")]
    pdk_root: PathBuf,
}

#[derive(Subcommand)]
enum Verb {
    /// Characterises the cells and writes a Liberty file per corner into build/lib.
    Build {
        #[command(flatten)]
        common: Common,
    },
    /// Compares the written Liberty files with the kit's, the repaired antenna diode with
    /// the kit's card and OpenSTA's path arrivals with ngspice's, and writes reports/.
    Check {
        #[command(flatten)]
        common: Common,
    },
    /// Runs the deck recipe study and writes reports/deck-recipe.md.
    Recipe {
        #[command(flatten)]
        common: Common,
        /// Write the report again from build/recipe-outcomes.txt without running.
        #[arg(long)]
        report_only: bool,
    },
    /// Settles the table grids with between-point runs and rewrites src/grids/.
    Grids {
        #[command(flatten)]
        common: Common,
        /// Start over from the kit's own index values.
        #[arg(long)]
        from_kit: bool,
        /// Settle only this cell; may be given more than once.
        #[arg(long = "cell")]
        only: Vec<String>,
    },
    /// Runs one deck folder with libngspice; the runner starts this as a child.
    #[command(hide = true)]
    Spice { folder: PathBuf },
    /// Prints libngspice's version lines.
    #[command(hide = true)]
    NgspiceVersion,
}

fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

fn runner(kit: &Kit, jobs: usize) -> Result<Runner> {
    let binary = std::env::current_exe().context("cannot find the running wholepad binary")?;
    Runner::for_kit(kit, Path::new("build"), binary, jobs)
}

/// Writes the repaired io netlist and each cell's copy of it.
fn prepare(kit: &Kit, cells: &[&CellSpec]) -> Result<(PathBuf, BTreeMap<String, Netlist>)> {
    let build = Path::new("build");
    let (repaired, _) = netlists::write_repaired(kit, build)?;
    let mut netlists = BTreeMap::new();
    for cell in cells {
        netlists.insert(cell.name.to_string(), netlists::prepare(&repaired, build, cell.name, None)?);
    }
    Ok((repaired, netlists))
}

fn with_plan<T>(kit: &Kit, jobs: usize, work: impl FnOnce(&Plan) -> Result<T>) -> Result<T> {
    let runner = runner(kit, jobs)?;
    let (_, netlists) = prepare(kit, &characterised())?;
    let root = PathBuf::from(".");
    let plan = Plan {
        kit,
        runner: &runner,
        root: &root,
        build: &runner.build,
        netlists: &netlists,
        recipes: &recipe::ADOPTED,
    };
    work(&plan)
}

fn characterised() -> Vec<&'static CellSpec> {
    cells::CHARACTERISED.iter().collect()
}

fn build(common: Common) -> Result<()> {
    let _lock = BuildLock::take(Path::new("build"), "build")?;
    let build = Path::new("build");
    let lib = build.join("lib");
    let staging = build.join("staging/lib");

    // Clear the last build's views first, so that a failed build leaves none looking current.
    let ibis_folder = build.join("ibis");
    for folder in
        [lib.as_path(), Path::new("build/verilog"), Path::new("build/sdf"), ibis_folder.as_path(), staging.as_path()]
    {
        if folder.exists() {
            std::fs::remove_dir_all(folder).with_context(|| format!("cannot clear {}", folder.display()))?;
        }
    }

    // Inputs
    let kit = Kit::open(&common.pdk_root, KIT)?;
    let pending = Pending::read(Path::new(PENDING_FILE))?;
    let corners = library::check_inputs(&kit, &pending, Path::new("."))?;

    let mut failures = Vec::new();
    with_plan(&kit, common.jobs, |plan| {
        let cells = characterised();
        let waveforms = plan.driver_waveforms(&corners.iter().collect::<Vec<_>>());
        for corner in &corners {
            let built = plan.corner(corner, &cells, &waveforms[&corner.name])?;
            println!(
                "{}: {} of {} cells written, {} runs, {:.0} s of ngspice CPU",
                built.corner,
                built.cells.len(),
                cells.len(),
                built.runs,
                built.cpu_s
            );
            if let Some(library) = &built.library {
                let path = liberty_path(&build.join("staging"), &corner.name);
                std::fs::create_dir_all(&staging).with_context(|| format!("cannot create {}", staging.display()))?;
                std::fs::write(&path, liberty::write(library))
                    .with_context(|| format!("cannot write {}", path.display()))?;
            }
            failures.extend(built.failures);
        }
        Ok(())
    })?;

    let unbuilt: Vec<String> = kit
        .corners
        .iter()
        .filter(|corner| !corners.iter().any(|built| built.name == corner.name))
        .map(|corner| corner.name.clone())
        .collect();
    liberty::publish(&staging, &lib, &failures, &unbuilt, &pending)?;
    verilog::write_models(&liberty_path(build, verilog::CORNER), Path::new("build/verilog"))?;
    let built: Vec<&Corner> = corners.iter().collect();
    wholepad::views::sdf::write_corners(build, Path::new("."), &built)?;

    // IBIS
    let done = with_plan(&kit, common.jobs, ibis::characterise)?;
    println!(
        "IBIS: {} DC sweeps, {} pad charge decks and {} waveform transients, {} not in the cache, {:.0} s of ngspice CPU",
        done.iv_sweeps + done.transfer_sweeps,
        done.charges,
        done.waveform_runs,
        done.fresh,
        done.cpu_s
    );
    let path = wholepad::views::ibis::path(build);
    let text = wholepad::views::ibis::write(&done.file)?;
    std::fs::create_dir_all(&ibis_folder).with_context(|| format!("cannot create {}", ibis_folder.display()))?;
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    let report = Path::new("reports/ibis.md");
    std::fs::write(report, ibis::report(&done)?).with_context(|| format!("cannot write {}", report.display()))
}

fn check(common: Common) -> Result<()> {
    let _lock = BuildLock::take(Path::new("build"), "check")?;
    let kit = Kit::open(&common.pdk_root, KIT)?;
    let limits = Limits::read(Path::new(LIMITS_FILE))?;
    let pending = Pending::read(Path::new(PENDING_FILE))?;
    let corners = recipe::corners();
    if corners.is_empty() {
        bail!("no corner is built, so there is nothing to check");
    }

    // Kit comparison
    let mut ours = Vec::new();
    let mut theirs = Vec::new();
    let mut mapping_libraries = Vec::new();
    for name in &corners {
        let corner = kit.corner(name)?;
        let path = liberty_path(Path::new("build"), name);
        if !path.is_file() {
            bail!("{} is missing; run the build first", path.display());
        }
        let written = wholepad::check::library_cells(&path, name, &pending)?;
        let names: Vec<&str> = written.iter().map(String::as_str).collect();
        ours.push((name.to_string(), kit_compare::read_ours(&path, &names)?));
        mapping_libraries.push(mapping::Library {
            corner: name.to_string(),
            liberty: path.clone(),
            cells: written.clone(),
        });
        theirs.push((name.to_string(), wholepad::kit::liberty::read_tables(&corner.liberty, &names)?));
    }
    let pins = pins::compare_corners(&kit, &corners, Path::new("build"))?;
    let comparison = kit_compare::run(&ours, &theirs, &pins, Path::new("."), limits.reference_plain_pct);

    // Yosys mapping
    let mapped = mapping::run(
        &mapping_libraries,
        Path::new("tests/cases/mapping"),
        Path::new("build/mapping"),
        Path::new("reports/mapping.md"),
    );

    // Antenna diode repair
    let repair = runner(&kit, common.jobs)
        .and_then(|runner| antenna::run(&kit, &runner, Path::new("."), Path::new("reports/antenna-repair.md")));

    // Timed paths
    let libraries: Vec<_> =
        corners.iter().map(|name| (name.to_string(), liberty_path(Path::new("build"), name))).collect();
    let timed = runner(&kit, common.jobs)
        .and_then(|runner| paths::run(&kit, &runner, Path::new("."), &libraries, Path::new("reports/timed-paths.md")));

    // Arc agreement
    let agreement =
        agreement::run(Path::new("."), Path::new("build"), &libraries, Path::new("reports/arc-agreement.md"));

    // Icarus timing
    let simulated = icarus::run(Path::new("."), Path::new("build"), &corners, Path::new("reports/icarus.md"));

    // Pad load
    let padded = with_plan(&kit, common.jobs, |plan| {
        pad_load::run(plan, limits.arc, &libraries, Path::new("reports/pad-load.md"))
    });

    // I-V recheck
    let ibis_file = wholepad::views::ibis::path(Path::new("build"));
    let rechecked = std::fs::read_to_string(&ibis_file)
        .with_context(|| format!("cannot read {}; run the build first", ibis_file.display()))
        .and_then(|text| wholepad::views::ibis::read(&text).with_context(|| format!("in {}", ibis_file.display())))
        .and_then(|file| {
            let runner = runner(&kit, common.jobs)?;
            iv_recheck::run(&kit, &runner, Path::new("."), &file, Path::new("reports/iv-recheck.md"))
        });

    // Waveform ends
    let ends = std::fs::read_to_string(&ibis_file)
        .with_context(|| format!("cannot read {}; run the build first", ibis_file.display()))
        .and_then(|text| wholepad::views::ibis::read(&text).with_context(|| format!("in {}", ibis_file.display())))
        .and_then(|file| waveform_ends::run(&file, Path::new("reports/waveform-ends.md")));

    let results = [comparison, mapped, repair, timed, agreement, simulated, padded, rechecked, ends];
    if results.iter().all(Result::is_ok) {
        return Ok(());
    }
    for error in results.into_iter().filter_map(Result::err) {
        eprintln!("{error:#}");
    }
    bail!("a check failed")
}

fn study(common: Common, report_only: bool) -> Result<()> {
    let _lock = BuildLock::take(Path::new("build"), "recipe")?;
    let kit = Kit::open(&common.pdk_root, KIT)?;
    let outcomes = Path::new("build/recipe-outcomes.txt");
    let report = Path::new("reports/deck-recipe.md");
    if report_only {
        return recipe::report_again(&kit, outcomes, report);
    }
    let runner = runner(&kit, common.jobs)?;
    let cells = characterised();
    let (repaired, netlists) = prepare(&kit, &cells)?;
    for cell in &cells {
        for arc in cell.arcs {
            grid::read(Path::new("."), cell, arc)?;
        }
    }
    recipe::study(&kit, &runner, Path::new("."), &netlists, &repaired, outcomes, report)
}

fn grids(common: Common, from_kit: bool, only: Vec<String>) -> Result<()> {
    let _lock = BuildLock::take(Path::new("build"), "grids")?;
    let kit = Kit::open(&common.pdk_root, KIT)?;
    let limits = Limits::read(Path::new(LIMITS_FILE))?;
    let root = PathBuf::from(".");
    let mut cells = characterised();
    if let Some(unknown) = only.iter().find(|name| !cells.iter().any(|cell| cell.name == name.as_str())) {
        bail!("{unknown} is not a characterised cell");
    }
    if !only.is_empty() {
        cells.retain(|cell| only.iter().any(|name| name == cell.name));
    }
    if from_kit {
        for cell in &cells {
            for arc in cell.arcs {
                let mut found: Option<grid::Grid> = None;
                for corner in &kit.corners {
                    let tables = wholepad::kit::liberty::read_tables(&corner.liberty, &[cell.name])?;
                    let table = tables
                        .iter()
                        .find(|table| {
                            table.pin == arc.output
                                && table.related_pin == arc.input
                                && table.timing_type == arc.timing_type.liberty()
                        })
                        .with_context(|| {
                            format!("{} has no {}->{} table at {}", cell.name, arc.input, arc.output, corner.name)
                        })?;
                    let grid =
                        grid::Grid { index_1: table.table.index_1.clone(), index_2: table.table.index_2.clone() };
                    match &found {
                        Some(first) if *first != grid => bail!("the kit's {} grids differ between corners", cell.name),
                        _ => found = Some(grid),
                    }
                }
                let grid = found.context("the kit has no corners")?;
                let comment = format!("{} {}->{}: the kit's index values", cell.name, arc.input, arc.output);
                let path = grid::path(&root, cell, arc);
                let folder = path.parent().unwrap();
                std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
                std::fs::write(&path, grid.text(&comment))
                    .with_context(|| format!("cannot write {}", path.display()))?;
            }
        }
        return Ok(());
    }
    let corners = recipe::corners().into_iter().map(|name| kit.corner(name)).collect::<Result<Vec<_>>>()?;
    if corners.is_empty() {
        bail!("the recipe study adopted no corner, so there is no grid to settle");
    }
    let command = std::iter::once("cargo run --release -- grids".to_string())
        .chain(only.iter().map(|name| format!("--cell {name}")))
        .collect::<Vec<_>>()
        .join(" ");
    with_plan(&kit, common.jobs, |plan| {
        wholepad::char::settle::all(plan, limits.arc, &cells, &corners, &command, Path::new("reports/grids.md"))
    })
}

fn main() -> Result<()> {
    match Cli::parse().verb {
        Verb::Build { common } => build(common),
        Verb::Check { common } => check(common),
        Verb::Recipe { common, report_only } => study(common, report_only),
        Verb::Grids { common, from_kit, only } => grids(common, from_kit, only),
        Verb::Spice { folder } => wholepad::spice::child::run_folder(&folder),
        Verb::NgspiceVersion => wholepad::spice::child::print_version(),
    }
}
