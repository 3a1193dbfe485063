* at_dffr_1's ports, for the bench's checks that run no simulation
.subckt at_dffr_1 CLK D RESET_B Q VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
Cw0 CLK D 1e-16
.ends at_dffr_1
