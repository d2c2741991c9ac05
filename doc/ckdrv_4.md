# zgs_ckdrv_4 clock driver

The driver makes both clock phases of the slice from one input. CK follows CLK and drives the N stacks, about 55 fF of gate. CKB is the complement and drives the P blocks, about 5 fF. Each CK edge must arrive together with the opposite CKB edge at these loads, because a CKB edge that leads CK eats into the precharge margin of the footless P blocks. The design review of the architecture found that with equal last stages CKB would lead by some tens of picoseconds, so each output is sized for its own load.

These loads are those of the N stacks at their first sizes. The re-sized stacks ("Sizing of the core cells") have feet of 1.92 um, so CK now drives 48 um of NMOS gate in the block where it drove 18.5 um. At the slice's loads the sizing bench measures a CK slew (20% to 80%) of 162 ps and CKB up to 129 ps later than CK at the slow corner. The outputs are to be re-sized for the clock loads of the extracted block, and `signoff/pending` keeps that as a row.

| Port | Direction | Function | Load in the slice |
|---|---|---|---|
| CLK | input | clock | |
| CK | output | CLK | 55 fF |
| CKB | output | !CLK | 5 fF |
| VDD, VSS | supply | | |

## Structure

CLK drives an input inverter whose output, the internal net CLKB, feeds two branches. The CK branch is a large inverter. The CKB branch is a transmission gate that is always on (NMOS gate on VDD, PMOS gate on VSS), so CKB is CLKB delayed by the gate's resistance into the small CKB load. Its long channels make that delay equal to the CK inverter's delay into 55 fF. When CKB falls, the NMOS of the gate carries most of the current, and when CKB rises, the PMOS does, so each edge is tuned by one channel length.

| Device | Type | W (total) | L | Fingers | Role |
|---|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 1.48 um | 0.13 um | 2 | input inverter |
| MP0 | sg13_lv_pmos | 2.24 um | 0.13 um | 2 | input inverter |
| MN1 | sg13_lv_nmos | 2.96 um | 0.13 um | 4 | CK inverter |
| MP1 | sg13_lv_pmos | 5.60 um | 0.13 um | 5 | CK inverter |
| MN2 | sg13_lv_nmos | 0.30 um | 0.40 um | 1 | transmission gate, CKB fall |
| MP2 | sg13_lv_pmos | 0.30 um | 0.17 um | 1 | transmission gate, CKB rise |

The schematic fixes each device's finger count, so the N fingers are 0.74 um and the P fingers 1.12 um, the synthesiser's limits when the cell was sized (the template now allows 1.00 um and 1.20 um), and both transmission gate devices are at the contactable 0.30 um. The six devices use 15 fingers on 9 gate columns. The CK inverter is sized for a CK slew (20% to 80%) below 60 ps at tt, and the input inverter has a little under half its gate width.

## Sizing

The CK branch was sized first, and the two channel lengths of the CKB branch were then swept at tt and ss. The same sweep covers the alternative of a slow inverter from CLK to CKB (N and P both 0.30 um wide). Both testbenches drive CLK from an ideal source with a 40 ps ramp from 20% to 80%, with no input inverter. Skew is the CKB time less the CK time at 50% of VDD, so a negative skew means that CKB leads.

The sweep is `benches/ckdrv_size.sp`, run at each corner with

```
$PYTHON_EXE benches/run_study.py benches/ckdrv_size.sp --corner typ_1p20V_25C --out build/bench/ckdrv_size/typ_1p20V_25C
$PYTHON_EXE benches/run_study.py benches/ckdrv_size.sp --corner slow_1p08V_125C --out build/bench/ckdrv_size/slow_1p08V_125C
```

and its results are the `sweep` lines of `run.log` in each folder. The table gives the best point of each structure, the one with the smallest worst skew over both corners.

| CKB path | N length | P length | tt, CK rise | tt, CK fall | ss, CK rise | ss, CK fall |
|---|---|---|---|---|---|---|
| transmission gate | 0.40 um | 0.17 um | -3.14 ps | -1.99 ps | 3.06 ps | 2.71 ps |
| inverter from CLK | 0.52 um | 0.15 um | -5.56 ps | 3.18 ps | 6.61 ps | 5.87 ps |

The transmission gate was chosen. Its worst skew is about half that of the inverter, and it is far less sensitive to its P length. At tt, 20 nm more P length moves the skew at the CK fall by 2.5 ps to 3.1 ps with the gate, and by 11 ps to 13 ps with the inverter, whose lone 0.30 um PMOS then sets the whole CKB rise. The gate's CKB branch shares the input inverter with CK, so only the last stages differ, which is why it tracks better from tt to ss. The remaining drift from tt to ss is +6.2 ps at the CK rise and +4.7 ps at the CK fall, and the chosen lengths split it about zero.

## Schematic figures

These figures come from the skew testbench `benches/ckdrv_skew.sp` run on the schematic of `cells/zgs_ckdrv_4.cdl`, with no wiring parasitics. The commands are

```
signoff sim signoff/zgs.toml ckdrv_skew --schematic --corner typ_1p20V_25C
signoff sim signoff/zgs.toml ckdrv_skew --schematic --corner slow_1p08V_125C
```

All values are in ps. Delays are from the 50% point of CLK to the 50% point of the output.

| Corner | CK rise | CKB fall | Skew at CK rise | CK fall | CKB rise | Skew at CK fall | Worst skew | CK slew, rise / fall |
|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 92.18 | 89.04 | -3.14 | 107.92 | 105.93 | -1.99 | -3.14 | 55.18 / 55.78 |
| ss, 1.08 V, 125 C | 135.89 | 138.95 | 3.06 | 160.21 | 162.92 | 2.71 | 3.06 | 85.51 / 91.18 |

The slew target holds at tt. At ss the CK slew is about 91 ps, which is not a limit of this cell.

The extracted figures come from the same testbench, which signoff runs on the extracted netlist at every corner as the bench `ckdrv_skew`, and they are not repeated here. The EZMODL precharge margin row subtracts the skew that is measured at the cells' clock pins in the extracted block, which also includes the clock wiring.

## Not run

No mismatch samples, no fast corner and no CLK edge from a real driver were simulated. The loads are lumped capacitors at the outputs.
