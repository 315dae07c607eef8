# Predictions of the summing stage and the tail loops

`make size` writes these predictions from the gm/ID tables and the kit's mismatch model (`python -m haytail.design`).

## Summing-stage mirrors

Each mirror device carries Itail/2 + IB = 0.8 uA. The sizing takes the least gate area whose 1:1 pair keeps sigma(dI/I) within 3 % on the kit's mismatch model at tt 27 C, then widens the mirrors until the floating IB keeps 150 mV of headroom at every corner.

| device | type | fingers of 5 um | L (um) | predicted sigma(dI/I) (%) |
| --- | --- | --- | --- | --- |
| top mirror, sensed by the N loop | pfet_01v8 | 10 | 0.5 | 2.95 |
| bottom mirror, sensed by the P loop | nfet_01v8 | 4 | 1 | 2.72 |
| N loop's IB sink | nfet_01v8 | 1 | 4 | 2.31 |
| P loop's IB source | pfet_01v8 | 1 | 4 | 2.69 |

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

Predicted sigma of Itail over mismatch at tt 27 C: 7.42 % (copy 5.91 %, IB sink 2.30 %, amplifier diode and partner 2.94 %, k Iref device and its reference 2.50 %).

## P tail loop

The sizing loop chose an input diode of 4 fingers, so k = 1/4, and 1 cap_mim_m3_1 unit(s) of 6.9 x 6.9 um at the gate node of Ms.
The first table is at the tail bench's inputs (VCM 0.5 V, switch gate 1.8 V), the second at the tailloop bench's (VCM 0.9 V, both switch gates on the replica's node), where the sizing rule is applied.

| corner | Itail (uA) | A | T at DC | Rof (GOhm) | crossover (MHz) | lag (deg) | margin (deg) | T at 10 kHz | lowest pole (MHz) | Cs (fF) | tail node (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.800 | 1272 | 159 | 4.472 | 0.92 | 35.4 | 55.0 | 83 | 3.34 (tail) | 460 | 0.418 |
| tt_m40 | 0.800 | 1306 | 163 | 3.534 | 1.08 | 38.8 | 51.6 | 95 | 3.26 (tail) | 476 | 0.301 |
| tt_85 | 0.800 | 1264 | 158 | 5.683 | 0.83 | 34.2 | 56.2 | 76 | 3.29 (tail) | 452 | 0.514 |
| ss_27 | 0.800 | 1278 | 160 | 4.399 | 0.92 | 36.1 | 54.3 | 83 | 3.24 (tail) | 486 | 0.407 |
| ss_m40 | 0.800 | 1312 | 164 | 3.303 | 1.08 | 39.5 | 50.9 | 95 | 3.16 (tail) | 503 | 0.290 |
| ss_85 | 0.800 | 1270 | 159 | 5.701 | 0.82 | 34.8 | 55.5 | 76 | 3.20 (tail) | 478 | 0.504 |
| ff_27 | 0.800 | 1266 | 158 | 4.551 | 0.93 | 34.6 | 55.8 | 83 | 3.46 (tail) | 431 | 0.429 |
| ff_m40 | 0.800 | 1301 | 163 | 3.567 | 1.09 | 38.0 | 52.4 | 95 | 3.36 (tail) | 446 | 0.311 |
| ff_85 | 0.800 | 1254 | 157 | 5.650 | 0.83 | 33.5 | 56.9 | 76 | 3.40 (tail) | 424 | 0.525 |
| sf_27 | 0.800 | 1270 | 159 | 4.108 | 0.92 | 36.1 | 54.3 | 83 | 3.21 (tail) | 501 | 0.383 |
| sf_m40 | 0.800 | 1302 | 163 | 2.725 | 1.08 | 39.4 | 50.9 | 95 | 3.12 (tail) | 520 | 0.264 |
| sf_85 | 0.800 | 1262 | 158 | 5.215 | 0.83 | 34.9 | 55.5 | 76 | 3.16 (tail) | 493 | 0.478 |
| fs_27 | 0.800 | 1274 | 159 | 4.944 | 0.92 | 34.6 | 55.7 | 83 | 3.50 (tail) | 416 | 0.456 |
| fs_m40 | 0.800 | 1310 | 164 | 3.786 | 1.09 | 38.0 | 52.4 | 95 | 3.40 (tail) | 431 | 0.336 |
| fs_85 | 0.800 | 1251 | 156 | 5.799 | 0.83 | 33.5 | 56.9 | 76 | 3.44 (tail) | 410 | 0.550 |

| corner | Itail (uA) | A | T at DC | Rof (GOhm) | crossover (MHz) | lag (deg) | margin (deg) | T at 10 kHz | lowest pole (MHz) | Cs (fF) | tail node (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.800 | 1272 | 159 | 5.244 | 0.92 | 35.5 | 54.9 | 83 | 3.31 (tail) | 452 | 0.477 |
| tt_m40 | 0.800 | 1306 | 163 | 3.450 | 1.08 | 39.0 | 51.4 | 95 | 3.21 (tail) | 479 | 0.297 |
| tt_85 | 0.800 | 1264 | 158 | 6.257 | 0.83 | 34.2 | 56.2 | 76 | 3.28 (tail) | 437 | 0.620 |
| ss_27 | 0.800 | 1278 | 160 | 4.947 | 0.92 | 36.2 | 54.2 | 83 | 3.20 (tail) | 480 | 0.452 |
| ss_m40 | 0.800 | 1312 | 164 | 2.918 | 1.07 | 39.7 | 50.6 | 95 | 3.10 (tail) | 510 | 0.273 |
| ss_85 | 0.800 | 1270 | 159 | 6.186 | 0.82 | 34.9 | 55.4 | 76 | 3.17 (tail) | 465 | 0.595 |
| ff_27 | 0.800 | 1266 | 158 | 5.563 | 0.93 | 34.7 | 55.7 | 83 | 3.44 (tail) | 421 | 0.501 |
| ff_m40 | 0.800 | 1301 | 163 | 3.630 | 1.09 | 38.1 | 52.2 | 95 | 3.32 (tail) | 446 | 0.321 |
| ff_85 | 0.800 | 1254 | 157 | 6.318 | 0.83 | 33.5 | 56.9 | 76 | 3.40 (tail) | 408 | 0.646 |
| sf_27 | 0.800 | 1270 | 159 | 5.053 | 0.92 | 36.1 | 54.3 | 83 | 3.20 (tail) | 488 | 0.464 |
| sf_m40 | 0.800 | 1302 | 163 | 3.127 | 1.08 | 39.6 | 50.8 | 95 | 3.10 (tail) | 517 | 0.285 |
| sf_85 | 0.800 | 1262 | 158 | 6.180 | 0.83 | 34.8 | 55.5 | 76 | 3.17 (tail) | 472 | 0.607 |
| fs_27 | 0.800 | 1274 | 159 | 5.451 | 0.92 | 34.9 | 55.5 | 83 | 3.44 (tail) | 413 | 0.490 |
| fs_m40 | 0.800 | 1310 | 164 | 3.599 | 1.09 | 38.3 | 52.0 | 95 | 3.32 (tail) | 439 | 0.310 |
| fs_85 | 0.800 | 1251 | 156 | 6.268 | 0.83 | 33.6 | 56.8 | 76 | 3.41 (tail) | 400 | 0.634 |

Candidates tried, in order:

| k | MIM units | worst lag (deg) | at | worst T at 10 kHz | at |
| --- | --- | --- | --- | --- | --- |
| 1/2 | 1 | 62.3 | ss_m40 | 124 | fs_85 |
| 1/4 | 1 | 39.7 | ss_m40 | 76 | fs_85 |

Predicted sigma of Itail over mismatch at tt 27 C: 7.20 % (copy 5.43 %, IB sink 2.69 %, amplifier diode and partner 3.65 %, k Iref device and its reference 1.35 %).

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
