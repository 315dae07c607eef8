"""Read a written GDS back with klayout.db and compare it with the grid placement."""

from collections import Counter
from pathlib import Path

import klayout.db as kdb
from laygo2.object.physical import Instance

# first record of every GDS
GDS_HEADER = b"\x00\x06\x00\x02"

# KLayout (rotation in quarter turns, mirrored about x first) to laygo2
ORIENTATIONS = {
    (0, False): "R0",
    (1, False): "R90",
    (2, False): "R180",
    (3, False): "R270",
    (0, True): "MX",
    (2, True): "MY",
    (1, True): "MXR90",
    (3, True): "MYR90",
}


def placements(design):
    """(cell, x, y, orientation) of every instance that laygo2 placed, in nm."""
    rows = []
    for _, item in design.items():
        if isinstance(item, Instance):
            x, y = (int(round(v)) for v in item.xy)
            rows.append((item.cellname, x, y, item.transform))
    return rows


def read_gds(path):
    """A GDS with exactly one top cell, as a klayout.db layout and that cell."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such GDS")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise ValueError(f"{path}: not a GDS (no HEADER record at the start)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise ValueError(f"{path}: expected exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def read_placements(path, top_name):
    """(cell, x, y, orientation) of every instance in the top cell of a GDS, in nm."""
    layout, top = read_gds(path)
    if top.name != top_name:
        raise ValueError(f"{path}: top cell is {top.name}, expected {top_name}")
    scale = layout.dbu * 1000
    rows = []
    for inst in top.each_inst():
        array = inst.cell_inst
        if array.is_regular_array():
            raise ValueError(f"{path}: arrayed instance of {inst.cell.name} is not a grid placement")
        trans = inst.trans
        key = (int(trans.angle) // 90, trans.is_mirror())
        rows.append((inst.cell.name, int(round(trans.disp.x * scale)),
                     int(round(trans.disp.y * scale)), ORIENTATIONS[key]))
    return rows


def compare(path, design):
    """Differences between a GDS and the design that wrote it; empty when they agree."""
    expected = Counter(placements(design))
    found = Counter(read_placements(path, design.name))
    problems = []
    for row, count in sorted((expected - found).items()):
        problems.append(f"placed but not in the GDS: {count} x {_text(row)}")
    for row, count in sorted((found - expected).items()):
        problems.append(f"in the GDS but not placed: {count} x {_text(row)}")
    if not expected:
        problems.append("the design places no instance, so nothing was compared")
    return problems


def _text(row):
    cell, x, y, orientation = row
    return f"{cell} at ({x}, {y}) nm {orientation}"
