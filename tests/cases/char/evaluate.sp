* CK to G0_N of zgs_modl_gen2_1, evaluate edge, at one point of its table, measured by ngspice's own .meas
{header}
.include {gen2}
.include {kpinv}
vdd VDD 0 {{vdd}}
vss VSS 0 0
{levels}
* CK: 20% to 80% in 96.6 ps, so the straight ramp lasts 161 ps
vck CK 0 PWL(0 0 100p 0 261p {{vdd}})
xdut A0 B0 A1 A1_N B1 B1_N CK G0_N EG1_N VDD VSS zgs_modl_gen2_1
xkeep0 G0_N g0 VDD VSS zgs_kpinv_1
xkeep1 EG1_N eg1 VDD VSS zgs_kpinv_1
* the sibling loads of the fixture
csibling0 G0_N 0 16f
csibling1 EG1_N 0 16f
cload G0_N 0 23.4f
.control
set num_threads=1
tran 1p 3n
meas tran delay trig v(CK) val={half} rise=1 targ v(G0_N) val={half} fall=1
meas tran slew trig v(G0_N) val={upper} fall=1 targ v(G0_N) val={lower} fall=1
print delay slew
.endc
.end
