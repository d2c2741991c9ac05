.SUBCKT tst_foot_1 A_N B_N CKB Z VDD VSS
*.PININFO A_N:I B_N:I CKB:I Z:O VDD:B VSS:B
MP0 mid A_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Z B_N mid VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Z CKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 mid CKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
