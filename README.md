# haytail

haytail sizes a low-voltage, high-CMRR operational transconductance amplifier for microelectrode recording on the SKY130 1.8 V devices (nfet_01v8 and pfet_01v8), and proves itself by taking that amplifier through layout, extraction and sign-off. The amplifier, `haytail_ota`, has complementary input pairs, a folded-cascode summing stage and a shunt-series current loop on each pair's tail, after "Low-voltage high CMRR OTA for electrophysiological measurements" (sections III to V). The tool sizes each tail as a feedback loop instead of treating it as an ideal source, because at 1.8 V and a few microamps the tail is where CMRR is lost.

## Cells

| cell | state | contents |
| --- | --- | --- |
| `ht_pair_n` | drawn, clean in DRC, LVS and extraction, its own common-mode row met | nfet_01v8 pair (80/1 a half) and its tail current switch, common-centroid, dummies, P+ guard ring |
| `ht_pair_p` | drawn, clean in DRC, LVS and extraction, its own common-mode row met | pfet_01v8 pair (200/1 a half) and its tail current switch, common-centroid, dummies, N+ ring in the well and an outer P+ ring |
| `ht_tail_n` | sized and netlisted, not drawn | tail transistor Ms, current amplifier with a 1:4 partner and 100 fF MIM at the gate of Ms, cascoded 1:1 feedback copy and IB sink |
| `ht_tail_p` | sized and netlisted, not drawn | the same in the other polarity, from the same template |
| `ht_fold` | both mirrors' diode and output branches netlisted, the floating IB not built | P-type top and N-type bottom mirrors of the summing stage, sized for 3 % sigma and 150 mV of floating-IB headroom |
| `ht_bias` | not built | bias from the IBIAS pin |
| `haytail_ota` | not built | the block that is signed off |

Every item that is not built or not met stands in `signoff/pending` with its reason. The parts not built yet must keep these rules, from the design review (rows S1, S2 and H2):

- The loop and tailloop benches run at every VCM point of the cmrr row, not only at 0.9 V, as the project's own gating rows. The fold and mirror poles are sized against the highest UGB over VCM, which is where both pairs conduct.
- One floating IB feeds both diode branches of the summing stage, so that no difference of two separate IBs flows into OUT. The CMRR equation carries the term Vos·dln(Gm)/dVCM, and the systematic offset stays below 20 uV through both handovers.
- The P switch hands over near VCM 0.68 V, below the P pair's exit at sf, −40 C (0.699 V in the hand sizing's `make hand-sizing` run).

Ports of each pair cell:

| port | meaning |
| --- | --- |
| INP, INN | gates of the pair halves |
| DP, DN | drains: the INP half and the switch half that returns current into DP, and likewise for DN |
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
| IREF | Iref is drawn out of this pin in the N loop and pushed into it in the P loop; the loop holds Itail = 2 Iref |
| VDD, VSS | supplies |

Ports of `ht_fold`:

| port | meaning |
| --- | --- |
| DPN, DNN | drains of the N pair, into the top mirror's diode and output sides |
| DPP, DNP | drains of the P pair, into the bottom mirror's diode and output sides |
| OUT | output, where both output branches meet |
| SENSEN, SENSEP | gates of the top and bottom mirrors, sensed by the N and P loops |
| VCASP, VCASN | gates of the P and N cascodes |
| NBIAS, PBIAS | gates of the IB devices of the top and bottom diode branches |
| VDD, VSS | supplies |

## Setting up and running

On a fresh machine, two commands do all the set-up:

```
make
make test
```

`make` makes a Python venv in `.venv`, sweeps the gm/ID tables, sizes the summing stage's mirrors, both tail loops and the handover, renders the cell netlists, draws the layouts into `build/gds`, reads each GDS back against its grid placement, runs the guard-ring check and runs every bench at tt_27, on the schematics except for pair_cm, which runs on the extracted pair cells. `make test` runs the tests with pytest, among them the prediction test. `make signoff` runs the sign-off of the whole block, and `.ci/run` is what CI runs.

| target | does |
| --- | --- |
| `make tables` | the gm/ID tables, one ngspice run a corner |
| `make size` | `build/design.json` and `reports/predictions.md` from the tables |
| `make hand-sizing` | the input pairs' operating points at the 15 corners, one ngspice run a corner, and the tables of `reports/hand_sizing.md` |
| `make netlists` | `cells/*.spice` from the templates in `cells/templates` |
| `make layout`, `make guard-rings` | the pair layouts and their guard-ring check |
| `make sim` | the tail, tailloop and handover benches at tt_27 on the schematics, and pair_cm at tt_27 on the extracted pair cells; tailloop and handover run through `python -m haytail.design.check --bench`, because `signoff sim` exits 1 while a row waits for the whole block or stands as a listed miss |
| `make prediction-test` | both tails' and the handover's predictions against ngspice at tt_27 |
| `make mismatch-check` | each chosen mirror and IB sink against a 40-sample Monte Carlo of its pair |
| `make signoff` | `signoff run signoff/haytail_ota.toml` |
| `make pair-report` | `reports/pair_symmetry.md` from the last `make signoff`, with its hand check |

The build needs these tools on the machine:

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC with KLayout's sky130 deck and Magic, LVS with netgen, extraction with Magic, and re-simulation against the specification table |
| ngspice | the gm/ID sweep, and called by `signoff` |
| Magic, netgen, KLayout | called by `signoff` |
| SKY130A in `$PDK_ROOT` | device models and rule decks |
| Python 3.11 with venv, make, patch | the build and the tests |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is where the project stands now.

## Sign-off configuration

`signoff/haytail_ota.limits.toml` is an equal copy of the locked specification table, and `signoff/haytail_ota.toml` includes it and lists every cell of the plan. A cell that is not drawn yet has `layout = ""`, which signoff only notes, so its row in `signoff/pending` is a project row under `haytail:cells`. Refresh the copy of the lock with `rsync -rl --exclude pending` from the shared lock folder and check it with `signoff lock`.

## Layout

The primitives are drawn with gdstk to the kit's rules (`src/haytail/layout/primitives.py`), with every value held once under the kit's rule name in `src/haytail/layout/rules.py`. A transistor unit is two fingers sharing one source, drains outside, gates joined by a poly bar above the diffusion. The template and grid set (`src/haytail/layout/tech.yaml` and `tech.py`) builds laygo2 templates from the primitives, one placement grid for the units and two routing grids: met1 columns to met2 tracks, and met2 tracks to met3 straps.

Each pair cell is a point-symmetric array of the four devices (pair halves A and B, switch halves C and D). The lower row of each row pair is upright and the upper one is mirrored, so both face one gate channel between them, and each row keeps its own source and drain channel on its outer side. One dummy unit ends every row, tied to the inner ring. The met3 straps over the dummy columns join each net's tracks and carry the port labels.

At 10 kHz the pair cells must stay symmetric after extraction, because any capacitance that DP has and DN lacks to a net that moves with common mode (TAIL, INP, INN) turns common mode into differential current. Every channel orders its met2 tracks DP, TAIL, DN and the gate channel INP, SW, INN, so each order reads the same from either end with DP and DN exchanged. Each dummy column carries four straps, SW, INP, TAIL, DP on the left and DN, TAIL, INN, SW on the right, which mirror each other so that DP and DN both take the inner place beside the array. The project rows `pair_n_cm` and `pair_p_cm` hold each cell alone to at least 100 dB from Gm to its common mode to differential transconductance at every corner on its extracted netlist, which is a tenth of the cmrr row in amplitude. A patch that runs the DP columns of the mirrored rows across the tail track (`tests/faults/drain_lengthened.patch`) is a `[[fault]]` entry that must fail `pair_p_cm`.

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

The pair sizes come from a first hand calculation in `sizing/hand.toml`, explained in `reports/hand_sizing.md`.

The summing stage's mirrors are sized first (`sizing/fold.toml`, `haytail.design.fold`). Of the mirror candidates whose 1:1 pair keeps sigma(dI/I) within 3 % on the kit's mismatch model at tt 27 C (`haytail.design.mismatch`, which reads the kit's `delvto` term through the combined library and takes gm/ID from the tables), the sizing keeps the top and bottom pair that holds the floating IB's headroom, VDD − VSG(top diode) − VGS(bottom diode) at Itail/2 + IB, to at least 150 mV at every corner with the highest gate pole. Each loop's IB sink is the least gate area within 3 %. `make mismatch-check` holds each chosen pair's predicted sigma against a 40-sample fixed-seed ngspice Monte Carlo of that pair.

Both tail loops are then sized by the same code from one sizing file each (`sizing/tail_n.toml`, `sizing/tail_p.toml`), which fixes the device lengths and finger counts, the bias and the search; the P loop is the N loop's circuit in the other polarity, and the code works in voltages taken from the rail of Ms. For each candidate, the loop predicts the operating point, A = gMs (ro1 || roM2), the loop gain T = beta k A with beta = 1/2, the dominant pole at the gate of Ms and the poles at the tail node, the fold node, the mirror gate, the copy and the amplifier's input, at all 15 corners. It takes the first candidate, in order of MIM area and then of k, whose non-dominant poles add at most 40 deg of lag at the crossover and whose loop gain at 10 kHz is at least 50 at every corner, at the tailloop bench's inputs. A loop whose amplifier would pull the gate of Ms the way that raises the tail is refused by the sizing and by the netlist. Rof is predicted as Rf + (1 + beta k A) ro, because the loop gain that multiplies ro is beta k A. The loop holds Itail = 2 Iref, because the 1:1 copy reads one half of the tail; the requirements word this as Iref at twice the tail, which a 1:1 copy of one half cannot give.

The handover is sized with the loops (`sizing/handover.toml`, `haytail.design.handover`). Both switch gates sit on one node from a replica in `ht_bias`: fingers of the N pair's unit, diode-connected, carrying 0.1 uA on a copy of Ms whose gate is on VDD, so that the node follows the N pair's exit over the corners. The sizing predicts from the tables, VSB included, each pair's exit (the common mode at which a pair half carries its current with its source on its rail), the gate node, and at VCM 0.6 V the split of each side's current between its pair half and its switch half, from which come the fading pair's share of Gm, df/dVCM and the handover's centre. It takes the replica with the least margin that keeps the gate node at least 10 mV above the N exit and 150 mV below the P exit at every corner. The replica is chosen before the loops, because the tailloop bench takes both switch gates from it, and each loop is sized at the replica's gate node at each corner. After the loops, the sizing tries wider N pairs, each with its own replica, and takes the narrowest that keeps the share at 5 % at every corner if the N loop's sizing rule still finds a candidate for it. Otherwise the drawn width stays. The gm/ID tables are swept to VSB 0.9 V for this, because the P pair's source sits up to 0.65 V from VDD at 0.6 V.

`make prediction-test` runs the tail, tailloop and handover benches at tt_27 and holds, for both loops, Rof and the tail's flatness against VCM within 6 dB, A within 3 dB, Itail/Iref within 5 % of 2, the loop margin within 10 deg and the loop phase at 1 Hz within 10 deg of 180, and for the handover the gate node within 10 mV, each exit within 30 mV, the handover's centre within 15 mV, and the share and df/dVCM at 0.6 V within 25 %. The P tail's flatness is a listed miss (`reports/tail_p.md`). A patch that drops the (1 + beta k A) factor (`tests/faults/rof_factor.patch`) and one that draws the N loop's current amplifier at the kit's minimum L (`tests/faults/min_l_tail.patch`) are `[[fault]]` entries that must fail it.

## Benches

| bench | prints |
| --- | --- |
| `benches/tail.sp` (tail) | both pairs, both loops and the summing stage, each pair on its own inputs: Itail, Itail/Iref and A of each loop, the floating IB's headroom, Rof and the flatness against VCM at 1 Hz, each tail over VCM with the other loop's Iref at zero and its compliance edge (N below 0.9 V, P above 0.5 V), and the start-up of both loops (N figures first, suffixes `_n` and `_p`) |
| `benches/tailloop.sp` (tailloop) | both pairs on one VCM (0.9 V unless a row sets `vcm`) with both switch gates on the replica's node; with `half=1` it first finds the handover's centre by a VCM ramp with 1 mV of differential input and prints it as `vcm_half`. Each loop is broken in turn at its tail node by two injections: `pm` printed once for each loop (N first), crossover, gain at 1 Hz and 10 kHz, loop phase at 1 Hz (180 deg for a negative loop) |
| `benches/handover.sp` (handover) | both pairs, both loops and the summing stage with both switch gates on the replica's node, VCM ramped from 0.2 to 1.3 V at 0.1 V/ms: the gate node `vsw`, each tail's worst deviation from its 0.9 V value from 0.3 to 1.3 V (`dev_n`, `dev_p`), each pair's Gm for 1 mV of input less the zero-input drain difference, `gm_spread` within 0.6 to 1.2 V, `vcm_half`, `share_06`, `dfdv_06`, the allowed abs(Vos_n − Vos_p) = 5e-5 / dfdv_06 (`vos_allowed`), and with both switches off each pair's exit, where its tail leaves 1 % of its value at 0.9 V (N) or 0.5 V (P) (`n_exit`, `p_exit`) |
| `benches/pair_cm.sp` (pair_cm) | each pair cell alone with an ideal tail current and ideal drain sources, N at VCM 0.9 V and P at 0.5 V: Gm of one half, the common mode to differential transconductance and their ratio in dB at 10 kHz (`cmrr_n_db`, `cmrr_p_db`) |

The tailloop bench runs on the tail, fold and bias cells; the specification's tail_loop_pm row is about the whole block, so it stays pending until the bench runs on `haytail_ota`. The project's own rows `share_06` (at most 0.05) and `gm_spread` (at most 1.25) on the handover bench, and `tail_loop_pm_06` and `tail_loop_pm_half` (at least 45 deg) on the tailloop bench at VCM 0.6 V and at the handover's centre, hold ht_bias, whose layout is not drawn, so they are judged on the schematics. The handover bench ramps VCM instead of sweeping it, because a DC sweep needs gmin stepping at every point in the simulator's HSPICE mode, about 0.5 s a point here. The ramp takes 10 ms a volt against loops that settle in about a microsecond, and at fs, −40 C and VCM 0.9 V it gave the N tail within 1e-6 of the DC operating point. `reports/tail_n.md` and `reports/tail_p.md` give both loops at every corner.

## Documents

| document | contents |
| --- | --- |
| `doc/design_review.rst` | the design review: each failing case found in the plan, its fix and the test or run that covers it |
| `reports/hand_sizing.md` | the hand sizing of the input pairs |
| `reports/pair_symmetry.md` | each pair cell's extracted drain capacitances, its common-mode row at every corner and a hand check |
| `reports/gmid.md` | the gm/ID curves of both devices at tt, 27 C |
| `reports/predictions.md` | the summing stage's mirrors and both tails' predicted figures at every corner |
| `reports/tail_n.md`, `reports/tail_p.md` | each tail loop measured at every corner, the floating IB's headroom and the tails' spread under mismatch |
| `reports/exit_band.md` | the handover at every corner: exits, gate node, share and slope at 0.6 V, Gm spread, tail flatness and both loops' margins at the handover, with the predictions and the attempts on the share |
