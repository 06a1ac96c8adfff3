Characterisation
================

bbs.liberty gives every drawn cell its timing and power tables at tt and ss. It simulates
the netlist that ``signoff extract`` writes from the cell's GDS, so the Liberty, signoff's
own arcs check and every later bench see the same devices and parasitics. The plan behind
it is in "Architecture of the branch-based cell library", sections "Simulation" and
"Views".

The bench
---------

One ngspice session runs each cell at each corner, in its own folder under build/lib/run/,
with one thread. The session loads the kit's .spiceinit and the corner's section of
cornerMOSlv.lib once, and a ``.control`` script then steps through every point with
``alterparam`` and ``reset``. Each point is a transient at a fixed 10 ps step. The corners
come from signoff/corners.toml.

.. list-table:: Corners
   :header-rows: 1
   :widths: 20 30 25 25

   * - Corner
     - Models
     - VDD
     - Temperature
   * - tt
     - mos_tt
     - 1.20 V
     - 25 °C
   * - ss
     - mos_ss
     - 1.08 V
     - 125 °C

Each input is driven by a straight ramp. The tables use the kit's own index, seven input
slews from 18.6 ps to 2.507 ns and seven loads from 1 fF to 300 fF, so that our tables and
the kit's can be compared point by point. The thresholds are the kit's as well.

.. list-table:: Measured figures
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Delay
     - From 50% of the input to 50% of the output
   * - Transition
     - From 20% to 80% of the output swing, not scaled
   * - Internal energy
     - The energy drawn from VDD from the input edge to the end of the run, less the
       static current at the end over the same time, less C·VDD² of the load where the
       output rises
   * - Input capacitance
     - The charge that the input's source delivers over the run, over VDD, averaged over
       every point of the pin's arcs, for rising and falling inputs apart
   * - Leakage
     - The power that every source gives at a DC operating point, for every input state,
       and their mean as the cell's figure

A run lasts 2 ns plus 100 ns per pF of load after the input ramp. A point whose output has
not come within 1% of its rail by then fails the build, as does any ngspice error, a
missing point or a measurement line that does not read as numbers. The message names the
cell, the arc with its side state, the slew, the load and the corner.

Arcs and side states
~~~~~~~~~~~~~~~~~~~~

An arc is an input and an output that it can move. For each input edge we simulate every
state of the other inputs that lets the edge through, and at each point of the table we
keep the slowest of them, with its transition and energy. The arcs carry no ``when``, so
each table holds the slowest state that the arc allows. The arc's timing sense follows from
the states: an arc whose output always moves against its input is negative unate, and one
that moves both ways, as in an exclusive OR, is non-unate.

Each output's max_capacitance is the greatest load at which its worst transition, over
every arc and input slew, stays within the index's slowest input slew of 2.507 ns, taken
straight between the loads of the index. In lib/ at commit 14a2693, written by ``make lib``
on that tree, the swept bbs_csc0_1 reaches it at 0.177 pF at tt and 0.113 pF at ss, and
bbs_inv_1 stays within it up to the index's 300 fF.

An input edge that moves no output still draws energy. We simulate each such edge at each
slew with the least load under every state of the other inputs that holds the outputs
still, and write it as internal power of the input pin, with the state as its ``when``.
bbs_csc0_1 has seven such states.

Running it
----------

``make lib -j`` extracts every drawn cell with ``signoff extract signoff/bbs.toml`` and then
runs one ``.venv/bin/python -m bbs characterise CELL CORNER`` for each cell and corner, side by side.
Each writes build/lib/CORNER/CELL.json, and ``.venv/bin/python -m bbs liberty CORNER`` joins them into
build/lib/bbs_tt.lib and build/lib/bbs_ss.lib. ``make models`` writes the Verilog models
again with specify delays, the tt tables' cell_rise and cell_fall at an input slew of
96.6 ps and a load of 23.4 fF, and each model's first line says so. ``make views`` copies
the Liberty to lib/ with the other views. signoff/bbs.toml names lib/bbs_tt.lib and
lib/bbs_ss.lib for their corners, and its rebuilt check compares them with the built ones.

The tap has no inputs, so its Liberty entry holds its area and its leakage only. bbs_ha0_1
is not drawn (see the page "The branch cells"), so it has no Liberty and its model has no
specify block.

Results
-------

The table compares our tt figures with the kit's Liberty for the nearest kit cells at an
input slew of 96.6 ps and a load of 23.4 fF. Our figures are those of lib/bbs_tt.lib at
commit 004900a, which ``make lib`` wrote again in the CI run named on the page "Run
times", where signoff's rebuilt check passed. The kit's are read from its file sg13g2_stdcell_typ_1p20V_25C.lib. The kit's
tables come from the kit's own characterisation, not from our bench, so the two columns
differ in method as well as in cell. The worst delay of each cell is the greatest of its
arcs.

.. list-table:: tt figures against the kit's Liberty
   :header-rows: 1
   :widths: 22 13 17 17 16 15

   * - Cell
     - Area (µm²)
     - Worst rise (ps)
     - Worst fall (ps)
     - Leakage (pW)
     - Input cap (fF)
   * - bbs_inv_1
     - 4.84
     - 112.3
     - 99.5
     - 61.3
     - 3.49
   * - sg13g2_inv_1
     - 5.44
     - 127.4
     - 117.9
     - 63.0
     - 2.87
   * - bbs_csc0_1
     - 11.29
     - 307.5
     - 229.6
     - 67.5
     - 1.91 to 4.10
   * - sg13g2_a21oi_1
     - 9.07
     - 219.6
     - 176.3
     - 114.5
     - 2.88 to 3.05

Both of our cells carry their swept widths (page "The sizing loop"). bbs_csc0_1 was sized to
meet its bound at the bench's load of two inverters, about 7 fF, and at 23.4 fF it is
slower than sg13g2_a21oi_1, which has wider devices. Its G0 input drives a PMOS in each of
the two PMOS chains, so its capacitance is about twice that of T0 and CI.

Checks
------

.. list-table:: Checks of the characterisation
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What it shows
   * - ``signoff run signoff/bbs.toml``, liberty
     - The Liberty reads in OpenSTA and Yosys and agrees with the other views
   * - ``signoff run signoff/bbs.toml``, arcs
     - signoff simulates the same netlist again at one grid point of each table, with the
       slowest side state, and compares delay, transition, capacitance, leakage and
       energy
   * - tests/test_liberty.py
     - The arcs and quiet edges of bbs_inv_1 and bbs_csc0_1, a missing point, an
       unreadable or incomplete measurement line, an ngspice error and an unsettled output
       fail with the cell, arc and corner named, the slowest state is picked with unequal
       delays in both orders, the energy arithmetic, and max_capacitance half way between
       two loads with the arcs in both orders
   * - tests/test_hand.py
     - bbs_inv_1's tt delays against half the swing over the mean of its drain currents at
       two DC operating points, within 15% each and 10% in their ratio of rise to fall.
       Its rise plus fall energy against ten periods of a square wave, within 10%, and a
       rise energy above the fall energy by more than the output's wiring capacitance times
       VDD². Its leakage in both states against the two devices simulated loose, within
       10%. Its input capacitance between 1 and 1.6 times the gate's small-signal
       capacitance with the output held
