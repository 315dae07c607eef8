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

You make every figure below, the plot and this file with `make cmrr-report`. It runs these commands on the schematics, and then the first of them again on a copy of the sources in `build/fault_min_l_cmrr` with `tests/faults/min_l_tail.patch` planted:

```
signoff sim signoff/haytail_ota.toml cmrr --schematic --out build/signoff/cmrr_row
signoff sim signoff/haytail_ota.toml cmrr --schematic --corner tt_27 --at vcm=0.6 --samples 40 --out build/signoff/cmrr_low_tt_27
signoff sim signoff/haytail_ota.toml cmrr --schematic --corner fs_m40 --at vcm=0.6 --samples 40 --out build/signoff/cmrr_low_fs_m40
```

The runs were made with ngspice 45 on the sources of the commit that added this report. Nothing was extracted, because `haytail_ota` has no layout yet.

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

The common mode reaches the output mostly as the block's systematic offset times the local slope of Gm, Vos_sys · d ln(Gm)/dVCM (design review U2). The offset is the finite gain at the follower's DC point: it falls with VCM as 1/A0 and changes sign between VCM 0.63 and 0.80 V over the corners, where OUT meets the point at which the summing stage balances. From 0.8 to 1.2 V at tt_27 it falls as an A0 of 67.8 dB, against 67.7 dB from the loop bench at VCM 0.9 V (whole OTA report). Above 0.8 V the slope of Gm is the N pair's body effect, about 0.06 per V. At 0.6 V cold it is what is left of the two pairs' slopes in the handover.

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
| tt_27 | -0.106 | 0.034 | 0.070 | 0.074 | 0.072 | 0.068 | 0.064 | 0.061 | 0.057 | 0.054 | 0.051 | 0.048 | 0.045 | -0.106 | 0.074 |
| tt_m40 | -0.403 | -0.386 | -0.080 | 0.038 | 0.059 | 0.059 | 0.055 | 0.052 | 0.048 | 0.045 | 0.041 | 0.038 | 0.036 | -0.403 | 0.059 |
| tt_85 | 0.069 | 0.082 | 0.080 | 0.076 | 0.072 | 0.068 | 0.065 | 0.061 | 0.058 | 0.055 | 0.053 | 0.050 | 0.047 | 0.047 | 0.082 |
| ss_27 | -0.188 | 0.004 | 0.064 | 0.075 | 0.074 | 0.070 | 0.066 | 0.062 | 0.059 | 0.056 | 0.053 | 0.050 | 0.047 | -0.188 | 0.075 |
| ss_m40 | -0.041 | -0.481 | -0.162 | 0.016 | 0.057 | 0.060 | 0.057 | 0.053 | 0.050 | 0.046 | 0.043 | 0.040 | 0.037 | -0.481 | 0.060 |
| ss_85 | 0.057 | 0.081 | 0.082 | 0.078 | 0.074 | 0.070 | 0.067 | 0.063 | 0.060 | 0.057 | 0.054 | 0.051 | 0.048 | 0.048 | 0.082 |
| ff_27 | -0.042 | 0.052 | 0.072 | 0.073 | 0.070 | 0.066 | 0.062 | 0.059 | 0.055 | 0.052 | 0.049 | 0.047 | 0.044 | -0.042 | 0.073 |
| ff_m40 | -0.523 | -0.271 | -0.022 | 0.049 | 0.059 | 0.057 | 0.053 | 0.049 | 0.046 | 0.043 | 0.040 | 0.037 | 0.034 | -0.523 | 0.059 |
| ff_85 | 0.076 | 0.081 | 0.078 | 0.074 | 0.070 | 0.066 | 0.063 | 0.060 | 0.057 | 0.054 | 0.051 | 0.048 | 0.046 | 0.046 | 0.081 |
| sf_27 | -0.007 | 0.061 | 0.073 | 0.072 | 0.069 | 0.065 | 0.061 | 0.058 | 0.054 | 0.051 | 0.048 | 0.046 | 0.043 | -0.007 | 0.073 |
| sf_m40 | -0.501 | -0.190 | 0.006 | 0.053 | 0.058 | 0.055 | 0.051 | 0.048 | 0.044 | 0.041 | 0.038 | 0.035 | 0.032 | -0.501 | 0.058 |
| sf_85 | 0.079 | 0.081 | 0.077 | 0.073 | 0.069 | 0.065 | 0.062 | 0.059 | 0.056 | 0.053 | 0.050 | 0.047 | 0.045 | 0.045 | 0.081 |
| fs_27 | -0.260 | -0.028 | 0.057 | 0.074 | 0.074 | 0.071 | 0.067 | 0.064 | 0.060 | 0.057 | 0.054 | 0.051 | 0.048 | -0.260 | 0.074 |
| fs_m40 | 0.417 | -0.522 | -0.239 | -0.009 | 0.053 | 0.061 | 0.059 | 0.055 | 0.051 | 0.048 | 0.044 | 0.041 | 0.038 | -0.522 | 0.417 |
| fs_85 | 0.042 | 0.079 | 0.083 | 0.079 | 0.075 | 0.071 | 0.067 | 0.064 | 0.061 | 0.058 | 0.055 | 0.052 | 0.049 | 0.042 | 0.083 |

Vos_sys · abs(d ln(Gm)/dVCM) in units of 1e-6, against the plan's budget of 50e-6 at every VCM of the row:

| corner | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 | greatest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27 | 5.1 | 0.9 | 0.3 | 1.2 | 2.7 | 3.9 | 5.0 | 6.0 | 6.8 | 7.5 | 8.1 | 8.7 | 9.1 | 9.1 |
| tt_m40 | 11.4 | 3.1 | 1.0 | 1.2 | 3.1 | 4.3 | 5.1 | 5.8 | 6.4 | 6.8 | 7.1 | 7.4 | 7.5 | 11.4 |
| tt_85 | 4.9 | 3.8 | 1.9 | 0.1 | 1.5 | 3.0 | 4.2 | 5.3 | 6.3 | 7.2 | 8.0 | 8.7 | 9.3 | 9.3 |
| ss_27 | 9.4 | 0.1 | 0.7 | 0.6 | 2.0 | 3.2 | 4.3 | 5.2 | 6.0 | 6.7 | 7.3 | 7.9 | 8.3 | 9.4 |
| ss_m40 | 1.2 | 5.5 | 1.1 | 0.4 | 2.5 | 3.7 | 4.6 | 5.2 | 5.7 | 6.2 | 6.5 | 6.8 | 6.9 | 6.9 |
| ss_85 | 4.1 | 4.1 | 2.4 | 0.7 | 0.9 | 2.3 | 3.5 | 4.5 | 5.5 | 6.4 | 7.1 | 7.8 | 8.4 | 8.4 |
| ff_27 | 1.9 | 1.0 | 0.3 | 2.0 | 3.6 | 4.9 | 6.0 | 7.0 | 7.9 | 8.6 | 9.3 | 9.8 | 10.3 | 10.3 |
| ff_m40 | 13.3 | 0.6 | 0.5 | 2.2 | 4.0 | 5.1 | 6.0 | 6.7 | 7.2 | 7.6 | 8.0 | 8.2 | 8.3 | 13.3 |
| ff_85 | 5.0 | 3.2 | 1.1 | 0.8 | 2.5 | 4.0 | 5.3 | 6.5 | 7.5 | 8.4 | 9.2 | 9.9 | 10.5 | 10.5 |
| sf_27 | 0.2 | 0.5 | 1.1 | 2.7 | 4.1 | 5.3 | 6.3 | 7.2 | 8.0 | 8.6 | 9.2 | 9.7 | 10.0 | 10.0 |
| sf_m40 | 7.1 | 1.7 | 0.2 | 2.9 | 4.4 | 5.4 | 6.2 | 6.8 | 7.3 | 7.6 | 7.9 | 8.0 | 8.1 | 8.1 |
| sf_85 | 4.0 | 2.1 | 0.1 | 1.6 | 3.2 | 4.5 | 5.7 | 6.8 | 7.7 | 8.5 | 9.2 | 9.8 | 10.4 | 10.4 |
| fs_27 | 16.2 | 1.2 | 1.3 | 0.2 | 1.3 | 2.6 | 3.8 | 4.8 | 5.7 | 6.4 | 7.1 | 7.7 | 8.2 | 16.2 |
| fs_m40 | 16.8 | 11.5 | 0.8 | 0.1 | 1.8 | 3.2 | 4.1 | 4.9 | 5.5 | 6.0 | 6.4 | 6.7 | 6.9 | 16.8 |
| fs_85 | 3.8 | 5.2 | 3.6 | 1.8 | 0.1 | 1.4 | 2.8 | 3.9 | 5.0 | 6.0 | 6.8 | 7.6 | 8.3 | 8.3 |

The greatest is 16.8e-6 (fs_m40, VCM 0.60 V), inside the budget.

Hand check at fs_m40, VCM 0.6 V, from the bench's own figures: Vos_sys 40.39 uV times d ln(Gm)/dVCM 0.4171 per V is 16.85e-6, which is 95.47 dB against the bench's 97.01 dB, -1.54 dB apart (at most 2 dB). With OUT held at 0.9 V the same slope and Vos -68.71 uV give 90.85 dB against 91.00 dB. `make cmrr-report` fails if the first pair lies more than 2 dB apart.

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
| tt_27 | 10.19 | 0.17 | 10.36 | 9.98 | -0.106 |
| tt_m40 | 12.47 | 1.09 | 13.57 | 13.04 | -0.403 |
| tt_85 | 8.66 | 0.04 | 8.70 | 8.39 | +0.069 |
| ss_27 | 10.15 | 0.27 | 10.42 | 10.04 | -0.188 |
| ss_m40 | 12.17 | 1.51 | 13.68 | 13.13 | -0.041 |
| ss_85 | 8.66 | 0.07 | 8.72 | 8.40 | +0.057 |
| ff_27 | 10.20 | 0.11 | 10.31 | 9.94 | -0.042 |
| ff_m40 | 12.64 | 0.77 | 13.41 | 12.91 | -0.523 |
| ff_85 | 8.66 | 0.03 | 8.69 | 8.38 | +0.076 |
| sf_27 | 10.25 | 0.08 | 10.32 | 9.91 | -0.007 |
| sf_m40 | 12.77 | 0.57 | 13.34 | 12.77 | -0.501 |
| sf_85 | 8.69 | 0.02 | 8.71 | 8.37 | +0.079 |
| fs_27 | 10.05 | 0.38 | 10.44 | 10.08 | -0.260 |
| fs_m40 | 11.73 | 1.91 | 13.64 | 13.14 | +0.417 |
| fs_85 | 8.61 | 0.09 | 8.70 | 8.41 | +0.042 |

At VCM 0.9 V:

| corner | gm N half (uS) | gm P half (uS) | sum (uS) | block Gm (uS) | d ln(Gm)/dVCM (1/V) |
| --- | --- | --- | --- | --- | --- |
| tt_27 | 10.57 | 0.00 | 10.57 | 10.14 | +0.064 |
| tt_m40 | 13.27 | 0.00 | 13.27 | 12.71 | +0.055 |
| tt_85 | 8.93 | 0.00 | 8.93 | 8.58 | +0.065 |
| ss_27 | 10.59 | 0.00 | 10.59 | 10.16 | +0.066 |
| ss_m40 | 13.32 | 0.00 | 13.32 | 12.74 | +0.057 |
| ss_85 | 8.95 | 0.00 | 8.95 | 8.60 | +0.067 |
| ff_27 | 10.54 | 0.00 | 10.54 | 10.12 | +0.062 |
| ff_m40 | 13.23 | 0.00 | 13.23 | 12.67 | +0.053 |
| ff_85 | 8.91 | 0.00 | 8.91 | 8.57 | +0.063 |
| sf_27 | 10.57 | 0.00 | 10.57 | 10.10 | +0.061 |
| sf_m40 | 13.26 | 0.00 | 13.26 | 12.63 | +0.051 |
| sf_85 | 8.93 | 0.00 | 8.93 | 8.56 | +0.062 |
| fs_27 | 10.57 | 0.00 | 10.57 | 10.17 | +0.067 |
| fs_m40 | 13.28 | 0.00 | 13.28 | 12.76 | +0.059 |
| fs_85 | 8.93 | 0.00 | 8.93 | 8.60 | +0.067 |

## Under mismatch

Each set is 40 fixed-seed samples of the kit's mismatch model. The first is the cmrr_mismatch row, judged against the specification's 60 dB. No row of the specification judges the other two, which are printed beside it because under mismatch the N pair's own switch halves set the CMRR at 0.6 V cold (design review U3).

| point | least of 40 (dB) | median (dB) |
| --- | --- | --- |
| tt_27, VCM 0.9 V (cmrr_mismatch) | 68.1 (sample 18) | 75.4 |
| tt_27, VCM 0.6 V | 55.2 (sample 1) | 68.7 |
| fs_m40, VCM 0.6 V | 42.7 (sample 1) | 51.9 |

## Planted fault

`min_l_cmrr` and `min_l_cmrr_mismatch` plant `tests/faults/min_l_tail.patch`, the N loop's current amplifier at the kit's minimum L, against the cmrr and cmrr_mismatch rows. Under the patch the least of the row is 93.6 dB (fs_27, VCM 0.60 V) against 94.8 dB as built, and the least of 40 samples at 0.9 V is 65.7 dB (sample 4) against 68.1 dB (sample 18). Neither row fails on the schematics. At 10 kHz the tail admittance is mostly the source capacitance, so the loss of A hardly moves it (design review R6), and the same patch fails the N tail's DC flatness in the prediction test (`min_l_tail`). `signoff run` judges both entries only once `haytail_ota` is drawn, because until then both rows fail without the fault, so both stand in `signoff/pending`.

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
