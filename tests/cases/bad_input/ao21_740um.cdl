* footed domino AO21 with every device at 740 um
.SUBCKT zgs_domino_ao21_1 A B C CK F1_N VDD VSS
*.PININFO A:I B:I C:I CK:I F1_N:O VDD:B VSS:B
MP0 F1_N CK VDD VDD sg13_lv_pmos m=1 w=740u l=130n ng=1
MN0 F1_N A foot VSS sg13_lv_nmos m=1 w=740u l=130n ng=1
MN1 F1_N B n1 VSS sg13_lv_nmos m=1 w=740u l=130n ng=1
MN2 n1 C foot VSS sg13_lv_nmos m=1 w=740u l=130n ng=1
MN3 foot CK VSS VSS sg13_lv_nmos m=1 w=740u l=130n ng=1
.ENDS
