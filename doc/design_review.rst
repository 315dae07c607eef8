Design review
=============

Before any design work started, the plan for ``haytail_ota`` (the haytail
architecture) was handed, with the haytail requirements and nothing else, to
readers who had no part in writing it. Concrete cases were worked through the
plan by reading and hand calculation, backed by short ngspice operating points
of single devices on the sky130A models, and no OTA was simulated. Rows R1 to
R13 are the faults shown with a failing case, rows S1 to S3 come from a
second reading of the plan argued by reasoning alone, rows H1 and H2 were
found by the single-device runs of the hand sizing of the input pairs, H3
while the N tail was built, and L1 by extracting the drawn pair cells. Rows
T1 to T5 come from a third reading before the P loop, the handover and the
summing stage, backed by single-device operating points and a 30-sample
mismatch run, and B1 to B3 were found while the floating IB and the bias cell
were built and the whole block was first simulated. Rows U1 to U4 come from a
fourth reading of the handover at VCM 0.6 V, backed by a schematic core of both
pairs, both loops and the summing stage at 10 kHz. Rows C1 to C5 were found
while the CMRR prediction was held against the cmrr and tail benches and the
deep-N-well study was run, and N1 while the noise prediction was held against
the noise bench. Row V5 comes from the review of the plan and was worked
when the CI time was cut before the block is drawn. The plan was fixed for
every row without easing any requirement or limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1. The P tail loop had nothing to sense and the N tail followed the P
       tail
     - At tt, 27 C and VCM 0.9 V the P pair folded into N devices on a fixed
       bias gate, and the P loop's 1:1 copy read 0.8 uA whatever the P tail
       did, which left its amplifier at a rail. The N loop settled at
       In = 2 Iref − (Ip_nom − Ip), which collapses both tails where the P
       pair is off (1.0 to 1.2 V at tt) and fails the op, loop and cmrr
       benches.
     - serious
     - The fold has a mirror on each half, P-type on top for the N pair and
       N-type at the bottom for the P pair. Each loop senses the diode-side
       device of its own mirror.
     - The tail bench sweeps each tail over VCM with the other pair off. The
       N tail stays within 0.1 % of its 0.9 V value up to 1.5 V at every
       corner (N tail report), and the P tail within 0.12 % from 0.1 to
       0.6 V (P tail report). Since the floating IB (B3) the other pair is
       turned off by its switch rather than by its Iref, and both tails still
       stay within 0.1 % over the sweep.
   * - R2. Both tail loops were positive feedback
     - In the N tail a rising Itail raised the top diode current, the 1:1 copy
       pushed more into the current amplifier and the gate of Ms went up. The
       loop gain was about +A/2 and the tail latched.
     - serious
     - Each loop has exactly one inversion. The copy minus IB drives the
       input diode of the current amplifier, and the diode's partner pulls
       the gate node of Ms against a device that carries k·Iref. An
       inverting amplifier behind a diode input was not used, because the
       diode carries no current at the balance point and the gain vanishes
       there.
     - The tailloop bench prints each loop's phase at 1 Hz, where 0 deg marks
       a positive loop. It is 180 deg for both loops at every corner on the
       schematics, and the prediction test holds it within 10 deg of 180 at
       tt, 27 C. The sizing and the netlist refuse a loop whose amplifier
       pulls the gate of Ms the way that raises the tail (a P loop drawn with
       the N loop's sense). The bench on the whole block is pending as
       ``haytail_ota:spec:tail_loop_pm``.
   * - R3. The tail loop crossed over above its own poles
     - At tt, 27 C with 100 fF on the gate of Ms and β = 1/2, the crossover
       at gMs/(4π CG) was about 11.5 MHz, above the source-node pole (4 to
       6 MHz), the sensed mirror node (6 to 8 MHz) and the mirror gate
       (8 MHz). The tail-loop margin came out between −25 and +20 deg against
       the specification's 45 deg, and the follower had about 45 deg at a
       4 MHz UGB.
     - serious
     - The crossover is now set by the 1:k partner of R11 and the lag budget
       of R12. The first fix, a Miller capacitor across a second stage, was
       withdrawn after R10 and R11. The UGB is brought near 1 MHz and the
       fold cascodes run at an IB of at least Itail/2.
     - The tailloop and loop benches at every corner, and the predicted
       tail-loop margin in the prediction test. Not built yet, pending as
       ``haytail_ota:spec:tail_loop_pm``,
       ``haytail_ota:spec:phase_margin`` and ``haytail:prediction_test``.
   * - R4. Each pair leaves its range inside 0.6 to 1.2 V
     - A pfet_01v8 of W/L 200/1 at 0.5 uA needs a VSG of 0.97 to 1.01 V at
       −40 C, which puts the P pair's exit at VCM 0.79 to 0.88 V cold
       (0.98 V at tt, 27 C), while the N pair reaches down to only about
       0.6 V at ss, −40 C. At 0.9 V cold the P loop clips and the tailloop
       bench finds no crossing at tt_m40, ss_m40 and sf_m40, and in the exit
       band the fading pair's common-mode current leaves 71 to 77 dB of CMRR
       (ss, −40 C at 0.85 V and tt, 27 C at 1.00 V).
     - serious
     - A current switch on each tail, gated from a replica in ``ht_bias``,
       takes over the tail current before Ms leaves saturation and returns it
       in equal halves into both inputs of that pair's mirror. The loop stays
       closed and the common-mode current into the fold stays constant. R13
       corrects where the handover is placed.
     - The cmrr bench at 13 VCM points and 15 corners, the tailloop bench at
       VCM 0.9 V, the printed exit bands, and one run outside CI at the
       slow-cold and fast-hot crossings. The switch itself is drawn in
       ``ht_pair_n`` and ``ht_pair_p`` as two devices of the pair's type and
       size in the pair's common-centroid group. The handover bench sweeps
       VCM from 0.3 to 1.3 V with both switch gates on the replica's node,
       and both tails stay within 0.84 % of their 0.9 V value at every
       corner (exit band report). The cmrr bench on the whole block holds
       at least 94.8 dB at the 13 VCM points and 15 corners on the
       schematic (CMRR report), and the tailloop bench at least 57.3 deg at
       every VCM (whole OTA report). Both rows wait for the block's layout,
       and the crossings run is pending as ``haytail:crossings``.
   * - R5. The CMRR model would miss ngspice by far more than 6 dB
     - Gate and source of an input device move together under common mode,
       so Cgs carries no current, yet counting it made Cs about 1.0 pF
       instead of about 0.27 pF and the prediction about 11 dB low. The model
       also left out the summing stage's residual (the real figure is 100 to
       120 dB outside the exit band), β = 1/2 (6 dB on the loop gain) and
       the body effect, which moves the N pair's VGS from 0.42 to 0.56 V with
       its source at 0.6 V.
     - serious
     - Cs counts Csb of both devices, the tail Cdb and wiring, and sits
       inside the loop. Y(f) = (1/ro + j2πf Cs)/(1 + T(f)) with
       T = β k A, CMRR = Gm/(ε·abs(Y)/2) with ε taken from the mirror poles,
       and the gm/ID tables carry a VSB axis.
     - The prediction test holds CMRR within 6 dB at every VCM point of the
       tt, 27 C sweep. Not built yet, pending as ``haytail:prediction_test``,
       ``haytail:design`` and ``haytail:tables``.
   * - R6. The minimum-L fault cannot fail the cmrr row, and the (1 + A)
       fault needs a DC figure
     - At 10 kHz the tail admittance is mostly Cs. A gain device at minimum L
       drops A from about 990 to 145 at 10 kHz but moves abs(Y) by only about
       0.2 dB where Ms is saturated, and dropping (1 + A) from Rof moves a
       10 kHz CMRR prediction by only about 9 dB.
     - serious
     - The prediction test includes DC Rof from the tail bench, which the
       (1 + A) fault moves by about 47 dB in the plan's formula (S3 corrects
       that formula). The minimum-L entry against the cmrr row is kept and is
       listed as a miss with its figures if the clean design passes with
       margin. A second entry of the same patch is judged on DC tail flatness
       against prediction. The design is not weakened to make a fault catch.
     - Built. ``rof_factor`` fails the prediction test on DC Rof, and
       ``min_l_tail`` fails it on the N tail's DC flatness. The same patch
       as ``min_l_cmrr`` and ``min_l_cmrr_mismatch`` fails neither CMRR row
       on the schematic: the row's least is 93.6 dB against 94.8 dB as
       built, and the least of 40 samples at 0.9 V 65.7 dB against 68.1 dB
       (CMRR report). signoff judges both entries only once the block is
       drawn, because until then both rows fail without the fault; both
       stand pending as ``haytail_ota:faults:min_l_cmrr`` and
       ``haytail_ota:faults:min_l_cmrr_mismatch``.
   * - R7. The feedback copy sat at the wrong drain voltage
     - The P loop's nfet copy had its drain at the gate of Ms (about 0.9 V)
       while the copied device sat near 0.15 V, and an nfet 10/2 at 0.8 uA
       carries 0.742 uA at 0.15 V against 0.876 uA at 1.2 V. Subtracting IB
       after the copy raised that error by about 1.6 and the P tail settled
       near 0.8 uA instead of 1.0 uA.
     - moderate
     - The copy and the IB sink are cascoded from the fold's cascode bias,
       and the tool models the error gain.
     - The tail bench holds Itail/Iref within 5 % of 2 at every corner: 1.987
       to 1.990 for the N tail and 2.012 to 2.059 for the P tail. The copy's
       cascode runs at the sensed cascode's current density, so both drains
       sit at one voltage (0.180 V against 0.178 V in the P loop at tt,
       27 C). The P tail's remaining offset comes from its k Iref device,
       whose drain sits about 0.28 V above its diode (P tail report).
   * - R8. The noise row is out of reach at this current
     - At VCM 0.9 V only the N pair conducts at the cold corners. Its white
       noise over 10 kHz is about 4.8 uVrms and reaches 6 to 9 uVrms with the
       fold and mirror devices, flicker of a 20/2 pair adds about 20 uVrms,
       and bringing flicker to 2 uVrms would take about 7700 um² of N-pair
       gate, which pushes the loop poles down.
     - moderate
     - No fix at this current. The fold and mirror devices run at low gm/ID,
       the loop poles set the input area, and the row is printed as unmet
       with the predicted and measured figures.
     - ``input_noise`` is a stretch row, gating nothing. On the schematic
       the noise bench reads 46.2 to 59.6 uVrms at the 15 corners, against
       5 uVrms, and the fold mirrors give 93 % of it (whole-OTA report). The
       noise prediction of ``make size`` lies 0.47 dB below the bench at tt,
       27 C, inside the 2 dB that ``make prediction-test`` holds, and the
       ``noise_fingers`` fault must fail it.
   * - R9. The tail-to-reference ratio in the requirements contradicts the
       1:1 mirror (found while the plan was written)
     - A 1:1 copy of one half of the tail feeds back Itail/2, so the loop
       holds Itail = 2 Iref and not Iref = 2 Itail as the requirements put
       it. Coding that phrase literally would mispredict both tails by a
       factor of 4, and every current-dependent figure with them.
     - serious
     - The code states Itail = 2 Iref, the relation the circuit gives, and
       records why.
     - The tail bench holds Itail/Iref within 5 % of 2 at every corner,
       tight enough to catch a factor of 2 either way. Not built yet, pending
       as ``haytail:bench:tail`` and ``haytail:design``.
   * - R10. A Miller second stage added a second inversion and kept both
       tails off
     - At power-up of the N tail at tt, 27 C the first stage already inverts
       and a common-source Miller stage inverts again, which makes the loop
       positive. From zero current the gate node rises, the second stage
       holds the gate of Ms at VSS and the tail stays at 0, while a
       non-inverting second stage turns the 100 fF into a negative
       capacitance and latches.
     - serious
     - The current amplifier is a single stage, as in the paper "Low-voltage
       high CMRR OTA for electrophysiological measurements", section IV. The
       input diode's partner pulls the gate node of Ms against k·Iref, which
       is the loop's one inversion, and at zero current the gate is pulled up
       and the loop starts by itself.
     - The tailloop bench's phase at 1 Hz and a start-up transient from zero
       current in the tail bench, for both loops at every corner: 180 deg at
       1 Hz, and a start-up within 1.4 us (N, gate from 0 V) and 2.3 us (P,
       gate from VDD). On the whole block the loops are pending as
       ``haytail_ota:spec:tail_loop_pm``.
   * - R11. A Miller capacitor leaves the crossover where R3 found it
     - Above its dominant pole a Miller loop has T = β gMs/(2π f Cc) whatever
       the second stage's gain. With β = 1/2, Cc = 100 fF and gMs of 14 to
       31 uS it crosses at 11 to 25 MHz, above the poles in the loop, and
       extra MIM at the gate of Ms only lowers the second stage's own pole.
     - serious
     - The input diode's partner is a 1:k copy (k about 1/20) against k·Iref,
       which puts the crossover at β k gMs/(2π C) with the 100 fF at the gate
       node. Extra MIM is added at that node where k alone cannot do it.
     - The tailloop bench at every corner and the predicted margin in the
       prediction test. Both loops have k = 1/4 and one 100 fF unit, and
       keep 58.6 to 62.1 deg (N) and 54.8 to 60.4 deg (P) on the schematics
       (N and P tail reports). On the whole block they are pending as
       ``haytail_ota:spec:tail_loop_pm``.
   * - R12. A crossover at a third of the lowest pole leaves about 30 deg
     - For the N loop at tt, 27 C a crossover at 1.33 MHz against the source
       node (4 MHz), the sensed node (6 MHz), the mirror gate (8 MHz) and the
       second stage's pole and zero adds up to 61 deg of lag, leaving 29 deg
       against the specification's 45 deg. The P loop is worse, with its
       source-node pole near 3.5 MHz for 200/1 devices and the switch.
     - serious
     - The crossover is chosen so that the lags of every pole and zero in the
       loop add up to at most 40 deg, about a fifth of the lowest pole. The
       loop gain at 10 kHz stays at 50 or more.
     - The predicted and measured tail-loop margin at every corner. The
       worst summed lag is 36.8 deg (N, fs, −40 C) and 39.7 deg (P, ss,
       −40 C), and the predicted margin lies 3 to 6 deg below the measured
       one for both loops. The loop gain at 10 kHz is at least 37.7 dB (N)
       and 35.7 dB (P). On the whole block the row is pending as
       ``haytail_ota:spec:tail_loop_pm``.
   * - R13. The P switch handed over at VCM 0.9 V at 27 C, where the mismatch
       row is measured
     - With 100 mV across the P-side Ms, a pfet_01v8 of 200/1 reaches its
       half-current point at VCM 0.87 to 0.95 V over the 27 C corners, and a
       switch gated at the exit carries 40 to 60 % of the P tail at 0.9 V,
       where VCM steers the tail between pair and switch at about 4.4 uS.
       With the kit's pfet mismatch that gives about 55 dB median and 44 dB
       worst of 40 samples against the specification's 60 dB, and smaller
       switch devices do worse.
     - serious
     - The P switch's half-current point is placed near VCM 0.70 V at every
       temperature, and the N switch's just above the N pair's own exit and
       at most 0.67 V cold, with the N pair widened if the two handovers
       overlap by less than about 30 mV. The switch halves are sized like the
       pair halves and placed in the pair's common-centroid group, and the
       tool prints the mismatch CMRR at the centre of each handover.
     - The cmrr_mismatch row at 0.9 V and the printed handover figures. The
       switch itself is drawn in ``ht_pair_n`` and ``ht_pair_p`` as two
       devices of the pair's type and size in the pair's common-centroid
       group. T4 moves the handover below VCM 0.6 V. The mismatch CMRR at
       the handover's centre is not built yet, pending as
       ``haytail_ota:spec:cmrr_mismatch`` and ``haytail:handover_cmrr``.
   * - S1. Gain, UGB and phase margin are measured at one VCM only
     - At VCM 0.9 V the P pair has handed over to its switch, but at tt, 27 C
       and VCM 0.62 V both pairs conduct and Gm is about 1.8 times higher.
       With the fold and mirror poles at 3 UGB as read at 0.9 V, the follower
       has about 63 deg at 0.9 V but about 49 deg at 0.62 V against the
       specification's 55 deg, and the P pair's own gain and UGB are never
       measured, nor its tail loop except through the switch.
     - serious
     - The loop and tailloop benches run at every VCM point of the cmrr row
       as the project's own gating rows. The fold and mirror poles are sized
       against the highest UGB over VCM.
     - The loop and tailloop benches run on ``haytail_ota`` at all 13 VCM
       points of the cmrr row as the project's rows ``dc_gain_vcm``,
       ``ugb_vcm``, ``phase_margin_vcm`` and ``tail_loop_pm_vcm``, stepped
       inside the run that the locked rows make at 0.9 V. Over the 15
       corners on the schematic the follower keeps at least 81.2 deg, 849 kHz
       and 65.5 dB, and both tail loops at least 57.3 deg. The UGB moves by
       less than 5 % over VCM, because the N pair carries nearly all of Gm
       from 0.6 to 1.2 V (report "The whole OTA at every corner"). The
       tailloop_cells bench at the handover's centre (``tail_loop_pm_half``)
       keeps at least 57.9 deg. Each row is pending only until the cells it
       holds are drawn.
   * - S2. A static offset breaks 80 dB inside a handover
     - At 27 C and VCM 0.70 V, Gm is about 17 uS and falls by about 80 uS/V,
       so an input offset Vos gives a relative common-mode gain of Vos times
       4.8 per volt. A 1 % (4 nA) difference between the separate top IB sink
       and bottom IB source flows into OUT as 0.24 mV of offset and leaves
       about 59 dB, where 80 dB needs about 20 uV. The first reading had
       accepted 1 to 3 mV of offset from the two IBs as sound, which by this
       case leaves only 40 to 45 dB inside a handover.
     - serious
     - Both diode branches are fed from one floating IB. The term
       Vos·dln(Gm)/dVCM is added to the CMRR equation and its budget, and
       systematic offset is held below 20 uV through both handovers.
     - The floating IB is built (B1 to B3). The cmrr bench prints Vos_sys
       and d ln(Gm)/dVCM at every VCM and corner. Vos_sys is at most 252 uV in
       magnitude on the schematic, set by the DC gain at the follower's DC
       point (U4), and Vos_sys · abs(d ln(Gm)/dVCM) is at most 16.8e-6
       against the plan's 5e-5 (CMRR report). The 20 uV bound was written
       for two handovers inside the row, which the one-node plan removed
       (T4, U1). The offset predictions are pending as
       ``haytail:offset_cmrr``.
   * - S3. The Rof formula ignores the 1:k partner and β
     - With k = 1/20 and β = 1/2 the loop gain is A/40, and the DC Rof that
       the tail bench measures is about (1 + β k A) ro, some 32 dB below
       Rf + (1 + A) ro. The prediction test then either fails before the
       (1 + A) patch is applied, which makes the fault prove nothing, or
       needs a tolerance wider than 32 dB.
     - serious
     - Rof is predicted as Rf + (1 + β k A) ro, with the reason recorded
       beside the equation. The Rof fault counts as caught only if the
       unpatched prediction test passes.
     - Built for both tails. The prediction test holds DC Rof within 6 dB at
       tt, 27 C (0.82 against 0.83 GOhm for N, 4.47 against 4.74 GOhm for P),
       and the ``rof_factor`` fault, which drops the factor, fails it.
   * - T1. Mirror offset times the N pair's body effect fails the mismatch
       row
     - At tt, 27 C and VCM 0.9 V each fold mirror device was one 5/0.5
       finger, about 8 to 9 % sigma at 0.8 uA. The worst of 40 samples puts
       about 0.15 uA into OUT, 14 mV of offset at 10.75 uS, and the N pair's
       gm rises about 7.5 % a volt with VCM by its body effect, which leaves
       about 60 dB from the top mirror alone against the cmrr_mismatch row.
     - serious
     - Each mirror device and each loop's copy and IB sink is sized for a
       sigma(dI/I) of at most 3 % for its pair, from the kit's mismatch model
       (``haytail.design.mismatch``), and the loops were sized again for the
       lower mirror pole. The top mirror is 10 fingers of 5/0.5 (2.95 %
       predicted), the bottom mirror 4 of 5/1 (2.72 %).
     - A 40-sample fixed-seed ngspice run of each chosen pair
       (``make mismatch-check``) measures 2.71 % on top (2.96 % predicted),
       2.76 % at the bottom (2.71 %), and 2.04 % and 2.43 % for the two IB
       sinks (2.30 % and 2.69 %). The cmrr bench's 40 fixed-seed samples at
       tt, 27 C and VCM 0.9 V give a least of 68.1 dB and a median of
       75.4 dB on the schematic against the row's 60 dB (CMRR report). The
       prediction from the kit's mismatch model gives a worst offset of
       7.56 mV against 6.28 mV and a least CMRR of 64.8 dB against the
       samples' 68.1 dB (CMRR report). The deep-N-well study is C5.
   * - T2. The floating IB has 62 to 95 mV of headroom at the cold corners
     - At ss, −40 C the floating element between the top and bottom mirror
       gates had 1.8 V − 1.098 V − 0.640 V = 62 mV with one 5/0.5 finger a
       mirror device, where a floating nfet carries 13 % less current. Both
       loops then settle about 12 % high.
     - serious
     - The mirror sizing holds VDD − VSG(top diode) − VGS(bottom diode) at
       Itail/2 + IB to at least 150 mV at every corner. The floating nfet's
       gate from a replica at equal current density comes with the complete
       summing stage.
     - The op bench on ``haytail_ota`` prints the headroom and
       IB_float/IB_copy for each loop as the project's rows
       ``float_headroom`` (at least 150 mV) and ``float_ratio`` (0.9 to 1.1):
       at least 224 mV at ss, −40 C (224 mV predicted, 1.8 − 0.992 − 0.584 V
       by hand) and 0.950 to 1.070 over the 15 corners on the schematic
       (report "The whole OTA at every corner"). The floating nfet is two
       5/4 fingers, and its replica one finger on a copy of the bottom diode
       branch, cascode included (B1).
   * - T3. Each tail moved by about 16 % sigma under mismatch
     - The sensed device and its copy were single 5/0.5 fingers, about 8 %
       sigma, and subtracting IB doubles the relative error, so a tail moved
       about ±37 % in the worst of 40 samples, with gm and supply current.
     - moderate
     - The same mirror sizing as T1. The loop's amplifier diode and partner
       and its k Iref pair were left as they were, and now contribute as
       much as each copy.
     - ``signoff sim`` of the tail bench with 40 samples at tt, 27 C: the N
       tail moves 7.7 % sigma (0.663 to 0.913 uA) and the P tail 6.9 %
       (0.692 to 0.936 uA), against 7.4 % and 7.2 % predicted (P tail
       report).
   * - T4. A handover near 0.6 V leaves the low end of the cmrr row to
       offsets
     - The two pairs cannot have equal gm (8.6 against 12.9 uS at ss,
       −40 C), so Gm steps 1.3 to 1.5 times through a handover and
       d ln(Gm)/dVCM reaches about 5 per volt at its centre. With 8 mV of
       offset that leaves about 30 dB under mismatch at VCM 0.65 to 0.70 V
       cold, and the 5e-5 budget asks for a few microvolts of
       abs(Vos_n − Vos_p) there.
     - moderate
     - One gate node for both switches, from a replica in ``ht_bias`` that
       follows the N pair's exit with a margin, so that the handover lies below
       0.6 V and the fading pair carries at most 5 % of Gm at 0.6 V. Built as
       planned: three fingers of the N pair's unit at 0.1 uA, diode-connected
       on a copy of Ms with its gate on VDD, 16 to 21 mV above the predicted N
       exit and 4 to 6 mV above the bench's 1 % point. The fix does not hold at
       −40 C. The P pair fades over about 40 mV per e-fold of current there
       (its switch half sits near moderate inversion, gm/ID about 22 S/A), and
       the N pair needs a gate of 0.53 V at fs, −40 C to carry its tail with
       its source on VSS, so a handover complete by 0.6 V and an N tail held
       below it cannot both hold on one node. A wider N pair lowers that gate
       by about 21 mV for each doubling, and the first width that meets the
       share (96 fingers) lowers the tail pole until the N loop's sizing rule
       finds no candidate.
     - The handover bench over 15 corners: the share at 0.6 V is at most
       0.034 at 11 corners and 0.134 at fs, −40 C, 0.107 at ss,
       −40 C, 0.077 at tt, −40 C and 0.054 at ff, −40 C. It stands as a
       listed miss, ``haytail_ota:spec:share_06/schematic``, after three
       recorded attempts (exit band report). Gm spread within 0.6 to 1.2 V
       is at most 1.046, both tails stay within 0.84 % of their 0.9 V value
       from VCM 0.3 to 1.3 V, and the predictions hold the bench within 6 %
       on the share at every corner. A separate gate node for the P
       switches met the share in a run outside the plan, and the fourth
       reading showed that it fails the cmrr row (U1), so it is not built.
   * - T5. The supply budget left out the output branch and counted the IB
       sinks twice
     - Before any bias branch the block draws about 5.2 uA (IBIAS 0.2, tails
       1.6, fold 0.8, copies 1.6, Iref branches 0.8, k·Iref 0.2), and with
       bias references of 0.4 uA each it comes to 6.7 to 7.4 uA, not about 6.
     - moderate
     - The budget lists those items and bounds each bias branch at 0.1 uA.
       Built with units of 0.1 uA. The loops' IB sinks are four units each
       and copy the two reference diodes directly, so no IB reference branch
       is drawn. Only the floating-IB replica draws 0.2 uA, because one
       bottom-mirror finger carries 0.2 uA. The P loop's k of 1/2 (B2) adds
       0.1 uA.
     - The op bench on ``haytail_ota`` over the 15 corners on the schematic
       gives 5.89 to 6.08 uA, against 5.90 uA predicted item by item and the
       specification's 8 uA. The supply_current row is judged on the
       schematic until the block is drawn.
   * - B1. A diode replica of the bottom mirror left the floating IB 15 to
       22 % low at −40 C
     - Found when the floating IB was first simulated. With the replica's
       bottom device diode-connected, its drain sat near 0.55 V while the
       bottom mirror's sat near 0.13 V at −40 C. The mirror's gate therefore
       stood above the replica's, the floating device's VGS fell, and
       IB_float/IB_copy was 0.78 to 0.85 at the five −40 C corners, with
       both tails up to 12 % high.
     - serious
     - The replica copies the whole bottom diode branch. The floating
       device's diode sits on the drain of a cascode copy, and the mirror
       copy's gate is that drain, so it sits near the mirror's drain voltage.
     - The op bench over the 15 corners gives IB_float/IB_copy of 0.950 to
       1.070 and both tails within 7.4 % of 0.8 uA.
   * - B2. The floating IB takes a third of the P loop's sensed signal
     - Found when the tail loops were first broken on the block. The floating
       nfet's source sits on the bottom mirror's gate, so the P half's
       signal splits between the bottom mirror device (gm) and the floating
       device (gm + gmb), and the P loop senses about 0.63 of it. Its loop
       gain at 1 Hz fell by 3.8 dB against the separate IB sinks, and the
       sizing, which took beta at 1/2, overstated the P loop's gain at
       10 kHz. The N loop's sensed device sees only the floating device's
       drain and is not affected.
     - moderate
     - The loop prediction takes beta as 1/2 times that share for the P loop
       (``haytail.design.tail.sensed_share``). By the sizing's rule the P
       loop then takes k = 1/2 with two MIM units, since k = 1/4 leaves a
       predicted loop gain of 48 at 10 kHz at fs, 85 C against 50.
     - The prediction test holds the P loop's margin, Rof and A at tt_27
       within their tolerances, and the tailloop bench gives the P loop at
       least 57.3 deg at every corner and VCM. A unit test holds the share
       against the gm/ID tables.
   * - B3. The floating IB follows the P tail's current
     - Found on the tail bench. The floating device's replica assumes the
       bottom mirror at Itail/2 + IB, so with the P loop's Iref at zero the
       bottom mirror's gate falls, the floating IB rises by about half, and
       the N tail falls to 0.417 uA at tt_27. In the block the P tail does
       not stop, because its switch keeps it flowing outside the P pair's
       range, but a P tail that is off through a fault moves the N tail with
       it.
     - moderate
     - None in the circuit. The floating IB is the plan's fix for S2, and any
       floating element between the two mirror gates depends on both. The
       tail bench turns a pair off by its switch, as the block does, so that
       the compliance and independence sweeps keep the other tail at its
       value. Start-up from a VDD ramp is a row of its own.
     - The tail bench over VCM with the other pair off by its switch keeps
       both tails within 0.1 % of their value at 0.9 V (N) and 0.5 V (P) at
       every corner. The op bench's start-up from a VDD ramp settles every
       current within 1 % by 11.6 us at every corner (row ``start_up``).
   * - U1. The two-node handover fails the cmrr row at nominal
     - At fs, −40 C and VCM 0.6 V with OUT held at 0.9 V, one gate node gave
       87.7 dB on the reviewers' core and a P node 63 mV lower 72.2 dB
       (76.2 against 105.0 dB at ss, −40 C). The P pair is gone there, but
       the N pair still hands part of its tail to its own switch, so
       d ln(Gm)/dVCM is 2.1 per volt instead of a cancelled 0.3. The share
       row passes the variant that fails and fails the one that passes.
     - serious
     - One gate node is kept and the second is not built; a wider P switch
       acts the same way. The share at 0.6 V is printed and its miss stays
       listed, and the handover is judged by the cmrr row at 0.59 to 0.61 V
       at the five −40 C corners.
     - The cmrr bench on the whole block with one node: between 0.59 and
       0.61 V at the −40 C corners the least is 88.0 dB at the follower's
       DC point and 83.6 dB with OUT held at 0.9 V (both fs, −40 C, 0.59 V),
       and the cmrr row's least is 94.8 dB (fs, 27 C, 0.6 V), on the
       schematic (CMRR report). The share's miss stands as
       ``haytail_ota:spec:share_06/schematic``.
   * - U2. Gm is not flat at 0.6 V cold, so the fold's offset reaches the
       output
     - With one node, d ln(Gm)/dVCM at 0.6 V is +0.32 (fs), −0.40 (tt),
       −0.44 (sf) and −0.52 per volt (ff) at −40 C, four to seven times the
       body-effect slope, and the CM gain is Vos_sys · d ln(Gm)/dVCM within
       0.5 dB of the core's runs. The fold's offset current does not depend
       on how the tail splits between pair and switch, so it does not drop
       out, and a Gm spread of 1.046 hides the local slope.
     - serious
     - The budget line is Vos_sys · abs(d ln(Gm)/dVCM) ≤ 5e-5 at every VCM
       of the row. The cmrr bench prints both factors, with the slope from
       points 10 mV either side.
     - The cmrr bench, with OUT held while it steps VCM (C2), gives +0.426
       (fs), −0.392 (tt), −0.487 (sf) and −0.510 per volt (ff) at 0.6 V,
       −40 C, and the product is at most 17.2e-6 at every VCM and corner. At
       fs, −40 C, 0.6 V the product gives 95.3 dB against the bench's
       97.0 dB, a hand check that ``make cmrr-report`` holds within 2 dB
       (CMRR report). The prediction carries the term at every corner and
       VCM, and ``make prediction-test`` holds its CMRR at tt, 27 C within
       6 dB at every VCM of the row (at most 4.3 dB apart, at 0.65 V).
   * - U3. Under mismatch the N pair's own switch halves set the CMRR at
       0.6 V cold
     - 2 mV on one N switch half gave 44.2 dB at fs, −40 C and 47.4 dB at
       ss, −40 C, VCM 0.6 V, with one node or two, because the N pair still
       shares its tail with its switch there. No row of the specification
       judges mismatch at 0.6 V, and resizing the switches moves the half
       point with the gate node.
     - moderate
     - None that the specification needs. The CMRR of 40 samples at 0.6 V
       at tt, 27 C and fs, −40 C is printed beside the row's 0.9 V figure.
     - 40 fixed-seed samples on the schematic at VCM 0.6 V: least 55.2 dB
       and median 68.7 dB at tt, 27 C, least 42.7 dB and median 51.9 dB at
       fs, −40 C, beside 68.1 dB and 75.4 dB for the cmrr_mismatch row at
       0.9 V (CMRR report). The datasheet is pending as ``haytail:views``.
   * - U4. Vos_sys is set by the DC output point, and two IB sinks made it
       1.8 mV
     - Vos_sys is about (VOUT − 0.67 V)/A0 with A0 of 2300 to 2500 cold, so
       the core read about 12 dB apart with OUT at VCM and with OUT held at
       0.9 V. With two separate IB sinks Vos_sys was −1.84 mV and the cmrr
       row fell to 61.5 dB at fs, −40 C, 0.6 V.
     - serious
     - The floating IB is built before the cmrr bench (B1 to B3). The bench
       closes the follower at DC only and runs the rows at its DC point
       (OUT = VCM), and prints the CMRR with OUT held at 0.9 V at 0.59 to
       0.61 V. DC gain above the row's 60 dB lowers Vos_sys.
     - On the schematic Vos_sys falls with VCM at −415 uV/V at tt, 27 C from
       0.8 to 1.2 V, an A0 of 67.8 dB against 67.7 dB from the loop bench,
       and changes sign between VCM 0.63 and 0.80 V over the corners. At
       the −40 C corners, 0.59 to 0.61 V, the held DC point reads 1.9 to
       20.0 dB lower than the follower's, except at fs, −40 C, 0.61 V, where
       it reads 3.0 dB higher (CMRR report).
   * - N1. The kit's white noise in weak inversion is about twice the shot
       noise that R8 took
     - An 80/1 nfet at 0.4 uA (16 fingers of 5/1, tt, 27 C) has a white
       drain-current noise of 1.32 × 4kT gm in a single-device ngspice run,
       where 2qID gives about 0.7 × 4kT gm. A 5/0.5 pfet of the top mirror
       reads 0.50 × 4kT gm. R8's white floor of 4.8 uVrms is therefore low
       by about 1.4 times for the N pair.
     - low
     - No fix is needed, because flicker is 74 to 97 % of each device's part
       over the band. The noise prediction takes each device's white part
       from the gm/ID tables' own densities, so it carries the kit's value.
     - ``tests/test_noise.py`` holds the prediction's white part and its
       flicker at 100 Hz within 20 % of a second ngspice run for one nfet and
       one pfet of the block, and prints the kit's 4kTγ/gm.
   * - C1. The common-mode gain has a third term, the summing stage's own
     - At tt, 27 C and VCM 0.70 V, where Vos_sys crosses zero, Vos_sys ·
       d ln(Gm)/dVCM gave about 130 dB against the bench's 117.6 dB. With
       OUT shifted in the DC path to null the offset, a common-mode gain of
       1.7e-6 at 0.7 V and 1.9e-6 at 0.9 V was left, nearly the same at
       1 kHz as at 10 kHz, in a trial deck at tt, 27 C. The summing stage's
       offset current moves with VCM while OUT stays put, because the pair
       and switch halves' gds on the fold nodes set how each output branch
       departs from its diode branch.
     - moderate
     - The CMRR prediction carries a fold term, the change of that offset
       current with VCM at a fixed OUT over Gm, beside the offset and tail
       terms. It sets the CMRR near the zero crossing of Vos_sys at about
       110 to 120 dB, far above the row.
     - ``make prediction-test`` holds the predicted CMRR at tt, 27 C within
       6 dB at all 13 VCM points, at most 4.3 dB apart. At the other corners
       11 points lie further apart, each where the bench reads at least
       109.8 dB (CMRR report).
   * - C2. Gm also moves with OUT, and the bench's slope moved OUT with VCM
     - At tt, 27 C and VCM 0.9 V, d ln(Gm)/dVCM read 0.064 per volt with OUT
       following VCM, 0.075 with OUT held, and −0.011 per volt of OUT alone,
       in a trial deck. At 10 kHz the common mode moves the inputs and not
       OUT, so the held slope is the one in the common-mode gain. The U2
       figures were taken with OUT following.
     - moderate
     - The cmrr bench steps its level shift with VCM when it takes ``gm_lo``
       and ``gm_hi``, so OUT stays where the follower puts it.
     - The bench gives 0.075 per volt at tt, 27 C and VCM 0.9 V against
       0.077 predicted (CMRR report, predictions report).
   * - C3. Ms's own Cgd sets the tail admittance at 10 kHz, not A
     - The tail bench at tt, 27 C read 4.02e-9 S into the drain of Ms at
       10 kHz, against 1.72e-9 S from (1/ro + j2πf Cdb)/(1 + T). The drain
       feeds the gate node through Cgd, and above the gate pole that gives
       gm Cgd/C(gate), whose ratio to T is j2πf Cgd/(βk) whatever A is. A
       collapse of A therefore moves the common-mode current into the drains
       by only 6.9 dB at 10 kHz, while the loop gain there falls 15.9 dB.
     - moderate
     - The prediction carries the feedthrough in the drain admittance and
       in the common-mode current into the drains, with the pair's Cgd,
       which the loop also takes out. The min-L patch is planted against the
       prediction test on the N loop's gain at 10 kHz (``min_l_loop_10k``).
     - ``make prediction-test`` at tt, 27 C: ``ycm_n`` 0.5 dB, ``yof_n``
       0.3 dB and ``gain_10k_n`` 0.4 dB from the prediction. Under the
       patch they lie 6.9, 7.1 and −15.9 dB from it (CMRR report).
   * - C4. Under mismatch only the currents into OUT reach the common-mode
       gain
     - T1's equation sums the pair's threshold steps into the offset that
       multiplies the slope of Gm. A threshold step is a voltage at the
       input, the same at every VCM, so it drops out of the common-mode gain.
       The mirrors, the switch halves and the tails put a current into OUT,
       which Gm refers to the input and which moves with Gm.
     - moderate
     - The mismatch prediction keeps both: the current terms alone set the
       least CMRR, and all terms set the worst offset.
     - At tt, 27 C and VCM 0.9 V: worst of 40 offsets 7.56 mV predicted
       against 6.28 mV, sigma 3.08 mV against 2.69 mV, least CMRR 64.8 dB
       against 68.1 dB (CMRR report).
   * - C5. A deep-N-well N pair gains CMRR above 0.8 V and loses it at 0.6 V
       and in the N loop's margin
     - The study puts the N pair and its switch in their own P-well over deep
       N-well with the body on TAIL and the kit's P-well to deep-N-well
       junction on TAIL (363 fF at tt, 27 C, 0.9 V), on the schematics. At
       0.9 V the CMRR rises 5 to 17 dB and the least of 40 samples from
       68.1 to 80.7 dB, but at 0.6 V it falls by up to 15.3 dB (fs, 85 C),
       and the N loop's least margin over 0.6, 0.9 and 1.2 V falls from
       59.3 to 45.8 deg against the 45 deg row, because the tail pole falls
       from 5.9 to 3.8 MHz (tt, 27 C, predicted). The kit's junction model
       carries a series resistance of 0.9 nOhm that failed the operating
       point at tt, 85 C, so the study uses the kit's card without it.
     - moderate
     - None. The drawn design keeps the N pair's body on VSS and meets both
       rows on the schematic. The study stays a study, and the cells are not
       changed. The prediction misses the study's least of 40 samples
       (96.3 dB against 80.7 dB), which stands as a listed miss in
       ``signoff/pending``.
     - ``make cmrr-report`` (``make dnw-study``) on the study's own
       configuration ``signoff/study_dnw.toml``, 15 corners at 0.6, 0.9 and
       1.2 V and 40 samples at tt, 27 C, 0.9 V (CMRR report).
   * - H1. The N pair's cold exit left the N switch no room
     - Found while the input pairs were sized by hand. At fs, −40 C a 40/1
       nfet at 0.4 uA with 0.1 V across Ms exits at VCM 0.669 V, against the
       plan's figure of about 0.6 V and the N switch's limit of 0.67 V.
     - serious
     - The N pair and its switch halves are widened to 80/1, which exits at
       0.647 V with gm up 3 %. The source capacitance of the N tail grows by
       about 65 fF.
     - Single-device operating points in the hand sizing report (runs named
       there). Rerun with one instance per finger (``make hand-sizing``), the
       40/1 nfet exits at 0.671 V and the 80/1 nfet at 0.649 V at fs, −40 C.
       The printed exit bands are not built yet, pending as
       ``haytail:exit_band``.
   * - H3. Devices drawn with the kit's nf do not hold their ratios
     - Found while the N tail was built. At sf, −40 C an nfet of W 20 um
       and nf 4 carries 4.38 times the current of one 5 um finger at the
       same bias, and a pfet 3.52 times. With the loop's ratios drawn that
       way the tail settled 6 % low at sf, −40 C and 7 % high at fs, −40 C.
     - serious
     - Every cell draws one instance per 5 um finger, as the gm/ID tables
       are swept. The tail now holds Itail/Iref within 0.6 % of 2 at every
       corner.
     - The tail bench at every corner (N and P tail reports).
   * - H2. The P pair exits below the planned P handover at sf, −40 C
     - Found in the same runs. At sf, −40 C the P pair exits at VCM 0.695 V,
       below the P switch's planned half-current point of 0.70 V, so the P
       loop would clip before its switch takes over.
     - serious
     - The P switch's half-current point moves to about 0.68 V, set by its
       replica in ``ht_bias``. If the two handovers then overlap by less than
       30 mV, the N pair is widened again (160/1 exits at 0.626 V).
     - Rerun with one instance per finger (``make hand-sizing``), the P pair
       exits at 0.699 V at sf, −40 C, and 160/1 nfets at 0.628 V at fs,
       −40 C. Not built yet, pending as ``haytail:cells:ht_bias`` and
       ``haytail:exit_band``.
   * - L1. The pair cells' drains were not symmetric after extraction
     - Found by extracting the drawn pair cells. Every channel ordered its
       met2 tracks DP, DN, TAIL, so DN lay beside the tail and DP one track
       away, and the DP strap alone sat beside the array. Extracted,
       ``ht_pair_n`` had C(DN, TAIL) = 28.9 fF against C(DP, TAIL) = 14.1 fF
       and ``ht_pair_p`` 64.0 fF against 33.9 fF. Alone, with an ideal tail
       current and ideal drain loads (``benches/pair_cm.sp`` on those
       extracted cells, ``signoff sim`` at tt_27), the cells turned common
       mode into differential current at 83.6 dB (N, VCM 0.9 V) and 75.3 dB
       (P, VCM 0.5 V) at 10 kHz, so either pair used up the whole 80 dB cmrr
       row by itself.
     - serious
     - Budget: each pair cell alone takes at most a tenth of the 80 dB cmrr
       row in amplitude, so it holds at least 100 dB from Gm to its common
       mode to differential transconductance at 10 kHz, at every corner on
       its extracted netlist. The channel tracks are ordered DP, TAIL, DN and
       the gate tracks INP, SW, INN, which read the same from either end.
       Both dummy columns carry four met3 straps (SW, INP, TAIL, DP on the
       left and DN, TAIL, INN, SW on the right), so that DP and DN both take
       the inner place beside the array.
     - The project rows ``pair_n_cm`` and ``pair_p_cm`` on ``benches/pair_cm.sp``
       hold at least 159.4 dB and 158.5 dB over the 15 corners in
       ``signoff run``, and the ``drain_lengthened`` fault, which runs the DP
       columns of the mirrored rows across the tail track, fails
       ``pair_p_cm`` at 96.6 dB. The report "Symmetry of the input-pair
       cells" gives the capacitances, every corner and a hand check.
   * - V5. The CI budget is spent before the block is drawn
     - ``.ci/run`` took 51 min 0 s on 2 cores on 8ce3148, in a clean clone
       with an empty HOME (``taskset -c 0,1``): 1406 s in the specification
       check and 1170 s in the faults. The plan put the cost in loading the
       kit's models, 2.4 s a run, but under signoff's own ngspice settings a
       run loads them in 0.85 s (cmrr bench at tt_27). The cost is the
       operating point: a Newton solve from the kit's starting junction
       voltages does not converge on the whole block, so every solve goes
       through dynamic gmin stepping, about 1,000 iterations and 0.5 s, and
       every AC analysis solves it again. The cmrr bench made 5 solves a run
       and 18 at VCM 0.6 V, loop 29 and tailloop 57 a corner, and the
       minimum-L fault repeats the cmrr row's 195 runs one at a time. The
       sizing took 185 s, 141 s of it building 12 interpolants at each of
       33,680 table lookups, and ran in ``make test`` and in two faults.
     - serious
     - The rows' cmrr runs make only the two AC analyses that ``cmrr_db``
       needs and take the DC figures from the first one's operating point;
       the slope of Gm and the points around 0.6 V come with ``study = 1``,
       which only the CMRR report and the deep-N-well study set. loop and
       tailloop print the row's own VCM among the 13 from the row's runs.
       Every run uses KLU. One interpolant holds every quantity of a curve
       (185 s to 19 s, the same ``build/design.json``). The prediction test
       reads runs with the same inputs by content key, which the faults that
       change only Python and the clean copies take from the runs of
       ``make test``, and runs its benches side by side. A ``.nodeset`` of
       the 15 block nets at the solution cut a solve to 30 iterations, but
       the same nodesets at another corner or VCM, or 5 mV off, fell back to
       gmin stepping, so no deck carries them.
     - ``.ci/run`` on a clean clone of 97f7458: 27 min 34 s on 2 cores and
       14 min 10 s on 8, with the same 849 tests, rows, points, samples and
       faults (README, section "CI time"). The stepped points equal separate
       runs at tt_27 (``tests/test_stepped.py``). The drawn block is not
       measured yet: its layout checks and every run on extracted netlists
       are projected in the README.

``ht_pair_n`` and ``ht_pair_p`` are drawn and pass DRC, LVS and extraction in
``signoff run``, and each holds its own common-mode row (L1). Both tail loops,
the summing stage with its floating IB and the bias cell are sized and
netlisted, and the whole block ``haytail_ota`` runs on their schematics (R1,
R2, R7, S1, S3, H3, T1 to T5 and B1 to B3 above). None of them is drawn yet,
and the tests and runs in the last column that name a pending key have not
been run. Each of them stands in ``signoff/pending`` under the key given.

Changes to the architecture
---------------------------

When later work changes the architecture, give the change the same review
before you build it: readers who had no part in it get the requirements and
the changed plan, work concrete cases through it at the worst corner, and
report only faults they can show. Add their findings to the table above.
