Run times
=========

CI runs ``bash .ci/run``, which installs its Debian packages and then calls ``make test``.
Each step prints its wall time as a line ``time: STEP N s``. The budget is 60 minutes on two
cores, and "Architecture of the branch-based cell library", section "Budgets", gives the
estimate for each step of the finished library.

Measured steps
--------------

We ran ``.ci/run`` once in a fresh clone of commit d5f86f8, with an empty HOME, a read-only
copy of shared/ beside it and the run held to two of the machine's eight cores by
``taskset -c 0,1``. The table gives the times that this run printed.

.. list-table:: Step times of the run of commit d5f86f8 on two cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Content
   * - apt
     - 5 s
     - ``apt-get update`` and the install of make, patch, git and iverilog
   * - install
     - 14 s
     - the package and its Python dependencies from PyPI
   * - cells
     - 4 s
     - drawing bbs_inv_1, bbs_csc0_1 and bbs_tap with their views under build/, and the
       model of bbs_ha0_1
   * - lib
     - 136 s
     - ``signoff extract`` of the three drawn cells and their characterisation at tt and
       ss, two runs side by side
   * - models
     - 4 s
     - the Verilog models with specify delays from the tt Liberty
   * - unit
     - 9 s
     - the unit tests, with the hand checks of bbs_inv_1
   * - figure3
     - 4 s
     - tb/figure3_tb.v under Icarus Verilog
   * - signoff
     - 41 s
     - ``signoff run signoff/bbs.toml``, whole
   * - widths
     - 71 s
     - drawing the width cases of bbs_inv_1 and bbs_csc0_1 and ``signoff run
       signoff/widths.toml --only drc,lvs,pex,lef,logic``
   * - test, in all
     - 290 s
     - ``make test``, from its install to the list of open items

The whole of ``.ci/run`` took 295 s.

Characterisation
----------------

Each cell at each corner is one ngspice run, and the table gives the wall time of each
run. The first column is from the CI run above, on two cores. The second is from ``make lib
-j8`` on all eight cores of the machine, on the same tree right after it.

.. list-table:: Characterisation time per cell and corner
   :header-rows: 1
   :widths: 30 20 25 25

   * - Cell
     - Corner
     - Two cores
     - Eight cores
   * - bbs_inv_1
     - tt
     - 8 s
     - 6 s
   * - bbs_inv_1
     - ss
     - 8 s
     - 7 s
   * - bbs_csc0_1
     - tt
     - 114 s
     - 109 s
   * - bbs_csc0_1
     - ss
     - 116 s
     - 108 s
   * - bbs_tap
     - tt
     - 0 s
     - 1 s
   * - bbs_tap
     - ss
     - 1 s
     - 1 s
   * - ``make lib``, in all
     - both
     - 136 s
     - 121 s

bbs_csc0_1 runs 588 transients at each corner, 490 for the 7 × 7 tables of its ten
switching edges and 98 for its fourteen edges that move no output, against 98 for
bbs_inv_1. Its two
runs set the total, so more cores than runs do not shorten it. bbs_ha0_1 is not drawn and
not characterised, so the plan's four cells at two corners have not been timed together.

Steps still to come
-------------------

The library block through the flow, the sizing loop and the cross-check do not exist yet,
and the fault re-runs of ``signoff run`` start with the first planted fault. Their
estimates stay in the plan until each step lands and is measured here.
