* inverter whose NMOS is wider than the 740 nm that was once the typed finger limit
.SUBCKT compact_wide_nmos A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=770n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1120n l=130n ng=1
.ENDS
