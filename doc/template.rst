The bbs8t template
==================

This page explains the template on which we draw every cell of the library. The plan
behind it is "Architecture of the branch-based cell library", section "The template".

Design
------

A cell is eight Metal1 tracks of 0.42 µm, so 3.36 µm high. The kit's own cells are
nine tracks high, so each of our cells starts smaller in height. Cells are placed on our own
site, bbs8t, of 0.48 µm by 3.36 µm, and a cell is a whole number of sites wide.

Every cell has one row of NMOS at the bottom and one row of PMOS at the top. The VSS rail
runs along the bottom edge and the VDD rail along the top edge, both centred on the edge so
that neighbouring rows, mirrored about the rail, share it. Between the two rows lies the
middle band, which holds the gate contacts and the edge of the NWell. Every pin holds a
Via1 landing where a Metal1 track crosses the centre line of a site, so that Metal2 tracks
above them reach every pin.

Logic cells hold no well or substrate ties. The tap cell bbs_tap ties the NWell to VDD and
the substrate to VSS, and a block places taps often enough that every NMOS lies within
LU.b (20 µm) of a tie.

The policy choices live in template/bbs8t.yaml. The module bbs.template derives every
coordinate from them and from the rule table, which tools/rules_from_deck.py takes from the
kit's KLayout DRC deck.

Policy
------

.. list-table:: Policy values of the template
   :header-rows: 1
   :widths: 20 20 60

   * - Item
     - Value
     - Reason
   * - site
     - bbs8t
     - Our own site, since the kit's site has the nine-track height.
   * - site_width
     - 0.48 µm
     - The kit's Metal2 pitch, so that a Metal2 track runs over every column of pins.
   * - tracks
     - 8
     - One track fewer than the kit's cells, for a smaller cell height.
   * - track_pitch
     - 0.42 µm
     - The track pitch of the kit's cells.
   * - rail_width
     - 0.26 µm
     - Narrow enough that a Via1 landing on track 1 or 7, with its long side along the
       rail, keeps M1.b to the rail.
   * - nmos_share
     - 0.4
     - The part of one finger's width that goes to the NMOS row. PMOS takes the larger
       part for a similar drive. The starting widths of bbs_inv_1 are those of the
       kit's sg13g2_inv_1 and fit this split.
   * - wiring_pitch
     - 0.07 µm
     - The pitch of the drawer's wiring levels, a sixth of the track pitch, so that every
       pin track is a level.
   * - free_tracks
     - 1 in the NMOS row, 2 in the PMOS row
     - Metal1 tracks that contacts leave free on the band side of a row, at a pitch of
       M1.a plus M1.b, so that wires can cross the rows of a wide cell. The taller PMOS
       row leaves two, as the band drawer's levels did.
   * - layers
     - GDS layer and datatype
     - The kit's numbers for Activ, GatPoly, Cont, Metal1 with its pin and text purposes,
       pSD, NWell and prBoundary.

Derived limits
--------------

The first two columns of the table below are the output of ``.venv/bin/python -m bbs template``
on the current tree, as printed, in µm. All lengths are on the kit's grid.

.. list-table:: Derived limits printed by ``.venv/bin/python -m bbs template``
   :header-rows: 1
   :widths: 28 22 50

   * - Limit
     - Value
     - Derivation
   * - height_um
     - 3.36
     - tracks times track_pitch
   * - site_um
     - 0.48 x 3.36
     - site_width by height
   * - rail_width_um
     - 0.26
     - The policy value
   * - one_finger_width_um
     - 2.2
     - The height less twice the active end margin and less the middle band. NMOS and
       PMOS of one finger share this width.
   * - least_width_um
     - 0.15
     - Act.a, the least device width that the drawing takes in either row
   * - nmos_max_um
     - 0.88
     - nmos_share of one finger, on the grid
   * - pmos_max_um
     - 1.32
     - The rest of one finger
   * - band_um
     - 1.15 to 1.77
     - From the top of the widest NMOS to the bottom of the widest PMOS. The band is
       the largest of NW.c plus NW.d (0.31 µm each), pSD.i plus pSD.j (0.30 µm each) and
       two Cnt.e (0.14 µm) plus Cnt.a (0.16 µm) for a gate contact between the rows.
   * - well_edge_um
     - 1.46
     - The bottom edge of the NWell and of pSD, at NW.c below the widest PMOS
   * - nwell_overhang_um
     - 0.24
     - Half a site, how far NWell reaches past the left and right edges
   * - psd_overhang_um
     - 0.075
     - pSD.c (0.18 µm) less half of Act.b (0.21 µm), how far pSD reaches past the left
       and right edges
   * - psd_past_vdd_edge_um
     - 0.14
     - How far pSD reaches past the VDD edge. It is the least length on the grid for
       which two cells that meet at one corner across a VDD rail keep pSD.a (0.31 µm)
       across the neck between their inner corners, 2·√(0.075² + 0.14²) = 0.318 µm.
   * - poly_end_margin_um
     - 0.09
     - Half of Gat.b (0.18 µm), from the top and bottom edges to the end of any poly
   * - active_end_margin_um
     - 0.27
     - The poly end margin plus Gat.c (0.18 µm), from the top and bottom edges to active
   * - gate_to_contact_um
     - 0.255
     - Centre of a gate to the centre of a source or drain contact column, Cnt.f
       (0.11 µm) plus half of Cnt.a (0.16 µm) and half of Gat.a (0.13 µm)
   * - gate_to_widened_contact_um
     - 0.285
     - The same where the diffusion widens under the column's contact. The widened
       diffusion then faces the gate's poly outside the device and keeps Gat.d (0.07 µm)
       from it, so the contact sits Gat.d plus Cnt.c (0.07 µm) from the poly.
   * - pin_tracks_y_um
     - [0.84, 1.26, 1.68, 2.1, 2.52]
     - The tracks j = 2 to 6, on which a Via1 landing with its long side across the rail
       keeps M1.b (0.18 µm) to both rails. The landing is V1.a (0.19 µm) plus V1.c
       (0.01 µm) on each side wide, and V1.a plus V1.c1 (0.05 µm) on each end long.
   * - pin_tracks_x_um
     - 0.24 + 0.48 k
     - The centre of each site
   * - rail_to_track1_landing_um
     - 0.185
     - The space to the rail from a Via1 landing on track 1 with its long side along
       the rail. Tracks 1 and 7 take a landing only in that direction.

How cells abut
--------------

Any two cells abut side by side in either orientation. Inside each cell, active keeps half of Act.b and Metal1
keeps half of M1.b from the left and right edges, so two neighbours keep the full spacing.

NWell reaches half a site past the left and right edges. A PMOS near a side edge then keeps
NW.c inside its own cell, even at the end of a row. Two cells with a one-site gap between
them meet in the middle of the gap, so the NWell of the row stays continuous and no notch
narrower than NW.b remains.

pSD reaches past the left and right edges by pSD.c less half of Act.b. A PMOS next to a side
edge is then enclosed by pSD.c within its own cell, and the pSD of two neighbouring logic
cells overlaps into one band.

pSD reaches 0.14 µm past the VDD edge, further than past the sides, for the corner that the
next section describes. The pSD of the mirrored row across the rail then overlaps it by
0.28 µm.

Poly ends half of Gat.b inside the top and bottom edges. The poly of the mirrored row across
the rail then keeps Gat.b, and active keeps Gat.c beyond that so that every gate has its end
cap. NWell reaches as far past the top edge as past the sides and merges with the NWell of
the mirrored row above.

The tap and its rows
--------------------

The tap bbs_tap is two sites wide. It keeps its ties inside its own NMOS and PMOS rows. The
NWell tie is N+ active at the top of the PMOS row under a row of contacts to VDD, and the
tap draws no pSD there. The substrate tie is P+ active at the bottom of the NMOS row under a
column of as many contacts, tied to VSS. Its pSD keeps pSD.d from the NMOS of a neighbour
and half of pSD.b from the side edges, so that two taps side by side keep pSD.b.

With its ties in its rows, the tap keeps every margin of the template and abuts any cell
like a logic cell does. A tie under a rail would cross the top or bottom edge and meet the
mirrored row, against the end margins of poly and active. A tie in the middle band would
widen the band, since it would need room of its own from the NWell edge (NW.e or NW.f). Signoff
places each cell between two taps for its DRC run. The plan puts taps in a checkerboard
every 30 µm in a block and fills any gap in a row wider than one site with bbs_tap. That
comes with the first routed block.

The tap draws no pSD in its PMOS row, so the pSD of a row of logic cells stops one pSD
overhang into each tap. The pSD of a logic cell in the mirrored row above reaches 0.14 µm
into the tap's PMOS row. It ends 0.13 µm from the NWell tie's diffusion and 0.20 µm from
its contacts, against pSD.d1 (0.03 µm, pSD to N+ Activ in NWell) and Cnt.g1 (0.09 µm).
bbs.template refuses a rule table under which either would fail. The substrate tie holds its contacts in a column because a row of two does
not fit between its inset pSD edges. Its contacts keep Cnt.b, like those of the NWell tie.

Cells that meet at a corner
---------------------------

In a block, the rows on either side of a rail are mirrored about it. Where a cell ends at
some x in one row and another cell starts at the same x in the row across the rail, and
the two other places at that corner hold a tap or an empty site, the two cells' pSD meet at
one corner only. With pSD 0.075 µm past every edge, the neck between their inner corners
was 0.212 µm across, under pSD.a. ripple8's routed check found one such corner, next to a
tap. One-site gaps stay open in a block, so an empty site makes the same corner, and no
change to the tap alone closes it. pSD now reaches 0.14 µm past the VDD edge, which the
template derives from pSD.a and the side overhang.

``make arrangement`` guards this corner. ``bbs arrangement`` reads
tests/cases/arrangement/corner.yaml and places the drawn cells of build/gds in pairs of
rows that share a rail, each row a tap, two places and a tap. Every row cell of the
library and an empty site take each of the two places on the diagonal through the corner,
and the tap or an empty site each of the two places beside it. A row with two empty sites
side by side is left out, as a block fills every gap wider than one site with taps. Each
of the VDD and VSS rails and each order (the lower row's cell left of the corner, or right
of it) gets one top cell of 81 groups. ``signoff run signoff/arrangement.toml --only drc,faults``
runs the kit's DRC on the four, and ``make test`` runs it after ``make cells``. Its planted
fault, tests/faults/psd_corner.patch, takes pSD only 0.075 µm past the VDD edge again, and
the DRC of the copy must fail. A unit
test fails where the case misses a row cell of the library.

We ran the case once on the template of commit 13aa322, before pSD reached further past
the VDD edge, as a probe that CI does not repeat. The deck reported 72 pSD.a markers in
each of the two VDD top cells and nothing in the two VSS top cells. The three markers that
signoff printed of each lay at x = 0, where the corners are. Each VDD top cell holds 36
groups in which logic cells meet on the diagonal with a tap or an empty site in both places
beside it. With pSD 0.14 µm past the VDD edge, on the tree of commit 192b734, the same case
reported no error in any of the four top cells, and the planted fault gave the same 72
markers in each VDD top cell. The CI run of commit 25f95dc, which the page "Run times"
gives, passed the case and its fault.

The inverter
------------

.. figure:: bbs_inv_1.png
   :alt: Layout of bbs_inv_1 on the bbs8t template

   The layout of bbs_inv_1, three sites wide. ``make cells`` drew
   build/gds/bbs_inv_1.gds on the current tree, and
   ``$PYTHON_EXE tools/cell_picture.py build/gds/bbs_inv_1.gds bbs_inv_1 doc/bbs_inv_1.png``
   rendered it with the kit's KLayout layer properties, showing only the layers the cell
   uses, with a legend of them. The grey lines are the pin tracks. The PNG file names its generator and source in
   a text chunk.

The inverter has its source column on the left and its drain column on the right, with
the gate between them. The input A runs on the left pin track and reaches the gate contact
in the middle band. The output Y joins both drains on the right pin track. Each column of
source contacts is strapped to its rail.

Device widths
-------------

Every device width from Act.a (0.15 µm) to its row's one-finger maximum draws in one
finger, on the 5 nm grid, in NMOS and PMOS alike. A device's diffusion starts at the edge of
its row nearest the rail, the bottom of the NMOS row or the top of the PMOS row. A width under
Act.a, over the row's maximum or off the grid is refused with a message that names the
cell, the device type and the limit.

A contact needs Cnt.a plus twice Cnt.c of diffusion, 0.30 µm, and a drain contact must also
keep its Metal1 M1.b from the rail. Where a device is too narrow for both, the diffusion
widens under one contact to that 0.30 µm, inside the device's row, and the contact sits as
near the middle of the device as its Metal1 allows. The widened diffusion lies outside the
gate, so the extracted width stays the drawn width. A column with widened diffusion in
either row stands gate_to_widened_contact from its gate, 0.03 µm further than a plain
column, because of Gat.d. Before this rule the drawing could not put a drain contact on a
device narrower than 0.32 µm.

We chose widened diffusion over diffusion aligned to the band side of each row. Aligning
keeps drain contacts away from the rails, but no contact fits on a device under 0.30 µm,
so narrow devices would need widened diffusion all the same. Widened diffusion alone
reaches down to Act.a, and it leaves a cell whose devices are all 0.32 µm or wider drawn
as it was, bbs_inv_1 included. The functions diffusion, contact_span, gate_space and column of
bbs.layout hold the rule for the inverter. The drawing of branch cells keeps the same rule
in its class Rows, which the page "The branch cells" describes.

.. figure:: bbs_inv_n150_p150.png
   :alt: Layout of bbs_inv_1 drawn with both devices at Act.a

   bbs_inv_1 drawn with both devices at Act.a, as the variant bbs_inv_n150_p150. Each
   source and drain contact sits on diffusion widened to 0.30 µm. ``.venv/bin/python -m bbs
   variants tests/cases/widths.yaml --out build/widths`` drew it on the current tree, and
   tools/cell_picture.py rendered it as for the figure above.

The width cases
---------------

``make widths`` draws bbs_inv_1 at five pairs of widths with the library's own code and
runs ``signoff run signoff/widths.toml --only drc,lvs,pex,lef,logic`` on them, with bbs_tap
as their tap. ``make test`` runs it after the library's whole run. The variants are built
under build/widths and never committed. They are drawing cases, so Liberty, arcs, abutment
and routed are not asked of them, and the run ends SIGNOFF PARTIAL when the five checks
pass. Of bbs_inv_1, signoff judges these five pairs only. A unit test draws every width on
the grid in each row, which shows that the drawing takes it, not that the result is clean.
The same run takes the four cases of bbs_csc0_1 in tests/cases/chains.yaml, which the page
"The branch cells" describes.

.. list-table:: Width cases of bbs_inv_1, listed in tests/cases/widths.yaml
   :header-rows: 1
   :widths: 30 15 15 40

   * - Variant
     - NMOS
     - PMOS
     - Case
   * - bbs_inv_n150_p150
     - 0.15 µm
     - 0.15 µm
     - both at Act.a, all four contacts on widened diffusion
   * - bbs_inv_n315_p315
     - 0.315 µm
     - 0.315 µm
     - one grid step under the old limit, the drains widen by 5 nm
   * - bbs_inv_n320_p320
     - 0.32 µm
     - 0.32 µm
     - the old limit, no widened diffusion
   * - bbs_inv_n880_p1320
     - 0.88 µm
     - 1.32 µm
     - both at their row maxima
   * - bbs_inv_n150_p1320
     - 0.15 µm
     - 1.32 µm
     - NMOS at Act.a beside PMOS at its maximum

We also drew the variants once with widened columns at the plain gate spacing, as a probe
on the tree of commit c83ba66 that CI does not repeat. The deck then reported Gat.d on the three variants that widen. At
that spacing the widened diffusion lies Cnt.f less Cnt.c, 0.04 µm, from the poly.
