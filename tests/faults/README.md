# Planted faults

Each patch in this folder plants one known bug in the characterisation flow, so that we can see a test catch it. Two target `crates/characterise/tests/hand_calc.rs`, which runs the flow on the linear pad `tests/cases/rc_pad.sp` and compares every table value and pin capacitance with its hand calculation within 1 percent. A caught fault makes that test fail with `hand calculation` in its output. The third targets `crates/characterise/tests/disable_standin.rs`, which times the disable arc on `tests/cases/disable_pad.sp`, whose driver switches off exactly 2 ns after `OE_N` crosses its threshold. The fourth targets the interpolator's tests in `crates/characterise/src/grid.rs`, which compare interpolated entries with hand-computed values.

The patches are applied to a copy of the tree, never to the working tree:

```
rsync -a --exclude /target --exclude /build --exclude /.git ./ /tmp/fault_swap/
cd /tmp/fault_swap && patch -p1 < tests/faults/swap_rise_fall.patch
CARGO_TARGET_DIR=/tmp/fault_swap_target cargo test -p characterise --test hand_calc -- --nocapture
```

Give every copy its own target directory. Cargo names the build of a path package by its place in the workspace, and rsync keeps the old file times, so a target directory shared by two copies can hand one copy the build of the other without recompiling.

| Patch | Bug planted | Failing tests of hand_calc |
|-------|-------------|----------------------------|
| `swap_rise_fall.patch` | rise and fall measures swapped in `templates/combinational.sp` | `delays_are_ln2_rc`, `transitions_are_ln4_rc` |
| `slew_from_input_thresholds.patch` | slew measures at the input thresholds in `crates/characterise/src/decks.rs` | all four tests that read the tables |
| `interpolation_wrong_bracket.patch` | the temperature stencil ignores the grid's last temperature node | `exactly_at_a_node`, `in_the_last_interval_of_temperature`, `extrapolated_on_both_sides_of_temperature` and two stencil tests of `grid` |
| `disable_pin_current.patch` | the disable measure times the current into the `PAD` port in place of the drivers' channel current | `disable_arc_present`, `disable_delays_are_the_line_delay` of `disable_standin` |
| `ageing_sign_flip.patch` | every gate source of the aged netlist written with the opposite sign | both tests of `crates/ageing/tests/device_check.rs`; a signoff `[[fault]]` |
| `ageing_drops_shifts.patch` | every gate source of the aged netlist written as 0 V in place of its shift | `every_transistor_gets_one_gate_source_of_its_shift` and `the_aged_chain_is_slower_on_both_edges` of `crates/ageing/tests/writer_check.rs`; a signoff `[[fault]]` |
| `kit_node_last.patch` | the kit point's processes queue behind the derated nodes' in the worker pool | `the_kit_node_goes_ahead_of_the_derated_nodes` of `point_keys`; it is not a signoff `[[fault]]` |
| `pending_point_check.patch` | the pending check lets a row of the point check stand | `gates_are_refused_however_spelled` of `crates/check/src/pending.rs`; it is not a signoff `[[fault]]` |

## swap_rise_fall.patch

The patch renames the measures of the combinational deck, so `cell_rise` and `rise_transition` are taken on the falling edges and `cell_fall` and `fall_transition` on the rising ones. The flow runs to the end, and all 24 delay and transition values miss their hand calculation. The rise values come out about 150 percent high (pull-down of 250.2 ohm in place of the pull-up of 100.2 ohm) and the fall values about 60 percent low.

## slew_from_input_thresholds.patch

The patch takes both thresholds of each transition measure from `input_threshold_pct_rise` or `input_threshold_pct_fall` (50 percent) in place of the 20 and 80 percent slew thresholds. Trigger and target then fall on the same crossing, so every transition measures exactly 0 s. `characterise_node` refuses the arc because a table holds a non-positive value, and the test fails with "the RC pad gave no tables for the hand calculation". Note that this fault is stopped by the flow's own check on table values, before the 1 percent comparison is reached.

## disable_pin_current.patch

The patch puts a zero-volt source between the deck's `PAD` fixtures and the cell's port and times the disable by that source's current. The pin's current also carries the stand-in's 1.2 pF discharging through the 1 kohm pull resistor, so its tail is about R x (C_load + 1.2 pF) x ln(1000) long. At 2 pF the measure gave 14.8 ns against 2 ns, and at 100 pF the current was still above 0.1 percent of its settled value at the end of every window, so the flow left the arc out. The test fails with "disable arc was left out". `make_disable_pin_current.sh` writes the patch from the current sources and stops if a line it edits is not found exactly once.

## interpolation_wrong_bracket.patch

The patch hands the temperature stencil the grid's temperature list without its last node. A target between the last two nodes is then interpolated from the interval below and extended past its end, and a target at the last node is extrapolated to it. On the curved test entry, 90 C gives 1.92 in place of 2.32 at 1.8 V and 3.3 V, and the tests fail with "against the hand value". `make_interpolation_wrong_bracket.sh` writes the patch and stops if the line it edits is not found exactly once.

## kit_node_last.patch

The patch gives the leading request's processes the last rank in the pool's queue in place of the first. On one worker the derated nodes of the RC pad then run all their capacitances before the kit node's first process starts, and `the_kit_node_goes_ahead_of_the_derated_nodes` fails on the count of derated processes ahead of it. The stop-deck tests of a leading request in `stopped.rs` fail under it too.

## ageing_sign_flip.patch

The patch writes each gate source of `ageing::netlist::aged_netlist` as -dV in place of dV, so that every aged transistor drives more than a fresh one. The device check reads the written source back with its orientation and compares it with the hand calculation, and fails with "against the hand value". `make_ageing_sign_flip.sh` writes the patch and stops if the line it edits is not found exactly once.

## ageing_drops_shifts.patch

The patch writes each gate source of `ageing::netlist::aged_netlist` as 0 V in place of its dV. The sources and inner gates stay, so the netlist looks aged but drives as the fresh one. `writer_check` ages a stand-in chain of two g5v0d10v5 inverters with shifts of 0.12 to 0.24 V and reads every gate source back from the written text, and that test fails with "against its dV". Its transient of the chain into 100 fF fails with "aged delay did not rise", because both delays must rise by at least 3 percent. Unpatched they rose by 14.8 and 6.6 percent, and under the patch they stayed within 0.01 percent of the fresh ones. `make_ageing_drops_shifts.sh` writes the patch and stops if the line it edits is not found exactly once.

## pending_point_check.patch

The patch drops the point check from the gates of `check::pending`, so that a row such as `ark:point_check:OUT-PAD  6.1 percent over the 5 percent bound` passes the pending check. `gates_are_refused_however_spelled` fails on that row (pending-fault-1).
