* Handover of the two input pairs over VCM, both switch gates on the replica's node
* Both pairs, both tail loops and the summing stage, with both inputs of both pairs on one
* common mode. Each pair's Gm is its differential drain current for 1 mV of input, and
* each tail is read in a zero-volt source at its Ms. Iref, IB, the replica's current and
* the cascode gates come from ideal sources until ht_bias is complete.
* VCM is swept by a slow ramp, 0.1 V a millisecond, against loops that settle in about a
* microsecond; a DC sweep needs gmin stepping at every point in the simulator's HSPICE mode.

.param iref=0.4u ib=0.4u iflt=0.2u ibias=0.2u vcasp=0.55 vcasn=0.75

* both ramps keep their points on one 10 us grid, so that the two runs subtract point by point
.option interp

* supplies, inputs and bias
Vdd vdd 0 {vdd}
Vcm cm 0 pwl(0 0.2 1m 0.2 12m 1.3)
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

* switch-gate replica; each pair's switch gate hangs off it through a source that can turn
* that switch off for the exit sweeps
* the switch-gate node from the bias cell on its own reference; the cell's other outputs
* are sunk into the rails, since the loops here take ideal references
Ibias vdd ibias {ibias}
Xbias ibias bias_p vdd 0 0 vsw bias_casp bias_casn vdd 0 ht_bias
Voffn vsw swn 0
Voffp swp vsw 0

* both pairs and their loops, drains and tails read in zero-volt sources
Xpn inp inn dpn0 dnn0 tailn swn 0 ht_pair_n
Vdpn dpn dpn0 0
Vdnn dnn dnn0 0
Vmsn tailn tailmsn 0
Xtn tailmsn sensen vcasp vcasn nbias irefn vdd 0 ht_tail_n
Xpp inp inn dpp0 dnp0 tailp swp vdd 0 ht_pair_p
Vdpp dpp0 dpp 0
Vdnp dnp0 dnp 0
Vmsp tailmsp tailp 0
Xtp tailmsp sensep vcasp vcasn pbias irefp vdd 0 ht_tail_p
Xfold dpn dnn dpp dnp out sensen sensep vcasp vcasn ifloat vdd 0 ht_fold

.control
set num_threads=1

* gate node and both tails; the ramp passes 0.3 V at 2 ms, 0.6 V at 5 ms and 1.2 V at 11 ms
tran 10u 12m
meas tran vsw find v(vsw) when v(cm)=0.9
meas tran itail_n_09 find i(vmsn) when v(cm)=0.9
meas tran itail_p_09 find i(vmsp) when v(cm)=0.9
let rel_n = abs(i(vmsn)/itail_n_09 - 1)
let rel_p = abs(i(vmsp)/itail_p_09 - 1)
meas tran dev_n max rel_n from=2m to=12m
meas tran dev_p max rel_p from=2m to=12m
let offset_n = i(vdpn) - i(vdnn)
let offset_p = i(vdnp) - i(vdpp)
let n_level = 0.99*itail_n_09
set n_level = "$&n_level"
print vsw dev_n dev_p

* Gm of each pair for 1 mV of differential input, less the drain current difference that
* the two drains' unequal loads give at zero input; the N loop holds the sensed half, so
* its tail moves by gm times 1 mV while the drive is on
alter vinp dc = 0.5m
alter vinn dc = 0.5m
tran 10u 12m
let gm_n = (i(vdpn) - i(vdnn) - tran1.offset_n)/1m
let gm_p = (i(vdnp) - i(vdpp) - tran1.offset_p)/1m
let gm = gm_n + gm_p
let gm_diff = gm_n - gm_p
let f = gm_n/gm
meas tran gm_most max gm from=5m to=11m
meas tran gm_least min gm from=5m to=11m
meas tran vcm_half find v(cm) when gm_diff=0 rise=1
meas tran f_low find f when v(cm)=0.59
meas tran f_mid find f when v(cm)=0.6
meas tran f_high find f when v(cm)=0.61
let gm_spread = gm_most/gm_least
let share_06 = f_mid
if f_mid > 0.5
  let share_06 = 1 - f_mid
end
let dfdv_06 = (f_high - f_low)/0.02
let vos_allowed = 5e-5/abs(dfdv_06)
print gm_spread vcm_half share_06 dfdv_06 vos_allowed
alter vinp dc = 0
alter vinn dc = 0

* exits with both switches off: the lowest VCM at which the N tail stays within 1 % of
* its 0.9 V value, and the highest at which the P tail stays within 1 % of its 0.5 V value
alter voffn dc = 0.9
alter voffp dc = 1.4
tran 10u 12m
meas tran itail_p_05 find i(vmsp) when v(cm)=0.5
let p_level = 0.99*itail_p_05
set p_level = "$&p_level"
meas tran n_exit find v(cm) when i(vmsn)=$n_level rise=1
meas tran p_exit find v(cm) when i(vmsp)=$p_level fall=1
print n_exit p_exit
.endc
.end
