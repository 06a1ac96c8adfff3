Run times
=========

CI runs ``bash .ci/run``, which installs its Debian packages and then calls ``make test``.
Each step prints its wall time as a line ``time: STEP N s``. The budget is 60 minutes on two
cores, and "Architecture of the branch-based cell library", section "Budgets", gives the
estimate for each step of the finished library.

Measured steps
--------------

We ran ``.ci/run`` once in a fresh clone of commit c83ba66, with an empty HOME, a read-only
copy of shared/ beside it and the run held to two of the machine's eight cores by
``taskset -c 0,1``. The table gives the times that this run printed.

.. list-table:: Step times of the run of commit c83ba66 on two cores
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Wall time
     - Content
   * - apt
     - 4 s
     - ``apt-get update`` and the install of make, patch and git
   * - install
     - 10 s
     - the package and its Python dependencies from PyPI
   * - cells
     - 0 s
     - drawing bbs_inv_1 and bbs_tap with their views under build/
   * - unit
     - 4 s
     - the unit tests
   * - signoff
     - 28 s
     - ``signoff run signoff/bbs.toml``, whole
   * - widths
     - 21 s
     - drawing the five width cases of bbs_inv_1 and ``signoff run signoff/widths.toml
       --only drc,lvs,pex,lef,logic``
   * - test, in all
     - 63 s
     - ``make test``, from its install to the list of open items

The whole of ``.ci/run`` took 68 s. Within the library's sign-off run, KLayout's DRC of each
cell between two taps took 22 s and the abutment array 27 s, and they ran side by side.
Within the run of the width cases, DRC took 19 s.

Steps still to come
-------------------

Characterisation, the library block through the flow and the cross-check do not exist yet,
and the fault re-runs of ``signoff run`` start with the first planted fault. Their
estimates stay in the plan until each step lands and is measured here.
