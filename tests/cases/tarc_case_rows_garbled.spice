** tarc_case_rows_gated with a device line cut short
.subckt tarc_case_rows_gated Y1 Y2 A B EN VGND VGND1 VDD VSS
XN1 n1 A m1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 m1 B VGND sg13_lv_nmos w=0.74u
XP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 n1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 n2 n1 VGND1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP3 n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XF0 VGND EN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XF1 VGND1 EN VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u ng=1 m=1
XF2 VSS EN VGND1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u ng=1 m=1
** isolation: Y1 = EN and n1, Y2 = EN and n2, on VSS
XNA1 y1b n1 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNA2 s1 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPA1 y1b n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPA2 y1b EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNI1 Y1 y1b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPI1 Y1 y1b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNA3 y2b n2 s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNA4 s2 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPA3 y2b n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPA4 y2b EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNI2 Y2 y2b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPI2 Y2 y2b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
