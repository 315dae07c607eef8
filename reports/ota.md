# The whole OTA at every corner

`haytail_ota` is built from instances of the six cells only (`cells/haytail_ota.spice`, ports VDD VSS INP INN OUT IBIAS). Both input pairs share one switch-gate node from the bias cell. Each tail loop senses its own mirror of the summing stage, and one floating nfet carries the IB of both diode branches, from the top mirror's gate into the bottom one's. Every current is a copy of IBIAS: it runs in a diode of two N units, whose gate the N loop's IB sink copies, and one N unit feeds a P diode, whose gate the P loop's IB source copies. Each loop's Iref, the floating IB's replica current, the switch-gate replica's current and both cascode gates' branches are copies of one of the two diodes. The floating device's gate comes from a replica in `ht_fold`, a diode of the floating device on a copy of the bottom diode branch, each at the density of the device it copies. No cell holds an ideal element.

## Results

You get these figures from the benches on the schematics, at every corner of the specification table:

```
signoff sim signoff/haytail_ota.toml op --schematic
signoff sim signoff/haytail_ota.toml loop --schematic
signoff sim signoff/haytail_ota.toml tailloop --schematic
```

The runs were made with ngspice 45 on the sources of the commit that added this report. Each bench runs the block as a unity-gain follower with 1 pF on OUT, VCM on INP, and IBIAS (0.2 uA) fed from the VDD source whose current is measured. The op and loop figures are at VCM 0.9 V unless a column says otherwise, and the columns over VCM take the least of the 13 points of the cmrr row.

### Operating point

| corner | idd (uA) | N tail (uA) | P tail (uA) | Iref N / P (uA) | floating IB (uA) | IB copy N / P (uA) | IB_float/IB_copy N / P | headroom (mV) | VCASP / VCASN (V) | top / bottom mirror drain margin (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 6.01 | 0.784 | 0.849 | 0.412 / 0.413 | 0.399 | 0.382 / 0.404 | 1.046 / 0.988 | 473 | 0.706 / 0.725 | 150 / 157 |
| tt_m40 | 5.91 | 0.794 | 0.853 | 0.406 / 0.406 | 0.378 | 0.372 / 0.396 | 1.016 / 0.956 | 256 | 0.600 / 0.745 | 126 / 126 |
| tt_85 | 6.07 | 0.779 | 0.848 | 0.417 / 0.418 | 0.412 | 0.388 / 0.410 | 1.063 / 1.006 | 651 | 0.800 / 0.709 | 167 / 184 |
| ss_27 | 5.99 | 0.788 | 0.847 | 0.411 / 0.412 | 0.397 | 0.382 / 0.403 | 1.038 / 0.985 | 440 | 0.695 / 0.756 | 145 / 169 |
| ss_m40 | 5.89 | 0.799 | 0.851 | 0.404 / 0.405 | 0.375 | 0.373 / 0.394 | 1.006 / 0.952 | 224 | 0.589 / 0.773 | 121 / 135 |
| ss_85 | 6.06 | 0.783 | 0.847 | 0.415 / 0.416 | 0.410 | 0.388 / 0.408 | 1.056 / 1.004 | 617 | 0.788 / 0.743 | 162 / 197 |
| ff_27 | 6.02 | 0.781 | 0.851 | 0.414 / 0.414 | 0.402 | 0.382 / 0.406 | 1.054 / 0.990 | 507 | 0.717 / 0.694 | 154 / 147 |
| ff_m40 | 5.93 | 0.790 | 0.854 | 0.407 / 0.408 | 0.382 | 0.372 / 0.398 | 1.025 / 0.959 | 289 | 0.611 / 0.718 | 130 / 118 |
| ff_85 | 6.08 | 0.775 | 0.849 | 0.418 / 0.419 | 0.414 | 0.387 / 0.411 | 1.070 / 1.008 | 685 | 0.811 / 0.677 | 172 / 172 |
| sf_27 | 6.00 | 0.782 | 0.843 | 0.412 / 0.413 | 0.400 | 0.382 / 0.403 | 1.047 / 0.993 | 452 | 0.667 / 0.683 | 140 / 148 |
| sf_m40 | 5.90 | 0.792 | 0.845 | 0.405 / 0.405 | 0.379 | 0.373 / 0.394 | 1.017 / 0.962 | 234 | 0.561 / 0.704 | 116 / 118 |
| sf_85 | 6.06 | 0.777 | 0.843 | 0.416 / 0.417 | 0.413 | 0.388 / 0.408 | 1.064 / 1.011 | 629 | 0.760 / 0.667 | 158 / 175 |
| fs_27 | 6.02 | 0.787 | 0.855 | 0.413 / 0.414 | 0.399 | 0.382 / 0.406 | 1.045 / 0.983 | 495 | 0.745 / 0.766 | 159 / 166 |
| fs_m40 | 5.92 | 0.797 | 0.859 | 0.406 / 0.407 | 0.378 | 0.372 / 0.397 | 1.015 / 0.950 | 278 | 0.639 / 0.787 | 135 / 135 |
| fs_85 | 6.08 | 0.781 | 0.853 | 0.417 / 0.418 | 0.411 | 0.387 / 0.410 | 1.062 / 1.002 | 672 | 0.839 / 0.751 | 176 / 193 |

The supply current is 5.89 to 6.08 uA against the specification's 8 uA. The N tail sits 0.1 to 3.1 % below its 0.8 uA and the P tail 5.4 to 7.4 % above it. Each Iref copy runs 1 to 5 % high, because its drain sits about 0.6 V above the reference diode's. The N loop's IB copy runs 3 to 7 % low, because its cascode holds its drain near 0.16 V, and the floating IB runs within 7 % of its 0.4 uA. A loop's tail is about 2 (Iref + IB_copy − IB_float), which gives 0.790 uA (N) and 0.836 uA (P) at tt_27 against 0.784 and 0.849 uA measured. The rest is each loop's own copy error, an Itail/Iref of 1.966 (N) and 2.071 (P) on the tail bench with ideal references. The floating IB keeps at least 224 mV of headroom (ss_m40), and IB_float/IB_copy stays between 0.950 and 1.070, inside the project's row of 0.9 to 1.1. The cascode gates keep the top mirror's drain 116 to 176 mV below VDD and the bottom mirror's 118 to 197 mV above VSS.

### Start-up

VDD ramps from 0 to 1.8 V in 10 us (the op bench's transient). Each current read is the supply current, both tails, both Iref copies and the floating IB. Its settling time is its last crossing of 1 % from its operating point, and the right-hand column is the worst distance from the operating point at 100 us.

| corner | settled within 1 % after (us) | worst distance at 100 us |
| --- | --- | --- |
| tt_27 | 10.34 | 1.2e-06 |
| tt_m40 | 11.19 | 4.7e-06 |
| tt_85 | 10.34 | 9.9e-07 |
| ss_27 | 10.36 | 1.2e-06 |
| ss_m40 | 11.27 | 6.7e-04 |
| ss_85 | 10.35 | 1.6e-07 |
| ff_27 | 10.32 | 3.6e-06 |
| ff_m40 | 11.04 | 6.4e-04 |
| ff_85 | 10.33 | 4.6e-08 |
| sf_27 | 10.58 | 3.5e-06 |
| sf_m40 | 11.55 | 5.4e-04 |
| sf_85 | 10.35 | 7.9e-07 |
| fs_27 | 10.32 | 3.0e-06 |
| fs_m40 | 10.94 | 4.3e-07 |
| fs_85 | 10.33 | 2.1e-06 |

Every current settles within 1.6 us of the ramp's end at every corner, and none is stuck at zero. The block holds no self-biased loop apart from the two tail loops, which start from the k Iref device pulling each gate of Ms on.

### Follower loop

| corner | gain at 0.9 V (dB) | UGB at 0.9 V (kHz) | margin at 0.9 V (deg) | least gain over VCM (dB, at V) | least UGB over VCM (kHz, at V) | least margin over VCM (deg, at V) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 67.7 | 1039 | 83.6 | 67.1 (0.6) | 1002 (0.6) | 83.0 (0.6) |
| tt_m40 | 67.9 | 1294 | 83.0 | 67.7 (0.65) | 1273 (0.7) | 81.6 (0.6) |
| tt_85 | 67.1 | 883 | 84.1 | 66.4 (0.6) | 851 (0.6) | 83.7 (0.6) |
| ss_27 | 68.5 | 1041 | 83.5 | 68.0 (1.2) | 1004 (0.6) | 82.8 (0.6) |
| ss_m40 | 68.8 | 1298 | 82.9 | 68.4 (1.2) | 1276 (0.7) | 81.2 (0.6) |
| ss_85 | 67.9 | 884 | 84.0 | 67.2 (1.2) | 850 (0.6) | 83.5 (0.6) |
| ff_27 | 66.7 | 1036 | 83.8 | 66.1 (0.6) | 1001 (0.6) | 83.2 (0.6) |
| ff_m40 | 66.9 | 1290 | 83.2 | 66.5 (0.65) | 1267 (0.65) | 82.0 (0.6) |
| ff_85 | 66.2 | 881 | 84.2 | 65.5 (0.6) | 851 (0.6) | 83.8 (0.6) |
| sf_27 | 67.1 | 1032 | 83.8 | 66.5 (0.6) | 1000 (0.6) | 83.3 (0.6) |
| sf_m40 | 67.1 | 1282 | 83.2 | 66.7 (0.65) | 1259 (1.2) | 82.1 (0.6) |
| sf_85 | 66.6 | 879 | 84.3 | 65.9 (0.6) | 852 (0.6) | 83.9 (0.6) |
| fs_27 | 68.2 | 1044 | 83.5 | 67.6 (0.6) | 1007 (0.6) | 82.6 (0.6) |
| fs_m40 | 68.7 | 1303 | 82.9 | 68.4 (1.2) | 1281 (0.7) | 81.2 (0.6) |
| fs_85 | 67.5 | 886 | 84.0 | 66.8 (0.6) | 849 (0.6) | 83.4 (0.6) |

The open-loop gain is 65.5 dB at the least (ff_85, VCM 0.6 V) against 60 dB, the UGB at least 849 kHz (fs_85, 0.6 V) against 100 kHz, and the phase margin at least 81.2 deg (ss_m40 and fs_m40, 0.6 V) against 55 deg. Over VCM the UGB moves by less than 5 %, because the N pair carries nearly all of Gm from 0.6 to 1.2 V, so the follower's margin stays flat as well (design review S1).

### Tail loops

| corner | N margin (deg) | N crossover (MHz) | N gain at 10 kHz (dB) | P margin (deg) | P crossover (MHz) | P gain at 10 kHz (dB) | least N margin over VCM (deg, at V) | least P margin over VCM (deg, at V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 62.0 | 1.27 | 38.3 | 67.7 | 1.04 | 37.6 | 61.0 (0.65) | 64.6 (0.6) |
| tt_m40 | 59.8 | 1.56 | 39.4 | 62.1 | 1.27 | 38.8 | 59.2 (0.7) | 57.9 (0.6) |
| tt_85 | 63.9 | 1.08 | 37.4 | 69.9 | 0.92 | 36.8 | 62.7 (0.6) | 67.5 (0.6) |
| ss_27 | 61.6 | 1.28 | 38.4 | 67.2 | 1.04 | 37.6 | 60.6 (0.65) | 63.9 (0.6) |
| ss_m40 | 59.3 | 1.56 | 39.5 | 61.5 | 1.27 | 38.8 | 58.7 (0.7) | 57.3 (0.6) |
| ss_85 | 63.5 | 1.09 | 37.5 | 69.4 | 0.92 | 36.8 | 62.2 (0.6) | 66.9 (0.6) |
| ff_27 | 62.5 | 1.27 | 38.2 | 68.2 | 1.05 | 37.6 | 61.4 (0.6) | 65.4 (0.6) |
| ff_m40 | 60.3 | 1.55 | 39.3 | 62.7 | 1.27 | 38.8 | 59.7 (0.7) | 58.6 (0.6) |
| ff_85 | 64.3 | 1.08 | 37.3 | 70.3 | 0.92 | 36.8 | 63.1 (0.6) | 68.2 (0.6) |
| sf_27 | 62.4 | 1.27 | 38.3 | 67.6 | 1.03 | 37.5 | 61.3 (0.6) | 65.0 (0.6) |
| sf_m40 | 60.1 | 1.55 | 39.3 | 62.1 | 1.25 | 38.7 | 59.5 (0.65) | 58.2 (0.6) |
| sf_85 | 64.3 | 1.08 | 37.3 | 69.7 | 0.91 | 36.7 | 63.1 (0.6) | 67.8 (0.6) |
| fs_27 | 61.6 | 1.28 | 38.4 | 67.8 | 1.05 | 37.7 | 60.7 (0.65) | 64.3 (0.6) |
| fs_m40 | 59.4 | 1.56 | 39.5 | 62.2 | 1.29 | 38.9 | 58.9 (0.75) | 57.8 (0.6) |
| fs_85 | 63.6 | 1.09 | 37.5 | 70.0 | 0.93 | 36.8 | 62.4 (0.6) | 67.3 (0.6) |

Both loops keep at least 57.3 deg (P, ss_m40, VCM 0.6 V) against the 45 deg of the tail_loop_pm row and its project row over VCM, and the loop transmission has a phase of 180 deg at 1 Hz at every corner and VCM, so both loops are negative. The loop gain at 10 kHz is at least 36.7 dB (68) at every VCM.

The tailloop bench breaks each loop at the gate of its Ms, because the tail node is inside the block and no series source can be put there. The gate is driven through a source in series with 1 F, and a second run holds the amplifier's input node with 1 F, which removes the partner's transconductance, the loop's only return path, and leaves the gate's own load. On the cell bench (`signoff sim signoff/haytail_ota.toml tailloop_cells --schematic --corner tt_27`), which breaks both loops at the tail node by two injections as well, the two ways agree within 0.04 deg of margin, 0.1 % of crossover and 0.01 dB of gain at 1 Hz at the handover's centre at all 15 corners (`signoff sim signoff/haytail_ota.toml tailloop_cells --schematic`).

The P loop runs at k = 1/2 with two MIM units, where it had k = 1/4 with one. The floating device's source sits on the bottom mirror's gate, so the P half's signal current splits between the bottom mirror device (gm) and the floating device (gm + gmb), and the P loop senses only about 0.63 of it. Its loop gain at 1 Hz fell from 44.0 to 40.2 dB on the cell bench at the handover's centre at tt_27 when the floating IB replaced the separate sinks, at the same k. The sizing now takes that share into the P loop's beta, and by its rule the P loop then needs k = 1/2, because k = 1/4 leaves a predicted loop gain of 48 at 10 kHz at fs_85 against the 50 asked.

## Crossings

The specification holds VDD at 1.8 V at every corner, so the slow-cold crossings are ss_m40 and fs_m40 and the fast-hot ones ff_85 and sf_85, all in the tables above. The least phase margins of the follower are at the slow-cold corners (81.2 deg), the least UGB at the fast-hot ones (849 kHz at fs_85), and the floating IB's least headroom at ss_m40 (224 mV). No row misses at any of them. The MIM capacitors' own low and high corners against the transistor corners were not run, and stand pending as `haytail:crossings`.

## Supply current item by item

| item | plan's budget (uA) | this design (uA) |
| --- | --- | --- |
| IBIAS | 0.2 | 0.2 |
| N tail, P tail | 0.8 each | 0.8 each |
| fold: floating IB and output branch IB | 0.8 | 0.8 |
| feedback copies | 0.8 a tail | 0.8 a tail |
| current amplifiers: k Iref | 0.1 each at k = 1/4 | 0.1 (N, k = 1/4) and 0.2 (P, k = 1/2) |
| current amplifiers: Iref branches | 0.4 each | 0.4 each |
| bias references, replicas and cascode gates | at most 0.1 a branch, about 1 in all | PBIAS 0.1, VCASP 0.1, VCASN 0.1, VSW 0.1, IFLOAT 0.2: 0.6 in all |
| total | 6.2 to 7.4 | 5.9 at the nominal ratios |

The floating-IB replica's branch draws 0.2 uA, because one bottom-mirror finger carries 0.2 uA and the replica copies it at that density. The loops' IB sinks copy the two reference diodes directly, so no bias branch of their own is drawn. The measured supply current at tt_27 is 6.01 uA, 1.8 % above the nominal sum, because the Iref copies and the P tail run high.

## Against the predictions

`make size` predicts the gain, UGB, follower margin and supply current at every corner (`reports/predictions.md`), and `make prediction-test` holds them against the loop and op benches at tt_27 (gain within 3 dB, UGB within 25 %, margin within 10 deg, supply current within 10 %). Each cell gives the prediction, then the measurement at VCM 0.9 V.

| corner | gain (dB) | UGB (kHz) | margin (deg) | idd (uA) |
| --- | --- | --- | --- | --- |
| tt_27 | 67.1 / 67.7 | 1096 / 1039 | 80.4 / 83.6 | 5.90 / 6.01 |
| tt_m40 | 66.5 / 67.9 | 1318 / 1294 | 80.3 / 83.0 | 5.90 / 5.91 |
| tt_85 | 67.3 / 67.1 | 940 / 883 | 81.1 / 84.1 | 5.90 / 6.07 |
| ss_27 | 67.5 / 68.5 | 1089 / 1041 | 79.9 / 83.5 | 5.90 / 5.99 |
| ss_m40 | 66.9 / 68.8 | 1316 / 1298 | 79.8 / 82.9 | 5.90 / 5.89 |
| ss_85 | 67.7 / 67.9 | 939 / 884 | 80.5 / 84.0 | 5.90 / 6.06 |
| ff_27 | 66.6 / 66.7 | 1099 / 1036 | 81.1 / 83.8 | 5.90 / 6.02 |
| ff_m40 | 66.0 / 66.9 | 1322 / 1290 | 80.9 / 83.2 | 5.90 / 5.93 |
| ff_85 | 66.8 / 66.2 | 941 / 881 | 81.8 / 84.2 | 5.90 / 6.08 |
| sf_27 | 67.1 / 67.1 | 1096 / 1032 | 81.1 / 83.8 | 5.90 / 6.00 |
| sf_m40 | 66.5 / 67.1 | 1320 / 1282 | 81.0 / 83.2 | 5.90 / 5.90 |
| sf_85 | 67.3 / 66.6 | 939 / 879 | 81.8 / 84.3 | 5.90 / 6.06 |
| fs_27 | 67.0 / 68.2 | 1088 / 1044 | 79.9 / 83.5 | 5.90 / 6.02 |
| fs_m40 | 66.5 / 68.7 | 1320 / 1303 | 79.7 / 82.9 | 5.90 / 5.92 |
| fs_85 | 67.3 / 67.5 | 941 / 886 | 80.5 / 84.0 | 5.90 / 6.08 |

The gain is predicted within 2.2 dB and the UGB within 7 % at every corner, and the supply current within 3.1 %. The predicted margin lies 2.3 to 3.6 deg below the measured one. At tt_27, Gm is 10.74 uS and the capacitance at OUT 560 fF, of which the follower's INN gates are most, and by hand 10.74 uS / (2 pi x 1.56 pF) = 1.096 MHz, as predicted.

## Findings

- The floating IB follows the P tail's current, because its replica assumes the bottom mirror at Itail/2 + IB. With the P loop's Iref at zero, the N tail fell to 0.417 uA at tt_27 on the tail bench. The bench now turns a pair off by its switch, which keeps the other tail at its value, as the block does outside each pair's range.
- The sizing takes the cascode gates at 0.55 V (P) and 0.75 V (N), as the cell benches drive them, while `ht_bias` gives 0.706 and 0.725 V at tt_27. The fold and loop predictions are therefore made at a top mirror drain about 0.34 V below VDD, against 0.15 V in the block.

## Not run

Any run on an extracted netlist of the block, which is not drawn, the cmrr, psrr, noise and step benches, mismatch of the block, and the MIM capacitors' own corners.
