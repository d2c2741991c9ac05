.SUBCKT zgs_modl_prop2_1 A0 A0_N B0 B0_N A1 A1_N B1 B1_N CK P0_N EP1_N VDD VSS
*.PININFO A0:I A0_N:I B0:I B0_N:I A1:I A1_N:I B1:I B1_N:I CK:I P0_N:O EP1_N:O VDD:B VSS:B
* precharge devices
MP0 P0_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP1 EP1_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* bit 0 propagate
MN0 P0_N A0 n1 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN1 n1 B0_N foot VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN2 P0_N A0_N n2 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN3 n2 B0 foot VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
* bit 1 propagate
MN4 EP1_N A1 n3 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN5 n3 B1_N P0_N VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN6 EP1_N A1_N n4 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN7 n4 B1 P0_N VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
* foot
MN8 foot CK VSS VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
.ENDS
