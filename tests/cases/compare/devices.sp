* gate charge of one device of each type and the clock inverters' junctions, each over a 0 to 1.2 V ramp
.lib {models} mos_tt
.temp 25
.option noinit klu method=gear reltol=1e-3 seed=1

vvdd vdd 0 1.2
vramp ramp 0 pwl(0 0 1n 0 1.031n 1.2)

* GATES
* 1 um each, with source, drain and bulk on the rail of an inverter's device
xn 0 gate_n 0 0 sg13_lv_nmos w=1u l=0.13u
vgate_n gate_n ramp 0
xp vdd gate_p vdd vdd sg13_lv_pmos w=1u l=0.13u
vgate_p gate_p ramp 0

* JUNCTIONS
* each device held off, with its clock-net side on the ramp
{junctions}

.tran 1p 3n 0 5p
.meas tran gate_n_charge integ i(vgate_n) from=0.9n to=3n
.meas tran gate_p_charge integ i(vgate_p) from=0.9n to=3n
{measures}
.end
