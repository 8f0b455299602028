# Results

Every figure below names the run that made it. The runs were made on this project's development machine (8 cores, ngspice 45, sky130A `libs.tech/combined`, tt) on 2026-12-20 to 2026-12-22, at the commit given. A figure is valid for the view as that commit writes it; later commits that change the decks repeat the run and replace the row.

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
| extract-1 | 90424e1 | `ark-derate extract` (Magic, reduction, netgen match) | 3 min 8 s, of which Magic about 3 min |
| ci-sample-4 | 90424e1 | `ark-derate run --jobs 8` on the extracted netlist (kit point, stage 1) | 2 min 43 s, 14 min 53 s of CPU |
| kit-median-4 | 90424e1 | `ark-derate compare --kit <kit tt library> build/views/...tt_025C_1v80_3v30.lib` | under 1 s |
| timed-path-4 | 90424e1 | `ark-derate timed-path --view ... --netlist build/netlist/tt_025C_1v80_3v30.sp` (extracted) | 3 min 33 s |
| signoff-arcs-3 | 90424e1 | `signoff run signoff/gpiov2.toml --only arcs` on the ci-sample-4 view | 25 min 38 s |
| pad-cap-1 | 90424e1 | the `PAD` capacitance deck of ci-sample-4 on three netlists | about 2 min |
| point-check-1 | 90424e1 | `ark-derate point-check --point 0.5:15.6 --point 1.0:3.2` on the ci-sample-4 view | 1 min 41 s |
| tight-probe-1 | 90424e1 | the `OUT` capacitance deck of the full extraction at reltol 1e-5 (trtol 0.1, 1 and 7; with itl1 1000 and 50 gmin and source steps; with abstol 1e-13 and vntol 1e-7) and at reltol 1e-4 | up to 15 min each |
| ci-8core-5 | 90424e1 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, kit point on the extracted netlist | 37 min 57 s, `SIGNOFF OPEN` |
| schematic-1 | 7c94a62 | `taskset -c 4-7 ark-derate run --netlist schematic --build build/schematic --jobs 4`, then `ark-derate compare --bounds config/kit_median_schematic.toml` | 3 min 41 s beside two CI runs |
| ci-2core-3 | 90424e1 | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME, no cargo cache; reduce-check-2 and other runs used cores 2 to 7 meanwhile | 47 min 47 s, `SIGNOFF OPEN` |
| ci-8core-6 | 4a24612 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, identical fingers merged; from its 17th minute ci-2core-4 ran beside it on cores 0 and 1 | 43 min 45 s, `SIGNOFF OPEN` |
| ci-2core-4 | 7c94a62 | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME, no cargo cache, identical fingers merged; ci-8core-6 and schematic-1 ran beside it in its first 28 minutes | 53 min 3 s, `SIGNOFF OPEN` |
| reduce-check-1 | 90424e1 | `taskset -c 2-7 ark-derate reduce-check --jobs 6`, fingers merged at their mean junctions | 16 min 37 s |
| reduce-probe-1 | 84d4665 | the tight capacitance deck at tt 25 C and the tight `OUT` to `PAD` deck at 100 C 1.60/3.00 V on the full extraction less its zero-valued capacitors, less its dangling ones too, and the reduced netlist, at trtol 1 and 0.3 | about 10 min each |
| reduce-check-2 | 84d4665 | `taskset -c 2-7 ark-derate reduce-check --jobs 6`, only identical fingers merged, while ci-2core-3 ran on cores 0 and 1 | 7 min 34 s (the full netlist's runs reused) |
| ci-sample-5 | 84d4665 | `taskset -c 2-7 ark-derate run --jobs 8` on the reduced netlist of reduce-check-2 | 6 min 10 s beside other runs |
| kit-median-5, timed-path-5, point-check-2 | 84d4665 | as kit-median-4, timed-path-4 and point-check-1, on the ci-sample-5 view | |
| ci-sample-6 | before 82a794f | `ark-derate run --jobs 7` with `OUT` to `PAD`, the enable arc (2 slews by 3 loads), the disable arc (2 by 2) and `PAD` to `IN` (2 by 3) in one arc set, while other runs shared the cores | 10 min 47 s, 47 min 29 s of CPU |
| kit-median-6 | before 82a794f | `ark-derate compare` on the ci-sample-6 view | under 1 s |
| timed-path-6 | before 82a794f | `ark-derate timed-path` to `PAD` and `IN` on the ci-sample-6 view | 3 min 50 s |
| disable-1 | before 82a794f | the `cell_fall` deck of ci-sample-6 at 0.01 ns and 2.4 pF, with the crossings of the driver current share at 50, 10, 1, 0.1 and 0.01 percent | 4 min 17 s |
| disable-weak-1 | before 82a794f | `ark-derate characterise --arcs tests/cases/disable/weak_pull.toml --sample tests/cases/disable/weak_pull_sample.toml --jobs 4`, then `view` and `compare` | 7 min 12 s |
| signoff-probe-4 | 14f6d0c | `signoff run --only logic`, `liberty` and `arcs` on a probe copy whose view adds the kit's enable, disable and `PAD` to `IN` groups (cut to small ranges) and an `OE_N` capacitance, with `legal` freeing `OE_N`; kit numbers, so the gaps mean nothing | 236 s, 4 s and 1371 s |
| point-check-3 | before 82a794f | `ark-derate point-check --arc OE_N:PAD:three_state_enable --point 0.01:8.0 --point 0.75:5.2` on the ci-sample-6 view | 2 min 37 s, two misses |
| standin-1 | 82a794f | `cargo test --release -p characterise --test disable_standin -- --nocapture` | 21 s |
| ci-sample-7 | 82a794f | `ark-derate run --jobs 4` with `config/arcs.toml` (`OUT` to `PAD`, and the enable arc at 2 slews by 4 loads) | 5 min 8 s, `OUT` to `PAD` reused |
| kit-median-7, point-check-4 | 82a794f | `ark-derate compare` and `ark-derate point-check --arc OE_N:PAD:three_state_enable --point 0.01:8.0 --point 0.75:5.2` on the ci-sample-7 view | under 1 s, 2 min 15 s |
| ci-8core-7 | 82a794f | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, with the enable arc and its point check | 39 min 39 s, `SIGNOFF OPEN` |
| plan-1 | d51b6b1 | `ark-derate derate --plan --grid config/grid_ci.toml --core 1.70 --io 3.15 --temp 100`, and `--plan --core 1.70 --io 3.15 --temp 50` on the default grid | under 1 s |
| derate-rc-1 | d51b6b1 | `cargo test --release -p ark-derate --test derate_rc` on cores 2 to 7 beside ci-2core-5 | 52 s |
| store-write-1 | d51b6b1 | `cargo run --release -p ark-derate --example store_write -- build/grid/tt/tt_025C_1v80_3v30_0y.json` | under 1 s |
| bracket-fault-1 | d51b6b1 | `tests/faults/interpolation_wrong_bracket.patch` applied to a copy, then `cargo test --release --locked -p characterise --lib grid` | 5 of 16 tests fail |
| ci-2core-5 | bfd96a0 | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME, no cargo cache, with the enable arc; other work used cores 2 to 7 meanwhile, ci-6core-1 among it | 61 min 35 s, `SIGNOFF OPEN` |
| ci-6core-1 | 5b3d41f | `taskset -c 2-7 bash .ci/run` on a clean clone, empty HOME, no cargo cache, with the derate tests and the fourth planted fault, beside ci-2core-5 | 41 min 34 s, `SIGNOFF OPEN` |
| ci-8core-8 | 8cc35aa | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores | failed after 10 min 53 s: the enable point at 0.01 ns and 2.4 pF stopped with "timestep too small" at its second disable edge |
| enable-fix-1 | 10d593f | that point, with the hold through the disable edge, on ci-8core-8's own netlist: `ark-derate point-check --arc OE_N:PAD:three_state_enable --point 0.01:2.4 --point 1.5:15.6` | about 2 min, within 0.01 percent of the view |
| ci-8core-9 | d8d425e | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores | 39 min 47 s, `SIGNOFF OPEN` (`arcs` 6 of 9 under its `tool:` row, `faults` 4 of 4), 389 tests with no failure |
| magic-order-1 | d8d425e to f412bc9 | Magic on the pad ten times (`ark-derate extract`, and `magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl` under `setarch -R`, with and without `env -i`), then `ark-derate extract --build <folder>` at f412bc9 on each file | about 3 min a Magic run |
| fresh-run-1, fresh-run-2 | f412bc9 | `ark-derate run --jobs 4 --build /tmp/fresh1` and `/tmp/fresh2`, side by side from empty folders | 917 s, 912 s |
| tests-2 | f412bc9 | `cargo test --release --locked --workspace`, beside fresh-run-1 and fresh-run-2 | 403 tests, no failure |
| stop-fault-1 | f412bc9 | `tests/faults/stop_doubles_window.patch` applied to a copy, then `cargo test --release -p characterise --test stopped` | 5 of 7 tests fail |
| signoff-arcs-4 | f412bc9 | `signoff run signoff/gpiov2.toml --only arcs` on fresh-run-1's view and netlist, beside a derate run on 7 workers | 32 min 30 s, `arcs` 6 of 9 |
| before17-1 | f412bc9 | `ark-derate derate --grid config/grid_ci.toml --core 1.70 --io 3.15 --temp 100 --netlist schematic --jobs 7 --build /tmp/before17`, beside signoff-arcs-4 | 1322.9 s |
| after17-1, after17-2, after17-3 | this change, with 2, 4 and 8 processes a worker | the same command in fresh folders, alone on the machine | 1248.8 s, 1131.3 s, 1304.0 s |
| tests-3 | this change, with 2 processes a worker | `cargo test --release --locked --workspace` | 411 tests, no failure |
| keys-fault-1 | this change | `tests/faults/keys_by_batch.patch` applied to a copy, then `cargo test --release -p characterise --test point_keys` | 2 of 7 tests fail |
| ci-6core-2 | be0b8d5 | `taskset -c 2-7 bash .ci/run` on a clean clone, empty HOME, no cargo cache, beside ci-2core-6 on cores 0 and 1 | 59 min 46 s, `SIGNOFF OPEN` (`arcs` 6 of 9 under their three `tool:` rows, `faults` 4 of 4), 411 tests with no failure |
| ci-2core-6 | be0b8d5 | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME, no cargo cache, beside ci-6core-2 | 95 min 3 s, `SIGNOFF OPEN` (`arcs` 6 of 9 under their three `tool:` rows, `faults` 4 of 4) |
| stub-models-1 | 1bbf613 with the stub library | one disable stand-in deck of `disable_standin` (4 measures) in ngspice with the kit's `libs.tech/combined` library and with `tests/cases/stub_models.lib`; then the four test suites of the stand-in pads on both | 9.99 s and 0.04 s, the same measures to the last figure printed; see "Stand-in pads without the kit's models" |
| held-out-1 | cfb756b | `ark-derate held-out --jobs 4 --build build` (the held-out fresh view, trtol 0.15 as in `tests/cases/held_out.toml`), beside held-out-trtol1-1 | 30 min 38 s: 126 points in 66 processes, 7234 s of process time |
| held-out-trtol1-1 | cfb756b | `ark-derate held-out --trtol 1 --jobs 4 --build /tmp/trtol1`, beside held-out-1 | 22 min 12 s: 126 points in 66 processes, 5140 s of process time |
| trtol-diff-1 | cfb756b | `ark-derate node-diff build/grid/tt /tmp/trtol1/grid/tt` on the nodes of held-out-1 and held-out-trtol1-1 | under 1 s |
| held-out-check-1 | cfb756b | `ark-derate held-out-check --build build --jobs 2` in a clone whose `build` is the folder of held-out-trtol1-1 | 1 min 53 s |
| held-out-check-2 | cfb756b, with the table column widened | `ark-derate held-out-check --build build --jobs 4` on the view of held-out-1 | 2 min 9 s |
| signoff-held-1 | cfb756b | `signoff run build/held_out_only.toml --only liberty,logic,arcs`, on a configuration that holds the held-out corner alone (signoff/gpiov2.toml less the kit corner, faults and samples), on the view of held-out-1 | about 17 minutes: `liberty` 7 of 7, `logic` 3 of 3, `arcs` 13 of 15 (897 s) |
| point-held-1 | cfb756b, with the table column widened | `ark-derate point-check --view <held-out view> --netlist build/netlist/tt_100C_1v70_3v15.sp --core 1.70 --io 3.15 --temp 100 --point 0.01:6.0 --point 0.755:10.8` | 55 s |
| ci-8core-10 | f66be66 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores; no other run beside it, but several `cargo build` and unit-test compiles of the next change and a 25-second one-worker smoke run in its first 15 minutes | 53 min 40 s, `SIGNOFF OPEN` (`arcs` 6 of 9 under their three `tool:` rows, `faults` 4 of 4), 411 tests with no failure |
| ci-8core-11 | a0b5d78 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, with the held-out fresh view; a `nice -n 19` compile and unit tests of 6c0558b on 2 jobs went beside its signoff phase for about 2 minutes | 53 min 15 s, `SIGNOFF OPEN` (`arcs` 19 of 24 under their five `tool:` rows, `rebuilt` 2 of 2, `faults` 4 of 4), 422 tests with no failure, every direct-run check passed |
| ci-2core-7 | 6c0558b | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME, no cargo cache, with the held-out fresh view; light work pinned to the other cores beside it | 122 min 54 s, `SIGNOFF OPEN` (`arcs` 19 of 24 under their five `tool:` rows, `rebuilt` 2 of 2, `faults` 4 of 4), 422 tests with no failure, every direct-run check passed |
| lib-section-1 | 86b533e | ngspice alone on a deck that loads the kit's `tt` section by `.lib` and on one that holds the section's lines, with no circuit; then the `OUT` capacitance deck of ci-2core-7 at 1.60/3.00 V, 100 C, both ways side by side, on an idle machine | load 10.43 s against 0.38 s; the deck 57.2 s against 45.7 s, the same charges to the last figure printed |
| lib-section-2 | 2da5f76 | `ark-derate run --held-out tests/cases/held_out.toml --jobs 8` in a clean clone, alone on the machine | 21 min 25 s: kit point 23 points in 23 processes, 3056 s of process time; held-out view 126 points in 72 processes, 6563 s |
| held-out-check-3 | 2da5f76 | `ark-derate held-out-check --jobs 4` on the build of lib-section-2, on cores 2 to 7 at `nice -n 10` beside ci-2core-8 | 1 min 46 s |
| ci-2core-8 | 27b9ad3 | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME, no cargo cache, with the library section, the held-out enable and disable arcs at trtol 1 and the point checks at `nice -n 19`; light work pinned to cores 2 to 7 beside it (held-out-check-3, compiles and unit tests, two single ngspice probes) | 128 min 36 s, `SIGNOFF FAIL`: `arcs` ERROR, one of signoff's own transients at the held-out corner ran into its 30-minute time-out; 426 tests with no failure, every direct-run check passed |
| ci-8core-12 | 826a0c7 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, with the held-out view back at signoff's tolerances and `cargo test -p characterise --no-run` after the tests (499a733); no other run beside it | 52 min 51 s, `SIGNOFF FAIL`: `faults` 3 of 4, `swap_rise_fall` not caught; `arcs` 19 of 24 under their five `tool:` rows, `rebuilt` 2 of 2; 428 tests with no failure, every direct-run check passed |
| ci-8core-13 | 134c21e | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores; no other run beside it | 48 min 15 s, `SIGNOFF OPEN` (`arcs` 19 of 24 under their five `tool:` rows, `rebuilt` 2 of 2, `faults` 4 of 4), 428 tests with no failure, every direct-run check passed |
| kit-last-1 | dc38844 with `tests/faults/kit_node_last.patch` | the patch applied to a copy (`rsync`, own target folder), then `cargo test --release -p characterise --test point_keys`, `--test stopped` and `--lib` | `point_keys` 1 of 10 tests fail (`the_kit_node_goes_ahead_of_the_derated_nodes`), `stopped` 2 of 10, the pool's unit tests 2 of 3 |
| stop-fault-2 | dc38844 with `tests/faults/stop_doubles_window.patch` (made again from the new `run.rs`) | the same, `cargo test --release -p characterise --test stopped` | 8 of 10 tests fail |
| publish-order-1 | dc38844 with `publish_view` changed by hand in a scratch edit, not committed, to write the view first | `cargo test --release -p characterise --lib publish::tests::a_reader`, three times | fails 3 of 3 |
| fail-after-view-1 | 9a22b1e with a row `gpiov2:kit_median` added to `signoff/pending` in the clone | `bash .ci/run` on that clean clone, empty HOME, 8 cores, then `ps -eo pid,ppid,pgid,stat,etimes,args` for ngspice, ark-derate and Magic | kit view at 593 s; `pending-check` failed at 594 s; 9 min 58 s, exit 1; no such process listed |
| ci-8core-14 | 9a22b1e | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores; no other run beside it, but a compile and one test of the next change at `nice -n 19` on 2 jobs for about a minute in its first three minutes | 39 min 20 s, `SIGNOFF OPEN` (`arcs` 19 of 24 under their five `tool:` rows, `rebuilt` 2 of 2, `faults` 4 of 4), every direct-run check passed |
| step-arcs-1 | dbbb5c2 | `signoff run signoff/NAME.toml --only arcs` for both configurations, each with its `step_ns` and with the line taken out, four copies side by side (`git archive`) on the views and netlists of ci-8core-14 | kit point 1589 s with `step_ns = 42` and 1422 s without; derated views 608 s with `step_ns = 40` and 597 s without |
| ci-8core-15 | a40b077 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores; compiles and unit tests of the next change at `nice -n 19` on 2 jobs beside it | 37 min 28 s; `SIGNOFF OPEN` in both configurations (`gpiov2`: `arcs` 6 of 9 under their three `tool:` rows, `rebuilt` 1 of 1; `gpiov2_derated`: `arcs` 13 of 15 under their two `tool:` rows, `rebuilt` 1 of 1, `faults` 4 of 4), 446 tests with no failure, every direct-run check passed |
| sense-1 | 9daabf1 before its commit, on the build of ci-8core-15 | `ark-derate held-out --held-out tests/cases/held_out.toml --jobs 8`, reusing the stencil's points, then `ark-derate sense-check --jobs 2` | 3 min 2 s (21 points of the 65 C node) and 1 min |
| ci-8core-16 | 9daabf1 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, with the 65 C node and the sense check; compiles, unit tests and single-device ngspice runs of the next change at `nice -n 19` on 2 jobs went beside it for most of its first 30 minutes, and slowed its ngspice processes by about half (see below) | 49 min 40 s; `SIGNOFF OPEN` in both configurations as in ci-8core-15, `faults` 4 of 4, 457 tests with no failure, every direct-run check and the sense check passed |
| stress-peak-1 | 9daabf1 | ngspice on one device of each of the pad's seven models (w = 5, l = 0.5 for the 5 V devices, w = 1, l = 0.15 for the 1.8 V ones), |Vgs| in 0.1 V steps at |Vds| = 3.3 or 1.8 V, 85 C, printing |Id|^-2 |Isub|^3 | under 1 min |
| aged-op-1 | 9daabf1 and the ageing change before its commit | the stress deck of the second step of `age`, and the `OUT` to `PAD` deck of ci-8core-16 at tt 100 C 1.80/3.30 V, on netlists with gate sources, under KLU and under Sparse 1.3; a bisection of the 0-V sources | about 1 to 7 min a deck |
| device-check-1 | the ageing change before its commit | `cargo test --release -p ageing --test device_check -- --nocapture` | 5.2 s |
| sign-fault-1 | the same | `tests/faults/ageing_sign_flip.patch` applied to a copy, then `cargo test --release -p ageing --test device_check` | both tests fail, "against the hand value" |
| age-pad-1 | the same | `ark-derate age --input tests/cases/ageing/ci.toml --age 10 --corner tt_085C_1v80_3v30_10y --build /tmp/agebuild`, then the `OUT` to `PAD` deck of aged-op-1 on the aged netlist under Sparse | 18 min 33 s (three stress runs of about 6 min); 2 min 6 s |
| ci-8core-17 | 290a22d | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, with the ageing crate's tests and the `ageing_sign_flip` fault; no other work beside it but reading files | 37 min 39 s; `SIGNOFF OPEN` in both configurations as in ci-8core-15 (`gpiov2`: `arcs` open under its `tool:` rows; `gpiov2_derated`: `arcs` open under its `tool:` rows, `faults` 5 of 5), 476 tests with no failure, every direct-run check and the sense check passed |
| disable-defs-1 | 290a22d with `tests/cases/disable/probe_modes.toml` | `ark-derate characterise --netlist extracted --sample tests/cases/disable/probe_sample.toml --arcs tests/cases/disable/probe_modes.toml --jobs 4` on the extraction of ci-8core-17, then each of its six disable decks through `scripts/probe/disable_definitions.awk` (`DEPART=0.3`, `LEAK=1e-3`) and ngspice, six side by side | 165 s, then about 4 min |
| rc-extract-1 | 290a22d | Magic 8.3.629 with `scripts/magic/extract_rc.tcl` less its four `flatten` lines (hierarchical `extract all` with `extract do resistance`, `ext2sim`, `extresist tolerance 0`, `extresist include` of three input-path and gate nets, `extresist all`), and again with `extresist tolerance 10` and `extresist cell sky130_fd_io__gpiov2_in_buf` | 2 min 48 s and 2 min 39 s, both ended by a segmentation fault |
| rc-extract-2 | 290a22d | `scripts/magic/extract_rc.tcl` as committed (the pad flattened first), with `extresist tolerance 0` and the include list, with `tolerance 10` and `extresist all`, and with `tolerance 10`, the include list and a bare `extresist` | about 16 s each, all three ended by a segmentation fault |
| rc-extract-3 | 290a22d | `ext2spice extresist on`, and again `off`, in a second Magic session on the `.ext` and `.res.ext` files that rc-extract-1 left for the six input-path cells, then `ark-derate extract --rc-from` on the first | under 2 s each; the supply ports were missing from both netlists, and `extract --rc-from` stopped on "supply piece VSSIO_uq2 is not in the layout" |
| sdf-enable-1 | 7f212fb with the view of views-30-1 | OpenSTA 3.1.0 on `tests/cases/timed_path/sdf_top.v` (`OE_N` from a `sky130_fd_sc_hd__buf_4`, 10 pF on `PAD`): `write_sdf -digits 6`, then a fresh OpenSTA with `read_sdf`, `report_annotated_delay -report_unannotated`, each arc's `delay_annotated` and `report_dcalc -from pad/OE_N -to pad/PAD` | under 2 s each |
| pad-cap-2 | 7f212fb | `scripts/probe/pad_capacitance.sh` on the `PAD` capacitance deck of ci-8core-17's kit point with the extracted and the schematic netlist side by side, and with `tests/cases/pad_cap_linear.sp` (a linear 1.5 pF on `PAD`) | 61.3 s, 41.2 s and 0.23 s |
| views-30-1 | the view repair before its commit | `ark-derate run --held-out tests/cases/held_out.toml --jobs 8 --build /tmp/v30/build` on a copy of ci-8core-17's build folder; the point keys name the netlist's path, so every point ran again | about 20 min; the two views of `doc/samples/` |
| ci-8core-18 | e70efb3 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, with the view repair, the SDF enable check and the disable probe's tests; two single-worker ngspice streams of the inversion study (nice 10) ran beside it throughout, and compiles and unit tests of the next change at `nice -n 19` on 2 jobs for about 25 minutes | 49 min 30 s; `SIGNOFF OPEN` in both configurations (`gpiov2`: 3 passed, `arcs` open under its `tool:` rows, `rebuilt` passed with the new samples; `gpiov2_derated`: 4 passed, `arcs` open under its `tool:` rows, `faults` 5 of 5), 495 tests with no failure, `sdf-check` with the enable arc listed as lost and compared with the tables, every direct-run check passed |
| pending-fault-1 | the input repair before its commit | `tests/faults/pending_point_check.patch` applied to a copy, then `cargo test --release -p check --lib pending` | 1 of 6 tests fails (`gates_are_refused_however_spelled`) |
| inversion-1 | 437210d | the nodes of `tests/cases/inversion/` with `ark-derate characterise --netlist extracted --arcs config/arcs.toml` in four build folders of one supply pair each, ss and ff on one worker each (beside ci-8core-18), tt on three each after it; then `view`, `sense-report`, `kit-sense` and `compare` on the nodes as `scripts/inversion_study.sh` runs them | 11 nodes of 12 written, 14,274 s of process time for them; the ss -40 C node failed |
| ci-8core-19 | 3a9e191 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, with the input repair and the new pending check; no other work beside it but reading files | 47 min 14 s; `SIGNOFF OPEN` in both configurations (`gpiov2`: 3 passed, `arcs` 6 of 9 under its `tool:` rows; `gpiov2_derated`: 4 passed, `arcs` 13 of 15 under its `tool:` rows, `faults` 5 of 5), 515 tests with no failure, the pending check on 188 rows and 3 views, every direct-run check passed |
| ci-8core-20, ci-8core-21 | dccd532 (one reader of an extraction's match), then the commit that mends the disable probe's test | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, nothing else running | ci-8core-20 failed after 2 min 9 s: `a_deck_without_edges_or_settings_fails` hit a broken pipe when awk, refusing its settings, exited before reading its input. ci-8core-21 ended after 50 min 36 s with exit 0, `SIGNOFF OPEN` in both configurations under their `tool:` rows, `faults` 5 of 5, 515 tests with no failure, every direct-run check passed |
| bad-input-1 | e70efb3 and the input repair before its commit | the cases of the table in "Bad input" through the binary of ci-8core-18 (before) and the repaired one (after) | under 1 s each |
| aged-held-1 | the aged-views change before its commit, in a copy of ci-8core-21's clone (`/tmp/ci34`) whose store held the fresh nodes | `ark-derate held-out --held-out tests/cases/held_out.toml --jobs 8` with both held-out views, the fresh nodes reused from the store; then `aged-check --direct 0.01:2.4 --jobs 2` and `held-out-check --jobs 3` side by side at `nice -n 19`, beside `signoff run signoff/gpiov2_derated.toml` | 12 min for the two stress runs, then 513 s for the two 10-year nodes (3625 s of process time over 8 workers, 42 points); the checks about 6 min |
| zero-sources-1 | the aged-views change before its commit | the first transient of signoff's `arcs1-0.sp` at the aged corner of aged-held-1 (0.01 ns, 2.4 pF, KLU), on the fresh schematic, on the netlist aged to 5 years, and on the same with its 629 sources of 0 V removed and their transistors' gates put back, three ngspice processes side by side | 56 s, 137 s and 65 s |
| signoff-aged-1 | 6d875cf's files in the copy of aged-held-1, the aged corner's netlist without its 0-V sources (zero-sources-1) | `signoff run signoff/gpiov2_derated.toml --only arcs` with the held-out fresh and aged views as corners, beside nothing else | 1832 s of `arcs`: 30 of 36 items passed; the aged corner's first batch took 13 min and its second 17 min, in which one transient stopped ("Timestep too small" at 80.03 ns) and signoff ran that batch again under Sparse with a 5 ps step |
| point-aged-1 | 6d875cf | `ark-derate point-check` on the aged view of aged-held-1 with its 5-year netlist at tt 80 C 1.80/3.30 V, `--point 0.01:6.0 --point 0.01:2.4` (Sparse, the pad's capacitance in the index) | 67 s |
| age-input-1 | b3d5aa5 | `ark-derate age --input X --age 5 --corner probe_kN` on the schematic with `tests/cases/ageing/ci.toml`'s figures, its steps replaced by one at 5 years and every A four, six and eight times larger (N = 4, 6, 8; the last refused by the input's id_a bound of 0.5), and six times with duty 1; then the `OUT` to `PAD` deck of aged-op-1 (100 C 1.80/3.30 V, 0.01 ns and 2.4 pF, Sparse) on each aged netlist | about 6 min a stress run, one worker each; 2 min a deck |
| signoff-klu-aged-1 | b3d5aa5 | signoff's own `arcs1-0.sp` deck of ci-8core-21's held-out corner, its netlist line pointed at the pad aged to 10 years by ci.toml (age-pad-1), with ngspice 45 | stopped by hand after 5 of its 8 transients in about 15 min, each after "Dynamic gmin stepping completed" under KLU |
| point-load-1 | bc1832e's points on 63b3ba2's committed held-out samples | `ark-derate point-check` at tt 100 C 1.70/3.15 V on the prepared schematic (`--point 0.01:9.0`, then `--point 0.25:10.0`, `OUT` to `PAD` and `--arc OE_N:PAD:three_state_enable`), and at tt 80 C 1.80/3.30 V on the schematic aged to 5 years by `ark-derate age --input tests/cases/ageing/held_out.toml --age 5` (`--point 0.01:9.0`, both arcs); the pad's capacitance in the index | 35 to 86 s a check fresh, 101 and 165 s aged; the ageing 4 min 42 s |
| load-sweep-1 | bc1832e | the same command at 13 loads (2.4, 3.2, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 10.8, 12.0, 13.8 and 15.6 pF) and both grid slews (0.01 and 1.5 ns), for `OUT` to `PAD` and the enable arc, at both held-out points on the same netlists, one point a process, 6 (fresh) and 7 (aged) processes side by side; then linear interpolation between the direct values at each candidate index, against the direct value at every other load | 598 s fresh, 1077 s aged |
| ci-8core-22 | 63b3ba2 | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores; whether other runs of the session went beside it is not recorded, and its log is not kept | about 82 min 40 s (4960 s by its last stamp), exit 1: the direct-run check `held_out` ended on SIGTERM, sent by a cleanup command run by hand beside CI (`pkill -f 'ngspice -b deck.sp'`), which matched CI's own ngspice processes; `SIGNOFF OPEN` in both configurations, `faults` 6 of 6, every other direct-run check passed |
| ci-8core-23 | 85b6f0c (the held-out views at 4 loads, with the points of point-load-1 in CI) | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, nothing else running | 56 min 51 s (3411 s), exit 1: signoff's `rebuilt` of the derated configuration failed, because the clone's committed held-out samples were still those of 3 loads; every direct-run check passed |
| ci-8core-24 | 0f4a9fb (the samples, rows and documents of 4 loads) | `bash .ci/run` on a clean clone, empty HOME, no cargo cache, 8 cores, nothing else running | 46 min 1 s (2761 s), exit 0: `SIGNOFF OPEN` in both configurations under their `tool:` rows, `rebuilt` 2 of 2, `faults` 6 of 6, 544 tests with no failure, every direct-run check passed |
| point-held-2 | 85b6f0c | `ark-derate point-check` on ci-8core-23's held-out fresh view and netlist at tt 100 C 1.70/3.15 V, `--point 0.01:5.0 --point 0.755:11.8` (the pad's capacitance in the index) | about 1 min |

## Load index of the held-out views (point-load-1, load-sweep-1, ci-8core-22, ci-8core-23, point-held-2, ci-8core-24)

Both held-out views had `OUT` to `PAD` and enable tables at 2.4, 6.0 and 15.6 pF. Run directly between those loads on 63b3ba2's committed samples, each on the netlist its view names, with the pad's capacitance in the index (point-load-1), the `PAD` rise transition missed:

| View | Arc | Slew, load | View | ngspice | Difference |
|---|---|---|---|---|---|
| tt 100 C 1.70/3.15 V | `OUT` to `PAD` | 0.01 ns, 9.0 pF | 1.557 ns | 1.485 ns | +4.82 % |
| | `OUT` to `PAD` | 0.25 ns, 10.0 pF | 1.662 ns | 1.588 ns | +4.64 % |
| | enable | 0.01 ns, 9.0 pF | 1.587 ns | 1.508 ns | +5.26 %, miss |
| | enable | 0.25 ns, 10.0 pF | 1.688 ns | 1.607 ns | +5.08 %, miss |
| tt 80 C 1.80/3.30 V, 5 years | `OUT` to `PAD` | 0.01 ns, 9.0 pF | 1.451 ns | 1.372 ns | +5.77 %, miss |
| | enable | 0.01 ns, 9.0 pF | 1.481 ns | 1.394 ns | +6.28 %, miss |

The delays and fall transitions at the same points were within 1.92 percent. load-sweep-1 ran both arcs directly at 13 loads from 2.4 to 15.6 pF and at both slews of the index, and interpolated linearly between the direct values at a candidate index. The largest error at the loads off that index, over both slews:

| Point | Arc | Table | 2.4, 6.0, 15.6 pF | 2.4, 4.0, 8.0, 15.6 pF (the kit point's) | 2.4, 5.0, 8.0, 15.6 pF |
|---|---|---|---|---|---|
| tt 100 C 1.70/3.15 V | `OUT` to `PAD` | `cell_rise` | -1.78 % at 4.0 pF | -0.69 % at 6.0 pF | -1.21 % at 3.2 pF |
|  | `OUT` to `PAD` | `cell_fall` | -0.98 % at 4.0 pF | -0.37 % at 3.2 pF | -0.68 % at 3.2 pF |
|  | `OUT` to `PAD` | `rise_transition` | +4.85 % at 9.0 pF | +3.06 % at 6.0 pF | +1.93 % at 10.8 pF |
|  | `OUT` to `PAD` | `fall_transition` | +3.41 % at 4.0 pF | +2.49 % at 5.0 pF | -2.00 % at 12.0 pF |
|  | enable | `cell_rise` | -1.89 % at 4.0 pF | -0.72 % at 6.0 pF | -1.29 % at 3.2 pF |
|  | enable | `cell_fall` | -0.99 % at 4.0 pF | -0.38 % at 3.2 pF | -0.69 % at 3.2 pF |
|  | enable | `rise_transition` | +5.30 % at 9.0 pF | +2.66 % at 6.0 pF | +2.11 % at 10.8 pF |
|  | enable | `fall_transition` | +2.18 % at 5.0 pF | +3.12 % at 6.0 pF | -1.83 % at 12.0 pF |
| tt 80 C 1.80/3.30 V, 5 years | `OUT` to `PAD` | `cell_rise` | -1.74 % at 4.0 pF | -0.67 % at 3.2 pF | -1.21 % at 3.2 pF |
|  | `OUT` to `PAD` | `cell_fall` | -0.97 % at 4.0 pF | -0.37 % at 3.2 pF | -0.68 % at 3.2 pF |
|  | `OUT` to `PAD` | `rise_transition` | +5.36 % at 9.0 pF | +3.17 % at 6.0 pF | +2.14 % at 10.8 pF |
|  | `OUT` to `PAD` | `fall_transition` | +3.25 % at 4.0 pF | +2.99 % at 5.0 pF | -1.88 % at 12.0 pF |
|  | enable | `cell_rise` | -1.91 % at 4.0 pF | -0.73 % at 3.2 pF | -1.33 % at 3.2 pF |
|  | enable | `cell_fall` | -1.01 % at 4.0 pF | -0.40 % at 3.2 pF | -0.71 % at 3.2 pF |
|  | enable | `rise_transition` | +5.89 % at 9.0 pF | +2.69 % at 6.0 pF | +2.31 % at 10.8 pF |
|  | enable | `fall_transition` | +2.15 % at 5.0 pF | +3.61 % at 6.0 pF | -1.66 % at 12.0 pF |

Of the pairs of inner loads among the 13, 5.0 and 8.0 pF give the smallest largest error at both points, 2.11 and 2.31 percent, so both arcs at both held-out views take 2.4, 5.0, 8.0 and 15.6 pF (`tests/cases/held_out.toml`). The figures interpolate direct values; a view adds the error of its derate at the index loads.

### CI with four loads (ci-8core-22, ci-8core-23, point-held-2, ci-8core-24)

In ci-8core-23 the derated views gave, with the pad's capacitance in the index:

| View | Arc | Slew, load | Largest difference | Table |
|---|---|---|---|---|
| tt 100 C 1.70/3.15 V | `OUT` to `PAD` | 0.01 ns, 6.0 pF; 0.755 ns, 10.8 pF; 0.01 ns, 9.0 pF; 0.25 ns, 10.0 pF | +1.91 % | `rise_transition`, 0.755 ns, 10.8 pF |
| | enable | 0.01 ns, 9.0 pF; 0.25 ns, 10.0 pF | +1.97 % | `rise_transition`, 0.25 ns, 10.0 pF |
| tt 80 C 1.80/3.30 V, 5 years | `OUT` to `PAD` | 0.01 ns, 6.0 pF; 0.01 ns, 2.4 pF; 0.01 ns, 9.0 pF; 0.25 ns, 10.0 pF; 0.4 ns, 3.6 pF | -4.28 % | `cell_rise`, 0.4 ns, 3.6 pF |
| | enable | 0.01 ns, 9.0 pF; 0.25 ns, 10.0 pF | -2.26 % | `cell_rise`, 0.25 ns, 10.0 pF |

At 9.0 pF the `PAD` rise transition now lies within +1.25 and +1.35 percent (fresh, `OUT` to `PAD` and enable) and +1.88 and +2.00 percent (aged); at 0.25 ns and 10.0 pF within +2.69 percent. The aged `cell_rise` at 0.4 ns and 3.6 pF, which lies between slews, loads and ages, is the nearest to the bound. The held-out-check points were within 1.34 percent (`PAD` to `IN` `rise_transition`), the enable point now at 1.5 ns and 8.0 pF within 1.03 percent. aged-check: `OUT` to `PAD` delays +6.59 to +10.04 percent above fresh, no driver delay below fresh (least +3.70 percent), and at 0.01 ns and 2.4 pF a derated shift of +9.30 (rise) and +10.04 percent (fall) against direct +11.06 and +11.10.

signoff's `arcs` items of the derated configuration (ci-8core-23). Gaps are the table against ngspice's nearest value, with signoff's load convention, the whole index outside the pad:

| Corner | Item | Slew, load | Table | ngspice | Gap | Verdict |
|---|---|---|---|---|---|---|
| tt_100C_1v70_3v15 | `OUT` capacitance | | 11.37 fF | 11.39 to 11.4 fF | | pass |
| tt_100C_1v70_3v15 | delay rise | 0.01 ns, 5 pF | 3370 ps | 3442 ps | -2.1 % | pass |
| tt_100C_1v70_3v15 | slew rise | 0.01 ns, 5 pF | 1198 ps | 1221 ps | -1.9 % | pass |
| tt_100C_1v70_3v15 | delay rise between | 0.755 ns, 11.8 pF | 4193 ps | 4306 ps | -2.6 % | pass |
| tt_100C_1v70_3v15 | slew rise between | 0.755 ns, 11.8 pF | 1820 ps | 1859 ps | -2.1 % | pass |
| tt_100C_1v70_3v15 | delay fall | 0.01 ns, 5 pF | 3397 ps | 3488 ps | -2.6 % | pass |
| tt_100C_1v70_3v15 | slew fall | 0.01 ns, 5 pF | 1201 ps | 1274 ps | -5.7 % | miss, under its tool: row |
| tt_100C_1v70_3v15 | delay fall between | 0.755 ns, 11.8 pF | 4536 ps | 4666 ps | -2.8 % | pass |
| tt_100C_1v70_3v15 | slew fall between | 0.755 ns, 11.8 pF | 2217 ps | 2357 ps | -5.9 % | miss, under its tool: row |
| tt_080C_1v80_3v30_5y | `OUT` capacitance | | 11.39 fF | 11.4 fF | | pass |
| tt_080C_1v80_3v30_5y | delay fall | 0.01 ns, 15.6 pF | 4737 ps | 4855 ps | -2.4 % | pass |
| tt_080C_1v80_3v30_5y | slew fall | 0.01 ns, 15.6 pF | 2673 ps | 2683 ps | -0.4 % | pass |
| tt_080C_1v80_3v30_5y | delay fall between | 0.755 ns, 11.8 pF | 4498 ps | 4672 ps | -3.7 % | pass |
| tt_080C_1v80_3v30_5y | slew fall between | 0.755 ns, 11.8 pF | 2106 ps | 2205 ps | -4.5 % | pass |
| tt_080C_1v80_3v30_5y | delay rise | 0.01 ns, 5 pF | 3378 ps | 3496 ps | -3.4 % | pass |
| tt_080C_1v80_3v30_5y | slew rise | 0.01 ns, 5 pF | 1133 ps | 1149 ps | -1.4 % | pass |
| tt_080C_1v80_3v30_5y | delay rise between | 0.755 ns, 11.8 pF | 4144 ps | 4303 ps | -3.7 % | pass |
| tt_080C_1v80_3v30_5y | slew rise between | 0.755 ns, 11.8 pF | 1685 ps | 1707 ps | -1.3 % | pass |

With four loads signoff finds no sharp bend to judge in these tables, so `arcs` has 18 items where ci-8core-22 had 36 (3 loads), and none of its aged corner's transients stopped. The four rows of the aged corner are gone from `signoff/pending`; the fresh corner's two `tool:` rows name these items, and `ark-derate point-check` runs both with the pad's capacitance in the index in CI (point-held-2: -0.01 percent at 0.01 ns and 5.0 pF, -1.98 percent at 0.755 ns and 11.8 pF, both `fall_transition`).

ci-8core-23 took 56 min 51 s and ci-8core-24 46 min 1 s on 8 cores:

| Part | ci-8core-22 (63b3ba2, 3 loads) | ci-8core-23 (85b6f0c, 4 loads) | ci-8core-24 (0f4a9fb, 4 loads) |
|---|---|---|---|
| build, then tests done | 60 s, 166 s | 63 s, 172 s | 44 s, 137 s |
| aged netlist written | 693 s | 826 s | 633 s |
| kit view written | 770 s | 913 s | 732 s |
| held-out fresh view written | 1520 s | 1941 s | 1450 s |
| held-out aged view written | 2278 s | 2515 s | 1946 s |
| kit configuration's signoff ended | 3255 s | 3055 s | 2447 s |
| derated configuration's signoff | about 2670 s (`arcs` 2469 s) | 896 s (`logic` 338 s, `arcs` 736 s, `faults` 160 s) | 815 s (`logic` 303 s, `arcs` 662 s, `faults` 152 s) |
| whole `.ci/run` | 4960 s, exit 1 | 3411 s, exit 1 (`rebuilt`, see Runs) | 2761 s, exit 0 |

The fresh view's request ran 175 points (7 nodes x 25) in 1876 s, 10441 s of process time on 8 workers, in ci-8core-23, and in 1403 s, 7577 s of process time, in ci-8core-24: the same points took 27 percent less process time in the second run, so an 8-core figure here is one run's. The cost of the fourth load alone is therefore not measured: in ci-8core-23 the fresh view came 421 s and the aged view 237 s later than in ci-8core-22, and in ci-8core-24 both came earlier. signoff's `arcs` of the derated configuration, 662 and 736 s against 2469 s, moved by far more than that spread. ci-8core-24 ran the committed samples and rows of 0f4a9fb: its items, direct-run figures and aged shifts are those of ci-8core-23 and point-held-2 to the last digit printed, and `rebuilt` passed.

## The aged view's ageing input (age-input-1, signoff-klu-aged-1)

`tests/cases/ageing/ci.toml` moved `OUT` to `PAD` by only about 2 percent at 10 years (age-pad-1), and the aged-shift check asks for 5 percent at 5 years. age-input-1 aged the schematic to 5 years in one stress step with ci.toml's A multiplied by four and six (and by eight, which the input refuses, since `id_a` of nfet_g5v0d10v5 would be 0.64, above its bound of 0.5), and ran the `OUT` to `PAD` deck of aged-op-1 on each aged netlist (100 C 1.80/3.30 V, 0.01 ns, 2.4 pF, Sparse). The fresh figures are aged-op-1's, on the same deck.

| A against ci.toml's | `cell_rise` (ns) | shift | `cell_fall` (ns) | shift | largest gate source | largest current loss |
|---|---|---|---|---|---|---|
| 1 (fresh netlist) | 2.7996 | | 2.8176 | | | |
| 4 | 3.0276 | +8.1 % | 3.0551 | +8.4 % | 1079 mV | 69.7 % |
| 6 | 3.2044 | +14.5 % | 3.2159 | +14.1 % | 1619 mV | 104.5 % |

The largest gate sources sit on the two pfets of the pull-down predriver's NOR (`Xpredrvr_q0.Xpd_strong_q0.Xnr3_q0.Xmpin_fast<0:1>_q0`), whose stress product reaches 39.5 years at 5 years (D of about 8 against the reference bias). Six times ci.toml's A gave them a current loss above 100 percent, which no gate shift of the linear conversion stands for, so the shift now refuses a loss of 100 percent or more with the device's name. The aged view's input, `tests/cases/ageing/held_out.toml`, takes five times ci.toml's A, between the two figures that ran; its own shifts are those of the CI runs below.

signoff's own decks select KLU (`.option noinit klu ...`). signoff-klu-aged-1 ran signoff's `arcs1-0.sp` of the held-out corner on the pad aged to 10 years by ci.toml: each of the five transients that ran before it was stopped began after "Dynamic gmin stepping completed" under KLU, where our own decks found no operating point under KLU on such netlists (aged-op-1). Why the two decks differ was not probed; ours keep Sparse on aged netlists.

## CI with the input repair (ci-8core-19)

`.ci/run` on a clean clone of 3a9e191 ended with exit 0 after 2834 s (47 min 14 s), with nothing else running. The kit view was written 830 s after the start and the derated views 1464 s after it; the derated configuration ended at 2443 s and the kit configuration at 2834 s. Every part took longer than in ci-8core-17 (37 min 39 s) by a similar share, signoff's own steps on unchanged items among them: `logic` 149 against 117 s, the kit point's `arcs` 2003 against 1563 s for the same 9 items, the derated `arcs` 792 against 581 s for the same 15. The change adds no simulation to CI, so the spread is the host's; two identical runs had already differed by 5 minutes (architecture, "CI"). The 60-minute limit holds with 12 minutes to spare.

## Inversion study (inversion-1)

`OUT` to `PAD` and the enable arc were characterised on the extracted netlist at 2 slews (0.01 and 1.5 ns) by 2 loads (4.0 and 15.6 pF) with the pin capacitances, at ss 1.60/1.65 V, ff 1.95/5.50 V and tt 1.80 V with I/O at 1.65 and 3.30 V, each at -40, 25 and 100 C. Each process has its own store and the kit's `.lib` section of its corner, and the views take the header library of their corner (`kit_liberty`). Eleven nodes were written. At ss -40 C the enable point at 0.01 ns and 4 pF stopped with "Timestep too small" at 24.09 ns (on `v_vtrip_sel#branch`) after its retries, so that node failed whole and nothing was written for it. Its three tries (the first step, then the largest step halved and quartered) all stopped at the same 24.089 ns, 9 ns after `OE_N` falls at 16.0 ns, so the stop does not follow the step; the cause was not probed further.

### Sense with temperature

| Supplies | Interval | `OUT` to `PAD` rise | `OUT` to `PAD` fall | Enable rise | Enable fall |
|---|---|---|---|---|---|
| ss 1.60/1.65 V | 25 to 100 C | falls -1.5 to -1.3 % (small), flat (large) | falls -0.9 to -0.1 % and -1.4 to -0.9 % | falls -1.9 to -1.1 % and -0.5 to +0.1 % | falls -1.3 to -0.6 % and -1.6 to -1.1 % |
| tt 1.80/1.65 V | -40 to 25 C | rises +0.7 to +0.9 % and +2.5 to +2.7 % | rises +0.7 to +1.6 %, -0.1 to +0.5 % | rises +0.2 to +1.2 % and +2.0 to +2.7 % | rises +0.4 to +1.2 %, flat |
| tt 1.80/1.65 V | 25 to 100 C | rises +0.3 to +0.5 % and +1.7 to +1.9 % | rises +0.7 to +1.5 % and +0.3 to +0.9 % | rises -0.1 to +0.7 % and +1.3 to +1.9 % | rises +0.4 to +1.1 % and +0.2 to +0.7 % |
| tt 1.80/3.30 V | -40 to 25 C | rises +13.3 to +17.3 % | rises +9.5 to +14.7 % | rises +9.8 to +17.0 % | rises +9.9 to +14.9 % |
| tt 1.80/3.30 V | 25 to 100 C | rises +13.6 to +18.6 % | rises +9.9 to +15.3 % | rises +10.4 to +18.4 % | rises +10.3 to +15.3 % |
| ff 1.95/5.50 V | -40 to 25 C | rises +11.9 to +15.4 % | rises +10.2 to +17.5 % | rises +7.9 to +15.2 % | rises +10.5 to +17.5 % |
| ff 1.95/5.50 V | 25 to 100 C | rises +12.5 to +15.3 % | rises +11.0 to +17.2 % | rises +8.9 to +15.2 % | rises +11.3 to +17.1 % |

Halves are small load, then large load, where they differ. At ss 1.60/1.65 V our delays fall with heat (temperature inversion) from 25 to 100 C. At tt with the I/O at 1.65 V they barely move: every half rises by 0 to 2.7 percent, with a few large-load fall entries flat, so tt at 1.65 V sits at the edge of inversion and does not cross it. At 3.30 V and at ff 5.50 V every delay rises by 8 to 19 percent per interval.

### Ours beside the kit's

| Pair | Our interval | Arc, table | Half | Ours | Kit, -40 to 100 C | |
|---|---|---|---|---|---|---|
| ff 1.95/5.50 V | -40 to 100 C | `OUT` to `PAD` `cell_rise` | small / large | rises +25.9 to +28.5 % / +31.0 to +33.1 % | rises +28.9 to +30.6 % / +33.1 to +34.4 % | agree |
| | | `OUT` to `PAD` `cell_fall` | small / large | rises +22.3 to +34.6 % / +28.2 to +37.7 % | rises +20.3 to +32.1 % / +24.1 to +33.0 % | agree |
| | | enable `cell_rise` | small / large | rises +17.5 to +27.9 % / +24.1 to +32.7 % | rises +19.4 to +30.0 % / +25.2 to +33.9 % | agree |
| | | enable `cell_fall` | small / large | rises +23.0 to +34.5 % / +28.5 to +37.6 % | rises +20.8 to +32.1 % / +24.3 to +32.9 % | agree |
| ss 1.60/1.65 V | 25 to 100 C | `OUT` to `PAD` `cell_rise` | small / large | falls -1.47 to -1.25 % / flat | flat / rises +1.27 to +1.64 % | kit within 2 % |
| | | `OUT` to `PAD` `cell_fall` | small / large | falls -0.87 to -0.15 % / -1.38 to -0.86 % | falls -2.56 to -0.71 % / -3.14 to -1.76 % | agree |
| | | enable `cell_rise` | small / large | falls -1.89 to -1.10 % / -0.53 to +0.09 % | mixed -1.54 to +0.66 % / rises +0.16 to +1.76 % | kit within 2 % |
| | | enable `cell_fall` | small / large | falls -1.26 to -0.60 % / -1.57 to -1.07 % | falls -2.26 to -0.51 % / -3.10 to -1.78 % | agree |

No half disagrees where the kit moves by more than 2 percent, so no row of disagreement stands in `signoff/pending`. The ss comparison sets our 25 to 100 C beside the kit's -40 to 100 C, because our -40 C node failed; it agrees in sign with the kit's falling fall delay and does not test the kit's own interval.

### Kit median at the kit's ss and ff points

| Point | `OUT` to `PAD` rise, fall, rise slew, fall slew | Enable rise, fall, rise slew, fall slew |
|---|---|---|
| `ff_ff_n40C_1v95_5v50` | 9.13, 9.65, 18.00 miss, 9.67 % | 8.16, 9.99, 17.42 miss, 10.23 miss % |
| `ff_ff_100C_1v95_5v50` | 7.49, 12.56 miss, 12.13 miss, 17.71 miss % | 7.06, 12.99 miss, 11.54 miss, 17.66 miss % |
| `ss_ss_100C_1v60_1v65` | 6.69, 4.70, 18.24 miss, 4.49 % | 6.59, 4.56, 17.95 miss, 4.65 % |
| `ss_ss_n40C_1v60_1v65` | not made (the node failed) | |

At ff our delays and slews are slower than the kit's (for example `OUT` to `PAD` `cell_fall` at 100 C 4.99 against 4.39 ns), at ss our rise slews are faster (7.29 against 9.00 ns). The same study's node at the tt kit point passes every class (2.68 to 6.80 percent). These points are not CI corners, so no ss or ff view is written; each corner stands in `signoff/pending` with its figures.

## Bad input (bad-input-1, pending-fault-1)

Each case below went through the binary that ci-8core-18 built (before) and the repaired one (after). The inputs are in `tests/cases/` and the tests in `crates/ark-derate/tests/bad_input.rs`, `lib_cli.rs`, `crates/check/src/pending.rs`, `crates/characterise/src/config.rs`, `crates/liberty/tests/edit.rs` and `crates/ark-derate/src/signoff_config.rs`.

| Case | Before | After |
|---|---|---|
| `pending-check` on `ark:point_check:OUT-PAD  6.1 percent over the 5 percent bound` (`tests/cases/pending/point_check_row.txt`) | passed | refused, naming the file and line 2 |
| `pending-check` on a `tool:` row that names no run (`tool_without_run.txt`) | passed | refused, naming the file and line |
| `pending-check` on a row listing as left out an arc that a sample holds | passed | refused, naming the sample |
| `lib fmt` and `lib merge` with `-o` naming a folder | "Is a directory", and `.views.partial` left beside it | "is a folder", nothing left |
| `yosys-map` and `sdf-check` with the kit's files missing | the work folder made | refused before it is made |
| a library with one cell twice (`tests/cases/liberty/duplicate_cell.lib`) | `lib fmt` wrote it | every verb refuses it at 12:2 |
| `lib edit --set .../capacitance=abc` (and `-5`, `0`) | written | refused with the path and value |
| a `--set` that leaves a table the wrong shape | the error named a line of the file to be written | it names the `--set` |
| a byte-order mark (`byte_order_mark.lib`) | "unexpected '\u{feff}library'" at 1:1 | "a byte-order mark begins the file" at 1:1 |
| a NUL byte (`nul_byte.lib`) | reported at 3:1, a line later | "a NUL byte" at 2:21 |
| `derate --plan --temp -40` | a command-line error | plans (a node of the default grid) |
| `derate --plan --temp=-300` | a warning of extrapolation by -260 | refused: not above absolute zero |
| `derate --plan` with `--core 0` | extrapolated with a warning | refused |
| `derate --plan` between age nodes | planned, and refused only after the runs | refused by the plan |
| a sample with NaN in its loads (`tests/cases/samples/nan_load.toml`) | passed the axis checks | refused, naming the file |
| a sample at a core supply of zero (`zero_core.toml`) | passed | refused, naming the file |
| an empty `PDK_ROOT` | `derate --plan` ran | refused as unset |
| `compare --json` into a missing folder | printed the report, then "No such file or directory" | refused before the report |
| `signoff-config` with a corner named off its point, or a fault patch that does not exist | written | refused, naming the views file |

With the planted patch that drops the point check from the pending check's gates (`tests/faults/pending_point_check.patch`), `gates_are_refused_however_spelled` fails (pending-fault-1). The two `reference` rows of `signoff/pending` were `tool:` rows without a run; they now name ci-8core-17.

Not repaired: the messages of `prepare` and `signoff-config` outputs that cannot be written name the file through the write's own context, which was not tried on a read-only folder, and `[*]` stays on the last step of a path, which the README now says.

## CI with the view repair (ci-8core-18)

`.ci/run` on a clean clone of e70efb3 ended with exit 0 after 2970 s (49 min 30 s). The kit view was written 985 s after the start and the derated views 1855 s after it, against 694 and 1179 s in ci-8core-17: two ngspice processes of the inversion study and compiles of the next change shared the cores throughout, so the run is slower than an unshared one by about the share they took. The kit configuration ended at 2940 s and the derated one at 2970 s; `rebuilt` passed on the regenerated samples, `faults` passed 5 of 5, and `cargo test` ran 495 tests with no failure.

## What a written view tells its user (views-30-1, sdf-enable-1, pad-cap-2)

The views of views-30-1, committed as `doc/samples/`, name one operating condition, their own, and carry `ark_netlist` and limits where their tables end. At the kit point `PAD` gets `max_capacitance` 15.6 pF (the last load of `OUT` to `PAD` and of the enable arc) and `max_transition` at the largest transition of its own tables, above the 1.5 ns of the largest input slew, and `OUT` and `OE_N` get `max_transition` 1.5 ns. The kit's `default_max_transition` of 1.5 ns stays for the pins without tables. The header says how the view was made and the command that makes it again (`ark-derate run --held-out tests/cases/held_out.toml` for both samples, the build folder and worker counts left out), and the held-out view, derated on the schematic netlist, says that it is a test view.

### The enable arc through SDF (sdf-enable-1)

With `OE_N` driven from a core cell, OpenSTA writes the enable arc as `(COND DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 (IOPATH OE_N PAD (4.836538::4.836538) (5.399180::5.399180)))`. A fresh OpenSTA reads the file without a warning and leaves both edges of that arc (`OE_N` fall to `PAD` Z1 and Z0) unannotated: `report_annotated_delay -report_unannotated` lists 1 of 11 arcs, and the `EN` to `PAD` path keeps its Liberty delay (5.40 ns at 10 pF). The other ten arcs are annotated. The loss stands in `signoff/pending` as `ark:sdf:unannotated:pad/OE_N->pad/PAD`, and `sdf-check` now allows exactly the arcs such rows list to stay unannotated (a listed arc that is annotated fails, so the row must go when OpenSTA reads the arc). In their place it compares the written values with the view's enable tables, interpolated at OpenSTA's slew at the pad's `OE_N` (0.054510 ns) and at 10 pF plus `PAD`'s rise or fall capacitance, as OpenSTA adds them (`report_dcalc` shows the same slew and loads):

| Edge | Tables | Written | Difference | Bound |
|---|---|---|---|---|
| rise (Z1) | 4.836537238 ns | 4.836538 ns | +7.6e-7 ns | 1.65e-6 ns |
| fall (Z0) | 5.399179675 ns | 5.399180 ns | +3.3e-7 ns | 1.79e-6 ns |

The bound is half a unit of the sixth decimal and two f32 roundings. The comparison is checked against a hand calculation on a table whose corners all differ, off the grid on both axes, and fails just past its bound and with rise and fall swapped (`cargo test -p check sdf`).

### `PAD` capacitance by definition (pad-cap-2)

Ours is the charge over the whole swing with the driver off, divided by the swing. The same pin by charge over the 20 to 80 percent band and small-signal at mid-rail, from the deck that our tool wrote for the kit point (`OE_N` high, DM = 110), nothing fitted:

| Definition | Extracted | Against the kit's 1.117 pF | Schematic | Against the kit |
|---|---|---|---|---|
| Whole swing, rise (ours) | 2.03685 pF | +82.4 % | 0.61240 pF | -45.2 % |
| Whole swing, fall (ours) | 2.03002 pF | +81.7 % | 0.60768 pF | -45.6 % |
| 20 to 80 percent band, rise | 1.86492 pF | +67.0 % | 0.54656 pF | -51.1 % |
| 20 to 80 percent band, fall | 1.89112 pF | +69.3 % | 0.57031 pF | -48.9 % |
| Small signal at 1.65 V, 1 MHz | 2.01009 pF | +80.0 % | 0.60586 pF | -45.8 % |
| Small signal at 1.65 V, 10 MHz | 2.00996 pF | +79.9 % | 0.60585 pF | -45.8 % |

The whole-swing figures equal the view's `rise_capacitance` and `fall_capacitance` to every printed digit. On `tests/cases/pad_cap_linear.sp` every definition gave 1.5 pF within 0.21 percent. ngspice 45 treats the deck's hold switch as open in an AC analysis although the operating point has it closed, so the probe sets the switch's off resistance to its on resistance before the AC run only.

The definition moves our extracted figure by 1 to 8 percent against an 82 percent gap, and the band lies below the small-signal figure rather than above it: on the extraction the small-signal capacitance at 1 MHz rises a little with voltage (1.977, 2.010 and 2.023 pF at 0.66, 1.65 and 2.64 V), and at mid-rail it falls to 1.774 pF at 1 GHz, so part of the pad's capacitance sits behind resistance. These further readings came from two hand-edited decks that are not committed. So the kit's 1.117 pF lies between our schematic and our extraction by every definition, as its `PAD` to `IN` delay does, and the written definition stays ours: no documented Liberty definition that we read says otherwise.

## The input and disable arcs against the kit (disable-defs-1, rc-extract-1, rc-extract-2, rc-extract-3)

Both arcs stay out of the views. The kit-point bracket of kit-median-6 and disable-1, extended with this issue's probes (all at tt 25 C 1.80/3.30 V, slew 0.01 ns, on the extracted netlist of ci-8core-17 unless the column says otherwise):

| Arc and table | Schematic | Extracted, C-only | Extracted, wire resistance on the input path and driver gates | Kit |
|---|---|---|---|---|
| `PAD` to `IN` `cell_rise`, 0.01 pF | 0.780 ns | about 1.30 ns | not made: Magic stopped (rc-extract-1 to 3) | 1.152 ns |
| `PAD` to `IN` kit median of `cell_rise`, `cell_fall` | 24.6, 25.1 percent fast | 10.7, 11.0 percent slow | | |
| disable DM = 110 `cell_fall` | 1.265 ns | 1.836 ns (2.4 pF), 1.833 ns (15.6 pF) | not made | 2.278 ns |
| disable DM = 110 `cell_rise` | 1.468 ns | 2.117 ns, 2.111 ns | not made | 2.301 ns |
| disable DM = 010 `cell_fall` (weak pull-up) | | 1.626 ns, 1.626 ns | | 3.467 ns |
| disable DM = 011 `cell_rise` (weak pull-down) | | 1.963 ns, 1.963 ns | | 3.788 ns |

### Disable measures beside ours (disable-defs-1)

`scripts/probe/disable_definitions.awk` keeps our measure (the driver's summed channel current down to 0.1 percent of its settled value) and adds, in the same decks, PAD's departure by 0.3 V from its level before the disable towards the pull rail (the VOL + 0.3 V and VOH - 0.3 V points at which logic data sheets time tPLZ and tPHZ), with the table's load and with the external load removed, and the pin current (the pull resistor's current, load removed) down to 0.1 percent of its value before the disable. Without the load a figure does not depend on the load, so a table built that way is flat across the load index, as the kit's is from 1.13 to 90 pF.

| Mode and edge | Ours, 2.4 / 15.6 pF | Departure 0.3 V, load in place, 2.4 / 15.6 pF | Departure 0.3 V, load removed | Pin current to 0.1 %, load removed | Kit |
|---|---|---|---|---|---|
| DM = 110 rise | 2.117 / 2.111 ns | 2.263 / 3.559 ns | 2.226 ns (-3.3 %) | not reached in the 16.8 ns window | 2.301 ns |
| DM = 110 fall | 1.836 / 1.833 ns | 1.959 / 3.322 ns | 1.917 ns (-15.9 %) | not reached | 2.278 ns |
| DM = 010 rise (strong pull-down released) | 2.127 / 2.123 ns | 2.271 / 3.566 ns | 2.234 ns (-3.7 %) | not reached | 2.319 ns |
| DM = 010 fall (weak pull-up released) | 1.626 / 1.626 ns | 3.855 ns / not reached | 3.580 ns (+3.3 %) | not reached | 3.467 ns |
| DM = 011 rise (weak pull-down released) | 1.963 / 1.963 ns | 4.194 ns / not reached | 3.924 ns (+3.6 %) | not reached | 3.788 ns |
| DM = 011 fall (strong pull-up released) | 1.837 / 1.833 ns | 1.960 / 3.322 ns | 1.917 ns (-15.9 %) | not reached | 2.278 ns |

PAD stood at 0.570 V before the DM = 010 fall and at 2.724 V before the DM = 011 rise, where the weak driver and the 1 kohm resistor divide the supply, and at 0.034 and 3.187 V in the strong cases.

What the probe shows:

- The departure with the load removed is the only measure that gives the kit's weak-pull disables 1.2 to 1.5 ns longer than its strong ones: within 3.6 percent of the kit in both weak modes, and within 3.7 percent on the strong rise edges. It reads as the kit's measure being a voltage departure at the pin with the load left out and the table filled across the load index. With the load in place it grows with the load (3.3 to 3.6 ns at 15.6 pF), which the kit's tables do not.
- It does not hold on the strong fall edges: 1.917 ns against 2.278 ns (-15.9 percent), as our own measure misses them (-19.4 percent). So no definition brings `cell_fall` of DM = 110 within the 10 percent kit median, and the gap of the strong fall lies in the circuit or in the netlist, not in the measure.
- It also times the pull resistor charging the pad's own capacitance, which our measure leaves out by design (architecture, "Decks and measures"). On the stand-in cell (a switch off at exactly 2 ns, 1.2 pF inside, 1 kohm) the same departure comes 1.2 ns x ln(3.3 / 3.0) = 0.114 ns after the switch by hand calculation, 5.7 percent over the stand-in's 1 percent bound; the stand-in decks were not run with it.
- The pin current does not fall to 0.1 percent within the window in any mode, as the architecture's hand estimate (about 10 ns of tail) says.

No definition is taken: the one that explains the weak modes is not documented by a characteriser that we could read, fails the stand-in's hand check, and misses the strong fall by 15.9 percent. `disable_pin_current` and the stand-in check are unchanged.

### Wire resistance (rc-extract-1, rc-extract-2, rc-extract-3)

Magic 8.3.629 could not make a netlist with wire resistance on the input path and the driver gates:

- On the hierarchy (rc-extract-1), `extresist` worked cell by cell. It wrote resistor networks for every net of the six input-path cells (`sky130_fd_io__gpiov2_in_buf`, `_ipath_hvls`, `_inbuf_lvinv_x1`, `_ipath_lvls`, `_vcchib_in_buf`, `_ibuf_se`), its own supplies among them, whatever the `include` list said, and then stopped with a segmentation fault in `sky130_fd_io__signal_5_sym_hv_local_5term`, an ESD cell, before it reached the output driver's cells. `extresist cell` did not restrict it to one cell.
- On the pad flattened first (rc-extract-2), the usual flow of Magic users, it stopped with a segmentation fault as it began the top cell, with `tolerance 0` and the include list, with `tolerance 10` and `all`, and with the include list alone.
- A second session on the files that rc-extract-1 left (rc-extract-3) wrote netlists without the supply ports, with `ext2spice extresist` on and off alike, so neither reads as the pad.

`ark-derate extract --rc-from FILE` reads such a netlist once Magic writes one: it reduces it as the C-only one, shorts every wire resistor (an R card with a bare value) for netgen, matches it with the same excuses and writes `gpiov2_extracted_rc.sp`, and `characterise --netlist extracted-rc` times it. Its unit tests cover the shorting; it has not run on a real resistance extraction. So neither arc was timed with wire resistance. What can be said without it: resistance on a wire only adds delay, and the C-only `PAD` to `IN` is already 0.15 ns slower than the kit's (12.6 percent at the smallest load), so wire resistance on the input path cannot close that gap; on the predriver gates it would lengthen the disable, which is 0.44 ns short of the kit's on the strong fall.

### `PAD` to `IN` stimulus, load and side pins

Read, not run: the deck drives `PAD` with an ideal ramp (1 mohm source resistance), loads `IN` with the table's capacitance and nothing else, and holds `OE_N` high (driver off), DM = 110, `INP_DIS` low, `ENABLE_H` and `ENABLE_VDDIO` high, `ENABLE_INP_H` low and `IB_MODE_SEL` and `VTRIP_SEL` low. That is the kit's `when` of the arc (`!IB_MODE_SEL & !VTRIP_SEL`), and in the kit's Verilog model `IN` follows `PAD` under exactly those levels (`disable_inp_buff_lv` is 0 with `ENABLE_H` high, DM not 000 and `INP_DIS` low). The kit's own tables show a delay that grows by 0.127 ns (rise) and 0.182 ns (fall) per ns of input slew, which puts the buffer's trip points at 1.90 and 1.29 V on a 3.3 V ramp, with hysteresis; ours were not compared at large slews. Nothing in the stimulus, load or side pins explains the nearly constant 0.15 to 0.18 ns by which our `PAD` to `IN` is slower.

The most likely cause of both misses is the netlist: the kit's tables sit between our schematic and our C-only extraction for `PAD` to `IN`, as a lighter or differently placed wiring load would give, and above both for the strong disable fall. Which wiring model the kit used is not known.

## CI with the ageing crate (ci-8core-17)

`.ci/run` on a clean clone of 290a22d ended with exit 0 after 2259 s (37 min 39 s): the kit view was written 694 s after the start, the derated views 1179 s after it, the derated configuration ended at 1916 s and the kit configuration at 2259 s. The direct-run checks ended between 1258 and 1348 s. `faults` passed 5 of 5, the new `ageing_sign_flip` among them, and `cargo test` ran 476 tests with no failure. The ageing tests add no node to the characterisation, so the timing is that of ci-8core-15 (37 min 28 s) within the spread between identical runs.

## Hot-carrier ageing (device-check-1, sign-fault-1, stress-peak-1, aged-op-1, age-pad-1)

The method is described in `doc/ageing.md`. The device check puts one nfet_g5v0d10v5 and one pfet_g5v0d10v5 (w = 5 um, l = 0.5 um, 25 C) in ngspice with the gate source that the writer gives them for a stress product of 4 years at the DC reference stress, with the figures of `tests/cases/ageing/ci.toml`, each term alone (the other A set to 0) and both (device-check-1). Id0 and gm0 come from a deck of the test's own at |Vgs| = |Vds| = 3.3 V.

| Device | Case | dVth | Loss | dVg (loss x Id0/gm0) | Hand dV | Written | Simulated loss |
|---|---|---|---|---|---|---|---|
| nfet_g5v0d10v5 | threshold alone | 74.64 mV | 0 | 0 | 74.64 mV | 74.64 mV | 3.362 % |
| nfet_g5v0d10v5 | loss alone | 0 | 13.929 % | 305.17 mV | 305.17 mV | 305.17 mV | 13.733 % |
| nfet_g5v0d10v5 | both | 74.64 mV | 13.929 % | 305.17 mV | 305.17 mV | 305.17 mV | 13.733 % |
| pfet_g5v0d10v5 | threshold alone | 37.32 mV | 0 | 0 | 37.32 mV | 37.32 mV | 2.113 % |
| pfet_g5v0d10v5 | loss alone | 0 | 6.964 % | 118.98 mV | 118.98 mV | 118.98 mV | 6.715 % |
| pfet_g5v0d10v5 | both | 37.32 mV | 6.964 % | 118.98 mV | 118.98 mV | 118.98 mV | 6.715 % |

Id0 and gm0 were 1.7089 mA and 0.7800 mS for the nfet and 0.8175 mA and 0.4785 mS for the pfet. Every written source equals the hand value to the printed figure (bound 1 mV), and where the loss governs the simulated loss lies 1.4 and 3.6 percent below the input's figure (bound 5 percent), the gm conversion being a first-order one. With the patch that writes every source with the opposite sign, both tests fail on the written value (sign-fault-1).

The reference stress of each model is the gate bias of the largest stress rate |Id|^(1-m) |Isub|^m at |Vds| = its supply and 85 C (stress-peak-1):

| Model | Peak at \|Vgs\| | Rate there | Rate at \|Vgs\| = \|Vds\| |
|---|---|---|---|
| nfet_g5v0d10v5 (3.3 V) | 0.9 V | 4.8e-14 | 1.1e-18 |
| pfet_g5v0d10v5 (3.3 V) | 1.0 V | 5.8e-14 | 1.2e-24 |
| nfet_05v0_nvt (3.3 V) | 0.3 V, the lowest step | 1.0e-13 | |
| nfet_01v8 (1.8 V) | 0.8 V | 2.9e-15 | 2.9e-17 |
| nfet_01v8_lvt (1.8 V) | 0.6 V | 2.4e-16 | |
| pfet_01v8 (1.8 V) | 0.6 V | 3.7e-21 | 6.5e-26 |
| pfet_01v8_hvt (1.8 V) | 0.9 V | 3.1e-22 | |

A first run of `age` on the pad with the reference at |Vgs| = |Vds| gave D up to 1e7 and gate sources of 1e7 V on the predriver, which is why the input takes the peak.

Decks on a netlist with gate sources do not converge under KLU (aged-op-1). The second step's stress run stopped at its first time point ("Timestep too small") with the one-year shifts, and again with all 1009 sources set to 0 V, a netlist that is electrically the fresh one. A bisection of the 0-V sources found that one source, on the gate of the nfet of an inverter in the hold logic (`Xctrl_q0.Xhld_dis_blk_q0.Xhld_i_h_inv1_q0.XI2`), was enough to make KLU's gmin stepping fail. More DC iterations (`itl1 = 1000`) gave an operating point from which the transient stopped at the hold latch. Sparse 1.3 converged with the sources in every case: the `OUT` to `PAD` deck at 100 C 1.80/3.30 V, 0.01 ns and 2.4 pF ran on the one-year netlist, and on the fresh netlist Sparse and KLU agree to 6 figures (`cell_rise` 2.799600 against 2.799598 ns). Decks on an aged netlist therefore take Sparse (`Numerics::klu`), at a cost that the aged nodes will measure.

`ark-derate age` on the pad at 10 years with the CI input (age-pad-1) ran stress runs at 1, 3 and 10 years and wrote the aged netlist. Every model gave substrate current. The ten largest gate sources:

| Device | Model | D t (years) | dVth | Loss | dVg | dV |
|---|---|---|---|---|---|---|
| `...Xpredrvr_q0.Xpd_strong_q0.Xnr3_q0.Xmpin_fast<1>_q0` | pfet_g5v0d10v5 | 31.18 | 94.03 mV | 15.83 % | 245.32 mV | 245.32 mV |
| `...Xpredrvr_q0.Xpd_strong_q0.Xnr3_q0.Xmpin_fast<0>_q0` | pfet_g5v0d10v5 | 31.18 | 94.03 mV | 15.83 % | 245.32 mV | 245.32 mV |
| `...Xdatoe_q0.Xcclat_q0.Xnand3_q0.Xmn2_q0` | nfet_g5v0d10v5 | 1.420 | 46.84 mV | 9.21 % | 185.49 mV | 185.49 mV |
| `...Xdatoe_q0.Xcclat_q0.Xnor3_q0.Xmp2_q0` | pfet_g5v0d10v5 | 6.527 | 46.52 mV | 8.47 % | 154.11 mV | 154.11 mV |
| `...Xpredrvr_q0.Xpu_strong_q0.Xnd2a_q0.Xmnin_fast<0..3>_q0` (four) | nfet_g5v0d10v5 | 0.2655 | 22.02 mV | 4.71 % | 100.50 mV | 100.50 mV |
| `...Xpredrvr_q0.Xpd_strong_q0.XI88` | nfet_g5v0d10v5 | 0.2333 | 20.78 mV | 4.47 % | 94.61 mV | 94.61 mV |
| `...Xpredrvr_q0.Xpd_strong_q0.Xnr3_q0.Xmpin_slow_q0` | pfet_g5v0d10v5 | 2.651 | 31.01 mV | 5.91 % | 82.85 mV | 82.85 mV |

The two predriver pfets of the pull-down NOR reach D of about 3, above their duty of 0.5, so their stress rate in the mission exceeds the one at the reference bias; the scan of stress-peak-1 held |Vds| at the supply, and these devices see more. On the aged netlist, the `OUT` to `PAD` deck of aged-op-1 gave `cell_rise` 2.854 ns against 2.800 ns fresh (+1.9 percent) and `cell_fall` 2.881 against 2.818 ns (+2.3 percent) at 0.01 ns and 2.4 pF, and +1.8 and +2.0 percent at 0.01 ns and 6.0 pF. That is below the 5 percent by which the aged view's `OUT` to `PAD` delays must exceed the fresh ones at 5 years (`ark:feature:aged_delay_shift_check`), so the aged views will need larger figures in their input file.

## Temperature sense (sense-1, ci-8core-16)

The report over the CI store's nodes at 1.80/3.30 V, 65 and 100 C, on the schematic netlist, as `ark-derate sense-check` wrote it in ci-8core-16 (`build/sense/tt_1p80v_3p30v.md`; sense-1 gave the same rows):

| Arc | Table | Small loads (2.4, 6.0 pF) | Large loads (6.0, 15.6 pF) | Whole table |
|---|---|---|---|---|
| `OUT` to `PAD` | `cell_rise` | rises, +5.9 to +7.7 % | rises, +6.9 to +8.6 % | rises |
| `OUT` to `PAD` | `cell_fall` | rises, +4.2 to +7.1 % | rises, +5.0 to +7.3 % | rises |
| `OE_N` to `PAD` enable | `cell_rise` | rises, +4.3 to +7.6 % | rises, +5.4 to +8.6 % | rises |
| `OE_N` to `PAD` enable | `cell_fall` | rises, +4.4 to +7.1 % | rises, +5.1 to +7.3 % | rises |
| `OE_N` to `PAD` disable | `cell_rise` | rises, +5.9 to +7.3 % (2.4 pF) | rises, +5.8 to +6.9 % (15.6 pF) | rises |
| `OE_N` to `PAD` disable | `cell_fall` | rises, +5.9 to +7.4 % (2.4 pF) | rises, +5.7 to +7.3 % (15.6 pF) | rises |
| `PAD` to `IN` | `cell_rise` | rises, +5.3 % (0.01 pF) | rises, +4.6 % (0.2 pF) | rises |
| `PAD` to `IN` | `cell_fall` | rises, +3.3 % (0.01 pF) | rises, +3.5 % (0.2 pF) | rises |

At 1.80/3.30 V every delay of the pad rises with heat between 65 and 100 C, so no inversion is seen at this supply; the small-load and large-load halves agree. The sense check ran `OUT` to `PAD` at 0.01 ns and 2.4 pF directly at both temperatures, outside the store:

| Table | 65 C | 100 C | Direct change | Report's entry | Half |
|---|---|---|---|---|---|
| `cell_rise` | 2.62103 ns | 2.79960 ns | +6.813 % | +6.813 % | rises |
| `cell_fall` | 2.64218 ns | 2.81757 ns | +6.638 % | +6.638 % | rises |

The direct runs repeat the store's decks in a store of their own, so they agree to the last figure, and the check proves the report's arithmetic (the order of the nodes, the sign, the dead band and the halves), which a report that subtracted the hot node from the cold one would fail. The plot (`build/sense/tt_1p80v_3p30v.png`, 1200 x 520 pixels) opened as an image in the check.

ci-8core-16 took 49 min 40 s, with the kit view at 934 s, the derated views at 1624 s, the derated configuration ending at 2444 s and the kit configuration at 2980 s (`arcs` 2044 s). Its ngspice processes ran slower than in ci-8core-15: the kit point took 2785 s of process time for its 23 points against 1687 s, and the held-out request 8666 s for 147 points (59 s a point) against 5075 s for 126 (40 s a point). Compiles and tests of the next change ran beside it at `nice -n 19` on 2 jobs for most of its first half, on a host whose 8 cores share their execution units, so this run is not a figure for the CI budget; the next clean run is.

## Two signoff configurations (ci-8core-15, step-arcs-1)

The kit point is signed off in `signoff/gpiov2.toml` as soon as its view is written, and the held-out nodes go on with 7 of the 8 workers meanwhile. The derated views are signed off in `signoff/gpiov2_derated.toml` once the characterisation has ended, with our direct-run checks of both views beside the two runs. Each configuration fixes `step_ns`.

| Part | ci-8core-14 (one configuration) | ci-8core-15 |
|---|---|---|
| kit view written | 658 s | 627 s |
| kit point | 23 processes, 1957 s of process time, 399 s of wall | 23 processes, 1687 s, 329 s of wall |
| kit configuration | with the held-out corner, 954 to 2360 s | 629 to 2248 s: `logic` 106 s, `arcs` 1618 s |
| derated views written | 952 s | 960 s, on 7 workers from 627 s |
| derated configuration | | 960 to 1688 s: `logic` 78 s, `arcs` 607 s, `faults` 120 s |
| direct-run checks | ended by 2360 s | from 960 s, all ended by 1088 s |
| whole `.ci/run` | 39 min 20 s | 37 min 28 s |

The kit configuration's chain sets the wall time: it ended 560 s after the derated one, faults included, so the four faults stand in the derated configuration. CI ended at 37 min 28 s, below the 44 minutes the plan expected, because the kit point came out earlier (627 s) and its `logic` took 106 s where 148 s were seen with the held-out corner beside it.

`step_ns` moved no item of either configuration (step-arcs-1). Each configuration's `arcs` was run with its `step_ns` and with the line taken out, the four runs side by side on the views of ci-8core-14.

| Configuration | `step_ns` | `arcs` | Items | Largest move of an ngspice figure | Transient stop times |
|---|---|---|---|---|---|
| `gpiov2` (kit point) | 42 | 1589 s | 6 of 9 | 0.077 percent | 43.5 to 129.3 ns |
| `gpiov2` | none | 1422 s | 6 of 9, the same | | 22.1 to 108.2 ns |
| `gpiov2_derated` | 40 | 608 s | 13 of 15 | 0.120 percent | 40.8 to 122.5 ns |
| `gpiov2_derated` | none | 597 s | 13 of 15, the same | | 18.4 to 87.2 ns |

The fixed step makes the kit corner's `arcs` 167 s (12 percent) longer, because its transients run past 43.5 ns where they stopped at 22.1 ns. That is the price of decks that no longer move when a table does; the largest sums of 4 x cell delay plus 5 x transition are 38.13 ns at the kit point and 36.22 ns at the held-out corner, so `signoff-config` fails once a view passes 42 or 40 ns.

## The kit point first (ci-8core-14, fail-after-view-1, kit-last-1, publish-order-1)

`ark-derate run --held-out` puts the kit point and the held-out views on one pool of workers with one ordered queue. Once the extraction is there, the kit point's processes and their retries go ahead of every held-out process that waits, and no held-out process starts between the kit point's capacitances and its timing points. Its view is written as soon as its 23 points are done, and `.ci/run` checks it then while the held-out nodes go on.

| Part | before | ci-8core-14 (9a22b1e) |
|---|---|---|
| build | | 33 s |
| tests beside the characterisation | | 55 s |
| kit view written, from the start | 11 to 14 min | 658 s (11 min 0 s) |
| kit point | 23 processes, 2063 s of process time, 663 s of wall, 2.6 times its time over the workers | 23 processes, 1957 s, 399 s of wall, 1.63 times |
| held-out view | | 72 processes, 5016 s, 913 s of wall |
| characterisation done | 18 to 22 min | 952 s (15 min 52 s) |
| signoff (`logic`, `arcs`, `faults`) | 29 to 30 min | 1406 s (148, 1317, 89) |
| whole `.ci/run` | 48 min 15 s (ci-8core-13) | 39 min 20 s |

The "before" column holds the figures that issue 27 quotes from a clean-clone run of 25c6716 and the architecture's CI section, and the whole time of ci-8core-13.

The kit point's wall time counts from its first process, after Magic. Its ratio of 1.63 is the price of 23 processes of 77 to 186 s each on 8 workers, where the last ones start only as held-out processes end; in ci-8core-13 it shared the slots in no order. signoff still waited for the whole characterisation in this run, so it started at 954 s and set the wall time; the next change starts it on the kit view.

In fail-after-view-1 a clone with a row that `pending-check` refuses ran `.ci/run`. The check failed one second after the kit view was written, while the held-out nodes ran on 8 workers. The exit trap ended the process group of `ark-derate run`, and the listing made after `.ci/run` had ended showed no ngspice, ark-derate or Magic process. A first try of the same run at dc38844 listed 8 `[ngspice]` entries of that group right after the exit, killed but not yet reaped, and none a few seconds later, so the trap now waits until each group it ended is empty (9a22b1e).

The ordered queue has its own tests on the RC pad and the stop decks (`point_keys.rs`, `stopped.rs`, and the pool's unit tests). The planted `tests/faults/kit_node_last.patch` queues the leading request last, and under it the RC pad test of the kit node failed (kit-last-1): on one worker the derated nodes ran all their capacitances first. The reader test of `characterise::publish`, which looks for a view as fast as it can and reads view, tables and netlist the moment it appears, failed on three of three runs when the view was written first (publish-order-1). The stop decks' planted patch, made again for the new `run.rs`, fails 8 of their 10 tests (stop-fault-2).

## Input and enable arcs at the kit point

These runs were made on the working tree that became 82a794f. Those marked "before 82a794f" differ from it in the arc set, grids or enable deck that their rows name. Those marked 82a794f ran its decks and configuration, before its last test and document edits.

### Kit median of each arc class (kit-median-6, kit-median-7)

| Class | Table | Median | Worst | Bound | Entries | Run |
|---|---|---|---|---|---|---|
| `OUT` to `PAD` combinational | `cell_rise` | 3.41 % | 6.37 % | 10 % | 12 | kit-median-7 |
| | `cell_fall` | 4.23 % | 6.33 % | 10 % | 12 | |
| | `rise_transition` | 4.27 % | 8.36 % | 10 % | 12 | |
| | `fall_transition` | 4.53 % | 8.36 % | 10 % | 12 | |
| `OE_N` to `PAD` three_state_enable | `cell_rise` | 3.22 % | 5.76 % | 10 % | 8 | kit-median-7 |
| | `cell_fall` | 4.90 % | 6.63 % | 10 % | 8 | |
| | `rise_transition` | 3.62 % | 7.47 % | 10 % | 8 | |
| | `fall_transition` | 5.26 % | 7.42 % | 10 % | 8 | |
| `OE_N` to `PAD` three_state_disable | `cell_rise` | 7.67 % | 8.24 % | 10 % | 4 | kit-median-6 |
| | `cell_fall` | 18.37 %, miss | 19.55 % | 10 % | 4 | |
| `PAD` to `IN` combinational | `cell_rise` | 10.67 %, miss | 12.65 % | 10 % | 6 | kit-median-6 |
| | `cell_fall` | 11.02 %, miss | 12.75 % | 10 % | 6 | |
| | `rise_transition` | 17.94 %, miss | 21.95 % | 10 % | 6 | |
| | `fall_transition` | 4.15 % | 9.84 % | 10 % | 6 | |

The disable and `PAD` to `IN` arcs miss, so they are left out of the view (`config/arcs_missed.toml`) and stand in `signoff/pending` with these figures. The `OUT` to `PAD` figures of kit-median-7 equal those of kit-median-5. In kit-median-6 the enable arc had 2 slews by 3 loads, an earlier hold switch that opened only as `OE_N` started to move, and medians of 4.07, 4.19, 2.47 and 3.55 percent.

`PAD` to `IN` is slower than the kit by a nearly constant 0.15 to 0.18 ns in delay (1.297 against 1.152 ns at 0.01 ns and 0.01 pF), and its rise slew is 22 percent slower at the smallest load (0.0913 against 0.0748 ns). The cause was not found.

### Pin capacitance of OE_N (ci-sample-7)

`OE_N` measures 0.0289 pF (rise and fall alike) on the extracted netlist, against the kit's 0.0249 pF. signoff does not judge it (signoff-probe-4). The same deck gives the `OUT` capacitance that signoff's `arcs` does judge, and the hand calculation on the RC pad checks it.

### Disable beside the kit's (ci-sample-6, disable-1)

Our disable tables at DM = 110, SLOW = 0, beside the kit's tt table at the same points. Like the kit's, ours are flat across load.

| Table | Slew | 2.4 pF | 15.6 pF | Kit at 2.4 pF | Kit at 15.6 pF |
|---|---|---|---|---|---|
| `cell_rise` (0 to Z, pulled up) | 0.01 ns | 2.115 ns | 2.107 ns | 2.301 ns | 2.301 ns |
| | 1.5 ns | 2.388 ns | 2.379 ns | 2.573 ns | 2.573 ns |
| `cell_fall` (1 to Z, pulled down) | 0.01 ns | 1.833 ns | 1.826 ns | 2.278 ns | 2.278 ns |
| | 1.5 ns | 2.104 ns | 2.098 ns | 2.538 ns | 2.538 ns |

The kit's table stays within 0.01 ns of 2.3 ns from 1.13 to 90 pF at slew 0.01 ns. The deck found 86 transistors whose drains reach `PAD` (44 `pfet_g5v0d10v5`, 42 `nfet_g5v0d10v5`), carrying 3.18 mA before the fall edge and 3.26 mA before the rise edge. The driver turns off sharply. In disable-1 the current share crosses 50 percent 1.507 ns after `OE_N` crosses its threshold, 10 percent at 1.754 ns, 1 percent at 1.803 ns, 0.1 percent at 1.833 ns and 0.01 percent at 1.861 ns. So the choice of threshold moves the result by well under the 20 percent gap to the kit, and the gap lies in the circuit or in the kit's own measure.

### The disable measure on the stand-in cell (standin-1)

`tests/cases/disable_pad.sp` switches its level-1 driver off exactly 2 ns after `OE_N` crosses 0.9 V (a matched lossless line), with 1.2 pF inside and the 1 kohm pull resistor outside.

| Table | Slew | 2 pF | 10 pF | 100 pF |
|---|---|---|---|---|
| `cell_rise` | 0.01 ns | 2.0013 ns | 2.0013 ns | 2.0013 ns |
| | 1.5 ns | 2.0016 ns | 2.0016 ns | 2.0016 ns |
| `cell_fall` | 0.01 ns | 2.0013 ns | 2.0013 ns | 2.0013 ns |
| | 1.5 ns | 2.0016 ns | 2.0016 ns | 2.0016 ns |

Every entry is within 0.08 percent of 2 ns against the 1 percent bound. The stand-in's `PAD` capacitance came out at 1.1998 and 1.1977 pF. Timed by the `PAD` pin's current (the planted fault `disable_pin_current`), the same cell gave 14.8 ns at 2 pF and about 50 ns at 10 pF, and at 100 pF the current was still at 0.5 percent of its settled value at the end of the window, so the flow left the arc out and the test failed.

### Weak-pull disable cases (disable-weak-1)

`tests/cases/disable/weak_pull.toml` holds the DM = 010 and DM = 011 disables, where the level before the disable is not a rail. Both are listed misses.

| Case | Ours (0.01 to 1.5 ns, 2.4 and 15.6 pF) | Kit | Kit median over both tables |
|---|---|---|---|
| DM = 010 `cell_fall` | 1.62 to 1.90 ns | 3.47 to 3.78 ns | 34.7 % |
| DM = 011 `cell_rise` | 1.96 to 2.23 ns | 3.79 to 4.05 ns | 26.7 % |

The kit's weak-pull disables are about 1.2 ns longer than its strong one. Ours are as short as the strong one.

### Timed path through the pad (timed-path-6)

From the input of a kit `sky130_fd_sc_hd__buf_4` (0.1 ns) through `OUT`, `PAD` (10 pF outside) and `IN` (0.05 pF), on the ci-sample-6 view, which still held our `PAD` to `IN` tables. OpenSTA times through the bidirect `PAD` only with `sta_internal_bidirect_instance_paths_enabled`, which the script sets.

| End | Edge | OpenSTA | ngspice | Error | Bound |
|---|---|---|---|---|---|
| `PAD` | rise | 5.0056 ns | 5.0113 ns | -0.11 % | 10 % |
| | fall | 5.2872 ns | 5.2849 ns | 0.04 % | 10 % |
| `IN` | rise | 6.7579 ns | 6.7325 ns | 0.38 % | 10 % |
| | fall | 7.4059 ns | 7.3892 ns | 0.23 % | 10 % |

Because the `PAD` to `IN` arc is left out of the written view, CI times the path to `PAD` only (`--to PAD`).

### Enable against direct runs (point-check-3, point-check-4)

signoff does not simulate the enable arc (signoff-probe-4), so `.ci/run` compares its tables with direct runs at a grid point and a point between grid points.

| Table | Slew, load | View | ngspice | Gap | Run |
|---|---|---|---|---|---|
| `cell_rise` | 0.01 ns, 8 pF | 4.4720 ns | 4.4720 ns | 0.00 % | point-check-4 |
| `cell_fall` | 0.01 ns, 8 pF | 4.9250 ns | 4.9250 ns | 0.00 % | |
| `rise_transition` | 0.01 ns, 8 pF | 1.5952 ns | 1.5952 ns | 0.00 % | |
| `fall_transition` | 0.01 ns, 8 pF | 1.5632 ns | 1.5632 ns | 0.00 % | |
| `cell_rise` | 0.75 ns, 5.2 pF | 4.4032 ns | 4.4920 ns | -1.98 % | |
| `cell_fall` | 0.75 ns, 5.2 pF | 4.8486 ns | 4.9119 ns | -1.29 % | |
| `rise_transition` | 0.75 ns, 5.2 pF | 1.5332 ns | 1.5582 ns | -1.60 % | |
| `fall_transition` | 0.75 ns, 5.2 pF | 1.3181 ns | 1.2991 ns | 1.46 % | |

With loads of 2.4, 8.0 and 15.6 pF only (point-check-3 on ci-sample-6), the point between grid points missed: `cell_rise` -5.43 and `rise_transition` -5.30 percent, because the rise delay bends between 2.4 and 8.0 pF. The enable grid now has the four loads of `OUT` to `PAD` and two slews.

The enable deck is also checked against the RC pad's hand calculation (`hand_calc`), where it must give the same values as `OUT` to `PAD`. In its first form the hold switch opened only as `OE_N` started to fall, and at a 0.01 ns slew it held the pad for about 0.04 ns after `OE_N` crossed its threshold: `cell_rise` came out 6.0 percent long at 10 pF. The hold now opens one 0.1 ns ramp before the edge, and the enable deck's step follows one edge's window, as a combinational deck's does. All 48 enable and `OUT` to `PAD` values then lie within 1 percent of the hand calculation.

### CI with the enable arc (ci-8core-7, ci-2core-5, ci-6core-1)

`.ci/run` on a clean clone of 82a794f ended with exit 0 and `SIGNOFF OPEN`: `rebuilt` 1 of 1, `liberty` 7 of 7, `logic` 3 of 3, `faults` 3 of 3, and `arcs` 6 of 9 with the same three `OUT` to `PAD` fall items open under their `tool:` row as in ci-8core-6 (fall slew at 15.6 pF 2464 against 2709 ps, and between points fall delay 4311 against 4695 ps and fall slew 1085 against 1245 ps). The kit median, the timed path to `PAD` and both point checks passed. `cargo test` ran 368 tests with no failure.

| Part | ci-8core-6 (before) | ci-8core-7 | ci-2core-5 | ci-6core-1 |
|---|---|---|---|---|
| build | 57 s | 53 s | 115 s | 46 s |
| Magic extraction beside `cargo test` | 265 s | 226 s | 280 s | 217 s |
| characterisation of the kit point | 313 s | 469 s | 1106 s | 521 s |
| our checks (the timed path and both point checks side by side) | 327 s | 173 s | 334 s | 179 s |
| signoff (`logic`, `arcs`, `faults`) | 1663 s (169, 1509, 153) | 1457 s (133, 1286, 170) | 1860 s (151, 1335, 523) | 1531 s (133, 1269, 261) |
| whole `.ci/run` | 43 min 45 s | 39 min 39 s | 61 min 35 s | 41 min 34 s |

The enable arc adds 8 points to the characterisation and two points to the checks, and signoff's time does not change, because it simulates none of the new arcs. On 8 cores CI is within the 45-minute aim. On 2 cores it took 61 min 35 s, over the 60-minute limit, and `ark:budget:ci_two_cores` in `signoff/pending` carries that figure. There the characterisation (18 minutes, 20 points on 2 workers) and signoff's faults (4 copies of the tree built and tested on 2 cores) grew the most. ci-6core-1, on 5b3d41f with the derate tests and a fourth planted fault, passed the same way (`faults` 4 of 4, 388 tests with no failure).

### A stopped enable run (ci-8core-8, enable-fix-1)

Magic writes the same extraction with its capacitors in another order on every run, so each CI run simulates a slightly different matrix. In ci-8core-8 the enable point at 0.01 ns and 2.4 pF stopped with "timestep too small" on a driver transistor's drain junction, just as the floating high pad was disabled. The same deck stopped again on that run's netlist. The hold switch now keeps the pad at its rail from a quarter window before each disable, and the settle checks moved to just before it closes. On ci-8core-8's netlist that point then gave 3.3746 ns `cell_rise` and 3.9989 ns `cell_fall`, within 0.01 percent of the committed view, and the RC pad's hand calculation still holds. A transient that stops on its time step now counts as a failed point and is run again with a doubled window. The card order is listed in `signoff/pending` (`ark:extract:magic_order`). Both were replaced in f412bc9: see "Canonical netlist and stopped transients" below.

## Point keys and one pool (before17-1, after17-1, after17-2, after17-3, tests-3, keys-fault-1)

The stencil of the held-out fresh view, tt 100 C 1.70/3.15 V on the CI grid (6 nodes: core 1.60 and 1.80 V, I/O 3.00, 3.30 and 3.60 V), on the schematic netlist, from an empty build folder with 7 workers: `ark-derate derate --grid config/grid_ci.toml --core 1.70 --io 3.15 --temp 100 --netlist schematic --jobs 7 --build <folder>`. Each node holds 3 capacitances, 12 `OUT` to `PAD` points and 8 enable points, 138 points in all. Process time is the wall time of every ngspice process, set-up included, summed; the ratio is the run's wall time over the process time spread over the workers, 1.0 when no worker idles.

| Run | Code | Processes | Process time | Wall time | Ratio | Points that took a retry |
|---|---|---|---|---|---|---|
| before17-1 | f412bc9: one worker a node, nodes side by side | 18 | 7823 s | 1322.9 s | 1.18 | 0 of 138 |
| after17-1 | point keys, one pool, about 2 processes a worker | 42 | 7270 s | 1236 s | 1.19 | 0 of 138 |
| after17-2 | the same, about 4 processes a worker | 54 | 7025 s | 1121 s | 1.12 | 0 of 138 |
| after17-3 | the same, about 8 processes a worker | 66 | 8598 s | 1292 s | 1.05 | 0 of 138 |

before17-1 ran beside signoff-arcs-4 on the eighth core; its figures come from the run folders' file times. In before17-1 six workers each took one node, and the seventh idled throughout. In after17-1 the 24 timing processes of nearly equal cost ran in four waves on 7 workers, the last of three, so four workers idled for most of a wave. after17-2 left one process ending 108 s after the others. after17-3 is the code as it stands (`run::PROCESSES_PER_WORKER`). Its processes ran about a third slower than after17-2's point for point, the 18 capacitance processes too, which are the same in both (39.6 s against 28.9 s a point), so the machine was slower during it; its ratio, which such a slowdown leaves alone, is the figure to compare, and its wall time is not. In every run the capacitances, 18 processes of one point, take about 86 s at the start in three waves on 7 workers, before any timing point can run, because a `PAD` arc's load is its index less the pad's measured capacitance.

No point needed a retry on the schematic netlist at these nodes, before or after the first window was sized by the node (`decks::window_share`, 1.49 at 3.00 V and 100 C). The review stencil that showed 2 or 3 of 6 enable points a node run twice was on the extracted netlist at 65 and 100 C; no extracted stencil was run here, so the window share is not shown to remove those retries. The per-point times above (37 to 46 s an `OUT` to `PAD` point, 63 to 80 s an enable point, 35 to 43 s a lone capacitance, after17-1) set the relative costs by which the pool cuts its processes (`flow::point_cost`).

`cargo test --release --locked --workspace` ran 411 tests with no failure (tests-3, with 2 processes a worker; the CI runs below ran them on the code as it stands), among them the 7 of `crates/characterise/tests/point_keys.rs`: a store built on 8 workers reused whole on 2 with no process, a run ended by a signal at the third of four points resumed with the first two reused, a node asked for by two arc sets running only the enable arc's points the second time, a changed load rerunning only its points and a changed netlist every point, an input file beside the netlist entering no key, a garbled stored point failing, and first attempts cut by cost. With `tests/faults/keys_by_batch.patch` applied to a copy, which keys every point by the deck of its whole arc at its node with the worker count, 2 of the 7 tests fail (keys-fault-1): the store built on 8 workers is not reused on 2, and the changed load reruns its whole arc. The other five pass under it, because the patch keeps a key per arc, node and request.

## CI with point keys (ci-6core-2, ci-2core-6)

Both runs were made side by side on clean clones of be0b8d5, so neither had the machine to itself; no 8-core run of this commit was made. Both printed the reduced netlist hash `92337564f72132b8d4ce5b47c1692b3e90fbec03808504b9ee528ead393e2cb8`, that of magic-order-1 and the fresh runs, from their own Magic runs.

| Part | ci-6core-2 | ci-2core-6 |
|---|---|---|
| build | 47 s | 116 s |
| extraction beside the tests | 8 min 36 s | 16 min 33 s |
| characterise (23 points) | 8 min 40 s: 23 processes, ratio 1.23 | 23 min 0 s: 17 processes, ratio 1.03 |
| our checks | 3 min 10 s | 6 min 17 s |
| signoff | 38 min 33 s: `logic` 153 s, `arcs` 1960 s, `faults` 352 s | 47 min 17 s: `logic` 152 s, `arcs` 1901 s, `faults` 934 s |
| whole `.ci/run` | 59 min 46 s | 95 min 3 s |

On 6 workers the kit point's 23 points ran one a process, because a single node has too few points for eight processes a worker; the ratio of 1.23 there is that of 23 single points of two costs on 6 workers. signoff's `arcs` took 32 min 40 s, as in signoff-arcs-4 (32 min 30 s, beside a derate), against about 21.5 minutes alone in ci-8core-9, so the runs beside it slowed its single ngspice process; on 6 cores CI stayed under 60 minutes but not under the 45-minute aim. Its `arcs` items are those of signoff-arcs-4.

## Held-out fresh view (held-out-1, held-out-trtol1-1, trtol-diff-1, held-out-check-1, held-out-check-2, held-out-check-3, signoff-held-1)

The held-out fresh view of `tests/cases/held_out.toml` is derated to tt 100 C 1.70/3.15 V from the 6 nodes of `config/grid_ci.toml` at 100 C (core 1.60 and 1.80 V, I/O 3.00, 3.30 and 3.60 V) on the schematic netlist. Each node holds `OUT` to `PAD` and the enable arc at 2 slews x 3 loads, disable at 2 x 2, `PAD` to `IN` at 1 x 2, and the capacitances of `OUT`, `OE_N` and `PAD`: 18 timing points and 3 capacitances, 126 points in all.

### trtol 1 against signoff's tolerances (trtol-diff-1)

The same 6 nodes were characterised at signoff's tolerances (reltol 1e-3, trtol 0.15; held-out-1) and at trtol 1 (held-out-trtol1-1), side by side on 4 workers each. The largest difference of trtol 1 from trtol 0.15 over every node, table and entry:

| Arc kind | Entries | Largest difference | Where |
|---|---|---|---|
| `OUT` to `PAD` | 144 | +0.86 percent | 1.80/3.00 V, `fall_transition`, 0.01 ns, 6.0 pF |
| `OE_N` to `PAD` enable | 144 | +0.78 percent | 1.60/3.60 V, `rise_transition`, 1.5 ns, 15.6 pF |
| `OE_N` to `PAD` disable | 48 | +1.11 percent | 1.60/3.60 V, `cell_rise`, 0.01 ns, 15.6 pF |
| `PAD` to `IN` | 48 | +3.94 percent | 1.60/3.30 V, `rise_transition`, 0.5 ns, 0.01 pF |
| capacitances | 36 | -3.58 percent | 1.60/3.30 V, `OUT` fall |

Process time by arc kind (a process's log time less its deck's, summed; both runs shared the 8 cores):

| Arc kind | trtol 0.15 | trtol 1 |
|---|---|---|
| `OUT` to `PAD` (36 points) | 1500 s | 1034 s |
| enable (36) | 2991 s | 1986 s |
| disable (24) | 1318 s | 1113 s |
| `PAD` to `IN` (12) | 337 s | 199 s |
| capacitances (18) | 1081 s | 801 s |
| all | 7234 s | 5140 s |

trtol 1 saved 29 percent of the process time here, not the 48 percent of the architecture's single-point probe, and it moved `PAD` to `IN` and the capacitances by up to 3.9 and 3.6 percent. At the view's own point the `PAD` to `IN` transitions then missed the direct runs (at signoff's tolerances) by 2.80 and 1.87 percent (held-out-check-1), where the view made at signoff's tolerances missed by 1.13 and 1.34 percent (held-out-check-2): trtol 1 takes more than half of the 5 percent bound from the check's margin at one arc kind. `PAD` to `IN`, `OUT` to `PAD` (whose signoff items at this corner pass with as little as 0.5 percent to spare) and the capacitances therefore keep signoff's tolerances at the held-out nodes. The enable and disable arcs, which signoff does not simulate and which our own check points judge at signoff's tolerances, took 2991 s and 1318 s of the 7234 s here at trtol 0.15, and 1986 s and 1113 s at trtol 1. trtol 1 moved them by at most 0.78 and 1.11 percent, and their check points stayed within 0.76 and 1.08 percent of the direct runs (held-out-check-1, and 0.75 and 1.08 percent in held-out-check-3). `[view.trtol_by_type]` in the held-out file gives a timing type its own trtol, and the file refuses it unless every arc of that type has a check point. The CI view set the enable and disable arcs to trtol 1 in 2da5f76 and back to signoff's tolerances after ci-2core-8: the enable tables moved by up to 0.3 percent, signoff's stimulus times at the held-out corner moved with them, and one of signoff's own transients there ran into its 30-minute time-out (see "CI after the economies").

### Direct runs at the view's point (held-out-check-2, held-out-check-3)

`ark-derate held-out-check` ran one point of each arc that signoff does not simulate directly at 1.70/3.15 V, 100 C, on `build/netlist/tt_100C_1v70_3v15.sp` at signoff's tolerances, with the pad's capacitance measured there, against the derated tables of held-out-1 (`build/views/sky130_fd_io__top_gpiov2_tt_100C_1v70_3v15.tables.json`); disable and `PAD` to `IN` are not in the written view. held-out-check-3 ran the same points on the view of lib-section-2, whose enable and disable nodes ran at trtol 1, with decks that hold the library's section; its direct runs gave the figures of held-out-check-2 to the last digit.

| Arc, table | Slew (ns) | Load (pF) | Derated (ns) | ngspice (ns) | Difference |
|---|---|---|---|---|---|
| enable `cell_fall` | 1.5 | 6.0 | 4.29891 | 4.28924 | +0.23 percent |
| enable `cell_rise` | 1.5 | 6.0 | 3.95789 | 3.94875 | +0.23 percent |
| enable `fall_transition` | 1.5 | 6.0 | 1.36215 | 1.36169 | +0.03 percent |
| enable `rise_transition` | 1.5 | 6.0 | 1.28357 | 1.28483 | -0.10 percent |
| disable `cell_fall` | 1.5 | 15.6 | 1.83609 | 1.82889 | +0.39 percent |
| disable `cell_rise` | 1.5 | 15.6 | 2.07795 | 2.06800 | +0.48 percent |
| `PAD` to `IN` `cell_fall` | 0.5 | 0.2 | 1.36957 | 1.36136 | +0.60 percent |
| `PAD` to `IN` `cell_rise` | 0.5 | 0.2 | 1.23924 | 1.23414 | +0.41 percent |
| `PAD` to `IN` `fall_transition` | 0.5 | 0.2 | 0.20083 | 0.19857 | +1.13 percent |
| `PAD` to `IN` `rise_transition` | 0.5 | 0.2 | 0.21062 | 0.20783 | +1.34 percent |

Every table lies within the 5 percent or 2 ps bound; the largest difference is 1.34 percent. With the enable and disable nodes at trtol 1 (held-out-check-3) the enable rows were +0.37, +0.27, +0.75 and +0.19 percent and the disable rows +0.72 and +1.08 percent.

### signoff at the held-out corner (signoff-held-1, point-held-1)

signoff judged the view of held-out-1 on the schematic netlist that its nodes ran on (`build/netlist/tt_100C_1v70_3v15.sp`), as a corner of a configuration that holds it alone. `liberty` passed 7 of 7 items and `logic` 3 of 3; `arcs` passed 13 of 15. Its items, with the gap of the table from signoff's own ngspice run (negative where the table is faster):

| Item (`OUT` to `PAD`) | Slew (ps) | Load (fF) | Table (ps) | signoff's ngspice (ps) | Gap | Verdict |
|---|---|---|---|---|---|---|
| delay rise | 10 | 6000 | 3490.7 | 3555.7 | -1.83 percent | pass |
| slew rise | 10 | 6000 | 1242.4 | 1280.1 | -2.94 percent | pass |
| delay rise between | 755 | 10800 | 4086.4 | 4216.7 | -3.09 percent | pass |
| slew rise between | 755 | 10800 | 1745.7 | 1742.7 | +0.17 percent | pass |
| delay rise bend 1 | 10 | 2400 | 2917.9 | 3055.1 | -4.49 percent | pass |
| slew rise bend 1 | 10 | 2400 | 1080.6 | 1127.2 | -4.13 percent | pass |
| delay rise bend 2 | 10 | 6000 | 3490.7 | 3555.7 | -1.83 percent | pass |
| slew rise bend 2 | 10 | 6000 | 1242.4 | 1280.1 | -2.94 percent | pass |
| delay rise bend 3 | 10 | 15600 | 4394.4 | 4443.1 | -1.10 percent | pass |
| slew rise bend 3 | 10 | 15600 | 2249.0 | 2324.9 | -3.27 percent | pass |
| delay fall | 10 | 6000 | 3540.2 | 3631.9 | -2.53 percent | pass |
| slew fall | 10 | 6000 | 1335.7 | 1420.2 | -5.95 percent | miss |
| delay fall between | 755 | 10800 | 4400.0 | 4544.6 | -3.18 percent | pass |
| slew fall between | 755 | 10800 | 2065.0 | 2197.2 | -6.02 percent | miss |
| capacitance of `OUT` | | | 11.37 fF | 11.39 to 11.40 fF | | pass |

signoff's decks put the whole load index on `PAD` as the external capacitor (`alter cload_pad = 6e-12` at 6000 fF in its `arcs1-0.sp`), while our tables, OpenSTA and the kit count the pad's own capacitance (0.616 pF in this view) in the index, so every signoff run here sees 0.6 pF more than the table's load and every gap is negative but one. The same two points run directly with the pad's capacitance in the index (point-held-1):

| Table | Slew (ns) | Load (pF) | View (ns) | ngspice (ns) | Difference |
|---|---|---|---|---|---|
| `cell_fall` | 0.01 | 6.0 | 3.54021 | 3.53657 | +0.10 percent |
| `cell_rise` | 0.01 | 6.0 | 3.49071 | 3.48750 | +0.09 percent |
| `fall_transition` | 0.01 | 6.0 | 1.33565 | 1.33540 | +0.02 percent |
| `rise_transition` | 0.01 | 6.0 | 1.24242 | 1.24338 | -0.08 percent |
| `cell_fall` | 0.755 | 10.8 | 4.40001 | 4.45512 | -1.24 percent |
| `cell_rise` | 0.755 | 10.8 | 4.08639 | 4.16086 | -1.79 percent |
| `fall_transition` | 0.755 | 10.8 | 2.06505 | 2.09815 | -1.58 percent |
| `rise_transition` | 0.755 | 10.8 | 1.74569 | 1.67505 | +4.22 percent |

Both missed items pass by this convention, the grid point by 0.02 percent, so each stands in `signoff/pending` as a `tool:` row of its own, and `.ci/run` runs these two points with `ark-derate point-check` at the held-out corner, which gates CI. The rise slew between points is 4.22 percent off by our convention: linear interpolation between 6.0 and 15.6 pF leaves it inside the bound with 0.78 percent to spare.

### CI with the held-out fresh view (ci-8core-11, ci-2core-7)

`.ci/run` now runs `ark-derate run --held-out tests/cases/held_out.toml` beside `cargo test`: the held-out nodes start at once, Magic extracts the pad in the meantime, and the kit point's points join the same worker slots. Our direct-run checks run beside `signoff run`, which judges the kit point and the held-out view as two corners.

| Part | ci-8core-11 | ci-2core-7 |
|---|---|---|
| build | 43 s | 2 min 22 s |
| tests beside the characterisation | 2 min 11 s | 6 min 2 s |
| characterisation: kit point (23 points) and held-out view (126 points), with Magic | 22 min 6 s after the build; kit point 2612 s of process time, held-out view 7426 s | 70 min 24 s after the build; kit point 2189 s of process time, held-out view 6198 s |
| our checks that need no simulation | 5 s | 5 s |
| signoff, with the direct-run checks beside it | 30 min 21 s: `logic` 202 s, `arcs` 1705 s, `faults` 113 s | 50 min 3 s: `logic` 942 s, `arcs` 2614 s, `faults` 383 s |
| whole `.ci/run` | 53 min 15 s | 122 min 54 s |

signoff's items at the held-out corner in ci-8core-11 are those of signoff-held-1, and at the kit corner those of signoff-arcs-4; the held-out direct-run checks gave the figures of held-out-check-2 and point-held-1 to the last digit printed. The kit-point checks passed: the timed path to `PAD` within -0.32 percent (rise) and +0.00 percent (fall), `OUT` to `PAD` at 0.5 ns, 15.6 pF and 1.0 ns, 3.2 pF within 1.89 percent, and the enable arc at 0.01 ns, 8.0 pF and 0.75 ns, 5.2 pF within 1.98 percent. The characterisation used the workers to within 5 percent: 10038 s of process time in 1326 s on 8 slots. The tests took 2 min 11 s, where ci-8core-10 took 10 min 17 s with the stand-in pads on the kit's models (stub-models-1), and signoff's `faults` took 113 s against 317 s, because their commands run those tests. CI stays under 60 minutes on 8 cores but not under the 50-minute aim: after the characterisation, signoff's `arcs` at the kit corner runs about 28 minutes on one core while the others wait. On 2 cores CI took 122 min 54 s, over the 100-minute bound and the 120-minute hard limit: the characterisation alone fills 70 minutes of both cores (8387 s of process time in 4224 s), and signoff 50 minutes, of which `arcs` 2614 s. The held-out view's 126 points cost 6198 s of process time there; trtol 1 would save about 29 percent of that (trtol-diff-1) and was not taken. `ark:budget:ci_two_cores` carries the figure.

## CI after the economies (ci-2core-8)

ci-2core-8 ran the library section, the held-out enable and disable nodes at trtol 1 and the point checks beside signoff at the lowest priority, on 2 cores.

| Part | ci-2core-7 | ci-2core-8 |
|---|---|---|
| build | 2 min 22 s | 2 min 30 s |
| tests beside the characterisation | 6 min 2 s | 6 min 17 s |
| characterisation after the build | 70 min 24 s: kit point 2189 s of process time in 17 processes, held-out view 6198 s in 48 | 63 min 8 s: kit point 2332 s, held-out view 5180 s |
| signoff, with the direct-run checks beside it | 50 min 3 s | 62 min 52 s, of which 30 minutes an ngspice run of signoff's that stalled |
| whole `.ci/run` | 122 min 54 s | 128 min 36 s, `SIGNOFF FAIL` |

The characterisation took 7 min 16 s less. signoff runs the corners side by side, and each corner's batches one after another (`logic`, then two `arcs` batches). With the point checks at `nice -n 19` the kit corner's chain ran from 11:32 to 12:08 (logic 3.8 min, the two `arcs` batches 14.4 and 18.0 min), against 43 minutes in ci-2core-7, and the point checks ended between 12:11 and 12:18 on the cores that signoff left free. At the held-out corner, the third transient of signoff's first `arcs` batch took 11.5 minutes and ended with "Timestep too small ... trouble with node voe_n#branch"; signoff ran that batch again with other options (2 minutes), and the second transient of its next batch had not finished after 30 minutes, so signoff stopped it and `arcs` ended in an ERROR. signoff's decks at this corner differed from those of ci-2core-7, which finished, only in their stimulus and stop times, 0.3 percent later, and the two views differed only in the enable tables, which trtol 1 had moved by up to 0.3 percent. The held-out view is therefore back at signoff's tolerances for every arc (826a0c7), so that its tables, and signoff's decks, are those of ci-8core-11 and ci-2core-7.

Without the stall the run would still not have met the 100-minute bound: the kit corner's chain alone ended 102 minutes after the start, and signoff's `faults` then took 452 s. On 2 cores the characterisation fills both cores for 63 minutes, and signoff's kit corner needs one core for 28 to 36 minutes whatever else runs. `ark:budget:ci_two_cores` carries the figure.

### A build for the fault copies (ci-8core-12)

499a733 made CI build `cargo test -p characterise --no-run` after the tests, so that signoff's fault copies, which start from the project's target folder, would not compile the dependencies again. In ci-8core-12 `faults` took 25 s and failed: after the `swap_rise_fall` patch, which changes only `templates/combinational.sp`, cargo ran the `hand_calc` binary it already had ("Finished ... in 0.14s") and the test passed. The fingerprint of the `characterise` build records that template, which `decks.rs` takes in by `include_str!` from outside its package, by its absolute path in the original tree (`/tmp/ciY/crates/characterise/src/../../../templates/combinational.sp`), so the patched copy in signoff's folder was never looked at. The three faults that patch files inside the package were rebuilt and caught. The build is gone again (134c21e); without it the copies' `-p characterise` builds differ in their features from the workspace build that CI leaves, so they compile afresh, as in every run before.

The same run gave the 8-core figures with the view at signoff's tolerances and the library section: the characterisation took 22 min 46 s after the build (kit point 2491 s of process time in 23 processes, held-out view 7479 s in 72), against 22 min 6 s in ci-8core-11, and signoff 28 min 52 s. On 8 busy cores the set-up that the section removes did not shorten the characterisation. ci-8core-13 (134c21e, the same decks and view) took 48 min 15 s: its characterisation ended 17 min 39 s after the start (kit point 2023 s of process time, held-out view 5725 s, 22 percent less than ci-8core-12 for the same points), and signoff took 30 min 32 s with `faults` at 118 s. Process times of the same work differ this much between runs on this machine, so an 8-core figure is one run's.

## The model library's section in every deck (lib-section-1, lib-section-2)

A deck that loads the kit's models by `.lib <sky130.lib.spice> tt` makes ngspice 45 spend about 10 s before its first point, because it reads the whole library file for the line. The same `tt` section's lines, with their `.include` paths made absolute, load in 0.38 s (lib-section-1). Every deck now holds the section's lines (`spice::library::section`, reading the kit's file where it lies), in the characterisation decks and the timed path alike. The set-up of a process on the schematic netlist fell from about 15 s (10.7 s loading, 3.1 s expansion, 1.4 s parsing) to about 5 s, and on the extracted netlist it is about 9 s.

| Check | `.lib` line | Section's lines |
|---|---|---|
| no circuit, load time (lib-section-1) | 10.43 s | 0.38 s |
| `OUT` capacitance deck at 1.60/3.00 V, 100 C, side by side (lib-section-1) | 57.2 s, charges -1.79178e-14 and 1.78719e-14 C | 45.7 s, the same charges |
| kit-point view (lib-section-2 against the committed sample in `doc/samples`) | | every line the same but the generator comment |
| direct runs of held-out-check (held-out-check-3 against held-out-check-2) | | every measure the same to the last digit |

lib-section-2 also ran the held-out enable and disable nodes at trtol 1, which CI no longer does. On 8 busy cores the process times of the same decks differ from run to run by more than the set-up saved (the held-out `OUT` to `PAD` decks took 1812 s in ci-8core-11 and 1973 s in lib-section-2, and 1256 s on 2 cores in ci-2core-7), so the saving is judged by the whole CI run on 2 cores, where the cores are not shared with other processes.

## Stand-in pads without the kit's models (stub-models-1)

The RC pad (`tests/cases/rc_pad.sp`) and the disable stand-in (`tests/cases/disable_pad.sp`) hold no kit device, but their decks loaded the kit's model library, and ngspice parses it for about 10 s before the first point of every process. One disable stand-in deck took 9.99 s with the kit's library and 0.04 s with `tests/cases/stub_models.lib`, a library with an empty `tt` section, and printed the same four measures to the last figure. The tests of the stand-in pads now load that file:

| Test suite | ci-8core-10 (kit models, 8 cores) | ci-2core-6 (kit models, 2 cores) | stub-models-1 (8 cores, two derates beside it) |
|---|---|---|---|
| `hand_calc` | 91.5 s | 111.3 s | 0.56 s |
| `disable_standin` | 44.4 s | 30.4 s | 0.27 s |
| `point_keys` | 157.5 s | 442.8 s | 0.88 s |
| `derate_rc` | 225.8 s | 241.8 s | 1.07 s |

The three planted faults that these suites catch (`swap_rise_fall`, `slew_from_input_thresholds`, `disable_pin_current`) were applied to a copy with the stub library and each still failed its suite with its text. Tests that simulate kit devices (the timed-path deck, the kit netlist) still load the kit's library.

## CI with point keys on 8 cores (ci-8core-10)

The 8-core run of the point keys and one pool, on a clean clone of f66be66 (the code of be0b8d5 with result rows only). It printed the same reduced netlist hash as ci-6core-2.

| Part | ci-8core-10 |
|---|---|
| build | 43 s |
| extraction beside the tests | 10 min 17 s |
| characterise (23 points) | 6 min 52 s: 23 processes, 2429 s of process time, ratio 1.34 |
| our checks | 2 min 50 s |
| signoff | 32 min 58 s: `logic` 146 s, `arcs` 1660 s, `faults` 317 s |
| whole `.ci/run` | 53 min 40 s |

CI stayed under 60 minutes on 8 cores, but not under the 45-minute aim. signoff's `arcs` took 27 min 40 s on its own, where ci-8core-9 (d8d425e, before the canonical netlist) took about 21.5 minutes; its three missed items are those of signoff-arcs-4. The tests took longer than in ci-6core-2 (10 min 17 s against 8 min 36 s), with the compiles of the next change beside them.

## Canonical netlist and stopped transients (magic-order-1, fresh-run-1, fresh-run-2, stop-fault-1, tests-2)

### Magic's runs (magic-order-1)

Ten Magic extractions of the pad with `scripts/magic/extract.tcl` and the kit's `sky130A.magicrc` gave ten different files: two by `ark-derate extract` (b1, b2), two with address randomisation off (`setarch -R`), four with it off, an environment of four variables and relative paths (one in a folder with a longer name), and the two of fresh-run-1 and fresh-run-2. Each holds 18616 to 18618 capacitor cards. Put side by side by their two nodes, 13 capacitors differ between runs, each by one unit in the last place Magic writes (1e-5 fF, for example `16.25849f` against `16.2585f`), and two zero-valued capacitors are written in some runs only. Every other card is the same, in another order. On one cell (`sky130_fd_io__com_cclat`), three runs with randomisation off and the same environment gave identical `.ext` files, and runs without it or with another environment did not, so Magic's order follows memory addresses. On the whole pad even the four runs with a fixed environment differ, so Magic cannot be made to repeat itself from outside.

`ark-derate extract` at f412bc9 put all ten into one reduced netlist, SHA-256 `92337564f72132b8d4ce5b47c1692b3e90fbec03808504b9ee528ead393e2cb8`, and one full netlist, `0d09295b07376003e3fc17bb02ab16ddbbb4e41de9b80c3dd352b2be0a374a89` (11054 capacitors in the reduced one). The netgen match passed on each, with the two ESD excuses now named by their canonical names `X0` and `X1`. None of the 13 capacitors lies near a 4-figure rounding boundary. A capacitor whose sum lay on one, within Magic's rounding, would still give another file, so identical files are what ten runs showed, not a certainty; CI prints the hash of every run.

### Two runs in fresh build folders (fresh-run-1, fresh-run-2)

`ark-derate run --jobs 4 --build /tmp/fresh1` and the same with `/tmp/fresh2`, side by side from empty build folders, Magic included, with the f412bc9 binary: both printed the reduced netlist hash above, and the two views hold the same groups and values to the last digit; the files differ only in line 2, the command that wrote them. Each took about 15 minutes (917 s and 912 s). Against the view committed at d8d425e, from one earlier Magic run, no entry moved by more than 0.06 percent (the enable arc's `fall_transition` at 0.01 ns and 8 pF, 1.5632 to 1.56227 ns). `doc/samples/` now holds fresh-run-1's view.

### signoff's items on the canonical netlist (signoff-arcs-4)

On fresh-run-1's view, `arcs` gave these items (ngspice lists one figure per side state it tried; the gap is the table's against each):

| Item (`sky130_fd_io__top_gpiov2/tt_025C_1v80_3v30/...`) | Table | ngspice | Gap | Status |
|---|---|---|---|---|
| `delay/OUT-PAD@.../rise`, 0.5 ns, 8 pF | 4572 ps | 4759 ps | -3.9 % | pass |
| `slew/OUT-PAD@.../rise`, 0.5 ns, 8 pF | 1536 ps | 1584 ps | -3.0 % | pass |
| `delay/OUT-PAD@.../rise/between`, 0.255 ns, 11.8 pF | 4822 ps | 5016 ps | -3.9 % | pass |
| `slew/OUT-PAD@.../rise/between` | 1732 ps | 1798 ps | -3.7 % | pass |
| `delay/OUT-PAD@.../fall`, 0.5 ns, 15.6 pF | 5704 ps | 5918 to 5998 ps | -3.6 to -4.9 % | pass |
| `slew/OUT-PAD@.../fall`, 0.5 ns, 15.6 pF | 2464 ps | 2709 to 2717 ps | -9.0 to -9.3 % | fail, `tool:` row |
| `delay/OUT-PAD@.../fall/between`, 1.0 ns, 3.2 pF | 4311 ps | 4693 to 4768 ps | -8.1 to -9.6 % | fail, `tool:` row |
| `slew/OUT-PAD@.../fall/between`, 1.0 ns, 3.2 pF | 1085 ps | 1243 to 1280 ps | -12.7 to -15.2 % | fail, `tool:` row |
| `capacitance/OUT` | 45.99 fF | 46.06 to 46.24 fF | | pass |

The three that fail are those of signoff-arcs-3, each now a row of its own in `signoff/pending` under its full key (`@...` stands for `!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW`), so a new miss of any other item fails CI. The fall delay at 15.6 pF passes 0.1 percentage points inside the bound on its slower side state; it is the item closest to the bound and stands on no row.

### Stopped transients (tests-2, stop-fault-1)

The tests run ngspice on small committed decks (`tests/cases/stop/`), in which a behavioural source has no solution once a point's largest step is above the point's limit, so that ngspice stops with "Timestep too small" as on the pad. In ngspice 45 a stop does not end the process: the points after it run, and ngspice exits with 1 when the stop was at the last point. A deck whose process ends after the stop (by `quit`) covers points left unfinished. All 7 tests in `crates/characterise/tests/stopped.rs` and the 3 new `parse_run` tests in `crates/spice/tests/measure_log.rs` pass (tests-2). With `tests/faults/stop_doubles_window.patch` applied to a copy, which retries a stopped point with a doubled window as before, 5 of the 7 fail (stop-fault-1): a doubled window stops again, because the deck's largest step follows its window as the pad's decks do. The two that pass under it are the missed-window test and the crash test, which no stop reaches.

### What signoff does with the new arcs (signoff-probe-4)

- `arcs` simulated only `OUT` to `PAD` and the `OUT` capacitance, in two decks of six transients run one after another, as before. It noted "entry types that are not simulated: three_state_disable" and "not simulated, since no allowed input sequence shows them" for `PAD` to `IN`, both enable edges and the `OE_N` capacitance. So the new arcs add nothing to signoff's time, and our point check stands in for the enable tables.
- With `OE_N` free in `legal`, `logic` failed `PAD`'s high-impedance step: its pull of about 48.7 kohm moved the extracted pad only to 0.26 and 0.25 V within a step, and with `step_ns = 500` its pull became weaker in proportion with the same result. `legal` therefore keeps `OE_N` low.
- A disable group with only `cell_rise` and `cell_fall` made OpenSTA warn "missing rise_transition" and "missing fall_transition", so `liberty` failed. The kit writes a scalar zero for each.

## Derating from the grid store (plan-1, derate-rc-1, store-write-1, bracket-fault-1)

`derate --plan` at tt 100 C 1.70/3.15 V on the CI grid takes core 1.60 and 1.80 V, I/O 3.00, 3.30 and 3.60 V, 100 C and age 0, so 6 nodes. At tt 50 C 1.70/3.15 V on the default grid it takes 1.60 and 1.80 V, 2.50, 3.00, 3.30 and 3.60 V, and 25 and 65 C, so 16 nodes. With the CI sample's arcs a node holds 20 timing points (12 `OUT` to `PAD`, 8 enable) and 3 capacitances, which the plan prices at 76.7 s a point on the extracted netlist (reduce-check-2), 2.56 core-hours for the 6 nodes. At 130 C the plan names the temperature as extrapolated by 30 C and warns on standard error.

The RC pad derated between core-supply nodes 1.60 and 1.80 V at 3.30 V and 25 C gave, at 1.70 V, the mean of the two nodes in every entry to within 1e-12. OpenSTA read the view with no warning. A second derate ran no ngspice and reused both nodes, and a target at 1.90 V came from the same two nodes, marked `ark_extrapolated : "core 0.1"` (OpenSTA read it clean too). After an input file of the setup changed at the same path, both nodes were characterised again. Stored numbers come back from JSON to within the last bit, so the second derate's entries equal the first's to 1e-12 rather than exactly.

A view written from a full store of 16 nodes (copies of the kit-point node, scaled per node so that every corner differs), with 80 table entries, took 0.009 s to read, interpolate, write and read back (store-write-1), against an aim of one second.

With the wrong-bracket fault planted, 5 of the 16 interpolator tests failed, among them the last temperature interval (90 C gave 1.922578 against the hand value 2.324231) and the node at 100 C (2.115372 against 2.677686).

## Extracted netlist (extract-1)

Magic 8.3.629 extracted the kit's `sky130_fd_io__top_gpiov2.mag` C-only with coupling, and ext2spice flattened it. Magic reported 79 extraction errors in its feedback (48 in `gpiov2_buf_localesd`, 9 in `gpio_opathv2`, 22 at the top level); none of them changed a device, as the match below shows.

| Netlist | Devices | Capacitors | Cards |
|---|---|---|---|
| full extraction | 2048 | 18,617 | 20,665 |
| reduced | 1598 | 11,054 | 12,652 |

The reduction merged 450 transistor fingers into instances with `m`, dropped 7474 zero-valued capacitors and 89 capacitors whose other end touched nothing else. Fingers merge only where their junction areas and perimeters are equal too. A first version also merged fingers whose junctions differed, at the mean area and perimeter (570 fingers), and the reduction check below found the `PAD` capacitance 0.18 percent low with it. 520 capacitors sit on metal islands that ext2spice marks `**FLOATING`; they couple and stay, and `.option rshunt=1e12` in our decks gives them a DC path. The drain junctions on `PAD` add up to 213.4 um2 and 365.4 um of perimeter on each of the nfet and pfet sides, in the full and the reduced netlist alike.

### Match against the kit schematic

netgen 1.5.321 with the kit's `sky130A_setup.tcl` matched the reduced netlist, without its parasitic capacitors, against the kit schematic flattened by our reader: `Final result: Circuits match uniquely.`, with no property error and the pin lists equal. After netgen's own parallel and series merging both sides hold 1098 devices on 626 nets, and before it both hold the same count of every model (686 `nfet_g5v0d10v5` and 686 `pfet_g5v0d10v5` fingers, 131 `res_generic_m1`, 78 `res_generic_m2`, 37 `res_generic_po`, and so on).

| Difference | Seen | Excused by |
|---|---|---|
| `VDDIO` drawn in two labelled pieces | `VDDIO_uq2` after `extract unique`, 403 cards | join in `config/extraction.toml` |
| `VSSIO` in two pieces | `VSSIO_uq2`, 216 cards | join |
| `VSSA` in two pieces | `VSSA_uq6`, 153 cards | join |
| ESD clamp `X1066` (`IN_H` to `VSSD`) | w = 5.57 um against 5.4 um | size excuse by name, model and nets |
| ESD clamp `X1067` (`VDDIO_Q` to `IN_H`) | w = 5.57 um against 5.4 um | size excuse |

Each stands in `signoff/pending` under `ark:extract:`. The two more `res_generic_m1` on `VDDIO_Q` that signoff's own extraction had reported did not appear here: our extraction holds 131 of them, as the schematic does. The kit's setup allows ESD transistors 7 percent on w, which would cover the clamps, but they are named instead so that the match does not rest on that allowance. The small cases under `tests/cases/extract/` check that a device moved to another net, a device of another size, a supply piece left apart and a missing port each fail (`cargo test -p spice --test lvs`).

### Pin capacitances (ci-sample-5, pad-cap-1)

| Pin | Schematic | Extracted | Kit |
|---|---|---|---|
| `OUT` | 0.0112 pF | 0.0460 pF | 0.0368 pF |
| `PAD`, driver off | 0.611 pF | 2.033 pF | 1.117 pF |

pad-cap-1 ran the `PAD` capacitance deck on three netlists: the schematic (0.612 pF), the extraction without its capacitors (0.982 pF) and the extraction without its capacitors and with every junction area and perimeter set to 0 (0.613 pF), on the netlist of reduce-check-1. The schematic gives the output drivers no drain junction areas, which the layout adds (0.37 pF). The remaining 1.05 pF is wiring: 0.575 pF on the net named `PAD` itself, as the probe found, and the rest on the metal that the `res_generic_m1` and `res_generic_m2` links join to it. Our `PAD` capacitance is therefore 1.8 times the kit's. The first load index of the CI sample moved from 1.6 to 2.4 pF, above it.

## Reductions against the full extraction (reduce-check-2, reduce-probe-1)

One `OUT` to `PAD` point (slew 0.5 ns, load 4 pF) and both pin capacitances, on the full extraction and on the reduced netlist, at reltol 1e-4 and trtol 1 with the largest step at ten print steps, and again with it halved. Differences are relative to the full extraction.

| Measure | tt 25 C 1.80/3.30 V | tt 65 C 1.80/3.60 V | tt 100 C 1.60/3.00 V |
|---|---|---|---|
| `cell_rise` | 0.006 % | 0.001 % | 0.001 % |
| `cell_fall` | 0.023 % | 0.031 % | 0.050 % |
| `rise_transition` | 0.002 % | 0.000 % | 0.001 % |
| `fall_transition` | 0.101 % | 0.118 % | 0.265 % |
| `OUT` capacitance, rise and fall | 0.034 %, 0.029 % | 0.000 %, 0.005 % | 0.000 %, 0.005 % |
| `PAD` capacitance, rise and fall | 0.002 %, 0.000 % | 0.001 %, 0.001 % | 0.001 %, 0.002 % |

Halving the largest step moved no measure of the reduced netlist by more than 0.031 percent, and no measure of the full one by more than 0.0513 percent (its `OUT` fall capacitance at tt 25 C), just past the 0.05 percent that the repeat must hold. `fall_transition` misses the 0.1 percent bound at all three nodes. reduce-probe-1 split the reductions at the 100 C node: without the zero-valued capacitors `fall_transition` moved 0.005 percent, and without the dangling ones too 0.002 percent, while the reduced netlist stayed 0.25 percent above the full one at trtol 0.3 as at trtol 1. Merging identical fingers with `m` therefore moves the fall edge by a quarter of a percent in ngspice. Both misses stand in `signoff/pending` (`ark:extract:finger_merge`, `ark:extract:tight_numerics`).

reduce-check-1 had merged fingers whose junctions differed too, at their mean area and perimeter. It put the `PAD` capacitance 0.18 to 0.20 percent low at every node and `fall_transition` 0.18 to 0.43 percent high. reduce-probe-1 ran the `PAD` capacitance deck on both reduced netlists: 2.03302 pF (rise) with the mean junctions and 2.03671 pF with identical fingers only, against 2.03668 pF on the full extraction. The reduction now merges identical fingers only.

At reltol 1e-5, the figure the plan named, ngspice found no operating point of the full extraction (tight-probe-1): gmin stepping, source stepping and the transient operating point all failed with "timestep too small" at trtol 0.1, 1 and 7, with 1000 iterations and 50 gmin and source steps, and with abstol 1e-13 and vntol 1e-7. At reltol 1e-4 the same deck converged.

### Time of one point

One `OUT` to `PAD` point (both edges, 0.5 ns, 4 pF) at signoff's tolerances, run side by side on three netlists in reduce-check-2, each process on its own core of cores 2 to 7 while ci-2core-3 ran on cores 0 and 1:

| Netlist | Wall time | Probe |
|---|---|---|
| schematic | 45.6 s | 52 s |
| full extraction | 124.5 s | 127 s |
| reduced (identical fingers merged, coupling kept) | 76.7 s | 78 s |

The reduced netlist costs 1.7 times the schematic. reduce-check-1, with every parallel finger merged, gave 53.9, 132.6 and 88.3 s while its other runs still shared the cores.

## Kit median on the extracted netlist (kit-median-5)

Our `OUT` to `PAD` tables (DM = 110, SLOW = 0) on the reduced extracted netlist against the kit's tt tables of the same arc and `when`, over our 12 entries. Ours are the slower.

| Table | Median | Worst | Worst at (slew, load) | Bound |
|---|---|---|---|---|
| `cell_rise` | 3.41 % | 6.37 % | 0.01 ns, 8 pF | 10 % |
| `cell_fall` | 4.23 % | 6.33 % | 1.5 ns, 8 pF | 10 % |
| `rise_transition` | 4.27 % | 8.36 % | 1.5 ns, 4 pF | 10 % |
| `fall_transition` | 4.53 % | 8.36 % | 0.01 ns, 2.4 pF | 10 % |

Every class passes the 10 percent bound, and `config/kit_median.toml` no longer carries a wider class. The worst `cell_fall` entry by hand: the kit's table, interpolated at 1.5 ns and 8 pF, gives 4.9370 ns, ours is 5.2494 ns, and (5.2494 - 4.9370) / 4.9370 = 6.33 percent. kit-median-4, on the netlist of reduce-check-1, gave the same medians within 0.03 points.

## Timed path on the extracted netlist (timed-path-5)

| Edge | OpenSTA | ngspice | Error | Bound |
|---|---|---|---|---|
| rise | 5.0056 ns | 5.0113 ns | 0.11 % | 10 % |
| fall | 5.2872 ns | 5.2850 ns | 0.04 % | 10 % |

OpenSTA puts 10 pF plus our 2.03 pF pin capacitance on the net, and our tables give the delay of the pad with 10 pF outside it, as the direct run does.

## signoff on the extracted view (signoff-arcs-3)

signoff's `arcs` passed 6 of 9 items and failed three, all on the fall edge: slew at 0.5 ns and 15.6 pF (table 2465 ps, ngspice 2708 ps, -9.0 percent), and delay and slew between points at 1.0 ns and 3.2 pF (4312 against 4692 ps, -8.1 percent, and 1086 against 1243 ps, -12.6 percent). Its decks put the whole index on `PAD` as the external capacitor (`alter cload_pad = 2.4e-12` at index 2.4 pF), on top of the 2.03 pF inside the extracted pad, while OpenSTA and the kit count the pin in the index. The gap was about 5 percent with the schematic's 0.61 pF and is now three times that pin. Tables made signoff's way would be ours shifted by 2.03 pF along the load axis. Compared with the kit's that way (our view with 2.03 pF taken off every load index), three of the four medians miss the 10 percent bound (`cell_fall` 12.03, `cell_rise` 11.02 and `fall_transition` 14.83 percent, `rise_transition` 4.72), against 3.4 to 4.6 percent as built. The kit's tables therefore follow the convention of ours and of OpenSTA. Our tables keep it. The timed path above and the point check below stand in for the three items, which stand in `signoff/pending` as a `tool:` row.

## Point check (point-check-2)

The three items that signoff's `arcs` failed, run directly with our decks, where the load index includes the pad's own capacitance (the view's 2.03 pF, as OpenSTA counts it). The grid point agrees to the last printed digit. Between grid points the gap is the linear interpolation of the table.

| Table | Slew, load | View | ngspice | Gap |
|---|---|---|---|---|
| `cell_fall` | 0.5 ns, 15.6 pF | 5.7041 ns | 5.7041 ns | 0.00 % |
| `fall_transition` | 0.5 ns, 15.6 pF | 2.4645 ns | 2.4645 ns | 0.00 % |
| `cell_fall` | 1.0 ns, 3.2 pF | 4.3109 ns | 4.3452 ns | -0.79 % |
| `cell_rise` | 1.0 ns, 3.2 pF | 3.8199 ns | 3.8933 ns | -1.89 % |
| `fall_transition` | 1.0 ns, 3.2 pF | 1.0853 ns | 1.0914 ns | -0.56 % |
| `rise_transition` | 1.0 ns, 3.2 pF | 1.3944 ns | 1.4112 ns | -1.19 % |

Where signoff's decks gave 1243 ps for the fall slew between points, ours give 1091 ps at the same index with the pin counted in it. `.ci/run` repeats this check on the view it builds.

## CI on the extracted netlist (ci-8core-5, ci-2core-3)

Both runs were made at 90424e1, whose reduction still merged fingers at their mean junctions (reduce-check-1). Both ended with `SIGNOFF OPEN`: `rebuilt` 1 of 1, `liberty` 7 of 7, `logic` 3 of 3, `faults` 2 of 2, and `arcs` 6 of 9 (1417 s in both) with the three items of signoff-arcs-3 open under their `tool:` row. `.ci/run` exits 0. `cargo test` ran 340 tests with no failure.

| signoff `arcs` item | Table | ngspice | Gap |
|---|---|---|---|
| rise delay, 0.5 ns, 8 pF | 4572 ps | 4758 ps | -3.9 % |
| rise slew, 0.5 ns, 8 pF | 1536 ps | 1583 ps | -3.0 % |
| rise delay between, 0.255 ns, 11.8 pF | 4822 ps | 5016 ps | -3.9 % |
| rise slew between, 0.255 ns, 11.8 pF | 1732 ps | 1797 to 1798 ps | -3.7 % |
| fall delay, 0.5 ns, 15.6 pF | 5705 ps | 5918 to 5963 ps | -3.6 % |
| fall slew, 0.5 ns, 15.6 pF | 2465 ps | 2708 to 2711 ps | -9.0 %, open |
| fall delay between, 1.0 ns, 3.2 pF | 4312 ps | 4692 to 4735 ps | -8.1 %, open |
| fall slew between, 1.0 ns, 3.2 pF | 1086 ps | 1243 ps | -12.6 %, open |
| `OUT` capacitance | 45.96 fF | 45.89 to 46.23 fF | |

Every item sits below ngspice by about the 2.03 pF that signoff's decks add outside the pad.

ci-8core-6, at 4a24612 with the reduction that merges identical fingers only, gave the same verdict with the same three items open (fall slew at 15.6 pF 2465 against 2709 ps, and between points fall delay 4311 against 4695 ps and fall slew 1085 against 1245 ps). `arcs` took 1509 s, `logic` 169 s and `faults` 153 s. The kit median, timed path and point check repeated kit-median-5, timed-path-5 and point-check-2 to within 0.02 percent. The view it built differs from the committed sample by at most 0.019 percent in any table entry, with the same capacitances, which signoff's `rebuilt` accepted.

| Part | ci-8core-5 | ci-2core-3 | ci-8core-6 | ci-2core-4 |
|---|---|---|---|---|
| build, with every crate fetched from the registry | 37 s | 121 s | 57 s | 137 s |
| Magic extraction beside `cargo test` | 191 s | 262 s | 265 s | 287 s |
| characterisation of the kit point on the extracted netlist | 243 s | 483 s | 313 s | 650 s |
| our checks (kit median, timed path, point check, Liberty verbs, Yosys, SDF) | 275 s | 272 s | 327 s | 320 s |
| signoff (`logic`, `arcs`, `faults`) | 1531 s (131, 1417, 113) | 1729 s (113, 1417, 311) | 1663 s (169, 1509, 153) | 1789 s (179, 1507, 281) |
| whole `.ci/run` | 37 min 57 s | 47 min 47 s | 43 min 45 s | 53 min 3 s |

The last two ran partly side by side, so their times are on the high side. All four stay under the 60-minute limit. On 8 cores CI is within the 45-minute aim, on 2 cores over it. Merging identical fingers only made the characterisation about 30 percent longer than merging every parallel finger.

signoff's `arcs` ran its batches one after another on one core, about 10 minutes a batch of six transients on the extracted netlist (signoff-arcs-3), against 376 s for the whole check on the schematic (ci-8core-4). It sets the CI time.

## Quick run on the schematic netlist (schematic-1)

The plain schematic, characterised at the same index as the extracted kit point (`PAD` 0.610 pF, `OUT` 0.0112 pF), against the kit with the 25 percent bound for plain netlists. Three of the four medians miss it, as the README warns.

| Table | Median | Worst | Bound |
|---|---|---|---|
| `cell_rise` | 27.85 % | 30.43 % | 25 % |
| `cell_fall` | 27.81 % | 31.51 % | 25 % |
| `rise_transition` | 34.06 % | 34.97 % | 25 % |
| `fall_transition` | 17.84 % | 21.45 % | 25 % |

## Kit median on the plain schematic netlist (kit-median-3)

Our `OUT` to `PAD` tables (DM = 110, SLOW = 0) against the kit's tt tables of the same arc and `when`, over our 12 entries, all inside the kit's index range. The kit table is interpolated bilinearly at our index points.

| Table | Median | Worst | Worst at (slew, load) | Bound |
|---|---|---|---|---|
| `cell_rise` | 27.85 % | 32.74 % | 0.01 ns, 1.6 pF | 50 % |
| `cell_fall` | 27.60 % | 33.47 % | 0.01 ns, 1.6 pF | 50 % |
| `rise_transition` | 34.28 % | 38.00 % | 0.01 ns, 1.6 pF | 50 % |
| `fall_transition` | 17.67 % | 20.70 % | 1.5 ns, 4 pF | 50 % |

These figures were made on the plain schematic netlist before the kit point moved to the extracted one. Three medians missed the bound of 25 percent for plain netlists, and the class then carried a wider bound of 50 percent. Our pin capacitances from ci-sample-3 were 0.0112 pF on `OUT` and 0.611 pF on `PAD`, against the kit's 0.0368 pF and 1.117 pF.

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

signoff-2, on the view of the earlier deck time steps, chose the same nine points and passed with gaps within 0.2 percent of these. The fall items between points sit at the 5 percent bound. Most of that is the 0.61 pF that signoff's decks add on top of the index (see the load convention above), and the rest is linear interpolation between 1.6 and 4 pF. The margin was then listed as `ark:tool:pad_load_convention`. On the extracted netlist the same convention moves three items past the bound, and the row became the `tool:` row under `gpiov2:arcs` (see signoff on the extracted view above).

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
