Design review findings
======================

The plan was reviewed twice. The first review hunted failures in ordinary operation, in limits and errors, and in budgets, and each finding came with a failing case. The second review read the plan and the specification and gave six cases, which nobody had simulated. This table is our record of both: what failed, how bad it is, what we did about it, and the test or run that covers it. A finding whose part is not built yet names the stage that will build it, and its rule stands here so that the stage starts from it. Every such case also has a row in ``signoff/pending``.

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
     - Not built yet (interpolation stage); ``ark:fault:interpolation_wrong_bracket``. The bilinear lookup of the kit-median check has such a test now (``crates/check/tests/median_interp.rs``).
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
     - ``signoff/gpiov2.toml``; the aged netlists come with the ageing stage (``ark:fault:ageing_drops_shifts``).
   * - 6
     - A 3-point load axis over 1.1 to 551 pF is up to 38 percent off between points.
     - serious
     - CI views keep loads at or below 15.6 pF and use four load points. Full-range axes get refined by midpoint runs.
     - signoff's between-point check on the CI view; ``ark:feature:index_refinement``.
   * - 7
     - The full default grid is thousands of core-hours.
     - serious
     - Nodes are made on demand from each target's stencil and the cost is printed first.
     - Not built yet (grid stage); ``ark:feature:grid_store``.
   * - 8
     - The three-state disable arc timed the test resistor charging the load; in weak-pull modes the measure never fires.
     - serious
     - The disable measure is built with issue 4 from the rule of the second review, case 5.
     - Not built yet; ``ark:feature:disable_point_check`` and the disable arc rows.
   * - 9
     - Duty weighting gave NaN on idle dummies and MOS capacitors.
     - serious
     - Samples below a floor scaled by W/L count as zero stress, each device accumulates D t, and a non-finite or negative shift stops the run with the device's name.
     - Not built yet (ageing stage); ``ark:feature:ageing``.
   * - 10
     - ``HLD_H_N`` was both held high and toggled.
     - serious
     - The main configuration holds ``HLD_H_N`` high in ``bias``. The constraints against it are judged in a second configuration on a subset view.
     - ``config/gpiov2_modes.toml``; the constraint rows ``ark:constraint:*``.
   * - 11
     - The ageing device check compared the total gate shift with each term separately.
     - minor
     - It compares against the total dV, and each term alone with the other A set to 0.
     - Not built yet (ageing stage).
   * - 12
     - A fault that swaps the rise and fall threshold attributes changes nothing, because every kit header has equal values.
     - minor
     - The planted fault reads the input thresholds (50 percent) in place of the slew thresholds (20 and 80 percent).
     - ``tests/faults/slew_from_input_thresholds.patch`` against ``crates/characterise/tests/hand_calc.rs``.
   * - 13
     - One temperature sign per arc and supply is false inside some tables.
     - minor
     - The report splits small and large loads, calls changes under 0.5 percent flat and mixed signs mixed.
     - Not built yet; ``ark:feature:temperature_report``.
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
     - ``ark:feature:ageing_double_count``
   * - 3
     - The grid store reuses aged nodes made from another ageing file or netlist, because nodes are keyed by their point alone.
     - not built yet
     - Each stored node carries the run keys of the batches it was assembled from, and a node whose keys differ from the current ones is rebuilt.
     - ``ark:feature:grid_store_keys``
   * - 4
     - Derated ``PAD`` to ``IN`` and disable tables are never compared with SPICE, because CI characterises them at the kit point only.
     - not built yet
     - ``PAD`` to ``IN`` and the disable arcs are characterised at the held-out views' nodes too, and each stand-in check fails when it finds no table.
     - ``ark:feature:held_out_input_disable``
   * - 5
     - The disable measure stops the clock when ``PAD`` has moved by a share of the swing, so it adds RC ln(1/(1-p)) of the pull resistor and the load.
     - not built yet
     - The disable delay ends when the current into the cell's ``PAD`` pin has fallen to ``zstate_leak_threshold_pct`` of its value before the disable, with the pull resistor connected.
     - ``ark:feature:disable_point_check`` and the disable arc rows
   * - 6
     - The planned held-out points lie on nodes of the default grid (the aged one on all four axes), and no gated comparison covers PCHIP along the I/O supply.
     - not built yet
     - Held-out points lie off the default lists on every axis, for example 1.70 V, 3.15 V, 80 C and 5 years, and each release signs them off from the default grid.
     - ``ark:feature:held_out_off_default_grid``
