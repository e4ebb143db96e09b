** the switch inverter with its models cut off mid-line
.subckt tarc_case_garbled Y A VDD VSS
S1 VDD Y 0 A swup
S2 Y VSS A 0 swdn
.model swup sw vt=
.ends
