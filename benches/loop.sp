* Follower loop gain of the whole OTA, broken between OUT and INN by a two-injection probe
* Unity-gain follower with 1 pF on OUT and IBIAS from the measured VDD. Voltage and current
* are injected in two AC runs and combined into the loop gain T, whose gain at 1 Hz is the
* open-loop gain. ugb is printed in kHz.

.param vcm=0.9 ibias=0.2u

* supplies, input, load and the probe; INN is the forward side, OUT the return
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm inp 0 {vcm}
Xdut vdd 0 inp inn out ibias haytail_ota
Cload out 0 1p
Vprobe inn out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1

* voltage injection, then current injection
alter vprobe ac = 1
ac dec 40 1 1g
let tv = -v(out)/v(inn)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1g
let forward = -i(vprobe)
let ti = (1 - forward)/forward

* loop gain T, positive real at low frequency for a negative loop
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac ugb_hz when t_db=0 fall=1
meas ac t_phase find t_deg at=ugb_hz
meas ac gain_db find t_db at=1
meas ac phase_1hz find t_deg at=1
let ugb = ugb_hz/1e3
let pm = 180 + t_phase
print gain_db ugb pm phase_1hz
.endc
.end
