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
0.5, 0.75 or 1.0. Every width is snapped to the 5 nm grid and clamped to Act.a after
tapering and scaling. The top widths of the two kinds move together as one level between
0 and 1, where level 1 puts the rail device of each critical chain at its row's one-finger
maximum. The split between NMOS and PMOS is therefore that of the rows.

Each candidate is drawn with the library's code under build/loop/CELL/candidateN, with the
placement of the cell's record, and extracted with ``signoff extract signoff/loop.toml CELL
-D candidate=FOLDER -D cell=CELL`` into its own folder. The bench then runs on that netlist
at both corners. The candidates of one step run side by side, one worker each.

The walk
--------

1. Each pair of r and s is tried at level 1, then those that fail at level 0.75, then
   those that still fail at level 0.5. A cell for which no pair meets the bound at any of
   these levels is marked ``misses_bound``. The coarse levels find a passing candidate
   where the delay has its minimum inside the range, as with a wide gate that slows the
   bench inverter driving it.
2. Each pair that met the bound is tried at the level where its smaller top width reaches
   Act.a.
3. Where that least level fails, the walk bisects the level between the failing and the
   passing candidate until the step is under one grid step of the top width.
4. Each candidate is drawn afresh by the drawer's search, and its sites are read from its
   outline. Of every candidate that meets the bound, the fewest sites win, then the least
   total width, then the least worst delay. The record holds the chosen candidate's own
   placement and wiring. No sweep has run with the whole-cell drawer yet, so both
   committed records keep the widths of the band drawer's sweeps.

Candidates with the same widths are evaluated once. A cell evaluates at most 200
candidates. When the limit cuts the walk short, the smallest passing candidate is kept and
marked ``search_incomplete``. When no candidate meets the bound, the fastest is kept and
marked ``misses_bound``. The chosen candidate is drawn once more and must pass the kit's
DRC deck through ``signoff run signoff/loop.toml --only drc`` before its record is written.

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
   * - ratio, scale
     - r and s of the chosen candidate
   * - bench_inverter
     - The bench inverter's name and its NMOS and PMOS widths in µm
   * - bound_ps, worst_ps
     - The bound and the chosen candidate's worst delay at each corner
   * - evaluations
     - Candidates evaluated
   * - sites, gds_sha256
     - The site count, and the hash of the GDS that the sweep's figures came from
   * - devices
     - Every device with its stage, chain, position, gate, fingers and width
   * - placement, wiring, searched
     - The chosen candidate's rows with their anchor, each net's wiring elements, and the
       placements that the drawer's search routed. ``bbs place NAME`` searches them again
       at the record's widths and keeps every other field, and the first line then says
       so.

Results
-------

Both records come from runs of ``python3 -m bbs size`` on this machine, on the tree of the
commit that holds them, each with six workers on six of the eight cores.

.. list-table:: Swept cells
   :header-rows: 1
   :widths: 14 16 24 14 14 10 8

   * - Cell
     - r, s
     - Widths (µm)
     - Worst, tt (ps)
     - Worst, ss (ps)
     - Runs
     - Time
   * - bbs_inv_1
     - 1.25, 0.5, the first pair, as every pair gives the same widths
     - NMOS 0.785, PMOS 1.175
     - 30.4 of 30.8
     - 46.2 of 46.3
     - 10
     - 44 s
   * - bbs_csc0_1
     - 1.5, 1.0
     - NMOS 0.36 and 0.54, PMOS 0.54 and 0.81
     - 108.8 of 108.9
     - 168.1 of 169.8
     - 82
     - 153 s

bbs_inv_1 came out 5 to 6% wider than sg13g2_inv_1, whose widths missed the bound by 1%
(page "Delay bounds"). bbs_csc0_1 came out with 38% less total
width than its starting taper, in the same seven sites, as widths are vertical. Both sit
just under their bounds, as the walk looks for the least width that meets them.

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
       fastest candidate, and widths are clamped and snapped
   * - tests/test_crosscheck.py
     - A width one grid step off passes and two steps off fail, a folded device's fingers
       are summed, a device that the record lacks fails, a delay just past 2 ps and just
       past 5% fails in both directions, a delay past the bound fails unless listed, and a
       missing or garbled netlist and a starting record fail
   * - ``make crosscheck``
     - Every swept record against the cell as now drawn, in CI

Known limits
------------

The walk tries one finger only. A cell that no one-finger candidate lets meet its bound is
recorded as ``misses_bound``, and folded arrangements in order of site count are not walked
yet. The NMOS to PMOS split is that of the rows and is not searched, so the coarse search
that the second review's first case asks for covers r, s and the level but not the split.
Both stand in signoff/pending.
