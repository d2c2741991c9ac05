# Characterisation

Every cell of the library is characterised by our own ngspice runs on the netlist that `signoff
extract` writes (`build/extracted/CELL.spice`), with the cell's signoff fixture around it, so the
Liberty files describe exactly the circuit that signoff simulates again. `make characterise` runs
`char/characterise.py` once per cell and corner and writes `build/char/CORNER/CELL.json`, and
`char/views.py` turns those figures into `build/lib/zgs_CORNER.lib` and the `specify` blocks of
`build/verilog/CELL.v`. `make update-views` copies them into the committed `lib/` and `verilog/`,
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

A domino output is modelled as a combinational function of its inputs and clock, for example
`F1_N = !(CK & (A | B & C))`. Its inputs move one way during evaluation, so each data input has
one arc, in the direction in which it moves then.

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
in full. A side state must also be allowed while the clock precharges, since that is where the side
inputs settle before evaluation. A footless P block may have CKB high only while every input is
high (design review, R6), so its data arcs take the other inputs high where a sensitising state
allows it. The series branch (EP3_N with EG1_N low, for example) allows no such state, and there
the side input falls early in evaluation, before the related pin.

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
`benches/keepers.py`, and the table's load is the capacitance beyond it. A table's zero load
therefore means the keeper inverter alone, with its output unloaded. The fixtures hold no sibling
load yet.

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

## Verilog

Each model holds a `specify` block with one path per Liberty arc. The path's condition is the
arc's `when` and its delays are the typical corner's table values at the middle point (slew
329.4 ps, load 64.8 fF), as signoff's liberty check asks. Where an arc has one edge, both
delays of the path take its value.

## What signoff simulates again

The library has 59 arcs per corner. The whole `signoff run signoff/zgs.toml` on this landing's
figures (commit 7a6cbc6 in the work tree) gave these results:

- liberty passes for every cell at tt and ss, and so do logic and rebuilt.
- arcs passes 477 of 479 items. The two that fail are one bend point of `zgs_zmodl_gg4_1`
  (EG3_N to GG3, slew 2,507 ps, load 1 fF) at tt and ss. There signoff lets EG1_N fall together
  with EG3_N, while the arc's `when` has EG1_N low before the edge, which joins the inner node of
  the EP3_N and EG1_N branch to GG3. A second simulation with EG1_N low before the edge gives
  500.1 ps of slew where the table has 500.2 ps, and one with EG1_N moving along gives 325 ps where
  signoff gives 335 ps. The item stands in `signoff/pending` as a 'tool:' row, and
  `test_p_block_bend_point_matches_a_hand_written_deck` stands in for it.
- signoff does not simulate the data arcs of dual-rail pins, 20 at each corner in
  `zgs_modl_gen2_1`, `zgs_modl_prop2_1` and `zgs_dxor2_1`, and says so in a note, because no
  monotonic input sequence moves a pair. The note counts 26 items and names the first eight, and
  we found the 20 by comparing the arcs of our figures with the items that signoff did simulate.
  `test_dual_rail_arc_matches_a_hand_written_deck` simulates one of them (A1 to EG1_N of
  `zgs_modl_gen2_1`) a second time. The other 19 are checked by nothing but their own
  characterisation.
- signoff does not compare leakage in the states of the four P blocks whose output floats.

## Checks of our own

`tests/py/test_char.py` holds the characteriser's tests. Two hand-written decks in
`tests/cases/char` measure one point again with ngspice's own `.meas`, at slew 96.6 ps and load
23.4 fF at tt.

| Arc | Figure | Table | Hand-written deck |
|---|---|---|---|
| CK to G0_N of `zgs_modl_gen2_1`, evaluate | delay | 181.14 ps | 180.87 ps |
| | slew | 183.96 ps | 183.73 ps |
| A1 to EG1_N of `zgs_modl_gen2_1`, dual rail | delay | 256.00 ps | 256.78 ps |
| | slew | 322.36 ps | 322.02 ps |

The precharge edge of the first arc differs from the evaluate edge by more than 10%, so a swapped
edge would fail the test. The other tests pick the slowest side state from unequal delays in both
orders, refuse a slew index of eight points, a table of seven by eight, a missing or garbled
waveform or figures file, an output that never moves or stops short of its rail, and a legal set
that names no input, and compare the energy of a made-up current pulse with a hand calculation.

## Delays beside the kit's cells

One delay per cell at slew 96.6 ps and load 23.4 fF, printed by `char/compare_kit.py` from the
figures of `make characterise` on this landing. "Slowest input" is the longest data arc of the
output named, on the edge of evaluation, and "clock, evaluate" the clock's evaluate edge. The kit
column is the longest arc of the kit cell, over both output edges, interpolated at the same point.
For a dynamic output our delay drives the keeper inverter of the fixture as well as the load.

| Cell | Output | Corner | Slowest input (ps) | Clock, evaluate (ps) | Kit cell | Kit, slowest arc (ps) |
|---|---|---|---|---|---|---|
| `zgs_kpinv_1` | Y | typ_1p20V_25C | 156.1 | none | `sg13g2_inv_1` | 127.4 |
| `zgs_kpinv_2` | Y | typ_1p20V_25C | 101.8 | none | `sg13g2_inv_2` | 79.2 |
| `zgs_kpinv_4` | Y | typ_1p20V_25C | 77.0 | none | `sg13g2_inv_4` | 54.2 |
| `zgs_ckdrv_4` | CK | typ_1p20V_25C | 109.1 | none | `sg13g2_buf_4` | 131.1 |
| `zgs_modl_gen2_1` | G0_N | typ_1p20V_25C | 165.1 | 181.1 | `sg13g2_nand2_1` | 165.6 |
| `zgs_modl_prop2_1` | P0_N | typ_1p20V_25C | 173.1 | 174.1 | `sg13g2_xnor2_1` | 218.6 |
| `zgs_zmodl_gg4_1` | GG3 | typ_1p20V_25C | 282.9 | 292.7 | `sg13g2_o21ai_1` | 256.0 |
| `zgs_zmodl_gp4_1` | GP3 | typ_1p20V_25C | 284.4 | 282.4 | `sg13g2_nor2_1` | 204.0 |
| `zgs_ezmodl_gg4_1` | GG3 | typ_1p20V_25C | 203.8 | none | `sg13g2_o21ai_1` | 256.0 |
| `zgs_ezmodl_gp4_1` | GP3 | typ_1p20V_25C | 201.8 | none | `sg13g2_nor2_1` | 204.0 |
| `zgs_domino_ao21_1` | F1_N | typ_1p20V_25C | 165.9 | 165.6 | `sg13g2_a21oi_1` | 219.6 |
| `zgs_modl_ao21d_1` | F1_N | typ_1p20V_25C | 165.7 | 164.8 | `sg13g2_a21oi_1` | 219.6 |
| `zgs_dxor2_1` | S_N | typ_1p20V_25C | 162.4 | 159.8 | `sg13g2_xnor2_1` | 218.6 |
| `zgs_kpinv_1` | Y | slow_1p08V_125C | 235.0 | none | `sg13g2_inv_1` | 172.2 |
| `zgs_kpinv_2` | Y | slow_1p08V_125C | 141.6 | none | `sg13g2_inv_2` | 107.9 |
| `zgs_kpinv_4` | Y | slow_1p08V_125C | 100.6 | none | `sg13g2_inv_4` | 75.0 |
| `zgs_ckdrv_4` | CK | slow_1p08V_125C | 151.1 | none | `sg13g2_buf_4` | 183.4 |
| `zgs_modl_gen2_1` | G0_N | slow_1p08V_125C | 250.8 | 280.3 | `sg13g2_nand2_1` | 246.0 |
| `zgs_modl_prop2_1` | P0_N | slow_1p08V_125C | 265.2 | 273.6 | `sg13g2_xnor2_1` | 323.7 |
| `zgs_zmodl_gg4_1` | GG3 | slow_1p08V_125C | 428.9 | 446.5 | `sg13g2_o21ai_1` | 374.0 |
| `zgs_zmodl_gp4_1` | GP3 | slow_1p08V_125C | 430.9 | 432.2 | `sg13g2_nor2_1` | 301.2 |
| `zgs_ezmodl_gg4_1` | GG3 | slow_1p08V_125C | 305.2 | none | `sg13g2_o21ai_1` | 374.0 |
| `zgs_ezmodl_gp4_1` | GP3 | slow_1p08V_125C | 302.0 | none | `sg13g2_nor2_1` | 301.2 |
| `zgs_domino_ao21_1` | F1_N | slow_1p08V_125C | 251.8 | 258.1 | `sg13g2_a21oi_1` | 324.1 |
| `zgs_modl_ao21d_1` | F1_N | slow_1p08V_125C | 252.2 | 257.4 | `sg13g2_a21oi_1` | 324.1 |
| `zgs_dxor2_1` | S_N | slow_1p08V_125C | 246.8 | 249.9 | `sg13g2_xnor2_1` | 323.7 |

The kit has no clock buffer, so `zgs_ckdrv_4` stands beside `sg13g2_buf_4`. The keeper inverters
are slower than the kit's inverters of the same drive, because their NMOS is narrower (0.42 um
in `zgs_kpinv_1`) and their input carries the keeper's drain. The N stacks evaluate faster than the
static gate of the same function, as dynamic logic should, and the P blocks with a head device are
slower than the kit's OAI and NOR, because they pull up through two or three PMOS in series.

## Run time

Each corner was timed on this machine with `make -jN` of that corner's 13 figures files alone,
under `taskset -c` with N cores, from the same extracted netlists (runs of this landing's
characteriser, whose figures came out identical on 2 and on 8 cores).

| Corner | 8 cores | 2 cores |
|---|---|---|
| `typ_1p20V_25C` | 86 s | 157 s |
| `slow_1p08V_125C` | 76 s | 143 s |

Both corners together under `make -j8` took 98 s of wall time and about 520 CPU-s. On 8 cores the
wall time is that of `zgs_modl_prop2_1`, whose 14 arcs take one process 67 s to 93 s. The plan
allows 12 minutes on 2 cores for both corners, and they take 300 s.

Each point is one transient in the `.control` loop. In a trial on this machine (A0 to G0_N of
`zgs_modl_gen2_1` at tt), the 49 points as copies of the cell in one transient took 26 s, and 49
transients in one loop took 6 s, both with a largest step of 20 ps. With a largest step of 1 ps the
two took 342 s and 108 s, and the delays of the 20 ps loop lay within 1.1 ps of those of the 1 ps
loop. The copies share one time step, which the fastest edge among them sets, while each transient
of the loop takes steps of its own.
