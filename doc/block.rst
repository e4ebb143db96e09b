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
   * - manchester
     - a quarter of tarc_cc_manch4 (two slices chained the same way) and a quarter of tarc_sum4 for
       the sum, S = P xor C
   * - dynamic
     - a quarter of tarc_cc_dyn4 (two slices on one ADD, chained the same way), one tarc_pg_x1 for
       P and G and a quarter of tarc_sum4 for the sum

The dynamic adder evaluates while the clock is low. Its ADD is the clock inverted by one
sg13g2_inv_1 (``add_driver``), so P and G settle from the operand registers during the clock's high
half and must meet their setup to ADD's rise, the slices evaluate during the low half, and the
result registers capture the sums as ADD falls and precharge begins. ``add_driver`` is
left to clock-tree synthesis, which drives it from the clock's tree like any sink.

The block also holds the footer tarc_sleep_ft_x4 (instance ``footer``). Its EN comes from a
register of its own (``reg_en``, fed by the input ``sleep_n``), as the gated adder's will, and its
VGND is a net that nothing else joins until a gated adder exists. Nothing reads the footer, so the
Verilog marks it ``keep`` for synthesis and the floorplan hook marks it dont_touch for repair.

tarc_xor2_x1 and tarc_xnor2_x1 sit in the block as a spare pair (instances ``spare_x`` and
``spare_y``) on bit 0's operands, through operand registers of their own because the adders' operand
registers already drive the Liberty fanout limit of 8 (with one more load, the resizer tried to
buffer b_q[0] before a load that the floorplan hook keeps untouched, and stopped). Each output goes
into a register of its own and out on ``x_spare`` and ``y_spare``, so that the flow places and
routes the pair beside the other cells and signoff's routed check covers them.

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

From ``tarc block`` on commit 2115baf, with the Manchester and dynamic adders built from tarc_sum4
and tarc_pg_x1, on 8 cores that a leakage sweep and the study's simulations shared: 160 s wall and
5.33 CPU-minutes in the flow.

.. list-table::
   :header-rows: 1

   * - topology
     - corner
     - data arrival (ns)
     - slack (ns)
     - endpoint
   * - kit
     - tt
     - 1.909
     - 8.246
     - results[7].reg_s_kit
   * - mirror
     - tt
     - 1.939
     - 8.224
     - results[7].reg_s_mirror
   * - ripple
     - tt
     - 2.026
     - 8.135
     - results[7].reg_s_ripple
   * - manchester
     - tt
     - 1.680
     - 8.476
     - results[7].reg_s_manchester
   * - dynamic
     - tt
     - 5.908
     - 4.233
     - results[7].reg_s_dynamic
   * - kit
     - ss
     - 3.022
     - 7.203
     - results[7].reg_s_kit
   * - mirror
     - ss
     - 3.104
     - 7.133
     - results[7].reg_s_mirror
   * - ripple
     - ss
     - 3.227
     - 7.009
     - results[7].reg_s_ripple
   * - manchester
     - ss
     - 2.722
     - 7.501
     - results[7].reg_s_manchester
   * - dynamic
     - ss
     - 6.470
     - 3.728
     - results[7].reg_s_dynamic

OpenSTA times the dynamic adder from the clock's fall. ADD is a clock pin, and its arcs reach the
result registers through the slices and the sum cells, so OpenSTA counts add_driver, ADD to the
carries and the sum cell as clock network: 1.47 ns at ss after the fall at 5 ns, which leaves
3.73 ns of slack to the next rise. The setup of P and G to ADD's rise are checks of their own,
which this report does not list.

For the static adders the arrival includes the clock network and the operand register's clock to Q. In an earlier run on
commit e313907, without the dynamic adder, the clock network took 0.37 ns and clock to Q 0.42 to 0.46 ns at ss. From
the register's Q to the result register's D at ss, the kit's adder took 2.10 ns, tarc_fa_mirror_x1's
2.16 ns, the two tarc_cc_rca4 slices 2.20 ns and the Manchester adder 1.71 ns: 0.92 ns from A0 to the
lower slice's CO, 0.61 ns from the upper slice's CI to C3 and 0.18 ns in the sum cell.

The first run with tarc_cc_manch4 stopped in detailed routing with no access point for its CI
pin: the slice's own Metal2 came within a space of where the block's router lands Metal2 on the
pin's via point. With only that 0.20 by 0.29 um landing kept clear, a run finished but spent
34 CPU-minutes in detailed routing before its last violation cleared, and another again found no
access point for a pin. The landing alone is under Metal2's minimum area, so the router grows it
along the pin's vertical track. The cell's router now keeps every other net's Metal2 a space clear
of 0.84 um of each pin's track, centred on its via point, and detailed routing takes about a minute
again.

.. image:: tarc_add8.png

The picture was drawn by ``python3 block/picture.py`` (the ``make block-picture`` target, at
560 pixels) from the GDS of the same run.
