.SUBCKT zgs_zmodl_gp4_1 EP3_N EP1_N CKB GP3 VDD VSS
*.PININFO EP3_N:I EP1_N:I CKB:I GP3:O VDD:B VSS:B
* head device
MP0 top CKB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* propagate network
MP1 mid EP3_N top VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 GP3 EP1_N mid VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* pre-discharge devices
MN0 GP3 CKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 mid CKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
