** an inverter of the kit's unit devices, whose leakage at A = 0 is worked from the lone devices
.subckt tarc_case_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
