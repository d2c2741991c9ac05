* static three-input NOR with every device at two fingers
.SUBCKT fingers2_nor3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* pull-up stack
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP1 p2 B p1 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP2 Y C p2 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
* pull-down
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=2
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=2
MN2 Y C VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=2
.ENDS
