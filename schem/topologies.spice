* Carry-path topologies as 4-bit and 8-bit adders of extracted cells, as tarc_add8 wires them.
* The kit adder uses kit_rca4 from schem/composites.spice.

.subckt kit_add4 A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 CO VDD VSS
Xadder S0 S1 S2 S3 CO A0 A1 A2 A3 B0 B1 B2 B3 CI VDD VSS kit_rca4
.ends

.subckt mirror_add4 A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 CO VDD VSS
Xbit0 S0 c1 A0 B0 CI VDD VSS tarc_fa_mirror_x1
Xbit1 S1 c2 A1 B1 c1 VDD VSS tarc_fa_mirror_x1
Xbit2 S2 c3 A2 B2 c2 VDD VSS tarc_fa_mirror_x1
Xbit3 S3 CO A3 B3 c3 VDD VSS tarc_fa_mirror_x1
.ends

.subckt ripple_add4 A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 CO VDD VSS
Xslice S0 S1 S2 S3 CO A0 A1 A2 A3 B0 B1 B2 B3 CI VDD VSS tarc_cc_rca4
.ends

* The sum row is tarc_sum4: S[i] = P[i] xor C[i], with C[0] the carry-in.
.subckt manchester_add4 A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 CO VDD VSS
Xslice c1 c2 c3 CO p0 p1 p2 p3 A0 A1 A2 A3 B0 B1 B2 B3 CI VDD VSS tarc_cc_manch4
Xsum S0 S1 S2 S3 p0 p1 p2 p3 CI c1 c2 c3 VDD VSS tarc_sum4
.ends

* tarc_cc_dyn4 on one ADD, with P and G from four tarc_pg_x1 (never both high) and the sum row
* tarc_sum4. While ADD is low the carries are low, so S = P.
.subckt dynamic_add4 A0 A1 A2 A3 B0 B1 B2 B3 CI ADD S0 S1 S2 S3 CO VDD VSS
Xpg0 p0 g0 A0 B0 VDD VSS tarc_pg_x1
Xpg1 p1 g1 A1 B1 VDD VSS tarc_pg_x1
Xpg2 p2 g2 A2 B2 VDD VSS tarc_pg_x1
Xpg3 p3 g3 A3 B3 VDD VSS tarc_pg_x1
Xslice c1 c2 c3 CO p0 p1 p2 p3 g0 g1 g2 g3 CI ADD VDD VSS tarc_cc_dyn4
Xsum S0 S1 S2 S3 p0 p1 p2 p3 CI c1 c2 c3 VDD VSS tarc_sum4
.ends

* tarc_cc_manch4_gated with the same sum row; the slice's two virtual grounds are joined, as tarc_add8
* joins them, and its own footers are the only path to VSS. With EN low every slice output is 0.
.subckt manchester_gated_add4 A0 A1 A2 A3 B0 B1 B2 B3 CI EN S0 S1 S2 S3 CO VDD VSS
Xslice c1 c2 c3 CO p0 p1 p2 p3 A0 A1 A2 A3 B0 B1 B2 B3 CI EN VDD VSS vgnd vgnd tarc_cc_manch4_gated
Xsum S0 S1 S2 S3 p0 p1 p2 p3 CI c1 c2 c3 VDD VSS tarc_sum4
.ends

* 8 bits: two 4-bit adders with the carry chained.
.subckt kit_add8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xlow A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 c4 VDD VSS kit_add4
Xhigh A4 A5 A6 A7 B4 B5 B6 B7 c4 S4 S5 S6 S7 CO VDD VSS kit_add4
.ends

.subckt mirror_add8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xlow A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 c4 VDD VSS mirror_add4
Xhigh A4 A5 A6 A7 B4 B5 B6 B7 c4 S4 S5 S6 S7 CO VDD VSS mirror_add4
.ends

.subckt ripple_add8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xlow A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 c4 VDD VSS ripple_add4
Xhigh A4 A5 A6 A7 B4 B5 B6 B7 c4 S4 S5 S6 S7 CO VDD VSS ripple_add4
.ends

.subckt manchester_add8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xlow A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 c4 VDD VSS manchester_add4
Xhigh A4 A5 A6 A7 B4 B5 B6 B7 c4 S4 S5 S6 S7 CO VDD VSS manchester_add4
.ends

.subckt dynamic_add8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI ADD S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xlow A0 A1 A2 A3 B0 B1 B2 B3 CI ADD S0 S1 S2 S3 c4 VDD VSS dynamic_add4
Xhigh A4 A5 A6 A7 B4 B5 B6 B7 c4 ADD S4 S5 S6 S7 CO VDD VSS dynamic_add4
.ends

.subckt manchester_gated_add8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI EN S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xlow A0 A1 A2 A3 B0 B1 B2 B3 CI EN S0 S1 S2 S3 c4 VDD VSS manchester_gated_add4
Xhigh A4 A5 A6 A7 B4 B5 B6 B7 c4 EN S4 S5 S6 S7 CO VDD VSS manchester_gated_add4
.ends

* Operand driver and output load of tarc sim.
.subckt sim_driver X A VDD VSS
Xbuffer X A VDD VSS sg13g2_buf_1
.ends

.subckt sim_load A VDD VSS
Xload y A VDD VSS sg13g2_inv_1
.ends

* Each 8-bit adder with its output loads, as tarc sim's deck has them, for the node capacitances
* of the node-count estimate.
.subckt study_kit A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xadd A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS kit_add8
Xload0 S0 VDD VSS sim_load
Xload1 S1 VDD VSS sim_load
Xload2 S2 VDD VSS sim_load
Xload3 S3 VDD VSS sim_load
Xload4 S4 VDD VSS sim_load
Xload5 S5 VDD VSS sim_load
Xload6 S6 VDD VSS sim_load
Xload7 S7 VDD VSS sim_load
Xload8 CO VDD VSS sim_load
.ends

.subckt study_mirror A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xadd A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS mirror_add8
Xload0 S0 VDD VSS sim_load
Xload1 S1 VDD VSS sim_load
Xload2 S2 VDD VSS sim_load
Xload3 S3 VDD VSS sim_load
Xload4 S4 VDD VSS sim_load
Xload5 S5 VDD VSS sim_load
Xload6 S6 VDD VSS sim_load
Xload7 S7 VDD VSS sim_load
Xload8 CO VDD VSS sim_load
.ends

.subckt study_ripple A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xadd A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS ripple_add8
Xload0 S0 VDD VSS sim_load
Xload1 S1 VDD VSS sim_load
Xload2 S2 VDD VSS sim_load
Xload3 S3 VDD VSS sim_load
Xload4 S4 VDD VSS sim_load
Xload5 S5 VDD VSS sim_load
Xload6 S6 VDD VSS sim_load
Xload7 S7 VDD VSS sim_load
Xload8 CO VDD VSS sim_load
.ends

.subckt study_manchester A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xadd A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS manchester_add8
Xload0 S0 VDD VSS sim_load
Xload1 S1 VDD VSS sim_load
Xload2 S2 VDD VSS sim_load
Xload3 S3 VDD VSS sim_load
Xload4 S4 VDD VSS sim_load
Xload5 S5 VDD VSS sim_load
Xload6 S6 VDD VSS sim_load
Xload7 S7 VDD VSS sim_load
Xload8 CO VDD VSS sim_load
.ends

.subckt study_dynamic A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI ADD S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xadd A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI ADD S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS dynamic_add8
Xload0 S0 VDD VSS sim_load
Xload1 S1 VDD VSS sim_load
Xload2 S2 VDD VSS sim_load
Xload3 S3 VDD VSS sim_load
Xload4 S4 VDD VSS sim_load
Xload5 S5 VDD VSS sim_load
Xload6 S6 VDD VSS sim_load
Xload7 S7 VDD VSS sim_load
Xload8 CO VDD VSS sim_load
.ends

.subckt study_manchester_gated A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI EN S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
Xadd A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI EN S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS manchester_gated_add8
Xload0 S0 VDD VSS sim_load
Xload1 S1 VDD VSS sim_load
Xload2 S2 VDD VSS sim_load
Xload3 S3 VDD VSS sim_load
Xload4 S4 VDD VSS sim_load
Xload5 S5 VDD VSS sim_load
Xload6 S6 VDD VSS sim_load
Xload7 S7 VDD VSS sim_load
Xload8 CO VDD VSS sim_load
.ends
