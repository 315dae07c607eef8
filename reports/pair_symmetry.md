# Symmetry of the input-pair cells

Each pair cell turns common mode into differential drain current only through what differs between its two drains. The drawn cells order every channel's met2 tracks DP, TAIL, DN and the gate tracks INP, SW, INN, so both drains lie beside the tail and each input is reached from its own row. The met3 straps over the two dummy columns mirror each other with DP and DN exchanged, so both drains take the inner place beside the array.

Each cell alone must hold at least 100 dB from Gm to the common mode to differential transconductance at 10 kHz, which is a tenth of the 80 dB cmrr row in amplitude. The testbench `benches/pair_cm.sp` drives the extracted cell with an ideal tail current and holds both drains with ideal sources.

## Extracted capacitance of each drain

The capacitances are Magic's coupling capacitances in fF, and the last column is DP less DN in aF. Under common mode only the nets that move count, which are the two inputs and the tail, so the differences to INP, INN and TAIL make up the ΔC of the hand check below.

### `ht_pair_n`

| net | DP (fF) | DN (fF) | DP less DN (aF) |
| --- | ---: | ---: | ---: |
| TAIL | 29.713 | 29.713 | -0.4 |
| INP | 5.184 | 1.291 | +3892.8 |
| INN | 1.291 | 5.185 | -3894.1 |
| SW | 5.609 | 5.611 | -1.2 |
| VSS | 10.688 | 10.684 | +4.2 |
| DN to DP | 20.474 | | |

### `ht_pair_p`

| net | DP (fF) | DN (fF) | DP less DN (aF) |
| --- | ---: | ---: | ---: |
| TAIL | 64.897 | 64.897 | -0.4 |
| INP | 12.320 | 2.444 | +9876.9 |
| INN | 2.443 | 12.321 | -9878.2 |
| SW | 12.983 | 12.984 | -1.2 |
| VDD | 24.578 | 24.574 | +4.2 |
| VSS | 0.000 | 0.000 | +0.0 |
| DN to DP | 53.176 | | |

## Common mode to differential current at every corner

| corner | `ht_pair_n` (dB) | `ht_pair_p` (dB) |
| --- | ---: | ---: |
| tt_27 | 160.86 | 158.75 |
| tt_m40 | 162.71 | 159.06 |
| tt_85 | 159.46 | 158.56 |
| ss_27 | 160.84 | 158.72 |
| ss_m40 | 162.70 | 159.05 |
| ss_85 | 159.44 | 158.54 |
| ff_27 | 160.87 | 158.78 |
| ff_m40 | 162.73 | 159.08 |
| ff_85 | 159.48 | 158.58 |
| sf_27 | 160.87 | 158.75 |
| sf_m40 | 162.73 | 159.05 |
| sf_85 | 159.48 | 158.56 |
| fs_27 | 160.84 | 158.75 |
| fs_m40 | 162.70 | 159.06 |
| fs_85 | 159.44 | 158.56 |

The least figure of `ht_pair_n` is 159.44 dB at fs_85, against at least 100 dB.
The least figure of `ht_pair_p` is 158.54 dB at ss_85, against at least 100 dB.

## Hand check at tt 27 C

The hand figure is gm / (2π f ΔC) with gm of one half and its follower gain gm / (gm + gmb + gds) from the gm/ID tables at the testbench's bias, and ΔC the difference above with the tail term scaled by that gain. The tail follows VCM by that gain only, because the body stays at the supply.

| cell | gm (uS) | follower gain | tail term (aF) | input term (aF) | ΔC (aF) | hand (dB) | testbench (dB) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `ht_pair_n` | 10.712 | 0.823 | -0.40 | -1.22 | -1.55 | 160.83 | 160.86 |
| `ht_pair_p` | 8.335 | 0.812 | -0.40 | -1.21 | -1.53 | 158.73 | 158.75 |

## Runs

Every figure comes from one `make signoff` (signoff 1.6c, `signoff run signoff/haytail_ota.toml`): the capacitances from its extracted netlists in `build/signoff/haytail_ota/netlists`, the corner figures from its `spec/values.csv`. `make pair-report` wrote this file from them and fails where the hand figure and the testbench differ by more than 1 dB. Mismatch was not simulated for these rows.
