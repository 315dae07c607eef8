"""SKY130 layout primitives drawn with gdstk."""

from dataclasses import dataclass, field

import gdstk

from haytail.layout.rules import LABELS, LAYERS, PINS, rule, snap

# spacing kept between the diffusions of two abutted units
UNIT_GAP = 400

# extra clearance over the minima, so that abutted parts keep their rules
SLACK = 20


@dataclass
class Pin:
    """A named rectangle on one layer, in nm."""

    name: str
    layer: str
    box: tuple


@dataclass
class Primitive:
    """One drawn cell with its outline and pins, in nm."""

    name: str
    bbox: tuple
    pins: list = field(default_factory=list)
    shapes: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} rectangle")
        self.shapes.append((layer, (x0, y0, x1, y1)))

    def pin(self, name, layer, x0, y0, x1, y1):
        self.pins.append(Pin(name, layer, (x0, y0, x1, y1)))

    def pins_named(self, name):
        return [p for p in self.pins if p.name == name]

    def to_gdstk(self):
        cell = gdstk.Cell(self.name)
        for layer, (x0, y0, x1, y1) in self.shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
        x0, y0, x1, y1 = self.bbox
        number, datatype = LAYERS["boundary"]
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                 layer=number, datatype=datatype))
        return cell


def contact_row(start, stop, size, space, enclosure):
    """Lower edges of the most cuts of one size that fit in [start, stop]."""
    return _pitch_row(start + enclosure, stop - enclosure, size, size + space)


def _sd_column(cell, x, y0, y1, net):
    """Licon, li, mcon and met1 of one source or drain column at x."""
    size = rule("licon.1")
    for y in contact_row(y0, y1, size, rule("licon.2"), rule("licon.5c")):
        cell.add("licon", x, y, x + size, y + size)
    li_bottom = y0 + rule("licon.5c") - rule("li.5")
    li_top = y1 - rule("licon.5c") + rule("li.5")
    cell.add("li", x, li_bottom, x + size, li_top)

    mcon = rule("ct.1")
    for y in contact_row(li_bottom, li_top, mcon, rule("ct.2"), 0):
        cell.add("mcon", x, y, x + mcon, y + mcon)
    m1_side = rule("m1.4")
    cell.add("met1", x - m1_side, li_bottom - rule("m1.5"), x + size + m1_side, li_top + rule("m1.5"))
    cell.pin(net, "met1", x - m1_side, li_bottom - rule("m1.5"), x + size + m1_side, li_top + rule("m1.5"))


def mos_unit(kind, width, length, fingers=2):
    """A transistor of `fingers` gates sharing diffusion, drains outside, sources between.

    Gates are joined by a poly bar above the diffusion with one poly contact per gate.
    Pins: D and S on met1 columns over the diffusion, G on the met1 bar.
    """
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown device kind {kind!r}")
    if fingers < 1:
        raise ValueError("a unit needs at least one gate")
    if width < rule("difftap.2"):
        raise ValueError(f"width {width} nm is under difftap.2")
    if length < rule("poly.1a"):
        raise ValueError(f"length {length} nm is under poly.1a")

    cut = rule("licon.1")
    to_gate = rule("licon.11") + SLACK
    sd_outer = max(rule("poly.7"), to_gate + cut + rule("licon.5c"))
    sd_inner = 2 * to_gate + cut
    sd_outer, sd_inner = snap(sd_outer), snap(sd_inner)

    diff_x0 = UNIT_GAP // 2
    diff_y0 = snap(rule("poly.8") + 80)
    diff_y1 = diff_y0 + width
    gates = []
    x = diff_x0 + sd_outer
    for index in range(fingers):
        gates.append(x)
        x += length + (sd_inner if index < fingers - 1 else sd_outer)
    diff_x1 = x

    # poly bar and its contacts sit above the diffusion, clear of psdm (licon.9)
    bar_y0 = diff_y1 + snap(max(rule("poly.4"), rule("licon.14") - rule("licon.8a"),
                                rule("psd.5a") + rule("licon.9") - rule("licon.8a")) + SLACK)
    bar_y1 = bar_y0 + cut + 2 * rule("licon.8a")
    cell_x1 = diff_x1 + UNIT_GAP // 2

    name = f"ht_{kind}_w{width}_l{length}_nf{fingers}"
    cell = Primitive(name, (0, 0, cell_x1, 0))

    # diffusion and implant
    cell.add("diff", diff_x0, diff_y0, diff_x1, diff_y1)
    implant = "nsdm" if kind == "nfet" else "psdm"
    enclosure = rule("nsd.5a")
    cell.add(implant, 0, diff_y0 - enclosure, cell_x1, diff_y1 + enclosure)

    # gates and the bar that joins them
    for gx in gates:
        cell.add("poly", gx, diff_y0 - rule("poly.8"), gx + length, bar_y0)
    cell.add("poly", gates[0], bar_y0, gates[-1] + length, bar_y1)

    # gate contacts, one per gate where they fit
    cut_y = bar_y0 + rule("licon.8a")
    cuts = []
    for gx in gates:
        cx = gx + (length - cut) // 2 // 5 * 5
        if cuts and cx - cuts[-1] < cut + rule("licon.2"):
            continue
        cuts.append(cx)
    for cx in cuts:
        cell.add("licon", cx, cut_y, cx + cut, cut_y + cut)
    npc = rule("licon.15")
    cell.add("npc", cuts[0] - npc, cut_y - npc, cuts[-1] + cut + npc, cut_y + cut + npc)
    li_x0, li_x1 = cuts[0] - rule("li.5"), cuts[-1] + cut + rule("li.5")
    cell.add("li", li_x0, cut_y, li_x1, cut_y + cut)

    # gate li to met1, one mcon per contact
    mcon = rule("ct.1")
    m1_x0 = li_x0
    m1_x1 = li_x1
    for cx in cuts:
        cell.add("mcon", cx, cut_y, cx + mcon, cut_y + mcon)
    gate_m1 = (m1_x0, cut_y - rule("m1.4"), m1_x1, cut_y + mcon + rule("m1.4"))
    cell.add("met1", *gate_m1)
    cell.pin("G", "met1", *gate_m1)

    # source and drain columns
    edges = [diff_x0] + [g + length for g in gates]
    for index, left in enumerate(edges):
        right = gates[index] if index < len(gates) else diff_x1
        x_cut = (left + right - cut) // 2 // 5 * 5
        net = "D" if index % 2 == 0 else "S"
        _sd_column(cell, x_cut, diff_y0, diff_y1, net)

    # well for the P device reaches the outline so that abutted units merge
    top = gate_m1[3] + rule("m1.2")
    if kind == "pfet":
        well = rule("difftap.8")
        cell.add("nwell", 0, diff_y0 - well, cell_x1, max(diff_y1 + well, bar_y1))
    cell.bbox = (0, 0, cell_x1, snap(top))
    cell.width, cell.length, cell.fingers, cell.kind = width, length, fingers, kind
    cell.diff = (diff_x0, diff_y0, diff_x1, diff_y1)
    cell.gates = gates
    return cell


def via_stack(name, bottom, top, cut_layer, cut, bottom_enclosure, top_enclosure):
    """One cut between two metals; each enclosure is (in x, in y)."""
    half = cut // 2
    cell = Primitive(name, (0, 0, 0, 0))
    cell.add(cut_layer, -half, -half, half, half)
    for layer, pin, (ex, ey) in ((bottom, "A", bottom_enclosure), (top, "B", top_enclosure)):
        cell.add(layer, -half - ex, -half - ey, half + ex, half + ey)
        cell.pin(pin, layer, -half - ex, -half - ey, half + ex, half + ey)
    ex = max(bottom_enclosure[0], top_enclosure[0])
    ey = max(bottom_enclosure[1], top_enclosure[1])
    cell.bbox = (-half - ex, -half - ey, half + ex, half + ey)
    return cell


def via1():
    """met1 to met2, met1 long in y for a column and met2 long in x for a track."""
    return via_stack("ht_via1", "met1", "met2", "via1", rule("via.1a"),
                     (rule("via.4a"), rule("via.5a")), (rule("m2.5"), rule("m2.4")))


def via2():
    """met2 to met3, met2 long in x for a track and met3 long in y for a strap."""
    return via_stack("ht_via2", "met2", "met3", "via2", rule("via2.1a"),
                     (rule("via2.5"), rule("via2.4")), (rule("m3.4"), rule("m3.4") + 20))


def guard_ring(name, kind, inner, width=330, pitch=510, bars=()):
    """A closed tap ring around the box `inner` (x0, y0, x1, y1), in nm.

    kind "ptap" is a P+ ring in the substrate, "ntap" an N+ ring in its own well.
    The ring carries li and met1 over a row of contacts on every side. Each y in
    `bars` adds a tap bar across the inside, centred there, with li but no met1.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring kind {kind!r}")
    cut = rule("licon.1")
    if width < cut + 2 * rule("licon.5c"):
        raise ValueError("ring too narrow for its contacts")
    x0, y0, x1, y1 = inner
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    cell = Primitive(name, (ox0, oy0, ox1, oy1))
    implant = "psdm" if kind == "ptap" else "nsdm"
    enclosure = rule("psd.5a")
    sides = [
        (ox0, oy0, ox1, y0),
        (ox0, y1, ox1, oy1),
        (ox0, y0, x0, y1),
        (x1, y0, ox1, y1),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        cell.add("tap", sx0, sy0, sx1, sy1)
        cell.add("li", sx0, sy0, sx1, sy1)
        cell.add("met1", sx0, sy0, sx1, sy1)
    # implant as four bands, so the ring's inside stays free
    for sx0, sy0, sx1, sy1 in [
        (ox0 - enclosure, oy0 - enclosure, ox1 + enclosure, y0 + enclosure),
        (ox0 - enclosure, y1 - enclosure, ox1 + enclosure, oy1 + enclosure),
        (ox0 - enclosure, y0 + enclosure, x0 + enclosure, y1 - enclosure),
        (x1 - enclosure, y0 + enclosure, ox1 + enclosure, y1 - enclosure),
    ]:
        cell.add(implant, sx0, sy0, sx1, sy1)
    if kind == "ntap":
        well = rule("difftap.10")
        cell.add("nwell", ox0 - well, oy0 - well, ox1 + well, oy1 + well)

    # contacts along each side, corners left to the horizontal sides
    mcon = rule("ct.1")
    offset = (width - cut) // 2 // 5 * 5
    for y in (oy0 + offset, y1 + offset):
        for x in _pitch_row(ox0 + rule("licon.7"), ox1 - rule("licon.7"), cut, pitch):
            cell.add("licon", x, y, x + cut, y + cut)
            cell.add("mcon", x, y, x + mcon, y + mcon)
    for x in (ox0 + offset, x1 + offset):
        for y in _pitch_row(y0 + pitch - cut, y1 - pitch + cut, cut, pitch):
            cell.add("licon", x, y, x + cut, y + cut)
            cell.add("mcon", x, y, x + mcon, y + mcon)

    for y in bars:
        by0 = y - width // 2 // 5 * 5
        by1 = by0 + width
        if not (y0 < by0 and by1 < y1):
            raise ValueError(f"{name}: bar at {y} lies outside the ring")
        cell.add("tap", x0, by0, x1, by1)
        cell.add("li", x0, by0, x1, by1)
        cell.add(implant, x0 + enclosure, by0 - enclosure, x1 - enclosure, by1 + enclosure)
        for x in _pitch_row(x0 + pitch, x1 - pitch, cut, pitch):
            cell.add("licon", x, by0 + offset, x + cut, by0 + offset + cut)

    net = "VSS" if kind == "ptap" else "VDD"
    for side in sides:
        cell.pin(net, "met1", *side)
    cell.kind = kind
    cell.inner = inner
    cell.ring_width = width
    return cell


def _pitch_row(start, stop, size, pitch):
    """Lower edges of cuts of `size` at `pitch` from start, centred in [start, stop]."""
    if stop - start < size:
        return []
    count = (stop - start - size) // pitch + 1
    used = (count - 1) * pitch + size
    first = start + ((stop - start - used) // 2) // 5 * 5
    return [first + i * pitch for i in range(count)]
