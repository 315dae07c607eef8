* Tail loop gains, each loop broken in turn at its tail node by a two-injection probe
* Both pairs on one common mode with both switch gates on the replica's node. At VCM 0.9 V
* the N pair carries the N tail and the P switch carries the P tail. With half=1 the bench
* first finds the handover centre, where the two pairs carry equal Gm, by a slow VCM ramp
* with 1 mV of differential input, and breaks both loops there. Voltage and current are
* injected in two AC runs a loop and combined into the loop gain T. pm is printed once for
* each loop, N first.

.param vcm=0.9 half=0 iref=0.4u ib=0.4u iflt=0.2u ibias=0.2u vcasp=0.55 vcasn=0.75
.csparam half={half}

* supplies and bias
Vdd vdd 0 {vdd}
Vcm cm0 0 {vcm}
Vramp cm cm0 pwl(0 0 1m 0 6.5m 0.55)
Vinp inp cm 0
Vinn cm inn 0
Vout out 0 {vdd/2}
Vcasp vcasp 0 {vcasp}
Vcasn vcasn 0 {vcasn}
XNREF_0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
XNREF_1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
XNREF_2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
XNREF_3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
Iibn vdd nbias {ib}
XPREF_0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4
XPREF_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4
XPREF_2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4
XPREF_3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4
Iibp pbias 0 {ib}
Irefn irefn 0 {iref}
Irefp vdd irefp {iref}

* the floating IB's replica current
Iflt vdd ifloat {iflt}
* the switch-gate node from the bias cell on its own reference; the cell's other outputs
* are sunk into the rails, since the loops here take ideal references
Ibias vdd ibias {ibias}
Xbias ibias bias_p vdd 0 0 sw bias_casp bias_casn vdd 0 ht_bias

* both loops, each with its probe between the pair's tail node and the drain of Ms
Xpn inp inn dpn0 dnn0 tailn sw 0 ht_pair_n
Vdpn dpn dpn0 0
Vdnn dnn dnn0 0
Vprobe_n tailn tailmsn dc 0 ac 0
Iprobe_n 0 tailmsn dc 0 ac 0
Xtn tailmsn sensen vcasp vcasn nbias irefn vdd 0 ht_tail_n
Xpp inp inn dpp0 dnp0 tailp sw vdd 0 ht_pair_p
Vdpp dpp0 dpp 0
Vdnp dnp0 dnp 0
Vprobe_p tailp tailmsp dc 0 ac 0
Iprobe_p 0 tailmsp dc 0 ac 0
Xtp tailmsp sensep vcasp vcasn pbias irefp vdd 0 ht_tail_p

* the whole block's way of breaking each loop, at the gate of Ms, for comparison; open at DC
Vgate_n xtn.g gate_n dc 0 ac 0
Cgate_n gate_n 0 1e-30
Chold_n xtn.x 0 1e-30
Vgate_p xtp.g gate_p dc 0 ac 0
Cgate_p gate_p 0 1e-30
Chold_p xtp.x 0 1e-30
Xfold dpn dnn dpp dnp out sensen sensep vcasp vcasn ifloat vdd 0 ht_fold

.control
set num_threads=1

* handover centre: ramp VCM from 0.2 to 0.75 V with 1 mV of differential input
if half > 0
  alter vcm dc = 0.2
  alter vinp dc = 0.5m
  alter vinn dc = 0.5m
  tran 10u 6.5m
  let gm_diff = (i(vdpn) - i(vdnn)) - (i(vdnp) - i(vdpp))
  meas tran vcm_half find v(cm) when gm_diff=0 rise=1
  set centre = "$&vcm_half"
  alter vcm dc = $centre
  alter vinp dc = 0
  alter vinn dc = 0
  print vcm_half
end

* N loop: voltage, then current injection
alter vprobe_n ac = 1
ac dec 40 1 1g
let tv = -v(tailmsn)/v(tailn)
alter vprobe_n ac = 0
alter iprobe_n ac = 1
ac dec 40 1 1g
let forward = -i(vprobe_n)
let ti = (1 - forward)/forward
alter iprobe_n ac = 0

* loop gain T, positive real at low frequency for a negative loop
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac ugb_n when t_db=0 fall=1
meas ac t_phase find t_deg at=ugb_n
meas ac gain_1hz_n find t_db at=1
meas ac gain_10k_n find t_db at=10k
meas ac t_phase_1hz find t_deg at=1
let pm = 180 + t_phase
let pm_n = pm
let phase_1hz_n = 180 + t_phase_1hz
print pm
print pm_n ugb_n gain_1hz_n gain_10k_n phase_1hz_n

* P loop, the same way
alter vprobe_p ac = 1
ac dec 40 1 1g
let tv = -v(tailmsp)/v(tailp)
alter vprobe_p ac = 0
alter iprobe_p ac = 1
ac dec 40 1 1g
let forward = -i(vprobe_p)
let ti = (1 - forward)/forward
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac ugb_p when t_db=0 fall=1
meas ac t_phase find t_deg at=ugb_p
meas ac gain_1hz_p find t_db at=1
meas ac gain_10k_p find t_db at=10k
meas ac t_phase_1hz find t_deg at=1
let pm = 180 + t_phase
let pm_p = pm
let phase_1hz_p = 180 + t_phase_1hz
print pm
print pm_p ugb_p gain_1hz_p gain_10k_p phase_1hz_p
alter iprobe_p ac = 0

* both loops again, broken at the gate of Ms as the tailloop bench breaks them on the block
alter cgate_n c = 1
alter vgate_n ac = 1
ac dec 40 1 1g
let drive = -i(vgate_n)
alter chold_n c = 1
ac dec 40 1 1g
let t = ac5.drive/(-i(vgate_n)) - 1
alter chold_n c = 1e-30
alter vgate_n ac = 0
alter cgate_n c = 1e-30
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac gate_ugb_n when t_db=0 fall=1
meas ac gate_phase_n find t_deg at=gate_ugb_n
meas ac gate_gain_1hz_n find t_db at=1
let gate_pm_n = 180 + gate_phase_n
print gate_pm_n gate_ugb_n gate_gain_1hz_n
alter cgate_p c = 1
alter vgate_p ac = 1
ac dec 40 1 1g
let drive = -i(vgate_p)
alter chold_p c = 1
ac dec 40 1 1g
let t = ac7.drive/(-i(vgate_p)) - 1
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac gate_ugb_p when t_db=0 fall=1
meas ac gate_phase_p find t_deg at=gate_ugb_p
meas ac gate_gain_1hz_p find t_db at=1
let gate_pm_p = 180 + gate_phase_p
print gate_pm_p gate_ugb_p gate_gain_1hz_p
.endc
.end
