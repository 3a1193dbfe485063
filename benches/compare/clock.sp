* $title
$header
.include "$netlist"
.option noinit klu method=gear reltol=1e-3 seed=1

* CELL BY PORT NAME
.subckt dut clk d control q vdd vss
x1 $ports $cell
.ends

* COPIES
* dq toggles D every other cycle, so Q moves at every second clock edge.
* low and high hold D, for the supply energy with Q steady and for the CLK pin charge.
* d holds CLK low, so D drives the open input of the master.
$copies

* CLK TO Q
.meas tran clk_q_rise trig at=${rise_at}n targ v(q_dq) val=$half rise=1 td=${rise_at}n
.meas tran clk_q_fall trig at=${fall_at}n targ v(q_dq) val=$half fall=1 td=${fall_at}n
.meas tran q_before_rise find v(q_dq) at=${before_rise}n
.meas tran q_before_fall find v(q_dq) at=${before_fall}n
.meas tran q_end find v(q_dq) at=${end}n

* SUPPLY CHARGE OVER WHOLE CYCLES, Q STEADY
.meas tran supply_low integ i(vvdd_low) from=${cycles_from}n to=${cycles_to}n
.meas tran supply_high integ i(vvdd_high) from=${cycles_from}n to=${cycles_to}n
.meas tran q_low_most max v(q_low) from=${cycles_from}n to=${cycles_to}n
.meas tran q_high_least min v(q_high) from=${cycles_from}n to=${cycles_to}n

* PIN CHARGE
.meas tran clk_rise_charge integ i(vclk_low) from=${clk_rise_from}n to=${clk_fall_from}n
.meas tran clk_fall_charge integ i(vclk_low) from=${clk_fall_from}n to=${clk_next_from}n
.meas tran d_rise_charge integ i(vd_d) from=${d_rise_from}n to=${d_fall_from}n
.meas tran d_fall_charge integ i(vd_d) from=${d_fall_from}n to=${d_next_from}n
.meas tran q_d_most max v(q_d) from=${d_rise_from}n to=${d_next_from}n
.meas tran q_d_least min v(q_d) from=${d_rise_from}n to=${d_next_from}n

.tran 10p ${end}n 0 ${step}p
.end
