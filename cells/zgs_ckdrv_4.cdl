.SUBCKT zgs_ckdrv_4 CLK CK CKB VDD VSS
*.PININFO CLK:I CK:O CKB:O VDD:B VSS:B
* input inverter
MN0 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
* CK output inverter
MN1 CK CLKB VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP1 CK CLKB VDD VDD sg13_lv_pmos m=1 w=5.60u l=130.00n ng=5
* always-on transmission gate to CKB
* Its long channels set the CKB delay equal to that of the CK inverter at 55 fF.
MN2 CKB VDD CLKB VSS sg13_lv_nmos m=1 w=300.00n l=400.00n ng=1
MP2 CKB VSS CLKB VDD sg13_lv_pmos m=1 w=300.00n l=170.00n ng=1
.ENDS
