* Tail loop gains, each loop broken in turn at its tail node by a two-injection probe
* Both pairs at VCM 0.9 V with both switch gates on one node: the N pair carries the N tail,
* and the P switch carries the P tail. Voltage and current are injected in two AC runs a loop
* and combined into the loop gain T. pm is printed once for each loop, N first.

.param vcm=0.9 vsw=0.5 iref=0.4u ib=0.4u vcasp=0.55 vcasn=0.75

* supplies and bias
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vsw sw 0 {vsw}
Vout out 0 {vdd/2}
Vcasp vcasp 0 {vcasp}
Vcasn vcasn 0 {vcasn}
XNREF_0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
Iibn vdd nbias {ib}
XPREF_0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4
Iibp pbias 0 {ib}
Irefn irefn 0 {iref}
Irefp vdd irefp {iref}

* both loops, each with its probe between the pair's tail node and the drain of Ms
Xpn cm cm dpn dnn tailn sw 0 ht_pair_n
Vprobe_n tailn tailmsn dc 0 ac 0
Iprobe_n 0 tailmsn dc 0 ac 0
Xtn tailmsn sensen vcasp vcasn nbias irefn vdd 0 ht_tail_n
Xpp cm cm dpp dnp tailp sw vdd 0 ht_pair_p
Vprobe_p tailp tailmsp dc 0 ac 0
Iprobe_p 0 tailmsp dc 0 ac 0
Xtp tailmsp sensep vcasp vcasn pbias irefp vdd 0 ht_tail_p
Xfold dpn dnn dpp dnp out sensen sensep vcasp vcasn nbias pbias vdd 0 ht_fold

.control
set num_threads=1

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
.endc
.end
