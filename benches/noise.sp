* Input-referred noise of the whole OTA as a unity-gain follower, 1 Hz to 10 kHz
* The noise at OUT is referred to VCM, so the follower's closed-loop gain divides out and the
* block's own input noise is left. vn_rms is integrated over the band in uVrms, vn_1hz and
* vn_1khz are spot densities in nV/rtHz, and nef is the noise efficiency factor from vn_rms,
* idd (uA, IBIAS included) and the 10 kHz band. The spectrum is written to noise_spectrum.txt
* and each device's part of the output noise to noise_parts.raw, in the run's folder.

* the configuration selects KLU for every run, and ngspice runs no .noise under KLU
.option sparse

.param vcm=0.9 ibias=0.2u

* supplies, input and load
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm inp 0 dc {vcm} ac 1
Xdut vdd 0 inp out out ibias haytail_ota
Cload out 0 1p

* the run's temperature in C, for kT
Btemp temp 0 v=temper
Rtemp temp 0 1g

.control
set num_threads=1

* supply current and temperature at the operating point
op
let idd = -i(vdd)*1e6
let kelvin = v(temp) + 273.15

* the noise at five points a decade, with each device's part kept
noise v(out) vcm dec 5 1 10k 1
setplot noise1
let vn_1hz = inoise_spectrum[0]*1e9
let vn_1khz = inoise_spectrum[15]*1e9
set wr_vecnames
set wr_singlescale
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
set filetype=ascii
write noise_parts.raw
setplot noise2
let vn_rms = inoise_total*1e6
let vn_1hz = noise1.vn_1hz
let vn_1khz = noise1.vn_1khz
let idd = op1.idd

* noise efficiency factor over the 10 kHz band
let vt = 1.380649e-23*op1.kelvin/1.602176634e-19
let nef = vn_rms*1e-6*sqrt(2*idd*1e-6/(pi*vt*4*1.380649e-23*op1.kelvin*10e3))
print vn_rms vn_1hz vn_1khz nef idd
.endc
.end
