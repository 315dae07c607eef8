"""laygo2 templates and grids of our own on SKY130."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from haytail.layout import primitives
from haytail.layout.rules import rule

TECH_FILE = Path(__file__).with_name("tech.yaml")


def load(path=TECH_FILE):
    """Read the template and grid set."""
    with open(path) as handle:
        tech = yaml.safe_load(handle)
    for key in ("libname", "templates", "grids"):
        if key not in tech:
            raise KeyError(f"{path}: no {key!r} section")
    return tech


def template(prim, libname):
    """A laygo2 template of one drawn primitive, its pins named as drawn."""
    pins = {}
    for index, pin in enumerate(prim.pins):
        x0, y0, x1, y1 = pin.box
        key = pin.name if len(prim.pins_named(pin.name)) == 1 else f"{pin.name}{_nth(prim, pin, index)}"
        pins[key] = Pin(xy=[[x0, y0], [x1, y1]], layer=[pin.layer, "pin"], netname=pin.name)
    x0, y0, x1, y1 = prim.bbox
    return NativeInstanceTemplate(libname=libname, cellname=prim.name,
                                  bbox=np.array([[x0, y0], [x1, y1]]), pins=pins)


def _nth(prim, pin, index):
    return sum(1 for other in prim.pins[:index] if other.name == pin.name)


@dataclass
class RowPlan:
    """Vertical positions in one period of two rows, in nm from the period's bottom.

    The lower row is upright with its gates up; the upper row is mirrored about x,
    so both gate bars face one shared gate channel. Each row keeps its own source
    and drain channel on its outer side.
    """

    period: int
    lower_origin: int
    upper_origin: int
    lower_tracks: list
    gate_tracks: list
    upper_tracks: list
    lower_column_end: int
    upper_column_end: int
    lower_bar: int
    upper_bar: int


def row_plan(unit, tech):
    """Lay out one period of two rows around the unit's drawn extents."""
    track = tech["grids"]["track"]
    pitch, width, count, clearance = track["pitch"], track["width"], track["count"], track["clearance"]
    height = unit.bbox[3]
    column_bottom = min(p.box[1] for p in unit.pins if p.name in ("D", "S"))
    column_top = max(p.box[3] for p in unit.pins if p.name in ("D", "S"))
    gate = unit.pins_named("G")[0].box
    if column_top >= gate[1]:
        raise ValueError(f"{unit.name}: gate bar overlaps the source and drain columns")
    half = width // 2

    # land column routes well inside the column, not on its edge
    overlap = 2 * rule("m1.1")

    lower_tracks = [clearance + half + i * pitch for i in range(count)]
    lower_origin = lower_tracks[-1] + half + clearance
    gate_tracks = [lower_origin + height + clearance + half + i * pitch for i in range(count)]
    upper_bottom = gate_tracks[-1] + half + clearance
    upper_origin = upper_bottom + height
    upper_tracks = [upper_origin + clearance + half + i * pitch for i in range(count)]
    period = upper_tracks[-1] + half + clearance

    return RowPlan(
        period=period,
        lower_origin=lower_origin,
        upper_origin=upper_origin,
        lower_tracks=lower_tracks,
        gate_tracks=gate_tracks,
        upper_tracks=upper_tracks,
        lower_column_end=lower_origin + column_bottom + overlap,
        upper_column_end=upper_origin - column_bottom - overlap,
        lower_bar=lower_origin + (gate[1] + gate[3]) // 2,
        upper_bar=upper_origin - (gate[1] + gate[3]) // 2,
    )


def unit_columns(unit, tech):
    """x of each met1 column and riser inside one unit, in nm, with their widths."""
    riser = tech["grids"]["riser"]
    gate = unit.pins_named("G")[0].box
    columns = {}
    for index, pin in enumerate(p for p in unit.pins if p.name in ("D", "S")):
        columns[f"{pin.name}{index}"] = ((pin.box[0] + pin.box[2]) // 2, pin.box[2] - pin.box[0])
    columns["riser_up"] = (gate[0] + riser["inset"] + riser["width"] // 2, riser["width"])
    columns["riser_mx"] = (gate[2] - riser["inset"] - riser["width"] // 2, riser["width"])
    return columns


def grids(unit, tech, plan):
    """Placement, met1-met2 and met2-met3 grids for an array of one unit."""
    unit_width = unit.bbox[2]
    track = tech["grids"]["track"]
    columns = unit_columns(unit, tech)
    names = sorted(columns, key=lambda key: columns[key][0])
    x_m1 = [columns[name][0] for name in names]

    placement = PlacementGrid(
        name="unit",
        vgrid=OneDimGrid(name="unit_x", scope=[0, unit_width], elements=[0]),
        hgrid=OneDimGrid(name="unit_y", scope=[0, plan.period],
                         elements=[plan.lower_origin, plan.upper_origin]),
    )

    levels = sorted(set(plan.lower_tracks + plan.gate_tracks + plan.upper_tracks
                        + [plan.lower_column_end, plan.upper_column_end,
                           plan.lower_bar, plan.upper_bar]))
    hwidth = [track["width"]] * len(levels)
    via1 = template(primitives.via1(), tech["libname"])
    m1m2 = RoutingGrid(
        name="m1m2",
        vgrid=OneDimGrid(name="m1_x", scope=[0, unit_width], elements=x_m1),
        hgrid=OneDimGrid(name="m2_y", scope=[0, plan.period], elements=levels),
        vwidth=CM([columns[name][1] for name in names]),
        hwidth=CM(hwidth),
        vextension=CM([0] * len(x_m1)),
        hextension=CM([track["width"] // 2] * len(levels)),
        vlayer=CM([["met1", "drawing"]] * len(x_m1), dtype=object),
        hlayer=CM([["met2", "drawing"]] * len(levels), dtype=object),
        pin_vlayer=CM([["met1", "pin"]] * len(x_m1), dtype=object),
        pin_hlayer=CM([["met2", "pin"]] * len(levels), dtype=object),
        viamap=CMA(elements=np.array([[via1] * len(levels)] * len(x_m1), dtype=object), dtype=object),
        primary_grid="horizontal",
    )

    strap = tech["grids"]["strap"]
    spacing = (unit_width - strap["count"] * strap["width"]) // (strap["count"] + 1)
    if spacing < rule("m3.2"):
        raise ValueError("met3 straps do not fit over one unit")
    x_m3 = [(spacing + strap["width"] // 2 + i * (spacing + strap["width"])) // 10 * 10
            for i in range(strap["count"])]
    via2 = template(primitives.via2(), tech["libname"])
    tracks = sorted(plan.lower_tracks + plan.gate_tracks + plan.upper_tracks)
    m2m3 = RoutingGrid(
        name="m2m3",
        vgrid=OneDimGrid(name="m3_x", scope=[0, unit_width], elements=x_m3),
        hgrid=OneDimGrid(name="m3_y", scope=[0, plan.period], elements=tracks),
        vwidth=CM([strap["width"]] * len(x_m3)),
        hwidth=CM([track["width"]] * len(tracks)),
        vextension=CM([strap["width"] // 2] * len(x_m3)),
        hextension=CM([track["width"] // 2] * len(tracks)),
        vlayer=CM([["met3", "drawing"]] * len(x_m3), dtype=object),
        hlayer=CM([["met2", "drawing"]] * len(tracks), dtype=object),
        pin_vlayer=CM([["met3", "pin"]] * len(x_m3), dtype=object),
        pin_hlayer=CM([["met2", "pin"]] * len(tracks), dtype=object),
        viamap=CMA(elements=np.array([[via2] * len(tracks)] * len(x_m3), dtype=object), dtype=object),
        primary_grid="vertical",
    )
    return {"unit": placement, "m1m2": m1m2, "m2m3": m2m3,
            "m1_names": names, "levels": levels, "tracks": tracks}
