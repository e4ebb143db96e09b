* Candidate circuits of tarc_xor2_x1 and tarc_xnor2_x1, measured by bench/xor2_forms.py before one
* was drawn. The output devices and stacks use the kit's unit widths, the input inverters 0.50/0.78.

* stacked static: the pull-down of the complement, n-series (A, B) beside n-series (An, Bn), under a
* pull-up of p (A || B) in series with p (An || Bn)
.subckt xor2_stacked X A B VDD VSS
XMNa An A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPa An A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMNb Bn B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPb Bn B VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMN1 X A s1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 s1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 X An s2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 s2 Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 t1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 t1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 X An t1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 X Bn t1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

* mirror: the same pull-down, and a pull-up of the same shape, p-series (An, B) beside p-series (A, Bn)
.subckt xor2_mirror X A B VDD VSS
XMNa An A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPa An A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMNb Bn B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPb Bn B VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMN1 X A s1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 s1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 X An s2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 s2 Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 t1 An VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 X B t1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 t2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 X Bn t2 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

* transmission gates: Bn where A is high and a buffered B where A is low, then the output inverter
.subckt xor2_gates X A B VDD VSS
XMNa An A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPa An A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMNb Bn B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPb Bn B VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMNc Bb Bn VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPc Bb Bn VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMN1 Z A Bb VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Z An Bb VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 Z An Bn VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 Z A Bn VDD sg13_lv_pmos w=1.12u l=0.13u
XMNo X Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPo X Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

* The XNOR forms swap A's polarity in the stacks and the gates.
.subckt xnor2_stacked Y A B VDD VSS
XMNa An A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPa An A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMNb Bn B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPb Bn B VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMN1 Y An s1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 s1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y A s2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 s2 Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 t1 An VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 t1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y A t1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y Bn t1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt xnor2_mirror Y A B VDD VSS
XMNa An A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPa An A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMNb Bn B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPb Bn B VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMN1 Y An s1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 s1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y A s2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 s2 Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 t1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B t1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 t2 An VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y Bn t2 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt xnor2_gates Y A B VDD VSS
XMNa An A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPa An A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMNb Bn B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPb Bn B VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMNc Bb Bn VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPc Bb Bn VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XMN1 Z An Bb VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Z A Bb VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 Z A Bn VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 Z An Bn VDD sg13_lv_pmos w=1.12u l=0.13u
XMNo Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPo Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
