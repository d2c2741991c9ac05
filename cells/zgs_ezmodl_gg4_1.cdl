.SUBCKT zgs_ezmodl_gg4_1 EG3_N EP3_N EG1_N CKB GG3 VDD VSS
*.PININFO EG3_N:I EP3_N:I EG1_N:I CKB:I GG3:O VDD:B VSS:B
* generate network
MP0 GG3 EG3_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 mid EP3_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 GG3 EG1_N mid VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* pre-discharge devices
MN0 GG3 CKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 mid CKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
