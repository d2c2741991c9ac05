* keeper drawn at 0.15 um, narrower than a contact allows
.SUBCKT narrow_keeper X Y VDD VSS
*.PININFO X:I Y:O VDD:B VSS:B
MN0 Y X VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 X Y VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
.ENDS
