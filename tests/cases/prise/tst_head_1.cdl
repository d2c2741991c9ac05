.SUBCKT tst_head_1 A_N CKB Y VDD VSS
*.PININFO A_N:I CKB:I Y:O VDD:B VSS:B
MP0 top CKB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y A_N top VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y CKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
