* ideal_cell: lines the cell check keeps and refuses

.subckt ideal_cell A B VDD VSS
* kept: a kit device and a project cell
XM0 A B VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1
XP0 A B A B A B VSS ht_pair_n

* refused: ideal passives, sources and controlled sources
R1 A B 1meg
C1 A VSS 1p
L1 A B 1u
Vbias B 0 0.5
Ibias VDD A 0.1u
Ehold A VSS B VSS 1
Fcopy A VSS Vbias 1
Gcopy A VSS B VSS 1u
Hsense A VSS Vbias 1k
Bclamp A VSS V=V(B)

* refused: a multiplier, also one on a continuation line
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=2
XM2 A B VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1
+ M=2

* refused: a model of neither the kit nor the project, and an include
XM3 A B VSS VSS nokit_nfet W=5 L=1
.include nokit.lib
.ends ideal_cell
