* the .ENDS is missing
.SUBCKT zgs_test_open A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
