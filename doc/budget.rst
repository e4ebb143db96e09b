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
     - 0.04 (2.6 s wall)
   * - netlist, build, extract
     - 6
     - 0.09 (4.3 s wall)
   * - characterisation, both corners
     - 60
     - not built yet
   * - leakage sweep and short add simulation
     - 20
     - not built yet
   * - block
     - 20
     - not built yet
   * - signoff run
     - 90
     - 1.8 (22 s wall)

The measured column comes from ``.ci/run`` on a clean clone of commit 1221105 with an empty HOME,
on 8 cores: 38 s wall and 2.1 CPU-minutes in all. With one cell every stage is far inside its share,
so the plan's table stands until the characterisation and the block give figures that can correct it.
