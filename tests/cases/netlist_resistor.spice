** an element that no tarc cell holds
.subckt tarc_case_inv Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
R1 Y VDD 10k
.ends
