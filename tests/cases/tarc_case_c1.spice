** An inverter whose output is named C1, as a vector that a deck names c1 would hide
.subckt tarc_case_c1 C1 A VDD VSS
XN C1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP C1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
