** four NAND2 stages in a chain: Y = nand(nand(nand(nand(A, B), C), D), E)
.subckt tarc_case_chain Y A B C D E VDD VSS
XMP1 y1 A VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP2 y1 B VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN1 y1 A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP3 y2 y1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP4 y2 C VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN3 y2 y1 n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN4 n2 C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP5 y3 y2 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP6 y3 D VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN5 y3 y2 n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN6 n3 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP7 Y y3 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP8 Y E VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN7 Y y3 n4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN8 n4 E VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
