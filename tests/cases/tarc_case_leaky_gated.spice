** a gated inverter without isolation whose VGND is held near mid-rail by 1 Gohm to each rail,
** as a well tie on VGND would hold it, so its output floats in standby with A high
.subckt tarc_case_leaky_gated Y A EN VGND VDD VSS
XN Y A VGND VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
RL VDD VGND 1g
RT VGND VSS 1g
XF VGND EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
