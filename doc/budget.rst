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
     - 0.47 (22 s wall)
   * - netlist, build, extract
     - 6
     - 0.08 (3.8 s wall)
   * - characterisation, both corners
     - 60
     - 7.4 (69 s wall, 764 ngspice runs)
   * - leakage sweep and short add simulation
     - 20
     - not built yet
   * - block
     - 20
     - not built yet
   * - signoff run
     - 90
     - 1.6 (17 s wall)

The measured column comes from ``.ci/run`` on a clean clone of commit 08167f7 with an empty HOME,
on 8 cores: 2 minutes 3 seconds wall and 9.7 CPU-minutes in all. ``tarc lib`` reported 382 runs at
each corner, in 180 CPU-s at tt and 255 CPU-s at ss, so a transient with its measures costs about
0.5 CPU-s on the extracted full adder. The unit tests include three small characterisations of
hand-worked case cells.

Every stage is inside its share with one cell. The slices to come have more arcs per cell, and the
characterisation stage is the one to watch: the plan allows 5 by 3 tables where the measured budget
needs them.
