The branch cells
================

This page describes how the tool turns a cell's Boolean function into branches and draws
them, and which cells of the plan it draws so far. The plan behind it is "Architecture of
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
every vector. ``make figure3`` runs it under Icarus Verilog, and ``make test`` runs that
target.

bbs_ha0_1 is not drawn yet. Its chains and its model exist, but no placement of its sixteen
transistors that the tool has tried wires in the middle band, so the cell has no layout,
schematic or abstract in the library, and signoff/pending lists it. The section "Where the
band runs out" below gives the reason.

Drawing
-------

A drawn branch cell is one row of NMOS and one row of PMOS on the bbs8t template, which the
page "The bbs8t template" describes. Each stage's chains in a row form one diffusion strip
in which rail and output contacts alternate, and each chain faces its output end to an
output contact. Two strips side by side share a rail contact where both end on one. Gates
and contacts take alternate columns, a gate two columns from the next, which is the
contacted gate pitch of 0.51 µm between any two gates. A column with a gate in both rows is
one poly line of one net. A node inside a chain may stretch over further columns, so that
the gates of the two rows can meet.

All wiring of a cell lies in Metal1 and poly, in the middle band and next to it. The band
holds one level of pads, where a contact joins poly to Metal1, and two poly tracks, one
Gat.d above the NMOS row and one Gat.d below the PMOS row. A gate in one row reaches only
the track on its side, so the other track may pass over it. Metal1 has one level below the
pads and two above them in the taller PMOS row, each M1.b from the next. Contacts of a row
stay clear of those levels, and an output contact keeps its Metal1 M1.b from the rail. A pad
moves off its gate by a little, away from a wire beside it, and two neighbouring pads never
lean towards each other. Pins are the Metal1 of the input and output nets, and each holds
a Via1 landing where a pin track crosses the centre line of a site.

To find a placement, the tool takes the stages in every order and each stage's chains in
every order and with either contact first, lays the two rows on common columns, and wires
the nets by negotiated congestion. It keeps the narrowest placement that wires,
then the one with the least stretched diffusion. Every search limit is a count, and
bbs.build names them. The search runs once, from ``python3 -m bbs start NAME``, and the
sizing record keeps the placement as text. A build reads the placement back, checks it
against the derived chains, and wires it again, which takes about a second.

.. figure:: bbs_csc0_1.png
   :alt: Layout of bbs_csc0_1 on the bbs8t template

   The layout of bbs_csc0_1, seven sites wide. ``python3 -m bbs cells --out build`` drew
   build/gds/bbs_csc0_1.gds on the current tree, and
   ``$PYTHON_EXE tools/cell_picture.py build/gds/bbs_csc0_1.gds bbs_csc0_1 doc/bbs_csc0_1.png``
   rendered it as for the pictures on the page "The bbs8t template".

A device wider than its row folds with its whole chain, and each finger is a copy of the
chain at an equal share of every width. The record gives the finger count of each device,
and the schematic writes the copies as devices of their own.

Starting sizing
---------------

``python3 -m bbs start NAME`` writes sizing/NAME.yaml from the start section of the cell's
description. Within each chain the width grows by the ratio r from the device nearest the
output to the device nearest the rail, from the top width given for NMOS and for PMOS. Every
width is snapped to the 5 nm grid and clamped to Act.a, and the record holds the clamped
value. A chain whose widest device passes its row's one-finger maximum folds. The record
says in its first line that it is a starting point and not swept. The sizing loop starts
from this record's placement and replaces the record with a swept one, as the page "The
sizing loop" describes. bbs_csc0_1's committed record is swept.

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
     - 7
     - 11.29 µm²
     - sg13g2_a21oi_1
     - 2.40 × 3.78 µm = 9.07 µm²
   * -
     -
     -
     - sg13g2_a21o_1, whose delay sets the bound
     - 3.36 × 3.78 µm = 12.70 µm²

Our areas are the figures CELL.area_um2 of ``signoff run signoff/bbs.toml`` in the CI run
of commit e5d1a72 that the page "Run times" gives, at the starting sizing. The swept
widths draw in the same sites, as widths are vertical. bbs_csc0_1 is 24% larger than the
kit's a21oi_1 and 11% smaller than its a21o_1. Its placement takes eleven
columns, five of them gates at the contacted pitch. T0 takes two gate columns, one in each
row, with stretched diffusion across from it in the other row. The narrower placements that
the search tried did not wire, or left a pin short of the M1.d area or of a landing on a pin
track.

Where the band runs out
-----------------------

Every output net joins its NMOS and its PMOS contacts across the band, and in Metal1 that
join is a wall that no other Metal1 can cross. Another net passes such a wall only on a
poly track, and a track is closed next to any gate of another net that reaches it. A cell
with one stage has one wall, and bbs_csc0_1 wires with it. bbs_ha0_1 has four walls, A_n,
B_n, S and CO. In each order of the walls that we worked through by hand, three nets must
pass one of them. Probes of more than 60,000 placements found none that wires. They took
the stages one after another, paired one stage's NMOS chains with another stage's PMOS
chains by hand, or put single chains in a random order with a fixed seed. A later probe
also left the order of the literals in each chain free, which the search does not, and
tried 2,000 random placements with fixed seeds, some with a stage's chains in strips of
their own and empty columns added. None of them wired either. In each arrangement of the S
stage's chains that we worked through by hand, one input net must pass the S join where
every column holds a gate. The current search found none in the first 3,000 placements of
a two-input multiplexer with an inner inverter either. A drawing that wires such cells needs more room for crossings than the
band gives, for instance Metal2 inside the cell or a taller band. Both change the plan, so
bbs_ha0_1 stays on the list until one is chosen.

Verification
------------

.. list-table:: Checks of the branch cells
   :header-rows: 1
   :widths: 35 65

   * - Check
     - What it shows
   * - tests/test_logic.py
     - The chains of bbs_csc0_1 and bbs_ha0_1, minimal products in both orders of the
       terms, and a clear failure for an unknown pin, a garbled expression, a stage that
       disagrees with the function and chains that fight
   * - tests/test_sizing.py
     - The taper, the clamp to Act.a, the snap, folding one step past the row and the
       committed starting record
   * - tests/test_placement.py
     - The recorded placement reads back and wires, a damaged placement is refused, and
       the search limit is reported
   * - tb/figure3_tb.v
     - Every vector of C3 and of the half adder against the models
   * - ``make widths``
     - drc, lvs, pex, lef and logic of bbs_csc0_1 with every device at Act.a, at its
       row's maximum, at a mix of both, and folded
   * - ``signoff run signoff/bbs.toml``
     - drc, abutment, lvs, pex, lef, original, logic and rebuilt on every drawn cell
