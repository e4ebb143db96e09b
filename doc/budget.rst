CI budget
=========

CI must finish within 60 minutes on 8 cores and within the 120-minute hard limit on 2 cores, so the
budget is kept in CPU-minutes, 200 for the whole core library. ``make test`` prints each stage's wall
and CPU time (user plus system, children included).

.. list-table::
   :header-rows: 1

   * - stage
     - planned CPU-minutes
     - measured, tarc_fa_mirror_x1 only
   * - unit tests
     - 2
     - 0.50 (24 s wall)
   * - netlist, build, extract
     - 6
     - 0.09 (4.6 s wall)
   * - characterisation, both corners
     - 60
     - 9.1 (90 s wall, 764 ngspice runs)
   * - leakage sweep and short add simulation
     - 20
     - not built yet
   * - block
     - 20
     - 2.2 (102 s wall)
   * - signoff run
     - 90
     - 3.1 (44 s wall)

The measured column comes from ``.ci/run`` on a clean clone of commit a58607e with an empty HOME,
on 8 cores: 4 minutes 36 seconds wall and 14.5 CPU-minutes in all. ``tarc lib`` reported 382 runs
at each corner, so a transient with its measures costs about 0.6 CPU-s on the extracted full adder.
The unit tests include three small characterisations of hand-worked case cells. The block stage is
the ORFS flow on tarc_add8 (2.2 CPU-minutes) and two OpenSTA runs; signoff's routed check adds about
35 s of DRC and LVS on the block.

Every stage is inside its share with one cell. The slices to come have more arcs per cell, and the
characterisation stage is the one to watch: the plan allows 5 by 3 tables where the measured budget
needs them.
