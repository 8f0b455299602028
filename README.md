# ark-derate

ark-derate writes Liberty views of the sky130 GPIO pad (`sky130_fd_io__top_gpiov2`) at supplies, temperatures and ages that the kit does not ship. Every number in a written view comes from our own ngspice runs on the kit's transistor netlist with the kit's device models (`libs.tech/combined`). The kit's pad Liberty is read for its header facts (units, thresholds, voltage map) and for the shape of the cell (pins, functions, three-state, `when` conditions). Its tables are used only by our kit-median check.

The tool is one Rust binary. It flattens the kit netlist, generates ngspice decks from the templates in `templates/`, runs them on a fixed pool of single-threaded workers, assembles the tables and writes the view. ngspice, OpenSTA and Yosys are called as programs.

## Set-up

On a machine with the sky130A kit under `$PDK_ROOT`, ngspice 45, OpenSTA (`sta`) and Rust:

```
cargo run --release -p ark-derate -- run
cargo test --release --locked --workspace
```

The first command runs the main job on the embedded default: it characterises stage 1 at the kit point (tt, 25 C, 1.80/3.30 V) and writes `build/views/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib`. The second is the test command that `.ci/run` calls.

## Tools the project needs

| Tool | Used for |
|---|---|
| ngspice 45 | every characterisation run and the timed-path reference run |
| OpenSTA (`sta`) | reading every written view, the timed path |
| `signoff` | the project's sign-off (`signoff run signoff/gpiov2.toml`) |

`signoff` is the sign-off of this project. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints at the end of every run. No release is cut while that list holds a row.

## Prepared netlist

`ark-derate prepare` flattens `sky130_fd_io__top_gpiov2` from `libs.ref/sky130_fd_io/spice/sky130_fd_io.spice` into one subcircuit with unique device names (`build/netlist/`). Two `sky130_fd_pr__esd_nfet_g5v0d10v5` instances in the input path are drawn at w = 5.4 um, below the smallest bin of that model (17.5 um), and ngspice stops on them with "could not find a valid modelname". The prepared netlist maps exactly these two to `sky130_fd_pr__nfet_g5v0d10v5` of the same size, which is binned there. Each is a gate-grounded clamp that is off in every characterised mode. The netlist's header comment names both. signoff simulates this very file.

## Changes to the kit header

The written views keep the kit's units, thresholds and `define`s. These library attributes change:

| Attribute | Kit | Ours | Reason |
|---|---|---|---|
| `default_fanout_load` | 0.0 | 1.0 | OpenSTA warns on 0.0 |
| `voltage_map`, `nom_voltage`, `nom_temperature`, `operating_conditions` | kit point | the view's point | the view's own conditions |
| `date`, `revision`, `simulator`, `def_sim_opt`, `driver_model`, `clk_width` | kit's HSPICE runs | dropped | they describe runs that are not ours |

Pin attributes that carry kit numbers (`capacitance`, `max_capacitance`, `max_transition`) and the `input_voltage` and `output_voltage` groups are dropped. Pin capacitances are written only where we measured them. The cell's `area` is the kit's, because it is a drawn size and no simulation gives it.

## Layout

| Path | Holds |
|---|---|
| `crates/liberty` | Liberty reader, writer, header facts, tables |
| `crates/spice` | netlist flattening, deck filling, measure parsing |
| `crates/characterise` | mode table, decks, runs and run cache, tables, view writer |
| `crates/check` | kit median, timed path |
| `crates/ark-derate` | the command line |
| `templates/` | ngspice deck templates |
| `config/` | mode table, arc sets, CI sample, kit-median bounds |
| `scripts/sta/` | Tcl for OpenSTA |
| `signoff/` | signoff configuration (generated) and `pending` |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | inputs we write, files from elsewhere, planted faults |
| `doc/` | results with the run that made each figure, design review table, sample view |
