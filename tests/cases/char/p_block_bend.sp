* EG3_N to GG3 of zgs_zmodl_gg4_1 at the lightest load, EG1_N falling with CKB early in evaluation as the arc's when states
{header}
.include {gg4}
vdd VDD 0 {{vdd}}
vss VSS 0 0
{levels}
vckb CKB 0 PWL(0 {{vdd}} 100p {{vdd}} 150p 0)
veg1_n EG1_N 0 PWL(0 {{vdd}} 100p {{vdd}} 150p 0)
* a straight ramp whose 20% to 80% time is the table's slew
veg3_n EG3_N 0 PWL(0 {{vdd}} 1n {{vdd}} {ramp_end}n 0)
xdut EG3_N EP3_N EG1_N CKB GG3 VDD VSS zgs_zmodl_gg4_1
cload GG3 0 1f
.control
set num_threads=1
tran 1p {stop}n
meas tran delay trig v(EG3_N) val={half} fall=1 targ v(GG3) val={half} rise=1
meas tran slew trig v(GG3) val={lower} rise=1 targ v(GG3) val={upper} rise=1
print delay slew
.endc
.end
