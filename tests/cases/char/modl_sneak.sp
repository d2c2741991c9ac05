* zgs_modl_gen2_1 with A0 = B0 = 0 and B1 = 1: EG1_N falls through A1 and B1, then A1 swaps with A1_N during evaluation
{header}
.include {gen2}
.include {kpinv}
vdd VDD 0 {{vdd}}
vss VSS 0 0
va0 A0 0 0
vb0 B0 0 0
vb1 B1 0 {{vdd}}
vb1_n B1_N 0 0
vck CK 0 PWL(0 0 200p 0 250p {{vdd}})
va1 A1 0 PWL(0 {{vdd}} 1n {{vdd}} 1.03n 0)
va1_n A1_N 0 PWL(0 0 1n 0 1.03n {{vdd}})
xdut A0 B0 A1 A1_N B1 B1_N CK G0_N EG1_N VDD VSS zgs_modl_gen2_1
xkeep0 G0_N g0 VDD VSS zgs_kpinv_1
xkeep1 EG1_N eg1 VDD VSS zgs_kpinv_1
csibling0 G0_N 0 16f
csibling1 EG1_N 0 16f
.control
set num_threads=1
option method=gear
tran 2p 6n
meas tran evaluated min v(EG1_N) from=0.3n to=1n
meas tran after max v(EG1_N) from=1.1n to=6n
print evaluated after
.endc
.end
