* EG3_N to GG3 of zgs_zmodl_gg4_1 at its slowest slew and lightest load, EG1_N low before the edge as the arc's when states
{header}
.include {gg4}
vdd VDD 0 {{vdd}}
vss VSS 0 0
{levels}
vckb CKB 0 PWL(0 {{vdd}} 100p {{vdd}} 150p 0)
* 20% to 80% in 2507.4 ps, so the straight ramp lasts 4179 ps
veg3_n EG3_N 0 PWL(0 {{vdd}} 1n {{vdd}} 5.179n 0)
xdut EG3_N EP3_N EG1_N CKB GG3 VDD VSS zgs_zmodl_gg4_1
cload GG3 0 1f
.control
set num_threads=1
tran 1p 7n
meas tran delay trig v(EG3_N) val={half} fall=1 targ v(GG3) val={half} rise=1
meas tran slew trig v(GG3) val={lower} rise=1 targ v(GG3) val={upper} rise=1
print delay slew
.endc
.end
