<!-- written by make datasheets from the cell table, the Liberty, the LEF, the kit comparison, the loop period tables, the kit's Liberty and LEF and the pin-access reports -->
# at_dffr_1

## Function

D flip-flop, rising edge, asynchronous active-low reset. We compare it with sg13g2_dfrbpq_1, the nearest cell of the kit's sg13g2_stdcell.

| Liberty | Value |
|---|---|
| ff | `IQ, IQN` |
| next_state | `D` |
| clocked_on | `CLK` |
| clear | `!RESET_B` |
| function of Q | `IQ` |

From the cell table and `make liberty` (lib/atchain_typ_1p20V_25C.lib and lib/atchain_slow_1p08V_125C.lib), which agree.

## Pins

| Pin | Direction | Capacitance, typ_1p20V_25C | Capacitance, slow_1p08V_125C |
|---|---|---|---|
| CLK | input | 6.66 fF | 6.53 fF |
| D | input | 7.30 fF | 7.19 fF |
| RESET_B | input | 3.71 fF | 3.56 fF |
| Q | output | - | - |

From `make liberty` (lib/atchain_typ_1p20V_25C.lib and lib/atchain_slow_1p08V_125C.lib). The capacitance is the greater of the rise and fall capacitance, each the charge drawn through an input edge of 18.6 ps divided by VDD.

## Area

| Width | Sites | Height | Area |
|---|---|---|---|
| 9.12 um | 19 | 3.78 um | 34.47 um² |

From `make views` (lef/at_dffr_1.lef), the macro's SIZE in 0.48 um CoreSite sites. The Liberty's area agrees.

## Comparison with sg13g2_dfrbpq_1

| Figure | Corner | at_dffr_1 | sg13g2_dfrbpq_1 | Ratio | Result | From |
|---|---|---|---|---|---|---|
| CLK to Q, Q rising | typ_1p20V_25C | 98.0 ps | 150.3 ps | 0.652 | wins | `make compare` |
| CLK to Q, Q rising | slow_1p08V_125C | 158.0 ps | 237.0 ps | 0.667 | wins | `make compare` |
| CLK to Q, Q falling | typ_1p20V_25C | 120.3 ps | 160.4 ps | 0.750 | wins | `make compare` |
| CLK to Q, Q falling | slow_1p08V_125C | 190.6 ps | 256.1 ps | 0.744 | wins | `make compare` |
| Least clock period of a two-flop loop, extracted | typ_1p20V_25C | 262.0 ps | 336.0 ps | 0.780 | wins | `make period` |
| Least clock period of a two-flop loop, extracted | slow_1p08V_125C | 418.0 ps | 550.0 ps | 0.760 | wins | `make period` |
| Least clock period of a two-flop loop, OpenSTA | typ_1p20V_25C | 243.0 ps, set by setup of the first flip-flop's D | 298.0 ps, set by setup of the first flip-flop's D | 0.815 | wins | `make sta` |
| Least clock period of a two-flop loop, OpenSTA | slow_1p08V_125C | 392.0 ps, set by setup of the first flip-flop's D | 478.0 ps, set by setup of the first flip-flop's D | 0.820 | wins | `make sta` |
| Minimum CLK high pulse | typ_1p20V_25C | 80.0 ps | 92.6 ps | 0.864 | not a win | Liberty of both cells |
| Minimum CLK high pulse | slow_1p08V_125C | 127.0 ps | 143.9 ps | 0.883 | not a win | Liberty of both cells |
| Minimum CLK low pulse | typ_1p20V_25C | 109.0 ps | 131.1 ps | 0.832 | wins | Liberty of both cells |
| Minimum CLK low pulse | slow_1p08V_125C | 174.0 ps | 214.4 ps | 0.812 | wins | Liberty of both cells |
| Minimum RESET_B low pulse | typ_1p20V_25C | 94.0 ps | 111.8 ps | 0.840 | wins | Liberty of both cells |
| Minimum RESET_B low pulse | slow_1p08V_125C | 147.0 ps | 166.3 ps | 0.884 | wins | Liberty of both cells |
| Setup, D rising | typ_1p20V_25C | 84.0 ps | 112.5 ps | 0.747 | wins | Liberty of both cells |
| Setup, D rising | slow_1p08V_125C | 137.0 ps | 190.7 ps | 0.718 | wins | Liberty of both cells |
| Setup, D falling | typ_1p20V_25C | 34.0 ps | 112.5 ps | 0.302 | wins | Liberty of both cells |
| Setup, D falling | slow_1p08V_125C | 55.0 ps | 178.5 ps | 0.308 | wins | Liberty of both cells |
| Hold, D rising | typ_1p20V_25C | -27.0 ps | -58.7 ps | - | - | Liberty of both cells |
| Hold, D rising | slow_1p08V_125C | -37.0 ps | -97.8 ps | - | - | Liberty of both cells |
| Hold, D falling | typ_1p20V_25C | -4.0 ps | -34.2 ps | - | - | Liberty of both cells |
| Hold, D falling | slow_1p08V_125C | -4.0 ps | -48.9 ps | - | - | Liberty of both cells |
| Recovery, RESET_B rising | typ_1p20V_25C | 48.0 ps | 119.8 ps | 0.401 | wins | Liberty of both cells |
| Recovery, RESET_B rising | slow_1p08V_125C | 80.0 ps | 203.0 ps | 0.394 | wins | Liberty of both cells |
| Removal, RESET_B rising | typ_1p20V_25C | -11.0 ps | -100.3 ps | - | - | Liberty of both cells |
| Removal, RESET_B rising | slow_1p08V_125C | -15.0 ps | -166.3 ps | - | - | Liberty of both cells |
| RESET_B to Q, Q falling | typ_1p20V_25C | 99.0 ps | 226.4 ps | 0.437 | wins | `make compare` |
| RESET_B to Q, Q falling | slow_1p08V_125C | 154.1 ps | 362.9 ps | 0.425 | wins | `make compare` |
| CLK capacitance | typ_1p20V_25C | 6.66 fF | 3.29 fF | 2.024 | loses | `make compare` |
| CLK capacitance | slow_1p08V_125C | 6.53 fF | 3.19 fF | 2.047 | loses | `make compare` |
| D capacitance | typ_1p20V_25C | 7.24 fF | 2.02 fF | 3.588 | loses | `make compare` |
| D capacitance | slow_1p08V_125C | 7.13 fF | 1.96 fF | 3.636 | loses | `make compare` |
| RESET_B capacitance | typ_1p20V_25C | 3.64 fF | 5.73 fF | 0.634 | wins | `make compare` |
| RESET_B capacitance | slow_1p08V_125C | 3.51 fF | 5.58 fF | 0.628 | wins | `make compare` |
| Energy per clock cycle, Q steady | typ_1p20V_25C | 8.20 fJ | 21.91 fJ | 0.374 | wins | `make compare` |
| Energy per clock cycle, Q steady | slow_1p08V_125C | 6.84 fJ | 17.72 fJ | 0.386 | wins | `make compare` |
| Energy per clock cycle with the CLK pin's C V^2 | typ_1p20V_25C | 17.79 fJ | 26.65 fJ | 0.668 | wins | `make compare` |
| Energy per clock cycle with the CLK pin's C V^2 | slow_1p08V_125C | 14.46 fJ | 21.44 fJ | 0.674 | wins | `make compare` |
| Energy per cycle of the two-flop loop | typ_1p20V_25C | 38.50 fJ | 77.29 fJ | 0.498 | wins | `make period` |
| Energy per cycle of the two-flop loop | slow_1p08V_125C | 31.58 fJ | 62.30 fJ | 0.507 | wins | `make period` |
| Leakage | typ_1p20V_25C | 0.207 nW | 0.412 nW | 0.502 | wins | `make compare` |
| Leakage | slow_1p08V_125C | 1.242 nW | 2.316 nW | 0.536 | wins | `make compare` |
| Area | both | 34.47 um² | 48.99 um² | 0.704 | wins | `make views`, the kit's LEF |
| Width in sites | both | 19 sites | 27 sites | 0.704 | wins | `make views`, the kit's LEF |

Rows from `make compare` come from one ngspice bench on the extracted netlists of both cells, with a clock slew of 18.6 ps (20% to 80%), a load of 6 fF and a clock period of 4 ns. CLK to Q is taken with D toggling every other cycle. The clock energy is the supply energy per clock cycle with Q steady, the mean of Q held low and Q held high. The row after it adds the CLK capacitance of the same bench times VDD squared, which the clock's driver spends and the supply figure leaves out.

The least clock period is that of a loop of two flip-flops, one Q driving the next D, with a kit inverter closing the loop. `make period` (build/period/at_dffr_1.tsv) finds it in a transient of the extracted netlists and gives the loop's energy per cycle, and `make sta` (build/sta/at_dffr_1.tsv) finds it in OpenSTA with each cell's own Liberty and names the check that sets each period.

Rows from the Liberty of both cells are not from our bench. They are read from our Liberty (`make liberty`, lib/atchain_typ_1p20V_25C.lib and lib/atchain_slow_1p08V_125C.lib) and from the kit's own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib), whose tables do not re-simulate within 5% on our extraction, so these rows compare two characterisations. Setup, hold, recovery and removal are read at 18.6 ps on both the constrained pin and CLK. A pulse width is read at a pin transition of 18.6 ps where it is a table and taken as it stands where it is a scalar.

The area is the SIZE of both macros, ours from `make views` (lef/at_dffr_1.lef) and the kit's from sg13g2_stdcell.lef, in 0.48 um CoreSite sites. The ratio is ours over the kit's, and less is better for every figure, so a row loses where its ratio is above 1.000. Where either value is zero or negative, as a constraint can be, a ratio means nothing, so the ratio and the result are a dash.

The figures that lose to sg13g2_dfrbpq_1:

- CLK capacitance, 2.024 at typ_1p20V_25C and 2.047 at slow_1p08V_125C
- D capacitance, 3.588 at typ_1p20V_25C and 3.636 at slow_1p08V_125C

Minimum CLK high pulse is not a win, though the two Liberty files give it 0.864 at typ_1p20V_25C and 0.883 at slow_1p08V_125C. On one bench with both cells extracted, at_dffr_1 needs a CLK high pulse no shorter than sg13g2_dfrbpq_1's under our own constraint rule, and a longer one under a 10% push-out rule. That bench is not in the project, and `make compare` times no pulse width.

## Timing

| Arc or check | Table point | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| CLK to Q, Q rising | 18.6 ps, 1.00 fF | 74.4 ps | 121.0 ps |
| CLK to Q, Q falling | 18.6 ps, 1.00 fF | 95.8 ps | 151.6 ps |
| RESET_B to Q, Q falling | 18.6 ps, 1.00 fF | 83.1 ps | 128.9 ps |
| Minimum CLK high pulse | 18.6 ps | 80.0 ps | 127.0 ps |
| Minimum CLK low pulse | 18.6 ps | 109.0 ps | 174.0 ps |
| Minimum RESET_B low pulse | 18.6 ps | 94.0 ps | 147.0 ps |

From `make liberty` (lib/atchain_typ_1p20V_25C.lib and lib/atchain_slow_1p08V_125C.lib). Delays are read at the table point of 18.6 ps input slew and 1.00 fF, the load nearest the comparison's 6 fF, with no interpolation. A pulse width table is read at the pin transition in its row, with no interpolation.

## Clock energy

| Corner | CLK rising | CLK falling | A clock cycle | CLK pin, C V^2 |
|---|---|---|---|---|
| typ_1p20V_25C | -1.16 fJ | 9.28 fJ | 8.12 fJ | 9.60 fJ |
| slow_1p08V_125C | -0.79 fJ | 7.57 fJ | 6.78 fJ | 7.62 fJ |

From `make liberty` (lib/atchain_typ_1p20V_25C.lib and lib/atchain_slow_1p08V_125C.lib), the `internal_power` of CLK at 18.6 ps, taken with D equal to Q, so that Q stays put. The last column is the energy that the clock's driver spends on the pin's capacitance in a cycle, which the supply figures leave out.

## Setup, hold, recovery and removal

### typ_1p20V_25C

| Check | Pin | 18.6 ps, 18.6 ps | 18.6 ps, 2.507 ns | 2.507 ns, 18.6 ps | 2.507 ns, 2.507 ns | Least | Greatest |
|---|---|---|---|---|---|---|---|
| setup | D rising | 84.0 ps | 482.0 ps | 749.0 ps | 1889.0 ps | 84.0 ps | 1889.0 ps |
| setup | D falling | 34.0 ps | 61.0 ps | 523.0 ps | 616.0 ps | 15.0 ps | 616.0 ps |
| hold | D rising | -27.0 ps | 146.0 ps | 74.0 ps | -755.0 ps | -755.0 ps | 146.0 ps |
| hold | D falling | -4.0 ps | -13.0 ps | 585.0 ps | 527.0 ps | -145.0 ps | 585.0 ps |
| recovery | RESET_B rising | 48.0 ps | 299.0 ps | 776.0 ps | 1141.0 ps | 48.0 ps | 1141.0 ps |
| removal | RESET_B rising | -11.0 ps | 123.0 ps | -214.0 ps | -20.0 ps | -214.0 ps | 123.0 ps |

From `make liberty` (lib/atchain_typ_1p20V_25C.lib).

### slow_1p08V_125C

| Check | Pin | 18.6 ps, 18.6 ps | 18.6 ps, 2.507 ns | 2.507 ns, 18.6 ps | 2.507 ns, 2.507 ns | Least | Greatest |
|---|---|---|---|---|---|---|---|
| setup | D rising | 137.0 ps | 619.0 ps | 957.0 ps | 2028.0 ps | 137.0 ps | 2028.0 ps |
| setup | D falling | 55.0 ps | 37.0 ps | 721.0 ps | 761.0 ps | 26.0 ps | 761.0 ps |
| hold | D rising | -37.0 ps | -30.0 ps | 68.0 ps | -784.0 ps | -784.0 ps | 68.0 ps |
| hold | D falling | -4.0 ps | 45.0 ps | 693.0 ps | 161.0 ps | -97.0 ps | 693.0 ps |
| recovery | RESET_B rising | 80.0 ps | 282.0 ps | 901.0 ps | 989.0 ps | 74.0 ps | 989.0 ps |
| removal | RESET_B rising | -15.0 ps | 219.0 ps | -327.0 ps | -22.0 ps | -327.0 ps | 219.0 ps |

From `make liberty` (lib/atchain_slow_1p08V_125C.lib).

Each table is 3 by 3 over the slew of the constrained pin and the slew of CLK (18.6 ps, 300.0 ps and 2.507 ns). The four middle columns are its corners, the constrained pin's slew first, and the last two are the least and greatest value over the whole table. A constraint is the least offset at which Q still reaches the right value within its settling window, as the characterisation note defines it.

## Leakage

| Corner | Mean over the states | Greatest state | Its state |
|---|---|---|---|
| typ_1p20V_25C | 0.214 nW | 0.262 nW | `!CLK&D&RESET_B&!Q` |
| slow_1p08V_125C | 1.217 nW | 1.680 nW | `!CLK&D&RESET_B&!Q` |

From `make liberty` (lib/atchain_typ_1p20V_25C.lib and lib/atchain_slow_1p08V_125C.lib), the `leakage_power` of each of the 12 states of the inputs and the stored value, each solved as an operating point.

## Pin access

| Pin | Fewest points, 28 placements | Fewest tracks, 28 placements | Fewest points, 112 placements | Fewest tracks, 112 placements | Placements on one track or none |
|---|---|---|---|---|---|
| CLK | 2+ | 2+ | 2+ | 2+ | 0 of 28, 0 of 112 |
| D | 2+ | 2+ | 2+ | 2+ | 0 of 28, 0 of 112 |
| RESET_B | 2+ | 2+ | 2+ | 2+ | 0 of 28, 0 of 112 |
| Q | 2+ | 1 | 2+ | 1 | 8 of 28, 32 of 112 |

From `make pin-access` (doc/pin-access/at_dffr_1.tsv) and `make pin-access-full` (doc/pin-access/full/at_dffr_1.tsv). OpenROAD's `pin_access` runs on the Metal2 tracks of the ihp-sg13g2 platform, at seven offsets to the tracks in each of N, FN, FS and S, and at all four row phases in the full sweep. A point counts when its x lies on a Metal2 track. Points and tracks are counted up to two, so 2+ means two or more.

The kit's sg13g2_dfrbpq_1 at the same 28 placements:

| Pin | Fewest points | Fewest tracks | Placements under two points |
|---|---|---|---|
| RESET_B | 1 | 1 | 20 of 28 |
| D | 0 | 0 | 20 of 28 |
| Q | 0 | 0 | 4 of 28 |
| CLK | 1 | 1 | 28 of 28 |

From `make pin-access-kit` (doc/pin-access/kit/sg13g2_dfrbpq_1.tsv).
