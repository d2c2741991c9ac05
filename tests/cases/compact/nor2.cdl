* static two-input NOR at the sizes of a drive-1 cell
.SUBCKT compact_nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP0 Y A p1 VDD sg13_lv_pmos m=1 w=1120n l=130n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1120n l=130n ng=1
.ENDS
