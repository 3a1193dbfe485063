# Sizing of at_dffr_1

The first drawing of at_dffr_1 (23 sites, commit c48f452) was 1.66 times slower than sg13g2_dfrbpq_1 with Q rising and 1.42 times with Q falling at the typical corner, and it drew 1.15 times the kit cell's supply energy per clock cycle. These are the ratios of its row under Results. The second drawing is 24 sites, against the kit cell's 27 (the widths in the two LEFs, 11.52 and 12.96 um, over the 0.48 um site), and beats the kit cell on both edges and on energy at both corners. The figures below come from the kit comparison bench (18.6 ps clock slew, 6 fF on Q, 4 ns clock), whose method is in the kit comparison note.

## What was slow

The slave's transmission gate opened on clkp, two inverter stages after CLK, and both clock inverters were near minimum while they drove long clock wires. The slave node took its value through a minimum gate from a NAND with a minimum series pull-down, and the output inverter hangs on that node. clkn and clkp ran side by side across the whole cell on t5 and t6, which coupled them by 1.67 fF, against 0.45 fF in the second drawing. Because the two nets move in opposite directions, that coupling counts twice in the energy. Both values are the clkn to clkp capacitor of `build/extracted/at_dffr_1.spice` in the scratch copies of the results below, at commits 4dc0406 and 6d159b9.

## What was changed

- CLK itself now gates the slave's n transmission gate (mn_tg2) and the p device of the slave's feedback (mp_sfb_clk), so the slave opens as soon as CLK rises. The master still closes on clkn and clkp, which hold depends on. At the falling edge the slave's n gate closes at once and its p gate closes on clkn, which is also the signal that opens the master's n gate, so the two latches are never open together for longer than before. At the rising edge the slave now opens while the master's n gate is still on, for about one inverter delay and longer at slow clock slews. D that moves in that time is inside the setup window, and Q settles to whatever value the master keeps.
- clkp now drives only the master's p transmission gate and the n device of the master's feedback, so its inverter is small (0.42/0.30 um) and sits beside the master's clkp column. The CLK inverter sits beside the slave's clock columns. clkn is the only clock net that crosses the cell.
- The CLK inverter is skewed (0.42 um p, 0.74 um n), because clkn falling opens the slave's p gate, which carries Q falling.
- The master NAND drives the slave harder: 1.00 um p (mp_m_data), 0.74 um n on the data input (mn_m_data) and 0.42 um on RESET_B (mn_m_reset). The slave gate is 0.74 um p and 0.42 um n.
- Both clocked feedback stacks and the master's transmission gate are 0.30 um, to keep the clock load low.
- The output inverter is unchanged (1.12/0.74 um).

## Results

Each row is made by `doc/sizing/variants.sh`, run at commit 6d159b9. The script copies the commit into `build/sizing/` with `git archive`, applies one patch of `doc/sizing/` to each copy, runs `make views` there and then the bench of `make compare` (`python -m atchain.compare at_dffr_1` at typ_1p20V_25C and slow_1p08V_125C), and prints the row. Each patch changes one width in `netlists/at_dffr_1.py`. The stick names its devices and takes every width from the schematic, so each variant is the second drawing's stick drawn at the new width. The first drawing's row is `doc/sizing/variants.sh 4dc0406`, the commit before the resizing, which holds the first drawing and the bench. `signoff run signoff/atchain.toml --only drc,lvs` passes in every variant's copy.

| Drawing | CLK to Q rise, typ | CLK to Q fall, typ | CLK to Q rise, slow | CLK to Q fall, slow | Energy, typ | CLK capacitance, typ |
|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 150.3 ps | 160.4 ps | 237.0 ps | 256.1 ps | 21.91 fJ | 3.29 fF |
| first drawing, 23 sites | 249.9 ps | 227.3 ps | 408.1 ps | 366.5 ps | 25.23 fJ | 2.16 fF |
| second drawing, 24 sites | 132.8 ps | 128.0 ps | 218.7 ps | 202.5 ps | 16.93 fJ | 4.59 fF |
| mp_m_data 0.48 um | 133.3 ps | 149.6 ps | 219.4 ps | 236.5 ps | 16.92 fJ | 4.59 fF |
| mn_m_data 0.46 um | 143.9 ps | 128.1 ps | 238.4 ps | 202.6 ps | 16.92 fJ | 4.59 fF |
| mn_clkn 0.42 um | 133.4 ps | 149.1 ps | 219.5 ps | 239.9 ps | 16.49 fJ | 4.08 fF |
| mp_tg2 0.42 um | 133.9 ps | 145.4 ps | 220.1 ps | 232.8 ps | 16.65 fJ | 4.62 fF |

The NAND's n width sets the rising edge, which missed the kit cell at the slow corner with 0.46 um (238.4 against 237.0 ps). The NAND's p width, the CLK inverter's n width and the slave's p gate set the falling edge.

## Limits that the drawing sets

Each limit is the widest that the stick compiler draws, found in 10 nm steps by `make build/gds/at_dffr_1.gds` in a copy of commit 6d159b9 with only that width changed. The last column is the compiler's refusal one step wider.

| Device | Drawn | Widest drawn | Refused at the next step |
|---|---|---|---|
| mn_tg2 | 0.42 um | 0.43 um | Cnt.e from clkn's contact on column 4, on t2, to the stepped diffusion of the sx slot |
| mp_tg2 | 0.74 um | 0.86 um | Cnt.e from CLK's contact on column 3, on t5, to the p diffusion. At 1.00 um it is M1.b, from the m strap of slot 4 to the CLK pin |
| mn_m_reset | 0.42 um | 0.42 um | Cnt.e from the lower contact of clkn's jumper on column 13 to the VSS slot beside it |
| mn_m_data | 0.74 um | 0.79 um | Cnt.e from m's contact on column 16, on t3, to the n diffusion |

mn_m_data reaches 0.74 um only because clkn leaves t2 at the jumper of column 13, so the tall m strap of slot 15 no longer blocks it. mp_tg2 has room to 0.86 um, but the drawing keeps 0.74 um, and no wider mp_tg2 is among the variants above.

## What it costs

The capacitances and energies are those of the second drawing's run above. Setup, pulse width and RESET_B to Q are typical-corner figures from `make liberty` at commit 6d159b9, which rebuilt the committed Liberty and datasheet unchanged.

- CLK capacitance is 4.59 fF against the kit cell's 3.29 fF, because CLK now drives two slave devices and runs as a pin over two empty columns. Adding the CLK pin's C V^2 to the supply energy, a clock cycle costs 16.93 + 4.59 × 1.44 = 23.5 fJ against 21.91 + 3.29 × 1.44 = 26.6 fJ for the kit cell at the typical corner (1.44 V² is VDD squared).
- D capacitance is 6.95 fF against 2.02 fF (the same run, quoted in the Results section of the kit comparison note), because D drives the master node, which carries the wider NAND, through the open transmission gate.
- Setup with D rising is 114 ps at 18.6 ps slews, and the least CLK low pulse is 270 ps, because the master node is slower to write through a 0.30 um gate.
- RESET_B to Q is 356.1 ps at 18.6 ps and 1 fF, against 281.1 ps for the first drawing (`make build/lib/atchain_typ_1p20V_25C.lib` at commit 4dc0406, which rebuilt that commit's Liberty unchanged).
