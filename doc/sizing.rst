Sizing
======

The input pairs are sized by hand, and the rest of the block from gm/ID
tables that ngspice sweeps on the kit's models. The summing stage's mirrors
come first, then both tail loops with the handover, then the bias cell.

gm/ID tables
------------

``make tables`` writes ``build/tables/CORNER.npz`` for tt, ss, ff, sf and fs.
Each corner is one ngspice run in its own folder (``build/tables/run_CORNER``,
one thread), which loads the kit's combined library once and sweeps L, VGS,
VDS, VSB and temperature for nfet_01v8 and pfet_01v8 at the layout's finger
width. The grid is in ``src/haytail/gmid/grid.toml``, and the five runs go
side by side on the cores in about a minute. Only a table whose sources
changed is made again.

You read a table with ``haytail.gmid``:

.. code-block:: python

   from haytail import gmid
   table = gmid.load("tt")
   point = table.lookup("nfet_01v8", temp=27, length=1.0, vds=0.5, vsb=0.1, gm_id=20)
   print(point.vgs, point.id, point.gm, point.scaled(16).cgs)

A lookup gives one finger of the table's width, and ``scaled(fingers)`` gives
a device. L must be one of the swept lengths, because the kit's models are
binned in L, and every other axis is interpolated only inside its swept
range. The report "gm/ID tables of nfet_01v8 and pfet_01v8" shows the curves
at tt, 27 C. A small table made by the same sweep on a coarse grid is kept
for the tests in ``tests/cases/gmid_small``, with the script that made it.

Input pairs
-----------

The pair sizes come from a first hand calculation in ``sizing/hand.toml``,
explained in the report "Hand sizing of the input pairs". ``make
hand-sizing`` runs the input pairs' operating points at the 15 corners, one
ngspice run a corner, and makes the report's tables.

Summing-stage mirrors
---------------------

The summing stage's mirrors are sized first (``sizing/fold.toml``,
``haytail.design.fold``). Of the mirror candidates whose 1:1 pair keeps
sigma(dI/I) within 3 % on the kit's mismatch model at tt 27 C
(``haytail.design.mismatch``, which reads the kit's ``delvto`` term through
the combined library and takes gm/ID from the tables), the sizing keeps the
top and bottom pair that holds the floating IB's headroom, VDD − VSG(top
diode) − VGS(bottom diode) at Itail/2 + IB, to at least 150 mV at every
corner with the highest gate pole. Each loop's IB sink is the least gate
area within 3 %. ``make mismatch-check`` holds each chosen pair's predicted
sigma against a 40-sample fixed-seed ngspice Monte Carlo of that pair.

Tail loops
----------

Both tail loops are then sized by the same code from one sizing file each
(``sizing/tail_n.toml``, ``sizing/tail_p.toml``), which fixes the device
lengths and finger counts, the bias and the search. The P loop is the N
loop's circuit in the other polarity, and the code works in voltages taken
from the rail of Ms.

For each candidate, the loop predicts the operating point, A = gMs (ro1 ||
roM2), the loop gain T = beta k A with beta = 1/2, the dominant pole at the
gate of Ms and the poles at the tail node, the fold node, the mirror gate,
the copy and the amplifier's input, at all 15 corners. It takes the first
candidate, in order of MIM area and then of k, whose non-dominant poles add
at most 40 deg of lag at the crossover and whose loop gain at 10 kHz is at
least 50 at every corner, at the tailloop bench's inputs. A loop whose
amplifier would pull the gate of Ms the way that raises the tail is refused
by the sizing and by the netlist.

Rof is predicted as Rf + (1 + beta k A) ro, because the loop gain that
multiplies ro is beta k A. The loop holds Itail = 2 Iref, because the 1:1
copy reads one half of the tail. The requirements word this as Iref at twice
the tail, which a 1:1 copy of one half cannot give.

Handover
--------

The handover is sized with the loops (``sizing/handover.toml``,
``haytail.design.handover``). Both switch gates sit on one node from a
replica in ``ht_bias``, made of fingers of the N pair's unit,
diode-connected and carrying 0.1 uA on a copy of Ms whose gate is on VDD, so
that the node follows the N pair's exit over the corners.

The sizing predicts from the tables, VSB included, each pair's exit (the
common mode at which a pair half carries its current with its source on its
rail), the gate node, and at VCM 0.6 V the split of each side's current
between its pair half and its switch half. From that split come the fading
pair's share of Gm, df/dVCM and the handover's centre. The sizing takes the
replica with the least margin that keeps the gate node at least 10 mV above
the N exit and 150 mV below the P exit at every corner. The replica is
chosen before the loops, because the tailloop bench takes both switch gates
from it, and each loop is sized at the replica's gate node at each corner.

After the loops, the sizing tries wider N pairs, each with its own replica,
and takes the narrowest that keeps the share at 5 % at every corner if the N
loop's sizing rule still finds a candidate for it. Otherwise the drawn width
stays. The gm/ID tables are swept to VSB 0.9 V for this, because the P
pair's source sits up to 0.65 V from VDD at 0.6 V.

Bias cell and floating IB
-------------------------

The bias cell and the floating IB are sized from ``sizing/bias.toml``
(``haytail.design.bias``). IBIAS runs in a diode of two N units (nfet 5/4,
0.1 uA a unit), and one N unit draws the P reference out of a diode of one P
unit (pfet 5/4). Each output is a whole number of units of one of the two
references, so that every bias branch but the two Iref copies and the
floating-IB replica draws 0.1 uA. The loops' IB sinks are four units each
(the fold's sizing holds them at the unit density), so their gates are the
two reference diodes themselves.

The floating IB is one nfet of two 5/4 fingers from the top mirror's gate to
the bottom one's. Its gate comes from a replica in ``ht_fold``, a diode of
one finger of the floating device on a copy of the bottom diode branch,
mirror finger and cascode included, fed 0.2 uA. The floating device's copy
and the mirror copy run at the densities of the devices they copy, and the
mirror copy sits near the mirror's drain voltage, a little above it because
the cascode copy runs at half its device's density. Without the cascode in
the replica, the bottom mirror's lower drain voltage raised its gate, and
the floating IB fell to 0.78 to 0.85 of its copies at −40 C.

The P cascode gate is a diode of the cascode's finger on a stack of four P
units in series whose gates share it, which holds the top mirror's drain
0.12 to 0.18 V from VDD. An nfet stack of that kind gives only about 0.1 V,
so the N cascode gate is one narrow, long diode (0.42/16), which holds the
bottom mirror's drain 0.12 to 0.20 V above VSS.

Because the floating device's source sits on the bottom mirror's gate, the P
pair's signal current splits between the bottom mirror device (gm) and the
floating device (gm + gmb), and the P loop senses only the mirror's part,
about 0.63 at tt, 27 C. The loop prediction takes beta as one half times
that share for the P loop. By its rule the P loop then takes k = 1/2 and two
MIM units, because k = 1/4 leaves 48 of loop gain at 10 kHz at fs, 85 C
against the 50 asked. The floating IB also follows the P tail's current.
With the P loop's Iref at zero, the N tail falls to half, so the tail bench
turns each pair off by its switch instead.
