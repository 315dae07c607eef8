"""Operating points of single devices from the gm/ID tables."""

import functools


def bias(table, spec, temp, current, vds, vsb=0.0, fingers=None):
    """Look up one device of `fingers` fingers carrying `current` at VDS and VSB."""
    fingers = fingers or spec["fingers"]
    width = table.width * fingers
    return _lookup(table, spec["device"], temp, spec["l"], vds, vsb, "id_w",
                   current / width).scaled(fingers)


def at_vgs(table, spec, temp, vgs, vds, vsb=0.0, fingers=None):
    """Look up one device at a gate voltage, for a device that is off."""
    fingers = fingers or spec["fingers"]
    return _lookup(table, spec["device"], temp, spec["l"], vds, vsb, "vgs", vgs).scaled(fingers)


# Keep every finger looked up, because the sizing searches ask for the same bias many times.
@functools.lru_cache(maxsize=None)
def _lookup(table, device, temp, length, vds, vsb, kind, value):
    return table.lookup(device, temp, length, vds=vds, vsb=vsb, **{kind: value})


def sensed_mirror(table, temp, mirror, cascode, current, ib, gate):
    """A mirror's diode-side device at `current` and its cascode at IB.

    gate is the cascode's gate voltage and every voltage is taken from the mirror's
    own rail. Returns both points and the drain voltage that the cascode gives.
    """
    cascode_point = bias(table, cascode, temp, ib, vds=0.4)
    drain = gate - cascode_point.vgs
    point = bias(table, mirror, temp, current, vds=max(drain, 0.05))
    cascode_point = bias(table, cascode, temp, ib, vds=max(point.vgs - drain, 0.05), vsb=drain)
    return point, cascode_point, drain
