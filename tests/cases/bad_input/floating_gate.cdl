* NAND2 whose second input net G is neither a port nor a source or drain of any device
.SUBCKT floating_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN1 n1 G VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
