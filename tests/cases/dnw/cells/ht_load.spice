* ht_load: a stand-in for the other cells, which the study copies unchanged
.subckt ht_load DP DN OUT TAIL SW IBIAS VDD VSS
R1 VDD DP 1meg
R2 VDD DN 1meg
R3 DN OUT 1
I1 TAIL VSS 1u
V1 SW VSS 0.6
R4 IBIAS VSS 1meg
.ends ht_load
