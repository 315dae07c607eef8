* N tail loop: tail current over VCM, Rof at DC, Itail/Iref, A and start-up
* The N pair, ht_tail_n and the top mirror of ht_fold, with the loop closed.
* Bias references are ideal here; ht_bias replaces them in the OTA.

.param vcm=0.9 iref=0.4u ib=0.4u vcasp=0.55 vcasn=0.75 vsw=0

* supplies and bias
Vdd vdd 0 {vdd}
Vcm cm 0 dc {vcm} ac 1
Vsw sw 0 {vsw}
Vout out 0 {vdd/2}
Vcasp vcasp 0 {vcasp}
Vcasn vcasn 0 {vcasn}
XNREF_0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2
XNREF_1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2
Iib vdd nbias {ib}
Iref iref 0 {iref}

* the loop, tail current sensed in Vms
Xpair cm cm dp dn tail sw 0 ht_pair_n
Vms tail tailms 0
Xtail tailms sense vcasp vcasn nbias iref vdd 0 ht_tail_n
Xfold dp dn out sense vcasp vcasn nbias vdd 0 ht_fold

.ic v(xtail.g)=0

.control
set num_threads=1

* operating point at VCM 0.9 V
op
let itail = i(vms)
let itail_ratio = i(vms)/@iref[dc]
* A = gMs (ro1 || roM2): the four fingers of Ms against the partner and the pull-up at its gate
let gm_ms = @m.xtail.xms_0.msky130_fd_pr__nfet_01v8[gm] + @m.xtail.xms_1.msky130_fd_pr__nfet_01v8[gm] + @m.xtail.xms_2.msky130_fd_pr__nfet_01v8[gm] + @m.xtail.xms_3.msky130_fd_pr__nfet_01v8[gm]
let a = gm_ms/(@m.xtail.xmb_0.msky130_fd_pr__nfet_01v8[gds] + @m.xtail.xmk_0.msky130_fd_pr__pfet_01v8[gds])
print itail itail_ratio a

* Rof at 1 Hz, well below the loop's dominant pole
ac lin 1 1 1
let rof = mag(v(tailms)/i(vms))
print rof

* tail current over VCM; the compliance edge is where it falls 5 % below its 0.9 V value
dc vcm 0.2 1.7 0.02
meas dc itail_v060 find i(vms) at=0.6
meas dc itail_v090 find i(vms) at=0.9
meas dc itail_v120 find i(vms) at=1.2
meas dc itail_v150 find i(vms) at=1.5
let edge = 0.95*itail_v090
meas dc vcm_low when i(vms)=$&edge rise=1
print itail_v060 itail_v090 itail_v120 itail_v150 vcm_low

* start-up from zero gate voltage
tran 0.1u 200u
meas tran itail_start find i(vms) at=200u
let settle = 0.9*itail_start
meas tran t_start when i(vms)=$&settle rise=1
print itail_start t_start
.endc
.end
