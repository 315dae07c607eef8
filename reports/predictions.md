# Predictions of the summing stage and the tail loops

`make size` writes these predictions from the gm/ID tables and the kit's mismatch model (`python -m haytail.design`).

## Summing-stage mirrors

Each mirror device carries Itail/2 + IB = 0.8 uA. The sizing takes the least gate area whose 1:1 pair keeps sigma(dI/I) within 3 % on the kit's mismatch model at tt 27 C, then widens the mirrors until the floating IB keeps 150 mV of headroom at every corner.

| device | type | fingers of 5 um | L (um) | predicted sigma(dI/I) (%) |
| --- | --- | --- | --- | --- |
| top mirror, sensed by the N loop | pfet_01v8 | 10 | 0.5 | 2.95 |
| bottom mirror, sensed by the P loop | nfet_01v8 | 4 | 1 | 2.72 |
| N loop's IB sink | nfet_01v8 | 4 | 4 | 1.27 |
| P loop's IB source | pfet_01v8 | 4 | 4 | 1.58 |

| corner | VSG top (V) | VGS bottom (V) | headroom (mV) | top cascode VDS (V) | bottom cascode VDS (V) |
| --- | --- | --- | --- | --- | --- |
| tt_27 | 0.816 | 0.506 | 477 | 0.474 | 0.289 |
| tt_m40 | 0.976 | 0.568 | 256 | 0.775 | 0.412 |
| tt_85 | 0.688 | 0.454 | 657 | 0.227 | 0.186 |
| ss_27 | 0.833 | 0.523 | 444 | 0.507 | 0.324 |
| ss_m40 | 0.992 | 0.584 | 224 | 0.806 | 0.447 |
| ss_85 | 0.705 | 0.471 | 623 | 0.260 | 0.222 |
| ff_27 | 0.800 | 0.489 | 511 | 0.441 | 0.254 |
| ff_m40 | 0.960 | 0.551 | 289 | 0.743 | 0.377 |
| ff_85 | 0.671 | 0.437 | 692 | 0.192 | 0.151 |
| sf_27 | 0.868 | 0.477 | 456 | 0.576 | 0.229 |
| sf_m40 | 1.027 | 0.538 | 234 | 0.877 | 0.351 |
| sf_85 | 0.740 | 0.425 | 636 | 0.329 | 0.126 |
| fs_27 | 0.765 | 0.536 | 499 | 0.373 | 0.350 |
| fs_m40 | 0.925 | 0.597 | 278 | 0.673 | 0.473 |
| fs_85 | 0.637 | 0.484 | 679 | 0.125 | 0.247 |

## N tail loop

The sizing loop chose an input diode of 4 fingers, so k = 1/4, and 1 cap_mim_m3_1 unit(s) of 6.9 x 6.9 um at the gate node of Ms.
The first table is at the tail bench's inputs (VCM 0.9 V, switch gate 0.0 V), the second at the tailloop bench's (VCM 0.9 V, both switch gates on the replica's node), where the sizing rule is applied.

| corner | Itail (uA) | A | T at DC | Rof (GOhm) | crossover (MHz) | lag (deg) | margin (deg) | T at 10 kHz | lowest pole (MHz) | Cs (fF) | tail node (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.800 | 977 | 122 | 0.824 | 1.17 | 35.0 | 55.5 | 86 | 6.28 (tail) | 246 | 0.395 |
| tt_m40 | 0.800 | 1010 | 126 | 0.684 | 1.40 | 35.8 | 54.7 | 96 | 7.48 (tail) | 248 | 0.339 |
| tt_85 | 0.800 | 915 | 114 | 0.914 | 1.01 | 33.7 | 56.8 | 77 | 5.46 (tail) | 244 | 0.448 |
| ss_27 | 0.800 | 982 | 123 | 0.823 | 1.16 | 35.8 | 54.7 | 87 | 6.04 (tail) | 274 | 0.382 |
| ss_m40 | 0.800 | 1016 | 127 | 0.684 | 1.40 | 36.7 | 53.8 | 96 | 7.20 (tail) | 277 | 0.326 |
| ss_85 | 0.800 | 928 | 116 | 0.917 | 1.00 | 34.6 | 55.9 | 78 | 5.24 (tail) | 273 | 0.434 |
| ff_27 | 0.800 | 970 | 121 | 0.825 | 1.17 | 34.0 | 56.5 | 86 | 6.57 (tail) | 214 | 0.408 |
| ff_m40 | 0.800 | 1005 | 126 | 0.684 | 1.41 | 34.9 | 55.6 | 96 | 7.81 (tail) | 216 | 0.352 |
| ff_85 | 0.800 | 902 | 113 | 0.910 | 1.01 | 32.7 | 57.8 | 77 | 5.69 (amp_input) | 213 | 0.463 |
| sf_27 | 0.800 | 963 | 120 | 0.828 | 1.17 | 33.8 | 56.7 | 86 | 6.56 (amp_input) | 201 | 0.419 |
| sf_m40 | 0.800 | 1002 | 125 | 0.688 | 1.41 | 34.9 | 55.6 | 95 | 7.85 (amp_input) | 203 | 0.362 |
| sf_85 | 0.800 | 894 | 112 | 0.914 | 1.01 | 32.6 | 58.0 | 77 | 5.68 (amp_input) | 200 | 0.474 |
| fs_27 | 0.800 | 984 | 123 | 0.817 | 1.16 | 35.9 | 54.5 | 87 | 5.91 (tail) | 288 | 0.373 |
| fs_m40 | 0.800 | 1018 | 127 | 0.679 | 1.40 | 36.7 | 53.7 | 96 | 7.05 (tail) | 291 | 0.315 |
| fs_85 | 0.800 | 936 | 117 | 0.914 | 1.00 | 34.8 | 55.7 | 78 | 5.12 (tail) | 287 | 0.423 |

| corner | Itail (uA) | A | T at DC | Rof (GOhm) | crossover (MHz) | lag (deg) | margin (deg) | T at 10 kHz | lowest pole (MHz) | Cs (fF) | tail node (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.800 | 977 | 122 | 0.824 | 1.17 | 35.0 | 55.5 | 86 | 6.25 (tail) | 246 | 0.395 |
| tt_m40 | 0.800 | 1010 | 126 | 0.684 | 1.40 | 35.9 | 54.6 | 96 | 7.41 (tail) | 249 | 0.339 |
| tt_85 | 0.800 | 915 | 114 | 0.914 | 1.01 | 33.7 | 56.8 | 77 | 5.46 (tail) | 244 | 0.448 |
| ss_27 | 0.800 | 982 | 123 | 0.823 | 1.16 | 35.9 | 54.6 | 87 | 6.00 (tail) | 275 | 0.382 |
| ss_m40 | 0.800 | 1016 | 127 | 0.684 | 1.40 | 36.8 | 53.7 | 96 | 7.12 (tail) | 278 | 0.326 |
| ss_85 | 0.800 | 928 | 116 | 0.917 | 1.00 | 34.6 | 55.9 | 78 | 5.24 (tail) | 273 | 0.434 |
| ff_27 | 0.800 | 970 | 121 | 0.825 | 1.17 | 34.0 | 56.5 | 86 | 6.56 (tail) | 214 | 0.408 |
| ff_m40 | 0.800 | 1005 | 126 | 0.684 | 1.41 | 35.0 | 55.5 | 96 | 7.75 (tail) | 217 | 0.352 |
| ff_85 | 0.800 | 902 | 113 | 0.910 | 1.01 | 32.7 | 57.8 | 77 | 5.69 (amp_input) | 213 | 0.463 |
| sf_27 | 0.800 | 963 | 120 | 0.828 | 1.17 | 33.8 | 56.7 | 86 | 6.56 (amp_input) | 201 | 0.419 |
| sf_m40 | 0.800 | 1002 | 125 | 0.688 | 1.41 | 35.0 | 55.5 | 95 | 7.85 (amp_input) | 204 | 0.362 |
| sf_85 | 0.800 | 894 | 112 | 0.914 | 1.01 | 32.6 | 58.0 | 77 | 5.68 (amp_input) | 200 | 0.474 |
| fs_27 | 0.800 | 984 | 123 | 0.817 | 1.16 | 36.0 | 54.5 | 87 | 5.87 (tail) | 289 | 0.373 |
| fs_m40 | 0.800 | 1018 | 127 | 0.679 | 1.39 | 36.9 | 53.6 | 96 | 6.96 (tail) | 292 | 0.315 |
| fs_85 | 0.800 | 936 | 117 | 0.914 | 1.00 | 34.8 | 55.7 | 78 | 5.12 (tail) | 287 | 0.423 |

Candidates tried, in order:

| k | MIM units | worst lag (deg) | at | worst T at 10 kHz | at |
| --- | --- | --- | --- | --- | --- |
| 1/2 | 1 | 60.2 | fs_m40 | 103 | sf_85 |
| 1/4 | 1 | 36.9 | fs_m40 | 77 | sf_85 |

Predicted sigma of Itail over mismatch at tt 27 C: 7.17 % (copy 5.91 %, IB sink 1.27 %, amplifier diode and partner 2.94 %, k Iref device and its reference 2.50 %).

## P tail loop

The sizing loop chose an input diode of 2 fingers, so k = 1/2, and 2 cap_mim_m3_1 unit(s) of 6.9 x 6.9 um at the gate node of Ms.
The first table is at the tail bench's inputs (VCM 0.5 V, switch gate 1.8 V), the second at the tailloop bench's (VCM 0.9 V, both switch gates on the replica's node), where the sizing rule is applied.

| corner | Itail (uA) | A | T at DC | Rof (GOhm) | crossover (MHz) | lag (deg) | margin (deg) | T at 10 kHz | lowest pole (MHz) | Cs (fF) | tail node (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.800 | 733 | 116 | 3.259 | 0.87 | 30.7 | 59.8 | 71 | 3.34 (tail) | 460 | 0.418 |
| tt_m40 | 0.800 | 758 | 120 | 2.613 | 1.04 | 34.5 | 56.0 | 82 | 3.26 (tail) | 476 | 0.301 |
| tt_85 | 0.800 | 724 | 113 | 4.089 | 0.77 | 29.3 | 61.2 | 65 | 3.29 (tail) | 452 | 0.514 |
| ss_27 | 0.800 | 737 | 116 | 3.211 | 0.86 | 31.4 | 59.1 | 72 | 3.24 (tail) | 486 | 0.407 |
| ss_m40 | 0.800 | 763 | 121 | 2.440 | 1.03 | 35.2 | 55.3 | 82 | 3.16 (tail) | 503 | 0.290 |
| ss_85 | 0.800 | 728 | 114 | 4.107 | 0.77 | 30.0 | 60.5 | 65 | 3.20 (tail) | 478 | 0.504 |
| ff_27 | 0.800 | 729 | 115 | 3.311 | 0.87 | 30.0 | 60.6 | 71 | 3.46 (tail) | 431 | 0.429 |
| ff_m40 | 0.800 | 754 | 120 | 2.636 | 1.05 | 33.7 | 56.8 | 82 | 3.36 (tail) | 446 | 0.311 |
| ff_85 | 0.800 | 717 | 112 | 4.055 | 0.77 | 28.6 | 61.9 | 65 | 3.40 (tail) | 424 | 0.525 |
| sf_27 | 0.800 | 732 | 115 | 2.992 | 0.86 | 31.3 | 59.2 | 71 | 3.21 (tail) | 501 | 0.383 |
| sf_m40 | 0.800 | 757 | 120 | 2.016 | 1.04 | 35.2 | 55.3 | 81 | 3.12 (tail) | 520 | 0.264 |
| sf_85 | 0.800 | 723 | 113 | 3.749 | 0.77 | 29.9 | 60.6 | 65 | 3.16 (tail) | 493 | 0.478 |
| fs_27 | 0.800 | 734 | 116 | 3.604 | 0.87 | 30.0 | 60.5 | 71 | 3.50 (tail) | 416 | 0.456 |
| fs_m40 | 0.800 | 760 | 120 | 2.786 | 1.04 | 33.7 | 56.8 | 81 | 3.40 (tail) | 431 | 0.336 |
| fs_85 | 0.800 | 715 | 112 | 4.165 | 0.77 | 28.6 | 61.9 | 65 | 3.44 (tail) | 410 | 0.550 |

| corner | Itail (uA) | A | T at DC | Rof (GOhm) | crossover (MHz) | lag (deg) | margin (deg) | T at 10 kHz | lowest pole (MHz) | Cs (fF) | tail node (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.800 | 733 | 116 | 3.822 | 0.87 | 30.8 | 59.7 | 71 | 3.31 (tail) | 452 | 0.477 |
| tt_m40 | 0.800 | 758 | 120 | 2.550 | 1.04 | 34.7 | 55.8 | 82 | 3.21 (tail) | 479 | 0.297 |
| tt_85 | 0.800 | 723 | 113 | 4.501 | 0.77 | 29.3 | 61.2 | 65 | 3.28 (tail) | 437 | 0.620 |
| ss_27 | 0.800 | 737 | 116 | 3.611 | 0.86 | 31.6 | 58.9 | 72 | 3.20 (tail) | 480 | 0.452 |
| ss_m40 | 0.800 | 762 | 121 | 2.156 | 1.03 | 35.5 | 55.0 | 81 | 3.10 (tail) | 510 | 0.273 |
| ss_85 | 0.800 | 728 | 114 | 4.457 | 0.77 | 30.1 | 60.5 | 65 | 3.17 (tail) | 465 | 0.595 |
| ff_27 | 0.800 | 729 | 115 | 4.047 | 0.87 | 30.0 | 60.5 | 71 | 3.44 (tail) | 421 | 0.501 |
| ff_m40 | 0.800 | 754 | 120 | 2.682 | 1.05 | 33.9 | 56.6 | 82 | 3.32 (tail) | 446 | 0.321 |
| ff_85 | 0.800 | 717 | 112 | 4.535 | 0.77 | 28.6 | 62.0 | 65 | 3.40 (tail) | 408 | 0.646 |
| sf_27 | 0.800 | 732 | 115 | 3.679 | 0.87 | 31.4 | 59.1 | 71 | 3.20 (tail) | 488 | 0.464 |
| sf_m40 | 0.800 | 757 | 120 | 2.314 | 1.04 | 35.3 | 55.2 | 82 | 3.10 (tail) | 517 | 0.285 |
| sf_85 | 0.800 | 723 | 113 | 4.442 | 0.77 | 29.9 | 60.6 | 65 | 3.17 (tail) | 472 | 0.607 |
| fs_27 | 0.800 | 734 | 116 | 3.973 | 0.87 | 30.2 | 60.3 | 72 | 3.44 (tail) | 413 | 0.490 |
| fs_m40 | 0.800 | 760 | 120 | 2.648 | 1.04 | 34.0 | 56.5 | 81 | 3.32 (tail) | 439 | 0.310 |
| fs_85 | 0.800 | 714 | 112 | 4.502 | 0.77 | 28.7 | 61.8 | 65 | 3.41 (tail) | 400 | 0.634 |

Candidates tried, in order:

| k | MIM units | worst lag (deg) | at | worst T at 10 kHz | at |
| --- | --- | --- | --- | --- | --- |
| 1/2 | 1 | 44.8 | ss_m40 | 78 | fs_85 |
| 1/4 | 1 | 26.6 | ss_m40 | 48 | fs_85 |
| 1/8 | 1 | 15.7 | ss_m40 | 26 | ss_85 |
| 1/16 | 1 | 9.8 | ss_m40 | 14 | ss_85 |
| 1/2 | 2 | 35.5 | ss_m40 | 65 | fs_85 |

Predicted sigma of Itail over mismatch at tt 27 C: 7.03 % (copy 5.43 %, IB sink 1.58 %, amplifier diode and partner 3.94 %, k Iref device and its reference 1.39 %).

## Handover

Both switch gates sit on the replica's node: 3 finger(s) of the N pair's unit carrying 0.1 uA, diode-connected on a copy of Ms whose gate is on VDD. The N exit is the common mode at which a pair half carries its current with its source on VSS, and the P exit the same from VDD. The share is the fading pair's part of Gm at VCM 0.6 V, f the N pair's part.

| corner | N exit (V) | gate node (V) | margin (mV) | P exit (V) | room below P exit (V) | handover centre (V) | share | df/dVCM (1/V) | N tail held at the sweep's foot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.412 | 0.431 | 18.8 | 1.024 | 0.593 | 0.424 | 0.0154 | 0.427 | 100.0 % |
| tt_m40 | 0.488 | 0.505 | 16.5 | 0.873 | 0.368 | 0.490 | 0.0747 | 1.544 | 100.0 % |
| tt_85 | 0.347 | 0.367 | 20.9 | 1.141 | 0.773 | 0.366 | 0.0044 | 0.114 | 100.0 % |
| ss_27 | 0.429 | 0.447 | 18.8 | 1.011 | 0.563 | 0.440 | 0.0240 | 0.637 | 100.0 % |
| ss_m40 | 0.504 | 0.521 | 16.5 | 0.860 | 0.339 | 0.507 | 0.1031 | 1.972 | 100.0 % |
| ss_85 | 0.363 | 0.384 | 20.9 | 1.128 | 0.744 | 0.383 | 0.0068 | 0.175 | 100.0 % |
| ff_27 | 0.396 | 0.415 | 18.8 | 1.037 | 0.622 | 0.408 | 0.0097 | 0.278 | 100.0 % |
| ff_m40 | 0.472 | 0.488 | 16.5 | 0.886 | 0.397 | 0.474 | 0.0527 | 1.172 | 100.0 % |
| ff_85 | 0.330 | 0.351 | 20.9 | 1.154 | 0.803 | 0.350 | 0.0029 | 0.075 | 100.0 % |
| sf_27 | 0.383 | 0.402 | 19.4 | 0.980 | 0.578 | 0.395 | 0.0068 | 0.199 | 100.0 % |
| sf_m40 | 0.459 | 0.476 | 17.1 | 0.829 | 0.353 | 0.462 | 0.0398 | 0.937 | 100.0 % |
| sf_85 | 0.317 | 0.338 | 21.5 | 1.097 | 0.758 | 0.338 | 0.0021 | 0.054 | 100.0 % |
| fs_27 | 0.442 | 0.460 | 18.2 | 1.067 | 0.608 | 0.453 | 0.0331 | 0.846 | 100.0 % |
| fs_m40 | 0.517 | 0.533 | 16.0 | 0.917 | 0.383 | 0.519 | 0.1302 | 2.383 | 100.0 % |
| fs_85 | 0.376 | 0.396 | 20.3 | 1.185 | 0.788 | 0.395 | 0.0092 | 0.236 | 100.0 % |

Widths of the N pair tried, each with its own replica:

| fingers of 5/1 | replica fingers | worst share | at | N loop rule |
| --- | --- | --- | --- | --- |
| 16 | 3 | 0.1302 | fs_m40 | not run |
| 32 | 6 | 0.0843 | fs_m40 | not run |
| 48 | 8 | 0.0696 | fs_m40 | not run |
| 64 | 12 | 0.0533 | fs_m40 | not run |
| 96 | 16 | 0.0436 | fs_m40 | refuses |
| 128 | 24 | 0.0327 | fs_m40 | not run |

The loop rule is run only on the narrowest width that meets the share, since a wider pair lowers the tail pole further. The drawn width of 16 fingers misses it at tt_m40, ss_m40, ff_m40, fs_m40.

## Whole OTA as a follower

At VCM 0.9 V only the N pair conducts, and the P pair's tail runs through its switch. Gm is one N half's gm, because the DP half's current reaches OUT through the top mirror. Rout is the top output cascode over the top mirror's output device and the DN half, in parallel with the bottom cascode over the bottom mirror's output device and the P side's DN switch and pair halves. The mirror drains sit 150 mV (top) and 150 mV (bottom) from their rails at 27 C, scaled with absolute temperature, and the output devices' gds there is fitted through the tables' VDS points rather than blended.

The UGB is Gm over 1 pF plus the capacitance at OUT, which in the follower carries INN: the N half's gate less the part of its Cgs that its source follows, and the P half's gate. The margin is 90 deg less the lag at the UGB of the pole at DNN, which both halves' currents pass, and of the doublet that the DP half's mirror path (DPN and SENSEN) makes. The N loop senses that half, so its loop gain at the UGB shrinks the doublet. DNP carries no signal while the P pair is off and is listed only.

| corner | Gm (uS) | Rout (MOhm) | gain (dB) | C at OUT (fF) | UGB (kHz) | DNN (MHz) | DPN (MHz) | SENSEN (MHz) | DNP (MHz) | N loop gain at UGB | lag DNN (deg) | lag doublet (deg) | margin (deg) | idd (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 10.74 | 210 | 67.1 | 560 | 1096 | 10.0 | 11.6 | 8.4 | 9.6 | 1.07 | 6.3 | 3.3 | 80.4 | 5.90 |
| tt_m40 | 13.08 | 161 | 66.5 | 579 | 1318 | 12.3 | 14.3 | 9.1 | 11.3 | 1.07 | 6.1 | 3.6 | 80.3 | 5.90 |
| tt_85 | 9.12 | 254 | 67.3 | 544 | 940 | 9.0 | 10.4 | 8.4 | 8.3 | 1.08 | 6.0 | 2.9 | 81.1 | 5.90 |
| ss_27 | 10.67 | 221 | 67.5 | 560 | 1089 | 9.3 | 10.7 | 8.4 | 9.0 | 1.07 | 6.7 | 3.4 | 79.9 | 5.90 |
| ss_m40 | 13.06 | 169 | 66.9 | 580 | 1316 | 11.5 | 13.2 | 9.1 | 10.6 | 1.07 | 6.5 | 3.7 | 79.8 | 5.90 |
| ss_85 | 9.11 | 267 | 67.7 | 545 | 939 | 8.3 | 9.5 | 8.4 | 7.8 | 1.08 | 6.4 | 3.1 | 80.5 | 5.90 |
| ff_27 | 10.76 | 200 | 66.6 | 558 | 1099 | 10.9 | 13.0 | 8.4 | 10.3 | 1.07 | 5.8 | 3.2 | 81.1 | 5.90 |
| ff_m40 | 13.11 | 153 | 66.0 | 578 | 1322 | 13.4 | 15.9 | 9.1 | 12.1 | 1.07 | 5.6 | 3.4 | 80.9 | 5.90 |
| ff_85 | 9.12 | 241 | 66.8 | 543 | 941 | 9.8 | 11.7 | 8.4 | 8.9 | 1.08 | 5.5 | 2.8 | 81.8 | 5.90 |
| sf_27 | 10.76 | 210 | 67.1 | 562 | 1096 | 10.9 | 12.9 | 8.5 | 9.2 | 1.08 | 5.7 | 3.1 | 81.1 | 5.90 |
| sf_m40 | 13.13 | 161 | 66.5 | 583 | 1320 | 13.4 | 15.9 | 9.1 | 10.8 | 1.07 | 5.6 | 3.4 | 81.0 | 5.90 |
| sf_85 | 9.12 | 254 | 67.3 | 546 | 939 | 9.8 | 11.6 | 8.4 | 7.9 | 1.08 | 5.5 | 2.7 | 81.8 | 5.90 |
| fs_27 | 10.64 | 210 | 67.0 | 556 | 1088 | 9.3 | 10.7 | 8.4 | 10.1 | 1.07 | 6.7 | 3.4 | 79.9 | 5.90 |
| fs_m40 | 13.07 | 161 | 66.5 | 576 | 1320 | 11.5 | 13.2 | 9.0 | 11.9 | 1.06 | 6.6 | 3.8 | 79.7 | 5.90 |
| fs_85 | 9.11 | 254 | 67.3 | 542 | 941 | 8.3 | 9.6 | 8.4 | 8.8 | 1.07 | 6.5 | 3.1 | 80.5 | 5.90 |

The supply current is the same at every corner, because every current is a ratio of IBIAS. Its items at the nominal ratios:

| item | current (uA) |
| --- | --- |
| IBIAS | 0.20 |
| N tail | 0.80 |
| N feedback copy | 0.80 |
| N Iref branch | 0.40 |
| N k Iref | 0.10 |
| P tail | 0.80 |
| P feedback copy | 0.80 |
| P Iref branch | 0.40 |
| P k Iref | 0.20 |
| floating IB | 0.40 |
| output branch IB | 0.40 |
| bias PBIAS | 0.10 |
| bias VCASP | 0.10 |
| bias VSW | 0.10 |
| bias IFLOAT | 0.20 |
| bias VCASN | 0.10 |
| total | 5.90 |
