** a one-bit footed domino gate of the kit's devices: C = ADD & (G | CI), node n precharged while
** ADD is low, held by a keeper of two series PMOS gated by C
.subckt tarc_case_domino C G CI ADD VDD VSS
XPC n ADD VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XKA m C VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XKB n C m VDD sg13_lv_pmos w=0.30u l=0.13u
XNG n G foot VSS sg13_lv_nmos w=0.96u l=0.13u
XNC n CI foot VSS sg13_lv_nmos w=0.96u l=0.13u
XNF foot ADD VSS VSS sg13_lv_nmos w=1.92u l=0.13u
XNO C n VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPO C n VDD VDD sg13_lv_pmos w=1.50u l=0.13u
.ends
