Run times
=========

CI runs ``bash .ci/run``, which installs its Debian packages and then calls ``make test``.
Each step prints its wall time as a line ``time: STEP N s``. The budget is 60 minutes on two
cores, and "Architecture of the branch-based cell library", section "Budgets", gives the
estimate for each step of the finished library.

Measured steps
--------------

We ran ``.ci/run`` once in a fresh clone of commit ea9317a, with an empty HOME, a read-only
copy of shared/ beside it and the run held to two of the machine's eight cores by
``taskset -c 0,1``. The table gives the times that this run printed.

.. list-table:: Step times of the run of commit ea9317a on two cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Content
   * - apt
     - 4 s
     - ``apt-get update`` and the install of make, patch, git and iverilog
   * - install
     - 14 s
     - the package and its Python dependencies from PyPI
   * - cells
     - 5 s
     - drawing bbs_inv_1, bbs_csc0_1 and bbs_tap with their views under build/, and the
       model of bbs_ha0_1
   * - lib
     - 175 s
     - ``signoff extract`` of the three drawn cells and their characterisation at tt and
       ss, two runs side by side
   * - models
     - 5 s
     - the Verilog models with specify delays from the tt Liberty
   * - bounds
     - 158 s
     - ``signoff extract`` of the kit's reference cells and the sizing bench on them and
       on our two cells at tt and ss, then the bounds, decks and spec rows
   * - unit
     - 11 s
     - the unit tests, with the hand checks of bbs_inv_1 and the planted-fault tests
   * - figure3
     - 3 s
     - tb/figure3_tb.v under Icarus Verilog
   * - signoff
     - 77 s
     - ``signoff run signoff/bbs.toml``, whole, with the spec rows and the two planted
       faults
   * - crosscheck
     - 10 s
     - tools/crosscheck.py on the two swept records
   * - widths
     - 81 s
     - drawing the width cases of bbs_inv_1 and bbs_csc0_1 and ``signoff run
       signoff/widths.toml --only drc,lvs,pex,lef,logic``
   * - test, in all
     - 548 s
     - ``make test``, from its install to the list of open items

The whole of ``.ci/run`` took 552 s. In the bounds step, the chain of three sg13g2_a21o_1
took 87 s at tt and 85 s at ss, which is most of the step, and every other run took 20 s
or less.

Characterisation
----------------

Each cell at each corner is one ngspice run, and the table gives the wall time of each
run. The first column is from the CI run above, on two cores. The second is from ``make
views`` on all eight cores, on the tree of commit 004900a, which holds the same cells.

.. list-table:: Characterisation time per cell and corner
   :header-rows: 1
   :widths: 30 20 25 25

   * - Cell
     - Corner
     - Two cores
     - Eight cores
   * - bbs_inv_1
     - tt
     - 12 s
     - 13 s
   * - bbs_inv_1
     - ss
     - 8 s
     - 12 s
   * - bbs_csc0_1
     - tt
     - 154 s
     - 191 s
   * - bbs_csc0_1
     - ss
     - 151 s
     - 192 s
   * - bbs_tap
     - tt
     - 1 s
     - 1 s
   * - bbs_tap
     - ss
     - 1 s
     - 1 s
   * - ``make lib``, in all
     - both
     - 175 s
     - not timed whole, at least 192 s

bbs_csc0_1 runs 588 transients at each corner, 490 for the 7 × 7 tables of its ten
switching edges and 98 for its fourteen edges that move no output, against 98 for
bbs_inv_1. Its swept widths leave it slow at the heaviest loads, so each run lasts up to
32 ns. Its two runs set the total, so more cores than runs do not shorten it, and the runs
on eight cores were slower than those on two. That was one session for each cell and
corner, which the section "Characterisation in sessions" below replaces.

Characterisation in sessions
----------------------------

Since each group of side states of each arc and output edge has its own ngspice session,
``make lib`` runs 56 sessions for the four central cells at tt and ss, and ``make -j``
spreads them over the cores, bbs_ha0_1's first. Each run stops once its output has
settled. We timed ``make -j8 lib`` twice on this machine's eight cores, extraction
included.

.. list-table:: make lib on eight cores
   :header-rows: 1
   :widths: 45 15 40

   * - Run
     - Wall time
     - Load beside it
   * - ``make -j8 lib`` in the checkout, on the tree of commit a25fd58
     - 102 s
     - none
   * - the lib step of ``.ci/run`` in a fresh clone of commit a25fd58, empty HOME
     - 180 s
     - ``make widths`` and a unit test run in another checkout

The longest sessions are bbs_ha0_1's at ss, up to 57 s each in the CI run. That run's
``make test`` took 939 s in all: lib 180 s, bounds 114 s, unit 195 s, signoff 33 s,
crosscheck 14 s and widths 377 s.

Run with ripple8
----------------

We ran ``.ci/run`` in a fresh clone of commit bd05c76, the first that routes ripple8, with
an empty HOME on this machine's eight cores, with nothing else running. It exited 0.

.. list-table:: Step times of the run of commit bd05c76 on eight cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Content
   * - lib
     - 157 s
     - extraction and the 56 sessions of the four central cells at tt and ss
   * - bounds
     - 119 s
     - the sizing bench on the kit's references and our cells
   * - block
     - 77 s
     - ripple8 through OpenROAD flow scripts, and its worst path in OpenSTA and ngspice
   * - unit
     - 213 s
     - the unit tests
   * - ripple8
     - 4 s
     - every input vector of ripple8 on the models
   * - signoff
     - 46 s
     - ``signoff run signoff/bbs.toml``, whole, with the routed check on ripple8
   * - widths
     - 394 s
     - the width cases and their checks
   * - test, in all
     - 1,057 s
     - ``make test``, from its install to the list of open items

The same steps on two cores, in a fresh clone of commit dcb99da held to two of the eight
cores by ``taskset -c 0,1`` with nothing else running, took lib 342 s, bounds 113 s, block
65 s, unit 175 s, signoff 83 s and widths 423 s. Its ``make test`` took 1,240 s and the
whole of ``.ci/run`` 20 minutes 43 seconds, against the budget of 60 minutes.

Sizing
------

The page "The sizing loop" gives the time of each record's sweep. CI does not sweep.

We ran ``make size CELL=bbs_ha0_1 JOBS=7`` on commit 5fdb24e, on this machine's eight cores,
with up to four searches of tools/probe_drawer.py beside it for its first 15 minutes. It
took 69 minutes 16 seconds of wall time and 277 minutes of processor time. It ran 146
placement searches, 16 at the widest candidates, eight at the levels of each of the 16
arrangements and two after the walk, and drew, extracted and simulated 669 candidates at
both corners. A candidate took 10 s on one worker, the mean that the record's projection
gives, so the walk's limit of 801 evaluations came to about 17 minutes on eight cores and
the stated count did not cut it. The searches took most of the rest. Each arrangement's eight
levels ran side by side, and a search that finds no wiring routes the description and its
16 openings and then six ranked placements, which took 66 to 197 s in the probe of the
page "The branch cells".

The sweep before, ``bbs size bbs_ha0_1 --workers 7`` on commit 3f95994, took 32 minutes 19
seconds for 72 searches and 205 candidates, when the limit of 200 evaluations ended it
after 7 arrangements.

Steps still to come
-------------------

The library block through the flow does not exist yet. Its estimate stays in the plan
until it lands and is measured here.

Run with the whole-cell drawer
------------------------------

We ran ``.ci/run`` in a fresh clone of commit 7cc8d72, the first with bbs_ha0_1 in the
library, with an empty HOME and held to two cores by ``taskset -c 0,1``, while other jobs
ran on the remaining cores.

.. list-table:: Step times of the run of commit 7cc8d72 on two cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Content
   * - install
     - 30 s
     - the virtual environment in .venv and the package's dependencies from PyPI
   * - cells
     - 3 s
     - drawing bbs_inv_1, bbs_csc0_1, bbs_ha0_1 and bbs_tap from their records, with
       their views
   * - lib
     - 781 s
     - extraction and characterisation of the four cells at tt and ss, of which
       bbs_ha0_1 takes the most
   * - bounds
     - 176 s
     - the sizing bench on the kit's references and our cells
   * - unit
     - 170 s
     - the unit tests
   * - signoff
     - 166 s
     - ``signoff run signoff/bbs.toml``, whole, with the two planted faults
   * - crosscheck
     - 8 s
     - tools/crosscheck.py

In that commit the width cases of bbs_csc0_1 searched their placements afresh, and
bbs_csc0_most was a listed miss. A run of the same commit on eight cores, shared with other
jobs, spent 1,225 s in the width step and failed there, as signoff's logic check reported
the missing case under an item that no pending row named. Later commits draw every width
case and give each the placement that the search found, in tests/cases/chains.yaml, except
the folded one, which searches.

Placement search
----------------

The drawer's search is measured as a benchmark with tools/probe_drawer.py, which searches
a placement and wiring for each cell of tests/cases/probe.yaml at its starting widths with
the counts of bbs.build, on one core. The plan asks for two minutes or less for each of
the three cells below. We ran ``.venv/bin/python tools/probe_drawer.py NAME`` for the three
cells side by side on the drawer code of commit a646811, while a sweep of bbs_ha0_1 ran
seven processes beside them, so the machine's eight cores were fully loaded.

.. list-table:: Placement search of three cells on one core each
   :header-rows: 1
   :widths: 20 12 14 14 40

   * - Cell
     - Devices
     - Whole-cell drawer before
     - Now
     - Result
   * - bbs_mux2_1
     - 12
     - 825 s
     - 8 s
     - 8 sites, 4 placements routed
   * - bbs_csc1_1
     - 14
     - 1,477 s, no wiring
     - 191 s
     - 10 sites, 40 placements routed
   * - bbs_ha0_conv_1
     - 16
     - 2,203 s
     - 205 s
     - 12 sites, 40 placements routed

Processor time was within 2 s of wall time in each run. bbs_csc1_1 alone, with the load
falling from 6.7 to 2.5, took 138 s on a build of the drawer that differed only in two
small changes and gave the same result. bbs_csc1_1 and bbs_ha0_conv_1 therefore still miss
the two minutes. All 40 placements of each have the same site count, so the choice by
fewest sites and then least poly routes every one of them. Only the third wires in each,
and the other 37 each fail after four orders of 60 rounds, which is about 95% of the time.
signoff/pending lists the miss.

The wiring takes its conflicts from a table built once for each grid, in which each
element lists the elements that its boxes come too near, and finds each shortest path with
SciPy's Dijkstra on a sparse graph of the nodes that the net may use.

Run with drawings that hold for narrower widths
-----------------------------------------------

We ran ``.ci/run`` in a fresh clone of commit 20828a8, with an empty HOME on this machine's
eight cores, while one process of a stopped sweep of bbs_ha0_1 ran beside it. It exited 0,
and ``signoff run signoff/bbs.toml`` ended SIGNOFF OPEN.

.. list-table:: Step times of the run of commit 20828a8 on eight cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Content
   * - lib
     - 140 s
     - extraction and characterisation of the four cells at tt and ss
   * - bounds
     - 120 s
     - the sizing bench on the kit's references and our cells
   * - block
     - 83 s
     - ripple8 through OpenROAD flow scripts, and its worst path in OpenSTA and ngspice
   * - unit
     - 198 s
     - the unit tests
   * - signoff
     - 82 s
     - ``signoff run signoff/bbs.toml``, whole, with the two planted faults
   * - crosscheck
     - 11 s
     - tools/crosscheck.py
   * - widths
     - 104 s
     - the 21 width and narrower cases and their checks
   * - test, in all
     - 794 s
     - ``make test``, from its install to the list of open items

We did not time this tree on two cores. The narrower cases add ten cells to the width run,
which draw without routing.

Run with the half adder's bounds judged
---------------------------------------

We ran ``.ci/run`` in a fresh clone of commit e3c3b74, in which ``make bounds`` writes
bbs_ha0_1's bench deck and spec rows although its record is a starting point. It ran with
an empty HOME, a copy of shared/ without write bits beside it and nothing else running, on this
machine's eight cores. It exited 0 with 473 unit tests passed and 6 listed misses, and
``signoff run signoff/bbs.toml`` ended SIGNOFF OPEN with routed, spec and goals open.

.. list-table:: Step times of the run of commit e3c3b74 on eight cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Content
   * - apt
     - 7 s
     - ``apt-get update`` and the Debian packages
   * - install
     - 38 s
     - the virtual environment in .venv and the package's dependencies from PyPI
   * - cells
     - 7 s
     - drawing the four cells from their records, with their views
   * - lib
     - 157 s
     - extraction and characterisation of the four cells at tt and ss
   * - models
     - 5 s
     - the Verilog models with specify delays from the tt Liberty
   * - bounds
     - 119 s
     - the sizing bench on the kit's references and our cells, with bbs_ha0_1's deck and rows
   * - block
     - 80 s
     - ripple8 through OpenROAD flow scripts, and its worst path in OpenSTA and ngspice
   * - unit
     - 220 s
     - the unit tests
   * - figure3
     - 4 s
     - tb/figure3_tb.v under Icarus Verilog
   * - ripple8
     - 6 s
     - every input vector of ripple8 on the models
   * - signoff
     - 67 s
     - ``signoff run signoff/bbs.toml``, whole, with bbs_ha0_1's four spec rows and the two
       planted faults
   * - crosscheck
     - 10 s
     - tools/crosscheck.py, 2 of 3 records passed and bbs_ha0_1's open
   * - widths
     - 116 s
     - the 21 width and narrower cases and their checks
   * - test, in all
     - 833 s
     - ``make test``, from its install to the list of open items

We did not time this tree on two cores.

Placement search ranked before routing
--------------------------------------

The drawer's search now ranks every placement and every opening by sites, then by skewed
joins, split columns and near crossings, then by an estimate of the poly and Metal1 that
its nets must span, and routes them in that order until one wires. A placement in which a
terminal has no path on the fixed shapes is refused before its conflict table is built,
and a search routes at most the count of bbs.build. Grids of equal counts of columns and
levels, as many placements and openings of one width are, share the keys, numbering and
moves of their nodes. An opening shares nothing else with its placement's grid, as an empty
column moves every shape to its right against the pin columns, which stay on the sites.

We ran ``.venv/bin/python tools/probe_drawer.py NAME`` for the three cells side by side on
commit ad60c55, one core each, on this eight-core machine. The column before is the same
probe of commit 13aa322, run side by side in the same way on the same day. Processor time
was within 3 s of wall time in every run.

.. list-table:: Placement search of three cells, commit ad60c55, one core each
   :header-rows: 1
   :widths: 18 10 12 10 10 10 30

   * - Cell
     - Devices
     - Before
     - Now
     - Sites
     - Rank
     - Counts
   * - bbs_mux2_1
     - 12
     - 9 s
     - 5 s
     - 8
     - 2
     - 584 ranked, 2 routed, none refused
   * - bbs_csc1_1
     - 14
     - 197 s
     - 6 s
     - 10
     - 2
     - 464 ranked, 2 routed, none refused
   * - bbs_ha0_conv_1
     - 16
     - 204 s
     - 31 s
     - 12
     - 3
     - 680 ranked, 3 routed, none refused

All three end well within the two minutes that the plan asks for, which closes the miss
of the section "Placement search" above, and signoff/pending no longer lists it. Each cell
keeps the site count of the search before. On the same drawer, bbs_csc0_folded,
the one width case that searches, wires at rank 1 in 7 sites as before. Searched afresh
without its recorded placement, bbs_csc0_most wires in 7 s at rank 35, the fourth routed,
with one empty column in 7 sites. The search before routed 171 placements for it over 18
minutes, as tests/cases/chains.yaml says, and found the placement of 8 sites recorded
there.

We also ran ``tools/probe_drawer.py --widest bbs_ha0_1 --workers 3`` on the same commit,
which searches bbs_ha0_1 at the widest candidate of each of its 16 finger arrangements,
at r = 1.25 and s = 1, as the sizing loop's first searches do. Each search ran in a process
of its own on one core, three at a time.

.. list-table:: Searches at bbs_ha0_1's widest candidates, commit ad60c55, one core each
   :header-rows: 1
   :widths: 8 8 8 8 8 10 10 10 10 20

   * - A_n
     - B_n
     - S
     - CO
     - Devices
     - Ranked
     - Refused
     - Last rank
     - Wall time
     - Result
   * - 1
     - 1
     - 1
     - 1
     - 16
     - 668
     - 12
     - 19
     - 50 s
     - no wiring
   * - 1
     - 1
     - 1
     - 2
     - 20
     - 632
     - 27
     - 34
     - 62 s
     - no wiring
   * - 1
     - 1
     - 2
     - 1
     - 24
     - 680
     - 37
     - 44
     - 84 s
     - no wiring
   * - 1
     - 1
     - 2
     - 2
     - 28
     - 652
     - 110
     - 117
     - 95 s
     - no wiring
   * - 1
     - 2
     - 1
     - 1
     - 18
     - 631
     - 5
     - 12
     - 52 s
     - no wiring
   * - 1
     - 2
     - 1
     - 2
     - 22
     - 600
     - 5
     - 12
     - 61 s
     - no wiring
   * - 1
     - 2
     - 2
     - 1
     - 26
     - 661
     - 34
     - 41
     - 78 s
     - no wiring
   * - 1
     - 2
     - 2
     - 2
     - 30
     - 640
     - 142
     - 149
     - 92 s
     - no wiring
   * - 2
     - 1
     - 1
     - 1
     - 18
     - 629
     - 40
     - 47
     - 50 s
     - no wiring
   * - 2
     - 1
     - 1
     - 2
     - 22
     - 600
     - 21
     - 28
     - 58 s
     - no wiring
   * - 2
     - 1
     - 2
     - 1
     - 26
     - 654
     - 114
     - 121
     - 75 s
     - no wiring
   * - 2
     - 1
     - 2
     - 2
     - 30
     - 640
     - 179
     - 186
     - 89 s
     - no wiring
   * - 2
     - 2
     - 1
     - 1
     - 20
     - 600
     - 13
     - 20
     - 39 s
     - no wiring
   * - 2
     - 2
     - 1
     - 2
     - 24
     - 600
     - 4
     - 11
     - 49 s
     - no wiring
   * - 2
     - 2
     - 2
     - 1
     - 28
     - 640
     - 114
     - 121
     - 76 s
     - no wiring
   * - 2
     - 2
     - 2
     - 2
     - 32
     - 640
     - 247
     - 254
     - 100 s
     - no wiring

The first four columns give the fingers of each stage. No arrangement wires at its
widest candidate. Each search routed its six placements, all of which failed every order
and round, and stopped at the rank in the table, where a seventh would have been routed.
Every search ended within 100 s. Each built between 1 and 9 sets of node keys and moves
for its 11 to 254 grids, and its other grids shared them.

A refused placement there takes 0.04 to 0.05 s, in a profile of the refused placements
among the first 40 of the arrangements of one and of two fingers. On the drawer of commit
13aa322 building the cell and grid of such a placement took about 0.6 s, half of it in the
conflict table. Most of each search is now in the six placements that are routed and fail,
from about 5 s each at 16 devices to about 15 s at 32. In three of them at 16 devices, the
first, third and fourth orders of the nets gave the same counts of crowded elements in
the first and last eight rounds and failed alike. We take this to be because the four
orders differ only among the last three nets, CO, B and S, and only the order of B and S
changes the negotiation there.

These searches had no description's placement to start from. Since the search routes one
first, ``--widest`` passes the cell's, as the sizing loop does, and the table above is the
ranked search alone.

Run with the cells in two rows and the ranked search
----------------------------------------------------

We ran ``.ci/run`` in a fresh clone of commit 25f95dc, the first with the arrangement step
and the ranked search. It ran with an empty HOME, a copy of shared/ without write bits
beside it and nothing else running, on this machine's eight cores. It exited 0 with 533
unit tests passed and 6 listed misses, and ``signoff run signoff/bbs.toml`` ended SIGNOFF
OPEN with spec and goals open and routed passed.

.. list-table:: Step times of the run of commit 25f95dc on eight cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Content
   * - apt
     - 6 s
     - ``apt-get update`` and the Debian packages
   * - install
     - 41 s
     - the virtual environment in .venv and the package's dependencies from PyPI
   * - cells
     - 7 s
     - drawing the four cells from their records, with their views
   * - arrangement
     - 107 s
     - the four top cells of two rows through the kit's DRC, 44 s, and their planted
       fault, 56 s
   * - lib
     - 154 s
     - extraction and characterisation of the four cells at tt and ss
   * - models
     - 5 s
     - the Verilog models with specify delays from the tt Liberty
   * - bounds
     - 117 s
     - the sizing bench on the kit's references and our cells
   * - block
     - 94 s
     - ripple8 through OpenROAD flow scripts, and its worst path in OpenSTA and ngspice
   * - unit
     - 212 s
     - the unit tests
   * - figure3
     - 4 s
     - tb/figure3_tb.v under Icarus Verilog
   * - ripple8
     - 6 s
     - every input vector of ripple8 on the models
   * - signoff
     - 65 s
     - ``signoff run signoff/bbs.toml``, whole, with its two planted faults
   * - crosscheck
     - 10 s
     - tools/crosscheck.py, 2 of 3 records passed and bbs_ha0_1's open
   * - widths
     - 49 s
     - the 21 width and narrower cases and their checks
   * - test, in all
     - 875 s
     - ``make test``, from its install to the list of open items

The width step took 104 to 126 s in the runs before. Its one case that searches afresh,
bbs_csc0_folded, now wires at the first rank of the ranked search. We did not time that
search alone, and we did not time this tree on two cores.

Run with the half adder swept
-----------------------------

We ran ``.ci/run`` in a fresh clone of commit 1097cdd, the first with bbs_ha0_1's swept
record, in 21 sites with two stages folded. It ran with an empty HOME, a copy of shared/
without write bits beside it and nothing else running, on this machine's eight cores. It
exited 0 with 555 unit tests passed and 7 listed misses, the cross-check passed all three
records, and ``signoff run signoff/bbs.toml`` ended SIGNOFF OPEN with spec and goals open.

.. list-table:: Step times of the run of commit 1097cdd on eight cores
   :header-rows: 1
   :widths: 30 15

   * - Step
     - Wall time
   * - apt
     - 6 s
   * - install
     - 40 s
   * - cells
     - 7 s
   * - arrangement
     - 114 s
   * - lib
     - 160 s
   * - models
     - 5 s
   * - bounds
     - 127 s
   * - block
     - 89 s
   * - unit
     - 222 s
   * - figure3
     - 4 s
   * - ripple8
     - 6 s
   * - signoff
     - 66 s
   * - crosscheck
     - 19 s
   * - widths
     - 52 s
   * - test, in all
     - 914 s

The steps hold the same content as in the run of commit 25f95dc above. We did not time this
tree on two cores.

Run with the half adder swept over every arrangement
----------------------------------------------------

We ran ``.ci/run`` in a fresh clone of commit 86bd81a, the first with bbs_ha0_1's record from
the sweep over all 16 arrangements, in 20 sites. It ran with an empty HOME and a copy of
shared/ without write bits beside it, held to two of the machine's eight cores by ``taskset
-c 0,1``, with nothing else on those two cores. It exited 0 with 613 unit tests passed and 9
listed misses, the cross-check passed all three records, and ``signoff run
signoff/bbs.toml`` ended SIGNOFF OPEN with spec and goals open. The whole of ``.ci/run`` took
12 minutes 40 seconds.

.. list-table:: Step times of the run of commit 86bd81a on two cores
   :header-rows: 1
   :widths: 30 15

   * - Step
     - Wall time
   * - apt
     - 3 s
   * - install
     - 19 s
   * - cells
     - 3 s
   * - arrangement
     - 45 s
   * - lib
     - 245 s
   * - models
     - 2 s
   * - bounds
     - 94 s
   * - block
     - 45 s
   * - unit
     - 155 s
   * - figure3
     - 2 s
   * - ripple8
     - 2 s
   * - signoff
     - 68 s
   * - crosscheck
     - 12 s
   * - widths
     - 62 s
   * - test, in all
     - 757 s

The unit step holds a search of bbs_ha0_1 at its starting widths from its description and
its openings, which ``bbs start`` now runs, and the probe's tests. The steps otherwise hold the
same content as in the run of commit 25f95dc above.

Run with the conventional peers
-------------------------------

We ran ``.ci/run`` in a fresh clone of commit 73e727e, the first with bbs_csc0_conv_1 and
bbs_ha0_conv_1 drawn and with the library block, ripple8 in both styles in one die, in
place of ripple8 alone. It ran with an empty HOME and a copy of shared/ without write bits
beside it, held to two of the machine's eight cores by ``taskset -c 0,1``, while we edited
documents on the other cores. It exited 0 with 650 unit tests passed and 11 listed misses,
the cross-check passed the three swept records and left the two starting records open, and
``signoff run signoff/bbs.toml`` ended SIGNOFF OPEN with spec and goals open. The whole of
``.ci/run`` took 18 minutes 21 seconds.

.. list-table:: Step times of the run of commit 73e727e on two cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Change against the run of commit 86bd81a
   * - apt
     - 3 s
     -
   * - install
     - 22 s
     -
   * - cells
     - 5 s
     - two more cells
   * - arrangement
     - 98 s
     - seven places on the diagonal instead of five, 169 groups at each rail and order
       instead of 81
   * - lib
     - 453 s
     - the 40 sessions of the two peers at tt and ss
   * - models
     - 2 s
     -
   * - bounds
     - 106 s
     - the bench on the two peers at tt and ss
   * - block
     - 70 s
     - both halves in one die, and two worst paths at each corner
   * - unit
     - 189 s
     -
   * - figure3
     - 2 s
     -
   * - ripple8
     - 4 s
     - the conventional ripple8 as well
   * - signoff
     - 76 s
     -
   * - crosscheck
     - 11 s
     -
   * - widths
     - 58 s
     -
   * - test, in all
     - 1,098 s
     -

Run with the half adders' energy shared
---------------------------------------

We ran ``.ci/run`` in a fresh clone of commit ff0958d, in which each half adder's edge that
moves S and CO is run a second time for its energy, with both outputs loaded. It ran with an
empty HOME and a copy of shared/ without write bits beside it, held to two of the machine's
eight cores by ``taskset -c 0,1``, with nothing else on those two cores. It exited 0 with 666
unit tests passed and 11 listed misses, and ``signoff run signoff/bbs.toml`` ended SIGNOFF
OPEN with spec and goals open. The whole of ``.ci/run`` took 24 minutes 42 seconds.

.. list-table:: Step times of the run of commit ff0958d on two cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Change against the run of commit 73e727e
   * - apt
     - 4 s
     -
   * - install
     - 28 s
     - liberty-parser for the tests
   * - cells
     - 4 s
     -
   * - arrangement
     - 80 s
     -
   * - lib
     - 797 s
     - a second table in 8 of the 13 sessions of each half adder at each corner
   * - models
     - 3 s
     -
   * - bounds
     - 105 s
     -
   * - block
     - 70 s
     -
   * - unit
     - 216 s
     - the half adders' events in tests/test_energy.py
   * - signoff
     - 87 s
     -
   * - crosscheck
     - 15 s
     -
   * - widths
     - 64 s
     -
   * - test, in all
     - 1,478 s
     -

Each event is measured twice, once in a session of S and once in one of CO, as the parts
run side by side and share nothing.
