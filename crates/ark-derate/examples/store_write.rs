//! Time to write a view from a full store: 16 stencil nodes read from JSON, every entry
//! interpolated, the view written and read back. The node tables are copies of one stored
//! node, scaled per node so that the stencil's corners differ; they time the tool, not a pad.
//!
//! cargo run --release -p ark-derate --example store_write -- build/grid/tt/tt_025C_1v80_3v30_0y.json

use std::collections::BTreeMap;
use std::time::Instant;

use anyhow::{Context, Result};
use characterise::config::Modes;
use characterise::derate::interpolate_tables;
use characterise::flow::{read_node, write_node};
use characterise::grid::{stencil, GridDefinition, Target};

fn main() -> Result<()> {
    let source = std::env::args().nth(1).context("give a stored node (JSON)")?;
    let base = read_node(std::path::Path::new(&source))?;
    let grid = GridDefinition::from_str(include_str!("../../../config/grid_default.toml"))?;
    let target = Target { process: base.process.clone(), core: 1.70, io: 3.15, temp: 50.0, age: 0.0 };
    let stencil = stencil(&grid, &target)?;
    let store = std::env::temp_dir().join(format!("ark_store_write_{}", std::process::id()));

    // STORE
    for (number, node) in stencil.nodes().iter().enumerate() {
        let mut tables = base.clone();
        let scale = 1.0 + 0.01 * number as f64;
        for arc in tables.arcs.iter_mut() {
            for table in arc.tables.values_mut() {
                table.iter_mut().flatten().for_each(|value| *value *= scale);
            }
        }
        tables.node = node.name();
        (tables.core, tables.io, tables.temp, tables.age) = (node.core, node.io, node.temp, node.age);
        write_node(&tables, &store)?;
    }

    // VIEW FROM THE STORE
    let kit = liberty::parse_file(
        &std::path::PathBuf::from(std::env::var("PDK_ROOT")?)
            .join("sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"),
    )?;
    let modes = Modes::from_str(include_str!("../../../config/gpiov2_modes.toml"))?;
    let started = Instant::now();
    let mut nodes = BTreeMap::new();
    for node in stencil.nodes() {
        nodes.insert(node.name(), read_node(&store.join(&node.process).join(format!("{}.json", node.name())))?);
    }
    let tables = interpolate_tables(&stencil, &target, None, &nodes)?;
    let view = characterise::view::write_view(&kit, &modes, "store_write", &tables)?;
    let text = liberty::write(&view);
    liberty::parse_checked(&text, "store_write")?;
    let seconds = started.elapsed().as_secs_f64();
    let entries: usize = tables.arcs.iter().flat_map(|arc| arc.tables.values()).map(|table| table.iter().flatten().count()).sum();
    println!("{} nodes, {} table entries: view written from the store in {:.3} s", nodes.len(), entries, seconds);
    std::fs::remove_dir_all(&store)?;
    Ok(())
}
