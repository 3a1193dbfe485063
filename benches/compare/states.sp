* $title
$header
.include "$netlist"
.option noinit klu method=gear reltol=1e-3 seed=1

* CELL BY PORT NAME
.subckt dut clk d control q vdd vss
x1 $ports $cell
.ends

* STATES
* Each copy loads D at the first clock edge and then holds its clock level. The node voltages at the
* end are only the start of the leakage deck's operating point, because floating nodes drift for
* microseconds.
$copies

* NODE VOLTAGES
$nodes

.tran 10p ${end}n 0 100p
.end
