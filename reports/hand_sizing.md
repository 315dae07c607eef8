# Hand sizing of the input pairs

Each input-pair cell holds two pair halves and the two halves of its tail current switch, all four of one type and size and built from unit fingers of W 5 um and L 1 um. A half runs at 0.4 uA of the 0.8 uA tail with about 0.5 V from drain to source. The tail device Ms takes about 0.1 V, so the source of a conducting half sits 0.1 V from its body (the substrate for the nfet, the well at 1.8 V for the pfet).

The sizes that `sizing/hand.toml` now holds are below. The N pair was first tried at 40/1, and its cold exit (see Conclusion) moved it to 80/1. The operating points that follow are for the sizes in this table, and the 40/1 first try appears with the wider N halves under Conclusion.

| cell | device | fingers per device | W/L per device | devices per cell | gate area per device | gate area per cell |
| --- | --- | --- | --- | --- | --- | --- |
| `ht_pair_n` | nfet_01v8 | 16 | 80/1 | 4 | 80 um² | 320 um² |
| `ht_pair_p` | pfet_01v8 | 40 | 200/1 | 4 | 200 um² | 800 um² |

The two cells hold 1120 um² of gate.

## Operating points

You can reproduce every figure in this report with `make hand-sizing` (see Runs). Its deck draws each device as the cells draw it, as one kit instance per finger of W 5 um and L 1 um with no nf: 16 instances of nfet_01v8 for the N half and 40 of pfet_01v8 for the P half. Every instance carries the diffusion that Magic extracts for one finger of the pair cells, a drain of 1.525 um² and 10.61 um and a source of 0.8 um² and 5.32 um (half of the strip that the two fingers of a unit share). The deck loads the kit's combined library once at one corner. A DC sweep of the gate in 0.5 mV steps finds the voltage that gives 0.4 uA at a drain-source voltage of 0.5 V, and an operating point at that voltage gives the small-signal figures, each summed over the instances of the device. Cgs and Cgg include the gate overlaps, as the gm/ID tables do, and Csb and Cdb are the junction capacitance plus the intrinsic one. All figures are for one device.

The figures replace those of an earlier set of decks that drew each device as one instance with nf fingers, whose current the kit does not scale linearly with nf. Against those decks the exit points moved by −1 to +3 mV for the N devices and up by 3 to 8 mV for the P pair.

nfet_01v8, 80/1:

| corner | VSB (V) | VGS (V) | VTH (V) | gm (uS) | gm/ID (1/V) | gds (nS) | Cgs (fF) | Cgg (fF) | Csb (fF) | Cdb (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 0 | 0.419 | 0.589 | 10.22 | 25.5 | 85.1 | 190 | 310 | 66 | 63 |
| tt 27 C | 0.1 | 0.444 | 0.615 | 10.37 | 25.9 | 85.2 | 190 | 304 | 61 | 59 |
| tt −40 C | 0 | 0.495 | 0.650 | 12.77 | 31.9 | 103.3 | 209 | 324 | 66 | 63 |
| tt −40 C | 0.1 | 0.520 | 0.675 | 12.94 | 32.3 | 103.3 | 208 | 319 | 62 | 60 |
| tt 85 C | 0 | 0.353 | 0.537 | 8.64 | 21.6 | 74.5 | 180 | 302 | 66 | 63 |
| tt 85 C | 0.1 | 0.379 | 0.563 | 8.78 | 21.9 | 74.6 | 179 | 296 | 61 | 60 |
| ss 27 C | 0 | 0.436 | 0.605 | 10.21 | 25.5 | 85.5 | 190 | 309 | 71 | 69 |
| ss 27 C | 0.1 | 0.461 | 0.631 | 10.37 | 25.9 | 85.5 | 189 | 303 | 66 | 66 |
| ss −40 C | 0 | 0.512 | 0.666 | 12.76 | 31.9 | 103.7 | 209 | 323 | 72 | 69 |
| ss −40 C | 0.1 | 0.536 | 0.690 | 12.93 | 32.3 | 103.7 | 208 | 318 | 67 | 66 |
| ss 85 C | 0 | 0.370 | 0.553 | 8.64 | 21.6 | 74.8 | 180 | 301 | 71 | 69 |
| ss 85 C | 0.1 | 0.396 | 0.579 | 8.78 | 21.9 | 74.9 | 179 | 295 | 66 | 66 |
| ff 27 C | 0 | 0.402 | 0.574 | 10.22 | 25.5 | 84.8 | 190 | 311 | 60 | 55 |
| ff 27 C | 0.1 | 0.428 | 0.599 | 10.37 | 25.9 | 84.9 | 190 | 305 | 55 | 53 |
| ff −40 C | 0 | 0.479 | 0.634 | 12.77 | 31.9 | 102.9 | 209 | 325 | 60 | 56 |
| ff −40 C | 0.1 | 0.504 | 0.659 | 12.94 | 32.4 | 102.9 | 209 | 320 | 56 | 53 |
| ff 85 C | 0 | 0.336 | 0.521 | 8.64 | 21.6 | 74.2 | 180 | 303 | 60 | 56 |
| ff 85 C | 0.1 | 0.362 | 0.547 | 8.78 | 21.9 | 74.3 | 179 | 297 | 55 | 53 |
| sf 27 C | 0 | 0.390 | 0.560 | 10.21 | 25.5 | 85.1 | 190 | 310 | 57 | 53 |
| sf 27 C | 0.1 | 0.415 | 0.586 | 10.37 | 25.9 | 85.2 | 190 | 304 | 53 | 50 |
| sf −40 C | 0 | 0.467 | 0.621 | 12.76 | 31.9 | 103.2 | 209 | 325 | 58 | 53 |
| sf −40 C | 0.1 | 0.491 | 0.645 | 12.93 | 32.3 | 103.3 | 209 | 320 | 54 | 50 |
| sf 85 C | 0 | 0.324 | 0.508 | 8.64 | 21.6 | 74.5 | 180 | 302 | 57 | 53 |
| sf 85 C | 0.1 | 0.349 | 0.534 | 8.78 | 21.9 | 74.6 | 179 | 296 | 53 | 50 |
| fs 27 C | 0 | 0.448 | 0.619 | 10.22 | 25.5 | 85.1 | 190 | 310 | 73 | 72 |
| fs 27 C | 0.1 | 0.473 | 0.644 | 10.37 | 25.9 | 85.2 | 189 | 304 | 68 | 68 |
| fs −40 C | 0 | 0.524 | 0.679 | 12.77 | 31.9 | 103.3 | 209 | 324 | 74 | 72 |
| fs −40 C | 0.1 | 0.549 | 0.704 | 12.94 | 32.3 | 103.3 | 208 | 319 | 69 | 68 |
| fs 85 C | 0 | 0.382 | 0.566 | 8.64 | 21.6 | 74.5 | 180 | 302 | 74 | 72 |
| fs 85 C | 0.1 | 0.408 | 0.592 | 8.78 | 21.9 | 74.6 | 179 | 296 | 69 | 69 |

pfet_01v8, 200/1 (voltages as magnitudes):

| corner | VSB (V) | VSG (V) | VTH (V) | gm (uS) | gm/ID (1/V) | gds (nS) | Cgs (fF) | Cgg (fF) | Csb (fF) | Cdb (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 0 | 0.778 | 1.022 | 8.35 | 20.9 | 21.5 | 248 | 534 | 115 | 121 |
| tt 27 C | 0.1 | 0.806 | 1.048 | 8.35 | 20.9 | 21.6 | 247 | 518 | 108 | 115 |
| tt −40 C | 0 | 0.929 | 1.127 | 8.53 | 21.3 | 23.2 | 277 | 550 | 115 | 120 |
| tt −40 C | 0.1 | 0.957 | 1.152 | 8.57 | 21.4 | 23.2 | 279 | 538 | 108 | 115 |
| tt 85 C | 0 | 0.661 | 0.931 | 8.05 | 20.1 | 20.7 | 248 | 539 | 119 | 124 |
| tt 85 C | 0.1 | 0.689 | 0.959 | 8.08 | 20.2 | 20.8 | 247 | 522 | 111 | 118 |
| ss 27 C | 0 | 0.791 | 1.034 | 8.32 | 20.8 | 21.3 | 249 | 534 | 119 | 126 |
| ss 27 C | 0.1 | 0.819 | 1.060 | 8.32 | 20.8 | 21.4 | 248 | 518 | 112 | 121 |
| ss −40 C | 0 | 0.942 | 1.139 | 8.52 | 21.3 | 23.0 | 279 | 551 | 120 | 125 |
| ss −40 C | 0.1 | 0.970 | 1.164 | 8.56 | 21.4 | 23.0 | 281 | 539 | 113 | 120 |
| ss 85 C | 0 | 0.674 | 0.943 | 8.04 | 20.1 | 20.6 | 249 | 538 | 123 | 130 |
| ss 85 C | 0.1 | 0.702 | 0.971 | 8.07 | 20.2 | 20.6 | 248 | 521 | 115 | 124 |
| ff 27 C | 0 | 0.765 | 1.010 | 8.38 | 20.9 | 21.7 | 247 | 534 | 109 | 114 |
| ff 27 C | 0.1 | 0.793 | 1.037 | 8.38 | 20.9 | 21.7 | 246 | 518 | 103 | 109 |
| ff −40 C | 0 | 0.917 | 1.115 | 8.55 | 21.4 | 23.4 | 275 | 550 | 110 | 113 |
| ff −40 C | 0.1 | 0.944 | 1.140 | 8.58 | 21.4 | 23.3 | 277 | 538 | 103 | 108 |
| ff 85 C | 0 | 0.648 | 0.919 | 8.07 | 20.2 | 21.0 | 248 | 539 | 113 | 117 |
| ff 85 C | 0.1 | 0.676 | 0.947 | 8.10 | 20.3 | 20.9 | 247 | 522 | 106 | 112 |
| sf 27 C | 0 | 0.822 | 1.066 | 8.35 | 20.9 | 21.5 | 248 | 533 | 121 | 129 |
| sf 27 C | 0.1 | 0.850 | 1.092 | 8.34 | 20.9 | 21.5 | 248 | 518 | 114 | 124 |
| sf −40 C | 0 | 0.973 | 1.170 | 8.53 | 21.3 | 23.2 | 277 | 550 | 121 | 128 |
| sf −40 C | 0.1 | 1.001 | 1.196 | 8.57 | 21.4 | 23.2 | 279 | 538 | 114 | 123 |
| sf 85 C | 0 | 0.705 | 0.975 | 8.05 | 20.1 | 20.7 | 248 | 538 | 125 | 132 |
| sf 85 C | 0.1 | 0.733 | 1.002 | 8.08 | 20.2 | 20.8 | 248 | 521 | 117 | 126 |
| fs 27 C | 0 | 0.734 | 0.978 | 8.35 | 20.9 | 21.5 | 248 | 534 | 108 | 111 |
| fs 27 C | 0.1 | 0.762 | 1.005 | 8.35 | 20.9 | 21.6 | 247 | 519 | 101 | 107 |
| fs −40 C | 0 | 0.886 | 1.083 | 8.53 | 21.3 | 23.2 | 277 | 551 | 108 | 111 |
| fs −40 C | 0.1 | 0.913 | 1.108 | 8.57 | 21.4 | 23.2 | 279 | 539 | 102 | 106 |
| fs 85 C | 0 | 0.617 | 0.888 | 8.05 | 20.1 | 20.8 | 248 | 539 | 111 | 114 |
| fs 85 C | 0.1 | 0.645 | 0.915 | 8.09 | 20.2 | 20.8 | 247 | 522 | 104 | 109 |

The 0.1 V source offset raises VGS by 25 to 26 mV on the nfet and by 27 to 28 mV on the pfet. It raises the nfet's gm by 1.3 to 1.6 % and moves the pfet's by less than 0.5 %. At one temperature, gm, gm/ID and the gate capacitances hardly differ between the process corners, because both devices run near weak inversion, where the current sets gm.

### Inversion level

gm/ID at 4 nA and VSB 0.1 V gives each device's weak-inversion plateau at each corner. The inversion coefficient IC follows from the ratio r of gm/ID at 0.4 uA to the plateau, with r = 2/(1 + sqrt(1 + 4 IC)). Weak inversion means IC below about 0.1.

| corner | nfet gm/ID | nfet plateau | nfet IC | pfet gm/ID | pfet plateau | pfet IC |
| --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 25.9 | 27.7 | 0.07 | 20.9 | 28.9 | 0.53 |
| tt −40 C | 32.3 | 35.5 | 0.11 | 21.4 | 33.7 | 0.90 |
| tt 85 C | 21.9 | 23.2 | 0.06 | 20.2 | 24.8 | 0.28 |
| ss 27 C | 25.9 | 27.7 | 0.07 | 20.8 | 28.9 | 0.54 |
| ss −40 C | 32.3 | 35.5 | 0.11 | 21.4 | 33.6 | 0.90 |
| ss 85 C | 21.9 | 23.2 | 0.06 | 20.2 | 24.8 | 0.28 |
| ff 27 C | 25.9 | 27.6 | 0.07 | 20.9 | 28.9 | 0.53 |
| ff −40 C | 32.4 | 35.5 | 0.11 | 21.4 | 33.7 | 0.90 |
| ff 85 C | 21.9 | 23.2 | 0.06 | 20.3 | 24.8 | 0.28 |
| sf 27 C | 25.9 | 27.7 | 0.07 | 20.9 | 28.9 | 0.53 |
| sf −40 C | 32.3 | 35.5 | 0.11 | 21.4 | 33.7 | 0.90 |
| sf 85 C | 21.9 | 23.2 | 0.06 | 20.2 | 24.8 | 0.28 |
| fs 27 C | 25.9 | 27.7 | 0.07 | 20.9 | 28.9 | 0.53 |
| fs −40 C | 32.3 | 35.5 | 0.11 | 21.4 | 33.7 | 0.90 |
| fs 85 C | 21.9 | 23.2 | 0.06 | 20.2 | 24.8 | 0.28 |

The nfet is in weak inversion at 27 and 85 C (IC 0.06 to 0.07) and at its edge at −40 C (IC 0.11), and more width can add at most 6 to 10 % to its gm. The pfet is in moderate inversion at every corner (IC 0.28 to 0.90).

## Bandwidth and exit points

The UGB into the 1 pF load is gm/(2π CL) with gm of one half, at VSB 0.1 V. The pole at the tail node from the pair halves alone is gm/(2π(Cgs + Csb)).

| corner | N gm (uS) | N UGB (MHz) | P gm (uS) | P UGB (MHz) | both UGB (MHz) | N pole (MHz) | P pole (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 10.37 | 1.65 | 8.35 | 1.33 | 2.98 | 6.6 | 3.7 |
| tt −40 C | 12.94 | 2.06 | 8.57 | 1.36 | 3.42 | 7.6 | 3.5 |
| tt 85 C | 8.78 | 1.40 | 8.08 | 1.29 | 2.68 | 5.8 | 3.6 |
| ss 27 C | 10.37 | 1.65 | 8.32 | 1.32 | 2.97 | 6.5 | 3.7 |
| ss −40 C | 12.93 | 2.06 | 8.56 | 1.36 | 3.42 | 7.5 | 3.5 |
| ss 85 C | 8.78 | 1.40 | 8.07 | 1.28 | 2.68 | 5.7 | 3.5 |
| ff 27 C | 10.37 | 1.65 | 8.38 | 1.33 | 2.98 | 6.7 | 3.8 |
| ff −40 C | 12.94 | 2.06 | 8.58 | 1.37 | 3.43 | 7.8 | 3.6 |
| ff 85 C | 8.78 | 1.40 | 8.10 | 1.29 | 2.69 | 6.0 | 3.7 |
| sf 27 C | 10.37 | 1.65 | 8.34 | 1.33 | 2.98 | 6.8 | 3.7 |
| sf −40 C | 12.93 | 2.06 | 8.57 | 1.36 | 3.42 | 7.8 | 3.5 |
| sf 85 C | 8.78 | 1.40 | 8.08 | 1.29 | 2.68 | 6.0 | 3.5 |
| fs 27 C | 10.37 | 1.65 | 8.35 | 1.33 | 2.98 | 6.4 | 3.8 |
| fs −40 C | 12.94 | 2.06 | 8.57 | 1.36 | 3.42 | 7.4 | 3.6 |
| fs 85 C | 8.78 | 1.40 | 8.09 | 1.29 | 2.68 | 5.6 | 3.7 |

Where both pairs conduct, their gm add and the UGB into 1 pF rises to 2.7 MHz at 85 C, 3.0 MHz at 27 C and 3.4 MHz at −40 C. A UGB of 1 MHz there needs about 3.4 pF at OUT. The pair size cannot lower it much, because a device near weak inversion has its gm set by its current.

### Exit points

The lowest VCM at which the N pair keeps 0.1 V across its tail is VGS + 0.1 V, and the highest VCM at which the P pair keeps it is 1.8 V − VSG − 0.1 V. Both use VGS at VSB 0.1 V, where the source actually sits. The window is the P pair's highest VCM less the N pair's lowest.

| corner | N VGS (V) | N lowest VCM (V) | P VSG (V) | P highest VCM (V) | window (mV) |
| --- | --- | --- | --- | --- | --- |
| tt 27 C | 0.444 | 0.544 | 0.806 | 0.894 | 350 |
| tt −40 C | 0.520 | 0.620 | 0.957 | 0.743 | 123 |
| tt 85 C | 0.379 | 0.479 | 0.689 | 1.011 | 532 |
| ss 27 C | 0.461 | 0.561 | 0.819 | 0.881 | 320 |
| ss −40 C | 0.536 | 0.636 | 0.970 | 0.730 | 94 |
| ss 85 C | 0.396 | 0.496 | 0.702 | 0.998 | 502 |
| ff 27 C | 0.428 | 0.528 | 0.793 | 0.907 | 379 |
| ff −40 C | 0.504 | 0.604 | 0.944 | 0.756 | 152 |
| ff 85 C | 0.362 | 0.462 | 0.676 | 1.024 | 562 |
| sf 27 C | 0.415 | 0.515 | 0.850 | 0.850 | 335 |
| sf −40 C | 0.491 | 0.591 | 1.001 | 0.699 | 108 |
| sf 85 C | 0.349 | 0.449 | 0.733 | 0.967 | 518 |
| fs 27 C | 0.473 | 0.573 | 0.762 | 0.938 | 364 |
| fs −40 C | 0.549 | 0.649 | 0.913 | 0.787 | 138 |
| fs 85 C | 0.408 | 0.508 | 0.645 | 1.055 | 547 |

The window is narrowest at the cold corners, from 94 mV at ss −40 C to 152 mV at ff −40 C, and it exceeds 0.5 V at every 85 C corner.

Note that in the kit's combined library the sf section carries the fast nfet and the slow pfet, and fs the reverse, although the library's header describes sf as slow N and fast P. At 27 C and VSB 0.1 V the printed nfet threshold is 0.586 V at sf, 0.615 V at tt and 0.644 V at fs, and the pfet's magnitude is 1.092 V, 1.048 V and 1.005 V. The worst N exit therefore falls at fs (0.649 V at −40 C) and the worst P exit at sf (0.699 V at −40 C).

The N tail loop's own benches give a lower limit for the N side. In N tail loop at every corner (section Compliance), the tail current falls 5 % at VCM 0.32 V (sf, 85 C) to 0.52 V (fs, −40 C), which is 0.12 to 0.13 V below the N exits here at every corner. The exits here assume 0.1 V across Ms, so they are the more cautious of the two. The cause of the difference was not examined.

### Comparison with the plan

The plan's figures are from haytail architecture (section Exit band and tail current switch) and from Design review of the haytail plan (R4, R13, T4 and the section Checked and found sound by the reviewers).

| figure | plan | these runs | difference |
| --- | --- | --- | --- |
| N pair lowest VCM, ss −40 C | about 0.6 V (R4) | 0.636 V at 80/1, 0.658 V at 40/1 | 36 mV higher at 80/1 |
| N pair lowest VCM, worst cold corner | at most 0.67 V for the N switch (R13) | 0.649 V at fs −40 C | 21 mV below the limit |
| N exit, below the handover | about 0.55 V cold, about 0.4 V hot (architecture) | 0.591 to 0.649 V cold, 0.449 to 0.508 V hot | 0.04 to 0.10 V higher cold, 0.05 to 0.11 V hot |
| P half-current point, 27 C corners | 0.87 to 0.95 V (R13) | 0.850 V (sf) to 0.938 V (fs) | 12 to 20 mV lower |
| P exit, sf −40 C | 0.695 V (architecture) | 0.699 V | 4 mV higher |
| window between the pairs, cold corners | 91 to 146 mV (Checked and found sound) | 94 mV (ss) to 152 mV (ff) | 3 to 6 mV wider |
| gm of a half, P against N, ss −40 C | 8.6 against 12.9 uS (architecture) | 8.56 against 12.93 uS | agrees |

The N exit at ss −40 C lies 36 mV above R4's figure. Each 10 mV less across Ms lowers it by about 12 mV, because VGS moves by about 0.25 V a volt of VSB, so 85 mV across Ms gives 0.618 V (interpolated between the two VSB points). The P pair's spread over the 27 C corners is the plan's moved down by 12 to 20 mV, and the cold window now agrees with the plan's within 6 mV. The architecture's 0.695 V for the P exit at sf −40 C is the figure of the earlier nf decks, and this run gives 0.699 V.

The plan now places one complementary handover just above the N exit and at least 0.15 V below the P exit (T4, which supersedes the P placement of R13). With the exits of this report that rule leaves no room at four of the five cold corners. The P exit less 0.15 V is 0.549 V at sf −40 C against an N exit of 0.591 V, 0.580 V at ss −40 C against 0.636 V, 0.593 V at tt −40 C against 0.620 V and 0.637 V at fs −40 C against 0.649 V. Only ff −40 C leaves 2 mV. With the N tail loop's measured limit of 0.46 to 0.52 V cold instead, there is room at every cold corner. Whether the plan's handover fits therefore depends on which of the two N limits holds, and this report cannot settle it.

## Noise

The white floor of the N pair is estimated as follows. In weak inversion each half's drain current carries shot noise of density 2qID. Referred to its gate through gm, and with the two halves added in power, this gives an input density of 4qID/gm², which equals 4kT·n/gm with n taken from the measured gm/ID. The density is integrated from 1 Hz to 10 kHz.

| corner | gm (uS) | density, hand (nV/√Hz) | white floor, hand (uVrms) | white floor, kit model (uVrms) | kit model with flicker (uVrms) |
| --- | --- | --- | --- | --- | --- |
| tt 27 C | 10.37 | 49 | 4.9 | 6.2 | 13.9 |
| tt −40 C | 12.94 | 39 | 3.9 | 4.8 | 12.2 |
| tt 85 C | 8.78 | 58 | 5.8 | 7.3 | 15.4 |
| ss 27 C | 10.37 | 49 | 4.9 | 6.2 | 13.9 |
| ss −40 C | 12.93 | 39 | 3.9 | 4.8 | 12.2 |
| ss 85 C | 8.78 | 58 | 5.8 | 7.3 | 15.4 |
| ff 27 C | 10.37 | 49 | 4.9 | 6.1 | 13.9 |
| ff −40 C | 12.94 | 39 | 3.9 | 4.8 | 12.2 |
| ff 85 C | 8.78 | 58 | 5.8 | 7.3 | 15.4 |
| sf 27 C | 10.37 | 49 | 4.9 | 6.2 | 13.9 |
| sf −40 C | 12.93 | 39 | 3.9 | 4.8 | 12.2 |
| sf 85 C | 8.78 | 58 | 5.8 | 7.3 | 15.4 |
| fs 27 C | 10.37 | 49 | 4.9 | 6.2 | 13.9 |
| fs −40 C | 12.94 | 39 | 3.9 | 4.8 | 12.2 |
| fs 85 C | 8.78 | 58 | 5.8 | 7.3 | 15.4 |

The kit-model columns come from a noise analysis of the N half at VSB 0.1 V with its gate driven and its drain current sensed, scaled by √2 for the pair. The model's white floor is its mean density from 1 to 10 MHz taken over a 10 kHz band, and the last column integrates the model's full density from 1 Hz to 10 kHz. The plan's white floor of about 4.8 uVrms (R8) is within 2 % of the hand figure at tt 27 C. The kit's noise model puts the white floor 1.23 to 1.26 times above the hand formula. Against the 5 uVrms row (stretch), the N pair alone sits below the row by hand at 27 and −40 C and above it at 85 C. In the model it is above the row except at −40 C, and once its flicker noise is counted it is 2.4 to 3.1 times above the row, before the fold and mirror devices add their share. The earlier nf decks of the 40/1 device put it near four times above the row, which no longer holds for the 80/1 half. The row stays out of reach, which agrees with the design review (R8).

## Conclusion

`ht_pair_p` at 200/1 is a sensible first size. Its half-current point over the 27 C corners lies 12 to 20 mV below the plan's, and more width would double a Cgs of 246 to 281 fF at a tail node whose pole from the pair halves alone is already 3.5 to 3.8 MHz. The switch halves, Ms and wiring lower that pole further.

`ht_pair_n` at 40/1 is right for gm and noise but too narrow for its cold exit. At fs −40 C it exits at 0.671 V, above the N switch's 0.67 V limit. Wider N halves were run at every corner at VSB 0.1 V.

| corner | N device | fingers | VGS (V) | lowest VCM (V) | gm (uS) | gm/ID (1/V) | Cgs (fF) | Csb (fF) | pole, pair halves alone (MHz) | gate area per cell |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 40/1 | 8 | 0.471 | 0.571 | 10.13 | 25.3 | 107 | 32 | 11.6 | 160 um² |
| tt 27 C | 80/1 | 16 | 0.444 | 0.544 | 10.37 | 25.9 | 190 | 61 | 6.6 | 320 um² |
| tt 27 C | 160/1 | 32 | 0.418 | 0.518 | 10.57 | 26.4 | 332 | 116 | 3.8 | 640 um² |
| tt −40 C | 40/1 | 8 | 0.542 | 0.642 | 12.51 | 31.3 | 117 | 32 | 13.3 | 160 um² |
| tt −40 C | 80/1 | 16 | 0.520 | 0.620 | 12.94 | 32.3 | 208 | 62 | 7.6 | 320 um² |
| tt −40 C | 160/1 | 32 | 0.499 | 0.599 | 13.29 | 33.2 | 368 | 117 | 4.4 | 640 um² |
| tt 85 C | 40/1 | 8 | 0.411 | 0.511 | 8.61 | 21.5 | 102 | 32 | 10.2 | 160 um² |
| tt 85 C | 80/1 | 16 | 0.379 | 0.479 | 8.78 | 21.9 | 179 | 61 | 5.8 | 320 um² |
| tt 85 C | 160/1 | 32 | 0.347 | 0.447 | 8.92 | 22.3 | 313 | 116 | 3.3 | 640 um² |
| ss 27 C | 40/1 | 8 | 0.488 | 0.588 | 10.13 | 25.3 | 107 | 35 | 11.4 | 160 um² |
| ss 27 C | 80/1 | 16 | 0.461 | 0.561 | 10.37 | 25.9 | 189 | 66 | 6.5 | 320 um² |
| ss 27 C | 160/1 | 32 | 0.434 | 0.534 | 10.57 | 26.4 | 332 | 126 | 3.7 | 640 um² |
| ss −40 C | 40/1 | 8 | 0.558 | 0.658 | 12.50 | 31.2 | 117 | 35 | 13.1 | 160 um² |
| ss −40 C | 80/1 | 16 | 0.536 | 0.636 | 12.93 | 32.3 | 208 | 67 | 7.5 | 320 um² |
| ss −40 C | 160/1 | 32 | 0.515 | 0.615 | 13.29 | 33.2 | 367 | 127 | 4.3 | 640 um² |
| ss 85 C | 40/1 | 8 | 0.427 | 0.527 | 8.61 | 21.5 | 101 | 35 | 10.0 | 160 um² |
| ss 85 C | 80/1 | 16 | 0.396 | 0.496 | 8.78 | 21.9 | 179 | 66 | 5.7 | 320 um² |
| ss 85 C | 160/1 | 32 | 0.364 | 0.464 | 8.92 | 22.3 | 312 | 126 | 3.2 | 640 um² |
| ff 27 C | 40/1 | 8 | 0.455 | 0.555 | 10.14 | 25.3 | 107 | 29 | 11.8 | 160 um² |
| ff 27 C | 80/1 | 16 | 0.428 | 0.528 | 10.37 | 25.9 | 190 | 55 | 6.7 | 320 um² |
| ff 27 C | 160/1 | 32 | 0.401 | 0.501 | 10.57 | 26.4 | 333 | 104 | 3.8 | 640 um² |
| ff −40 C | 40/1 | 8 | 0.526 | 0.626 | 12.51 | 31.3 | 117 | 30 | 13.6 | 160 um² |
| ff −40 C | 80/1 | 16 | 0.504 | 0.604 | 12.94 | 32.4 | 209 | 56 | 7.8 | 320 um² |
| ff −40 C | 160/1 | 32 | 0.483 | 0.583 | 13.30 | 33.2 | 368 | 106 | 4.5 | 640 um² |
| ff 85 C | 40/1 | 8 | 0.394 | 0.494 | 8.61 | 21.5 | 102 | 29 | 10.5 | 160 um² |
| ff 85 C | 80/1 | 16 | 0.362 | 0.462 | 8.78 | 21.9 | 179 | 55 | 6.0 | 320 um² |
| ff 85 C | 160/1 | 32 | 0.330 | 0.430 | 8.92 | 22.3 | 313 | 104 | 3.4 | 640 um² |
| sf 27 C | 40/1 | 8 | 0.442 | 0.542 | 10.13 | 25.3 | 107 | 28 | 11.9 | 160 um² |
| sf 27 C | 80/1 | 16 | 0.415 | 0.515 | 10.37 | 25.9 | 190 | 53 | 6.8 | 320 um² |
| sf 27 C | 160/1 | 32 | 0.389 | 0.489 | 10.57 | 26.4 | 333 | 100 | 3.9 | 640 um² |
| sf −40 C | 40/1 | 8 | 0.513 | 0.613 | 12.50 | 31.3 | 117 | 29 | 13.7 | 160 um² |
| sf −40 C | 80/1 | 16 | 0.491 | 0.591 | 12.93 | 32.3 | 209 | 54 | 7.8 | 320 um² |
| sf −40 C | 160/1 | 32 | 0.470 | 0.570 | 13.29 | 33.2 | 368 | 102 | 4.5 | 640 um² |
| sf 85 C | 40/1 | 8 | 0.381 | 0.481 | 8.61 | 21.5 | 102 | 28 | 10.6 | 160 um² |
| sf 85 C | 80/1 | 16 | 0.349 | 0.449 | 8.78 | 21.9 | 179 | 53 | 6.0 | 320 um² |
| sf 85 C | 160/1 | 32 | 0.318 | 0.418 | 8.92 | 22.3 | 313 | 100 | 3.4 | 640 um² |
| fs 27 C | 40/1 | 8 | 0.501 | 0.601 | 10.13 | 25.3 | 107 | 36 | 11.3 | 160 um² |
| fs 27 C | 80/1 | 16 | 0.473 | 0.573 | 10.37 | 25.9 | 189 | 68 | 6.4 | 320 um² |
| fs 27 C | 160/1 | 32 | 0.447 | 0.547 | 10.57 | 26.4 | 332 | 130 | 3.6 | 640 um² |
| fs −40 C | 40/1 | 8 | 0.571 | 0.671 | 12.51 | 31.3 | 117 | 36 | 13.0 | 160 um² |
| fs −40 C | 80/1 | 16 | 0.549 | 0.649 | 12.94 | 32.3 | 208 | 69 | 7.4 | 320 um² |
| fs −40 C | 160/1 | 32 | 0.528 | 0.628 | 13.30 | 33.2 | 367 | 131 | 4.2 | 640 um² |
| fs 85 C | 40/1 | 8 | 0.440 | 0.540 | 8.61 | 21.5 | 102 | 36 | 10.0 | 160 um² |
| fs 85 C | 80/1 | 16 | 0.408 | 0.508 | 8.78 | 21.9 | 179 | 69 | 5.6 | 320 um² |
| fs 85 C | 160/1 | 32 | 0.377 | 0.477 | 8.92 | 22.3 | 313 | 131 | 3.2 | 640 um² |

The changes that follow from this are below. The first is made in `sizing/hand.toml`, and the others belong to cells that are not built yet.

- `ht_pair_n` at 16 fingers (80/1) for the pair and switch halves. This puts the worst cold exit at 0.649 V (fs −40 C), 21 mV below the N switch's limit. The pole from the pair halves is 2.1 to 2.3 times the P side's at −40 C but only 1.7 to 1.9 times at 27 C and 1.5 to 1.7 times at 85 C, so it stays at twice the P side's at the cold corners alone. The wider half adds about 65 fF to the common-mode source capacitance Cs of the N tail (two Csb of 69 fF instead of 36 fF at fs −40 C), which lowers the matched CMRR wherever Cs dominates the tail admittance.
- `ht_pair_p` unchanged at 200/1.
- The P switch's half-current point at about 0.68 V, below the sf −40 C exit of 0.699 V. This is a bias-cell setting, not a number in the sizing file. With the N switch just above 0.649 V, the two handovers stay about 30 mV apart. If the tool's printed overlap falls below 30 mV, 32 fingers (160/1) give another 21 mV at fs −40 C at 57 % of the pole frequency (4.2 against 7.4 MHz). This placement follows R13, which T4 has since replaced with one handover (see Comparison with the plan).
- A MIM at OUT of about 2.4 pF besides the 1 pF load, if the UGB is to stay near 1 MHz where both pairs conduct.

## Runs

Set PDK_ROOT to the directory that holds sky130A and run `make hand-sizing`. It renders the deck template `src/haytail/hand/pair_op.sp.j2` for each of the 15 corners and runs each deck with `ngspice -b` in a folder of its own (`build/hand_sizing/CORNER`, one thread), side by side on the cores. Each run writes `build/hand_sizing/CORNER.json`, and the last step gathers the 15 files into the tables of this report in `build/hand_sizing/tables.md`. A run fails if ngspice exits with an error or prints one, if a line between the deck's figure markers is not a `name = value` line, or if a figure is missing, and the gathering step fails if a corner is missing. A deck stops if PDK_ROOT is not set. The ss runs print `Warning: Eta0 = -0.00467257 is negative.` for the kit's nfet model card that L = 1 um selects.

| run | corners | figures |
| --- | --- | --- |
| `make hand-sizing` (`python -m haytail.hand run CORNER`, then `python -m haytail.hand tables`) | tt, ss, ff, sf and fs at −40, 27 and 85 C | both devices at VSB 0 and 0.1 V, gm/ID plateau at 4 nA, N pair noise, N halves of 8, 16 and 32 fingers at VSB 0.1 V |

The figures in this report are from `make hand-sizing` on 2026-12-24 with ngspice-45 (as `ngspice -v` prints it) and the sky130A kit. The 15 runs took under a minute on 8 cores.

Not run: the OTA or either pair cell, Ms, the switch halves in their off state, mismatch, noise of the P pair and of the fold and mirror devices, any drain-source voltage other than 0.5 V, and wider or shorter pfets. The exit with 85 mV across Ms is interpolated, not run.
