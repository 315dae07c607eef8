"""Primitives, placement pattern and GDS read-back."""

from collections import Counter

import klayout.db as kdb
import pytest

from haytail.layout import export, pair, primitives, readback
from haytail.layout.rules import LABELS, rule


@pytest.fixture(scope="module")
def built_n(record, tmp_path_factory):
    design, used = pair.build(pair.spec_from_record("ht_pair_n", record))
    path = export.write(design, used, tmp_path_factory.mktemp("gds") / "ht_pair_n.gds")
    return design, path


def _edit_copy(path, tmp_path, edit):
    layout = kdb.Layout()
    layout.read(str(path))
    edit(layout, layout.top_cell())
    copy = tmp_path / path.name
    layout.write(str(copy))
    return copy


def test_unit_keeps_gate_rules():
    unit = primitives.mos_unit("nfet", 5000, 1000)
    x0, y0, x1, y1 = unit.diff
    assert unit.gates[0] - x0 >= rule("poly.7")
    assert x1 - (unit.gates[-1] + 1000) >= rule("poly.7")
    assert len(unit.pins_named("D")) == 2 and len(unit.pins_named("S")) == 1


def test_unit_refuses_narrow_device():
    # W 415 nm < difftap.2 420 nm
    with pytest.raises(ValueError, match="difftap.2"):
        primitives.mos_unit("nfet", 415, 1000)
    primitives.mos_unit("nfet", 420, 1000)


def test_unit_refuses_unknown_kind():
    with pytest.raises(ValueError, match="kind"):
        primitives.mos_unit("nokit", 5000, 1000)


@pytest.mark.parametrize("rows, columns", [(2, 8), (4, 20)])
def test_pattern_is_common_centroid(rows, columns):
    pattern = pair.centroid_pattern(rows, columns)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for letter in "ABCD":
        spots = [(r, c) for r in range(rows) for c in range(columns) if pattern[r][c] == letter]
        assert len(spots) == rows * columns // 4
        mean = (sum(r for r, _ in spots) / len(spots), sum(c for _, c in spots) / len(spots))
        assert mean == pytest.approx(centre)


def test_pattern_refuses_odd_rows():
    with pytest.raises(ValueError):
        pair.centroid_pattern(3, 8)


def test_every_device_has_its_fingers(record):
    for cell in ("ht_pair_n", "ht_pair_p"):
        spec = pair.spec_from_record(cell, record)
        design, _ = pair.build(spec)
        letters = Counter(name.rsplit("_", 1)[1] for name, item in design.items()
                          if name.startswith("u"))
        units = spec.fingers // 2
        assert letters == {"A": units, "B": units, "C": units, "D": units, "dummy": 2 * spec.rows}


def test_readback_matches(built_n):
    design, path = built_n
    assert readback.compare(path, design) == []


def test_readback_sees_moved_instance(built_n, tmp_path):
    design, path = built_n

    def move(layout, top):
        inst = next(top.each_inst())
        inst.transform(kdb.Trans(5, 0))

    # 5 nm, one grid step, is enough to fail
    problems = readback.compare(_edit_copy(path, tmp_path, move), design)
    assert any("not placed" in p for p in problems)
    assert any("not in the GDS" in p for p in problems)


def test_readback_sees_flipped_instance(built_n, tmp_path):
    design, path = built_n

    def flip(layout, top):
        for inst in top.each_inst():
            if inst.trans.is_mirror():
                inst.trans = kdb.Trans(0, False, inst.trans.disp)
                return

    problems = readback.compare(_edit_copy(path, tmp_path, flip), design)
    assert any("R0" in p for p in problems) and any("MX" in p for p in problems)


def test_readback_sees_missing_instance(built_n, tmp_path):
    design, path = built_n

    # a unit, so that no cell is left without a parent
    def drop(layout, top):
        next(i for i in top.each_inst() if i.cell.name.startswith("ht_nfet")).delete()

    problems = readback.compare(_edit_copy(path, tmp_path, drop), design)
    assert len(problems) == 1 and "not in the GDS" in problems[0]


def test_readback_fails_on_missing_file(built_n, tmp_path):
    design, _ = built_n
    with pytest.raises(FileNotFoundError):
        readback.compare(tmp_path / "absent.gds", design)


def test_readback_fails_on_garbled_file(built_n, tmp_path):
    design, path = built_n
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(path.read_bytes()[:300])
    with pytest.raises(ValueError):
        readback.compare(garbled, design)


SWAP = {"DP": "DN", "DN": "DP", "INP": "INN", "INN": "INP"}


def _mirrored(nets):
    return [SWAP.get(net, net) for net in reversed(nets)]


def test_track_orders_read_the_same_from_either_end():
    assert _mirrored(pair.CHANNEL_TRACKS) == pair.CHANNEL_TRACKS
    assert _mirrored(pair.GATE_TRACKS) == pair.GATE_TRACKS


def test_straps_mirror_each_other():
    left, right = pair.STRAPS
    assert _mirrored(left) == right
    assert sorted(set(left + right)) == sorted(pair.CHANNEL_TRACKS + pair.GATE_TRACKS)


def test_strap_labels(built_n):
    _, path = built_n
    layout = kdb.Layout()
    layout.read(str(path))
    layer = layout.layer(*LABELS["met3"])
    labels = Counter(shape.text_string for shape in layout.top_cell().shapes(layer).each()
                     if shape.is_text())
    # TAIL and SW carry a strap over each dummy column
    assert labels == {"DP": 1, "DN": 1, "INP": 1, "INN": 1, "TAIL": 2, "SW": 2}
