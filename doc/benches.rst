Benches
=======

Each bench is an ngspice deck under ``benches/`` that ``signoff sim`` runs at
a corner, on the whole block or on some of its cells. ``make sim`` runs every
bench at tt_27.

Running the benches
-------------------

``make sim`` runs the tail, op, loop, tailloop, tailloop_cells, cmrr, psrr,
noise, step and handover benches at tt_27 on the schematics, and pair_cm at
tt_27 on the extracted pair cells.

The op, loop, tailloop, psrr, noise and step benches run the whole block as a
unity-gain follower (OUT on INN) with 1 pF on OUT, and feed IBIAS from the
same VDD source whose current they measure.

The tail, tailloop_cells and handover benches run on the tail, fold and bias
cells with ideal references: Iref, both IB copies' reference diodes, the
floating IB's replica current (0.2 uA) and the cascode gates (0.55 and
0.75 V, as the sizing takes them), with the switch-gate node from
``ht_bias`` on its own 0.2 uA reference.

What each bench prints
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - Prints
   * - ``benches/op.sp`` (op)
     - The supply current ``idd`` in uA, each tail, each Iref, the floating
       IB and both IB copies, the floating IB's headroom, both cascode gates,
       the switch-gate node, the top and bottom mirrors' drain margins, and
       ``ib_ratio`` (the floating IB over each loop's copy, N first). After a
       VDD ramp from 0 to 1.8 V in 10 us it prints each current's last
       crossing of its 1 % band (``t_start``, the latest, in us) and its
       distance from the operating point at 100 us (``start_dev``, the
       worst).
   * - ``benches/loop.sp`` (loop)
     - The follower's loop broken between OUT and INN by two injections:
       ``gain_db`` at 1 Hz, ``ugb`` in kHz, ``pm`` and the phase at 1 Hz.
       Then ``vcm_point``, ``gain_db_vcm``, ``ugb_vcm`` and ``pm_vcm`` at
       each of the 13 VCM points of the cmrr row, stepped in the same run.
   * - ``benches/tailloop.sp`` (tailloop)
     - Each tail loop broken at the gate of its Ms. The gate is driven
       through a source in series with 1 F, and in a second run the
       amplifier's input node is held by 1 F, which leaves the gate's own
       load, so the loop gain is the ratio of the two source currents less
       one. It prints ``pm`` once for each loop (N first), the crossover,
       the gain at 1 Hz and 10 kHz and the loop phase at 1 Hz (180 deg for a
       negative loop), then ``vcm_point`` and ``pm_vcm`` of each loop (N
       first) at each of the 13 VCM points of the cmrr row, stepped in the
       same run.
   * - ``benches/tail.sp`` (tail)
     - Both pairs, both loops and the summing stage, each pair on its own
       inputs. It prints Itail, Itail/Iref and A of each loop, the floating
       IB's headroom, Rof and the flatness against VCM at 1 Hz, and each
       tail over VCM with the other pair off and its switch carrying that
       pair's tail, with its compliance edge (N below 0.9 V, P above 0.5 V).
       It prints the start-up of both loops, and at 10 kHz the common-mode
       current into each pair's drains per volt of VCM (``ycm``, S) and the
       admittance into the drain of Ms with the loop closed (``yof``, S). N
       figures come first, with suffixes ``_n`` and ``_p``.
   * - ``benches/tailloop_cells.sp`` (tailloop_cells)
     - Both pairs on one VCM (0.9 V unless a row sets ``vcm``) with both
       switch gates on the replica's node. With ``half=1`` it first finds the
       handover's centre by a VCM ramp with 1 mV of differential input and
       prints it as ``vcm_half``. Each loop is broken in turn at its tail
       node by two injections, with the same figures as tailloop, and then
       at the gate of Ms as tailloop breaks it (``gate_pm_n``,
       ``gate_pm_p`` and their crossovers and gains at 1 Hz).
   * - ``benches/handover.sp`` (handover)
     - Both pairs, both loops and the summing stage with both switch gates
       on the replica's node, VCM ramped from 0.2 to 1.3 V at 0.1 V/ms. It
       prints the gate node ``vsw``, each tail's worst deviation from its
       0.9 V value from 0.3 to 1.3 V (``dev_n``, ``dev_p``), each pair's Gm
       for 1 mV of input less the zero-input drain difference, ``gm_spread``
       within 0.6 to 1.2 V, ``vcm_half``, ``share_06``, ``dfdv_06`` and the
       allowed abs(Vos_n − Vos_p) = 5e-5 / dfdv_06 (``vos_allowed``). With
       both switches off it prints each pair's exit, where its tail leaves
       1 % of its value at 0.9 V (N) or 0.5 V (P) (``n_exit``, ``p_exit``).
   * - ``benches/cmrr.sp`` (cmrr)
     - Both inputs driven through equal networks (1 F from an AC source,
       1 GH from the DC level, INP from VCM and INN from OUT), so the
       follower is closed at DC only and each mismatch sample keeps its
       offset. It prints ``cmrr_db`` = 20 log(Adm/Acm) at 10 kHz into 1 pF,
       ``vos_sys`` = V(INN) − V(INP) in uV, ``gm_n`` and ``gm_p`` of each
       pair's INP half in uS, and ``study``. The rows' runs make only the
       two AC analyses that ``cmrr_db`` needs, because each analysis solves
       the operating point again and that solve is most of a run's time;
       the DC figures come from the first analysis's operating point. With
       ``study = 1`` (``signoff sim ... --at study=1``, which
       ``make cmrr-report`` and ``make dnw-study`` pass) it adds the block's
       Gm with OUT shorted ``vcm_step`` below and above VCM with OUT held
       where the follower puts it (``gm_lo``, ``gm_hi``), and ``dlngm`` =
       d ln(Gm)/dVCM from the post script ``benches/cmrr_post.py``; at VCM
       0.6 V it also adds the CMRR 10 mV below and above (``cmrr_lo_db``,
       ``cmrr_hi_db``) and at all three points with OUT held at 0.9 V
       (``cmrr_hold_lo_db``, ``cmrr_hold_db``, ``cmrr_hold_hi_db``, with
       ``vos_hold*`` and ``vout_hold*``). The post script adds nothing to a
       run with ``study = 0`` and fails on a study run without its inputs.
   * - ``benches/psrr.sp`` (psrr)
     - The follower's gain from VCM over its gain from VDD, then from VSS, at
       1 kHz: ``psrr_db`` printed once for each supply, VDD first.
   * - ``benches/noise.sp`` (noise)
     - The follower's output noise referred to VCM: ``vn_rms`` from 1 Hz to
       10 kHz in uVrms, ``vn_1hz`` and ``vn_1khz`` in nV/rtHz, ``nef`` from
       ``vn_rms``, ``idd`` (uA, IBIAS included) and the 10 kHz band. The
       spectrum goes to ``noise_spectrum.txt`` and each device's part to
       ``noise_parts.raw`` in the run's folder.
   * - ``benches/step.sp`` (step)
     - INP stepped by 100 mV and back, then driven to VDD and back and to VSS
       and back. It prints ``rail_gap`` (mV) from each rail, VDD first,
       ``slew_rise`` and ``slew_fall`` (V/us) from 20 to 80 % of OUT's
       swing, ``settle_up`` and ``settle_down`` (us) to 0.1 % of the step,
       ``recover_top`` and ``recover_bottom`` (us) to 1 mV of the level
       before each rail, and ``end_error`` (uV), OUT's distance from INP at
       the end.
   * - ``benches/pair_cm.sp`` (pair_cm)
     - Each pair cell alone with an ideal tail current and ideal drain
       sources, N at VCM 0.9 V and P at 0.5 V: Gm of one half, the common
       mode to differential transconductance and their ratio in dB at
       10 kHz (``cmrr_n_db``, ``cmrr_p_db``).

Project rows on the benches
---------------------------

Besides the rows of the specification, the project holds rows of its own on
the benches. How signoff judges them while the block is not drawn is given in
the sign-off guide.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Row
     - Bench
     - Holds
   * - ``dc_gain_vcm``, ``ugb_vcm``, ``phase_margin_vcm``
     - loop
     - at every VCM point of the cmrr row
   * - ``tail_loop_pm_vcm``
     - tailloop
     - at every VCM point of the cmrr row
   * - ``tail_loop_pm_half``
     - tailloop_cells
     - at least 45 deg at the handover's centre
   * - ``share_06``
     - handover
     - at most 0.05
   * - ``gm_spread``
     - handover
     - at most 1.25
   * - ``no_latch``
     - step
     - ``end_error`` at most 1 mV
   * - ``pair_n_cm``, ``pair_p_cm``
     - pair_cm
     - each pair cell's symmetry (layout guide, section "Symmetry after
       extraction")

tailloop_cells finds the handover's centre from the pairs' drain currents,
which the whole block does not bring out, so the project's row
``tail_loop_pm_half`` stays on it. On tailloop_cells at the handover's
centre, the gate-node break gives both margins within 0.04 deg and both
gains at 1 Hz within 0.01 dB of the tail-node break at all 15 corners.

Notes on the benches
--------------------

The op bench reads currents from device probes of the tail, fold and bias
cells, and the cmrr bench reads ``gm_n`` and ``gm_p`` from the pair cells'
devices, which only the schematics carry. Once the block is drawn, both
benches need another way to read them, because a probe that finds no device
voids the run and with it the row.

The cmrr bench solves its operating points with reltol 1e-6, because the
offset is tens of microvolts. At the default tolerances a solve started from
node voltages near the answer stopped 19 uV from the output of a full solve,
in a trial at tt_27.

The handover bench ramps VCM instead of sweeping it, because a DC sweep needs
gmin stepping at every point in the simulator's HSPICE mode, about 0.5 s a
point here. The ramp takes 10 ms a volt against loops that settle in about a
microsecond, and at fs, −40 C and VCM 0.9 V it gave the N tail within 1e-6
of the DC operating point.

Reports from the benches
------------------------

These reports hold the bench results:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Report
     - Contents
   * - "The whole OTA at every corner"
     - The whole block at every corner: supply current item by item, tails,
       floating IB, start-up, follower gain, UGB and margin, both tail loops
       over VCM, supply rejection, input noise with each device's part and
       the spectrum, and the follower's step and rails, with the predictions.
   * - "N tail loop at every corner", "P tail loop at every corner"
     - Each tail loop measured at every corner, the floating IB's headroom
       and the tails' spread under mismatch.
   * - "Exit band and handover"
     - The handover at every corner: exits, gate node, share and slope at
       0.6 V, Gm spread, tail flatness and both loops' margins at the
       handover, with the predictions and the attempts on the share.
   * - "CMRR of the whole OTA"
     - CMRR against VCM at every corner on the schematics, the cold corners
       at 0.59 to 0.61 V at both DC points, Vos_sys and d ln(Gm)/dVCM, each
       pair's gm, 40 samples at 0.9 and 0.6 V, the prediction against all of
       them, the min-L fault's figures, a hand check, and the deep-N-well
       study beside the drawn design.

``make follower-report`` runs the psrr, noise and step benches at the 15
corners on the schematics, and makes the tables and noise plot of the
whole-OTA report, beside the noise prediction.

``make cmrr-report`` makes the report "CMRR of the whole OTA" and its plot.
It runs the cmrr row on the schematics, 40 samples at VCM 0.6 V at tt_27 and
fs_m40, the row and the N loop at 10 kHz on a copy of the sources with the
min-L fault planted, and the deep-N-well study.
