* Whole OTA as a unity-gain follower: supply current, tails, floating IB, and start-up from a VDD ramp
* IBIAS is fed from the same VDD source whose current is measured, so idd counts the reference.
* The tail and IB currents are read from device probes of the tail and fold cells, which only
* their schematics carry.

.param vcm=0.9 ibias=0.2u

* supplies, input and load; VDD ramps from 0 V in 10 us in the transient run
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Ibias vdd ibias {ibias}
Vcm inp 0 {vcm}
Xdut vdd 0 inp out out ibias haytail_ota
Cload out 0 1p

.control
set num_threads=1

* operating point
op
let idd = -i(vdd)*1e6
let itail_n = (@m.xdut.xtn.xms_0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtn.xms_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtn.xms_2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtn.xms_3.msky130_fd_pr__nfet_01v8[id])*1e6
let itail_p = (@m.xdut.xtp.xms_0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xtp.xms_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xtp.xms_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xtp.xms_3.msky130_fd_pr__pfet_01v8[id])*1e6
let ib_float = (@m.xdut.xfold.xmfl_0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xfold.xmfl_1.msky130_fd_pr__nfet_01v8[id])*1e6
let ib_copy_n = (@m.xdut.xtn.xmib_0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtn.xmib_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtn.xmib_2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtn.xmib_3.msky130_fd_pr__nfet_01v8[id])*1e6
let ib_copy_p = (@m.xdut.xtp.xmib_0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xtp.xmib_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xtp.xmib_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xtp.xmib_3.msky130_fd_pr__pfet_01v8[id])*1e6
let headroom = v(xdut.sensen) - v(xdut.sensep)
let vcasp = v(xdut.vcasp)
let vcasn = v(xdut.vcasn)
let vsw = v(xdut.vsw)
let top_margin = v(vdd) - v(xdut.dpn)
let bottom_margin = v(xdut.dpp)
let iref_n = (@m.xdut.xbias.xmnirefn_0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmnirefn_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmnirefn_2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmnirefn_3.msky130_fd_pr__nfet_01v8[id])*1e6
let iref_p = (@m.xdut.xbias.xmpirefp_0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpirefp_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpirefp_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpirefp_3.msky130_fd_pr__pfet_01v8[id])*1e6
let ifloat = (@m.xdut.xbias.xmpifloat_0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpifloat_1.msky130_fd_pr__pfet_01v8[id])*1e6

print idd itail_n itail_p iref_n iref_p ifloat ib_float ib_copy_n ib_copy_p headroom
print vcasp vcasn vsw top_margin bottom_margin

* the floating IB against each loop's copy, N first
let ib_ratio = ib_float/ib_copy_n
print ib_ratio
let ib_ratio = ib_float/ib_copy_p
print ib_ratio

* start-up: VDD ramps from 0 V in 10 us, and every current must settle within 1 % of its
* operating point; each settling time is the last crossing of that band
save vdd#branch @m.xdut.xtn.xms_0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtn.xms_1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtn.xms_2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtn.xms_3.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xtp.xms_0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp.xms_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp.xms_2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp.xms_3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xfold.xmfl_0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfold.xmfl_1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xmnirefn_0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmnirefn_1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmnirefn_2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmnirefn_3.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xmpirefp_0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpirefp_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpirefp_2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpirefp_3.msky130_fd_pr__pfet_01v8[id]
tran 0.05u 100u
let idd = -i(vdd)*1e6
let itail_n = (@m.xdut.xtn.xms_0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtn.xms_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtn.xms_2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtn.xms_3.msky130_fd_pr__nfet_01v8[id])*1e6
let itail_p = (@m.xdut.xtp.xms_0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xtp.xms_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xtp.xms_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xtp.xms_3.msky130_fd_pr__pfet_01v8[id])*1e6
let ib_float = (@m.xdut.xfold.xmfl_0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xfold.xmfl_1.msky130_fd_pr__nfet_01v8[id])*1e6
let iref_n = (@m.xdut.xbias.xmnirefn_0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmnirefn_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmnirefn_2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmnirefn_3.msky130_fd_pr__nfet_01v8[id])*1e6
let iref_p = (@m.xdut.xbias.xmpirefp_0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpirefp_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpirefp_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpirefp_3.msky130_fd_pr__pfet_01v8[id])*1e6
let rel_idd = abs(idd/op1.idd - 1)
meas tran t_idd when rel_idd=0.01 cross=last
meas tran dev_idd find rel_idd at=100u
let rel_itail_n = abs(itail_n/op1.itail_n - 1)
meas tran t_itail_n when rel_itail_n=0.01 cross=last
meas tran dev_itail_n find rel_itail_n at=100u
let rel_itail_p = abs(itail_p/op1.itail_p - 1)
meas tran t_itail_p when rel_itail_p=0.01 cross=last
meas tran dev_itail_p find rel_itail_p at=100u
let rel_ib_float = abs(ib_float/op1.ib_float - 1)
meas tran t_ib_float when rel_ib_float=0.01 cross=last
meas tran dev_ib_float find rel_ib_float at=100u
let rel_iref_n = abs(iref_n/op1.iref_n - 1)
meas tran t_iref_n when rel_iref_n=0.01 cross=last
meas tran dev_iref_n find rel_iref_n at=100u
let rel_iref_p = abs(iref_p/op1.iref_p - 1)
meas tran t_iref_p when rel_iref_p=0.01 cross=last
meas tran dev_iref_p find rel_iref_p at=100u
let t_start = max(max(max(t_idd, t_itail_n), max(t_itail_p, t_ib_float)), max(t_iref_n, t_iref_p))*1e6
let start_dev = max(max(max(dev_idd, dev_itail_n), max(dev_itail_p, dev_ib_float)), max(dev_iref_n, dev_iref_p))
print t_start start_dev
.endc
.end
