* AND-OR-invert of two pairs, with unequal finger widths and two long N devices
.SUBCKT notch_a22oi A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MN0 na A1 Y VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN1 Y B1 nb VSS sg13_lv_nmos m=1 w=550n l=130n ng=1
MN2 VSS A2 na VSS sg13_lv_nmos m=1 w=1000n l=200n ng=2
MP3 VDD A1 py VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP4 Y B1 py VDD sg13_lv_pmos m=1 w=500n l=130n ng=1
MN5 VSS B2 nb VSS sg13_lv_nmos m=1 w=1480n l=160n ng=2
MP6 py B2 Y VDD sg13_lv_pmos m=1 w=2240n l=130n ng=2
MP7 VDD A2 py VDD sg13_lv_pmos m=1 w=1500n l=130n ng=2
.ENDS
