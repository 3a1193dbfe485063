* at_inv_example with a p device narrow enough for one contact row
.SUBCKT at_inv_example A Y VDD VSS
xmp Y A VDD VDD sg13_lv_pmos w=630n l=130n ng=1 m=1
xmn Y A VSS VSS sg13_lv_nmos w=420n l=130n ng=1 m=1
.ENDS
