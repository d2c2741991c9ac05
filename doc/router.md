# Placement and routing of the core cells

zgs places every finger of a cell on a gate column of a symbolic grid and orders the fingers of each
row along Euler trails of its diffusion graph, so neighbours share a source or drain wherever the
graph allows. The search over trail covers is exact up to 12 devices of a type and greedy above,
with a fixed seed and fixed counts. The best eight pairs of N and P orders are each aligned three
ways (the longest common run of gate nets, the first later match, and no pairing). Each of these
placements is compacted, and the narrowest is routed first.

## Compaction

On the symbolic grid every gate sits on a site centre, so two gates with a contacted source or drain
between them are 0.96 um apart where the rules allow 0.51 um. The compaction stage (`src/compact/`)
takes that back before routing. Every gate column and every source or drain contact becomes a
column of a constraint graph (Boost Graph), with one node for each cell edge. Each column carries
the shapes that it will draw (the gate's Activ and poly, the contact's Cont, Metal1 strap and
Activ), and an edge between two columns holds the least distance that the rules allow between any
two of their shapes that come within reach of each other in y. The distances come from a table of
layer pairs keyed by rule name:

| Layers | Rule | Holds |
|---|---|---|
| Activ, Activ | `Act_b` | between diffusion islands |
| GatPoly, GatPoly | `Gat_b` | always |
| Cont, Cont | `Cnt_b` | always |
| Metal1, Metal1 | `M1_b` | always |
| Metal2, Metal2 | `Mn_b` | always |
| Cont, GatPoly | `Cnt_f` | always |
| GatPoly, Activ | `Gat_d` | between islands |
| Cont, Activ | `Cnt_e` | between islands |

Every column also has an edge from the left edge node and to the right edge node on each layer that
it carries, with half of `Act_b`, `Gat_b`, `Cnt_b`, `M1_b` or `Mn_b`, so a flipped neighbour stays
legal. Two gates on one island with fingers of unequal width are kept `Act_c` plus `Gat_d` apart,
because the wider finger's Activ must reach `Act_c` past its gate and keep `Gat_d` from the other
gate's poly. Columns keep their order from the symbolic grid, so the routing topology of the
placement is kept. The longest path from the left edge gives each column its x, and the width is
rounded up to whole sites. Because every constraint of a placement runs forward in the column
order, the longest paths are taken in one pass over the nodes in topological order. A set with a
cycle (only the caller's own constraints can make one) goes to Bellman-Ford on the negated
distances instead, which also names a positive cycle. The room left by rounding, and
the extra sites of a wider attempt, is shared: each column moves halfway from its leftmost towards
its rightmost x. A positive cycle stops the run with the columns, rules and distances along it.

With the kit's rules this gives the contacted pitch of 0.51 um (`Gat_a + 2 Cnt_f + Cnt_a`) and the
uncontacted pitch of 0.31 um (`Gat_a + Gat_b`). pSD over the P strip is drawn `pSD_c - Act_b/2`
past each cell edge, as the kit's cells draw it, so a P Activ at half of `Act_b` from the edge keeps
its enclosure. NWell and pSD are drawn at the template's height in every cell, so a row has them at
one height.

The widest N and P fingers follow from the template. Between the strips lie one row of gate
contacts (`Cnt_e`, or `Cnt_d` and `Gat_d` for its poly) and the NWell edge (`NW_c`, `NW_d`). Of the
inner Metal1 tracks, the gate row is the one that gives the widest N strip with a P strip at least
as wide, which with the kit's rules is 1.00 um for N and 1.20 um for P. A 0.77 um NMOS is therefore
one finger. `--n-strip` and `--p-strip` still cap the fingers, and `--no-compaction` keeps the gates
on site centres.

The template keeps NW.d between its own NWell and its N strip, but not to the NWell of the kit's
cells, which reaches down to 1.75 um at their sides and 0.24 um to 0.30 um past them, where ours
starts at 1.79 um. An N finger wider than 0.96 um therefore fails NW.d beside a kit cell in a row.
A build of the core cells with 1.00 um stack devices failed signoff's abutment check in 116 places
in that way (commit 6cba974), so the schematics keep their N fingers at 0.96 um or less. zgs itself
does not yet refuse a wider N finger, and this is a known weakness.

## Routing

The router is an A* search over a three-dimensional grid of GatPoly, Metal1 and Metal2. Its vertical
lines are the compacted columns, the block's vertical tracks at x = 0.48k um, and an empty column in
every gap that holds two Metal1 wires. Horizontal Metal1 tracks follow `M1_a + M1_b` and keep the
wide-line spacing `M1_e` from the rails. Each node is searched twice, moving along x and along y, so
that a bend costs. Each wire, contact and via is checked against the shapes of other nets when the
search first reaches it, with `M1_e` next to a line wider than `M1_e_w` where the two run side by
side for more than `M1_e_cr`, and against shapes just outside both cell edges, so nothing comes
nearer an edge than half its spacing. A net that fails is routed first in the next round, and the
nodes that other nets held grow dearer (negotiated congestion, eight rounds).

The search runs on the grid as it stands and never builds a graph of it. Until this change every
connection built a Boost Graph of the whole grid with every edge checked, so a cell of n columns
cost about n squared per round. The search now visits states in the order in which Boost's
`astar_search` visited them, on Boost's own 4-ary heap, so ties between paths of equal cost fall
as before and the core cells and router cases are drawn exactly as before (the GDS of each of the
eleven core cells and of the ten stress, notch and compact cases was compared byte for byte with
that of the previous zgs, built from commit 20e46ae). Before a search, a flood from the goals that stops after a
sixteenth of the grid proves most unreachable goals walled in, because a search that finds no path
otherwise explores everything that the tree reaches.

Pin landings sit only on crossings of the block's tracks (x = 0.48k, y = 0.42j). A landing is a set
of shapes held in the router's world: the Metal1 pad that the pin's net must reach, the Via1, the
Via1's Metal2 enclosure on a vertical track (`Mn_c` on the sides and `Vn_c1` at the ends) and a
Metal2 stub along the track as long as the Metal2 minimum area (`Mn_d`) asks of a wire. Other nets
keep their spacing from all of it. The pin's own Metal2 is written into the LEF as part of the pin,
so OpenROAD sees it as the same net. The landings are found in a probe round and held from the
start of every later round, so no net can take a crossing that a pin needs. Four ways of probing
are tried on each placement in turn: one probe with no landing held, one probe that holds each
landing as it is found, held probes repeated until one completes, and the same with each landing's
Metal2 stub held wholly to one side of its via (see "Pin access"). The rounds after a probe hold
its landings, and a pin whose net still fails moves to its next crossing.

When a cell does not route, zgs tries the next placement of the same width (eight at most) and
then a placement one site wider, up to four sites wider, and after that the same on site centres.
Every attempt is counted, and `zgs --report` records the count.

## Bounds on the work

The work on one cell is bounded by three counts, never by time, so a cell gives the same outcome on
any machine.

| Bound | Option | Default | When it is reached |
|---|---|---|---|
| Attempts, each placement under each landing strategy | `--attempts` | 240 (the widths, placements, strategies and grids give up to 320) | no further attempt is made |
| Search steps, states taken from the A* queue and nodes of the goal floods, over all attempts | `--search-steps` | 12,000,000 | the attempt in hand ends and no other is made |
| Fingers of the cell as the template folds them | `--fingers` | 256 | the cell is refused before placement |

A cell that reaches the first two is a miss: zgs prints the attempts, the bound and the unrouted
nets, exits with 1 and writes no view. The record of `--report` holds the attempts and the search
steps in either case. The most search steps that a core cell needs is 3,829,877
(`zgs_ckdrv_4`). Built with the changed rule files of `tests/py/test_rule_change.py`, the same cell
needs up to 8,649,107 (`M1_b` at 0.20 um, 130 attempts) and 8,062,217 (`Mn_b` at 0.45 um), so a
first default of 8,000,000 failed that test in CI, and the default is 12,000,000. The fingers bound
is there because placement compacts every candidate order, and the constraints between columns grow
with their square.

Before any placement, zgs refuses a netlist in which a net reaches only gates and is not a port (a
floating gate), and a signal port that reaches no device, naming the net or port and the devices.
The output folders are made first, so a folder that cannot be made stops the run at once. The GDS,
the LEF, the pin report and the completion record are each written under a temporary name and
renamed together once all are complete, so a failure leaves none of them and keeps the files of an
earlier run.

## Time and memory against fingers

`benches/fingers.py` widens every device of `zgs_domino_ao21_1` at its first sizes (`tests/cases/cells/ao21_first_sizes.cdl`) to 1 to 32 fingers per device,
and those of `compact_inv` to 64, and builds each case three times under GNU time, held to one
processor. The table gives the median wall time and the largest peak memory of the three runs. It
comes from `$PYTHON_EXE benches/fingers.py --runs 3 --core 6` with the zgs of commit c12da60, on the
8-core development machine while other work ran on the remaining processors. An earlier run of the
same cases under the first bound of 8,000,000 search steps (zgs of commit 69f5273) ended the AO21 at
16 fingers per device as a miss after 9 attempts in 8.35 s, with the other outcomes as above.

| Case | Fingers | Sites | Outcome | Attempts | Search steps | Wall s | Peak MiB |
|---|---|---|---|---|---|---|---|
| AO21, 1 per device | 5 | 5 | routed | 9 | 55,558 | 0.13 | 6.9 |
| AO21, 2 per device | 10 | 10 | routed | 3 | 100,966 | 0.14 | 7.0 |
| AO21, 4 per device | 20 | 19 | routed | 2 | 34,120 | 0.08 | 7.2 |
| AO21, 8 per device | 40 | 36 | routed | 3 | 772,061 | 0.76 | 6.9 |
| AO21, 16 per device | 80 | 70 | routed | 12 | 10,741,868 | 9.53 | 9.2 |
| AO21, 25 per device | 125 | 108 | routed | 6 | 4,014,390 | 4.42 | 13.9 |
| AO21, 32 per device | 160 | 138 | miss (n1 B foot C CK A) | 6 | 12,000,000 | 10.04 | 19.4 |
| inverter, 64 per device | 128 | 70 | routed | 1 | 38,610 | 0.17 | 9.4 |

Every cell of up to 128 fingers finished, routed or as a named miss, within 20 s and 1 GB. Before
this change the cost grew with the square of the cell at two places: every connection built and
checked a graph of the whole grid, and the longest paths of compaction ran Bellman-Ford, whose
passes over the mirrored constraints of the right-edge paths grew with the columns. In probes on
the same machine, the previous zgs (commit 20e46ae) was still trying placements of the AO21 at 20 um
per device when it was stopped after 200 s, where zgs now routes it on its sixth attempt
(`tests/cases/bad_input/ao21_20um.cdl`), and one placement of the AO21 at 50 fingers per device,
timed once each way, took about a third as long as with the previous compaction. Run in turn with the previous zgs
on one processor, three runs each, the AO21 at 8 fingers per device took 0.09 times the wall time
of the previous zgs and `zgs_modl_gen2_1` 0.11 times (medians of the pairs), each for the same
layout.



## Series stacks of folded devices

A device of two fingers is drawn S|G|D|G|S, so in a series stack the inner net between two devices
lies on two contacts, one on each side of the other device's middle contact. In the N row of
`zgs_modl_gen2_1` at two fingers per device one stack reads `EG1_N A1 n2 B1_N G0_N B1_N n2 A1 EG1_N`.
With one finger per device `n2` is uncontacted diffusion and needs no wire. With two, the router had
to join its two contacts around `G0_N`. Metal1 cannot cross the middle strap, so the join took a
via to Metal2, and every Metal2 wire over the N strip walls in the vias of the contacts that it
passes. In the failed attempts of that cell most unrouted nets were contacts that the flood from the
goals proved walled in.

The placer now draws that join itself. Where a contact lies between two fingers of one device and
the contacts on both sides of it belong to one inner net (a net that reaches no gate, port or
supply), both straps are extended to the first Metal1 track that keeps `M1_b` from the middle strap
and joined by a bar on that track (y = 1.54 um in the N row with the kit's rules). A bar is drawn only
where it keeps its spacing from every other strap, and two bars never overlap. The router takes the
bridged contacts as one group, and the middle contact leaves through a via at its strap as before.
When the bridges were added, no device of the eleven core cells was folded, and they were drawn
exactly as before (their GDS was compared byte for byte with that of commit 2d82590). Since the
re-sizing of "Sizing of the core cells", the foot of each of the five N stacks has two fingers, and
all five route.

The cases of `tests/cases/fingers2` are core cells with every NMOS at two fingers of 0.74 um, and a
static three-input NOR with every device at two fingers. The table compares the zgs of commit
2d82590 ("before") with that of commit b41bf81 ("after"), each case run once on the development
machine. Sites are those of the final placement, or of the last attempt of a miss.

| Case | Before | Attempts | Search steps | After | Attempts | Search steps |
|---|---|---|---|---|---|---|
| `fingers2_ao21` | 10 | 3 | 70,621 | 10 | 1 | 3,945 |
| `fingers2_ao21d` | 12 | 1 | 11,080 | 12 | 2 | 59,574 |
| `fingers2_dxor2` | 12 | 9 | 352,692 | 12 | 7 | 224,272 |
| `fingers2_nor3` | 15, site centres | 171 | 4,933,451 | 14, site centres | 124 | 2,677,599 |
| `fingers2_gen2` | miss | 107 | 12,000,000 | miss | 116 | 12,000,000 |
| `fingers2_prop2` | miss | 119 | 12,000,000 | miss | 126 | 12,000,000 |

The two stage-1 MODL cells still miss. After the change their unrouted nets are mostly gate nets and the
nets that leave the middle contacts (`foot`, `G0_N`), so the bridges move the congestion rather than
remove it. A middle contact under a bar can leave only through Metal2 over the N strip. In the
render of the first placement of `fingers2_gen2`, `n4`, which the row order puts at both ends of the
row and once in the middle, runs on Metal2 over the same stretch, and the gate contacts and gate
wires above the bars leave `EG1_N` little room to rise to the P side. Three other changes were tried
on the same cases and are not part of zgs: a Via1 whose Metal2 enclosure lies along x, a placement
score that weighs the spans of inner nets four times, and routing the nets of contacts before the
gate nets. None of them routed either cell.

## Finishing and the final check

The finished shapes are merged per net and layer, notches below the spacing are closed, and small
pieces grow to their minimum area. The deck measures spacing and width inside one net as well, from
corner to corner. Two pieces of one net whose corners come closer than the layer's spacing are
joined by a bridge at least as wide as the layer's least width, and a neck where two pieces overlap
only at their corners is filled with a square of the least width, each placed only where every
other net keeps its spacing.

Before anything is written, the finished shapes are tested against the router's own spacing rules:
shapes of different nets on GatPoly, Metal1 and Metal2, Cont and Via1 cuts closer than their
spacing, and other nets' Metal2 or Via1 on a held landing. A conflict, a gap that cannot be bridged
or a neck that cannot be filled makes the attempt a miss, and the next one is tried. A cell that
misses every attempt writes no layout.

Every length that zgs reads from the rule file is put on the manufacturing grid (`grid`) as it is
read. Spacing, enclosure and extension values round up, the wide-line width `M1_e_w` rounds down,
and a cut size (`Cnt_a`, `V1_a`) or a channel length off the grid stops the run. A shape whose size
is an odd number of grid steps, such as a 0.13 um gate on a 10 nm grid, is drawn half a step below
its centre, so every vertex lies on the grid. Compaction distances are rounded up to the grid too.

## Widths before and after compaction

The table comes from `$PYTHON_EXE benches/router.py --compare` in the router step of the `.ci/run`
of commit 7b233c2 on a clean clone, one cell at a time on the 8-core development machine. "Before"
is the layout of commit 070ff57, the last before compaction. "Site centres" is the same version of
zgs with `--no-compaction`, which differs from "before" only in the P Activ margin at the cell edge
and the held landings. "First" is the width of the first compacted placement, the least that
compaction gives, and "final" the width that routed.

| Cell | Before | Site centres | Seconds | First | Final | Seconds | Compacted |
|---|---|---|---|---|---|---|---|
| `zgs_ckdrv_4` | 19 | 19 | 2.686 | 12 | 14 | 13.636 | yes |
| `zgs_kpinv_1` | 6 | 5 | 0.025 | 4 | 4 | 0.022 | yes |
| `zgs_modl_gen2_1` | 16 | 16 | 0.102 | 11 | 13 | 13.657 | yes |
| `zgs_modl_prop2_1` | 15 | 15 | 1.430 | 9 | 15 | 32.764 | no |
| `zgs_zmodl_gg4_1` | 10 | 10 | 0.034 | 6 | 7 | 1.925 | yes |
| `zgs_domino_ao21_1` | 8 | 8 | 0.028 | 5 | 5 | 0.593 | yes |
| `zgs_modl_ao21d_1` | 11 | 11 | 0.140 | 8 | 9 | 3.510 | yes |
| `zgs_zmodl_gp4_1` | 6 | 6 | 0.021 | 4 | 6 | 2.073 | yes |
| `zgs_ezmodl_gg4_1` | 8 | 8 | 0.029 | 5 | 7 | 2.226 | yes |
| `zgs_ezmodl_gp4_1` | 6 | 6 | 0.022 | 4 | 5 | 0.276 | yes |
| `zgs_dxor2_1` | 9 | 9 | 0.033 | 6 | 6 | 0.180 | yes |
| total | 114 | 113 | 4.550 | 74 | 91 | 70.862 | |

The eleven cells take 91 sites where they took 114, 20.2% fewer, and none is wider than before.
All eleven routed, and they passed signoff's drc, abutment, lvs, pex, lef, original and logic
checks in the same run. The build times that this page gave before, from the landing of the placer and router, were
between 0.02 s and 0.52 s per cell.

## Cases

Our own cases are built once per CI run, by `make cases` inside `make test`. The tests read that build
and its completion records, and `signoff/cases.toml` judges the same layouts with signoff's drawn
checks and logic in CI (step `cases`). A stress case that misses is listed in
`tests/cases/stress/misses.txt`, and its test then stands as an expected failure. The `cases` step
would still fail CI on it, because zgs writes no layout for signoff to judge. The list is empty today.

Widths in sites from the `cases` step of the same run (compacted) and from `--no-compaction` runs of
the same zgs, run one at a time on the development machine outside CI while that CI ran.

| Case | Site centres | Compacted | Note |
|---|---|---|---|
| `compact_inv` | 3 | 3 | inverter at 0.74/1.12 um |
| `compact_nand2` | 5 | 4 | NAND2 at 0.74/1.12 um |
| `compact_nor2` | 5 | 4 | NOR2 at 0.74/1.12 um |
| `compact_wide_nmos` | 3 | 3 | 0.77 um NMOS, one finger |
| `stress_nand4` | 9 | 6 | least width from the rules 2.55 um, 6 sites |
| `stress_aoi222` | 14 | 14 | built on site centres, no compacted placement routed |
| `stress_chain16` | 34 | 34 | built on site centres, no compacted placement routed |
| `notch_a21oi` | 11 | 10 | |
| `notch_a22oi` | 13 | 8 | |
| `notch_o22ai` | 11 | 10 | |
| `drive_inv16` | 33 | 19 | inverter at 16 fingers per device |
| `drive_buf8` | 33 | 19 | buffer at 8 fingers per device in both stages |

The NAND2 and NOR2 take 4 sites and the inverter 3, as hand-drawn cells of the same netlists do.
`stress_aoi222` has seven pins and `stress_chain16` thirty-three, and like `zgs_modl_prop2_1` their
compacted placements did not route. The misses list of the stress cases is empty. The two drive
cases were added after that run. Their widths come from zgs on commit 69f5273, and they passed
signoff's drawn checks and logic in a `signoff/cases.toml` run on the same commit, outside CI.
`tests/py/test_drive.py` requires that both route and that every device is folded into its
fingers.

The finger cases of `tests/cases/fingers2` are built by `make cases` as well (see "Series stacks of
folded devices"), but signoff does not judge them. `fingers2_gen2` and `fingers2_prop2` do not route,
and `tests/cases/fingers2/misses.txt` lists them. A case listed there that misses leaves its record
and zgs output in `build/cases/reports` and does not stop `make cases`, and its test in
`tests/py/test_fingers2.py` stands as an expected failure. make asks for a listed case by its record
and not by its views, so a listed miss is built once, like any other case, and not again on every run.

## Pin access

Two tests hold the landings. `tests/py/test_landing.py` reads each LEF and requires, for every
signal pin, a track crossing where the Via1 lies in the pin's Metal1 and its Metal1 and Metal2
enclosures, in one orientation or the other, keep `M1_b` from other nets' Metal1 and `Mn_b` from
obstructions and other pins' Metal2. It fails on the LEF that zgs wrote for `zgs_ezmodl_gp4_1`
before this change (kept in `tests/cases/landing/`), where the only crossing of CKB lay under GP3's
Metal2. `tests/py/test_pin_access.py` places one instance of each core cell in R0, MX, MY and R180
with the platform's tech LEF and tracks, runs OpenROAD's `pin_access`, and repeats with every
reported pin left open until a pass completes. It fails if any pin was never reached.

The re-sized cells of "Sizing of the core cells" failed that test at first (commit 7bf69c2): pin A of
`zgs_domino_ao21_1` in all four orientations and A1 of `zgs_modl_gen2_1` in two had no access point.
Their landings were legal as zgs held them, with a Metal2 stub of the minimum area's length centred
on the via, but other nets' Metal2 came within `Mn_b` of a stub of that length on both sides of the
via. By moving an obstruction of the LEF in steps, OpenROAD was seen to take a Via1 as reachable
only where a Metal2 wire as long as the minimum area asks (0.72 um at 0.20 um wide) fits from the
via's centre up or down the track. The router now checks that against the drawn shapes at the end
of every round with held landings, and a landing that fails it fails its net, which takes another
landing in the next round. With the check alone, `stress_aoi222` and `fingers2_nor3` no longer
routed in 240 attempts, so a fourth landing strategy holds the stub wholly below the via or wholly
above it, with both sides as candidates for each crossing. That strategy comes last on each
placement, because holding one-sided stubs in every strategy grew `zgs_ckdrv_4` from 14 compacted
sites to 19 on site centres. The bound on attempts stays at 240, which covered every attempt with
three strategies. With four, the placements, widths and grids give up to 320, so a cell can now stop
at the bound before it has tried every placement. Every core cell passes the pin access test again, and `stress_aoi222` and `fingers2_nor3` route at 14 and 15
sites on site centres after 192 and 200 attempts (zgs of this landing).

The platform's `make_tracks.tcl` sets a pitch of 0.48 um on Metal1 and 0.42 um on Metal2, the other
way round from the kit's tech LEF, so in a block the vertical tracks meet a cell at one of
several phases. The pin access test places each orientation at one x only, so it samples one or two
of those phases, not all of them.

## Known weaknesses

An N finger wider than 0.96 um fails NW.d beside the kit's cells, and zgs does not refuse one (see
"Compaction").

`zgs_modl_prop2_1` is not compacted. Its compacted placements start at 9 sites, but none of them
routed up to 13 sites, and the cell is built on site centres, at 15 sites with its first sizes and at
17 after the re-sizing of its stacks (161 attempts in the record of zgs at commit bb3af85). It has nine input
pins, and the only block track crossings between the rows lie on y = 1.68 um, so most of their
landings end up on that one row. By reading the unrouted nets of the failed attempts, the held
pads and Metal2 there then leave too little room for the gate contacts and the horizontal Metal1
of the gap. This was not tested further. Seven cells end above their least compacted width (the "first"
column of the table): `zgs_ckdrv_4`, `zgs_modl_gen2_1`, `zgs_zmodl_gp4_1` and `zgs_ezmodl_gg4_1` by
two sites, `zgs_zmodl_gg4_1`, `zgs_modl_ao21d_1` and `zgs_ezmodl_gp4_1` by one, because their
narrower placements did not route.

Compaction costs build time. A cell that needs many attempts routes each placement up to three
times (once per landing strategy) with eight rounds each, and every round routes every net again.
The eleven core cells took 20.8 s in all in `benches/router.py` on commit 69f5273, run one cell at
a time on the development machine, with `zgs_modl_prop2_1` the longest at 7.7 s (125 attempts).

Large cells route only in part. The AO21 at 32 fingers per device ends as a miss after the
12,000,000 search steps, and the one at 16 needs 10,741,868 of them, while the one at 25 routes with
4,014,390. Their devices lie in four long runs of one
device each, so the straps of `F1_N`, `foot` and `n1` all need Metal2 over the same stretch of the
N row, where two Metal2 wires fit side by side. Placing the fingers of the stacked
devices in turn should shorten those straps, but the placer does not do that, and it was not tried. Placement of a cell near the fingers bound takes several seconds per placement,
because the constraints between columns still grow with their square.

The landing's Metal2 stub covers the minimum-area length of a Metal2 wire centred on the crossing.
Whether OpenROAD's detailed router, rather than its pin access, can always leave the via along the
track with it has not been tried on a routed block yet.

`zgs_modl_gen2_1` and `zgs_modl_prop2_1` with every NMOS at two fingers do not route within the
12,000,000 search steps (see "Series stacks of folded devices").

With the charge-sharing droop test, compaction shrank the uncontacted inner diffusions of
`zgs_modl_gen2_1` to 0.18 um, and the droop of G0_N is now 2.7 times the estimate (see "Core
cells"). The test stays in as a listed miss.
