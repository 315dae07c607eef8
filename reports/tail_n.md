# N tail loop at every corner

The N tail loop holds the N pair's tail current by shunt-series feedback. Ms carries the tail (4 fingers of 5/2), the top mirror's diode side carries one half of it plus IB, a cascoded 1:1 copy of that device feeds the current amplifier's input diode, and a cascoded copy of the fold's IB takes IB out again before it gets there. The diode's partner is a 1:4 copy that pulls the gate of Ms down against a pull-up carrying Iref/4, which is the loop's one inversion. One 100 fF cap_mim_m3_1 sits between the gate of Ms and VSS. The P loop is the same circuit in the other polarity (P tail report). The sizes are the sizing loop's (`make size`, `reports/predictions.md`).

The top mirror is now 10 fingers of 5/0.5 a device, sized for 3 % sigma of its pair (2.95 % predicted, 2.71 % over a 40-sample Monte Carlo of the pair), where it was one finger before. Its gate pole fell, and the sizing loop was run again by its rule. It kept k = 1/4 and one MIM unit, with a worst summed lag of 36.8 deg at fs_m40 against the 40 deg allowed.

## Results

You get these figures from the two benches on the schematics, at every corner of the specification table:

```
signoff sim signoff/haytail_ota.toml tail --schematic
signoff sim signoff/haytail_ota.toml tailloop --schematic
```

The runs were made with ngspice 45 on the sources of the commit that added the P tail report. The tail bench holds the N pair's inputs at 0.9 V with its switch gate at 0 V (off), and the P pair's inputs at 0.5 V, so both loops are closed. The tailloop bench holds both pairs at VCM 0.9 V with both switch gates at 0.5 V, which the N pair outruns. Iref and IB are 0.4 uA from ideal sources, and the cascode gates sit at 0.55 V (P) and 0.75 V (N). Since the handover was built, the tailloop bench takes both switch gates from the replica in `ht_bias` (0.34 to 0.53 V over the corners); at VCM 0.9 V the margins are then 58.7 to 62.5 deg (N) and 53.2 to 60.0 deg (P), in the runs of the exit band report.

| corner | Itail (uA) | Itail/Iref | A | Rof (GOhm) | dItail/Itail per V of VCM (1/kV) | lowest VCM (V) | start-up (us) | loop crossover (MHz) | margin (deg) | T at 10 kHz (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 0.796 | 1.9890 | 974 | 0.834 | 1.178 | 0.416 | 1.17 | 1.22 | 60.4 | 38.7 |
| tt_m40 | 0.795 | 1.9881 | 1012 | 0.684 | 1.546 | 0.489 | 1.27 | 1.46 | 58.9 | 39.5 |
| tt_85 | 0.796 | 1.9893 | 922 | 0.931 | 1.021 | 0.348 | 1.08 | 1.05 | 61.8 | 37.8 |
| ss_27 | 0.796 | 1.9890 | 984 | 0.839 | 1.177 | 0.429 | 1.20 | 1.21 | 60.1 | 38.7 |
| ss_m40 | 0.795 | 1.9881 | 1021 | 0.685 | 1.573 | 0.508 | 1.31 | 1.45 | 58.6 | 39.6 |
| ss_85 | 0.796 | 1.9895 | 934 | 0.940 | 1.014 | 0.367 | 1.12 | 1.05 | 61.5 | 37.8 |
| ff_27 | 0.796 | 1.9889 | 963 | 0.829 | 1.181 | 0.404 | 1.14 | 1.22 | 60.7 | 38.6 |
| ff_m40 | 0.795 | 1.9881 | 1002 | 0.683 | 1.528 | 0.475 | 1.25 | 1.46 | 59.2 | 39.5 |
| ff_85 | 0.796 | 1.9890 | 909 | 0.921 | 1.028 | 0.329 | 1.05 | 1.05 | 62.1 | 37.7 |
| sf_27 | 0.796 | 1.9890 | 963 | 0.837 | 1.185 | 0.387 | 1.12 | 1.21 | 60.7 | 38.6 |
| sf_m40 | 0.795 | 1.9883 | 1002 | 0.688 | 1.563 | 0.467 | 1.23 | 1.45 | 59.2 | 39.5 |
| sf_85 | 0.796 | 1.9892 | 907 | 0.929 | 1.033 | 0.324 | 1.03 | 1.05 | 62.1 | 37.7 |
| fs_27 | 0.795 | 1.9887 | 984 | 0.829 | 1.176 | 0.447 | 1.23 | 1.21 | 60.1 | 38.7 |
| fs_m40 | 0.795 | 1.9873 | 1020 | 0.677 | 1.541 | 0.526 | 1.34 | 1.46 | 58.6 | 39.6 |
| fs_85 | 0.796 | 1.9891 | 934 | 0.929 | 1.010 | 0.383 | 1.14 | 1.05 | 61.5 | 37.8 |

Itail/Iref stays within 0.7 % of 2 at every corner. The loop margin is 58.6 to 62.1 deg, against the 45 deg of the specification's tail_loop_pm row, and the loop gain at 10 kHz is at least 37.7 dB (77) against the 50 that the sizing asks for. At 1 Hz the loop transmission has a phase of 180 deg at every corner, so the loop is negative, and the start-up transient from a gate held at 0 V reaches 90 % of its current within 1.4 us.

Rof is measured with 1 V in series with the drain of Ms, against the pair's low source impedance, at 1 Hz. The flatness column is the relative change of the N tail for 1 V of common mode on the N pair's inputs, at 1 Hz.

## Compliance

The lowest VCM column is where the tail current falls 5 % below its value at 0.9 V, with the N switch held off and the P loop turned off (its Iref at zero). That is where Ms runs out of headroom and the loop clips, at 0.324 V (sf_85) to 0.526 V (fs_m40). Up to VCM 1.5 V the current stays within 0.1 % of its value at 0.9 V at every corner, with the P pair off, so the N tail does not follow the P tail (design review R1). The N switch, once its gate comes from `ht_bias`, only has to take over below about 0.55 V cold. The slow-cold (ss_m40, fs_m40) and fast-hot (ff_85, sf_85) crossings are in the table. The supply is 1.8 V at every corner of the specification, so no low-supply crossing was run.

## Against the predictions

`make prediction-test` holds the predictions of both loops against these benches at tt_27 (Rof and flatness within 6 dB, A within 3 dB, Itail/Iref within 5 % of 2, margin within 10 deg, loop phase at 1 Hz within 10 deg of 180). At tt_27 the predicted Rof is 0.824 GOhm against 0.834 GOhm measured, A 977 against 974, the flatness 1.25 against 1.18 per kV, and the margin 55.4 deg against 60.4 deg. Over all corners the predicted margin lies 3.7 to 5.9 deg below the measured one, and the predicted crossover 3 to 5 % below the measured. The predictions count the gate overlap capacitance, which the gm/ID tables add to BSIM4's intrinsic Cgg, Cgs and Cgd. The sizing loop does not model the zeros in the loop.

The tail's spread over a 40-sample Monte Carlo at tt 27 C is in the P tail report: 7.7 % sigma, against 7.4 % predicted.

## A finding on the kit's nf

A first netlist drew each multi-finger device as one kit instance with nf. At sf_m40 the tail then settled 6 % low and at fs_m40 7 % high. A single instance of W 20 um and nf 4 carries 4.38 times the current of one W 5 um, nf 1 finger at the same bias (nfet, sf, −40 C), and a pfet of nf 4 carries 3.52 times, so ratios built with nf are not what their widths say. The cells draw one instance per 5 um finger, as the gm/ID tables are swept.

## Not run

Any run on an extracted netlist, the switch handover with its gate from a replica, the floating IB itself, and the bias cell. The benches' bias references are ideal sources.

## Since these runs

The tables above were run with a separate IB sink on each diode branch of the summing stage. The summing stage now carries one floating IB between its two diode branches, and the P loop senses about 0.63 of its half's signal, so it was sized again by its rule to k = 1/2 with two MIM units (design review B2). Both loops on the whole block, at every corner and every VCM of the cmrr row, are in the report "The whole OTA at every corner". The tables here were not run again.
