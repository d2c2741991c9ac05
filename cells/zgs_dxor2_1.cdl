.SUBCKT zgs_dxor2_1 P P_N C C_N CK S_N VDD VSS
*.PININFO P:I P_N:I C:I C_N:I CK:I S_N:O VDD:B VSS:B
* precharge device
MP0 S_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* XOR network
MN0 S_N P n1 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN1 n1 C_N foot VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN2 S_N P_N n2 VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
MN3 n2 C foot VSS sg13_lv_nmos m=1 w=0.96u l=130.00n ng=1
* foot
MN4 foot CK VSS VSS sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
.ENDS
