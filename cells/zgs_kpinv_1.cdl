.SUBCKT zgs_kpinv_1 X Y VDD VSS
*.PININFO X:I Y:O VDD:B VSS:B
* output inverter
MN0 Y X VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* keeper
MP1 X Y VDD VDD sg13_lv_pmos m=1 w=300.00n l=520.00n ng=1
.ENDS
