# Core cells

These nine cells and the clock driver and keeper inverter make up the carry block. Their schematics in `cells/` are the synthesiser's inputs and the LVS references. N stacks precharge while CK is low and evaluate while it is high. P blocks pre-discharge while CKB is high and evaluate while it is low. Their inputs are raw nodes of N stacks, so an input is high during pre-discharge and falls during evaluation when its signal is true. A precharged raw node is always an output whose name ends in `_N`, and dual-rail inputs come as `X` and `X_N`.

The devices have the first sizes of the plan. N stack and foot NMOS are 0.74 um by 0.13 um, precharge PMOS 0.50 um by 0.13 um, P-block PMOS (the head device too) 1.12 um by 0.13 um and pre-discharge NMOS 0.30 um by 0.13 um. NMOS bulks are on VSS and PMOS bulks on VDD.

| Cell | Function during evaluation | Inputs | Outputs | Devices |
|---|---|---|---|---|
| `zgs_modl_gen2_1` | G0_N = !(A0 B0), EG1_N = !(A1 B1 + (A1 ^ B1) A0 B0) | A0 B0 A1 A1_N B1 B1_N CK | G0_N EG1_N | 11 |
| `zgs_modl_prop2_1` | P0_N = !(A0 ^ B0), EP1_N = !((A1 ^ B1)(A0 ^ B0)) | A0 A0_N B0 B0_N A1 A1_N B1 B1_N CK | P0_N EP1_N | 11 |
| `zgs_zmodl_gg4_1` | GG3 = EG3 + EP3 EG1 | EG3_N EP3_N EG1_N CKB | GG3 | 6 |
| `zgs_domino_ao21_1` | F1_N = !(A + B C) | A B C CK | F1_N | 5 |
| `zgs_modl_ao21d_1` | F1_N = !(A + B C), F2_N = !(D (A + B C)) | A B C D CK | F1_N F2_N | 7 |
| `zgs_zmodl_gp4_1` | GP3 = EP3 EP1 | EP3_N EP1_N CKB | GP3 | 5 |
| `zgs_ezmodl_gg4_1` | GG3 = EG3 + EP3 EG1 | EG3_N EP3_N EG1_N CKB | GG3 | 5 |
| `zgs_ezmodl_gp4_1` | GP3 = EP3 EP1 | EP3_N EP1_N CKB | GP3 | 4 |
| `zgs_dxor2_1` | S_N = !(P ^ C) | P P_N C C_N CK | S_N | 6 |

## Structure

In `zgs_modl_gen2_1`, G0_N discharges through A0 and B0 in series to the shared foot, EG1_N reaches G0_N through the XOR of A1 and B1 (A1 in series with B1_N, in parallel with A1_N in series with B1), and a series A1 B1 branch runs from EG1_N to the foot. We use the XOR rather than an OR of A1 and B1 because the XOR and the A1 B1 branch never conduct together, whereas an OR would discharge G0_N through the A1 B1 branch when A1 = B1 = 1 and A0 B0 = 0.

In `zgs_modl_prop2_1`, the XOR of A0 and B0 runs from P0_N to the foot and the XOR of A1 and B1 from EP1_N to P0_N, so EP1_N falls only when both bit pairs propagate.

In `zgs_zmodl_gg4_1`, a head PMOS on CKB feeds the node `top`, from which a PMOS on EG3_N and the series pair EP3_N, EG1_N (inner node `mid`) reach GG3, and two NMOS on CKB pre-discharge GG3 and `mid`.

`zgs_domino_ao21_1` is a footed domino gate with A in parallel with the series pair B, C between F1_N and the foot.

`zgs_modl_ao21d_1` is the same stack with a second precharged node F2_N, which reaches F1_N through D.

In `zgs_zmodl_gp4_1`, the head PMOS on CKB is followed by the series pair EP3_N, EP1_N to GP3, with pre-discharge NMOS on GP3 and on `mid`.

`zgs_ezmodl_gg4_1` has the network of `zgs_zmodl_gg4_1` with `top` tied to VDD. Without the head device it works only while CKB is low or every input is high.

`zgs_ezmodl_gp4_1` is `zgs_zmodl_gp4_1` without its head device, under the same condition.

`zgs_dxor2_1` is a precharged S_N over the dual-rail XOR of P and C (P with C_N, P_N with C) and a foot on CK.

The inner node of each series PMOS pair has a pre-discharge NMOS. Without it, the node keeps VDD from an evaluation in which only the upper device conducted, and when later only the device next to the output turns on, that charge lifts the output.

## Sign-off of the central cells

`zgs_modl_gen2_1`, `zgs_modl_prop2_1` and `zgs_zmodl_gg4_1` are in the library that `signoff` judges, beside `zgs_kpinv_1` and `zgs_ckdrv_4`. Each passes drc, abutment, lvs, pex, lef, original and logic, and logic runs at `typ_1p20V_25C` and `slow_1p08V_125C` on the netlist that `signoff extract` writes. Their Liberty files keep the function only, so the liberty and arcs items stand in `signoff/pending` until the characteriser writes the tables.

The Verilog models and the Liberty functions include the clock, for example `G0_N = !(CK & A0 & B0)`, so an output is at its precharge level while CK is low (CKB high for the P block). The models say so in a comment.

The two N stacks are judged with `precharge = "!CK"`, so the inputs change only while CK is low, and with a `legal` expression that keeps each dual-rail pair complementary. Each raw node carries a `zgs_kpinv_1` as a fixture, as it does in the block. The P block is judged on a list of vectors of our own. They pre-discharge with every input high, evaluate each path (EG3_N alone, then EP3_N and EG1_N), pre-discharge again with the inputs still low and then return them high. Steps 11 to 16 charge `mid` in one evaluation (EP3_N alone) and then let only EG1_N fall, so a missing pre-discharge device on `mid` would show as a raised GG3. The head device is off while CKB is high, so no step sets the network against the pre-discharge devices and every step is judged.

| Cell | Sites | Area (um2) | Wiring (fF) | Logic steps per output |
|---|---|---|---|---|
| `zgs_modl_gen2_1` | 16 | 29.030 | 5.55 | 79 |
| `zgs_modl_prop2_1` | 15 | 27.216 | 7.03 | 59 |
| `zgs_zmodl_gg4_1` | 10 | 18.144 | 3.08 | 23 |

Every step agreed with the Verilog model and the Liberty function at both corners. The figures come from `signoff run signoff/zgs.toml` in the `.ci/run` of commit ca43671 on a clean clone (figures `CELL.area_um2` and `CELL.wiring_fF`, and the logic items, in its `build/signoff/zgs/report.json`).

## Charge-sharing droop

The droop bench (`[[bench]] droop`, deck `benches/droop.sp`, written by `benches/droop.py deck`) drives the extracted `zgs_modl_gen2_1` and `zgs_modl_prop2_1` from an extracted `zgs_ckdrv_4` that carries the slice's 55 fF on CK and 5 fF on CKB, so CK has the driver's own edge at that load. Each raw node carries an extracted `zgs_kpinv_1` and 5 fF of wire.

Every legal input vector is applied once as a test. Before each test, the vectors that take both outputs low run one cycle each, which discharges every inner node of the stack (n1 to n4 and the foot). In these cycles the inputs fall again 100 ps before CLK falls, so no inner node is charged when precharge starts, and the floating inner nodes are coupled about 0.2 V below ground, which makes the test slightly harsher. Every input is low when an evaluation starts, as it is when it comes from a domino stage, so the inner nodes stay discharged until the test inputs rise, 400 ps after CLK, when CK has settled high. In a test the inputs fall only in the next precharge, so their coupling does not reach a node that is being judged. This is the sequence that shares the most charge with a node that must stay high. The bench checks each of these conditions in the waveforms and fails when one does not hold. A raw node is judged in every test whose function keeps it high, and its margin is its lowest voltage there less the switching threshold of `zgs_kpinv_1` (where its output equals its input), found by a DC sweep of the extracted cell in the same run.

| Node | Corner | Lowest (mV) | Threshold (mV) | Margin (mV) | Worst test |
|---|---|---|---|---|---|
| G0_N | `typ_1p20V_25C` | 1180.2 | 635.9 | 544.4 | A0=1 B0=0 A1=1 B1=1 |
| G0_N | `slow_1p08V_125C` | 1057.7 | 574.0 | 483.8 | A0=1 B0=0 A1=1 B1=1 |
| EG1_N | `typ_1p20V_25C` | 1180.9 | 635.9 | 545.0 | A0=1 B0=1 A1=0 B1=0 |
| EG1_N | `slow_1p08V_125C` | 1064.4 | 574.0 | 490.5 | A0=1 B0=1 A1=0 B1=0 |
| P0_N | `typ_1p20V_25C` | 1187.8 | 635.9 | 551.9 | A0=1 B0=1 A1=1 B1=1 |
| P0_N | `slow_1p08V_125C` | 1066.6 | 574.0 | 492.6 | A0=1 B0=1 A1=1 B1=1 |
| EP1_N | `typ_1p20V_25C` | 1178.1 | 635.9 | 542.2 | A0=0 B0=1 A1=1 B1=1 |
| EP1_N | `slow_1p08V_125C` | 1061.0 | 574.0 | 487.1 | A0=0 B0=1 A1=1 B1=1 |

The worst test is given by its true inputs (the `_N` rails are their complements). The worst node is G0_N at the slow corner, 483.8 mV above the threshold, so `droop.margin_mv` meets the 100 mV of row `droop_margin` with room, and no circuit change was needed. The lowest voltages lie only 12 mV to 23 mV below the supply, because the rising inputs also couple charge into the raw node and into the inner nodes through their gate overlaps, which offsets a large part of the charge that the inner nodes take. The figures come from bench `droop` of `signoff run signoff/zgs.toml` in the `.ci/run` of commit ca43671 on a clean clone, and `.ci/run` prints the per-node report (`droop_nodes.txt`) of every run.

A test (`tests/py/test_droop_estimate.py`) runs the worst test of G0_N at tt on the extracted netlists and compares its droop with a charge estimate from the extracted wiring capacitances and the junction and overlap capacitances of the kit's model cards. It counts the charge that the junctions, wiring and overlaps of n1 and n3 take as they rise, less the charge that the rising gates bring, and the overlap charge that the gates push into G0_N, over the 13.2 fF of G0_N. Run with `pytest -s` in the same clone, the test printed an estimate of 32.4 mV against 29.5 mV simulated, and it allows 35%.
