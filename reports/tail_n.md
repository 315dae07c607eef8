# N tail loop at every corner

The N tail loop holds the N pair's tail current by shunt-series feedback. Ms carries the tail, the top mirror's diode side carries one half of it plus IB, a cascoded 1:1 copy of that device feeds the current amplifier's input diode, and a cascoded sink takes IB out again before it gets there. The diode's partner is a 1:4 copy that pulls the gate of Ms down against a pull-up carrying Iref/4, which is the loop's one inversion. One 100 fF cap_mim_m3_1 sits at the gate of Ms. The sizes are the sizing loop's (`make size`, `reports/predictions.md`).

## Results

You get these figures from the two benches on the schematics, at every corner of the specification table:

```
signoff sim signoff/haytail_ota.toml tail --schematic
signoff sim signoff/haytail_ota.toml tailloop_n --schematic
```

The runs were made on commit 4238189 with ngspice 45. Both benches hold VCM at 0.9 V, the N switch gate at 0 V (off), Iref and IB at 0.4 uA from ideal sources, and the cascode gates at 0.55 V (P) and 0.75 V (N).

| corner | Itail (uA) | Itail/Iref | A | Rof (GOhm) | lowest VCM (V) | start-up (us) | loop crossover (MHz) | margin (deg) | T at 10 kHz (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.796 | 1.9902 | 974 | 0.869 | 0.417 | 1.17 | 1.22 | 67.8 | 38.7 |
| tt_m40 | 0.796 | 1.9905 | 1013 | 0.665 | 0.496 | 1.27 | 1.46 | 67.2 | 39.5 |
| tt_85 | 0.796 | 1.9903 | 922 | 0.996 | 0.353 | 1.08 | 1.05 | 68.4 | 37.8 |
| ss_27 | 0.796 | 1.9904 | 985 | 0.869 | 0.436 | 1.20 | 1.22 | 67.6 | 38.7 |
| ss_m40 | 0.796 | 1.9909 | 1022 | 0.653 | 0.514 | 1.31 | 1.45 | 67.1 | 39.6 |
| ss_85 | 0.796 | 1.9905 | 934 | 1.003 | 0.367 | 1.12 | 1.05 | 68.2 | 37.8 |
| ff_27 | 0.796 | 1.9900 | 964 | 0.867 | 0.398 | 1.14 | 1.22 | 68.1 | 38.6 |
| ff_m40 | 0.796 | 1.9901 | 1004 | 0.674 | 0.478 | 1.25 | 1.46 | 67.4 | 39.5 |
| ff_85 | 0.796 | 1.9899 | 910 | 0.988 | 0.336 | 1.06 | 1.05 | 68.6 | 37.7 |
| sf_27 | 0.796 | 1.9901 | 963 | 0.867 | 0.388 | 1.12 | 1.22 | 68.2 | 38.6 |
| sf_m40 | 0.796 | 1.9912 | 1004 | 0.658 | 0.459 | 1.23 | 1.45 | 67.6 | 39.4 |
| sf_85 | 0.796 | 1.9899 | 908 | 0.988 | 0.318 | 1.04 | 1.05 | 68.7 | 37.7 |
| fs_27 | 0.796 | 1.9902 | 985 | 0.868 | 0.443 | 1.23 | 1.22 | 67.6 | 38.7 |
| fs_m40 | 0.796 | 1.9899 | 1022 | 0.666 | 0.519 | 1.34 | 1.46 | 67.0 | 39.6 |
| fs_85 | 0.796 | 1.9904 | 935 | 1.001 | 0.378 | 1.14 | 1.05 | 68.1 | 37.8 |

Itail/Iref stays within 0.6 % of 2 at every corner, the loop margin within 67 to 69 deg, and the loop gain at 10 kHz above 76 (37.7 dB), against the 45 deg of the specification's tail_loop_pm row and the 50 that the sizing asks for. At 1 Hz the loop transmission has a phase of 180 deg at every corner, so the loop is negative, and the start-up transient from a gate held at 0 V reaches 90 % of its current within 1.4 us.

## Compliance

The lowest VCM column is where the tail current falls 5 % below its value at 0.9 V, with the N switch held off. That is where Ms runs out of headroom and the loop clips, at 0.32 V (sf_85) to 0.52 V (fs_m40). Up to VCM 1.7 V, the end of the sweep, the current stays within 0.1 % of its value at 0.9 V at every corner. The N pair with its tail therefore regulates over the whole lower part of the 0.6 to 1.2 V range at every corner, and the N switch, once its gate comes from `ht_bias`, only has to take over below about 0.52 V cold. The slow-cold (ss_m40, fs_m40) and fast-hot (ff_85, sf_85) crossings are in the table. The supply is 1.8 V at every corner of the specification, so no low-supply crossing was run.

## Against the predictions

`make prediction-test` holds the sizing record's predictions against these benches at tt_27 (Rof within 6 dB, A within 3 dB, Itail/Iref within 5 % of 2, loop margin within 10 deg). At tt_27 the predicted Rof is 0.82 GOhm against 0.87 GOhm measured, A 977 against 974, and the margin 63.3 deg against 67.8 deg. Over all corners the predicted margin lies 3.2 to 5.6 deg below the measured one, and the predicted crossover 2 to 4 % below the measured. The predictions count the gate overlap capacitance, which the gm/ID tables add to BSIM4's intrinsic Cgg, Cgs and Cgd; the sizing loop does not model the zeros in the loop.

## A finding on the kit's nf

A first netlist drew each multi-finger device as one kit instance with nf. At sf_m40 the tail then settled 6 % low and at fs_m40 7 % high. A single instance of W 20 um and nf 4 carries 4.38 times the current of one W 5 um, nf 1 finger at the same bias (nfet, sf, −40 C), and a pfet of nf 4 carries 3.52 times, so ratios built with nf are not what their widths say. The cells now draw one instance per 5 um finger, as the gm/ID tables are swept, and the tail ratio holds within 0.6 % at every corner.

## Not run

Mismatch, the P tail loop, the switch handover with its gate from a replica, the bottom mirror of the summing stage, and any run on an extracted netlist. The benches' bias references are ideal sources.
