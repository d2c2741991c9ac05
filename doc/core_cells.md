# Core cells

These nine cells, the clock driver and the keeper inverters make up the carry block. Their schematics in `cells/` are the synthesiser's inputs and the LVS references. N stacks precharge while CK is low and evaluate while it is high. P blocks pre-discharge while CKB is high and evaluate while it is low. Their inputs are raw nodes of N stacks, so an input is high during pre-discharge and falls during evaluation when its signal is true. A precharged raw node is always an output whose name ends in `_N`, and dual-rail inputs come as `X` and `X_N`.

The N stacks are re-sized from the plan's first sizes on the slice's evaluation path (`doc/sizing.md`). Their stack NMOS are 0.96 um by 0.13 um, the widest single finger that keeps its distance to the NWell of the kit's cells beside it, and each foot is 1.92 um in two fingers. The precharge PMOS keep 0.50 um by 0.13 um, the P-block PMOS (the head device too) 1.12 um by 0.13 um and the pre-discharge NMOS 0.30 um by 0.13 um. NMOS bulks are on VSS and PMOS bulks on VDD.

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

## Rules of use

The cells work as dynamic logic only where their inputs keep the rules below. The logic check of the sign-off applies no vector outside them, so a block that breaks one is outside what is signed off.

| Cells | Rule |
|---|---|
| N stacks (`zgs_modl_gen2_1`, `zgs_modl_prop2_1`, `zgs_domino_ao21_1`, `zgs_modl_ao21d_1`, `zgs_dxor2_1`) | Inputs change only while CK is low, so during evaluation they can only rise. Each dual-rail pair is complementary. Each raw node carries one keeper inverter, `zgs_kpinv_1`, `zgs_kpinv_2` or `zgs_kpinv_4`, as the droop table below lists it. |
| P blocks with a head device (`zgs_zmodl_gg4_1`, `zgs_zmodl_gp4_1`) | Inputs are raw nodes of N stacks, high while CKB is high, and can only fall during evaluation. |
| Footless P blocks (`zgs_ezmodl_gg4_1`, `zgs_ezmodl_gp4_1`) | As above, and CKB may be high only while every input is high. |

The last rule is the price of the missing head device. With CKB high and one input low, the 1.12 um PMOS of the network overpowers the 0.30 um pre-discharge NMOS, and the output stays high where the function `!CKB & f` says 0 (design review, R6). In the carry block that state lasts from the rise of CKB until the raw nodes that drive the cell have been precharged, so it is short only if CKB does not rise early against CK. The EZMODL precharge margin below measures how far CKB may move before an output goes wrong, at the rated period.

## Sign-off of the core cells

All nine dynamic cells are in the library that `signoff` judges, beside the three keeper inverters and `zgs_ckdrv_4`. Each passes drc, abutment, lvs, pex, lef, original and logic, and logic runs at `typ_1p20V_25C` and `slow_1p08V_125C` on the netlist that `signoff extract` writes. Their Liberty tables come from our own characteriser ("Characterisation"), and signoff's liberty and arcs checks pass on them at both corners, but for one bend point of `zgs_zmodl_gg4_1` that stands in `signoff/pending` as a 'tool:' row. The P blocks also declare `precharge = "CKB"` beside their vectors, and the EZMODL cells the legal set of their rule of use, which signoff's arcs check reads and its logic check leaves to the vectors.

The Verilog models and the Liberty functions include the clock, for example `G0_N = !(CK & A0 & B0)`, so an output is at its precharge level while CK is low (CKB high for a P block). The models say so in a comment.

The N stacks are judged with `precharge = "!CK"`, so the inputs change only while CK is low, and where they have dual-rail inputs with a `legal` expression that keeps each pair complementary. Each raw node carries its keeper inverter as a fixture, as it does in the block.

The P blocks are judged on lists of vectors of our own. Each list pre-discharges with every input high, evaluates every input vector once and returns the inputs high. The lists of the group generates charge `mid` in one evaluation (EP3_N alone) and then let only EG1_N fall in a later one, and those of the group propagates charge `mid` and then let only EP1_N fall, so a missing pre-discharge device on `mid` would show as a raised output. The cells with a head device return their inputs while CKB is high, when the head device is off. The footless cells raise CKB and their inputs in the same step, as the block does when CK falls, and are never given CKB high with an input low. A test (`tests/py/test_logic_vectors.py`) holds the lists to both points.

| Cell | Sites | Area (um2) | Wiring (fF) | Logic steps per output |
|---|---|---|---|---|
| `zgs_modl_gen2_1` | 11 | 19.958 | 5.25 | 79 |
| `zgs_modl_prop2_1` | 17 | 30.845 | 5.82 | 59 |
| `zgs_zmodl_gg4_1` | 7 | 12.701 | 2.91 | 31 |
| `zgs_zmodl_gp4_1` | 6 | 10.886 | 2.66 | 15 |
| `zgs_ezmodl_gg4_1` | 6 | 10.886 | 2.48 | 27 |
| `zgs_ezmodl_gp4_1` | 5 | 9.072 | 2.12 | 18 |
| `zgs_domino_ao21_1` | 6 | 10.886 | 2.83 | 58 |
| `zgs_modl_ao21d_1` | 8 | 14.515 | 3.75 | 114 |
| `zgs_dxor2_1` | 7 | 12.701 | 3.12 | 16 |

Every step agreed with the Verilog model and the Liberty function at both corners. The figures come from `signoff run signoff/zgs.toml` on commit bb3af85, after the re-sizing (figures `CELL.area_um2` and `CELL.wiring_fF`, and the logic items, in its `build/signoff/zgs/report.json`), and `doc/sizing.md` compares the areas with those of the first sizes. The cells are compacted (see "Placement and routing of the core cells"), except `zgs_modl_prop2_1`, which is still built on site centres.

## Charge-sharing droop

The droop bench (`[[bench]] droop`, deck `benches/droop.sp`, written by `benches/droop.py deck`) drives the five extracted N stacks from an extracted `zgs_ckdrv_4` that carries the slice's 55 fF on CK and 5 fF on CKB. CK also drives the clock pins of the five stacks, so its edge is a little slower than at the slice's load alone. Each raw node carries 5 fF of wire and the extracted keeper inverter that `benches/keepers.py` chooses for it (`doc/sizing.md`). The three inverters have the same keeper device, and the output inverters of `zgs_kpinv_2` and `zgs_kpinv_4` are two and four times as wide as that of `zgs_kpinv_1`.

Every legal input vector is applied once as a test. Before each test, the vectors that take every output low run one cycle each, which discharges every inner node of the stack (its series nodes and the foot). In these cycles the inputs fall again 100 ps before CLK falls, so no inner node is charged when precharge starts, and the floating inner nodes are coupled about 0.2 V below ground, which makes the test slightly harsher. Every input is low when an evaluation starts, as it is when it comes from a domino stage, so the inner nodes stay discharged until the test inputs rise, 400 ps after CLK, when CK has settled high. In a test the inputs fall only in the next precharge, so their coupling does not reach a node that is being judged. This is the sequence that shares the most charge with a node that must stay high. The bench checks each of these conditions in the waveforms and fails when one does not hold. A raw node is judged in every test whose function keeps it high, and its margin is its lowest voltage there less the switching threshold of its own keeper inverter (where the inverter's output equals its input). The deck sweeps each inverter in use on its own, one DC sweep of the extracted cell each, in the same run. The bench prints each threshold as a figure (`droop.threshold_kpinv_2_mv`, for example) beside the lowest voltage and margin of each node.

| Cell | Node | Keeper | Corner | Lowest (mV) | Threshold (mV) | Margin (mV) | Worst test |
|---|---|---|---|---|---|---|---|
| `zgs_modl_gen2_1` | G0_N | `zgs_kpinv_1` | `typ_1p20V_25C` | 1172.6 | 635.9 | 536.7 | A0=1 B0=0 A1=1 B1=1 |
| `zgs_modl_gen2_1` | G0_N | `zgs_kpinv_1` | `slow_1p08V_125C` | 1056.5 | 573.9 | 482.6 | A0=1 B0=0 A1=1 B1=1 |
| `zgs_modl_gen2_1` | EG1_N | `zgs_kpinv_1` | `typ_1p20V_25C` | 1181.5 | 635.9 | 545.7 | A0=1 B0=1 A1=0 B1=0 |
| `zgs_modl_gen2_1` | EG1_N | `zgs_kpinv_1` | `slow_1p08V_125C` | 1064.8 | 573.9 | 490.8 | A0=1 B0=1 A1=0 B1=0 |
| `zgs_modl_prop2_1` | P0_N | `zgs_kpinv_1` | `typ_1p20V_25C` | 1184.8 | 635.9 | 548.9 | A0=1 B0=1 A1=0 B1=0 |
| `zgs_modl_prop2_1` | P0_N | `zgs_kpinv_1` | `slow_1p08V_125C` | 1063.9 | 573.9 | 489.9 | A0=1 B0=1 A1=0 B1=0 |
| `zgs_modl_prop2_1` | EP1_N | `zgs_kpinv_1` | `typ_1p20V_25C` | 1179.2 | 635.9 | 543.4 | A0=1 B0=0 A1=1 B1=1 |
| `zgs_modl_prop2_1` | EP1_N | `zgs_kpinv_1` | `slow_1p08V_125C` | 1062.4 | 573.9 | 488.5 | A0=1 B0=0 A1=1 B1=1 |
| `zgs_domino_ao21_1` | F1_N | `zgs_kpinv_2` | `typ_1p20V_25C` | 1190.2 | 631.5 | 558.7 | A=0 B=1 C=0 |
| `zgs_domino_ao21_1` | F1_N | `zgs_kpinv_2` | `slow_1p08V_125C` | 1071.9 | 567.0 | 504.8 | A=0 B=1 C=0 |
| `zgs_modl_ao21d_1` | F1_N | `zgs_kpinv_1` | `typ_1p20V_25C` | 1186.2 | 635.9 | 550.3 | A=0 B=1 C=0 D=0 |
| `zgs_modl_ao21d_1` | F1_N | `zgs_kpinv_1` | `slow_1p08V_125C` | 1068.4 | 573.9 | 494.4 | A=0 B=1 C=0 D=0 |
| `zgs_modl_ao21d_1` | F2_N | `zgs_kpinv_2` | `typ_1p20V_25C` | 1189.6 | 631.5 | 558.1 | A=0 B=1 C=1 D=0 |
| `zgs_modl_ao21d_1` | F2_N | `zgs_kpinv_2` | `slow_1p08V_125C` | 1070.8 | 567.0 | 503.7 | A=0 B=1 C=1 D=0 |
| `zgs_dxor2_1` | S_N | `zgs_kpinv_1` | `typ_1p20V_25C` | 1186.5 | 635.9 | 550.7 | P=1 C=1 |
| `zgs_dxor2_1` | S_N | `zgs_kpinv_1` | `slow_1p08V_125C` | 1068.2 | 573.9 | 494.3 | P=1 C=1 |

The worst test is given by its true inputs (the `_N` rails are their complements). The worst node is G0_N of `zgs_modl_gen2_1` at the slow corner, 482.6 mV above the threshold of its `zgs_kpinv_1`, so `droop.margin_mv` meets the 100 mV of row `droop_margin` with room, and no circuit change was needed. The threshold of `zgs_kpinv_2` lies 4.4 mV (tt) and 6.9 mV (slow corner) below that of `zgs_kpinv_1`, whose NMOS is a single 0.42 um finger, and `zgs_kpinv_4`, built of the same fingers as `zgs_kpinv_2`, had the same threshold to 0.01 mV when the run of commit 4566ef3 swept both. It carries no node of the library now. The lowest voltages lie only 8 mV to 28 mV below the supply, because the rising inputs also couple charge into the raw node and into the inner nodes through their gate overlaps, which offsets a large part of the charge that the inner nodes take. The figures come from bench `droop` of `signoff run signoff/zgs.toml` on commit bb3af85, after the re-sizing of the N stacks. At the first sizes the worst node was the same, 488.6 mV above its threshold. Its per-node report (`droop_nodes.txt`) gives the keeper and threshold of each node beside its lowest voltage, and `.ci/run` prints it for every run.

A test (`tests/py/test_droop_estimate.py`) runs the worst test of G0_N at tt on the extracted netlists and compares its droop with a charge estimate from the extracted wiring capacitances and the junction and overlap capacitances of the kit's model cards. It counts the charge that the junctions, wiring and overlaps of n1 and n3 take as they rise, less the charge that the rising gates bring, and the overlap charge that the gates push into G0_N, over the capacitance of G0_N. Before compaction it printed an estimate of 32.4 mV against 29.5 mV simulated (clean clone of commit ca43671), within the 35% that it allows. Compaction shrank the uncontacted diffusions n1 and n3 to 0.18 um, and run with `pytest -s` in the clean clone of commit 7b233c2 the test printed an estimate of 8.7 mV against 23.8 mV simulated, over 12.21 fF. After the re-sizing of the N stacks (commit bb3af85) it printed 8.2 mV against 32.9 mV, over 12.74 fF. The test stays in as a listed miss. The inversion charge of the two devices that turn on is not in the estimate and is the likely rest, but it was not worked out.

## P-output rise

A P block's output carries no keeper, so while its function keeps it low it floats, and a charged inner node, coupling or leakage can lift it towards the threshold of the stage-3 gate that reads it. The P output rise bench (`[[bench]] prise`, `benches/prise.py`) is a command bench. It writes its decks into its run folder at every corner and runs three simulations on the extracted cells.

1. The droop deck of the two stage-1 stacks, each raw node with its own keeper inverter, gives the lowest level of EG1_N (which drives EG3_N and EG1_N of the P blocks) and of EP1_N (which drives EP3_N and EP1_N), found as the droop bench finds it.
2. A DC sweep of each input of an extracted `zgs_domino_ao21_1`, with CK high, its raw node F1_N held by its own keeper inverter `zgs_kpinv_2` and the other series input conducting, gives the input level at which the raw node reaches the threshold of `zgs_kpinv_2`. A DC sweep of `zgs_kpinv_2` in the same deck gives that threshold. Each input is swept on its own, because in a common sweep ngspice restarted the operating point with gmin stepping as the first raw node fell, and the restart dropped the other two onto the branch that the keeper holds low. The sweep starts with the raw node high, which the bench checks. The lowest of the three levels is the reader's threshold, because the wiring of the readers in the block is not fixed yet.
3. A transient runs the four P blocks with CKB from an extracted `zgs_ckdrv_4` at the slice's loads, each output on input A of an extracted reader with its keeper inverter `zgs_kpinv_2` and 5 fF of wire. Every input vector that keeps the output low is a test, and before each test the vectors that take the output high run one cycle each, so `top` and `mid` have been charged in an earlier evaluation. High inputs sit at the lowest level from step 1. The inputs fall 1600 ps into each cycle, after CKB has settled low. The inputs of the cells with a head device return as CKB rises, and those of the footless cells return before it rises, as their rule of use requires.

The cycle is 4000 ps, twice the droop bench's, because CKB carries the four P blocks here and at the slow corner settles below 10% only about 1.4 ns after CLK rises. The output is judged from CKB's fall through half the supply until CKB rises again or an input starts to return, whichever comes first, and its margin is the reader's threshold less its highest voltage there.

| Figure (mV) | `typ_1p20V_25C` | `slow_1p08V_125C` |
|---|---|---|
| Lowest level of EG1_N of `zgs_modl_gen2_1` | 1181.5 | 1064.7 |
| Lowest level of EP1_N of `zgs_modl_prop2_1` | 1179.2 | 1062.3 |
| Threshold of `zgs_kpinv_2` | 631.5 | 567.0 |
| Reader level on input A, B, C | 586.9, 599.5, 597.7 | 543.3, 554.7, 557.4 |
| Highest GG3 of `zgs_zmodl_gg4_1`, margin | -5.8, 592.7 | -5.1, 548.4 |
| Highest GP3 of `zgs_zmodl_gp4_1`, margin | -8.1, 594.9 | -7.1, 550.4 |
| Highest GG3 of `zgs_ezmodl_gg4_1`, margin | -14.1, 600.9 | -12.8, 556.1 |
| Highest GP3 of `zgs_ezmodl_gp4_1`, margin | -12.9, 599.8 | -11.9, 555.2 |
| `prise.margin_mv` | 592.7 | 548.4 |

The worst output at both corners is GG3 of `zgs_zmodl_gg4_1` in the test with EP3_N low and EG3_N and EG1_N high, 548.4 mV below the reader's threshold at the slow corner, so row `p_output_margin` holds with room. The margin was 585.0 mV at the first sizes. It fell because the re-sized reader, with 0.96 um inputs, switches at a lower input level (543.3 mV at the slow corner, where it was 582.2 mV), not because the outputs rise further. The highest voltages stay below ground, because the fall of CKB couples each output below ground before the inputs move. The rise that an input pattern causes comes from coupling, not from charge sharing: `mid` has been pre-discharged by then, and as EP3_N falls, `mid` charges to VDD and the output follows it through the wiring capacitance between them. `tests/py/test_prise_estimate.py` compares this rise for GP3 of `zgs_zmodl_gp4_1` at tt with the charge that `mid`, EP3_N and `top` bring through their wiring capacitance to GP3. Run with `pytest -s` on the cells of commit bb3af85, after the re-sizing, it printed 26.6 mV simulated against an estimate of 26.2 mV (GP3 8.07 fF, 0.259 fF to `mid`), and it allows 25%. The figures of the table come from bench `prise` of `signoff run signoff/zgs.toml` on commit bb3af85 (its `command.log` at each corner), and `.ci/run` prints the per-cell report (`prise_cells.txt`) of every run.

Three limits of the bench should be kept in mind. The highest voltage depends on where the judged window starts, since the kick of CKB's fall decays through it. Only input A of the reader loads the outputs. The high inputs are ideal sources at the drooped level for the whole run, and longer evaluations are left to the hold bench.

## EZMODL precharge margin

The EZMODL cells are rated at a CK period of 3000 ps with CK high for half of it. The rating was set at the first sizes, when the slowest P outputs needed about 1140 ps from the rise of CK to pass 90% of the supply at the slow corner (1136.2 ps in the ezmargin run of commit 7b233c2), so the droop bench's 2000 ps failed there even with no skew. After the re-sizing of the N stacks the slowest P output needs 841.7 ps (the ezmargin run named below), and the rating has not been revisited.

The precharge margin bench (`[[bench]] ezmargin`, `benches/ezmargin.py`) is a command bench. Two bit pairs of stage 1, each a `zgs_modl_gen2_1` and a `zgs_modl_prop2_1` with its own keeper inverter and 5 fF on every raw node, drive `zgs_ezmodl_gg4_1` and `zgs_ezmodl_gp4_1` as the slice does, and each P output drives input A of a `zgs_domino_ao21_1` with its keeper inverter `zgs_kpinv_2`. All cells are extracted. A sequence of 13 cycles makes each P output evaluate high through each of its paths and stay low, and every cycle in which an output is high is followed by one in which it is low, so a late pre-discharge shows.

CK and CKB come from ideal sources shaped like the slowest output edge of the extracted `zgs_ckdrv_4` at 55 fF on CK and 5 fF on CKB, which a run of the driver in the same bench gives together with its CK/CKB skew. The slowest edge is the rise of CKB at both corners, 131.6 ps from 20% to 80% at tt and 203.9 ps at the slow corner, so both clocks are slower here than in the block. CKB is CK inverted and shifted by a skew s, positive when CKB is late. A run passes when each P output is above 90% of the supply (or below 10%, as its function says) just before CKB starts to rise, each reader's raw node has discharged below 10% as CK starts to fall where its P output was high and never fell below the threshold of its keeper inverter where it was low, and no raw node of stage 1 that must stay high fell below the threshold of its own keeper inverter. A run of its own gives the threshold of each of the three inverters, one DC sweep each, before the search starts. The bench also checks that the clock edges and the inputs are where it put them. Each direction is searched with 8 bisection steps between zero and half the period, and the run at zero skew must pass. The tolerated skew is the smaller direction's, and `ezmargin.margin_ps` is that less the magnitude of the driver's skew.

| Corner | CKB late, tolerated (ps) | CKB early, tolerated (ps) | Driver skew (ps) | `ezmargin.margin_ps` |
|---|---|---|---|---|
| `typ_1p20V_25C` | 1335.9 | 914.1 | -1.58 | 912.5 |
| `slow_1p08V_125C` | 1242.2 | 550.8 | 6.41 | 544.4 |

The margin is 544.4 ps at the slow corner, so row `ezmodl_skew_margin` holds at the rated period with room. At the first sizes it was 245.5 ps, and with the first choice of stronger keeper inverters on the stage-1 raw nodes it fell to 81.5 ps (run of commit 4566ef3), which is why those nodes keep `zgs_kpinv_1` (`doc/sizing.md`). The early direction is the smaller one at both corners. With CKB early, the evaluation of the P block ends early. At the bound the first failure is GG3 of the ripple cycle (through EP3 and EG1, with EG1 by the ripple path of the lower bit pair), which is still below 90% when CKB starts to rise. The pre-discharge that follows is not what limits it. At tt, the evaluation time at zero skew (516.8 ps from CK's rise to the slowest P output at 90%) and the lead of CKB's start over its 50% point (67.8 ps) give an estimate of 1500 - 516.8 - 67.8 = 915.4 ps, against the 914.1 ps that the bisection found, and `tests/py/test_ezmargin_estimate.py` holds the estimate within 25% of a coarser search of its own. Run with `pytest -s` on the cells of commit bb3af85, that search passed at 890.6 ps and failed at 937.5 ps, with an estimate of 915.4 ps. Its search was widened in the same landing from a quarter of the period to half of it, because the bound now lies beyond a quarter, and a search that passes at its far end now fails the test. Half the period less the precharge time (268.2 ps from CK's fall until the raw nodes are precharged and the output is below 10%) gives 1231.8 ps, which is not the binding limit. With CKB late, the evaluation starts late, and the run fails once a reader's raw node is still above 10% as CK starts to fall.

The figures come from bench `ezmargin` of `signoff run signoff/zgs.toml` on commit bb3af85, and `.ci/run` prints every step of the search (`ezmargin_steps.txt`). The driver's skew is measured at lumped loads. The skew at the cells' clock pins in the extracted block replaces it once the block exists.
