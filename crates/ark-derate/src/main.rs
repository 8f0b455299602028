use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};

use characterise::view::{Made, Provenance};
use characterise::config::{ArcSet, Modes, Sample};
use characterise::flow::{characterise_sample, read_node, write_node, Setup};
use characterise::pad::{Node, Pad};

mod aged;
mod aged_check;
mod derate;
mod extract;
mod held_out;
mod kit_sense;
mod node_diff;
mod point_check;
mod reduction;
mod sense_check;
mod signoff_config;

const DEFAULT_SAMPLE: &str = include_str!("../../../config/ci_sample.toml");
const DEFAULT_MODES: &str = include_str!("../../../config/gpiov2_modes.toml");
const DEFAULT_ARCS: &str = include_str!("../../../config/arcs.toml");
const DEFAULT_GRID: &str = include_str!("../../../config/grid_default.toml");
pub const CELL: &str = "sky130_fd_io__top_gpiov2";

#[derive(Parser)]
#[command(name = "ark-derate", version, about = "Liberty views of the sky130 GPIO pad from our own ngspice runs")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Prepare the netlist, characterise the sample node and write its view; with --held-out,
    /// derate the held-out views in the same pool of workers.
    Run {
        /// Netlist to characterise: the kit's extracted layout, or the plain schematic for a quick run
        #[arg(long, value_enum, default_value = "extracted")]
        netlist: NetlistKind,
        /// Sample node, slews, loads and grids; the embedded config/ci_sample.toml by default
        #[arg(long)]
        sample: Option<PathBuf>,
        /// Arc set; the embedded config/arcs.toml by default
        #[arg(long)]
        arcs: Option<PathBuf>,
        /// Mode table of the pad's pins; the embedded config/gpiov2_modes.toml by default
        #[arg(long)]
        modes: Option<PathBuf>,
        /// Held-out views to derate beside the sample node, such as tests/cases/held_out.toml
        #[arg(long)]
        held_out: Option<PathBuf>,
        /// Worker threads, each running one single-threaded ngspice process
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Workers that the held-out views keep once the sample's view is written, when a
        /// signoff run starts on that view then (as in CI); all of --jobs by default
        #[arg(long)]
        jobs_after_view: Option<usize>,
        /// Build folder for netlists, runs, the grid store and views
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Derate the held-out views alone, without the sample node.
    HeldOut {
        /// Held-out views
        #[arg(long, default_value = "tests/cases/held_out.toml")]
        held_out: PathBuf,
        /// ngspice's trtol at every view's nodes and timing types instead of the file's, for measuring its effect
        #[arg(long)]
        trtol: Option<f64>,
        /// Mode table of the pad's pins; the embedded config/gpiov2_modes.toml by default
        #[arg(long)]
        modes: Option<PathBuf>,
        /// Worker threads, each running one single-threaded ngspice process
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Build folder for netlists, runs, the grid store and views
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Run each check point of the held-out views directly at the view's own point, against
    /// the tables that `derate` computed for it, written into the view or not (5 percent or 2 ps).
    HeldOutCheck {
        /// Held-out views and their check points
        #[arg(long, default_value = "tests/cases/held_out.toml")]
        held_out: PathBuf,
        /// Mode table of the pad's pins; the embedded config/gpiov2_modes.toml by default
        #[arg(long)]
        modes: Option<PathBuf>,
        /// Worker threads, each running one single-threaded ngspice process
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Build folder that the held-out views were written to
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// The aged-shift and aged-not-faster checks of each aged held-out view: its OUT to PAD
    /// delays at least 5 percent above those of a fresh view derated to the same point (age 0)
    /// from the same store, and no OUT or OE_N to PAD delay below the fresh one. Runs no
    /// simulation: a fresh node missing from the store fails.
    AgedCheck {
        /// Held-out views
        #[arg(long, default_value = "tests/cases/held_out.toml")]
        held_out: PathBuf,
        /// Also run OUT to PAD directly at this index point (SLEW:LOAD, ns and pF) at the
        /// view's point, on the fresh netlist and on the aged one, and hold the derated shift
        /// of each edge within a factor of 1.5 of the direct one, of the same sign
        #[arg(long)]
        direct: Option<String>,
        /// Mode table of the pad's pins; the embedded config/gpiov2_modes.toml by default
        #[arg(long)]
        modes: Option<PathBuf>,
        /// Worker threads of the direct runs
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Build folder that the held-out views were written to
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Age the pad's netlist for a view's corner: stress runs at the ageing input's mission
    /// profile, the duty-weighted stress of every transistor, and the netlist with one DC
    /// source in series with every gate whose shift is above 0, written to
    /// build/netlist/{corner}.sp with a report beside it.
    Age {
        /// Ageing input file, such as tests/cases/ageing/ci.toml
        #[arg(long)]
        input: PathBuf,
        /// Age (years)
        #[arg(long, allow_negative_numbers = true)]
        age: f64,
        /// signoff's corner name of the view that the netlist serves
        #[arg(long)]
        corner: String,
        /// Netlist to age: the plain schematic (CI's derated views) or the extracted layout
        #[arg(long, value_enum, default_value = "schematic")]
        netlist: NetlistKind,
        /// Mode table of the pad's pins; the embedded config/gpiov2_modes.toml by default
        #[arg(long)]
        modes: Option<PathBuf>,
        /// Build folder for netlists and the stress runs
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// The temperature sense check of each held-out view that has one: the temperature report
    /// over the grid store's nodes of its supply pair, with its plot, under build/sense/, against
    /// one point of an arc run directly at each temperature outside the store.
    SenseCheck {
        /// Held-out views and their sense checks
        #[arg(long, default_value = "tests/cases/held_out.toml")]
        held_out: PathBuf,
        /// Mode table of the pad's pins; the embedded config/gpiov2_modes.toml by default
        #[arg(long)]
        modes: Option<PathBuf>,
        /// Worker threads, each running one single-threaded ngspice process
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Build folder that the held-out views and their nodes were written to
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// The temperature report over a grid store: the sense of each arc's delay with temperature
    /// in every interval, by load half, at each supply pair and age, as Markdown with a plot.
    SenseReport {
        /// Process folder of a grid store, such as build/grid/tt
        #[arg(long)]
        store: PathBuf,
        /// Only nodes characterised on this netlist (by its contents); needed when the store
        /// holds nodes of more than one
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// Only this core supply (V)
        #[arg(long, allow_negative_numbers = true)]
        core: Option<f64>,
        /// Only this I/O supply (V)
        #[arg(long, allow_negative_numbers = true)]
        io: Option<f64>,
        /// Only this age (years)
        #[arg(long, allow_negative_numbers = true)]
        age: Option<f64>,
        /// Markdown report to write
        #[arg(short, long)]
        output: PathBuf,
        /// PNG plot of delay against temperature to write
        #[arg(long)]
        plot: Option<PathBuf>,
    },
    /// Our temperature sense beside the kit's: our views at two temperatures against the kit's
    /// libraries at the same two, by table half, with a pending row for each disagreement where
    /// the kit moves by more than 2 percent.
    KitSense {
        /// Our view at the colder temperature
        #[arg(long)]
        ours_cold: PathBuf,
        /// Our view at the hotter temperature
        #[arg(long)]
        ours_hot: PathBuf,
        /// The kit's library at the colder temperature
        #[arg(long)]
        kit_cold: PathBuf,
        /// The kit's library at the hotter temperature
        #[arg(long)]
        kit_hot: PathBuf,
        /// Name of the supply pair in the pending rows, such as ss_1v60_1v65
        #[arg(long)]
        corner: String,
        /// Run named in the pending rows
        #[arg(long)]
        run: String,
        /// Markdown report to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Two grid-store folders of the same nodes side by side (such as two trtol values): the
    /// largest relative difference of each arc kind and of the capacitances.
    NodeDiff {
        /// Store folder of the reference, such as build/grid/tt
        first: PathBuf,
        /// Store folder compared with it
        second: PathBuf,
    },
    /// Extract the kit's pad layout with Magic, reduce it exactly and match it against the kit schematic in netgen.
    Extract {
        /// Known differences and supply pieces; the embedded config/extraction.toml by default
        #[arg(long)]
        config: Option<PathBuf>,
        /// Build folder for netlists, runs, the grid store and views
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Run Magic again even when its key is unchanged
        #[arg(long)]
        force: bool,
        /// Instead of running Magic, read its netlist with wire resistance on some nets from this
        /// file (scripts/magic/extract_rc.tcl), match it with the wire resistors shorted and write
        /// gpiov2_extracted_rc.sp
        #[arg(long)]
        rc_from: Option<PathBuf>,
    },
    /// The reduced extraction against the full one at tight numerics, and one point timed on three netlists.
    ReduceCheck {
        /// Worker threads, each running one single-threaded ngspice process
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Build folder for netlists, runs, the grid store and views
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Write the prepared, flattened pad netlist.
    Prepare {
        /// File to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Characterise one node and write its tables to the grid store.
    Characterise {
        /// Netlist to characterise: the kit's extracted layout, or the plain schematic for a quick run
        #[arg(long, value_enum, default_value = "extracted")]
        netlist: NetlistKind,
        /// Sample node, slews, loads and grids
        #[arg(long)]
        sample: PathBuf,
        /// Arc set to characterise
        #[arg(long)]
        arcs: PathBuf,
        /// Mode table of the pad's pins
        #[arg(long, default_value = "config/gpiov2_modes.toml")]
        modes: PathBuf,
        /// Worker threads, each running one single-threaded ngspice process
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Build folder for netlists, runs, the grid store and views
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Write the Liberty view of one node of the grid store.
    View {
        /// Node tables (JSON) from the grid store
        #[arg(long)]
        node: PathBuf,
        /// Netlist the node was characterised on, named in the view
        #[arg(long, value_enum, default_value = "extracted")]
        netlist: NetlistKind,
        /// Library name of the view
        #[arg(long)]
        name: String,
        /// Mode table of the pad's pins
        #[arg(long, default_value = "config/gpiov2_modes.toml")]
        modes: PathBuf,
        /// File to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Our tables against the kit's: median relative error per table kind.
    Compare {
        /// Kit Liberty file to compare with
        #[arg(long)]
        kit: PathBuf,
        /// Our Liberty view
        ours: PathBuf,
        /// Kit-median bounds
        #[arg(long, default_value = "config/kit_median.toml")]
        bounds: PathBuf,
        /// Also write the report as JSON to this file
        #[arg(long)]
        json: Option<PathBuf>,
    },
    /// Write signoff's configuration from the mode table and the views.
    SignoffConfig {
        /// Mode table of the pad's pins
        #[arg(long, default_value = "config/gpiov2_modes.toml")]
        modes: PathBuf,
        /// Views that signoff judges in each configuration, with its faults and committed samples
        #[arg(long, default_value = "config/signoff_views.toml")]
        views: PathBuf,
        /// Configuration to write (its `name`); its views must be there, within its step_ns
        #[arg(long)]
        name: String,
        /// File to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// OpenSTA's delays from buf_4's input to PAD and on to IN against one ngspice run of the same path.
    TimedPath {
        /// Liberty view to check
        #[arg(long)]
        view: PathBuf,
        /// Flat pad netlist that the direct runs simulate
        #[arg(long)]
        netlist: PathBuf,
        /// Folder for the runs and logs
        #[arg(long, default_value = "build/timed_path")]
        work: PathBuf,
        /// Endpoints to judge: PAD, IN or both (repeat the option or separate with commas)
        #[arg(long = "to", value_delimiter = ',', default_values = ["PAD", "IN"])]
        to: Vec<check::timed_path::Endpoint>,
        /// Also write the report as JSON to this file
        #[arg(long)]
        json: Option<PathBuf>,
    },
    /// Points of the view's OUT to PAD tables against direct ngspice runs (5 percent or 2 ps).
    PointCheck {
        /// Liberty view to check
        #[arg(long)]
        view: PathBuf,
        /// Flat pad netlist that the direct runs simulate
        #[arg(long)]
        netlist: PathBuf,
        /// SLEW:LOAD in library units (repeat for more)
        #[arg(long = "point", required = true)]
        points: Vec<String>,
        /// RELATED:PIN:TIMING_TYPE of the arc, such as OE_N:PAD:three_state_disable; the first arc by default
        #[arg(long)]
        arc: Option<String>,
        /// Core supply of the direct runs (V); the embedded sample's by default
        #[arg(long, allow_negative_numbers = true)]
        core: Option<f64>,
        /// I/O supply of the direct runs (V); the embedded sample's by default
        #[arg(long, allow_negative_numbers = true)]
        io: Option<f64>,
        /// Temperature of the direct runs (C); the embedded sample's by default
        #[arg(long, allow_negative_numbers = true)]
        temp: Option<f64>,
        /// Build folder for netlists, runs, the grid store and views
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// One ngspice process walking two nodes against one fresh process per node (0.1 percent).
    WalkCheck {
        /// Worker threads, each running one single-threaded ngspice process
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Build folder for netlists, runs, the grid store and views
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Read Liberty files in OpenSTA; any warning or error fails.
    StaRead {
        /// Liberty files to read
        libraries: Vec<PathBuf>,
        /// OpenSTA script
        #[arg(long, default_value = "scripts/sta/read_view.tcl")]
        script: PathBuf,
    },
    /// Yosys maps a small design around the pad with the kit's hd cells and the view.
    YosysMap {
        /// Pad view to read with read_liberty -lib
        #[arg(long)]
        view: PathBuf,
        /// Yosys script
        #[arg(long, default_value = "scripts/yosys/pad_map.tcl")]
        script: PathBuf,
        /// Top design that instantiates the pad
        #[arg(long, default_value = "tests/cases/yosys/pad_top.v")]
        verilog: PathBuf,
        /// Folder for the Yosys log
        #[arg(long, default_value = "build/yosys_map")]
        work: PathBuf,
    },
    /// OpenSTA writes an SDF of the timed-path design and a fresh OpenSTA reads it back.
    SdfCheck {
        /// Pad view
        #[arg(long)]
        view: PathBuf,
        /// Folder for the SDF and the OpenSTA logs
        #[arg(long, default_value = "build/sdf")]
        work: PathBuf,
        /// Pending list whose ark:sdf:unannotated: rows name the arcs that OpenSTA's SDF write and read lose
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Check the pending list: every row has a key and a reason, no accuracy gate stands on it,
    /// every tool: row names a run of the results, and no written view or committed sample
    /// holds an arc that a row lists as left out.
    PendingCheck {
        /// Pending list to check
        path: PathBuf,
        /// Results whose Runs table names the runs
        #[arg(long, default_value = "doc/results.md")]
        results: PathBuf,
        /// Folders of committed samples and written views, each read when it exists
        #[arg(long, default_values = ["doc/samples", "build/views"])]
        views: Vec<PathBuf>,
    },
    /// A view at a target point, rebuilt entry by entry from the bracketing nodes of a grid.
    Derate {
        /// Process corner (tt, ss or ff); never interpolated
        #[arg(long, default_value = "tt")]
        process: String,
        /// Core supply of the target (V)
        #[arg(long, allow_negative_numbers = true)]
        core: f64,
        /// I/O supply of the target (V)
        #[arg(long, allow_negative_numbers = true)]
        io: f64,
        /// Temperature of the target (C)
        #[arg(long, allow_negative_numbers = true)]
        temp: f64,
        /// Age of the target (years)
        #[arg(long, default_value_t = 0.0, allow_negative_numbers = true)]
        age: f64,
        /// Grid definition; the embedded config/grid_default.toml by default
        #[arg(long)]
        grid: Option<PathBuf>,
        /// Netlist the nodes are characterised on, which sets the cost of a point
        #[arg(long, value_enum, default_value = "extracted")]
        netlist: NetlistKind,
        /// Sample whose arcs, slews and loads each node gets; the embedded config/ci_sample.toml by default
        #[arg(long)]
        sample: Option<PathBuf>,
        /// Arc set; the embedded config/arcs.toml by default
        #[arg(long)]
        arcs: Option<PathBuf>,
        /// Print the nodes, points and core-hours, and run nothing
        #[arg(long)]
        plan: bool,
        /// Hot-carrier ageing input (such as tests/cases/ageing/held_out.toml), which a stencil
        /// with nodes above age 0 needs: their netlists and the view's own aged netlist are
        /// aged with it first, and age is interpolated in t^n with its nfet_g5v0d10v5 exponent
        #[arg(long)]
        ageing: Option<PathBuf>,
        /// Mode table of the pad's pins; the embedded config/gpiov2_modes.toml by default
        #[arg(long)]
        modes: Option<PathBuf>,
        /// Worker threads, each running one single-threaded ngspice process
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Build folder for netlists, runs, the grid store and views
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Liberty tools.
    Lib {
        #[command(subcommand)]
        command: LibCommand,
    },
}

#[derive(Subcommand)]
enum LibCommand {
    /// Parse and write.
    Fmt {
        /// Liberty file to read
        input: PathBuf,
        /// File to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Parse, write, parse again and compare groups and values; exit 1 on any difference.
    Roundtrip {
        /// Liberty files to check
        #[arg(required = true)]
        inputs: Vec<PathBuf>,
    },
    /// Keep only the named cells, pins and arcs.
    Subset {
        /// Liberty file to read
        input: PathBuf,
        /// Cell to keep (repeat for more)
        #[arg(long, required = true)]
        cell: Vec<String>,
        /// Pin or bus to keep; pins it refers to stay without their timing (repeat for more)
        #[arg(long)]
        pin: Vec<String>,
        /// Timing group to keep, as FROM:TO:TYPE:WHEN with * for any field (repeat for more)
        #[arg(long)]
        arc: Vec<String>,
        /// File to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Join the cells and arcs of two libraries, refusing clashes unless told which side wins.
    Merge {
        /// Library whose name and header lead
        first: PathBuf,
        /// Library whose cells and arcs are added
        second: PathBuf,
        /// Side that wins every clash
        #[arg(long, value_enum)]
        prefer: Option<Side>,
        /// File to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Change or delete attributes and groups by path, such as cell(C)/pin(PAD)/capacitance.
    Edit {
        /// Liberty file to read
        input: PathBuf,
        /// PATH=VALUE; a number is written back exactly, "..." is a string, (a, b) a complex attribute (repeat for more)
        #[arg(long = "set")]
        set: Vec<String>,
        /// PATH of attributes or groups to delete, after every --set (repeat for more)
        #[arg(long)]
        delete: Vec<String>,
        /// File to write
        #[arg(short, long)]
        output: PathBuf,
    },
}

/// The resistance extraction is characterised by `characterise` alone, as a probe.
const RC_PROBE_ONLY: &str = "the netlist extracted-rc serves characterise alone (a probe of wire resistance); use extracted or schematic";

#[derive(Clone, Copy, PartialEq, clap::ValueEnum)]
enum NetlistKind {
    Extracted,
    Schematic,
    /// The extraction with wire resistance on some nets (`extract --rc-from`), for probes
    ExtractedRc,
}

#[derive(Clone, Copy, clap::ValueEnum)]
enum Side {
    First,
    Second,
}

/// Writes a library only once its text parses and checks, through a
/// temporary file, so that a failed command leaves no output behind.
fn write_library(library: &liberty::Group, output: &Path) -> Result<()> {
    let text = liberty::write(library);
    liberty::parse_checked(&text, &output.display().to_string())
        .context("the library to be written does not read back")?;
    if output.is_dir() {
        bail!("{} is a folder; -o names the file to write", output.display());
    }
    characterise::publish::write_atomic(output, text.as_bytes())?;
    eprintln!("wrote {}", output.display());
    Ok(())
}

fn lib_command(command: LibCommand) -> Result<()> {
    match command {
        LibCommand::Fmt { input, output } => write_library(&liberty::parse_file(&input)?, &output),
        LibCommand::Roundtrip { inputs } => {
            let mut failed = 0;
            for input in &inputs {
                match liberty::roundtrip(input) {
                    Ok(totals) => println!(
                        "{}: identical after write and re-parse ({} groups, {} attributes)",
                        input.display(),
                        totals.groups,
                        totals.attributes
                    ),
                    Err(error) => {
                        eprintln!("{:#}", error);
                        failed += 1;
                    }
                }
            }
            if failed > 0 {
                eprintln!("{} of {} libraries failed the round trip", failed, inputs.len());
                std::process::exit(1);
            }
            Ok(())
        }
        LibCommand::Subset { input, cell, pin, arc, output } => {
            let library = liberty::parse_file(&input)?;
            let arcs = arc.iter().map(|text| liberty::subset::ArcSpec::parse(text)).collect::<Result<Vec<_>>>()?;
            let request = liberty::subset::SubsetRequest { cells: cell, pins: pin, arcs };
            write_library(&liberty::subset::subset(&library, &request)?, &output)
        }
        LibCommand::Merge { first, second, prefer, output } => {
            let prefer = prefer.map(|side| match side {
                Side::First => liberty::merge::Prefer::First,
                Side::Second => liberty::merge::Prefer::Second,
            });
            let (merged, clashes) =
                liberty::merge::merge(&liberty::parse_file(&first)?, &liberty::parse_file(&second)?, prefer)?;
            for clash in &clashes {
                eprintln!("clash taken from the {} library: {}", if prefer == Some(liberty::merge::Prefer::First) { "first" } else { "second" }, clash);
            }
            write_library(&merged, &output)
        }
        LibCommand::Edit { input, set, delete, output } => {
            if set.is_empty() && delete.is_empty() {
                bail!("lib edit needs at least one --set or --delete");
            }
            let mut library = liberty::parse_file(&input)?;
            for assignment in &set {
                let (path, value) = liberty::edit::split_assignment(assignment)?;
                liberty::edit::set(&mut library, &path, &value)?;
                // a table that the assignment leaves the wrong shape is blamed on it, not on a
                // line of the file that is never written
                liberty::validate::validate(&library, &format!("the library after --set {}", assignment))
                    .with_context(|| format!("--set {}", assignment))?;
            }
            for text in &delete {
                let path = liberty::edit::EditPath::parse(text)?;
                let count = liberty::edit::delete(&mut library, &path)?;
                eprintln!("deleted {} item(s) at {}", count, text);
            }
            write_library(&library, &output)
        }
    }
}

fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    if root.trim().is_empty() {
        bail!("PDK_ROOT is empty, which is as good as unset");
    }
    let path = PathBuf::from(root).join("sky130A");
    if !path.is_dir() {
        bail!("{} does not exist", path.display());
    }
    Ok(path)
}

pub fn kit_spice() -> Result<PathBuf> {
    Ok(pdk_root()?.join("libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"))
}

/// The kit library whose header facts and cell skeleton the views of a process take. The
/// headers of the kit's tt, ss and ff libraries differ only in their nominal point.
pub(crate) fn kit_liberty(process: &str) -> Result<PathBuf> {
    let name = match process {
        "tt" => "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib",
        "ss" => "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_1v65.lib",
        "ff" => "sky130_fd_io__top_gpiov2_ff_ff_100C_1v95_5v50.lib",
        other => bail!("no kit header library is chosen for process {}", other),
    };
    Ok(pdk_root()?.join("libs.ref/sky130_fd_io/lib").join(name))
}

pub fn models() -> Result<PathBuf> {
    Ok(pdk_root()?.join("libs.tech/combined/sky130.lib.spice"))
}

pub fn prepare(output: &Path) -> Result<()> {
    let prepared = spice::netlist::prepare_gpiov2(&kit_spice()?)?;
    characterise::publish::write_atomic(output, prepared.text.as_bytes())?;
    eprintln!("wrote {} ({} substitutions)", output.display(), prepared.substitutions.len());
    Ok(())
}

/// The pad as the kit Liberty and the prepared netlist describe it, and where its runs go.
pub fn pad_and_setup(process: &str, netlist: &Path, build: &Path, jobs: usize) -> Result<(Pad, Setup)> {
    let kit = liberty::parse_file(&kit_liberty(process)?)?;
    let header = liberty::header_facts(&kit)?;
    let pad = Pad::from_kit(&kit, header, &std::fs::read_to_string(netlist)?, CELL)?;
    let setup = Setup {
        models: models()?,
        netlist: std::fs::canonicalize(netlist)?,
        runs: build.join("runs"),
        jobs,
        numerics: characterise::decks::Numerics::SIGNOFF,
        trtol_by_type: std::collections::BTreeMap::new(),
        lead: false,
        pool: None,
    };
    Ok((pad, setup))
}

fn characterise(
    sample: &Sample,
    arcs: &ArcSet,
    modes: &Modes,
    jobs: usize,
    build: &Path,
    kind: NetlistKind,
    lead: bool,
) -> Result<PathBuf> {
    // signoff simulates build/netlist/{corner}.sp, with the corner named as the view after the cell.
    let corner = sample
        .name
        .strip_prefix(&format!("{}_", CELL))
        .with_context(|| format!("view name {} does not start with {}_", sample.name, CELL))?;
    let netlist = build.join("netlist").join(format!("{}.sp", corner));
    match kind {
        NetlistKind::Schematic => prepare(&netlist)?,
        NetlistKind::Extracted | NetlistKind::ExtractedRc => {
            let matched =
                if kind == NetlistKind::Extracted { extract::matched_netlist(build)? } else { extract::matched_rc_netlist(build)? };
            let text = std::fs::read(&matched).with_context(|| format!("reading {}", matched.display()))?;
            characterise::publish::write_atomic(&netlist, &text)?;
            eprintln!("characterising the extracted netlist {}", matched.display());
        }
    }
    let (pad, mut setup) = pad_and_setup(&sample.process, &netlist, build, jobs)?;
    setup.lead = lead;
    let (tables, stats) = characterise_sample(&pad, modes, arcs, sample, &setup)?;
    eprintln!("{}", run_summary(&stats));
    let path = write_node(&tables, &build.join("grid"))?;
    eprintln!("wrote {}", path.display());
    Ok(path)
}

/// One line on how a request's points ran: how many ran and were reused, how many took a
/// retry, and the wall time against the process time spread over the workers.
pub(crate) fn run_summary(stats: &characterise::run::RunStats) -> String {
    let spread = stats.process_seconds / stats.workers.max(1) as f64;
    let ratio = if spread > 0.0 { format!("{:.2}", stats.wall_seconds / spread) } else { "n/a (nothing ran)".to_string() };
    format!(
        "points run {} (retried {}), reused {}; {} processes, {:.0} s of process time on {} workers; wall {:.0} s, {} times the process time over the workers",
        stats.run, stats.retried, stats.reused, stats.processes, stats.process_seconds, stats.workers, stats.wall_seconds, ratio
    )
}

fn run_extract(config: Option<&Path>, build: &Path, force: bool) -> Result<()> {
    let config = match config {
        Some(path) => extract::ExtractConfig::load(path)?,
        None => extract::ExtractConfig::embedded()?,
    };
    let report = extract::extract(&config, build, force)?;
    eprintln!(
        "extracted netlist matched the kit schematic: {} fingers merged, {} zero and {} dangling capacitors dropped, {} floating",
        report.merged_fingers, report.zero_capacitors, report.dangling_capacitors, report.floating_capacitors
    );
    let sha = report.reduced_sha256.as_deref().context("the extraction report holds no netlist hash")?;
    eprintln!("reduced netlist {} sha256 {}", build.join("netlist").join(extract::REDUCED).display(), sha);
    Ok(())
}

fn view(node_path: &Path, name: &str, modes: &Modes, netlist: NetlistKind, output: &Path) -> Result<()> {
    let node = read_node(node_path)?;
    let kit = liberty::parse_file(&kit_liberty(&node.process)?)?;
    let library = characterise::view::write_view(&kit, modes, name, &node)?;
    let provenance = Provenance { made: Made::Characterised { node: node.node.clone() }, netlist: netlist.label() };
    write_view_file(&library, &provenance, output)
}

impl NetlistKind {
    pub(crate) fn label(self) -> &'static str {
        match self {
            NetlistKind::Extracted => "extracted",
            NetlistKind::Schematic => "schematic",
            NetlistKind::ExtractedRc => "extracted-rc",
        }
    }
}

/// The command line that made this run, as it is given from the repository root: the program
/// is named `ark-derate`, and the build folder and worker counts, which change no figure, are
/// left out.
pub(crate) fn regeneration_command(args: &[String]) -> String {
    let mut words = vec!["ark-derate".to_string()];
    let mut skip_value = false;
    for arg in args.iter().skip(1) {
        if skip_value {
            skip_value = false;
            continue;
        }
        let flag = arg.split('=').next().unwrap_or_default();
        if matches!(flag, "--build" | "--jobs" | "--jobs-after-view") {
            skip_value = !arg.contains('=');
            continue;
        }
        words.push(arg.clone());
    }
    words.join(" ")
}

/// The text of a view with its header, once it reads back and passes the view check.
pub(crate) fn view_text(library: &liberty::ast::Group, provenance: &Provenance, output: &Path) -> Result<String> {
    let mut library = library.clone();
    characterise::view::mark_netlist(&mut library, provenance.netlist)?;
    let args: Vec<String> = std::env::args().collect();
    let text = format!("{}{}", characterise::view::view_header(provenance, &regeneration_command(&args)), liberty::write(&library));
    characterise::view::check_view_text(&text, &output.display().to_string())
        .with_context(|| format!("the view {} fails its own check", output.display()))?;
    Ok(text)
}

/// Writes a view whole under its name (`view_text`).
pub(crate) fn write_view_file(library: &liberty::ast::Group, provenance: &Provenance, output: &Path) -> Result<()> {
    let text = view_text(library, provenance, output)?;
    characterise::publish::write_atomic(output, text.as_bytes())?;
    eprintln!("wrote {}", output.display());
    Ok(())
}

/// The prepared schematic netlist that schematic nodes are characterised on, in `build/netlist/`.
const SCHEMATIC: &str = "schematic.sp";

/// Characterises the sample node and writes its view, and derates every held-out view beside
/// it, all on one pool of worker slots: the held-out nodes start at once, and the sample's
/// points join them once its netlist is there (after Magic, for the extracted netlist),
/// ahead of every held-out process. A failure of the sample ends the held-out work at once.
fn run_all(
    sample: &Sample,
    arcs: &ArcSet,
    modes: &Modes,
    views: &[held_out::LoadedView],
    netlist: NetlistKind,
    (jobs, jobs_after_view): (usize, Option<usize>),
    build: &Path,
) -> Result<()> {
    if jobs_after_view.is_some_and(|count| count == 0 || count > jobs) {
        bail!("--jobs-after-view must lie between 1 and --jobs ({})", jobs);
    }
    let pool = characterise::run::share_workers(jobs)?;
    let wants_extracted = views.iter().any(|view| view.spec.netlist == "extracted");
    let (sender, receiver) = std::sync::mpsc::channel::<std::result::Result<PathBuf, String>>();
    let sample_run = move || -> Result<()> {
        if netlist == NetlistKind::Extracted || wants_extracted {
            let extracted = run_extract(None, build, false).and_then(|_| extract::matched_netlist(build));
            let _ = sender.send(extracted.as_ref().map(PathBuf::clone).map_err(|error| format!("{:#}", error)));
            extracted?;
        }
        drop(sender);
        let node = characterise(sample, arcs, modes, jobs, build, netlist, true)?;
        let output = build.join("views").join(format!("{}.lib", sample.name));
        view(&node, &sample.name, modes, netlist, &output)?;
        // a signoff run on the view takes a core from here on
        if let Some(count) = jobs_after_view {
            pool.set_limit(count);
            eprintln!("the held-out views go on with {} of {} workers", count, jobs);
        }
        Ok(())
    };
    let held_run = move || -> Result<()> {
        if views.is_empty() {
            return Ok(());
        }
        derate_held_out(views, modes, jobs, build, receiver).context("the held-out views")
    };
    characterise::run::lead_beside(pool, || sample_run().with_context(|| format!("the view of {}", sample.name)), held_run)
}

/// The derate of a held-out view on `netlist`, with `extra` nodes beside its stencil's.
fn view_request<'a>(
    view: &'a held_out::LoadedView,
    netlist: &'a Path,
    extra: &'a [characterise::pad::Node],
    modes: &'a Modes,
    jobs: usize,
    build: &'a Path,
) -> derate::ViewRequest<'a> {
    derate::ViewRequest {
        target: view.target.clone(),
        grid: &view.grid,
        sample: &view.sample,
        arcs: &view.arcs,
        written: Some(&view.written),
        modes,
        netlist,
        netlist_kind: netlist_label(view),
        numerics: characterise::decks::Numerics { trtol: view.spec.trtol, ..characterise::decks::Numerics::SIGNOFF },
        trtol_by_type: view.spec.trtol_by_type.clone(),
        jobs,
        build,
        extra,
        aged: None,
        ageing_label: view.spec.ageing.as_ref().map(|path| path.display().to_string()),
    }
}

fn netlist_label(view: &held_out::LoadedView) -> &'static str {
    if view.spec.netlist == "extracted" { NetlistKind::Extracted.label() } else { NetlistKind::Schematic.label() }
}

/// Derates every held-out view on its own netlist kind, in one pool. The fresh views run one
/// after another on one thread, and each also characterises the fresh nodes of the aged
/// views' stencils on its netlist, so that a node that both need runs once. Beside them, each
/// aged view's netlists are aged first (its stress runs take a worker each), then its aged
/// nodes run beside the fresh ones; once the fresh views are written, the aged views are
/// derated from the store. A failed fresh view cancels the pool.
fn derate_held_out(
    views: &[held_out::LoadedView],
    modes: &Modes,
    jobs: usize,
    build: &Path,
    extracted: std::sync::mpsc::Receiver<std::result::Result<PathBuf, String>>,
) -> Result<()> {
    // THE NETLIST OF EACH KIND
    let mut matched: Option<PathBuf> = None;
    let mut schematic: Option<PathBuf> = None;
    let mut netlists = Vec::new();
    for view in views {
        let netlist = if view.spec.netlist == "extracted" {
            if matched.is_none() {
                let received = extracted.recv().context("no extraction was run for the held-out views")?;
                matched = Some(received.map_err(|error| anyhow::anyhow!("the extraction failed: {}", error))?);
            }
            matched.clone().context("the extracted netlist")?
        } else {
            if schematic.is_none() {
                let path = build.join("netlist").join(SCHEMATIC);
                prepare(&path)?;
                schematic = Some(path);
            }
            schematic.clone().context("the schematic netlist")?
        };
        netlists.push(netlist);
    }
    let (fresh, aged): (Vec<_>, Vec<_>) = views.iter().zip(&netlists).partition(|(view, _)| view.ageing.is_none());

    let fresh_run = || -> Result<()> {
        let mut shared_by_aged = Vec::new();
        for (view, _) in &aged {
            shared_by_aged.extend(view.fresh_nodes()?.into_iter().map(|node| (view.spec.netlist.clone(), node)));
        }
        for (view, netlist) in &fresh {
            let mut extra = view.sense_nodes();
            for (_, node) in shared_by_aged.iter().filter(|(kind, _)| *kind == view.spec.netlist) {
                if !extra.iter().any(|other| other.name() == node.name()) {
                    extra.push(node.clone());
                }
            }
            shared_by_aged.retain(|(kind, _)| *kind != view.spec.netlist);
            let files = derate::derate_view(&view_request(view, netlist, &extra, modes, jobs, build))
                .with_context(|| format!("held-out view {}", view.spec.corner))?;
            eprintln!("held-out view {}: derated tables in {}", files.view.display(), files.tables.display());
        }
        Ok(())
    };
    // AGED NETLISTS AND AGED NODES, BESIDE THE FRESH VIEWS
    let aged_run = || -> Result<Vec<characterise::derate::AgedNetlists>> {
        let mut prepared = Vec::new();
        for (view, netlist) in &aged {
            let input = view.ageing.as_deref().context("an aged view without its ageing input")?;
            let node_ages: Vec<f64> = {
                let mut ages: Vec<f64> = view.aged_nodes()?.iter().map(|node| node.age).collect();
                ages.sort_by(f64::total_cmp);
                ages.dedup();
                ages
            };
            let netlists = aged::age_for_view(input, netlist, netlist_label(view), &node_ages, Some((&view.spec.corner, view.target.age)), modes, build)
                .with_context(|| format!("the aged netlists of held-out view {}", view.spec.corner))?;
            let base = view_request(view, netlist, &[], modes, jobs, build);
            let (pad, mut setup) = pad_and_setup(&view.target.process, netlist, build, jobs)?;
            setup.numerics = base.numerics;
            setup.trtol_by_type = base.trtol_by_type.clone();
            let made = characterise::derate::ensure_nodes(&pad, modes, &view.arcs, &view.sample, &view.aged_nodes()?, &setup, Some(&netlists), &build.join("grid"))
                .with_context(|| format!("the aged nodes of held-out view {}", view.spec.corner))?;
            eprintln!("held-out view {}: aged nodes characterised {}, reused {}; {}", view.spec.corner, made.built.len(), made.reused.len(), run_summary(&made.stats));
            prepared.push(netlists);
        }
        Ok(prepared)
    };
    let (fresh_done, aged_done) = std::thread::scope(|scope| {
        let aged_thread = scope.spawn(aged_run);
        let fresh_done = fresh_run();
        if fresh_done.is_err() {
            if let Some(pool) = characterise::run::shared_pool() {
                pool.cancel();
            }
        }
        let aged_done = aged_thread.join().unwrap_or_else(|_| Err(anyhow::anyhow!("the thread of the aged views panicked")));
        (fresh_done, aged_done)
    });
    fresh_done?;
    let prepared = aged_done?;
    // THE AGED VIEWS, FROM THE STORE
    for ((view, netlist), netlists) in aged.iter().zip(&prepared) {
        let mut aged_request = view_request(view, netlist, &[], modes, jobs, build);
        aged_request.aged = Some(netlists);
        let files = derate::derate_view(&aged_request).with_context(|| format!("held-out view {}", view.spec.corner))?;
        eprintln!("held-out view {}: derated tables in {}", files.view.display(), files.tables.display());
    }
    Ok(())
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match cli.command {
        Command::Run { netlist, sample, arcs, modes, held_out, jobs, jobs_after_view, build } => {
            let sample = match sample {
                Some(path) => Sample::load(&path)?,
                None => Sample::from_str(DEFAULT_SAMPLE)?,
            };
            let arcs = match arcs {
                Some(path) => ArcSet::load(&path)?,
                None => toml::from_str(DEFAULT_ARCS).context("embedded arc set")?,
            };
            let modes = match modes {
                Some(path) => Modes::load(&path)?,
                None => Modes::from_str(DEFAULT_MODES)?,
            };
            let views = match &held_out {
                Some(path) => {
                    let default_grid = characterise::grid::GridDefinition::from_str(DEFAULT_GRID)?;
                    held_out::load(path, &std::env::current_dir()?, &default_grid)?
                }
                None => Vec::new(),
            };
            run_all(&sample, &arcs, &modes, &views, netlist, (jobs, jobs_after_view), &build)?;
        }
        Command::NodeDiff { first, second } => {
            let found = node_diff::compare(&node_diff::read_store(&first)?, &node_diff::read_store(&second)?)?;
            println!("{:<34} {:>9} {:>8}  {}", "arc kind", "diff %", "entries", "where");
            for largest in &found {
                println!("{:<34} {:>9.3} {:>8}  {}", largest.kind, 100.0 * largest.relative, largest.entries, largest.at);
            }
        }
        Command::HeldOut { held_out, trtol, modes, jobs, build } => {
            let modes = match modes {
                Some(path) => Modes::load(&path)?,
                None => Modes::from_str(DEFAULT_MODES)?,
            };
            let default_grid = characterise::grid::GridDefinition::from_str(DEFAULT_GRID)?;
            let mut views = held_out::load(&held_out, &std::env::current_dir()?, &default_grid)?;
            if let Some(trtol) = trtol {
                if !(trtol.is_finite() && trtol > 0.0) {
                    bail!("trtol {} must be positive", trtol);
                }
                for view in &mut views {
                    view.spec.trtol = trtol;
                    view.spec.trtol_by_type.clear();
                }
            }
            let (sender, receiver) = std::sync::mpsc::channel();
            if views.iter().any(|view| view.spec.netlist == "extracted") {
                let extracted = run_extract(None, &build, false).and_then(|_| extract::matched_netlist(&build));
                sender.send(extracted.map_err(|error| format!("{:#}", error)))?;
            }
            drop(sender);
            derate_held_out(&views, &modes, jobs, &build, receiver)?;
        }
        Command::Age { input, age, corner, netlist, modes, build } => {
            let modes = match modes {
                Some(path) => Modes::load(&path)?,
                None => Modes::from_str(DEFAULT_MODES)?,
            };
            let input_file = ageing::input::AgeingInput::load(&input)?;
            // the schematic is prepared in memory, so that a bad input writes nothing
            let (text, source) = match netlist {
                NetlistKind::ExtractedRc => bail!("{}", RC_PROBE_ONLY),
                NetlistKind::Schematic => (spice::netlist::prepare_gpiov2(&kit_spice()?)?.text, "the prepared schematic".to_string()),
                NetlistKind::Extracted => {
                    run_extract(None, &build, false)?;
                    let path = extract::matched_netlist(&build)?;
                    (std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?, path.display().to_string())
                }
            };
            let kit = liberty::parse_file(&kit_liberty(&input_file.mission.process)?)?;
            let pad = Pad::from_kit(&kit, liberty::header_facts(&kit)?, &text, CELL)?;
            // the stress decks include their netlist by this path from their own run folders
            let work = std::path::absolute(build.join("ageing").join(&corner))?;
            let setup = ageing::run::AgeSetup {
                pad: &pad,
                modes: &modes,
                models: &models()?,
                cell: CELL,
                instance: characterise::decks::INSTANCE,
                work: &work,
            };
            let label = format!("{} from {}", input.display(), source);
            let aged = ageing::run::age(&input_file, &text, age, &setup, &label)?;
            aged::write_corner(&build, &corner, &aged)?;
            print!("{}", ageing::run::report(&aged, 10));
        }
        Command::SenseCheck { held_out, modes, jobs, build } => {
            let modes = match modes {
                Some(path) => Modes::load(&path)?,
                None => Modes::from_str(DEFAULT_MODES)?,
            };
            let default_grid = characterise::grid::GridDefinition::from_str(DEFAULT_GRID)?;
            let views = held_out::load(&held_out, &std::env::current_dir()?, &default_grid)?;
            let mut rows = Vec::new();
            for view in views.iter().filter(|view| view.spec.sense.is_some()) {
                rows.extend(sense_check::sense_check(view, &modes, jobs, &build)?);
            }
            sense_check::print_and_judge(&rows)?;
            println!("the temperature report's sense matches the direct runs at every checked table and interval");
        }
        Command::SenseReport { store, netlist, core, io, age, output, plot } => {
            let mut nodes = characterise::sense::store_nodes(&store)?;
            if let Some(path) = &netlist {
                let sha = characterise::flow::file_sha256(path)?;
                nodes.retain(|node| node.netlist_sha256 == sha);
            }
            nodes.retain(|node| core.is_none_or(|value| node.core == value) && io.is_none_or(|value| node.io == value) && age.is_none_or(|value| node.age == value));
            let netlists: std::collections::BTreeSet<&str> = nodes.iter().map(|node| node.netlist_sha256.as_str()).collect();
            if netlists.len() > 1 {
                bail!("{} holds nodes of {} netlists; choose one with --netlist", store.display(), netlists.len());
            }
            let report = characterise::sense::report(&nodes, characterise::sense::Scope::Store)
                .with_context(|| format!("the temperature report over {}", store.display()))?;
            let markdown = characterise::sense::markdown(&report, &format!("over {}", store.display()))?;
            characterise::publish::write_atomic(&output, markdown.as_bytes())?;
            if let Some(path) = &plot {
                let process = &nodes.first().context("no node")?.process;
                let header = liberty::header_facts(&liberty::parse_file(&kit_liberty(process)?)?)?;
                characterise::sense::plot(&characterise::sense::series(&nodes)?, Path::new(characterise::sense::PLOT_FONT), &header.time_unit.text, path)?;
            }
            eprintln!("wrote {}", output.display());
        }
        Command::KitSense { ours_cold, ours_hot, kit_cold, kit_hot, corner, run, output } => {
            let read = |path: &PathBuf| liberty::parse_file(path).with_context(|| format!("reading {}", path.display()));
            let rows = kit_sense::side_by_side(&read(&ours_cold)?, &read(&ours_hot)?, &read(&kit_cold)?, &read(&kit_hot)?, CELL)?;
            let title = format!("{} against {} and {}", corner, kit_cold.display(), kit_hot.display());
            characterise::publish::write_atomic(&output, kit_sense::markdown(&rows, &title)?.as_bytes())?;
            for row in kit_sense::pending_rows(&rows, &corner, &run) {
                println!("{}", row);
            }
            eprintln!("wrote {}", output.display());
        }
        Command::HeldOutCheck { held_out, modes, jobs, build } => {
            let modes = match modes {
                Some(path) => Modes::load(&path)?,
                None => Modes::from_str(DEFAULT_MODES)?,
            };
            let default_grid = characterise::grid::GridDefinition::from_str(DEFAULT_GRID)?;
            let views = held_out::load(&held_out, &std::env::current_dir()?, &default_grid)?;
            let mut rows = Vec::new();
            for view in &views {
                rows.extend(held_out::direct_checks(view, &modes, jobs, &build)?);
            }
            point_check::print_and_judge(&rows)?;
            println!("every checked table of {} held-out views within 5 percent or 2 ps of the direct runs", views.len());
        }
        Command::AgedCheck { held_out, direct, modes, jobs, build } => {
            let modes = match modes {
                Some(path) => Modes::load(&path)?,
                None => Modes::from_str(DEFAULT_MODES)?,
            };
            let direct = match &direct {
                Some(text) => {
                    let (slew, load) = text.split_once(':').with_context(|| format!("--direct {} is not SLEW:LOAD", text))?;
                    let parse = |value: &str| value.trim().parse::<f64>().with_context(|| format!("--direct {}: {} is no number", text, value));
                    Some((parse(slew)?, parse(load)?))
                }
                None => None,
            };
            let default_grid = characterise::grid::GridDefinition::from_str(DEFAULT_GRID)?;
            let views = held_out::load(&held_out, &std::env::current_dir()?, &default_grid)?;
            let aged: Vec<&held_out::LoadedView> = views.iter().filter(|view| view.ageing.is_some()).collect();
            if aged.is_empty() {
                bail!("{} lists no aged view, so there is nothing to check", held_out.display());
            }
            let folder = build.join("aged_check");
            for view in aged {
                let fresh_netlist = match view.spec.netlist.as_str() {
                    "extracted" => extract::matched_netlist(&build)?,
                    _ => build.join("netlist").join(SCHEMATIC),
                };
                let aged_tables = aged_check::aged_tables(view, &build)?;
                let fresh = aged_check::fresh_from_store(view, &fresh_netlist, &modes, &build)
                    .with_context(|| format!("the fresh view at the point of {}", view.spec.corner))?;
                let judged = aged_check::judge(&aged_tables, &fresh);
                let rows = match &judged {
                    Ok((rows, _, _)) => rows.clone(),
                    Err(_) => check::aged::shift_rows(
                        &aged_check::delay_tables(&aged_tables, &aged_check::DRIVER_ARCS)?,
                        &aged_check::delay_tables(&fresh, &aged_check::DRIVER_ARCS)?,
                        &aged_check::DRIVER_ARCS,
                    )?,
                };
                let table = check::aged::markdown(&rows);
                characterise::publish::write_atomic(&folder.join(format!("{}.md", view.spec.corner)), table.as_bytes())?;
                characterise::publish::write_atomic(&folder.join(format!("{}.json", view.spec.corner)), serde_json::to_string_pretty(&rows)?.as_bytes())?;
                println!("{}: aged against fresh at {} C {:.2}/{:.2} V from the same store\n{}", view.spec.corner, view.target.temp, view.target.core, view.target.io, table);
                let (_, shift, least) = judged.with_context(|| format!("held-out view {}", view.spec.corner))?;
                println!(
                    "{}: OUT to PAD delays {:.2} percent or more above fresh (bound {} percent); no driver delay below fresh (least {:+.2} percent)",
                    view.spec.corner,
                    100.0 * shift,
                    100.0 * aged_check::AGED_SHIFT_BOUND,
                    100.0 * least
                );
                if let Some(point) = direct {
                    let rows = aged_check::direct_shift(view, &aged_tables, &fresh, &fresh_netlist, point, &modes, jobs, &build)?;
                    characterise::publish::write_atomic(
                        &folder.join(format!("{}.direct.json", view.spec.corner)),
                        serde_json::to_string_pretty(&rows)?.as_bytes(),
                    )?;
                    for row in &rows {
                        println!("{}: {}", view.spec.corner, row.text());
                    }
                    aged_check::judge_direct(&rows).with_context(|| format!("held-out view {}", view.spec.corner))?;
                    println!("{}: the derated aged shift lies within a factor of 1.5 of the direct runs' on both edges", view.spec.corner);
                }
            }
        }
        Command::Extract { config, build, force, rc_from: None } => run_extract(config.as_deref(), &build, force)?,
        Command::Extract { config, build, force, rc_from: Some(magic_spice) } => {
            if force {
                bail!("--force runs Magic, and --rc-from reads a netlist that Magic wrote before; give one of them");
            }
            let config = match config {
                Some(path) => extract::ExtractConfig::load(&path)?,
                None => extract::ExtractConfig::embedded()?,
            };
            let report = extract::extract_rc_from(&config, &magic_spice, &build)?;
            eprintln!(
                "resistance extraction matched the kit schematic with its {} wire resistors shorted; {} sha256 {}",
                report.source.wire_resistors,
                build.join("netlist").join(extract::REDUCED_RC).display(),
                report.reduced_sha256.as_deref().unwrap_or("none")
            );
        }
        Command::Prepare { output } => prepare(&output)?,
        Command::ReduceCheck { jobs, build } => {
            let config: reduction::CheckConfig = toml::from_str(reduction::DEFAULT_CONFIG).context("embedded reduction check")?;
            let arcs: ArcSet = toml::from_str(DEFAULT_ARCS).context("embedded arc set")?;
            let modes = Modes::from_str(DEFAULT_MODES)?;
            let report = reduction::reduction_check(&config, &arcs, &modes, &build, jobs)?;
            println!("{:<26} {:<34} {:>13} {:>13} {:>9}", "node", "measure", "full", "reduced", "diff %");
            for row in &report.reduction {
                println!("{:<26} {:<34} {:>13.6e} {:>13.6e} {:>9.4}", row.node, row.measure, row.reference, row.other, 100.0 * row.relative);
            }
            for (what, rows) in [("full", &report.step_full), ("reduced", &report.step_reduced)] {
                let worst = rows.iter().map(|row| row.relative).fold(0.0, f64::max);
                println!("{} netlist, largest step halved: largest move {:.4} percent", what, 100.0 * worst);
            }
            for timing in &report.timings {
                println!("timed OUT to PAD point on the {} netlist: {:.1} s", timing.netlist, timing.seconds);
            }
            for verdict in &report.verdicts {
                println!("{}", verdict);
            }
            if !report.pass {
                bail!("the reduction check failed");
            }
        }
        Command::Characterise { netlist, sample, arcs, modes, jobs, build } => {
            if netlist == NetlistKind::Extracted {
                run_extract(None, &build, false)?;
            }
            characterise(&Sample::load(&sample)?, &ArcSet::load(&arcs)?, &Modes::load(&modes)?, jobs, &build, netlist, false)?;
        }
        Command::View { node, name, modes, netlist, output } => view(&node, &name, &Modes::load(&modes)?, netlist, &output)?,
        Command::Compare { kit, ours, bounds, json } => {
            // the JSON's folder must be there before the report is printed
            if let Some(path) = &json {
                let folder = path.parent().filter(|folder| !folder.as_os_str().is_empty()).unwrap_or(Path::new("."));
                if !folder.is_dir() {
                    bail!("the folder of {} does not exist", path.display());
                }
            }
            let bounds = check::median::load_bounds(&bounds)?;
            let report = check::median::compare_files(&ours, &kit, CELL, &bounds)?;
            println!("{}", report);
            if let Some(path) = json {
                std::fs::write(&path, report.to_json()?).with_context(|| format!("writing {}", path.display()))?;
            }
            if !report.pass {
                bail!("kit median over its bound");
            }
        }
        Command::SignoffConfig { modes, views, name, output } => {
            let text = signoff_config::generate(&Modes::load(&modes)?, &views, &name, &std::env::current_dir()?)?;
            characterise::publish::write_atomic(&output, text.as_bytes())?;
        }
        Command::TimedPath { view, netlist, work, to, json } => {
            let repo = std::env::current_dir()?;
            let pdk = pdk_root()?;
            let pdk_parent = pdk.parent().context("PDK_ROOT has no parent")?;
            std::fs::create_dir_all(&work)?;
            let mut options = check::timed_path::TimedPathOptions::new(&repo, pdk_parent, &work);
            options.pad_liberty = std::fs::canonicalize(&view)?;
            options.pad_netlist = std::fs::canonicalize(&netlist)?;
            options.work_dir = std::fs::canonicalize(&work)?;
            options.endpoints = to;
            let report = check::timed_path::run_timed_path(&options)?;
            print!("{}", report);
            if let Some(path) = json {
                std::fs::write(&path, serde_json::to_string_pretty(&report)?)?;
            }
            report.require_pass()?;
        }
        Command::PointCheck { view, netlist, points, arc, core, io, temp, build } => {
            let points = points.iter().map(|text| point_check::parse_point(text)).collect::<Result<Vec<_>>>()?;
            let mut sample = Sample::from_str(DEFAULT_SAMPLE)?;
            sample.core = core.unwrap_or(sample.core);
            sample.io = io.unwrap_or(sample.io);
            sample.temp = temp.unwrap_or(sample.temp);
            let arcs: ArcSet = toml::from_str(DEFAULT_ARCS).context("embedded arc set")?;
            let modes = Modes::from_str(DEFAULT_MODES)?;
            let rows = point_check::point_check(&view, &netlist, &sample, &arcs, arc.as_deref(), &modes, &points, &build)?;
            point_check::print_and_judge(&rows)?;
            println!("every table within 5 percent or 2 ps of the direct runs");
        }
        Command::WalkCheck { jobs, build } => {
            let modes = Modes::from_str(DEFAULT_MODES)?;
            let arcs: ArcSet = toml::from_str(DEFAULT_ARCS).context("embedded arc set")?;
            let arc = arcs.arc.first().context("the arc set has no arc")?;
            let netlist = build.join("netlist").join("walk_check.sp");
            prepare(&netlist)?;
            let (pad, setup) = pad_and_setup("tt", &netlist, &build, jobs)?;
            let nodes = [
                Node { process: "tt".into(), core: 1.80, io: 3.30, temp: 25.0, age: 0.0 },
                Node { process: "tt".into(), core: 1.60, io: 3.00, temp: 100.0, age: 0.0 },
            ];
            let rows = characterise::flow::walk_against_fresh(&pad, &modes, arc, &nodes, 0.5, 4.0, 0.6e-12, &setup)?;
            println!("{:<26} {:<16} {:>14} {:>14} {:>10}", "node", "measure", "walked (s)", "fresh (s)", "diff %");
            for row in &rows {
                println!(
                    "{:<26} {:<16} {:>14.6e} {:>14.6e} {:>10.4}",
                    row.node, row.measure, row.walked, row.fresh, 100.0 * row.relative
                );
            }
            let worst = characterise::flow::walk_verdict(&rows)?;
            println!("largest difference {:.4} percent, within 0.1 percent", 100.0 * worst);
        }
        Command::StaRead { libraries, script } => {
            if libraries.is_empty() {
                bail!("sta-read needs at least one library");
            }
            // One OpenSTA a library: two views of one point share a library name, which OpenSTA warns of.
            for library in &libraries {
                check::sta_read::read_in_sta(&script, &[library.as_path()])?;
            }
            println!("OpenSTA read {} libraries with no warning or error", libraries.len());
        }
        Command::YosysMap { view, script, verilog, work } => {
            // the kit is checked before the work folder is made, so a failure leaves none behind
            let hd = check::yosys_map::hd_liberty(pdk_root()?.parent().context("PDK_ROOT has no parent")?);
            if !hd.is_file() {
                bail!("the kit's standard-cell library is missing at {}", hd.display());
            }
            if !view.is_file() {
                bail!("the view {} is missing", view.display());
            }
            std::fs::create_dir_all(&work)?;
            let report = check::yosys_map::map_pad(&script, &view, &hd, &verilog, &work)?;
            println!("{}", report);
        }
        Command::SdfCheck { view, work, pending } => {
            let repo = std::env::current_dir()?;
            let pdk = pdk_root()?;
            let rows = check::pending::parse(&std::fs::read_to_string(&pending).with_context(|| format!("reading {}", pending.display()))?)?;
            let view = std::fs::canonicalize(&view).with_context(|| format!("the view {} is missing", view.display()))?;
            let mut options = check::sdf::SdfOptions::new(&repo, pdk.parent().context("PDK_ROOT has no parent")?, &work);
            if !options.cell_liberty.is_file() {
                bail!("the kit's standard-cell library is missing at {}", options.cell_liberty.display());
            }
            std::fs::create_dir_all(&work)?;
            options.lost_arcs_from(&rows);
            options.pad_liberty = view;
            options.work_dir = std::fs::canonicalize(&work)?;
            let report = check::sdf::write_and_read_back(&options)?;
            println!("{}", report);
        }
        Command::Derate { process, core, io, temp, age, grid, netlist, sample, arcs, plan, ageing, modes, jobs, build } => {
            let (grid_name, definition) = match &grid {
                Some(path) => (path.display().to_string(), characterise::grid::GridDefinition::load(path)?),
                None => ("config/grid_default.toml (embedded)".to_string(), characterise::grid::GridDefinition::from_str(DEFAULT_GRID)?),
            };
            let sample = match &sample {
                Some(path) => Sample::load(path)?,
                None => Sample::from_str(DEFAULT_SAMPLE)?,
            };
            let arcs = match &arcs {
                Some(path) => ArcSet::load(path)?,
                None => ArcSet::from_str(DEFAULT_ARCS)?,
            };
            let target = characterise::grid::Target { process, core, io, temp, age };
            let seconds = match netlist {
                NetlistKind::ExtractedRc => bail!("{}", RC_PROBE_ONLY),
                NetlistKind::Extracted => derate::EXTRACTED_POINT_SECONDS,
                NetlistKind::Schematic => derate::SCHEMATIC_POINT_SECONDS,
            };
            if let Some(path) = &ageing {
                ageing::input::AgeingInput::load(path)?;
            }
            let text = derate::plan(&definition, &grid_name, &target, &sample, &arcs, seconds, ageing.is_some())?;
            print!("{}", text);
            for line in text.lines().filter(|line| line.starts_with("extrapolated")) {
                eprintln!("warning: {}", line);
            }
            if plan {
                return Ok(());
            }
            let modes = match &modes {
                Some(path) => Modes::load(path)?,
                None => Modes::from_str(DEFAULT_MODES)?,
            };
            let netlist_kind = netlist;
            let netlist = match netlist {
                NetlistKind::ExtractedRc => bail!("{}", RC_PROBE_ONLY),
                NetlistKind::Extracted => {
                    run_extract(None, &build, false)?;
                    extract::matched_netlist(&build)?
                }
                NetlistKind::Schematic => {
                    let path = build.join("netlist").join(SCHEMATIC);
                    prepare(&path)?;
                    path
                }
            };
            let request = derate::ViewRequest {
                target,
                grid: &definition,
                sample: &sample,
                arcs: &arcs,
                written: None,
                modes: &modes,
                netlist: &netlist,
                netlist_kind: netlist_kind.label(),
                numerics: characterise::decks::Numerics::SIGNOFF,
                trtol_by_type: std::collections::BTreeMap::new(),
                jobs,
                build: &build,
                extra: &[],
                aged: None,
                ageing_label: ageing.as_ref().map(|path| path.display().to_string()),
            };
            // the aged netlists, the view's own among them, are written before any node runs
            let stencil = characterise::grid::stencil(&definition, &request.target)?;
            let node_ages: Vec<f64> = stencil.age.nodes.iter().copied().filter(|age| *age > 0.0).collect();
            let aged_netlists = match &ageing {
                Some(input) if !node_ages.is_empty() || request.target.age > 0.0 => {
                    let node = characterise::pad::Node {
                        process: request.target.process.clone(),
                        core: request.target.core,
                        io: request.target.io,
                        temp: request.target.temp,
                        age: request.target.age,
                    };
                    let corner = held_out::corner_name(&node);
                    let own = (request.target.age > 0.0).then_some((corner.as_str(), request.target.age));
                    Some(aged::age_for_view(input, &netlist, netlist_kind.label(), &node_ages, own, &modes, &build)?)
                }
                _ => None,
            };
            let ageing_label = if aged_netlists.is_some() { request.ageing_label.clone() } else { None };
            let request = derate::ViewRequest { aged: aged_netlists.as_ref(), ageing_label, ..request };
            let files = derate::derate_view(&request)?;
            eprintln!("derated tables in {}; signoff's netlist {}", files.tables.display(), files.netlist.display());
        }
        Command::PendingCheck { path, results, views } => {
            let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
            let results_text = std::fs::read_to_string(&results).with_context(|| format!("reading {}", results.display()))?;
            let runs = check::pending::run_names(&results_text).with_context(|| results.display().to_string())?;
            let folders: Vec<&Path> = views.iter().map(PathBuf::as_path).collect();
            let libraries = check::pending::load_views(&folders)?;
            let file = path.display().to_string();
            let rows = check::pending::check(&text, &check::pending::Scope { file: &file, runs: &runs, views: &libraries })?;
            println!(
                "{}: {} open rows, none of them an accuracy gate; every tool: row names a run; {} views hold no arc listed as left out",
                path.display(),
                rows.len(),
                libraries.len()
            );
        }
        Command::Lib { command } => lib_command(command)?,
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn args(line: &str) -> Vec<String> {
        line.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn each_process_has_its_kit_header_library() {
        if std::env::var("PDK_ROOT").is_err() {
            panic!("PDK_ROOT is not set");
        }
        for process in ["tt", "ss", "ff"] {
            let path = kit_liberty(process).unwrap();
            assert!(path.is_file(), "{}", path.display());
            assert!(path.file_name().unwrap().to_string_lossy().contains(&format!("_{}_{}_", process, process)));
        }
        assert!(kit_liberty("sf").is_err());
        assert!(kit_liberty("nokit").is_err());
    }

    #[test]
    fn regeneration_command_leaves_out_the_build_and_the_workers() {
        let line = "/tmp/ark-derate-fresh run --jobs 8 --held-out tests/cases/held_out.toml --jobs-after-view 7 --build /tmp/fresh1";
        assert_eq!(regeneration_command(&args(line)), "ark-derate run --held-out tests/cases/held_out.toml");
        let joined = "./target/release/ark-derate derate --build=build --jobs=4 --core 1.70 --io 3.15 --temp 100 --netlist schematic";
        assert_eq!(regeneration_command(&args(joined)), "ark-derate derate --core 1.70 --io 3.15 --temp 100 --netlist schematic");
        assert_eq!(regeneration_command(&args("ark-derate")), "ark-derate");
    }
}
