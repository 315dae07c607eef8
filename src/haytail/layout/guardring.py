"""Guard-ring check of drawn cells."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from haytail.layout.readback import read_gds
from haytail.layout.rules import LAYERS

# lets a 0.33 um ring at the 0.51 um pitch lose up to four licons in a row
MAX_CONTACT_GAP = 2.0  # um


def check(path):
    """Guard-ring problems of one GDS; an empty list means every rule holds.

    Not covered: mcon, li and met1 over the ring contacts, the net a ring is tied
    to, the ring's own width and spacing rules, and the latch-up distance from a
    device to its nearest tap.
    """
    return _inspect(path)["problems"]


def _inspect(path):
    layout, top = _read(path)
    cell = top.name
    dbu = layout.dbu
    region = {name: _region(layout, top, name)
              for name in ("diff", "tap", "poly", "licon", "nsdm", "psdm", "nwell")}

    # find the gates
    gates = region["poly"] & region["diff"]
    if gates.is_empty():
        raise ValueError(f"{path}: {cell} has no transistor (no poly over diff), "
                         "so its guard rings cannot be checked")
    nwell = region["nwell"].merged()
    pfet_gates = gates & nwell
    nfet_gates = gates - nwell
    wells = nwell.interacting(pfet_gates)

    # merge the tap rings
    p_rings = list((region["tap"] & region["psdm"]).merged().each())
    n_rings = list((region["tap"] & region["nsdm"]).merged().each())

    # enclose gates and wells
    demands = [
        (nfet_gates, p_rings, "P+", "nfet gate", "nfet gates"),
        (pfet_gates, n_rings, "N+", "pfet gate", "pfet gates"),
        (wells, p_rings, "P+", "N-well holding pfets", "N-wells holding pfets"),
    ]
    problems = []
    enclosing = []
    for targets, rings, ring_kind, one, many in demands:
        if targets.is_empty():
            continue
        loose = targets.dup()
        for ring in rings:
            holes = _holes(ring)
            if not targets.inside(holes).is_empty():
                enclosing.append((ring_kind, ring))
            loose = loose.not_inside(holes)
        if not loose.is_empty():
            first = min(loose.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
            count = loose.count()
            what = many if count > 1 else one
            problems.append(f"{cell}: {count} {what} not enclosed by a closed {ring_kind} tap ring, "
                            f"the first at {_box(first.bbox(), dbu)} um")

    # measure contact gaps
    largest = 0
    seen = []
    for ring_kind, ring in enclosing:
        if ring in seen:
            continue
        seen.append(ring)
        contacts = region["licon"].overlapping(kdb.Region(ring))
        if contacts.is_empty():
            problems.append(f"{cell}: {ring_kind} tap ring at {_box(ring.bbox(), dbu)} um "
                            "carries no licon")
            continue
        gap, start, end, width = contact_gap(ring, contacts)
        largest = max(largest, gap)
        if gap * dbu > MAX_CONTACT_GAP:
            problems.append(f"{cell}: {ring_kind} tap ring has {gap * dbu:.3f} um of outer edge "
                            f"with no licon within {width * dbu:.3f} um, from {_point(start, dbu)} "
                            f"to {_point(end, dbu)} um, over the {MAX_CONTACT_GAP} um limit")

    return {"cell": cell, "problems": problems, "gates": gates.count(),
            "wells": wells.count(), "rings": len(seen), "largest_gap": largest * dbu}


def contact_gap(ring, contacts):
    """Longest run of the ring's outer contour with no contact near it, in database units.

    Every contact is grown by the ring width into a square, and the parts of the
    outer contour left outside all grown contacts are chained around the corners;
    the longest chain is the gap. Returns the gap, its start and end points, and
    the ring width, taken as twice the area over the perimeter (exact for a band).
    """
    width = round(2 * ring.area() / ring.perimeter())
    reach = contacts.sized(width)

    # walk the outer contour
    hull = list(ring.each_point_hull())
    runs = []
    walked = 0
    for a, b in zip(hull, hull[1:] + hull[:1]):
        for piece in kdb.Edges([kdb.Edge(a, b)]).outside_part(reach).each():
            near, far = sorted((piece.p1, piece.p2), key=a.distance)
            runs.append([walked + a.distance(near), walked + a.distance(far), near, far])
        walked += a.distance(b)
    runs.sort(key=lambda run: run[0])
    if not runs:
        return 0, hull[0], hull[0], width

    # chain touching runs
    chains = [runs[0]]
    for run in runs[1:]:
        if run[0] <= chains[-1][1] + 0.5:
            chains[-1][1], chains[-1][3] = run[1], run[3]
        else:
            chains.append(run)
    if len(chains) > 1 and chains[0][0] < 0.5 and chains[-1][1] > walked - 0.5:
        last = chains.pop()
        chains[0] = [last[0], walked + chains[0][1], last[2], chains[0][3]]
    gap = max(chains, key=lambda chain: chain[1] - chain[0])
    return round(gap[1] - gap[0]), gap[2], gap[3], width


def _read(path):
    layout, top = read_gds(path)
    top.flatten(True)
    return layout, top


def _region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.shapes(index))


def _holes(polygon):
    holes = kdb.Region()
    for index in range(polygon.holes()):
        holes.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return holes


def _point(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def _box(box, dbu):
    return f"{_point(box.p1, dbu)} to {_point(box.p2, dbu)}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.layout.guardring",
                                     description="check the guard rings of drawn cells")
    parser.add_argument("files", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)

    failed = False
    for name in args.files:
        try:
            result = _inspect(name)
        except Exception as error:
            print(error if isinstance(error, (OSError, ValueError)) else f"{name}: {error}")
            failed = True
            continue
        for problem in result["problems"]:
            print(problem)
        if result["problems"]:
            failed = True
            continue
        wells = f" and {result['wells']} N-well" if result["wells"] else ""
        rings = f"{result['rings']} ring" + ("s" if result["rings"] > 1 else "")
        print(f"{result['cell']}: guard rings closed, {result['gates']} gates{wells} enclosed, "
              f"{rings} contacted, largest contact gap {result['largest_gap']:.3f} um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
