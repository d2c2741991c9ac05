* hold of A to the end of the evaluation of zgs_domino_ao21_1, with the restored output's highest point after CK falls
{header}
.include {ao21}
.include {kpinv}
vdd VDD 0 {{vdd}}
vss VSS 0 0
{levels}
vck CK 0 PWL(0 0 200p 0 250p {{vdd}} {fall_start}n {{vdd}} {fall_end}n 0 10n 0)
va A 0 PWL(0 0 {rise_start}n 0 {rise_end}n {{vdd}} 10n {{vdd}})
xdut A B C CK F1_N VDD VSS zgs_domino_ao21_1
xkeep F1_N f1 VDD VSS zgs_kpinv_2
.control
set num_threads=1
option method=gear
tran 1p 4n 0 5p
meas tran peak max v(f1) from=1n to=4n
print peak
.endc
.end
