* ht_pair_n, written by hand in the form that Magic extracts, for the symmetry tests
* DP has 1 fF more to TAIL and 0.25 fF more to INN than DN has; the inputs are otherwise even.
.subckt ht_pair_n INP INN DP DN TAIL SW VSS
X0 TAIL SW DN VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=1.525 ps=10.61 w=5 l=1
X1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.525 pd=10.61 as=0.8 ps=5.32
+ w=5 l=1
Cw0 DN DP 2.0e-14
Cw1 DN INN 5.0e-15
Cw2 DN INP 1.0e-15
Cw3 DP INN 1.25f
Cw4 DP INP 5.0e-15
Cw5 DN TAIL 2.9e-14
Cw6 DP TAIL 3.0e-14
Cw7 DP VSS 0.011p
.ends ht_pair_n
