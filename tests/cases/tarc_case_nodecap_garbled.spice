** the loaded net of tarc_case_nodecap with its capacitor cut off mid-line
.subckt tarc_case_nodecap A Y1 Y2 VDD VSS
XN1 loaded A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 loaded A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cload loaded
.ends
