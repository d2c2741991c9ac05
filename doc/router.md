# Placement and routing of the core cells

zgs places every finger of a cell on a gate column at a site centre and orders the fingers of each
row along Euler trails of its diffusion graph, so neighbours share a source or drain wherever the
graph allows. The search over trail covers is exact up to 12 devices of a type and greedy above,
with a fixed seed and fixed counts. The best eight pairs of N and P orders are each aligned three
ways (the longest common run of gate nets, the first later match, and no pairing), and the narrowest
result is placed first.

The router is an A* search over a three-dimensional grid of GatPoly, Metal1 and Metal2, built with
Boost Graph. Horizontal Metal1 tracks follow `M1_a + M1_b` and keep the wide-line spacing `M1_e`
from the rails, gate contacts sit between the diffusion strips, and every pin gets a Via1 landing
on a crossing of the kit's routing tracks (x = 0.48k, y = 0.42j). Each wire, contact and via is
checked against the shapes of other nets when it is considered, so a route that the router accepts
is legal by construction. A net that fails is routed first in the next round, and the nodes that
other nets held grow dearer (negotiated congestion, six rounds). When a cell still does not route,
or a finished piece cannot grow to its minimum area, zgs tries the next placement of the same width
(four at most) and then a placement one site wider, up to four sites wider. The search for a
conflict reaches as far as the largest distance that the router checks (the GatPoly, Metal1, wide
Metal1 and Metal2 spacings, the Cont and Via1 spacings, and the GatPoly and Cont distances to
Activ), so a larger rule value widens it.

The finished shapes are merged per net and layer, notches below the spacing are closed, and small
pieces grow to their minimum area. The deck measures spacing inside one net as well, also from
corner to corner, which the closing does not reach. Two pieces of one net whose corners come closer
than the layer's spacing are therefore joined by a bridge at least as wide as the layer's least
width, placed only where every other net keeps its spacing. A gap that cannot be bridged counts as
a failed route, so the next placement is tried.

Every length that zgs reads from the rule file is put on the manufacturing grid (`grid`) as it is
read. Spacing, enclosure and extension values round up, the wide-line width `M1_e_w` rounds down,
and a cut size (`Cnt_a`, `V1_a`) or a channel length off the grid stops the run. A shape whose size
is an odd number of grid steps, such as a 0.13 um gate on a 10 nm grid, is drawn half a step below
its centre, so every vertex lies on the grid.

## Completion

The table comes from `$PYTHON_EXE benches/router.py --out build/router` on the build of this
landing, on one core of the 8-core development machine. "First" says whether the first placement
routed, and "final" whether the cell routed at all.

| Cell | First | Sites | Final | Sites | Seconds |
|---|---|---|---|---|---|
| `zgs_ckdrv_4` | no | 19 | yes | 19 | 0.521 |
| `zgs_kpinv_1` | yes | 6 | yes | 6 | 0.023 |
| `zgs_modl_gen2_1` | yes | 16 | yes | 16 | 0.076 |
| `zgs_modl_prop2_1` | yes | 15 | yes | 15 | 0.113 |
| `zgs_zmodl_gg4_1` | yes | 10 | yes | 10 | 0.040 |
| `zgs_domino_ao21_1` | yes | 8 | yes | 8 | 0.033 |
| `zgs_modl_ao21d_1` | yes | 11 | yes | 11 | 0.052 |
| `zgs_zmodl_gp4_1` | yes | 6 | yes | 6 | 0.034 |
| `zgs_ezmodl_gg4_1` | yes | 8 | yes | 8 | 0.032 |
| `zgs_ezmodl_gp4_1` | yes | 6 | yes | 6 | 0.035 |
| `zgs_dxor2_1` | yes | 9 | yes | 9 | 0.036 |

All eleven cells routed (10 on their first placement), in 1.0 s together. `zgs_ckdrv_4` routed on
its second placement of the same width. The nine cells beyond the two that signoff/zgs.toml judges were also run
through signoff's drc, lvs, pex, lef, original and abutment checks, with a configuration of the same
form kept in `build/` and not committed, and all passed. Their logic, Liberty and arc checks are not built yet.

## Stress cases

Our own cases in `tests/cases/stress/` go through the same flow in `make test`. A case that misses
is listed in `tests/cases/stress/misses.txt` and does not fail CI.

| Case | Devices | Sites | Routed | Seconds |
|---|---|---|---|---|
| `stress_nand4` | 8 | 9 | yes, first placement | 0.033 |
| `stress_aoi222` | 12 | 13 | yes, first placement | 0.107 |
| `stress_chain16` | 32 | 34 | yes, on a later placement | 1.77 |

The cases in `tests/cases/notch/` are small AND-OR-invert and OR-AND-invert stacks with unequal
finger widths and channel lengths. Before bridging, each of them had one same-net gap that the
deck reported (M1.b at 0.156 um in `notch_a21oi`, M2.b at 0.136 um in `notch_a22oi`, Gat.b at
0.127 um in `notch_o22ai`). `notch_a21oi` leaves no room for a Metal1 bridge at 11 sites and is
built at 12.

## Known weaknesses

With a tech file whose `M1_b` is 0.25 um, CLK of `zgs_ckdrv_4` does not route at any width. The
rule-change test keeps that case as a listed miss beside the 0.20 um case, which passes.

Where a finger shares diffusion with a narrower neighbour, the wider finger's Activ ends at the
midpoint between the two gates. That step can lie closer to its gate than `Act_c` (0.23 um), and
the deck then reports Act.c. It was seen on stacks with channel lengths of 0.16 and 0.20 um beside
0.13 um ones. None of the core cells or of the cases in `tests/cases/` has it.
