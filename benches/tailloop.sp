* Tail loop gains of the whole OTA, each loop broken at the gate of its Ms
* Unity-gain follower with 1 pF on OUT and IBIAS from the measured VDD. Each loop is broken
* by forcing its gate node through a source in series with 1 F. In a second run the input
* node of its current amplifier is held by 1 F as well, which removes the partner's
* transconductance, the loop's only return, and leaves the gate node's own load. The loop
* gain is the ratio of the two source currents, less one. At the row's VCM pm is printed
* once for each loop, N first, with each loop's figures under its suffix. The run then steps
* VCM through the 13 points of the cmrr row, because loading the kit's models costs more
* than a point, and prints vcm_point and pm_vcm for each loop at each, N first. Each AC
* analysis solves the operating point again, which is most of its time, so the row's own VCM
* among the 13 is printed from the row's four runs, not solved again.

.param vcm=0.9 ibias=0.2u

* supplies, input and load
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm inp 0 {vcm}
Xdut vdd 0 inp out out ibias haytail_ota
Cload out 0 1p

* drives of both gate nodes and holds of both amplifier inputs, open at DC; each 1 F is put
* in only for the runs of its own loop, so that the other loop stays closed
Vgate_n xdut.xtn.g gate_n dc 0 ac 0
Cgate_n gate_n 0 1e-30
Chold_n xdut.xtn.x 0 1e-30
Vgate_p xdut.xtp.g gate_p dc 0 ac 0
Cgate_p gate_p 0 1e-30
Chold_p xdut.xtp.x 0 1e-30

.control
set num_threads=1

* the row's VCM first
let vcm_row = @vcm[dc]
set vcm_row = "$&vcm_row"
set first = 1
foreach point $vcm_row 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  let distance = abs($point - $vcm_row)
  set again = 0
  if $first = 0 and distance < 1e-6
    set again = 1
  end
  alter vcm dc = $point
  if $first = 0
    let vcm_point = $point
    print vcm_point
  end
  if $again = 1
    * the row's own VCM, measured in its first four runs
    let pm_vcm = const.row_pm_n
    print pm_vcm
    let pm_vcm = const.row_pm_p
    print pm_vcm
  else
    * N loop: gate node driven, then its amplifier held
    alter cgate_n c = 1
    alter vgate_n ac = 1
    ac dec 40 1 1g
    let drive = -i(vgate_n)
    set drive_plot = "$curplot"
    alter chold_n c = 1
    ac dec 40 1 1g
    let load = -i(vgate_n)
    alter chold_n c = 1e-30
    alter vgate_n ac = 0
    alter cgate_n c = 1e-30
    let drive = {$drive_plot}.drive
    let t = drive/load - 1
    let t_db = db(t)
    let t_deg = 180/pi*cph(t)
    if $first = 1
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

      * kept in the constants' plot, which destroy leaves, for the row's VCM among the 13
      set row_plot = "$curplot"
      setplot const
      let row_pm_n = {$row_plot}.pm_n
      setplot $row_plot
    else
      meas ac ugb_n_vcm when t_db=0 fall=1
      meas ac t_phase_vcm find t_deg at=ugb_n_vcm
      let pm_vcm = 180 + t_phase_vcm
      print pm_vcm
    end

    * P loop, the same way
    alter cgate_p c = 1
    alter vgate_p ac = 1
    ac dec 40 1 1g
    let drive = -i(vgate_p)
    set drive_plot = "$curplot"
    alter chold_p c = 1
    ac dec 40 1 1g
    let load = -i(vgate_p)
    alter chold_p c = 1e-30
    alter vgate_p ac = 0
    alter cgate_p c = 1e-30
    let drive = {$drive_plot}.drive
    let t = drive/load - 1
    let t_db = db(t)
    let t_deg = 180/pi*cph(t)
    if $first = 1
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

      * kept in the constants' plot, which destroy leaves, for the row's VCM among the 13
      set row_plot = "$curplot"
      setplot const
      let row_pm_p = {$row_plot}.pm_p
      setplot $row_plot
      set first = 0
    else
      meas ac ugb_p_vcm when t_db=0 fall=1
      meas ac t_phase_vcm find t_deg at=ugb_p_vcm
      let pm_vcm = 180 + t_phase_vcm
      print pm_vcm
    end
  end
  destroy all
end
.endc
.end
