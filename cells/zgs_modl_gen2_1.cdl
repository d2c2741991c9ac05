.SUBCKT zgs_modl_gen2_1 A0 B0 A1 A1_N B1 B1_N CK G0_N EG1_N VDD VSS
*.PININFO A0:I B0:I A1:I A1_N:I B1:I B1_N:I CK:I G0_N:O EG1_N:O VDD:B VSS:B
* precharge devices
MP0 G0_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP1 EG1_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* bit 0 generate
MN0 G0_N A0 n1 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN1 n1 B0 foot VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
* bit 1 propagate
MN2 EG1_N A1 n2 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN3 n2 B1_N G0_N VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN4 EG1_N A1_N n3 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN5 n3 B1 G0_N VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
* bit 1 generate
MN6 EG1_N A1 n4 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN7 n4 B1 foot VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
* foot
MN8 foot CK VSS VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
.ENDS
