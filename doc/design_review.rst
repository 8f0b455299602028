Design review findings
======================

The plan was reviewed six times. The first review hunted failures in ordinary operation, in limits and errors, and in budgets, and each finding came with a failing case. The second review read the plan and the specification and gave six cases, which nobody had simulated. The four later reviews checked the revised plan, the move of characterisation to the extracted layout, the budgets and limits of the held-out views, ageing and CI on two cores, and the order of the work in CI (the architecture's design review, in the order given there). This file is our record of all six: what failed, how bad it is, what we did about it, and the test or run that covers it today. A finding whose part is not built yet says so and names its row in ``signoff/pending``, and its rule stands here so that the issue that builds it starts from it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The first CI sample (16 nodes, 2 arcs, 3 x 3 tables, own held-out runs, signoff) needs 160 to 170 core-minutes on two cores before installation and signoff's fault copies.
     - serious
     - The CI sample of stage 1 is the kit point alone, with small ranges (loads at most 15.6 pF, slews at most 1.5 ns). The decks of one node are split over the workers. A process walks nodes by ``alter`` and temperature once the walk check agrees with fresh processes.
     - ``.ci/run`` timing and the walk check, both in ``doc/results.md``.
   * - 2
     - The wrong-bracket fault cannot fail the held-out check: a two-node temperature axis or near-linear data hides it.
     - serious
     - The fault must fail a unit test of the interpolator on a strongly curved table whose corners all differ, off the grid in both axes and in the last interval.
     - ``characterise::grid`` tests (``cargo test -p characterise --lib grid``) on a curved entry whose corners all differ, off the grid in both axes and in the last interval, against hand values; the signoff ``[[fault]]`` ``interpolation_wrong_bracket`` (``tests/faults/interpolation_wrong_bracket.patch``) must fail them. The bilinear lookup of the kit-median check has such a test too (``crates/check/tests/median_interp.rs``).
   * - 3
     - The timed path needs ``PAD`` to ``IN``, which stage 1 did not build, so the gate could never run.
     - serious
     - Stage 1 times the path through ``OUT`` and ``PAD`` with a 10 pF load. ``PAD`` to ``IN`` and the longer path come with issue 4. A path that OpenSTA cannot find is a failure.
     - ``ark-derate timed-path`` in CI; ``crates/check/tests/timed_path_sta.rs`` (no-path case); ``ark:feature:timed_path_through_in``.
   * - 4
     - The run cache reused stale results when an included file changed at the same path.
     - serious
     - The run key hashes the deck text, the contents of every file the deck includes (netlist and all model files), other inputs such as an ageing file, ``.spiceinit``, the ngspice version and the tool version.
     - ``run::tests::key_follows_included_contents`` and ``includes_are_followed``.
   * - 5
     - signoff judged aged views on the fresh netlist.
     - serious
     - signoff reads ``build/netlist/{corner}.sp``, one netlist per view, which the characterisation used too.
     - ``signoff/gpiov2.toml``; ``ark-derate age`` writes a corner's aged netlist at ``build/netlist/{corner}.sp``; the aged views come next (``ark:view:tt_080C_1v80_3v30_5y``, ``ark:fault:ageing_drops_shifts``).
   * - 6
     - A 3-point load axis over 1.1 to 551 pF is up to 38 percent off between points.
     - serious
     - CI views keep loads at or below 15.6 pF and use four load points: 2.4, 4.0, 8.0 and 15.6 pF at the kit point, 2.4, 5.0, 8.0 and 15.6 pF at the held-out views. Full-range axes get refined by midpoint runs.
     - signoff's between-point check on each CI view; ``ark-derate point-check`` between load points at both held-out views in CI, with the pad's capacitance in the index, which signoff's decks put outside it; ``ark:feature:index_refinement``.
   * - 6, in CI
     - Held-out tables at 2.4, 6.0, 15.6 pF were 5.9 percent off near 9 pF, hidden by signoff's load convention.
     - serious
     - Loads 2.4, 5.0, 8.0, 15.6 pF (load-sweep-1).
     - Direct points at 9.0 and 10.0 pF at both views.
   * - 7
     - The full default grid is thousands of core-hours.
     - serious
     - Nodes are made on demand from each target's stencil and the cost is printed first.
     - ``ark-derate derate --plan`` prints the stencil's nodes and their cost before any run; ``crates/ark-derate/tests/derate_rc.rs`` builds only the two bracketing nodes of a target and derates a second time from the store with no ngspice run.
   * - 8
     - The three-state disable arc timed the test resistor charging the load; in weak-pull modes the measure never fires.
     - serious
     - The disable measure is built with issue 4 from the rule of the second review, case 5.
     - Not built yet; ``ark:feature:disable_point_check`` and the disable arc rows.
   * - 9
     - Duty weighting gave NaN on idle dummies and MOS capacitors.
     - serious
     - Samples below a floor scaled by W/L count as zero stress, each device accumulates D t, and a non-finite or negative shift stops the run with the device's name.
     - ``ageing::stress`` tests (an idle device and a MOS capacitor give no stress, the floors just below and above, duty 0, garbled samples) and ``ageing::shift`` tests (a bad stress or device figure fails with the device's name).
   * - 10
     - ``HLD_H_N`` was both held high and toggled.
     - serious
     - The main configuration holds ``HLD_H_N`` high in ``bias``. The constraints against it are judged in a second configuration on a subset view.
     - ``config/gpiov2_modes.toml``; the constraint rows ``ark:constraint:*``.
   * - 11
     - The ageing device check compared the total gate shift with each term separately.
     - minor
     - It compares against the total dV, and each term alone with the other A set to 0.
     - ``crates/ageing/tests/device_check.rs`` (``doc/results.md``, device-check-1).
   * - 12
     - A fault that swaps the rise and fall threshold attributes changes nothing, because every kit header has equal values.
     - minor
     - The planted fault reads the input thresholds (50 percent) in place of the slew thresholds (20 and 80 percent).
     - ``tests/faults/slew_from_input_thresholds.patch`` against ``crates/characterise/tests/hand_calc.rs``.
   * - 13
     - One temperature sign per arc and supply is false inside some tables.
     - minor
     - The report splits small and large loads, calls changes under 0.5 percent flat and mixed signs mixed.
     - ``characterise::sense`` tests (halves that move apart make a mixed table, flat just inside the dead band and not just outside); the report beside every derated view and ``ark-derate sense-report``. The kit's ss and ff pairs beside ours are not built yet (``ark:feature:temperature_sense_against_kit``).
   * - 14
     - Subtracting the ``PAD`` capacitance from the first load index can give a negative capacitor at low VDDIO.
     - minor
     - The capacitance is measured at each node with the driver off, and a deck that would get a zero or negative capacitor is refused.
     - ``DeckContext::combinational_point``; the first load of the CI sample is 1.6 pF against 0.61 pF measured.
   * - 15
     - The aged-not-faster check would fail a correct aged ``PAD`` to ``IN`` arc.
     - minor
     - The check covers the output-driver arcs only.
     - Not built yet; ``ark:feature:aged_not_faster``.
   * - 16
     - ``ENABLE_VSWITCH_H`` was planned low, but all 18 kit leakage conditions hold it high.
     - minor
     - The mode table holds it high.
     - ``config/gpiov2_modes.toml``.
   * - 17
     - Age is interpolated in t^n with one n while devices differ.
     - minor
     - The exponent is the nfet_g5v0d10v5 threshold exponent, which dominates the output drive loss.
     - Not built yet (interpolation stage).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 32 26

   * - No.
     - Case
     - Status
     - Rule for the part
     - Covered by
   * - 1
     - With the fault that drops every shift, the aged view and signoff's netlist are both fresh, so ``arcs`` compares fresh with fresh and passes, and aged-not-faster passes on equal delays.
     - not built yet
     - CI fails unless the held-out aged view's ``OUT`` to ``PAD`` delays exceed the fresh view's by at least 5 percent, which its ageing input file is chosen to give. That check is the one named to catch the dropped-shift fault.
     - ``ark:feature:aged_delay_shift_check``
   * - 2
     - A measured drain-current loss already contains the threshold shift, so dV = dVth + dVg counts the shift twice.
     - not built yet
     - The input file's current loss is the total measured loss. The gate shift is the larger of dVth and the shift that gives the measured loss through gm, and the device check compares the simulated current loss with the input file's figure.
     - ``ageing::shift`` tests (the larger term stands in either order, never the sum) and the device check, where the simulated loss lies within 5 percent of the input's figure with both terms given (device-check-1).
   * - 3
     - The grid store reuses aged nodes made from another ageing file or netlist, because nodes are keyed by their point alone.
     - not built yet
     - Each stored node carries the run keys of the batches it was assembled from, and a node whose keys differ from the current ones is rebuilt.
     - Built: ``NodeTables::key`` (``flow::node_key``); ``crates/ark-derate/tests/derate_rc.rs`` rebuilds a node after an input changed at the same path. Since then every point has its own key (``crates/characterise/tests/point_keys.rs``).
   * - 4
     - Derated ``PAD`` to ``IN`` and disable tables are never compared with SPICE, because CI characterises them at the kit point only.
     - not built yet
     - ``PAD`` to ``IN`` and the disable arcs are characterised at the held-out views' nodes too, and each stand-in check fails when it finds no table.
     - Built for the held-out fresh view: ``ark-derate held-out-check`` in CI runs one point of each enable, disable and ``PAD`` to ``IN`` table directly at the view's point against the derated tables (``doc/results.md``, held-out-check-2); its tests (``held_out`` in ``crates/ark-derate``) fail a missing table, a garbled tables file and a difference just past the bound in either sense. The aged view's disable point comes with that view (``ark:view:tt_080C_1v80_3v30_5y``).
   * - 5
     - The disable measure stops the clock when ``PAD`` has moved by a share of the swing, so it adds RC ln(1/(1-p)) of the pull resistor and the load.
     - not built yet
     - The disable delay ends when the current into the cell's ``PAD`` pin has fallen to ``zstate_leak_threshold_pct`` of its value before the disable, with the pull resistor connected. The review of the revised plan (finding 2) replaced the pin's current with the summed channel current of the driver's own transistors.
     - Built: ``crates/characterise/tests/disable_standin.rs`` and the ``[[fault]]`` ``disable_pin_current``; the arc stays out of the views for its kit median (``ark:arc:OE_N/PAD/three_state_disable/...``), and ``ark-derate held-out-check`` runs one point of its derated tables at the held-out fresh view in CI.
   * - 6
     - The planned held-out points lie on nodes of the default grid (the aged one on all four axes), and no gated comparison covers PCHIP along the I/O supply.
     - not built yet
     - Held-out points lie off the default lists on every axis, for example 1.70 V, 3.15 V, 80 C and 5 years, and each release signs them off from the default grid.
     - ``held_out::off_every_list`` refuses a held-out file whose point lies on a node list of the default grid or of its own on an axis it interpolates, or beyond its grid (tested); the fresh view at 1.70/3.15 V interpolates core supply linearly and I/O supply by PCHIP over three nodes, and signoff judges it as a corner in CI. The aged view is not built yet (``ark:feature:held_out_off_default_grid``).

Review of the revised plan
--------------------------

The plan was revised after stage 1 and the second review (held-out points off the default lists, grid-store keys, a new disable measure, the larger of the two ageing terms, the mixed-process corners). One reviewer hunted failures across the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 12 nodes of the held-out fresh view share netlist, corner and age, so one batch per grid put them in one single-threaded process of about 56 core-minutes, and the batch key covered every node in it: a second target sharing 12 of 16 nodes reran all 16, and a cut-off batch restarted from zero.
     - serious
     - A batch is one arc kind at one node, or a share of its points, keyed by its own deck and files. Walking nodes would save only the 14 s set-up.
     - Built per node and arc kind: ``Runner::run`` in ``crates/characterise/src/flow.rs`` splits a node's points over the workers; ``run::tests::key_follows_included_contents``. A key per point and one pool over all workers replaced it: ``Runner::point_key`` and ``run::run_points``, tested in ``crates/characterise/tests/point_keys.rs``.
   * - 2
     - With the driver already off, the current into the ``PAD`` pin is the pad's own capacitance discharging through the pull resistor, which needs 9.5 ns more at 0.61 pF, 1.6 pF and 1 kohm, so the table rose and fell across the loads where the kit's is flat at 2.3 ns; the direct-run check used the same measure and would agree.
     - serious
     - Time the summed channel current of the output driver's own transistors, and check the measure on a stand-in cell with a known switch, an internal capacitor and the pull resistor.
     - ``crates/characterise/tests/disable_standin.rs`` (the switch time within 1 percent at 2, 10 and 100 pF); the ``[[fault]]`` ``disable_pin_current`` must fail it; ``cargo test -p spice drivers``.
   * - 3
     - A CI node carries 12 driver points and 2 input points, about 500 s at 40 s a driver point, not 280 s; 12 fresh nodes alone took 100 core-minutes, and signoff on the added views was left out: about 46 minutes on 8 cores and 81 or more on 2.
     - serious
     - The held-out views split the axes (fresh at 100 C 1.70/3.15 V over 6 nodes, aged at 80 C 1.80/3.30 V 5 years over 4, one shared); every point is priced at its measured cost with signoff included; CI prints its own wall time and core count; a 2-core run over 60 minutes stands as ``ark:budget:ci_two_cores``.
     - ``.ci/run`` prints its wall time and core count; the CI runs in ``doc/results.md``; ``ark:budget:ci_two_cores``. The held-out fresh view is built and its nodes priced from held-out-1 (``doc/results.md``); the aged view is not built yet (``ark:view:tt_080C_1v80_3v30_5y``).
   * - 4
     - Once the held-out views were signed off, CI still wrote the kit-point view and gated on it, but signoff no longer read it, and our own OpenSTA read judged again what signoff judges.
     - serious
     - Every view CI writes is a ``[[corner]]`` of the one configuration; our own OpenSTA read covers only files that signoff does not judge (outputs of the ``lib`` verbs, SDF, SPEF).
     - ``signoff/gpiov2.toml`` (the kit point is a ``[[corner]]``, generated by ``ark-derate signoff-config``); ``ark-derate sta-read`` in ``.ci/run`` reads only what the verbs write and the committed sample. The held-out fresh view is the second ``[[corner]]``; OpenSTA in ``.ci/run`` does not read it. The aged corner is not built yet (``ark:view:tt_080C_1v80_3v30_5y``).
   * - 5
     - A report that subtracts the hot node from the cold one calls every rise a fall, and nothing in CI would notice: CI builds no ss or ff pair, and the kit comparison only lists disagreements.
     - serious
     - CI runs ``OUT`` to ``PAD`` directly at one load at 1.80/3.30 V, 65 and 100 C, outside the grid store, and fails unless the report's sign matches; a unit test covers a table whose halves move in opposite directions, with the nodes in both orders.
     - ``ark-derate sense-check`` in CI on the node pair of ``[view.sense]`` (``tests/cases/held_out.toml``); its comparison's tests (``sense_check``: the other sense fails in both orders, a rise where the direct runs are flat fails) and the report's (``characterise::sense``: the nodes given in either order, halves that move apart).

Review of the move to the extracted layout
------------------------------------------

Characterisation moved from the schematic to a C-only Magic extraction of the kit's layout after a probe put the extraction within 4.9 to 9.0 percent of the kit's delays at tt. One reviewer checked that move against the rest of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - signoff simulates the same netlist as we characterise, so CI scales with the extraction's cost ratio k; 60 minutes needs k at most 1.5, and the first measured k was 3.0, about 120 minutes on 8 cores.
     - serious
     - Merge identical fingers, keep coupling (k = 1.5 measured); the held-out views in CI stay on the schematic netlist, the kit-point view moves to the extracted one, and release runs sign off extracted held-out views.
     - ``ark-derate reduce-check`` (not in CI; ``doc/results.md``, reduce-check runs) and the CI runs there; ``ark:extract:finger_merge`` lists the reduction's one miss; ``ark:release:held_out_extracted``.
   * - 2
     - Device counts, gate widths and port names do not change when a group of driver nfets sits on a ``VSSIO`` piece that the decks never source; the operating point looks normal and signoff agrees, because it simulates the same file.
     - serious
     - The extracted netlist must match the schematic in netgen with the kit's setup, every known difference excused by device and net.
     - ``ark-derate extract`` in CI (the netlist is written only after the match); ``crates/spice/tests/lvs.rs`` (a device on another net, another size, a supply piece left apart and a missing port must fail); ``ark:extract:join:*`` and ``ark:extract:excuse:*``.
   * - 3
     - The 0.5 percent reduction gate equalled the deck's own numerical error, so it could fail an exact reduction and pass an inexact one by chance.
     - serious
     - Only exact reductions, compared at tight numerics (a repeat with the step halved moves under 0.05 percent) at one point of every arc kind and pin capacitance at the CI grid's extreme nodes, within 0.1 percent.
     - ``ark-derate reduce-check`` (not in CI; ``doc/results.md``); its misses stand as ``ark:extract:finger_merge`` and ``ark:extract:tight_numerics``.
   * - 4
     - Moved onto the pad, the swapped rise and fall fault swaps both sides and passes, and the disable and capacitance measures keep no closed-form reference.
     - serious
     - The RC pad, the linear capacitor and the stand-in cell stay independent of any netlist; only the kit-point view, signoff's netlist and the timed path move.
     - ``crates/characterise/tests/hand_calc.rs`` (RC pad and linear capacitor) and ``disable_standin.rs``; the ``[[fault]]`` entries ``swap_rise_fall``, ``slew_from_input_thresholds`` and ``disable_pin_current``.
   * - 5
     - With two load points a CI table's chord over 1.6 to 15.6 pF is near 9 percent off between points, where signoff judges at 5.
     - serious
     - The CI nodes carry 2 slews x 4 loads for ``OUT`` to ``PAD`` and the enable arc. Three load points up to 15.6 pF do not hold 2.2 percent: on the ``PAD`` rise transition, direct runs at 13 loads put linear interpolation between 2.4, 6.0 and 15.6 pF up to 5.30 percent off at the held-out fresh point and 5.89 at the aged one; between 2.4, 5.0, 8.0 and 15.6 pF, 2.11 and 2.31 percent (``doc/results.md``, load-sweep-1).
     - The kit-point view carries 2 slews x 4 loads (``config/ci_sample.toml``) and the held-out views' nodes 2 slews x 4 loads for both arcs (``tests/cases/held_out.toml``); signoff's between-point items judge every view, and ``ark-derate point-check`` runs both arcs between load points at both held-out views in CI.

Review of the budgets and limits
--------------------------------

After the grid store landed, the CI section was priced again from measured runs and four work orders were drafted. One reviewer hunted failures against the budgets and at limits, errors and mode changes.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both disable and ``PAD`` to ``IN`` miss the kit median and stay out of the written views, so a held-out check that fails on a view without the table fails every CI run, and writing the tables to pass it would ship arcs with standing kit errors.
     - serious
     - The direct-run check reads the tables that ``derate`` computes for the held-out point, whether or not the writer puts the arc into the Liberty file; a derate that yields no such table fails. The cause of the two kit misses gets a probe of its own.
     - ``ark-derate held-out-check`` reads ``build/views/<name>.tables.json``, which ``derate`` writes with every derated table whether or not the view holds the arc, and fails on a missing table (CI; ``doc/results.md``, held-out-check-2). The kit misses stand as the ``ark:arc:`` rows of the two arcs.
   * - 2
     - Four extracted ss and ff kit points as CI corners cost about 100 core-minutes and four more signoff corners of about 21 minutes each, 55 to 65 minutes on 8 cores, and on 2 cores one deck would pass signoff's 30-minute ngspice time-out.
     - serious
     - CI keeps the tt kit point as its fixed sample; the ss and ff kit medians come from the inversion study's recorded runs and gate the release of ss and ff views.
     - ``.ci/run`` compares the tt kit point only (``ark-derate compare``); the ss and ff medians are not built yet (``ark:feature:kit_median_ss_ff``).
   * - 3
     - The plan priced today's 2-core run at 50 minutes where 61 min 35 s was measured and left out the two ageing faults' builds; corrected, the aged views reach about 155 minutes on 2 cores, past the 120-minute hard limit.
     - serious
     - Per-point run keys so that no point runs twice and a fault's build reruns only the points its check reads; CI phases side by side; ``trtol=1`` measured at every arc kind before it is taken; the 2-core run under 100 minutes from the held-out fresh view on.
     - ``.ci/run`` runs its direct-run checks beside ``signoff run`` and the held-out nodes beside the tests and Magic, in worker slots shared with the kit point; ``trtol=1`` was measured at every arc kind of the held-out nodes and not taken (``doc/results.md``, trtol-diff-1; taken for the enable and disable arcs in ci-2core-8, where signoff's own decks at the held-out corner then stalled, and dropped again); every deck holds the model library's section instead of a ``.lib`` line (lib-section-1); the point checks run beside signoff at the lowest priority; the stand-in pad tests load an empty model section (stub-models-1); ``ark:budget:ci_two_cores`` carries the 2-core figure, which ci-2core-8 did not bring under 100 minutes. Per-point keys and one pool: ``crates/characterise/tests/point_keys.rs`` and the planted ``tests/faults/keys_by_batch.patch`` (``doc/results.md``, keys-fault-1).
   * - 4
     - A point that stops on 'Timestep too small' at 2 ns of a 50 ns window stops at the same place with 100 and 200 ns windows, because the largest step follows the same path; with a byte-identical netlist the stop repeats on every run, and the other points of the deck are counted as failed.
     - serious
     - A stop is told apart by ngspice's message and retried with the largest step halved, then quartered, stored with the point; points that a stop left unfinished run again in a new process as first attempts.
     - ``crates/characterise/tests/stopped.rs`` (a stop at the first and the last of three points, one that ends the process, one the halved step clears, one on every retry that leaves the table unwritten, ngspice crashing); ``parse_run`` tests in ``crates/spice/tests/measure_log.rs``; the planted ``tests/faults/stop_doubles_window.patch`` fails five of the seven (``doc/results.md``, stop-fault-1). Magic's card order, which made each run a different matrix, is made canonical (``crates/spice/tests/canonical.rs``).
   * - 5
     - A node's arc kinds are split into shares on 8 workers and not on 2, so a grid cut off on an 8-core host and resumed on a 2-core one reruns about 6 finished core-hours; a node shared by two CI views is characterised once for each arc set; a changed ageing input reruns fresh nodes.
     - serious
     - Every point has its own key and is stored as it prints; a batch only groups points for one process; the ageing input reaches a key only through the aged netlist.
     - ``crates/characterise/tests/point_keys.rs``: a store built on 8 workers is reused whole on 2, a run cut off resumes with the points it printed, a node asked for by two arc sets runs each point once, one changed deck line reruns only its points, an input beside the netlist enters no key; the planted ``tests/faults/keys_by_batch.patch`` fails them (``doc/results.md``, keys-fault-1). The aged netlist that is to carry the ageing input is not built yet (``ark:feature:ageing``).

Review of the CI order
----------------------

At the held-out fresh view CI took 48 to 53 minutes on 8 cores, and its critical path was signoff's chain at the kit corner, which waited for the held-out view that it never reads. The plan was changed so that the kit point goes first in the shared worker slots and is signed off in its own configuration as soon as its view is written, and the derated views in a second configuration. One reviewer hunted failures at limits, errors and mode changes and against the budget.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - signoff builds each fault in a fresh copy, where a point's key (which holds its files' paths) reuses nothing, so an ageing fault whose test reads pad points at the aged nodes would re-characterise them: 8,200 to 10,900 s of process time over the copies, 60 to 80 minutes on 8 cores for the configuration that holds it.
     - serious
     - Every fault is caught by a test that simulates at most a stand-in or single devices; the pad-level aged-shift and aged-not-faster checks gate CI on the main build and are each shown once to fail under their patch on a copy, recorded.
     - The four faults of the characterisation each run a stand-in or interpolator test, and ``ageing_sign_flip`` runs the single-device check (``signoff/gpiov2_derated.toml``). The fault that drops every shift is not built yet (``ark:fault:ageing_drops_shifts``), and this rule stands for it.
   * - 2
     - A retry of the kit point waited for its whole round to end, its halved and quartered steps ran one after the other, and a freed slot went to whichever thread woke first, so one stop could add 4 to 6 minutes to the kit branch, or 25 if a derated worker took the slot first.
     - serious
     - One ordered pool: the kit point's processes go ahead of every derated one, a retry is queued as soon as its process ends, ahead of first attempts, and a freed worker takes the first process in the queue; a stopped kit point runs its halved and quartered steps side by side and the halved one stands once it ran; no derated process starts between the kit point's capacitances and its timing points.
     - ``crates/characterise/tests/point_keys.rs`` (``the_kit_node_goes_ahead_of_the_derated_nodes``, on the RC pad) and ``stopped.rs`` (a leading request's retry ahead of queued work, the quartered step when the halved one stops too), the queue's unit tests in ``characterise::pool``; the planted ``tests/faults/kit_node_last.patch`` fails them (``doc/results.md``, kit-last-1).
   * - 3
     - signoff times a cell's decks from all its tables, so the 0.3 percent move of the enable tables in ci-2core-8 moved every deck at the held-out corner, and one of its transients ran into the 30-minute time-out; the aged corner's tables follow every value of the ageing input.
     - serious
     - Each configuration fixes ``step_ns`` about 10 percent above the largest 4 x cell delay plus 5 x transition of its views, and ``signoff-config`` fails when a view exceeds it.
     - ``config/signoff_views.toml`` (42 ns for the kit point, 40 ns for the derated views); ``signoff_config`` tests (a view just past ``step_ns`` fails, the sums of both samples against their largest entries); ``signoff run --only arcs`` of both configurations with and without ``step_ns`` in ``doc/results.md`` (step-arcs-1).
   * - 4
     - ``derate_view`` copied its nodes' netlist to ``build/netlist/{corner}.sp`` after writing the view, and ``age`` is to write the same file, so the last writer decided which pad signoff simulates, and a reader started at the view's rename could find the netlist half-copied.
     - serious
     - A corner netlist has one writer and is complete before the view is written; ``derate`` keeps an equal file and refuses a different one; the netlist, the tables and then the view are each written under a temporary name and renamed.
     - ``characterise::publish`` tests: a reader that looks for the view as fast as it can finds view, tables and netlist whole (it fails when the view is written first, ``doc/results.md``, publish-order-1), a different corner netlist is refused and no view is written, a failed tables write leaves no view.
   * - 5
     - The 8-core sum was 4 to 6 minutes short: ``arcs`` beside a characterisation took 32.5 minutes against 28 alone, and the derated chain alone takes 17 minutes, so CI lands at 51 to 53 minutes at the aged stage.
     - minor
     - The plan is priced with these figures and names the margin and the next lever; signoff's ngspice processes do not take our worker slots, so the characterisation gives up one worker while the kit configuration's run goes on beside it.
     - ``ark-derate run --jobs-after-view`` in ``.ci/run``; the parts of each CI run in ``doc/results.md`` (ci-8core-15).
   * - 6
     - The configuration generator wrote one name and every ``[[rebuilt]]``, so a kit configuration started at 10 minutes would look for the held-out sample's built view at once and fail, and two runs of one name lock each other out.
     - minor
     - Each generated configuration has its own name and only its own corners' ``[[rebuilt]]`` entries.
     - ``signoff_config`` tests: the two committed files share no name, corner or ``[[rebuilt]]`` file, every view that CI writes is a corner of exactly one, and a views file with a corner or sample in two configurations is refused.
   * - 7
     - The held-out fresh view lies on the 100 C node, so a report beside it that fails on a supply pair with one temperature node would fail every CI run.
     - minor
     - The report over a store fails on such a pair, and CI runs it over the CI store; the copy beside a view marks the pair and does not fail.
     - ``characterise::sense`` tests (a store with one temperature fails, the copy beside a view marks it); ``derate`` writes the copy beside the held-out fresh view in CI.
   * - 8
     - Under ``set -e`` a failed check exits ``.ci/run`` while ``ark-derate run`` and a signoff run go on in the background, and ``kill`` of the tool leaves its ngspice children, which share the host with the next run for 20 to 35 minutes.
     - minor
     - Each background branch runs in a process group of its own, which an exit trap ends by its id and waits for; a failed kit point cancels the pool, which ends the derated nodes' ngspice processes, and writes no view.
     - ``.ci/run``; a copy of the project made to fail after the kit view, and the process listing after it (``doc/results.md``, fail-after-view-1); ``point_keys.rs`` (``a_failed_kit_node_ends_the_derated_nodes_and_writes_no_view``).

