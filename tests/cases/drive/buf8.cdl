* static buffer with both stages at 8 fingers per device
.SUBCKT drive_buf8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=5.92u l=130n ng=8
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=8.96u l=130n ng=8
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=5.92u l=130n ng=8
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=8.96u l=130n ng=8
.ENDS
