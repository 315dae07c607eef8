Input-pair devices at 0.4 uA, tt -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp -40

* Hold the nfet drain 0.5 V above its source
* Diffusion areas follow the kit's schematic symbol for fingers of 5 um.
Vsn sn 0 0.1
Vdn dn sn 0.5
Vgn gn sn 0.45 ac 1
XMN dn gn sn 0 sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Sense the nfet drain current for the noise analysis
Hn outn 0 Vdn 1

* Hold the pfet drain 0.5 V below its source, well at 1.8 V
Vbp bp 0 1.8
Vsp sp 0 1.7
Vdp dp sp -0.5
Vgp gp sp -0.8
XMP dp gp sp bp sky130_fd_pr__pfet_01v8 W=200 L=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

.control
set num_threads=1

* The kit's devices are subcircuits, so the model instance of XMN is
* @m.xmn.msky130_fd_pr__nfet_01v8. Its cgs, csb and cdb are transcapacitances
* and come out negative.

foreach vsb 0 0.1
  * Set VSB
  alter vsn dc = $vsb
  let source_p = 1.8 - $vsb
  alter vsp dc = $&source_p

  * Find the gate voltage for 0.4 uA in 0.5 mV steps
  * meas leaves its result in the current plot, which the next dc replaces,
  * so copy it to a variable at once.
  dc vgn 0.2 0.8 0.5m
  meas dc n_gate when i(vdn)=-0.4u
  set n_gate = $&n_gate
  dc vgp -0.4 -1.3 -0.5m
  meas dc p_gate when i(vdp)=0.4u
  set p_gate = $&p_gate
  alter vgn dc = $n_gate
  alter vgp dc = $p_gate
  op

  * Print the nfet operating point
  echo "point: 0.4 uA, vsb $vsb"
  let n_id = @m.xmn.msky130_fd_pr__nfet_01v8[id]
  let n_vgs = v(gn) - v(sn)
  let n_vth = @m.xmn.msky130_fd_pr__nfet_01v8[vth]
  let n_gm = @m.xmn.msky130_fd_pr__nfet_01v8[gm]
  let n_gm_id = n_gm / n_id
  let n_gds = @m.xmn.msky130_fd_pr__nfet_01v8[gds]
  let n_cgs = -@m.xmn.msky130_fd_pr__nfet_01v8[cgs]
  let n_cgg = @m.xmn.msky130_fd_pr__nfet_01v8[cgg]
  let n_csb = @m.xmn.msky130_fd_pr__nfet_01v8[capbs] - @m.xmn.msky130_fd_pr__nfet_01v8[csb]
  let n_cdb = @m.xmn.msky130_fd_pr__nfet_01v8[capbd] - @m.xmn.msky130_fd_pr__nfet_01v8[cdb]
  let n_vcm_min = v(gn)
  print n_id n_vgs n_vth n_gm n_gm_id n_gds n_cgs n_cgg n_csb n_cdb n_vcm_min

  * Print the pfet operating point
  let p_id = abs(@m.xmp.msky130_fd_pr__pfet_01v8[id])
  let p_vsg = v(sp) - v(gp)
  let p_vth = @m.xmp.msky130_fd_pr__pfet_01v8[vth]
  let p_gm = @m.xmp.msky130_fd_pr__pfet_01v8[gm]
  let p_gm_id = p_gm / p_id
  let p_gds = @m.xmp.msky130_fd_pr__pfet_01v8[gds]
  let p_cgs = -@m.xmp.msky130_fd_pr__pfet_01v8[cgs]
  let p_cgg = @m.xmp.msky130_fd_pr__pfet_01v8[cgg]
  let p_csb = @m.xmp.msky130_fd_pr__pfet_01v8[capbs] - @m.xmp.msky130_fd_pr__pfet_01v8[csb]
  let p_cdb = @m.xmp.msky130_fd_pr__pfet_01v8[capbd] - @m.xmp.msky130_fd_pr__pfet_01v8[cdb]
  let p_vcm_max = v(gp)
  print p_id p_vsg p_vth p_gm p_gm_id p_gds p_cgs p_cgg p_csb p_cdb p_vcm_max
end

* Measure the weak-inversion plateau of gm/ID at 4 nA, VSB 0.1 V
dc vgn 0.1 0.8 0.5m
meas dc n_gate_4n when i(vdn)=-4n
set n_gate_4n = $&n_gate_4n
dc vgp -0.3 -1.3 -0.5m
meas dc p_gate_4n when i(vdp)=4n
set p_gate_4n = $&p_gate_4n
alter vgn dc = $n_gate_4n
alter vgp dc = $p_gate_4n
op
echo "point: 4 nA, vsb 0.1"
let n_gm_id_plateau = @m.xmn.msky130_fd_pr__nfet_01v8[gm] / @m.xmn.msky130_fd_pr__nfet_01v8[id]
let p_gm_id_plateau = @m.xmp.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xmp.msky130_fd_pr__pfet_01v8[id])
print n_gm_id_plateau p_gm_id_plateau

* Integrate the nfet input noise from 1 Hz to 10 kHz at 0.4 uA, VSB 0.1 V
alter vgn dc = $n_gate
noise v(outn) vgn dec 10 1 10k
let n_noise_1_10k = inoise_total
print n_noise_1_10k

* Take the white floor as the mean density from 1 to 10 MHz
noise v(outn) vgn dec 10 1meg 10meg
let n_white = inoise_total / sqrt(9meg)
print n_white
.endc
.end
