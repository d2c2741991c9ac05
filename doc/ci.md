# CI and its budget

`.ci/run` runs nine steps: `setup` (`.ci/setup`), `build` (`make cells`), `characterise` (`make
characterise views`, the extraction and our own characterisation and input window search of every
cell at tt, ss and ff), `datasheets` (`make datasheets`), `test` (`make test`), `window` (`make
window-check`, the stand-in for the constraints that signoff does not simulate), `router`
(`benches/router.py`, the stand-in for signoff's router bench), `signoff` (`signoff run
signoff/zgs.toml`, all groups and faults) and `cases` (signoff's drawn checks and logic on the router
cases of `signoff/cases.toml`). After the verdicts it prints the wall time of each step and its CPU
time. The CPU time is the user and system time of every process that the step started and waited
for, read from `/proc` for the shell of `.ci/run`. A process that leaves its parent and runs on is
not counted.

The plan ("ZoneGridSynth architecture", section Budgets) allows 60 minutes for the whole run on a
2-core machine, with 10 minutes to spare. Each step is planned in CPU-seconds divided by the cores
(design review, R21).

## What `make test` does

- It builds the router cases of `tests/cases` once (`make cases`), with each case's completion
  record and zgs output in `build/cases/reports`, and the extracted netlists of the cells once
  (`make extracted`, which calls `signoff extract`). The tests read these builds. The `cases` step
  of CI then finds every case built, and signoff judges the same layouts.
- The C++ tests link Boost.Test as a shared library. Its header-only form compiled the whole
  framework into each of the eight tests. Built one after the other in fresh build folders under
  `taskset -c 0,1`, after zgs itself, the tests of 08cd927 (header-only) took 126 s and 232 s of
  user CPU, and those of 9f948ce (linked) 31 s and 54 s.
- ctest and pytest run with one worker per core (`ctest -j`, pytest-xdist `-n`). Every ngspice run
  has one thread, KLayout's deck runs as one process, and each test writes in its own temporary
  folder. A build that several tests need is made once per pytest run under a file lock
  (`tests/py/shared_build.py`), in a folder that the workers of the run share: the rule-change
  layouts, and signoff's simulation of the skew bench on the schematic, whose waveforms are copied
  there from signoff's run folder in `build/signoff`.
- pytest prints the 15 slowest tests.

## What the tests leave to signoff

The tests do not run the kit's DRC deck over cells or cases that signoff judges, and they do not
compare a LEF with its GDS. signoff's `drc` check runs the deck over every core cell
(`signoff/zgs.toml`) and every router case (`signoff/cases.toml`), and its `lef` check judges size,
site, rails, pins on their own net's metal and all metal under a PIN or OBS. The tests still run the
deck where signoff cannot: on layouts built with a changed copy of the kit's rule file, in
`tests/py/test_rule_change.py` and `tests/py/test_compaction.py`, with the same copy given to the
deck.

## Step times

Every run is `.ci/run` on a clean clone with an empty HOME on this machine (8 cores). The runs on
two cores were started under `taskset -c` with two cores, so `nproc` gave 2 and every step used two
workers. Wall time is in seconds; after the slash comes the CPU time in CPU-seconds, which the runs
of 171d7f2 did not measure yet.

| Step | Plan's budget on 2 cores | 171d7f2, 8 cores | 171d7f2, 2 cores | 9f948ce, 8 cores | 9f948ce, 2 cores | 7a6cbc6, 8 cores | 2785d9a, 8 cores | b584497, 8 cores |
|---|---|---|---|---|---|---|---|---|
| setup | | not noted | 0 | 1 / 0 | 1 / 0 | 1 / 1 | 1 / 1 | 0 / 0 |
| build | 120 | 37 | 72 | 43 / 147 | 82 / 141 | 47 / 154 | 53 / 164 | 44 / 146 |
| characterise | 720 | not built | not built | not built | not built | 110 / 528 | 583 / 3,372 | 732 / 4,301 |
| datasheets | | not built | not built | not built | not built | not built | 5 / 4 | 4 / 4 |
| test | 240, with router and cases | 526 | 664 | 172 / 544 | 294 / 538 | 222 / 703 | 255 / 782 | 195 / 678 |
| window | | not built | not built | not built | not built | not built | 62 / 62 | 78 / 79 |
| router | | 18 | 22 | 21 / 21 | 17 / 16 | 22 / 22 | 23 / 23 | 15 / 15 |
| signoff | 1,560 | 349 | 823 | 359 / 1,700 | 895 / 1,681 | 477 / 2,339 | 663 / 3,699 | 504 / 3,119 |
| cases | | 55 | 133 | 41 / 216 | 91 / 178 | 47 / 233 | 50 / 251 | 38 / 198 |
| whole run | 3,000 | 985 | 1,714 | 637 / 2,628 | 1,380 / 2,554 | 926 / 3,980 | 1,695 / 8,358 | 1,610 / 8,540 |

The run of 2785d9a characterises and judges three corners and searches the input window of every
dynamic cell. Its characterise step spent about 850 CPU-s on the delay tables of the three corners
and the rest on the input window, where `zgs_modl_gen2_1` and `zgs_modl_prop2_1` take one process
6 to 9 minutes per corner. Its signoff step failed on the fault `setup_halved`, which signoff's arcs check did not catch, and
which this landing replaces by `setup_doubled` ("Checks of our own" in `doc/characterisation.md`). At 8,358 CPU-s the whole run would take
about 70 minutes on two cores, over the plan's 50, and the characterise step alone about 28 minutes
against its 12; `signoff/pending` keeps the overrun as a row.

The run of b584497 searches the input window with ngspice's step control on the raw nodes'
charge ("Input window" in `doc/characterisation.md`), which costs about twice the CPU time of the
default step control (searches of single constraints in the work tree before that commit). Its
characterise step took 4,301 CPU-s, about 36 minutes on two cores against its 12, and the whole
run's 8,540 CPU-s make about 71 minutes on two cores against the plan's 50.

The run of 171d7f2 on 8 cores is the CI run that landed that commit. The one on two cores ran on
cores 6 and 7 while other work used the rest of the machine, and so did a run of 08cd927 (the
parallel tests without the Boost.Test change) on cores 4 and 5. Each figure comes from one run, and
the same work varies between runs: pytest took 171 s on two cores in the run of 08cd927 and 208 s in
the run of 9f948ce, with the same tests.

- On two cores the whole run of 9f948ce took 1,380 s, 23 minutes. The plan allows 50 minutes before
  its 10 to spare, and characterisation (12 minutes) and place and route (6 minutes) are not built.
- The test, router and cases steps together took 402 s on two cores against their 240 s, so the
  budget of the tests is still unmet (`plan:ci:test_budget` in `signoff/pending`). Inside the test
  step pytest took 208 s. Its longest test, the early skew bound of `tests/py/test_ezmargin_estimate.py`,
  took 117 s of simulations that run one after another, and the four tests that run the deck with
  changed rule copies took 26 s to 39 s each. The rest of the step is the C++ tests' compile (31 s
  in the separate build above) and run (19 s), the case builds and the extraction. The cases step is
  signoff's judgement of the cases, mainly its drc and abutment checks.
- On 8 cores the test step took 172 s, within the 4 minutes that the repair aimed at, and the
  ezmargin estimate test (117 s) sets its length.
- The whole run of 9f948ce on 8 cores took 637 s, against 985 s for 171d7f2.
- The run of 7a6cbc6 is the first with the characteriser. Its characterise step includes `signoff
  extract`, which the test step made before. Timed by corner under `taskset -c`, the
  characterisation alone took 157 s (tt) and 143 s (ss) on two cores ("Characterisation"), within its
  720 s. signoff grew by its liberty and arcs checks (96 s for arcs in this run) and by the fault
  `liberty_delay_halved`. By CPU-seconds over two cores the run would take about 2,000 s, inside the
  plan's 3,000 s, but no whole run on two cores was made for this landing.
