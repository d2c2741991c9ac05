* static AND-OR-invert of three pairs
.SUBCKT stress_aoi222 A1 A2 B1 B2 C1 C2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C1:I C2:I Y:O VDD:B VSS:B
* pull-down pairs
MN0 Y A1 na VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 na A2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B1 nb VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 nb B2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y C1 nc VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 nc C2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* pull-up groups
MP0 pa A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 pa A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 pb B1 pa VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 pb B2 pa VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y C1 pb VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 Y C2 pb VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
