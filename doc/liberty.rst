Characterisation
================

bbs.liberty gives every drawn cell its timing and power tables at tt and ss. It simulates
the netlist that ``signoff extract`` writes from the cell's GDS, so the Liberty, signoff's
own arcs check and every later bench see the same devices and parasitics. The plan behind
it is in "Architecture of the branch-based cell library", sections "Simulation" and
"Views".

The bench
---------

Each cell at each corner is characterised in several ngspice sessions, one for each group
of side states of each arc and output edge (below) and one for the rest. Every session has
its own folder under build/lib/run/ and one thread. It loads the kit's .spiceinit and the
corner's section of cornerMOSlv.lib once, and a ``.control`` script then steps through its
points with ``alterparam`` and ``reset``. The corners come from signoff/corners.toml.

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
     - The energy drawn from VDD from the input edge to the end of the run, less
       C·VDD² of the load where the output rises. Where the edge moves several outputs,
       it is run with each of them at the load, less C·VDD² of each that rises, and
       shared equally between their tables
   * - Input capacitance
     - The charge that the input's source delivers over the run, over VDD, averaged over
       every point of the pin's tables and of its edges that move no output, for rising
       and falling inputs apart
   * - Leakage
     - The power that every source gives at a DC operating point, for every input state,
       and their mean as the cell's figure

The transient step
~~~~~~~~~~~~~~~~~~

The step is a thirtieth of the input ramp. A table's points run from the fastest slew to
the slowest and from the least load to the greatest, and where the point before, at the
next lighter load or the next faster slew, had a faster output transition than the input
ramp, the step is a thirtieth of that transition instead. A fixed step cannot serve both
ends of the index. At 10 ps the transitions of a bbs_inv_1-like cell at the fastest slew
and the least load come out 11 to 14% high, as "Architecture of the branch-based cell
library", section "Simulation", states. bbs_ha0_1's CO, whose inner inverter sharpens a
slow input, rises in about 52 ps at an input slew of 641 ps and the least load. A step
taken from the input ramp alone put that 11% high in signoff's arcs check on the Liberty
of a ``make lib`` run before commit af0a99f, and a probe of ours at steps from 35.6 ps
down to 0.5 ps, outside the tree, gave the 52 ps. tests/test_step.py holds both cases
against half the step, within 1%, and shows that the comparison sees the fixed 10 ps step.

A run ends once the input has ramped and the output is within 0.1% of VDD of its final
rail, on either side, as an output may overshoot its rail while the input ramps. The limit
is 2 ns plus 100 ns per pF of load after the input ramp. A point whose output has not come
within 1% of its rail by the end fails the build, as does any ngspice error, a missing
point or a measurement line that does not read as numbers. The message names the cell,
the arc with its side state, the slew, the load and the corner.

Arcs and side states
~~~~~~~~~~~~~~~~~~~~

An arc is an input and an output that it can move. A side state is a state of the other
inputs that lets the input's edge through. We group an arc's side states by the devices
that they leave conducting in the switching stage, the stage that drives the output. A
device counts when its gate does not move with the input, it conducts, and a path of
conducting or switching devices joins its drain to the output without passing a rail.
tests/cases/liberty/csc0_groups.yaml gives the groups of bbs_csc0_1 reasoned from its chains,
and the unit tests hold the code to it.

.. list-table:: Groups of the drawn cells
   :header-rows: 1
   :widths: 25 25 50

   * - Cell
     - Arc
     - Groups
   * - bbs_csc0_1
     - T0 to Y, CI to Y
     - one state each
   * - bbs_csc0_1
     - G0 to Y
     - three, one state each: !T0&!CI, !T0&CI and T0&!CI
   * - bbs_ha0_1
     - A to S, B to S
     - two, the other input low and high
   * - bbs_ha0_1
     - A to CO, B to CO
     - one state each
   * - bbs_csc0_conv_1
     - T0 to X, CI to X
     - one state each
   * - bbs_csc0_conv_1
     - G0 to X
     - one of three states, !T0&!CI, !T0&CI and T0&!CI, as each holds and_n high and
       leaves the same devices of the output NAND conducting
   * - bbs_ha0_conv_1
     - A to S, B to S
     - two, the other input low and high
   * - bbs_ha0_conv_1
     - A to CO, B to CO
     - one state each

For each group and output edge, one session first simulates every member of the group at
the middle point of the index, a slew of 329.4 ps and a load of 64.8 fF, where a group has
more than one member. It then simulates the slowest of them over the whole table. The
transients therefore grow with the groups, not with the states. Where the slowest member's
edge moves another output too, as A and B do in the half adders with the other input high,
the session runs the table once more for its internal energy alone, as defined above, since
a power tool adds the internal power of every output that toggles. An arc with more than one
side state is written once for each group, with its ``when``, its ``sdf_cond`` and the
timing sense of its own states, and once more without a condition. The default's tables
are the envelope of the groups, the greatest value at each point, taken for delay,
transition and energy each on its own, so a tool that cannot evaluate the conditions stays
pessimistic. The Verilog models take their specify delays from the default.

Each output's max_capacitance is the greatest load at which its worst transition, over
every default arc and input slew, stays within the index's slowest input slew of 2.507 ns,
taken straight between the loads of the index.

An input edge that moves no output still draws energy. We simulate each such edge at each
slew with the least load under every state of the other inputs that holds the outputs
still, and write it as internal power of the input pin, with the state as its ``when``.
bbs_csc0_1 has seven such states.

Running it
----------

``make lib -j`` extracts every drawn cell with ``signoff extract signoff/bbs.toml`` and then
runs one ``.venv/bin/python -m bbs characterise CELL CORNER PART`` for each part, side by
side. ``.venv/bin/python -m bbs parts`` lists them, the cells with the most devices first.
Each writes build/lib/CORNER/CELL/PART.json, and ``.venv/bin/python -m bbs liberty CORNER``
joins them in the order of the parts into build/lib/bbs_tt.lib and build/lib/bbs_ss.lib,
with each cell's joined tables in build/lib/CORNER/CELL.json. The parts of a cell do not
depend on the number of workers, so the Liberty is the same however many ran. ``make
models`` writes the Verilog models again with specify delays, the tt tables' cell_rise and
cell_fall at an input slew of 96.6 ps and a load of 23.4 fF, and each model's first line
says so. ``make views`` copies the Liberty to lib/ with the other views. signoff/bbs.toml
names lib/bbs_tt.lib and lib/bbs_ss.lib for their corners, and its rebuilt check compares
them with the built ones.

The tap has no inputs, so its Liberty entry holds its area and its leakage only.

Results
-------

The table compares our tt figures with the kit's Liberty for the nearest kit cells at an
input slew of 96.6 ps and a load of 23.4 fF. Our figures are read from lib/bbs_tt.lib and
the cells' LEF on the tree of commit 7a9bb34. In the run of ``.ci/run`` on a fresh clone of
that commit, signoff's rebuilt check passed on both, against the Liberty that ``make lib``
and the LEF that ``make cells`` built in that run. The kit's figures are read from its file
sg13g2_stdcell_typ_1p20V_25C.lib. The kit's tables come from the kit's own
characterisation, not from our bench, so the two columns differ in method as well as in
cell. The worst delay of each cell is the greatest of all its arcs at that point. Our
default arcs are the envelope of the conditional ones, but the kit's are not, and
sg13g2_xor2_1's worst is its conditional arc from A with B low.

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
     - 111.1
     - 98.6
     - 63.3
     - 3.37
   * - sg13g2_inv_1
     - 5.44
     - 127.4
     - 117.8
     - 63.0
     - 2.87
   * - bbs_csc0_1
     - 9.68
     - 327.6
     - 247.1
     - 65.9
     - 1.48 to 3.39
   * - bbs_csc0_conv_1
     - 14.52
     - 230.2
     - 212.4
     - 139.4
     - 1.93 to 2.59
   * - sg13g2_a21oi_1
     - 9.07
     - 219.6
     - 176.3
     - 114.5
     - 2.88 to 3.05
   * - sg13g2_a21o_1
     - 12.70
     - 188.9
     - 196.9
     - 158.3
     - 2.63 to 2.81
   * - bbs_ha0_1
     - 32.26
     - 258.4
     - 218.3
     - 414.6
     - 5.94 to 9.06
   * - bbs_ha0_conv_1
     - 19.35
     - 245.1
     - 222.5
     - 237.5
     - 7.14 to 7.33
   * - sg13g2_xor2_1
     - 14.52
     - 241.8
     - 179.1
     - 184.8
     - 5.14 to 5.75
   * - sg13g2_and2_1
     - 9.07
     - 171.4
     - 155.0
     - 137.6
     - 2.54

bbs_inv_1 and the branch cells carry their swept widths (page "The sizing loop"), and the
conventional peers their starting widths, as they have not been swept yet. bbs_inv_1, whose
sweep made it wider than sg13g2_inv_1, is faster and has more input capacitance, and it
takes less area because our row is lower than the kit's.

bbs_csc0_1 was sized to meet its bound at the bench's load of two inverters, about 7 fF.
At 23.4 fF it is slower than sg13g2_a21oi_1, which has wider devices, and than
bbs_csc0_conv_1. It leaks less than sg13g2_a21oi_1 and less than half as much as
bbs_csc0_conv_1. Its G0 input drives a PMOS in each of the two PMOS chains, so its
capacitance is about twice that of T0 and CI.

bbs_ha0_1 is slower than sg13g2_xor2_1 on S at both edges. On CO it rises later than
sg13g2_and2_1 and falls sooner. In the sizing bench it misses both bounds. Against
bbs_ha0_conv_1 it is slower only on S rising, and it leaks more, with 22 devices against
16. Its B input drives the inverter of B in two fingers, so its capacitance is about 1.5
times that of A.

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
       energy. Its energy item for a half adder's output compares that output's share
       with the whole event's energy from the supplies. ``signoff run signoff/bbs.toml
       --only arcs`` on the committed Liberty passes bbs_ha0_1's CO at tt with
       18.85 fJ against 37.81 fJ in ngspice, so tests/test_energy.py holds the
       energy of the edges that move both outputs
   * - tests/test_liberty.py
     - The arcs and quiet edges of bbs_inv_1 and bbs_csc0_1, a missing point, an
       unreadable or incomplete measurement line, an ngspice error and an unsettled output
       fail with the cell, arc and corner named, the slowest state is picked with unequal
       delays in both orders, the energy arithmetic, and max_capacitance half way between
       two loads with the arcs in both orders. bbs_csc0_1's groups against the hand case,
       a device behind an off device left out of a group, a two-group arc in both orders
       with its delay and transition envelopes from different groups, a missing or
       doubled part, and the conditional arcs written before their default. A half
       adder's edge that moves both outputs, with both loaded in its run, each final
       level checked, C·VDD² taken for each rising output and the energy shared between
       the two tables. A CS-C2 stage's count of groups stays as a listed miss
   * - tests/test_step.py
     - Half the step at the fastest slew and the least load for bbs_inv_1, and over the
       first column of bbs_ha0_1's CO arcs from B, within 1%, a fixed 10 ps step more
       than 5% off, a group's table against a fresh run of its member, and the parts of
       bbs_inv_1 joined the same whether they ran one after another or side by side
   * - tests/test_energy.py
     - For both half adders at tt, each of the four edges that move S and CO together,
       at an input slew of 96.6 ps with both outputs at 23.4 fF, simulated on the
       extracted netlist with a deck of its own. The sum of S's and CO's internal power
       read from lib/bbs_tt.lib with liberty-parser is within 10% of the event
   * - tests/test_hand.py
     - bbs_inv_1's tt delays against half the swing over the mean of its drain currents at
       two DC operating points, within 15% each and 10% in their ratio of rise to fall.
       Its rise plus fall energy against ten periods of a square wave, within 10%, and a
       rise energy above the fall energy by more than the output's wiring capacitance times
       VDD². Its leakage in both states against the two devices simulated loose, within
       10%. Its input capacitance between 1 and 1.6 times the gate's small-signal
       capacitance with the output held
