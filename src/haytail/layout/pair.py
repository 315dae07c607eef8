"""Input pair with its tail current switch, common-centroid on the laygo2 grids."""

from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from haytail.layout import primitives, tech as techmod
from haytail.layout.rules import rule

# devices of one pair cell: gate net, drain net
DEVICES = {
    "A": ("INP", "DP"),
    "B": ("INN", "DN"),
    "C": ("SW", "DP"),
    "D": ("SW", "DN"),
}
# Track orders that read the same from either end with DP and DN, and INP and INN, exchanged,
# so that both drains lie beside TAIL and both inputs beside SW.
GATE_TRACKS = ["INP", "SW", "INN"]
CHANNEL_TRACKS = ["DP", "TAIL", "DN"]

# met3 straps over the left and right dummy columns, from the left edge. Each dummy column
# mirrors the other with DP and DN, and INP and INN, exchanged: a strap couples most to the
# array column beside it, so DP and DN both take the inner place.
STRAPS = (["SW", "INP", "TAIL", "DP"], ["DN", "TAIL", "INN", "SW"])


@dataclass
class PairSpec:
    """One pair cell as the sizing record gives it."""

    cell: str
    kind: str
    finger_w: int
    length: int
    fingers: int
    rows: int

    @property
    def body(self):
        return "VSS" if self.kind == "nfet" else "VDD"

    @property
    def ports(self):
        ports = ["INP", "INN", "DP", "DN", "TAIL", "SW", self.body]
        return ports if self.kind == "nfet" else ports + ["VSS"]


def spec_from_record(cell, record):
    """Read one pair from the sizing record (um) into nm."""
    entry = record[cell]
    kinds = {"nfet_01v8": "nfet", "pfet_01v8": "pfet"}
    if entry["device"] not in kinds:
        raise ValueError(f"{cell}: device {entry['device']!r} is not nfet_01v8 or pfet_01v8")
    return PairSpec(cell=cell, kind=kinds[entry["device"]],
                    finger_w=round(entry["finger_w"] * 1000), length=round(entry["l"] * 1000),
                    fingers=int(entry["fingers"]), rows=int(entry["rows"]))


def centroid_pattern(rows, columns, devices="ABCD"):
    """Rows of device letters, point-symmetric about the array centre.

    The lower half interleaves the devices, each row rotated by two places; the upper
    half is the lower half turned by 180 degrees, so every device's centroid is the
    array's centre.
    """
    count = len(devices)
    if rows % 2 or columns % count:
        raise ValueError(f"{rows} x {columns} does not hold a point-symmetric pattern of {count}")
    pattern = [None] * rows
    for row in range(rows // 2):
        shift = (2 * row) % count
        order = devices[shift:] + devices[:shift]
        pattern[row] = list(order * (columns // count))
        pattern[rows - 1 - row] = pattern[row][::-1]
    return pattern


def net_tracks(plan, net):
    """Heights of one net's met2 tracks in a period."""
    if net in GATE_TRACKS:
        return [plan.gate_tracks[GATE_TRACKS.index(net)]]
    index = CHANNEL_TRACKS.index(net)
    return [plan.lower_tracks[index], plan.upper_tracks[index]]


def build(spec, tech=None):
    """Place and route one pair cell; returns the design and the primitives it uses."""
    tech = tech or techmod.load()
    units_per_device, odd = divmod(spec.fingers, tech["templates"]["unit"]["fingers"])
    if odd:
        raise ValueError(f"{spec.cell}: {spec.fingers} fingers do not fill two-finger units")
    columns, left = divmod(4 * units_per_device, spec.rows)
    if left:
        raise ValueError(f"{spec.cell}: {4 * units_per_device} units do not fill {spec.rows} rows")
    pattern = centroid_pattern(spec.rows, columns)
    print(f"{spec.cell}: {spec.rows} rows of {columns} units and 2 dummies, "
          f"{spec.fingers} fingers of {spec.finger_w}/{spec.length} nm per device")

    unit = primitives.mos_unit(spec.kind, spec.finger_w, spec.length,
                               tech["templates"]["unit"]["fingers"])
    plan = techmod.row_plan(unit, tech)
    grids = techmod.grids(unit, tech, plan)
    unit_template = techmod.template(unit, tech["libname"])
    used = {unit.name: unit, "ht_via1": primitives.via1(), "ht_via2": primitives.via2()}

    dsn = Design(name=spec.cell, libname=tech["libname"])
    names = grids["m1_names"]
    levels = grids["levels"]
    tracks = grids["tracks"]
    periods = spec.rows // 2

    def m1(column, name):
        return column * len(names) + names.index(name)

    def level(period, y):
        return period * len(levels) + levels.index(y)

    def track(period, y):
        return period * len(tracks) + tracks.index(y)

    # units, dummies at both ends of every row
    for row in range(spec.rows):
        period, upper = divmod(row, 2)
        transform = "MX" if upper else "R0"
        letters = ["dummy"] + pattern[row] + ["dummy"]
        for column, letter in enumerate(letters):
            inst = unit_template.generate(name=f"u{row}_{column}_{letter}", transform=transform)
            dsn.place(inst=inst, grid=grids["unit"], mn=[column, 2 * period + upper])
    print(f"{spec.cell}: placed {spec.rows * (columns + 2)} units")

    # source and drain columns to the channel tracks, gates to the gate tracks
    for row in range(spec.rows):
        period, upper = divmod(row, 2)
        channel = plan.upper_tracks if upper else plan.lower_tracks
        column_end = plan.upper_column_end if upper else plan.lower_column_end
        bar = plan.upper_bar if upper else plan.lower_bar
        riser = "riser_mx" if upper else "riser_up"
        for column, letter in enumerate(pattern[row], start=1):
            gate_net, drain_net = DEVICES[letter]
            for name in names:
                if name.startswith("riser"):
                    continue
                net = "TAIL" if name.startswith("S") else drain_net
                y = channel[CHANNEL_TRACKS.index(net)]
                dsn.route(grid=grids["m1m2"], mn=[[m1(column, name), level(period, column_end)],
                                                  [m1(column, name), level(period, y)]])
                dsn.via(grid=grids["m1m2"], mn=[m1(column, name), level(period, y)])
            y = plan.gate_tracks[GATE_TRACKS.index(gate_net)]
            dsn.route(grid=grids["m1m2"], mn=[[m1(column, riser), level(period, bar)],
                                              [m1(column, riser), level(period, y)]])
            dsn.via(grid=grids["m1m2"], mn=[m1(column, riser), level(period, y)])

    # channel tracks across the whole row, dummies included
    first = m1(0, names[0])
    last = m1(columns + 1, names[-1])
    for period in range(periods):
        for y in plan.lower_tracks + plan.gate_tracks + plan.upper_tracks:
            dsn.route(grid=grids["m1m2"], mn=[[first, level(period, y)], [last, level(period, y)]])

    # met3 straps over both dummy columns join each net's tracks
    strap_layer_pins = []
    bottom, top = track(0, tracks[0]), track(periods - 1, tracks[-1])
    strap_count = tech["grids"]["strap"]["count"]
    for column, nets in zip((0, columns + 1), STRAPS):
        if len(nets) != strap_count:
            raise ValueError(f"{spec.cell}: {len(nets)} straps over a dummy column, the grid has {strap_count}")
        for index, net in enumerate(nets):
            m = column * strap_count + index
            dsn.route(grid=grids["m2m3"], mn=[[m, bottom], [m, top]])
            for period in range(periods):
                for y in net_tracks(plan, net):
                    dsn.via(grid=grids["m2m3"], mn=[m, track(period, y)])
            strap_layer_pins.append((net, m, bottom, top))

    # rings: the tied ring around the array, and an outer P+ ring for a P pair
    unit_width = unit.bbox[2]
    ring_cfg = tech["grids"]["ring"]
    margin = ring_cfg["margin"]
    array = (0, 0, (columns + 2) * unit_width, periods * plan.period)
    inner = (array[0] - margin, array[1] - margin, array[2] + margin, array[3] + margin)
    ring_kind = "ptap" if spec.kind == "nfet" else "ntap"
    # tap bars between periods keep every device within the latch-up distance of a tap
    bars = [period * plan.period for period in range(1, periods)]
    ring = primitives.guard_ring(f"{spec.cell}_ring", ring_kind, inner,
                                 ring_cfg["width"], ring_cfg["contact_pitch"], bars=bars)
    rings = [ring]
    if spec.kind == "pfet":
        gap = ring_cfg["outer_gap"]
        outer_inner = tuple(v + d for v, d in zip(ring.bbox, (-gap, -gap, gap, gap)))
        rings.append(primitives.guard_ring(f"{spec.cell}_outer_ring", "ptap", outer_inner,
                                           ring_cfg["width"], ring_cfg["contact_pitch"]))
    for index, prim in enumerate(rings):
        used[prim.name] = prim
        inst = techmod.template(prim, tech["libname"]).generate(name=f"ring{index}")
        inst.xy = [0, 0]
        dsn.append(inst)

    # dummies tied to the inner ring
    column_pins = [p for p in unit.pins if p.name in ("D", "S")]
    gate = unit.pins_named("G")[0].box
    tie = rule("m1.1") * 2
    for row in range(spec.rows):
        period, upper = divmod(row, 2)
        origin = period * plan.period + (plan.upper_origin if upper else plan.lower_origin)
        sign = -1 if upper else 1
        for column, side in ((0, "left"), (columns + 1, "right")):
            x_off = column * unit_width
            bottom = column_pins[0].box[1]
            boxes = []
            if side == "left":
                near = column_pins[0].box
                boxes.append((inner[0] - x_off, bottom, column_pins[-1].box[2], bottom + tie))
                boxes.append((near[0], near[3] - tie, near[2], gate[3]))
                boxes.append((near[0], gate[1], gate[0] + tie, gate[3]))
            else:
                near = column_pins[-1].box
                boxes.append((column_pins[0].box[0], bottom, inner[2] - x_off, bottom + tie))
                boxes.append((near[0], near[3] - tie, near[2], gate[3]))
                boxes.append((gate[2] - tie, gate[1], near[2], gate[3]))
            for x0, y0, x1, y1 in boxes:
                ya, yb = origin + sign * y0, origin + sign * y1
                dsn.append(Rect(xy=[[x_off + x0, min(ya, yb)], [x_off + x1, max(ya, yb)]],
                                layer=["met1", "drawing"], netname=spec.body))

    # ports on the met3 straps and the rings; TAIL and SW have a strap on each side
    grid = grids["m2m3"]
    for net, m, n0, n1 in strap_layer_pins:
        (x0, y0), (x1, y1) = grid[m, n0], grid[m, n1]
        half = tech["grids"]["strap"]["width"] // 2
        dsn.append(Pin(xy=[[x0 - half, y0], [x1 + half, y1]], layer=["met3", "pin"],
                       netname=net, name=f"{net}_{m}"))
    for prim in rings:
        x0, y0, x1, y1 = prim.bbox
        net = "VSS" if prim.kind == "ptap" else "VDD"
        dsn.append(Pin(xy=[[x0, y0], [x1, y0 + prim.ring_width]], layer=["met1", "pin"],
                       netname=net, name=net))
    print(f"{spec.cell}: routed {len(dsn.rects)} wires, {len(dsn.instances)} instances")
    return dsn, used
