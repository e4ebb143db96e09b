** a footer of one sg13_lv_nmos between VGND and VSS, on while EN is high
.subckt tarc_case_footer VGND EN VDD VSS
XF VGND EN VSS VSS sg13_lv_nmos w=2.96u l=0.13u
.ends
