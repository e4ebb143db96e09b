CI budget
=========

CI must finish within 60 minutes on whatever machine it gets. The machines so far have had 8 cores,
and a later one may have only 2, so the budget is kept both as CPU per stage and as the whole run's
wall time on 8 cores. ``make test`` prints each stage's wall and CPU time (user plus system, children
included) when the stage ends.

Stages whose inputs are ready run side by side: the unit tests beside the build, the leakage sweep
(a stage per corner) and the short study beside characterisation, and the built tests beside the
block. The critical path is the build, characterisation, the block and ``signoff run``, so the other
stages run under ``nice`` and take the cores that it leaves idle. Every process pool starts its
sessions with the most runs first, so that a long session does not end alone.

Stages that share the machine inflate each other's CPU (the block once rose from 4.2 to 7.9
CPU-minutes beside a cell drawing, review row D4), so the CPU of each stage below comes from a run
with one stage at a time (``make test SERIAL=1``), and CI's wall time from the side-by-side run.
All runs were taken on one 8-core machine in one session, each on a clean clone with an empty HOME.

.. list-table::
   :header-rows: 1

   * - stage
     - before: 7413ad7, one at a time
     - after: 6552aba, one at a time
   * - unit tests
     - 0.86 (47 s wall)
     - 1.02 (54 s wall)
   * - netlist, build, extract
     - 0.68 (29 s wall)
     - 0.74 (30 s wall)
   * - characterisation, both corners
     - 45.2 (454 s wall)
     - 53.5 (432 s wall)
   * - leakage sweep, both corners
     - 3.90 (64 s wall)
     - 7.28 (218 s wall, a stage per corner)
   * - short study: 20 operations of each list at tt
     - 8.91 (160 s wall)
     - 6.95 (73 s wall)
   * - tests of the built cells
     - 1.19 (70 s wall)
     - 3.03 (180 s wall)
   * - block
     - 4.91 (164 s wall)
     - 3.97 (141 s wall)
   * - signoff run
     - 90.5 (787 s wall)
     - 92.6 (814 s wall)
   * - whole run
     - 156.5 (29 min 53 s wall)
     - 169.2 (32 min 29 s wall)

CPU is in CPU-minutes. Before, ``make test`` ran one stage at a time anyway, so its run is also CI's
wall time then. During the first 20 minutes of that run the machine also ran a few single ngspice
sessions of other work, so its characterisation and study figures may be a few percent high.

After, the side-by-side ``.ci/run`` on a clean clone of 9ecf580 took 23 minutes 55 seconds wall and
166.2 CPU-minutes, against 29 minutes 53 seconds before. Its critical path was the build and extract
(35 s), characterisation (474 s, against 432 s alone), the block (145 s) and ``signoff run`` (775 s).
The niced stages took longer in wall time beside it (the unit tests 250 s, the leakage sweep 540 s,
the short study 490 s, the built tests 778 s) and each ended before the stage after it on the
critical path needed it. That commit is 6552aba with two repairs that only side-by-side stages need: the
extract stage also extracts the kit cells of the composites and topologies, so that no two stages
start ``signoff extract`` at once, and the block's flow and signoff get none of the outer make's
flags, whose ``--jobs`` had let ORFS run its own stages out of order.

What moved between the two, besides the scheduling:

* The dynamic adder joined the leakage sweep and the study (tarc_cc_dyn4's own sweep was there
  before). Its 1,024 states, each clock edge walked in eight steps, took 124 to 143 CPU-s per corner
  in one session, the longest of the sweep, which is why each corner's sweep is a stage of its own.
* tarc_cc_dyn4's clock arcs now choose their side states at the table's four corners too (review
  B14): 1,749 selection runs and 600 table runs at ss, against 645 and 350, about 9.5 CPU-minutes
  over both corners.
* The constraints (setup, hold and precharge of tarc_cc_dyn4) run in the characteriser's first
  pass instead of in a pool of their own after it, so no core waits between them.
* The short study takes the full-propagate vectors and the node capacitances once per topology
  and corner instead of once per list: 10 list decks of 21 windows and 5 vector decks of 14 windows,
  against 8 decks of 35 windows, and 5 capacitance runs against 8. It fell from 8.91 to 6.95
  CPU-minutes with a fifth topology added.
* The built tests gained the direct transient of the dynamic adder and the runs of every legal
  state of tarc_cc_dyn4 at ss that stand in for signoff's sampled items (about 110 CPU-s).

A table point that a selection run has already simulated in the chosen side state is still
simulated again. The selection runs keep a fixed step, which review B12 found up to 5 % off at one
table corner, and the table's point under step control is the figure that the Liberty must hold;
making the mid-table selection runs step-controlled would cost more than the one point in 25 that
it saves.

Two changes since then raise the stage's CPU. tarc_xor2_x1 and tarc_xnor2_x1 joined the library, at
about 26 CPU-s each over both corners, and every non-unate arc now keeps the slowest state of each
sense of its input's edge (review row B15), which took tarc_cc_rca4's table runs from 720 to 1,725
at tt. ``tarc lib --update-views`` on the tree after d5c6a68, alone on the machine, took 84.3
CPU-minutes and 653 s of wall time, against 53.5 and 432 s in the one-at-a-time run of 6552aba;
tarc_cc_rca4 alone took 1,455 CPU-s at tt and 1,165 at ss. signoff's abutment check, which sets every
pair of cells side by side in every flip, took 434 s of wall time with seven cells and four kit
cells, against 57 s with five and three.

The side-by-side ``.ci/run`` on a clean clone of dd60477, with tarc_xor2_x1, tarc_xnor2_x1,
tarc_sum4 and tarc_pg_x1 in the library and the Manchester and dynamic adders built from the last
two, took 32 minutes 13 seconds wall and 229 CPU-minutes, with one single-session bench run beside it
for about a minute during characterisation. Its critical path was the build and extract (38 s),
characterisation (813 s, 89.4 CPU-minutes), the block (139 s) and ``signoff run`` (935 s,
108.4 CPU-minutes, with 2,187 arcs items against 1,638 and the abutment check at about 210 s). The
niced stages ended before the critical path needed them: the leakage sweep's two stages 886 s
(9.7 CPU-minutes), the short study 810 s (9.6), the built tests 911 s (4.5). tarc_sum4 took
107 CPU-s at tt and 99 at ss and tarc_pg_x1 16 and 14. These are side-by-side figures, a few
percent above what each stage takes alone.

The side-by-side ``.ci/run`` on a clean clone of d8a1c80, where held side inputs also take the
carry into an input's bit at both levels (Characterisation, Side states), took 30 minutes 50
seconds wall and 218 CPU-minutes. Its critical path was the build and extract (39 s),
characterisation (843 s, 92.7 CPU-minutes), the block (151 s, 5.4) and ``signoff run`` (782 s,
92.0 CPU-minutes, 2,181 arcs items). The niced stages ended before the critical path needed them:
the unit tests 411 s (1.5 CPU-minutes), the leakage sweep's two stages 915 and 926 s (5.3 and 5.8),
the short study 838 s (9.5), the built tests 784 s (4.2). The rule took tarc_cc_rca4's candidate
side states from 272 to 316; alone on the machine, ``tarc lib --update-views`` on df9fda3 took
95.1 CPU-minutes and 736 s of wall time, tarc_cc_rca4 1,396 CPU-s at tt and 1,307 at ss.

Characterisation by cell
------------------------

Per cell and corner, in CPU-seconds, from the one-at-a-time run of 6552aba; the run counts are the
characteriser's own.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - runs
     - CPU-s
     - leakage, selection, tables, constraints
   * - tarc_fa_mirror_x1
     - tt
     - 182
     - 25.2
     - 0.5, 3.2, 21.5
   * - tarc_fa_mirror_x1
     - ss
     - 182
     - 24.2
     - 0.4, 3.5, 20.3
   * - tarc_cc_rca4
     - tt
     - 1,612
     - 565.6
     - 21.8, 160.1, 383.7
   * - tarc_cc_rca4
     - ss
     - 1,612
     - 533.7
     - 15.3, 156.3, 362.1
   * - tarc_cc_manch4
     - tt
     - 1,368
     - 354.6
     - 7.6, 130.1, 216.8
   * - tarc_cc_manch4
     - ss
     - 1,368
     - 403.4
     - 6.7, 135.5, 261.2
   * - tarc_cc_dyn4
     - tt
     - 2,624
     - 469.1
     - 7.4, 296.2, 59.7, 105.8
   * - tarc_cc_dyn4
     - ss
     - 2,834
     - 709.6
     - 7.7, 438.0, 134.6, 129.3
   * - kit composites (four)
     - tt
     - 1,451
     - 84.7
     - selection and leakage only
   * - tarc_sleep_ft_x4
     - tt and ss
     - 12
     - 2.8
     - its own bench

Projection for the whole core
-----------------------------

The core still adds tarc_cc_manch4_gated, tarc_xor2_x1, tarc_xnor2_x1, tarc_pg_x1 and tarc_sum4, and
the gated Manchester adder in the leakage sweep and the study. These are estimates from the measured
cells, not runs of cells that do not exist yet:

* characterisation: the gated slice at 1.2 times tarc_cc_manch4 (910 CPU-s over both corners, for
  its EN arcs and states), each two-input cell at 30 to 40 CPU-s, tarc_sum4 at four two-input cells
  and their composites at 50, about 20 CPU-minutes more, so about 73;
* leakage sweep, study, block and built tests: about 3 CPU-minutes more together (a sixth
  topology in the study and the sweep);
* signoff: its arcs check runs 1,638 items on today's four logic cells (90 on tarc_fa_mirror_x1, 456
  on tarc_cc_rca4, 694 on tarc_cc_manch4, 398 on tarc_cc_dyn4); taking the gated slice at 800 and
  the small cells at about 240 together, the items grow by 63 %, and with the other checks held
  level signoff comes to about 143 CPU-minutes.

That is about 240 CPU-minutes for the whole core. On 8 cores the critical path (build,
characterisation, block, ``signoff run``) scales with the two long stages: characterisation from
432 to about 590 s and signoff from 814 to about 1,250 s, so CI comes to about 34 minutes of wall
time with the other stages beside them. On 2 cores even a fully loaded machine needs the CPU over
two, about 120 minutes, and today's 169 CPU-minutes already need 85, so CI cannot finish within an
hour on 2 cores; with the whole core, signoff's own share would be about 72 minutes there.
``signoff/pending`` keeps the 2-core budget as an unmet figure.
