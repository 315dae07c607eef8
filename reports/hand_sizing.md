# Hand sizing of the input pairs

Each input-pair cell holds two pair halves and the two halves of its tail current switch, all four of one type and size and built from unit fingers of W 5 um and L 1 um. A half runs at 0.4 uA of the 0.8 uA tail with about 0.5 V from drain to source. The tail device Ms takes about 0.1 V, so the source of a conducting half sits 0.1 V from its body (the substrate for the nfet, the well at 1.8 V for the pfet).

The sizes that `sizing/hand.toml` now holds are below. The N pair was first tried at 40/1, and the operating points that follow are for that first try. Its cold exit (see Conclusion) moved it to 80/1.

| cell | device | fingers per device | W/L per device | devices per cell | gate area per device | gate area per cell |
| --- | --- | --- | --- | --- | --- | --- |
| `ht_pair_n` | nfet_01v8 | 16 | 80/1 | 4 | 80 um² | 320 um² |
| `ht_pair_p` | pfet_01v8 | 40 | 200/1 | 4 | 200 um² | 800 um² |

The two cells hold 1120 um² of gate.

## Operating points

You can reproduce every figure in this report with the decks listed under Runs. Note that these decks draw each device as one kit instance with nf fingers, and the kit's nf does not scale a finger's current linearly (the N tail report gives 4.38 times one finger for nf 4 where 4 is meant). The cells draw one instance per finger, so the figures here are not exactly the cells'. For nf 4 the 9.5 % difference in current is about 3 mV of VGS in weak inversion; for the nf 8 and nf 40 devices here it was not measured, and the decks were not run again. Each deck loads the kit's combined library at one corner and draws one instance per device, with W the total width and nf the finger count, as the kit's schematic symbols do. Drain and source diffusion areas follow the same symbols. A DC sweep of the gate in 0.5 mV steps finds the voltage that gives 0.4 uA at a drain-source voltage of 0.5 V, and an operating point at that voltage gives the small-signal figures. Csb and Cdb are the junction capacitance plus the intrinsic one. All figures are for one device.

nfet_01v8, 40/1:

| corner | VSB (V) | VGS (V) | gm (uS) | gm/ID (1/V) | gds (nS) | Cgs (fF) | Csb (fF) | Cdb (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 0 | 0.445 | 9.98 | 25.0 | 73.3 | 96 | 36 | 24 |
| tt 27 C | 0.1 | 0.471 | 10.13 | 25.3 | 73.4 | 95 | 34 | 23 |
| ss −40 C | 0 | 0.532 | 12.40 | 31.0 | 88.1 | 106 | 39 | 26 |
| ss −40 C | 0.1 | 0.557 | 12.56 | 31.4 | 88.2 | 105 | 37 | 25 |
| ff 85 C | 0 | 0.368 | 8.46 | 21.2 | 64.9 | 90 | 33 | 22 |
| ff 85 C | 0.1 | 0.394 | 8.59 | 21.5 | 65.0 | 90 | 31 | 21 |

pfet_01v8, 200/1 (voltages as magnitudes):

| corner | VSB (V) | VSG (V) | gm (uS) | gm/ID (1/V) | gds (nS) | Cgs (fF) | Csb (fF) | Cdb (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 0 | 0.784 | 8.25 | 20.6 | 23.1 | 238 | 114 | 83 |
| tt 27 C | 0.1 | 0.811 | 8.25 | 20.6 | 24.4 | 238 | 107 | 79 |
| ss −40 C | 0 | 0.949 | 8.51 | 21.3 | 24.8 | 275 | 120 | 87 |
| ss −40 C | 0.1 | 0.976 | 8.55 | 21.4 | 26.1 | 277 | 113 | 83 |
| ff 85 C | 0 | 0.653 | 8.04 | 20.1 | 22.7 | 236 | 112 | 81 |
| ff 85 C | 0.1 | 0.681 | 8.06 | 20.2 | 24.0 | 235 | 105 | 76 |

The 0.1 V source offset raises VGS by 25 mV on the nfet and by 27 to 28 mV on the pfet, and it leaves gm nearly unchanged.

### Inversion level

gm/ID at 4 nA and VSB 0.1 V gives each device's weak-inversion plateau at each corner. The inversion coefficient IC follows from the ratio r of gm/ID at 0.4 uA to the plateau, with r = 2/(1 + sqrt(1 + 4 IC)). Weak inversion means IC below about 0.1.

| corner | nfet gm/ID | nfet plateau | nfet IC | pfet gm/ID | pfet plateau | pfet IC |
| --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 25.3 | 27.4 | 0.09 | 20.6 | 29.1 | 0.58 |
| ss −40 C | 31.4 | 35.2 | 0.14 | 21.4 | 33.4 | 0.88 |
| ff 85 C | 21.5 | 23.0 | 0.08 | 20.2 | 25.1 | 0.30 |

The nfet is in weak inversion at 27 and 85 C and at its edge at −40 C, and more width can add at most 7 to 12 % to its gm. The pfet is in moderate inversion at every corner.

## Bandwidth and exit points

The UGB into the 1 pF load is gm/(2π CL) with gm of one half. The lowest VCM at which the N pair keeps 0.1 V across its tail is VGS + 0.1 V, and the highest VCM at which the P pair keeps it is 1.8 V − VSG − 0.1 V. Both use VGS at VSB 0.1 V, where the source actually sits.

| corner | N VGS (V) | N gm (uS) | N UGB (MHz) | N lowest VCM (V) | P VSG (V) | P gm (uS) | P UGB (MHz) | P highest VCM (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 0.471 | 10.13 | 1.61 | 0.571 | 0.811 | 8.25 | 1.31 | 0.889 |
| ss −40 C | 0.557 | 12.56 | 2.00 | 0.657 | 0.976 | 8.55 | 1.36 | 0.724 |
| ff 85 C | 0.394 | 8.59 | 1.37 | 0.494 | 0.681 | 8.06 | 1.28 | 1.019 |

Where both pairs conduct, their gm add and the UGB into 1 pF rises to 2.7 MHz at ff 85 C, 2.9 MHz at tt 27 C and 3.4 MHz at −40 C. A UGB of 1 MHz there needs about 3.4 pF at OUT. The pair size cannot lower it much, because a device near weak inversion has its gm set by its current.

### Exit points at the other corners

The exit points set the switch placements, so the remaining 27 C and −40 C corners were run as well. The window is the P pair's highest VCM less the N pair's lowest.

| corner | N lowest VCM (V) | P highest VCM (V) | window (mV) |
| --- | --- | --- | --- |
| tt 27 C | 0.571 | 0.889 | 318 |
| ss 27 C | 0.586 | 0.876 | 290 |
| ff 27 C | 0.555 | 0.901 | 347 |
| sf 27 C | 0.543 | 0.847 | 304 |
| fs 27 C | 0.598 | 0.931 | 333 |
| tt −40 C | 0.641 | 0.737 | 96 |
| ss −40 C | 0.657 | 0.724 | 68 |
| ff −40 C | 0.625 | 0.749 | 124 |
| sf −40 C | 0.613 | 0.695 | 81 |
| fs −40 C | 0.669 | 0.779 | 110 |

Note that in the kit's combined library the sf section carries the fast nfet and the slow pfet, and fs the reverse, although the library's header describes sf as slow N and fast P. At 27 C and VSB 0.1 V the printed nfet threshold is 0.585 V at sf, 0.613 V at tt and 0.641 V at fs, and the pfet's magnitude is 1.093 V, 1.051 V and 1.009 V. The worst N exit therefore falls at fs and the worst P exit at sf.

### Comparison with the plan

The plan's figures are from haytail architecture (section Exit band and tail current switch) and from Design review of the haytail plan (R4, R13 and the section Checked and found sound by the reviewers).

| figure | plan | these runs | difference |
| --- | --- | --- | --- |
| N pair lowest VCM, ss −40 C | about 0.6 V (VGS 0.515 V plus 85 mV) | 0.657 V (VGS 0.557 V plus 0.1 V) | 57 mV higher |
| N pair lowest VCM, worst cold corner | not given | 0.669 V at fs −40 C | at the N switch's 0.67 V limit |
| P gate for 0.4 uA, tt 27 C | 0.88 V | 0.889 V | agrees |
| P half-current point, 27 C corners | 0.87 to 0.95 V | 0.847 V (sf) to 0.931 V (fs) | 19 to 23 mV lower |
| P exit, cold corners | 0.72 to 0.80 V | 0.695 V (sf) to 0.779 V (fs) | 21 to 25 mV lower |
| window between the pairs, cold corners | 91 to 146 mV | 68 mV (ss) to 124 mV (ff) | 22 to 23 mV narrower |

The N figure differs most. Of its 57 mV, 17 mV is VGS at VSB 0 (0.532 V against 0.515 V), 25 mV is the body effect of the source offset and 15 mV is the 0.1 V across Ms used here against the plan's 85 mV. With 85 mV across Ms the exit at ss −40 C comes to about 0.64 V, interpolated between the two VSB points. The P pair's exit at tt 27 C agrees with the plan, and its spread over the corners is the plan's moved down by about 20 mV. At sf −40 C the P pair exits at 0.695 V, below the 0.70 V at which the P switch is to hand over.

## Noise

The white floor of the N pair is estimated as follows. In weak inversion each half's drain current carries shot noise of density 2qID. Referred to its gate through gm, and with the two halves added in power, this gives an input density of 4qID/gm², which equals 4kT·n/gm with n taken from the measured gm/ID. The density is integrated from 1 Hz to 10 kHz.

| corner | gm (uS) | density, hand (nV/√Hz) | white floor, hand (uVrms) | white floor, kit model (uVrms) | kit model with flicker (uVrms) |
| --- | --- | --- | --- | --- | --- |
| tt 27 C | 10.13 | 50 | 5.0 | 6.6 | 18.9 |
| ss −40 C | 12.56 | 40 | 4.0 | 5.1 | 16.9 |
| ff 85 C | 8.59 | 59 | 5.9 | 7.8 | 20.8 |

The kit-model columns come from a noise analysis of one nfet at VSB 0.1 V with its gate driven and its drain current sensed, scaled by √2 for the pair. The model's white floor is its mean density from 1 to 10 MHz taken over a 10 kHz band, and the last column integrates the model's full density from 1 Hz to 10 kHz. The plan's 4.8 uVrms is 4kT·n/gm with the plateau slope factor n = 1.41, which is 4 % below the hand figure here. The kit's noise model puts the white floor 1.3 times above the hand formula. Against the 5 uVrms row (stretch), the N pair alone sits at the row by hand, above it in the model, and near four times above it once its flicker noise is counted, before the fold and mirror devices add their share. This agrees with the design review (R8).

## Conclusion

`ht_pair_p` at 200/1 is a sensible first size. Its exit at tt 27 C matches the plan, and more width would double a Cgs of 238 to 277 fF at a tail node whose pole from the pair halves alone, gm/(2π(Cgs + Csb)), is already 3.5 to 3.9 MHz. The switch halves, Ms and wiring lower that pole further.

`ht_pair_n` at 40/1 is right for gm and noise but too narrow for its cold exit. At fs −40 C it exits at 0.669 V, which leaves the N switch no room below its 0.67 V limit. Wider devices were run at fs −40 C and VSB 0.1 V.

| N device | fingers | VGS (V) | lowest VCM (V) | gm (uS) | gm/ID (1/V) | Cgs (fF) | Csb (fF) | pole, pair halves alone (MHz) | gate area per cell |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 40/1 | 8 | 0.569 | 0.669 | 12.57 | 31.4 | 105 | 38 | 14.0 | 160 um² |
| 80/1 | 16 | 0.547 | 0.647 | 12.97 | 32.4 | 185 | 70 | 8.1 | 320 um² |
| 160/1 | 32 | 0.526 | 0.626 | 13.30 | 33.3 | 323 | 131 | 4.7 | 640 um² |

The changes that follow from this are below. The first is made in `sizing/hand.toml`; the others belong to cells that are not built yet.

- `ht_pair_n` at 16 fingers (80/1) for the pair and switch halves. This puts the worst cold exit at 0.647 V, 23 mV below the N switch's limit, and keeps the pole from the pair halves at twice the P side's. It adds about 65 fF to the common-mode source capacitance Cs of the N tail (two Csb of 70 fF instead of 38 fF), which lowers the matched CMRR wherever Cs dominates the tail admittance.
- `ht_pair_p` unchanged at 200/1.
- The P switch's half-current point moved below the sf −40 C exit of 0.695 V, to about 0.68 V. This is a bias-cell setting, not a number in the sizing file. With the N switch just above 0.647 V, the two handovers stay about 30 mV apart. If the tool's printed overlap falls below 30 mV, 32 fingers (160/1) give another 21 mV at half the pole frequency.
- A MIM at OUT of about 2.4 pF besides the 1 pF load, if the UGB is to stay near 1 MHz where both pairs conduct.

## Runs

Set PDK_ROOT to the directory that holds sky130A and run each deck in a directory of its own with `ngspice -b`. Every deck runs one thread and prints `name = value` lines. A deck stops if PDK_ROOT is not set. The ss decks print `Eta0 = -0.00264152 is negative` for the kit's nfet model card between L 0.5 and 1 um, which L = 1 um selects. The runs used ngspice 45.

| deck (in hand_sizing/) | corner | figures |
| --- | --- | --- |
| `pair_op_tt_27.sp`, `pair_op_ss_m40.sp`, `pair_op_ff_85.sp` | tt 27 C, ss −40 C, ff 85 C | both devices at VSB 0 and 0.1 V, gm/ID plateau at 4 nA, nfet noise |
| `pair_op_ss_27.sp`, `pair_op_ff_27.sp`, `pair_op_sf_27.sp`, `pair_op_fs_27.sp` | 27 C corners | the same, used for the exit points |
| `pair_op_tt_m40.sp`, `pair_op_ff_m40.sp`, `pair_op_sf_m40.sp`, `pair_op_fs_m40.sp` | −40 C corners | the same, used for the exit points |
| `nfet_wide_fs_m40.sp` | fs −40 C | nfet 80/1 and 160/1 at VSB 0.1 V |

Not run: the OTA or either pair cell, Ms, the switch halves in their off state, mismatch, noise of the P pair and of the fold and mirror devices, 85 C at any corner other than ff, and wider or shorter pfets. The exit with 85 mV across Ms is interpolated, not run.
