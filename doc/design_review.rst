Design review findings
======================

Each finding of the plan's design review has a row here with the case that fails without the fix, its severity, the fix, and the test or run in this project that covers it. A finding whose part is not built yet is covered by nothing yet, and its part stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One ngspice process per bisection step needs 15 to 30 minutes of characterisation on 2 cores, against 10.
     - high
     - Table points as instances in one deck, 3 by 3 constraint tables, about 50 CPU-seconds per cell and corner.
     - ``make liberty`` under ``taskset -c 0,1``, see `Characterisation on two cores`_; the projected miss stands as ``plan:budget:characterise``
   * - R2
     - The stage budgets add up to more than 60 minutes of CI.
     - high
     - Re-derived stage budgets, a pytest line, one ORFS run from 0.3, builds that stop at the first failure.
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1``, see `CI time on two cores`_
   * - R3
     - With ``ADDITIONAL_LIBS`` alone the block routes with no timing for our cells.
     - high
     - Liberty passed by corner through ``ADDITIONAL_TYP_LIBS`` and ``ADDITIONAL_SLOW_LIBS``.
     - not built yet (``plan:block``)
   * - R4
     - OpenROAD keeps one access point per pin, so a count read from the database is always one.
     - high
     - The pin-access report counts by exclusion, headless.
     - ``make pin-access``; ``tests/test_pinaccess.py::test_track_count_matches_hand_count`` against the tracks with a Via1 landing inside the pin, counted from the LEF
   * - R5
     - One off-track pin among about 49 leaves the library above 90%, so the report passes with it.
     - high
     - The report fails on any miss not in ``doc/pin-access-misses.tsv``, and separately below 90%.
     - the ``pin_off_track`` fault in ``signoff run signoff/atchain.toml``; ``test_unlisted_miss_fails`` and the two share tests
   * - R6
     - A ring oscillator with no delay hangs Icarus and stops Verilator.
     - high
     - A ring module with a ``#`` delay model, kept out of mutation, run once for a bounded number of clocks.
     - not built yet (``plan:chip:ring-oscillators``)
   * - R7
     - ``signoff extract`` stops the fault build on the LVS mismatch, and a failed build is no catch.
     - medium
     - The fault's build redraws at_dffr_1's GDS and LEF only, with the RESET_B pin and label kept.
     - not built yet (``plan:faults:dffrs_reset_cut``)
   * - R8
     - A typical view with a derate overstates hold margin by about 80 ps a hop on the 120-stage chain.
     - high
     - Every cell characterised at fast_1p32V_m40C by release 0.3.
     - not built yet (``plan:corners:fast_1p32V_m40C``)
   * - R9
     - ``spice/`` has no built copy, so nothing holds it to its generator.
     - low
     - The export writes ``build/spice/`` as well.
     - ``signoff run signoff/atchain.toml``, check rebuilt, item ``spice/*.spice``
   * - S1
     - A state-loss time from the slow corner can be three times too long on a hot ff die.
     - high
     - Measured at ff and 125 C, 1.08 V and 1.32 V, both clock levels and stored values; the shortest is quoted.
     - not built yet (``plan:cells:at_tspcr_1``)
   * - S2
     - One ring loaded by every flip-flop type cannot tell which cell is slow.
     - medium
     - One ring per type and an unloaded reference ring, one enabled at a time.
     - not built yet (``plan:chip:ring-oscillators``)
   * - S3
     - In a plain shift register a dead cell hides every cell before it.
     - medium
     - Each cell's D selectable from a common input, each Q to an output through a kit multiplexer.
     - not built yet (``plan:chip:array``)
   * - S4
     - A full search per constraint point needs 750 to 1,375 CPU-seconds per scan cell and corner.
     - high
     - Start from the committed Liberty value and check it and 1 ps tighter; search in full only where that pair does not bracket.
     - ``make liberty`` checks every committed constraint with two copies; ``test_committed_values_that_bracket`` and ``test_search_from_nothing``
   * - P1
     - The first at_dffr_1 had no access point for CLK or D at 64 of 112 placements (DRT-0073), so a block could not route.
     - high
     - The pin-access report came with the first cell, and at_dffr_1 was redrawn.
     - ``make pin-access`` in CI and ``make pin-access-full``, figures in the pin-access note
   * - P2
     - CLK to Q of at_dffr_1 was 239 and 222 ps against 147 and 157 ps for sg13g2_dfrbpq_1.
     - high
     - A kit comparison ``[[spec]]`` row per cell, and at_dffr_1 resized within 24 sites. The slave's n gate now opens on CLK itself, and the master's NAND and the slave gate are wider (sizing note).
     - The kit comparison bench in ``signoff run`` (check spec, rows ``at_dffr_1_clk_q_rise``, ``at_dffr_1_clk_q_fall`` and ``at_dffr_1_energy``, met at both corners), its cross-checks in ``tests/test_compare.py``, and the drawn variants of the sizing note
   * - C1
     - DRT-0073 stops ``pin_access`` at a pin with no point, which blanks the whole report.
     - high
     - Each pin is asked for alone, DRT-0073 is caught, and the pin is recorded as found nothing.
     - ``test_pin_with_one_point_is_a_miss`` and ``test_pin_with_no_point_is_a_zero_row`` on probe cells, and ``test_judged_probe_fails``
   * - C2
     - OpenROAD sees 112 placements per cell, not 14.
     - high
     - CI covers 28 placements per cell, and ``make pin-access-full`` sweeps all 112.
     - ``make pin-access-full``, recorded in the pin-access note
   * - C3
     - A first run or a stale value costs about 30 copies per constraint point, which passes 60 minutes.
     - high
     - One capture edge per copy; in CI a point that does not bracket fails as a stale Liberty.
     - ``test_pair_missing_the_bracket_by_one_ps`` (both sides); ``make liberty`` in CI
   * - C4
     - Copies in one deck share the time step, so a value found in a full search can miss the check deck.
     - medium
     - Each value is confirmed in the check composition before it is written.
     - ``tests/test_fresh_liberty.py::test_characterise_without_committed_liberty``, which searches at_dffr_1 from nothing and compares with ``lib/``
   * - C5
     - Stub wiring is 30 to 40% of a CLK pin's load, so a loaded ring measures pin and wire together.
     - medium
     - A twin ring per type with stubs that stop short of the pins.
     - not built yet (``plan:chip:ring-oscillators``)

CI time on two cores
--------------------

The plan's budget is 54 minutes for the whole of CI at release 0.3, within a limit of 60. The figures below come from one run of ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of commit 82ada8d beside the shared folders, so that the lock check ran too, with the library at one cell (at_dffr_1 in its second drawing, 24 sites) characterised at two corners and compared with sg13g2_dfrbpq_1. The Debian packages were already installed, so their stage took no time. The run passed in 1,070 s with ``SIGNOFF OPEN``, open on routed only.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget on 2 cores
     - Measured
   * - Debian packages and venvs
     - 3 min
     - 27 s
   * - netlists, rule table, layouts, LEF, extraction
     - 2 min
     - 3 s
   * - characterisation
     - 10 min
     - 215 s for one cell at two corners (``make liberty``), of which 11 s the kit comparison bench
   * - pytest
     - 2 min
     - 606 s, of which about 580 s the full search of C4 (the other tests took 27 s alone)
   * - pin-access report, 28 placements per cell
     - 5 min
     - 63 s
   * - routed block
     - 10 min
     - not built yet
   * - pads, seal ring and merge
     - 1 min
     - not built yet
   * - signoff atchain, with its faults
     - 13 min
     - 155 s, of which the ``pin_off_track`` fault 121 s
   * - signoff testchip
     - 8 min
     - not built yet
   * - total
     - 54 min
     - 1,070 s

The first drawing's runs of the same command took 1,269 s on commit 6d7864e and 1,308 s on 73366ff, and two runs before characterisation, on commit 506f4ad and its parent, took 250 s and 366 s, so the stage figures are good to about a factor of 1.7.

The pytest stage misses its 2 minutes, because the test of C4 searches every constraint of at_dffr_1 at both corners from nothing. It grows with each cell that is characterised, so a later issue must either move it out of every landing or make the search cheaper. Its cost is part of the characterisation miss below.

The pin-access report misses its budget. It took 63 s for the 112 pins and placements of at_dffr_1, which projects to about 13 minutes for the ten cells of the plan (about 49 signal pins), against 5. Most of the time goes to pins whose points lie on one track only (Q of at_dffr_1 at 8 of its 28 placements): proving that no second track exists makes ``pin_access`` try every candidate point with every Via1 before it gives up. The miss stands in ``signoff/pending`` as ``plan:budget:pin-access``. The ``pin_off_track`` fault re-runs the report on at_dffr_1 alone, so its cost does not grow with the library.

Characterisation on two cores
-----------------------------

``taskset -c 0,1 make liberty`` on at_dffr_1 at typ_1p20V_25C and slow_1p08V_125C took 200 s (372 CPU-seconds) in 30 ngspice processes and 688 copies, about 186 CPU-seconds per cell and corner against the plan's 50. One constraint copy costs 0.32 s (``python -m atchain.characterise.cost at_dffr_1`` under the same ``taskset``, a 2-copy and an 18-copy deck). Projected to ten cells at three corners this is about 53 minutes on two cores against 10, of which the constraints of C3 (about 5,100 copies) are 1,630 CPU-seconds and the delay, slew and energy decks about 4,400. The miss stands as ``plan:budget:characterise``. A full search from nothing (``make characterise`` with no ``lib/``) took 677 s for the two corners, and runs in CI only in the test of C4. The breakdown is in the characterisation note. These figures are from the first drawing of at_dffr_1; on the second, ``make liberty`` took 204 s in the CI run above, with the same processes and copies.
