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
| CLK | input | 4.59 fF | 4.49 fF |
| D | input | 7.01 fF | 6.92 fF |
| RESET_B | input | 3.13 fF | 3.04 fF |
| Q | output | - | - |

From `make liberty` (lib/atchain_typ_1p20V_25C.lib and lib/atchain_slow_1p08V_125C.lib). The capacitance is the greater of the rise and fall capacitance, each the charge drawn through an input edge of 18.6 ps divided by VDD.

## Area

| Width | Sites | Height | Area |
|---|---|---|---|
| 11.52 um | 24 | 3.78 um | 43.55 um² |

From `make views` (lef/at_dffr_1.lef), the macro's SIZE in 0.48 um CoreSite sites. The Liberty's area agrees.

## Comparison with sg13g2_dfrbpq_1

| Figure | Corner | at_dffr_1 | sg13g2_dfrbpq_1 | Ratio | Result | From |
|---|---|---|---|---|---|---|
| CLK to Q, Q rising | typ_1p20V_25C | 132.8 ps | 150.3 ps | 0.884 | wins | `make compare` |
| CLK to Q, Q rising | slow_1p08V_125C | 218.7 ps | 237.0 ps | 0.923 | wins | `make compare` |
| CLK to Q, Q falling | typ_1p20V_25C | 128.0 ps | 160.4 ps | 0.798 | wins | `make compare` |
| CLK to Q, Q falling | slow_1p08V_125C | 202.5 ps | 256.1 ps | 0.791 | wins | `make compare` |
| Least clock period of a two-flop loop, extracted | typ_1p20V_25C | 458.0 ps | 336.0 ps | 1.363 | loses | `make period` |
| Least clock period of a two-flop loop, extracted | slow_1p08V_125C | 750.0 ps | 550.0 ps | 1.364 | loses | `make period` |
| Least clock period of a two-flop loop, OpenSTA | typ_1p20V_25C | 532.0 ps, set by min_pulse_width CLK low | 298.0 ps, set by setup of the first flip-flop's D | 1.785 | loses | `make sta` |
| Least clock period of a two-flop loop, OpenSTA | slow_1p08V_125C | 872.0 ps, set by min_pulse_width CLK low | 478.0 ps, set by setup of the first flip-flop's D | 1.824 | loses | `make sta` |
| Minimum CLK high pulse | typ_1p20V_25C | 120.0 ps | 92.6 ps | 1.296 | loses | Liberty of both cells |
| Minimum CLK high pulse | slow_1p08V_125C | 195.0 ps | 143.9 ps | 1.355 | loses | Liberty of both cells |
| Minimum CLK low pulse | typ_1p20V_25C | 266.0 ps | 131.1 ps | 2.029 | loses | Liberty of both cells |
| Minimum CLK low pulse | slow_1p08V_125C | 436.0 ps | 214.4 ps | 2.034 | loses | Liberty of both cells |
| Minimum RESET_B low pulse | typ_1p20V_25C | 195.0 ps | 111.8 ps | 1.743 | loses | Liberty of both cells |
| Minimum RESET_B low pulse | slow_1p08V_125C | 317.0 ps | 166.3 ps | 1.906 | loses | Liberty of both cells |
| Setup, D rising | typ_1p20V_25C | 114.0 ps | 112.5 ps | 1.014 | loses | Liberty of both cells |
| Setup, D rising | slow_1p08V_125C | 191.0 ps | 190.7 ps | 1.001 | loses | Liberty of both cells |
| Setup, D falling | typ_1p20V_25C | 42.0 ps | 112.5 ps | 0.373 | wins | Liberty of both cells |
| Setup, D falling | slow_1p08V_125C | 75.0 ps | 178.5 ps | 0.420 | wins | Liberty of both cells |
| Hold, D rising | typ_1p20V_25C | 24.0 ps | -58.7 ps | - | - | Liberty of both cells |
| Hold, D rising | slow_1p08V_125C | 36.0 ps | -97.8 ps | - | - | Liberty of both cells |
| Hold, D falling | typ_1p20V_25C | 2.0 ps | -34.2 ps | - | - | Liberty of both cells |
| Hold, D falling | slow_1p08V_125C | 4.0 ps | -48.9 ps | - | - | Liberty of both cells |
| Recovery, RESET_B rising | typ_1p20V_25C | 66.0 ps | 119.8 ps | 0.551 | wins | Liberty of both cells |
| Recovery, RESET_B rising | slow_1p08V_125C | 110.0 ps | 203.0 ps | 0.542 | wins | Liberty of both cells |
| Removal, RESET_B rising | typ_1p20V_25C | 34.0 ps | -100.3 ps | - | - | Liberty of both cells |
| Removal, RESET_B rising | slow_1p08V_125C | 60.0 ps | -166.3 ps | - | - | Liberty of both cells |
| RESET_B to Q, Q falling | typ_1p20V_25C | 376.3 ps | 226.4 ps | 1.663 | loses | `make compare` |
| RESET_B to Q, Q falling | slow_1p08V_125C | 614.1 ps | 362.9 ps | 1.692 | loses | `make compare` |
| CLK capacitance | typ_1p20V_25C | 4.59 fF | 3.29 fF | 1.396 | loses | `make compare` |
| CLK capacitance | slow_1p08V_125C | 4.49 fF | 3.19 fF | 1.409 | loses | `make compare` |
| D capacitance | typ_1p20V_25C | 6.95 fF | 2.02 fF | 3.445 | loses | `make compare` |
| D capacitance | slow_1p08V_125C | 6.86 fF | 1.96 fF | 3.498 | loses | `make compare` |
| RESET_B capacitance | typ_1p20V_25C | 3.13 fF | 5.73 fF | 0.547 | wins | `make compare` |
| RESET_B capacitance | slow_1p08V_125C | 3.03 fF | 5.58 fF | 0.543 | wins | `make compare` |
| Energy per clock cycle, Q steady | typ_1p20V_25C | 16.93 fJ | 21.91 fJ | 0.773 | wins | `make compare` |
| Energy per clock cycle, Q steady | slow_1p08V_125C | 13.79 fJ | 17.72 fJ | 0.778 | wins | `make compare` |
| Energy per clock cycle with the CLK pin's C V^2 | typ_1p20V_25C | 23.54 fJ | 26.65 fJ | 0.883 | wins | `make compare` |
| Energy per clock cycle with the CLK pin's C V^2 | slow_1p08V_125C | 19.03 fJ | 21.44 fJ | 0.887 | wins | `make compare` |
| Energy per cycle of the two-flop loop | typ_1p20V_25C | 60.26 fJ | 77.29 fJ | 0.780 | wins | `make period` |
| Energy per cycle of the two-flop loop | slow_1p08V_125C | 48.28 fJ | 62.30 fJ | 0.775 | wins | `make period` |
| Leakage | typ_1p20V_25C | 0.249 nW | 0.412 nW | 0.603 | wins | `make compare` |
| Leakage | slow_1p08V_125C | 1.487 nW | 2.316 nW | 0.642 | wins | `make compare` |
| Area | both | 43.55 um² | 48.99 um² | 0.889 | wins | `make views`, the kit's LEF |
| Width in sites | both | 24 sites | 27 sites | 0.889 | wins | `make views`, the kit's LEF |

Rows from `make compare` come from one ngspice bench on the extracted netlists of both cells, with a clock slew of 18.6 ps (20% to 80%), a load of 6 fF and a clock period of 4 ns. CLK to Q is taken with D toggling every other cycle. The clock energy is the supply energy per clock cycle with Q steady, the mean of Q held low and Q held high. The row after it adds the CLK capacitance of the same bench times VDD squared, which the clock's driver spends and the supply figure leaves out.

The least clock period is that of a loop of two flip-flops, one Q driving the next D, with a kit inverter closing the loop. `make period` (build/period/at_dffr_1.tsv) finds it in a transient of the extracted netlists and gives the loop's energy per cycle, and `make sta` (build/sta/at_dffr_1.tsv) finds it in OpenSTA with each cell's own Liberty and names the check that sets each period.

Rows from the Liberty of both cells are not from our bench. They are read from our Liberty (`make liberty`, lib/atchain_typ_1p20V_25C.lib and lib/atchain_slow_1p08V_125C.lib) and from the kit's own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib), whose tables do not re-simulate within 5% on our extraction, so these rows compare two characterisations. Setup, hold, recovery and removal are read at 18.6 ps on both the constrained pin and CLK. A pulse width is read at a pin transition of 18.6 ps where it is a table and taken as it stands where it is a scalar.

The area is the SIZE of both macros, ours from `make views` (lef/at_dffr_1.lef) and the kit's from sg13g2_stdcell.lef, in 0.48 um CoreSite sites. The ratio is ours over the kit's, and less is better for every figure, so a row loses where its ratio is above 1.000. Where either value is zero or negative, as a constraint can be, a ratio means nothing, so the ratio and the result are a dash.

The figures that lose to sg13g2_dfrbpq_1:

- Least clock period of a two-flop loop, extracted, 1.363 at typ_1p20V_25C and 1.364 at slow_1p08V_125C
- Least clock period of a two-flop loop, OpenSTA, 1.785 at typ_1p20V_25C and 1.824 at slow_1p08V_125C
- Minimum CLK high pulse, 1.296 at typ_1p20V_25C and 1.355 at slow_1p08V_125C
- Minimum CLK low pulse, 2.029 at typ_1p20V_25C and 2.034 at slow_1p08V_125C
- Minimum RESET_B low pulse, 1.743 at typ_1p20V_25C and 1.906 at slow_1p08V_125C
- Setup, D rising, 1.014 at typ_1p20V_25C and 1.001 at slow_1p08V_125C
- RESET_B to Q, Q falling, 1.663 at typ_1p20V_25C and 1.692 at slow_1p08V_125C
- CLK capacitance, 1.396 at typ_1p20V_25C and 1.409 at slow_1p08V_125C
- D capacitance, 3.445 at typ_1p20V_25C and 3.498 at slow_1p08V_125C

## Timing

| Arc or check | Table point | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| CLK to Q, Q rising | 18.6 ps, 1.00 fF | 104.3 ps | 173.2 ps |
| CLK to Q, Q falling | 18.6 ps, 1.00 fF | 104.1 ps | 165.2 ps |
| RESET_B to Q, Q falling | 18.6 ps, 1.00 fF | 356.1 ps | 580.9 ps |
| Minimum CLK high pulse | 18.6 ps | 120.0 ps | 195.0 ps |
| Minimum CLK low pulse | 18.6 ps | 266.0 ps | 436.0 ps |
| Minimum RESET_B low pulse | 18.6 ps | 195.0 ps | 317.0 ps |

From `make liberty` (lib/atchain_typ_1p20V_25C.lib and lib/atchain_slow_1p08V_125C.lib). Delays are read at the table point of 18.6 ps input slew and 1.00 fF, the load nearest the comparison's 6 fF, with no interpolation. A pulse width table is read at the pin transition in its row, with no interpolation.

## Clock energy

| Corner | CLK rising | CLK falling | A clock cycle | CLK pin, C V^2 |
|---|---|---|---|---|
| typ_1p20V_25C | 3.60 fJ | 13.65 fJ | 17.25 fJ | 6.62 fJ |
| slow_1p08V_125C | 2.96 fJ | 11.09 fJ | 14.05 fJ | 5.24 fJ |

From `make liberty` (lib/atchain_typ_1p20V_25C.lib and lib/atchain_slow_1p08V_125C.lib), the `internal_power` of CLK at 18.6 ps, taken with D equal to Q, so that Q stays put. The last column is the energy that the clock's driver spends on the pin's capacitance in a cycle, which the supply figures leave out.

## Setup, hold, recovery and removal

### typ_1p20V_25C

| Check | Pin | 18.6 ps, 18.6 ps | 18.6 ps, 2.507 ns | 2.507 ns, 18.6 ps | 2.507 ns, 2.507 ns | Least | Greatest |
|---|---|---|---|---|---|---|---|
| setup | D rising | 114.0 ps | 207.0 ps | 866.0 ps | 1083.0 ps | 49.0 ps | 1083.0 ps |
| setup | D falling | 42.0 ps | 49.0 ps | 564.0 ps | 727.0 ps | 10.0 ps | 727.0 ps |
| hold | D rising | 24.0 ps | 262.0 ps | 183.0 ps | 250.0 ps | 4.0 ps | 262.0 ps |
| hold | D falling | 2.0 ps | 50.0 ps | 776.0 ps | 865.0 ps | 2.0 ps | 865.0 ps |
| recovery | RESET_B rising | 66.0 ps | 122.0 ps | 943.0 ps | 1063.0 ps | -5.0 ps | 1063.0 ps |
| removal | RESET_B rising | 34.0 ps | 280.0 ps | -367.0 ps | -53.0 ps | -367.0 ps | 280.0 ps |

From `make liberty` (lib/atchain_typ_1p20V_25C.lib).

### slow_1p08V_125C

| Check | Pin | 18.6 ps, 18.6 ps | 18.6 ps, 2.507 ns | 2.507 ns, 18.6 ps | 2.507 ns, 2.507 ns | Least | Greatest |
|---|---|---|---|---|---|---|---|
| setup | D rising | 191.0 ps | 156.0 ps | 1078.0 ps | 1115.0 ps | 85.0 ps | 1115.0 ps |
| setup | D falling | 75.0 ps | 24.0 ps | 793.0 ps | 847.0 ps | 24.0 ps | 847.0 ps |
| hold | D rising | 36.0 ps | 425.0 ps | 231.0 ps | 348.0 ps | 11.0 ps | 425.0 ps |
| hold | D falling | 4.0 ps | 133.0 ps | 862.0 ps | 888.0 ps | 4.0 ps | 888.0 ps |
| recovery | RESET_B rising | 110.0 ps | 24.0 ps | 1050.0 ps | 1010.0 ps | 0.0 ps | 1050.0 ps |
| removal | RESET_B rising | 60.0 ps | 476.0 ps | -507.0 ps | -5.0 ps | -507.0 ps | 476.0 ps |

From `make liberty` (lib/atchain_slow_1p08V_125C.lib).

Each table is 3 by 3 over the slew of the constrained pin and the slew of CLK (18.6 ps, 300.0 ps and 2.507 ns). The four middle columns are its corners, the constrained pin's slew first, and the last two are the least and greatest value over the whole table. A constraint is the least offset at which Q still reaches the right value within its settling window, as the characterisation note defines it.

## Leakage

| Corner | Mean over the states | Greatest state | Its state |
|---|---|---|---|
| typ_1p20V_25C | 0.250 nW | 0.325 nW | `!CLK&D&RESET_B&!Q` |
| slow_1p08V_125C | 1.403 nW | 2.153 nW | `!CLK&D&RESET_B&!Q` |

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
