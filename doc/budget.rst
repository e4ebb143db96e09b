CI budget
=========

CI must finish within 60 minutes on whatever machine it gets, and a machine may have only 2 cores,
so the budget is kept in CPU-minutes: 120 in all, which 2 cores can just run in an hour. ``make
test`` prints each stage's wall and CPU time (user plus system, children included).

.. list-table::
   :header-rows: 1

   * - stage
     - share
     - measured, first release and the study
     - measured before, three cells
   * - unit tests
     - 2
     - 0.99 (56 s wall)
     - 0.35
   * - netlist, build, extract
     - 2
     - 0.94 (50 s wall)
     - 0.73
   * - characterisation, both corners
     - 50
     - 91.7 (729 s wall, 7,454 ngspice runs)
     - 56.8
   * - tests of the built cells
     - 1
     - 0.64 (38 s wall)
     - 0.33
   * - leakage sweep
     - 10, with the short study
     - 6.25 (87 s wall)
     - not built then
   * - short study: 20 operations of each list at tt
     - with the leakage sweep
     - 12.2 (209 s wall)
     - not built then
   * - block
     - 5
     - 4.18 (181 s wall)
     - 2.98
   * - signoff run
     - 50
     - 130.2 (1,102 s wall)
     - 74.9

The first column comes from ``.ci/run`` on a clean clone of commit 8a7bf70 with an empty HOME, on
8 cores: 41 minutes 1 second wall and 247.3 CPU-minutes in all, about twice the budget. On 2 cores
it would take over two hours. The column before is from the same kind of run on commit 4e044a0
(136.2 CPU-minutes) on another machine. The two are not a like-for-like growth: in a run on commit
4229f4f on this machine, the same 1,612 transients of tarc_cc_rca4 took 3,194 CPU-s at both corners
against 1,936 there, and signoff's arcs check on the same three logic cells took 1,014 s of wall
time against 606 s, so this machine ran the same work about 1.6 to 1.7 times slower.

What the first release added costs little: the footer's Liberty entry and bench take 2 CPU-s in
``tarc lib``, ``tarc leak`` 3.2 CPU-minutes per corner, and signoff's footer and leak benches and
the footer fault about a minute. The leakage states of ``tarc lib`` now run as one sweep per cell
(``doc/power.rst``). That took the kit composites at tt from 234 CPU-s, in a ``tarc lib`` run on
this machine before the change (with other runs sharing it), to 106 CPU-s in the run on 4229f4f.
The short study's 12.2 CPU-minutes are 8 decks of about 90 CPU-s, node capacitances included.

Characterisation is the one large stage that the project controls. ``tarc lib`` reported, per
corner, 182 runs for tarc_fa_mirror_x1, 1,612 for tarc_cc_rca4 and 1,368 for tarc_cc_manch4, which
took 1.7, 53.2 and 30.4 CPU-minutes at both corners together in the run on 4229f4f; the kit
composites add 1,118 runs and 1.8 CPU-minutes at tt. The planned repair of the characteriser's time step,
reported at 0.67 times today's CPU per table run on 40 of tarc_cc_rca4's transients and not yet run
here, would take the stage to roughly 60 CPU-minutes on this machine.

signoff's share grew most with tarc_cc_manch4. In the run on 4229f4f its logic check took 392 s and
its arcs check 1,014 s of the stage's 1,072 s of wall time (checks run side by side); at 4e044a0,
arcs on the Manchester slice alone took 37 CPU-minutes in a run of its own. That share is signoff's, so the project can only keep it from growing by the cells
it adds. The P and G swap fault is planted in the layout alone, so signoff's lvs catches it in
seconds; planted in the schematic as well, it needed a whole logic run (about 300 s on 8 cores).

The whole core (four 4-bit slices and six small cells) therefore projects to more than twice the
budget at today's cost per run. Until it fits, ``signoff/pending`` holds the budget as an unmet
figure; the next cuts are the characteriser's time step, then fewer candidate side states or grids,
measured, never a looser table or tolerance.
