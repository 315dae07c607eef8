"""gm/ID lookup tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from haytail import gmid

CASES = Path(__file__).resolve().parent / "cases" / "gmid_small"
SMALL = CASES / "tt.npz"

# small table grid: temps -40 27, lengths 0.5 1 2, vsb 0 0.6, vds 0.2 0.9, vgs 0 to 1.8 step 0.05
NFET = "nfet_01v8"
PFET = "pfet_01v8"


@pytest.fixture(scope="module")
def small():
    table = gmid.load_file(SMALL)
    print(f"loaded {SMALL.name}: corner {table.corner}, width {table.width} um")
    return table


@pytest.fixture(scope="module")
def stored():
    with np.load(SMALL) as arrays:
        return {key: arrays[key] for key in arrays.files}


def write_curve(path, gm_id_knots, current=None):
    """A one-point table whose gm/ID against VGS runs through the given (VGS, gm/ID) knots."""
    vgs = np.linspace(0.0, 1.8, 37)
    if current is None:
        current = np.logspace(-12, -3, vgs.size)
    ratio = np.interp(vgs, *zip(*gm_id_knots))
    arrays = {"corner": np.array("tt"), "width": np.array(5.0), "temps": np.array([27.0]),
              "lengths": np.array([1.0]), "vsb": np.array([0.0]), "vds": np.array([0.9]),
              "vgs": vgs}
    for device in gmid.DEVICES:
        for name in gmid.QUANTITIES:
            arrays[f"{device}/{name}"] = np.ones((1, 1, 1, 1, vgs.size))
        arrays[f"{device}/id"] = current.reshape(1, 1, 1, 1, -1)
        arrays[f"{device}/gm"] = (ratio * current).reshape(1, 1, 1, 1, -1)
    np.savez(path, **arrays)
    return gmid.load_file(path)


def garble(path, change):
    with np.load(SMALL) as arrays:
        copy = {key: arrays[key] for key in arrays.files}
    change(copy)
    np.savez(path, **copy)
    return path


# loading

def test_load_reads_corner_from_root(small):
    table = gmid.load("tt", root=CASES)
    assert table.corner == "tt"
    assert table.axes["lengths"].tolist() == [0.5, 1.0, 2.0]
    assert table.axes["temps"].tolist() == [-40.0, 27.0]


def test_load_defaults_to_build_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError, match="make tables") as caught:
        gmid.load("ss")
    assert str(tmp_path / "build" / "tables" / "ss.npz") in str(caught.value)
    print(caught.value)


def test_missing_table_names_make_target(tmp_path):
    with pytest.raises(FileNotFoundError, match="`make tables`"):
        gmid.load("tt", root=tmp_path)
    with pytest.raises(FileNotFoundError, match="`make tables`"):
        gmid.load_file(tmp_path / "ff.npz")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="unknown corner 'xx'"):
        gmid.load("xx", root=CASES)


def test_other_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        gmid.load("tt", kit="nokit", root=CASES)


def test_corner_must_match_file(tmp_path):
    (tmp_path / "ss.npz").write_bytes(SMALL.read_bytes())
    with pytest.raises(gmid.TableError, match="holds corner 'tt', not 'ss'"):
        gmid.load("ss", root=tmp_path)


def test_table_without_an_array_fails(tmp_path):
    path = garble(tmp_path / "tt.npz", lambda arrays: arrays.pop("pfet_01v8/gm"))
    with pytest.raises(gmid.TableError, match="no array pfet_01v8/gm"):
        gmid.load_file(path)


def test_table_with_wrong_shape_fails(tmp_path):
    def drop_last_vgs(arrays):
        arrays["nfet_01v8/id"] = arrays["nfet_01v8/id"][..., :-1]
    path = garble(tmp_path / "tt.npz", drop_last_vgs)
    with pytest.raises(gmid.TableError, match=r"nfet_01v8/id has shape \(2, 3, 2, 2, 36\)"):
        gmid.load_file(path)


def test_table_with_wrong_axis_fails(tmp_path):
    def reverse_temps(arrays):
        arrays["temps"] = arrays["temps"][::-1].copy()
    path = garble(tmp_path / "tt.npz", reverse_temps)
    with pytest.raises(gmid.TableError, match="axis temps"):
        gmid.load_file(path)


def test_file_that_is_not_a_table_fails(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_text("nfet_01v8 1 2 3\n")
    with pytest.raises(gmid.TableError, match="not a readable table"):
        gmid.load_file(path)


# arguments

def test_unknown_device_fails(small):
    with pytest.raises(ValueError, match="unknown device 'nfet_01v8_lvt'"):
        small.lookup("nfet_01v8_lvt", 27, 1.0, 0.9, vgs=0.9)


@pytest.mark.parametrize("bias", [{}, {"vgs": 0.9, "gm_id": 10.0},
                                  {"gm_id": 10.0, "id_w": 1e-6}])
def test_exactly_one_bias_is_given(small, bias):
    with pytest.raises(ValueError, match="exactly one of vgs, gm_id and id_w"):
        small.lookup(NFET, 27, 1.0, 0.9, **bias)


# ranges, on the ends of every axis and just past them

INSIDE = [("temp", -40.0), ("temp", 27.0), ("vds", 0.2), ("vds", 0.9), ("vsb", 0.0),
          ("vsb", 0.6), ("vgs", 0.0), ("vgs", 1.8), ("length", 0.5), ("length", 2.0)]
OUTSIDE = [("temp", -40.01, "temperature"), ("temp", 27.01, "temperature"),
           ("vds", 0.19, "VDS"), ("vds", 0.91, "VDS"), ("vsb", -0.01, "VSB"),
           ("vsb", 0.61, "VSB"), ("vgs", -0.01, "VGS"), ("vgs", 1.81, "VGS"),
           ("length", 0.49, "length"), ("length", 2.01, "length")]


def bias(**change):
    arguments = {"temp": 27.0, "length": 1.0, "vds": 0.9, "vsb": 0.0, "vgs": 0.9}
    arguments.update(change)
    return arguments


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("axis, value", INSIDE)
def test_axis_ends_pass(small, device, axis, value):
    point = small.lookup(device, **bias(**{axis: value}))
    assert point.id > 0


@pytest.mark.parametrize("axis, value, label", OUTSIDE)
def test_just_past_axis_end_fails(small, axis, value, label):
    with pytest.raises(ValueError, match=f"{label} {value:g} .* outside the swept range"):
        small.lookup(NFET, **bias(**{axis: value}))


def test_length_between_swept_lengths_fails(small):
    with pytest.raises(ValueError, match=r"length 0.75 um was not swept.*binned in L"):
        small.lookup(NFET, **bias(length=0.75))


def test_one_point_axes_take_only_their_value(tmp_path):
    table = write_curve(tmp_path / "tt.npz", [(0.0, 30.0), (1.8, 5.0)])
    assert table.lookup(NFET, 27.0, 1.0, 0.9, vgs=0.5).id > 0
    with pytest.raises(ValueError, match="temperature 27.01 C is outside the swept range 27 to 27"):
        table.lookup(NFET, 27.01, 1.0, 0.9, vgs=0.5)


# values against the stored arrays

@pytest.mark.parametrize("device", [NFET, PFET])
def test_grid_point_returns_stored_values(small, stored, device):
    # temps[1] 27 C, lengths[1] 1 um, vsb[1] 0.6 V, vds[0] 0.2 V, vgs[14] 0.7 V
    point = small.lookup(device, 27.0, 1.0, 0.2, 0.6, vgs=0.7)
    index = (1, 1, 1, 0, 14)
    for name in gmid.QUANTITIES:
        assert getattr(point, name) == stored[f"{device}/{name}"][index], name
    assert point.vgs == 0.7
    assert point.gm_id == point.gm / point.id
    assert point.id_w == point.id / 5.0
    print(f"{device}: id {point.id:.6e} A, gm {point.gm:.6e} S, gm/ID {point.gm_id:.3f} S/A")


def test_temperature_midway_is_the_mean(small, stored):
    # -6.5 C lies halfway between -40 C and 27 C
    point = small.lookup(NFET, -6.5, 1.0, 0.9, vgs=0.8)
    cold, hot = stored["nfet_01v8/id"][:, 1, 0, 1, 16]
    assert point.id == pytest.approx((cold + hot) / 2, rel=1e-12)


def test_vds_and_vsb_midway_are_the_means(small, stored):
    # 0.55 V lies halfway between 0.2 V and 0.9 V, 0.3 V halfway between 0 V and 0.6 V
    point = small.lookup(PFET, 27.0, 2.0, 0.55, 0.3, vgs=1.2)
    corners = stored["pfet_01v8/gds"][1, 2, :, :, 24]
    assert point.gds == pytest.approx(corners.mean(), rel=1e-12)


def test_vgs_between_points_follows_the_neighbours(small, stored):
    below, above = stored["nfet_01v8/id"][1, 1, 0, 1, 12:14]
    point = small.lookup(NFET, 27.0, 1.0, 0.9, vgs=0.625)
    assert below < point.id < above
    print(f"id {below:.4e} < {point.id:.4e} < {above:.4e} A")


# gm/ID inversion

@pytest.mark.parametrize("device", [NFET, PFET])
def test_gm_id_round_trip(small, device):
    point = small.lookup(device, 27.0, 1.0, 0.9, gm_id=20.0)
    assert point.gm_id == pytest.approx(20.0, rel=1e-9)
    again = small.lookup(device, 27.0, 1.0, 0.9, vgs=point.vgs)
    assert again.id == pytest.approx(point.id, rel=1e-12)
    print(f"{device}: gm/ID 20 S/A at VGS {point.vgs:.4f} V, ID/W {point.id_w:.4e} A/um")


def test_gm_id_solves_right_of_maximum(tmp_path):
    # gm/ID rises to 30 at 0.4 V, so 25 is crossed once on each side of the peak
    table = write_curve(tmp_path / "tt.npz", [(0.0, 20.0), (0.4, 30.0), (1.8, 5.0)])
    point = table.lookup(NFET, 27.0, 1.0, 0.9, gm_id=25.0)
    assert point.vgs > 0.4
    assert point.gm_id == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("offset, passes", [(-0.5, True), (0.5, False)])
def test_gm_id_either_side_of_maximum(small, offset, passes):
    peak = small.lookup(NFET, 27.0, 1.0, 0.9, vgs=0.0).gm_id
    target = peak + offset
    if passes:
        assert small.lookup(NFET, 27.0, 1.0, 0.9, gm_id=target).gm_id == pytest.approx(target)
    else:
        with pytest.raises(ValueError, match="above the curve's maximum"):
            small.lookup(NFET, 27.0, 1.0, 0.9, gm_id=target)


@pytest.mark.parametrize("targets", [(10.0, 20.0), (20.0, 10.0)])
def test_higher_gm_id_means_lower_vgs(small, targets):
    first, second = (small.lookup(PFET, 27.0, 2.0, 0.9, gm_id=target) for target in targets)
    assert (first.vgs < second.vgs) == (targets[0] > targets[1])


def test_gm_id_crossed_twice_fails(tmp_path):
    # right of the peak gm/ID falls to 10 at 1 V and climbs back to 20 at 1.8 V
    table = write_curve(tmp_path / "tt.npz", [(0.0, 30.0), (1.0, 10.0), (1.8, 20.0)])
    with pytest.raises(ValueError, match="crossed 2 times"):
        table.lookup(NFET, 27.0, 1.0, 0.9, gm_id=15.0)
    assert table.lookup(NFET, 27.0, 1.0, 0.9, gm_id=25.0).vgs < 1.0
    with pytest.raises(ValueError, match="below the curve's lowest value"):
        table.lookup(NFET, 27.0, 1.0, 0.9, gm_id=9.0)


def test_pfet_hump_at_cold_is_refused(small):
    # the pfet's gm/ID has a hump near VSG 1 V at -40 C, from 20.8 S/A back up to 21.7 S/A
    with pytest.raises(ValueError, match="crossed 3 times"):
        small.lookup(PFET, -40.0, 1.0, 0.9, gm_id=21.0)
    assert small.lookup(PFET, -40.0, 1.0, 0.9, gm_id=25.0).gm_id == pytest.approx(25.0)


def test_gm_id_below_curve_fails(small):
    with pytest.raises(ValueError, match="below the curve's lowest value"):
        small.lookup(NFET, 27.0, 1.0, 0.9, gm_id=1.0)


# ID/W inversion

def test_id_w_round_trip(small):
    point = small.lookup(NFET, 27.0, 0.5, 0.2, 0.6, id_w=1e-6)
    assert point.id_w == pytest.approx(1e-6, rel=1e-9)
    assert small.lookup(NFET, 27.0, 0.5, 0.2, 0.6, vgs=point.vgs).id == pytest.approx(5e-6)


@pytest.mark.parametrize("targets", [(1e-7, 1e-5), (1e-5, 1e-7)])
def test_higher_id_w_means_higher_vgs(small, targets):
    first, second = (small.lookup(PFET, 27.0, 1.0, 0.9, id_w=target) for target in targets)
    assert (first.vgs > second.vgs) == (targets[0] > targets[1])


@pytest.mark.parametrize("end", [0, -1])
def test_id_w_past_swept_current_fails(small, stored, end):
    # one percent past the current at VGS 0 V or 1.8 V, per um of the 5 um finger
    edge = stored["nfet_01v8/id"][1, 1, 0, 1, end] / 5.0
    inside, outside = (edge * 1.01, edge * 0.99) if end == 0 else (edge * 0.99, edge * 1.01)
    assert small.lookup(NFET, 27.0, 1.0, 0.9, id_w=inside).id_w == pytest.approx(inside)
    with pytest.raises(ValueError, match="outside the swept current range"):
        small.lookup(NFET, 27.0, 1.0, 0.9, id_w=outside)


def test_id_w_on_falling_current_fails(tmp_path):
    current = np.logspace(-12, -3, 37)
    current[20] = current[18]
    table = write_curve(tmp_path / "tt.npz", [(0.0, 30.0), (1.8, 5.0)], current=current)
    with pytest.raises(ValueError, match="does not rise steadily"):
        table.lookup(NFET, 27.0, 1.0, 0.9, id_w=1e-8)


# fingers

def test_scaled_multiplies_by_fingers(small):
    point = small.lookup(NFET, 27.0, 1.0, 0.9, gm_id=15.0)
    four = point.scaled(4)
    assert four.fingers == 4
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb"):
        assert getattr(four, name) == pytest.approx(4 * getattr(point, name)), name
    for name in ("noise_1hz", "noise_10khz"):
        assert getattr(four, name) == pytest.approx(2 * getattr(point, name)), name
    for name in ("vgs", "gm_id", "id_w", "vth", "width"):
        assert getattr(four, name) == getattr(point, name), name
    twelve = four.scaled(3)
    assert twelve.fingers == 12 and twelve.id == pytest.approx(12 * point.id)


@pytest.mark.parametrize("fingers", [0, -2, 1.5])
def test_scaled_needs_positive_count(small, fingers):
    point = small.lookup(NFET, 27.0, 1.0, 0.9, vgs=0.9)
    with pytest.raises(ValueError, match="positive integer"):
        point.scaled(fingers)


def test_noise_falls_with_frequency(small):
    point = small.lookup(PFET, 27.0, 1.0, 0.9, gm_id=15.0)
    assert math.isfinite(point.noise_1hz) and point.noise_1hz > point.noise_10khz > 0
