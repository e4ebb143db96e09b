** an inverter with 100 Mohm across the supply standing in for the leakage of a larger cell
.subckt tarc_case_load Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
RL VDD VSS 100meg
.ends
