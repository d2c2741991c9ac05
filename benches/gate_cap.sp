Gate capacitance per um of the lv devices, from the charge that a gate takes over a full swing
* Source, drain and bulk sit at the rail where the device is off at the start, so the charge covers
* the overlaps and the channel as it turns on.

Vdd VDD 0 {vdd}
Vn gn 0 PWL(0 0 1n {vdd})
XMN 0 gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vp gp 0 PWL(0 {vdd} 1n 0)
XMP VDD gp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* charge in C and capacitance in F, per um of width
.meas tran n_charge INTEG par('-i(Vn)') FROM=0 TO=1.1n
.meas tran p_charge INTEG par('i(Vp)') FROM=0 TO=1.1n
.meas tran n_gate_f_per_um PARAM='n_charge/vdd'
.meas tran p_gate_f_per_um PARAM='p_charge/vdd'
.tran 1p 1.2n
