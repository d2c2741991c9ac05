.SUBCKT zgs_test_model A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=740n l=450n
.ENDS
