CI budget
=========

CI must finish within 60 minutes on whatever machine it gets, and a machine may have only 2 cores,
so the budget is kept in CPU-minutes: 120 in all, which 2 cores can just run in an hour. ``make
test`` prints each stage's wall and CPU time (user plus system, children included).

.. list-table::
   :header-rows: 1

   * - stage
     - share
     - measured, three cells
     - measured before, two cells
   * - unit tests
     - 2
     - 0.35 (17 s wall)
     - 0.49
   * - netlist, build, extract
     - 2
     - 0.73 (40 s wall)
     - 0.12
   * - characterisation, both corners
     - 50
     - 56.8 (449 s wall, 7,442 ngspice runs)
     - 61.5
   * - tests of the built cells
     - 1
     - 0.33 (19 s wall)
     - not built then
   * - leakage sweep and short add simulation
     - 10
     - not built yet
     - not built yet
   * - block
     - 5
     - 2.98 (130 s wall)
     - 3.2
   * - signoff run
     - 50
     - 74.9 (644 s wall)
     - 46.2

The measured column comes from ``.ci/run`` on a clean clone of commit 4e044a0 with an empty HOME, on
8 cores: 21 minutes 48 seconds wall and 136.2 CPU-minutes in all, which is over the budget. On
2 cores it would take at least 68 minutes. The column before is from the same kind of run on commit
259d29f (111.7 CPU-minutes), on a slower machine: its tarc_cc_rca4 took 3,358 CPU-s to characterise
at both corners against 1,936 here, so the two columns are not a like-for-like growth.

Characterisation is the one large stage that the project controls. ``tarc lib`` reported, per
corner, 182 runs for tarc_fa_mirror_x1, 1,612 for tarc_cc_rca4 and 1,368 for tarc_cc_manch4, which
took 32 and 21 CPU-minutes at both corners together; the kit composites add 1,118 runs and 2.4
CPU-minutes at tt. The planned repair of the characteriser's time step, reported at 0.67 times
today's CPU per table run on 40 of tarc_cc_rca4's transients and not yet run here, would take the
stage to roughly 40 CPU-minutes.

signoff's share grew most with tarc_cc_manch4: its logic check took 256 s and its arcs check 606 s
of the stage's 644 s of wall time, and arcs on the Manchester slice alone took 37 CPU-minutes in a
run of its own. That share is signoff's, so the project can only keep it from growing by the cells
it adds. The P and G swap fault is planted in the layout alone, so signoff's lvs catches it in
seconds; planted in the schematic as well, it needed a whole logic run (about 300 s on 8 cores).

The whole core (four 4-bit slices and six small cells) therefore projects to more than twice the
budget at today's cost per run. Until it fits, ``signoff/pending`` holds the budget as an unmet
figure; the next cuts are the characteriser's time step, then fewer candidate side states or grids,
measured, never a looser table or tolerance.
