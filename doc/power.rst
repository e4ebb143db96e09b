Power gating and leakage
========================

The study decides on standby leakage, so every cell and adder topology gets its leakage from the
extracted netlist in every input state, and the library has a footer that gated cells share.

The footer
----------

tarc_sleep_ft_x4 joins VGND to VSS while EN is high. It is one ``sg13_lv_nmos`` of four 0.74 um
fingers (2.96 um, four times the kit's unit NMOS) at the minimum length of 0.13 um, because a longer
device leaks more in this process. EN drives the gates directly.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - EN
     - input
     - footer on while high
   * - VGND
     - inout
     - the gated domain's ground, joined to the VGND pins of gated cells in a block
   * - VDD, VSS
     - supplies
     - rails of the template

All four fingers sit in the lower row. VGND would have to cross the VDD rail to reach a device in
the upper row, and neither Metal1 (the rail itself) nor Metal2 (kept clear of the rails for the
block's power grid) can do that, so the upper row holds only the template. The substrate ties are
the template's VSS strips, and nothing ties to VGND: a tie there would short VGND to VSS through the
substrate. The cell is 3.36 by 7.56 um (25.40 um2).

The footer has no logic function, so signoff's logic and arcs checks have nothing to judge on it.
Its ``[[cell]]`` entry names the footer bench instead, and the bench's rows stand in for them. The
Liberty entry carries EN's and VGND's capacitance and the leakage in both EN states, has no arc, and
is ``dont_use`` so that synthesis never picks the footer. The Verilog model drives VGND low through
a ``bufif1`` while EN is high and leaves it floating otherwise.

The footer bench
----------------

``bench/footer.sp`` instantiates three footers, one per figure, and signoff runs it at tt and ss on
the extracted cell. ``tarc lib`` runs the same deck with our own model lines for the datasheet.

.. list-table::
   :header-rows: 1

   * - figure
     - set-up
     - limit
   * - ``footer.ron_ohm``
     - EN high, VGND held at 50 mV
     - 450 ohm
   * - ``footer.ioff_na``
     - EN low, VGND held at VDD
     - 0.25 nA at tt, 2.0 nA at ss
   * - ``footer.wake_ns``
     - 50 fF on VGND charged to VDD, EN rising in 100 ps, from EN at half VDD to VGND below 5 % of VDD
     - 0.5 ns

From ``tarc lib`` on commit 0a5468c, which runs the same deck (``doc/cells/tarc_sleep_ft_x4.md``):

.. list-table::
   :header-rows: 1

   * - corner
     - on-resistance (ohm)
     - off current (nA)
     - wake-up (ns)
     - EN capacitance (fF)
   * - tt
     - 253.6
     - 0.064
     - 0.101
     - 4.43
   * - ss
     - 397.9
     - 0.469
     - 0.148
     - 4.22

The on-resistance matches the plan's figures for a lone 2.96 um device (254 and 398 ohm). The off
current at tt is lower than the plan's 0.11 nA (at 27 C) because of the fingers: a lone
``sg13_lv_nmos`` with l = 0.13u at V_DS = 1.2 V and 25 C leaked 0.099 nA as one 2.96 um finger and
0.065 nA as four (``ng=4``), with or without drain areas, so the narrower fingers leak less per um
in the model and the drain junctions play no part. EN's capacitance is checked against a
small-signal simulation averaged over the swing, and the EN-low leakage against VDD times the off
current, in ``tests/built/test_footer.py``.

The leakage sweep
-----------------

``tarc leak --states all --corner tt`` (or ``ss``) takes the operating point of every input state of
each cell and of each 4-bit adder topology (kit, mirror, ripple, manchester and dynamic, as in
``schem/topologies.spice``) on the extracted netlists. A state's leakage is the current drawn from
VDD plus the current that the inputs held high draw from their drivers, because those drivers feed
the gates' own leakage. For every cell or topology it prints the worst and the least state with
their currents, the mean, and each output's settled levels (the highest level where the function
gives 0 and the lowest where it gives 1), and it writes all of it with the whole table to
``build/leak/CORNER.json``.

All states of a cell run in one ngspice session, as one ``dc`` sweep of an index source. Every
input is a B-source that looks its level up from the index, and the states are in Gray order, so
one input flips per step and each operating point starts from the one before. On tarc_cc_manch4
that took 10 CPU-s for 512 states, against 247 CPU-s for 512 separate ``op`` runs, and the VDD
currents agreed within 0.07 %. ``tarc lib`` takes its Liberty leakage states the same way. On
tarc_cc_rca4 and the kit adder some points still fall back to gmin stepping, and the sweep is only
about twice as fast as separate runs there.

A precharged cell or adder (tarc_cc_dyn4, and the dynamic adder with ADD as one more input) runs
every state with its clock low and with it high, each evaluated state right after its own
precharge, and the sweep walks every clock edge in eight steps so that a node that only its keeper
holds high stays there. Its outputs are checked against the function with the clock, which gives
low carries while ADD is low.

A gated cell or adder floats its virtual grounds in standby, and there a ``dc`` sweep stalls. On
the schematic netlist of tarc_cc_manch4_gated, 64 standby states took 51 s with most points
falling back to source stepping, a walk with EN high before each standby state stopped with
"timestep too small" on a node of the domain, and the whole sweep had not ended after 13 minutes.
Each state alone converges, so ``tarc leak`` and ``tarc lib`` find a gated cell's states one
``op`` at a time, with four gmin steps before source stepping: that took a third of the time of
ngspice's default stepping, with VDD currents within 0.014 % of it on the same 64 states, while
source stepping alone landed 29 % off in one state. ``tarc leak`` shares such a sweep out to its
pool in pieces of 128 states; the 1,024 states of tarc_cc_manch4_gated took 299 CPU-s at tt. In
the standby state with B2 = B3 = 1 and every other input low, a ``dc`` sweep in Gray order gave
0.779 nA, while the separate operating point gave 0.6087 nA, and a transient entered by EN falling
settled at 0.6087 nA after 10 ms (``bench/gating.py``'s development runs on the schematic netlist,
and ``tarc leak`` on a copy of commit 7c5dd6c).

The footer runs in two states: EN low with VGND held at VDD, where the current that VGND's source
delivers is its off current, and EN high with VGND at 0 V. A gated cell runs
every state with EN low and with EN high, and its counterpart without ``_gated`` runs beside it.

``tarc leak`` exits non-zero, with a line naming the cell, the corner and the state, when

* a footer's off current is over the footer_ioff row of that corner,
* a gated cell's worst standby state draws more than the gated_leak_ratio share of its ungated
  counterpart's worst state,
* an output of a gated cell lies more than 10 % of VDD from either rail in standby, or
* a virtual ground of a gated cell stays under half VDD in standby, which only a footer that
  conducts can do (on the schematic netlist of tarc_cc_manch4_gated at tt they float to 0.99 and
  1.04 V).

A standby share over its row that ``signoff/pending`` lists is printed as a listed miss and does not
stop the command, as ``tarc lib`` treats a listed logic miss; signoff's own gating bench still
judges the row.

An 8-bit adder is two 4-bit adders with the upper one's CI on the lower one's CO, so its worst state
is the lower slice's state that, added to the worst upper state at its carry-out, draws the most,
and the least likewise. A direct sweep of all 2^17 states is out of the CI budget, so ``tarc leak``
composes the two from the 4-bit table and checks each with one direct 8-bit operating point, which
must agree within 5 %. The direct points are one sweep that walks from the worst state to the least,
one input at a time. The dynamic adder's two slices share ADD, and the lower one's carry-out is low
while ADD is low, so it is composed for each level of ADD and its walk flips inputs only while ADD
is low, entering an evaluated end state from its own precharge.

From ``tarc leak`` at tt and ss on commit 2115baf, in nA over every input state:

.. list-table::
   :header-rows: 1

   * - cell or topology
     - tt worst
     - tt least
     - tt mean
     - ss worst
     - ss least
     - ss mean
   * - tarc_fa_mirror_x1
     - 0.280
     - 0.236
     - 0.260
     - 1.538
     - 0.885
     - 1.239
   * - tarc_cc_rca4
     - 1.236
     - 1.064
     - 1.168
     - 6.774
     - 4.581
     - 5.700
   * - tarc_cc_manch4
     - 1.518
     - 1.234
     - 1.349
     - 9.227
     - 6.990
     - 8.009
   * - tarc_cc_dyn4
     - 0.693
     - 0.363
     - 0.509
     - 3.704
     - 1.146
     - 2.850
   * - tarc_xor2_x1
     - 0.230
     - 0.146
     - 0.175
     - 1.637
     - 0.614
     - 1.008
   * - tarc_xnor2_x1
     - 0.204
     - 0.120
     - 0.175
     - 1.403
     - 0.380
     - 1.008
   * - tarc_sum4
     - 0.921
     - 0.584
     - 0.700
     - 6.548
     - 2.457
     - 4.034
   * - tarc_pg_x1
     - 0.293
     - 0.204
     - 0.238
     - 1.881
     - 1.059
     - 1.383
   * - kit (4 bits)
     - 2.311
     - 1.927
     - 2.126
     - 14.08
     - 9.231
     - 11.85
   * - mirror (4 bits)
     - 1.120
     - 0.944
     - 1.040
     - 6.155
     - 3.538
     - 4.956
   * - ripple (4 bits)
     - 1.236
     - 1.064
     - 1.168
     - 6.774
     - 4.581
     - 5.700
   * - manchester (4 bits)
     - 2.215
     - 1.896
     - 2.049
     - 14.16
     - 10.04
     - 12.04
   * - dynamic (4 bits)
     - 2.419
     - 1.762
     - 2.138
     - 15.25
     - 9.318
     - 12.18

Every output settled at 0 V or VDD in every state. The 8-bit worst and least, composed and then
simulated directly, agreed within 0.005 % for every topology at both corners; at tt they were 4.611
and 3.854 nA (kit), 2.240 and 1.887 nA (mirror), 2.471 and 2.129 nA (ripple), 4.426 and 3.793 nA
(manchester) and 4.818 and 3.525 nA (dynamic). The Manchester adder's figures include its sum row
tarc_sum4, which adds 0.70 nA to the slice's mean at tt, against 0.56 nA for the four kit XOR gates
that it replaced (commit 0364ac5). The run took 278 CPU-s at tt and 251 CPU-s at ss, with two ngspice sessions
at a time. A topology whose 4-bit adder is one library cell wired pin for pin (ripple is
tarc_cc_rca4) takes that cell's table, put in its own state order, and ``tarc leak`` prints whose
sweep it is.

The dynamic adder is swept over its 1,024 states with ADD low and high, walked in eight steps per
clock edge. Its worst state is evaluated (ADD high) at tt and precharged at ss, and its 8-bit worst
and least were 4.818 and 3.525 nA at tt and 30.50 and 18.64 nA at ss, each within 0.0002 % of its
direct point. That is more than the kit adder at both corners. With P and G from the kit's XOR and
AND2 gates and a sum row of kit XOR gates (commit 8db7a39) the 4-bit mean was 2.035 nA at tt, and
with tarc_pg_x1 and tarc_sum4 it is 2.138 nA.

The transient cross-check
-------------------------

An operating point says nothing about how long a node takes to get there, and a transient that
starts from that same solution cannot disagree with it. ``bench/leak.py`` therefore enters one state
of each cell that signoff's ``[[bench]]`` entry names (tarc_fa_mirror_x1, tarc_cc_rca4 and
tarc_cc_manch4) by a real edge and waits for the supply current to settle. The state is the one that
draws the most among those in which every bit propagates, because CI then moves every carry node
and the nodes inside the chain are left to settle by leakage alone. The transient starts from the
operating point with CI inverted, ramps CI over the characterisation's mid-table slew, runs with
``method=gear`` and a 0.1 us maximum step, and is settled when the supply current at the end differs
from that at a tenth of the run by less than 5 %. Runs of 10 us, 100 us, 1 ms and 10 ms are tried in
turn, and a tail that has not settled after 10 ms fails the bench. The bench prints
``op_over_tran``, the operating point's current over the settled tail, for each cell, and signoff
holds it to the leak_op_vs_tran row (0.8 to 1.25) at tt and ss. The footer is left out, because its
only node is held by a source in both of its states.

The gated slice's standby floor
-------------------------------

tarc_cc_manch4_gated is drawn as a schematic (``schem/tarc_cc_manch4.py``): every pull-down source
of tarc_cc_manch4 on VGND (lower row) or VGND1 (upper row), a footer of 2.96 um in each row, and
each output through an always-on NOR of its inner node and EN inverted. Its layout does not route
yet, so these figures come from ``tarc leak --states all --corner tt tarc_cc_manch4_gated
manchester_gated`` on a copy of commit 7c5dd6c with the schematic netlist standing in for the
extraction and the cell added to the library, and from single operating points of hand-edited
copies of that netlist. Its worst standby state draws 0.626 nA and its least 0.504 nA, against
1.518 nA for tarc_cc_manch4's worst state extracted, a share of 0.41 where the specification asks
for 0.25. With EN high it draws 1.89 to 2.26 nA, a third more than tarc_cc_manch4, for its NORs
and footers. The gated Manchester adder of the same run (two slices and their tarc_sum4 rows)
drew 2.683 nA in its worst 8-bit standby state against 4.426 nA for the Manchester adder, because
the sum rows stay on.

Operating points of the all-zero standby state with parts of the cell changed show where the
standby current goes:

.. list-table::
   :header-rows: 1

   * - change
     - standby current (nA)
     - VGND, VGND1 (V)
   * - none
     - 0.626
     - 1.035, 0.987
   * - isolation NORs' p devices on EN inverted at half width
     - 0.561
     - 1.035, 0.987
   * - the same at a quarter width
     - 0.490
     - 1.035, 0.987
   * - footers at half width
     - 0.565
     - 1.069, 1.053
   * - footers cut to 0.15 um
     - 0.558
     - 1.074, 1.058

So most of the standby current does not pass the footers. We take it to be the domain's leakage
to the substrate, which stays on VSS while the domain's sources sit near 1 V, but this was not
measured device by device. A footer alone cannot bring the share under 0.25 with this circuit,
and the row stays open with its figure in ``signoff/pending``.

The gating bench
----------------

tarc_cc_manch4_gated is tarc_cc_manch4 with EN added. Its pull-down networks sit on two virtual
grounds, VGND for the lower row and VGND1 for the upper one, and each has its own footer NMOS to VSS
with EN on its gate. While EN is low every output is held low. ``bench/gating.py`` measures what the
footers buy in standby leakage and what they cost in add time, against tarc_cc_manch4 at the same
corner. signoff runs it at tt and ss on the extracted netlists of both cells. VGND and VGND1 are left
unconnected outside the cell, so the cell's own footers carry all of its current.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - limit
   * - ``gating.leak_ratio``
     - current of the gated slice's worst state with EN low over that of tarc_cc_manch4's worst
       state
     - 0.25
   * - ``gating.add_penalty_pct``
     - 100 times the gated slice's worst add time with EN high over tarc_cc_manch4's, less one
     - 15 %

The leakage comes from one sweep per cell over the 512 states of A, B and CI, with EN low for the
gated slice, the same sweep that ``tarc leak`` runs (each standby state on its own), and a state's
current is counted as there.
Every output of the gated slice must lie within 10 % of VDD of a rail in every standby state.

The add time comes from the transitions in ``tests/cases/gating_vectors.txt``. Each line names the
first and the second state, which differ in one input. A transient starts from the operating point
of the first state and ramps that input as the characteriser does, at its mid-table slew (0.3294 ns
from 20 to 80 %, so 0.549 ns from rail to rail, starting at 0.1 ns). Every output carries 10 fF,
about a tarc_sum4 input with its wire. The add time of a transition runs from the input's 50 %
crossing to the latest 50 % crossing of any output that changes, and a cell's add time is the worst
over the set. The set enters the chain at bit 0 on both edges:

.. list-table::
   :header-rows: 1

   * - transitions
     - moving input
     - what the carry does
   * - ``ci_propagate_rise``, ``ci_propagate_fall``
     - CI
     - propagated through all four bits (A = 0000, B = 1111)
   * - ``ci_kill3_rise``, ``ci_kill3_fall``
     - CI
     - propagated through bits 0 to 2 and killed in bit 3
   * - ``a0_generate_*``, ``b0_generate_*``
     - A0 or B0
     - generated in bit 0 and propagated through bits 1 to 3
   * - ``a0_kill_to_propagate`` and the three like it
     - A0 or B0
     - bit 0 between kill and propagate with CI high, so CI's carry passes or is killed

Every output must start within 10 % of VDD of its level in the first state and end within 10 % of
its level in the second. A run whose outputs have not got there is repeated at twice the length, up
to three runs, because a slow corner can need more time than the first run allows. The bench prints
both figures and, as comments, each cell's worst state with its current, its worst transition with
its add time, and the CPU time. It exits non-zero with a one-line reason when the netlist or the
model header is missing, a cell is not in the netlist, a netlist line cannot be read, ngspice fails,
an output never crosses 50 % or does not settle, or a standby output is off its rail.

The footer sweep
~~~~~~~~~~~~~~~~

``python3 bench/gating.py --sweep`` is run by hand after ``tarc pex`` and sizes the footers. It reads
``build/extracted/tarc_cc_manch4_gated.spice`` and ``build/extracted/tarc_cc_manch4.spice`` and finds
the footers, every NMOS with EN on its gate and VSS and VGND or VGND1 on the other two terminals. A
netlist without a footer in each row is refused. For each total width of 1.48, 2.96, 4.44, 5.92,
8.88 and 11.84 um it writes a copy of the gated netlist in which each row's footer devices are scaled
by one factor to half of the total, so the devices and their fingers stay as drawn. The drain and
source areas scale with the width and the perimeters keep their two ends across the diffusion,
because a wider device keeps the diffusion's length. The wiring capacitance of the extraction is left
as drawn. Both figures are then taken at tt and ss, with tarc_cc_manch4 run once per corner, two
ngspice sessions at a time (``--jobs``).

The sweep writes ``schem/footer_sweep.toml``, whose first line says that it is generated. It holds the
command, the commit (with + where the work tree differed from it), the CPU time, the footer width as
drawn, and one table per corner with the arrays ``width_um``, ``leak_ratio`` and ``add_penalty_pct``.
The cell's datasheet prints it, and the footer width of the cell's generator is chosen from it.
