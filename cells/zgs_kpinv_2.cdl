.SUBCKT zgs_kpinv_2 X Y VDD VSS
*.PININFO X:I Y:O VDD:B VSS:B
* output inverter, 2 times that of zgs_kpinv_1
MN0 Y X VSS VSS sg13_lv_nmos m=1 w=0.84u l=130.00n ng=1
MP0 Y X VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
* keeper, as in zgs_kpinv_1
MP1 X Y VDD VDD sg13_lv_pmos m=1 w=300.00n l=520.00n ng=1
.ENDS
