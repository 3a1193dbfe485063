# Review findings and the runs that answer them

The plan's design review raised nine findings (R1 to R9). Each row names the test or run in this project that shows the fix holds, and its last result. A finding whose part is not built yet stands as a row in `signoff/pending` until its test exists.

| Finding | Shown by | Last result |
|---|---|---|
| R1 Characterisation does not fit its budget | the process and copy counts that `make characterise` prints, timed on two cores | not built yet (`plan:characterise`) |
| R2 Whole CI over 60 minutes | `.ci/run` prints each stage's time; one whole run on a clean clone under `taskset -c 0,1` | 65 s at one cell, see below; re-measured as stages grow |
| R3 ORFS ignores ADDITIONAL_LIBS for timing | a test on the block's timing report for a path from an at_dffr_1 CLK pin | not built yet (`plan:block`) |
| R4 Pin-access points cannot be counted from the database | the pin-access report and its test against a hand count from the LEF | not built yet (`plan:reports:pin-access`) |
| R5 The planted off-track pin could not fail the report | the `pin_off_track` fault | not built yet (`plan:faults:pin_off_track`) |
| R6 The ring oscillator loop stops gate simulation | the test chip's benches | not built yet (`plan:chip:ring-oscillators`) |
| R7 The reset-cut fault is caught by the wrong step | the two `dffrs_reset_cut` faults | not built yet (`plan:faults:dffrs_reset_cut`) |
| R8 The test chip's hold timing has no fast corner | Liberty at fast_1p32V_m40C for every cell | not built yet (`plan:corners:fast_1p32V_m40C`) |
| R9 The schematic view has no built copy to compare | `signoff run signoff/atchain.toml`, check rebuilt, item `spice/*.spice` against `build/spice/*.spice`, which `netlists/export.py` writes on every build | pass |

## CI time on two cores (R2)

The plan's budget is 54 minutes for the whole of CI at release 0.3, within a limit of 60. The figures below come from one run of `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, with the library at one cell (at_dffr_1) and no Liberty. The Debian packages were already installed on that machine, so their stage took no time.

| Stage | Budget | Measured |
|---|---|---|
| Debian packages and venvs | 3 min | 39 s |
| netlists, rule table, layouts, LEF (extraction runs inside signoff) | 2 min | 2 s |
| characterisation | 12 min | not built yet |
| pytest | 2 min | 1 s |
| pin-access report | 2 min | not built yet |
| routed block | 10 min | not built yet |
| pads, seal ring and merge | 1 min | not built yet |
| signoff atchain | 14 min | 23 s |
| signoff testchip | 8 min | not built yet |
| total | 54 min | 65 s |

## Second review of the plan

Four cases were raised later by reading the plan. Each held, and none of the parts they concern is built yet, so each rule is written into the part's row in `signoff/pending`.

1. The state-loss time of the TSPC flip-flops was to be taken at the slow corner, which leaks least. A fast die at 125 C leaks several times more, so a datasheet limit from the slow corner is unsafe. The time must be measured at ff and 125 C, at 1.08 V and 1.32 V, for both clock levels and both stored values, and the shortest is quoted.
2. One ring oscillator loaded by the clock pins of every flip-flop gives one frequency for many unknowns, so no cell's load can be read from silicon. The chip needs one ring per flip-flop type with every stage loaded by that type's clock pin, and an unloaded reference ring, enabled one at a time into the divider.
3. In the abutted array wired as one shift register, a cell stuck at one value hides every cell before it. Each array cell's Q must reach an output through a multiplexer of kit cells, and each cell's D must be selectable from a common test input as well as from the previous cell.
4. The characterisation budget's process count is not consistent: one scan cell alone needs about 125 points of ten steps per corner, 1,250 processes, against 2,500 to 3,900 stated for all ten cells at two corners. Sharing decks saves only the start-up, so a full search per point does not fit about 50 CPU-seconds per cell and corner. Each search should start from the committed Liberty value, simulate it and a point 1 ps tighter, and search in full only where that pair does not bracket the limit.
