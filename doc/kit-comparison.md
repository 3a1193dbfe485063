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

In `reset.sp` two copies load a 1 at the clock edge of 2 ns with D high, and one of them takes CLK low again at 4 ns. RESET_B falls at 6 ns in both, and `reset_q` is the slower of the two, because which clock level is slower depends on the cell, the corner and the slew (the characterisation note). D stays high, equal to Q. The Liberty takes the slowest of four side states, D low as well, so the bench's figure is not the Liberty's `cell_fall`. For at_dffr_1 at typ_1p20V_25C, 18.6 ps and 1 fF, the typical Liberty of commit f2df3e8 holds 83.1 ps, which is the side state with CLK and D low, where the bench at 1 fF gives 78.1 ps (the cross-checks below).

The third copy of `reset.sp` starts with RESET_B asserted and Q low, and RESET_B is released at 2 ns and asserted again at 4 ns, with CLK and D low. Its edges fall on the other copies' clock edges, and RESET_B to Q came out the same to ngspice's last printed digit when each of the four reset decks of commit 7e50551 was run again without this copy. The same held for the four reset decks that `make compare` wrote at commit ccbab7e. The control pin, its asserted level and the value it forces come from the cell table, so the deck also serves a cell with an active-high clear, or with a preset, where Q is timed as it rises.

Before it takes a figure, the bench requires Q to be within 2% of its rail ahead of each measured edge and at the end, and within 10% of its rail wherever it is held. A failed or garbled measure, an ngspice error or crash, a missing netlist and a figure that is not positive each stop the bench with a message and a non-zero exit.

## Runs

`make compare` runs every drawn cell and its kit cell at both corners, with no more than two ngspice processes at once, and writes `build/compare/CELL.tsv`. It first makes the kit cell's netlist with `signoff extract signoff/atchain.toml sg13g2_dfrbpq_1`. Each run has its own folder, `build/compare/CELL/CORNER/NAME/` with `clock`, `reset`, `states` and `leakage` under it, where a deck can be rerun with `ngspice -b deck.sp`.

The table is the datasheet's input. Its first line is `# written by make compare`, then a header line `corner figure ours kit ratio unit` and one row per corner and figure, tab-separated, in the order of the figures above. Delays have one decimal, energy and capacitance two, leakage three and ratios three, so the file is the same on every run.

`signoff run` runs the same code as the bench `compare` (`--signoff`), once per corner, with signoff's header and our netlist. Its `[[spec]]` rows hold each CLK to Q ratio and the energy ratio of at_dffr_1 to at most 1.0 at both corners. RESET_B to Q and the RESET_B capacitance are printed (`reset_q_ps`, `kit_reset_q_ps` and `reset_q_ratio`, and the same for `reset_cap`), but no `[[spec]]` row holds them.

The times below are the median of three runs of each command under `taskset -c 4,5` at commit ccbab7e, with the views already built. `build/compare` was removed before each run of `make compare`.

| Run | Time on 2 cores | Range |
|---|---|---|
| `signoff extract signoff/atchain.toml sg13g2_dfrbpq_1` | 0.95 s | 0.92 to 1.20 s |
| `make compare`, at_dffr_1 and sg13g2_dfrbpq_1 at both corners (16 processes) | 11.9 s | 11.7 to 12.0 s |
| `signoff run signoff/atchain.toml --only spec`, with the bench `period` | 27.3 s | 26.7 to 28.2 s |

In the last run of `make compare` the four reset decks took 3.6 of the 20.0 ngspice CPU-seconds, as the `cpu time` lines of the run folders' logs give them.

## Results

From `make compare` at commit ccbab7e, on the 19-site drawing of at_dffr_1.

| Figure | Corner | at_dffr_1 | sg13g2_dfrbpq_1 | Ratio |
|---|---|---|---|---|
| CLK to Q, Q rising | typ_1p20V_25C | 98.0 ps | 150.3 ps | 0.652 |
| CLK to Q, Q falling | typ_1p20V_25C | 120.3 ps | 160.4 ps | 0.750 |
| RESET_B to Q, Q falling | typ_1p20V_25C | 99.0 ps | 226.4 ps | 0.437 |
| energy per cycle, Q steady | typ_1p20V_25C | 8.20 fJ | 21.91 fJ | 0.374 |
| CLK capacitance | typ_1p20V_25C | 6.66 fF | 3.29 fF | 2.024 |
| D capacitance | typ_1p20V_25C | 7.24 fF | 2.02 fF | 3.588 |
| RESET_B capacitance | typ_1p20V_25C | 3.64 fF | 5.73 fF | 0.634 |
| leakage | typ_1p20V_25C | 0.207 nW | 0.412 nW | 0.502 |
| CLK to Q, Q rising | slow_1p08V_125C | 158.0 ps | 237.0 ps | 0.667 |
| CLK to Q, Q falling | slow_1p08V_125C | 190.6 ps | 256.1 ps | 0.744 |
| RESET_B to Q, Q falling | slow_1p08V_125C | 154.1 ps | 362.9 ps | 0.425 |
| energy per cycle, Q steady | slow_1p08V_125C | 6.84 fJ | 17.72 fJ | 0.386 |
| CLK capacitance | slow_1p08V_125C | 6.53 fF | 3.19 fF | 2.047 |
| D capacitance | slow_1p08V_125C | 7.13 fF | 1.96 fF | 3.636 |
| RESET_B capacitance | slow_1p08V_125C | 3.51 fF | 5.58 fF | 0.628 |
| leakage | slow_1p08V_125C | 1.242 nW | 2.316 nW | 0.536 |

The clock level sets RESET_B to Q differently in the two cells. In the same run at_dffr_1 was slower with CLK low (99.0 ps against 94.9 ps with CLK high at typ_1p20V_25C, 154.1 against 148.2 ps at slow_1p08V_125C), and sg13g2_dfrbpq_1 with CLK high (226.4 against 203.6 ps, and 362.9 against 330.6 ps). These are `reset_q_clk_low_ps` and `reset_q_clk_high_ps` under `signoff run`, which gave the same values.

On the second drawing (`make compare` at commit 7e50551) RESET_B to Q was 376.3 and 614.1 ps and the energy 16.93 and 13.79 fJ, with a CLK capacitance of 4.59 and 4.49 fF. In the new drawing the cell's own inverter charges clkn alone, and CLK gates four latch devices besides that inverter, 2.86 um of gate in all (the netlist that `make views` extracted at commit ccbab7e).

The four `[[spec]]` rows, the least period among them (section Least period of a loop), were met at both corners in each of the three `signoff run` runs above. Their worst ratios (0.667, 0.750, 0.386 and 0.780) are those of the tables. Design review P2 quotes figures of the first drawing from a bench outside the project. That bench cannot be rerun, so its figures are not compared with ours.

## Least period of a loop

The bench above times each cell alone, so we also time a loop whose clock period the cell sets. Two copies of the cell share one clock. The first Q drives the second D, and the second Q drives the first D through the kit's sg13g2_inv_1, so from reset the pair counts 00, 10, 11, 01. Each Q is loaded only by the pin that it drives. The loop of sg13g2_dfrbpq_1 is built the same way.

- `make period` (`atchain/period.py`, deck `benches/compare/loop.sp`) runs the loop in ngspice on the extracted netlists, with an 18.6 ps clock slew, for eight rising edges. Both Q are sampled at the start of each rising clock ramp and one period after the last edge. The loop passes when at every sample both Q are within 10% of the swing of the rail that the count expects. The search runs from 100 to 2000 ps on a 2 ps grid, starting at 1000 ps, and ends when a passing and a failing period lie one step apart. A period that passes below one that fails is never taken. The loop energy is the supply energy per cycle over eight cycles at 1000 ps, where the loop must count. Under `signoff run` the same code is the bench `period`, and the row `at_dffr_1_least_period` holds its ratio to at most 1.0.
- `make sta` (`atchain/sta.py`) times the same loop in OpenSTA with each cell's own Liberty (ours from `lib/`, the kit's and the inverter's from the PDK) and 18.6 ps on the clock. It bisects on whole picoseconds for the shortest period at which no setup, hold, pulse-width or period check is violated, and names the check that fails 1 ps below it. The clock port is given the clock's transition as well, because OpenSTA 3.1.0 reads a pulse-width table at the pin's graph slew, which `set_clock_transition` leaves at zero. `signoff run` refused this loop as a `[[spec]]` row at commit a40a147, because such a bench must read the extracted netlist and the loop reads the Liberty alone. `tests/test_least_period.py` holds its period to at most the kit's instead.

From `make period` and `make sta` at commit ccbab7e:

| Figure | Corner | at_dffr_1 | sg13g2_dfrbpq_1 | Ratio |
|---|---|---|---|---|
| least period, extracted loop | typ_1p20V_25C | 262.0 ps | 336.0 ps | 0.780 |
| least period, OpenSTA | typ_1p20V_25C | 243.0 ps | 298.0 ps | 0.815 |
| loop energy per cycle | typ_1p20V_25C | 38.50 fJ | 77.29 fJ | 0.498 |
| least period, extracted loop | slow_1p08V_125C | 418.0 ps | 550.0 ps | 0.760 |
| least period, OpenSTA | slow_1p08V_125C | 392.0 ps | 478.0 ps | 0.820 |
| loop energy per cycle | slow_1p08V_125C | 31.58 fJ | 62.30 fJ | 0.507 |

Every OpenSTA period, ours and the kit's, is set by setup of the first flip-flop's D. `make sta` read the committed Liberty, last written at commit f2df3e8, and `make liberty` was not run for this note. The figures equal those of the at_dffr_1 datasheet. `make period` took 19.0 s (18.5 to 22.6 s) and `make sta` 0.9 s (0.8 to 1.1 s), the median and range of three runs each under `taskset -c 4,5`.

OpenSTA's least period of our loop is shorter than the extracted loop's, by 19 ps at typ_1p20V_25C and 26 ps at slow_1p08V_125C. Our setup is the offset at which CLK to Q is pushed out by a quarter of its delay at 18.6 ps (`constraints.PUSHOUT`, characterisation note, section Definitions), while OpenSTA adds the plain CLK to Q. At the least period every flip-flop captures at its setup, so OpenSTA may promise up to one push-out less than the loop keeps. `tests/test_least_period.py` holds the gap to one push-out, which `.venv/bin/python -m pytest -q -rP tests/test_least_period.py` printed as 23.9 ps at typ_1p20V_25C and 37.9 ps at slow_1p08V_125C at commit ccbab7e. Note that the test reads the committed datasheet, not `build/`.

## Cross-checks

| Figure | Second simulation or calculation | Test |
|---|---|---|
| CLK to Q at 18.6 ps and 1 fF, both edges | the typical Liberty's `cell_rise` and `cell_fall` at (0.0186 ns, 0.001 pF), within 2 ps | `test_clk_to_q_against_liberty` |
| energy, typical corner | a hand calculation from the capacitance that the cell's clock inverter charges, within 20% | `test_energy_against_hand_calculation` |
| energy, typical corner | the typical Liberty's `internal_power` of CLK, a rising and a falling edge at 18.6 ps with Q held, within 5% | `test_energy_against_liberty` |
| RESET_B to Q at 18.6 ps and 1 fF, CLK held low and held high | the characteriser's `control_sides` copies of the same two side states (D high), run by the test, within 2 ps | `test_reset_q_against_the_characteriser` |
| CLK, D and RESET_B capacitance, typical corner | the typical Liberty's `capacitance` of each pin, from the characteriser's pins deck, within 5% | `test_pin_capacitance_against_liberty` |
| leakage, typical corner | the mean of the typical Liberty's four `leakage_power` states with RESET_B high and D equal to Q, within 5% | `test_leakage_against_liberty` |

The tests print the figures that they compare. At commit ccbab7e, `.venv/bin/python -m pytest -q -rP tests/test_compare.py -k against` passed all nine cases and printed these:

| Cross-check | Bench at 1 fF | Second figure |
|---|---|---|
| CLK to Q, Q rising | 74.67 ps | 74.42 ps (`cell_rise`) |
| CLK to Q, Q falling | 95.80 ps | 95.78 ps (`cell_fall`) |
| RESET_B to Q, CLK held low | 78.05 ps | 78.02 ps (`control_sides` copy) |
| RESET_B to Q, CLK held high | 75.19 ps | 75.19 ps (`control_sides` copy) |
| energy | 8.20 fJ | 9.46 fJ (hand calculation) |
| energy | 8.20 fJ | 8.12 fJ (`internal_power`) |
| CLK capacitance | 6.663 fF | 6.663 fF (`capacitance`) |
| D capacitance | 7.239 fF | 7.295 fF (`capacitance`) |
| RESET_B capacitance | 3.636 fF | 3.708 fF (`capacitance`) |

The leakage case prints no figures. The Liberty figures are those of the committed typical Liberty, last written at commit f2df3e8.

The hand calculation takes the capacitance that the cell's own clock inverter charges from VDD once a cycle, times VDD squared. Only clkn counts, because that inverter drives no other net:

- The wiring capacitors of `build/extracted/at_dffr_1.spice` that touch clkn. At each rising edge of clkn, a capacitor to a quiet net takes one swing. A capacitor to CLK takes two, because CLK falls at that edge.
- The gates on clkn (the master's n input gate and the p device of its feedback, the slave's p gate and the n device of its feedback), by width, at the charge over swing of a 1 um device of each type that the test simulates (`tests/cases/compare/devices.sp`).
- The drain junctions of the clock inverter's two devices, each simulated alone with the same geometry and its channel off.

The gates that CLK drives directly (the clock inverter, the master's p input gate and the n device of its feedback, and the slave's n gate and the p device of its feedback) are charged by the clock's driver, not by VDD, so they count in the CLK capacitance and not here.

The same run printed 2.70 fF of wiring, 2.92 fF of gates and 0.95 fF of junctions, whose sum times 1.44 V² is the 9.46 fJ above, 15% over the bench. Because Q is steady, the load takes no charge, and the cross-check uses the 1 fF run.
