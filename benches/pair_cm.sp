* Input pair cells alone: common mode to differential drain current at 10 kHz
* Each pair is placed twice, once driven differentially for Gm and once in common mode.
* The tail currents and the drain voltages are ideal sources of this testbench, not of any cell.
* Drains sit where the fold's diode branches hold them, each VCM inside its own pair's range.

.param itail=0.8u vcm_n=0.9 vd_n=1.3 vcm_p=0.5 vd_p=0.4

* supply for the P pair's well and tail
Vdd vdd 0 {vdd}

* N pair, differential drive
Vinp_nd inp_nd 0 dc {vcm_n} ac 0.5
Vinn_nd inn_nd 0 dc {vcm_n} ac 0.5 180
Vdp_nd dp_nd 0 {vd_n}
Vdn_nd dn_nd 0 {vd_n}
Itail_nd tail_nd 0 {itail}
Xn_dm inp_nd inn_nd dp_nd dn_nd tail_nd 0 0 ht_pair_n

* N pair, common-mode drive
Vcm_nc cm_nc 0 dc {vcm_n} ac 1
Vdp_nc dp_nc 0 {vd_n}
Vdn_nc dn_nc 0 {vd_n}
Itail_nc tail_nc 0 {itail}
Xn_cm cm_nc cm_nc dp_nc dn_nc tail_nc 0 0 ht_pair_n

* P pair, differential drive; its switch is held off at VDD
Vinp_pd inp_pd 0 dc {vcm_p} ac 0.5
Vinn_pd inn_pd 0 dc {vcm_p} ac 0.5 180
Vdp_pd dp_pd 0 {vd_p}
Vdn_pd dn_pd 0 {vd_p}
Itail_pd vdd tail_pd {itail}
Xp_dm inp_pd inn_pd dp_pd dn_pd tail_pd vdd vdd 0 ht_pair_p

* P pair, common-mode drive
Vcm_pc cm_pc 0 dc {vcm_p} ac 1
Vdp_pc dp_pc 0 {vd_p}
Vdn_pc dn_pc 0 {vd_p}
Itail_pc vdd tail_pc {itail}
Xp_cm cm_pc cm_pc dp_pc dn_pc tail_pc vdd vdd 0 ht_pair_p

.control
set num_threads=1

* one frequency point, both drives at once
ac lin 1 10k 10k

* Gm of one half and the common-mode to differential transconductance, in A/V
let gm_n = mag(i(vdp_nd) - i(vdn_nd))
let gcm_n = mag(i(vdp_nc) - i(vdn_nc))
let gm_p = mag(i(vdp_pd) - i(vdn_pd))
let gcm_p = mag(i(vdp_pc) - i(vdn_pc))

* print the figures, Gm in uS and the common-mode term in pS
let gm_n_us = gm_n * 1e6
let gm_p_us = gm_p * 1e6
let gcm_n_ps = gcm_n * 1e12
let gcm_p_ps = gcm_p * 1e12
* A schematic is exactly symmetric, so its difference is exactly zero: the floor of 1e-30 A/V
* then prints about 500 dB instead of stopping the run on a division by zero.
let floor = 1e-30
let cmrr_n_db = db(gm_n / (gcm_n + floor))
let cmrr_p_db = db(gm_p / (gcm_p + floor))
print gm_n_us gcm_n_ps cmrr_n_db
print gm_p_us gcm_p_ps cmrr_p_db
.endc
.end
