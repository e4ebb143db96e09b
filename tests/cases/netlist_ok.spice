** a two-device inverter written for the parser's tests
.subckt tarc_case_inv Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u
+ l=0.13u ng=1 m=1
.ends
