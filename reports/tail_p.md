# P tail loop at every corner

The P tail loop holds the P pair's tail current by the same shunt-series feedback as the N loop, drawn in the other polarity from the same template and sized by the same code. Ms is a pfet from VDD (4 fingers of 5/2). The P pair's DP half flows into the diode-side device of the bottom mirror in `ht_fold`, which carries Itail/2 + IB. A cascoded 1:1 nfet copy of that device draws the sensed current, a cascoded pfet copy of the fold's IB puts IB back, and the difference leaves the current amplifier's pfet input diode. The diode's partner is a 1:4 copy that pulls the gate of Ms up against an nfet carrying Iref/4, which is the loop's one inversion. One 100 fF cap_mim_m3_1 sits between the gate of Ms and VDD. The sizes are the sizing loop's (`make size`, `reports/predictions.md`).

## Results

You get these figures from the two benches on the schematics, at every corner of the specification table:

```
signoff sim signoff/haytail_ota.toml tail --schematic
signoff sim signoff/haytail_ota.toml tailloop --schematic
```

The runs were made with ngspice 45 on the sources of the commit that added this report. The tail bench holds the P pair's inputs at 0.5 V with its switch gate at 1.8 V (off), and the N pair's inputs at 0.9 V, so both loops are closed. The tailloop bench holds both pairs at VCM 0.9 V with both switch gates on one node at 0.5 V, where the P switch carries the P tail and the P pair is off. Iref and IB are 0.4 uA from ideal sources and the cascode gates sit at 0.55 V (P) and 0.75 V (N). Since the handover was built, the tailloop bench takes both switch gates from the replica in `ht_bias` (0.34 to 0.53 V over the corners); at VCM 0.9 V the margins are then 58.7 to 62.5 deg (N) and 53.2 to 60.0 deg (P), in the runs of the exit band report.

| corner | Itail (uA) | Itail/Iref | A | Rof (GOhm) | dItail/Itail per V of VCM (1/kV) | highest VCM (V) | start-up (us) | loop crossover (MHz) | margin (deg) | T at 10 kHz (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.817 | 2.0416 | 1284 | 4.736 | 0.037 | 1.021 | 1.88 | 1.04 | 58.9 | 38.9 |
| tt_m40 | 0.807 | 2.0176 | 1320 | 3.423 | 0.125 | 0.865 | 2.13 | 1.21 | 55.0 | 39.9 |
| tt_85 | 0.822 | 2.0552 | 1264 | 5.496 | 0.002 | 1.136 | 1.68 | 0.94 | 60.2 | 38.2 |
| ss_27 | 0.815 | 2.0372 | 1285 | 4.645 | 0.045 | 1.003 | 1.91 | 1.03 | 58.7 | 38.9 |
| ss_m40 | 0.805 | 2.0122 | 1320 | 3.285 | 0.139 | 0.856 | 2.16 | 1.20 | 54.8 | 39.8 |
| ss_85 | 0.821 | 2.0516 | 1266 | 5.421 | 0.006 | 1.122 | 1.71 | 0.93 | 60.0 | 38.2 |
| ff_27 | 0.818 | 2.0453 | 1282 | 4.825 | 2.256 | 1.026 | 1.85 | 1.04 | 59.2 | 38.9 |
| ff_m40 | 0.808 | 2.0206 | 1318 | 3.557 | 6.343 | 0.882 | 2.09 | 1.22 | 55.2 | 39.9 |
| ff_85 | 0.823 | 2.0586 | 1263 | 5.570 | 0.731 | 1.144 | 1.66 | 0.94 | 60.4 | 38.2 |
| sf_27 | 0.816 | 2.0398 | 1284 | 4.379 | 0.053 | 0.974 | 1.96 | 1.04 | 58.7 | 38.9 |
| sf_m40 | 0.806 | 2.0151 | 1316 | 2.926 | 0.173 | 0.823 | 2.23 | 1.21 | 54.8 | 39.9 |
| sf_85 | 0.821 | 2.0536 | 1269 | 5.201 | 0.005 | 1.087 | 1.76 | 0.94 | 59.9 | 38.2 |
| fs_27 | 0.817 | 2.0432 | 1282 | 5.055 | 0.025 | 1.062 | 1.80 | 1.04 | 59.2 | 38.9 |
| fs_m40 | 0.808 | 2.0195 | 1322 | 3.843 | 0.094 | 0.908 | 2.04 | 1.21 | 55.2 | 39.8 |
| fs_85 | 0.823 | 2.0566 | 1259 | 5.765 | 0.008 | 1.181 | 1.61 | 0.94 | 60.4 | 38.2 |

Itail/Iref stays 0.6 to 2.9 % above 2 at every corner, inside the 5 % that the design asks for. The loop margin is 54.8 to 60.4 deg against the 45 deg of the specification's tail_loop_pm row, and the loop gain at 10 kHz is at least 35.7 dB (61) against the 50 that the sizing rule asks for. At 1 Hz the loop transmission has a phase of 180 deg at every corner, so the loop is negative. The start-up transient from a gate held at VDD reaches 90 % of its current within 2.3 us.

Rof is measured with 1 V in series with the drain of Ms, against the pair's low source impedance, at 1 Hz. The flatness column is the relative change of the P tail for 1 V of common mode on the P pair's inputs, at 1 Hz.

The margin and the 10 kHz gain are measured at the tailloop bench's inputs, where the P switch carries the tail. Because the switch halves are the pair halves' size, the P loop sees nearly the same source node either way: at tt_27 the tailloop bench with the P pair conducting instead (`signoff sim signoff/haytail_ota.toml tailloop --schematic --corner tt_27 --at vcm=0.5 --at vsw=1.8`) gives 59.5 deg and 44.0 dB at 1 Hz, against 58.9 deg and 44.0 dB through the switch.

## Compliance

The highest VCM column is where the P tail falls 5 % below its value at VCM 0.5 V, with the P switch held off and the N loop turned off (its Iref at zero). That is where Ms runs out of headroom and the loop clips, at 0.823 V (sf_m40) to 1.181 V (fs_85). At VCM 0.1 V and 0.6 V the P tail is within 0.12 % of its 0.5 V value at every corner. The P switch, once its gate comes from `ht_bias`, therefore has to take over below about 0.82 V cold. At sf_m40 this edge lies 0.12 V above the P pair's exit in the hand sizing (0.699 V with 0.1 V across Ms), as the N edges lie below theirs. The hand sizing left 0.1 V across Ms, but the loop drives the gate of Ms to the rail as the pair runs out of room, and Ms then carries the tail with a few millivolts across it. The edge is set by the pair's own gate voltage with its source nearly on the rail, which the exit band report predicts within 11 to 33 mV of the 1 % points at every corner. The slow-cold (ss_m40, fs_m40) and fast-hot (ff_85, sf_85) crossings are in the table. The supply is 1.8 V at every corner of the specification, so no low-supply crossing was run.

## Floating-IB headroom

The floating IB will sit between the gates of the two mirrors, so its headroom is VDD − VSG of the top diode device − VGS of the bottom one, both at Itail/2 + IB. The tail bench prints it as v(SENSEN) − v(SENSEP) with both loops closed. The mirrors were sized for at least 150 mV at every corner (10 fingers of 5/0.5 on top, 4 of 5/1 at the bottom).

| corner | VSG top, predicted (V) | VGS bottom, predicted (V) | headroom, predicted (mV) | headroom, tail bench (mV) |
| --- | --- | --- | --- | --- |
| tt_27 | 0.816 | 0.506 | 477 | 477 |
| tt_m40 | 0.976 | 0.568 | 256 | 257 |
| tt_85 | 0.688 | 0.454 | 657 | 656 |
| ss_27 | 0.833 | 0.523 | 444 | 444 |
| ss_m40 | 0.992 | 0.584 | 224 | 224 |
| ss_85 | 0.705 | 0.471 | 623 | 622 |
| ff_27 | 0.800 | 0.489 | 511 | 511 |
| ff_m40 | 0.960 | 0.551 | 289 | 291 |
| ff_85 | 0.671 | 0.437 | 692 | 691 |
| sf_27 | 0.868 | 0.477 | 456 | 455 |
| sf_m40 | 1.027 | 0.538 | 234 | 236 |
| sf_85 | 0.740 | 0.425 | 636 | 635 |
| fs_27 | 0.765 | 0.536 | 499 | 499 |
| fs_m40 | 0.925 | 0.597 | 278 | 279 |
| fs_85 | 0.637 | 0.484 | 679 | 678 |

The least is 224 mV at ss_m40. By hand there: 1.8 V − 0.992 V − 0.584 V = 224 mV, with both gate voltages read off the gm/ID tables at 0.8 uA and the drain voltage that the cascodes give. The bench gives 224 mV.

## Mismatch

A 40-sample run of the tail bench at tt 27 C (`signoff sim signoff/haytail_ota.toml tail --schematic --corner tt_27 --samples 40`, signoff's fixed seeds) gives these spreads. It was run before the bench's DC sweeps were narrowed to the compliance edges, which leaves the operating point that gives these figures as it is.

| tail | mean of Itail/Iref | sigma of Itail | least and greatest Itail (uA) | predicted sigma |
| --- | --- | --- | --- | --- |
| N | 1.99 | 7.7 % | 0.663 to 0.913 | 7.4 % |
| P | 2.04 | 6.9 % | 0.692 to 0.936 | 7.2 % |

The prediction (`reports/predictions.md`) adds in power the copy against the sensed device (counted twice, because IB equals the half current), the loop's IB sink against the fold's, the amplifier's diode against its partner and the k Iref device against its reference, each from the kit's mismatch model. Each mirror pair is now within 3 % sigma, against about 9 % for the one-finger 5/0.5 devices that the design review found (T3). The amplifier and k Iref pairs were not sized for matching in this step, and they now give as much as each copy.

## Against the predictions

`make prediction-test` holds the predictions of both loops against these benches at tt_27 (Rof and flatness within 6 dB, A within 3 dB, Itail/Iref within 5 % of 2, margin within 10 deg, loop phase at 1 Hz within 10 deg of 180). For the P loop at tt_27 the predicted Rof is 4.47 GOhm against 4.74 GOhm measured, A 1272 against 1284, and the margin 54.6 deg against 58.9 deg. Over all corners the predicted P margin lies 3.0 to 5.0 deg below the measured one, and Rof within 0.7 dB.

The P tail's flatness is a listed miss. It is predicted as the follower gain over Rof·Itail, 0.22 per kV at tt_27, and measured at 0.037 per kV. It moves from 0.002 to 6.3 per kV over the corners, the largest at ff_m40. With 1 V of common mode on the P pair's inputs at tt_27, the current between the pair cell and its n-well (VDD) changes by 0.13 nA, against a change of 0.06 nA in the current of Ms. That current flows in at the drains and is sensed by the loop, so the loop moves Ms to cancel it, and the gm/ID tables carry no such current. Its mechanism in the kit's model was not examined further.

## Findings

The k Iref device pulls against the gate of Ms, which sits about 0.28 V above the device's own diode (0.79 V against 0.52 V at tt_27). At L 4 um this raised the P tail by 2.4 to 4 %. It now has L 8 um, which leaves 0.6 to 2.9 %.

## Not run

Any run on an extracted netlist, the handover of the switch with its gate from a replica, the floating IB itself (each diode branch still has its own IB), the bias cell, and mismatch at corners other than tt_27. The benches' bias references are ideal sources.

## Since these runs

The tables above were run with a separate IB sink on each diode branch of the summing stage. The summing stage now carries one floating IB between its two diode branches, and the P loop senses about 0.63 of its half's signal, so it was sized again by its rule to k = 1/2 with two MIM units (design review B2). Both loops on the whole block, at every corner and every VCM of the cmrr row, are in the report "The whole OTA at every corner". The tables here were not run again.
