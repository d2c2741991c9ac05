# ZoneGridSynth

ZoneGridSynth (`zgs`) is a layout synthesiser for the IHP SG13G2 kit and the dynamic carry cell
library that we build with it. It reads a transistor netlist in CDL, places the devices on a
symbolic grid of gate columns, compacts the columns to the distances that the rules allow, routes
them with an A* router over GatPoly, Metal1 and Metal2 with every pin landing on the block's routing
tracks, and writes GDS, LEF and a pin report. Every spacing, width and layer number is read from the kit at run
time, and the cell template (site, rails, tracks) from the kit's LEF files.

`zgs` builds all eleven core cells of the plan from their schematics in `cells/`
(`benches/router.py` reports their completion), and these with the two stronger keeper inverters
are the library that `signoff` judges. Its verdict is still OPEN (see Sign-off). `doc/core_cells.md`
describes the dynamic cells, their rules of use and the figures of our benches, `doc/sizing.md`
how their devices were sized on the slice's evaluation path, and `doc/characterisation.md` how
their Liberty tables, input windows and Verilog delays are taken from our own ngspice runs.
`doc/cells/` holds one generated datasheet per cell.

| Cell | Function | Note |
|---|---|---|
| `zgs_kpinv_1` | Y = !X, with a weak PMOS keeper holding X high | restores a precharged node |
| `zgs_kpinv_2` | Y = !X, keeper as in `zgs_kpinv_1` | output inverter twice as wide, for a raw node of higher fan-out |
| `zgs_kpinv_4` | Y = !X, keeper as in `zgs_kpinv_1` | output inverter four times as wide |
| `zgs_ckdrv_4` | CK = CLK, CKB = !CLK | CK sized for about 55 fF and CKB for about 5 fF, the carry block's loads at the first sizes of the N stacks |
| `zgs_modl_gen2_1` | G0_N = !(A0 B0), EG1_N = !(A1 B1 + (A1 ^ B1) A0 B0) while CK is high | MODL 2-bit generate, dual-rail A1 and B1 |
| `zgs_modl_prop2_1` | P0_N = !(A0 ^ B0), EP1_N = !((A1 ^ B1)(A0 ^ B0)) while CK is high | MODL 2-bit propagate, dual-rail inputs |
| `zgs_zmodl_gg4_1` | GG3 = EG3 + EP3 EG1 while CKB is low | ZMODL group generate, a P block read from raw nodes |
| `zgs_zmodl_gp4_1` | GP3 = EP3 EP1 while CKB is low | ZMODL group propagate, with a head device on CKB |
| `zgs_ezmodl_gg4_1` | GG3 = EG3 + EP3 EG1 while CKB is low | EZMODL group generate, footless: CKB may be high only while every input is high |
| `zgs_ezmodl_gp4_1` | GP3 = EP3 EP1 while CKB is low | EZMODL group propagate, footless, under the same rule |
| `zgs_domino_ao21_1` | F1_N = !(A + B C) while CK is high | footed domino AO21 of stage 3 |
| `zgs_modl_ao21d_1` | F1_N = !(A + B C), F2_N = !(D (A + B C)) while CK is high | MODL AO21 with a second precharged output through D |
| `zgs_dxor2_1` | S_N = !(P ^ C) while CK is high | dynamic sum XOR, dual-rail inputs |

## Set-up and use

On a fresh machine of the `chip` kind, two commands do everything, including the installation of
the few packages that the image lacks (through `.ci/setup`):

    make          # builds zgs, the cells, their characterisation and views in build/
    make test     # C++ unit tests (ctest) and Python tests (pytest)

`make test` builds the router cases of `tests/cases` (`make cases`) and the extracted netlists of the
cells (`make extracted`) once, runs the C++ tests with ctest and the Python tests with pytest, both
with one worker per core, and prints the 15 slowest tests. The tests read those builds and do not
make them again. `doc/ci.md` gives the time of each CI step against the plan's budget.

`make characterise` extracts the cells with `signoff extract` and runs our characteriser
(`char/characterise.py`) and input window search (`char/window.py`) once per cell and corner on
those netlists, one per core, at the typical, slow and fast corners, and `make` then writes the
Liberty and Verilog views from the figures; `doc/characterisation.md` gives its time on this
machine. `make update-views` copies the views just built into the committed
`lef/`, `lib/` and `verilog/`. `make datasheets` writes the datasheets of `doc/cells/` from the
committed views and renders the layout pictures that they link to into `build/doc/cells/`, and
`make window-check` simulates the constraints that signoff does not simulate at their values and
30% short of them.
Run it after a change that moves a layout or a view, and commit the result. One cell is built with

    build/cmake/zgs cells/zgs_kpinv_1.cdl --out build

which writes `build/gds/zgs_kpinv_1.gds`, `build/lef/zgs_kpinv_1.lef` and
`build/pins/zgs_kpinv_1.txt`. A cell that does not route within zgs's bounds on attempts and search
steps ends with exit 1, names its unrouted nets and writes no view, and so does any error (see
"Bounds on the work" in `doc/router.md`). `--rules FILE` replaces the kit's tech rule file, `--kit DIR` points
at another copy of the kit, and `zgs --help` lists the remaining options.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and judges what we
build: DRC and LVS with the kit's decks, extraction, LEF, abutment, the Liberty and Verilog views
against ngspice, and our own benches.

    signoff run signoff/zgs.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending` with its reason, and that list also names every cell, row and fault of
the plan that is not built yet. `.ci/run` runs the set-up, `make`, `make test` and the whole sign-off,
prints the pending list and the time of each step, and fails on any other verdict. It also builds our
own router cases (`make cases`) and runs signoff's drawn checks and logic on them with
`signoff/cases.toml`, whose verdict is PARTIAL because the cases have no Liberty and no block.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/` | zgs sources, one folder per stage (rules, cdl, grid, place, route, geom, write) |
| `cells/` | one CDL schematic per cell, the synthesiser's input and the LVS reference |
| `char/` | the characteriser, the view generators (Liberty, Verilog) and the comparison with the kit's cells |
| `benches/` | ngspice benches of our own studies and their post scripts |
| `lef/`, `lib/`, `verilog/` | committed views, generated, each naming its generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | C++ and Python tests, our own cases in `tests/cases/`, deliberate faults in `tests/faults/` |
| `doc/` | design review, cell notes, the router and the CI budget |
