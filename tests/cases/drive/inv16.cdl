* static inverter at 16 fingers per device, the drive-1 sizes of compact_inv in parallel
.SUBCKT drive_inv16 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=11.84u l=130n ng=16
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=17.92u l=130n ng=16
.ENDS
