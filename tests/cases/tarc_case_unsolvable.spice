** a node whose source current changes sign about any level it could settle at, so it has no operating point
.subckt tarc_case_unsolvable Y A VDD VSS
BY VSS Y i = v(Y) > 0.6 ? -1m : 1m
RY Y VSS 1k
.ends
