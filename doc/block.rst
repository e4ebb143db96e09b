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
     - a quarter of tarc_cc_manch4 (two slices chained the same way) and one sg13g2_xor2_1 for the
       sum, S = P xor C, until tarc_sum4 exists

The block also holds the footer tarc_sleep_ft_x4 (instance ``footer``). Its EN comes from a
register of its own (``reg_en``, fed by the input ``sleep_n``), as the gated adder's will, and its
VGND is a net that nothing else joins until a gated adder exists. Nothing reads the footer, so the
Verilog marks it ``keep`` for synthesis and the floorplan hook marks it dont_touch for repair.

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

From ``tarc block`` in ``.ci/run`` on a clean clone of commit 4229f4f, 8 cores: 165 s wall and
3.83 CPU-minutes in the flow.

.. list-table::
   :header-rows: 1

   * - topology
     - corner
     - data arrival (ns)
     - slack (ns)
     - endpoint
   * - kit
     - tt
     - 1.821
     - 8.279
     - results[7].reg_s_kit
   * - mirror
     - tt
     - 1.854
     - 8.259
     - results[7].reg_s_mirror
   * - ripple
     - tt
     - 1.902
     - 8.211
     - results[7].reg_s_ripple
   * - manchester
     - tt
     - 1.578
     - 8.524
     - results[7].reg_s_manchester
   * - kit
     - ss
     - 2.882
     - 7.257
     - results[7].reg_s_kit
   * - mirror
     - ss
     - 2.972
     - 7.194
     - results[7].reg_s_mirror
   * - ripple
     - ss
     - 3.037
     - 7.127
     - results[7].reg_s_ripple
   * - manchester
     - ss
     - 2.551
     - 7.593
     - results[7].reg_s_manchester

The arrival includes the clock network and the operand register's clock to Q. In the earlier run on
commit e313907, whose ss report ``tests/fixtures/sta_paths_ss.txt`` holds and whose arrivals were
within 0.04 ns of these, the clock network took 0.37 ns and clock to Q 0.42 to 0.46 ns at ss. From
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
