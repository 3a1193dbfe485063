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
- Once it has run, the router of OpenROAD 26Q2 follows every change to the block, and it stops with map::at when an instance of a master that it has not read is made. The script therefore runs `pin_access` once with no pin connected after it reads each copy, which costs about 8 ms.
- In a profile of one call (perf), OpenROAD spent about a third of `pin_access` in malloc and free. The processes run with glibc's per-thread cache raised to 65535 chunks (`GLIBC_TUNABLES=glibc.malloc.tcache_count=65535`). In eight runs with it, each paired with one without, of two floorplans written by 2d42031 (the first of round 1 with 16 CLK placements, and one Q placement of round 3), the time fell to 0.83 and 0.84 of that without it.

## Judgement

The report fails:

- on a pin with no access point on a track at any placement, listed or not, because detailed routing stops on it;
- on any pin and placement with one point on a track that `doc/pin-access-misses.tsv` does not list, and on a listed miss that now has two;
- when fewer than 90% of the library's signal pins have two points at every placement.

## Figures

Figures come from `make pin-access`, `make pin-access-full` and `make pin-access-kit` on this tree. Points and tracks are the fewest over the placements of the run.

at_dffr_1 is 24 sites wide in its second drawing. Every pin has two points on tracks at every one of the 112 placements.

| Cell | Pin | Fewest points, 28 placements | Fewest tracks, 28 placements | Fewest points, 112 placements | Fewest tracks, 112 placements |
|---|---|---|---|---|---|
| at_dffr_1 | CLK | 2 | 2 | 2 | 2 |
| at_dffr_1 | D | 2 | 2 | 2 | 2 |
| at_dffr_1 | RESET_B | 2 | 2 | 2 | 2 |
| at_dffr_1 | Q | 2 | 1 | 2 | 1 |

Q has a second track at 20 of the 28 placements and at 80 of the 112. It is the output strap at the cell's left edge with a stub on t6 that ends short of the Metal2 link of m on slot 2.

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

The times below are of the command of `make pin-access` on at_dffr_1 alone, five runs of each commit in turn under `taskset -c 0,1` after one run that was not counted, each timed as a whole process. Other work ran on the machine's other cores meanwhile.

| Commit | How the rounds ran | Minimum | Median | Maximum | CPU, median |
|---|---|---|---|---|---|
| 2d42031 | a round at a time, in floorplans of 16 pins and placements | 71.7 s | 80.5 s | 95.8 s | 128 s |
| c9b8e63 | whole pins and placements in 2 OpenROAD processes | 47.3 s | 53.2 s | 55.6 s | 106 s |

Taken pair by pair, c9b8e63 needed 0.65 of the time of 2d42031 (median of the five pairs). The rows of every run equal `doc/pin-access/at_dffr_1.tsv` byte for byte. One run each of `make pin-access-full` (189 s) and `make pin-access-kit` (266 s) at c9b8e63 wrote the committed rows of `doc/pin-access/full/` and `doc/pin-access/kit/` byte for byte too.

In 2d42031 a round began only when every floorplan of the last one had ended. Its third round was one floorplan of the eight Q placements with a single track, which took 26 s on one core while the other had nothing to do.

Nearly all of the time is in `pin_access` itself. With clock readings added around each call of the `access.tcl` of c9b8e63 (one run of 62 s), the calls took these CPU times:

| Pin | Answer | Calls | CPU | Per call |
|---|---|---|---|---|
| CLK | a point | 56 | 38.6 s | 0.69 s |
| D | a point | 56 | 26.7 s | 0.48 s |
| RESET_B | a point | 56 | 15.1 s | 0.27 s |
| Q | a point | 64 | 9.0 s | 0.14 s |
| Q | none | 8 | 30.2 s | 3.78 s |

The calls that read each new copy took 2.0 s in all. A call that finds nothing tries every kind of point and every via before it gives up. Q needs such a call at each of its eight placements with one track, to show that no other track is left, and those eight calls are a quarter of the time. Because the wall time on two cores is about half the CPU time of the calls, 30 s per cell needs a cell's calls to take about 60 CPU-seconds, where the whole runs of at_dffr_1 above took 106 CPU-seconds (median).

## Drawing for access

The first at_dffr_1 ran its input pins as long Metal1 wires crossed by Metal2 links, and OpenROAD found no point for CLK or D at 64 of 112 placements. Probes with one pin and chosen obstructions (run with this report) gave the rules the redrawn cell follows:

- A Metal1 bar of 0.6 um or more on a track has points on two tracks at every placement, with wires on the tracks next to it.
- A Metal2 link that crosses the bar's track kills the points within about 0.4 um of it. The bar passes when its usable part ends 0.1 um or more from the link, and when two links bound it, they must be 1.43 um or more apart.
- A Metal2 link that stops 0.3 um or more short of the bar's track does no harm.

The first redrawn at_dffr_1 spread the two RESET_B gates over two empty columns and ran D and CLK over the columns before its clock inverters. The second drawing (see the sizing note) moved the clock inverters, so its pins sit as follows:

- CLK runs on t5 from its two gate contacts over the two empty columns after the CLK inverter, where no Metal2 link crosses t5 for 1.04 um.
- RESET_B runs on t4 between its two gates, over one empty column. The poly jumper that lifts clkn from t2 to t5 crosses under it without a Metal2 link.
- D runs on t6 from its n-side link over the empty column before the clkp inverter, and turns down to t5 at its end. D on t6 alone had one point at four of the 28 placements while clkn ran on t5 below it, and at two once clkn had moved to t4. The second bar on t5 gives it two at all 112.
- Q adds a stub on t6 to its edge strap.

With the CLK bar ended at its second gate contact, the stretch between the Metal2 links of sx and clkn is 0.53 um, and CLK has one point at many placements. The planted fault pin_off_track is that change. With it, the fault's command at c9b8e63 prints twelve miss lines for CLK and the share line and fails, as it does at 2d42031, in 58 s against 98 s (one run each under `taskset -c 0,1`).
