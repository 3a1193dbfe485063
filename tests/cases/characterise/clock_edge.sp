* at_dffr_1: one CLK edge loads a one into 1 fF, for its supply charge
.lib {models} mos_tt
.include "{netlist}"
.temp 25
.option noinit klu method=gear reltol=1e-3 seed=1

x1 clk d reset_b q vdd 0 at_dffr_1
vvdd vdd 0 1.2
cload q 0 1f

vreset_b reset_b 0 pwl(0 0 0.1n 0 0.131n 1.2)
vd d 0 {data}
vclk clk 0 pwl(0 0 1.4845n 0 1.5155n 1.2)

.tran 1p 4.61n 0 5p
.meas tran supply_charge integ i(vvdd) from=1.4845n to=4.4845n
.meas tran q_end find v(q) at=4.5n
.end
