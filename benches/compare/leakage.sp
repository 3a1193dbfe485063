* $title
$header
.include "$netlist"
.option noinit klu method=gear reltol=1e-3 seed=1

* CELL BY PORT NAME
.subckt dut clk d control q vdd vss
x1 $ports $cell
.ends

* STATES
$copies

* Every internal node starts from the voltage that the states deck left, so that the operating point
* keeps the value that the transient stored.
$nodesets

.control
op
$lets
print $names
echo operating point done
.endc
.end
