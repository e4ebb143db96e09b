** a buffer whose inner node n reaches a capacitor through a transmission gate that S turns
** on, although Y = A whatever S is
.subckt tarc_case_tgload Y A S VDD VSS
XMN1 n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP1 n A VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN2 sb S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 sb S VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN3 m S n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP3 m sb n VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMC1 VSS m VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
XMN4 Y n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP4 Y n VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends
