* $title
$header
.include "$netlist"
.option noinit klu method=gear reltol=1e-3 seed=1

* CELL BY PORT NAME
.subckt dut clk d control q vdd vss
x1 $ports $cell
.ends

* KIT INVERTER
.subckt inverter a y vdd vss
x1 $inverter_ports sg13g2_inv_1
.ends

$inverter

* LOOPS
* Each loop is two copies of the cell on one clock: the first Q drives the second D, and the second Q
* drives the first D through the inverter, so from the reset state (Q1, Q2) counts 00, 10, 11, 01, 00.
* Every loop has its own clock, control and supply sources, so no loop loads another.
* Both Q are sampled at the start of every rising clock ramp and one period after the last rising edge.
* Sample 0 comes after the release and ahead of the first edge, so it reads the reset state. A loop
* passes when at every sample both Q are within $share% of the swing of the rail that the count expects.
$loops

* Q BEFORE EACH RISING EDGE
$samples

* SUPPLY CHARGE OVER WHOLE CYCLES
$supply

.tran 10p ${end}n 0 ${step}p
.end
