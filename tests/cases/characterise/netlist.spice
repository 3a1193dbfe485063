* a latch with a shared diffusion net and one wire capacitor
.subckt latch D G Q VDD VSS
X0 n1 D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X1 n1 D VSS VSS sg13_lv_nmos w=0.42u
+ l=0.13u
X2 Q n1 mid VSS sg13_lv_nmos w=0.42u l=0.13u
Cw0 mid G 1e-16
.ends
