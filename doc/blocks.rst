Blocks
======

The library's cells must abut, route and time in a real block before the adders of the
study are built from them. The library block is that block. It holds ripple8, an 8-bit
ripple-carry adder, twice in one die, once of the branch cells and once of their
conventional peers, so that signoff's routed check sees every row cell of the library. The
plan is in "Architecture of the branch-based cell library", section "Blocks".

The design
----------

bbs.adder writes ripple8 as structural Verilog of our cells. Each bit takes its propagate
and generate signals from a half adder and its carry from a carry box with T0 as the
propagate, G0 as the generate and CI as the carry in. A second half adder on the propagate
and the carry in gives the sum, and its CO stays open. The branch box bbs_csc0_1 gives the
carry at low polarity, and a bbs_inv_1 restores it. The conventional box bbs_csc0_conv_1
gives it at high polarity, so the conventional adder has no inverter in its carry chain.

.. list-table:: Cells of each half
   :header-rows: 1
   :widths: 25 25 25 25

   * - Half
     - Half adders
     - Carry boxes
     - Inverters
   * - branch
     - 16 bbs_ha0_1
     - 8 bbs_csc0_1
     - 8 bbs_inv_1
   * - conventional
     - 16 bbs_ha0_conv_1
     - 8 bbs_csc0_conv_1
     - none

The library block places both adders side by side in one flat module, with every port,
net and instance name led by its half's style, ``branch_`` or ``conventional_``.

.. list-table:: Ports of each half, led by branch\_ or conventional\_
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Direction
     - Function
   * - A[7:0], B[7:0]
     - input
     - The addends
   * - CI
     - input
     - The carry into bit 0
   * - S[7:0]
     - output
     - The sum
   * - CO
     - output
     - The carry out of bit 7

``make ripple8`` runs tb/ripple8_tb.v under Icarus Verilog on the committed models with
their specify delays, once for each style's ripple8. It applies every one of the 2^17 input
vectors and compares S and CO with A + B + CI. tests/test_adder.py also checks the cells of
both netlists and of the library block, and shows that the bench fails with one carry
inverter of the branch adder left out or its nets swapped, and with one conventional carry
box fed the propagate of the bit below.

Finding 14 of the design review asks that each adder's flow may not use the other style's
cells, so that repair cannot put one half adder in place of the other. The flow has one
such list for the whole die, which would bar one half's cells from the other, so the
library block's list is empty. The resizer does not run (see below). Instead, bbs.flow
counts the routed netlist's cells by master in each half, writes the counts to
masters.txt beside the results, and fails where a half holds a cell of the other style or
where its counts differ from those of the netlist given to the flow. tests/test_flow.py
checks the routed block's counts and shows the check failing for a cell of the other style
in each half and for a cell lost or added.

The platform
------------

bbs.flow writes the platform bbs8t under build/platform at each run. The kit's ihp-sg13g2
platform of OpenROAD flow scripts gives its technology LEF, layer map, RC settings,
extraction rules and KLayout technology as they are. Our views give the rest.

.. list-table:: The bbs8t platform
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Content
   * - Cells
     - The LEF of the site and every drawn cell from build/lef, their GDS from
       build/gds, and lib/bbs_tt.lib and lib/bbs_ss.lib
   * - Tracks
     - Metal1 to Metal5 at 0.48 µm in x from 0.24 µm and at 0.42 µm in y, the pin tracks
       of the template
   * - Taps
     - bbs_tap in OpenROAD's checkerboard, at a distance of 30 µm
   * - Fill
     - bbs_tap in every gap of two sites or more. A one-site gap stays open and closes by
       the NWell that each cell draws past its sides
   * - Supply grid
     - Metal1 followpins, strapped by Metal2 and Metal3 at a pitch of 30.72 µm, and no
       ring, as finding 12 of the design review asks
   * - Placement
     - 40% of the core, with no padding

The library has no buffer, no tie cell and no one-site filler yet, so the platform turns
off what needs them. The resizer's repair and clock tree synthesis are replaced by steps
that only say so, as the block has no register. The fill step fills the gaps with taps
itself and checks that no cells overlap and that each sits on its sites, as OpenROAD's
check_placement refuses every one-site gap. tests/test_flow.py shows that check refusing
an overlap and a cell moved off its sites. The kit's DRC deck in signoff's routed check
judges the one-site gaps.

``make block`` runs the flow with the netlist as SYNTH_NETLIST_FILES and leaves
6_final.odb, 6_final.gds, 6_final.v, 6_final.spef and masters.txt under
build/block/library. The [routed] section of signoff/bbs.toml names the first two.

Timing
------

bbs.paths reads the routed netlist and its parasitics into OpenSTA with our Liberty at tt
and ss, every input ramping in 96.6 ps, and takes the worst path from an input to an
output of each half, and fails where that path leaves the half. It then simulates the same cells again in ngspice, each on the netlist that
``signoff extract`` wrote for the Liberty. Each cell drives the load that OpenSTA gives its
output, less the input of the next cell on the path, which is simulated. Each side input
holds the state of the slowest group of its arc, at the middle point of the index, among
those that move the path's input the way the path does. tests/test_block.py holds the two
within 10% for each half at each corner, as finding 11 of the design review asks.

Results
-------

The figures come from the two-core run of ``.ci/run`` on a fresh clone of commit 73e727e,
its ``make block`` and its ``signoff run signoff/bbs.toml``, with the conventional peers at
their starting widths.

.. list-table:: The library block
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - branch half
     - conventional half
   * - Cells
     - 16 bbs_ha0_1, 8 bbs_csc0_1, 8 bbs_inv_1
     - 16 bbs_ha0_conv_1, 8 bbs_csc0_conv_1
   * - Cell area
     - 632.2 µm²
     - 425.8 µm²
   * - Worst path
     - A[0] to CO through 17 cells
     - B[0] to S[7] through 9 cells
   * - Worst delay at tt, OpenSTA and ngspice
     - 1,502.5 ps and 1,498.8 ps, 0.2% apart
     - 1,423.0 ps and 1,451.2 ps, 2.0% apart
   * - Worst delay at ss, OpenSTA and ngspice
     - 2,371.6 ps and 2,384.8 ps, 0.6% apart
     - 2,246.0 ps and 2,301.5 ps, 2.5% apart

.. list-table:: The die
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Taps of the checkerboard
     - 8, 25.8 µm²
   * - Taps as fill
     - 392
   * - Core
     - 2,393.4 µm²
   * - Utilisation of the core
     - 44.2% by the cells, 45.3% with the checkerboard's taps
   * - Wall time
     - 70 s for the block step, ``bbs block`` and ``bbs paths``, on two cores
   * - signoff routed
     - passes, with the kit's DRC deck and LVS over 760 devices

OpenSTA reads each arc from its default table, the envelope of the arc's groups, while
ngspice runs one state of each cell. We compared the whole path only, not the cells along
it one by one. The two halves share one die and one placement, so their delays include
wires of different lengths and are no comparison of the styles. The plan compares the
styles in the study, in 16-bit adders placed apart.

.. figure:: library.png
   :alt: The routed library block

   The library block as routed, from build/block/library/6_final.gds of the run above,
   rendered by ``$PYTHON_EXE tools/cell_picture.py build/block/library/6_final.gds library
   doc/library.png``. The rows of taps between the cells are the fill.
