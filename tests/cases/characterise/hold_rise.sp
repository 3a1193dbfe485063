* at_dffr_1: D loads a zero, then rises OFFSET ps after CLK rises at 3 ns, one copy
.lib {models} mos_tt
.include "{netlist}"
.temp 25
.option noinit klu method=gear reltol=1e-3 seed=1

x1 clk d reset_b q vdd 0 at_dffr_1
vvdd vdd 0 1.2
cload q 0 1f

* RESET_B holds the operating point, then a clock pulse loads a one
vreset_b reset_b 0 pwl(0 0 0.1n 0 0.131n 1.2)
vclk clk 0 pwl(0 0 0.3n 0 0.331n 1.2 1.0n 1.2 1.031n 0 {clock_start}n 0 {clock_end}n 1.2)
vd d 0 pwl(0 1.2 1.5n 1.2 1.531n 0 {data_start}n 0 {data_end}n 1.2)

.tran 1p 5.01n 0 5p
.meas tran q_start find v(q) at=1.5n
.meas tran q_end find v(q) at=5n
.meas tran q_cross when v(q)=0.6 cross=last
.end
