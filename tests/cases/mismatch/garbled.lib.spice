* nfet_01v8 whose threshold mismatch expression ends in an operator
.lib tt_mm
.option scale=1.0u
.param mc_mm_switch=1 sw_mm_vth0 = 4.0e-03
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
Mn d g s b nmodel l = {l} w = {w} nf = {nf}
+ delvto = {sw_mm_vth0*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)*}
.model nmodel.1 nmos level = 54 lmin = 1.5E-7 lmax = 2E-6 wmin = 1E-6 wmax = 5E-6
.ends
.endl tt_mm
