The branch cells
================

This page describes how the tool turns a cell's Boolean function into branches and draws
them, how it writes the conventional peers that the branch cells are compared with, and
which cells of the plan it draws so far. The plan behind it is "Architecture of
the branch-based cell library", section "Cells of the first release". Section numbers of the
reference paper refer to "Design of a Branch-Based Carry-Select Adder IP Portable in 0.25 µm
Bulk and Silicon-On-Insulator CMOS Technologies".

Design
------

A cell is described in cells/NAME.yaml by its pins, its function, its style and its stages.
The function gives each output in terms of the inputs and is the source of the Verilog
model. Each stage gives one net, an output or an inner node, as a function of the inputs
and of earlier stages. bbs.logic derives the branches of every stage from that function
alone, and the schematic is written from the branches, so that signoff's logic check
compares two independent descriptions of the cell.

A branch-based stage gives each product of a sum of products its own chain of transistors
between the rail and the output, and no node is shared between two chains (Section 2 of the
reference paper). bbs.logic takes a minimal sum of products, first the fewest products and
then the fewest literals. The NMOS chains are the products of the function that pulls the
output low, and the PMOS chains are the products of the stage's function. A literal whose
transistor conducts on the other level takes its signal from an inverter inside the cell,
which the tool adds. Within a chain the literals follow the order of the pins, and the first
one sits nearest the output. bbs.logic then simulates the chains on every input vector and
refuses a cell whose chains do not give its function, or whose chains fight or float.

The carry boxes take the names of the generate and transmit signals of the plan.

.. list-table:: Pins of the carry box against Figure 3 of the reference paper
   :header-rows: 1
   :widths: 50 50

   * - Figure 3
     - Our pins
   * - C31, the carry of bits 0 to 3 with a carry-in of 1
     - T0
   * - C30, the carry of bits 0 to 3 with a carry-in of 0
     - G0
   * - CIN
     - CI
   * - C3 = C31·CIN + C30
     - Y = !(T0·CI + G0), the carry at low polarity

Cells
-----

.. list-table:: Chains of the cells, each from the output to the rail
   :header-rows: 1
   :widths: 16 18 33 33

   * - Cell
     - Stage
     - NMOS chains
     - PMOS chains
   * - bbs_inv_1
     - Y = !A
     - A
     - A
   * - bbs_csc0_1
     - Y = !(T0·CI + G0)
     - T0–CI, G0
     - T0–G0, CI–G0
   * - bbs_ha0_1
     - A_n = !A
     - A
     - A
   * -
     - B_n = !B
     - B
     - B
   * -
     - S = A⊕B
     - A–B, A_n–B_n
     - A_n–B, A–B_n
   * -
     - CO = A·B
     - A_n, B_n
     - A_n–B_n

bbs_csc0_1 has seven transistors in one stage, and bbs_ha0_1 sixteen in four. tb/figure3_tb.v
drives every input vector of C3 through the equation of Figure 3 and compares it with the
complement of Y from bbs_csc0_1's model, and checks bbs_ha0_1's model against A⊕B and A·B on
every vector. ``make figure3`` runs it under Icarus Verilog with the models' specify
delays, and ``make test`` runs that target.

bbs_ha0_1 is drawn in 20 sites at the widths of its sweep, which walked every arrangement and
found no candidate that meets its bounds (page "The sizing loop"). signoff/pending lists it. The section "The half adder" below gives
how its placement was found.

The conventional peers
----------------------

A cell of style conventional describes each stage as a static CMOS gate of the inputs and
earlier stages, written as the complement of an AND-OR expression of nets, such as
``!(A * B)`` for a NAND2 or ``!(nor + A * B)`` for an AOI21. bbs.logic builds the stage's
NMOS network from that expression, an AND as devices in series and an OR in parallel, with
the first term nearest the output, and the PMOS network as its dual. Devices in series with
nothing else joined between them form one chain, and a node that joins more than two
devices is named OUTPUT_p_N or OUTPUT_n_N and contacted like an output. A conventional
stage takes no inverted literal, so an inverter is a stage of its own. bbs.logic then
simulates the networks on every input vector, as it does the branch chains, and refuses a
cell whose stages do not give its function, with the cell's name.

.. list-table:: Networks of the conventional peers, each from the output towards the rail
   :header-rows: 1
   :widths: 18 22 30 30

   * - Cell
     - Stage
     - NMOS network
     - PMOS network
   * - bbs_csc0_conv_1
     - and_n = NAND2(CI, T0)
     - CI–T0
     - CI, T0
   * -
     - G0_n = INV(G0)
     - G0
     - G0
   * -
     - X = NAND2(and_n, G0_n)
     - and_n–G0_n
     - and_n, G0_n
   * - bbs_ha0_conv_1
     - and_n = NAND2(A, B)
     - A–B
     - A, B
   * -
     - CO = INV(and_n)
     - and_n
     - and_n
   * -
     - nor = NOR2(A, B)
     - A, B
     - A–B
   * -
     - S = AOI21(A, B, nor)
     - nor, A–B
     - nor to S_p_1, then A and B from S_p_1 to VDD

bbs_csc0_conv_1 has ten transistors in three stages and gives the carry at high polarity,
X = T0·CI + G0. bbs_ha0_conv_1 has sixteen in four. Its AOI21 puts the parallel A and B
devices at VDD and the nor device at the output, as the kit's sg13g2_xor2_1 does, so its
PMOS node S_p_1 joins three devices. Both are drawn by the same drawer as the branch cells,
from the netlist that the schematic view writes, and each cell's description gives the
placement that the drawer's search routes first (section "Drawing").

.. figure:: bbs_csc0_conv_1.png
   :alt: Layout of bbs_csc0_conv_1 on the bbs8t template

   The layout of bbs_csc0_conv_1, nine sites wide, at its starting widths. ``make cells``
   drew build/gds/bbs_csc0_conv_1.gds from its record, and tools/cell_picture.py rendered
   it as for bbs_csc0_1.

.. figure:: bbs_ha0_conv_1.png
   :alt: Layout of bbs_ha0_conv_1 on the bbs8t template

   The layout of bbs_ha0_conv_1, twelve sites wide, at its starting widths, drawn and
   rendered in the same way.

Drawing
-------

One drawer in bbs.layout draws every cell with transistors from its transistor netlist, the
same devices that the schematic view writes, each with its gate, source, drain, type and
finger width. bbs.placement gathers each row's devices into chains between the nets that
need a contact. Those are the rails, the ports, every gate net, every net of both rows, and
every net that joins other than two devices of one row. A node that joins three devices is
therefore contacted and wired like an output. Chains that share a net form a group, and a
row is the groups in some order, each group's chains in one of its shortest orders and
directions. Touching contacts of one net merge, and other neighbours keep an empty gate
slot between them. The PMOS row may shift against the NMOS row by up to two gate pitches.
Placements come in order of slots, then of joins whose contacts share no column in the two
rows, then of split columns, then of split columns near each other whose nets swap rows,
then of the summed span of the nets over the slots. The search takes a split column only
where its two devices leave room between their end caps for a poly to leave one of them.

Gates and contacts take alternate columns. A drawing is wired for one set of widths and
holds for every set in which no device is wider, so nothing that the wiring touches moves
with a width. Gate poly reaches the end caps of the widths that the drawing was wired for,
whatever the device's own width. Contacts fill each column from its anchored end at the
least pitch, as many as the column's own diffusion holds, under the Metal1 of the wired
widths, so a narrower column keeps a subset of them. Column positions do not follow the
widths either. A contact stands 0.285 µm from a gate, the room for a poly end cap facing a
contact's diffusion that is taller than the gate's device, and two gates beside a node
without a contact stand 0.43 µm apart, as the wider one's drain extension and Gat.d need.
The plan keeps the closer gaps of 0.255 and 0.31 µm for neighbours that are equal in every
candidate, but every width of the sizing loop reaches Act.a, where a contact's diffusion is
taller than its gate and two tapered gates differ, so no pair of neighbours qualifies and
the drawer always takes the wider gaps. Where both gates of a
column belong to one net, one poly runs through the band. Where they differ, the column is
split, and each gate keeps its own poly stub with its end cap. Each device's diffusion is
held to its rail's edge of the row, so a narrow device leaves room on the band side. A
placement may instead hold a row's diffusion to the band's edge, which the record's anchor
gives, but the search tries only the rail's edge so far. Contacts leave the template's free
Metal1 tracks on the band side of each row, one in the NMOS row and two in the PMOS row.

A record whose devices give a ``wired`` width is drawn on its placement and wiring at those
widths, and each device's diffusion at its own width. A device wider than its wired width is
refused for reuse, and the drawer searches a placement for it afresh.

The wiring grid covers the whole cell. Its columns are the slot centres, the points halfway
between them and the pin tracks, and its levels lie at the template's wiring pitch. Every node, segment, poly
contact and Via1 landing of the grid is an element with its own boxes on Metal1, GatPoly and
Cont. An element is free for a net while none of its boxes comes within the kit's spacing
of another net's boxes, no poly box comes within Gat.d of diffusion, and every box keeps
half its spacing from the cell's sides. bbs.wiring routes the nets by negotiated congestion,
takes the detours out with two passes of shortest paths around the others, fills any notch
or gap of a net that the grid leaves, grows a Metal1 piece under M1.d, and refuses a wiring
that still has a notch, a neck under the least width, or contacts under Cnt.b. Each pin
gets a Via1 landing on a pin track as part of its net's wiring. No Metal2 is drawn in a cell.

The search takes the 40 narrowest placements and adds up to two empty columns to each, in
at most eight ways for each count. It ranks all of them before it routes any, by sites,
then by skewed joins, split columns and near crossings, then by an estimate of the poly and
Metal1 that their nets must span, poly weighted three times Metal1. It routes them in that
order, across every count of empty columns, and keeps the first that wires, which has the
fewest sites of those that wire. A placement in which some terminal has no path on the
fixed shapes is refused before its conflict table is built, and at most six placements
are routed in all. An empty column goes where both rows break or at an end, or it splits a
contact column in two, with a copy of the contacts beside each gate, so that the join of
that net runs through the empty column and other nets pass it in poly. Joins of one net
in both rows with gates on every side come first. Each placement is routed in up to four
orders of the nets with up to 60 rounds each. Every limit is a count, in bbs.build.

Where the cell's description gives a placement, the search routes that placement first,
with its chains doubled for a stage of two fingers, and then its openings, the same
placement with up to two empty columns added in at most eight ways for each count, in order
of sites. Once one of them wires in N sites, the search routes only placements and openings
of fewer than N sites, within the same limit of six, and keeps the description's drawing
where none of them wires. Where neither the description nor any of its openings wires, the
full ranked search runs, so a description never caps a cell's wiring. A description's
placement that does not fit the devices fails with the cell's name. bbs_ha0_1 needs the
description. In a sweep on commit 2c7f1c0, which we stopped, the ranked search alone found no
wiring at the widest candidate of any of its 16 arrangements.

bbs_ha0_1's description is drawn as a static XOR is drawn by hand. The two NMOS chains of
S meet at one S contact, and the two PMOS chains likewise, with the columns of A_n and A
split. The inverters share rail contacts with the XOR's chains, and CO's two chains share
one. As written it does not wire, and each of its openings that wires splits the S
contact again with an empty column. We take the cause to be the S join in both rows between
two gate columns, which the other nets must cross and which leaves no room beside it for a
poly contact, but we did not trace it. It still wires in fewer sites than the description
before it, which gave each of the XOR's four chains its own output contact and spent 8 of
its 27 columns in each row on empty columns.

We chose it with ``tools/probe_drawer.py``. Its ``--start`` mode searches a cell at its
starting widths, ``--widest`` at the widest candidate of each arrangement, ``--levels``
also at the levels 0, 1/8 and so on to 7/8 where the widest does not wire, and
``--placement FILE`` takes the description's placement from a file. Both descriptions are
kept as tests/cases/probe/ha0_today.yaml and tests/cases/probe/ha0_dense.yaml. The probe ran
with the search of commit 37ec8af, first on its uncommitted tree and then on commit 5fdb24e,
four searches side by side. At the starting widths the description before wired as
written in 16 sites, and the new one wired with one empty column in 14. None of the other
orders of the same blocks that we probed at the starting widths wired in fewer than 15.

.. list-table:: The highest of the eight levels at which each arrangement wires, and its sites there
   :header-rows: 1
   :widths: 34 33 33

   * - Fingers of A_n, B_n, S, CO
     - Description before
     - Description now
   * - 1, 1, 1, 1
     - 0.75, 18 sites
     - 0.75, 15 sites
   * - 1, 1, 1, 2
     - 0.75, 22 sites
     - 0.75, 19 sites
   * - 1, 1, 2, 1
     - 0.375, 23 sites
     - 0.5, 21 sites
   * - 1, 2, 1, 1
     - 0.625, 17 sites
     - 0.75, 15 sites
   * - 2, 1, 1, 1
     - 0.625, 17 sites
     - 0.875, 17 sites
   * - 2, 2, 2, 2
     - 0.125, 31 sites
     - 0.375, 26 sites

No arrangement wired at its widest candidate under either description. The search refused
the description before and all its openings there for a terminal without a path, and
routed the new one and all its openings without a wiring. The other ten arrangements were
not probed, and the record of the sweep gives their tops. Wiring is not monotonic in the level. Of
the eight levels, the description before wired the arrangement with S in two fingers at
0.375 alone, and the new one wired A_n in two fingers at 0.875 but not at 0.5 or 0.625.

The sizing record keeps the placement and the wiring as
text, with the counts of placements that the search ranked, routed and refused and the rank
of the one that wired, or ``placement: description`` where the description's stood, and a
build draws the record as it stands. Where the record's wiring no longer fits its widths, the build wires the
recorded placement again, and where that fails it searches afresh. A width case starts from
the placement that its list gives, or else its base's, in the same way, and one whose
devices fold searches afresh.

.. figure:: bbs_csc0_1.png
   :alt: Layout of bbs_csc0_1 on the bbs8t template

   The layout of bbs_csc0_1, six sites wide, at its swept widths. ``make cells`` drew
   build/gds/bbs_csc0_1.gds from its record, and
   ``$PYTHON_EXE tools/cell_picture.py build/gds/bbs_csc0_1.gds bbs_csc0_1 doc/bbs_csc0_1.png``
   rendered it with the kit's layer properties and a legend of the layers. The grey lines
   are the pin tracks.

A device wider than its row folds with its whole chain, and each finger is a copy of the
chain at an equal share of every width. The record gives the finger count of each device,
and the schematic writes the copies as devices of their own.

Starting sizing
---------------

``.venv/bin/python -m bbs start NAME`` writes sizing/NAME.yaml from the start section of the cell's
description. Within each chain the width grows by the ratio r from the device nearest the
output to the device nearest the rail, from the top width given for NMOS and for PMOS. Every
width is snapped to the 5 nm grid and clamped to Act.a, and the record holds the clamped
value. A chain whose widest device passes its row's one-finger maximum folds. The record
says in its first line that it is a starting point and not swept. Its drawing is the
drawer's search, which starts from the description's placement and its openings where the
description gives one. The sizing loop replaces the record with a swept one, as the page
"The sizing loop" describes. The records of bbs_inv_1, bbs_csc0_1 and bbs_ha0_1 are swept,
and those of the two conventional peers are starting points until their sweep, which
signoff/pending lists.

A conventional cell's start section gives a unit width for NMOS and for PMOS instead. Each
device takes its unit width times the number of devices in series on the longest path from
the output to the rail through it, as a static gate is sized for equal drive, so a NAND2's
NMOS and a NOR2's PMOS take twice the unit.

.. list-table:: Starting points
   :header-rows: 1
   :widths: 20 10 20 20 30

   * - Cell
     - r
     - NMOS top
     - PMOS top
     - Reason
   * - bbs_csc0_1
     - 1.5
     - 0.58 µm
     - 0.88 µm
     - The widest top widths whose rail devices, at r = 1.5, stay in one finger
   * - bbs_ha0_1
     - 1.5, with s = 0.75
     - 0.44 µm
     - 0.66 µm
     - The widths of its sweep on the first whole-cell drawer, at which its
       description's placement wires
   * - bbs_csc0_conv_1 and bbs_ha0_conv_1
     - units
     - 0.37 µm
     - 0.56 µm
     - Two devices in series then take 0.74 µm of NMOS and 1.12 µm of PMOS, the widths of
       the kit's sg13g2_nand2_1 and sg13g2_nor2_1. At units of 0.44 and 0.66 µm the series
       devices reach their rows' maxima, and ``bbs start`` on the drawer code of commit
       73e727e wired neither cell within the library's limit of six routed placements,
       nor placements of our own that we gave it then

Area
----

.. list-table:: Area of the drawn cells against the kit's nearest cells
   :header-rows: 1
   :widths: 18 8 14 26 34

   * - Cell
     - Sites
     - Area
     - Nearest kit cell
     - Its area, from the kit's LEF
   * - bbs_inv_1
     - 3
     - 4.84 µm²
     - sg13g2_inv_1
     - 1.44 × 3.78 µm = 5.44 µm²
   * - bbs_csc0_1
     - 6
     - 9.68 µm²
     - sg13g2_a21oi_1
     - 2.40 × 3.78 µm = 9.07 µm²
   * -
     -
     -
     - sg13g2_a21o_1, whose delay sets the bound
     - 3.36 × 3.78 µm = 12.70 µm²
   * - bbs_ha0_1
     - 20
     - 32.26 µm²
     - sg13g2_xor2_1 with sg13g2_and2_1
     - (3.84 + 2.40) × 3.78 µm = 23.59 µm²
   * - bbs_csc0_conv_1
     - 9
     - 14.52 µm²
     - sg13g2_a21o_1
     - 3.36 × 3.78 µm = 12.70 µm²
   * - bbs_ha0_conv_1
     - 12
     - 19.35 µm²
     - sg13g2_xor2_1 with sg13g2_and2_1
     - (3.84 + 2.40) × 3.78 µm = 23.59 µm²

Our areas are the figures CELL.area_um2 of ``signoff run signoff/bbs.toml`` in the run of
``.ci/run`` on a fresh clone of commit ab7000b, with bbs_inv_1 and bbs_csc0_1 at their swept
widths. bbs_ha0_1's is from the same figure in the two-core run of ``.ci/run`` on a fresh
clone of commit 86bd81a, at the record of its sweep over every arrangement. At its starting record it took 16 sites, 25.80 µm², and
on the tree of commit 46f18ba 15 sites, 24.19 µm², before the gaps that hold for narrower
widths cost it one site. bbs_csc0_1
came down from the band drawer's seven sites to six. It is 7% larger than the kit's a21oi_1, which takes five
sites, and 24% smaller than its a21o_1. Its placement, which the sizing loop's search found
as cells/bbs_csc0_1.yaml gives it, takes nine slots and no split column. T0 sits over T0, CI over CI and
G0 over G0 in three gate columns, and the PMOS row's second G0 stands in a fourth column
over an empty NMOS slot. bbs_ha0_1 is 37% larger than the kit's two cells together, and 18%
slower than sg13g2_xor2_1 in the sizing bench of that run. Its placement is an opening of the
description's, with B_n and CO in two fingers.

The areas of the conventional peers are the same figures in the two-core run of ``.ci/run``
on a fresh clone of commit 73e727e, at their starting widths, and that run's goals give the
ratios that the library exists for. bbs_csc0_1 takes 0.667 of bbs_csc0_conv_1's area, six
sites against nine, and bbs_ha0_1 takes 1.667 times bbs_ha0_conv_1's, twenty sites against
twelve. The branch carry box holds seven devices in one stage against ten in three. The
branch half adder holds 22 devices, with B_n and CO in two fingers at its swept widths,
against sixteen. bbs_csc0_conv_1 is 14% larger than the kit's a21o_1, and bbs_ha0_conv_1
18% smaller than the kit's two cells together. The sweep of the conventional peers may
change their sites.

Every cell's pSD now reaches 0.14 µm past its VDD edge, for the corner that the page "The
bbs8t template" describes. pSD adds no device and no wire. ``make views`` on the tree of
commit 192b734, which made that change, wrote every committed view, the Liberty at tt and
ss and the bounds byte for byte as before, and ``signoff run signoff/bbs.toml`` on that
tree measured the same areas, so no figure on this page moved.

The half adder
--------------

The band drawer that came before routed only in the middle band, and probes of more than
60,000 of its placements found none of bbs_ha0_1 that wired. Every output net joins its NMOS
and PMOS contacts across the band, and in the band another net could pass such a join only
on a poly track beside no gate of another net.

The whole-cell drawer wires it once two empty columns split the joins of S and CO, so that
the other nets pass those joins in poly. Two more things were needed. The rows are ranked
so that a join's contacts share a column in both rows, and the start tops were then
narrower than bbs_csc0_1's, 0.35 µm for NMOS and 0.5 µm for PMOS, so that the rows left room
for the six signal nets. A search at the library's limits over the placements of bbs_ha0_1 runs for
hours, so we ran it from a script outside the tree, with the drawer's own code, four
placements, up to two empty columns in twelve ways each, one order of the nets and 80
rounds. It took 25 minutes on one core and found the placement in fifteen sites. That run
kept a lone copy of a split contact beside the CO join, which the deck refused under Act.d,
and the drawer now gives a split contact a copy only beside a gate. That placement, without
the copy, was the description until the denser one of the section "Drawing" replaced it.
The record's drawing is an opening of the denser description with B_n and CO folded, with
one empty column that splits its S contact and one at its left end.

.. figure:: bbs_ha0_1.png
   :alt: Layout of bbs_ha0_1 on the bbs8t template

   The layout of bbs_ha0_1, 20 sites wide, at its swept widths, with B_n and CO in two
   fingers. ``make cells`` drew
   build/gds/bbs_ha0_1.gds from its record, and tools/cell_picture.py rendered it as for
   bbs_csc0_1. An empty column with no diffusion splits the S contact, and another stands
   at the left end.

Earlier probes, with empty columns only at the breaks and ends of the rows, found no wiring
in eleven to fourteen sites at start tops of 0.3 and 0.45 µm, 0.4 and 0.6 µm, and 0.58 and
0.88 µm. At 0.58 and 0.88 µm a probe that also split joins, before the rows were ranked by
their joins, found none in the first six placements with up to two empty columns.

Probe of three planned cells
----------------------------

tools/probe_drawer.py draws cells of the plan that are not library cells yet, from
tests/cases/probe.yaml, under build/probe. It is a probe of the drawer and gates nothing.
The table gives the runs of ``tools/probe_drawer.py NAME`` with the library's counts on the
drawer code of commit a646811, one cell to a process, which the page "Run times" times.
The first whole-cell drawer, probed on the tree of commit 7cc8d72 with six placements and
one empty column at most, had found 10 sites for bbs_mux2_1, no wiring for bbs_csc1_1 and
13 sites for bbs_ha0_conv_1. bbs_ha0_conv_1 has since become a library cell and left the probe's list. The
probe listed its sixteen transistors at 0.5 and 0.75 µm, where the library draws it from
its stages at its starting widths.

.. list-table:: Probe of the drawer with the library's counts
   :header-rows: 1
   :widths: 22 12 22 44

   * - Cell
     - Devices
     - Result
     - Kit's nearest cell
   * - bbs_mux2_1
     - 12
     - 8 sites
     - sg13g2_mux2_1, ten sites of the kit's 0.48 µm at 3.78 µm height
   * - bbs_csc1_1
     - 14
     - 10 sites
     - none
   * - bbs_ha0_conv_1
     - 16
     - 12 sites
     - sg13g2_xor2_1 and sg13g2_and2_1, thirteen sites together

Verification
------------

.. list-table:: Checks of the branch cells and their peers
   :header-rows: 1
   :widths: 35 65

   * - Check
     - What it shows
   * - tests/test_logic.py
     - The chains of bbs_csc0_1 and bbs_ha0_1, minimal products in both orders of the
       terms, and a clear failure for an unknown pin, a garbled expression, a stage that
       disagrees with the function and chains that fight. The networks of both
       conventional peers on every input vector, the AOI21's node joining three devices,
       and a clear failure for a conventional stage that names an unknown net, stages
       that disagree with the function and a stage that is no static gate
   * - tests/test_sizing.py
     - The taper, the clamp to Act.a, the snap, folding one step past the row and the
       committed starting record. A conventional device's unit width times its series
       count, a series pair folding one step past its row, and a garbled conventional
       start
   * - tests/test_views.py
     - The copies of a folded conventional chain share the node that joins three devices
   * - tests/test_placement.py
     - The recorded placement reads back, a damaged placement is refused, and chains and
       contacted nets come from a netlist
   * - tests/test_wiring.py
     - Notches, gaps, necks, small Metal1 pieces and near contacts are found, and a
       recorded wiring draws or is refused
   * - tb/figure3_tb.v
     - Every vector of C3 and of the half adder against the models
   * - ``make widths``
     - drc, lvs, pex, lef and logic of bbs_csc0_1 with every device at Act.a, at its
       row's maximum, at a mix of both, and folded
   * - tests/test_search.py
     - Each described placement fits every arrangement of its cell's fingers. The
       conventional peers' descriptions do not fold where a stage with a series run takes
       two fingers, two listed misses under plan:drawer:folded_runs
   * - ``signoff run signoff/bbs.toml``
     - drc, abutment, lvs, pex, lef, original, logic and rebuilt on every drawn cell
