# atchain

atchain is a library of flip-flops for IHP SG13G2, and a scan-chain test chip that will characterise them on an open shuttle. The cells abut sg13g2_stdcell, so a block can mix them with the kit's logic. Every view of a cell is rebuilt from three sources: an Hdl21 netlist in `netlists/`, a stick diagram in `cells/` and its line in the cell table `atchain/cells.py`.

## Commands

    make          # sets up the venvs, builds every view and runs the sign-off
    make check    # the same with the tests: what CI runs

Both commands set up everything on a fresh machine of this workplace. They need:

- `signoff`, the sign-off command, on PATH. It is the project's sign-off, and a library or release is signed off only when the last line of `signoff run signoff/atchain.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which `make signoff` prints first.
- the IHP SG13G2 kit under `$PDK_ROOT`, and KLayout, Magic, Netgen, ngspice and Icarus Verilog, which `signoff` runs. The characteriser runs the same ngspice.
- OpenROAD (`openroad` on PATH) and OpenROAD-flow-scripts under `$FLOW_HOME`, whose ihp-sg13g2 platform the pin-access report reads.
- Python 3.11 or newer with venv, and GNU make. The Makefile builds `.venv` (KLayout's Python module, pytest) and `.venv-hdl21` (hdl21 and ihp-hdl21 7.0.0) from the requirement files.

CI runs `.ci/run`, which installs the Debian packages it needs and calls `make check`. Each stage prints its time.

## Views

| View | Built from | Committed in | Built in |
|---|---|---|---|
| Rule table | `atchain/rules.py`, from the kit's DRC rule values | `tech/` | `build/tech/` |
| Schematic | `netlists/CELL.py` through `netlists/export.py` | `spice/` | `build/spice/` |
| Layout | `cells/CELL.stick` through `atchain/draw.py` | never | `build/gds/` |
| LEF | `atchain/lef.py`, from the layout | `lef/` | `build/lef/` |
| Extracted netlist | `signoff extract`, from the layout | never | `build/extracted/` |
| Liberty | `atchain/characterise/`, ngspice on the extracted netlist | `lib/` | `build/lib/` |
| Verilog | `atchain/verilog.py`, from the cell table and the typical Liberty | `verilog/` | `build/verilog/` |
| Pin-access report | `atchain/pinaccess/`, OpenROAD's `pin_access` on the LEF | `doc/pin-access/` | `build/doc/pin-access/` |
| Datasheet | `atchain/datasheet/`, from the cell table, the Liberty, the LEF, the kit comparison, the loop period tables, the kit's Liberty and LEF and the pin-access reports | `doc/cells/` | `build/doc/cells/` |

The build writes only under `build/`. After a change to a source, `make update` copies the built views over the committed ones, and `signoff` checks on every run that the two agree.

## Liberty

`make` and `make check` characterise every cell at typ_1p20V_25C and slow_1p08V_125C with ngspice, and check each committed setup, hold, recovery, removal and pulse width with two copies: the committed value must pass and one 1 ps tighter must fail (a pulse width at its floor, the ramp of its own slew, has the first copy only). A pair that does not bracket stops the build as a stale Liberty. `make characterise` then searches those points in full and writes `lib/`, and `make update` checks the new values and writes `lib/` and `verilog/` again from that check. The definitions, the benches and the run budget are in the characterisation note.

## Cells

| Cell | Function | Sites | State |
|---|---|---|---|
| at_dffr_1 | D flip-flop, rising edge, asynchronous active-low reset | 19 (34.47 um², figure at_dffr_1.area_um2 of `signoff run signoff/atchain.toml`), against 27 for sg13g2_dfrbpq_1 | drawn, every pin reachable at every placement, characterised at the typical and slow corners. Against sg13g2_dfrbpq_1 it wins the least clock period of a loop (0.78 and 0.76 times after extraction, 0.82 times in OpenSTA), CLK to Q, the minimum CLK low and RESET_B low pulses, setup, recovery, RESET_B to Q, clock and loop energy, leakage and area. It loses CLK capacitance (2.0 times) and D capacitance (3.6 times), its hold and removal are less negative than the kit Liberty's, and its minimum CLK high pulse is not a win, because on one bench with both cells extracted it needs a pulse no shorter than the kit cell's (datasheet `doc/cells/at_dffr_1.md`, `signoff/pending`) |

The other cells of the plan, the routed block and the test chip are not built yet, and each stands as a row in `signoff/pending`.

## Kit comparison

`make compare` runs every cell and its nearest kit cell, both as `signoff extract` writes them, on one ngspice bench at both corners, and writes the table that the datasheets quote. `signoff run` runs the same bench as its `compare` bench, and its `[[spec]]` rows hold each cell's CLK to Q on both edges and its clock energy to at most the kit cell's. `make period` finds the least clock period of a loop of two copies of each cell and a kit inverter on the extracted netlists, beside the same loop of the kit cell, and `signoff run` holds it to the kit's as the bench `period`. `make sta` finds the same loop's least period in OpenSTA with each cell's own Liberty, which `tests/test_least_period.py` holds to the kit's. The benches and their cross-checks are in the kit comparison note.

## Pin access

`make pin-access` places every row cell at 28 placements (seven offsets to the Metal2 tracks in each of N, FN, FS and S) and runs OpenROAD's `pin_access` on the platform's tracks. A pin passes at a placement when OpenROAD offers two access points on Metal2 tracks. The report fails on a pin with no such point, on any miss that `doc/pin-access-misses.tsv` does not list, and when fewer than 90% of the signal pins pass everywhere. `make pin-access-full` sweeps all 112 placements, `make pin-access-kit` writes the same rows for the nearest kit flip-flops, and `make pin-access-probes` runs the one-pin probe cells behind the drawing rules. Every report names the LEF it was made from and that file's sha256, and the tests fail when the committed LEF differs from it. The method and the figures are in the pin-access note.

## Documents

The `doc/` folder holds the stick format, the row template, the pin-access note, the characterisation note, the kit comparison note, the sizing note of at_dffr_1 (whose variants are patches in `doc/sizing/`, drawn and compared again by `doc/sizing/variants.sh`), a datasheet per cell in `doc/cells/` and `design_review.rst`, the table of review findings with the test or run that covers each.
