** tarc_case_load with its pull-down and load on VGND, a footer, and the output through an AND with EN
.subckt tarc_case_load_gated Y A EN VGND VDD VSS
XN inner A VGND VSS sg13_lv_nmos w=0.74u l=0.13u
XP inner A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
RL VDD VGND 100meg
XF VGND EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
** isolation: Y = EN and inner, on the VSS rail
XNA1 nand inner stack VSS sg13_lv_nmos w=0.74u l=0.13u
XNA2 stack EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPA1 nand inner VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPA2 nand EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNI Y nand VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPI Y nand VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
