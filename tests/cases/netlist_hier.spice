** a buffer of one two-inverter subcircuit and one inverter, as xschem writes a cell with subcircuit symbols
.subckt tarc_case_buf Y A VDD VSS
x0 mid A VDD VSS tarc_case_pair
x1 Y mid VDD VSS tarc_case_one
.ends

.subckt tarc_case_pair Y A VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 Y n1 VSS VSS sg13_lv_nmos
+ w=0.74u l=0.13u ng=1 m=1
.ends

.subckt tarc_case_one Y A VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
