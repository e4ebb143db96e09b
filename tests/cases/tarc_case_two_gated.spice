** Two inverters whose pull-downs share the virtual ground VGND, with a footer on EN
.subckt tarc_case_two_gated Y Z A B EN VGND VDD VSS
XNA Y A VGND VSS sg13_lv_nmos w=0.74u l=0.13u
XPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNB Z B VGND VSS sg13_lv_nmos w=0.74u l=0.13u
XPB Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XF VGND EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
