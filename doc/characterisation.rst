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

An arc runs from an input to an output that it can change. Its candidate side inputs are every
input that reaches the output through the output's channel-connected stages and the gates of their
devices, so a switch that loads the output's node is a candidate even when the function does not
depend on it. The side states are the assignments of those inputs in which the input changes the
output; inputs outside the set are held low. The states are grouped by sense, and each group gets a
``timing`` group, with a ``when`` condition where an arc has both senses.

The first pass simulates every side state, both edges, at the middle of the table (0.3294 ns,
64.8 fF). For each arc, sense and output edge the slowest state is kept, and the second pass runs
the whole 5 by 5 grid in that state. The table therefore holds the slowest sensitising side state,
which is what signoff's arcs check expects of a table whose ``when`` allows several states.

Runs and sessions
-----------------

One transient serves one input edge, side state and table point, and measures every output that the
edge moves: delay, slew, the final level of every output, the charge drawn from VDD and the charge
drawn from the switching input. Many transients share one ngspice session through ``alter``, and
sessions run in a process pool with one thread each, each in its own folder under
``build/lib/runs``, in a fixed order.

A transient lasts for the ramp plus 1 ns plus 30 ns per pF of load, doubled at ss. Where an output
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

Views
-----

The Verilog model is built from ``schem/functions.toml`` with gate primitives, and its ``specify``
block takes, for each arc and sense, the least delay of the tt table as minimum, the tt delay at
mid-table as typical and the ss delay at mid-table as maximum. ``tarc lib`` writes into ``build/``;
only ``tarc lib --update-views`` copies the Liberty files to ``views/lib``, the models to
``views/verilog`` and the datasheets to ``doc/cells``.
