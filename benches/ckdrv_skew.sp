zgs_ckdrv_4 CK and CKB edges at the slice loads
.param tramp = 66.667p

Xdut CLK CK CKB VDD VSS zgs_ckdrv_4
Vdd VDD 0 {vdd}
Vss VSS 0 0

* 40 ps from 20% to 80%, from an ideal source
Vclk CLK 0 PULSE(0 {vdd} 200p {tramp} {tramp} 1n 2.4n)

* slice loads
Cck CK 0 55f
Cckb CKB 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 2.4n 0 0.5p
wrdata ckdrv_skew.txt v(clk) v(ck) v(ckb)
.endc
.end
