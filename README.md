# haytail

haytail sizes a low-voltage, high-CMRR operational transconductance amplifier for microelectrode recording on the SKY130 1.8 V devices (nfet_01v8 and pfet_01v8), and proves itself by taking that amplifier through layout, extraction and sign-off. The amplifier, `haytail_ota`, has complementary input pairs, a folded-cascode summing stage and a shunt-series current loop on each pair's tail, after "Low-voltage high CMRR OTA for electrophysiological measurements" (sections III to V). The tool sizes each tail as a feedback loop instead of treating it as an ideal source, because at 1.8 V and a few microamps the tail is where CMRR is lost.

## Cells

| cell | state | contents |
| --- | --- | --- |
| `ht_pair_n` | drawn, clean in DRC, LVS and extraction | nfet_01v8 pair (80/1 a half) and its tail current switch, common-centroid, dummies, P+ guard ring |
| `ht_pair_p` | drawn, clean in DRC, LVS and extraction | pfet_01v8 pair (200/1 a half) and its tail current switch, common-centroid, dummies, N+ ring in the well and an outer P+ ring |
| `ht_tail_n`, `ht_tail_p` | not built | tail transistor, current amplifier with 100 fF MIM compensation, cascoded feedback mirror and IB sink |
| `ht_fold` | not built | P-type top and N-type bottom mirrors of the summing stage, both diode branches fed from one floating IB |
| `ht_bias` | not built | bias from the IBIAS pin |
| `haytail_ota` | not built | the block that is signed off |

Every item that is not built or not met stands in `signoff/pending` with its reason. The parts not built yet must keep these rules, from the design review (rows S1 to S3 and H2):

- The loop and tailloop benches run at every VCM point of the cmrr row, not only at 0.9 V, as the project's own gating rows. The fold and mirror poles are sized against the highest UGB over VCM, which is where both pairs conduct.
- One floating IB feeds both diode branches of the summing stage, so that no difference of two separate IBs flows into OUT. The CMRR equation carries the term Vos·dln(Gm)/dVCM, and the systematic offset stays below 20 uV through both handovers.
- Rof is predicted as Rf + (1 + β k A) ro, because the loop gain that holds the tail is β k A and not A. The Rof fault counts as caught only if the unpatched prediction test passes.
- The P switch hands over near VCM 0.68 V, below the P pair's exit at sf, −40 C (0.695 V).

Ports of each pair cell:

| port | meaning |
| --- | --- |
| INP, INN | gates of the pair halves |
| DP, DN | drains: the INP half and the switch half that returns current into DP, and likewise for DN |
| TAIL | common source of all four devices, the tail node |
| SW | gates of both switch halves |
| VSS | P+ ring and substrate (both cells), body of the N pair |
| VDD | N+ ring and N-well, body of the P pair (`ht_pair_p` only) |

## Setting up and running

On a fresh machine, two commands do all the set-up:

```
make
make test
```

`make` makes a Python venv in `.venv`, sweeps the gm/ID tables, renders the cell netlists, draws the layouts into `build/gds`, reads each GDS back against its grid placement and runs the guard-ring check. `make test` runs the tests with pytest. `make signoff` runs the sign-off of the whole block, and `.ci/run` is what CI runs.

The build needs these tools on the machine:

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC with KLayout's sky130 deck and Magic, LVS with netgen, extraction with Magic, and re-simulation against the specification table |
| ngspice, Magic, netgen, KLayout | called by `signoff` |
| SKY130A in `$PDK_ROOT` | device models and rule decks |
| Python 3.11 with venv, make, patch | the build and the tests |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is where the project stands now.

## Sign-off configuration

`signoff/haytail_ota.limits.toml` is an equal copy of the locked specification table, and `signoff/haytail_ota.toml` includes it and lists every cell of the plan. A cell that is not drawn yet has `layout = ""`, which signoff only notes, so its row in `signoff/pending` is a project row under `haytail:cells`. Refresh the copy of the lock with `rsync -rl --exclude pending` from the shared lock folder and check it with `signoff lock`.

## Layout

The primitives are drawn with gdstk to the kit's rules (`src/haytail/layout/primitives.py`), with every value held once under the kit's rule name in `src/haytail/layout/rules.py`. A transistor unit is two fingers sharing one source, drains outside, gates joined by a poly bar above the diffusion. The template and grid set (`src/haytail/layout/tech.yaml` and `tech.py`) builds laygo2 templates from the primitives, one placement grid for the units and two routing grids: met1 columns to met2 tracks, and met2 tracks to met3 straps.

Each pair cell is a point-symmetric array of the four devices (pair halves A and B, switch halves C and D). The lower row of each row pair is upright and the upper one is mirrored, so both face one gate channel between them, and each row keeps its own source and drain channel on its outer side. One dummy unit ends every row, tied to the inner ring. The met3 straps over the dummy columns join each net's tracks and carry the port labels.

laygo2's own GDS writer is not used, because it drops instance orientation and puts pin labels on layer 0. The laygo2 database is written to GDS with gdstk by `src/haytail/layout/export.py`, and every written GDS is read back with klayout.db and compared with the grid placement (cell, position and orientation of every instance) before it is used. laygo2 imports matplotlib when it loads, which is why matplotlib is in `requirements.txt`.

The guard rings are checked by the project's own layout check (`python -m haytail.layout.guardring`), because RC extraction cannot see a missing ring. It fails unless every gate lies inside a closed tap ring of the right type that carries contacts along its whole length.

## gm/ID tables

`make tables` writes `build/tables/CORNER.npz` for tt, ss, ff, sf and fs. Each corner is one ngspice run in its own folder (`build/tables/run_CORNER`, one thread), which loads the kit's combined library once and sweeps L, VGS, VDS, VSB and temperature for nfet_01v8 and pfet_01v8 at the layout's finger width. The grid is in `src/haytail/gmid/grid.toml`, and the five runs go side by side on the cores in about a minute. Only a table whose sources changed is made again.

You read a table with `haytail.gmid`:

```python
from haytail import gmid
table = gmid.load("tt")
point = table.lookup("nfet_01v8", temp=27, length=1.0, vds=0.5, vsb=0.1, gm_id=20)
print(point.vgs, point.id, point.gm, point.scaled(16).cgs)
```

A lookup gives one finger of the table's width, and `scaled(fingers)` gives a device. L must be one of the swept lengths, because the kit's models are binned in L, and every other axis is interpolated only inside its swept range. `reports/gmid.md` shows the curves at tt, 27 C. A small table made by the same sweep on a coarse grid is kept for the tests in `tests/cases/gmid_small`, with the script that made it.

## Sizing

The pair sizes come from a first hand calculation in `sizing/hand.toml`, explained in `reports/hand_sizing.md`. The design equations and the sizing loop of the plan are not built yet.

## Documents

| document | contents |
| --- | --- |
| `doc/design_review.rst` | the design review: each failing case found in the plan, its fix and the test or run that covers it |
| `reports/hand_sizing.md` | the hand sizing of the input pairs |
| `reports/gmid.md` | the gm/ID curves of both devices at tt, 27 C |
