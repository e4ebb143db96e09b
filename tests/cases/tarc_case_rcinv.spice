** an inverter of ideal switches with 10 kohm on either side and 10 fF on its output,
** whose delay, slew and energy can be worked by hand
.subckt tarc_case_rcinv Y A VDD VSS
S1 VDD Y 0 A swup
S2 Y VSS A 0 swdn
Cp Y VSS 10f
.model swup sw vt=-0.6 vh=0.005 ron=10k roff=1e12
.model swdn sw vt=0.6 vh=0.005 ron=10k roff=1e12
.ends
