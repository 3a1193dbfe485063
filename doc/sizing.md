# Sizing of at_dffr_1

The first drawing of at_dffr_1 (23 sites) was 1.66 times slower than sg13g2_dfrbpq_1 with Q rising and 1.42 times with Q falling at the typical corner, and it drew 1.15 times the kit cell's supply energy per clock cycle. The second drawing is 24 sites, against the kit cell's 27, and beats the kit cell on both edges and on energy at both corners. The figures below come from the kit comparison bench (18.6 ps clock slew, 6 fF on Q, 4 ns clock), whose method is in the kit comparison note.

## What was slow

The slave's transmission gate opened on clkp, two inverter stages after CLK, and both clock inverters were near minimum while they drove long clock wires. The slave node took its value through a minimum gate from a NAND with a minimum series pull-down, and the output inverter hangs on that node. clkn and clkp ran side by side across the whole cell on t5 and t6, which coupled them by 1.7 fF. Because the two nets move in opposite directions, that coupling counts twice in the energy.

## What was changed

- CLK itself now gates the slave's n transmission gate (mn_tg2) and the p device of the slave's feedback (mp_sfb_clk), so the slave opens as soon as CLK rises. The master still closes on clkn and clkp, which hold depends on. At the falling edge the slave's n gate closes at once and its p gate closes on clkn, which is also the signal that opens the master's n gate, so the two latches are never open together for longer than before. At the rising edge the slave now opens while the master's n gate is still on, for about one inverter delay and longer at slow clock slews. D that moves in that time is inside the setup window, and Q settles to whatever value the master keeps.
- clkp now drives only the master's p transmission gate and the n device of the master's feedback, so its inverter is small (0.42/0.30 um) and sits beside the master's clkp column. The CLK inverter sits beside the slave's clock columns. clkn is the only clock net that crosses the cell.
- The CLK inverter is skewed (0.42 um p, 0.74 um n), because clkn falling opens the slave's p gate, which carries Q falling.
- The master NAND drives the slave harder: 1.00 um p (mp_m_data), 0.74 um n on the data input (mn_m_data) and 0.42 um on RESET_B (mn_m_reset). The slave gate is 0.74 um p and 0.42 um n.
- Both clocked feedback stacks and the master's transmission gate are 0.30 um, to keep the clock load low.
- The output inverter is unchanged (1.12/0.74 um).

## Results

Every row is the second drawing's stick, with the schematic's widths changed as listed, drawn by `make views`, extracted by `signoff extract` and run through `python -m atchain.compare at_dffr_1` (the bench of `make compare`). The first row is `make compare` on the first drawing. The kit cell reads 150.3 and 160.4 ps, 237.0 and 256.1 ps and 21.91 and 17.72 fJ on the same bench.

| Drawing | CLK to Q rise, typ | CLK to Q fall, typ | CLK to Q rise, slow | CLK to Q fall, slow | Energy, typ | CLK capacitance, typ |
|---|---|---|---|---|---|---|
| first drawing, 23 sites | 249.9 ps | 227.3 ps | 408.1 ps | 366.5 ps | 25.23 fJ | 2.16 fF |
| second drawing, 24 sites | 132.8 ps | 128.0 ps | 218.7 ps | 202.5 ps | 16.93 fJ | 4.59 fF |
| mp_m_data 0.48 um | 133.3 ps | 149.6 ps | 219.4 ps | 236.5 ps | 16.92 fJ | 4.59 fF |
| mn_m_data 0.46 um | 143.9 ps | 128.1 ps | 238.4 ps | 202.6 ps | 16.92 fJ | 4.59 fF |
| mn_clkn 0.42 um | 133.4 ps | 149.1 ps | 219.5 ps | 239.9 ps | 16.49 fJ | 4.08 fF |
| mp_tg2 0.42 um | 133.9 ps | 145.4 ps | 220.1 ps | 232.8 ps | 16.65 fJ | 4.62 fF |

The NAND's n width sets the rising edge, which missed the kit cell at the slow corner with 0.46 um (238.4 against 237.0 ps). The NAND's p width, the CLK inverter's n width and the slave's p gate set the falling edge.

## Limits that the drawing sets

- mn_tg2 stays at 0.42 um, because clkn's contact on column 4 sits on t2 beside the stepped diffusion of the sx slot.
- mp_tg2 stays at 0.74 um, because a taller m strap on slot 4 would meet the CLK pin on t5.
- mn_m_reset stays at 0.42 um, because clkn climbs from t2 to t5 through a poly jumper on column 13, whose lower contact must keep Cnt.e from the VSS slot beside it.
- mn_m_data can be 0.74 um only because clkn leaves t2 at that jumper, so the tall m strap of slot 15 no longer blocks it.

## What it costs

- CLK capacitance is 4.59 fF against the kit cell's 3.29 fF, because CLK now drives two slave devices and runs as a pin over two empty columns. Counting the CLK pin's C V^2 with the supply energy, a clock cycle costs 16.93 + 4.59 × 1.44 = 23.5 fJ against 21.91 + 3.29 × 1.44 = 26.6 fJ for the kit cell at the typical corner.
- D capacitance is 6.95 fF against 2.02 fF, because D drives the master node, which carries the wider NAND, through the open transmission gate.
- Setup with D rising is 114 ps at 18.6 ps slews, and the least CLK low pulse is 270 ps, because the master node is slower to write through a 0.30 um gate (both from `make liberty` at the typical corner, in the datasheet).
- RESET_B to Q is 357 ps at 18.6 ps and 1 fF, against 281 ps for the first drawing.
