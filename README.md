# ark-derate

ark-derate writes Liberty views of the sky130 GPIO pad (`sky130_fd_io__top_gpiov2`) at supplies, temperatures and ages that the kit does not ship. Every number in a written view comes from our own ngspice runs on the kit's transistor netlist with the kit's device models (`libs.tech/combined`). The kit's pad Liberty is read for its header facts (units, thresholds, voltage map) and for the shape of the cell (pins, functions, three-state, `when` conditions). Its tables are used only by our kit-median check.

The tool is one Rust binary. It extracts the kit's pad layout with Magic and matches it against the kit schematic in netgen, generates ngspice decks from the templates in `templates/`, runs them on a fixed pool of single-threaded workers, assembles the tables and writes the view. ngspice, Magic, netgen, OpenSTA and Yosys are called as programs.

## Set-up

On a machine with the sky130A kit under `$PDK_ROOT`, ngspice 45, Magic, netgen, OpenSTA (`sta`), Yosys and Rust:

```
cargo run --release -p ark-derate -- run
cargo test --release --locked --workspace
```

The first command runs the main job on the embedded default: it extracts the pad's layout, characterises the arcs of `config/arcs.toml` on it at the kit point (tt, 25 C, 1.80/3.30 V) and writes `build/views/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib`. The second is the test command that `.ci/run` calls.

## Arcs

| Arc | `when` | Deck | In the view |
|---|---|---|---|
| `OUT` to `PAD` combinational | `!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW` | `templates/combinational.sp` | yes |
| `OE_N` to `PAD` three_state_enable | `DM[2] & DM[1] & !DM[0] & !SLOW` | `templates/three_state_enable.sp` | yes |
| `OE_N` to `PAD` three_state_disable | the same | `templates/three_state_disable.sp` | no, its kit median misses |
| `PAD` to `IN` combinational, `OE_N` high | `!IB_MODE_SEL & !VTRIP_SEL` | `templates/combinational.sp` | no, its kit median misses |
| pin capacitance of `OUT`, `OE_N` and `PAD` (driver off) | | `templates/capacitance.sp` | yes |

An enable deck starts with the driver on and `PAD` at a rail, disables it, moves `OUT` while the driver is off and enables it again, so `PAD` leaves the other rail. A hold switch keeps the pad at the rail the driver left, from a quarter window before each disable until the next enable edge starts, because in a probe without it the edges around the enable moved the floating pad 0.12 to 0.14 V off its rail, and in one CI run a floating high pad stopped ngspice at the disable edge. A disable deck puts the header's pull resistor (`three_state_pullup_res` for `cell_rise`, `three_state_pulldn_res` for `cell_fall`) and the table's load on `PAD`, and times from `OE_N` crossing its input threshold until the summed channel current of the transistors whose drain or source reaches `PAD` (directly or through resistors, gate not on a supply) has fallen to `zstate_leak_threshold_pct` of its value before the edge. Neither the pin's current nor its voltage serves, because both also carry the pad's own capacitance discharging through the pull resistor. An arc whose tables miss the kit median is left out of the view, kept in `config/arcs_missed.toml` and listed in `signoff/pending` with its error.

## Runs

Each process runs in its own folder under `build/runs/<node>/` with its deck, `.spiceinit` and log, one ngspice process at a time a worker, one thread a process (`--jobs N`, default the core count). A deck walks table points of one arc at one node by `alter` on the sources and the load and runs one `tran` a point. It holds the lines of the model library's process section, with absolute include paths, in place of a `.lib` line, which made ngspice 45 read the whole library for about 10 s a process. Decks solve with KLU, except on a netlist with series gate sources (an aged pad), where KLU found no usable operating point and Sparse 1.3 does (`doc/results.md`, aged-op-1). Every point has its own run key: the hash of the deck that the point alone would make (its own lines in the deck frame), with the contents of every file the deck includes (netlist and model files), `.spiceinit`, the ngspice version and the tool version. Neither the other points of its process nor the worker count enter it, and an ageing input reaches it only through the aged netlist. A point's measures are stored under its key in `build/runs/points/` as soon as the next point of its process begins, and again from the whole log when ngspice ends, so a run cut off part-way resumes point by point. A point stored under its key is not run again, whatever process, worker count or request stored it, so a node shared by two arc sets runs each point once. All the missing points of a request, over every node and arc, go into one queue over the workers: first every node's capacitances (a `PAD` arc's load is its index less the pad's own capacitance), then every timing point. A process holds points of one arc at one node; each arc is cut into processes of about an eighth of a worker's share of the request's cost (an enable or disable point costs 1.7 `OUT` to `PAD` points and a capacitance 0.8, from measured process times), so that there are about eight processes a worker and the last of them ends soon after the others, and the costliest go first. On one worker an arc stays in one process. `run --held-out` derates the held-out views and characterises the kit point side by side in one process, on one pool of `--jobs` workers with one ordered queue, so no more ngspice processes run at once than there are workers. The kit point leads: once its netlist is there (after Magic), its processes and its retries go ahead of every held-out process that waits, a freed worker takes the first process in the queue, and between the kit point's capacitances and its timing points no held-out process starts. A retry is queued as soon as the process that asked for it has ended, ahead of the request's first attempts. A kit point that ngspice stopped on its time step runs its halved and quartered steps side by side, and the halved step's result stands once it ran. A failed kit point fails the run at once: the pool is cancelled, which ends the held-out ngspice processes, and no view is written. A corner netlist (`build/netlist/{corner}.sp`) has one writer and is complete before its view is written; `derate` keeps an equal file there and refuses a different one. Every view and its tables file are written under a temporary name and renamed, the view last, so a reader that starts when the view appears finds view, tables and netlist whole. `run` and `derate` print a line with the points run and reused, those that took a retry, and the wall time against the process time spread over the workers. The first window of a timing point is the one sized at 3.30 V and 25 C, lengthened at a lower I/O supply or a higher temperature by how much slower the driver is there (`decks::window_share`: C V / I with I as (V - 0.7 V)^1.3 and as T^-1.5), never shortened. A point whose measure fails, or whose output has not settled within 0.5 percent of its rail before the next edge, is run again with a doubled window, at most twice. A transient that ngspice stops on its time step (its log says "Timestep too small") is told apart by that line: a longer window follows the same path to the same stop, so the point is run again with its largest step halved, then quartered, and the window and step that stand are stored with the point (`retried` in the node's tables). Points that a stop left unfinished in the same process run again in a new process as first attempts; ngspice 45 goes on after a stop, so this happens only when a process ends there. Every retry runs in a process of its own. ngspice ending on a signal, an error line or a log that cannot be read fails the run. A table with a point that still fails is not written, and the failing ngspice line is printed. A capacitance whose charges give no positive value fails its node like a failed measure, that node's timing points are not run, and the other nodes of the request are still characterised.

## Tools the project needs

| Tool | Used for |
|---|---|
| ngspice 45 | every characterisation run and the timed-path reference run |
| Magic | C-only extraction of the kit's pad layout; `ark-derate extract --rc-from FILE` reads a netlist with wire resistance that Magic wrote (`scripts/magic/extract_rc.tcl`), which Magic 8.3.629 has not yet managed on the pad (`doc/results.md`, rc-extract-1 to 3) |
| netgen | matching the extracted netlist against the kit schematic |
| OpenSTA (`sta`) | reading what the Liberty verbs write, the timed path, writing and reading back SDF |
| Yosys | mapping a small design around the pad with the view and the kit's hd cells |
| `signoff` | the project's sign-off (`signoff run signoff/gpiov2.toml` for the kit point, `signoff run signoff/gpiov2_derated.toml` for the derated views) |

`signoff` is the sign-off of this project. Only a last line of `SIGNOFF PASS` is signed off. signoff's `arcs` decks put the whole load index outside the pad, while OpenSTA and the kit count the pad's own capacitance (2.03 pF extracted) in it. On the extracted view that moves three of its items by 8 to 13 percent, so they stand in `signoff/pending` as three `tool:` rows, one for each item by its full key, and `ark-derate point-check` runs the same points with the kit's convention (`doc/results.md`). signoff does not simulate the enable arc or the `OE_N` capacitance on the pad ("no allowed input sequence shows them"), nor any disable arc, so `ark-derate point-check --arc` compares the enable tables with direct runs in CI. signoff's `legal` keeps `OE_N` low, because with `OE_N` free its `logic` check cannot pull the extracted pad's 2 pF to a rail within a step. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints at the end of every run. No release is cut while that list holds a row.

## Checks

CI (`.ci/run`) builds, then runs the tests beside `ark-derate run --held-out tests/cases/held_out.toml`, which extracts the pad, characterises the kit point and derates the held-out views on one pool of workers; the aged view's two stress runs start at once, each on a worker of the pool, and its aged nodes join the pool once the netlist aged to 10 years is written. As soon as the kit view is written it starts `signoff run signoff/gpiov2.toml` on it, in a configuration of its own, and runs our checks that need no simulation on it, while the held-out nodes go on with one worker fewer (`--jobs-after-view`), so that no more simulations run than there are cores. Once the run has ended, it starts `signoff run signoff/gpiov2_derated.toml` on the derated views (the held-out fresh and aged views, the aged one on the pad aged to 5 years), and our direct-run checks of every view beside the two signoff runs, among them `ark-derate aged-check`. CI fails when either signoff run fails, and it prints `signoff/pending` at the end. The planted faults stand in the derated configuration. Every background step of `.ci/run` runs in a process group of its own, and an exit trap ends those groups and waits for them, so a failed step leaves no ngspice process behind. The point checks beside signoff run at `nice -n 19`, so that on 2 cores they take only the core that signoff leaves idle; the timed path keeps its priority, because its ngspice and OpenSTA runs have time-outs.

| Check | Command | Bound |
|---|---|---|
| Round trip of every kit gpiov2 library (43, read where they lie), the committed view, the view just built and every file the verbs write from it | `cargo test -p liberty --test kit`, `ark-derate lib roundtrip` | identical groups and values |
| Kit median of our tables against the kit's at the kit point, on the extracted netlist | `ark-derate compare` | 10 percent for every class (`config/kit_median.toml`) |
| Canonical extracted netlist: a small committed extraction in two card orders, with a capacitor's ends swapped, the zero-valued capacitor left out and a sum that differs in its last figures, gives the same full and reduced files; a value past the rounding gives another file; a garbled value fails | `cargo test -p spice --test canonical` | byte-identical |
| Stopped transients on small committed decks (`tests/cases/stop/`): a stop at the first and at the last of three points and one that ends the process, cleared by the halved step; a stop on every retry leaves the table unwritten; a missed window doubles the window and keeps the step; ngspice crashing fails the run | `cargo test -p characterise --test stopped`, `cargo test -p spice --test measure_log` | as listed |
| Ageing device check: one nfet_g5v0d10v5 and one pfet_g5v0d10v5 with their gate sources in ngspice against the hand calculation of dV, each term alone and both; where the loss governs, the simulated loss against the input's figure | `cargo test -p ageing --test device_check` | 1 mV, 5 percent |
| Ageing input, duty weighting, shifts and the aged netlist writer: bad inputs each with its own message and nothing written, idle devices and MOS capacitors with no stress, the larger term in either order, every gate source read back signed | `cargo test -p ageing`, `lib_cli` | as listed |
| Temperature report: flat just inside and not just outside the dead band, halves that move apart make a mixed table, the same senses with the nodes given in either order, a missing or garbled table and a store with one temperature fail, and the plot opens as an image; the sense check's comparison passes the same sense and fails the other in both orders and a sign where the direct runs are flat | `cargo test -p characterise --lib sense`, `cargo test -p ark-derate sense_check` | as listed |
| Temperature sense against direct runs at 1.80/3.30 V, 65 and 100 C | `ark-derate sense-check` | same sense |
| One ordered pool: a worker reserved for a stress run counts against the limit until it is given back; on one worker, the kit node's capacitances, timing points and retries start ahead of every derated process that waits (RC pad), a kit point's halved step ahead of the other request's queued work and its quartered step beside it (stop decks); a failed kit node cancels the derated nodes and writes no view; a reader that looks for a view as fast as it can finds view, tables and netlist whole; a different corner netlist is refused | `cargo test -p characterise --test point_keys --test stopped`, `cargo test -p characterise --lib pool publish` | as listed |
| Extracted netlist against the kit schematic in netgen; small cases with a device on another net, a device of another size, a supply piece left apart and a missing port must fail | `ark-derate extract`, `cargo test -p spice --test lvs` | match, with named excuses only |
| Reduced extraction against the full one at tight numerics (reltol 1e-4, trtol 1; at 1e-5 ngspice finds no operating point of the full extraction), at the kit point and the CI grid's extreme nodes, with a repeat at half the largest step | `ark-derate reduce-check` (not in CI) | 0.1 percent; the repeat within 0.05 percent |
| Timed path from a kit `sky130_fd_sc_hd__buf_4` through `OUT` and `PAD` (10 pF), and on through `IN` (0.05 pF) with `--to IN`, against one ngspice run; CI ends the path at `PAD` while the `PAD` to `IN` arc is left out | `ark-derate timed-path --to PAD` | 10 percent per endpoint and edge |
| The view's tables of one arc at a grid point and a point between grid points against direct ngspice runs, with the pad's own capacitance in the index as OpenSTA counts it: `OUT` to `PAD`, and the enable arc, which signoff does not simulate; at both held-out views also both arcs between load points, where the `PAD` rise transition bends (0.01 ns and 9.0 pF, 0.25 ns and 10.0 pF) | `ark-derate point-check [--arc OE_N:PAD:three_state_enable]` | 5 percent or 2 ps |
| Held-out views (`tests/cases/held_out.toml`): each lies inside its grid and off the node lists of the default grid and of its own on every axis it interpolates; every arc that signoff does not simulate (enable, disable, and an arc the view leaves out) has one check point on its table's index; a garbled file, a corner name that is not the point's, or a point off the index fails | `cargo test -p ark-derate --bin ark-derate held_out` | as listed |
| Each held-out view's derated tables against direct ngspice runs at the view's own point and on its own netlist (tt 100 C 1.70/3.15 V fresh; tt 80 C 1.80/3.30 V on the schematic aged to 5 years, under Sparse; signoff's tolerances, the pad's capacitance measured there): one point of each enable, disable and `PAD` to `IN` table, read from the derated tables (`build/views/<name>.tables.json`) whether or not the view writes the arc; a missing or garbled tables file, or a derate that yields no such table, fails | `ark-derate held-out-check` | 5 percent or 2 ps |
| Aged shift and aged not faster: every `OUT` to `PAD` delay entry of the aged view at least 5 percent above a fresh view derated to the same point from the same store, and no `OUT` or `OE_N` to `PAD` delay below the fresh one; a fresh node missing from the store fails, and nothing is simulated. Tests: just past each bound, the least entry first and last, a swapped pair, 2.130 against 2.000 ns as 6.5 percent by hand, a missing view, arc or kind, a garbled table | `ark-derate aged-check`; `cargo test -p check --lib aged`, `-p ark-derate aged_check` | 5 percent; none below |
| A derate after the ageing on a transistor stand-in of the pad (`tests/cases/mos_pad.sp`): the stand-in aged to 5 and 10 years by the aged view's input, a target at 5 years derated from nodes at 0 and 10 years (the 10-year node on its aged netlist), aged delays above fresh, every entry at the share (5^n)/(10^n) of the way; the view published with the aged corner netlist keeps every gate source byte for byte, and the fresh netlist offered in its place is refused; a second derate reuses both nodes, and a 10-year netlist with other shifts rebuilds that node alone | `cargo test -p ageing --test derate_after_age` | 1e-9 relative; byte for byte |
| The aged netlist writer's own test: for a fixed shift map on a stand-in chain of two inverters, every gate source read back equals its dV with its sign, nothing else changes, and the aged chain's 50 percent delays rise on both edges in ngspice | `cargo test -p ageing --test writer_check` | equal; at least 3 percent |
| The disable measure on a stand-in cell with a known switch (2 ns), a 1.2 pF internal capacitor and the pull resistor, at 2, 10 and 100 pF and two slews | `cargo test -p characterise --test disable_standin` | the switch time within 1 percent |
| Disable in the weak-pull modes (DM = 010 fall, DM = 011 rise), against the kit (not in CI) | `ark-derate characterise --arcs tests/cases/disable/weak_pull.toml`, then `view` and `compare` | kit median 10 percent, a listed miss |
| Every file that `lib fmt`, `subset`, `edit` and `merge` write from the view, and the committed sample view, read by OpenSTA (signoff reads the view itself) | `ark-derate sta-read` | no warning or error |
| Yosys maps `tests/cases/yosys/pad_top.v` (the pad and core logic in hd cells) with `read_liberty -lib`, `hierarchy -check` and `stat -liberty` over both libraries | `ark-derate yosys-map` | no error, no warning but two named ABC notices on the hd library, the pad counted once at the view's area, every other cell an hd cell |
| OpenSTA writes an SDF of the timed-path design with `OE_N` driven from a core cell (`tests/cases/timed_path/sdf_top.v`) and a fresh OpenSTA reads it back with the same Liberty; the written enable `IOPATH` against the view's enable tables at OpenSTA's slew and load | `ark-derate sdf-check` | no warning or error, every arc annotated but those that an `ark:sdf:unannotated:` row of `signoff/pending` lists (and such an arc must stay unannotated), path delay as from Liberty within the SDF's rounding, enable within half a unit of the SDF's last decimal |
| Bad Liberty input (unbalanced brace, unterminated string, truncated file, a `values` row of the wrong length, an unknown unit) | `cargo test -p liberty --test cases`, `-p ark-derate --test lib_cli` | refused with file, line and column; nothing written |
| Bounded fuzzing of the reader, fixed seed and count | `cargo test -p liberty --test fuzz` | no panic; every text that parses survives write and re-parse |
| Delay, slew and capacitance measures of the `OUT` to `PAD` and enable decks against hand calculations on an RC pad (the stand-in pads hold no kit device, so their tests load `tests/cases/stub_models.lib`, an empty `tt` section, and need no kit file) | `cargo test -p characterise --test hand_calc` | 1 percent |
| Driver transistors of a pin found through resistors, clamps left out, also behind an aged netlist's gate sources | `cargo test -p spice drivers` | the named devices |
| Stencils and interpolation against hand-computed values on a curved entry whose corners all differ (off the grid in two axes, last interval, at a node, extrapolated on both sides, PCHIP by hand and without overshoot; in age, linear in t^n with n = 0.45 off the grid in temperature and age, in the last age interval and beyond it, and refused without an exponent or with one outside 0 to 1) | `cargo test -p characterise grid` | 1e-9 relative |
| Point keys and one pool, on the RC pad and the stop decks: a store built on 8 workers is reused whole on 2, a run cut off part-way resumes with the points it printed, a node asked for by two arc sets runs each point once, one changed deck line reruns only its points and a changed netlist every point, an input file beside the netlist enters no key, a garbled stored point fails, and first attempts are spread over the workers largest first | `cargo test -p characterise --test point_keys` | as listed |
| A derate of the RC pad between two core-supply nodes: the view OpenSTA reads clean, a second derate from the store with no ngspice run, a target beyond the grid marked, and a rebuild after the netlist changed at the same path | `cargo test -p ark-derate --test derate_rc` | the mean of the two nodes within 1e-12 |
| One ngspice process walking two nodes against a fresh process per node | `ark-derate walk-check` | 0.1 percent |
| Two grid stores of the same nodes, entry by entry: the largest relative difference of each arc kind and of the capacitances (used to measure trtol against signoff's tolerances; not in CI) | `ark-derate node-diff` | a measurement |
| No accuracy gate on the pending list; signoff's `arcs` only under a `tool:` reason that names its run in `doc/results.md` | `ark-derate pending-check` | none |

`signoff/gpiov2.toml` and `signoff/gpiov2_derated.toml` are generated by `ark-derate signoff-config --name NAME` from `config/gpiov2_modes.toml` and `config/signoff_views.toml`, and CI fails when a committed file differs from a fresh one. The two share no name, corner, view or `[[rebuilt]]` file, because `rebuilt` runs at the start of every signoff run and two runs of one name lock each other out. signoff times a cell's decks from all its tables, so each configuration fixes `step_ns` about 10 percent above the largest 4 x cell delay plus 5 x transition of its views, and `signoff-config` fails when a view exceeds it: a larger move is then a deliberate change with a recorded `signoff run --only arcs`. `doc/samples/` holds copies of the three views CI writes, all generated by `ark-derate run --held-out tests/cases/held_out.toml`, which signoff compares with the views it has just built.

Every written view says in its header comment how it was made (characterised at its own point, or derated from the nodes it names, with no run at its own point), on which netlist, and the command that makes it again from the repository root; a view made on the schematic netlist says that it is a test view, not one to ship. The library names its netlist in `ark_netlist` (declared with `define`, as `ark_extrapolated` is), and defines the one operating condition that `default_operating_conditions` names. Each output and inout pin carries the largest load of its tables as `max_capacitance`, each pin that a table relates the largest slew as `max_transition`, and `PAD` a `max_transition` no smaller than the largest transition of its own tables, so a timer flags a load or slew beyond the tables and none that the view itself makes. The writer refuses a view that breaks any of this (`characterise::view::check_view_text`), and a test holds the committed samples to it.

## Reading and editing Liberty

The reader keeps every group, simple and complex attribute, `define`, `bus`, `bundle` and `type` group in file order, with each value as written, so that parse, write and parse again give the same groups and values. An unquoted value may be an expression on one line (`vil : 0.3 * VDDIO ;`). Comments are not kept. A number that an edit changes is written in Rust's shortest form that parses back to the same `f64`, in exponent form below 1e-4 and from 1e15 up. Besides the grammar, the reader checks the library's unit strings and the shape of every table against its index (from the table or its template), and refuses bad input with the file, line and column of the fault. No verb writes anything until its result has been written, read back and checked. The output goes through a temporary file, so a failed command leaves no output behind.

| Command | Does |
|---|---|
| `ark-derate lib fmt IN -o OUT` | parse and write |
| `ark-derate lib roundtrip IN...` | parse, write, parse again and compare groups and values; writing the re-read library must also give the same text; exit 1 on any difference |
| `ark-derate lib subset IN --cell C [--pin P] [--arc FROM:TO:TYPE:WHEN] -o OUT` | keep the named cells; with `--pin`, the named pins and buses, and without their timing the pins that their functions, conditions and related pins name; with `--arc`, only matching timing groups (`*` matches any field, blanks in WHEN are ignored, an absent `timing_type` is `combinational`) |
| `ark-derate lib merge A B [--prefer first\|second] -o OUT` | add the cells, pins and arcs of B to A; a clash (same cell, same pin, same arc and `when`, or any other attribute at the same place with another value) is refused unless `--prefer` names the winner; quoting, the spelling of a number and blanks in a condition do not count; libraries whose units differ, or where only one sets a unit, are always refused |
| `ark-derate lib edit IN --set PATH=VALUE --delete PATH -o OUT` | change, add or delete attributes and groups; every `--set` runs before every `--delete` |

A path starts inside the library and names groups by kind and arguments, for example `cell(sky130_fd_io__top_gpiov2)/pin(PAD)/capacitance`. A step that matches several groups needs a selector: `[2]` (counted from 1), `[related_pin=OUT]` or `[when="!OE_N & DM[2]"]`, or `[*]` for all of them, which may stand on the last step only. A path that matches nothing is an error. A value in quotes is a string, a value in parentheses sets a complex attribute, and a replaced value keeps its quoting.

The kit's pad libraries set `default_fanout_load : 0.000000`, on which OpenSTA warns. A round trip of a kit file keeps that value as read, so OpenSTA still warns on such a file. Our views write 1.0, as "Changes to the kit header" lists. The reader also refuses the kit's `top_sio_macro` and `top_pwrdetv2` libraries, which carry stray comment lines after their licence header; OpenSTA refuses them at the same line.

## Derating to a new point

`ark-derate derate --core V --io V --temp C [--age Y] [--grid FILE]` writes a view at a point that the kit never characterised. A grid definition (`config/grid_default.toml`, or `config/grid_ci.toml` for CI) lists the allowed node values of each axis. The target's stencil takes the two bracketing nodes on core supply, temperature and age, and on the I/O supply the two bracketing nodes with one more on each side where the list has one. On an axis where the target is a node, that node alone is taken. `derate --plan` prints the stencil, its nodes, the points a node holds and the core-hours they cost at the measured time of one point, and runs nothing.

Each node is kept in the grid store (`build/grid/<process>/<node>.json`) with a key over every input that decides it (templates, arcs and their index, mode table, kit header, numerics, and the contents of the netlist and model files) and the run keys of its points. A stored node is reused whole only when its key is the current one; otherwise it is assembled again from its points, each of which runs only if the point store lacks its key, so a changed netlist at the same path reruns every point and a node asked for with another arc set runs only the points it lacks. Every entry of every table is then rebuilt at the target: PCHIP over the I/O supply nodes, then linear in age, temperature and core supply, age in the variable t^n with n the `nfet_g5v0d10v5` threshold exponent of the ageing input. A stencil with nodes above age 0 needs `--ageing FILE`: before any node runs, the netlist is aged to each such node's age and to the target's own age (one run of the ageing, `build/netlist/aged/` and `build/netlist/<corner>.sp`), and each aged node is characterised on the netlist aged to its age, under Sparse, so its points' keys follow that netlist and another ageing input rebuilds the aged nodes and never a fresh one. Without it such a target is refused before anything runs. Outside the grid the last interval is extended linearly. Such a view, and any view outside -40 to 125 C, carries `ark_extrapolated` (declared with `define`) naming each axis and its distance, and the command warns on standard error. The missing nodes of a stencil are characterised together, their points in one pool over all the workers. In a fresh build folder `derate` extracts the layout first, as `run` does. Besides the view, `derate` writes every derated table, written into the view or not, to `build/views/<name>.tables.json`, the temperature report of the stencil's nodes to `build/views/<name>.sense.md` with its plot `<name>.sense.png`, and puts the netlist the nodes ran on at `build/netlist/<corner>.sp`, the file signoff simulates at that corner. An aged target's corner netlist is the one the ageing wrote, which must be there before anything runs; `derate` never puts the fresh netlist in its place.

A held-out view is derated to a point that no grid uses. `tests/cases/held_out.toml` lists the views of CI with their grid, arc sets, index grids and check points: the fresh view tt 100 C 1.70/3.15 V, from the 6 nodes of `config/grid_ci.toml` at core 1.60 and 1.80 V, I/O 3.00, 3.30 and 3.60 V and 100 C, and the aged view tt 80 C 1.80/3.30 V at 5 years, from the 4 nodes at 1.80/3.30 V, 65 and 100 C, 0 and 10 years, both on the schematic netlist. The aged view names its ageing input (`ageing = "tests/cases/ageing/held_out.toml"`); its 10-year nodes run on the schematic aged to 10 years, and signoff judges it on the schematic aged to exactly 5 years. Its fresh nodes are the fresh view's 100 C node and the sense check's 65 C node, which the fresh view's request runs, so each is characterised once. Its nodes characterise `OUT` to `PAD` and the enable arc (2 slews x 4 loads: 2.4, 5.0, 8.0 and 15.6 pF), disable (2 x 2) and `PAD` to `IN` (1 x 2), and the view writes only the arcs of `config/arcs.toml`, which pass their kit median at the kit point. The nodes keep signoff's tolerances. `[view.trtol_by_type]` can give a timing type its own trtol, which the file refuses unless every arc of that type has a check point; the CI view sets none (doc/results.md, ci-2core-8). `ark-derate held-out` derates the listed views alone; `run --held-out FILE` derates them beside the kit point, with the held-out nodes starting while Magic extracts the pad. The aged view's stress runs start at once beside them, each taking one worker of the pool (`Pool::reserve`), its aged nodes join the pool when their netlist is written, and the aged view is derated from the store once the fresh view is written. `ark-derate aged-check` then compares the aged view with a fresh view derated to the same point (80 C, 1.80/3.30 V, 0 years) from the same store, running nothing. signoff judges each held-out view as a `[[corner]]` of `config/signoff_views.toml`, and `ark-derate held-out-check` runs the file's check points directly at the view's point.

## Temperature sense

At low supply the pad's delay can fall with heat, and a single scale factor would hide that, so every derate reports which way each delay moves with temperature. For each arc, delay table (`cell_rise`, `cell_fall`), supply pair and age with two or more temperature nodes, the report gives the sense of the change from each temperature node to the next, separately for the small-load and the large-load half of the table (the middle load of an odd count lies in both). A change under 0.5 percent, the numerical error of our decks, is flat, and a half or table that holds rising and falling entries is mixed. Each half shows the range of its entries' changes and its loads. A temperature outside -40 to 125 C is marked as extrapolated.

`ark-derate sense-report --store build/grid/tt [--netlist FILE] [--core V] [--io V] [--age Y] -o REPORT.md [--plot PLOT.png]` writes the report over a grid store; a supply pair with one temperature node is an error there, and a store that holds nodes of two netlists needs `--netlist`. The copy that `derate` writes beside a view covers the view's stencil, where a pair with one temperature node (a view at a node temperature, such as the held-out fresh view at 100 C) is marked as such. The plot shows the mean delay of each table half against temperature, one panel a supply pair. It is drawn with `plotters` 0.3 with only its bitmap backend and `ab_glyph` text, because that is pure Rust and needs no fontconfig or FreeType to build; its text is set in DejaVu Sans, read from Debian's `fonts-dejavu-core` (`/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf`), which `.ci/run` installs if it is missing.

CI proves the report against a second simulation. `[view.sense]` of `tests/cases/held_out.toml` adds the node 1.80/3.30 V at 65 C to the held-out view's request, beside its node at 100 C, and `ark-derate sense-check` writes the report over the store's nodes of that pair (`build/sense/`, Markdown, JSON and the plot, which it opens as an image), runs `OUT` to `PAD` at 0.01 ns and 2.4 pF directly at 65 and 100 C on the same netlist with runs of its own outside the store, and fails unless the report reads the direct runs' sense at that entry (flat inside the dead band) and each half that holds the load allows it.

The processes are tt, ss and ff, each in its own store (`build/grid/<process>/`) with the kit's `.lib` section of that corner; each takes the header facts and cell skeleton of the kit's library of its corner. Process is never interpolated: a derate keeps its target's process on every node, and refuses any other. `ark-derate kit-sense` sets our sense beside the kit's, from our views and the kit's libraries at two temperatures, by table half, and prints a pending row for each half whose sense differs where the kit moves by more than 2 percent. `scripts/inversion_study.sh` runs the inversion study of `doc/results.md` (not part of CI).

## Ageing

`ark-derate age --input FILE --age Y --corner NAME` ages the pad's netlist for a view's corner by hot-carrier stress and writes `build/netlist/NAME.sp`, with one DC source in series with the gate of every transistor whose shift is above 0, and a report of the largest shifts beside it. The input file gives each device model's power-law figures, field exponent, DC reference stress and duty, and the mission profile of the stress run. `tests/cases/ageing/ci.toml` serves the ageing tests; `tests/cases/ageing/held_out.toml`, with every A five times ci.toml's and one stress step at 5 years, is the aged view's, because ci.toml moved `OUT` to `PAD` by only about 2 percent at 10 years. Neither is measured. `derate --ageing FILE` and the aged held-out view age the netlist to every age they need in one run, in which a step that two ages share runs once, so the netlist of an age never depends on the other ages asked for. Each device's gate source is the larger of its threshold shift and its drain-current loss turned into a gate shift through gm. `doc/ageing.md` describes the method, its steps and its limits, with the references it follows.

## Netlists

The kit point is characterised on the kit's layout, extracted, because the kit's tables were made with wiring parasitics and the plain schematic is 25 to 38 percent faster than them. `ark-derate extract` runs Magic with the kit's `sky130A.magicrc` on `libs.ref/sky130_fd_io/mag/sky130_fd_io__top_gpiov2.mag` where it lies, using `scripts/magic/extract.tcl`: C-only, coupling kept, flattened by ext2spice. Labels that the layout draws on separate pieces get Magic's `_uq` suffix, so a supply left in pieces shows as a net of its own. The tool then

- joins the supply pieces that `config/extraction.toml` names (the pad ring joins them on the chip), and puts the ports in the kit schematic's order;
- puts the cards in a canonical form (`spice::extract::canonical`), because Magic writes the same extraction with its capacitors in another order on every run and ngspice numbers its matrix by card order: the two ends of each capacitor and resistor in name order, the cards sorted by kind, model, nodes and values and numbered in that order (`X0`, `R0`, `C0`). Magic's sums also differ between runs in the last figure it writes where a value lies on a rounding midpoint (9 of 18618 capacitors over 7 runs, magic-order-1 in `doc/results.md`), and a zero-valued capacitor is written in some runs and not in others, so every capacitor is rounded to 4 significant figures (0.05 percent at most) and zero-valued ones are left out. The reduced netlist is numbered again after the reductions. `extract` prints the SHA-256 of the reduced netlist, and CI prints it too;
- makes only exact reductions: transistor fingers with the same drain, gate, source and bulk nets, model, size and junction areas and perimeters become one instance with `m`, so that `m` times its areas and perimeters gives their sums (fingers whose junctions differ stay apart, because merging them at the mean moved the `PAD` capacitance by 0.18 percent), and a capacitor whose other end touches nothing else goes;
- matches the reduced netlist, without its parasitic capacitors, against the kit schematic (`libs.ref/sky130_fd_io/spice/sky130_fd_io.spice`, flattened the same way) in netgen with the kit's `sky130A_setup.tcl`: ports by name, every device by model, size and terminal nets. Known differences are excused in `config/extraction.toml` by device name, model and nets, and each stands in `signoff/pending`;
- maps the two small ESD clamps as below and writes `build/netlist/gpiov2_extracted.sp` (reduced) and `gpiov2_extracted_full.sp`, only once the match has passed.

`ark-derate run` extracts first and characterises only a netlist whose match report is unchanged since it passed. Magic runs again only when its script, the kit's `magicrc`, Magic's version or a layout file of `sky130_fd_io` or `sky130_fd_pr` has changed. The reduced netlist is copied to `build/netlist/<corner>.sp`, which signoff simulates.

For a quick run the plain schematic can still be chosen:

```
ark-derate run --netlist schematic --build build/schematic
ark-derate compare --bounds config/kit_median_schematic.toml --kit KIT_LIB build/schematic/views/VIEW.lib
```

Its kit median is reported against the 25 percent bound for plain netlists and is expected to miss it (`doc/results.md`). The schematic gives the drivers no drain junction areas and has no wiring, so its `PAD` capacitance is 0.61 pF against 2.03 pF extracted.

Both netlists map two `sky130_fd_pr__esd_nfet_g5v0d10v5` instances in the input path to `sky130_fd_pr__nfet_g5v0d10v5` of the same size. They are drawn at w = 5.4 um in the schematic and 5.57 um in the layout, below the smallest bin of the ESD model (17.5 um), and ngspice stops on them with "could not find a valid modelname". Each is a gate-grounded clamp that is off in every characterised mode. The netlist's header comment names both. `ark-derate prepare` writes the flattened schematic alone.

## Changes to the kit header

The written views keep the kit's units, thresholds, `define`s and its defaults and limits (such as `default_max_transition`), which are not characterised figures. These library attributes change:

| Attribute | Kit | Ours | Reason |
|---|---|---|---|
| `default_fanout_load` | 0.0 | 1.0 | OpenSTA warns on 0.0 |
| `voltage_map`, `nom_voltage`, `nom_temperature`, `operating_conditions` | kit point | the view's point | the view's own conditions |
| `date`, `revision`, `simulator`, `def_sim_opt`, `driver_model`, `clk_width` | kit's HSPICE runs | dropped | they describe runs that are not ours |

A pin keeps only the kit attributes that give its shape (`direction`, supply pins, `always_on`, `function`, `three_state`, `is_pad`, `signal_voltage_type`). Kit figures on pins (`capacitance`, `max_capacitance`, `max_transition`, `min_pulse_width_*`) and the `input_voltage` and `output_voltage` groups are dropped. Pin capacitances are written only where we measured them. The cell's `area` is the kit's, because it is a drawn size and no simulation gives it.

## Bad input

Every bad input ends the command with one error that names its file (and, for Liberty, the line and column) and writes nothing:

| Input | What it gives |
|---|---|
| Liberty that does not parse, with a unit it does not know, a table of the wrong shape, or one cell twice | `FILE:LINE:COLUMN: message` from every `lib` verb, and no output file |
| `lib edit --set` with a value not of the attribute's kind (a capacitance or `max_transition` that is not a number above zero, a nominal point that is not a number) | the path and the value; a table that an assignment leaves the wrong shape names that `--set` |
| `-o` naming a folder | "is a folder", and no `.NAME.partial` is left |
| a sample or grid with an empty, unordered or non-numeric axis (NaN, infinity), a supply at or below zero, a temperature at or below absolute zero, or a negative age | the file and the axis or figure |
| `derate` or `derate --plan` at such a point, at a process without a kit header library, or with nodes above age 0 in its stencil and no `--ageing` input | refused before any node is planned or run; a negative figure may follow a space (`--temp -40`) |
| a pending row that states a miss of an accuracy gate, however its key is spelled, a `tool:` row that names no run of `doc/results.md`, or a row that lists as left out an arc that a view holds | `pending-check` names the file and line |
| `PDK_ROOT` unset or empty, or a kit file missing | refused; `yosys-map` and `sdf-check` check the kit before they make their work folder |
| a byte-order mark or a NUL byte in a Liberty file | named at its own line and column |
| a `signoff-config` corner whose name is not its point, or a fault whose patch does not exist | the views file and the corner or fault |
| `compare --json` into a folder that does not exist | refused before the report is printed |

## Layout

| Path | Holds |
|---|---|
| `crates/liberty` | Liberty reader, checks of units and table shapes, writer, edit, merge, subset, header facts, tables |
| `crates/spice` | netlist flattening, reading and reducing Magic's extraction, the netgen match, deck filling, measure parsing |
| `crates/characterise` | mode table, decks, the ordered worker pool, runs and run cache, tables, grid store and interpolation, temperature report, view writer |
| `crates/ageing` | ageing input file, stress run, duty weighting, shifts, aged netlist with series gate sources |
| `crates/check` | kit median, timed path, OpenSTA read, Yosys mapping, SDF read-back |
| `crates/ark-derate` | the command line |
| `templates/` | ngspice deck templates |
| `config/` | mode table, arc sets, CI sample, kit-median bounds, extraction joins and excuses, reduction check nodes |
| `scripts/magic/` | Magic extraction script |
| `scripts/sta/` | Tcl for OpenSTA |
| `scripts/yosys/` | Yosys script of the mapping check |
| `signoff/` | signoff configuration (generated) and `pending` |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | inputs we write, files from elsewhere, planted faults |
| `doc/` | results with the run that made each figure, design review table, the ageing method (`ageing.md`), sample views |
