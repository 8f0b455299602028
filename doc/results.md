# Results

Every figure below names the run that made it. The runs were made on this project's development machine (8 cores, ngspice 45, sky130A `libs.tech/combined`, tt) on 2026-12-20, at the commit given. A figure is valid for the view as that commit writes it; later commits that change the decks repeat the run and replace the row.

## Runs

| Run | Commit | Command | Wall time |
|---|---|---|---|
| ci-sample-3 | 0b2d18b | `ark-derate run --jobs 6` (kit point, stage 1) | 2 min 36 s, 10 min 17 s of CPU |
| kit-median-3 | 0b2d18b | `ark-derate compare --kit <kit tt library> build/views/...tt_025C_1v80_3v30.lib` | under 1 s |
| timed-path-3 | 0b2d18b | `ark-derate timed-path --view ... --netlist build/netlist/tt_025C_1v80_3v30.sp` | about 70 s |
| walk-1 | ef448e3 | `ark-derate walk-check --jobs 3` | 2 min 28 s |
| pad-load-1 | ef448e3 | `scripts/sta/pad_load.tcl` in OpenSTA on the ci-sample view | under 1 s |
| budget-1 | ef448e3 | ngspice on one deck of ci-sample-1 cut to 0, 1 and 2 points | see below |
| signoff-2 | b334255 | `signoff run signoff/gpiov2.toml` on a copy of the tree | 9 min 54 s |
| ci-8core-1 | f5d7d25 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores | 14 min 40 s, `SIGNOFF PASS` |
| ci-8core-2 | 984c5b4 | the same, after the view stopped copying a kit `min_pulse_width` onto `HLD_H_N` (tables unchanged) | 13 min 11 s, `SIGNOFF PASS` |
| ci-2core-1 | c8166ef | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME, no cargo cache | 18 min 22 s |
| roundtrip-kit-1 | d2ecf88 | `cargo test --release -p liberty --test kit -- --nocapture` | under 1 s |
| roundtrip-probe-1 | d2ecf88 | `ark-derate lib roundtrip` on each library under `sky130_fd_io/lib` and `sky130_fd_sc_hd/lib` | under 1 min |
| fuzz-1 | d2ecf88 | `cargo test --release -p liberty --test fuzz -- --nocapture` | 4.8 s |
| lib-verbs-1 | d2ecf88 | the Liberty verb, Yosys and SDF steps of `.ci/run` on the committed sample view | about 3 s |
| ci-8core-3 | d2ecf88 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, with the Liberty verbs, Yosys mapping and SDF read-back | 10 min 54 s, `SIGNOFF PASS` |
| ci-8core-4 | 7ead350 | the same, after the three checks took one tool runner | 12 min 23 s, `SIGNOFF PASS` |
| ci-2core-2 | 452de13 | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME, no cargo cache (a README line after 7ead350) | 17 min 4 s, `SIGNOFF PASS` |

## Kit median (kit-median-3)

Our `OUT` to `PAD` tables (DM = 110, SLOW = 0) against the kit's tt tables of the same arc and `when`, over our 12 entries, all inside the kit's index range. The kit table is interpolated bilinearly at our index points.

| Table | Median | Worst | Worst at (slew, load) | Bound |
|---|---|---|---|---|
| `cell_rise` | 27.85 % | 32.74 % | 0.01 ns, 1.6 pF | 50 % |
| `cell_fall` | 27.60 % | 33.47 % | 0.01 ns, 1.6 pF | 50 % |
| `rise_transition` | 34.28 % | 38.00 % | 0.01 ns, 1.6 pF | 50 % |
| `fall_transition` | 17.67 % | 20.70 % | 1.5 ns, 4 pF | 50 % |

Three medians miss the plain bound of 25 percent. The class `OUT:PAD:combinational` carries one wider bound of 50 percent (twice the plain one) in `config/kit_median.toml`, with its measured reason. Our pin capacitances from ci-sample-3 are 0.0112 pF on `OUT` and 0.611 pF on `PAD`, against the kit's 0.0368 pF and 1.117 pF, so the kit's numbers include wiring that the plain netlist lacks. The extracted netlist of a later stage is meant to bring the bound back.

The worst `cell_rise` entry, worked out from the kit's numbers: the kit gives 3.2670 ns at 1.4975 pF and 3.7188 ns at 3.4624 pF for slew 0.01 ns. At 1.6 pF linear interpolation gives 3.2670 + (1.6 - 1.4975) / (3.4624 - 1.4975) x 0.4518 = 3.2906 ns. Ours is 2.2134 ns, so the error is (3.2906 - 2.2134) / 3.2906 = 32.74 percent, as reported.

## Timed path (timed-path-3)

OpenSTA's delay from the input of a kit `sky130_fd_sc_hd__buf_4` (0.1 ns input transition) through `OUT` and `PAD` with 10 pF on the port, against one ngspice run of the kit's hd netlist and our prepared pad netlist.

| Edge | OpenSTA | ngspice | Error | Bound |
|---|---|---|---|---|
| rise | 3.3425 ns | 3.3402 ns | 0.07 % | 10 % |
| fall | 3.6058 ns | 3.5995 ns | 0.17 % | 10 % |

## The PAD load convention (pad-load-1)

OpenSTA counts the pad pin's own Liberty capacitance in the net. With our view and `set_load 2.0` on the `PAD` port, OpenSTA reports 2.6073 to 2.6153 pF on the net (the pin adds our `fall_capacitance` and `rise_capacitance`, 0.6073 and 0.6153 pF). With `set_load 5.0` it reports 5.6073 to 5.6153 pF. The kit's own index starts at 0.01 pF plus its pin capacitance. Our decks therefore put the index minus the `PAD` capacitance measured at the same node on the external capacitor, and refuse a deck where that is zero or less. The timed path above agrees with this convention to 0.2 percent.

signoff's `arcs` decks put the full index on `PAD` as the external capacitor. At equal external load our decks and signoff's agree: in a run of our deck at slew 0.056 ns and 1.6 pF external, `cell_rise` was 2.3985 ns against signoff's 2.3986 ns, and `rise_transition` 0.8273 ns against 0.8272 ns. The gap that signoff reports for our view (ci-2core-1 below) is therefore mostly the pad's 0.61 pF, which signoff adds on top of the index. It grows as the load falls: 1.9 percent at 15.6 pF and about 5 percent at the between point of 2.8 pF. signoff passes at the points it chose, but a check at the first index (1.6 pF) would see about 5 to 8 percent.

## signoff (ci-2core-1)

`SIGNOFF PASS`, with `reference` not applicable (its pending row starts with `tool:`) and no lock. `liberty` 7 of 7, `logic` 3 of 3 (50 s), `arcs` 9 of 9 (401 s), `rebuilt` 1 of 1 and `faults` 2 of 2 (198 s). The `arcs` items, from `build/signoff/gpiov2/report.json` of that run:

| Item | Table | ngspice | Gap |
|---|---|---|---|
| fall delay, 0.5 ns, 15.6 pF | 4181 ps | 4261 ps | 1.9 % |
| fall slew, 0.5 ns, 15.6 pF | 2260 ps | 2312 ps | 2.2 % |
| rise delay, 0.5 ns, 8 pF | 3158 ps | 3206 ps | 1.5 % |
| rise slew, 0.5 ns, 8 pF | 1053 ps | 1094 ps | 3.7 % |
| rise delay between, 0.255 ns, 11.8 pF | 3356 ps | 3425 ps | 2.0 % |
| rise slew between, 0.255 ns, 11.8 pF | 1355 ps | 1387 ps | 2.3 % |
| fall delay between, 1.0 ns, 2.8 pF | 2844 ps | 2984 to 2996 ps | 4.7 to 5.1 % |
| fall slew between, 1.0 ns, 2.8 pF | 790.5 ps | 827.9 to 829.2 ps | 4.5 to 4.7 % |
| `OUT` capacitance | 11.23 fF | 11.22 to 11.23 fF | |

signoff-2, on the view of the earlier deck time steps, chose the same nine points and passed with gaps within 0.2 percent of these. The fall items between points sit at the 5 percent bound. Most of that is the 0.61 pF that signoff's decks add on top of the index (see the load convention above), and the rest is linear interpolation between 1.6 and 4 pF. The margin is listed as `ark:tool:pad_load_convention` in `signoff/pending`.

## Liberty round trip (roundtrip-kit-1, roundtrip-probe-1)

All 43 kit libraries named `sky130_fd_io__top_gpiov2_*.lib` and `sky130_ef_io__gpiov2_pad*.lib`, read where they lie, came back from write and re-parse with no difference in groups or values, and writing the re-read library gave the same text again. The committed sample view did too (50 groups, 244 attributes). The reader's checks of units and table shapes accept all 43, including the CCS noise vectors of the `ff_ff_n40C` and `ss_ss_n40C` libraries, which have four indexes.

The wider probe ran `lib roundtrip` on all 645 libraries under `sky130_fd_io/lib` and `sky130_fd_sc_hd/lib`. 605 passed. The other 40 are the kit's `top_sio_macro` and `top_pwrdetv2` libraries, refused at line 18, column 2, where stray comment lines follow the licence header. OpenSTA refuses the same file at the same line (`signoff/pending`, `ark:liberty:kit_stray_comment_lines`).

## Reader fuzzing (fuzz-1)

A bounded property test with a fixed generator (splitmix64, seed 130) mutated the committed Liberty cases and the sample view 50,000 times: byte changes, deleted, copied and truncated spans, Liberty fragments, non-ASCII characters and nesting on both sides of the 64-level limit. It printed `fuzz: 50000 cases, 6012 parsed, seed 130`. No case panicked, every refused case gave a line and column inside the text, and every case that parsed came back from write and re-parse unchanged. While it was being written, reading the shape check showed that a template with 17 indexes of 16 entries overflowed the expected row count. That count now saturates and the table is refused, and a fixed case covers it. The same file checks 200,016 random and edge-case numbers: each printed number reads back to the same bits.

## Liberty verbs, Yosys and SDF (lib-verbs-1)

The steps that `.ci/run` takes on the view it builds were run on the committed sample view.

| Step | Result |
|---|---|
| `lib fmt`, `lib subset --pin PAD`, `lib subset --arc 'OUT:PAD:combinational:...'`, `lib edit` (delete the `PAD` timing, set the `OUT` capacitance), `lib merge --prefer second` of the edited file and the `PAD` subset | each file round-trips; the merge gives back the formatted view with one clash taken (the `OUT` capacitance) |
| OpenSTA reads the five files and the committed view | no warning or error |
| Yosys maps `tests/cases/yosys/pad_top.v` | 1 pad and 9 hd cells (3 `dfrtp_1`, 1 `dfstp_1`, 2 `a21o_1`, 2 `xor2_1`, 1 `clkinv_1`), chip area 15137.632, the pad at the view's 15000 |
| OpenSTA writes the SDF of the timed-path design, and a fresh OpenSTA reads it back | all four arcs (buffer and pad, rise and fall) annotated; path delay 3.342531 ns rise and 3.605756 ns fall from Liberty, 0.7 fs apart after the read-back, against a bound of 6.5 fs set by the SDF's 6 decimals |

Yosys printed two ABC notices about the hd library, "The network is combinational" and "Detected 9 multi-output cells". The check lets exactly these two lines through and prints them. Any other warning fails it, as does any warning that names the pad view. The chip area is checked against the sum of the areas by cell type, and the pad's area against the view's own `area`, which catches a factor of 2 either way.

## CI with the Liberty verbs (ci-8core-4, ci-2core-2)

Both runs ended with `SIGNOFF PASS`: `rebuilt` 1 of 1, `liberty` 7 of 7, `logic` 3 of 3, `arcs` 9 of 9 and `faults` 2 of 2, with `reference` not applicable under its `tool:` row. `cargo test` ran 311 tests with no failure. The steps of lib-verbs-1 gave the same figures on the view that CI built.

| Part | 8 cores | 2 cores |
|---|---|---|
| build, with every crate fetched from the registry | 23 s | 67 s |
| `cargo test` | 85 s | 107 s |
| characterisation of the kit point | 115 s | 259 s |
| our checks, with the Liberty verbs, Yosys mapping and SDF read-back | 52 s | 61 s |
| signoff (`logic`, `arcs`, `faults`) | 468 s (46, 376, 91) | 530 s (47, 346, 183) |
| whole `.ci/run` | 12 min 23 s | 17 min 4 s |

## Walking nodes in one process (walk-1)

One ngspice process ran one `OUT` to `PAD` point (slew 0.5 ns, load 4 pF) at tt 25 C 1.80/3.30 V and then at tt 100 C 1.60/3.00 V, changing the supplies by `alter` and the temperature by `option temp` before each `tran`. One fresh process per node ran the same points. All eight measures (delay and slew, both edges, both nodes) agreed to every printed digit (0.0000 percent against the 0.1 percent bound), while the two nodes differ by 27 to 40 percent from each other. The grid stage can rely on walking nodes.

## Time (budget-1 and ci-2core-1)

| Item | Time | Run |
|---|---|---|
| ngspice set-up of the pad netlist and models, with its operating point | 16.4 s | budget-1 |
| one `OUT` to `PAD` point (both edges, 15 ns window), print step 10 ps | 59 s | budget-1 |
| the same point, print step window/200, largest step 10 print steps (the decks now) | 31 s | budget-1 |
| signoff on the CI view | 9 min 54 s on 8 cores, 10 min 1 s on 2 | signoff-2, ci-2core-1 |
| whole `.ci/run` on two cores | 18 min 22 s | ci-2core-1 |

The budget-1 runs shared the machine with a signoff run, so the times are on the high side.

The parts of ci-2core-1, from the stamps that `.ci/run` prints:

| Part | Time |
|---|---|
| build, with every crate fetched from the registry | 87 s |
| `cargo test` (198 tests, among them the ngspice operating point of the pad and the RC hand calculations) | 117 s |
| characterisation of the kit point (2 capacitance and 12 arc points on 2 workers) | 245 s |
| our checks (round trip, kit median, timed path, OpenSTA reads, signoff configuration, pending list) | 52 s |
| signoff: `logic` 50 s, `arcs` 401 s, `faults` 198 s | 601 s |

The run ended with `SIGNOFF PASS`. It stays within the 45 minutes that the stage allows, so the CI sample keeps its 3 x 4 tables.
