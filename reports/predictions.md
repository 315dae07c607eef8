# Predictions of the N tail loop

`make size` writes these predictions from the gm/ID tables (`python -m haytail.design`).
The sizing loop chose an input diode of 4 fingers, so k = 1/4, and 1 cap_mim_m3_1 unit(s) of 6.9 x 6.9 um at the gate node of Ms.
Bias: VCM 0.9 V, Iref 0.4 uA, IB 0.4 uA, switch gate 0.0 V.

| corner | Itail (uA) | A | T at DC | Rof (GOhm) | crossover (MHz) | lag (deg) | margin (deg) | T at 10 kHz | lowest pole (MHz) | Cs (fF) | VTAIL (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.800 | 977 | 122 | 0.824 | 1.23 | 26.3 | 64.2 | 88 | 6.9 (amp_input) | 246 | 0.395 |
| tt_m40 | 0.800 | 1010 | 126 | 0.684 | 1.47 | 26.4 | 64.1 | 97 | 8.3 (amp_input) | 248 | 0.339 |
| tt_85 | 0.800 | 915 | 114 | 0.914 | 1.06 | 25.9 | 64.6 | 79 | 6.0 (amp_input) | 244 | 0.448 |
| ss_27 | 0.800 | 982 | 123 | 0.823 | 1.22 | 27.2 | 63.3 | 88 | 6.8 (tail) | 274 | 0.382 |
| ss_m40 | 0.800 | 1016 | 127 | 0.684 | 1.47 | 27.3 | 63.2 | 98 | 8.1 (tail) | 277 | 0.326 |
| ss_85 | 0.800 | 928 | 116 | 0.917 | 1.05 | 26.8 | 63.7 | 80 | 5.9 (tail) | 273 | 0.434 |
| ff_27 | 0.800 | 970 | 121 | 0.825 | 1.23 | 25.3 | 65.2 | 88 | 6.9 (amp_input) | 214 | 0.408 |
| ff_m40 | 0.800 | 1005 | 126 | 0.684 | 1.48 | 25.5 | 65.0 | 97 | 8.3 (amp_input) | 216 | 0.352 |
| ff_85 | 0.800 | 902 | 113 | 0.910 | 1.07 | 24.9 | 65.6 | 79 | 6.0 (amp_input) | 213 | 0.463 |
| sf_27 | 0.800 | 963 | 120 | 0.828 | 1.23 | 25.0 | 65.5 | 87 | 6.9 (amp_input) | 201 | 0.419 |
| sf_m40 | 0.800 | 1002 | 125 | 0.688 | 1.48 | 25.2 | 65.3 | 97 | 8.3 (amp_input) | 203 | 0.362 |
| sf_85 | 0.800 | 894 | 112 | 0.914 | 1.06 | 24.6 | 66.0 | 78 | 6.0 (amp_input) | 200 | 0.474 |
| fs_27 | 0.800 | 984 | 123 | 0.817 | 1.22 | 27.6 | 62.9 | 88 | 6.7 (tail) | 288 | 0.373 |
| fs_m40 | 0.800 | 1018 | 127 | 0.679 | 1.47 | 27.6 | 62.8 | 98 | 7.9 (tail) | 291 | 0.315 |
| fs_85 | 0.800 | 936 | 117 | 0.914 | 1.06 | 27.2 | 63.3 | 80 | 5.8 (tail) | 287 | 0.423 |

Candidates tried, in order:

| k | MIM units | worst lag (deg) | at | worst T at 10 kHz | at |
| --- | --- | --- | --- | --- | --- |
| 1/2 | 1 | 44.9 | fs_m40 | 104 | sf_85 |
| 1/4 | 1 | 27.6 | fs_m40 | 78 | sf_85 |
