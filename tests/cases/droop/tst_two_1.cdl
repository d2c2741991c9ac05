.SUBCKT tst_two_1 A B CK X_N Y_N VDD VSS
*.PININFO A:I B:I CK:I X_N:O Y_N:O VDD:B VSS:B
MP0 X_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP1 Y_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN0 X_N A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 CK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y_N B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 CK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
