# Kit comparison

Every cell is held against its nearest kit cell, as the cell table names it, on one ngspice bench. Both cells are simulated from the netlists that `signoff extract` writes (`build/extracted/CELL.spice`), so both carry the same extraction, and the kit's own Liberty is not used. The bench is four decks in `benches/compare/`, filled in and run by `atchain/compare.py`:

| Deck | Copies | What it gives |
|---|---|---|
| `clock.sp` | 4 | CLK to Q on both edges, supply energy with Q held low and held high, CLK and D charge |
| `reset.sp` | 3 | RESET_B to Q with CLK held low and with CLK held high, RESET_B charge |
| `states.sp` | 4 | the node voltages of the four leakage states |
| `leakage.sp` | 4 | the operating point of each state, started from those voltages |

The cell is placed in a wrapper subcircuit that connects its ports by name, because the kit orders them differently (sg13g2_dfrbpq_1 is `Q CLK D RESET_B VDD VSS`, at_dffr_1 is `CLK D RESET_B Q VDD VSS`). Inputs that the bench does not drive are tied to the levels under which the cell loads D. A kit cell that lacks one of our driven pins, or has a pin that our cell lacks, stops the bench with its name, as does a nearest cell that the kit's `sg13g2_stdcell` does not hold.

## Conditions

| Condition | Value |
|---|---|
| CLK, D and RESET_B slew | 18.6 ps from 20% to 80%, a straight ramp of slew / 0.6 |
| Load on Q | 6 fF |
| Clock | 4 ns period, rising edges at 2, 6, 10 ... 26 ns |
| RESET_B | asserted for the DC solution, released at 0.5 ns, and in `reset.sp` asserted again at 6 ns |
| D in the CLK to Q copy | toggles every other cycle, 1 ns ahead of the clock edge |
| Models | the kit's `cornerMOSlv.lib`, sections as in the characterisation note, with seed 1 |
| Largest time step | 10 ps in `clock.sp` and `reset.sp` |

The slew and the load are options (`--slew`, `--load`), which the cross-checks use. A slew above 0.3 ns is refused, because a data ramp must end before the clock edge that follows it.

## Figures

Every ratio is ours over the kit's.

| Figure | Unit | Definition |
|---|---|---|
| `clk_q_rise`, `clk_q_fall` | ps | CLK at 50% to Q at 50%, at the second rising and the second falling edge of Q (18 and 26 ns) |
| `reset_q` | ps | RESET_B at 50% to Q at 50% as Q falls, the greater of CLK held low and CLK held high |
| `energy` | fJ | energy drawn from the cell's VDD per clock cycle with Q steady, averaged over the four cycles from 9 to 25 ns. It is the mean of a copy with D and Q held low and one with D and Q held high |
| `clk_cap` | fF | charge drawn from the CLK source over one edge's window, over VDD, with D and Q low. The greater of the rising and falling edges |
| `d_cap` | fF | the same for D, with CLK low |
| `reset_cap` | fF | the same for RESET_B over a release and an assertion, with CLK, D and Q low |
| `leakage` | nW | the mean VDD power of four operating points: CLK low and CLK high, each with D and Q low and with D and Q high, and RESET_B released |

The pin capacitance follows the definition of the characterisation note, so our figures agree with our Liberty. The leakage states are set by a transient and solved as operating points from its node voltages (`.nodeset`), because a node that a state leaves floating drifts for microseconds. The two Q-steady energies are printed as well (`energy_q_low_fj` and `energy_q_high_fj` under `signoff`), and so are both clock levels of RESET_B to Q (`reset_q_clk_low_ps` and `reset_q_clk_high_ps`).

In `reset.sp` two copies load a 1 at the clock edge of 2 ns with D high, and one of them takes CLK low again at 4 ns. RESET_B falls at 6 ns in both, and `reset_q` is the slower of the two, because which clock level is slower depends on the cell, the corner and the slew (the characterisation note). D stays high, equal to Q. The Liberty takes the slowest of four side states, D low as well, so the bench's figure is not the Liberty's `cell_fall`. For at_dffr_1 at typ_1p20V_25C, 18.6 ps and 1 fF, the typical Liberty holds 356.1 ps, the side state with CLK and D low, where the bench at 1 fF gives 341.7 ps (the cross-checks below).

The third copy of `reset.sp` starts with RESET_B asserted and Q low, and RESET_B is released at 2 ns and asserted again at 4 ns, with CLK and D low. Its edges fall on the other copies' clock edges, and RESET_B to Q came out the same to ngspice's last printed digit when each of the four reset decks of commit 7e50551 was run again without this copy. The control pin, its asserted level and the value it forces come from the cell table, so the deck also serves a cell with an active-high clear, or with a preset, where Q is timed as it rises.

Before it takes a figure, the bench requires Q to be within 2% of its rail ahead of each measured edge and at the end, and within 10% of its rail wherever it is held. A failed or garbled measure, an ngspice error or crash, a missing netlist and a figure that is not positive each stop the bench with a message and a non-zero exit.

## Runs

`make compare` runs every drawn cell and its kit cell at both corners, with no more than two ngspice processes at once, and writes `build/compare/CELL.tsv`. It first makes the kit cell's netlist with `signoff extract signoff/atchain.toml sg13g2_dfrbpq_1`. Each run has its own folder, `build/compare/CELL/CORNER/NAME/` with `clock`, `reset`, `states` and `leakage` under it, where a deck can be rerun with `ngspice -b deck.sp`.

The table is the datasheet's input. Its first line is `# written by make compare`, then a header line `corner figure ours kit ratio unit` and one row per corner and figure, tab-separated, in the order of the figures above. Delays have one decimal, energy and capacitance two, leakage three and ratios three, so the file is the same on every run.

`signoff run` runs the same code as the bench `compare` (`--signoff`), once per corner, with signoff's header and our netlist. Its `[[spec]]` rows hold each CLK to Q ratio and the energy ratio of at_dffr_1 to at most 1.0 at both corners. RESET_B to Q and the RESET_B capacitance are printed (`reset_q_ps`, `kit_reset_q_ps` and `reset_q_ratio`, and the same for `reset_cap`), but no `[[spec]]` row holds them.

The times below are the median of three runs of each command under `taskset -c 0,1` at commit 6d159b9, with the views already built.

| Run | Time on 2 cores | Range |
|---|---|---|
| `signoff extract signoff/atchain.toml sg13g2_dfrbpq_1` | 0.9 s | 0.9 to 1.0 s |
| `make compare`, at_dffr_1 and sg13g2_dfrbpq_1 at both corners (12 processes) | 10.4 s | 9.8 to 10.7 s |
| `signoff run signoff/atchain.toml --only spec` | 13.0 s | 11.3 to 15.1 s |

Those runs had no reset deck. `make compare` was then timed on one core (`taskset -c 3`), three runs each, with other jobs on the machine. It took 18 to 19 s at commit 824b226 and 21 to 22 s with the reset deck at commit 7e50551. The four reset decks took 3.7 of the run's 21.0 ngspice CPU-seconds. The two-core times were not measured again.

## Results

From `make compare` at commit 7e50551, on the second drawing of at_dffr_1 (the sizing note gives the first). The rows other than RESET_B's are the same as in `make compare` at commits 6d159b9 and 824b226, which had no reset deck.

| Figure | Corner | at_dffr_1 | sg13g2_dfrbpq_1 | Ratio |
|---|---|---|---|---|
| CLK to Q, Q rising | typ_1p20V_25C | 132.8 ps | 150.3 ps | 0.884 |
| CLK to Q, Q falling | typ_1p20V_25C | 128.0 ps | 160.4 ps | 0.798 |
| RESET_B to Q, Q falling | typ_1p20V_25C | 376.3 ps | 226.4 ps | 1.663 |
| energy per cycle, Q steady | typ_1p20V_25C | 16.93 fJ | 21.91 fJ | 0.773 |
| CLK capacitance | typ_1p20V_25C | 4.59 fF | 3.29 fF | 1.396 |
| D capacitance | typ_1p20V_25C | 6.95 fF | 2.02 fF | 3.445 |
| RESET_B capacitance | typ_1p20V_25C | 3.13 fF | 5.73 fF | 0.547 |
| leakage | typ_1p20V_25C | 0.249 nW | 0.412 nW | 0.603 |
| CLK to Q, Q rising | slow_1p08V_125C | 218.7 ps | 237.0 ps | 0.923 |
| CLK to Q, Q falling | slow_1p08V_125C | 202.5 ps | 256.1 ps | 0.791 |
| RESET_B to Q, Q falling | slow_1p08V_125C | 614.1 ps | 362.9 ps | 1.692 |
| energy per cycle, Q steady | slow_1p08V_125C | 13.79 fJ | 17.72 fJ | 0.778 |
| CLK capacitance | slow_1p08V_125C | 4.49 fF | 3.19 fF | 1.409 |
| D capacitance | slow_1p08V_125C | 6.86 fF | 1.96 fF | 3.498 |
| RESET_B capacitance | slow_1p08V_125C | 3.03 fF | 5.58 fF | 0.543 |
| leakage | slow_1p08V_125C | 1.487 nW | 2.316 nW | 0.642 |

The clock level sets RESET_B to Q differently in the two cells. In the same run at_dffr_1 was slower with CLK low (376.3 ps against 250.3 ps with CLK high at typ_1p20V_25C, 614.1 against 401.4 ps at slow_1p08V_125C), and sg13g2_dfrbpq_1 with CLK high (226.4 against 203.6 ps, and 362.9 against 330.6 ps).

The three `[[spec]]` rows were met at both corners in each of the three `signoff run` runs at commit 6d159b9, and their worst ratios (0.923, 0.798 and 0.778) are those of the table. Design review P2 quotes figures of the first drawing from a bench outside the project. That bench cannot be rerun, so its figures are not compared with ours.

## Cross-checks

| Figure | Second simulation or calculation | Test |
|---|---|---|
| CLK to Q at 18.6 ps and 1 fF, both edges | the typical Liberty's `cell_rise` and `cell_fall` at (0.0186 ns, 0.001 pF), within 2 ps | `test_clk_to_q_against_liberty` |
| energy, typical corner | a hand calculation from the clock nets' capacitance, within 20% | `test_energy_against_hand_calculation` |
| energy, typical corner | the typical Liberty's `internal_power` of CLK, a rising and a falling edge at 18.6 ps with Q held, within 5% | `test_energy_against_liberty` |
| RESET_B to Q at 18.6 ps and 1 fF, CLK held low and held high | the characteriser's `control_sides` copies of the same two side states (D high), run by the test, within 2 ps | `test_reset_q_against_the_characteriser` |
| CLK, D and RESET_B capacitance, typical corner | the typical Liberty's `capacitance` of each pin, from the characteriser's pins deck, within 5% | `test_pin_capacitance_against_liberty` |
| leakage, typical corner | the mean of the typical Liberty's four `leakage_power` states with RESET_B high and D equal to Q, within 5% | `test_leakage_against_liberty` |

The tests print the figures that they compare. At commit 6d159b9, `.venv/bin/python -m pytest -q -rP tests/test_compare.py -k against` gave these on the second drawing:

| Cross-check | Bench at 1 fF | Second figure |
|---|---|---|
| CLK to Q, Q rising | 104.42 ps | 104.32 ps (`cell_rise`) |
| CLK to Q, Q falling | 104.07 ps | 104.08 ps (`cell_fall`) |
| energy | 16.93 fJ | 18.92 fJ (hand calculation) |
| energy | 16.93 fJ | 17.25 fJ (`internal_power`) |

At commit 9f32aca the same command gave these for RESET_B, with the rows above unchanged:

| Cross-check | Bench at 1 fF | Second figure |
|---|---|---|
| RESET_B to Q, CLK held low | 341.65 ps | 341.52 ps (`control_sides` copy) |
| RESET_B to Q, CLK held high | 219.87 ps | 219.81 ps (`control_sides` copy) |
| RESET_B capacitance | 3.134 fF | 3.133 fF (`capacitance`) |

The hand calculation takes the capacitance that the clock inverters charge from VDD once a cycle, times VDD squared:

- the wiring capacitors of `build/extracted/at_dffr_1.spice` that touch clkn or clkp. At each rising edge of clkn or clkp, a capacitor to a quiet net takes one swing, to a net that falls two swings, and to a net that rises none. The coupling between clkn and clkp therefore counts twice for each of them, the one from clkn to CLK twice, and the one from clkp to CLK not at all,
- the gates on clkn and clkp, by width, at the charge over swing of a 1 um device of each type that the test simulates (`tests/cases/compare/devices.sp`),
- the drain junctions of the two clock inverters, each device simulated alone with the same geometry and its channel off.

The gates that CLK drives directly (the CLK inverter, and in at_dffr_1 the slave's n gate and the p device of its feedback) are charged by the clock's driver, not by VDD, so they count in the CLK capacitance and not here.

For the second drawing the same run printed 7.20 fF of wiring, 4.54 fF of gates and 1.40 fF of junctions, whose sum times 1.44 V² is the 18.92 fJ above. Because Q is steady, the load takes no charge, and the cross-check uses the 1 fF run.
