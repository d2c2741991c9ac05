# Sizing of the core cells

The cells were first drawn at the plan's first sizes: every N device 0.74 um, precharge PMOS 0.50 um,
P-block PMOS 1.12 um, pre-discharge NMOS 0.30 um and a `zgs_kpinv_1` on every raw node. At those sizes
the slice needs 2.43 ns from the rise of CK to C8 at the slow corner, while OpenSTA puts the static
twin of minimum-drive kit cells at 0.733 ns on the kit's slow Liberty. We re-sized the N stacks on the
slice's own evaluation path, simulated on extracted cells, and chose the keeper inverter of each raw
node on the same path. The result is 1.77 ns at the slow corner and 1.08 ns at tt, 27% less at both
corners. The slice is still well behind the twin, and the last section says why.

## The sizing bench

`benches/sizing.py` is a command bench (`[[bench]] sizing` in `signoff/zgs.toml`), so signoff runs
it at both corners on the netlists that it extracts, in every `signoff run`. It builds the evaluation
path of `zgs_carry8` from single extracted cells.

| Stage | Cells | Raw nodes and outputs |
|---|---|---|
| 1 | `zgs_modl_gen2_1` and `zgs_modl_prop2_1` for each bit pair 1:0 to 7:6 | G0_N to G6_N, EG1_N to EG7_N, P0_N to P6_N, EP1_N to EP7_N |
| 2, MODL | `zgs_domino_ao21_1` for GG3 (A = EG3, B = EP3, C = EG1), a second one for GP3 with A tied low | modl_GG3_N, modl_GP3_N |
| 2, ZMODL | `zgs_zmodl_gg4_1`, `zgs_zmodl_gp4_1` on the raw nodes | zmodl_GG3, zmodl_GP3 |
| 2, EZMODL | `zgs_ezmodl_gg4_1`, `zgs_ezmodl_gp4_1` on the raw nodes | ezmodl_GG3, ezmodl_GP3 |
| 3, each copy | X5 = EG5 + EP5 GG3 and EGG7 = EG7 + EP7 X5 from `zgs_domino_ao21_1`, EGP7 = EP7 EP5 GP3 as F2_N of `zgs_modl_ao21d_1` (A tied low, B = EP5, C = GP3, D = EP7), C8 = EGG7 + EGP7 C0 from `zgs_domino_ao21_1` | X5_N, EGG7_N, PP5_N, EGP7_N, C8_N of each copy |

Stage 3 reads restored nets (the keeper inverter's output, named as the raw node without `_N`), and
the P blocks of the ZMODL and EZMODL copies read the raw nodes of stage 1 directly. With the cells of
the library, stage 3 is three domino levels deep: X5, then EGG7, then C8. This is our mapping of the
plan's stage 3 onto `zgs_domino_ao21_1` and `zgs_modl_ao21d_1`. The block of the next part of the
plan is to be written from the same equations.

Every instance is an extracted cell. Each raw node carries its keeper inverter (below), and every
reader of a net in the block is in the bench, so EP3_N, for example, drives its inverter and the four
P-block gates of the ZMODL and EZMODL copies, and restored EP5 drives six N gates of stage 3. The
stated wire is 5 fF on a net whose readers lie in one copy and 10 fF on a net that reaches several
copies. CK carries 20 fF of wire and CKB 10 fF, and each output of a copy (GG3, GP3, EGG7, EGP7, C8)
drives a 6 fF port, the load at which the twin's 0.733 ns was found. The extracted `zgs_ckdrv_4`
drives every clock pin from an ideal CLK.

The inputs are dual rail and change only while CK is low. A cycle is 6000 ps with CK high for half of
it, long enough for the slowest path at the slow corner, so that no delay is cut short by the clock.
The sequence is nine cycles, each test vector followed by a kill vector (A = B = 00, C0 = 0), in which
every raw node must hold.

| Cycle | A, B, C0 | Longest stacks that it exercises |
|---|---|---|
| ripple | FF, 01, 0 | EG1 through the five-device ripple stack, GG3 through EP3 and EG1, X5 through EP5 and GG3, EGG7 through EP7 and X5, C8 through EGG7 |
| propagate | FF, 00, 1 | EP1 to EP7 through their five-device stacks, GP3, EGP7 through the four devices of the AO21D, C8 through EGP7 and C0 |
| pair ripple | FF, 55, 0 | every EG through its ripple stack, GG3 through EG3, X5 through EG5, EGG7 through EG7 |
| generate | AA, AA, 0 | every EG through its A1 B1 branch |

The bench first checks the run: CK rises and falls once in each cycle, every input reads the
sequence in each evaluation and moves only while CK is low, and every node has the level that the
cells' functions give as CK starts to fall. A run that fails any of these checks is an error. It then
measures, in ps from CK's rise through half the supply, each node's crossing of half the supply in
every cycle in which it switches, and keeps the worst cycle of each node. A missing crossing is an
error. It also reports the precharge time of each node (from CK's fall until a raw node is back above
90% of the supply, or a restored net or P output below 10%), the lowest level of every raw node while
it must hold, less the switching threshold of its own keeper inverter (the keeper margin, found by a DC
sweep of each inverter in the same run), the highest level of each P output while it must stay low,
and the driver's CK/CKB skew and CK slew at these loads. The figures are printed as `sizing.NET_ps`,
`sizing.path_COPY_ps` and `sizing.path_ps` (the slowest copy, row `slice_path`, which is reported
with no limit), and every node's figures are written to `sizing_nodes.txt` in the bench's run folder.
`tests/py/test_sizing.py` holds the measurement to synthetic waveforms: a stage planted 200 ps slower
reads 200 ps slower, the worst cycle is found with the slower one first and last, each node is judged
against its own threshold, and a missing crossing, a wrong level, an input that moves while CK is
high and a garbled waveform file each fail.

## Keeper inverters

`zgs_kpinv_2` and `zgs_kpinv_4` keep the 0.30/0.52 um keeper of `zgs_kpinv_1` and widen its output
inverter (N 0.42 um, P 1.12 um) two and four times, with the same P/N ratio. Their N devices are
0.84 um (one finger, and two in `zgs_kpinv_4`) and their P devices 1.12 um fingers. Both are built by
zgs from their schematics and pass every check that `zgs_kpinv_1` passes.

A cell has one fixture in `signoff/zgs.toml`, so each raw node of a cell gets one inverter, and it is
chosen for the node's most loaded use in the block. `benches/keepers.py` holds the choice,
and the droop, P output rise, EZMODL margin and sizing benches and the fixtures all take it from
there (a test holds the fixtures to it).

| Raw node | Most loaded use of its restored net | Load (fF) | Effort with `zgs_kpinv_1`, `_2`, `_4` | First choice | Chosen |
|---|---|---|---|---|---|
| G0_N, P0_N | none in the slice | 5.0 | 2.2, 1.1, 0.5 | `zgs_kpinv_1` | `zgs_kpinv_1` |
| EG1_N of `zgs_modl_gen2_1` | EG5 and EG7, three N gates and 10 fF of wire | 13.7 | 6.0, 3.0, 1.5 | `zgs_kpinv_2` | `zgs_kpinv_1` |
| EP1_N of `zgs_modl_prop2_1` | EP5 and EP7, six N gates and 10 fF of wire | 17.5 | 7.6, 3.8, 1.9 | `zgs_kpinv_4` | `zgs_kpinv_1` |
| F1_N of `zgs_domino_ao21_1` | EGG7, one N gate, a port and 5 fF of wire | 12.2 | 5.3, 2.7, 1.3 | `zgs_kpinv_2` | `zgs_kpinv_2` |
| F1_N of `zgs_modl_ao21d_1` | none in the slice | 5.0 | 2.2, 1.1, 0.5 | `zgs_kpinv_1` | `zgs_kpinv_1` |
| F2_N of `zgs_modl_ao21d_1` | EGP7, one N gate, a port and 5 fF of wire | 12.2 | 5.3, 2.7, 1.3 | `zgs_kpinv_2` | `zgs_kpinv_2` |
| S_N of `zgs_dxor2_1` | S0, a port and 5 fF of wire | 11.0 | 4.8, 2.4, 1.2 | `zgs_kpinv_2` | `zgs_kpinv_1` |

The fan-out rule picks the inverter whose electrical effort (load over its input capacitance) comes
closest to four. The loads in the table take 1.25 fF for an N gate of 0.74 um, the width of the stage-3
inputs when the choice was made, and the inverters' input capacitance from their gate widths (2.31,
4.61 and 9.23 fF), both with the gate capacitance per um of `benches/gate_cap.sp` at tt (below). The
first choice was made before that deck existed, from a charge run of the extracted `zgs_kpinv_1`, in
which the keeper helps the input along, so its input capacitance read low. That gave `zgs_kpinv_4` to
EP1_N and `zgs_kpinv_2` to S_N, where the gate widths give `zgs_kpinv_2` and `zgs_kpinv_1`. Points
`first_fanout` to `foot1.92_stage3kp4` of the sweep below carry the first choice, and point
`foot1.92_ep2` puts `zgs_kpinv_2` on EP1_N as the rule now gives.

The sweep then tried the alternatives, and the rule's choice for stage 1 lost. A larger inverter on
EG1_N or EP1_N speeds up the restored net, but that net is on the critical path of the MODL copy only.
The ZMODL and EZMODL copies read the raw node itself, and for them the larger inverter is only more
load on a node that a five-device stack must discharge. With the first choice the slowest copy was 5%
slower than with `zgs_kpinv_1` everywhere, and the EZMODL skew margin at the slow corner fell from
245.5 ps to 81.5 ps (`signoff run --only spec` on commit 4566ef3, at the first sizes). Stage 1
therefore keeps `zgs_kpinv_1`, and the stage-3 nodes, whose restored nets drive ports, get
`zgs_kpinv_2`. The sum bit is not in the sizing bench, and S_N takes the rule's `zgs_kpinv_1`. No raw
node of the slice needs `zgs_kpinv_4` at these loads. It stays in the library, signed off like the
other two, for a node that drives more, as C8 would where it carries the carry to the next group of a
wider adder.

## Method

Stacks were sized by their depth. By logical effort, a stack of k devices of width W pulls down like
one device of width W/k, so the deep stacks of stage 1 (five devices from EG1_N or EP1_N to ground)
gain most from width, and the sweep below confirms that making only the stage-1 stacks wider is
slower than making every stack wider (point `deep0.96_fanout`), because stage 3 is three stacks deep
and lies on the same path. Two limits stop the widths. A device of two fingers in a series stack is
not routed by zgs in `zgs_modl_gen2_1` and `zgs_modl_prop2_1` (both listed misses of
`tests/cases/fingers2`, see "Series stacks of folded devices" in `doc/router.md`), so a stack device
is one finger. And an N finger wider than 0.96 um fails the kit's NW.d rule (0.31 um from NWell to N+
Activ) beside the kit's cells, whose NWell reaches down to 1.75 um at their sides and 0.24 um to
0.30 um past them. A first build at 1.00 um failed signoff's abutment check in 116 places in that
way (commit 6cba974). Every stack device is therefore 0.96 um. The foot carries the current of every
branch, and zgs routed every cell with its foot in two, three and four fingers of 0.96 um (each point
of the sweep builds all cells), so the foot was swept at one to four fingers with a fixed list of
points.

The precharge devices must restore every node within the precharge phase, which at 50% duty is as
long as the evaluation phase and so longer than the slowest path. The slowest precharge of a raw node
is 664 ps at the slow corner after re-sizing (EG1_N, from CK's fall to 90% of the supply), and the
slowest pre-discharge of a P output is 799 ps (EZMODL GG3), both well inside the 1.77 ns of
evaluation. A smaller precharge PMOS would take off little of the raw node's capacitance, and the
precharge PMOS (0.50 um) and pre-discharge NMOS (0.30 um, the narrowest contactable device) keep their
first sizes. The keeper stays at 0.30/0.52 um and was not swept. The lowest level of any raw node that
must hold is still 488.6 mV above its inverter's threshold at the slow corner, against the droop row's
100 mV, so there is room for a weaker keeper, and a longer one is a point for a later sweep.

### The sweep

`benches/sizing_sweep.py` runs the sizing bench over a fixed list of points. Each point sets the width
of every device class (stack, foot, precharge, P block, pre-discharge) and the inverter of every raw
node, rewrites the schematics in a copy of the project, builds the cells there with zgs and runs
`signoff sim signoff/zgs.toml sizing` at each corner. The table comes from

    $PYTHON_EXE benches/sizing_sweep.py --out /tmp/sweep_doc --corner typ_1p20V_25C --corner slow_1p08V_125C --jobs 3

with `benches/sizing_sweep.py` of commit b536893. The path is CK to C8 of the slowest copy, in ps. In
the keeper column, `_1`, `_2` and `_4` stand for the three inverters. The first choice puts `_2` on
EG1_N and on the stage-3 nodes and `_4` on EP1_N, and the chosen set keeps `_1` on stage 1 and puts
`_2` on the stage-3 nodes.

| Point | Stack and foot (um) | Keeper inverters | Path tt | Path ss | MODL, ZMODL, EZMODL at ss |
|---|---|---|---|---|---|
| `first` | 0.74, 0.74 | first (all `_1`) | 1466.6 | 2429.2 | 2427.1, 2429.2, 2304.0 |
| `first_fanout` | 0.74, 0.74 | first choice | 1537.0 | 2547.0 | 2317.3, 2547.0, 2422.8 |
| `n0.87_fanout` | 0.87, 0.87 | first choice | 1349.8 | 2223.3 | 1984.9, 2223.3, 2100.0 |
| `n0.96_fanout` | 0.96, 0.96 | first choice | 1257.0 | 2063.8 | 1823.4, 2063.8, 1941.1 |
| `deep0.96_fanout` | 0.96 in stage 1, 0.87 elsewhere | first choice | 1292.3 | 2124.9 | 1901.6, 2124.9, 2001.5 |
| `n0.96_p1.20_fanout` | 0.96, 0.96, P blocks 1.20 | first choice | 1247.1 | 2048.0 | 1829.4, 2048.0, 1930.6 |
| `foot1.92_fanout` | 0.96, 1.92 | first choice | 1149.6 | 1885.4 | 1631.7, 1885.4, 1760.0 |
| `foot1.92_first` | 0.96, 1.92 | all `_1` | 1121.2 | 1836.8 | 1784.0, 1836.8, 1708.6 |
| `foot1.92_ep2` | 0.96, 1.92 | first choice, EP1_N `_2` | 1098.9 | 1803.7 | 1625.3, 1803.7, 1676.8 |
| `foot1.92_stage3kp1` | 0.96, 1.92 | first choice, stage 3 `_1` | 1191.1 | 1949.5 | 1737.6, 1949.5, 1824.1 |
| `foot1.92_chosen` | 0.96, 1.92 | chosen | 1079.6 | 1772.6 | 1679.3, 1772.6, 1645.3 |
| `foot1.92_stage3kp4` | 0.96, 1.92 | chosen, stage 3 `_4` | 1090.7 | 1792.9 | 1703.1, 1792.9, 1666.0 |
| `foot2.88_chosen` | 0.96, 2.88 | chosen | 1044.5 | 1715.6 | 1611.7, 1715.6, 1591.2 |
| `foot3.84_chosen` | 0.96, 3.84 | chosen | 1015.7 | 1667.7 | 1562.4, 1667.7, 1542.7 |

The chosen point is `foot1.92_chosen`: every stack device 0.96 um, each foot two fingers (1.92 um),
the first sizes elsewhere and the chosen inverters. The cells of the final commit were built by a zgs
that checks its pin landings against OpenROAD's pin access and has a fourth landing strategy ("Pin
access" in `doc/router.md`), so their layouts and figures below differ a little from this point of
the sweep (1767.3 ps against 1772.6 ps at the slow corner).

Three and four fingers on the foot gain another 3% each, but the foot is the cell's clock load. At
two fingers the block's CK already drives 48 um of NMOS gate where it drove 18.5 um (25 feet), beside
18 um of precharge PMOS, and the CK slew of `zgs_ckdrv_4`, which was sized for the first sizes' load
of about 55 fF, grows from 110 ps to 162 ps at the slow corner (20% to 80%, figure
`sizing.ck_rise_slew_ps`, run of commit bb3af85). The driver's outputs are to be re-sized for the
clock loads of the extracted block, which `signoff/pending` keeps as a row.

## Result

Delays in ps from CK's rise through half the supply, the worst cycle of each node. "Before" is the
first sizes with `zgs_kpinv_1` on every raw node (point `first` of the sweep run above), and "after"
is bench `sizing` of `signoff run signoff/zgs.toml` on commit bb3af85 (its `sizing_nodes.txt` at each
corner).

| Node | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| Stage 1, G0_N falls | 121.3 | 90.7 | 199.0 | 149.1 |
| Stage 1, EG1_N falls | 424.8 | 288.4 | 707.3 | 475.7 |
| Stage 1, EP3_N falls | 476.4 | 319.6 | 790.8 | 527.7 |
| Stage 1, EP3 restored | 639.1 | 460.2 | 1072.5 | 764.9 |
| Stage 2, ZMODL GG3 | 806.8 | 605.6 | 1338.5 | 993.9 |
| Stage 2, ZMODL GP3 | 803.2 | 605.3 | 1332.3 | 993.1 |
| Stage 2, EZMODL GG3 | 755.0 | 551.5 | 1259.8 | 909.7 |
| Stage 2, EZMODL GP3 | 745.1 | 547.7 | 1243.5 | 903.9 |
| Stage 2, MODL GG3 restored | 857.3 | 617.0 | 1430.6 | 1019.5 |
| Stage 3, MODL X5 restored | 1045.9 | 746.0 | 1741.7 | 1230.6 |
| Stage 3, MODL EGG7 restored | 1248.2 | 882.9 | 2073.8 | 1454.0 |
| Stage 3, MODL EGP7 restored | 1251.7 | 884.3 | 2084.1 | 1457.8 |
| Stage 3, MODL C8 restored | 1461.1 | 1023.4 | 2427.1 | 1684.1 |
| Stage 3, ZMODL X5 restored | 1047.7 | 791.9 | 1739.2 | 1303.2 |
| Stage 3, ZMODL EGG7 restored | 1250.5 | 930.3 | 2072.2 | 1528.6 |
| Stage 3, ZMODL EGP7 restored | 1257.1 | 937.2 | 2086.2 | 1540.7 |
| Stage 3, ZMODL C8 restored | 1466.6 | 1076.4 | 2429.2 | 1767.3 |
| Stage 3, EZMODL X5 restored | 977.2 | 718.9 | 1628.8 | 1186.3 |
| Stage 3, EZMODL EGG7 restored | 1178.5 | 855.4 | 1959.6 | 1408.9 |
| Stage 3, EZMODL EGP7 restored | 1177.4 | 859.3 | 1961.1 | 1416.6 |
| Stage 3, EZMODL C8 restored | 1386.8 | 998.4 | 2304.0 | 1642.9 |

The path to C8 of the slowest copy falls from 1466.6 ps to 1076.4 ps at tt and from 2429.2 ps to
1767.3 ps at the slow corner. The ZMODL copy is the slowest before and after. Its P blocks wait for
the raw nodes of stage 1 and carry their outputs' 6 fF ports, and then feed the same three domino
levels as the other copies.

| Cell | Devices | W before (um) | W after (um) | Sites before | Sites after | Area before (um2) | Area after (um2) |
|---|---|---|---|---|---|---|---|
| `zgs_modl_gen2_1` | 11 | 7.66 | 10.60 | 13 | 11 | 23.587 | 19.958 |
| `zgs_modl_prop2_1` | 11 | 7.66 | 10.60 | 15 | 17 | 27.216 | 30.845 |
| `zgs_domino_ao21_1` | 5 | 3.46 | 5.30 | 5 | 6 | 9.072 | 10.886 |
| `zgs_modl_ao21d_1` | 7 | 4.70 | 6.76 | 9 | 8 | 16.330 | 14.515 |
| `zgs_dxor2_1` | 6 | 4.20 | 6.26 | 6 | 7 | 10.886 | 12.701 |
| `zgs_zmodl_gg4_1` | 6 | 5.08 | 5.08 | 7 | 7 | 12.701 | 12.701 |
| `zgs_zmodl_gp4_1` | 5 | 3.96 | 3.96 | 6 | 6 | 10.886 | 10.886 |
| `zgs_ezmodl_gg4_1` | 5 | 3.96 | 3.96 | 7 | 6 | 12.701 | 10.886 |
| `zgs_ezmodl_gp4_1` | 4 | 2.84 | 2.84 | 5 | 5 | 9.072 | 9.072 |
| `zgs_kpinv_1` | 3 | 1.84 | 1.84 | 4 | 4 | 7.258 | 7.258 |
| `zgs_kpinv_2` | 3 | new | 3.38 | new | 6 | new | 10.886 |
| `zgs_kpinv_4` | 3 | new | 6.46 | new | 8 | new | 14.515 |
| `zgs_ckdrv_4` | 6 | 12.88 | 12.88 | 14 | 14 | 25.402 | 25.402 |

Over the five re-sized cells the transistor width grows by 43% (27.68 um to 39.52 um) and the area by
2% (87.09 um2 to 88.91 um2). Widths are the sum of W over the schematic's devices and areas the LEF
outlines, both printed by
`$PYTHON_EXE benches/cell_sizes.py` on commits 2d82590 (before) and bb3af85 (after). `zgs_modl_gen2_1`
and `zgs_modl_ao21d_1` came out smaller, because the wider devices gave zgs a narrower compacted
placement, and `zgs_ezmodl_gg4_1`, which was not re-sized, is one site narrower, because the fourth
landing strategy of zgs routed a narrower placement. `zgs_modl_prop2_1` grew from 15 to 17 sites and is still routed on site centres, after
121 attempts.

| Margin | Row and limit | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|
| Charge-sharing droop (mV) | `droop_margin`, at least 100 | 546.3 | 536.7 | 488.6 | 482.6 |
| P output rise (mV) | `p_output_margin`, at least 100 | 627.4 | 592.7 | 585.0 | 548.4 |
| EZMODL skew margin (ps) | `ezmodl_skew_margin`, at least 20 | 736.7 | 912.5 | 245.5 | 544.4 |
| Keeper margin in the slice (mV) | reported | 549.0 | 544.9 | 492.5 | 488.6 |
| Highest P output while low in the slice (mV) | reported | 36.5 | 45.0 | 31.5 | 38.7 |

The "before" figures of the first three rows are those of `doc/core_cells.md` at commit 2d82590
(`.ci/run` of commit 7b233c2), and the "after" figures come from `signoff run signoff/zgs.toml` on
commit bb3af85, the run of the delays. The keeper margin and the P output level in the slice come from the sizing
bench of the two runs named for the delays. The EZMODL margin more than doubles at the slow corner,
because the P blocks now finish their evaluation much earlier in the rated 3000 ps period. The P
output margin loses 37 mV at the slow corner, well clear of its limit. The P outputs of that bench
still stay below ground, and the loss comes from the reader, whose 0.96 um inputs switch at a lower
level (543.3 mV where it was 582.2 mV). In the slice the P outputs rise further while they must stay
low (38.7 mV against 31.5 mV at the slow corner). We have not traced the cause of that rise.

## A check by logical effort

The stage from the rise of restored GG3 of the MODL copy to the fall of its X5_N runs through input C
of `zgs_domino_ao21_1`, in series with B (on) and the foot. By logical effort the delay is
d = tau (g h + p). The unit tau is a fifth of the fan-out-of-4 delay of an inverter with the P/N ratio
of the keeper inverters, falling edge, which `benches/fo4.sp` gives as 80.9 ps at tt and 128.5 ps at the
slow corner (`$PYTHON_EXE benches/run_study.py benches/fo4.sp --corner C --out DIR`), so tau is 16.2 ps
and 25.7 ps. The gate capacitance is 1.686 fF and 1.427 fF per um of NMOS and PMOS at tt (1.580 and
1.341 at the slow corner), from `benches/gate_cap.sp` run in the same way.

- The stack of 0.96, 0.96 and 1.92 um pulls down like one NMOS of 0.384 um, and an inverter of that
  strength with the keeper inverters' ratio has a 1.024 um PMOS and 2.11 fF of input at tt. Input C
  has 1.62 fF, so g = 0.77, and the same at the slow corner.
- The load is the input of `zgs_kpinv_2` (0.84 um N and 2.24 um P, 4.61 fF), 5 fF of wire and 0.66 fF
  of the cell's own wiring on F1_N (its wiring capacitors in the netlist that `signoff extract` writes), 10.27 fF in all, so h = 6.35 (9.99 fF
  and 6.59 at the slow corner).
- With p = 1, d = 16.2 ps x (4.87 + 1) = 95.0 ps at tt, and 25.7 ps x (5.05 + 1) = 155.4 ps at the
  slow corner.

The bench gives 694.6 - 617.0 = 77.6 ps at tt and 1145.3 - 1019.5 = 125.8 ps at the slow corner (both
in the ripple cycle, run as above), so the estimate is 22% and 24% high at the two corners. The
estimate counts the whole wire as lumped load and takes the parasitic delay of an inverter for the
gate's own drains. A factor of two in the bench's delays, or a measurement on the wrong edge, would
be far outside that.

## What the slice reaches

At the slow corner the evaluation phase must hold the path to C8, 1.77 ns, and the precharge phase
the slowest precharge, 0.80 ns. At 50% duty the re-sized slice should therefore reach a CK period of
about 3.5 ns, beside 0.733 ns for the static twin's path (OpenSTA on the kit's slow Liberty, 80 ps
input slew, 6 fF load, no wire). Even its evaluation phase alone is 2.4 times the twin's delay. A
clock with a short precharge phase would bring the period to about 2.6 ns, which is still well
behind.

The gap is structural more than a matter of width. The path has eight gate levels where the twin has
five: a five-device stack in stage 1, a P block of three devices in series, and three domino levels
in stage 3, each followed by its keeper inverter. Three things would shorten it, and each belongs to a
later part of the plan or to zgs: a stage-3 cell that forms EGG7 = EG7 + EP7 X5 in one multi-output
stack, as the generate cell of stage 1 does, which removes one domino level; stack devices of two
fingers in the stage-1 cells, once zgs routes them; and a `zgs_ckdrv_4` re-sized for the block's
clock load. These figures come from extracted cells with stated wire. The slice bench of the routed
block will give the real clock rate of each copy.
