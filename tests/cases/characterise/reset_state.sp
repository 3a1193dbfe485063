* at_dffr_1: operating point with every input low, a state that RESET_B fixes
.lib {models} mos_tt
.include "{netlist}"
.temp 25
.option seed=1

x1 clk d reset_b q vdd 0 at_dffr_1
vvdd vdd 0 1.2
vclk clk 0 0
vd d 0 0
vreset_b reset_b 0 0

.control
op
let supply = i(vvdd)
let q_level = v(q)
print supply q_level
echo operating point done
.endc
.end
