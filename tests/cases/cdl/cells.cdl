* zgs reader test cells

.SUBCKT zgs_test_inv A Y
+ VDD VSS
*.PININFO A:I Y:O
*.PININFO VDD:B
MN0 Y A VSS VSS sg13_lv_nmos
+ w=1.48u l=130.00n ng=2 m=1
* comment between cards

MP0 Y A VDD VDD sg13_lv_pmos l=0.13u
+ w=2.24u
+ ng=2 m=3
.ENDS zgs_test_inv

.subckt zgs_test_sizes A VDD VSS
*.pininfo A:i VDD:b
mn1 d1 A VSS VSS SG13_LV_NMOS w=740n l=130n
MN2 d2 A VSS VSS sg13_lv_nmos M=2 NG=1 L=0.13U W=0.74u
MN3 d3 A VSS VSS sg13_lv_nmos w = 7.4e-7 l = 1.3e-7
.ends
