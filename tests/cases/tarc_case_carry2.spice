** two mirror carry stages in ripple: C1 = maj(A0, B0, CI), CO = maj(A1, B1, C1), each an
** inverting majority stage and an inverter
.subckt tarc_case_carry2 CO A0 B0 A1 B1 CI VDD VSS
XMP1 x0 A0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP2 x0 B0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP3 nc0 CI x0 VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP4 u0 A0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP5 nc0 B0 u0 VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN1 y0 A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN2 y0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN3 nc0 CI y0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN4 d0 A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN5 nc0 B0 d0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP6 C1 nc0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN6 C1 nc0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP7 x1 A1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP8 x1 B1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP9 nc1 C1 x1 VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP10 u1 A1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP11 nc1 B1 u1 VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN7 y1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN8 y1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN9 nc1 C1 y1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN10 d1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN11 nc1 B1 d1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP12 CO nc1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN12 CO nc1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
