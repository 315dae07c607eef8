Predictions
===========

After the cells are sized, the whole block and its CMRR are predicted at
every corner from the same tables. ``make prediction-test`` holds the
predictions against ngspice at tt_27.

Whole block
-----------

The whole block is predicted last (``sizing/ota.toml``,
``haytail.design.ota``) as the loop and op benches run it, a unity-gain
follower at VCM 0.9 V with 1 pF on OUT. Only the N pair conducts there, so Gm
is one N half's gm and the DC gain is Gm times the two output cascodes'
resistances in parallel.

The mirrors' drains are taken 150 mV from their rails at 27 C, where the
cascode gates from ``ht_bias`` hold them, and the margin is scaled with
absolute temperature. The tables step VDS by 0.1 V at that knee, so the
output devices' gds is fitted through three swept points as a + b
exp(−VDS/τ) instead of being blended.

The UGB is Gm over the load plus the capacitance at OUT, which in the
follower includes the input devices' gates on INN. The phase margin is 90 deg
less the lag at the UGB of the pole at DNN and of the doublet that the DP
half's path through the top mirror (DPN and SENSEN) makes. The N loop senses
that half, and its loop gain near the UGB shrinks the doublet. The supply
current is the sum of the bias cell's items at their nominal ratios.

CMRR
----

The CMRR is predicted last (``haytail.design.cmrr``), at every corner and
every VCM of the cmrr row with OUT at VCM, as the cmrr bench runs it. The
common-mode gain, referred to the input, has three terms.

The offset term is −Vos_sys · d ln(Gm)/dVCM. Vos_sys is the current that the
summing stage sinks from OUT, over Gm. Each output branch passes exactly its
diode branch's current where its drain sits at the mirror's gate (SENSEN or
SENSEP), and away from there the integral of its own conductance, so OUT
balances between the two gates and Vos_sys falls with VCM as 1/A0. The slope
of Gm comes from the split of each side's current between its pair half and
its switch half, each tail's movement with its node by 1/(Rof Itail), and
the body effect as d ln(1 + gmb/gm)/dVSB. All three come from small-signal
terms at one operating point, because finite differences of the tables'
linear blend between their VSB and VDS points are noisier than the slope.

The fold term is the change of the summing stage's offset current with VCM
while OUT stays put, through the pair and switch halves' gds on the fold
nodes.

The tail term is the common-mode current into each pair's drains at 10 kHz,

   (follow · (1/ro + j2πf Cs + the feedthrough of Ms's drain through its Cgd
   into the gate node) + j2πf · Cgd of the halves) / (1 + T),

times abs(1 − H) of the mirror that takes the diode half to OUT, over 2 Gm.

The CMRR is −20 log(abs(offset term + fold term) + tail term).

The mismatch row is predicted at its VCM from the kit's mismatch model. The
mirrors, the switch halves and the tails put a current into OUT that moves
with Gm, while the pair halves' threshold steps are a voltage at the input
that adds to the offset and not to the common-mode gain. The worst of 40 is
the expected largest magnitude of 40 normal draws, 2.43 sigma.

The report "Predictions of the summing stage and the tail loops" gives the
summing stage's mirrors, both tails' predicted figures, the whole block's
gain, UGB, follower margin and supply current at every corner, and its CMRR
with the three terms at every corner and VCM of the row and under mismatch.
``make size`` writes it with ``build/design.json``.

Prediction test
---------------

``make prediction-test`` runs the tail, tailloop, handover, loop, op, noise
and cmrr benches at tt_27 and holds each prediction against them within the
tolerance below.

Each call runs ``signoff sim`` into a folder of its own under
``build/signoff/check``, so two calls side by side never share one, and a
time-out ends the whole process group, ngspice included, and removes the
folder. Before it simulates a bench it looks for a run made earlier from the
same inputs, in the specification check's runs (``build/signoff/haytail_ota``)
and in earlier calls' folders, and reads that run instead. The inputs are
matched by a content key (``haytail.runs``): a digest of the deck, the
netlists of the cells that it reaches, the corner's process, supply,
temperature and resistor and capacitor corners, the row's parameters, the
mismatch switch and seed and the configuration's ``[spice]`` options, taken
from the run folder's ``run.sp`` and ``cells.spice`` on one side and from the
bench's deck, ``cells/`` and the specification on the other. Comments,
spacing and letter case do not count. A run whose inputs differ, or whose
folder cannot be read, is passed over and the bench simulated again; a
matching run whose log holds an ngspice error, a value that is not a number
or no figure that the test needs fails the test. In CI the fault copies of
``rof_factor`` and ``noise_fingers``, which change only Python, and the clean
copies that signoff runs each fault's command on, read the runs that the
prediction test of ``make test`` made, since signoff copies the build into
each fault's copy without its own run folders.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Part
     - Figure
     - Tolerance
   * - Both loops
     - Rof and the tail's flatness against VCM
     - 6 dB
   * - Both loops
     - at 10 kHz, the common-mode current into the pair's drains (``ycm``),
       the admittance into the drain of Ms (``yof``) and the loop gain
       (``gain_10k``)
     - 6 dB
   * - Both loops
     - A
     - 3 dB
   * - Both loops
     - Itail/Iref
     - 5 % of 2
   * - Both loops
     - loop margin
     - 10 deg
   * - Both loops
     - loop phase at 1 Hz
     - 10 deg of 180
   * - Handover
     - gate node
     - 10 mV
   * - Handover
     - each exit
     - 30 mV
   * - Handover
     - handover's centre
     - 15 mV
   * - Handover
     - share and df/dVCM at 0.6 V
     - 25 %
   * - Whole block at VCM 0.9 V
     - gain
     - 3 dB
   * - Whole block at VCM 0.9 V
     - UGB
     - 25 %
   * - Whole block at VCM 0.9 V
     - follower's phase margin
     - 10 deg
   * - Whole block at VCM 0.9 V
     - supply current
     - 10 %
   * - Whole block at VCM 0.9 V
     - input noise from 1 Hz to 10 kHz
     - 2 dB
   * - Whole block
     - CMRR at every VCM of the cmrr row
     - 6 dB

The P tail's flatness is a listed miss (report "P tail loop at every
corner"). The check takes its figures from what ``signoff sim`` prints and
leaves, fails on a figure that is missing or cannot be read and on any exit
other than 0 and 1, and leaves each row's verdict to signoff.

``make noise-prediction-test`` holds the input-noise prediction alone
against the noise bench at tt_27. The faults that must fail either test are
listed in the sign-off guide (section "Faults").
