# Characterisation

The Liberty files in `lib/` come from our own ngspice benches on the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's models (`cornerMOSlv.lib`, section `mos_tt` or `mos_ss`) and its OSDI devices. `atchain/characterise/` writes the decks, runs them and writes one Liberty file per corner. The corner list is `CORNERS` in `atchain/characterise/corners.py`, so the fast corner of release 0.3 is one more line there.

| Corner | Section | VDD | Temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |

Units and thresholds are the kit's: ns, pF, pJ and pW, delay at 50% and slew from 20% to 80% with `slew_derate_from_library : 1`. Every input edge is a straight ramp whose 20% to 80% time is the table's slew, so the full ramp lasts slew / 0.6.

## Commands

    make liberty         # build/lib from the committed constraints, checked two copies a point (CI)
    make characterise    # a full search wherever a committed constraint is stale or missing
    make update          # copies build/lib to lib/ and the Verilog models to verilog/

`make liberty` fails at once on a stale constraint and names the cell, table and point. The remedy is `make characterise` and `make update`, and a commit of `lib/` and `verilog/`. Each run prints its ngspice processes, copies and time per cell and corner.

## Benches

A deck holds many copies of the cell, each with its own supply source, input sources and load, so that one ngspice process gives a whole table. A copy is named by its index (`x12`, `clk_12`, `q_12`), and every deck is written into its own run folder under `build/characterise/CELL/CORNER/`, where it can be rerun with `ngspice -b deck.sp`. Every process runs with one thread (`set num_threads=1` beside the kit's `.spiceinit`) and `seed=1`, and no more processes run at once than the machine offers cores. The two corners run side by side.

Every copy starts from a DC solution with RESET_B asserted, which fixes every node, and RESET_B is released at 50 ps. A copy that must hold a one then takes it from a clock pulse at 0.2 ns with D high. No internal node of the cell is named, so the same preparation serves every cell of the table.

| Deck | Copies | What it gives |
|---|---|---|
| `clk_q` | 49, one per slew and load | CLK to Q delay, slew and energy, rise and fall; each copy loads a one at one clock edge and a zero at the next |
| `control_sides` | 12: four levels of CLK and D at three points | the side states that make RESET_B to Q slowest |
| `control_q` | 49 per slowest side state | RESET_B to Q delay, slew and energy, each point from its slowest side state |
| `pins` | 21, one per input and slew | pin capacitance and the energy of an input edge that leaves Q alone |
| `leakage_states`, `leakage` | 12, one per state | leakage of every input state with each stored value that RESET_B allows |
| one per constraint table | 18 in CI | setup, hold, recovery and removal (3 by 3) and the three pulse widths |

The transient's largest step is 10 ps in every deck but the leakage ones. At ngspice's default of 100 ps a copy's output slew into 1 fF read 25% slow, the charge drawn through an 18.6 ps input edge 20% low, and a copy alone in its deck resolved a slow output 10 ps late, because no other copy held the step short.

## Definitions

**Constraints.** A constraint is the least offset at which Q still reaches the right value within its settling window. The window opens at the clock's 50% point. Q must cross 50% towards the right value no later than the cell's own CLK to Q delay at that clock slew and 1 fF (read from the cell's `clk_q` table and interpolated in slew) plus a quarter of that delay at 18.6 ps. It must then stay on that side until 1.5 ns after the copy's last ramp ends, and be within 10% of its rail there. A removal copy must keep Q on its forced side of 50% throughout. A RESET_B pulse is judged the same way against RESET_B to Q. The same definition holds at every corner.

The margin is a fixed share of the fastest delay, not of the delay at the copy's own slew. Two other choices failed on noise:

- With 10% the limit lay where CLK to Q changes by 0.04 ps per ps of offset (D slew 2.5 ns), so a tenth of a picosecond of solver noise moved the value by several picoseconds.
- With 25% of the delay at the copy's own slew, the limit at a 2.5 ns clock lay 170 ps into the latch's metastable tail, where the same copy crossed 3 to 6 ps apart in two decks that differed only in one other copy, and 85 ps apart at a 10 ps and a 5 ps step. No value bracketed there.

Note that a path timed at its setup limit can see a CLK to Q up to a quarter of the fastest delay above the table's.

| Table | Constrained edge | The copy |
|---|---|---|
| setup_rising, rise and fall | D before CLK | holds the old D; D moves, then CLK rises |
| hold_rising, rise and fall | D after CLK | D loads the value, CLK rises, then D moves away |
| recovery_rising | RESET_B release before CLK | D high and RESET_B asserted from the start |
| removal_rising | RESET_B release after CLK | as for recovery; Q must stay low |
| min_pulse_width on CLK, rise | high pulse | both stored values, at 18.6 ps and 96.6 ps edges |
| min_pulse_width on CLK, fall | low pulse | both stored values, at both slews |
| min_pulse_width on RESET_B, fall | low pulse | every level of CLK and D, at both slews |

A pulse width is a scalar, so it is the greatest of its copies' limits. A first version took RESET_B's pulse with CLK low and every pulse at 18.6 ps only, and `signoff run` found both too short: with CLK high a RESET_B pulse must clear the master as well, and signoff takes a scalar pulse at 50 ps edges.

**Energy.** Internal energy is the supply's energy over the window of one input edge, less the cell's mean leakage over the window, and less the load's C V^2 where the supply charged the load (Q rising). The window runs from the start of the edge's ramp to the start of the next edge of the copy, or to the copy's end. An input pin's own energy (`internal_power` of CLK, D and RESET_B) is taken with Q held: CLK with D equal to Q, D with CLK low, and RESET_B with Q already low.

**Capacitance.** The charge drawn from the pin's source over the edge's window, over VDD, at 18.6 ps. `capacitance` is the greater of `rise_capacitance` and `fall_capacitance`. D is measured with CLK low, when the master's transmission gate is open.

**Leakage.** A node that the state leaves floating drifts for microseconds after an edge, so the supply current at the end of a transient is not the leakage (it read up to 4 nW where the operating point gives 0.24 nW). The `leakage_states` transient only sets each state, and the `leakage` deck then solves the operating point of every copy from the node voltages that the transient left (`.nodeset`). `cell_leakage_power` is the mean of the states.

## Constraint check and search

In CI (`make liberty`) each constraint table is one deck with two copies per point and variant: the committed value and one 1 ps tighter. The committed value must pass and the tighter one must fail. A pair that does not bracket stops the build as a stale Liberty, naming the point.

A copy's crossing moves by up to 0.4 ps when another copy of its deck moves by 1 ps (seen at slow_1p08V_125C, hold with D rising at 18.6 ps). Where the limit falls within that noise, the committed value is loose in one deck and fails in the next, and no value brackets. The check therefore gives the committed copy 0.5 ps more than its window and the tighter copy 0.5 ps less. Both copies are still judged against the same limit to within 0.5 ps of crossing time, which at the flattest points measured (0.45 ps of crossing per ps of offset) is about 1 ps of offset.

`make characterise` runs the same check first, and searches only the points whose pair does not bracket, or that have no committed value. The search bisects every open point of a table at once, one copy per point and level, on a 1 ps grid. A range whose ends do not fail and pass is moved, at most three times. A value is written only after the table's check deck has confirmed it. Copies in one deck share the time step, so a value found in the search can miss in the check composition, and the check is then repeated with that point moved by 1 ps, then by a step that doubles until the verdict turns and halves after. The search stops with an error after 1,500 copies in a table or 24 check rounds.

## Cross-checks

| Figure | Second simulation or calculation | Test |
|---|---|---|
| setup, D falling, 18.6 ps | bisection with one copy in a hand-written deck (`tests/cases/characterise/setup_fall.sp`), 1 ps step, within 3 ps | `test_setup_against_bisection` |
| hold, D rising, 18.6 ps | the same (`hold_rise.sp`) | `test_hold_against_bisection` |
| CLK to Q rise energy, 18.6 ps, 1 fF | supply charge of a separate run over 3 ns, less C V^2 and leakage, within 5% | `test_energy_against_supply_charge` |
| CLK rise capacitance | charge over swing of a separate run, within 5% | `test_capacitance_against_charge_over_swing` |
| leakage, all inputs low | an operating point with RESET_B low, within 2% | `test_leakage_against_operating_point` |
| the whole Liberty | characterised from nothing and compared with `lib/`, 1% or 0.5 ps | `test_characterise_without_committed_liberty` |

The hand-written decks use a 5 ps step. Delays, slews, constraints at one point, pin capacitance, leakage and energy are also simulated again by `signoff run` (checks liberty and arcs).

## Run budget

The plan's budget is 10 minutes on 2 cores for ten cells at three corners, about 50 CPU-seconds per cell and corner. The figures below were measured on this machine under `taskset -c 0,1`, on the first drawing of at_dffr_1 except where the second is named.

| Run | Processes | Copies | Time on 2 cores |
|---|---|---|---|
| `make liberty`, at_dffr_1 at both corners (CI) | 30 | 688 | 200 s (372 CPU-seconds) |
| `make liberty`, the second drawing, in the CI run on commit 82ada8d | 30 | 688 | 204 s |
| `make characterise` from no committed Liberty, both corners, run one after the other | 262 | 2,694 | 677 s |
| `python -m atchain.characterise.cost at_dffr_1`, setup_rising rise at typ_1p20V_25C | 2 | 2 and 18 | 0.58 s and 5.67 s |

The cost run compares the table's 18-copy check deck with a deck of its longest point's pair alone, both about 7 ns long. A copy costs 0.32 s, and a process costs nothing that the two runs can tell apart. One corner of at_dffr_1 in CI takes 198 CPU-seconds (typ_1p20V_25C, from the run folders' logs):

| Deck | Copies | CPU-seconds |
|---|---|---|
| `clk_q` | 49 | 48 |
| `control_sides` and `control_q` (two slowest side states) | 12 and 98 | 85 |
| `pins` | 21 | 12 |
| `leakage_states` and `leakage` | 24 | 1 |
| six 3 by 3 constraint tables | 108 | 39 |
| three pulse widths | 32 | 7 |

Projected to the library, the constraints take about 850 points per corner at two copies, 5,100 copies at three corners or 1,630 CPU-seconds, and the pulse widths about 340 more. The arc decks do not shrink with the constraint count, so at 146 CPU-seconds per cell and corner they add about 4,400. That is about 6,400 CPU-seconds, or 53 minutes on 2 cores, against 10. The miss stands in `signoff/pending` as `plan:budget:characterise`. Most of it is the 10 ps step of the delay decks, which simulate 16 to 20 ns for the largest slew and load while most copies are quiet.

A full search from nothing costs 2,694 copies for the two corners, about 25 copies per constraint point. It is run by `make characterise` and by the test that compares it with `lib/`, never in the CI build itself.
