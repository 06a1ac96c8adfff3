Delay bounds
============

Each function of the library has a delay bound, the delay of the kit's own X1 cell for that
function in our sizing bench. A cell of ours meets its bound when its worst delay in the
same bench is at or below the bound at both tt and ss. The plan is in "Architecture of the
branch-based cell library", section "Sizing", and finding 5 of "Design review of the
architecture" sets how bbs_inv_1 gets its own bound.

The bench
---------

bbs.bench drives every input of the cell through a bench inverter, whose own input is a
straight ramp of 0.1 ns from rail to rail, and loads every output with two bench inverters.
The bench inverter is bbs_inv_1. bbs_inv_1 itself is timed in a bench built from
sg13g2_inv_1 in its place, against sg13g2_inv_1 in the same bench. Every cell, ours and the
kit's, is simulated on the netlist that ``signoff extract`` writes for it, at the corners of
the page "Characterisation", with a fixed 10 ps step and one ngspice session per cell and
corner.

A delay runs from 50% of the cell's input to 50% of its output. The bench times every input
edge that moves an output under every state of the other inputs that lets it through, and
the cell's delay is the worst of them. For a branch cell of one stage the bench also
reports the paper's pattern on its own: the top device of the longest PMOS chain switches,
the rest of that chain is on, and every other PMOS chain has a device off. A run fails when
ngspice reports an error, a case has no measurement, a line does not read as numbers or an
output has not settled within 1% of its rail.

The kit's references, and the chains of sg13g2_a21o_1 that stand for the wider carry boxes,
are listed in bench/references.yaml. ``make bounds -j`` extracts the kit's cells, runs the
bench on every reference and on each of our drawn cells at tt and ss, and writes
build/bench/bounds.yaml. ``.venv/bin/python -m bbs spec`` then writes a deck of the same bench for
each of our drawn cells, with every case one after another in a single transient, and
signoff/bounds.toml with a [[bench]] for each deck and a [[spec]] row for each cell and
corner, whose limit is the bound of that corner. signoff/bbs.toml includes it, so signoff's
spec check simulates each cell on its own extraction and holds it to its bound. ``make
views`` copies the bounds, the decks and the rows to bench/ and signoff/, and signoff's
rebuilt check compares them with the built ones.

Bounds
------

The figures are those of bench/bounds.yaml at commit 004900a, which ``make bounds`` wrote
again unchanged in the CI run named on the page "Run times". The bench inverter is the swept
bbs_inv_1 of the page "The sizing loop".

.. list-table:: Bounds from the kit's cells
   :header-rows: 1
   :widths: 18 32 16 17 17

   * - Function
     - Kit reference
     - Bench inverter
     - Bound at tt (ps)
     - Bound at ss (ps)
   * - Inverter
     - sg13g2_inv_1
     - sg13g2_inv_1
     - 30.8
     - 46.3
   * - CS-C0
     - sg13g2_a21o_1
     - bbs_inv_1
     - 108.9
     - 169.8
   * - CS-C1
     - two sg13g2_a21o_1 in a chain
     - bbs_inv_1
     - 210.9
     - 331.9
   * - CS-C2
     - three sg13g2_a21o_1 in a chain
     - bbs_inv_1
     - 313.0
     - 494.1
   * - Half adder, S
     - sg13g2_xor2_1
     - bbs_inv_1
     - 106.0
     - 166.8
   * - Half adder, CO
     - sg13g2_and2_1
     - bbs_inv_1
     - 85.6
     - 135.4
   * - Multiplexer
     - sg13g2_mux2_1
     - bbs_inv_1
     - 166.2
     - 265.4
   * - Buffer
     - sg13g2_buf_1
     - bbs_inv_1
     - 64.4
     - 99.5

Our cells in one finger
-----------------------

Finding 10 asks for the one-finger result of every function. The figures of bbs_inv_1 and
bbs_csc0_1 are from the runs that the paragraphs below name. Those of the conventional
peers are from ``make bounds`` in the two-core run of ``.ci/run`` on a fresh clone of commit
73e727e, at their starting widths, as bench/bounds.yaml of that commit holds them.

.. list-table:: Worst delay of our drawn cells against their bounds
   :header-rows: 1
   :widths: 16 28 14 14 28

   * - Cell
     - Widths
     - tt (ps)
     - ss (ps)
     - Against the bound
   * - bbs_inv_1
     - swept, 0.785 and 1.175 µm
     - 30.4
     - 46.2
     - Meets it
   * - bbs_csc0_1
     - swept, r = 1.5 and s = 1.0 from 0.36 and 0.54 µm
     - 108.8
     - 168.1
     - Meets it
   * - bbs_csc0_conv_1
     - starting, units of 0.37 and 0.56 µm
     - 104.6
     - 164.2
     - Meets it
   * - bbs_ha0_conv_1, S
     - starting, units of 0.37 and 0.56 µm
     - 117.1
     - 188.9
     - 13% over at tt and 16% at ss
   * - bbs_ha0_conv_1, CO
     - starting, units of 0.37 and 0.56 µm
     - 96.9
     - 155.8
     - 15% over at tt and 17% at ss

With sg13g2_inv_1's own widths, 0.74 and 1.12 µm, bbs_inv_1 gave 31.1 ps at tt and 47.3 ps
at ss in the same bench and missed the bound by 1%, in ``make bounds`` on the tree of
commit b24a6c1. The two extractions of that run held the same devices with the same
diffusion areas. Ours had 0.62 fF of wiring capacitance on A against the kit's 0.36 fF, which slows the edge that the bench inverter gives it, and about the
same on Y. The sweep widened it to meet the bound.

bbs_csc0_1 inverts in one stage where sg13g2_a21o_1 takes two, which the adder absorbs, as
the plan describes. Its worst edge is G0 falling with T0 = 1 and CI = 0, where Y rises
through the PMOS chain CI–G0 with G0 at the rail end. The paper's pattern, T0 falling with
CI = 1 and G0 = 0, gives 87.4 ps at tt and 131.7 ps at ss.

bbs_csc0_conv_1 takes two stages, as sg13g2_a21o_1 does, and meets the same bound at its
starting widths. bbs_ha0_conv_1 has the topology of the kit's sg13g2_xor2_1 and
sg13g2_and2_1, but its starting widths are narrower than theirs in every device that is
not in series, so it misses both bounds until its sweep. The carry functions of two and
three boxes, the multiplexer and the buffer have no drawn cell of ours yet.

Checks
------

.. list-table:: Checks of the bench
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What it shows
   * - tests/test_bench.py
     - A kit cell's function read from the kit's Liberty, the paper's pattern of
       bbs_csc0_1 and bbs_inv_1, the worst case picked in both orders, a bench inverter
       whose ports come in another order, a chain of kit cells, a cell at its bound and one
       just past it, and failures for a missing case, an unreadable line, a negative delay,
       an unsettled output, an ngspice error and a missing run
   * - tests/test_bench.py, second method
     - bbs_csc0_1's G0 delays in the bench against our tt Liberty, looked up at the
       transition that the Liberty gives the bench inverter into G0 and at the load of two
       bench inverters, within 15% for each edge
   * - ``signoff run signoff/bbs.toml``, spec
     - Each drawn cell's worst delay in the same bench, with signoff's own run of the deck,
       against the bound of each corner. All four rows pass
   * - ``signoff run signoff/bbs.toml``, rebuilt
     - bench/bounds.yaml, the decks and signoff/bounds.toml are what ``make bounds``
       writes again
