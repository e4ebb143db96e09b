** a buffer whose inner node n can be loaded through a switch gated by E,
** although Y = A whatever E is
.subckt tarc_case_sidecap Y A E VDD VSS
XMN1 n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP1 n A VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN2 n E m VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMC1 VSS m VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
XMN3 Y n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP3 Y n VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends
