* Candidate circuits of tarc_pg_x1, measured by bench/pg_forms.py before one was drawn. P is the
* mirror XOR of tarc_xor2_x1 in every form, so the forms differ only in how G is made.

* NOR2 of An and Bn, from the XOR's own input inverters, at the kit's NOR2 widths
.subckt pg_nor P G A B VDD VSS
XMNa An A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPa An A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMNb Bn B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPb Bn B VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMN1 P A s1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 s1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 P An s2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 s2 Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 t1 An VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 P B t1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 t2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 P Bn t2 VDD sg13_lv_pmos w=1.12u l=0.13u
XMN5 G An VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 G Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 u1 An VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP6 G Bn u1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

* NAND2 of A and B and an output inverter, at the widths of the kit's AND2
.subckt pg_nand P G A B VDD VSS
XMNa An A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPa An A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMNb Bn B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPb Bn B VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMN1 P A s1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 s1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 P An s2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 s2 Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 t1 An VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 P B t1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 t2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 P Bn t2 VDD sg13_lv_pmos w=1.12u l=0.13u
XMN5 Gn A u1 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN6 u1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMP5 Gn A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP6 Gn B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN7 G Gn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP7 G Gn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
