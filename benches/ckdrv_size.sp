zgs_ckdrv_4 sizing of the CKB path against the CK inverter at 55 fF
.param tramp = 66.667p
.param tg_ln = 0.40u tg_lp = 0.17u
.param inv_ln = 0.50u inv_lp = 0.15u

* CK path as in the cell, CKB through an always-on transmission gate
.subckt ckdrv_gate CLK CK CKB VDD VSS
XMN0 CLKB CLK VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP0 CLKB CLK VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XMN1 CK CLKB VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XMP1 CK CLKB VDD VDD sg13_lv_pmos w=5.60u l=0.13u ng=5
XMN2 CKB VDD CLKB VSS sg13_lv_nmos w=0.30u l={tg_ln} ng=1
XMP2 CKB VSS CLKB VDD sg13_lv_pmos w=0.30u l={tg_lp} ng=1
.ends

* the alternative: CKB from a slow inverter on CLK
.subckt ckdrv_inverter CLK CK CKB VDD VSS
XMN0 CLKB CLK VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP0 CLKB CLK VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XMN1 CK CLKB VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XMP1 CK CLKB VDD VDD sg13_lv_pmos w=5.60u l=0.13u ng=5
XMN2 CKB CLK VSS VSS sg13_lv_nmos w=0.30u l={inv_ln} ng=1
XMP2 CKB CLK VDD VDD sg13_lv_pmos w=0.30u l={inv_lp} ng=1
.ends

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} 200p {tramp} {tramp} 1n 2.4n)

Xgate CLK CKG CKBG VDD VSS ckdrv_gate
Cckg CKG 0 55f
Cckbg CKBG 0 5f

Xinverter CLK CKI CKBI VDD VSS ckdrv_inverter
Ccki CKI 0 55f
Cckbi CKBI 0 5f

.control
set num_threads=1

* transmission gate lengths
foreach ln 0.36u 0.38u 0.40u 0.42u
  foreach lp 0.15u 0.17u 0.19u
    alterparam tg_ln = $ln
    alterparam tg_lp = $lp
    reset
    tran 0.5p 2.4n 0 0.5p
    let half = v(vdd)[0] / 2
    meas tran ck_rise trig v(clk) val=$&half rise=1 targ v(ckg) val=$&half rise=1
    meas tran ckb_fall trig v(clk) val=$&half rise=1 targ v(ckbg) val=$&half fall=1
    meas tran ck_fall trig v(clk) val=$&half fall=1 targ v(ckg) val=$&half fall=1
    meas tran ckb_rise trig v(clk) val=$&half fall=1 targ v(ckbg) val=$&half rise=1
    let at_rise = (ckb_fall - ck_rise) * 1e12
    let at_fall = (ckb_rise - ck_fall) * 1e12
    echo "sweep gate ln $ln lp $lp skew_ckrise_ps $&at_rise skew_ckfall_ps $&at_fall"
  end
end

* inverter lengths
alterparam tg_ln = 0.40u
alterparam tg_lp = 0.17u
foreach ln 0.46u 0.48u 0.50u 0.52u
  foreach lp 0.13u 0.15u 0.17u
    alterparam inv_ln = $ln
    alterparam inv_lp = $lp
    reset
    tran 0.5p 2.4n 0 0.5p
    let half = v(vdd)[0] / 2
    meas tran ck_rise trig v(clk) val=$&half rise=1 targ v(cki) val=$&half rise=1
    meas tran ckb_fall trig v(clk) val=$&half rise=1 targ v(ckbi) val=$&half fall=1
    meas tran ck_fall trig v(clk) val=$&half fall=1 targ v(cki) val=$&half fall=1
    meas tran ckb_rise trig v(clk) val=$&half fall=1 targ v(ckbi) val=$&half rise=1
    let at_rise = (ckb_fall - ck_rise) * 1e12
    let at_fall = (ckb_rise - ck_fall) * 1e12
    echo "sweep inverter ln $ln lp $lp skew_ckrise_ps $&at_rise skew_ckfall_ps $&at_fall"
  end
end
.endc
.end
