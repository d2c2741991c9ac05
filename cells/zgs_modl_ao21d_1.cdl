.SUBCKT zgs_modl_ao21d_1 A B C D CK F1_N F2_N VDD VSS
*.PININFO A:I B:I C:I D:I CK:I F1_N:O F2_N:O VDD:B VSS:B
* precharge devices
MP0 F1_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP1 F2_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* first output
MN0 F1_N A foot VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN1 F1_N B n1 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN2 n1 C foot VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
* second output
MN3 F2_N D F1_N VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
* foot
MN4 foot CK VSS VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
.ENDS
