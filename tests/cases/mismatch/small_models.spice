* Models of small.lib.spice, with mismatch on delvto and, in the upper bin, on voff
.option scale=1.0u
.param sw_mm_vth0 = 4.0e-03 ; V um
.param voff_slope = 2.0e-03 $ V um

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
+ swx_vth = {sw_mm_vth0*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mn d g s b nmodel l = {l} w = {w} nf = {nf}
* the threshold term is doubled, so that the test sees the subcircuit's own parameters
+ delvto = {swx_vth*2}
.model nmodel.1 nmos level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 1E-6 wmax = 5E-6
+ vth0 = 0.4 voff = -0.1
.model nmodel.2 nmos level = 54 lmin = 5E-7 lmax = 2E-6 wmin = 1E-6 wmax = 5E-6
+ vth0 = 0.45 voff = {-0.1+MC_MM_SWITCH*AGAUSS(0,1.0,1)*voff_slope/sqrt(l*w*mult)}
.ends sky130_fd_pr__nfet_01v8
