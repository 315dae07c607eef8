# haytail

haytail sizes a low-voltage, high-CMRR operational transconductance amplifier for microelectrode recording on the SKY130 1.8 V devices (nfet_01v8 and pfet_01v8), and proves itself by taking that amplifier through layout, extraction and sign-off. The amplifier, `haytail_ota`, has complementary input pairs, a folded-cascode summing stage and a shunt-series current loop on each pair's tail, after "Low-voltage high CMRR OTA for electrophysiological measurements" (sections III to V). The tool sizes each tail as a feedback loop instead of treating it as an ideal source, because at 1.8 V and a few microamps the tail is where CMRR is lost.

## Cells

| cell | state | contents |
| --- | --- | --- |
| `ht_pair_n` | drawn, clean in DRC, LVS and extraction, its own common-mode row met | nfet_01v8 pair (80/1 a half) and its tail current switch, common-centroid, dummies, P+ guard ring |
| `ht_pair_p` | drawn, clean in DRC, LVS and extraction, its own common-mode row met | pfet_01v8 pair (200/1 a half) and its tail current switch, common-centroid, dummies, N+ ring in the well and an outer P+ ring |
| `ht_tail_n` | sized and netlisted, not drawn | tail transistor Ms, current amplifier with a 1:4 partner and one 100 fF MIM at the gate of Ms, cascoded 1:1 feedback copy and IB sink |
| `ht_tail_p` | sized and netlisted, not drawn | the same in the other polarity, from the same template, with a 1:2 partner and two MIM units |
| `ht_fold` | netlisted, not drawn | P-type top and N-type bottom mirrors of the summing stage with low-voltage cascodes, one floating nfet between the two diode branches and its replica |
| `ht_bias` | netlisted, not drawn | IBIAS reference diodes and their copies, both cascode gates and the switch-gate replica |
| `haytail_ota` | netlisted from instances of the cells above, its rows met on the schematic at every corner, not drawn | the block that is signed off |

Every item that is not built or not met stands in `signoff/pending` with its reason. The rules that the parts not built yet must keep are given in the [sign-off guide](doc/signoff.rst).

Ports of `haytail_ota`, in this order:

| port | meaning |
| --- | --- |
| VDD | 1.8 V supply |
| VSS | ground and the one substrate tie |
| INP, INN | non-inverting and inverting inputs |
| OUT | output, where both output branches meet |
| IBIAS | reference current sunk into the block from VDD, 0.2 uA nominal, and the gate of the N loop's IB sink |

Ports of `ht_pair_n` and `ht_pair_p`:

| port | meaning |
| --- | --- |
| INP, INN | gates of the pair halves |
| DP, DN | drains of the INP half and of the switch half that returns current into DP, and likewise for DN |
| TAIL | common source of all four devices, the tail node |
| SW | gates of both switch halves |
| VSS | P+ ring and substrate (both cells), body of the N pair |
| VDD | N+ ring and N-well, body of the P pair (`ht_pair_p` only) |

Ports of `ht_tail_n` and `ht_tail_p`:

| port | meaning |
| --- | --- |
| TAIL | drain of Ms, to the pair's TAIL |
| SENSE | gate of the sensed mirror (top for N, bottom for P), whose diode-side device carries Itail/2 + IB |
| VCASP, VCASN | gates of the P and N cascodes |
| NBIAS (N), PBIAS (P) | gate of the loop's IB copy, shared with the fold's IB device of the same side |
| IREF | Iref is drawn out of this pin in the N loop and pushed into it in the P loop, and the loop holds Itail = 2 Iref |
| VDD, VSS | supplies |

Ports of `ht_fold`:

| port | meaning |
| --- | --- |
| DPN, DNN | drains of the N pair, into the top mirror's diode and output sides |
| DPP, DNP | drains of the P pair, into the bottom mirror's diode and output sides |
| OUT | output, where both output branches meet |
| SENSEN, SENSEP | gates of the top and bottom mirrors, sensed by the N and P loops, with the floating IB running from SENSEN into SENSEP |
| VCASP, VCASN | gates of the P and N cascodes |
| IFLOAT | the floating-IB replica's current, pushed in from `ht_bias` (the floating device carries twice it) |
| VDD, VSS | supplies |

Ports of `ht_bias`:

| port | meaning |
| --- | --- |
| IBIAS | the reference current into a diode of two N units (0.1 uA a unit), which the N loop's IB sink copies |
| PBIAS | a diode of one P unit, fed by one N unit, which the P loop's IB source copies |
| IREFN, IREFP | Iref drawn out of the N loop and pushed into the P loop, 0.4 uA each |
| IFLOAT | 0.2 uA pushed into the fold's floating-IB replica |
| VSW | both switch gates, from the replica of the N pair's unit on a copy of Ms, fed 0.1 uA |
| VCASP, VCASN | cascode gates, each from a branch of 0.1 uA |
| VDD, VSS | supplies |

## Setting up and running

On a fresh machine, two commands do all the set-up:

```
make
make test
```

`make` makes a Python venv in `.venv`, sweeps the gm/ID tables, sizes the summing stage's mirrors, both tail loops, the handover and the bias cell, renders the cell netlists and the whole block, draws the layouts, runs the guard-ring check and runs every bench at tt_27. `make test` runs the tests with pytest, among them the prediction test.

`.ci/run` is what CI runs. It installs make, patch and Python's venv if they are missing, stops unless ngspice, magic, netgen, klayout and signoff are on the PATH, removes `build` and then runs `make test`, `make tables`, `make signoff` and `make pair-report`. It fails if the committed netlists under `cells/` or `reports/pair_symmetry.md` differ from the ones just made, and it ends by printing the open items of `signoff/pending`.

The build needs these tools on the machine:

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC with KLayout's sky130 deck and Magic, LVS with netgen, extraction with Magic, and re-simulation against the specification table |
| ngspice | the gm/ID sweep, and called by `signoff` |
| Magic, netgen, KLayout | called by `signoff` |
| SKY130A in `$PDK_ROOT` | device models and rule decks |
| Python 3.11 with venv, make, patch | the build and the tests |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which is where the project stands now.

Each step also runs by its own target:

| target | does |
| --- | --- |
| `make all` | the default target, which runs tables, size, netlists, layout, guard-rings and sim |
| `make venv` | the Python venv in `.venv`, from `requirements.txt` |
| `make tables` | the gm/ID tables, one ngspice run a corner |
| `make size` | `build/design.json` and `reports/predictions.md` from the tables |
| `make hand-sizing` | the input pairs' operating points at the 15 corners and the tables of `reports/hand_sizing.md` |
| `make netlists` | `cells/*.spice` from the templates in `cells/templates` |
| `make layout` | the pair layouts in `build/gds` |
| `make guard-rings` | the guard-ring check of the pair layouts |
| `make sim` | every bench at tt_27, on the schematics except for pair_cm, which runs on the extracted pair cells |
| `make test` | the tests with pytest |
| `make prediction-test` | the sizing's predictions against ngspice at tt_27 |
| `make noise-prediction-test` | the input-noise prediction alone against the noise bench at tt_27 |
| `make mismatch-check` | each chosen mirror and IB sink against a 40-sample Monte Carlo of its pair |
| `make signoff` | `signoff run signoff/haytail_ota.toml`, the sign-off of the whole block |
| `make pair-report` | `reports/pair_symmetry.md` from the last `make signoff`, with its hand check |
| `make cmrr-report` | `reports/cmrr.md` and its plot |
| `make follower-report` | the psrr, noise and step benches at the 15 corners, the whole-OTA report's tables and `reports/noise.png` |
| `make crossings` | the benches at the crossings of `signoff/crossings.toml`, outside CI, and `reports/crossings.md` |
| `make stepped-case` | the loop and tailloop benches at tt_27 run once at each VCM of the cmrr row, against the points that one run steps through, into `tests/cases/stepped`, outside CI |
| `make dnw-study` | the deep-N-well study alone, on its own configuration `signoff/study_dnw.toml` |
| `make clean` | removes `build` |

## CI time

`.ci/run` on a clean clone of 97f7458 with an empty HOME, pinned to two cores with `taskset -c 0,1` and on all eight cores of the machine. CPU time is the busy time of the cores that the run used, sampled every 2 s from `/proc/stat`. Nothing else ran during the 8-core run, and during the 2-core run only short single-core ngspice runs, on other cores.

| stage | 2 cores, wall | 2 cores, CPU | 8 cores, wall | 8 cores, CPU |
| --- | --- | --- | --- | --- |
| `make test`: venv, gm/ID tables, sizing, netlists, the tests | 289 s | 481 s | 158 s | 493 s |
| `make signoff` up to the end of the specification check, with DRC, LVS and extraction of the pair cells beside it | 869 s | 1717 s | 219 s | 1704 s |
| `make signoff`: the faults | 495 s | 851 s | 472 s | 910 s |
| pair report and the check of committed files | 1 s | 0 s | 1 s | 3 s |
| whole | 1654 s (27 min 34 s) | 3049 s | 850 s (14 min 10 s) | 3110 s |

The specification check makes 235 runs of the cmrr bench, 15 each of loop and tailloop (each stepping the 13 VCM points of the cmrr row), and 15 each of op, handover, tailloop_cells, psrr, noise, step and pair_cm. Most of a run's time goes into the operating point, which ngspice solves again for every AC analysis by gmin stepping (about 0.5 s at tt_27), not into loading the kit's models (0.85 s a run). The minimum-L fault runs the cmrr row's 195 runs one at a time and sets the length of the fault stage.

The drawn block adds DRC, LVS and extraction of five more cells and runs every row on extracted netlists. The pair cells give the measure: DRC, LVS and extraction of both took 9 s, 1 s and 1 s in the run above, about 6 s a cell; and the pair_cm bench at tt_27 spent 0.046 s in its analyses on the extracted cells against 0.045 s on the schematics (median of nine ngspice runs each on one core), a factor of 1.03 for cells that carry 46 parasitic capacitors. At that factor the drawn block would take about 29 min on 2 cores (1654 s, plus 3 % of the specification check, 30 s of layout checks and the two layout faults of the plan at about 20 s each, like `drain_lengthened`). The block's own wiring will carry far more parasitics than the pair cells, so the factor is a lower bound, and the time must be measured again after each drawn cell (design review, row V5).

## Documents

The user guides:

- [Sizing](doc/sizing.rst): the gm/ID tables and the sizing of the cells
- [Predictions](doc/predictions.rst): the whole block's and the CMRR's predictions, and the prediction test
- [Benches](doc/benches.rst): each bench, what it prints and the rows on it
- [Layout](doc/layout.rst): the pair cells' layout, pair symmetry and the guard-ring check
- [Sign-off](doc/signoff.rst): the sign-off configuration, the pending list, the faults, the crossings and the deep-N-well study
- [Design review](doc/design_review.rst): each failing case found in the plan, its fix and the test or run that covers it

The reports:

- [Hand sizing of the input pairs](reports/hand_sizing.md)
- [gm/ID tables of nfet_01v8 and pfet_01v8](reports/gmid.md)
- [Predictions of the summing stage and the tail loops](reports/predictions.md)
- [N tail loop at every corner](reports/tail_n.md) and [P tail loop at every corner](reports/tail_p.md)
- [Exit band and handover](reports/exit_band.md)
- [The whole OTA at every corner](reports/ota.md), with the noise plot [noise.png](reports/noise.png)
- [CMRR of the whole OTA](reports/cmrr.md), with its plot [cmrr.png](reports/cmrr.png)
- [Crossings of the corners](reports/crossings.md)
- [Symmetry of the input-pair cells](reports/pair_symmetry.md)
