Characterisation
================

``tarc lib`` writes one Liberty file per corner of the specification, a Verilog model and a
datasheet for every cell. It simulates the netlist that ``signoff extract`` writes, with the kit's
models at the corner, so our tables and signoff's arcs check see the same circuit.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - corners
     - tt (mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C, res and cap wcs)
   * - thresholds
     - delay at 50 %, slew from 20 to 80 %
   * - driver
     - a straight ramp whose 20 to 80 % time is the table's slew
   * - input slews
     - 0.0186, 0.0966, 0.3294, 1.263, 2.5074 ns
   * - output loads
     - 0.001, 0.0234, 0.0648, 0.18, 0.3 pF, on every output at once
   * - leakage
     - every input state, power from VDD and from the inputs' drivers
   * - energy
     - internal, with the energy that the loads took from VDD removed

The axes are five of the kit's seven points on each axis, ends included, and ``tarc lib`` stops if
they leave the range of the kit's own tables at a corner.

Side states
-----------

An arc runs from an input to an output that it can change. Its candidate side inputs come from the
schematic netlist, as channel-connected stages and the gates of their devices:

* the inputs on the gates of the output's own stage and of the stages one behind it, and
* the inputs that share a stage with the switching input,

where an inverter or buffer stage is passed through without counting. A switch that loads the
output's node is so a candidate even when the function does not depend on it (the case cell
``tarc_case_sidecap`` is built for this). Every other input is held. It first takes levels under
which some candidate state lets the input change the output. Where the cell has transmission gates
(an n and a p device across the same two nets), these are the levels under which the most of them
conduct, found by a switch-level evaluation of the schematic netlist, and the first such levels in
counting order; in a cell without them, simply the first levels in counting order. Further held
levels are then taken in the same order wherever they give an internal net on the gates of the
switching input's own stages, other than a transmission gate's control, a level that the levels
already taken never give it, and each brings its sensitising candidate states. In a ripple-carry
block that net is the carry into the input's bit, which the held lower bits set, so it is tried at
both levels. For A2 to CO in tarc_cc_rca4 the candidates are B2, A3 and B3, and bits 0 and 1 are
held first all low and then at the first levels that carry into bit 2 (A0 = 0, B0 = 1, CI = 1,
A1 = 0, B1 = 1). With that carry high, A2's fall turns bit 2 from propagate to kill, and that is
slower than its fall with B2 high, the only kind of state that the all-low levels sensitise. In
the Manchester slice the held far bits propagate, and CI, a candidate of every arc from an operand
to a carry, sets the carry into them at both levels: a carry that passes through more switches, or
drives more of them, is the slower one.

The first pass simulates every sensitising candidate state, both edges, at the middle of the table
(0.3294 ns, 64.8 fF). For each arc and output edge the slowest state is kept, whatever its sense, and
each arc gets one ``timing`` group with no ``when``: ``positive_unate`` or ``negative_unate`` where
all its states have one sense, ``non_unate`` where they have both. The table therefore holds, at
every point, the side state that was slowest at mid-table of those the rules above give, which is
what signoff's arcs check expects of a table that covers several states: the slowest sensitising
side state.

A non-unate arc moves its output through a different path for each sense of its input's edge: in
tarc_xnor2_x1, Y falls when A rises with B low, through the stack that A gates, and when A falls with
B high, through A's inverter first. Which is slower changes across the table (at 18.6 ps and 1 fF the
second took 68.5 ps against 32.9 ps for the first, which was slower at mid-table), so such an arc
keeps the slowest state of each sense, and every point of its table takes the slower of the two
grids, with the greater slew.

One grid of runs can serve several arcs: a state chosen for one arc is used for another when the
other's slowest mid-table delay is within 2 % of its delay in that state (``SHARE`` in
``tarc/characterise.py``). The second pass runs one grid per state and edge that remains. Where the
grids would take more than 600 runs at 5 by 5 (``TABLE_RUNS``), the cell gets 5 by 3 tables on the
slews 0.0186, 0.3294 and 2.5074 ns; the datasheet and the Liberty file say which axes a cell has.

Logic
-----

The leakage runs set every input state and record every output's level, so they are also an
exhaustive logic check of the extracted netlist against ``schem/functions.toml``. An output more than
10 % of VDD from its function's level is a logic miss. ``tarc lib`` prints every miss and stops on
one that ``signoff/pending`` does not list by its key ``plan:logic:CELL:CORNER:VECTOR``.

Kit composites
--------------

Each cell's datasheet sets its figures against a composite of kit cells that does the same job,
named in ``schem/composites.toml`` and netlisted in ``schem/composites.spice`` from the kit cells'
extracted netlists: the full adder of tarc_add8's kit adder for tarc_fa_mirror_x1, four of them
in a ripple for tarc_cc_rca4, and for tarc_cc_manch4 four stages of the same carry with their
sg13g2_xor2_1 as the P output and no sum gate. ``tarc lib`` simulates the composite at tt in the side states chosen
for the cell, at mid-table, and over every input state for leakage. The area is the sum of the kit
cells' LEF areas, with no routing between them.

Runs and sessions
-----------------

One transient serves one input edge, side state and table point, and measures every output that the
edge moves: delay, slew, the final level of every output, the charge drawn from VDD and the charge
drawn from the switching input. Many transients share one ngspice session through ``alter``, and
sessions run in a process pool with one thread each, each in its own folder under
``build/lib/runs``, in a fixed order. The leakage states of a cell are one session of their own, a
``dc`` sweep through every state in Gray order, as ``tarc leak`` runs them (see ``doc/power.rst``).

A mid-table transient lasts for the ramp plus 0.5 ns plus 20 ns per pF of load, doubled at ss,
with a fixed step of a hundredth of the window, between 5 and 40 ps. These runs only pick the
slowest side state, and step control made them slower.

A grid transient adds the slowest delay that its state showed at mid-table and only half the
settling allowance. ngspice's truncation error sets its step, under a print step of a fiftieth of
the run that has the whole allowance, with ``chgtol=1e-18 trtol=1 abstol=1e-10``. The default charge
tolerance (1e-14 C) is ten times the charge on a 1 fF node, so with it the step never grew past the
print step and the truncation error was never judged. At the slow-input, small-load corner that
put a slew of tarc_fa_mirror_x1 5.3 % (1.7 ps) off a 2 ps step, and ``make views`` on 13e3222 moved
tarc_cc_rca4's slews there by up to 18 %. Every transient of a grid starts
from the same input state, so a grid session holds that state's node voltages, which the leakage
sweep keeps, as ``.ic`` lines. On one 15-point grid of tarc_cc_rca4 that took the session from 13.2
to 11.0 CPU-s with the same figures.
``tests/built/test_table_step.py`` runs two table points of tarc_fa_mirror_x1 against a 2 ps
maximum step and allows 2 % or 1 ps. Every deck sets ``.option noopiter``, which in a trial on
tarc_cc_rca4's leakage runs gave the same operating points about 1.8 times faster. Where an output
has not settled within 10 % of VDD of its rail, the transient runs again at twice the length, at
most three times in all; then ``tarc lib`` stops and names the cell, corner, edge, state and point.
An output that settles at the wrong level stops the run at once. A failed ngspice session stops it
too, and no figure is ever written as zero in place of a missing one.

When one edge moves two outputs (A rising at B = 1, CI = 0 moves both S and CO), the event's
internal energy is shared evenly between their ``internal_power`` groups, so a power tool that adds
the two gets the event's energy. The energy that a rising output's load took is its capacitance
times VDD times the output's actual swing at the end of the window, which keeps an output that is
still settling from showing up as internal energy.

Pin capacitance is the input's charge over its swing, averaged over the side states of the first
pass.

Precharged cells
----------------

tarc_cc_dyn4 evaluates while ADD is high and precharges while it is low. signoff's ``[[cell]]``
entry names the clock (``precharge = "!ADD"``) and the legal states (no P and G high together), and
``schem/clocked.toml`` lists the inputs that may rise while ADD is high and those that also get
setup and hold. The functions in ``schem/functions.toml`` carry ADD, for example
``C1 = ADD&(G0|(P0&CI))``, so the Liberty function and the Verilog model both give 0 in precharge.
The Verilog model gives x outside the legal states.

Only legal states are swept, and each state with ADD high follows its own precharge. The sweep
walks every edge in eight steps, because a node that only its keeper holds high has a second, low
solution, and gmin stepping landed 29 of the 324 states on it at tt when the sweep took single
steps.

The arcs from ADD have both edges: the rise is the evaluation and the fall the precharge. The arcs
from P, G and CI are ``combinational_rise`` arcs, taken with ADD already high, because an input of
a precharged cell may only rise while it evaluates. Such a run first raises ADD and waits for the
load's settling allowance, and only then moves its input, so the edge meets the state that
evaluation left. Its operating point comes from the same state with ADD low.

Setup and hold are taken for a falling P or G, at an input slew of 0.3294 ns and 64.8 fF on every
output. Setup is the latest fall before ADD rises at which no output ever passes half of VDD,
taken on the nearest output that the input decides. Hold is the earliest fall after ADD rises at
which the output still ends high, on the furthest. Each is a ten-step bisection in one ngspice
session, and both go into the Liberty file as scalar ``fall_constraint`` values. signoff does not
simulate them for a precharged cell, since a rising input is allowed at any time during evaluation,
so ``tests/test_clocked.py`` checks the bisection against separate runs 20 ps either side. The
precharge time, from ADD falling to every output below a tenth of VDD, in the first legal state
that raises every output, is in the datasheet. It is not the slowest state.

Every node of tarc_cc_dyn4 discharges through the one foot, so which side state is slowest for an
arc from ADD changes across the table (review row B14). At ss and 18.6 ps, ADD to C2 is slowest with
G2 and G3 high at 1 fF, where the other nodes share the foot, and with CI and every P high from
23.4 fF on, where the chain's own load counts. The clock's selection runs are therefore repeated at
the table's four corners, and every arc from the clock gets a grid for each state that is slowest
at mid-table or at a corner. At each table point the slowest of those grids fills the delay and
energy, and the greatest slew of any fills the slew. That took tarc_cc_dyn4 from 645 to 1,749
selection runs and from 350 to 600 table runs at ss.

signoff's arcs check still differs from four of the cell's items at ss, the delay and slew of ADD to
C2 at 18.6 ps and 23.4 or 64.8 fF, where the state that it takes as the slowest comes from a sample
that leaves out the slowest. Each stands in ``signoff/pending`` with a reason that starts with
``tool:``, and ``tests/built/test_dyn4.py`` runs all 81 legal states at those points in their place.

The energy from ADD is not modelled well. The table shares one state's internal energy among the
outputs that move, while the energy of a cycle depends on which nodes discharge. Over all 81 legal
states that move C1 at ss, the table's energies summed over the moving outputs were 0.72 to 1.54
times each state's energy from VDD, and signoff, which also counts ADD's driver, finds ADD to C1 at
27.0 fJ against 40.25 to 78.45 fJ. Power tables with ``when`` conditions by discharged node would
fix it. The item stands in ``signoff/pending`` and the test is a listed miss.

Views
-----

The Verilog model is built from ``schem/functions.toml`` with gate primitives, and its ``specify``
block takes, for each arc and sense, the least delay of the tt table as minimum, the tt delay at
mid-table as typical and the ss delay at mid-table as maximum. ``tarc lib`` writes into ``build/``;
only ``tarc lib --update-views`` copies the Liberty files to ``views/lib``, the models to
``views/verilog`` and the datasheets to ``doc/cells``.
