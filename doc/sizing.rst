The sizing loop
===============

bbs.sweep keeps, for each cell, the smallest layout whose worst delay in the sizing bench
meets the bound of its function at tt and ss. The bench and the bounds are on the page
"Delay bounds". The plan is in "Architecture of the branch-based cell library", sections
"Sizing" and "The cross-check".

Candidates
----------

Within each stage, the longest chain of each kind is the critical one. Its width grows by
the taper ratio r from the device nearest the output to the device nearest the rail, and
every other chain takes the same widths scaled by s. r is 1.25, 1.5, 1.75 or 2.0, and s is
0.5, 0.75 or 1.0. A cell whose chains all have one device does not use r, and a cell
with one chain of each kind in every stage does not use s, so bbs_inv_1 has one
candidate for each level. Every width is snapped to the 5 nm grid and clamped to Act.a
after tapering and scaling. The top widths of the two kinds move together as one level
between 0 and 1, where level 1 puts the rail device of each critical chain at its row's
one-finger maximum. The split between NMOS and PMOS is therefore that of the rows.

Each stage has a level of its own, and the inverters that bbs.logic adds for inverted
literals share one. Level 1 of a stage is its own widest, from its own longest chain of
each kind, so bbs_ha0_1's input inverters reach the rows' maxima at level 1 while its
output stages taper from them.

An arrangement gives each stage one or two fingers. Each finger of a folded stage is a
copy of its chains at the widths above, so a device's width is the finger's width times
the count, and level 1 puts each finger at the row's maximum.

Each candidate is drawn with the library's code under build/loop/CELL/candidateN and
extracted with ``signoff extract signoff/loop.toml CELL -D candidate=FOLDER -D cell=CELL``
into its own folder. The bench then runs on that netlist at both corners. The candidates of
one step run side by side, each in a process of its own.

Drawings
--------

A drawing holds for every set of widths in which no device is wider than the set it was
wired for, as the page "The branch cells" describes, so the loop searches few placements
and draws every candidate on one of them without routing again.

1. Before the walk, the loop searches a placement and wiring at the widest candidate of
   every arrangement, side by side. Where that search finds none and the walk reaches the
   arrangement, its top is found on wiring alone, with no simulation. The loop searches
   the levels 0, 1/8 and so on to 7/8 side by side, where level 0 puts every device at
   Act.a, and the highest that wires is the top. This gives the resolution of three steps
   of bisection in the time of one search. The walk stays at or under that top, which the
   record gives under ``tops``. An arrangement that does not wire even at level 0 is passed
   over.
2. Each candidate is drawn on the drawing with the fewest sites among those of its
   arrangement that were wired for widths at or above its own, and of equals on the one
   wired for the least total width. Its site count is read from that drawing.
3. After the walk, the loop searches again at the chosen candidate and at one level
   between it and its arrangement's top. Every evaluated candidate of that arrangement
   whose drawing then changes is drawn and simulated again, and the choice is made again.

Each search runs the drawer's placement search with the counts of bbs.build, which the
page "The branch cells" gives.

The walk
--------

1. The widest candidate of each arrangement, at the least ratio and the greatest scale, is
   evaluated first, and the arrangements are walked in order of its site count, those that
   did not wire last, then of their fingers. These candidates, and the widest at a top
   under 1, are counted apart from the limit. The walk ends with the first arrangement
   whose own walk meets the bound.
2. In each arrangement, each pair of r and s is tried with every stage at one shared level,
   level 1, then those that fail at level 0.75, then those that still fail at level 0.5,
   each scaled by the arrangement's top. The coarse levels find a passing candidate where
   the delay has its minimum inside the range, as with a wide gate that slows the bench
   inverter driving it.
3. Each pair that met the bound is tried at the shared level where its smaller top width
   reaches Act.a.
4. Where that least level fails, the walk bisects the shared level between the failing and
   the passing candidate until the step is under one grid step of the top width.
5. For the best passing candidate of the arrangement, one pass lowers each stage's level in
   turn with the others fixed, from the output stages back to the inputs and the inverters
   last. A stage takes its least level where that meets the bound, and otherwise bisects
   between it and its current level to 20 nm of its greatest top width.
6. Where no pair of an arrangement meets the bound, one pass instead tries each stage in
   turn at the other two coarse levels with the others fixed, from the fastest candidate
   so far, and keeps whichever is fastest by its greatest share of a bound.
7. Of every candidate that meets the bound, the fewest sites win, then the least total
   width, then the least worst delay. The record holds the chosen candidate's drawing.

Candidates with the same widths and fingers are evaluated once. A cell evaluates at most
200 candidates besides the widest of each arrangement. When the limit cuts the walk short, the smallest passing candidate is kept
and marked ``search_incomplete``. When no candidate meets the bound, the fastest is kept and
marked ``misses_bound``, where a cell of several bounded outputs counts each delay as its
share of its own bound and the fastest has the least greatest share. The chosen candidate is
drawn once more and must pass the kit's DRC deck through ``signoff run signoff/loop.toml
--only drc`` before its record is written.

A cell of several functions is bounded output by output. bench/references.yaml lists
bbs_ha0_1 under the function sum, whose reference sg13g2_xor2_1 bounds S, and under
half_carry, whose reference sg13g2_and2_1 bounds CO. Each of its outputs has its own spec
row at each corner.

``make size CELL=NAME`` runs the walk and writes sizing/NAME.yaml. It needs the bench
inverter's netlist and the kit's netlists from ``make lib bounds``. bbs_inv_1 is sized
first, in the bench built from sg13g2_inv_1. Every other cell is then sized with it as the
bench inverter, after ``make views`` has drawn and characterised the new inverter and
written the bounds again.

Records
-------

.. list-table:: Fields of a swept record
   :header-rows: 1
   :widths: 25 75

   * - Field
     - Content
   * - status
     - meets_bound, search_incomplete or misses_bound
   * - ratio, scale, levels
     - r and s of the chosen candidate, each only where the cell uses it, and the level
       of each stage group
   * - bench_inverter
     - The bench inverter's name and its NMOS and PMOS widths in µm
   * - bound_ps, worst_ps
     - The bound and the chosen candidate's worst delay at each corner, by output for a
       cell of several bounded outputs
   * - evaluations
     - Candidates evaluated in the walk against the limit, widest candidates evaluated
       apart from it, and candidates simulated again on a new drawing
   * - drawn
     - Candidates evaluated on a drawing, those of them that drew and simulated, and the
       widest candidates whose search found no wiring, which are not simulated
   * - arrangements, tops
     - Arrangements walked of all, and the top level of each
   * - searches, searched_at
     - Placement searches run, and the candidate whose search gave the chosen drawing
   * - sites, gds_sha256
     - The site count, and the hash of the GDS that the sweep's figures came from
   * - devices
     - Every device with its stage, chain, position, gate, fingers, width over all its
       fingers and the width that its drawing was wired for
   * - placement, wiring
     - The chosen drawing's rows with their anchor and each net's wiring elements

Results
-------

The records come from runs of ``make size`` on this machine. bbs_inv_1 ran on the code of
commit 0b58520 with eight workers. bbs_csc0_1 ran with four workers and bbs_ha0_1 with
seven, side by side on the eight cores, on the code of commit 6fd34ea, which holds their
records, after ``make views`` had written the bounds with the new bbs_inv_1 as commit
97f6197 holds them.

.. list-table:: Swept cells
   :header-rows: 1
   :widths: 13 10 27 14 14 10 12

   * - Cell
     - r, s
     - Widths (µm)
     - Worst, tt (ps)
     - Worst, ss (ps)
     - Runs
     - Time
   * - bbs_inv_1
     - none
     - NMOS 0.75, PMOS 1.125
     - 30.7 of 30.8
     - 46.2 of 46.3
     - 11
     - 51 s
   * - bbs_csc0_1
     - 1.75, 1.0
     - NMOS 0.375 and 0.66, PMOS 0.565 and 0.99
     - 89.8 of 106.7
     - 138.1 of 166.5
     - 39, 7 drawn
     - 125 s
   * - bbs_ha0_1
     - 1.5, 0.75
     - one finger, the tops NMOS 0.44, PMOS 0.66
     - S 155.5 of 101.9, CO 127.4 of 83.5
     - S 246.3 of 160.9, CO 202.4 of 132.2
     - 200, 32 drawn
     - 32 min

bbs_inv_1 came out 4% narrower than in the band drawer's sweep, 0.75 against 0.785 µm of
NMOS, and it still sits just under its bound. We did not measure what in the new drawing
makes it faster.
bbs_csc0_1 meets its bound in six sites, but 17% under it rather than at it. Of its 39
candidates only 7 wired on its placement, and the bisections ended at the first middle
candidate that did not, so its widths are not the least that meet the bound.

bbs_ha0_1 meets no bound. The walk reached its limit of 200 candidates. 168 of them did not
wire on their placements, and of the 32 that did, 11 had one finger, 12 had A_n folded, 5
had both input inverters folded and 4 had CO folded. The record is the fastest of them by
its greatest share of a bound, in one finger and 15 sites. It misses S by 53% and CO by
53% at tt. Schematic-level runs of ours outside the tree, before commit af0a99f, on
the netlists that bbs.views writes with no parasitics and the earlier bench inverter, put the fastest of six arrangements at
120.2 ps for S and 105.9 ps for CO at tt, both input inverters folded at the widest level,
so the miss is the circuit's and not only the drawer's. Finding 10 of the design review
expected a miss of about 10%, against bounds that have since come from extracted kit
cells. signoff/pending lists each missed spec row with the figure by which it misses.

The cross-check
---------------

tools/crosscheck.py runs in CI after signoff, on every drawn cell with a record. It fails a
record that is a starting point, a device whose width in the netlist of ``signoff extract``
is more than one grid step from the record, with the fingers of a folded device summed, a
device that the record does not describe, and a bench inverter whose widths differ from
the record's. It then runs the bench in a fresh ngspice session at each corner and fails a
worst delay that differs from the record by more than 5% or 2 ps, whichever is larger, or
that lies past the bound while the cell has no spec row in signoff/pending.

Planted faults
--------------

.. list-table:: Faults in tests/faults
   :header-rows: 1
   :widths: 25 45 30

   * - Patch
     - Fault
     - Caught by
   * - rule_spacing.patch
     - Cnt.b in the rule table lowered from 0.18 to 0.16 µm
     - signoff drc
   * - taper_reversed.patch
     - The widths of bbs_csc0_1's NMOS chain T0–CI swapped in what is drawn, and in the
       schematic written with it, with the record left as swept
     - The cross-check, as a command fault

Both are [[fault]] entries in signoff/bbs.toml, and tests/test_faults.py checks that each
patch says it is a test bug and that the taper patch changes the drawn widths.

Checks
------

.. list-table:: Checks of the loop
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What it shows
   * - tests/test_selector.py
     - The same candidates in both orders give the smallest that meets the bound, a
       candidate just past the bound at either corner is refused, and unevaluated
       candidates are left out
   * - tests/test_walk.py
     - On a delay model with a known optimum the walk finds it, to within the bisection's
       step, in both orders of the pairs. On a model whose delay has its minimum inside
       the range it finds a passing candidate. The limit is reported with the smallest
       passing candidate, a cell with no passing pair gives ``misses_bound`` with its
       fastest candidate, and widths are clamped and snapped. With a site count that grows
       with each folded stage, the walk folds where one finger cannot meet the bound and
       keeps one finger where it can, in both orders of the arrangements, and bbs_inv_1
       uses neither r nor s
   * - tests/test_selector.py, bounds by output
     - The fastest candidate of a cell of several outputs by its share of each bound, in
       both orders, the record's figures by output, and a second function that names no
       output fails
   * - tests/test_placement.py, folds
     - A folded chain shares a contact with its copy, both rows fold together over the
       same slots, a chain walled in on both sides breaks the row, and one finger gives the
       rows back as they are
   * - tests/test_crosscheck.py
     - A width one grid step off passes and two steps off fail, a folded device's fingers
       are summed, a device that the record lacks fails, a delay just past 2 ps and just
       past 5% fails in both directions, a delay past the bound fails unless listed, and a
       missing or garbled netlist and a starting record fail
   * - ``make crosscheck``
     - Every swept record against the cell as now drawn, in CI

Known limits
------------

The loop draws every candidate of bbs_csc0_1 and bbs_ha0_1 on the placement that the
cell's description gives and never searches, and the router finds no wiring for most candidates on it, even at widths
near the starting ones. A bisection then ends at the last candidate that drew, so a record
can be wider than the least widths that meet its bound. The NMOS to PMOS split is that of
the rows and is not searched, so the coarse search that the second review's first case asks
for covers r, s, the level and the fingers but not the split. All of these stand in
signoff/pending.
