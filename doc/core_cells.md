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

## Schematic check

We checked each schematic once at tt (the kit's `mos_tt` models, 1.20 V, 25 C) with 10 fF on each output. A short script turned each CDL into an ngspice deck with the M cards as X cards of the kit's models and ran one single-threaded batch transient per cell. Each vector took 2 ns, with 1 ns of precharge (or pre-discharge) and 1 ns of evaluation and 50 ps clock and input edges. N-stack inputs changed while CK was low. P-block inputs were high during pre-discharge and the true ones fell 100 ps after CKB fell. They rose again 100 ps after CKB rose for the ZMODL cells and 100 ps before CKB rose for the EZMODL cells, so the footless cells saw only vectors where CKB is low or every input is high. All combinations of the data inputs were applied (dual-rail pairs complementary), first in ascending and then in descending order, so each vector followed two different predecessors. The outputs were sampled at the middle of each precharge phase and just before the end of each evaluation phase, and a high had to exceed 90% of VDD and a low had to stay below 10%.

All outputs matched their functions in all vectors, and no vector failed. The lowest high was 1.199 V, and the highest low was 2.6 mV (EG1_N of `zgs_modl_gen2_1`). Precharged nodes that stay high during evaluation rise to about 1.22 V from CK coupling through the precharge PMOS, and P-block outputs that stay low dip to about -76 mV when CKB falls.
