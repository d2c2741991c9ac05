Design review
=============

The plan ("ZoneGridSynth architecture") had one design review before any design work, kept as
"Design review of the architecture", and it raised findings R1 to R14. R15 came afterwards from a
short trial of signoff's logic check on hand-written netlists of three cells, with no layout.
R14 had no fix at first. Its cost was measured later on static cells built from netlists that the
project did not write, and the plan gained a compaction stage, whose own review raised R16 to R19.
R21 is the plan's later finding on the CI budget. R22 came with the sizing bench, and R20 with
the characteriser. R23 belongs to the block and joins this table with it.
This page keeps the findings with the evidence that the project itself holds, and it is updated as
the parts of the plan land.

State of this landing
---------------------

All eleven core cells and the two stronger keeper inverters pass signoff's drc, abutment, lvs,
pex, lef, original and logic checks at tt and ss. The N stacks are re-sized on the slice's
evaluation path ("Sizing of the core cells"). The droop bench holds every raw node of the five N
stacks above the threshold of its own keeper inverter, the P output rise bench holds the four P blocks below the threshold of their
stage-3 reader, and the EZMODL precharge margin bench measures the CK/CKB skew that the footless
cells tolerate at their rated period. Our own characteriser gives every cell Liberty tables at tt
and ss, and signoff's liberty check passes for all of them. Its arcs check passes every item but
one bend point of ``zgs_zmodl_gg4_1``, where signoff moves a side input with the related pin
("Characterisation"). With that item, the routed block and the slice bench still open, the verdict
is still OPEN.
zgs compacts the placed columns to the rule minima before routing, routes on the compacted
columns with pin landings held on the block's track crossings, and builds all eleven core cells
from their schematics. OpenROAD's pin access reaches every pin of every core cell. The other
findings are
carried by later parts of the plan, and every item that is not built yet is also a row of
``signoff/pending``, which CI prints on every landing.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 17 17

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status now
   * - R1
     - high
     - The generate stack took P1 = A1 ^ B1 as an input, but no cell of the slice drives P1, P3,
       P5 or P7, so four gate inputs float. The paper's two patterns hide this, because
       P(i+1) G(i) is 0 in both.
     - The stack forms the XOR of A1 and B1 itself, as in the first stage of "Design of a
       High-Speed 32-Bit Adder Using a New Dynamic CMOS Logic" (translated title, section III).
       ``zgs_modl_gen2_1`` takes A1, A1_N, B1 and B1_N and has 11 devices. No sneak path can
       form, so every dual-rail vector is legal.
     - signoff logic on ``zgs_modl_gen2_1`` with every dual-rail vector, and the generate ripple
       pattern of R2 in the slice bench
     - In this landing for the cell. ``zgs_modl_gen2_1`` passes the logic items
       ``zgs_modl_gen2_1/CORNER/liberty`` and ``verilog`` for G0_N and EG1_N at tt and ss, on the
       extracted netlist with every dual-rail vector that ``legal`` allows (79 steps per output).
       The generate ripple pattern comes with the slice bench.
   * - R2
     - high
     - Both of the paper's patterns give C8 = 1, neither turns on a series generate-propagate
       branch (EP3 EG1, EP5 GG3, EP7 X), and no node has to stay high after a cycle in which it
       fell. A period search on them times a path one domino level short and misses precharge
       failures.
     - The sequence keeps the paper's patterns and interleaves a generate ripple from bit 0 and
       zero-carry patterns. The order makes every raw node, P output and C8 discharge in one
       cycle and hold in the next. Each cycle is compared with the Python model, and the static
       twin runs the same sequence.
     - slice match bench and toggle bench at tt and ss
     - Not built yet. Carried by the slice and block and by the studies.
   * - R3
     - high
     - The keeper of ``zgs_kpinv_1`` was 0.15/0.26 um, but a contact needs 0.30 um of Activ
       (``Cnt_a + 2 Cnt_c``). At 0.15 um the contact breaks Cnt.c, and widened to 0.30 um it
       gives LVS twice the W.
     - The keeper is 0.30/0.52 um, with the same W/L. The template gives the narrowest device
       from the rules, and zgs refuses a narrower one with a clear error.
     - signoff drc and lvs on ``zgs_kpinv_1``, and a unit test with a 0.15 um device that must
       fail with that error
     - Done. The keeper is 0.30/0.52 um and goes through drc and lvs in sign-off.
       The unit test feeds a 0.15 um device from ``tests/cases`` and expects the error. The
       logic items ``zgs_kpinv_1/CORNER/liberty/Y`` and ``verilog/Y`` pass at tt and ss, a
       ``zgs_kpinv_1`` fixture holds every raw node in the logic items of the two N stacks, and
       the droop bench loads each raw node with the extracted cell and sweeps its threshold. The fault
       ``keeper_contact_removed`` now cuts only the keeper's drain contact and is caught by
       ``lvs:zgs_kpinv_1``.
   * - R4
     - high
     - By default ORFS adds about 39 port buffers, tie cells and repair buffers, and it resizes
       cells. The hand-written block CDL holds none of these, so block LVS fails, and ORFS would
       also synthesise the static twin again.
     - The block sets ``DONT_BUFFER_PORTS = 1`` and runs no repair step. Tie cells are
       instances in both the Verilog and the CDL, and the twin's structural netlist goes to ORFS
       without a new synthesis.
     - signoff routed and lvs on ``zgs_carry8`` and ``zgs_carry8_static``
     - Not built yet. Carried by the slice and block.
   * - R5
     - high
     - The first arc rule gave the P-block cells no data arcs, because their inputs fall during
       evaluation, and gave the footless cells a CKB-falling arc that turns on no device. Thirty
       tables were missing and the EZMODL cells could not be characterised.
     - Arcs follow the direction in which each input moves during evaluation. P blocks get each
       input falling, CKB falling exists only where there is a head device, and the EZMODL
       pre-discharge arc is the last low input rising while CKB is high.
     - signoff liberty and arcs on the four P-block cells
     - In this landing, with one change. The four P blocks have their arcs (CKB falling and
       rising where a head device exists, each input falling), and signoff's liberty and arcs
       checks pass on them at tt and ss but for one bend point of ``zgs_zmodl_gg4_1`` (a 'tool:'
       row of ``signoff/pending``). The EZMODL pre-discharge arc is not written: it starts with
       CKB high and an input low, where the network and the pre-discharge device fight, and in a
       probe at tt the output began that arc below 50% of the supply in ``zgs_ezmodl_gp4_1`` and
       below 80% in ``zgs_ezmodl_gg4_1``, so no delay or slew could be taken. signoff's liberty
       check, with the legal set of R6, asks for no such arc ("Characterisation").
   * - R6
     - high
     - In an EZMODL cell with CKB high and one input low, the 1.12 um PMOS overpowers the
       0.30 um pre-discharge NMOS and the output stays high, while the model ``!CKB & f`` gives 0.
       signoff's logic check would apply that vector.
     - Both EZMODL cells declare their operating assumption as a legal set, which is
       ``legal = "!CKB | (EG3_N & EP3_N & EG1_N)"`` for the gg4 cell and the equivalent for gp4.
     - signoff logic on both EZMODL cells
     - In this landing. Both EZMODL cells pass the logic items ``CELL/CORNER/liberty`` and
       ``verilog`` at tt and ss on vectors of their own, in which CKB is high only while every
       input is high, and CKB rises with the inputs in one step, as it does when CK falls in the
       block. ``tests/py/test_logic_vectors.py`` holds both lists to that rule and checks that it
       finds a list that breaks it. The rule is given as a rule of use in "Core cells". With the
       characteriser, both cells also declare the legal set of the plan and ``precharge = "CKB"``
       beside their vectors. The logic check still runs on the vectors only, and the liberty and
       arcs checks then ask for no CKB arc and take every side input high in precharge.
   * - R7
     - high
     - A completion bar of 9 of 11 allowed two misses where the requirement allows one, and a
       miss wrote no GDS, which failed every check of that cell and of the block.
     - The bar is at least 10 of 11. A cell that does not route is placed again one site wider,
       up to four sites, with no hand edits. The report prints first-pass and final results, and
       a remaining miss goes into ``signoff/pending`` with the checks that it blocks.
     - router completion bench (spec row ``router_completion``)
     - In this landing. A cell that does not route tries the next placement of the same width,
       then one site wider, up to four sites. ``benches/router.py`` prints first-pass and final
       results and routes 11 of 11. signoff cannot run it as a bench (see ``signoff/pending``), so
       ``.ci/run`` runs it and fails below the row's minimum.
   * - R8
     - high
     - The CI budget added up to exactly 60 minutes. Characterisation alone needs about
       21 minutes on 2 cores (about 10,000 transients at 0.25 s), and the KLayout runs and four
       zgs rebuilds of the faults add about 16 minutes to sign-off.
     - Place and route reads the committed Liberty and runs beside characterisation. Each cell
       and corner is one ngspice process whose transients end at their last measurement. Fault
       builds use a fresh build folder with relative paths. CI characterises tt and ss, adds ff
       only when the measured time allows, and keeps 10 minutes to spare.
     - the time of each step that ``.ci/run`` prints on every landing
     - Partly in this landing. ``.ci/run`` prints the measured time of each step. The
       characterisation budget comes with the characteriser.
   * - R9
     - medium
     - ``zgs_ckdrv_4`` drives about 55 fF of gate on CK and 5 fF on CKB. With equal last stages
       CKB leads CK by about 31 ps at tt and 49 ps to 65 ps at ss, which is the harmful direction
       for EZMODL, and a margin that assumes equal loads is overstated by that much.
     - Each driver output is sized for its own load. The skew is measured at the cells' clock
       pins in the extracted block at every corner, and the margin row subtracts that figure.
     - EZMODL precharge margin bench on the extracted ``zgs_carry8``, and a clock skew figure per
       corner
     - Partly in this landing. CK is sized for about 55 fF and CKB for about 5 fF. The EZMODL
       precharge margin bench (``ezmargin.margin_ps``, row ``ezmodl_skew_margin``) subtracts the
       CK/CKB skew of the extracted driver at those loads, measured in the same run. The skew at
       the cells' clock pins in the extracted block replaces it when the block exists
       (``plan:bench:block_clock_skew`` in ``signoff/pending``).
   * - R10
     - medium
     - P-block outputs have no keeper. With the clock stopped high at the slow corner, about
       0.44 nA through the off PMOS network lifts GG3 (about 4.5 fF) to VDD/2 in about 6 us, and
       C8 then reads 1 for A = FF, B = 00, C0 = 0.
     - The hold bench watches every dynamic node, P outputs included, at 125 C. The datasheet
       gives the longest evaluation phase and states that the clock stops low. The same bench
       decides whether a weak NMOS half-keeper is added.
     - longest hold bench
     - Not built yet. Carried by the slice and block and by the studies.
   * - R11
     - medium
     - The droop row judged every raw node against the threshold of ``zgs_kpinv_1`` (about
       0.6 V), but a raw node that drives zipper PMOS gates turns them on once it falls one PMOS
       threshold below VDD. P outputs also rise by charge sharing (about 0.2 V when only EG1_N
       falls) and had no row.
     - A raw node with a zipper reader is judged by the rise of that P block's output against the
       threshold of its stage-3 reader. Pre-discharged outputs get a row of their own with their
       worst rising pattern.
     - droop bench and P output rise bench
     - In this landing. The droop bench judges every raw node of the five N stacks against the
       threshold of its own keeper inverter (row ``droop_margin``, and R22), and the P output rise
       bench judges the four P blocks with their high inputs at the lowest level that the droop run finds on
       the raw nodes that drive them, against the input level at which a stage-3
       ``zgs_domino_ao21_1`` switches (row ``p_output_margin``). Figures are in "Core cells". With
       the pre-discharge device of R15 on ``mid``, GG3 no longer rises when only EG1_N falls. The
       largest rise left comes from coupling of ``mid`` into GP3 of ``zgs_zmodl_gp4_1``, about
       27 mV at tt.
   * - R12
     - medium
     - On a 0.42 um by 0.48 um grid, neighbouring Metal1 wires are already 0.26 um apart, above
       ``M1_b`` (0.18 um), so a router that loses the spacing value can draw the same layout and
       the planted fault goes unseen. Tracks at 0.42 um and 3.36 um also sit 0.12 um from the
       rails.
     - The inner routing grid comes from ``M1_a + M1_b`` and ``M2_a + M2_b``, so a changed
       spacing moves the wires, and positions next to the rails are blocked by the rail spacing.
       Only pin access points follow the LEF tracks.
     - planted fault ``drops_metal1_spacing`` (drc), and the rule-change unit test
     - In this landing for Metal1. The horizontal Metal1 tracks follow ``M1_a + M1_b``, the
       planted fault ``drops_metal1_spacing`` is caught by drc, and the rule-change test moves the
       wires of ``zgs_ckdrv_4`` with a wider ``M1_b`` (see the point on rule precedence below).
       Metal2 runs on the same lattice as Metal1 and keeps ``Mn_b`` by its spacing check, not on
       a grid of its own pitch.
   * - R13
     - low
     - The kit's rule files contain ``"LBE_h": "No value"``, so a reader that parses every value
       stops on the unmodified kit.
     - Only the keys that zgs uses are parsed.
     - rule reader unit test on the kit's own files
     - In this landing. The unit test loads the kit's own files.
   * - R14
     - low, raised
     - A contacted gate costs 0.96 um on the site pitch against 0.51 um in the kit's cells, so a
       footed domino AO21 needs about 7 to 8 sites where the kit's ``a21oi_1`` uses 6. A later run
       on 25 static cells built from netlists that the project did not write measured 1.25 to 1.50
       times the area of hand-drawn cells (median 1.40).
     - At first no fix. Now compaction before routing (R16 to R19): the symbolic grid stays on the
       site pitch, and the placed columns get rule-minimum x positions before routing.
     - per-cell widths before and after in the router bench; area figures from signoff lvs
       (``CELL.area_um2``)
     - In this landing. The widths of the eleven core cells, on site centres and compacted, are in
       "Placement and routing of the core cells".
   * - R15
     - medium
     - In a footless GP3 stack the node between the two series PMOS keeps VDD from the last
       evaluation, so when only EP1_N falls the unloaded output rises to 0.122 V at tt against a
       bar of 0.12 V. With ``precharge = "CKB"`` and the legal set of R6, the logic check also
       samples only three steps and never sees the output evaluate.
     - Every inner node of a series PMOS path gets a pre-discharge NMOS on CKB, as in the paper's
       multi-output precharge. P blocks are judged on explicit ``vectors`` with the contention
       step marked ``?``. With both changes the trial netlist passed at tt and ss.
     - signoff logic on the four P-block cells, and the P output rise bench
     - In this landing. Each of the four P blocks has a pre-discharge NMOS on ``mid`` and passes
       the logic items at tt and ss on vectors of its own that charge ``mid`` in one evaluation and
       let only the device next to the output turn on in a later one, and the P output rise bench
       runs every such pattern with the drooped input levels. No step needs ``?``, because the
       cells with a head device return their inputs while it is off, and the footless cells
       never see CKB high with an input low.
   * - R16
     - high
     - A constraint graph with same-layer edges only has no edge between the left contact column of
       a NAND2 and its gate B, because their Metal1 and Cont shapes are 0.18 um or more apart in y.
       The longest path may then put the contact on the gate, which breaks Cnt.f and shorts gate
       to diffusion. The contacted pitch comes from ``Cnt_f``, a rule between two layers.
     - Edges come from a table of layer pairs keyed by rule name, same-layer and cross-layer
       (``Cnt_f``, ``Gat_d``, ``Cnt_e``; the pSD enclosure at the cell edge is drawn past it).
     - signoff drc and lvs on every compacted cell; unit tests in ``tests/cpp/test_compact.cpp``:
       contact to gate equals ``Cnt_f`` plus half widths on either side, the contacted pitch of
       0.51 um, the greater of two constraints in both orders, a named positive cycle, and a
       changed ``Cnt_f`` moving the contact by the change
     - In this landing. The table is in "Placement and routing of the core cells". Width steps
       between unequal fingers also keep ``Act_c`` and ``Gat_d``, which the deck's Act.c found on
       the first compacted cells.
   * - R17
     - medium
     - The right edge was set from the last Activ only. In ``zgs_ckdrv_4`` the last gate's contact
       column lay 0.605 um right of the gate, the edge at gate + 0.53, so the poly could come within
       0.09 um of the edge and fail Gat.b against a flipped copy. A P Activ 0.105 um from the edge
       fails pSD.c, because pSD stopped at the edge.
     - Every column has edges to both edge nodes on each layer that it carries (half of ``Act_b``,
       ``Gat_b``, ``Cnt_b``, ``M1_b``, ``Mn_b``). pSD over the P strip is drawn past the edge. The
       router keeps its own wires and cuts half a spacing from both edges.
     - signoff abutment on every cell in every flip; the edge test in ``test_compact.cpp``
     - In this landing. signoff's abutment check passes the eleven cells in every pair and flip
       with three kit cells, and signoff's drawn checks pass the cases of ``signoff/cases.toml``.
   * - R18
     - high
     - Compacting after routing keeps the routing topology. In the routed NAND2, pin B's landing
       cannot move below 0.96 um without meeting the VSS strap or pin A's pad, so the cell stays at
       5 sites where a hand-drawn NAND2 has 4. ``zgs_ezmodl_gp4_1`` stays at 6 sites in the same
       way.
     - Compact the placed columns before routing, and route on the compacted columns plus the
       0.48k tracks, with landings only on track crossings.
     - ``tests/py/test_compaction.py``: our own NAND2 and NOR2 at 0.74/1.12 um in 4 sites, an
       inverter in 3, the width of ``stress_nand4`` computed from the rules, and a copy of the
       rules with a wider ``Cnt_f`` that moves the width by the change and passes the kit's deck;
       per-cell widths in the router bench
     - In this landing. The NAND2 and NOR2 route at 4 sites and the inverter at 3. The eleven core
       cells take 91 sites where they took 114, each at most as wide as before (router step of the
       ``.ci/run`` of commit 7b233c2).
   * - R19
     - high
     - The pin landing reserves no Metal2. In ``zgs_ezmodl_gp4_1`` the only crossing of CKB,
       (0.48, 1.68), lay under GP3's Metal2 obstruction. OpenROAD's ``pin_access`` found no access
       point for 10 pins in 6 of the 11 cells, and a small block stopped at global routing with
       DRT-0073.
     - Each landing is a set of shapes held in the router's world from the start: the Via1, its
       Metal2 enclosure with ``Mn_b`` around it, and a stub along the track. The pin's own Metal2
       is written into the LEF as part of the pin. The finished shapes are tested against the
       router's spacing rules before anything is written.
     - ``tests/py/test_landing.py`` on every core cell and case, which fails on the LEF of
       ``zgs_ezmodl_gp4_1`` from before this change; ``tests/py/test_pin_access.py`` with
       OpenROAD's ``pin_access`` on one instance of each core cell in R0, MX, MY and R180; the
       final-check unit tests in ``tests/cpp/test_route.cpp``
     - In this landing. Every signal pin of every core cell and case has a landing, and
       ``pin_access`` reaches every pin in all four orientations. The routed block (signoff
       routed) is not built yet.
   * - R20
     - high
     - From the plan's review: signoff simulates every arc of a cell again with the cell's one
       fixture. In ``zgs_modl_gen2_1`` the A0 to EG1_N delay with 10 fF on the sibling G0_N is
       315 ps at tt and 516 ps at ss, and 208 ps and 334 ps without it. A0 to G0_N moves from
       61 ps to 130 ps at tt with the same 10 fF. A table taken with a sibling load that the
       fixture lacks, or the reverse, misses the 5% bar by far.
     - Every arc is characterised with exactly the loads of the cell's fixture. The stated sibling
       load joins the fixture on every raw node of a multi-output cell, the tables index the load
       beyond it, and the datasheet says so.
     - signoff arcs on ``zgs_modl_gen2_1``, ``zgs_modl_prop2_1`` and ``zgs_modl_ao21d_1``; a second
       simulation of one EG1_N delay with and without the sibling load
     - In this landing. Every raw node of ``zgs_modl_gen2_1``, ``zgs_modl_prop2_1`` and
       ``zgs_modl_ao21d_1`` carries a stated 16 fF in the fixture, written as its
       ``max_capacitance``, and ``char/sibling_load.py`` checks that it covers the largest load of
       such a node in the sizing bench's slice (15.7 fF on EP3_N at ff). ``char/sibling_shift.py``
       simulates A0 to EG1_N of ``zgs_modl_gen2_1`` at the middle point with G0_N at 0 and 16 fF:
       848.3 ps and 962.4 ps at tt (+13.5%), 1,331.3 ps and 1,508.9 ps at ss (+13.3%), and the
       loaded figure lies within 0.4% of the table. The arcs items of the three cells pass at tt, ss
       and ff, except the holds to CK's fall that signoff refuses (``signoff/pending``).
   * - R21
     - high
     - From the plan's review: the budget does not close on 2 cores. pytest ran on one core, tests
       ran the kit's DRC deck and LEF-against-GDS comparisons that signoff's drc and lef checks
       make on every landing, and router cases were built both by the tests and by the cases step
       (``stress_chain16`` twice). A ``.ci/run`` of 171d7f2 on two cores took 1,714 s, 664 s of it
       in the test step, and characterisation, both blocks and the slice bench are still to join.
     - Each step is planned in CPU-seconds divided by the cores. pytest runs in parallel, and tests
       that repeat signoff's checks are removed. Place and route is measured on the real block
       before it is budgeted, with the detailed router's iterations capped. The fast corner joins
       only when the measured total leaves room.
     - the wall and CPU time of each step, which ``.ci/run`` prints on every landing; one whole
       ``.ci/run`` on two cores (``taskset -c``) in the closing note of the repair
     - Partly in this landing. pytest runs with one worker per core, make builds the router cases
       and the extracted netlists once for the tests, the C++ tests link Boost.Test, and the tests
       that repeated signoff's drc and lef checks are removed. On two cores the run of 9f948ce took
       1,380 s in all and 294 s in the test step (``doc/ci.md``). The test, router and cases
       steps together still exceed their 240 s (``plan:ci:test_budget`` in ``signoff/pending``).
       Characterisation of both corners took 300 s on two cores against its 12 minutes, timed by
       corner under ``taskset -c`` ("Characterisation"). Place and route is not built, so its
       share is not measured. The fast corner and the input window have joined since: the
       ``.ci/run`` of b584497 took 1,610 s and 8,540 CPU-s on 8 cores, about 71 minutes on two, and
       its characterise step 4,301 CPU-s, most of it the input window (``plan:ci:characterise_budget``).
   * - R22
     - medium
     - From the plan's review: the sizing bench, the fixtures and the droop row put a
       ``zgs_kpinv_1`` on every raw node, while ``zgs_kpinv_2`` and ``zgs_kpinv_4`` would go on the
       nodes of high fan-out. A 4x output inverter on EG1_N raises the A0 to EG1_N delay by about
       40%, and a further skewed output stage moves the inverter's threshold by 23 mV at ss, which
       a droop row fixed to ``zgs_kpinv_1`` would not see.
     - The keeper inverter of each raw node is chosen for its uses in the block before the stacks
       are sized, and that variant is used in the sizing bench, the fixtures and the droop row,
       which judges each node against the threshold of its own inverter. The stronger inverters
       keep the P/N ratio of ``zgs_kpinv_1``.
     - ``benches/keepers.py`` with ``tests/py/test_keepers.py`` (the fixtures equal its table);
       bench ``sizing`` and ``benches/sizing_sweep.py``; the droop, P output rise and EZMODL
       margin benches with one threshold sweep per inverter in use
     - In this landing. ``zgs_kpinv_2`` and ``zgs_kpinv_4`` are built and pass the drawn checks
       and logic. The fan-out rule gave the stage-1 nodes stronger inverters, but the sweep
       showed that they slow the ZMODL and EZMODL copies, which read the raw node itself: the
       slowest copy was 5% slower and the EZMODL margin at ss fell from 245.5 ps to 81.5 ps, both
       at the first sizes.
       Stage 1 keeps ``zgs_kpinv_1``, and the stage-3 nodes that drive ports get ``zgs_kpinv_2``.
       After re-sizing, the path to C8 at ss is 1.77 ns where it was 2.43 ns, the droop margin at
       ss is 482.6 mV against each node's own threshold, and the EZMODL margin 544.4 ps
       ("Sizing of the core cells"). The slice is still slower than its static twin.

Rule precedence in the kit's DRC deck
-------------------------------------

The plan reads the default rule file first and lets the tech file win where both set a key
(ZoneGridSynth architecture, section "Rules, layers and template"), and zgs reads the rules in
that order. The kit's KLayout deck merges the two files in Ruby as
``tech_rules.merge(default_rules)``, and a Ruby hash merge keeps the value of its argument, so in
the deck the default file wins. The two files of the kit as installed agree on every key that
both set, so zgs and the deck see the same values today.

The difference shows when a modified tech file is passed to the deck with ``--drc_json``. A
changed value for a key that the default file also sets never reaches the deck's checks. We saw
this with a copy whose ``M1_b`` is 0.25 um: the deck passed a layout built with the kit's 0.18 um.
The rule-change test therefore runs the deck with the copy, which shows that the moved layout is
still legal, and adds a KLayout spacing check of its own at the new value, which passes on the
moved layout and fails on the layout built with the kit's rules.

Findings while building
-----------------------

The rule-change test found two faults of the first router, both fixed. Wires on the first inner
track ran 0.18 um from the rails, which are wider than ``M1_e_w``, so a long parallel run broke
``M1.e`` (0.22 um). The tracks now keep ``M1_e`` from the rails, and the router applies ``M1_e``
next to any Metal1 line wider than ``M1_e_w``. The router also cached the legality of a via for a
whole net, so a later path of the same net could place a contact closer than ``Cnt_b`` to one that
it had just drawn. The cache is now cleared around every new cut.

The first version of the droop bench let the test inputs fall again before CK fell, to keep
the inner nodes discharged for the next test. Their gate overlaps then pulled the floating raw
node down by about 80 mV at tt, which the bench read as droop. The inputs of a test now fall in
the next precharge, and only the discharging cycles let them fall before CK does.

The EZMODL precharge margin bench first ran at the droop bench's 2000 ps period, and at the slow
corner it failed with no skew at all. GG3 through EP3 and EG1, where EG1 comes by the ripple path
of the bit pair below, and GP3 need about 1190 ps from the rise of CK to pass 90% of the supply,
while CK is high for 1000 ps. The rated EZMODL period is therefore 3000 ps, at which the bench
passes at both corners (see "Core cells").

R6 holds for the single EG3 path of ``zgs_ezmodl_gg4_1``, where the output stays high against the
pre-discharge device. In one run of the same bench at tt with CKB late by 804.7 ps, the series pair
EP3, EG1 behaved otherwise. With CKB high and both inputs near ground, GG3 stayed at 0.07 V to
0.13 V, because ``mid`` and GG3 each have a pre-discharge device of their own. The rule of use
covers both cases.

Second review of the plan
-------------------------

Four cases came in after the first review. Each is carried by the part of the plan named below,
and one of them is built.

.. list-table::
   :header-rows: 1
   :widths: 5 55 25 15

   * - Case
     - Failing case
     - Carried by
     - Status now
   * - 1
     - The ``slice_match`` sequence can pass a block whose carry logic drops a term, such as EG5
       in EGG7. No pattern generates at one bit with every higher bit propagating and C0 = 0, and
       none kills at one bit with every other bit propagating and C0 = 1.
     - slice bench
     - not built yet
   * - 2
     - Nothing states in which clock phase the data inputs may change, and Liberty has no setup
       or hold constraint for the data edges that are not monotonic.
     - characteriser and datasheets
     - In this landing. ``char/window.py`` writes a setup to CK's rise and holds to its rise and
       fall for every data input of the N stacks, and a setup and hold to CKB's fall for the
       P blocks with a head device, as Liberty constraints and Verilog ``$setup`` and ``$hold``
       checks, and each datasheet states them. signoff simulates 114 of them, and
       ``char/window_check.py`` stands in for the rest at tt and ss. The search's time step follows
       the raw node's discharge, and a search of one hold with a 1 ps step agrees with the Liberty.
   * - 3
     - The EZMODL skew margin is judged without a clock period, so a slow bench passes it. The
       rated rate must be a period at which the margin still holds.
     - studies
     - In this landing. The EZMODL cells are rated at 3000 ps with CK high for half of it, and
       the margin bench runs at that period in both skew directions.
   * - 4
     - Liberty delays of a cell with more than one output ignore the load on the other output.
     - characteriser
     - In this landing, as R20 describes.
