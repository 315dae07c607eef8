# Exit band and handover

Each input pair has a current switch on its tail node, two devices of the pair's type and size that take the tail current over when VCM leaves the pair's range and return it in equal halves into both drains. Both switch gates sit on one node, `VSW`, which comes from the first part of `ht_bias`: three fingers of the N pair's 5/1 unit, diode-connected and carrying 0.1 uA, on one 5/2 finger that copies Ms with its gate on VDD. The replica runs at 33 nA a finger against the pair's 25 nA at its full tail, so its gate sits a little above the common mode at which the N pair, with its source on VSS, can still carry its tail. Below `VSW` the N switch holds the N tail node and the N loop stays closed. Above it the P switch carries the P tail, and only the N pair conducts between 0.6 and 1.2 V. The reference current comes from an ideal source in the benches until the rest of the bias cell is built.

`make size` sizes the replica and the N pair's width (`sizing/handover.toml`, predictions in `reports/predictions.md`). It kept the drawn width of 16 fingers a device and took 3 replica fingers, the least margin that holds the gate node at least 10 mV above the predicted N exit at every corner.

## Results

You get these figures from two benches on the schematics, at every corner of the specification table:

```
signoff sim signoff/haytail_ota.toml handover --schematic
signoff sim signoff/haytail_ota.toml tailloop --schematic
```

The runs were made with ngspice 45 on the sources of the commit that added this report. The handover bench ramps VCM from 0.2 to 1.3 V with both loops closed. Each exit is where that pair's tail leaves 1 % of its value (at VCM 0.9 V for N, 0.5 V for P) with both switches held off, and each tail deviation is the worst over 0.3 to 1.3 V with the switches on the replica's node. The share is the fading pair's part of Gm at VCM 0.6 V, and Gm spread is the greatest over the least Gm within 0.6 to 1.2 V. The margins come from the tailloop bench at VCM 0.6 V (row `tail_loop_pm_06`) and at the handover's centre, which the bench finds itself (row `tail_loop_pm_half`).

| corner | N exit (V) | P exit (V) | gate node (V) | handover centre (V) | share at 0.6 V | df/dVCM (1/V) | allowed abs(Vos_n − Vos_p) (uV) | Gm spread | N tail deviation (%) | P tail deviation (%) | N margin at 0.6 V (deg) | P margin at 0.6 V (deg) | N margin at the centre (deg) | P margin at the centre (deg) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.426 | 1.002 | 0.431 | 0.427 | 0.0155 | 0.436 | 115 | 1.041 | 0.80 | 0.004 | 60.0 | 54.7 | 73.9 | 55.0 |
| tt_m40 | 0.499 | 0.855 | 0.505 | 0.492 | 0.0773 | 1.591 | 31 | 1.032 | 0.80 | 0.005 | 60.3 | 49.1 | 74.0 | 49.8 |
| tt_85 | 0.363 | 1.117 | 0.368 | 0.369 | 0.0046 | 0.120 | 418 | 1.046 | 0.61 | 0.003 | 61.2 | 57.2 | 74.2 | 56.3 |
| ss_27 | 0.442 | 0.989 | 0.448 | 0.443 | 0.0245 | 0.660 | 76 | 1.040 | 0.81 | 0.004 | 60.0 | 54.1 | 73.8 | 54.8 |
| ss_m40 | 0.515 | 0.842 | 0.521 | 0.508 | 0.1069 | 2.029 | 25 | 1.036 | 0.80 | 0.005 | 61.1 | 48.7 | 73.9 | 49.6 |
| ss_85 | 0.379 | 1.104 | 0.384 | 0.386 | 0.0071 | 0.182 | 275 | 1.046 | 0.68 | 0.003 | 60.9 | 56.6 | 74.1 | 56.1 |
| ff_27 | 0.409 | 1.006 | 0.415 | 0.410 | 0.0097 | 0.281 | 178 | 1.042 | 0.78 | 0.015 | 60.2 | 55.4 | 74.0 | 55.3 |
| ff_m40 | 0.483 | 0.858 | 0.488 | 0.476 | 0.0542 | 1.225 | 41 | 1.030 | 0.80 | 0.081 | 59.8 | 49.6 | 74.0 | 50.1 |
| ff_85 | 0.347 | 1.121 | 0.351 | 0.353 | 0.0030 | 0.078 | 640 | 1.045 | 0.54 | 0.003 | 61.5 | 57.7 | 74.3 | 56.6 |
| sf_27 | 0.397 | 0.958 | 0.402 | 0.398 | 0.0068 | 0.202 | 248 | 1.042 | 0.75 | 0.004 | 60.1 | 55.0 | 73.8 | 54.8 |
| sf_m40 | 0.470 | 0.811 | 0.476 | 0.463 | 0.0408 | 0.983 | 51 | 1.031 | 0.80 | 0.005 | 59.4 | 49.2 | 73.9 | 49.5 |
| sf_85 | 0.334 | 1.073 | 0.339 | 0.340 | 0.0022 | 0.057 | 872 | 1.045 | 0.47 | 0.002 | 61.5 | 57.3 | 74.1 | 56.1 |
| fs_27 | 0.455 | 1.046 | 0.460 | 0.456 | 0.0337 | 0.877 | 57 | 1.039 | 0.83 | 0.004 | 60.2 | 54.5 | 73.9 | 55.3 |
| fs_m40 | 0.528 | 0.899 | 0.533 | 0.521 | 0.1345 | 2.448 | 20 | 1.037 | 0.81 | 0.005 | 62.2 | 49.2 | 74.1 | 50.1 |
| fs_85 | 0.392 | 1.160 | 0.397 | 0.398 | 0.0096 | 0.246 | 203 | 1.046 | 0.73 | 0.003 | 61.0 | 57.0 | 74.2 | 56.6 |

Both tails stay within 0.84 % of their 0.9 V value over the whole sweep at every corner, and Gm spread is at most 1.046, against 1.25. The gate node sits 4.4 to 5.7 mV above the bench's N exit and at least 0.32 V below the P exit, against the 0.15 V asked. Both loops keep at least 48.7 deg at 0.6 V and 49.5 deg at the handover's centre. In `signoff run`, with the pair cells extracted, the least margins are 47.1 and 47.9 deg.

The share at 0.6 V holds 0.05 at 11 corners and misses at the four −40 C corners other than sf: 0.134 at fs, 0.107 at ss, 0.077 at tt and 0.054 at ff. Those corners also give the steepest df/dVCM, so they allow the least offset difference between the pairs, 20 uV at fs, −40 C.

## Why the cold corners miss

Two things meet at −40 C. The N pair needs a gate of 0.53 V at fs, −40 C to carry its 0.4 uA a side with its source on VSS, and the N tail is held below the handover only if the switch gate is at least that high. The P pair fades slowly there. Its switch half runs at about 2 nA/um, near moderate inversion (gm/ID about 21 S/A at tt, 27 C and 22 S/A at fs, −40 C), so the current moves from pair to switch by one e-fold over about 40 mV of VCM rather than the 26 mV of a device deep in weak inversion. For a share of 5 % the P pair must be about 100 mV past its half point at 0.6 V, which puts the gate node at or below 0.49 V at every temperature. At fs, −40 C the two limits are 0.53 and 0.49 V. At 27 and 85 C the gate node sits 30 to 150 mV below 0.49 V and the share holds.

A wider N pair lowers the gate it needs by about 21 mV for each doubling at −40 C, and the sizing's width study shows the first width that meets the share at every corner is 96 fingers a device. Its tail pole then falls to 1.3 to 1.6 MHz, and the N loop's sizing rule (at most 40 deg of summed lag at the crossover and a loop gain of 50 at 10 kHz) finds no candidate for it, nor for 64 fingers. The sizing therefore keeps the drawn width, because a wider pair that still misses costs area, input capacitance and loop poles. The share row stands in `signoff/pending` as a listed miss.

## Attempts on the share

Each attempt was run with the handover bench at all 15 corners on a copy of the tree, changed only as given.

| attempt | change | share at 0.6 V above 0.05 | greatest elsewhere | other figures |
| --- | --- | --- | --- | --- |
| 1, the drawn design | N pair 16 fingers a device, replica 3 fingers | 0.134 (fs_m40), 0.107 (ss_m40), 0.077 (tt_m40), 0.054 (ff_m40) | 0.034 | as in the table above |
| 2 | N pair 48 fingers, replica 8 fingers, N loop sized again by its rule (k = 1/4, 3 MIM units) | 0.072 (fs_m40), 0.056 (ss_m40) | 0.038 | tails within 0.67 %, Gm spread 1.046, tail loops at least 50.1 deg at 0.6 V and 49.5 deg at the centre (14 corners; the run at sf_85 found no centre, because the bench's search then began at 0.3 V, and now begins at 0.2 V) |
| 3 | N pair 64 fingers, replica 12 fingers; the N loop's rule finds no candidate, so the 16-finger loop was kept | 0.055 (fs_m40) | 0.042 | tails within 0.82 %, Gm spread 1.046 |

Attempt 3 is the best figure, 0.055, and it is not buildable under the loop's rule. A fourth run, outside the plan, gave the P switches their own gate node 63 to 94 mV below the N switches' node, from a second replica tap of 24 fingers at 0.1 uA, with the N pair at 16 fingers. It holds the share at every corner (at most 0.039, at fs, −40 C) and Gm spread at 1.10, but Gm falls to 4.8 to 6.0 uS between the two handovers, against 7 to 9 uS for the P pair alone. The plan puts both switch gates on one node, so this is a change of the architecture and goes to a design review before it is built.

## Hand check of the share

At tt, 27 C the gate node is 0.431 V, so VCM 0.6 V lies 169 mV above it. Between a pair half and its switch half on one source node, ln(I_switch / I_pair) is the integral of gm/ID over those 169 mV of gate voltage, and the mean of gm/ID at the two ends stands in for it. For the P side the tables give 20.74 S/A for the switch half at 1.97 nA/um and 29.03 S/A for the pair half at 29.5 pA/um, so the ratio is exp(0.169 × 24.88) = 67 and the P pair carries 1/68 = 1.48 % of its side. Its gm is 0.0148 × 0.4 uA × 29.03 S/A = 0.171 uS. On the N side the pair half (26.07 S/A at 4.95 nA/um) and the switch half (27.76 S/A at 52.6 pA/um) give a ratio of 94, so the N pair carries 98.95 % and its gm is 10.32 uS. The share is 0.171 / (10.32 + 0.171) = 0.0163, against 0.0155 measured and 0.0154 predicted. Taking each pair's own gm/ID over the whole 169 mV gives 0.0082, about half, because the P switch half is near moderate inversion.

## Against the predictions

The sizing predicts each figure from the gm/ID tables, VSB included. The N exit is predicted as the gate at which a pair half carries its current with its source on VSS, and the P exit likewise from VDD, so both exits are predicted 11 to 33 mV on the far side of the bench's 1 % points, where Ms has a few millivolts to work in. Each cell gives the prediction, then the measurement.

| corner | gate node (V) | N exit (V) | P exit (V) | handover centre (V) | share at 0.6 V | df/dVCM (1/V) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.431 / 0.431 | 0.412 / 0.426 | 1.024 / 1.002 | 0.424 / 0.427 | 0.0154 / 0.0155 | 0.427 / 0.436 |
| tt_m40 | 0.505 / 0.505 | 0.488 / 0.499 | 0.873 / 0.855 | 0.490 / 0.492 | 0.0747 / 0.0773 | 1.544 / 1.591 |
| tt_85 | 0.367 / 0.368 | 0.347 / 0.363 | 1.141 / 1.117 | 0.366 / 0.369 | 0.0044 / 0.0046 | 0.114 / 0.120 |
| ss_27 | 0.447 / 0.448 | 0.429 / 0.442 | 1.011 / 0.989 | 0.440 / 0.443 | 0.0240 / 0.0245 | 0.637 / 0.660 |
| ss_m40 | 0.521 / 0.521 | 0.504 / 0.515 | 0.860 / 0.842 | 0.507 / 0.508 | 0.1031 / 0.1069 | 1.972 / 2.029 |
| ss_85 | 0.384 / 0.384 | 0.363 / 0.379 | 1.128 / 1.104 | 0.383 / 0.386 | 0.0068 / 0.0071 | 0.175 / 0.182 |
| ff_27 | 0.415 / 0.415 | 0.396 / 0.409 | 1.037 / 1.006 | 0.408 / 0.410 | 0.0097 / 0.0097 | 0.278 / 0.281 |
| ff_m40 | 0.488 / 0.488 | 0.472 / 0.483 | 0.886 / 0.858 | 0.474 / 0.476 | 0.0527 / 0.0542 | 1.172 / 1.225 |
| ff_85 | 0.351 / 0.351 | 0.330 / 0.347 | 1.154 / 1.121 | 0.350 / 0.353 | 0.0029 / 0.0030 | 0.075 / 0.078 |
| sf_27 | 0.402 / 0.402 | 0.383 / 0.397 | 0.980 / 0.958 | 0.395 / 0.398 | 0.0068 / 0.0068 | 0.199 / 0.202 |
| sf_m40 | 0.476 / 0.476 | 0.459 / 0.470 | 0.829 / 0.811 | 0.462 / 0.463 | 0.0398 / 0.0408 | 0.937 / 0.983 |
| sf_85 | 0.338 / 0.339 | 0.317 / 0.334 | 1.097 / 1.073 | 0.338 / 0.340 | 0.0021 / 0.0022 | 0.054 / 0.057 |
| fs_27 | 0.460 / 0.460 | 0.442 / 0.455 | 1.067 / 1.046 | 0.453 / 0.456 | 0.0331 / 0.0337 | 0.846 / 0.877 |
| fs_m40 | 0.533 / 0.533 | 0.517 / 0.528 | 0.917 / 0.899 | 0.519 / 0.521 | 0.1302 / 0.1345 | 2.383 / 2.448 |
| fs_85 | 0.396 / 0.397 | 0.376 / 0.392 | 1.185 / 1.160 | 0.395 / 0.398 | 0.0092 / 0.0096 | 0.236 / 0.246 |

Over the corners the predicted share and df/dVCM lie within 6 % of the bench, the gate node within 0.5 mV and the handover's centre within 3.3 mV. `make prediction-test` holds these at tt_27 (gate node within 10 mV, each exit within 30 mV, centre within 15 mV, share and df/dVCM within 25 %).

## Not run

Any run on extracted netlists of the tail, fold and bias cells, which are not drawn. The systematic offset of each pair and the CMRR in the handover, which need the floating IB and the cmrr bench (`haytail:handover_cmrr` and `haytail:offset_cmrr` in `signoff/pending`). The replica's own mismatch against the pair.
