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
     - Table points as instances of the cell in decks that each simulate their own slew and load, 3 by 3 constraint tables, about 50 CPU-seconds per cell and corner.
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
     - A kit comparison ``[[spec]]`` row per cell, and at_dffr_1 redrawn in 19 sites with CLK gating both latches directly and no second clock inverter (sizing note).
     - The kit comparison bench in ``signoff run`` (check spec, rows ``at_dffr_1_clk_q_rise``, ``at_dffr_1_clk_q_fall`` and ``at_dffr_1_energy``, met at both corners), its cross-checks in ``tests/test_compare.py``, and the variants of the sizing note, section Results, each a patch that ``doc/sizing/variants.sh`` draws, extracts and runs on the bench again (all four rerun at commit eafd2d8)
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
     - Each value is confirmed in the check composition before it is written. That composition is now the point's own check deck, the same in CI and at the end of a search.
     - ``tests/test_fresh_liberty.py::test_search_from_nothing_lands_on_the_committed_values``, one point of each kind and edge searched from nothing and compared with ``lib/``; the full search of every point from nothing in `Characterisation on two cores`_
   * - C5
     - Stub wiring is 30 to 40% of a CLK pin's load, so a loaded ring measures pin and wire together.
     - medium
     - A twin ring per type with stubs that stop short of the pins.
     - not built yet (``plan:chip:ring-oscillators``)
   * - Q1
     - The test of C4 searched every constraint of at_dffr_1 from nothing, about 580 of pytest's 603 s on 2 cores, and grew with every cell.
     - high
     - The test takes one point of each kind and edge at typ_1p20V_25C; the full search stays in ``make characterise`` and its last run is recorded.
     - ``tests/test_fresh_liberty.py``; the pytest stage in `CI time on two cores`_; the search from nothing in `Characterisation on two cores`_
   * - Q2
     - A loop of at_dffr_1 needs a longer clock period than one of sg13g2_dfrbpq_1, which CLK to Q and clock energy alone do not show.
     - high
     - The least period of a loop, in a transient and in OpenSTA, as a comparison ``[[spec]]`` row per cell. at_dffr_1 redrawn so that no inverter stands between CLK and either latch (sizing note), and each pulse width a table over the pin's own transition, as in the kit's Liberty, where a scalar over two slews could not fall under the 162 ps ramp of the slower one (characterisation note).
     - spec row ``at_dffr_1_least_period`` (bench ``period``), met at both corners in ``signoff run signoff/atchain.toml``; the OpenSTA figure against the kit's and against the extracted loop in ``tests/test_least_period.py`` (the spec row that signoff refuses stands as ``plan:compare:least-period-sta``); every figure beside the kit's in the datasheet
   * - Q3
     - Hold on D falling at D and clock slews of 2.507 ns, moved 4 ps optimistic, still bracketed, and a stale Liberty named only its first stale table.
     - medium
     - The check's allowance is cut to the pair's own crossing step, and ``make liberty`` checks every point of every table, cell and corner before it names the stale ones.
     - ``tests/test_check.py`` (both cases, on the typical Liberty), ``test_allowance_follows_the_pair_step`` and ``test_stale_points_of_every_table_are_named`` in ``tests/test_characterise.py``
   * - Q4
     - The platform reads ``ADDITIONAL_SLOW_LIBS`` only when ``CORNERS`` names the slow corner, so the block's slow timing would leave our cells out.
     - high
     - The block sets ``CORNERS``, and a test fails unless the slow-corner report times our cells.
     - not built yet (``plan:block``)
   * - Q5
     - With no antenna figures in our LEF the block's antenna check cannot see our gates.
     - medium
     - The LEF writer adds ``ANTENNAGATEAREA`` and ``ANTENNADIFFAREA`` from the layout.
     - not built yet (``plan:lef:antenna``)

CI time on two cores
--------------------

The plan's budget is 54 minutes for the whole of CI at release 0.3, within a limit of 60. The figures below come from one run of ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of commit 56cbb87 beside the shared folders, so that the lock check ran too, with the library at one cell (at_dffr_1 in its 19-site drawing) characterised at two corners and compared with sg13g2_dfrbpq_1. The Debian packages were already installed, so their stage took no time. The run passed in 404 s with ``SIGNOFF OPEN``, open on routed only, and pytest gave 640 passed and 1 expected failure. The last column gives the median and range of three runs of the stage's own command at commit f5f5ba7, on the 24-site drawing, each pinned to the same two cores, and of ``make pin-access`` at commit ccbab7e on the 19-site one.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget on 2 cores
     - In the CI run
     - Three runs
   * - Debian packages and venvs
     - 3 min
     - 28 s
     -
   * - netlists, rule table, layouts, LEF, extraction
     - 2 min
     - 3 s
     -
   * - characterisation
     - 10 min
     - 111 s (``make liberty``, with the kit comparison bench, the loop benches and the Verilog and datasheet); the characteriser alone 81 s and 160 CPU-seconds
     - 88 s (87 to 89) for ``python -m atchain.characterise at_dffr_1``, 175 CPU-seconds, at f5f5ba7
   * - pytest
     - 2 min
     - 62 s
     - 70 s (70 to 71) for ``make test`` at f5f5ba7
   * - pin-access report, 28 placements per cell
     - 5 min
     - 46 s
     - 48.6 s (48.5 to 53.7) for ``make pin-access`` at ccbab7e
   * - routed block
     - 10 min
     - not built yet
     -
   * - pads, seal ring and merge
     - 1 min
     - not built yet
     -
   * - signoff atchain, with its faults
     - 13 min
     - 154 s, of which the ``pin_off_track`` fault 105 s
     - 136 s (134 to 166) for ``make signoff`` at f5f5ba7
   * - signoff testchip
     - 8 min
     - not built yet
     -
   * - total
     - 54 min
     - 404 s
     -

The same command took 389 s at commit f5f5ba7 on the 24-site drawing, and 1,057 s at commit 2d42031, before the decks were split and the pin-access report ran its pins through whole.

The characterisation and pin-access stages still miss their budgets for ten cells, and stand in ``signoff/pending`` as ``plan:budget:characterise`` and ``plan:budget:pin-access``. The pin-access report takes about 47 s for at_dffr_1's four pins, about 10 minutes for the plan's ten cells (about 49 signal pins) against 5. Its time is OpenROAD's ``pin_access`` itself. The ``pin_off_track`` fault re-runs the report on at_dffr_1 alone, so its cost does not grow with the library.

The projection of the whole CI at ten cells, three corners, the block and the chip is in the characterisation note, section Projected CI. It comes to about 79 minutes against the cap of 60.

Characterisation on two cores
-----------------------------

``make liberty`` in the CI run above spent 160 CPU-seconds of ngspice on the 19-site at_dffr_1 at typ_1p20V_25C and slow_1p08V_125C (80 and 81, from the run folders' logs), in 260 ngspice processes and 650 copies, against the plan's 50 a cell and corner. On the 24-site drawing, in the CI run at commit f5f5ba7, it spent 173 CPU-seconds in 230 processes and 630 copies. At commit 6d7864e, on the first drawing with one deck per table, ``taskset -c 0,1 make liberty`` took 200 s and 372 CPU-seconds in all, in 30 processes and 688 copies, as the characterisation note of that commit records. The breakdown per deck, and what sets the floor, is in the characterisation note. Projected to ten cells at three corners it is about 30 minutes on two cores against 10, and the miss stands as ``plan:budget:characterise``.

The command of ``make characterise`` with ``--committed`` naming an empty folder, at commit 64fc7d9, both corners side by side under ``taskset -c 4,5``, searched every constraint point from nothing in 408 s, with 1,590 ngspice processes, 2,409 copies and 811 CPU-seconds. At each corner 13 of the 57 values came out other than those in ``lib/``, each by 1 ps but slow_1p08V_125C's hold on D rising at 2.507 ns and 2.507 ns, by 2 ps, all within the band that the check accepts (see the characterisation note, section Constraint check and search). ``lib/`` keeps the values of the search that started from the committed ones. This run is not part of CI.
