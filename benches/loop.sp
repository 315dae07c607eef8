* Follower loop gain of the whole OTA, broken between OUT and INN by a two-injection probe
* Unity-gain follower with 1 pF on OUT and IBIAS from the measured VDD. Voltage and current
* are injected in two AC runs and combined into the loop gain T, whose gain at 1 Hz is the
* open-loop gain. ugb is printed in kHz. The run first takes the row's VCM (gain_db, ugb, pm,
* phase_1hz), then steps VCM through the 13 points of the cmrr row in the same run, because
* loading the kit's models costs more than a point, and prints each as vcm_point, gain_db_vcm,
* ugb_vcm and pm_vcm. Each AC analysis solves the operating point again, which is most of its
* time, so the row's own VCM among the 13 is printed from the row's two runs, not solved again.

.param vcm=0.9 ibias=0.2u

* supplies, input and load
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm inp 0 {vcm}
Xdut vdd 0 inp inn out ibias haytail_ota
Cload out 0 1p

* the probe; INN is the forward side, OUT the return
Vprobe inn out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1

* the row's VCM first
let vcm_row = @vcm[dc]
set vcm_row = "$&vcm_row"
set first = 1
foreach point $vcm_row 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  let distance = abs($point - $vcm_row)
  if $first = 0 and distance < 1e-6
    * the row's own VCM, measured in its first two runs
    let vcm_point = $point
    let gain_db_vcm = const.row_gain
    let ugb_vcm = const.row_ugb
    let pm_vcm = const.row_pm
    print vcm_point gain_db_vcm ugb_vcm pm_vcm
  else
    alter vcm dc = $point

    * voltage injection, then current injection
    alter iprobe ac = 0
    alter vprobe ac = 1
    ac dec 40 1 1g
    let tv = -v(out)/v(inn)
    set voltage_plot = "$curplot"
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 40 1 1g
    let forward = -i(vprobe)
    let ti = (1 - forward)/forward

    * loop gain T, positive real at low frequency for a negative loop
    let tv = {$voltage_plot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let t_db = db(t)
    let t_deg = 180/pi*cph(t)
    meas ac ugb_hz_vcm when t_db=0 fall=1
    meas ac t_phase_vcm find t_deg at=ugb_hz_vcm
    meas ac gain_1hz_vcm find t_db at=1
    let vcm_point = $point
    let gain_db_vcm = gain_1hz_vcm
    let ugb_vcm = ugb_hz_vcm/1e3
    let pm_vcm = 180 + t_phase_vcm
    if $first = 1
      meas ac ugb_hz when t_db=0 fall=1
      meas ac t_phase find t_deg at=ugb_hz
      meas ac gain_db find t_db at=1
      meas ac phase_1hz find t_deg at=1
      let ugb = ugb_hz/1e3
      let pm = 180 + t_phase
      print gain_db ugb pm phase_1hz
      * kept in the constants' plot, which destroy leaves, at full precision
      set row_plot = "$curplot"
      setplot const
      let row_gain = {$row_plot}.gain_db_vcm
      let row_ugb = {$row_plot}.ugb_vcm
      let row_pm = {$row_plot}.pm_vcm
      setplot $row_plot
      set first = 0
    else
      print vcm_point gain_db_vcm ugb_vcm pm_vcm
    end
  end
  destroy all
end
.endc
.end
