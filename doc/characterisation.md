# Characterisation

Every cell of the library is characterised by our own ngspice runs on the netlist that `signoff
extract` writes (`build/extracted/CELL.spice`), with the cell's signoff fixture around it, so the
Liberty files describe exactly the circuit that signoff simulates again. `make characterise` runs
`char/characterise.py` once per cell and corner and writes `build/char/CORNER/CELL.json`, and
`char/window.py` measures the input window of every dynamic cell into
`build/char/CORNER/CELL.window.json`, and `char/views.py` turns those figures into
`build/lib/zgs_CORNER.lib` and the `specify` blocks of `build/verilog/CELL.v`. `make update-views` copies them into the committed `lib/` and `verilog/`,
and signoff's rebuilt check holds the two equal on every landing.

## Method

Each cell and corner gets two ngspice processes, each with one thread and a `.control` loop that
alters the sources and loads between transients, and `make -j` runs them side by side.

1. The probe simulates every candidate side state of every arc at the middle point of the table
   (slew 329.4 ps, load 64.8 fF) and the charge of every input pin.
2. The table run simulates the 49 slew and load points of each arc at its slowest side state, one
   transient per point, and then settles each leakage state.

The index values and thresholds are the kit's own, read from the `TIMING_DELAY_7x7ds1` template
of `sg13g2_stdcell` at the same corner (slews 18.6 ps to 2,507 ps, loads 1 fF to 300 fF, delay at
50%, slew from 20% to 80%), and the Liberty header states the thresholds that the figures were taken
with. Inputs are driven by a straight ramp whose 20% to 80% time is the table's
slew, which is the waveform that signoff's arcs check uses when the configuration names none.
The header of every deck loads the kit's models at the corner as signoff's header does.

Each transient ends a fixed answer window after its input ramp. The window is twice the middle
point's delay plus transition, scaled by the load (at least 0.3 of it) and 0.3 ns added, and the
measurement fails if the output has not come within 10% of its rail by the end. The largest time
step is a tenth of the expected output transition, between 5 ps and 200 ps. The input ramp needs no
bound of its own, because ngspice puts a time point on each corner of the ramp.

### Arcs by cell type

The raw node of an N stack is written in Liberty as held state, a `statetable` with one internal
node per output: the node rises while CK is low, falls while CK is high and its stack conducts, and
otherwise keeps its level. `zgs_modl_ao21d_1` is the exception (section Input window). The Verilog model holds it in a register in the same way. signoff
simulates a setup or hold only where the order of the data and clock edges changes the final state,
and only held state gives it that (section Input window). A P block's output stays a combinational
function of its inputs and clock, for example `GG3 = !CKB & (!EG3_N | !EP3_N & !EG1_N)`, because
signoff judges the P blocks on vectors. Inputs move one way during evaluation, so each data input
has one arc, in the direction in which it moves then.

| Cell type | Clock arc (both edges) | Data arcs |
|---|---|---|
| N stack (`precharge = "!CK"`) | CK rising evaluates, CK falling precharges | each input rising, output falling |
| P block with head device | CKB falling evaluates, CKB rising pre-discharges | each input falling, output rising |
| Footless P block (EZMODL) | none | each input falling, output rising |
| Static (`zgs_kpinv_*`, `zgs_ckdrv_4`) | | each input, both edges |

All arcs are `combinational`, `negative_unate` unless the output follows the input. A clock arc
holds both edges in one timing group (`cell_fall` for evaluation and `cell_rise` for precharge in
an N stack). A data arc holds only the edge of evaluation, because the reverse edge moves no
output during evaluation.

Dual-rail partners (X and X_N) switch together, the partner against the related pin, which is how
signoff moves them. Where the partner's rising edge is what discharges the node, the pin's arc is
its falling edge, with positive sense. In `zgs_modl_gen2_1`, for example, A1_N rising against A1
never discharges EG1_N, so the arc of A1_N is A1_N falling as A1 rises.

Every side state that lets the related pin's edge move the output is a candidate, and the probe
keeps the one with the longest delay at the middle point. The arc's `when` states that side state
in full. The side inputs of an N stack settle while the clock precharges, so a side state must be
allowed there. A P block reads raw nodes, which are high while CKB is, so its side inputs that are
low in the state fall early in evaluation, 0.5 ns before the related pin. That order also sets
the charge of the inner node of a series branch (EP3_N and EG1_N, for example) as the block gives
it. Taken with EG1_N low from the start of pre-discharge instead, EP3_N to GG3 of
`zgs_zmodl_gg4_1` at the fast corner was 48.3 ps at slew 640.8 ps where signoff's run, in which
EG1_N falls during evaluation, gave 64.5 ps; with the side input falling early in evaluation our
table gives 62.6 ps.

The footless P blocks have no CKB arc, because CKB moves their output only when an input is low
while CKB is high, which their legal set excludes. Their pre-discharge is not written as an arc
either. The plan named it as the last low input rising while CKB is high, but that arc starts from
CKB high with an input low, where the PMOS path and the pre-discharge NMOS fight and the output sits
at a level between the rails. In a trial of the probe at tt, `zgs_ezmodl_gp4_1` started that arc
at a level below 50% of the supply, and `zgs_ezmodl_gg4_1` below 80%, so no delay or no slew could
be taken. The pre-discharge timing of these cells is the precharge margin that the EZMODL margin
bench measures.

### Loads

signoff simulates every arc again with the cell's one fixture, so every arc is characterised with
exactly that fixture (design review, R20). Each raw node carries the keeper inverter of
`benches/keepers.py`, and the table's load is the capacitance beyond it. In the cells with two
outputs (`zgs_modl_gen2_1`, `zgs_modl_prop2_1` and `zgs_modl_ao21d_1`) every raw node also carries
the stated sibling load of 16 fF, so an arc to one output is taken with its sibling fully loaded.
For these cells a table's zero load means the keeper inverter and 16 fF, and for the others the
keeper inverter alone, with the inverter's output unloaded.

The stated load is written as the output's `max_capacitance`. It lies above the largest load that a
raw node of these cells drives in the slice of the sizing bench, which is EP3_N with four P-block
gates and 10 fF of stated wire (15.4 fF at tt, 15.2 fF at ss and 15.7 fF at ff, from the pin
capacitances of our Liberty). `char/sibling_load.py` checks this on the Liberty of every corner.
A block that keeps every such node at or below its `max_capacitance` is timed on the safe side,
because the table then holds the node's own load plus 16 fF and the sibling at most 16 fF.

### Energy, leakage and capacitance

| Figure | How it is taken |
|---|---|
| Internal energy (`rise_power`, `fall_power`) | energy from the cell's supply and the fixture's over each edge's window, less the leakage of the state before the edge and, on a rising output, the load's C V^2 |
| Leakage (`leakage_power`) | power of every source (both supplies and each input held at the supply) at the end of a 300 ns transient in the state |
| Pin capacitance | charge from the pin's source over each edge of a 96.6 ps ramp, over the swing |

The energy and leakage include the fixture's keeper inverter, because signoff's arcs check takes
every supply. A power analysis of a block that also counts the keeper inverters' own arcs
therefore counts their switching twice.

Leakage is written for three states of each dynamic cell (resting in precharge, evaluating with
nothing to discharge, and evaluated) and for each state of a static cell. An N stack settles into
its state from precharge. An operating point of a raw node held by its keeper can land between the
two stable points of the keeper loop, as it did for `zgs_modl_prop2_1` at ss (753 nA in the fixture
where 1.3 nW is right). The clock's edge lifts the raw node above the supply, and the weak keeper
takes about 6 ns per e-fold at tt to bring it back, so the state is held for 300 ns. A P block
starts from its operating point, where a floating node sits at its leakage balance.

Pin capacitance is taken with the clock low, which is precharge for an N stack and evaluation for
a P block (whose precharge would fight a footless network with an input low). For an N stack and
for any clock pin, the other inputs take the first allowed state in which the pin's edges move no
output.

## Input window

The data inputs of an N stack may change only while CK is low, and the inputs of a P block only as
the raw nodes that drive them do. `char/window.py` writes this window as constraints against the
clock, for the edges that would discharge a raw node falsely or leave it short of its level.

| Constraint | Liberty | Verilog | Data edge | What goes wrong when it is missed |
|---|---|---|---|---|
| setup to the start of evaluation | `setup_rising` of CK | `$setup(negedge D, posedge CK, t)` | D leaves its evaluating level | the raw node is discharged falsely as evaluation starts |
| hold to the start of evaluation | `hold_rising` of CK | `$hold(posedge CK, negedge D, t)` | D leaves its evaluating level | the raw node is left short of ground |
| hold to the end of evaluation | `hold_falling` of CK | `$hold(negedge CK, posedge D, t)` | D reaches its evaluating level for the next cycle | the raw node is discharged falsely as evaluation ends |
| setup of a P block | `setup_falling` of CKB | `$setup(posedge D, negedge CKB, t)` | D rises | the output is charged falsely |
| hold of a P block | `hold_falling` of CKB | `$hold(negedge CKB, posedge D, t)` | D rises | the output is left short of VDD |

The evaluating level of an input is high for an N stack and low for a P block, and a dual-rail
partner always moves against its pin. A setup counts before the clock's edge and a hold after it,
both between the 50% points, so a negative setup lets the data edge come after the clock's.

Some inputs may not leave their level at any time during evaluation. In `zgs_modl_gen2_1`, for
example, EG1_N discharges through A1 and B1 while A0 and B0 are low. If A1 then swaps with A1_N,
the XOR joins EG1_N to G0_N, which is still precharged and carries its keeper, and EG1_N comes
back to the supply (`test_a1_swapping_during_evaluation_brings_eg1_n_back_up`). `char/cells.toml`
lists these inputs as `hold_to_end`. Each gets a hold to the end of evaluation on the edge that
leaves its level (`hold_falling` of CK, `$hold(negedge CK, negedge A1, t)`) in place of the hold to
the start: the evaluated node must keep its level until CK falls, and no other raw node of the cell
may be discharged falsely before it. The XOR of `zgs_modl_prop2_1` joins EP1_N to P0_N in the same
way, but EP1_N can fall only while P0_N is low, so a swap there joins two nodes at one level and
its inputs keep the hold to the start.

In `zgs_modl_ao21d_1`, D joins the inner node F1_N to F2_N. If B falls after F1_N has fallen and D
rises after that, F1_N comes back to 1.1 V at tt, and F2_N shares its charge. signoff's logic check
of a statetable applies exactly that sequence (B down while CK is high, then D up), where the state
says 0, so this cell's outputs stay functions of the inputs and the clock (`held_state = false` in
`char/cells.toml`), and its constraints are measured with D at a fixed level. The rule of use that
inputs change only while CK is low already forbids the sequence.

A cell works when every raw node that the edge concerns does what the constraint asks:

- A raw node that must keep its precharge level keeps its restored output (the keeper inverter's
  output in the fixture) within 10% of the swing of ground. The raw node itself may dip further and
  come back, as it does by charge sharing.
- A raw node that must evaluate comes within 10% of the swing of ground, and its restored output
  ends within 10% of VDD. A later bump from charge sharing is the droop bench's to judge.
- A P block's output that must stay low may rise to a quarter of the swing, because it rises by
  about 0.1 V through charge sharing in normal use and its stage-3 reader turns on near 0.4 V. One
  that must rise ends within 10% of VDD.

The search sets the data edge at a lag from the clock's edge, from minus to plus a span of 0.3 ns
and 0.75 times both ramps, and doubles the span up to three times where an end does not bracket the
knee. False position with the Illinois halving narrows the lag to 1 ps within at most 24
transients, with gear integration and a largest time step of 20 ps. ngspice's step control
ignores a charge error below its `chgtol`, 10 fC by default, which is of the order of a raw
node's whole charge, so the search sets `chgtol` to 0.01 fC and `trtol` to 1. The step then
follows the discharge on which the knee depends. Halving the largest step moves the hold of C_N
of `zgs_dxor2_1` at the first point by less than 0.5 ps
(`test_the_knee_has_converged_at_the_largest_step`), and a search of it with a largest step of
1 ps lies within 5% or 2 ps of the Liberty
(`test_a_hold_searched_again_with_a_1_ps_step_matches_the_liberty`). In searches of seven other
constraints in the work tree, halving moved the first point by 0.5 ps at most, except the hold of
A1 of `zgs_modl_gen2_1` to the end of evaluation at ss, which moved by 2 ps of 1.7 ns. The value is written 1 ps on
the safe side of the working end and rounded outward to 0.1 ps. For a hold to CK's fall, evaluation starts at least
1.5 ns before the earliest data edge, so that every raw node has settled by then (the slowest falls
in about 1 ns at ss). One ngspice process per cell and corner holds the deck in pipe mode while Python steers
the search, so no process starts per transient. The tables are 2 by 2, on the first two points of
the kit's `CONSTRAINT_4x4` index (18.6 ps and 516.4 ps), for the data slew (`index_1`) and the
clock slew (`index_2`). Every side state in which the input moves a raw node is searched at the
first point, and the worst of them is used at the other three. The Verilog checks take the
largest value of the typical table.

The footless P blocks have no constraint. Their legal set keeps every input high while CKB is high,
so no input can be low as evaluation starts, and their inputs rise with CKB at its end, which is the
skew that the EZMODL margin bench measures.

The first point of every table (18.6 ps on the data and the clock) at each corner, from the
characterisation of this landing (`make characterise` in the work tree before commit):

| Cell | Input | Constraint | Data edge | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|---|---|
| `zgs_domino_ao21_1` | A | setup_rising | fall | -37.4 | -52.3 | -28.9 |
| `zgs_domino_ao21_1` | A | hold_rising | fall | 74.8 | 110.8 | 55.4 |
| `zgs_domino_ao21_1` | A | hold_falling | rise | -23.7 | -33.7 | -17.5 |
| `zgs_domino_ao21_1` | B | setup_rising | fall | -50.6 | -74.0 | -37.9 |
| `zgs_domino_ao21_1` | B | hold_rising | fall | 95.4 | 145.0 | 70.5 |
| `zgs_domino_ao21_1` | B | hold_falling | rise | -32.9 | -50.8 | -23.6 |
| `zgs_domino_ao21_1` | C | setup_rising | fall | -46.5 | -69.1 | -35.0 |
| `zgs_domino_ao21_1` | C | hold_rising | fall | 97.3 | 148.3 | 72.3 |
| `zgs_domino_ao21_1` | C | hold_falling | rise | -36.8 | -56.3 | -25.9 |
| `zgs_dxor2_1` | P | setup_rising | fall | -51.0 | -77.1 | -37.5 |
| `zgs_dxor2_1` | P | hold_rising | fall | 91.7 | 138.7 | 67.8 |
| `zgs_dxor2_1` | P | hold_falling | rise | -27.0 | -41.6 | -18.9 |
| `zgs_dxor2_1` | P_N | setup_rising | fall | -51.1 | -77.2 | -37.6 |
| `zgs_dxor2_1` | P_N | hold_rising | fall | 91.8 | 138.8 | 67.9 |
| `zgs_dxor2_1` | P_N | hold_falling | rise | -27.0 | -41.6 | -18.9 |
| `zgs_dxor2_1` | C | setup_rising | fall | -45.5 | -68.3 | -33.5 |
| `zgs_dxor2_1` | C | hold_rising | fall | 88.6 | 135.1 | 64.9 |
| `zgs_dxor2_1` | C | hold_falling | rise | -33.1 | -51.0 | -23.2 |
| `zgs_dxor2_1` | C_N | setup_rising | fall | -42.9 | -63.2 | -31.4 |
| `zgs_dxor2_1` | C_N | hold_rising | fall | 82.8 | 124.8 | 61.3 |
| `zgs_dxor2_1` | C_N | hold_falling | rise | -35.6 | -55.2 | -25.0 |
| `zgs_modl_ao21d_1` | A | setup_rising | fall | -72.0 | -110.7 | -51.4 |
| `zgs_modl_ao21d_1` | A | hold_rising | fall | 325.9 | 522.4 | 232.9 |
| `zgs_modl_ao21d_1` | A | hold_falling | rise | -60.2 | -96.2 | -41.7 |
| `zgs_modl_ao21d_1` | B | setup_rising | fall | -108.1 | -170.7 | -75.7 |
| `zgs_modl_ao21d_1` | B | hold_rising | fall | 475.1 | 766.4 | 340.7 |
| `zgs_modl_ao21d_1` | B | hold_falling | rise | -92.4 | -152.2 | -62.4 |
| `zgs_modl_ao21d_1` | C | setup_rising | fall | -103.7 | -164.3 | -72.3 |
| `zgs_modl_ao21d_1` | C | hold_rising | fall | 476.0 | 767.7 | 341.7 |
| `zgs_modl_ao21d_1` | C | hold_falling | rise | -96.9 | -158.8 | -65.7 |
| `zgs_modl_ao21d_1` | D | setup_rising | fall | -171.3 | -273.1 | -120.7 |
| `zgs_modl_ao21d_1` | D | hold_rising | fall | 478.9 | 771.6 | 343.3 |
| `zgs_modl_ao21d_1` | D | hold_falling | rise | -60.9 | -101.4 | -40.5 |
| `zgs_modl_gen2_1` | A0 | setup_rising | fall | -109.2 | -172.2 | -76.2 |
| `zgs_modl_gen2_1` | A0 | hold_rising | fall | 566.5 | 919.9 | 405.3 |
| `zgs_modl_gen2_1` | A0 | hold_falling | rise | -87.4 | -146.6 | -59.6 |
| `zgs_modl_gen2_1` | B0 | setup_rising | fall | -105.0 | -165.7 | -73.1 |
| `zgs_modl_gen2_1` | B0 | hold_rising | fall | 567.8 | 920.9 | 406.6 |
| `zgs_modl_gen2_1` | B0 | hold_falling | rise | -92.1 | -154.4 | -62.7 |
| `zgs_modl_gen2_1` | A1 | setup_rising | fall | -111.4 | -176.5 | -77.4 |
| `zgs_modl_gen2_1` | A1 | hold_falling | fall | -803.7 | -1694.9 | -379.5 |
| `zgs_modl_gen2_1` | A1 | hold_falling | rise | -92.9 | -153.3 | -62.7 |
| `zgs_modl_gen2_1` | A1_N | setup_rising | rise | -111.4 | -176.5 | -77.4 |
| `zgs_modl_gen2_1` | A1_N | hold_falling | rise | -803.7 | -1694.9 | -379.5 |
| `zgs_modl_gen2_1` | A1_N | hold_falling | fall | -92.9 | -153.3 | -62.7 |
| `zgs_modl_gen2_1` | B1 | setup_rising | fall | -106.5 | -168.9 | -74.2 |
| `zgs_modl_gen2_1` | B1 | hold_falling | fall | -863.9 | -1806.2 | -411.9 |
| `zgs_modl_gen2_1` | B1 | hold_falling | rise | -98.6 | -161.6 | -66.7 |
| `zgs_modl_gen2_1` | B1_N | setup_rising | rise | -106.5 | -168.9 | -74.2 |
| `zgs_modl_gen2_1` | B1_N | hold_falling | rise | -863.9 | -1806.2 | -411.9 |
| `zgs_modl_gen2_1` | B1_N | hold_falling | fall | -98.6 | -161.6 | -66.7 |
| `zgs_modl_prop2_1` | A0 | setup_rising | fall | -121.1 | -193.4 | -84.2 |
| `zgs_modl_prop2_1` | A0 | hold_rising | fall | 591.9 | 966.8 | 423.6 |
| `zgs_modl_prop2_1` | A0 | hold_falling | rise | -96.0 | -158.4 | -64.7 |
| `zgs_modl_prop2_1` | A0_N | setup_rising | fall | -120.7 | -193.0 | -84.1 |
| `zgs_modl_prop2_1` | A0_N | hold_rising | fall | 572.4 | 932.6 | 409.5 |
| `zgs_modl_prop2_1` | A0_N | hold_falling | rise | -96.0 | -158.9 | -64.9 |
| `zgs_modl_prop2_1` | B0 | setup_rising | fall | -113.5 | -180.7 | -79.0 |
| `zgs_modl_prop2_1` | B0 | hold_rising | fall | 557.7 | 906.5 | 398.6 |
| `zgs_modl_prop2_1` | B0 | hold_falling | rise | -103.7 | -170.2 | -69.8 |
| `zgs_modl_prop2_1` | B0_N | setup_rising | fall | -113.0 | -179.4 | -78.6 |
| `zgs_modl_prop2_1` | B0_N | hold_rising | fall | 557.6 | 906.4 | 398.6 |
| `zgs_modl_prop2_1` | B0_N | hold_falling | rise | -104.3 | -171.5 | -70.0 |
| `zgs_modl_prop2_1` | A1 | setup_rising | fall | -367.2 | -602.9 | -252.8 |
| `zgs_modl_prop2_1` | A1 | hold_rising | fall | 586.0 | 952.2 | 420.0 |
| `zgs_modl_prop2_1` | A1 | hold_falling | rise | -122.2 | -210.7 | -79.2 |
| `zgs_modl_prop2_1` | A1_N | setup_rising | fall | -369.3 | -606.6 | -254.6 |
| `zgs_modl_prop2_1` | A1_N | hold_rising | fall | 590.0 | 959.1 | 423.0 |
| `zgs_modl_prop2_1` | A1_N | hold_falling | rise | -120.5 | -207.4 | -77.1 |
| `zgs_modl_prop2_1` | B1 | setup_rising | fall | -358.7 | -588.9 | -247.4 |
| `zgs_modl_prop2_1` | B1 | hold_rising | fall | 576.7 | 937.4 | 412.3 |
| `zgs_modl_prop2_1` | B1 | hold_falling | rise | -134.1 | -230.8 | -86.9 |
| `zgs_modl_prop2_1` | B1_N | setup_rising | fall | -355.5 | -584.1 | -245.4 |
| `zgs_modl_prop2_1` | B1_N | hold_rising | fall | 569.4 | 925.7 | 407.2 |
| `zgs_modl_prop2_1` | B1_N | hold_falling | rise | -136.4 | -234.2 | -88.2 |
| `zgs_zmodl_gg4_1` | EG3_N | setup_falling | rise | -5.1 | -31.0 | -4.1 |
| `zgs_zmodl_gg4_1` | EG3_N | hold_falling | rise | 79.0 | 118.7 | 53.0 |
| `zgs_zmodl_gg4_1` | EP3_N | setup_falling | rise | -37.2 | -53.5 | -26.1 |
| `zgs_zmodl_gg4_1` | EP3_N | hold_falling | rise | 78.7 | 118.7 | 53.0 |
| `zgs_zmodl_gg4_1` | EG1_N | setup_falling | rise | -3.8 | -11.4 | -3.4 |
| `zgs_zmodl_gg4_1` | EG1_N | hold_falling | rise | 75.6 | 113.6 | 51.1 |
| `zgs_zmodl_gp4_1` | EP3_N | setup_falling | rise | -29.2 | -41.6 | -21.1 |
| `zgs_zmodl_gp4_1` | EP3_N | hold_falling | rise | 64.8 | 96.3 | 44.0 |
| `zgs_zmodl_gp4_1` | EP1_N | setup_falling | rise | 0.0 | -0.2 | -1.0 |
| `zgs_zmodl_gp4_1` | EP1_N | hold_falling | rise | 65.7 | 97.6 | 44.7 |

### What signoff simulates of the window

signoff simulates a setup or hold only where the order of the data and clock edges changes the
final state, which is why the raw nodes are held state. It simulates the setup and the hold to the
start of evaluation of every N stack at one point of each table, with its own worst side state. It
gives the hold to the end of evaluation no item and no note, because the raw node ends precharged
whichever edge comes first, and it simulates no constraint of the P blocks, which are judged on
vectors. Those constraints stand in `signoff/pending` as 'tool:' rows under keys of our own, and
`char/window_check.py` (`make window-check`, a step of `.ci/run`) stands in for signoff. At the
first point of each such table, at tt and ss, it simulates every side state with the data edge at
the constraint, where every state must work, and 30% short of it, where at least one must fail.
Short means towards the failing side, and by at least 5 ps, because 30% of a value near zero lies
inside the search's tolerance. A
hand-written deck (`tests/cases/char/hold_end.sp`) simulates the hold of A to the end of the
evaluation of `zgs_domino_ao21_1` a second time, at the constraint and 30% short of it.

## Verilog

Each model holds a `specify` block with one path per Liberty arc. The path's condition is the
arc's `when` and its delays are the typical corner's table values at the middle point (slew
329.4 ps, load 64.8 fF), as signoff's liberty check asks. Where an arc has one edge, both
delays of the path take its value. The input window follows as `$setup` and `$hold` checks. The
model of an N stack holds each raw node in a register that the clock sets and the stack clears.

## What signoff simulates again

The library has 59 arcs per corner. `signoff run signoff/zgs.toml --only liberty,arcs` on the
figures of this landing's characteriser (the work tree before commit, all three corners) gave:

- liberty passes all 220 items, logic (from the whole run before it) all 103.
- arcs passes 846 of 867 items. Every item that fails stands in `signoff/pending`:
  - The arc EG3_N to GG3 of `zgs_zmodl_gg4_1` at its slowest slews (2,507 ps at tt and ss, and
    1,263 ps at ff), 8 items. signoff starts it with EG1_N high and lets EG1_N fall with EG3_N,
    while the arc's `when` has EG1_N low before the edge, as our run has it. A hand-written deck
    with EG1_N falling early in evaluation gives -114.9 ps and 478.5 ps at tt where the table has
    -114.8 ps and 478.6 ps, -83.7 ps and 257.8 ps at ff where the table has the same, and 71.9 ps
    and 558.7 ps at ss against 72.1 ps and 558.8 ps
    (`test_p_block_points_that_signoff_starts_otherwise_match_a_hand_written_deck`).
  - EG1_N to GG3 of `zgs_zmodl_gg4_1` at ff, slew 174 ps and 1 fF, where the table gives
    41.67 ps and signoff 39.54 ps (5.4% against a bar of 5% or 2 ps). signoff reaches the state
    through a long sequence in which EP3_N fell several cycles before. A run with a 1 ps step gives
    the same 41.67 ps, and the cause is not found yet.
  - The hold of A1, A1_N, B1 and B1_N of `zgs_modl_gen2_1` to CK's fall, at every corner (12
    items), which signoff refuses (section Input window).
- signoff simulates the setup and the hold to the start of evaluation of every N stack held as
  state, 114 items over the three corners, and all pass.
- signoff does not simulate the data arcs of dual-rail pins, 20 at each corner in
  `zgs_modl_gen2_1`, `zgs_modl_prop2_1` and `zgs_dxor2_1`, and says so in a note, because no
  monotonic input sequence moves a pair. `test_dual_rail_arc_matches_a_hand_written_deck`
  simulates one of them (A1 to EG1_N of `zgs_modl_gen2_1`) a second time. The other 19 are checked
  by nothing but their own characterisation.
- signoff does not compare leakage in the states of the four P blocks whose output floats.

## Checks of our own

`tests/py/test_char.py` holds the characteriser's tests. Two hand-written decks in
`tests/cases/char` measure one point again with ngspice's own `.meas`, at slew 96.6 ps and load
23.4 fF at tt.

| Arc | Figure | Table | Hand-written deck |
|---|---|---|---|
| CK to G0_N of `zgs_modl_gen2_1`, evaluate | delay | 265.27 ps | 265.12 ps |
| | slew | 284.54 ps | 284.26 ps |
| A1 to EG1_N of `zgs_modl_gen2_1`, dual rail | delay | 357.09 ps | 358.60 ps |
| | slew | 478.56 ps | 478.35 ps |

Two planted faults of `signoff/zgs.toml` guard the writer. `liberty_delay_halved` halves one delay
table and `setup_doubled` doubles every setup to CK's rise, which lets the data edge come later,
and signoff's arcs check must report `zgs_modl_gen2_1` for each. A first form of the second fault
halved the setups instead, and signoff passed it: its setup check accepts a wide band, and in
`zgs_domino_ao21_1` even the doubled setups pass, so for that cell signoff bounds the setup loosely
(a run of `signoff run signoff/zgs.toml --only arcs` on a copy with the doubled setups).

Both decks carry the fixture's 16 fF sibling loads. The precharge edge of the first arc differs from the evaluate edge by more than 10%, so a swapped
edge would fail the test. The other tests pick the slowest side state from unequal delays in both
orders, refuse a slew index of eight points, a table of seven by eight, a missing or garbled
waveform or figures file, an output that never moves or stops short of its rail, and a legal set
that names no input, and compare the energy of a made-up current pulse with a hand calculation.

## Delays beside the kit's cells

One delay per cell at slew 96.6 ps and load 23.4 fF, printed by `char/compare_kit.py` from the
figures of `make characterise` on this landing. "Slowest input" is the longest data arc of the
output named, on the edge of evaluation, and "clock, evaluate" the clock's evaluate edge. The kit
column is the longest arc of the kit cell, over both output edges, interpolated at the same point.
For a dynamic output our delay drives the keeper inverter of the fixture as well as the load, and in
the cells with two outputs also the 16 fF sibling load on each raw node.

| Cell | Output | Corner | Slowest input (ps) | Clock, evaluate (ps) | Kit cell | Kit, slowest arc (ps) |
|---|---|---|---|---|---|---|
| `zgs_kpinv_1` | Y | typ_1p20V_25C | 156.1 | none | `sg13g2_inv_1` | 127.4 |
| `zgs_kpinv_2` | Y | typ_1p20V_25C | 101.8 | none | `sg13g2_inv_2` | 79.2 |
| `zgs_kpinv_4` | Y | typ_1p20V_25C | 77.0 | none | `sg13g2_inv_4` | 54.2 |
| `zgs_ckdrv_4` | CK | typ_1p20V_25C | 109.1 | none | `sg13g2_buf_4` | 131.1 |
| `zgs_modl_gen2_1` | G0_N | typ_1p20V_25C | 229.7 | 265.3 | `sg13g2_nand2_1` | 165.6 |
| `zgs_modl_prop2_1` | P0_N | typ_1p20V_25C | 237.9 | 239.0 | `sg13g2_xnor2_1` | 218.6 |
| `zgs_zmodl_gg4_1` | GG3 | typ_1p20V_25C | 291.9 | 292.7 | `sg13g2_o21ai_1` | 256.0 |
| `zgs_zmodl_gp4_1` | GP3 | typ_1p20V_25C | 293.2 | 282.4 | `sg13g2_nor2_1` | 204.0 |
| `zgs_ezmodl_gg4_1` | GG3 | typ_1p20V_25C | 203.8 | none | `sg13g2_o21ai_1` | 256.0 |
| `zgs_ezmodl_gp4_1` | GP3 | typ_1p20V_25C | 201.8 | none | `sg13g2_nor2_1` | 204.0 |
| `zgs_domino_ao21_1` | F1_N | typ_1p20V_25C | 165.9 | 165.6 | `sg13g2_a21oi_1` | 219.6 |
| `zgs_modl_ao21d_1` | F1_N | typ_1p20V_25C | 230.4 | 230.1 | `sg13g2_a21oi_1` | 219.6 |
| `zgs_dxor2_1` | S_N | typ_1p20V_25C | 162.4 | 159.8 | `sg13g2_xnor2_1` | 218.6 |
| `zgs_kpinv_1` | Y | slow_1p08V_125C | 235.0 | none | `sg13g2_inv_1` | 172.2 |
| `zgs_kpinv_2` | Y | slow_1p08V_125C | 141.6 | none | `sg13g2_inv_2` | 107.9 |
| `zgs_kpinv_4` | Y | slow_1p08V_125C | 100.6 | none | `sg13g2_inv_4` | 75.0 |
| `zgs_ckdrv_4` | CK | slow_1p08V_125C | 151.1 | none | `sg13g2_buf_4` | 183.4 |
| `zgs_modl_gen2_1` | G0_N | slow_1p08V_125C | 358.0 | 420.0 | `sg13g2_nand2_1` | 246.0 |
| `zgs_modl_prop2_1` | P0_N | slow_1p08V_125C | 372.2 | 381.1 | `sg13g2_xnor2_1` | 323.7 |
| `zgs_zmodl_gg4_1` | GG3 | slow_1p08V_125C | 443.2 | 446.5 | `sg13g2_o21ai_1` | 374.0 |
| `zgs_zmodl_gp4_1` | GP3 | slow_1p08V_125C | 445.3 | 432.2 | `sg13g2_nor2_1` | 301.2 |
| `zgs_ezmodl_gg4_1` | GG3 | slow_1p08V_125C | 305.2 | none | `sg13g2_o21ai_1` | 374.0 |
| `zgs_ezmodl_gp4_1` | GP3 | slow_1p08V_125C | 302.0 | none | `sg13g2_nor2_1` | 301.2 |
| `zgs_domino_ao21_1` | F1_N | slow_1p08V_125C | 251.8 | 258.1 | `sg13g2_a21oi_1` | 324.1 |
| `zgs_modl_ao21d_1` | F1_N | slow_1p08V_125C | 358.6 | 362.2 | `sg13g2_a21oi_1` | 324.1 |
| `zgs_dxor2_1` | S_N | slow_1p08V_125C | 246.8 | 249.9 | `sg13g2_xnor2_1` | 323.7 |
| `zgs_kpinv_1` | Y | fast_1p32V_m40C | 115.5 | none | `sg13g2_inv_1` | 93.8 |
| `zgs_kpinv_2` | Y | fast_1p32V_m40C | 80.5 | none | `sg13g2_inv_2` | 57.4 |
| `zgs_kpinv_4` | Y | fast_1p32V_m40C | 60.7 | none | `sg13g2_inv_4` | 38.4 |
| `zgs_ckdrv_4` | CK | fast_1p32V_m40C | 80.3 | none | `sg13g2_buf_4` | 97.1 |
| `zgs_modl_gen2_1` | G0_N | fast_1p32V_m40C | 167.3 | 189.9 | `sg13g2_nand2_1` | 124.8 |
| `zgs_modl_prop2_1` | P0_N | fast_1p32V_m40C | 172.4 | 168.5 | `sg13g2_xnor2_1` | 150.7 |
| `zgs_zmodl_gg4_1` | GG3 | fast_1p32V_m40C | 189.8 | 189.5 | `sg13g2_o21ai_1` | 177.1 |
| `zgs_zmodl_gp4_1` | GP3 | fast_1p32V_m40C | 190.9 | 182.6 | `sg13g2_nor2_1` | 141.9 |
| `zgs_ezmodl_gg4_1` | GG3 | fast_1p32V_m40C | 135.7 | none | `sg13g2_o21ai_1` | 177.1 |
| `zgs_ezmodl_gp4_1` | GP3 | fast_1p32V_m40C | 134.4 | none | `sg13g2_nor2_1` | 141.9 |
| `zgs_domino_ao21_1` | F1_N | fast_1p32V_m40C | 123.6 | 117.9 | `sg13g2_a21oi_1` | 148.9 |
| `zgs_modl_ao21d_1` | F1_N | fast_1p32V_m40C | 168.0 | 162.4 | `sg13g2_a21oi_1` | 148.9 |
| `zgs_dxor2_1` | S_N | fast_1p32V_m40C | 119.6 | 113.1 | `sg13g2_xnor2_1` | 150.7 |

The kit has no clock buffer, so `zgs_ckdrv_4` stands beside `sg13g2_buf_4`. The keeper inverters
are slower than the kit's inverters of the same drive, because their NMOS is narrower (0.42 um
in `zgs_kpinv_1`) and their input carries the keeper's drain. The N stacks evaluate faster than the
static gate of the same function, as dynamic logic should, and the P blocks with a head device are
slower than the kit's OAI and NOR, because they pull up through two or three PMOS in series.

## Run time

The characterise step of `.ci/run` on b584497 (8 cores, all three corners) took 732 s of wall time
and 4,301 CPU-s. The delay tables of the three corners alone, under `make -j8` in the work tree,
took 159 s and about 850 CPU-s on 2785d9a, and the input window takes the rest. The window search
alone, under `make -j8` in the work tree before b584497, took 679 s and 3,822 CPU-s. On 8 cores the
wall time is that of the input windows of `zgs_modl_gen2_1` and `zgs_modl_prop2_1`, whose 18 and 24
constraints took one process 8 to 9 and 7 minutes per corner in that run. The plan allows 12
minutes on 2 cores for the step, and at about 36 minutes it is over (`signoff/pending`).

Before the input window and the fast corner, each corner was timed with `make -jN` of its 13
figures files alone, under `taskset -c` with N cores (runs of the characteriser of 7a6cbc6, whose
figures came out identical on 2 and on 8 cores).

| Corner | 8 cores | 2 cores |
|---|---|---|
| `typ_1p20V_25C` | 86 s | 157 s |
| `slow_1p08V_125C` | 76 s | 143 s |

Each point is one transient in the `.control` loop. In a trial on this machine (A0 to G0_N of
`zgs_modl_gen2_1` at tt), the 49 points as copies of the cell in one transient took 26 s, and 49
transients in one loop took 6 s, both with a largest step of 20 ps. With a largest step of 1 ps the
two took 342 s and 108 s, and the delays of the 20 ps loop lay within 1.1 ps of those of the 1 ps
loop. The copies share one time step, which the fastest edge among them sets, while each transient
of the loop takes steps of its own.
