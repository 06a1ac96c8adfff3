Blocks
======

The library's cells must abut, route and time in a real block before the adders of the
study are built from them. ripple8, an 8-bit ripple-carry adder of the four central cells,
is that block. The plan is in "Architecture of the branch-based cell library", section
"Blocks".

The design
----------

bbs.adder writes ripple8 as structural Verilog of our cells. Each bit takes its propagate
and generate signals from a half adder, its inverted carry from bbs_csc0_1 with T0 as the
propagate, G0 as the generate and CI as the carry in, and its carry from a bbs_inv_1. A
second half adder on the propagate and the carry in gives the sum, and its CO stays open.

.. list-table:: Ports of ripple8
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
their specify delays. It applies every one of the 2^17 input vectors and compares S and
CO with A + B + CI. tests/test_adder.py also checks the netlist's cells and shows that the
bench fails with one carry inverter left out or its nets swapped.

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
6_final.odb, 6_final.gds, 6_final.v and 6_final.spef under build/block/ripple8. The
[routed] section of signoff/bbs.toml names the first two.

Timing
------

bbs.paths reads the routed netlist and its parasitics into OpenSTA with our Liberty at tt
and ss, every input ramping in 96.6 ps, and takes the worst path from an input to an
output. It then simulates the same cells again in ngspice, each on the netlist that
``signoff extract`` wrote for the Liberty. Each cell drives the load that OpenSTA gives its
output, less the input of the next cell on the path, which is simulated. Each side input
holds the state of the slowest group of its arc, at the middle point of the index, among
those that move the path's input the way the path does. tests/test_block.py holds the two
within 10% at each corner, as finding 11 of the design review asks.

Results
-------

The figures come from ``make block`` on this machine's eight cores, on the tree of commit
b769139, and from ``signoff run signoff/bbs.toml --only routed`` on the same build.

.. list-table:: ripple8
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cells
     - 16 bbs_ha0_1, 8 bbs_csc0_1, 8 bbs_inv_1
   * - Cell area
     - 503.19 µm²
   * - Taps of the checkerboard
     - 6, 19.35 µm²
   * - Taps as fill
     - 196
   * - Core
     - 35.04 by 33.60 µm, 1,177.3 µm²
   * - Utilisation of the core
     - 42.7% by the cells, 44.4% with the checkerboard's taps
   * - Worst path
     - B[0] to S[7] through 16 cells
   * - Worst delay at tt, OpenSTA and ngspice
     - 1,323.5 ps and 1,218.3 ps, 8.0% apart
   * - Worst delay at ss, OpenSTA and ngspice
     - 2,121.7 ps and 1,944.9 ps, 8.3% apart
   * - Wall time
     - 54 s for ``bbs block``, of which the flow's steps report 16 s, and 12 s for
       ``bbs paths``
   * - signoff routed
     - passes, with the kit's DRC deck and LVS over 328 devices

OpenSTA reads each arc from its default table, the envelope of the arc's groups, while
ngspice runs one state of each cell. We compared the whole path only, not the cells along
it one by one.

.. figure:: ripple8.png
   :alt: The routed ripple8

   ripple8 as routed, from build/block/ripple8/6_final.gds of the run above, rendered by
   ``$PYTHON_EXE tools/cell_picture.py build/block/ripple8/6_final.gds ripple8
   doc/ripple8.png``. The rows of taps between the cells are the fill.
