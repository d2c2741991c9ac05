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
(four at most) and then a placement one site wider, up to four sites wider.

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

## Known weaknesses

With a tech file whose `M1_b` is 0.25 um, CLK of `zgs_ckdrv_4` does not route at any width. The
rule-change test keeps that case as a listed miss beside the 0.20 um case, which passes.
