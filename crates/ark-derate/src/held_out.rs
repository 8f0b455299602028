//! Held-out views: views derated to points that no grid uses, which signoff judges as
//! `[[corner]]`s on their own netlists, and our direct-run checks of the arcs that signoff
//! does not simulate, read from the derated tables whether or not the view writes them.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use characterise::config::{ArcSet, ArcSpec, Grid, Modes, Sample};
use characterise::flow::NodeTables;
use characterise::grid::{stencil, GridDefinition, Target};
use characterise::pad::Node;
use check::point_check::{compare_point, table_kinds, PointRow};
use liberty::table::Table;

use crate::CELL;

/// The file: one `[[view]]` a held-out view.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HeldOutFile {
    pub view: Vec<HeldOutView>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HeldOutView {
    /// signoff's corner name, which is the node name of the target without a zero age.
    pub corner: String,
    pub process: String,
    pub core: f64,
    pub io: f64,
    pub temp: f64,
    pub age: f64,
    /// "schematic" or "extracted".
    pub netlist: String,
    /// Grid definition whose nodes the view is derated from.
    pub grid: PathBuf,
    /// Arc sets characterised at every node and derated.
    pub arcs: Vec<PathBuf>,
    /// Arc set whose arcs the Liberty file holds: those that pass their kit median at the kit point.
    pub written: PathBuf,
    /// ngspice's trtol at the view's nodes (reltol and the step stay signoff's).
    pub trtol: f64,
    /// trtol of the timing points of some timing types at the view's nodes, in place of `trtol`.
    #[serde(default)]
    pub trtol_by_type: BTreeMap<String, f64>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    #[serde(default)]
    pub grids: BTreeMap<String, Grid>,
    /// Direct-run points at the view's own point.
    #[serde(default)]
    pub check: Vec<CheckPoint>,
    /// The temperature sense check, whose nodes are characterised beside the view's.
    #[serde(default)]
    pub sense: Option<SenseSpec>,
    /// The ageing input of an aged view (age above 0): its nodes above age 0 run on netlists
    /// aged by it, signoff judges the view on the netlist aged to its own age, and age is
    /// interpolated in t^n with its nfet_g5v0d10v5 threshold exponent.
    #[serde(default)]
    pub ageing: Option<PathBuf>,
}

/// Nodes of one supply pair at two or more temperatures of the view's grid, at the view's
/// age and on its netlist, and one index point of an arc that is run directly at each of
/// them, outside the grid store.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SenseSpec {
    pub core: f64,
    pub io: f64,
    pub temps: Vec<f64>,
    pub arc: String,
    pub slew: f64,
    pub load: f64,
}

/// One point of an arc's derated tables against a direct run: RELATED:PIN:TIMING_TYPE and an
/// index point of the arc's table.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CheckPoint {
    pub arc: String,
    pub slew: f64,
    pub load: f64,
}

/// A held-out view with its files read.
#[derive(Clone, Debug)]
pub struct LoadedView {
    pub spec: HeldOutView,
    pub target: Target,
    pub grid: GridDefinition,
    pub sample: Sample,
    /// Every arc that is characterised and derated.
    pub arcs: ArcSet,
    pub written: ArcSet,
    /// The ageing input, resolved from the repository root; Some exactly when age is above 0.
    pub ageing: Option<PathBuf>,
}

impl LoadedView {
    /// The stencil's nodes above age 0, which run on aged netlists.
    pub fn aged_nodes(&self) -> Result<Vec<Node>> {
        Ok(stencil(&self.grid, &self.target)?.nodes().into_iter().filter(|node| node.age > 0.0).collect())
    }

    /// The stencil's fresh nodes.
    pub fn fresh_nodes(&self) -> Result<Vec<Node>> {
        Ok(stencil(&self.grid, &self.target)?.nodes().into_iter().filter(|node| node.age == 0.0).collect())
    }

    /// The view's library and file name.
    pub fn name(&self) -> String {
        format!("{}_{}", CELL, self.spec.corner)
    }

    /// The nodes of the sense check, none when the view has none.
    pub fn sense_nodes(&self) -> Vec<Node> {
        let Some(sense) = &self.spec.sense else { return Vec::new() };
        sense
            .temps
            .iter()
            .map(|&temp| Node { process: self.spec.process.clone(), core: sense.core, io: sense.io, temp, age: self.spec.age })
            .collect()
    }

    /// The check points with the arc each names.
    pub fn checks(&self) -> Result<Vec<(CheckPoint, ArcSpec)>> {
        self.spec.check.iter().map(|point| Ok((point.clone(), find_arc(&self.arcs, &point.arc)?.clone()))).collect()
    }
}

/// Reads a held-out file. Relative paths inside it are taken from `root`; the default grid
/// is the one whose node lists a held-out point must avoid on every axis it interpolates.
pub fn load(path: &Path, root: &Path, default_grid: &GridDefinition) -> Result<Vec<LoadedView>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse(&text, root, default_grid).with_context(|| format!("held-out file {}", path.display()))
}

pub fn parse(text: &str, root: &Path, default_grid: &GridDefinition) -> Result<Vec<LoadedView>> {
    let file: HeldOutFile = toml::from_str(text).context("parsing the held-out file")?;
    if file.view.is_empty() {
        bail!("the held-out file lists no view");
    }
    let mut views = Vec::new();
    for spec in file.view {
        let view = load_view(spec.clone(), root, default_grid).with_context(|| format!("held-out view {}", spec.corner))?;
        if views.iter().any(|other: &LoadedView| other.spec.corner == view.spec.corner) {
            bail!("held-out view {} is listed twice", view.spec.corner);
        }
        views.push(view);
    }
    Ok(views)
}

fn load_view(spec: HeldOutView, root: &Path, default_grid: &GridDefinition) -> Result<LoadedView> {
    let target = Target { process: spec.process.clone(), core: spec.core, io: spec.io, temp: spec.temp, age: spec.age };
    let node = Node { process: spec.process.clone(), core: spec.core, io: spec.io, temp: spec.temp, age: spec.age };
    let corner = corner_name(&node);
    if spec.corner != corner {
        bail!("corner {} does not name the view's point, which is {}", spec.corner, corner);
    }
    if !matches!(spec.netlist.as_str(), "schematic" | "extracted") {
        bail!("netlist '{}' is neither schematic nor extracted", spec.netlist);
    }
    if !(spec.trtol.is_finite() && spec.trtol > 0.0) {
        bail!("trtol {} must be positive", spec.trtol);
    }
    for (timing_type, trtol) in &spec.trtol_by_type {
        if !(trtol.is_finite() && *trtol > 0.0) {
            bail!("trtol {} of {} must be positive", trtol, timing_type);
        }
    }
    let resolve = |path: &Path| if path.is_absolute() { path.to_path_buf() } else { root.join(path) };
    let grid = GridDefinition::load(&resolve(&spec.grid))?;
    off_every_list(&grid, default_grid, &target)?;
    let ageing = match (&spec.ageing, spec.age > 0.0) {
        (Some(path), true) => {
            let path = resolve(path);
            ageing::input::AgeingInput::load(&path)?;
            Some(path)
        }
        (None, true) => bail!("an aged view (age {} years) needs an ageing input", spec.age),
        (Some(path), false) => bail!("a fresh view takes no ageing input, and {} is given", path.display()),
        (None, false) => None,
    };
    if spec.age == 0.0 && stencil(&grid, &target)?.age.nodes.iter().any(|age| *age > 0.0) {
        bail!("a fresh view's stencil holds aged nodes");
    }

    let mut arcs = ArcSet { arc: Vec::new(), capacitance: Vec::new() };
    for path in &spec.arcs {
        let set = ArcSet::load(&resolve(path))?;
        for arc in set.arc {
            if arcs.arc.iter().any(|other| other.label() == arc.label()) {
                bail!("arc {} is listed twice", arc.label());
            }
            arcs.arc.push(arc);
        }
        for cap in set.capacitance {
            if !arcs.capacitance.iter().any(|other| other.pin == cap.pin && other.when == cap.when) {
                arcs.capacitance.push(cap);
            }
        }
    }
    if arcs.arc.is_empty() {
        bail!("the view's arc sets hold no arc");
    }
    let written = ArcSet::load(&resolve(&spec.written))?;
    for arc in &written.arc {
        if !arcs.arc.iter().any(|other| other.label() == arc.label()) {
            bail!("written arc {} is not among the characterised arcs", arc.label());
        }
    }

    let sample = Sample {
        name: format!("{}_{}", CELL, spec.corner),
        process: spec.process.clone(),
        core: spec.core,
        io: spec.io,
        temp: spec.temp,
        age: spec.age,
        slews: spec.slews.clone(),
        loads: spec.loads.clone(),
        grids: spec.grids.clone(),
    };
    sample.validate()?;

    // signoff simulates the combinational arcs of a written view; every other arc needs a
    // point of our own.
    for arc in &arcs.arc {
        let simulated = arc.timing_type == "combinational" && written.arc.iter().any(|other| other.label() == arc.label());
        let checked = spec.check.iter().any(|point| point.arc == arc_name(arc));
        if !simulated && !checked {
            bail!("arc {} is not simulated by signoff and has no check point", arc.label());
        }
    }
    for (number, point) in spec.check.iter().enumerate() {
        let arc = find_arc(&arcs, &point.arc)?;
        if spec.check[..number].iter().any(|other| other.arc == point.arc) {
            bail!("arc {} has two check points", point.arc);
        }
        let (slews, loads) = sample.axes(arc)?;
        if !slews.contains(&point.slew) || !loads.contains(&point.load) {
            bail!("check point {}:{} of {} is not an index point of its table", point.slew, point.load, point.arc);
        }
    }
    if let Some(sense) = &spec.sense {
        if sense.temps.len() < 2 || sense.temps.windows(2).any(|two| !(two[1] > two[0])) {
            bail!("the sense check needs two or more temperatures, each above the one before");
        }
        for (axis, values, nodes) in [("core", vec![sense.core], &grid.core), ("io", vec![sense.io], &grid.io), ("temp", sense.temps.clone(), &grid.temp)] {
            if let Some(value) = values.iter().find(|value| !nodes.contains(value)) {
                bail!("the sense check's {} {} is no node of the view's grid", axis, value);
            }
        }
        let arc = find_arc(&arcs, &sense.arc)?;
        let (slews, loads) = sample.axes(arc)?;
        if !slews.contains(&sense.slew) || !loads.contains(&sense.load) {
            bail!("sense point {}:{} of {} is not an index point of its table", sense.slew, sense.load, sense.arc);
        }
    }
    // A timing type at another trtol is taken only where its own direct-run points, at
    // signoff's tolerances, judge every arc of it.
    for timing_type in spec.trtol_by_type.keys() {
        let of_type: Vec<&ArcSpec> = arcs.arc.iter().filter(|arc| &arc.timing_type == timing_type).collect();
        if of_type.is_empty() {
            bail!("trtol is given for timing type {}, which no arc of the view has", timing_type);
        }
        for arc in of_type {
            if !spec.check.iter().any(|point| point.arc == arc_name(arc)) {
                bail!("arc {} has its own trtol and no check point", arc.label());
            }
        }
    }
    Ok(LoadedView { spec, target, grid, sample, arcs, written, ageing })
}

/// signoff's corner name of a node: its name without a zero age.
pub fn corner_name(node: &Node) -> String {
    node.name().trim_end_matches("_0y").to_string()
}

/// A held-out point lies inside its grid, and off the node lists of the default grid and of
/// its own grid on every axis that it interpolates (an axis on which it sits on a node of
/// its own grid takes that node alone). At least one axis is interpolated.
pub fn off_every_list(grid: &GridDefinition, default_grid: &GridDefinition, target: &Target) -> Result<()> {
    let found = stencil(grid, target)?;
    if let Some((axis, distance)) = found.extrapolated(target).first() {
        bail!("the point lies {} beyond the grid on {}, so it would be extrapolated", distance, axis);
    }
    let axes = [
        ("core", target.core, &grid.core, &default_grid.core),
        ("io", target.io, &grid.io, &default_grid.io),
        ("temp", target.temp, &grid.temp, &default_grid.temp),
        ("age", target.age, &grid.age, &default_grid.age),
    ];
    let mut interpolated = 0;
    for (axis, value, own, default) in axes {
        if own.contains(&value) {
            continue;
        }
        interpolated += 1;
        if default.contains(&value) {
            bail!("{} {} is a node of the default grid", axis, value);
        }
    }
    if interpolated == 0 {
        bail!("the point is a node of its grid, so nothing is interpolated");
    }
    Ok(())
}

fn arc_name(arc: &ArcSpec) -> String {
    format!("{}:{}:{}", arc.related_pin, arc.pin, arc.timing_type)
}

/// The arc named RELATED:PIN:TIMING_TYPE.
pub fn find_arc<'a>(arcs: &'a ArcSet, name: &str) -> Result<&'a ArcSpec> {
    let found: Vec<&ArcSpec> = arcs.arc.iter().filter(|arc| arc_name(arc) == name).collect();
    match found.as_slice() {
        [single] => Ok(single),
        [] => bail!("no arc {} is characterised", name),
        _ => bail!("{} arcs are named {}", found.len(), name),
    }
}

/// The derated tables of one arc, by kind. An arc or a table kind that the derate did not
/// yield fails.
pub fn derated_tables(tables: &NodeTables, arc: &ArcSpec) -> Result<BTreeMap<String, Table>> {
    let found = tables
        .arcs
        .iter()
        .find(|other| other.is_of(arc))
        .with_context(|| format!("the derate of {} yields no {} table", tables.node, arc_name(arc)))?;
    let mut result = BTreeMap::new();
    for kind in table_kinds(&arc.timing_type)? {
        let values = found
            .tables
            .get(*kind)
            .with_context(|| format!("the derate of {} yields no {} table of {}", tables.node, kind, arc_name(arc)))?;
        let table = Table { index_1: found.index_1.clone(), index_2: found.index_2.clone(), values: values.clone() };
        table.check_shape().with_context(|| format!("{} of {}", kind, arc_name(arc)))?;
        result.insert(kind.to_string(), table);
    }
    Ok(result)
}

/// The derated tables that `derate` wrote for a view; a file that is missing, garbled or of
/// another point fails.
pub fn read_derated(path: &Path, view: &LoadedView) -> Result<NodeTables> {
    let tables = characterise::flow::read_node(path)?;
    let node = Node {
        process: view.target.process.clone(),
        core: view.target.core,
        io: view.target.io,
        temp: view.target.temp,
        age: view.target.age,
    };
    if tables.node != node.name() {
        bail!("{} holds the tables of {}, not of {}", path.display(), tables.node, node.name());
    }
    Ok(tables)
}

/// Derated tables against the direct run of the same point: every table kind of the arc, in
/// library time units, within check::point_check's 5 percent or 2 ps.
pub fn compare(
    derated: &NodeTables,
    direct: &NodeTables,
    arc: &ArcSpec,
    point: &CheckPoint,
    time_unit_ps: f64,
) -> Result<Vec<PointRow>> {
    let tables = derated_tables(derated, arc)?;
    let measured = derated_tables(direct, arc).context("the direct run")?;
    let mut spice = BTreeMap::new();
    for (kind, table) in &measured {
        let value = check::interp::bilinear(table, point.slew, point.load)
            .with_context(|| format!("the direct run's {} at {}:{}", kind, point.slew, point.load))?;
        spice.insert(kind.clone(), value);
    }
    let mut rows = compare_point(&tables, point.slew, point.load, &spice, time_unit_ps)?;
    for row in &mut rows {
        row.table = format!("{} {}", arc_name(arc), row.table);
    }
    Ok(rows)
}

/// Runs every check point of a view directly at the view's own point, on the netlist that
/// signoff simulates at its corner and at signoff's tolerances, in one pool: the pad's
/// capacitance first (a `PAD` load counts it), then the timing points. Returns each table
/// kind of each checked arc against its derated value.
pub fn direct_checks(view: &LoadedView, modes: &Modes, jobs: usize, build: &Path) -> Result<Vec<PointRow>> {
    let tables_path = build.join("views").join(format!("{}.tables.json", view.name()));
    let derated = read_derated(&tables_path, view)?;
    let netlist = build.join("netlist").join(format!("{}.sp", view.spec.corner));
    if !netlist.is_file() {
        bail!("no netlist {} for corner {}", netlist.display(), view.spec.corner);
    }
    let (pad, mut setup) = crate::pad_and_setup(&view.target.process, &netlist, build, jobs)?;
    // decks on an aged netlist take Sparse, as its nodes did (AgedNetlists::setup_for)
    if view.target.age > 0.0 {
        setup.numerics.klu = false;
    }
    let checks = view.checks()?;
    let Some((first, _)) = checks.first() else {
        bail!("view {} has no check point", view.spec.corner);
    };
    let mut arcs = ArcSet { arc: Vec::new(), capacitance: Vec::new() };
    let mut grids = BTreeMap::new();
    for (number, (point, arc)) in checks.iter().enumerate() {
        let grid = format!("check{}", number);
        grids.insert(grid.clone(), Grid { slews: vec![point.slew], loads: vec![point.load] });
        arcs.arc.push(ArcSpec { grid: Some(grid), ..arc.clone() });
        for cap in view.arcs.capacitance.iter().filter(|cap| cap.pin == arc.pin) {
            if !arcs.capacitance.iter().any(|other| other.pin == cap.pin && other.when == cap.when) {
                arcs.capacitance.push(cap.clone());
            }
        }
    }
    // Every arc names its own grid, so the sample's own axes are never read.
    let sample = Sample { grids, slews: vec![first.slew], loads: vec![first.load], ..view.sample.clone() };
    sample.validate()?;
    let (mut direct, stats) = characterise::flow::characterise_nodes(&pad, modes, &arcs, &[sample], &setup)?;
    eprintln!("{} direct runs: {}", view.spec.corner, crate::run_summary(&stats));
    let direct = direct.pop().context("the direct run yielded no node")?;
    if let Some(failure) = direct.failed.first() {
        bail!(
            "the direct run at {} failed {} times, first {} at {} ({}: {})",
            view.spec.corner,
            direct.failed.len(),
            failure.arc,
            failure.point,
            failure.measure,
            failure.log_line
        );
    }
    let time_unit_ps = pad.header.time_unit.scale / 1e-12;
    let mut rows = Vec::new();
    for (point, arc) in &checks {
        rows.extend(compare(&derated, &direct, arc, point, time_unit_ps)?);
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use characterise::flow::ArcTables;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    fn default_grid() -> GridDefinition {
        GridDefinition::from_str(include_str!("../../../config/grid_default.toml")).unwrap()
    }

    const FILE: &str = include_str!("../../../tests/cases/held_out.toml");

    /// The CI file with the enable and disable arcs at trtol 1.
    fn with_trtol_by_type() -> String {
        let block = "[view.trtol_by_type]\nthree_state_enable = 1.0\nthree_state_disable = 1.0\n\n[view.grids.enable]";
        let text = FILE.replacen("[view.grids.enable]", block, 1);
        assert_ne!(text, FILE);
        text
    }

    #[test]
    fn the_ci_file_reads() {
        let views = parse(FILE, &root(), &default_grid()).unwrap();
        assert_eq!(views.len(), 2);
        let view = &views[0];
        assert_eq!(view.name(), "sky130_fd_io__top_gpiov2_tt_100C_1v70_3v15");
        assert_eq!(view.arcs.arc.len(), 4);
        assert_eq!(view.written.arc.len(), 2);
        assert_eq!(view.checks().unwrap().len(), 3);
        assert!(view.spec.trtol_by_type.is_empty() && view.ageing.is_none());
        assert!(view.aged_nodes().unwrap().is_empty());
        let aged = &views[1];
        assert_eq!(aged.name(), "sky130_fd_io__top_gpiov2_tt_080C_1v80_3v30_5y");
        assert!(aged.ageing.as_ref().is_some_and(|path| path.ends_with("tests/cases/ageing/held_out.toml")));
        let names = |nodes: Vec<Node>| nodes.iter().map(Node::name).collect::<Vec<_>>();
        assert_eq!(names(aged.aged_nodes().unwrap()), vec!["tt_065C_1v80_3v30_10y", "tt_100C_1v80_3v30_10y"]);
        // its fresh nodes are the fresh view's sense nodes, which the fresh view's request runs
        assert_eq!(names(aged.fresh_nodes().unwrap()), names(view.sense_nodes()));
        assert_eq!(aged.checks().unwrap().len(), 3);
        let views = parse(&with_trtol_by_type(), &root(), &default_grid()).unwrap();
        assert_eq!(views[0].spec.trtol_by_type.len(), 2);
    }

    #[test]
    fn garbled_or_wrong_files_fail() {
        let grid = default_grid();
        for (from, to) in [
            ("corner = \"tt_100C_1v70_3v15\"", "corner = \"tt_100C_1v70_3v16\""),
            ("netlist = \"schematic\"", "netlist = \"nokit\""),
            ("trtol = ", "trtol = -"),
            ("core = 1.70", "core = 1.80\ncore = 1.70"),
            ("[[view]]", "[[views]]"),
            ("arc = \"OE_N:PAD:three_state_disable\"", "arc = \"OE_N:PAD:three_state\""),
            ("config/grid_ci.toml", "config/no_grid.toml"),
        ] {
            assert!(FILE.contains(from), "{}", from);
            assert!(parse(&FILE.replacen(from, to, 1), &root(), &grid).is_err(), "{} -> {}", from, to);
        }
        let with_trtol = with_trtol_by_type();
        for to in [
            "three_state_enable = -1.0",
            "three_state_enable = nan",
            "three_state_gate = 1.0",
            // OUT to PAD is simulated by signoff and has no check point of ours
            "combinational = 1.0",
        ] {
            let text = with_trtol.replacen("three_state_enable = 1.0", to, 1);
            assert!(parse(&text, &root(), &grid).is_err(), "{}", to);
        }
        assert!(parse("", &root(), &grid).is_err());
        assert!(load(Path::new("/nonexistent/held_out.toml"), &root(), &grid).is_err());
    }

    #[test]
    fn an_aged_view_needs_its_ageing_input_and_a_fresh_one_takes_none() {
        let grid = default_grid();
        let aged_start = FILE.find("corner = \"tt_080C_1v80_3v30_5y\"").unwrap();
        let (fresh, aged) = FILE.split_at(aged_start);
        let without = format!("{}{}", fresh, aged.replacen("ageing = \"tests/cases/ageing/held_out.toml\"\n", "", 1));
        assert!(parse(&without, &root(), &grid).unwrap_err().to_string().contains("held-out view tt_080C_1v80_3v30_5y"));
        let missing = FILE.replacen("tests/cases/ageing/held_out.toml", "tests/cases/ageing/nokit.toml", 1);
        assert!(parse(&missing, &root(), &grid).is_err());
        let garbled = FILE.replacen("tests/cases/ageing/held_out.toml", "tests/cases/ageing/garbled.toml", 1);
        assert!(parse(&garbled, &root(), &grid).is_err());
        let fresh_with_input = FILE.replacen("trtol = 0.15\n", "trtol = 0.15\nageing = \"tests/cases/ageing/held_out.toml\"\n", 1);
        assert_ne!(fresh_with_input, FILE);
        assert!(parse(&fresh_with_input, &root(), &grid).is_err());
    }

    #[test]
    fn every_arc_that_signoff_does_not_simulate_has_a_point_on_its_index() {
        let grid = default_grid();
        let start = FILE.find("[[view.check]]\narc = \"PAD:IN:combinational\"").unwrap();
        let end = start + FILE[start..].find("\n\n").unwrap_or(FILE.len() - start);
        assert!(parse(&format!("{}{}", &FILE[..start], &FILE[end..]), &root(), &grid).is_err());
        let off_index = FILE.replacen("slew = 0.5\nload = 0.2", "slew = 0.5\nload = 0.1", 1);
        assert_ne!(off_index, FILE);
        assert!(parse(&off_index, &root(), &grid).is_err());
    }

    fn target(core: f64, io: f64, temp: f64, age: f64) -> Target {
        Target { process: "tt".into(), core, io, temp, age }
    }

    #[test]
    fn held_out_points_lie_off_every_list_they_interpolate() {
        let ci = GridDefinition::from_str(include_str!("../../../config/grid_ci.toml")).unwrap();
        let default = default_grid();
        assert!(off_every_list(&ci, &default, &target(1.70, 3.15, 100.0, 0.0)).is_ok());
        // a node of the CI grid interpolates nothing
        assert!(off_every_list(&ci, &default, &target(1.80, 3.30, 100.0, 0.0)).is_err());
        // 80 C lies between the CI nodes and off the default list; 25 C lies on the default list
        assert!(off_every_list(&ci, &default, &target(1.80, 3.30, 80.0, 0.0)).is_ok());
        let coarse = GridDefinition::from_str("core = [1.6, 1.8]\nio = [3.0, 3.6]\ntemp = [0.0, 100.0]\nage = [0.0]\n").unwrap();
        assert!(off_every_list(&coarse, &default, &target(1.70, 3.15, 25.0, 0.0)).is_err());
        assert!(off_every_list(&coarse, &default, &target(1.70, 3.30, 50.0, 0.0)).is_err());
        // beyond the grid is extrapolation, never a held-out point
        assert!(off_every_list(&ci, &default, &target(1.70, 3.15, 110.0, 0.0)).is_err());
    }

    fn node(value: f64) -> NodeTables {
        let tables: BTreeMap<String, Vec<Vec<f64>>> = ["cell_rise", "cell_fall"]
            .iter()
            .enumerate()
            .map(|(number, kind)| {
                let shift = number as f64;
                (kind.to_string(), vec![vec![value + shift, value + shift + 0.5], vec![value + shift + 0.2, value + shift + 0.9]])
            })
            .collect();
        NodeTables {
            node: "tt_100C_1v70_3v15_0y".into(),
            process: "tt".into(),
            core: 1.7,
            io: 3.15,
            temp: 100.0,
            age: 0.0,
            capacitances: Vec::new(),
            arcs: vec![ArcTables {
                pin: "PAD".into(),
                related_pin: "OE_N".into(),
                timing_type: "three_state_disable".into(),
                timing_sense: "positive_unate".into(),
                when: "DM[2] & DM[1] & !DM[0] & !SLOW".into(),
                index_1: vec![0.01, 1.5],
                index_2: vec![2.4, 15.6],
                tables,
            }],
            failed: Vec::new(),
            key: String::new(),
            points: Vec::new(),
            retried: Vec::new(),
            netlist_sha256: String::new(),
        }
    }

    fn disable() -> ArcSpec {
        let set = ArcSet::from_str(include_str!("../../../config/arcs_missed.toml")).unwrap();
        set.arc.into_iter().find(|arc| arc.timing_type == "three_state_disable").unwrap()
    }

    #[test]
    fn derated_against_direct_within_five_percent() {
        let point = CheckPoint { arc: "OE_N:PAD:three_state_disable".into(), slew: 1.5, load: 15.6 };
        // the derated corner (1.5, 15.6) holds 2.9 and 3.9; the bound is 5 percent of the direct run
        let scaled = |factor: f64| {
            let mut derated = node(2.0);
            derated.arcs[0].tables.get_mut("cell_fall").unwrap()[1][1] *= factor;
            derated
        };
        for (factor, misses) in [(1.0499, 0), (0.9501, 0), (1.0501, 1), (0.9499, 1)] {
            let rows = compare(&scaled(factor), &node(2.0), &disable(), &point, 1000.0).unwrap();
            assert_eq!(rows.len(), 2);
            assert_eq!(rows.iter().filter(|row| !row.pass).count(), misses, "factor {}", factor);
            assert_eq!(check::point_check::verdict(&rows).is_err(), misses > 0);
        }
    }

    #[test]
    fn a_garbled_or_other_tables_file_fails() {
        let view = parse(FILE, &root(), &default_grid()).unwrap().remove(0);
        let folder = std::env::temp_dir().join(format!("ark_held_out_read_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("tables.json");
        assert!(read_derated(&path, &view).is_err());
        let text = serde_json::to_string(&node(2.0)).unwrap();
        std::fs::write(&path, &text).unwrap();
        assert!(read_derated(&path, &view).is_ok());
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        assert!(read_derated(&path, &view).is_err());
        std::fs::write(&path, text.replace("tt_100C_1v70_3v15_0y", "tt_100C_1v80_3v30_0y")).unwrap();
        assert!(read_derated(&path, &view).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_derated_table_fails() {
        let point = CheckPoint { arc: "OE_N:PAD:three_state_disable".into(), slew: 1.5, load: 15.6 };
        let mut cut = node(2.0);
        cut.arcs[0].tables.remove("cell_fall");
        assert!(compare(&cut, &node(2.0), &disable(), &point, 1000.0).is_err());
        let mut none = node(2.0);
        none.arcs.clear();
        assert!(compare(&none, &node(2.0), &disable(), &point, 1000.0).is_err());
        assert!(compare(&node(2.0), &none, &disable(), &point, 1000.0).is_err());
        let mut garbled = node(2.0);
        garbled.arcs[0].tables.get_mut("cell_rise").unwrap()[1].pop();
        assert!(compare(&garbled, &node(2.0), &disable(), &point, 1000.0).is_err());
        let off = CheckPoint { load: 20.0, ..point };
        assert!(compare(&node(2.0), &node(2.0), &disable(), &off, 1000.0).is_err());
    }
}
