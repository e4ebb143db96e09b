* Kit composites that the tarc cells' datasheets are set against, built from extracted
* sg13g2 cells as tarc_add8's kit adder is: P = A xor B, S = P xor C, and the carry
* CO = not(not(P and C) and not(A and B)) from sg13g2_a21oi_1 with inverters.

.subckt kit_fa S CO A B CI VDD VSS
Xhalf p A B VDD VSS sg13g2_xor2_1
Xsum S p CI VDD VSS sg13g2_xor2_1
Xgenerate_n gn A B VDD VSS sg13g2_nand2_1
Xgenerate g gn VDD VSS sg13g2_inv_1
Xcarry_n cn p CI g VDD VSS sg13g2_a21oi_1
Xcarry CO cn VDD VSS sg13g2_inv_1
.ends

.subckt kit_rca4 S0 S1 S2 S3 CO A0 A1 A2 A3 B0 B1 B2 B3 CI VDD VSS
Xbit0 S0 c1 A0 B0 CI VDD VSS kit_fa
Xbit1 S1 c2 A1 B1 c1 VDD VSS kit_fa
Xbit2 S2 c3 A2 B2 c2 VDD VSS kit_fa
Xbit3 S3 CO A3 B3 c3 VDD VSS kit_fa
.ends

* A carry stage with its propagate output, as the kit adder forms P and the carry.
.subckt kit_pg P CO A B CI VDD VSS
Xhalf P A B VDD VSS sg13g2_xor2_1
Xgenerate_n gn A B VDD VSS sg13g2_nand2_1
Xgenerate g gn VDD VSS sg13g2_inv_1
Xcarry_n cn P CI g VDD VSS sg13g2_a21oi_1
Xcarry CO cn VDD VSS sg13g2_inv_1
.ends

.subckt kit_manch4 C1 C2 C3 CO P0 P1 P2 P3 A0 A1 A2 A3 B0 B1 B2 B3 CI VDD VSS
Xbit0 P0 C1 A0 B0 CI VDD VSS kit_pg
Xbit1 P1 C2 A1 B1 C1 VDD VSS kit_pg
Xbit2 P2 C3 A2 B2 C2 VDD VSS kit_pg
Xbit3 P3 CO A3 B3 C3 VDD VSS kit_pg
.ends

* tarc_cc_dyn4's carry function as a static chain: C = not(not(P and C) and not G) per bit from
* sg13g2_a21oi_1 and sg13g2_inv_1. ADD reaches nothing, since a static chain has no precharge.
.subckt kit_dyn4 C1 C2 C3 CO P0 P1 P2 P3 G0 G1 G2 G3 CI ADD VDD VSS
Xcarry0_n n1 P0 CI G0 VDD VSS sg13g2_a21oi_1
Xcarry0 C1 n1 VDD VSS sg13g2_inv_1
Xcarry1_n n2 P1 C1 G1 VDD VSS sg13g2_a21oi_1
Xcarry1 C2 n2 VDD VSS sg13g2_inv_1
Xcarry2_n n3 P2 C2 G2 VDD VSS sg13g2_a21oi_1
Xcarry2 C3 n3 VDD VSS sg13g2_inv_1
Xcarry3_n n4 P3 C3 G3 VDD VSS sg13g2_a21oi_1
Xcarry3 CO n4 VDD VSS sg13g2_inv_1
.ends

* The kit's own cells of the two-input XOR and XNOR.
.subckt kit_xor2 X A B VDD VSS
Xgate X A B VDD VSS sg13g2_xor2_1
.ends

.subckt kit_xnor2 Y A B VDD VSS
Xgate Y A B VDD VSS sg13g2_xnor2_1
.ends

* A sum row of the kit's sg13g2_xor2_1: S[i] = P[i] xor C[i].
.subckt kit_sum4 S0 S1 S2 S3 P0 P1 P2 P3 C0 C1 C2 C3 VDD VSS
Xsum0 S0 P0 C0 VDD VSS sg13g2_xor2_1
Xsum1 S1 P1 C1 VDD VSS sg13g2_xor2_1
Xsum2 S2 P2 C2 VDD VSS sg13g2_xor2_1
Xsum3 S3 P3 C3 VDD VSS sg13g2_xor2_1
.ends

* Propagate and generate of one bit from the kit's sg13g2_xor2_1 and sg13g2_and2_1.
.subckt kit_propagate P G A B VDD VSS
Xpropagate P A B VDD VSS sg13g2_xor2_1
Xgenerate G A B VDD VSS sg13g2_and2_1
.ends
