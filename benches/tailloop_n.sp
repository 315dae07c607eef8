* N tail loop gain, broken at the tail node by a two-injection probe
* The loop runs Ms, pair, top mirror, copy, current amplifier and back to Ms.
* Voltage and current are injected in two AC runs and combined into the loop gain T.

.param vcm=0.9 iref=0.4u ib=0.4u vcasp=0.55 vcasn=0.75 vsw=0

* supplies and bias
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vsw sw 0 {vsw}
Vout out 0 {vdd/2}
Vcasp vcasp 0 {vcasp}
Vcasn vcasn 0 {vcasn}
XNREF_0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2
XNREF_1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2
Iib vdd nbias {ib}
Iref iref 0 {iref}

* the loop, with the probe between Ms (tailms) and the pair (tail)
Xpair cm cm dp dn tail sw 0 ht_pair_n
Vprobe tail tailms dc 0 ac 1
Iprobe 0 tailms dc 0 ac 0
Xtail tailms sense vcasp vcasn nbias iref vdd 0 ht_tail_n
Xfold dp dn out sense vcasp vcasn nbias vdd 0 ht_fold

.control
set num_threads=1

* voltage injection
ac dec 40 1 1g
let tv = -v(tailms)/v(tail)

* current injection
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1g
let forward = -i(vprobe)
let ti = (1 - forward)/forward

* loop gain T, positive real at low frequency for a negative loop
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac ugb when t_db=0 fall=1
meas ac t_phase find t_deg at=ugb
meas ac gain_1hz find t_db at=1
meas ac gain_10k find t_db at=10k
meas ac t_phase_1hz find t_deg at=1
let pm = 180 + t_phase
let phase_1hz = 180 + t_phase_1hz
print pm ugb gain_1hz gain_10k phase_1hz
.endc
.end
