** two equal inverter pairs, one with 20 fF on the net between them, and 10 fF on a net of its own
.subckt tarc_case_nodecap A Y1 Y2 VDD VSS
XN1 loaded A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 loaded A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cload loaded VSS 20f
XN2 Y1 loaded VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 Y1 loaded VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN3 bare A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 bare A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN4 Y2 bare VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP4 Y2 bare VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Clone lone VSS 10f
.ends
