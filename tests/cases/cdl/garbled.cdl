* w is not a number
.SUBCKT zgs_test_garbled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
MP0 Y A VDD VDD sg13_lv_pmos
+ w=1.1.2u l=130n
.ENDS
