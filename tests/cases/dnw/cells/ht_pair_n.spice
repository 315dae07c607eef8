* ht_pair_n: a two-finger case of the N pair
.subckt ht_pair_n INP INN DP DN TAIL SW VSS
* pair half on INP
XMA_0 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 W=5 L=1
* pair half on INN
XMB_0 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 W=5 L=1
* switch halves
XMC_0 DP SW TAIL VSS sky130_fd_pr__nfet_01v8 W=5 L=1
XMD_0 DN SW TAIL VSS sky130_fd_pr__nfet_01v8 W=5 L=1
* dummy, every terminal on the body
XDUMMY_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1
.ends ht_pair_n
