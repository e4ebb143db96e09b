The study
=========

The datapath team chooses one adder style on standby leakage first, with energy per add and add
time beside it. The study puts those figures side by side for every 8-bit adder topology built from
extracted cells, at tt and ss, and ``tarc compare`` prints them as one Markdown report
(``out/compare.md``).

Operand lists
-------------

``tarc operands --seed 1 --count 200 --out-dir tests/cases`` writes the two lists that every
simulation reads. The random list draws A, B (8 bits each) and CI for each operation from Python's
``random.Random(1)``. The long-carry list keeps the same A and CI and chooses each B so that the
mean longest propagate run (the longest run of ones in A xor B) is twice the random list's: 4.94
against 2.47. The reference study biased its operands to match carry statistics of real programs;
ours only match its intent, a list whose carries run about twice as far.

Add simulations
---------------

``tarc sim --corner tt --ops random longcarry --n 200`` builds, for each topology, one ngspice deck per
operand list and one of the full-propagate vectors, all driven by the same operand waveforms. Each operand bit passes through an extracted sg13g2_buf_1, and each sum
and the carry-out drives an extracted sg13g2_inv_1, so the adder sees real edges and real loads.
The topology, the drivers, an unloaded copy of the drivers and the loads each have a supply of their
own.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - energy per add
     - charge from the topology's supply over each 10 ns window, times VDD, averaged over the list
   * - input energy
     - charge from the drivers' supply less that of the unloaded copy, per add
   * - transitions per node
     - moves of more than half the node's own settled swing, per add, on each carry and sum node,
       with the node's settled levels beside its count
   * - add time
     - worst, over a separate set of full-propagate vectors in a deck of their own, from the first
       input's 50 % crossing to the last sum or carry-out's; the dynamic adder's is a sum of three
       parts (The dynamic adder, below)
   * - energy-delay product
     - energy per add times add time
   * - node-count estimate
     - each carry and sum node's transitions per add times its whole capacitance times VDD times
       its own swing, over two, summed

An operation is applied every 10 ns, after one warm-up operation that is not counted. The slowest
node settled within 2.4 ns at ss in the first runs, and a deck fails if any carry or sum node ends a
window more than 10 % of its own swing from the level it should hold. The full-propagate vectors
toggle CI with A = FF and B = 00 (and the reverse), toggle bit 0 against a full propagate, and step
from zero to A = FF, B = 01 and back, so each runs the carry through all eight bits.

The vectors and the node capacitances depend on the topology and the corner but not on the list,
so one command takes them once and every list's record shares them. Each topology's vectors deck
runs first, and its lists' decks start as it ends: a node's settled levels are read at the window
ends of its list and of the vectors together, as they were when the vectors followed every list in
one deck, because a short list may leave a node at one level throughout.

The decks use gear integration with ``trtol=1`` and a 2 ns maximum step. With ngspice's default
settings, energies and delays moved by about 5 % with the step size, and one glitch count changed;
with these, every figure was within 2 % of a run at ``reltol=1e-4`` with a 20 ps step, on five
operations of the mirror adder at tt and of the other three at ss.

The carry nodes are each bit's carry out, as the topology holds it: the kit adder's and the mirror
adder's carry nets between full adders, the mirror stages' outputs inside tarc_cc_rca4 (c1b, c2,
c3b, c4, alternating in polarity) and the chain nodes after each transmission gate inside
tarc_cc_manch4 (n1 to n4). The sum nodes are S0 to S7.

The dynamic adder
-----------------

The dynamic adder is two tarc_cc_dyn4 slices on one ADD, with P and G from tarc_pg_x1 and the
sum row tarc_sum4, wired as in tarc_add8. Its deck drives ADD
through the same sg13g2_buf_1 as the operands. In every 10 ns window ADD falls as the operands change
and rises 5 ns later, so each operation is one precharge and one evaluation, as the inverted clock
gives them in the block. While ADD is low every carry is low, so S0 follows CI and each other sum
shows its P. The precharge devices draw from the adder's own supply and count in its energy per add;
the charge of ADD's gates comes from ADD's driver and counts in the input energy. The carry nodes are
the precharged nodes n1 to n4 of each slice, which sit high while their carry is low.

The add time of a synchronous dynamic adder is set by when ADD rises, which is the same in every
cycle, so it is the sum of three parts, each the worst over every window of the run (review S3):

.. list-table::
   :header-rows: 1

   * - part
     - how it is taken
   * - operands to P and G
     - from the first moving operand's 50 % point to the last 50 % crossing of any P or G
   * - setup
     - tarc_cc_dyn4's greatest setup of a P or G to ADD rising, from the committed Liberty of the
       corner, taken as zero where it is negative
   * - evaluation
     - from ADD's 50 % point as it rises to the last 50 % crossing of any sum or the carry-out

The precharge time, from ADD falling until every slice output is under a tenth of VDD, is printed
beside it, because it must fit in the same cycle. A deck fails when a P or G moves after ADD has
risen, when an output that the evaluation should move does not cross, or when a slice output has
not fallen before ADD rises.

The Liberty's setups are negative at both corners (the greatest at tt is G3's, -0.213 ns): a falling
P or G that comes just after ADD does not disturb the precharged node. That does not make the result
come sooner, because the carry then waits for P and G through the evaluation arcs.
``tests/built/test_dynamic_add.py`` runs the full-propagate case on the extracted netlists, from all
zero to A = FF, B = 00, CI = 1, with the precharge finished beforehand and ADD rising the operands
part plus the setup after the operands. With the setup as the Liberty gives it, the last output came
0.700 ns after the operands where the sum gave 0.490 ns. With the setup at zero the same case took
0.709 ns against a sum of 0.703 ns. So a negative setup counts as zero, and the test holds the sum to
the direct transient within 10 %. These four figures come from ``tarc sim --corner tt --ops random
--n 3 dynamic`` and the test, run on the work tree of commit 8db7a39.

In the full run of commit 2115baf (``out/compare.md``), with P and G from tarc_pg_x1 and the sum
row tarc_sum4, the dynamic adder took 333.7 fJ per add on the random list at tt, against 245.3 fJ for
the Manchester adder and 192.4 fJ for the kit's, with an add time of 0.744 ns (0.141 ns to P and G
and 0.603 ns from ADD to the last output) against 0.941 ns for the kit adder, and a precharge of
0.401 ns. Its 8-bit worst standby leakage at tt is 4.818 nA, 4 % more than the kit adder's
4.611 nA. Its carry nodes move 0.91 times per add on the random list, against 0.51 to 0.58 in the
static adders, because every carry that evaluates high is precharged again.

Node capacitance
----------------

The node-count estimate needs each carry and sum node's whole capacitance: the gates it drives, its
wiring and the junctions on it. ``tarc/nodecap.py`` forces the node with an ideal source that ramps
it from 0 to VDD and back over 1 ns each way, with every input held low. The driver's current
depends only on the node's voltage, so it cancels between the two ramps, while the charge into the
capacitance changes sign; half the difference over VDD is the capacitance. A small-signal reading
at five biases came out 31 % high on a Manchester chain node, because its load inverter's Miller
peak at 0.6 V is only a few tens of millivolts wide. With every input low, each pass switch is off,
so a node reads its own capacitance and not its neighbours' through a conducting switch.

The report
----------

``tarc compare`` reads every ``build/sim`` record and ``build/leak`` report and prints one table per
corner and operand list, with each topology's 8-bit standby leakage (worst and least of the 2^17
states), energy per add, node-count estimate, input energy, moves per carry and sum node, add time,
energy-delay product and cell area, with the dynamic adder's precharge time and the parts of its
add time, then the reference study's figures. A record that is missing,
garbled, of another run or of another length stops it. ``out/compare.md`` is the report of a full
run, 200 operations of both lists at tt and ss, and names the commits it came from. CI runs 20
operations of both lists at tt and checks that the report is written.

The full run behind ``out/compare.md`` simulated every topology at tt on commit 2115baf and at ss
on its work tree a little later, with only documents and tests changed. The kit, mirror and ripple
adders gave the same figures as the run of commit 90fe8e0 before them. At tt with random operands:

.. list-table::
   :header-rows: 1

   * - topology
     - worst standby leakage (nA)
     - energy per add (fJ)
     - add time (ns)
     - energy-delay (fJ ns)
     - area (um2)
   * - kit
     - 4.611
     - 192.4
     - 0.941
     - 181
     - 450.0
   * - mirror
     - 2.240
     - 122.4
     - 1.297
     - 159
     - 348.4
   * - ripple
     - 2.471
     - 152.7
     - 1.355
     - 207
     - 435.5
   * - manchester
     - 4.426
     - 245.3
     - 0.962
     - 236
     - 667.7
   * - dynamic
     - 4.818
     - 333.7
     - 0.744
     - 248
     - 675.0

On standby leakage the two adders of mirror full adders lead: the mirror adder's worst state draws
2.24 nA at tt and 12.3 nA at ss, tarc_cc_rca4's 2.47 and 13.5 nA, against 4.61 and 28.2 nA for the
kit adder. The mirror adder also draws the least energy per add (122 fJ at tt) and has the least
area and energy-delay product, and it is 0.36 ns slower than the kit adder over eight bits. The
dynamic adder is the fastest (0.744 ns at tt, 1.213 ns at ss) but leaks the most in its worst state
and draws the most energy per add, since every carry that evaluates high is precharged again. The
Manchester adder is about as fast as the kit adder, and its sum row tarc_sum4, its propagate and
generate logic and its buffers make it large and power-hungry; its slices alone leak 1.52 nA each
at tt in their worst state, and tarc_sum4 leaks more than the four kit XOR gates it replaced
(0.70 against 0.56 nA mean at tt), so the adder's worst state rose from 4.130 to 4.426 nA.

The long-carry list moves the carry nodes more (0.61 against 0.55 moves per node and add) and the
sum nodes less, and it took less energy per add than the random list in the kit and Manchester
adders. Its B operands follow A within each propagate run, so fewer operand bits change from one
add to the next. Our moves per node (0.55 carry, 0.80 sum at tt) are below the reference study's
0.72 and 1.21, which counted every hazard of a pure-delay model: with real edges a glitch under half
a node's swing is not a move.

The node-count estimate covers only the carry and sum nodes, and came to 25 to 46 % of the simulated
energy; the rest is spent on the cells' inner nodes (the mirror stages, the propagate and generate
logic and the XOR gates' own nodes) and in short-circuit current.
