Layout
======

The input-pair cells ``ht_pair_n`` and ``ht_pair_p`` are drawn with gdstk and
laygo2 to the kit's rules, and each must stay symmetric after extraction. The
other cells are not drawn yet.

Primitives and grids
--------------------

The primitives are drawn with gdstk to the kit's rules
(``src/haytail/layout/primitives.py``), with every value held once under the
kit's rule name in ``src/haytail/layout/rules.py``. A transistor unit is two
fingers sharing one source, drains outside, gates joined by a poly bar above
the diffusion.

The template and grid set (``src/haytail/layout/tech.yaml`` and ``tech.py``)
builds laygo2 templates from the primitives, with one placement grid for the
units and two routing grids. One runs from met1 columns to met2 tracks, and
the other from met2 tracks to met3 straps.

Pair cells
----------

Each pair cell is a point-symmetric array of the four devices (pair halves A
and B, switch halves C and D). The lower row of each row pair is upright and
the upper one is mirrored, so both face one gate channel between them, and
each row keeps its own source and drain channel on its outer side. One dummy
unit ends every row, tied to the inner ring. The met3 straps over the dummy
columns join each net's tracks and carry the port labels.

Symmetry after extraction
-------------------------

At 10 kHz the pair cells must stay symmetric after extraction, because any
capacitance that DP has and DN lacks to a net that moves with common mode
(TAIL, INP, INN) turns common mode into differential current.

Every channel orders its met2 tracks DP, TAIL, DN and the gate channel INP,
SW, INN, so each order reads the same from either end with DP and DN
exchanged. Each dummy column carries four straps, SW, INP, TAIL, DP on the
left and DN, TAIL, INN, SW on the right, which mirror each other so that DP
and DN both take the inner place beside the array.

The project rows ``pair_n_cm`` and ``pair_p_cm`` hold each cell alone to at
least 100 dB from Gm to its common mode to differential transconductance at
every corner on its extracted netlist, which is a tenth of the cmrr row in
amplitude. The pair_cm bench that they read is described in the benches
guide. A patch that runs the DP columns of the mirrored rows across the tail
track (``tests/faults/drain_lengthened.patch``) is a ``[[fault]]`` entry that
must fail ``pair_p_cm``.

``make pair-report`` makes the report "Symmetry of the input-pair cells" from
the last ``make signoff``, with each pair cell's extracted drain
capacitances, its common-mode row at every corner and a hand check.

GDS export
----------

laygo2's own GDS writer is not used, because it drops instance orientation
and puts pin labels on layer 0. The laygo2 database is written to GDS with
gdstk by ``src/haytail/layout/export.py``, and every written GDS is read back
with klayout.db and compared with the grid placement (cell, position and
orientation of every instance) before it is used. laygo2 imports matplotlib
when it loads, which is why matplotlib is in ``requirements.txt``.

Guard rings
-----------

The guard rings are checked by the project's own layout check
(``python -m haytail.layout.guardring``, run by ``make guard-rings``),
because RC extraction cannot see a missing ring. It fails unless every gate
lies inside a closed tap ring of the right type that carries contacts along
its whole length.
