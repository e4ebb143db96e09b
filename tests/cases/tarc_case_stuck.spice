** an output held low whatever A does, for a measure that never completes
.subckt tarc_case_stuck Y A VDD VSS
R1 Y VSS 1k
R2 A VSS 1meg
.ends
