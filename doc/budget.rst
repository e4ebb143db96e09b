CI budget
=========

CI must finish within 60 minutes on whatever machine it gets, and a machine may have only 2 cores,
so the budget is kept in CPU-minutes: 120 in all, which 2 cores can just run in an hour. ``make
test`` prints each stage's wall and CPU time (user plus system, children included).

.. list-table::
   :header-rows: 1

   * - stage
     - share
     - measured, step-controlled tables
     - measured before, first release and the study
   * - unit tests
     - 2
     - 1.05 (60 s wall)
     - 0.99
   * - netlist, build, extract
     - 2
     - 0.92 (49 s wall)
     - 0.94
   * - characterisation, both corners
     - 50
     - 62.8 (570 s wall, 7,454 ngspice runs)
     - 91.7
   * - tests of the built cells
     - 1
     - 0.66 (38 s wall)
     - 0.64
   * - leakage sweep
     - 10, with the short study
     - 5.63 (77 s wall)
     - 6.25
   * - short study: 20 operations of each list at tt
     - with the leakage sweep
     - 12.1 (207 s wall)
     - 12.2
   * - block
     - 5
     - 7.85 (229 s wall)
     - 4.18
   * - signoff run
     - 50
     - 130.3 (1,223 s wall)
     - 130.2

The first column comes from ``.ci/run`` on a clean clone of commit 3835a0e with an empty HOME, on
8 cores: 41 minutes 3 seconds wall and 221.3 CPU-minutes in all, still almost twice the budget. The
column before is the same kind of run on commit 8a7bf70 (247.3 CPU-minutes). The block stage took
more in the newer run although nothing in it changed; a cell drawing ran beside it on the same
machine.

Characterisation
----------------

The table runs now let ngspice's truncation error set the time step and start from their state's
operating point (Characterisation, Runs and sessions). Per cell and corner, in CPU-seconds, from
``.ci/run`` on 2813993 (before) and on 3835a0e (after); the run counts did not change:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - runs
     - before
     - after
     - after: leakage, selection, tables
   * - tarc_fa_mirror_x1
     - tt
     - 182
     - 53.9
     - 30.6
     - 0.6, 4.0, 26.0
   * - tarc_fa_mirror_x1
     - ss
     - 182
     - 58.0
     - 29.7
     - 0.6, 4.3, 24.8
   * - tarc_cc_rca4
     - tt
     - 1,612
     - 1,638.0
     - 1,179.2
     - 54.7, 288.6, 836.0
   * - tarc_cc_rca4
     - ss
     - 1,612
     - 1,582.1
     - 1,029.3
     - 39.2, 279.7, 710.4
   * - tarc_cc_manch4
     - tt
     - 1,368
     - 961.1
     - 690.5
     - 15.7, 267.4, 407.5
   * - tarc_cc_manch4
     - ss
     - 1,368
     - 989.5
     - 659.5
     - 11.8, 259.3, 388.4
   * - kit composites (three)
     - tt
     - 1,118
     - 121.6
     - 121.9
     - selection and leakage only
   * - tarc_sleep_ft_x4
     - tt and ss
     - 12
     - 2.7
     - 2.7
     - its own bench

The stage fell from 90.5 to 62.8 CPU-minutes (0.69 times). The selection runs, which keep the
fixed step, are now a quarter of tarc_cc_rca4's time and two fifths of tarc_cc_manch4's.

Projection for the whole core
-----------------------------

The core adds three 4-bit slices of the size of tarc_cc_rca4 (tarc_cc_manch4_gated, tarc_cc_dyn4
and, already here, tarc_cc_manch4) and five small cells (tarc_xor2_x1, tarc_xnor2_x1, tarc_pg_x1,
tarc_sum4 and the footer). Taking each new slice at the mean of tarc_cc_rca4 and tarc_cc_manch4
(1,779 CPU-s at both corners), each two-input cell at tarc_fa_mirror_x1's 60 CPU-s, tarc_sum4 at four
of those, and the kit composites at twice today's, characterisation comes to about 130
CPU-minutes. These are estimates from the measured cells, not runs of cells that do not exist yet.
tarc_cc_dyn4 has since been drawn: ``make views`` on df199d9 characterised it in 393 CPU-s at tt
and 417 at ss, 238 CPU-s of that in its setup, hold and precharge runs, against the 1,779 assumed
for it, which takes the projection to about 115 CPU-minutes.

signoff's own share is 130 CPU-minutes for three logic cells, of which its arcs check took 1,153 s of
wall time over 1,240 items and its logic check 496 s. If it grows with the arcs, the whole core
would take it past 250 CPU-minutes. With the other stages the core projects to about 400
CPU-minutes, more than three times the budget and more than three hours on 2 cores. signoff's share
alone is over the budget, so no cut inside the project can bring CI within an hour on 2 cores, and
``signoff/pending`` keeps the budget as an unmet figure.

The project's next cut is in the selection pass. On tarc_cc_rca4 it runs 380 transients to pick 48
grids, and on tarc_cc_manch4 406 to pick 30; fewer candidate side states, with each dropped state
shown by a run to be no slower than the one kept, would take up to a quarter to two fifths of the
slices' time. The tables' grids and their tolerance stay as they are.
