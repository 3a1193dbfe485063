* sg13g2_dfrbpq_1's ports in the kit's order, for the bench's checks that run no simulation
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
Cw0 CLK D 1e-16
.ends sg13g2_dfrbpq_1
