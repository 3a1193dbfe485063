* at_nand_example with the wider p device on the left of the output slot
.SUBCKT at_nand_example A B Y VDD VSS
xmpa Y A VDD VDD sg13_lv_pmos w=1000n l=130n ng=1 m=1
xmpb Y B VDD VDD sg13_lv_pmos w=500n l=130n ng=1 m=1
xmna Y A n1 VSS sg13_lv_nmos w=420n l=130n ng=1 m=1
xmnb n1 B VSS VSS sg13_lv_nmos w=420n l=130n ng=1 m=1
.ENDS
