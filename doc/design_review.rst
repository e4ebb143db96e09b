Design review
=============

Before any cell was drawn, the plan's review ("Design review of the tarc plan") worked concrete cases
in ngspice 45 on transistor-level stand-ins of the cells. A second set of cases (S1 to S3) came from
reading the plan and the specification, without simulation. The numbers in the failing cases of
R1 to R12 come from those stand-ins, so they show the size of each effect and are not figures of our
cells. Rows from B1 on came up while building the cells, and their numbers are our cells' own.

Each row names the test or run that covers it. Where that test or run does not exist yet, the
row says which part of the library brings it, and ``signoff/pending`` holds a row for that part.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A gated Manchester slice without isolation, EN low, A0 = B0 = 1 and CI = 0: VGND floats to
       0.62 V, the CI pass switch conducts into its driver and the ungated sum row reads mid-rail
       levels. Standby reached 82 uA against 28 nA with EN high.
     - No pin of a gated cell touches a switch channel (CI enters through an inverter pair), every
       output leaves through an always-on AND with EN, and ``tarc leak`` fails a gated output that
       sits more than 10 % of VDD from a rail in standby.
     - ``tarc leak`` has both checks, and ``tests/test_leak.py`` runs them on case cells: a gated
       cell with isolation passes, and one without it, whose VGND sits near mid-rail, fails on its
       outputs. tarc_cc_manch4_gated's schematic has the fix, and on its schematic netlist at tt
       every output sat within 31 nV of 0 V in all 512 standby states. The state A = 0001,
       B = 0001, CI = 0 is kept in ``tests/cases/gated_r1_state.txt`` and
       ``tests/built/test_gated.py`` reads it back from both corners' sweeps. Not built yet: the
       cell's layout, so neither that test nor signoff logic runs on it.
   * - R2
     - high
     - NMOS-only pass switches in the Manchester chain: at ss the restoring inverter's input reached
       only 0.60 V after 6 ns, CI to CO took 3.13 ns against 0.37 ns with transmission gates, and
       worst-state leakage rose to 21 nA.
     - The carry switch is a transmission gate on P and its complement, and every output is
       buffered inside the cell.
     - tarc_cc_manch4 is built this way: signoff logic passes on it at tt and ss, and ``tarc lib``
       finds every one of its 512 input states on the function at both corners. Not built yet: add
       time from ``tarc sim`` and the leakage sweep.
   * - R3
     - high
     - Characterisation counted from the cells' functions needs about 8,500 separate ngspice runs
       (46 minutes on 8 cores), far over the stage budget, and a looser time step moved a delay by
       8 %.
     - One transient per input edge, side state and table point, many transients per ngspice
       session, budgets in CPU-minutes, run count and CPU time printed on every run, and 5 by 3
       tables where the budget needs them.
     - ``tarc lib`` prints its run count and CPU time per cell and corner, and CI prints each
       stage's wall and CPU time (``make test``). Measured figures are in ``doc/budget.rst``.
   * - R4
     - high
     - Side states taken from the Boolean function alone miss the next stage's switch: CI to C1 was
       22 to 29 % slower with it on, so signoff's arcs check finds the table fast.
     - The candidate side states of an arc are the output's inputs plus the switches on its node up
       to the next restoring inverter, and the slowest at mid-table fills the table.
     - The candidate side inputs of an output are the inputs that reach it through its
       channel-connected stages and their gates, logic cone or not. ``tests/test_characterise.py``
       checks this on a buffer whose inner node a switch outside the cone loads (more than 10 %
       slower, and chosen). On tarc_cc_manch4, ``tests/built/test_manch4.py`` checks that A1 and B1
       are candidates of CI to C1, that CI to C1 at mid-table and tt takes 0.549 ns with bit 1's
       transmission gate on against 0.519 ns with it off (6 % slower), and that the Liberty table
       holds the slower; signoff arcs passes on the slice.
   * - R5
     - high
     - A characteriser that writes into the committed views lets CI regenerate them before
       ``signoff run``, so the rebuilt check compares fresh with fresh and never judges git.
     - Every view is built into ``build/``, ``views/`` is written only by an explicit
       ``--update-views``, and ``[[rebuilt]]`` pairs ``views/`` with ``build/``.
     - signoff rebuilt on the LEF, both Liberty files and the Verilog models; ``tarc build`` and
       ``tarc lib`` write ``views/`` only with ``--update-views``. The planted fault
       ``stale_liberty`` (an edited committed area) is caught by rebuilt.
   * - R6
     - high
     - tarc_cc_dyn4 over all 1,024 vectors: 700 have some P = G = 1, which tarc_pg_x1 never gives,
       capping the match at 87 %. The gated slice's 512 EN-low vectors all read 1 where the function
       gives 0.
     - ``legal`` excludes P and G both high and the Verilog gives x there; the gated slice's Verilog
       gives 0 on every output while EN is low.
     - signoff logic on tarc_cc_dyn4 at tt and ss, with ``legal`` and ``precharge = "!ADD"``, and
       ``tarc lib``'s check of its 324 legal states. Not built yet: tarc_cc_manch4_gated.
   * - R7
     - medium
     - Manchester pins taken straight from the chain: loading C1, C2 and P with the sum row slowed CI
       to CO by 26 to 40 %, which a Liberty arc does not show.
     - Every output of the slice is buffered inside the cell.
     - ``tests/built/test_manch4.py``: two chained slices loaded as in tarc_add8 (a tarc_sum4 on
       every C and P pin, the lower CO also on the upper CI, the upper CO on a register), CI to CO
       in one transient of the extracted netlists against the two Liberty arcs summed at the loads
       that the Liberty pins give, within 10 %. At tt and an input slew of 0.3294 ns the sums were
       0.861 ns rising and 0.854 ns falling, the transients 0.871 and 0.862 ns (the work tree of
       commit 2115baf). Not built yet: the
       same sum against ``tarc sim``.
   * - R8
     - medium
     - A 2.96 um footer slowed the carry-out fall by 32 % and left 16 % of the ungated standby
       leakage; 11.84 um cost 7.6 % and left 34 %.
     - The gated cell's footer width is a generator parameter set by a sweep bench that prints both
       figures, and the specification bounds both.
     - Not built yet: spec rows gated_leak_ratio and gated_add_penalty, and the sweep table in the
       gated cell's datasheet.
   * - R9
     - medium
     - An 8-bit leakage sweep over 2^17 states for seven variants takes about 9 hours on 8 cores, and
       one serial add deck of every topology over 5 minutes per corner.
     - The 8-bit worst and least are composed from the 4-bit tables and checked by one direct 8-bit
       ``.op`` at each; all states of a cell share one session; one add deck per topology runs in
       the pool.
     - ``tarc leak`` composes each topology's 8-bit worst and least from its 4-bit table and checks
       them by direct operating points (unit tests in both orders and just past the 5 % band; the
       four topologies agreed within 0.001 % at tt). ``tarc sim`` runs one deck per topology in the
       pool, and CI prints the study's stage time.
   * - R10
     - medium
     - ``.op`` leakage of 13.8 nA against a transient tail of 219 nA at 1 us and 36 nA at 10 us; a
       gated standby transient aborted with "timestep too small".
     - Start from the previous state's ``.op``, apply the real edge, use ``method=gear`` with a
       0.1 us maximum step, and run until the supply current moves less than 5 % over the last
       decade, in the state that holds the slowest node.
     - ``bench/leak.py``, run by signoff at tt and ss for tarc_fa_mirror_x1, tarc_cc_rca4 and
       tarc_cc_manch4 against spec row leak_op_vs_tran; ``tests/test_leak.py`` holds the settle
       rule just past 5 % and a tail that never settles.
   * - R11
     - medium
     - A partial-swing carry node crossing 55 to 60 % of VDD only after 4.9 to 9.3 ns at ss is never
       counted by a fixed VDD/2 band with hysteresis.
     - A transition is a move of more than half of the node's own settled swing, with the settled
       levels printed, and the add period lets every node settle at ss.
     - ``tests/test_study.py`` (a 0.6 VDD pulse on a node that settles at 0 and 0.6 VDD, glitches
       just either side of half the swing); ``tarc sim`` fails a deck in which a node has not settled
       by the end of its window, and prints each node's settled levels.
   * - R12
     - medium
     - A node-count estimate from gate and wiring capacitance alone is 38 to 44 % low on a
       Manchester node (4.55 fF of junction) and about 17 % low on a mirror-adder carry node.
     - Node load is the whole capacitance, junction included.
     - ``tests/built/test_nodecap_built.py``: the chain node n1 of tarc_cc_manch4 read 8.60 fF by
       ``tarc/nodecap.py`` and 8.61 fF from 0 to VDD ramps extrapolated to zero length, within 10 %.
   * - S1
     - high
     - The exhaustive bench's 95 % bar passes a slice that cannot carry through four bits: in
       tarc_cc_manch4 a CI that never reaches CO when A xor B = 1111 is 16 of 512 vectors
       (96.9 % match), and in tarc_cc_dyn4 it is one of 324 legal vectors. That vector is also the
       longest discharge path against every keeper, so it is the likeliest to fail at ss.
     - No percentage bar. The exhaustive bench runs every legal vector at tt and ss and fails on any
       miss. A miss stands as its own row in ``signoff/pending`` naming the cell, corner and vector,
       so CI can stay green while the release stays blocked.
     - Static cells: ``tarc lib`` sets every input state of the extracted netlist at tt and ss in
       its leakage runs and compares every output with the function, and a miss that
       ``signoff/pending`` does not list stops it (``tests/test_lib.py``, and in
       ``tests/test_characterise.py`` the stuck-output case and the cases just inside and just past
       the 10 % band). It covers every static cell. For tarc_cc_dyn4,
       ``tests/built/test_dyn4.py`` runs all 162 legal vectors as a precharge and then an
       evaluation on the extracted netlist at tt and ss, each vector with CI high also with CI
       rising 1 ns into evaluation (243 runs per corner), and fails on any output off its rail that
       ``signoff/pending`` does not list. None missed.
   * - S2
     - high
     - Two chained tarc_cc_dyn4 share ADD. When the lower slice generates and the upper propagates,
       the lower CO is at its precharge value until ADD rises, so the upper CI moves during
       evaluation. The stated rule (inputs stable before ADD rises) does not hold for CI, a cell
       built to it may idle with CO high and falsely discharge the upper slice, and Liberty written
       to the rule has no CI-to-carry arc in evaluation.
     - CI is exempt from the rule: it may rise once while ADD is high, and C and CO are low during
       precharge, so an upper slice sees a low CI until the lower one evaluates. tarc_cc_dyn4 gets
       CI-to-carry arcs in evaluation, and its tests include a late CI and the chained pair.
     - tarc_cc_dyn4 has rise-only CI-to-carry arcs taken with ADD high, and the late-CI vectors
       above. ``tests/built/test_dyn4.py`` chains two slices on one ADD at tt and ss: with the lower
       slice generating, every upper carry ends high; in the next evaluation, with it not
       generating, no upper carry rises past a tenth of VDD.
   * - S3
     - medium
     - The dynamic adder does not start until ADD rises, and the plan does not say when that is in
       ``tarc sim``. Measured from the operands with ADD at half a 10 ns period, add time is 5.3 ns;
       measured from ADD it is 0.3 ns and omits the P and G delay. The true need is about 0.4 ns,
       and no specification row covers the figure that ranks the styles.
     - The dynamic adder's add time is the time from the operands to the last settled P or G, plus
       the setup required before ADD, plus ADD rising to the last sum or carry-out. Precharge time
       is reported beside it.
     - ``tarc sim`` takes the dynamic adder's three parts, each the worst over every window, and its
       precharge time, and ``tarc compare`` prints them. ``tests/test_sim.py`` runs ideal waveforms
       with each part's worst in either order, a P that moves after ADD rises, an output that never
       evaluates, a slice output just either side of precharging in time, the setup both ways round
       zero and the Liberty reader on a missing, garbled and constraint-free file.
       ``tests/built/test_dynamic_add.py`` holds the sum to one transient of the full-propagate case
       within 10 %. The Liberty's setups are negative (-0.213 ns at most at tt), and taken as they
       are they made the sum 0.490 ns against 0.700 ns in that transient, because the carry then
       waits for P and G through the evaluation arcs, so a negative setup counts as zero (0.703
       against 0.709 ns; ``doc/study.rst``).
   * - B1
     - medium
     - tarc_cc_rca4 with CO taken straight from bit 3's carry node, which bit 3's sum stage also
       reads. With 64.8 fF on every output, A3 to S3 took 1.227 ns rising against 0.731 ns for A1 to
       S1, CO rose with a 0.812 ns slew, and the slice's worst delay was 1.720 ns against 0.957 ns
       for its kit composite (``tarc lib`` on the slice's sources before the change, on top of commit
       7142ff9).
     - Two inverters take bit 3's carry node to CO, beside the unit in its carry row, and Metal2
       carries the node to them clear of the A3 pin. The carry path inside the slice keeps no
       inverter.
     - ``tarc lib`` on commit 646dac4 (the datasheet committed in fe5a15e): A3 to S3 0.696 ns, CO slew
       0.378 ns, worst delay 1.084 ns against 0.957 ns, for 11 % more area (206.84 against
       195.96 um2) and 6 % more mean leakage at tt (1401 against 1322 pW).
   * - B2
     - high
     - tarc_cc_rca4 with every carry link on Metal2 from the lower channel to the upper one, across
       the VDD rail. In tarc_add8 a TopMetal1 stripe crossed the upper slice, and the power grid's
       via stack on the rail there (a 2.2 by 0.44 um Metal2 pad) overlapped one link: signoff's
       routed LVS found VDD joined to one of ripple.high's carry nets, 1,260 nets in the layout
       against 1,261 (``signoff run`` on the tree of commit fe5a15e). OpenROAD's power grid
       generator does not look at a standard cell's obstructions.
     - Odd bits are drawn upside down, so each carry link stays in one row, over the p devices where
       it passes an operand pin. ``tarc build`` refuses a cell whose Metal2 comes within one Metal2
       space of a rail's band, and the template description states the rule.
     - ``tests/test_lef.py`` (cases just inside and just past the band at each rail, a box across
       the VDD rail, and the refusal by ``tarc build``); the layout of commit fe5a15e gives three
       boxes across the VDD rail under the same check. signoff's routed check on the block of commit
       60cc728 passes (2,480 devices match). The slice grew to 217.73 um2, 5 % more than before the
       change, and its worst delay is 1.069 ns against the kit composite's 0.957 ns (its datasheet,
       from ``tarc lib`` on 60cc728).
   * - B3
     - medium
     - tarc_cc_manch4's first routing. Every inverter in the propagate logic has its output strap
       0.255 um from its own gate column, so a poly contact centred on the column leaves 0.045 um of
       Metal1 space to the strap, and the router's passes kept two nets in one clash per bit (the P
       buffer's output against the contact of its input, for one) until its pass limit.
     - The router may place a contact 0.11 um to either side of its column, with its Metal1 endcaps
       along y, and it keeps the poly pads of two contacts of one net 0.18 um apart. Each bit also
       got a break between its G inverter and the NOR of G and K, one pitch wider (6.63 um a bit).
     - signoff drc, lvs, lef, abutment and original pass on tarc_cc_manch4; ``tests/test_route.py``
       covers two contacts of one net.
   * - B4
     - medium
     - The layout of the planted P and G swap. Two Metal2 pieces of one net, one grid cell (85 nm)
       apart and overlapping by less than a width, left a neck of 0.197 um across the step (M2.a),
       which the router's spacing checks do not see because both pieces are one net.
     - After routing, every neck under the minimum width is widened by filling the notch outside
       one of its inner corners, where that keeps the spacing to other nets; where neither fits,
       the build stops.
     - ``tests/test_route.py`` (a neck that is filled, and one with no room, which fails); signoff drc
       on the patched layout, run by hand on a copy of the tree.
   * - B5
     - high
     - tarc_cc_manch4's first Liberty at tt and ss. Inputs outside an arc's candidates were held at the
       first sensitising levels in counting order, which for A1 to C2 meant A0 = B0 = 0: bit 0
       kills the carry, so C2 can only rise through bit 1's pull-up. The slowest state passes the
       carry from CI through bits 0 and 1 and loads the restored node with bits 2 and 3, and
       signoff's arcs check found 45 rising delays from A1, B1, A2 and B2 to C2, C3 and CO up to
       31 % fast (``signoff run`` on the views of commit f59083b).
     - The held inputs take the sensitising levels under which the most transmission gates of the
       cell conduct, from a switch-level evaluation of the schematic netlist; a cell without
       transmission gates keeps the first levels in counting order, so the mirror cells' tables did
       not move.
     - ``tests/test_characterise.py`` (the levels and gate count of a case cell, and the held level
       chosen with the gate in either sense); signoff arcs passes on all three cells (1,252 items,
       ``signoff run`` on the views of commit 6a67aa9).
   * - B6
     - high
     - tarc_add8 with tarc_cc_manch4 whose pin pads kept only Metal1 spacing. The block's detailed
       router found no access point for a slice's CI; with just a Via1 landing kept clear, it
       needed 34 CPU-minutes before its last violation cleared.
     - The cell's router keeps every other net's Metal2 a space clear of 0.84 um of each pin's
       vertical track, centred on its via point, and the pins that share an operand's inverters got
       more room (a pitch more for each inverse bit's operand inverters).
     - ``tarc block`` on commit e313907: detailed routing in about a minute, 2.88 CPU-minutes for the
       flow, and signoff routed passes on that block.

   * - B7
     - medium
     - ``tarc leak`` with one ``op`` per state: 247 CPU-s for the 512 states of tarc_cc_manch4 at
       tt, and the characteriser spent the same on its Liberty leakage states, at both corners and
       for the kit composites too.
     - All states of a cell run as one ``dc`` sweep in Gray order, each point starting from the one
       before: 10 CPU-s for the same 512 states, with VDD currents within 0.07 % of the separate
       runs. ``tarc lib`` takes its leakage states the same way.
     - ``tests/test_leak.py`` (Gray order, the rank of each state, results returned to the
       session's order, missing and garbled rows); ``tests/test_characterise.py`` on the case cells.
   * - B8
     - medium
     - ``tarc build`` of one cell wrote ``build/cells.gds`` with that cell alone, so a block built
       after it would lose the other cells' layouts.
     - The merged GDS keeps every cell of the library whose GDS is built.
     - ``tests/test_commands.py`` (one cell built beside another already built).
   * - B9
     - low
     - A footer split over both rows needs VGND to cross the VDD rail, which Metal1 cannot, and
       Metal2 must stay clear of the rails for the block's power grid.
     - tarc_sleep_ft_x4 has all four fingers in the lower row and leaves the upper row empty.
     - signoff drc, lvs, lef and abutment on the cell, and the footer bench's four rows.

   * - B10
     - medium
     - A node's capacitance from ``.ac`` at five biases read 11.2 fF on the Manchester chain node n1,
       where a ramp read 8.6 fF: the load inverter's Miller peak (21 fF at 0.6 V) is a few tens of
       millivolts wide, and one bias landed on it.
     - ``tarc/nodecap.py`` takes the charge of a forced ramp up and back down, in which the
       driver's current cancels, with every input low so that no pass switch joins two nodes.
     - ``tests/built/test_nodecap_built.py`` (8.60 against 8.61 fF from ramps extrapolated to zero
       length) and ``tests/test_nodecap.py`` (a 10 fF node within 2 %).
   * - B11
     - medium
     - The add decks with ngspice's default integration moved energies and delays by about 5 % with
       the time step, changed one glitch count, and a trapezoidal run with a 20 ps step stopped with
       "timestep too small".
     - Gear integration with ``trtol=1`` and a 2 ns maximum step: every figure within 2 % of a run at
       ``reltol=1e-4`` with a 20 ps step.
     - That comparison on five operations of each topology (the mirror adder at tt, the others at
       ss), run once while ``tarc sim`` was written; no test repeats it.
   * - B12
     - medium
     - The characteriser's table runs tied ngspice's step to the print step, and the default charge
       tolerance (1e-14 C) kept the truncation error from ever being judged. At the slow-input,
       small-load corner tarc_fa_mirror_x1's S fell in 34.53 ps against 32.79 ps with a 2 ps step
       (5.3 %), and tarc_cc_rca4's CO rise from B1 took 24.0 ps against 19.7 ps under step control.
       signoff's arcs check did not sample that point.
     - Table runs under ngspice's step control (``chgtol=1e-18 trtol=1 abstol=1e-10``, a print
       step of a fiftieth of the run), started from their state's operating point by ``.ic``, with
       half the settling allowance. Selection runs keep the fixed step.
     - ``tests/built/test_table_step.py``: two table points of tarc_fa_mirror_x1 within 2 % or 1 ps
       of a 2 ps step, and the old fixed step, applied to a copy as a patch, caught there (S's slew
       34.53 ps against 32.79 ps). ``make views`` on 13e3222 rewrote every table.
   * - B13
     - medium
     - tarc_cc_dyn4's leakage sweep, one step per state, left a carry node that only its keeper
       holds high on its other, low solution: 29 of the 324 states read an output high where the
       function gives 0, at tt.
     - A clocked cell's states come each after its own precharge, and the sweep walks every edge in
       eight steps.
     - ``tarc lib``'s logic check, which stops on any unlisted miss, found none in the 324 states
       at tt and ss.
   * - B14
     - medium
     - signoff's arcs check on tarc_cc_dyn4 at ss found seven of its items off: four delays and
       slews from ADD up to 17 % above the slowest side state it reports and two delays up to
       7.2 % below, at points away from mid-table, and the energy from ADD to C1 at 27.2 fJ against
       40 to 78 fJ. Every node discharges through the one foot, so the slowest state moves with the
       load and slew, and our side states are chosen at mid-table only.
     - The clock's selection runs are repeated at the table's four corners, and each point of an
       arc from the clock takes the slowest of the grids of every state chosen at mid-table or at a
       corner, with the greatest slew. Run over all 81 legal states of ADD to C2 at ss, the slowest
       state was G2 and G3 high at 329 ps, 1 fF (319.4 ps) and CI with every P high at 18.6 ps,
       23.4 fF (352.1 ps). Of the seven items, the two delays that were under now pass. The four
       delay and slew items over signoff's slowest stand as ``tool:`` rows, because its sample of
       side states leaves out the slowest. The energy item is ours: one state's energy shared among
       the moving outputs is 0.72 to 1.54 times the VDD energy of the other legal states, and it
       stays open with that figure.
     - ``tests/test_clocked.py`` (the corner states chosen, in both orders, and each point's slowest
       grid and greatest slew, in both orders); ``tests/built/test_dyn4.py`` (every legal state of
       ADD to C2 at ss at the two points against the table within 5 %, and every state's energy
       sum against its VDD energy within 1.35, a listed miss); ``signoff run --only arcs`` on
       tarc_cc_dyn4 with the new ss tables, where the two delays passed.
   * - B15
     - high
     - tarc_xor2_x1 and tarc_xnor2_x1 characterised with one side state per arc and output edge,
       the slowest at mid-table: signoff's arcs check found six items of theirs under its slowest
       state, up to 52 % (xnor A to Y falling at 18.6 ps and 1 fF, 32.9 against 68.5 ps), where
       the other sense of the input's edge was slower, at both corners (``signoff run`` on the
       tree of d5c6a68 with the new views).
     - A non-unate arc keeps the slowest state of each sense, and each point of its table takes the
       slower of the two grids, with the greater slew. This moved the non-unate tables of
       tarc_fa_mirror_x1, tarc_cc_rca4 and tarc_cc_manch4 as well.
     - ``tests/test_characterise.py`` (the other sense kept, with either sense slower); signoff arcs
       on every cell in CI.
   * - B16
     - high
     - ``tarc leak``'s first separate operating points, for a gated cell, named their vectors c0,
       c1 and so on, and a later ``v(c1)`` read the vector c1 (an input's current) in place of the
       node: on the gated slice's schematic netlist C1, C2 and C3 read 0 V in all 256 active states
       where they should be high, and ``tarc leak`` went on (a copy of commit 2d08329).
     - The vectors take names that no node can have. ``tarc leak`` checks a cell's settled levels
       only in standby, so a wrong active level would still pass it; ``tarc lib``'s logic check
       is what stops one.
     - ``tests/test_leak.py`` (an inverter whose output is named C1, read through separate
       operating points).
   * - B17
     - high
     - tarc_cc_manch4_gated's schematic netlist at tt: worst standby state 0.626 nA against
       1.518 nA for tarc_cc_manch4, a share of 0.41 against the 0.25 of gated_leak_ratio, and
       0.558 nA with both footers cut to 0.15 um, so the footer width cannot reach the row.
     - Open. Isolation gates of longer channel, a sum row that sleeps too, or a domain whose
       substrate is not at VSS are the directions left; none is drawn.
     - ``tarc leak`` (a listed miss while ``signoff/pending`` holds the row) and signoff's gating
       bench, once the cell's layout routes.
   * - B18
     - high
     - tarc_cc_rca4, A2 to CO falling at 2.5074 ns and 1 fF, tt: table 0.708 ns, 0.804 ns with
       bit 2's carry high, a state never simulated.
     - Held inputs also take the carry into the input's bit at both levels.
     - ``tests/built/test_side_carry.py``
   * - D1
     - high
     - A CI target of 55 CPU-minutes for the project's own stages cannot be met: the table runs that
       stay whole, with the unit, build, built, leakage and block stages, already come to about 60
       CPU-minutes, and proving a dropped side state no slower costs more runs than it saves. The
       run on 7413ad7 in the plan's second review kept 5.1 of 8 cores busy on average.
     - The target is CI's wall time on 8 cores, at most 40 minutes with today's cells, reached by
       scheduling: stages side by side where their inputs are ready with the critical path's
       stages un-niced, every pool's longest sessions first, the constraints inside the
       characteriser's first pass, and the study's vectors and node capacitances taken once per
       topology and corner.
     - ``doc/budget.rst``: the one-at-a-time run of 6552aba took 32 minutes 29 seconds and the
       side-by-side ``.ci/run`` of 9ecf580 23 minutes 55 seconds, against 29 minutes 53 seconds for
       the one-at-a-time run of 7413ad7, all on one machine in one session.
   * - D4
     - medium
     - Stages side by side inflate each other's CPU: the block rose from 4.2 to 7.9 CPU-minutes
       beside a cell drawing with nothing changed, so per-stage CPU taken from the side-by-side run
       would move without a change.
     - ``make test SERIAL=1`` runs one stage at a time, and the budget takes each stage's CPU from
       that run and CI's wall time from the side-by-side one.
     - ``doc/budget.rst``, whose per-stage figures come from the one-at-a-time runs of 7413ad7 and
       6552aba.

Cases S1 to S3 were checked against the plan by reading. S1 and S2 now run on every build, and S3
on every short study and built test.

R3, R5 and R10 are covered. R4 is covered by its unit test, by the pair of runs on tarc_cc_manch4 and
by signoff arcs on all three cells. R2 and R7 are covered for the slice as drawn, and R2's leakage
half is the sweep of tarc_cc_manch4 in ``tarc leak``. ``tarc sim`` now gives each topology's add
time (``out/compare.md``), but R7's check of a Liberty sum against it within 10 % is not written
yet; ``tests/built/test_manch4.py`` still makes that check against a direct simulation of its own.
R1's checks are built and wait for the gated slice's layout; R9, R11 and R12 are covered. Every
other row waits for the part named in its last column.
