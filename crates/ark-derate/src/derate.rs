use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{bail, Result};

use characterise::config::{ArcSet, Modes, Sample};
use characterise::decks::Numerics;
use characterise::derate::AgedNetlists;
use characterise::grid::{distance_text, stencil, GridDefinition, Target};
use characterise::pad::Node;
use characterise::sense;

use crate::{kit_liberty, pad_and_setup, run_summary, view_text, Made, Provenance, CELL};

/// Wall time of one timing point on one core: an OUT to PAD point of the CI sample
/// (doc/results.md, "Time of one point", reduce-check-2).
pub const EXTRACTED_POINT_SECONDS: f64 = 76.7;
pub const SCHEMATIC_POINT_SECONDS: f64 = 45.6;

/// What a derate needs before anything runs: the stencil, its nodes, the points each node
/// holds and the core-hours they cost, and the axes on which the target is extrapolated.
pub fn plan(grid: &GridDefinition, grid_name: &str, target: &Target, sample: &Sample, arcs: &ArcSet, point_seconds: f64, ageing: bool) -> Result<String> {
    if !matches!(target.process.as_str(), "tt" | "ss" | "ff") {
        bail!("process '{}' is not one of tt, ss, ff", target.process);
    }
    characterise::config::check_point(target.core, target.io, target.temp, target.age)?;
    let header = crate::kit_liberty(&target.process)?;
    if !header.is_file() {
        bail!("the kit header library of process {} is missing at {}", target.process, header.display());
    }
    let stencil = stencil(grid, target)?;
    // the interpolation refuses this after the nodes have run, so the plan refuses it first
    if stencil.age.nodes.iter().any(|age| *age > 0.0) && !ageing {
        bail!("the stencil of age {} holds aged nodes, which need an ageing input (--ageing)", target.age);
    }
    let mut text = String::new();
    writeln!(
        text,
        "target {} {} C {:.2}/{:.2} V, age {} y, grid {}",
        target.process, target.temp, target.core, target.io, target.age, grid_name
    )?;
    for (name, axis) in [
        ("core supply (V)", &stencil.core),
        ("I/O supply (V)", &stencil.io),
        ("temperature (C)", &stencil.temp),
        ("age (years)", &stencil.age),
    ] {
        let values: Vec<String> = axis.nodes.iter().map(|value| value.to_string()).collect();
        writeln!(text, "  {:<16} {}", name, values.join(" "))?;
    }

    let nodes = stencil.nodes();
    writeln!(text, "{} nodes", nodes.len())?;
    for node in &nodes {
        writeln!(text, "  {}", node.name())?;
    }

    let mut timing_points = 0;
    let mut parts = Vec::new();
    for arc in &arcs.arc {
        let (slews, loads) = sample.axes(arc)?;
        let count = slews.len() * loads.len();
        timing_points += count;
        parts.push(format!("{} to {} {} {}", arc.related_pin, arc.pin, arc.timing_type, count));
    }
    writeln!(
        text,
        "points per node: {} timing ({}), {} capacitance",
        timing_points,
        parts.join(", "),
        arcs.capacitance.len()
    )?;
    let hours = nodes.len() as f64 * timing_points as f64 * point_seconds / 3600.0;
    writeln!(
        text,
        "estimate: {} nodes x {} timing points x {} s = {:.2} core-hours",
        nodes.len(),
        timing_points,
        point_seconds,
        hours
    )?;

    let marks = stencil.extrapolated(target);
    if marks.is_empty() {
        writeln!(text, "inside the grid on every axis")?;
    }
    for (axis, distance) in marks {
        writeln!(text, "extrapolated on {} by {} beyond its last node", axis, distance_text(distance))?;
    }
    Ok(text)
}

/// A view to derate and where its inputs lie.
pub struct ViewRequest<'a> {
    pub target: Target,
    pub grid: &'a GridDefinition,
    pub sample: &'a Sample,
    /// Arcs characterised at every node and derated.
    pub arcs: &'a ArcSet,
    /// Arcs the Liberty file holds; every derated arc when None.
    pub written: Option<&'a ArcSet>,
    pub modes: &'a Modes,
    /// The netlist the nodes are characterised on, and its kind as `ark_netlist` names it.
    pub netlist: &'a Path,
    pub netlist_kind: &'static str,
    pub numerics: Numerics,
    /// trtol of the timing points of some timing types, where it differs from `numerics`.
    pub trtol_by_type: BTreeMap<String, f64>,
    pub jobs: usize,
    pub build: &'a Path,
    /// Nodes characterised and stored beside the stencil's, in the same request.
    pub extra: &'a [Node],
    /// The netlists of the stencil's nodes above age 0 and the ageing exponent; None when
    /// every node is fresh.
    pub aged: Option<&'a AgedNetlists>,
    /// The ageing input as the view's header names it, with `aged`.
    pub ageing_label: Option<String>,
}

fn node_of(target: &Target) -> Node {
    Node { process: target.process.clone(), core: target.core, io: target.io, temp: target.temp, age: target.age }
}

/// What a derate wrote.
pub struct ViewFiles {
    pub view: PathBuf,
    /// Every derated table, written or not.
    pub tables: PathBuf,
    /// The netlist signoff simulates at the view's corner (`build/netlist/{corner}.sp`).
    pub netlist: PathBuf,
}

/// Derates the nodes of the target's stencil into a view. Writes the temperature report of the
/// stencil's nodes with its plot (`{name}.sense.md`, `.sense.png`), puts the characterised
/// netlist under the view's corner name for signoff (never replacing a different one; an aged
/// target's corner netlist is the one `ark-derate age` wrote, which must be there before
/// anything runs), then writes every derated table as `{name}.tables.json`, and the view
/// (only the arcs of `written`) last.
pub fn derate_view(request: &ViewRequest) -> Result<ViewFiles> {
    if request.target.age > 0.0 {
        let path = request.build.join("netlist").join(format!("{}.sp", crate::held_out::corner_name(&node_of(&request.target))));
        if !path.is_file() {
            bail!("the aged corner netlist {} is missing; `ark-derate age` writes it before the view", path.display());
        }
    }
    let (pad, mut setup) = pad_and_setup(&request.target.process, request.netlist, request.build, request.jobs)?;
    setup.numerics = request.numerics;
    setup.trtol_by_type = request.trtol_by_type.clone();
    let derated = characterise::derate::derate_beside(
        &pad,
        request.modes,
        request.arcs,
        request.sample,
        request.grid,
        &request.target,
        request.extra,
        &setup,
        request.aged,
        &request.build.join("grid"),
    )?;
    eprintln!(
        "{}: nodes characterised {}, reused from the store {}",
        derated.tables.node,
        derated.built.len(),
        derated.reused.len()
    );
    eprintln!("{}: {}", derated.tables.node, run_summary(&derated.stats));

    let target = &request.target;
    let corner = crate::held_out::corner_name(&node_of(target));
    let name = format!("{}_{}", CELL, corner);
    let views = request.build.join("views");
    let tables_path = views.join(format!("{}.tables.json", name));
    let tables_text = serde_json::to_string_pretty(&derated.tables)?;

    let mut written = derated.tables.clone();
    if let Some(set) = request.written {
        written.arcs.retain(|arc| set.arc.iter().any(|spec| arc.is_of(spec)));
        written.capacitances.retain(|cap| set.capacitance.iter().any(|spec| spec.pin == cap.pin && spec.when == cap.when));
        if written.arcs.len() != set.arc.len() {
            bail!("the derate of {} yields {} of the {} arcs the view writes", name, written.arcs.len(), set.arc.len());
        }
    }
    let kit = liberty::parse_file(&kit_liberty(&target.process)?)?;
    let mut library = characterise::view::write_view(&kit, request.modes, &name, &written)?;
    characterise::view::mark_extrapolated(&mut library, &derated.extrapolated)?;
    let view = views.join(format!("{}.lib", name));
    let provenance = Provenance {
        made: Made::Derated {
            target: derated.tables.node.clone(),
            nodes: derated.nodes.iter().map(|node| node.node.clone()).collect(),
            ageing: request.ageing_label.clone(),
        },
        netlist: request.netlist_kind,
    };
    let text = view_text(&library, &provenance, &view)?;

    // TEMPERATURE REPORT OVER THE STENCIL
    let report = sense::report(&derated.nodes, sense::Scope::View { temp: target.temp })?;
    let markdown = sense::markdown(&report, &format!("{}, over the nodes it is derated from", name))?;
    characterise::publish::write_atomic(&views.join(format!("{}.sense.md", name)), markdown.as_bytes())?;
    let time_unit = liberty::header_facts(&kit)?.time_unit.text.clone();
    sense::plot(&sense::series(&derated.nodes)?, Path::new(sense::PLOT_FONT), &time_unit, &views.join(format!("{}.sense.png", name)))?;

    // A reader that starts at the view's rename finds the netlist and the tables whole. An
    // aged corner's netlist has one writer, `ark-derate age`, which wrote it before the nodes
    // ran; it must be there, and a derate never puts the fresh netlist in its place.
    let netlist = request.build.join("netlist").join(format!("{}.sp", corner));
    let source = if target.age > 0.0 {
        if !netlist.is_file() {
            bail!("the aged corner netlist {} is missing; `ark-derate age` writes it before the view", netlist.display());
        }
        netlist.clone()
    } else {
        request.netlist.to_path_buf()
    };
    characterise::publish::publish_view(
        Some((&source, &netlist)),
        Some((&tables_path, tables_text.as_bytes())),
        (&view, text.as_bytes()),
    )?;
    eprintln!("wrote {}", view.display());
    Ok(ViewFiles { view, tables: tables_path, netlist })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inputs() -> (Sample, ArcSet) {
        (
            Sample::from_str(include_str!("../../../config/ci_sample.toml")).unwrap(),
            ArcSet::from_str(include_str!("../../../config/arcs.toml")).unwrap(),
        )
    }

    fn target(core: f64, io: f64, temp: f64) -> Target {
        Target { process: "tt".into(), core, io, temp, age: 0.0 }
    }

    #[test]
    fn ci_grid_plans_six_nodes() {
        let grid = GridDefinition::from_str(include_str!("../../../config/grid_ci.toml")).unwrap();
        let (sample, arcs) = inputs();
        let text = plan(&grid, "grid_ci", &target(1.70, 3.15, 100.0), &sample, &arcs, EXTRACTED_POINT_SECONDS, false).unwrap();
        assert!(text.contains("\n6 nodes\n"), "{}", text);
        assert!(text.contains("tt_100C_1v60_3v00_0y") && text.contains("tt_100C_1v80_3v60_0y"), "{}", text);
        // 12 OUT to PAD points and 8 enable points a node
        assert!(text.contains("points per node: 20 timing"), "{}", text);
        assert!(text.contains("6 nodes x 20 timing points x 76.7 s = 2.56 core-hours"), "{}", text);
        assert!(text.contains("inside the grid on every axis"), "{}", text);
    }

    #[test]
    fn process_stays_the_targets() {
        let grid = GridDefinition::from_str(include_str!("../../../config/grid_ci.toml")).unwrap();
        let (sample, arcs) = inputs();
        for process in ["ss", "ff"] {
            let target = Target { process: process.into(), ..target(1.70, 3.15, 100.0) };
            let text = plan(&grid, "grid_ci", &target, &sample, &arcs, EXTRACTED_POINT_SECONDS, false).unwrap();
            let nodes: Vec<&str> = text.lines().filter(|line| line.contains("C_1v")).collect();
            assert!(!nodes.is_empty() && nodes.iter().all(|line| line.contains(&format!("{}_100C", process))), "{}", text);
            assert!(!text.contains("tt_"), "{}", text);
        }
        // a process between corners, or none of the kit's, is refused
        for process in ["sf", "tt_ss", "nokit"] {
            let target = Target { process: process.into(), ..target(1.70, 3.15, 100.0) };
            assert!(plan(&grid, "grid_ci", &target, &sample, &arcs, EXTRACTED_POINT_SECONDS, false).is_err(), "{}", process);
        }
    }

    #[test]
    fn points_that_no_pad_runs_at_are_refused() {
        let grid = GridDefinition::from_str(include_str!("../../../config/grid_ci.toml")).unwrap();
        let (sample, arcs) = inputs();
        for bad in [
            target(0.0, 3.15, 100.0),
            target(1.7, -3.3, 100.0),
            target(1.7, 3.15, -274.0),
            target(1.7, 3.15, f64::NAN),
            Target { age: -1.0, ..target(1.7, 3.15, 100.0) },
            Target { age: 5.0, ..target(1.7, 3.15, 100.0) },
        ] {
            assert!(plan(&grid, "grid_ci", &bad, &sample, &arcs, EXTRACTED_POINT_SECONDS, false).is_err(), "{:?}", bad.temp);
        }
        // -40 C lies on the default grid's temperature list and plans
        let default = GridDefinition::from_str(include_str!("../../../config/grid_default.toml")).unwrap();
        assert!(plan(&default, "grid_default", &target(1.7, 3.15, -40.0), &sample, &arcs, EXTRACTED_POINT_SECONDS, false).is_ok());
    }

    #[test]
    fn default_grid_plans_sixteen_nodes_off_every_list() {
        let grid = GridDefinition::from_str(include_str!("../../../config/grid_default.toml")).unwrap();
        let (sample, arcs) = inputs();
        let text = plan(&grid, "grid_default", &target(1.70, 3.15, 50.0), &sample, &arcs, SCHEMATIC_POINT_SECONDS, false).unwrap();
        assert!(text.contains("\n16 nodes\n"), "{}", text);
    }

    #[test]
    fn extrapolation_is_named() {
        let grid = GridDefinition::from_str(include_str!("../../../config/grid_ci.toml")).unwrap();
        let (sample, arcs) = inputs();
        let text = plan(&grid, "grid_ci", &target(1.70, 3.15, 130.0), &sample, &arcs, EXTRACTED_POINT_SECONDS, false).unwrap();
        assert!(text.contains("extrapolated on temp by 30 beyond its last node"), "{}", text);
        // aged nodes without an ageing input: the plan refuses what the derate would refuse
        assert!(plan(&grid, "grid_ci", &Target { age: 5.0, ..target(1.7, 3.15, 100.0) }, &sample, &arcs, 1.0, false).is_err());
        assert!(plan(&grid, "grid_ci", &Target { age: 10.0, ..target(1.7, 3.15, 100.0) }, &sample, &arcs, 1.0, false).is_err());
        assert!(plan(&grid, "grid_ci", &target(f64::NAN, 3.15, 100.0), &sample, &arcs, 1.0, false).is_err());
        let unknown = Target { process: "nokit".into(), ..target(1.7, 3.15, 100.0) };
        assert!(plan(&grid, "grid_ci", &unknown, &sample, &arcs, 1.0, false).is_err());
    }

    #[test]
    fn the_aged_view_plans_four_nodes_with_an_ageing_input() {
        let grid = GridDefinition::from_str(include_str!("../../../config/grid_ci.toml")).unwrap();
        let (sample, arcs) = inputs();
        let aged = Target { age: 5.0, ..target(1.80, 3.30, 80.0) };
        let text = plan(&grid, "grid_ci", &aged, &sample, &arcs, SCHEMATIC_POINT_SECONDS, true).unwrap();
        assert!(text.contains("\n4 nodes\n"), "{}", text);
        for node in ["tt_065C_1v80_3v30_0y", "tt_065C_1v80_3v30_10y", "tt_100C_1v80_3v30_0y", "tt_100C_1v80_3v30_10y"] {
            assert!(text.contains(node), "{} in {}", node, text);
        }
        // beyond the last age node it is extrapolated in t^n and marked
        let old = Target { age: 20.0, ..target(1.80, 3.30, 80.0) };
        let text = plan(&grid, "grid_ci", &old, &sample, &arcs, SCHEMATIC_POINT_SECONDS, true).unwrap();
        assert!(text.contains("extrapolated on age by 10 beyond its last node"), "{}", text);
    }
}
