# atchain

atchain is a library of flip-flops for IHP SG13G2, and a scan-chain test chip that will characterise them on an open shuttle. The cells abut sg13g2_stdcell, so a block can mix them with the kit's logic. Every view of a cell is rebuilt from three sources: an Hdl21 netlist in `netlists/`, a stick diagram in `cells/` and its line in the cell table `atchain/cells.py`.

## Commands

    make          # sets up the venvs, builds every view and runs the sign-off
    make check    # the same with the tests: what CI runs

Both commands set up everything on a fresh machine of this workplace. They need:

- `signoff`, the sign-off command, on PATH. It is the project's sign-off, and a library or release is signed off only when the last line of `signoff run signoff/atchain.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which `make signoff` prints first.
- the IHP SG13G2 kit under `$PDK_ROOT`, and KLayout, Magic, Netgen, ngspice and Icarus Verilog, which `signoff` runs.
- Python 3.11 or newer with venv, and GNU make. The Makefile builds `.venv` (KLayout's Python module, pytest) and `.venv-hdl21` (hdl21 and ihp-hdl21 7.0.0) from the requirement files.

CI runs `.ci/run`, which installs the Debian packages it needs and calls `make check`. Each stage prints its time.

## Views

| View | Built from | Committed in | Built in |
|---|---|---|---|
| Rule table | `atchain/rules.py`, from the kit's DRC rule values | `tech/` | `build/tech/` |
| Schematic | `netlists/CELL.py` through `netlists/export.py` | `spice/` | `build/spice/` |
| Layout | `cells/CELL.stick` through `atchain/draw.py` | never | `build/gds/` |
| LEF | `atchain/lef.py`, from the layout | `lef/` | `build/lef/` |
| Verilog | `atchain/verilog.py`, from the cell table | `verilog/` | `build/verilog/` |

The build writes only under `build/`. After a change to a source, `make update` copies the built views over the committed ones, and `signoff` checks on every run that the two agree.

## Cells

| Cell | Function | Sites | State |
|---|---|---|---|
| at_dffr_1 | D flip-flop, rising edge, asynchronous active-low reset | 21 (38.10 um², figure at_dffr_1.area_um2 of `signoff run signoff/atchain.toml`) | drawn and signed off but for Liberty |

The other cells of the plan, the Liberty files, the routed block and the test chip are not built yet, and each stands as a row in `signoff/pending`. The stick format is described in `docs/stick-format.md`, the row template in `docs/template.md`, and the design review's findings with the runs that answer them in `docs/review.md`.
