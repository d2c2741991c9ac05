Fan-out-of-4 delay of the keeper inverter's output stage, for the logical-effort unit
* Each inverter of the chain has the P/N ratio of zgs_kpinv_1 and four times the width of the one before,
* so the third stage sees a fan-out of four with realistic edges on its input.

.subckt fo4_inverter A Y VDD VSS m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m={m}
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m={m}
.ends

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin in 0 PULSE(0 {vdd} 100p 30p 30p 1n 2n)
X1 in n1 VDD VSS fo4_inverter m=1
X2 n1 n2 VDD VSS fo4_inverter m=4
X3 n2 n3 VDD VSS fo4_inverter m=16
X4 n3 n4 VDD VSS fo4_inverter m=64
X5 n4 n5 VDD VSS fo4_inverter m=256

* delays of the third stage in s, between 50% points
.meas tran fo4_fall TRIG v(n2) VAL={vdd/2} RISE=1 TARG v(n3) VAL={vdd/2} FALL=1
.meas tran fo4_rise TRIG v(n2) VAL={vdd/2} FALL=1 TARG v(n3) VAL={vdd/2} RISE=1
.tran 0.5p 2.2n
