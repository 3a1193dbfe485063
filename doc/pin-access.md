# Pin access

A cell is only as good as a router's reach into it. We judge every signal pin by what OpenROAD's `pin_access` offers on the ihp-sg13g2 platform as installed: the technology LEF, the platform's `make_tracks.tcl` (vertical Metal2 tracks every 0.42 um from x = 0, horizontal Metal1 tracks every 0.48 um from y = 0) and `set_routing_layers -signal Metal2-Metal5`. A pin passes at a placement when OpenROAD finds two access points whose x lies on a Metal2 track.

## Placements

The site is 0.48 um and the Metal2 pitch 0.42 um, so a cell sees seven offsets to the Metal2 tracks as it moves along a row (site phase 0 to 6, an offset of 0.06 um times the phase). Rows repeat their offset to the Metal1 tracks every eight rows, and rows of orientation N and FS take four offsets each (row phase 0 to 3). Detailed placement mirrors cells, so N, FN, FS and S all occur.

| Run | Placements per cell | Command |
|---|---|---|
| CI | 28: seven site phases in N, FN, FS and S, row phase 0 | `make pin-access` |
| Full sweep | 112: the four row phases as well | `make pin-access-full` |
| Kit comparison | 28, on sg13g2_dfrbpq_1 and sg13g2_sdfrbpq_1 | `make pin-access-kit` |

## Counting by exclusion

OpenROAD keeps only the chosen access point of a pin, so the report asks again with that point blocked. Every pin at every placement is an instance of its own, a renamed copy of the cell's LEF macro with only that pin on a net. OpenROAD groups instances by master, orientation and offset to the tracks, and it ignores routing blockages in `pin_access`, so the blockage of a round is added to the copy as a Metal2 obstruction.

- Round 1 records the chosen point.
- While fewer than two distinct tracks are known, the next round blocks each found track with a 0.2 um Metal2 strip over the cell's height, and the landing of each point off the tracks with a 0.2 um square.
- Once no other track is left, the rounds block only the 0.2 um square over each found point, which leaves the rest of its track open, so a second point on the same track can still be found.
- A pin is done when it has two points on tracks and either two distinct tracks or none left to find. The report counts points and tracks up to two, and gives up after ten rounds with a note on the row.

`pin_access` runs with `-min_access_points 1`, which stops its search at the first valid point. The validity of a point is unchanged, and the next round asks for the next one.

`pin_access` stops with DRT-0073 at a pin with no access point. Every call therefore has one instance in the block and one pin on a net. The script catches DRT-0073, records that the pin found nothing in that round, and takes the next question in the same OpenROAD process. One bad pin costs no other pin a rerun and hides no other row. Any other error stops the report.

OpenROAD also offers points just off a pin, where the via landing still overlaps it. Those count like any other. A point more than half a track pitch from its pin stops the report, because it can only come from a wrong transformation.

## Running the rounds

The rounds of one pin and placement depend on each other, while different pins and placements are independent. The report starts one OpenROAD process per job (`--jobs`, by default the cores it may run on), and each process reads the technology LEF, the platform's cell LEF, an empty floorplan and the platform's tracks once. A process takes the next pin and placement and asks all of its rounds before it takes another, so no process waits for the rounds of the others. For each question the report writes the copy with that round's obstructions. The process reads it, places one instance on the spot of that pin and placement, connects the pin, runs `pin_access`, and then removes the instance, its net and the copy's library.

- Every pin and placement has its own spot in one floorplan of all of them, at its site phase and row, so each of its rounds sees the same tracks in whichever process it is asked.
- Once it has run, the router of OpenROAD 26Q2 follows every change to the block, and it stops with map::at when an instance of a master that it has not read is made. The script therefore runs `pin_access` once with no pin connected after it reads each copy.
- OpenROAD spends much of `pin_access` in malloc and free, so the processes run with glibc's per-thread cache raised to 65535 chunks (`GLIBC_TUNABLES=glibc.malloc.tcache_count=65535`). These figures are of the 24-site drawing. A `perf record` of the command of `make pin-access` at efc71de found 43% of OpenROAD's samples in glibc's malloc and free with the cache at its default, and 34% with it raised. In three pairs of runs of that command at efc71de under `taskset -c 0,1`, one with the cache raised and one with `run.MALLOC` set to the empty string, the run with it took 0.76 of the CPU time of the run without (median of the pairs, 0.75 to 0.90). Every run wrote the rows committed at efc71de.

## Judgement

The report fails:

- on a pin with no access point on a track at any placement, listed or not, because detailed routing stops on it;
- on any pin and placement with one point on a track that `doc/pin-access-misses.tsv` does not list, and on a listed miss that now has two;
- when fewer than 90% of the library's signal pins have two points at every placement.

## Figures

Figures come from the committed reports. Those of at_dffr_1 were committed with its 19-site drawing at f2df3e8, and those of the kit's cells at efc71de. Points and tracks are the fewest over the placements of the run.

Each report names on its second line the LEF that held its cell and that file's sha256, for example `# cell LEF build/lef/at_dffr_1.lef, sha256 f160ae7d...`. CI does not rerun the full sweep or the kit's rows, so the pin-access tests fail when `lef/at_dffr_1.lef` differs from the LEF named by the committed CI or full report, and when the platform's cell LEF differs from the one named by the kit's reports. A change to the LEF therefore needs `make pin-access-full` as well as `make update`.

at_dffr_1 is 19 sites (9.12 um) wide. Every pin has two points on tracks at every one of the 112 placements.

| Cell | Pin | Fewest points, 28 placements | Fewest tracks, 28 placements | Fewest points, 112 placements | Fewest tracks, 112 placements |
|---|---|---|---|---|---|
| at_dffr_1 | CLK | 2 | 2 | 2 | 2 |
| at_dffr_1 | D | 2 | 2 | 2 | 2 |
| at_dffr_1 | RESET_B | 2 | 2 | 2 | 2 |
| at_dffr_1 | Q | 2 | 1 | 2 | 1 |

Q has a second track at 20 of the 28 placements and at 80 of the 112.

The kit's flip-flops at the same 28 placements (rows in `doc/pin-access/kit/`) have an access point for every pin, but many of those points are off the Metal2 tracks.

| Cell | Pin | Fewest points on tracks | Placements under two |
|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK | 1 | 28 |
| sg13g2_dfrbpq_1 | D | 0 | 20 |
| sg13g2_dfrbpq_1 | RESET_B | 1 | 20 |
| sg13g2_dfrbpq_1 | Q | 0 | 4 |
| sg13g2_sdfrbpq_1 | CLK | 1 | 24 |
| sg13g2_sdfrbpq_1 | D | 0 | 26 |
| sg13g2_sdfrbpq_1 | SCD | 1 | 2 |
| sg13g2_sdfrbpq_1 | SCE | 0 | 28 |
| sg13g2_sdfrbpq_1 | RESET_B | 1 | 20 |
| sg13g2_sdfrbpq_1 | Q | 2 | 0 |

## Run time

With the 19-site drawing, the report takes about 50 s on two cores. At ccbab7e we ran `make pin-access` three times and `make pin-access-full` once, each under `taskset -c 6,7` and timed as a whole process with `/usr/bin/time`. No run was left out. The stamp `build/doc/pin-access/judged` was removed before each run of `make pin-access`, so that make ran the report again, and the LEF was already built. Other work was free to run on the machine's other cores.

| Command | Runs | Pins and placements | pin_access calls | Median | Range | CPU, median |
|---|---|---|---|---|---|---|
| `make pin-access` | 3 | 112 | 240 | 48.6 s | 48.5 to 53.7 s | 96.9 s |
| `make pin-access-full` | 1 | 448 | 960 | 174.9 s | one run | 349.4 s |

Each run used two OpenROAD processes and wrote the committed rows of `doc/pin-access/` or `doc/pin-access/full/` byte for byte. `make pin-access-kit` and `make pin-access-probes` were not run again.

### How the rounds came to run this way

The times below are of the 24-site drawing, from the command of `make pin-access` on at_dffr_1 alone, five runs of each commit in turn under `taskset -c 0,1` after one run that was not counted, each timed as a whole process. Other work ran on the machine's other cores meanwhile.

| Commit | How the rounds ran | Minimum | Median | Maximum | CPU, median |
|---|---|---|---|---|---|
| 2d42031 | a round at a time, in floorplans of 16 pins and placements | 71.7 s | 80.5 s | 95.8 s | 128 s |
| c9b8e63 | whole pins and placements in 2 OpenROAD processes | 47.3 s | 53.2 s | 55.6 s | 106 s |

Taken pair by pair, c9b8e63 needed 0.65 of the time of 2d42031 (median of the five pairs). The rows of every run equal the report then committed, byte for byte. One run each of `make pin-access-full` (189 s) and `make pin-access-kit` (266 s) at c9b8e63 wrote the rows then committed in `doc/pin-access/full/` and `doc/pin-access/kit/` byte for byte too. At efc71de, which added the LEF line, one run each of `make pin-access` (43 s), `make pin-access-full` (162 s) and `make pin-access-kit` (217 s) under `taskset -c 0,1` wrote the reports committed there byte for byte. The kit's reports are still those of efc71de.

In the runs of 2d42031 a round began only when every floorplan of the last one had ended. Its third round was one floorplan of the eight Q placements with a single track, which took 26 s on one core while the other had nothing to do.

Nearly all of the time is in `pin_access` itself. We added readings of the process's CPU time (from `/proc/self/stat`, in 10 ms ticks) around each `pin_access` call of a scratch copy of `access.tcl` at efc71de, with the 24-site drawing. That edit is not committed, so the table can only be made again with the same edit, and it was not repeated for the 19-site drawing. One run of the command of `make pin-access` with it under `taskset -c 0,1` (40 s, 80 CPU-seconds) wrote the rows committed at efc71de, and its calls took these CPU times:

| Pin | Answer | Calls | CPU | Per call |
|---|---|---|---|---|
| CLK | a point | 56 | 26.0 s | 0.46 s |
| D | a point | 56 | 15.3 s | 0.27 s |
| RESET_B | a point | 56 | 9.1 s | 0.16 s |
| Q | a point | 64 | 6.0 s | 0.09 s |
| Q | none | 8 | 21.4 s | 2.68 s |

The 240 calls that read each new copy took 1.4 s in all, about 6 ms each. A call that finds nothing tries every kind of point and every via before it gives up. Q needs such a call at each of its eight placements with one track, to show that no other track is left, and those eight calls were over a quarter of the time (21.4 of 77.8 s). The 19-site drawing has the same count, because its Q also has one track at eight of the 28 placements, and its report also makes 240 calls. Because the wall time on two cores is about half the CPU time of the calls, 30 s per cell needs a cell's calls to take about 60 CPU-seconds. The runs of the 24-site drawing at c9b8e63 took 106 CPU-seconds (median), and those of the 19-site drawing at ccbab7e took 96.9.

## Drawing for access

The first at_dffr_1, 21 sites wide, ran its input pins as long Metal1 wires crossed by Metal2 links. The report at efc71de, run on the LEF of that drawing (`lef/at_dffr_1.lef` of a6b3512) with `python -m atchain.pinaccess at_dffr_1 --lef LEF --full` (958 s under `taskset -c 0,1`), finds no access point at all for CLK or D at 64 of the 112 placements, 32 each, and CLK, D and RESET_B have two points on tracks at none of them.

Every later drawing follows rules found with probe cells of one pin. Those probes were not kept, so `make pin-access-probes` draws such probes again (`atchain/pinaccess/probes.py`) and runs them at the 28 placements of the CI report. Each probe is 4.32 um wide. It has a Metal1 bar 0.16 um high at y = 1.86 um and Metal1 wires across the cell at 1.49 and 2.23 um, which are t4, t3 and t5 of the 24-site drawing and lie 0.01 um below those of the 19-site one. It also has the Metal2 links of its kind, 0.2 um wide and from 0.485 um to 3.295 um as in at_dffr_1. Every value is drawn at six offsets 0.01 um apart, which span the 0.06 um between site phases, and it passes when every offset has two tracks at every placement. The run at efc71de (367 s under `taskset -c 0,1`) gave these rules:

| Probe | Value | Passes from | The value below |
|---|---|---|---|
| A bar alone | its length | 0.56 um | 0.54 um passes at five offsets of six |
| A 0.6 um bar beside a link across its track | the gap from the bar's end to the link | 0.40 um | 0.35 um passes at one |
| A bar under two links across its track | the gap between the links | 1.45 um | 1.40 um passes at one |
| A 0.6 um bar over the end of a link that stops below it | the gap from the bar's lower edge to the link's end | 0.28 um | 0.26 um passes at none |

A link across the bar's track therefore costs the bar about 0.4 um beside the link, and the rest must still be a bar of 0.56 um. `test_drawing_rule_figures` runs each of the four figures and the value below it at an offset where the lower value fails, so a change of OpenROAD that moves a rule fails CI.

### The 19-site drawing

The 19-site drawing is the stick as it stands since f2df3e8, which rebuilt its views. Every pin is Metal1, and each finds its two tracks between or beside the Metal2 links that cross it. No pin has Metal2 of its own, where D of the 24-site drawing reached its n strap through a Metal2 link. Column k lies at x = 0.225 + 0.51k um and slot k at 0.48 + 0.51k um, and tracks t2 to t6 are at 1.16, 1.50, 1.87, 2.24 and 2.61 um. The shapes and links below are from `lef/at_dffr_1.lef` and `cells/at_dffr_1.stick` at ccbab7e.

| Pin | Metal1 | Metal2 links across it | Room for two tracks |
|---|---|---|---|
| CLK | a bar on t5 from the gate contact of column 5 through that of column 9 to that of column 16 (x = 2.645 to 8.515 um) | sx at slot 5, clkn at slot 9, m at slot 12, mx at slot 15 | 1.84 um between the links of sx and clkn |
| RESET_B | a bar on t4 between the gate contacts of columns 8 and 11 (x = 4.175 to 5.965 um) | clkn at slot 9 | one track in each 0.795 um beside clkn's link |
| D | a bar on t2 from the n strap of slot 13 to a vertical 0.3 um right of slot 16 (x = 7.03 to 9.02 um), the vertical up to t6, and t6 back to the p strap of slot 16 | mx at slot 14, on t2 | 1.30 um of t2 right of mx's link, and the vertical |
| Q | the vertical 0.18 um left of slot 0 between the straps of slot 0, with a stub on t6 to x = 1.175 um | none | the vertical and the stub |

To see where the tracks land, we ran a scratch script (not committed) that calls the report's search on this LEF at the 28 placements of the CI report and prints every point it finds, once, under `taskset -c 6,7`.

- The links of sx and clkn are 1.84 um apart, over the 1.45 um that a bar under two links needs. Both of CLK's tracks lie in that stretch at 23 of the 28 placements, and at the other five the second lies in the 1.33 um between the links of clkn and m.
- clkn's link crosses RESET_B midway between its gates. Neither side is long enough for two tracks by the rules, but each holds one. One track lies on each side at 26 of the placements, and both lie left of the link at N/0/0 and FS/0/0.
- D turns up 0.3 um right of its edge slot, so that the Metal2 of mx at slot 14 leaves it 1.30 um of t2, more than the 0.40 um gap and 0.56 um bar of the rules. The link of mx at slot 15 starts 0.485 um above the t2 bar and crosses no part of D.
- Q is the edge strap with a stub on t6, as in the 24-site drawing. The nearest Metal2 link, m's at slot 4, lies 1.245 um right of the stub's end. At the eight placements where Q has one track, the only point that OpenROAD finds on the stub lies off the tracks.

### Fault pin_off_track

The planted fault (`tests/faults/pin_off_track.patch` at 6f08987) keeps as the CLK pin only a 0.72 um bar from column 8 to the gate contact of column 9 (x = 4.225 to 4.945 um), whose right end lies 0.025 um short of clkn's link, and leaves the rest of CLK as plain Metal1. That is far below the 0.40 um gap of the rules.

We copied the worktree at ccbab7e, without `build/` and `.git`, to a scratch folder, applied the patch with `patch -p1`, linked in the worktree's two venvs and ran `make build/lef/at_dffr_1.lef` there. The fault's command from `signoff/atchain.toml` then ran once under `taskset -c 6,7`:

    .venv/bin/python -m atchain.pinaccess at_dffr_1 --lef build/lef/at_dffr_1.lef --out build/fault/pin-access --work build/fault/pin-access/run --misses doc/pin-access-misses.tsv

It printed 24 miss lines for CLK, one for each placement where CLK had a single point on a track, then the share line (3 of 4 signal pins) and FAIL, and exited with status 1 after 59 s (59.4 s and 118.6 CPU-seconds by `/usr/bin/time`, 264 `pin_access` calls). CLK kept two tracks at N/0/0, FN/2/0, FS/0/0 and S/2/0, and the other pins kept their figures. `signoff run` was not run on the fault.
