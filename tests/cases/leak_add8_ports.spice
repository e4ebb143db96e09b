** port lists of three 8-bit adders, for the composition's direct check; the adders themselves are left out
.subckt kit_add8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
.ends

.subckt dynamic_add8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI ADD S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
.ends

.subckt gated_add8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI EN S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
.ends
