Run times
=========

CI runs ``bash .ci/run``, which installs its Debian packages and then calls ``make test``.
Each step prints its wall time as a line ``time: STEP N s``. The budget is 60 minutes on two
cores, and "Architecture of the branch-based cell library", section "Budgets", gives the
estimate for each step of the finished library.

Measured steps
--------------

We ran ``.ci/run`` once in a fresh clone of commit e5d1a72, with an empty HOME, a read-only
copy of shared/ beside it and the run held to two of the machine's eight cores by
``taskset -c 0,1``. The table gives the times that this run printed.

.. list-table:: Step times of the run of commit e5d1a72 on two cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Content
   * - apt
     - 6 s
     - ``apt-get update`` and the install of make, patch, git and iverilog
   * - install
     - 11 s
     - the package and its Python dependencies from PyPI
   * - cells
     - 0 s
     - drawing bbs_inv_1, bbs_csc0_1 and bbs_tap with their views under build/, and the
       model of bbs_ha0_1
   * - unit
     - 5 s
     - the unit tests
   * - figure3
     - 0 s
     - tb/figure3_tb.v under Icarus Verilog
   * - signoff
     - 40 s
     - ``signoff run signoff/bbs.toml``, whole
   * - widths
     - 76 s
     - drawing the width cases of bbs_inv_1 and bbs_csc0_1 and ``signoff run
       signoff/widths.toml --only drc,lvs,pex,lef,logic``
   * - test, in all
     - 132 s
     - ``make test``, from its install to the list of open items

The whole of ``.ci/run`` took 138 s. Within the library's sign-off run, KLayout's DRC of
each cell between two taps took 34 s
and the abutment array 39 s, and they ran side by side. Within the run of the width cases,
DRC took 23 s. Drawing the four cases of bbs_csc0_1 alone took 42 s on one core of the same
tree, most of it the placement search of the folded case, which has no recorded placement.

Steps still to come
-------------------

Characterisation, the library block through the flow and the cross-check do not exist yet,
and the fault re-runs of ``signoff run`` start with the first planted fault. Their
estimates stay in the plan until each step lands and is measured here.
