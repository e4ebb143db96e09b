** the inverter with its device lines cut short
.subckt tarc_case_inv Y A VDD VSS
XMN1 Y A VSS sg13_lv_nmos w=0.74u
XMP1 Y A VDD VDD w=1.12u l=0.13u
.ends
