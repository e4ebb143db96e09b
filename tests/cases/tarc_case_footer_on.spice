** tarc_case_footer with its gate tied to VDD, as the planted footer fault ties it on
.subckt tarc_case_footer_on VGND EN VDD VSS
XF VGND VDD VSS VSS sg13_lv_nmos w=2.96u l=0.13u
.ends
