Sign-off
========

The block is signed off by the project's ``signoff`` tool against a locked
copy of the specification table. Items not built or not met stand in
``signoff/pending``, and planted faults must fail their rows or tests.

Configuration
-------------

``signoff/haytail_ota.limits.toml`` is an equal copy of the locked
specification table, and ``signoff/haytail_ota.toml`` includes it and lists
every cell of the plan. A cell that is not drawn yet has ``layout = ""``,
which signoff only notes, so its row in ``signoff/pending`` is a project row
under ``haytail:cells``.

Refresh the copy of the lock with ``rsync -rl --exclude pending`` from the
shared lock folder and check it with ``signoff lock``.

The configuration's ``[spice]`` options select ngspice's KLU solver for every
run. On the tailloop bench at tt_27 it took 23 % less time than SPARSE with
every printed figure the same, and it moved the cmrr bench's ``cmrr_db`` by at
most 1.2e-4 dB at tt_27 and fs_m40 (single ngspice runs of each deck with and
without the option).

Rows on a block not drawn
-------------------------

Every row on ``haytail_ota`` holds the block, which is not drawn, so signoff
judges each on the schematic, and each stands pending for the layout alone.
The project's own rows ``share_06``, ``gm_spread`` and ``tail_loop_pm_half``
hold ``ht_bias`` likewise. Their limits and benches are given in the benches
guide (section "Project rows on the benches").

Rules for the parts not built yet
---------------------------------

The parts not built yet must keep these rules, from the design review (rows
S1, S2, T4 and U1 to U4):

- The loop and tailloop benches run at every VCM point of the cmrr row, not
  only at 0.9 V, as the project's own gating rows (built: ``dc_gain_vcm``,
  ``ugb_vcm``, ``phase_margin_vcm`` and ``tail_loop_pm_vcm``). The points are
  stepped inside the run that the locked rows make at 0.9 V, because a run
  spends about 2.4 s loading the kit's models.
- One floating IB feeds both diode branches of the summing stage, so that no
  difference of two separate IBs flows into OUT (built).
- Both switch gates sit on one node, which follows the N pair's exit, so
  there is one handover and it lies below VCM 0.6 V (built). A second, lower
  node for the P switch, or a wider P switch, leaves the N pair's own slope
  of Gm uncancelled at 0.6 V cold and is not built (U1).
- The CMRR equation carries the term Vos_sys · d ln(Gm)/dVCM, held to at most
  5e-5 at every VCM of the cmrr row (U2). The cmrr bench prints both factors,
  and the CMRR prediction carries the term with Vos_sys from the DC gain at
  the follower's DC point (built, U4).
- The cmrr rows are run at the follower's DC point (OUT = VCM), held by a
  path that closes the loop at DC only, and the CMRR with OUT held at 0.9 V
  is printed at 0.59 to 0.61 V (built, U4). The CMRR of 40 samples at VCM
  0.6 V at tt_27 and fs_m40 is printed beside the mismatch row, which no row
  of the specification judges (built, U3). The datasheet must carry it too.

Faults
------

Each planted fault is a patch under ``tests/faults/`` and a ``[[fault]]``
entry that must fail a row or a test.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Patch
     - Change
     - Must fail
   * - ``drain_lengthened.patch``
     - runs the DP columns of the mirrored rows across the tail track
     - ``pair_p_cm`` (layout guide)
   * - ``rof_factor.patch``
     - drops the (1 + beta k A) factor
     - the prediction test
   * - ``min_l_tail.patch``
     - draws the N loop's current amplifier at the kit's minimum L
     - the prediction test, and the cmrr and cmrr_mismatch rows
       (``min_l_cmrr``, ``min_l_cmrr_mismatch``)
   * - ``noise_fingers.patch``
     - scales each device's noise density by its finger count instead of
       its square root
     - the noise prediction (``make noise-prediction-test``)

signoff judges ``min_l_cmrr`` and ``min_l_cmrr_mismatch`` only once the
block is drawn, because until then both rows fail without the fault. On the
schematics neither row fails under the patch, because at 10 kHz the tail
admittance is mostly the source capacitance (design review, row R6), so both
stand in ``signoff/pending`` with their figures (report "CMRR of the whole
OTA"). A third entry of the same patch, ``min_l_loop_10k``, fails the
prediction test on the N loop's gain at 10 kHz, which the CMRR's tail term
divides by.

Crossings
---------

``signoff/crossings.toml`` includes the signed-off configuration and adds
eight corners, ss_m40, fs_m40, ff_85 and sf_85 each with the MIM capacitors
at their low and at their high corner. ``make crossings`` runs it with
``signoff sim`` and ``--corner`` only, outside CI, because a ``signoff run``
of it would run every row and fault at all 23 corners. It runs the op, loop,
cmrr and tailloop benches at the crossings and at the same four corners with
nominal capacitors, and makes the report "Crossings of the corners".

Deep-N-well study
-----------------

``signoff/study_dnw.toml`` is the deep-N-well study's own configuration,
which ``make dnw-study`` runs with ``signoff sim`` on study netlists that
``python -m haytail.dnw`` writes into ``build/study_dnw/cells``. It is never
signed off. ``make dnw-study`` reads the drawn design's row from the last
``make cmrr-report``, which also runs the study.
