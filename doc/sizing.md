# Sizing of at_dffr_1

The third drawing of at_dffr_1 is 19 sites (9.12 um) against the 27 of sg13g2_dfrbpq_1, and it beats the kit cell on every figure of the datasheet but the CLK and D capacitance. Its loop of two flip-flops and a kit inverter keeps counting down to 262 ps at typ_1p20V_25C and 418 ps at slow_1p08V_125C, against 336 and 550 ps for the kit cell, and OpenSTA with each cell's own Liberty gives 243 and 392 ps against 298 and 478 ps. These figures are from the datasheet written by `make update` at commit f2df3e8. The comparison bench and the loop are described in the kit comparison note.

## What set the least period of the second drawing

The second drawing (24 sites, last on main at commit 2216309) won CLK to Q and clock energy but needed 458 and 750 ps in the loop (`make period` at commit fdbdd13) and 540 and 884 ps in OpenSTA (`make sta` at commit a40a147). OpenSTA's figure was twice the minimum CLK low pulse of 270 ps at typ_1p20V_25C. `doc/sizing/steps.py` at commit 8d42343 timed the inner nodes of a low-pulse copy from the falling edge of CLK:

- clkn crossed half the supply at 71 ps and clkp at 132 ps, because the master's p input gate opened on clkp, two inverters after CLK, and both inverters drove long clock wires,
- mx followed at 174 ps and m at 257 ps, through a 0.30 um input gate and a NAND that also drove the slave,
- in a high-pulse copy the slave's NOR pulled s up through two series p devices, 144 ps after sx.

The scalar pulse width of that characteriser was also the greatest over two clock slews, and a pulse with a 96.6 ps slew cannot be drawn narrower than about 162 ps. The characterisation note describes the tables that replace it.

## The third drawing

The circuit keeps a transmission-gate master and slave and removes every stage that sat between CLK and a latch. It has 24 devices where the second drawing had 28.

- CLK itself gates the master's p input gate and the n device of its feedback, and clkn the other two, so the master opens and closes without waiting for a second inverter. There is no clkp net.
- The slave's n gate and the p device of its feedback are on CLK as before, so the slave opens as soon as CLK rises.
- The slave stores on sx and s, with a plain inverter for s. RESET_B pulls sx up through mp_sx_reset and opens the slave feedback's pull-down through mn_sfb_reset, so reset reaches Q in one stage whichever latch is open. The r inverter and the NOR are gone.
- The master's NAND drives m, which feeds the slave gate. RESET_B pulls m up through mp_m_reset.

| Device | Width | Device | Width |
|---|---|---|---|
| mp_clkn, mn_clkn | 0.55, 0.74 um | mp_tg2, mn_tg2 | 0.74, 0.55 um |
| mp_tg1, mn_tg1 | 0.42, 0.55 um | mp_sx_reset | 0.55 um |
| mp_m_data, mn_m_data | 0.74, 0.74 um | mp_s, mn_s | 0.30, 0.30 um |
| mp_m_reset, mn_m_reset | 0.55, 0.74 um | slave feedback, five devices | 0.30 um |
| master feedback, four devices | 0.30 um | mp_q, mn_q | 1.12, 0.74 um |

The widths were first chosen on schematic netlists with estimated wiring, outside the repository, and then checked on the extracted netlist. The RESET_B pull-ups started at 0.30 um, where a full search of that drawing, which was not committed, gave a least RESET_B low pulse of 142 ps against the kit Liberty's 111.8 ps. At 0.55 um it is 94 ps in `lib/` of commit f2df3e8.

The stick keeps the slave of the second drawing, with its clock devices on whole CLK and clkn columns, and gives the master the same form, so no column splits its poly between the two clocks. The order is the output and s inverters, the slave, the slave's reset and the clock inverter, the NAND and the master. Seven Metal2 wires close the crossings (one each for sx and clkn, three for m and two for mx), where the second drawing had ten. In the LEFs the Metal2 obstruction is 2.95 um² against 4.37 um² (the sum of the Metal2 rectangles of `lef/at_dffr_1.lef` at commits f2df3e8 and 2216309). No pin carries Metal2, and every pin has two points on Metal2 tracks at all 112 placements (pin-access note).

## What sets the pulses and the period now

`doc/sizing/steps.py` on the extracted netlist of commit f2df3e8, at typ_1p20V_25C, times each node from the pulse's first edge. The pulses were 115 ps low and 85 ps high, a little over the Liberty's 109 and 78 ps.

| Node | Low pulse, D low | Low pulse, D high | High pulse, Q falls | High pulse, Q rises |
|---|---|---|---|---|
| clkn | 44.6 ps | 40.2 ps | 23.4 ps | 22.6 ps |
| mx | 71.5 ps | 44.8 ps | - | - |
| m | 113.3 ps | 106.3 ps | - | - |
| sx | 176.1 ps | 166.7 ps | 57.2 ps | 41.5 ps |
| s | 244.1 ps | 251.2 ps | 155.8 ps | 136.6 ps |
| CLK falls again | - | - | 85.0 ps | 85.0 ps |

- The low pulse is set by D low. The p input gate opens at once but passes a 0 poorly, so mx falls only once clkn opens the n gate, and m then rises through the NAND's 0.74 um p device. m crosses at 113 ps, close to the least low pulse of 109 ps.
- The high pulse is set by Q falling. sx rises through the slave's p gate after clkn falls, and once CLK falls again the feedback's pull-down turns on with clkn, 44 ps later. s must have fallen before then, and the 0.30 um s inverter takes about 100 ps after sx.
- OpenSTA finds the least period of the loop set by setup on the first flip-flop's D, which the kit inverter drives, at both corners. Setup with D rising is the longer (84 ps against 34 ps), because m then falls through the NAND's two series n devices.

## Results

Each row is made by `doc/sizing/variants.sh`, run at commit eafd2d8, whose drawing is that of f2df3e8. The script copies the commit into `build/sizing/` with `git archive`, applies one patch of `doc/sizing/` to each copy, runs `make views` there and then the benches of `make compare` and `make period` at typ_1p20V_25C and slow_1p08V_125C, and prints the row. Each patch changes widths in `netlists/at_dffr_1.py`, and the stick takes every width from the schematic.

| Drawing | CLK to Q rise, typ | CLK to Q fall, typ | CLK to Q rise, slow | CLK to Q fall, slow | Least period, typ | Least period, slow | RESET_B to Q, typ | Energy, typ | CLK capacitance, typ |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 150.3 ps | 160.4 ps | 237.0 ps | 256.1 ps | 336.0 ps | 550.0 ps | 226.4 ps | 21.91 fJ | 3.29 fF |
| at_dffr_1 at eafd2d8 | 98.0 ps | 120.3 ps | 158.0 ps | 190.6 ps | 262.0 ps | 418.0 ps | 99.0 ps | 8.20 fJ | 6.66 fF |
| mn_clkn_0.55 | 98.0 ps | 126.0 ps | 157.9 ps | 200.2 ps | 264.0 ps | 422.0 ps | 99.0 ps | 7.99 fJ | 6.35 fF |
| mn_tg2_0.42 | 105.7 ps | 122.7 ps | 171.8 ps | 194.2 ps | 264.0 ps | 424.0 ps | 98.1 ps | 8.21 fJ | 6.56 fF |
| mp_m_data_0.55 | 98.1 ps | 129.1 ps | 158.2 ps | 204.9 ps | 272.0 ps | 434.0 ps | 98.9 ps | 8.20 fJ | 6.65 fF |
| reset_pull_ups_0.30 | 96.4 ps | 118.9 ps | 155.2 ps | 188.1 ps | 260.0 ps | 414.0 ps | 145.6 ps | 8.15 fJ | 6.66 fF |

Every variant keeps the least period under the kit cell's, and none gains on every figure:

- mp_m_data at 0.55 um slows Q falling by 9 ps and lengthens the loop by 10 and 16 ps, because m rises more slowly into the slave.
- mn_tg2 at 0.42 um slows Q rising by 8 ps at typ_1p20V_25C and 14 ps at slow_1p08V_125C.
- mn_clkn at 0.55 um saves 0.31 fF of CLK capacitance and 0.21 fJ a cycle, and slows Q falling by 6 and 10 ps, because clkn falling opens the slave's p gate. We keep 0.74 um, because the least period is the figure a serializer designer reads first.
- The RESET_B pull-ups at 0.30 um gain 2 ps of CLK to Q and 2 to 4 ps of period, and lose 47 ps of RESET_B to Q and the RESET_B low pulse.

## Limits that the drawing sets

Each limit is the widest width that the stick compiler draws, tried with only that width changed in a copy of commit f2df3e8 (`python -m atchain.draw`). The last column is the compiler's refusal at the width tried.

| Device | Drawn | Widest that draws | Refused at |
|---|---|---|---|
| mp_tg1 | 0.42 um | 0.48 um | 0.55 um, Cnt.e from m's gate contact on column 15, on t6, to the p diffusion of slot 15 |
| mp_m_data | 0.74 um | 0.86 um | 1.00 um, M1.b from the VDD strap of slot 12 to CLK on t5 |
| mp_m_reset | 0.55 um | 0.55 um | 0.64 um, the VDD strap of slot 10 overlaps m on t6 |
| mp_sx_reset | 0.55 um | 0.55 um | 0.64 um, the sx strap of slot 7 overlaps m on t6 |
| mn_tg2 | 0.55 um | 0.55 um | 0.74 um, the m strap of slot 4 overlaps s on t2 |
| mp_tg2 | 0.74 um | 0.74 um | 0.86 um, Cnt.e from CLK's gate contact on column 5 to the p diffusion |
| mn_clkn | 0.74 um | 0.74 um | 0.86 um, M1.b within clkn, between the strap of slot 9 and its Via1 landing on t3 |

mp_tg1 is 0.42 um rather than 0.55 um for the same reason as its limit: m's only gate contact in the master sits on t6 beside it.

## What it costs

- CLK capacitance is 6.66 fF against 3.29 fF at typ_1p20V_25C, because CLK drives four latch devices besides the clock inverter. With the pin's C V^2 a clock cycle still costs 17.7 fJ against 26.7 fJ.
- D capacitance is 7.24 fF against 2.02 fF, because D drives mx through the open input gate, and mx carries both NAND inputs of 0.74 um.
- Hold is -27 and -4 ps (D rising and falling) against the kit Liberty's -58.7 and -34.2 ps, because the master's n input gate closes on clkn, an inverter delay after CLK rises. Removal is -10 ps against -100.3 ps, a gap whose cause is not traced yet.

Each of these stands in `signoff/pending` with its figures at both corners.
