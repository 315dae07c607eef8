Wider nfet halves at 0.4 uA, fs -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp -40

* Bias 80/1 in 16 fingers and 160/1 in 32 fingers, sources 0.1 V above the substrate
* Diffusion areas follow the kit's schematic symbol for fingers of 5 um.
Vs s 0 0.1
Vda da s 0.5
Vga ga s 0.5
XMA da ga s 0 sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
Vdb db s 0.5
Vgb gb s 0.5
XMB db gb s 0 sky130_fd_pr__nfet_01v8 W=160 L=1 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86

.control
set num_threads=1

* Find each gate voltage for 0.4 uA in 0.5 mV steps
* meas leaves its result in the current plot, which the next dc replaces,
* so copy it to a variable at once.
dc vga 0.2 0.8 0.5m
meas dc a_gate when i(vda)=-0.4u
set a_gate = $&a_gate
dc vgb 0.2 0.8 0.5m
meas dc b_gate when i(vdb)=-0.4u
set b_gate = $&b_gate
alter vga dc = $a_gate
alter vgb dc = $b_gate
op

* Print both operating points
* cgs and csb of the model instance are transcapacitances and come out negative.
echo "point: 0.4 uA, vsb 0.1"
let a_vgs = v(ga) - v(s)
let a_gm = @m.xma.msky130_fd_pr__nfet_01v8[gm]
let a_gm_id = a_gm / @m.xma.msky130_fd_pr__nfet_01v8[id]
let a_cgs = -@m.xma.msky130_fd_pr__nfet_01v8[cgs]
let a_csb = @m.xma.msky130_fd_pr__nfet_01v8[capbs] - @m.xma.msky130_fd_pr__nfet_01v8[csb]
let a_vcm_min = v(ga)
print a_vgs a_gm a_gm_id a_cgs a_csb a_vcm_min
let b_vgs = v(gb) - v(s)
let b_gm = @m.xmb.msky130_fd_pr__nfet_01v8[gm]
let b_gm_id = b_gm / @m.xmb.msky130_fd_pr__nfet_01v8[id]
let b_cgs = -@m.xmb.msky130_fd_pr__nfet_01v8[cgs]
let b_csb = @m.xmb.msky130_fd_pr__nfet_01v8[capbs] - @m.xmb.msky130_fd_pr__nfet_01v8[csb]
let b_vcm_min = v(gb)
print b_vgs b_gm b_gm_id b_cgs b_csb b_vcm_min
.endc
.end
