The routed block
================

tarc_add8 is where our cells meet the kit's in a real placement and route. The block holds
its operands and results in the kit's sg13g2_dfrbp_1 registers, with one 8-bit adder of each
topology between them, all reading the same operand registers.

.. list-table::
   :header-rows: 1

   * - topology
     - cells per bit
   * - kit
     - two sg13g2_xor2_1, sg13g2_nand2_1, sg13g2_a21oi_1 and two sg13g2_inv_1
   * - mirror
     - one tarc_fa_mirror_x1
   * - ripple
     - a quarter of tarc_cc_rca4: two slices, the lower one's CO driving the upper one's CI

``tarc block`` runs OpenROAD-flow-scripts on ``block/config.mk`` in ``build/block``, with the
tarc LEF, Liberty and GDS taken from ``build/``, then times each topology's worst
register-to-register path in OpenSTA at tt and ss, with the kit's Liberty, ours and the flow's
SPEF. It prints the paths and writes them to ``build/block/paths.json``.

Flow settings
-------------

The core is 104.16 um square, because the platform's power ring wants at least 100 um, and its
origin (20.16 um) lies on both routing pitches. OpenROAD adds the double rows with
``ADDITIONAL_SITES = tarc_DoubleSite``; on a lower R0 row it pairs every second single row with the
MX row above, and the detailed placer legalises tarc cells on them beside kit cells. Tracks on
Metal1 to Metal5 follow the cells' pin grid (0.48 um across, 0.42 um up) and global routing
reserves 30 % of each layer. Fill uses sg13g2_fill_1 and _2 only, since decap cells break Metal1
spacing.

Repair runs at a slow and a fast corner. tarc has no fast-corner Liberty yet, so its tt views
stand in at the fast corner. A floorplan hook marks every adder cell dont_touch, so repair neither
resizes the kit composite's _1 cells nor removes a tarc cell. Note that ``global_connect`` skips
dont_touch instances, so the hook connects VDD and VSS before it marks them; without that the block
failed LVS with the adders' supply pins open.

The clock period is 10 ns, and every path meets it at ss.

Results
-------

From ``tarc block`` on commit 60cc728, 8 cores, run beside a ``tarc lib`` (so its time, 197 s wall
and 4.62 CPU-minutes in the flow, is longer than the block alone takes):

.. list-table::
   :header-rows: 1

   * - topology
     - corner
     - data arrival (ns)
     - slack (ns)
     - endpoint
   * - kit
     - tt
     - 1.823
     - 8.289
     - reg_co_kit
   * - mirror
     - tt
     - 1.846
     - 8.260
     - results[7].reg_s_mirror
   * - ripple
     - tt
     - 1.876
     - 8.237
     - results[7].reg_s_ripple
   * - kit
     - ss
     - 2.880
     - 7.283
     - reg_co_kit
   * - mirror
     - ss
     - 2.958
     - 7.199
     - results[7].reg_s_mirror
   * - ripple
     - ss
     - 2.995
     - 7.168
     - results[7].reg_s_ripple

The arrival includes the clock network (0.36 ns at ss) and the operand register's clock to Q
(0.42 to 0.45 ns at ss). From the register's Q to the result register's D at ss, the kit's adder
takes 2.07 ns, tarc_fa_mirror_x1's 2.18 ns and the two tarc_cc_rca4 slices 2.19 ns, of which 1.05 ns
is the lower slice from its operands to CO (``tests/fixtures/sta_paths_ss.txt`` holds that run's ss
report). signoff's routed check passes on this block (``signoff run`` on the same build): KLayout's
DRC finds no violation and LVS matches 2,480 devices, with both tarc cells as now drawn.

.. image:: tarc_add8.png

The picture was drawn by ``python3 block/picture.py`` (the ``make block-picture`` target, at
560 pixels) from the GDS of the same run.
