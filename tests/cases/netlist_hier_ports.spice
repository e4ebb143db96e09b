** an instance with one node short of its subcircuit's ports
.subckt tarc_case_buf Y A VDD VSS
x0 Y A VDD tarc_case_inv
.ends

.subckt tarc_case_inv Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
