* at_inv_example: inverter for the stick compiler tests
.SUBCKT at_inv_example A Y VDD VSS
xmp Y A VDD VDD sg13_lv_pmos w=640n l=130n ng=1 m=1
xmn Y A VSS VSS sg13_lv_nmos w=420n l=130n ng=1 m=1
.ENDS
