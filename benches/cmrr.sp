* Matched-source CMRR of the whole OTA at 10 kHz, at the follower's DC point
* Both inputs are driven through equal networks, 1 F from an AC source and 1 GH from their DC
* levels: INP from VCM, INN from OUT. The 1 GH closes the follower at DC only, so each mismatch
* sample keeps its own offset, and at 10 kHz the block runs open-loop into 1 pF. cmrr_db is
* 20 log(Adm/Acm) at VCM. vos_sys is V(INN) - V(INP) at the DC point, in uV. gm_n and gm_p are
* the INP halves of the pairs, read from device probes that only the schematics carry. Each AC
* analysis solves the operating point again, and that solve is most of a run's time, so the
* rows' runs make the two that cmrr_db needs and take the DC figures from the first one.
* With study = 1 (signoff sim --at study=1, for the CMRR report and the deep-N-well study) the
* run also prints gm_lo and gm_hi, the block's Gm in uS with OUT shorted at 10 kHz, vcm_step (V)
* below and above VCM, from which the post script takes d ln(Gm)/dVCM; and at VCM 0.6 V the
* CMRR a step below and above (cmrr_lo_db, cmrr_hi_db), and at all three points with OUT held
* at 0.9 V by a level shift in the DC path (cmrr_hold_*). gm_lo and gm_hi are taken with OUT
* where the follower holds it at VCM.

.param vcm=0.9 ibias=0.2u study=0

* the offset is a few tens of uV on 0.9 V, so the operating point is solved far below the
* default tolerances
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* each AC analysis keeps its operating point as a plot of its own, the first one op1
.option keepopinfo

* supplies, block and load
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Xdut vdd 0 inp inn out ibias haytail_ota
Cload out 0 1p

* INP: VCM and its 10 mV steps at DC, the drive through 1 F
Vcm cm 0 {vcm}
Vstep step cm dc 0
Lp step inp 1g
Cp drive_p inp 1
Vdrive_p drive_p 0 dc 0 ac 0

* INN: OUT at DC, shifted by Vshift where OUT is held, the drive through 1 F
Vshift shift out dc 0
Ln shift inn 1g
Cn drive_n inn 1
Vdrive_n drive_n 0 dc 0 ac 0

* OUT shorted at AC for Gm only; open at DC
Rshort out short 1e15
Vshort short short_c dc 0
Cshort short_c 0 1

* the study's switch, read back in the control section
Vstudy study_level 0 {study}

.control
set num_threads=1

* Adm and Acm into 1 pF at VCM: the differential drive, half on each input in opposite phase,
* then the common drive
alter vdrive_p ac = 0.5
alter vdrive_n ac = 0.5
alter vdrive_n acphase = 180
ac lin 1 10k 10k
let adm = mag(v(out))
set adm_value = $&adm
alter vdrive_n acphase = 0
alter vdrive_p ac = 1
alter vdrive_n ac = 1
ac lin 1 10k 10k
let cmrr_db = db($adm_value/mag(v(out)))
alter vdrive_p ac = 0
alter vdrive_n ac = 0

* the study's switch, the DC point of the first analysis, and the pair halves' gm there
let study = @vstudy[dc]
set study_value = $&study
let vcm_row = op1.v(inp)
set vcm_value = $&vcm_row
let vos_sys = (op1.v(inn) - op1.v(inp))*1e6
let vout_dc = op1.v(out)
let gm_n = 0
foreach finger 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let gm_n = gm_n + @m.xdut.xpn.xma_{$finger}.msky130_fd_pr__nfet_01v8[gm]*1e6
end
let gm_p = 0
foreach finger 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let gm_p = gm_p + @m.xdut.xpp.xma_{$finger}.msky130_fd_pr__pfet_01v8[gm]*1e6
end
print cmrr_db vos_sys vout_dc gm_n gm_p study

if $study_value > 0.5
  * the step either side of VCM for the slope of Gm and the points around 0.6 V
  let vcm_step = 0.01
  set step_value = $&vcm_step
  print vcm_step

  * Adm and Acm 10 mV below and above VCM (side -1, 1), then with OUT held at 0.9 V at all
  * three (hold 1); all only at VCM 0.6 V
  if $vcm_value < 0.605
    foreach hold 0 1
      foreach side -1 0 1
        let delta = $step_value*$side
        let shift = $hold*($vcm_value + delta - 0.9)
        let extra = abs($side) + $hold
        if extra > 0
          alter vstep dc = $&delta
          alter vshift dc = $&shift

          * operating point with OUT held
          if $hold = 1
            op
            let vos = (v(inn) - v(inp))*1e6
            let vout = v(out)
            set vos_value = $&vos
            set vout_value = $&vout
          end

          * differential drive, then common drive
          alter vdrive_p ac = 0.5
          alter vdrive_n ac = 0.5
          alter vdrive_n acphase = 180
          ac lin 1 10k 10k
          let adm = mag(v(out))
          set adm_value = $&adm
          alter vdrive_n acphase = 0
          alter vdrive_p ac = 1
          alter vdrive_n ac = 1
          ac lin 1 10k 10k
          let cmrr = db($adm_value/mag(v(out)))
          alter vdrive_p ac = 0
          alter vdrive_n ac = 0

          * figures of this point, each under its own name
          if $hold = 0 and $side = -1
            let cmrr_lo_db = cmrr
            print cmrr_lo_db
          end
          if $hold = 0 and $side = 1
            let cmrr_hi_db = cmrr
            print cmrr_hi_db
          end
          if $hold = 1 and $side = -1
            let cmrr_hold_lo_db = cmrr
            let vos_hold_lo = $vos_value
            let vout_hold_lo = $vout_value
            print cmrr_hold_lo_db vos_hold_lo vout_hold_lo
          end
          if $hold = 1 and $side = 0
            let cmrr_hold_db = cmrr
            let vos_hold = $vos_value
            let vout_hold = $vout_value
            print cmrr_hold_db vos_hold vout_hold
          end
          if $hold = 1 and $side = 1
            let cmrr_hold_hi_db = cmrr
            let vos_hold_hi = $vos_value
            let vout_hold_hi = $vout_value
            print cmrr_hold_hi_db vos_hold_hi vout_hold_hi
          end
        end
      end
    end
    alter vshift dc = 0
  end

  * Gm with OUT shorted, a step below and above VCM. The level shift takes the step back out of
  * the DC path, so OUT stays where it was: at 10 kHz the common mode moves the inputs and not
  * OUT, and Gm also moves with OUT (about -0.011 per V at tt_27, VCM 0.9 V).
  alter rshort r = 1e-3
  alter vdrive_p ac = 0.5
  alter vdrive_n ac = 0.5
  alter vdrive_n acphase = 180
  let delta = -$step_value
  alter vstep dc = $&delta
  alter vshift dc = $&delta
  ac lin 1 10k 10k
  let gm_lo = mag(i(vshort))*1e6
  print gm_lo
  let delta = $step_value
  alter vstep dc = $&delta
  alter vshift dc = $&delta
  ac lin 1 10k 10k
  let gm_hi = mag(i(vshort))*1e6
  print gm_hi
end
.endc
.end
