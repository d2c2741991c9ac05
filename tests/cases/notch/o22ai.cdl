* OR-AND-invert of two pairs, with unequal finger widths and two long devices
.SUBCKT notch_o22ai A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MN0 nx B1 VSS VSS sg13_lv_nmos m=1 w=550n l=130n ng=1
MN1 VSS B2 nx VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN2 Y A1 nx VSS sg13_lv_nmos m=1 w=1480n l=160n ng=2
MP3 pb B1 VDD VDD sg13_lv_pmos m=1 w=1120n l=160n ng=1
MP4 VDD A1 pa VDD sg13_lv_pmos m=1 w=500n l=130n ng=1
MP5 pa A2 Y VDD sg13_lv_pmos m=1 w=2240n l=130n ng=2
MN6 nx A2 Y VSS sg13_lv_nmos m=1 w=550n l=130n ng=1
MP7 pb B2 Y VDD sg13_lv_pmos m=1 w=1120n l=130n ng=1
.ENDS
