"""Guard-ring check tests."""

import re
import random
import tomllib
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from haytail.layout import export, guardring, pair, tech
from haytail.layout.rules import LAYERS, rule

ROOT = Path(__file__).resolve().parents[1]
RING = tech.load()["grids"]["ring"]


def build(cell, directory):
    with open(ROOT / "sizing" / "hand.toml", "rb") as handle:
        record = tomllib.load(handle)
    design, used = pair.build(pair.spec_from_record(cell, record))
    return export.write(design, used, directory / f"{cell}.gds")


def edit(path, change):
    layout = kdb.Layout()
    layout.read(str(path))
    change(layout, layout.top_cell())
    edited = path.with_name(f"{path.stem}_edited.gds")
    layout.write(str(edited))
    print(f"edited {path.name} into {edited.name}")
    return edited


def drop_rings(suffix):
    def change(layout, top):
        for inst in [inst for inst in top.each_inst() if inst.cell.name.endswith(suffix)]:
            index = inst.cell_index
            inst.delete()
            # delete the orphaned ring cell, which would be a second top cell
            layout.delete_cell(index)
    return change


def cut_gap(ring_name):
    def change(layout, top):
        ring = layout.cell(ring_name)
        outer = ring.bbox(layout.layer(*LAYERS["tap"]))
        width = RING["width"]

        # pick the licon space nearest the first hole's middle
        tap = kdb.Region(ring.shapes(layout.layer(*LAYERS["tap"]))).merged()
        hole = kdb.Polygon(list(next(tap.each()).each_point_hole(0))).bbox()
        middle = (hole.bottom + hole.top) // 2
        licons = [box for box in (shape.bbox() for shape in
                                  ring.shapes(layout.layer(*LAYERS["licon"])).each())
                  if box.left < outer.left + width]
        below = max((box for box in licons if box.top <= middle), key=lambda box: box.top)
        above = min((box for box in licons if box.bottom >= below.top), key=lambda box: box.bottom)

        # gap 275 nm > difftap.3 270 nm, one grid step over the tap spacing
        gap = rule("difftap.3") + 5
        bottom = below.top + (above.bottom - below.top - gap) // 2 // 5 * 5
        cut = kdb.Region(kdb.Box(outer.left - 500, bottom, outer.left + width, bottom + gap))

        # cut every layer
        top.flatten(True)
        for index in layout.layer_indexes():
            shapes = top.shapes(index)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            kept = kdb.Region(shapes) - cut
            shapes.clear()
            shapes.insert(kept)
            for text in texts:
                shapes.insert(text)
    return change


def drop_contacts(cell, count):
    def change(layout, top):
        ring = layout.cell(f"{cell}_ring")
        outer = ring.bbox(layout.layer(*LAYERS["tap"]))
        licon = ring.shapes(layout.layer(*LAYERS["licon"]))
        row = sorted((shape.bbox() for shape in licon.each()
                      if shape.bbox().bottom < outer.bottom + RING["width"]), key=lambda box: box.left)
        first = len(row) // 2 - count // 2
        window = kdb.Box(row[first].left, outer.bottom,
                         row[first + count - 1].right, outer.bottom + RING["width"])
        for layer in ("licon", "mcon"):
            shapes = ring.shapes(layout.layer(*LAYERS[layer]))
            for shape in [shape for shape in shapes.each() if window.contains(shape.bbox().center())]:
                shapes.erase(shape)
    return change


@pytest.mark.parametrize("cell", ["ht_pair_n", "ht_pair_p"])
def test_intact_pair_passes(cell, tmp_path):
    assert guardring.check(build(cell, tmp_path)) == []


RING_CASES = [
    ("ht_pair_n", "ht_pair_n_ring", "nfet gates not enclosed by a closed P+"),
    ("ht_pair_p", "ht_pair_p_ring", "pfet gates not enclosed by a closed N+"),
    ("ht_pair_p", "ht_pair_p_outer_ring", "N-well holding pfets not enclosed by a closed P+"),
]


@pytest.mark.parametrize("damage", ["removed", "gap"])
@pytest.mark.parametrize("cell, ring, phrase", RING_CASES)
def test_damaged_ring_fails(damage, cell, ring, phrase, tmp_path):
    edit_ring = drop_rings(ring[len(cell):]) if damage == "removed" else cut_gap(ring)
    problems = guardring.check(edit(build(cell, tmp_path), edit_ring))
    print("\n".join(problems))
    assert any(phrase in problem for problem in problems)


def test_contact_gap_limit(tmp_path):
    path = build("ht_pair_n", tmp_path)
    pitch, cut, width = RING["contact_pitch"], rule("licon.1"), RING["width"]

    # 5 licons gone: 6 x 510 - 170 - 2 x 330 = 2230 nm > 2000 nm
    problems = guardring.check(edit(path, drop_contacts("ht_pair_n", 5)))
    assert 6 * pitch - cut - 2 * width == 2230
    assert len(problems) == 1
    reported = float(re.search(r"has ([0-9.]+) um of outer edge with no licon", problems[0]).group(1))
    # the ring width is estimated from area over perimeter, which a tap bar moves by about 1 nm
    assert reported == pytest.approx(2.230, abs=0.005)

    # 4 licons gone: 5 x 510 - 170 - 2 x 330 = 1720 nm < 2000 nm
    assert guardring.check(edit(path, drop_contacts("ht_pair_n", 4))) == []


def synthetic_ring(path, with_right_licon):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("ring_test")

    # ring 6 x 4 um, 0.5 um wide
    sides = [((0, 0), (6, 0.5)), ((0, 3.5), (6, 4)), ((0, 0.5), (0.5, 3.5)), ((5.5, 0.5), (6, 3.5))]
    for corner, far in sides:
        cell.add(gdstk.rectangle(corner, far, *LAYERS["tap"]))
    cell.add(gdstk.rectangle((-0.125, -0.125), (6.125, 4.125), *LAYERS["psdm"]))

    # one nfet inside
    cell.add(gdstk.rectangle((2, 1.5), (4, 2.5), *LAYERS["diff"]))
    cell.add(gdstk.rectangle((2.8, 1.2), (3.2, 2.8), *LAYERS["poly"]))

    # licons centred in the band
    centres = [(0.25, 0.25), (3, 0.25), (5.75, 0.25), (0.25, 3.75), (3, 3.75), (5.75, 3.75), (0.25, 2)]
    if with_right_licon:
        centres.append((5.75, 2))
    for x, y in centres:
        cell.add(gdstk.rectangle((x - 0.085, y - 0.085), (x + 0.085, y + 0.085), *LAYERS["licon"]))
    library.write_gds(str(path))
    return path


def test_contact_gap_by_hand(tmp_path, capsys):
    # width 2 x (24 - 15) / (20 + 16) = 0.5 um, so a licon covers 0.085 + 0.5 = 0.585 um about its centre
    # bottom and top: corners cover to 0.835 and past 5.165, the middle licon 2.415..3.585, gaps 1.58 um
    # left: corners cover to 0.835 and from 3.165, the middle licon 1.415..2.585, gaps 0.58 um
    # right without its middle licon: 0.835..3.165, a gap of 2.33 um
    problems = guardring.check(synthetic_ring(tmp_path / "open.gds", with_right_licon=False))
    print("\n".join(problems))
    assert len(problems) == 1
    assert "2.330 um of outer edge" in problems[0]
    assert "(6.000, 3.165)" in problems[0] and "(6.000, 0.835)" in problems[0]

    # right with its middle licon: like the left side, so the bottom and top 1.58 um gaps lead
    assert guardring.main([str(synthetic_ring(tmp_path / "closed.gds", with_right_licon=True))]) == 0
    assert "largest contact gap 1.580 um" in capsys.readouterr().out


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        guardring.check(tmp_path / "absent.gds")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(ValueError, match="not a GDS"):
        guardring.check(path)


def test_truncated_file_raises(tmp_path):
    path = build("ht_pair_n", tmp_path)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(ValueError, match="not a readable GDS"):
        guardring.check(truncated)


@pytest.mark.parametrize("names, message", [
    (["tap_only"], "no transistor"),
    (["one", "two"], "exactly one top cell"),
    ([], "exactly one top cell"),
])
def test_unusable_layout_raises(names, message, tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in names:
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), *LAYERS["tap"]))
    path = tmp_path / "unusable.gds"
    library.write_gds(str(path))
    with pytest.raises(ValueError, match=message):
        guardring.check(path)
