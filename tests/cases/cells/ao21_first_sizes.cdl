.SUBCKT zgs_domino_ao21_1 A B C CK F1_N VDD VSS
*.PININFO A:I B:I C:I CK:I F1_N:O VDD:B VSS:B
* precharge device
MP0 F1_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* pull-down network
MN0 F1_N A foot VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 F1_N B n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n1 C foot VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* foot
MN3 foot CK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
