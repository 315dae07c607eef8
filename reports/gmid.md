# gm/ID tables of nfet_01v8 and pfet_01v8

The gm/ID tables hold the small-signal figures of the kit's two 1.8 V devices over bias, length and temperature. You can use them to size a device from its gm/ID and current density without a new SPICE run. Every corner (tt, ss, ff, sf, fs) is one ngspice run. That run loads the kit's combined model library once and sweeps L, VGS, VDS, VSB and temperature on a single finger of W 5 um, the finger width of the layout's unit cells. The result is written to `build/tables/CORNER.npz`, with the axes `temps`, `lengths`, `vsb`, `vds` and `vgs` and these arrays for each device. Voltages of the pfet are magnitudes.

| array | unit | content |
| --- | --- | --- |
| `id` | A | drain current (magnitude) |
| `gm`, `gds`, `gmb` | S | gate, output and body transconductance |
| `cgg`, `cgs`, `cgd` | F | gate capacitances from the model's charge equations, plus the gate overlaps (cgso, cgdo) that BSIM4 reports apart |
| `cdb`, `csb` | F | drain-body and source-body capacitance, junction plus intrinsic |
| `vth` | V | threshold voltage (magnitude) |
| `noise_1hz`, `noise_10khz` | A/√Hz | drain-current noise density at 1 Hz and 10001 Hz |

The grid is set in `src/haytail/gmid/grid.toml`.

| axis | values |
| --- | --- |
| L (um) | 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 |
| temperature (°C) | −40, 27, 85 |
| VSB (V) | 0, 0.1, 0.2, 0.4, 0.6 |
| VDS (V) | 0.05, 0.1, 0.2, 0.3, 0.5, 0.9, 1.8 |
| VGS (V) | 0 to 1.8 in 25 mV steps (73 points) |
| W (um) | 5, one finger |

This gives 61320 bias points a device, so one ngspice run covers 122640 device bias points a corner. Running each point as its own simulation would take 122640 runs a corner. The noise densities come from a two-point noise analysis at every bias point inside the same run.

## Curves at tt, 27 °C

The figure shows both devices at tt, 27 °C, VSB 0 V and VDS 0.9 V, which is half the supply. Every swept length is drawn. The left column is gm/ID and the right column is the intrinsic gain gm/gds, both against the current density ID/W. The gain axis is logarithmic. The density axis starts at 1e-14 A/um. The pfet points below that density are left off, and both of its curves are flat there.

![gm/ID and gm/gds against ID/W for nfet_01v8 and pfet_01v8 at tt, 27 °C, VSB 0 V, VDS 0.9 V](gmid.png)

The table below is read from the same arrays, without interpolation. The peak is the largest gm/ID on the VGS grid. For gm/ID 20 and 15, the curve is followed from the peak towards higher VGS until gm/ID first falls past the target, and the nearer of the two grid points on either side of that crossing is taken. Every value read lies within 0.82 1/V of its target. ID/W is in A/um.

| device | L (um) | peak gm/ID (1/V) | ID/W at 20 | gm/gds at 20 | ID/W at 15 | gm/gds at 15 |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 0.15 | 24.4 | 1.06e-06 | 23.8 | 9.34e-06 | 21.8 |
| nfet_01v8 | 0.18 | 24.7 | 1.56e-06 | 37.6 | 9.02e-06 | 41.3 |
| nfet_01v8 | 0.25 | 26.2 | 1.45e-06 | 60.5 | 5.59e-06 | 58.8 |
| nfet_01v8 | 0.5 | 27.0 | 6.59e-07 | 133.6 | 2.54e-06 | 132.0 |
| nfet_01v8 | 1 | 27.4 | 3.61e-07 | 160.8 | 1.38e-06 | 175.5 |
| nfet_01v8 | 2 | 26.8 | 2.75e-07 | 187.5 | 9.98e-07 | 202.1 |
| nfet_01v8 | 4 | 27.2 | 1.13e-07 | 286.2 | 4.25e-07 | 316.7 |
| nfet_01v8 | 8 | 27.1 | 6.85e-08 | 323.2 | 2.42e-07 | 367.5 |
| pfet_01v8 | 0.15 | 25.1 | 1.34e-10 | 8.7 | 1.78e-09 | 8.6 |
| pfet_01v8 | 0.18 | 28.4 | 8.13e-10 | 21.0 | 2.19e-08 | 19.7 |
| pfet_01v8 | 0.25 | 29.2 | 4.11e-09 | 39.0 | 6.23e-07 | 40.2 |
| pfet_01v8 | 0.5 | 30.5 | 5.08e-09 | 145.7 | 5.85e-07 | 134.5 |
| pfet_01v8 | 1 | 30.1 | 3.17e-09 | 539.4 | 2.48e-07 | 521.6 |
| pfet_01v8 | 2 | 31.7 | 6.47e-10 | 683.9 | 1.30e-07 | 712.2 |
| pfet_01v8 | 4 | 30.9 | 3.08e-10 | 2185.0 | 5.85e-08 | 2082.9 |
| pfet_01v8 | 8 | 30.9 | 1.40e-10 | 2555.6 | 3.89e-08 | 3357.1 |

### Reading the curves

At low current density both devices are in weak inversion and gm/ID sits on a flat plateau. Moving right, gm/ID falls through moderate inversion and then drops steeply in strong inversion. For a given gm/ID, a longer device needs a lower current density. The nfet plateau is 27 to 27.4 1/V from L 0.5 um up, and it is lower at the shortest lengths (24.4 1/V at 0.15 um) because their subthreshold slope is weaker at VDS 0.9 V. The pfet plateau is 29 to 31.7 1/V from L 0.25 um up.

For every length of both devices, gm/ID peaks at VGS 0 V, the lowest point swept. For the nfet the curve is already flat there, so the value is the plateau. The pfet at L 0.15 um is still falling at VGS 0 V (25.1 1/V at 7.7e-12 A/um), and its true peak may lie below the grid.

Intrinsic gain grows with L. At gm/ID 15 it rises from 22 at 0.15 um to 368 at 8 um for the nfet and from 8.6 to 3357 for the pfet. From L 1 um up the pfet gain is three to nine times the nfet gain at the same gm/ID. At the right end of each gain curve, the device leaves saturation because VDS is held at 0.9 V, so the gain falls steeply.

## Points to check in the data

The following features of the tables look wrong or unusual. None was traced to its cause in the model.

The pfet gm/ID falls in two steps. It leaves the weak-inversion plateau at about 1e-11 to 1e-10 A/um, flattens at 14 to 18 1/V over one to four decades of density, and falls again in strong inversion. At L 0.15 um and 0.18 um it rises again along the way (from 14.2 to 15.3 1/V at 0.15 um, between 1.6e-08 and 2.9e-07 A/um). At L 2 um and longer there is a smaller rise of under 0.1 1/V near VGS 0.95 V. The nfet curves fall smoothly. The tabulated gm matches the slope of ln ID against VGS, so the shape is in the model's current and is not a parsing error. Because of this shape, the pfet reaches gm/ID 20 at far lower densities than the nfet. An inversion coefficient computed from the ratio of gm/ID to the plateau (as in `reports/hand_sizing.md`) assumes a single smooth transition, which the pfet does not have.

BSIM4 reports the gate overlap capacitances (cgso, cgdo) apart from its intrinsic Cgg, Cgs and Cgd, and the sweep adds them, about 1.2 fF for a 5 um nfet finger. The intrinsic Cgd alone is negative at some short-channel points (at tt down to −0.055 fF for the nfet and −0.36 fF for the pfet). With the overlaps the tables' Cgd is positive at every nfet point and at least −0.008 fF for the pfet at tt. A second simulation of one finger at gm/ID 20 measures Cgg from the gate current of an AC drive and agrees with the table within 0.04 % (tests/test_gmid_second_sim.py). The figures in this report were read from tables made before the overlaps were added, and none of them uses a capacitance.

The drain noise is too low in deep weak inversion. Below about 2e-12 A/um, the 10 kHz noise density is far under the shot-noise level 2qID. At the plotted bias its square falls to about 1 % of 2qID for the nfet and to 0.01 % for the pfet. Below about 1e-15 A/um the 1 Hz density is lower than the 10 kHz density at some bias points (8309 pfet and 914 nfet points of the tt table). In that same region the pfet 1 Hz density also falls while the current rises, at 542 points of the tt table (all below 5e-19 A/um, by up to 8 % a 25 mV step). These densities are far below the 2 to 5 nA/um at which the hand-sized input pairs run.

The noise densities also fall slightly with rising current in strong inversion. This happens from VGS 0.975 V for the nfet and 1.2 V for the pfet, by at most 2 % a 25 mV step, and mostly at VDS 0.3 V and below.

gm/ID shows nothing implausible. Over the whole tt table at 27 °C, the largest gm/ID is 29.5 1/V for the nfet and 33.1 1/V for the pfet, below the 1/UT limit of 38.7 1/V. At −40 °C the largest values are 38.0 and 42.6 1/V, against 1/UT of 49.8 1/V. The other four corners give the same maxima.

## Reproducing this report

The tables and this report were made with these commands, run from the repository root.

```
make tables
PYTHONPATH=src .venv/bin/python -m haytail.gmid.report --table build/tables/tt.npz --out reports
```

The tables were built from the sources at commit 027aa1a with ngspice-45. The version is the one `ngspice -v` reports on the machine where the tables were built, because the run log does not print it. The report script writes `reports/gmid.png` and prints the table above. You can pick another bias with `--temp`, `--vsb` and `--vds`, and any value you give must be a point on the grid. `tests/test_gmid_report.py` checks the reading of the figures on the small test table.

## Not covered

Only tt at 27 °C, VSB 0 V and VDS 0.9 V is plotted and tabulated. The other corners, temperatures, source-body and drain-source voltages are in the tables, but they were only scanned for the checks above. The capacitances, gmb, vth and the noise densities are not plotted. The figures are read at grid points and are not interpolated. The tables were not rebuilt for this report. The existing tables from commit 027aa1a were used.
