* AND-OR-invert of one pair and one input, with a wide P pair and a narrow N input device
.SUBCKT notch_a21oi A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MN0 Y B VSS VSS sg13_lv_nmos m=1 w=420n l=160n ng=1
MP1 VDD A1 py VDD sg13_lv_pmos m=1 w=1120n l=200n ng=1
MP2 py B Y VDD sg13_lv_pmos m=1 w=2240n l=130n ng=2
MP3 py A2 VDD VDD sg13_lv_pmos m=1 w=500n l=130n ng=1
MN4 nx A1 Y VSS sg13_lv_nmos m=1 w=1480n l=130n ng=2
MN5 nx A2 VSS VSS sg13_lv_nmos m=1 w=1480n l=130n ng=2
.ENDS
