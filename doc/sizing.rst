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
one step run side by side, each in a process of its own. At the end of the run,
build/loop/CELL/candidates.tsv lists every evaluation with its folder, fingers, r, s, levels,
sites and worst delays.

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
   record gives under ``tops``. An arrangement that does not wire even at level 0 stops
   short.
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
   evaluated first. These candidates, and the widest at a top under 1, are counted apart
   from the walk's evaluations.
2. Every arrangement gets its coarse walk. Each pair of r and s is tried with every stage
   at one shared level, level 1, then those that fail at level 0.75, then those that still
   fail at level 0.5, each scaled by the arrangement's top. The coarse levels find a
   passing candidate where the delay has its minimum inside the range, as with a wide gate
   that slows the bench inverter driving it.
3. Where no pair of an arrangement meets the bound, one pass instead tries each stage in
   turn at the other two coarse levels with the others fixed, from the fastest candidate
   so far, and keeps whichever is fastest by its greatest share of a bound. This speed
   pass ends the arrangement's coarse walk.
4. The arrangements are walked in order of the site count of their widest candidate, those
   that did not wire last, then of their fingers. Until one arrangement has met the bound,
   those that fold more of the stages of the worst arc of the fastest candidate so far
   come first, and equals keep the order they had. The worst arc is the bench case with
   the greatest share of its bound, and its stages are those on every path from its input
   to its output, so A rising to S names S and A_n.
5. Each arrangement whose coarse walk met the bound then gets its fine walk, in order of
   its best passing candidate, where the fewest sites among its own candidates is no more
   than the sites of the best passing candidate so far. Each pair that met the bound is
   tried at the shared level where its smaller top width reaches Act.a. Where that least
   level fails, the walk bisects the shared level between the failing and the passing
   candidate until the step is under one grid step of the top width.
6. For the best passing candidate of the arrangement, one pass lowers each stage's level in
   turn with the others fixed, from the output stages back to the inputs and the inverters
   last. A stage takes its least level where that meets the bound, and otherwise bisects
   between it and its current level to 20 nm of its greatest top width.
7. Of every candidate that meets the bound, the fewest sites win, then the least total
   width, then the least worst delay. The record holds the chosen candidate's drawing.

Candidates with the same widths and fingers are evaluated once. The walk's limit follows
from the cell. A coarse walk takes at most every pair at the three coarse levels less the
widest candidate, and the speed pass, which is 41 evaluations for bbs_ha0_1's 12 pairs and
three level groups. A fine walk takes at most each pair's least level and its bisection to
a grid step, and each group's least level and its bisection to 20 nm, which is 129 for
bbs_ha0_1. The limit is the widest candidate and the coarse walk of every arrangement and
the fine walks that the rule above allows, 672 for bbs_ha0_1 with none passing and 801
with one, and a walk that passes it fails.

After the first coarse walk, the sweep measures the wall time of a candidate, one worker
each, and projects the limit for every coarse walk and one fine walk on eight cores. Where
that passes two hours, as it would for CS-C2, whose candidates cost minutes each, the
stated count of 200 evaluations cuts the walk. The record gives the projection.

Whenever an arrangement stops short of its walk, whatever stopped it, the record is marked
``search_incomplete`` and lists it under ``left_out`` with what stopped it: ``limit`` where
the stated count cut it, and ``no wiring`` where the drawer found no wiring even at level
0. It keeps the smallest passing candidate, or the fastest where none passed. When every
arrangement was walked and no candidate meets the bound, the fastest is kept and marked
``misses_bound``. A cell of several bounded outputs counts each delay as its share of its
own bound, and the fastest has the least greatest share. The chosen candidate is drawn once
more and must pass the kit's DRC deck through ``signoff run signoff/loop.toml --only drc``
before its record is written.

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
     - Candidates evaluated in the walk, widest candidates evaluated apart from them, and
       candidates simulated again on a new drawing
   * - drawn
     - Candidates evaluated on a drawing, those of them that drew and simulated, and the
       widest candidates whose search found no wiring, which are not simulated
   * - arrangements, tops, left_out
     - Arrangements walked, offered and in all, those that had the fine walk and those
       that stopped short, with the top level of each arrangement walked, and each
       arrangement that stopped short with what stopped it
   * - projection
     - The walk's limit for every coarse walk and one fine walk, the measured seconds of
       one candidate on one worker, and the stated count that cuts the walk where the
       projection passes two hours on eight cores, else None
   * - searches, searched_at, searched
     - Placement searches run, the candidate whose search gave the chosen drawing, and
       which placement of that search wired, the description or an opening of it or a
       ranked placement, with the search's counts
   * - sites, gds_sha256
     - The site count, and the hash of the GDS that the sweep's figures came from
   * - devices
     - Every device with its stage, chain, position, gate, fingers, width over all its
       fingers and the width that its drawing was wired for
   * - placement, wiring
     - The chosen drawing's rows with their anchor and each net's wiring elements

Results
-------

The records come from runs of ``bbs size`` on this machine, with the drawings that hold for
narrower widths. bbs_inv_1 ran on the code of commit a646811 with six workers, and
``make bounds`` then wrote the bounds with the new bbs_inv_1 as commit ac3cd46 holds them.
bbs_csc0_1 ran on the code and bounds of commit ac3cd46 with two workers, beside a sweep of
bbs_ha0_1 that we stopped. bbs_ha0_1 ran as ``make size CELL=bbs_ha0_1 JOBS=7`` on the code
of commit 5fdb24e and the bounds of ac3cd46, with seven workers on the machine's eight
cores, and took 69 minutes. For its first 15 minutes up to four searches of tools/probe_drawer.py
ran beside it.

.. list-table:: Swept cells
   :header-rows: 1
   :widths: 13 10 27 14 14 10 12

   * - Cell
     - r, s
     - Widths (µm), wired for
     - Worst, tt (ps)
     - Worst, ss (ps)
     - Runs
     - Time
   * - bbs_inv_1
     - none
     - NMOS 0.81, PMOS 1.215, wired for 0.82 and 1.23
     - 30.6 of 30.8
     - 46.3 of 46.3
     - 20, all drawn
     - 49 s
   * - bbs_csc0_1
     - 2.0, 1.0
     - NMOS 0.295 and 0.59, PMOS 0.445 and 0.885, wired for NMOS 0.445 and 0.665, PMOS
       0.665 and 1.0
     - 105.3 of 107.5
     - 162.2 of 167.6
     - 142, all drawn
     - 17 min
   * - bbs_ha0_1
     - 1.25, 1.0
     - Inverters and S at level 0.875 and CO at 0.656, B_n and CO in two fingers. Tops
       NMOS 0.77 and PMOS 1.155 in each inverter finger, 0.615 and 0.925 in S, 0.58 and
       0.695 in each CO finger, each wired for its own width
     - S 122.0 of 103.3, CO 98.6 of 84.1
     - S 192.2 of 162.9, CO 155.7 of 133.2
     - 669, all drawn
     - 69 min

Every record says that every candidate evaluated was drawn. bbs_inv_1 came out 8% wider than
in the earlier sweep, 0.81 against 0.75 µm of NMOS. Its contacts now stand 0.285 µm from
its gate and fill from the rail's end, and its gate poly reaches the wired widths. We did
not measure which of these costs it the speed. bbs_csc0_1 meets its bound in six sites and
now sits 2% under it at tt, where the earlier sweep left it 17% under. The search at its
folded arrangement's widest candidate found no wiring, and the walk ended in the arrangement
of one finger before it asked that arrangement's top. The chosen drawing is the one
searched at the level between the chosen candidate and the top, and 55 candidates were
simulated again on it.

bbs_csc0_1's record stands after the pSD change of commit 192b734. A fresh run of
``tools/crosscheck.py bbs_csc0_1`` on the tree of commit 2c7f1c0 gave 105.3 ps at tt and
162.2 ps at ss, as the record holds, and passed. Its gds_sha256 is that of the sweep's own
drawing, from before pSD moved, so it no longer matches the GDS that ``make cells`` draws
now.

The half adder
--------------

bbs_ha0_1's sweep walked all 16 of its arrangements and found no candidate that meets the
bound, so its record is marked ``misses_bound``. It keeps the fastest candidate, with B_n
and CO in two fingers, r = 1.25 and s = 1.0, the inverters and S at level 0.875, which is
that arrangement's top, and CO at 0.656, in 20 sites. S is 18% over its bound at tt and at
ss, and CO is 17% over at both. The sweep before, which the limit of 200 evaluations cut
after 7 arrangements, kept a candidate 31% over on S in 21 sites.

The S stage with its input inverters limits the cell. We ran the bench again at both
corners on the kept candidate's extracted netlist from the sweep's run folder, with the
same figures as the sweep. At tt S's worst arc is B rising at A = 0, 122.0 ps, which passes
the inverter of B and the XOR, and A rising at B = 0 through the inverter of A is within
0.3 ps of it. At ss A rising is the worst, at 192.2 ps. CO's worst arc at both corners is B
rising at A = 1, through the inverter of B.

Folding an inverter takes its arc off the top, and the other input's arc then limits S.
With one finger in every stage, the fastest candidate at the top of 0.75 is 135.7 ps on S,
through A_n, and 38% over on CO. Folding B_n alone, at the same top, brings S to 122.6 ps,
now through A_n. Folding A_n alone, whose top is 0.875, leaves S at 135.6 ps, now through
B_n. Folding both, whose top is 0.75, gives 124.6 ps. The kept candidate folds B_n and CO,
whose top is 0.875, and there the arcs of both inputs meet. No arrangement with S in two
fingers wires above level 0.5, and each is at least 58% over its bound.

The record's drawing was searched at the kept candidate's widths. The sweep of commit 5fdb24e
did not yet write which placement of that search wired, so we ran the search again at those
widths on commit bcc09f8, with the same drawer. It gave the record's placement, an opening
of the description with two empty columns, the eleventh that it routed of the description
and its openings. None of the six ranked placements of fewer sites that it routed after it
wired.

The order of the walk followed the worst arc. The fastest candidate of one finger was most
over on CO, through B_n, so the walk took B_n and CO folded next, and that arrangement gave
the kept candidate.

The drawer still sets how far the sweep can widen the cell. No arrangement wires at its
widest candidate, and no top lies above 0.875. In every arrangement, the fastest candidate
has the least ratio, 1.25, and its inverters at the arrangement's top, so the delay was
still falling where the drawings stopped.

.. list-table:: Arrangements of bbs_ha0_1 in the order walked, from build/loop/bbs_ha0_1/candidates.tsv of the sweep on commit 5fdb24e
   :header-rows: 1
   :widths: 24 8 13 13 14 14 14

   * - Fingers of A_n, B_n, S, CO
     - Top
     - Evaluations
     - Sites
     - Fastest, S at tt (ps)
     - Fastest, CO at tt (ps)
     - Fastest, most over a bound
   * - 1, 1, 1, 1
     - 0.75
     - 42
     - 13 to 15
     - 135.7
     - 116.2
     - 38%
   * - 1, 2, 1, 2
     - 0.875
     - 60
     - 19 to 20
     - 122.0
     - 98.6
     - 18%
   * - 2, 2, 2, 2
     - 0.375
     - 39
     - 25 to 26
     - 149.6
     - 130.8
     - 58%
   * - 2, 1, 2, 2
     - 0.375
     - 39
     - 23 to 25
     - 192.6
     - 154.2
     - 93%
   * - 2, 2, 2, 1
     - 0.375
     - 39
     - 20
     - 175.4
     - 155.9
     - 88%
   * - 2, 1, 2, 1
     - 0.375
     - 39
     - 19
     - 197.6
     - 167.2
     - 102%
   * - 1, 2, 2, 2
     - 0.375
     - 39
     - 23
     - 178.1
     - 147.8
     - 81%
   * - 2, 2, 1, 2
     - 0.5
     - 42
     - 20 to 23
     - 146.9
     - 115.9
     - 42%
   * - 1, 1, 2, 2
     - 0.375
     - 39
     - 22 to 23
     - 183.4
     - 157.0
     - 92%
   * - 1, 2, 2, 1
     - 0.375
     - 39
     - 19 to 20
     - 180.7
     - 167.8
     - 101%
   * - 2, 1, 1, 2
     - 0.5
     - 42
     - 17 to 19
     - 166.3
     - 125.7
     - 61%
   * - 2, 2, 1, 1
     - 0.75
     - 42
     - 16 to 18
     - 124.6
     - 110.9
     - 32%
   * - 1, 1, 2, 1
     - 0.5
     - 42
     - 18 to 21
     - 175.0
     - 149.8
     - 79%
   * - 2, 1, 1, 1
     - 0.875
     - 42
     - 17
     - 135.6
     - 107.6
     - 31%
   * - 1, 1, 1, 2
     - 0.75
     - 42
     - 17 to 19
     - 143.5
     - 114.0
     - 39%
   * - 1, 2, 1, 1
     - 0.75
     - 42
     - 15
     - 122.6
     - 109.7
     - 30%

The evaluations count the widest candidate at each top and, for the kept arrangement, the
18 candidates simulated again on the drawing searched at the chosen candidate. An
arrangement at a top of 0.375 has fewer than 42, as some of its candidates clamp to the
same widths. The sites are those of the drawings that its candidates were drawn on.

signoff/pending lists bbs_ha0_1's four spec rows with their margins and the row
plan:sizing:bbs_ha0_1 for the bound that it misses.

The cross-check
---------------

tools/crosscheck.py runs in CI after signoff, on every drawn cell with a record. It fails a
record that is a starting point, a device whose width in the netlist of ``signoff extract``
is more than one grid step from the record, with the fingers of a folded device summed, a
device that the record does not describe, and a bench inverter whose widths differ from
the record's. It then runs the bench in a fresh ngspice session at each corner and fails a
worst delay that differs from the record by more than 5% or 2 ps, whichever is larger, or
that lies past the bound while the cell has no spec row in signoff/pending.

The extracted netlist names the inner node of a chain after the schematic, but it leaves the
inner nodes of a folded chain unnamed, as in bbs_ha0_1's CO stage. The cross-check therefore
matches a node that is named on one side only with any such node, and sums the fingers that
share a gate and their named ends.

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
       uses neither r nor s. On bbs_ha0_1's three level groups with twelve pairs the walk
       ends within its limit, which is 672, 801 and 1,188 evaluations with none, one and
       four arrangements passing. Four passing arrangements of equal sites each get the
       fine walk, an arrangement of more sites than the best passing gets none, a stated
       count at the walk's own count ends it complete and one under marks it, a projection
       one step past two hours on eight cores is cut and one at two hours is not, and the
       arrangement that folds the worst arc is walked first in both orders. The stage pass
       ends within 20 nm of each stage's need in both
       orders of two stages with unequal least levels, a stage whose least level meets
       takes it at once, the widest candidates are counted apart, a top under 1 scales the
       levels, the speed pass finds a faster level for a stage that loads the one before
       it, and a garbled top or level fails
   * - tests/test_reuse.py
     - A drawing holds at Act.a with the same Metal1 and poly and a subset of its
       contacts, a device one grid step wider is refused and goes to the search, columns
       do not move with the widths, the fewest-site drawing that holds is chosen in both
       orders, an arrangement's top is the highest level that wires, and the narrower
       cases of the width run are read and garbled ones refused
   * - ``make widths``, narrower cases
     - The recorded drawings of bbs_csc0_1 and bbs_ha0_1 at Act.a, at half the shorter
       chains and at three seeded sets, through drc, lvs and pex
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
       are summed, also where the extracted netlist leaves the inner nodes of a folded
       chain unnamed, with one such finger one grid step off passing and two failing, a
       device that the record lacks fails, a delay just past 2 ps and just
       past 5% fails in both directions, a delay past the bound fails unless listed, and a
       missing or garbled netlist and a starting record fail
   * - ``make crosscheck``
     - Every swept record against the cell as now drawn, in CI

Known limits
------------

The NMOS to PMOS split is that of the rows and is not searched, so the coarse search that
the second review's first case asks for covers r, s, the levels and the fingers but not the
split. tests/test_walk.py holds a delay model that meets only at another split as a listed
miss. The drawer finds no wiring for bbs_ha0_1 above level 0.875 in any arrangement. Both
stand in signoff/pending.
