# CMRR of the whole OTA

`benches/cmrr.sp` drives both inputs of `haytail_ota` through equal networks, 1 F from an AC source and 1 GH from a DC level: INP from VCM and INN from OUT. The 1 GH closes the follower at DC only, so the block sits at the follower's DC point (OUT at VCM plus its offset) and every mismatch sample keeps its own offset, while at 10 kHz it runs open-loop into 1 pF. cmrr_db is 20 log(Adm/Acm) at 10 kHz, with Adm from half the drive on each input in opposite phase and Acm from the whole drive on both. The bench also prints these figures:

| figure | meaning |
| --- | --- |
| `vos_sys` | V(INN) − V(INP) at the DC point, in uV |
| `gm_n`, `gm_p` | gm of the INP half of each pair at the DC point, in uS, from device probes of the schematics |
| `gm_lo`, `gm_hi` | the block's Gm with OUT shorted at 10 kHz, `vcm_step` (10 mV) below and above VCM, in uS |
| `dlngm` | d ln(Gm)/dVCM in 1/V from `gm_lo` and `gm_hi`, printed by the post script `benches/cmrr_post.py` |
| `cmrr_lo_db`, `cmrr_hi_db` | at VCM 0.6 V only, the CMRR 10 mV below and above |
| `cmrr_hold_lo_db`, `cmrr_hold_db`, `cmrr_hold_hi_db` | at VCM 0.6 V only, the CMRR at 0.59, 0.60 and 0.61 V with OUT held at 0.9 V by a level shift in the DC path, with `vos_hold*` and `vout_hold*` |

The operating point is solved with reltol 1e-6, because the offset is tens of microvolts on 0.9 V and at the default tolerances a solve started from node voltages near the answer stopped 19 uV from the output of a full solve, in a trial at tt_27.

You make every figure below, the plot and this file with `make cmrr-report`. It runs these commands on the schematics, then the first and the last two again on a copy of the sources in `build/fault_min_l_cmrr` with `tests/faults/min_l_tail.patch` planted, and then `make dnw-study` for the last section:

```
signoff sim signoff/haytail_ota.toml cmrr --schematic --out build/signoff/cmrr_row
signoff sim signoff/haytail_ota.toml cmrr --schematic --corner tt_27 --at vcm=0.6 --samples 40 --out build/signoff/cmrr_low_tt_27
signoff sim signoff/haytail_ota.toml cmrr --schematic --corner fs_m40 --at vcm=0.6 --samples 40 --out build/signoff/cmrr_low_fs_m40
signoff sim signoff/haytail_ota.toml tail --schematic --corner tt_27 --out build/signoff/cmrr_tail
signoff sim signoff/haytail_ota.toml tailloop --schematic --corner tt_27 --at vcm=0.9 --out build/signoff/cmrr_tailloop
```

The predictions are read from `build/design.json`, which `make size` writes. The runs were made with ngspice 45 on the sources of the commit that added this report. Nothing was extracted, because `haytail_ota` has no layout yet.

## CMRR against VCM

At the follower's DC point the least CMRR is 94.8 dB (fs_27, VCM 0.60 V) against the specification's 80 dB.

| corner | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 | least | greatest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 103.4 | 122.7 | 117.6 | 110.8 | 107.3 | 105.2 | 103.7 | 102.6 | 101.8 | 101.2 | 100.7 | 100.4 | 100.2 | 100.2 | 122.7 |
| tt_m40 | 97.6 | 107.5 | 139.8 | 112.9 | 107.7 | 105.5 | 104.3 | 103.5 | 102.9 | 102.5 | 102.2 | 102.1 | 102.1 | 97.6 | 139.8 |
| tt_85 | 111.6 | 116.7 | 125.5 | 112.5 | 108.0 | 105.4 | 103.6 | 102.3 | 101.4 | 100.6 | 100.1 | 99.7 | 99.4 | 99.4 | 125.5 |
| ss_27 | 99.3 | 117.7 | 122.7 | 113.8 | 109.4 | 106.9 | 105.2 | 104.0 | 103.1 | 102.4 | 101.9 | 101.5 | 101.3 | 99.3 | 122.7 |
| ss_m40 | 109.8 | 103.7 | 130.6 | 118.3 | 109.8 | 107.1 | 105.7 | 104.7 | 104.1 | 103.7 | 103.4 | 103.2 | 103.2 | 103.2 | 130.6 |
| ss_85 | 113.6 | 114.0 | 131.0 | 116.7 | 110.5 | 107.3 | 105.3 | 103.8 | 102.7 | 101.9 | 101.3 | 100.9 | 100.5 | 100.5 | 131.0 |
| ff_27 | 108.7 | 121.1 | 112.7 | 107.8 | 105.0 | 103.1 | 101.9 | 100.9 | 100.2 | 99.6 | 99.2 | 98.9 | 98.7 | 98.7 | 121.1 |
| ff_m40 | 96.6 | 115.0 | 121.7 | 109.0 | 105.4 | 103.7 | 102.6 | 101.8 | 101.3 | 100.9 | 100.7 | 100.6 | 100.6 | 96.6 | 121.7 |
| ff_85 | 112.2 | 125.9 | 115.3 | 108.6 | 105.3 | 103.2 | 101.7 | 100.6 | 99.8 | 99.1 | 98.6 | 98.2 | 98.0 | 98.0 | 125.9 |
| sf_27 | 115.4 | 119.8 | 111.5 | 107.3 | 104.8 | 103.2 | 102.0 | 101.1 | 100.4 | 99.9 | 99.5 | 99.3 | 99.1 | 99.1 | 119.8 |
| sf_m40 | 101.8 | 123.3 | 117.9 | 107.9 | 105.0 | 103.5 | 102.5 | 101.8 | 101.3 | 101.0 | 100.8 | 100.7 | 100.7 | 100.7 | 123.3 |
| sf_85 | 114.6 | 135.6 | 113.1 | 108.0 | 105.1 | 103.2 | 101.9 | 100.9 | 100.1 | 99.5 | 99.0 | 98.7 | 98.5 | 98.5 | 135.6 |
| fs_27 | 94.8 | 110.5 | 125.7 | 115.9 | 110.4 | 107.3 | 105.4 | 104.1 | 103.1 | 102.3 | 101.8 | 101.4 | 101.1 | 94.8 | 125.7 |
| fs_m40 | 97.0 | 97.8 | 114.3 | 121.0 | 111.1 | 107.7 | 106.1 | 105.0 | 104.3 | 103.8 | 103.5 | 103.3 | 103.3 | 97.0 | 121.0 |
| fs_85 | 117.3 | 111.5 | 119.6 | 121.6 | 112.0 | 108.0 | 105.6 | 103.9 | 102.7 | 101.8 | 101.1 | 100.6 | 100.2 | 100.2 | 121.6 |

![CMRR against VCM at every corner](cmrr.png)

## Where the common mode reaches OUT

The common mode reaches the output mostly as the block's systematic offset times the local slope of Gm, Vos_sys · d ln(Gm)/dVCM (design review U2). The offset is the finite gain at the follower's DC point: it falls with VCM as 1/A0 and changes sign between VCM 0.63 and 0.80 V over the corners, where OUT meets the point at which the summing stage balances. From 0.8 to 1.2 V at tt_27 it falls as an A0 of 67.8 dB, against 67.7 dB from the loop bench at VCM 0.9 V (whole OTA report). The bench takes the slope of Gm with OUT held where the follower puts it, because at 10 kHz the common mode moves the inputs and not OUT, and Gm also moves with OUT (design review C2). Above 0.8 V it is the N pair's body effect, 0.049 to 0.084 per V over the corners. At 0.6 V cold it is what is left of the two pairs' slopes in the handover. A third term, the summing stage's offset current moving with VCM while OUT stays put, sets the CMRR near the zero crossing of Vos_sys (design review C1), and the prediction below carries it.

Vos_sys in uV:

| corner | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 | least | greatest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 48.1 | 26.3 | 4.9 | -16.2 | -36.9 | -57.4 | -77.8 | -98.0 | -118.3 | -138.6 | -159.1 | -179.8 | -200.8 | -200.8 | 48.1 |
| tt_m40 | 28.3 | 8.1 | -12.5 | -33.0 | -53.2 | -73.1 | -92.9 | -112.6 | -132.3 | -151.9 | -171.7 | -191.6 | -211.7 | -211.7 | 28.3 |
| tt_85 | 70.3 | 46.6 | 23.5 | 0.9 | -21.3 | -43.3 | -65.1 | -86.8 | -108.6 | -130.5 | -152.5 | -175.0 | -197.8 | -197.8 | 70.3 |
| ss_27 | 49.7 | 30.1 | 10.6 | -8.6 | -27.5 | -46.2 | -64.7 | -83.3 | -101.8 | -120.4 | -139.2 | -158.2 | -177.6 | -177.6 | 49.7 |
| ss_m40 | 29.4 | 11.4 | -7.0 | -25.5 | -43.8 | -61.9 | -79.8 | -97.7 | -115.6 | -133.5 | -151.6 | -169.8 | -188.2 | -188.2 | 29.4 |
| ss_85 | 71.9 | 50.2 | 29.1 | 8.4 | -12.0 | -32.1 | -52.1 | -72.1 | -92.1 | -112.3 | -132.6 | -153.3 | -174.5 | -174.5 | 71.9 |
| ff_27 | 44.2 | 19.6 | -4.5 | -28.1 | -51.4 | -74.3 | -97.1 | -119.7 | -142.3 | -164.9 | -187.7 | -210.6 | -233.8 | -233.8 | 44.2 |
| ff_m40 | 25.5 | 2.2 | -21.5 | -44.8 | -67.7 | -90.3 | -112.7 | -134.9 | -157.1 | -179.3 | -201.5 | -223.8 | -246.3 | -246.3 | 25.5 |
| ff_85 | 66.1 | 39.7 | 14.1 | -11.0 | -35.7 | -60.0 | -84.2 | -108.3 | -132.4 | -156.5 | -180.9 | -205.5 | -230.6 | -230.6 | 66.1 |
| sf_27 | 31.9 | 8.5 | -14.4 | -36.9 | -59.1 | -81.1 | -102.9 | -124.6 | -146.3 | -168.1 | -190.1 | -212.3 | -234.8 | -234.8 | 31.9 |
| sf_m40 | 14.1 | -8.8 | -31.8 | -54.4 | -76.6 | -98.6 | -120.5 | -142.2 | -163.9 | -185.7 | -207.5 | -229.5 | -251.8 | -251.8 | 14.1 |
| sf_85 | 50.6 | 25.7 | 1.4 | -22.3 | -45.7 | -68.9 | -91.9 | -114.8 | -137.8 | -160.9 | -184.2 | -207.9 | -232.0 | -232.0 | 50.6 |
| fs_27 | 62.5 | 42.3 | 22.1 | 2.1 | -17.5 | -36.8 | -56.1 | -75.2 | -94.3 | -113.5 | -132.8 | -152.3 | -172.2 | -172.2 | 62.5 |
| fs_m40 | 40.4 | 22.0 | 3.5 | -15.4 | -34.0 | -52.5 | -70.7 | -88.9 | -107.0 | -125.2 | -143.4 | -161.7 | -180.3 | -180.3 | 40.4 |
| fs_85 | 88.9 | 66.1 | 44.0 | 22.3 | 1.0 | -20.0 | -40.9 | -61.7 | -82.5 | -103.5 | -124.6 | -146.0 | -167.9 | -167.9 | 88.9 |

d ln(Gm)/dVCM in 1/V:

| corner | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 | least | greatest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | -0.095 | 0.045 | 0.081 | 0.085 | 0.083 | 0.079 | 0.075 | 0.072 | 0.068 | 0.065 | 0.063 | 0.060 | 0.057 | -0.095 | 0.085 |
| tt_m40 | -0.392 | -0.374 | -0.067 | 0.051 | 0.072 | 0.072 | 0.069 | 0.065 | 0.061 | 0.058 | 0.055 | 0.052 | 0.050 | -0.392 | 0.072 |
| tt_85 | 0.080 | 0.092 | 0.090 | 0.086 | 0.082 | 0.078 | 0.075 | 0.072 | 0.068 | 0.066 | 0.063 | 0.060 | 0.058 | 0.058 | 0.092 |
| ss_27 | -0.178 | 0.014 | 0.075 | 0.085 | 0.084 | 0.080 | 0.076 | 0.073 | 0.069 | 0.066 | 0.063 | 0.061 | 0.058 | -0.178 | 0.085 |
| ss_m40 | -0.031 | -0.469 | -0.150 | 0.028 | 0.069 | 0.072 | 0.069 | 0.066 | 0.062 | 0.059 | 0.056 | 0.053 | 0.050 | -0.469 | 0.072 |
| ss_85 | 0.067 | 0.090 | 0.091 | 0.088 | 0.083 | 0.079 | 0.076 | 0.073 | 0.069 | 0.067 | 0.064 | 0.061 | 0.059 | 0.059 | 0.091 |
| ff_27 | -0.030 | 0.064 | 0.084 | 0.085 | 0.082 | 0.078 | 0.074 | 0.071 | 0.068 | 0.065 | 0.062 | 0.059 | 0.057 | -0.030 | 0.085 |
| ff_m40 | -0.510 | -0.257 | -0.008 | 0.064 | 0.073 | 0.071 | 0.068 | 0.064 | 0.061 | 0.057 | 0.054 | 0.052 | 0.049 | -0.510 | 0.073 |
| ff_85 | 0.087 | 0.092 | 0.089 | 0.085 | 0.081 | 0.077 | 0.074 | 0.071 | 0.068 | 0.065 | 0.062 | 0.060 | 0.057 | 0.057 | 0.092 |
| sf_27 | 0.005 | 0.073 | 0.085 | 0.084 | 0.081 | 0.077 | 0.073 | 0.070 | 0.067 | 0.064 | 0.061 | 0.059 | 0.056 | 0.005 | 0.085 |
| sf_m40 | -0.487 | -0.174 | 0.021 | 0.069 | 0.073 | 0.071 | 0.067 | 0.063 | 0.060 | 0.057 | 0.054 | 0.051 | 0.049 | -0.487 | 0.073 |
| sf_85 | 0.090 | 0.092 | 0.088 | 0.084 | 0.080 | 0.076 | 0.073 | 0.070 | 0.067 | 0.064 | 0.062 | 0.059 | 0.057 | 0.057 | 0.092 |
| fs_27 | -0.250 | -0.018 | 0.067 | 0.084 | 0.084 | 0.081 | 0.077 | 0.073 | 0.070 | 0.067 | 0.064 | 0.061 | 0.058 | -0.250 | 0.084 |
| fs_m40 | 0.426 | -0.512 | -0.228 | 0.002 | 0.065 | 0.073 | 0.070 | 0.067 | 0.063 | 0.060 | 0.056 | 0.053 | 0.051 | -0.512 | 0.426 |
| fs_85 | 0.052 | 0.088 | 0.092 | 0.089 | 0.084 | 0.080 | 0.077 | 0.073 | 0.070 | 0.067 | 0.064 | 0.062 | 0.059 | 0.052 | 0.092 |

Vos_sys · abs(d ln(Gm)/dVCM) in units of 1e-6, against the plan's budget of 50e-6 at every VCM of the row:

| corner | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 | greatest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 4.6 | 1.2 | 0.4 | 1.4 | 3.1 | 4.5 | 5.9 | 7.0 | 8.1 | 9.1 | 9.9 | 10.8 | 11.5 | 11.5 |
| tt_m40 | 11.1 | 3.0 | 0.8 | 1.7 | 3.8 | 5.3 | 6.4 | 7.3 | 8.1 | 8.8 | 9.5 | 10.0 | 10.5 | 11.1 |
| tt_85 | 5.6 | 4.3 | 2.1 | 0.1 | 1.7 | 3.4 | 4.9 | 6.2 | 7.4 | 8.6 | 9.6 | 10.6 | 11.5 | 11.5 |
| ss_27 | 8.9 | 0.4 | 0.8 | 0.7 | 2.3 | 3.7 | 4.9 | 6.1 | 7.1 | 8.0 | 8.8 | 9.6 | 10.3 | 10.3 |
| ss_m40 | 0.9 | 5.4 | 1.1 | 0.7 | 3.0 | 4.5 | 5.5 | 6.4 | 7.2 | 7.9 | 8.5 | 9.0 | 9.4 | 9.4 |
| ss_85 | 4.8 | 4.5 | 2.7 | 0.7 | 1.0 | 2.6 | 4.0 | 5.2 | 6.4 | 7.5 | 8.5 | 9.4 | 10.3 | 10.3 |
| ff_27 | 1.3 | 1.3 | 0.4 | 2.4 | 4.2 | 5.8 | 7.2 | 8.5 | 9.6 | 10.6 | 11.6 | 12.4 | 13.2 | 13.2 |
| ff_m40 | 13.0 | 0.6 | 0.2 | 2.8 | 5.0 | 6.4 | 7.6 | 8.6 | 9.5 | 10.3 | 11.0 | 11.5 | 12.1 | 13.0 |
| ff_85 | 5.8 | 3.7 | 1.3 | 0.9 | 2.9 | 4.6 | 6.2 | 7.6 | 8.9 | 10.1 | 11.2 | 12.3 | 13.2 | 13.2 |
| sf_27 | 0.2 | 0.6 | 1.2 | 3.1 | 4.8 | 6.2 | 7.6 | 8.7 | 9.8 | 10.8 | 11.6 | 12.4 | 13.2 | 13.2 |
| sf_m40 | 6.9 | 1.5 | 0.7 | 3.7 | 5.6 | 7.0 | 8.1 | 9.0 | 9.8 | 10.5 | 11.2 | 11.7 | 12.2 | 12.2 |
| sf_85 | 4.6 | 2.4 | 0.1 | 1.9 | 3.7 | 5.3 | 6.7 | 8.0 | 9.2 | 10.3 | 11.3 | 12.3 | 13.2 | 13.2 |
| fs_27 | 15.6 | 0.8 | 1.5 | 0.2 | 1.5 | 3.0 | 4.3 | 5.5 | 6.6 | 7.6 | 8.5 | 9.3 | 10.1 | 15.6 |
| fs_m40 | 17.2 | 11.3 | 0.8 | 0.0 | 2.2 | 3.8 | 5.0 | 5.9 | 6.7 | 7.4 | 8.1 | 8.6 | 9.1 | 17.2 |
| fs_85 | 4.6 | 5.8 | 4.0 | 2.0 | 0.1 | 1.6 | 3.1 | 4.5 | 5.8 | 6.9 | 8.0 | 9.0 | 9.9 | 9.9 |

The greatest is 17.2e-6 (fs_m40, VCM 0.60 V), inside the budget.

Hand check at fs_m40, VCM 0.6 V, from the bench's own figures: Vos_sys 40.39 uV times d ln(Gm)/dVCM 0.4257 per V is 17.19e-6, which is 95.29 dB against the bench's 97.01 dB, -1.72 dB apart (at most 2 dB). With OUT held at 0.9 V the same slope and Vos -68.71 uV give 90.68 dB against 91.00 dB. `make cmrr-report` fails if the first pair lies more than 2 dB apart.

## Predicted against the bench

`make size` predicts the CMRR at every corner and VCM of the row from the gm/ID tables (`reports/predictions.md` gives the terms). The common-mode gain has three terms: the offset term, -Vos_sys · d ln(Gm)/dVCM, the fold term, which is the change with VCM of the summing stage's offset current with OUT held, and the tail term, the common-mode current into the pairs' drains through the closed tail loops times the mirrors' residual at 10 kHz. `make prediction-test` holds the CMRR at every VCM at tt_27 within 6 dB. Prediction less bench, in dB:

| corner | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | +1.6 | -4.3 | -1.8 | -0.8 | -0.8 | -0.9 | -1.0 | -1.1 | -0.9 | -0.6 | -0.6 | -0.2 | +1.0 |
| tt_m40 | +1.6 | +0.1 | -12.1 | -3.5 | -1.3 | -2.4 | -2.9 | -3.4 | -3.7 | -3.9 | -3.5 | -3.8 | -3.8 |
| tt_85 | +3.5 | +4.9 | -8.6 | -2.1 | -0.9 | -0.5 | -0.3 | +0.2 | +0.4 | +0.6 | +1.1 | +2.4 | +5.4 |
| ss_27 | +2.8 | -1.7 | -7.8 | -3.6 | -2.7 | -2.4 | -2.3 | -2.3 | -2.1 | -1.6 | -1.6 | -1.3 | -0.4 |
| ss_m40 | +8.1 | +2.9 | -13.6 | -0.1 | -2.8 | -3.0 | -3.9 | -4.3 | -4.6 | -4.9 | -4.6 | -4.7 | -4.8 |
| ss_85 | +3.6 | +9.9 | -14.7 | -6.5 | -3.4 | -2.3 | -1.8 | -1.2 | -0.7 | -0.5 | -0.0 | +1.0 | +3.5 |
| ff_27 | +0.3 | -0.1 | +3.4 | +2.1 | +1.3 | +0.9 | +0.6 | +0.4 | +0.7 | +0.7 | +0.8 | +1.3 | +2.9 |
| ff_m40 | -0.6 | -5.9 | -1.2 | +0.1 | +0.3 | -1.0 | -1.6 | -2.1 | -2.5 | -2.5 | -2.3 | -2.5 | -2.4 |
| ff_85 | +0.8 | -9.8 | +2.2 | +2.0 | +1.8 | +1.6 | +1.6 | +1.8 | +1.8 | +2.0 | +2.6 | +4.2 | +5.5 |
| sf_27 | -0.8 | -3.0 | -0.8 | -0.5 | -0.4 | -0.4 | -0.5 | -0.4 | +0.1 | +0.1 | +0.3 | +1.2 | +3.4 |
| sf_m40 | +1.3 | -3.3 | +1.8 | -0.8 | -0.8 | -1.8 | -2.2 | -2.5 | -2.8 | -2.6 | -2.5 | -2.6 | -2.2 |
| sf_85 | +7.4 | -18.3 | -2.8 | -1.0 | -0.3 | -0.0 | +0.3 | +0.8 | +0.9 | +1.3 | +2.3 | +4.6 | +4.5 |
| fs_27 | +1.8 | +0.4 | -5.4 | -1.3 | -1.1 | -1.2 | -1.4 | -1.5 | -1.6 | -1.1 | -1.2 | -1.1 | -0.5 |
| fs_m40 | -5.7 | -0.0 | -0.6 | -0.6 | -2.4 | -2.2 | -3.4 | -4.0 | -4.4 | -4.8 | -4.8 | -4.6 | -4.9 |
| fs_85 | -4.4 | +2.5 | -1.3 | -5.4 | -1.7 | -0.9 | -0.7 | -0.4 | +0.0 | +0.1 | +0.4 | +1.1 | +2.9 |

At tt_27 every point lies within 6 dB. At the other corners 11 points lie further apart, all where the bench reads at least 109.8 dB: tt_m40 0.70 V (127.7 against 139.8 dB), tt_85 0.70 V (116.8 against 125.5 dB), ss_27 0.70 V (114.9 against 122.7 dB), ss_m40 0.60 V (117.8 against 109.8 dB), ss_m40 0.70 V (117.0 against 130.6 dB), ss_85 0.65 V (123.8 against 114.0 dB), ss_85 0.70 V (116.3 against 131.0 dB), ss_85 0.75 V (110.2 against 116.7 dB), ff_85 0.65 V (116.1 against 125.9 dB), sf_85 0.60 V (122.0 against 114.6 dB), sf_85 0.65 V (117.2 against 135.6 dB). Only the typical corner is gated.

## The low end at the cold corners

At the five −40 C corners the handover is not complete at 0.6 V. Between 0.59 and 0.61 V the least CMRR is 88.0 dB at the follower's DC point (fs_m40, 0.59 V), and 83.6 dB with OUT held at 0.9 V (fs_m40, 0.59 V). Holding OUT at 0.9 V moves Vos_sys by about (0.9 V − VCM)/A0, so the two DC points read apart (design review U4). The rows use the follower's DC point, which is where the block works as a buffer.

| corner | 0.59 V | 0.60 V | 0.61 V | held 0.59 V | held 0.60 V | held 0.61 V | Vos_sys (uV) | Vos held (uV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 100.7 | 97.6 | 97.4 | 93.5 | 88.6 | 86.9 | 28.3 | -90.7 |
| ss_m40 | 101.2 | 109.8 | 100.7 | 92.1 | 107.8 | 92.8 | 29.4 | -77.5 |
| ff_m40 | 95.9 | 96.6 | 98.3 | 85.5 | 84.7 | 84.9 | 25.5 | -111.0 |
| sf_m40 | 99.3 | 101.8 | 105.4 | 84.3 | 84.5 | 85.4 | 14.1 | -119.5 |
| fs_m40 | 88.0 | 97.0 | 114.1 | 83.6 | 91.0 | 117.1 | 40.4 | -68.7 |

## Each pair's gm

At VCM 0.6 V the P pair still carries part of Gm at the cold corners. Block Gm is the mean of `gm_lo` and `gm_hi`, with OUT shorted, and lies within 4.8 % of the sum of the two halves' gm at both VCM points.

| corner | gm N half (uS) | gm P half (uS) | sum (uS) | block Gm (uS) | d ln(Gm)/dVCM (1/V) |
| --- | --- | --- | --- | --- | --- |
| tt_27 | 10.19 | 0.17 | 10.36 | 9.98 | -0.095 |
| tt_m40 | 12.47 | 1.09 | 13.57 | 13.04 | -0.392 |
| tt_85 | 8.66 | 0.04 | 8.70 | 8.39 | +0.080 |
| ss_27 | 10.15 | 0.27 | 10.42 | 10.04 | -0.178 |
| ss_m40 | 12.17 | 1.51 | 13.68 | 13.13 | -0.031 |
| ss_85 | 8.66 | 0.07 | 8.72 | 8.40 | +0.067 |
| ff_27 | 10.20 | 0.11 | 10.31 | 9.94 | -0.030 |
| ff_m40 | 12.64 | 0.77 | 13.41 | 12.91 | -0.510 |
| ff_85 | 8.66 | 0.03 | 8.69 | 8.38 | +0.087 |
| sf_27 | 10.25 | 0.08 | 10.32 | 9.91 | +0.005 |
| sf_m40 | 12.77 | 0.57 | 13.34 | 12.77 | -0.487 |
| sf_85 | 8.69 | 0.02 | 8.71 | 8.37 | +0.090 |
| fs_27 | 10.05 | 0.38 | 10.44 | 10.08 | -0.250 |
| fs_m40 | 11.73 | 1.91 | 13.64 | 13.14 | +0.426 |
| fs_85 | 8.61 | 0.09 | 8.70 | 8.41 | +0.052 |

At VCM 0.9 V:

| corner | gm N half (uS) | gm P half (uS) | sum (uS) | block Gm (uS) | d ln(Gm)/dVCM (1/V) |
| --- | --- | --- | --- | --- | --- |
| tt_27 | 10.57 | 0.00 | 10.57 | 10.14 | +0.075 |
| tt_m40 | 13.27 | 0.00 | 13.27 | 12.71 | +0.069 |
| tt_85 | 8.93 | 0.00 | 8.93 | 8.58 | +0.075 |
| ss_27 | 10.59 | 0.00 | 10.59 | 10.16 | +0.076 |
| ss_m40 | 13.32 | 0.00 | 13.32 | 12.74 | +0.069 |
| ss_85 | 8.95 | 0.00 | 8.95 | 8.60 | +0.076 |
| ff_27 | 10.54 | 0.00 | 10.54 | 10.12 | +0.074 |
| ff_m40 | 13.23 | 0.00 | 13.23 | 12.67 | +0.068 |
| ff_85 | 8.91 | 0.00 | 8.91 | 8.57 | +0.074 |
| sf_27 | 10.57 | 0.00 | 10.57 | 10.10 | +0.073 |
| sf_m40 | 13.26 | 0.00 | 13.26 | 12.63 | +0.067 |
| sf_85 | 8.93 | 0.00 | 8.93 | 8.56 | +0.073 |
| fs_27 | 10.57 | 0.00 | 10.57 | 10.17 | +0.077 |
| fs_m40 | 13.28 | 0.00 | 13.28 | 12.76 | +0.070 |
| fs_85 | 8.93 | 0.00 | 8.93 | 8.60 | +0.077 |

## Under mismatch

Each set is 40 fixed-seed samples of the kit's mismatch model. The first is the cmrr_mismatch row, judged against the specification's 60 dB. No row of the specification judges the other two, which are printed beside it because under mismatch the N pair's own switch halves set the CMRR at 0.6 V cold (design review U3).

| point | least of 40 (dB) | median (dB) |
| --- | --- | --- |
| tt_27, VCM 0.9 V (cmrr_mismatch) | 68.1 (sample 18) | 75.4 |
| tt_27, VCM 0.6 V | 55.2 (sample 1) | 68.7 |
| fs_m40, VCM 0.6 V | 42.7 (sample 1) | 51.9 |

The sizing predicts the offset from the kit's mismatch model: one sigma of 3.02 mV from the currents that reach OUT (both mirrors, the switch halves and the tails) and 3.08 mV with the pair halves' threshold steps, which add to the offset but not to the common-mode gain. The worst of 40 is 2.429 sigma, the expected largest magnitude of 40 normal draws. Against the cmrr_mismatch row's samples, with the offset within 3 dB and the CMRR within 6 dB:

| figure | predicted | bench | difference | tolerance | verdict |
| --- | --- | --- | --- | --- | --- |
| worst of 40 offsets (mV), sample 18 | 7.56 | 6.28 | +1.6 dB | 3 dB | holds |
| sigma of the offset (mV) | 3.08 | 2.69 | +1.2 dB | 3 dB | holds |
| least CMRR (dB), sample 18 | 64.83 | 68.07 | -3.2 dB | 6 dB | holds |

Both hold.

## Planted fault

`min_l_cmrr` and `min_l_cmrr_mismatch` plant `tests/faults/min_l_tail.patch`, the N loop's current amplifier at the kit's minimum L, against the cmrr and cmrr_mismatch rows. Under the patch the least of the row is 93.6 dB (fs_27, VCM 0.60 V) against 94.8 dB as built, and the least of 40 samples at 0.9 V is 65.7 dB (sample 4) against 68.1 dB (sample 18). Neither row fails on the schematics. At 10 kHz the tail term lies some 30 dB below the offset term, so even the 7 dB that the loss of A adds to it leaves both rows where they were (design review R6, C3). The same patch fails the prediction test on the N tail's DC flatness (`min_l_tail`) and on the N loop's gain at 10 kHz (`min_l_loop_10k`). `signoff run` judges both entries only once `haytail_ota` is drawn, because until then both rows fail without the fault, so both stand in `signoff/pending`.

Least CMRR over the row at each corner:

| corner | as built (dB) | min_l_cmrr (dB) | change (dB) |
| --- | --- | --- | --- |
| tt_27 | 100.2 | 98.6 | -1.5 |
| tt_m40 | 97.6 | 96.4 | -1.3 |
| tt_85 | 99.4 | 97.7 | -1.7 |
| ss_27 | 99.3 | 98.5 | -0.7 |
| ss_m40 | 103.2 | 102.3 | -1.0 |
| ss_85 | 100.5 | 99.5 | -1.1 |
| ff_27 | 98.7 | 96.0 | -2.7 |
| ff_m40 | 96.6 | 94.4 | -2.2 |
| ff_85 | 98.0 | 95.0 | -3.0 |
| sf_27 | 99.1 | 97.3 | -1.8 |
| sf_m40 | 100.7 | 98.9 | -1.8 |
| sf_85 | 98.5 | 96.5 | -2.0 |
| fs_27 | 94.8 | 93.6 | -1.2 |
| fs_m40 | 97.0 | 97.3 | +0.3 |
| fs_85 | 100.2 | 98.7 | -1.5 |

The same patch is run against the prediction at tt_27. The tail bench prints the common-mode current into the N pair's drains per volt of VCM at 10 kHz (`ycm_n`) and the admittance into the drain of Ms there (`yof_n`), and the tailloop bench the N loop's gain at 10 kHz (`gain_10k_n`, dB). The prediction is the sizing record's, made for the design as drawn:

| figure | predicted | as built | under the patch | patch less prediction |
| --- | --- | --- | --- | --- |
| ycm_n | 3.509e-09 | 3.325e-09 | 7.779e-09 | +6.9 dB |
| yof_n | 4.152e-09 | 4.022e-09 | 9.4e-09 | +7.1 dB |
| gain_10k_n | 38.73 | 38.35 | 22.87 | -15.9 dB |

Under the patch ycm_n, yof_n, gain_10k_n lie more than 6 dB from the prediction, so the prediction test fails there (the `min_l_loop_10k` entry is judged on gain_10k_n).

## Deep-N-well study of the N pair

In this study every device of `ht_pair_n`, both pair halves, both switch halves and the dummies, sits in its own P-well over deep N-well. The body of the pair is tied to TAIL instead of VSS, and the deep N-well to VDD. The P-well to deep N-well junction runs from TAIL to VDD over the drawn cell's bounding box, 1259.5 um2 with a perimeter of 142.0 um. At tt_27 and VCM 0.9 V the tail sits at 0.487 V and the junction adds 363 fF to TAIL.

The junction is the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` without its series resistance, copied from the kit's model file as `ht_pair_n_pw2dn`. The card's rs of 0.9 nOhm puts a conductance of at least 1e9 S beside branches of nanoamperes. With it the operating point failed at tt_85, and at tt_27, VCM 0.9 V, the CMRR read 101.9 dB against 119.1 dB without it, in a trial. Any rs on the card from 1e-3 to 1e3 gave the same figures as none, and the capacitance does not depend on it.

You make the study netlists and its runs with `make dnw-study`. The netlists in `build/study_dnw/cells` are generated by `python -m haytail.dnw netlists` from the committed cells and are not signed off. Every figure of the drawn design is taken on its schematics, from the runs of `make cmrr-report` and from a tailloop run at the same points. Nothing is extracted.

### CMRR

The least CMRR over these points is 91.9 dB in the study (fs_27, VCM 0.6 V) against 94.8 dB as drawn (fs_27, VCM 0.6 V). Over the corners the change is -15.3 to +3.0 dB at 0.6 V, +5.1 to +17.3 dB at 0.9 V and +2.2 to +11.9 dB at 1.2 V.

CMRR at 10 kHz in dB:

| corner | 0.6 V drawn | 0.6 V study | 0.6 V change | 0.9 V drawn | 0.9 V study | 0.9 V change | 1.2 V drawn | 1.2 V study | 1.2 V change |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 103.4 | 98.4 | -5.0 | 103.7 | 119.1 | +15.4 | 100.2 | 107.7 | +7.5 |
| tt_m40 | 97.6 | 95.9 | -1.7 | 104.3 | 117.2 | +12.9 | 102.1 | 104.8 | +2.7 |
| tt_85 | 111.6 | 106.4 | -5.2 | 103.6 | 112.4 | +8.8 | 99.4 | 110.0 | +10.6 |
| ss_27 | 99.3 | 95.7 | -3.5 | 105.2 | 120.9 | +15.7 | 101.3 | 108.2 | +6.9 |
| ss_m40 | 109.8 | 104.3 | -5.5 | 105.7 | 117.9 | +12.2 | 103.2 | 105.4 | +2.2 |
| ss_85 | 113.6 | 105.4 | -8.2 | 105.3 | 113.7 | +8.5 | 100.5 | 110.6 | +10.1 |
| ff_27 | 108.7 | 101.3 | -7.4 | 101.9 | 117.3 | +15.5 | 98.7 | 107.0 | +8.2 |
| ff_m40 | 96.6 | 95.1 | -1.5 | 102.6 | 116.2 | +13.6 | 100.6 | 104.0 | +3.4 |
| ff_85 | 112.2 | 106.6 | -5.6 | 101.7 | 111.1 | +9.4 | 98.0 | 109.3 | +11.3 |
| sf_27 | 115.4 | 105.6 | -9.8 | 102.0 | 119.3 | +17.3 | 99.1 | 106.1 | +7.0 |
| sf_m40 | 101.8 | 100.3 | -1.5 | 102.5 | 114.2 | +11.7 | 100.7 | 103.5 | +2.8 |
| sf_85 | 114.6 | 108.8 | -5.8 | 101.9 | 114.2 | +12.3 | 98.5 | 108.0 | +9.5 |
| fs_27 | 94.8 | 91.9 | -2.9 | 105.4 | 117.1 | +11.7 | 101.1 | 109.4 | +8.3 |
| fs_m40 | 97.0 | 100.0 | +3.0 | 106.1 | 120.8 | +14.8 | 103.3 | 106.1 | +2.8 |
| fs_85 | 117.3 | 102.0 | -15.3 | 105.6 | 110.7 | +5.1 | 100.2 | 112.2 | +11.9 |

### Offset and slope of Gm

Above 0.8 V the slope of Gm as drawn comes from the N pair's body effect, which the body tie removes. At 0.9 and 1.2 V, d ln(Gm)/dVCM lies between +0.0485 and +0.0771 per V as drawn and between -0.0075 and -0.0024 per V in the study.

At 0.6 V the study lowers d ln(Gm)/dVCM by 0.092 to 0.105 per V, and the CMRR falls at every corner but fs_m40. In a trial at tt_27, tt_85 and fs_85, VCM 0.6 V, the study's netlists without the junction gave the same CMRR within 0.03 dB, so this loss comes with the body tie and not with the junction's capacitance.

At 0.9 and 1.2 V the N half's gm is 3.6% to 7.6% lower in the study, because with VSB at zero the slope factor is larger. Vos_sys, an offset current over Gm, grows in magnitude by 3.7% to 8.4%.

Vos_sys in uV:

| corner | 0.6 V drawn | 0.6 V study | 0.9 V drawn | 0.9 V study | 1.2 V drawn | 1.2 V study |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 48.1 | 49.3 | -77.8 | -81.7 | -200.8 | -215.8 |
| tt_m40 | 28.3 | 28.7 | -92.9 | -96.7 | -211.7 | -225.0 |
| tt_85 | 70.3 | 72.7 | -65.1 | -68.7 | -197.8 | -213.9 |
| ss_27 | 49.7 | 50.8 | -64.7 | -67.9 | -177.6 | -190.7 |
| ss_m40 | 29.4 | 29.8 | -79.8 | -83.0 | -188.2 | -199.8 |
| ss_85 | 71.9 | 74.2 | -52.1 | -54.9 | -174.5 | -188.5 |
| ff_27 | 44.2 | 45.4 | -97.1 | -102.1 | -233.8 | -251.5 |
| ff_m40 | 25.5 | 25.9 | -112.7 | -117.4 | -246.3 | -261.9 |
| ff_85 | 66.1 | 68.5 | -84.2 | -89.0 | -230.6 | -249.6 |
| sf_27 | 31.9 | 32.9 | -102.9 | -108.3 | -234.8 | -252.9 |
| sf_m40 | 14.1 | 14.4 | -120.5 | -125.6 | -251.8 | -268.0 |
| sf_85 | 50.6 | 52.5 | -91.9 | -97.3 | -232.0 | -251.4 |
| fs_27 | 62.5 | 63.8 | -56.1 | -58.7 | -172.2 | -184.6 |
| fs_m40 | 40.4 | 40.8 | -70.7 | -73.4 | -180.3 | -191.2 |
| fs_85 | 88.9 | 91.6 | -40.9 | -43.0 | -167.9 | -181.1 |

d ln(Gm)/dVCM in 1/V:

| corner | 0.6 V drawn | 0.6 V study | 0.9 V drawn | 0.9 V study | 1.2 V drawn | 1.2 V study |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27 | -0.0953 | -0.1907 | 0.0752 | -0.0034 | 0.0573 | -0.0042 |
| tt_m40 | -0.3923 | -0.4856 | 0.0685 | -0.0066 | 0.0495 | -0.0074 |
| tt_85 | 0.0798 | -0.0123 | 0.0748 | -0.0025 | 0.0580 | -0.0034 |
| ss_27 | -0.1784 | -0.2754 | 0.0763 | -0.0034 | 0.0580 | -0.0042 |
| ss_m40 | -0.0314 | -0.1292 | 0.0695 | -0.0066 | 0.0501 | -0.0073 |
| ss_85 | 0.0665 | -0.0257 | 0.0759 | -0.0024 | 0.0587 | -0.0034 |
| ff_27 | -0.0299 | -0.1246 | 0.0741 | -0.0035 | 0.0565 | -0.0043 |
| ff_m40 | -0.5097 | -0.6021 | 0.0675 | -0.0066 | 0.0489 | -0.0075 |
| ff_85 | 0.0873 | -0.0046 | 0.0737 | -0.0025 | 0.0573 | -0.0035 |
| sf_27 | 0.0053 | -0.0892 | 0.0734 | -0.0035 | 0.0561 | -0.0043 |
| sf_m40 | -0.4870 | -0.5796 | 0.0668 | -0.0065 | 0.0485 | -0.0074 |
| sf_85 | 0.0902 | -0.0019 | 0.0730 | -0.0025 | 0.0568 | -0.0035 |
| fs_27 | -0.2502 | -0.3491 | 0.0771 | -0.0034 | 0.0585 | -0.0042 |
| fs_m40 | 0.4257 | 0.3211 | 0.0702 | -0.0067 | 0.0506 | -0.0073 |
| fs_85 | 0.0519 | -0.0405 | 0.0766 | -0.0024 | 0.0592 | -0.0034 |

### Under mismatch

Both sets are 40 samples of the kit's mismatch model at tt_27, VCM 0.9 V, with the same seeds. The junction's instance changes the order in which the kit draws its mismatch, so the sets are different draws, and they compare as distributions, not sample by sample. Sample by sample, Vos_sys of the two sets correlates by a coefficient of 0.03.

| design | least of 40 (dB) | median (dB) |
| --- | --- | --- |
| drawn | 68.1 (sample 18) | 75.4 |
| deep N-well | 80.7 (sample 12) | 94.5 |

### Tail loops

Each loop's phase margin is the least over VCM 0.6, 0.9, 1.2 V at each corner. The least of all is 45.8 deg in the study (N loop, ss_m40) against 57.3 deg as drawn (P loop, ss_m40), and the tail_loop_pm row asks for 45 deg.

| corner | N drawn (deg) | N study (deg) | P drawn (deg) | P study (deg) |
| --- | --- | --- | --- | --- |
| tt_27 | 61.1 | 48.5 | 64.6 | 64.6 |
| tt_m40 | 59.8 | 47.1 | 57.9 | 57.8 |
| tt_85 | 62.7 | 49.9 | 67.5 | 67.6 |
| ss_27 | 61.0 | 47.1 | 63.9 | 63.9 |
| ss_m40 | 59.3 | 45.8 | 57.3 | 57.3 |
| ss_85 | 62.2 | 48.5 | 66.9 | 66.9 |
| ff_27 | 61.4 | 49.9 | 65.4 | 65.4 |
| ff_m40 | 60.3 | 48.5 | 58.6 | 58.6 |
| ff_85 | 63.1 | 51.3 | 68.2 | 68.3 |
| sf_27 | 61.3 | 50.0 | 65.0 | 65.0 |
| sf_m40 | 60.1 | 48.5 | 58.2 | 58.2 |
| sf_85 | 63.1 | 51.5 | 67.8 | 67.9 |
| fs_27 | 61.4 | 47.0 | 64.3 | 64.4 |
| fs_m40 | 59.4 | 45.8 | 57.8 | 57.8 |
| fs_85 | 62.4 | 48.4 | 67.3 | 67.3 |

### The junction

Under the kit's scale of 1e-6 the diode takes its area in um2 and its perimeter in um. Biased from 0.4 V on the anode to 1.8 V on the cathode at the drawn area, the kit's diode reads 357.7 fF by AC at tt, 27 C, and the study's copy 357.7 fF. The model card's cj·area·(1 + V/pb)^−mj + cjsw·perim·(1 + V/php)^−mjsw gives 357.7 fF (0.00% apart, where 15% is allowed).

The junction at the follower's operating point, from the study's netlists at tt_27:

| VCM (V) | V(TAIL) at tt_27 (V) | junction (fF) |
| --- | --- | --- |
| 0.6 | 0.189 | 346 |
| 0.9 | 0.487 | 363 |
| 1.2 | 0.784 | 384 |

### The prediction's view

`python -m haytail.design.cmrr study` runs the CMRR prediction of `make size` twice: as drawn, and with the N pair's body on its source and the junction's capacitance, from the model card at the predicted tail node, on the N tail. With the body on the source the pair's Csb no longer loads the tail, and its Cdb ties the drains to the moving tail. At tt_27 (terms in units of 1e-6, the tail pole of the N loop in MHz):

| VCM (V) | design | predicted (dB) | bench (dB) | d ln(Gm)/dVCM | offset term | fold term | tail term | N tail pole |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.6 | drawn | 105.0 | 103.4 | -0.0659 | +3.28 | +2.00 | 0.35 | 4.46 |
| 0.6 | study | 99.6 | 98.4 | -0.1476 | +7.50 | +2.55 | 0.46 | 3.21 |
| 0.9 | drawn | 102.6 | 103.7 | +0.0771 | +6.53 | +0.52 | 0.34 | 5.86 |
| 0.9 | study | 117.9 | 119.1 | +0.0018 | +0.16 | +0.66 | 0.46 | 3.76 |
| 1.2 | drawn | 101.2 | 100.2 | +0.0476 | +10.29 | -1.88 | 0.33 | 6.16 |
| 1.2 | study | 110.4 | 107.7 | +0.0018 | +0.41 | -2.96 | 0.47 | 3.65 |

At 0.9 V the well takes the slope of Gm from +0.0771 to +0.0018 per V, so the offset term falls away and the fold term, the summing stage's own offset current moving with VCM, is left to set the CMRR. The well does not touch that term. At 0.6 V the N half needs less gate without its body effect, so at a fixed switch gate the switch halves take more of the N tail, and the split steepens the slope of Gm instead. The N tail pole falls from 5.86 to 3.76 MHz, because the tail node loses the halves' gmb and gains the junction, and that is the N loop's lost margin.

Over the 15 corners the prediction of the study lies within 6 dB of the bench except at tt_m40 0.9 V (123.2 against 117.2 dB), tt_85 1.2 V (122.3 against 110.0 dB), ss_m40 0.6 V (111.8 against 104.3 dB), ss_85 1.2 V (118.8 against 110.6 dB), ff_m40 0.9 V (124.5 against 116.2 dB), sf_85 0.9 V (108.1 against 114.2 dB), sf_85 1.2 V (115.8 against 108.0 dB), fs_m40 0.6 V (93.1 against 100.0 dB), fs_m40 0.9 V (128.7 against 120.8 dB), fs_85 1.2 V (121.4 against 112.2 dB). Above 0.8 V what is left of the slope of Gm in the study is a few thousandths per volt (-0.0075 to -0.0024 on the bench, +0.0018 predicted at tt_27, 0.9 V), and the prediction does not hold it to better than its own size. Under mismatch the prediction gives a least of 40 samples of 64.8 dB as drawn and 96.3 dB in the study, against 68.1 and 80.7 dB from the runs. The study's samples carry a common-mode gain of 0.0132 per V of their own offset (median over 40), against 0.0737 as drawn, which the prediction's slope of Gm does not hold. The study's mismatch prediction is a listed miss.

