* $title
$header
.include "$netlist"
.option noinit klu method=gear reltol=1e-3 seed=1

* CELL BY PORT NAME
.subckt dut clk d control q vdd vss
x1 $ports $cell
.ends

* COPIES
* clk_low and clk_high load the value that the control does not force at the first clock edge, and then
* hold CLK low or high while the control is asserted.
* pin holds CLK low and Q at the forced value while the control is released and asserted again.
$copies

* CONTROL TO Q
.meas tran reset_q_clk_low trig at=${edge}n targ v(q_clk_low) val=$half $sense=1 td=${edge}n
.meas tran reset_q_clk_high trig at=${edge}n targ v(q_clk_high) val=$half $sense=1 td=${edge}n
.meas tran q_before_clk_low find v(q_clk_low) at=${before}n
.meas tran q_before_clk_high find v(q_clk_high) at=${before}n
.meas tran q_end_clk_low find v(q_clk_low) at=${end}n
.meas tran q_end_clk_high find v(q_clk_high) at=${end}n

* PIN CHARGE
.meas tran reset_rise_charge integ i(vcontrol_pin) from=${rise_from}n to=${rise_to}n
.meas tran reset_fall_charge integ i(vcontrol_pin) from=${fall_from}n to=${fall_to}n
.meas tran q_pin_most max v(q_pin) from=${pin_from}n to=${pin_to}n
.meas tran q_pin_least min v(q_pin) from=${pin_from}n to=${pin_to}n

.tran 10p ${end}n 0 ${step}p
.end
