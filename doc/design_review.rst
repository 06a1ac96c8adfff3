Design review findings
======================

This page tracks what the reviews of our plan, "Architecture of the branch-based cell
library", found and where each fix stands. The first table carries the seventeen findings
of "Design review of the architecture" with the case that fails, its severity, the fix, the
test or run that covers it and its status, and the later tables carry the findings of its
later reviews. The last table holds four cases from a second review of the plan, each with
the rule that its part must keep.

Findings of the first review
----------------------------

The work is split into parts. The first part built the template, the rule table,
bbs_inv_1 and bbs_tap through layout and ``signoff run`` in CI, and issue 10 repaired the
drawing of narrow devices. Issue 3 adds the branch generator and bbs_csc0_1, and leaves
bbs_ha0_1 undrawn. Issue 4 characterises the drawn cells at tt and ss. Issue 6 adds the
bench, the bounds from the kit's cells, the sizing loop, the cross-check and two planted
faults, and sweeps bbs_inv_1 and bbs_csc0_1. Issue 16 draws every cell with transistors with
the whole-cell drawer, bbs_ha0_1 among them, and issue 17 sizes bbs_ha0_1 and brings the Liberty to the
kit's form. Each later part is filed as its own issue, and the 16-bit adders and the study
come after them without an issue yet.

.. list-table:: Parts of the work
   :header-rows: 1
   :widths: 15 85

   * - Part
     - Content
   * - First part
     - Template, rule table, bbs_inv_1 and bbs_tap through layout and ``signoff run`` in CI
   * - Issue 3
     - Branch generator with bbs_csc0_1 and bbs_ha0_1. bbs_csc0_1 is drawn and signed off
       in CI, and bbs_ha0_1 has its chains and model but no layout, as the page "The
       branch cells" explains
   * - Issue 4
     - Characterisation, with Liberty at tt and ss. bbs_inv_1, bbs_csc0_1 and bbs_tap are
       characterised and pass signoff's liberty and arcs checks in CI, and bbs_ha0_1 waits
       for its layout
   * - Issue 5, filed again as issue 18
     - Routing of ripple8 through OpenROAD, with signoff's routed check
   * - Issue 6
     - Sizing loop, bounds from the kit's cells, the cross-check and the first planted
       faults
   * - Issue 10
     - Repair of the drawing, so that every width from Act.a to the row maximum draws in
       one finger, done before issue 3
   * - Issue 16
     - The whole-cell drawer, with bbs_ha0_1 drawn
   * - Issue 17
     - bbs_ha0_1 sized, folded arrangements in the walk, conditional Liberty arcs and the
       characterisation in sessions
   * - Issue 44
     - Repair of the half adders' internal energy. An edge that moves S and CO is run
       with both loaded and shared between their tables, where each table had held the
       whole event
   * - Later
     - The 16-bit adders and the study

A status of "now" means that the fix is in the tree and that the check named for it runs
in CI. The table states what covers each finding. It does not record results, and the CI
run whose results show each check is named on the page "Run times". Section
numbers of the reference paper refer to "Design of a Branch-Based Carry-Select Adder IP
Portable in 0.25 µm Bulk and Silicon-On-Insulator CMOS Technologies".

.. list-table:: Findings of "Design review of the architecture"
   :header-rows: 1
   :widths: 4 26 10 22 16 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The loop extracted with its own Magic script, which left devices at
       ``pre_layout=1`` and tapless wells floating. A csc1-like cell then simulated 6 to
       32% slower than on the netlist of ``signoff extract``, so no record would meet the
       cross-check and no bound taken from kit netlists could be met.
     - Blocks the mission
     - The loop runs ``signoff extract`` for every candidate in its own run folder, so
       every netlist we simulate is of one kind.
     - The cross-check on a clean build in CI
     - Now. bbs.sweep extracts each candidate with ``signoff extract signoff/loop.toml``
       in its own folder, and tools/crosscheck.py runs in CI
   * - 2
     - NWell and pSD stopped at the side edges. A cell at a row end broke NW.c (0.105
       against 0.31 µm) and pSD.c, a one-site gap broke NW.b, and a one-site tap had no
       room for a contact.
     - Breaks a requirement
     - NWell extends 0.24 µm and pSD 0.075 µm past the side edges. A one-site gap closes
       by this overlap and bbs_tap fills wider gaps.
     - Signoff's drc, abutment and routed checks, and ripple8 routed with its four cells
       alone
     - Now. The template draws both extensions. Signoff's drc, with each cell between
       two bbs_tap, and its abutment check, over every pair and flip, run on the four
       central cells in CI. ``make block`` routes ripple8 with taps in every gap of two
       sites or more and one-site gaps left open, and signoff's routed check passes the
       kit's DRC deck and LVS on it (page "Blocks")
   * - 3
     - The views were written straight into the committed folders, so signoff's rebuilt
       check had no fresh build to compare them with.
     - Breaks a requirement
     - Builds go under build/, ``make views`` copies them into the committed folders, and
       the rebuilt check compares the two.
     - Signoff's rebuilt check in CI
     - Now
   * - 4
     - The branch adder took C15 from a bbs_csc0_1, so its carry-out came out inverted.
       With A = 0xFFFF and B = 0x0001 the carry-out was 0.
     - Costs a rework
     - The carry-out passes through a bbs_inv_1, which the adder's figures count.
     - tb/adder16_tb.v, which includes that vector
     - Later, with the 16-bit adders
   * - 5
     - bbs_inv_1 was sized in a bench that it drove and loaded itself, where its delay
       hardly depends on its size. No inverter smaller than the kit's met the bound, and
       any resize would make every other record stale.
     - Breaks a requirement
     - bbs_inv_1 is sized first in a bench built from sg13g2_inv_1 and then frozen as the
       bench inverter. Every record holds its widths.
     - The run that sets the bounds, and the cross-check of the bench inverter
     - Now. bbs_inv_1 is swept in the bench built from sg13g2_inv_1 against the kit's
       inverter there, every other record holds its widths as the bench inverter, and the
       cross-check compares them
   * - 6
     - Widths are vertical, so one site count holds 1,000 to 2,700 candidates, and a cap
       of 120 saw only the first few percent. The choice depended on the order of
       enumeration, and a miss had no defined record.
     - Breaks a requirement
     - The widest candidate settles feasibility, bisection finds the least widths for each
       r and s, and at most 200 candidates are evaluated. A cell that reaches the limit or
       has no feasible size is recorded as ``misses_bound`` and listed. Cases 1 and 4 of
       the second review amend this fix.
     - tests/test_walk.py in both orders of enumeration
     - Now. The walk, the limit and the marks are built (page "The sizing loop"), and
       tests/test_walk.py passes in both orders. The walk tries the arrangements of one
       and two fingers a stage in order of site count, and the same file shows it folding
       where one finger cannot meet a bound and keeping one finger where it can
   * - 7
     - The sweep included r = 1.0, which is the fastest once the rail device reaches the
       row limit. Reversing a chain without taper changes nothing, so the planted taper
       fault would not be caught and CI would fail.
     - Breaks a requirement
     - The sweep starts at r = 1.25, since the sizing procedure of Section 4.2 of the
       reference paper tapers, and the patch reverses a named chain of two devices.
     - The fault entry taper_reversed, and a test that its widths differ
     - Now
   * - 8
     - Scaling by s = 0.5 gave widths of 0.075 µm, below Act.a and the model's least
       width, and the loop never ran DRC.
     - Costs a rework
     - Widths are clamped to Act.a and snapped to the 5 nm grid. The selected candidate
       must pass the kit's DRC deck before its record is written.
     - A sizing unit test, and signoff's drc
     - In part now. Every width from Act.a to the row maximum draws in one finger, and
       signoff's drc, lvs, pex, lef and logic run in CI on bbs_inv_1 and bbs_csc0_1 drawn
       at the edges of their rows (signoff/widths.toml). The starting sizing clamps every
       width to Act.a after the taper and snaps it to the grid, and tests/test_sizing.py
       checks it. The sizing loop clamps and snaps in the same way, and its chosen
       candidate passes the kit's DRC deck before the record is written.
   * - 9
     - Characterisation at three corners, four flow runs and a 200-vector ngspice power run
       took CI to 78 minutes at the least, against a limit of 60 minutes on two cores.
     - Breaks a requirement
     - CI routes one block and characterises tt and ss. The adder study and its power
       transients run only from ``make study``.
     - The step times of the CI run, on the page "Run times"
     - In part now. That page gives the measured step times of the latest CI run that it
       names. The finding is covered in full once every CI step exists.
   * - 10
     - In one finger the branch half adder misses its bound by about 10% at tt (123.8
       against 113.0 ps for S), while the conventional half adder, which has the kit's
       topology, meets it.
     - Costs a rework
     - bbs_ha0_1 is planned to fold, expected to come out larger, and listed as the
       expected miss. The one-finger bench of every function is recorded with the bounds.
     - The sizing run and the cell's row in signoff/pending
     - Now. The sizing loop walked bbs_ha0_1 over one finger and three folded
       arrangements and recorded it as ``misses_bound``, by 53% on S and on CO at tt (page
       "The sizing loop"), and signoff/pending lists its four spec rows
   * - 11
     - The tolerances of the second method were tighter than the two methods differ. A
       side state other than the Liberty arc's moves one CS-C1 stage by up to 115 ps, and
       activity from a zero-delay simulation missed 20% of the toggles.
     - Costs a rework
     - The path is simulated again with each arc's Liberty side state, within 10%. The
       power comparison takes activity from a timed simulation of one 4-bit group over 20
       vectors, within 30%.
     - tests/test_block.py for the path, the study's comparison tests for power
     - In part. OpenSTA's worst path of each half of the routed library block, ripple8 in
       each style, and the same cells in ngspice agree within 10% at tt and ss (page
       "Blocks"). The side state of each cell is the
       slowest group, at the middle of the index, that moves the path's input its way,
       as a non-unate arc's default may come from a group that moves it the other way.
       The power comparison comes with the study
   * - 12
     - The kit's PDN ring needs a core of about 100 µm. ripple8, with about 440 µm² of
       cells, fails at floorplan, and the adders would sit at 4 to 16% utilisation with
       long port wires.
     - Costs a rework
     - We use our own PDN of Metal1 followpins strapped by Metal2 and Metal3, without a
       ring. Both adders are placed at one stated utilisation, and the share of the port
       wires is reported apart.
     - The ripple8 run and the study runs
     - In part. ripple8 is placed at the utilisation that bbs.flow states, with our own
       grid and no ring (page "Blocks"). The adders and the share of the port wires come
       with the study
   * - 13
     - With 0.28 µm rails, a Via1 pad on track 1 or 7 lies 0.175 µm from the rail, closer
       than M1.b allows.
     - Costs a rework
     - Rails are 0.26 µm wide.
     - tests/test_template.py, and routed DRC
     - Now. The test checks that a Via1 landing on track 1 or 7 keeps M1.b from the rail
       and that a 0.28 µm rail would not, and the kit's DRC deck passes on the routed
       ripple8 in signoff's routed check (page "Blocks")
   * - 14
     - bbs_ha0_1 and bbs_ha0_conv_1 share function and pins, so repair could put one style
       in place of the other inside an adder.
     - Costs a rework
     - The other style is DONT_USE in each adder, and the report counts cells by master.
     - The master counts of each half of the library block, in tests/test_flow.py
     - In part. The library block holds ripple8 in both styles in one die, where the
       flow's one list of cells it may not use would bar one half's cells from the other.
       The resizer does not run (plan:flow:repair), and bbs.flow counts the routed
       netlist's cells by master in each half and fails where a half holds the other
       style's cells or its counts differ from the netlist's. The study's counts come
       with the 16-bit adders
   * - 15
     - The cross-check test set the delay 6% off. For a 29 ps inverter that is 1.7 ps,
       inside the 2 ps floor, so the cross-check would accept it and the test would fail
       for the wrong reason.
     - Costs a rework
     - The test's case sits just past the larger of 5% and 2 ps.
     - tests/test_crosscheck.py
     - Now
   * - 16
     - A folded device extracts as one device per finger, so a one-to-one match would fail
       a correct folded cell.
     - Costs a rework
     - The cross-check sums the fingers of each chain and position.
     - tests/test_crosscheck.py
     - In part now. The sizing record gives every device's finger count, a folded chain is
       drawn and written as one copy per finger, and bbs_csc0_1 with a folded chain
       passes lvs in ``make widths``. The cross-check sums fingers by their nets, and
       tests/test_crosscheck.py covers a folded chain.
   * - 17
     - A tap whose substrate tie sits under the VSS rail, as in the kit's cells, carries
       pSD across the rail and pushes the next row's NMOS gates 0.48 µm from the edge.
     - Costs a rework
     - bbs_tap keeps its ties inside its own rows.
     - Signoff's abutment check
     - Now. bbs_tap keeps its ties inside its own rows, and the abutment check runs every
       pair and flip with bbs_inv_1 in CI.

Findings of the review of the whole-cell drawing
------------------------------------------------

"Design review of the architecture" adds findings 18 to 22 in its section "Review of the
whole-cell drawing". Issue 16 builds the drawer that they concern.

.. list-table:: Findings of the review of the whole-cell drawing
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - 18
     - A poly track under another net's gate leaves room for a narrower device only, so
       the widest candidate of a sweep may not wire in the recorded placement
     - blocks the mission
     - Every candidate is drawn afresh and its sites read from its outline. The selector
       keeps the fewest sites, then the least width, then the least delay
     - In the tree, with tests/test_selector.py in both orders. The three swept records
       come from runs with the whole-cell drawer, each candidate wired on its cell's given
       placement, where most candidates found no wiring
   * - 19
     - Per-state Liberty tables of the wide carry boxes take about an hour a corner
     - breaks a requirement
     - One table for each group of side states
     - In part. The groups, their conditions and the envelope are in the tree (page
       "Characterisation"), with the groups of bbs_csc0_1 reasoned from its chains in
       tests/cases/liberty/csc0_groups.yaml. Our rule for a group, the devices that
       conduct and reach the output without passing a rail, leaves each of the 43 side
       states of G2 in a CS-C2 stage in a group of its own, not in 3. tests/test_liberty.py
       holds that as a listed miss, and the rule stays on the pending list until CS-C2 is
       drawn
   * - 20
     - The band drawer knew only chains, so a conventional AOI21 could not be drawn
     - breaks a requirement
     - The drawer takes a transistor netlist, and a node joining three devices is
       contacted and wired like an output
     - Now. bbs.logic writes a conventional stage's series-parallel networks, and
       bbs_ha0_conv_1's AOI21 has the PMOS node S_p_1 joining three devices. Both
       conventional peers pass signoff lvs and the rest of the drawn checks. Their
       cross-check waits for their sweep
   * - 21
     - A split column's two gate contacts need more room than the band gives
     - costs a rework
     - The search takes a split column only where its two devices leave room between
       their stubs, as bbs.layout derives from the rule table
     - In part. The search takes a split column only within that room. The width case
       bbs_csc0_split puts both devices of the recorded split column at their row maxima,
       but that placement does not wire at those widths, so the drawer searches afresh
       and its drawing splits other columns. The case stays on the pending list
   * - 22
     - The tie cell has no function that chains describe
     - costs a rework
     - The tie cell is drawn from its device list
     - Not built, bbs_tie stays on the pending list

Findings of the review of the drawings that serve the sizing loop
-----------------------------------------------------------------

"Design review of the architecture" adds findings 23 to 28 in its section "Review of the
drawings that serve the sizing loop". Issue 22 builds the repair that they concern.

.. list-table:: Findings of the review of the drawings that serve the sizing loop
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - 23
     - Gate poly and contacts follow the width, so a wiring found at the widest is left
       open or too near at a narrower width
     - blocks the mission
     - Gate poly reaches the wired widths' end caps, and contacts fill each column from its
       anchored end at the least pitch under the wired widths' Metal1
     - In the tree. tests/test_reuse.py draws bbs_inv_1 at Act.a on its drawing with the
       same Metal1 and poly and a subset of its contacts. The width run draws the recorded
       drawings of bbs_csc0_1 and bbs_ha0_1 at Act.a, at half the shorter chains and at
       three seeded sets through drc, lvs and pex
   * - 24
     - A narrower device can need a wider gap, as its end cap then faces a taller
       contact's diffusion
     - blocks the mission
     - Gaps of 0.285 µm from a gate to a contact and 0.43 µm between uncontacted gates,
       whatever the widths
     - In the tree. tests/test_reuse.py holds the columns of bbs_inv_1 at its widths and
       at Act.a equal, and the width run's narrower cases pass drc
   * - 25
     - Bisecting every stage level for every pair needs 400 to 780 evaluations for the
       conventional boxes
     - breaks a requirement
     - The pairs are walked on one shared level, then one pass lowers each stage's level
       for the best pair, and the widest candidates are counted apart
     - In the tree, with tests/test_walk.py on three levels and twelve pairs, the stage
       pass in both orders and a stage at its clamp. The conventional peers are not drawn
       yet
   * - 26
     - A drawing searched at the widest alone gives every candidate its site count
     - costs a rework
     - The loop also searches at the chosen candidate and one level between and draws
       each candidate on the fewest-site drawing at or above its widths
     - In the tree, with tests/test_reuse.py on the choice of drawing in both orders.
       bbs_csc0_1's record was drawn on the drawing searched between its choice and the
       top. bbs_ha0_1's record was drawn on its arrangement's top, as its choice lies there
   * - 27
     - The sweep budget left out the bench time of wide cells and the arrangements
     - costs a rework
     - A cell's budget is its arrangements times its searches plus its evaluations times
       its bench time, and the search is measured on three cells
     - In part. The page "Run times" gives the search times of the three cells, two of
       which miss the two minutes, and the page "The sizing loop" the sweeps' times. A
       search at bbs_ha0_1's widest candidate ran for more than 18 minutes, so its sweep
       did not run to its end
   * - 28
     - The half adder's miss was called the circuit's after six arrangements at one level
     - minor
     - The sweep with a level per stage settles it
     - In part. bbs_ha0_1's sweep with a level per stage, on commit 5fdb24e, walked all 16
       arrangements, and its fastest candidate is 18% over on S at tt. The drawer wires no
       arrangement above level 0.875, where the delay was still falling, so the sweep does
       not tell whether wider widths would meet the bound. The record is on the pending
       list

Findings of the review of the pSD corner and the search
-------------------------------------------------------

"Design review of the architecture" adds findings 29 to 33 in its section "Review of the
pSD corner and the search that stops at its first wiring". Issue 28 builds the repair that
they concern.

.. list-table:: Findings of the review of the pSD corner and the search
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - 29
     - Two cells that meet at one corner across a VDD rail, with a tap or an empty site
       in both other places, leave a pSD neck of 0.212 µm, under pSD.a
     - blocks the mission
     - pSD reaches 0.14 µm past the VDD edge, so the inner corners lie 0.318 µm apart
     - In the tree. ``make arrangement`` runs the kit's DRC on every row cell, the tap and
       an empty site on the diagonal at both rails and in both orders, with a planted
       fault that takes pSD back to 0.075 µm. ripple8's routed check passes, and
       tests/test_template.py holds the extension at pSD.a and one step past it
   * - 30
     - A pSD band in the tap would need pSD.d1, which the rule table lacked
     - costs a rework
     - The tap gets no band, and pSD.d1 joins the rule table for the space from a flipped
       neighbour's pSD to the tap's NWell tie
     - In the tree. bbs.template refuses a rule table under which that pSD comes nearer
       the tie than pSD.d1 or its contacts than Cnt.g1, and tests/test_template.py has a
       case at each limit and one step past it. The rule-table test reads pSD.d1 from the
       kit's deck again
   * - 31
     - Where nothing wires, as at bbs_ha0_1's widest candidate, stopping at the first
       wiring never helps, and each of 680 placements took about 1.6 s to build and fail
     - blocks the mission
     - A placement with a terminal that has no path on the fixed shapes is refused before
       its conflict table is built, grids share what their counts of columns and levels
       fix, and a search routes at most six placements in all
     - In the tree. tests/test_search.py refuses a terminal without a path with the
       conflict table patched to fail, holds the refusal equal to the first round's own
       failure, and fails a search one placement past its limit. An opening shares only
       that part of its placement's grid, as an empty column moves the shapes beside it.
       The page "Run times" gives the 16 searches at bbs_ha0_1's widest candidates, each
       ended without a wiring within 100 s. Within six routed placements the search found
       no wiring for bbs_ha0_1 at any level of the first three arrangements of its sweep
       either, so the search now routes the description's placement first, as the page
       "The branch cells" gives, and tests/test_search.py covers it in both orders
   * - 32
     - An order by wiring length alone drops the present order of skewed joins, split
       columns and crossings
     - costs a rework
     - The estimate of wiring breaks ties after the present order, and the record gives
       the rank of the placement that wired
     - In the tree. tests/test_search.py ranks a crossed placement of lower estimate after
       one without the crossing, and keeps the lower estimate between equals, both in
       both orders. bbs_csc1_1 wires at rank 2 in the probe on the page "Run times"
   * - 33
     - Stopping level by level can keep a wider cell, as a shifted placement of 11 sites
       wires before an opening of 9 is routed
     - breaks a requirement
     - The sites of every placement and opening are known before routing, and all are
       routed in order of sites, then order, then estimate
     - In the tree. tests/test_search.py ranks the openings of the xor case before its
       placement shifted by two gate pitches, in both input orders, and keeps an opening
       narrower than the shifted placement. In the probe that the page "Run times" gives,
       the width case bbs_csc0_most, searched afresh, wires in 7 sites, where the search
       before kept 8

Findings of the review of the described placements and the walk's limit
------------------------------------------------------------------------

"Design review of the architecture" adds findings 34 to 37 in its section "Review of the
described placements, the walk's limit and the CI budget". Issue 38 builds the repair that
34 and 35 concern. Findings 36 and 37 concern the characterisation of the carry boxes and
the two-core CI budget, and later work covers them.

.. list-table:: Findings of the review of the described placements and the walk's limit
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - 34
     - A described placement caps the wiring, since an opening of the description never
       has fewer sites than it, so bbs_ha0_1 with S in two fingers wired at no level
     - breaks a requirement
     - The description and its openings are routed first, in order of sites, then only
       placements of fewer sites, and the full ranked search where none of them wires.
       The record names which wired
     - In the tree. tests/test_search.py opens a description that wires only with one
       empty column, runs the ranked search past a description that never wires, keeps
       a smaller ranked placement over a description that wires at once, and routes the
       openings in order of sites. With its openings, bbs_ha0_1's description wires S in
       two fingers up to level 0.5, as the page "The branch cells" gives
   * - 35
     - The walk's fixed limit of 200 paid for five arrangements that miss, not for
       sixteen, and the cut fell on the folded arrangements without a mark
     - breaks a requirement
     - Every arrangement gets its coarse walk, and the fine walk only where it can still
       beat the fewest passing sites. Until one meets, the arrangements that fold the worst
       arc come first. A stated count cuts only past two hours on eight cores, and any
       arrangement stopped short marks the record
     - In the tree. tests/test_walk.py gives the limit of 16 arrangements of three groups
       with none, one and four passing as 672, 801 and 1,188, walks four passing
       arrangements at a stated count equal to their own and one under it, orders two
       arrangements by the folds of the worst arc in both orders, and cuts the projection
       at two hours and one step past it. The review's 796 and 1,168 came from about 165
       evaluations for a passing arrangement, where the count that bounds the fine walk
       gives 170. bbs_ha0_1's sweep on commit 5fdb24e walked all 16 arrangements in 635
       evaluations past the widest candidates, with none left out, as the page "The sizing
       loop" gives
   * - 36
     - Characterisation grows with the conditional tables, about 83 to 163 CPU-minutes for
       the two carry boxes alone at today's cost per table
     - breaks a requirement
     - The cost of one table is measured on bbs_csc1_1 when it is drawn and projected for
       fourteen cells, and cut by measured means that keep every table and corner
     - Not built. Covered by later work, the issue that draws bbs_csc1_1, and on the
       pending list until then
   * - 37
     - CPU time hides the serial work of a two-core run, and three measured steps had no
       line in the budget
     - breaks a requirement
     - CI is timed held to two CPUs and kept under 50 minutes, every step has a line with
       how it grows, and the corner case is drawn once per distinct edge profile
     - In part. The page "Run times" gives a two-core run of an earlier tree. Every later
       landing that adds cells times it again, and the corner case by edge profile is
       not built. Both are on the pending list

Cases of the second review
--------------------------

A second review read the plan again and found four cases in which the plan as written goes
wrong. They come from reading the plan alone, and nothing was simulated for them. None of
the parts they concern exists yet, so each case is not built yet and stands on the
project's pending list.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 32 38 12 14

   * - No.
     - Case
     - Rule that the part keeps
     - Part
     - Status
   * - 1
     - The walk rejects a site count on its widest candidate, which need not be the
       fastest. A wide gate slows the fixed bench inverter that drives it, and a lighter
       output node with s = 0.5 may be faster.
     - A site count is rejected only when a coarse search over r, s, total width and the
       NMOS/PMOS split finds no passing candidate. Bisection runs only between a failing
       and a passing point. tests/test_walk.py includes a delay model with an interior
       minimum.
     - Issue 6
     - In part. Bisection runs only between a failing and a passing candidate, and an
       arrangement is left only when no pair of r and s meets the bound at levels 1, 0.75
       and 0.5, nor in one pass that tries each stage group at the other coarse levels
       from the fastest candidate.
       tests/test_walk.py covers a delay model with an interior minimum. The NMOS/PMOS
       split is not searched, tests/test_walk.py holds a delay model that meets only at
       another split as a listed miss, and the case stays on the pending list
   * - 2
     - The energy drawn when an input switches and no output does is never characterised,
       which favours the conventional adder. In bbs_csc0_conv_1 with G0 = T0 = 1, a toggle
       of CI swings NAND2(T0, CI) from rail to rail while X stays at 1.
     - The characteriser also measures input transitions that leave every output
       unchanged, for each side state, and writes them as input-pin internal_power. The
       study runs its transient power comparison on the same 4-bit group in both styles
       and reports both errors.
     - Issue 4 and the study
     - The characteriser part is in the tree, and signoff's arcs check compares it. The
       study's comparison is not built yet and stays on the pending list
   * - 3
     - After sizing, no check compares a cell's delay with its bound again. A record at
       49.8 ps against a bound of 50.0 ps can drift to 51.7 ps and still lie within the
       cross-check's 5% or 2 ps.
     - The cross-check also fails when the fresh worst delay exceeds the bound at tt or
       ss, with no tolerance, unless the cell is listed in signoff/pending.
     - Issue 6
     - Now, in tools/crosscheck.py, where the listing is a spec row of the cell
   * - 4
     - A cell that reaches the limit of 200 candidates loses its passing candidate and is
       marked ``misses_bound``. Twelve pairs of r and s, about eight bisection steps and
       two top widths come to about 192 runs for one stage and 384 for two.
     - At the limit the loop keeps the smallest passing candidate and marks it
       ``search_incomplete``. The mark ``misses_bound`` is used only when no candidate
       meets the bound. The limit is set from the number of independent widths, and the
       sweep's time budget follows from it.
     - Issue 6
     - Now. The loop marks the record ``search_incomplete`` wherever an arrangement stops
       short and keeps the smallest passing candidate, or the fastest where none passed,
       with the arrangements left out and what stopped each. The limit follows from the
       cell's arrangements, pairs and level groups, as finding 35 gives, and
       tests/test_walk.py covers a walk at a stated count and one under it
