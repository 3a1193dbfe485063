# Characterisation

The Liberty files in `lib/` come from our own ngspice benches on the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's models (`cornerMOSlv.lib`, section `mos_tt` or `mos_ss`) and its OSDI devices. `atchain/characterise/` writes the decks, runs them and writes one Liberty file per corner. The corner list is `CORNERS` in `atchain/characterise/corners.py`, so the fast corner of release 0.3 is one more line there.

| Corner | Section | VDD | Temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |

Units and thresholds are the kit's: ns, pF, pJ and pW, delay at 50% and slew from 20% to 80% with `slew_derate_from_library : 1`. Every input edge is a straight ramp whose 20% to 80% time is the table's slew, so the full ramp lasts slew / 0.6.

## Commands

    make liberty         # build/lib from the committed constraints, checked two copies a point (CI)
    make characterise    # lib/ with a full search wherever a committed constraint is stale or missing
    make update          # checks lib/ again, then copies build/lib to lib/ and the Verilog models to verilog/
    python -m atchain.characterise.cost summary build/characterise    # CPU-seconds of every run folder

`make liberty` checks every constraint of every table and cell before it stops, and then names each stale point with its cell, table, slews and corner. The remedy is `make characterise` and `make update`, and a commit of `lib/` and `verilog/`. The first line of each Liberty file names the command that wrote it and where its constraints come from, so a file that `make characterise` wrote and `make update` did not check again differs from the build in that line. Each run prints its ngspice processes, copies, CPU-seconds and time per cell and corner, and `make liberty` ends with the cost summary of its run folders, per deck.

## Benches

A deck holds copies of the cell, each with its own supply source, input sources and load. A copy is named by its index (`x12`, `clk_12`, `q_12`), and every deck is written into its own run folder under `build/characterise/CELL/CORNER/`, where it can be rerun with `ngspice -b deck.sp`. Every process runs with one thread (`set num_threads=1` beside the kit's `.spiceinit`) and `seed=1`, and no more processes run at once than the machine offers cores. The two corners run side by side. Each run empties the cell's corner folder first, so that the cost summary counts that run alone.

Every copy starts from a DC solution with RESET_B asserted, which fixes every node, and RESET_B is released at 50 ps. A copy that must hold a one then takes it from a clock pulse at 0.2 ns with D high. No internal node of the cell is named, so the same preparation serves every cell of the table.

The delay decks are split by input slew and by load, so that a deck lasts only as long as its own ramp and its heaviest load need. The loads fall into three groups: 1, 23.4 and 39 fF at a 10 ps step, and 64.8 and 108 fF, and 180 and 300 fF, each at a 20 ps step, because those loads drive output edges of 0.2 ns or longer (the transition tables of `lib/`).

| Deck | Decks and copies | What it gives |
|---|---|---|
| `clk_q` | one per slew and load group, 21 decks and 49 copies | CLK to Q delay, slew and energy, rise and fall; each copy loads a one at one clock edge and a zero at the next |
| `control_sides` | one per slew, the four levels of CLK and D at 1 fF (28 copies) | RESET_B to Q at 1 fF, and the slowest side state of each slew |
| `control_q` | one per slew and load group, 21 decks | RESET_B to Q at the other loads from each slew's slowest side state, and each side state within 15% of it at 300 fF |
| `control_extra` | only where such a side state is the slower one at 300 fF | that side state's whole row |
| `pins` | one per slew, one copy per input (7 decks, 21 copies) | pin capacitance and the energy of an input edge that leaves Q alone |
| `leakage_states`, `leakage` | 12 copies each, one per state | leakage of every input state with each stored value that RESET_B allows |
| one per constraint point | 54 decks of two copies, and 9 pulse-width decks of 4, 4 and 8 copies (2, 2 and 4 at a point whose value is its floor) | setup, hold, recovery and removal (3 by 3) and the three pulse widths (3 points each) |

RESET_B to Q depends on the levels of CLK and D that the RESET_B edge meets, and at_dffr_1's slowest side state changes along the table: CLK low is slower at fast RESET_B edges and CLK high at slow ones. Each row of the table (one RESET_B slew) is therefore taken from its own slowest side state at 1 fF. A side state that comes within 15% of it there is simulated again at 300 fF, the other end of the row, and where it turns out the slower one, its whole row is simulated and each point takes the slower of the two. A RESET_B copy waits for Q to settle from the later of the ramp's end and the row's delay at 1 fF. The side decks, which run before any delay is known, allow 1 ns, because at slow_1p08V_125C RESET_B to Q at 18.6 ps and 1 fF is 0.58 ns (`lib/atchain_slow_1p08V_125C.lib`), longer than an unloaded output takes to settle.

`tests/test_decks.py` compares each kind of deck with a deck that holds one of its copies alone, at 18.6 ps and 1 fF, at 2.507 ns and 1 fF and at 18.6 ps and 300 fF, at typ_1p20V_25C. The copy alone runs at 10 ps, or at the deck's own step where that is finer, so the comparison covers the 20 ps step of the heavy loads as well. Delays and slews must agree within 0.5 ps or 1%, and energy and capacitance within 1%. With the step of 180 and 300 fF set to 40 ps in `LOAD_GROUPS`, in a copy of commit 5f604ac, `pytest tests/test_decks.py` failed at 18.6 ps and 300 fF in both decks: the falling edge's energy in `clk_q` came out 1.4% from the copy alone, and RESET_B to Q in `control_q` 1.0% (1,109.7 against 1,098.3 ps). The heavy loads therefore keep 20 ps.

On the third drawing of at_dffr_1 (commit f2df3e8) the clock deck at 18.6 ps and 300 fF misses that bound, and the case stands in `tests/test_decks.py` as an expected failure. Its rising edge's energy is 9.25 fJ in the deck and 9.13 fJ in the copy alone at 10 ps, and its falling edge's 9.46 against 9.68 fJ. The deck gives the same figures as the copy alone at the deck's own 20 ps step, so the difference is the step and not the other copies. At 5 ps the copy alone gives 9.27 and 9.77 fJ, so the internal energy at 300 fF, about 2% of the supply's energy there, has not settled to 1% even between 10 and 5 ps. These figures are from one run of each deck outside the test, on the extracted netlist of commit f2df3e8.

The constraint windows are read from the 1 fF decks, which keep the constraint decks' own 10 ps step. At the flattest constraint points the crossing moves 0.05 ps per ps of offset (the sweep of hold on D falling in the section on the constraint check below), so a window that moves by 1 ps moves the value by up to 20 ps. With a 5 ps step for the 1 fF decks (the first group of `LOAD_GROUPS`, in a copy of commit 5f604ac), the command of `make characterise` at typ_1p20V_25C with `--committed` naming an empty folder put setup on D rising at a D slew of 2.507 ns and a clock slew of 18.6 ps at 854 ps, against 866 ps in `lib/`, so the windows keep the 10 ps step.

## Definitions

**Constraints.** A constraint is the least offset at which Q still reaches the right value within its settling window. The window opens at the clock's 50% point. Q must cross 50% towards the right value no later than the cell's own CLK to Q delay at that clock slew and 1 fF (read from the cell's `clk_q` decks and interpolated in slew) plus a quarter of that delay at 18.6 ps. It must then stay on that side until 1.5 ns after the copy's last ramp ends, and be within 10% of its rail there. A removal copy must keep Q on its forced side of 50% throughout. A RESET_B pulse is judged the same way against RESET_B to Q. The same definition holds at every corner. The crossing is timed from the capture edge by a `trig`/`targ` measure, because an absolute time prints to only 0.01 ps.

The margin is a fixed share of the fastest delay, not of the delay at the copy's own slew. At a 2.5 ns clock a quarter of the copy's own delay would put the limit deep in the latch's metastable tail, where the crossing moves with the other copies of the deck and with the time step. A much smaller share would put it at a D slew of 2.5 ns where the crossing hardly moves with the offset, so that solver noise alone would set the value.

Note that a path timed at its setup limit can see a CLK to Q up to a quarter of the fastest delay above the table's.

| Table | Constrained edge | The copy |
|---|---|---|
| setup_rising, rise and fall | D before CLK | holds the old D; D moves, then CLK rises |
| hold_rising, rise and fall | D after CLK | D loads the value, CLK rises, then D moves away |
| recovery_rising | RESET_B release before CLK | D high and RESET_B asserted from the start |
| removal_rising | RESET_B release after CLK | as for recovery; Q must stay low |
| min_pulse_width on CLK, rise | high pulse | both stored values |
| min_pulse_width on CLK, fall | low pulse | both stored values |
| min_pulse_width on RESET_B, fall | low pulse | every level of CLK and D |

A pulse width is a table over the constrained pin's own transition at the three constraint slews, in the form of the kit's Liberty: its template `width_3` has `variable_1 : constrained_pin_transition` alone. Both edges of a pulse have the point's slew, and each point is the greatest of its copies' limits. OpenSTA reads the table at the clock pin's slew, so a fast clock is held to the fast point only. RESET_B's pulse is taken at every level of CLK and D, because with CLK high it must clear the master as well.

A pulse cannot be drawn narrower than its own full ramp, so no point is less than that ramp plus 1 ps:

| Slew | Least pulse width |
|---|---|
| 18.6 ps | 32 ps |
| 0.3 ns | 501 ps |
| 2.507 ns | 4,180 ps |

In `lib/` of commit f2df3e8 every value of at_dffr_1 at 0.3 ns and 2.507 ns is this floor. Before a low CLK pulse the clock stays at its rail for 0.6 ns, and D moves 0.25 ns into that time, after the rising ramp has ended. At a 2.507 ns clock slew hold on D rising is 262 ps at typ_1p20V_25C, so a D edge timed from the 50% point would be loaded by the rising edge and the copy would pass whatever its low pulse.

**Energy.** Internal energy is the supply's energy over the window of one input edge, less the cell's mean leakage over the window, and less what the supply gave the load while Q rose: C VDD times Q's rise within the window. The window runs from the start of the edge's ramp to the start of the next edge of the copy, or to the copy's end. The load's part is taken from Q's own rise rather than as C VDD^2, because a heavy load is still short of its rail when the window ends. At slow_1p08V_125C Q into 300 fF after an 18.6 ps clock edge stood at 1.0735 V at the end of its window (`make liberty` at commit f5f5ba7, deck `clk_q/0.0186ns_0.18pF`), and the missing 0.6% of C VDD^2 is about 2 fJ, some 15% of the internal energy. An input pin's own energy (`internal_power` of CLK, D and RESET_B) is taken with Q held: CLK with D equal to Q, D with CLK low, and RESET_B with Q already low.

**Capacitance.** The charge drawn from the pin's source over the edge's window, over VDD, at 18.6 ps. `capacitance` is the greater of `rise_capacitance` and `fall_capacitance`. D is measured with CLK low, when the master's transmission gate is open.

**Leakage.** A node that the state leaves floating drifts for microseconds after an edge, so the supply current at the end of a transient is not the leakage. The `leakage_states` transient only sets each state, and the `leakage` deck then solves the operating point of every copy from the node voltages that the transient left (`.nodeset`). `cell_leakage_power` is the mean of the states.

## Constraint check and search

Every constraint point has decks of its own, so that its verdict depends on its own copies only. In CI (`make liberty`) the check deck of a point holds two copies per variant: the committed value and one 1 ps tighter. The committed value must pass and the tighter one must fail. A pair that does not bracket makes the build fail as a stale Liberty once every point has been checked.

Copies in one deck share its time step, so a copy's crossing moves a little with the other copies, and a limit that falls within that noise would leave the committed value loose in one run and failing in the next. The check therefore gives the committed copy an allowance past its window and the tighter copy the same allowance short of it. The allowance is 0.5 ps of crossing time, or the pair's own step where that is less: the amount by which the tighter copy crosses later than the committed one in the same deck. Where the tighter copy crosses first, or either copy does not end at its value, the allowance is 0 or 0.5 ps respectively. At a 2.5 ns D or RESET_B slew the crossing moves only 0.05 to 0.09 ps per ps of offset, and a fixed 0.5 ps there let a value up to about 9 ps from its limit bracket (hold on D falling at 2.507 ns and 2.507 ns at typ_1p20V_25C, swept 1 ps at a time from 850 to 875 ps on commit 2d42031, where every value from 856 to 875 ps bracketed). With the allowance cut to the pair's step, a value brackets only within about one step of its limit, so two values that bracket are at most 2 ps apart, and at the steep points no more than 1 ps.

`make characterise` runs the same check first, and searches only the points whose pair does not bracket, or that have no committed value. The search bisects each variant of the point on a 1 ps grid, one copy per variant and level. A range whose ends do not fail and pass is moved, at most three times. A pulse-width variant whose passing bound lies at or below another variant's failing bound, or another's found value, cannot set the point's value and ends there. A pulse-width search starts at the point's floor, and where the floor passes it is the value. A removal copy runs in a deck of its own, in the search and in the check alike. Its limit is the offset at which the master resolves to the other value, and on the third drawing of at_dffr_1 the other copy of a check deck moved that edge by about a picosecond: at typ_1p20V_25C, 18.6 ps and 0.3 ns, each check round found the pair both passing or both failing, and the search gave up after 24 rounds (`make characterise` before commit 159c2e4). A value is written only after the point's check deck has confirmed it, and where it does not, the check is repeated with the value moved by 1 ps, then by a step that doubles until the verdict turns and halves after. The search stops with an error after 400 copies or 24 check rounds of a point.

At a pulse-width point whose value is its floor the check deck holds only the committed copies, because a pulse 1 ps shorter cannot be drawn, and the pair counts as bracketing when they pass. A committed value under the floor is stale without a deck. A pulse width that is still a scalar, the form this characteriser wrote before, is read as missing, so `make liberty` names its three points as having no committed value and `make characterise` searches them.

## Cross-checks

| Figure | Second simulation or calculation | Test |
|---|---|---|
| setup, D falling, 18.6 ps | bisection with one copy in a deck of its own (`tests/cases/characterise/setup_fall.sp`), 1 ps step, within 3 ps | `test_setup_against_bisection` |
| hold, D rising, 18.6 ps | the same (`hold_rise.sp`) | `test_hold_against_bisection` |
| CLK to Q rise energy, 18.6 ps, 1 fF | supply charge of a separate run over 3 ns, less C V^2 and leakage, within 5% | `test_energy_against_supply_charge` |
| leakage, all inputs low | an operating point with RESET_B low, within 2% | `test_leakage_against_operating_point` |
| one constraint of each kind and edge at typ_1p20V_25C | searched from nothing, confirmed in its check deck and compared with `lib/`, within 1 ps | `tests/test_fresh_liberty.py` |
| every kind of delay deck at three table points | the same copy alone in a deck, within 0.5 ps or 1%, energy within 1% | `tests/test_decks.py` |

The decks of `tests/cases/characterise/` use a 5 ps step. Delays, slews, constraints at one point, pin capacitance, leakage and energy are also simulated again by `signoff run` (checks liberty and arcs).

The check itself has two tests on the typical Liberty (`tests/test_check.py`). With setup on D falling at 18.6 ps and 18.6 ps moved 3 ps looser and hold on D rising at 0.3 ns and 18.6 ps moved 3 ps tighter, the check of those two tables names exactly those two points. With hold on D falling at the largest slews moved 4 ps under its committed value, the point's check must fail. Under the fixed 0.5 ps allowance of commit 2d42031 that last case still bracketed.

## Run budget

The plan's budget is 10 minutes on 2 cores for ten cells at three corners, about 50 CPU-seconds per cell and corner. The CPU-seconds below are ngspice's own, as `ngspice.run` records them in each run folder's `deck.log`, summed by `python -m atchain.characterise.cost summary`.

`make liberty` in the CI run on commit f5f5ba7 (a clean clone under `taskset -c 0,1`, see the design review table) took 173 CPU-seconds for at_dffr_1 at both corners, in 230 processes and 630 copies: 84 at typ_1p20V_25C and 89 at slow_1p08V_125C. With the decks of commit 2d42031 the same check took 215 and 219 CPU-seconds (the cost summary at commit 69a3048, which changed no deck). Per deck, from the CI run, each figure rounded to 0.1 CPU-second, so that a column's rows add up to within 0.2 of its total:

| Decks | Processes | Copies | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|---|
| `clk_q` | 21 | 49 | 14.5 | 15.3 |
| `control_sides` | 7 | 28 | 8.3 | 8.4 |
| `control_q` | 21 | 53 | 14.8 | 21.2 |
| `pins` | 7 | 21 | 5.3 | 5.4 |
| `leakage_states` and `leakage` | 2 | 24 | 2.0 | 2.3 |
| six 3 by 3 constraint tables | 54 | 108 | 32.3 | 29.7 |
| three pulse widths | 3 | 32 | 6.8 | 7.1 |
| all | 115 | 315 | 83.9 | 89.2 |

The pulse-width tables replaced the three scalar pulse widths after that run. Each scalar had one deck a corner, with its copies at 18.6 ps and 96.6 ps edges, and each table has a deck for each of its three points. We ran the characteriser of `make liberty` (`python -m atchain.characterise at_dffr_1` with `--out` and `--work` in folders of their own, under `taskset -c 4,5`) twice at commit d792b76, whose characteriser and `lib/` are those of commit 2216309, and twice at commit 59007e6, which holds the tables, and read each run with `python -m atchain.characterise.cost summary`. The CPU-seconds of both runs are given:

| Commit | Decks | Processes a corner | Copies, typ_1p20V_25C and slow_1p08V_125C | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|---|---|
| d792b76 | three scalar pulse widths | 3 | 32 and 32 | 7.1, 7.1 | 7.1, 7.6 |
| 59007e6 | three pulse-width tables | 9 | 32 and 36 | 10.4, 10.0 | 10.5, 12.9 |
| d792b76 | all | 115 | 315 and 315 | 80.4, 78.9 | 79.4, 82.1 |
| 59007e6 | all | 121 | 315 and 319 | 82.2, 86.5 | 82.3, 88.5 |

The copies hardly change, because a point at its floor has no tighter copy. RESET_B's point at 0.3 ns and slow_1p08V_125C is above its floor, so it adds the 4 copies there. The 2.507 ns points cost 1.0 to 2.2 CPU-seconds each, about 4.5 of a corner's 10, because their decks last 11.5 to 15.8 ns around ramps of 4.2 ns. The whole check grew by 5 and 14 CPU-seconds in the two pairs of runs. About 3 to 5 CPU-seconds a corner of that is the pulse widths, and the rest is the spread between runs, which the other decks show as well.

The cost run (`python -m atchain.characterise.cost at_dffr_1`, under `taskset -c 0,1` at commit f5f5ba7) compares the 18 copies of setup_rising_D_rise at typ_1p20V_25C in one deck with its longest pair alone, both 7.1 ns long: 7.79 s against 1.06 s, so 0.42 s a copy. Its figure for a process came out at 0.22 s, and at -0.12 s for hold_rising_D_fall, which is within its noise.

The miss against 50 stands in `signoff/pending` as `plan:budget:characterise`. Much of what is left comes before the first time step. ngspice expands the kit's transistor subcircuit, with its model parameters, for every transistor of every copy, and reads the corner's model library for every deck. The `.option acct` times of six decks of `make liberty` at commit 6ed792a, run again one at a time on one core, give about 0.07 s a copy and 0.1 s a deck for these, so about 34 of the 86 CPU-seconds of a corner are spent before any time step. Grouping copies into fewer decks saves library reads but makes every copy of a deck wait for its longest ramp and load.

The full search of every point from nothing (the command of `make characterise` with `--committed` naming an empty folder, at commit 64fc7d9) took 408 s on two cores with 1,590 ngspice processes, 2,409 copies and 811 CPU-seconds for both corners. It runs only in `make characterise`, and the design review table records how its values compare with `lib/`.

## Projected CI

The plan caps CI at 60 minutes on 2 cores for release 0.3: ten cells at three corners, the chip core as the routed block, and the test chip. The projection below scales the stages measured for at_dffr_1 in the CI run on commit f5f5ba7 (the design review table) by what each cell adds. It is an estimate, and no part of it has run at that size.

- Characterisation is taken per cell and corner as the arc decks of at_dffr_1 (about 50 CPU-seconds, 25 more for a second asynchronous control), 5 CPU-seconds for each 3 by 3 constraint table, and 10 CPU-seconds for the pulse-width tables (15 with two controls). A plain flip-flop has 6 tables, at_dffrs_1 8, at_edffr_1 10, the two scan flip-flops 14 and at_sedffr_1 18. That is about 1,130 CPU-seconds a corner for the library and 3,380 at three corners, and the kit comparison bench adds about 27 CPU-seconds a cell.
- The pin-access report is taken at 12 s a signal pin, at_dffr_1's 49 s over its four pins, for about 49 pins.
- signoff atchain is taken from its check times in the same run: logic and arcs about 16 and 19 s a cell and corner, spec 30 s and abutment 23 s a cell, drc 31 s and a few seconds a cell, and the ``pin_off_track`` fault 108 s, with two ``dffrs_reset_cut`` entries at about 60 s each. The checks ran about two at a time.
- The routed block, the pads and seal ring, and signoff testchip are not built, and their lines are the plan's budgets.

| Stage | Budget | Measured, at_dffr_1 | Projected |
|---|---|---|---|
| Debian packages and venvs | 3 min | 25 s | 0.5 min |
| netlists, rule table, layouts, LEF, extraction | 2 min | 3 s | 1 min |
| characterisation | 10 min | 98 s | 30 min |
| pytest | 2 min | 68 s | 2.5 min |
| pin-access report | 5 min | 48 s | 10 min |
| routed block, the chip core | 10 min | not built | 10 min |
| pads, seal ring and merge | 1 min | not built | 1 min |
| signoff atchain, with its faults | 13 min | 147 s | 16 min |
| signoff testchip, with its faults | 8 min | not built | 8 min |
| total | 54 min | 389 s | 79 min |

The projection passes the cap by about 19 minutes, and characterisation alone by 20 minutes of its own budget. Most of a corner's CPU-seconds scale with its copies and decks, so the next saving must come from fewer of them, for example one copy that measures both the clock arc and the RESET_B arc at a table point, rather than from shorter decks.

