** a NAND2 and an inverter after it: Y1 = !(A & B), Y2 = A & B
.subckt tarc_case_rows Y1 Y2 A B VDD VSS
XN1 Y1 A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 Y1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Y1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 Y2 Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP3 Y2 Y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
