CI budget
=========

CI must finish within 60 minutes on 8 cores and within the 120-minute hard limit on 2 cores, so the
budget is kept in CPU-minutes, 200 for the whole core library. ``make test`` prints each stage's wall
and CPU time (user plus system, children included).

.. list-table::
   :header-rows: 1

   * - stage
     - plan's CPU-minutes
     - measured, tarc_fa_mirror_x1 and tarc_cc_rca4
     - corrected share for the first release
   * - unit tests
     - 2
     - 0.49 (23 s wall)
     - 2
   * - netlist, build, extract
     - 6
     - 0.12 (5 s wall)
     - 2
   * - characterisation, both corners
     - 60
     - 61.5 (515 s wall, 4,162 ngspice runs)
     - 125
   * - leakage sweep and short add simulation
     - 20
     - not built yet
     - 20
   * - block
     - 20
     - 3.2 (132 s wall)
     - 6
   * - signoff run
     - 90
     - 46.2 (426 s wall)
     - 65

The measured column comes from ``.ci/run`` on a clean clone of commit 259d29f with an empty HOME,
on 8 cores: 18 minutes 30 seconds wall and 111.7 CPU-minutes in all (user plus system).

Characterisation is where the plan was wrong. ``tarc lib`` reported, per corner, 182 runs in about
60 CPU-s for tarc_fa_mirror_x1 and 1,612 runs in 1,631 CPU-s (tt) and 1,727 CPU-s (ss) for
tarc_cc_rca4, whose 33 arcs need 48 grids even with grids shared within 2 % and 5 by 3 tables; a
run on the extracted slice costs about 1 CPU-s against 0.33 on the full adder. The kit composites
that the datasheets are set against add 574 runs and 3 CPU-minutes. tarc_cc_manch4 has the same
pins as tarc_cc_rca4, so the first release is expected to need about twice today's figure, which is
the corrected share above. signoff's logic and arcs checks grow the same way: on tarc_cc_rca4 they
took 358 s and 422 s of wall time, most of the signoff stage.

The corrected shares add up to 220 CPU-minutes, more than the plan's 200. On 8 cores that is about
30 minutes of wall time, inside the 60-minute limit; on 2 cores it is about 110 minutes, close to
the 120-minute hard limit, so the next slice's characterisation has to come in under its share or
the stage has to be cut (fewer grids, not looser tables). The block and the early stages are well
inside their shares.
