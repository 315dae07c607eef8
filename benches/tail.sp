* Tail loops: each tail current against VCM, Rof at DC, Itail/Iref, A, headroom and start-up
* Both pairs, both tail loops and the summing stage, each pair on its own input so that the
* other pair can be held on or turned off. Bias references are ideal here; ht_bias replaces
* them in the OTA.

.param vcmn=0.9 vcmp=0.5 vswn=0 vswp=1.8 iref=0.4u ib=0.4u iflt=0.2u vcasp=0.55 vcasn=0.75

* supplies and inputs
Vdd vdd 0 {vdd}
Vcmn cmn 0 dc {vcmn} ac 1
Vcmp cmp 0 dc {vcmp} ac 0
Vswn swn 0 {vswn}
Vswp swp 0 {vswp}
Vout out 0 {vdd/2}
Vcasp vcasp 0 {vcasp}
Vcasn vcasn 0 {vcasn}

* IB references, each the same device as the IB sinks that copy it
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

* Iref drawn out of the N loop's IREF and pushed into the P loop's
Irefn irefn 0 {iref}
Irefp vdd irefp {iref}

* the floating IB's replica current
Iflt vdd ifloat {iflt}

* both loops, each tail current sensed in a zero-volt source
Xpn cmn cmn dpn_pair dnn_pair tailn swn 0 ht_pair_n
Vdpn dpn dpn_pair 0
Vdnn dnn dnn_pair 0
Vmsn tailn tailmsn 0
Xtn tailmsn sensen vcasp vcasn nbias irefn vdd 0 ht_tail_n
Xpp cmp cmp dpp_pair dnp_pair tailp swp vdd 0 ht_pair_p
Vdpp dpp dpp_pair 0
Vdnp dnp dnp_pair 0
Vmsp tailmsp tailp 0
Xtp tailmsp sensep vcasp vcasn pbias irefp vdd 0 ht_tail_p
Xfold dpn dnn dpp dnp out sensen sensep vcasp vcasn ifloat vdd 0 ht_fold

.ic v(xtn.g)=0 v(xtp.g)=1.8

.control
set num_threads=1

* operating point, both loops closed
op
let itail_n = i(vmsn)
let itail_p = i(vmsp)
let itail_ratio_n = itail_n/@irefn[dc]
let itail_ratio_p = itail_p/@irefp[dc]
let headroom = v(sensen) - v(sensep)

* A = gMs (ro1 || roM2): the fingers of Ms against the partner and the k Iref device at its gate
let gm_ms_n = @m.xtn.xms_0.msky130_fd_pr__nfet_01v8[gm] + @m.xtn.xms_1.msky130_fd_pr__nfet_01v8[gm] + @m.xtn.xms_2.msky130_fd_pr__nfet_01v8[gm] + @m.xtn.xms_3.msky130_fd_pr__nfet_01v8[gm]
let a_n = gm_ms_n/(@m.xtn.xmb_0.msky130_fd_pr__nfet_01v8[gds] + @m.xtn.xmk_0.msky130_fd_pr__pfet_01v8[gds])
let gm_ms_p = @m.xtp.xms_0.msky130_fd_pr__pfet_01v8[gm] + @m.xtp.xms_1.msky130_fd_pr__pfet_01v8[gm] + @m.xtp.xms_2.msky130_fd_pr__pfet_01v8[gm] + @m.xtp.xms_3.msky130_fd_pr__pfet_01v8[gm]
let a_p = gm_ms_p/(@m.xtp.xmb_0.msky130_fd_pr__pfet_01v8[gds] + @m.xtp.xmk_0.msky130_fd_pr__nfet_01v8[gds])
print itail_n itail_ratio_n a_n itail_p itail_ratio_p a_p headroom

* relative tail change for 1 V of VCM, at 1 Hz, well below each loop's dominant pole
ac lin 1 1 1
let flat_n = mag(i(vmsn))/op1.itail_n
print flat_n

* common-mode current into each pair's drains per volt of VCM at 10 kHz, in S
ac lin 1 10k 10k
let ycm_n = mag(i(vdpn) + i(vdnn))
print ycm_n
alter vcmn ac = 0
alter vcmp ac = 1
ac lin 1 1 1
let flat_p = mag(i(vmsp))/op1.itail_p
print flat_p
ac lin 1 10k 10k
let ycm_p = mag(i(vdpp) + i(vdnp))
print ycm_p

* Rof: 1 V in series with the drain of Ms, against the pair's low source impedance
alter vcmp ac = 0
alter vmsn ac = 1
ac lin 1 1 1
let rof_n = mag(v(tailmsn)/i(vmsn))
print rof_n

* the same admittance at 10 kHz, where the loop gain has fallen
ac lin 1 10k 10k
let yof_n = mag(i(vmsn)/v(tailmsn))
print yof_n
alter vmsn ac = 0
alter vmsp ac = 1
ac lin 1 1 1
let rof_p = mag(v(tailmsp)/i(vmsp))
print rof_p
ac lin 1 10k 10k
let yof_p = mag(i(vmsp)/v(tailmsp))
print yof_p
alter vmsp ac = 0

* N tail over VCM with the P pair off, its switch carrying the P tail, since the floating IB
* follows the P tail's current; the compliance edge is 5 % below the 0.9 V value
alter vswp dc = 0
dc vcmn 0.6 1.6 0.3
meas dc itail_n_v060 find i(vmsn) at=0.6
meas dc itail_n_v090 find i(vmsn) at=0.9
meas dc itail_n_v120 find i(vmsn) at=1.2
meas dc itail_n_v150 find i(vmsn) at=1.5
print itail_n_v060 itail_n_v090 itail_n_v120 itail_n_v150
let edge_n = 0.95*itail_n_v090
set edge_n = "$&edge_n"
dc vcmn 0.25 0.65 0.02
meas dc vcm_low_n when i(vmsn)=$edge_n rise=1
print vcm_low_n

* P tail over VCM with the N pair off, its switch carrying the N tail; the edge is 5 % below
* the 0.5 V value
alter vswp dc = 1.8
alter vswn dc = 1.8
dc vcmp 0.1 0.7 0.1
meas dc itail_p_v010 find i(vmsp) at=0.1
meas dc itail_p_v050 find i(vmsp) at=0.5
meas dc itail_p_v060 find i(vmsp) at=0.6
print itail_p_v010 itail_p_v050 itail_p_v060
let edge_p = 0.95*itail_p_v050
set edge_p = "$&edge_p"
dc vcmp 0.74 1.22 0.02
meas dc vcm_high_p when i(vmsp)=$edge_p fall=1
print vcm_high_p

* start-up of both loops from gate nodes held at the rail that turns Ms off
alter vswn dc = 0
tran 0.1u 200u
meas tran itail_n_start find i(vmsn) at=200u
meas tran itail_p_start find i(vmsp) at=200u
let settle_n = 0.9*itail_n_start
let settle_p = 0.9*itail_p_start
meas tran t_start_n when i(vmsn)=$&settle_n rise=1
meas tran t_start_p when i(vmsp)=$&settle_p rise=1
print itail_n_start t_start_n itail_p_start t_start_p
.endc
.end
