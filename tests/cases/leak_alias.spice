** a topology that is one inverter wired pin for pin, one that swaps the pins, and one of two
** inverters, for tarc leak's reuse of a cell's sweep
.subckt tarc_case_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt same_add4 A Y VDD VSS
Xcell Y A VDD VSS tarc_case_inv
.ends
.subckt swapped_add4 A Y VDD VSS
Xcell A Y VDD VSS tarc_case_inv
.ends
.subckt pair_add4 A Y VDD VSS
Xfirst m A VDD VSS tarc_case_inv
Xsecond Y m VDD VSS tarc_case_inv
.ends
