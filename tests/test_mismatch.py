"""Mismatch terms, pair prediction and the Monte Carlo check."""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from haytail import gmid
from haytail.design import mismatch

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
SMALL_TABLE = Path(__file__).resolve().parent / "cases" / "gmid_small" / "tt.npz"

# sw_mm_vth0 of both devices in the kit's continuous/models_global.spice, in V um
PFET_SLOPE = 5.856e-3
NFET_SLOPE = 3.356e-3


def test_pfet_slopes_match_the_kit_files():
    # A 0.5 x 5 um finger sits on four bin edges, and ngspice 45 takes pshort_model.22
    # (L 0.25 to 0.5 um, W 3 to 5 um). The pfet's delvto adds sw_mm_vth0 / sqrt(l*w) alone.
    terms = mismatch.slopes("pfet_01v8", 0.5, 5.0)
    print(f"pfet 0.5 x 5: {terms}")
    assert terms.card == "pshort_model.22"
    assert terms.vth0 == pytest.approx(PFET_SLOPE / math.sqrt(2.5), rel=1e-9)
    assert terms.vth0 == pytest.approx(3.70366e-3, rel=1e-5)
    assert (terms.voff, terms.nfactor, terms.toxe) == (0.0, 0.0, 0.0)


def test_nfet_slopes_carry_the_geometry_factor():
    # The nfet multiplies its whole delvto by (0.008*8/l + 0.992) (0.035*7/w + 0.965)
    # (0.001*56/(w*l) + 0.999), which is 1.024 x 1.014 x 1.0046 at L 2 um, W 5 um.
    terms = mismatch.slopes("nfet_01v8", 2.0, 5.0)
    print(f"nfet 2 x 5: {terms}")
    assert terms.card == "nshort_model.20"
    assert terms.vth0 == pytest.approx(NFET_SLOPE / math.sqrt(10.0) * 1.024 * 1.014 * 1.0046,
                                       rel=1e-9)
    assert terms.vth0 == pytest.approx(1.10701e-3, rel=1e-5)


def test_small_library_bins_and_terms():
    library = CASES / "small.lib.spice"

    # take the last card that holds a finger on a bin edge
    upper = mismatch.slopes("nfet_01v8", 0.5, 5.0, library=library)
    print(f"small library, L 0.5: {upper}")
    assert upper.card == "nmodel.2"
    assert upper.vth0 == pytest.approx(2 * 4.0e-3 / math.sqrt(2.5), rel=1e-9)
    assert upper.voff == pytest.approx(2.0e-3 / math.sqrt(2.5), rel=1e-9)

    # read the lower bin, which varies delvto alone
    lower = mismatch.slopes("nfet_01v8", 0.25, 5.0, library=library)
    print(f"small library, L 0.25: {lower}")
    assert lower.card == "nmodel.1"
    assert lower.vth0 == pytest.approx(2 * 4.0e-3 / math.sqrt(1.25), rel=1e-9)
    assert lower.voff == 0.0

    # refuse a prediction that would leave out the voff term
    point = replace(table_point(), gm_id=20.0)
    with pytest.raises(mismatch.MismatchError, match="voff .* does not cover"):
        mismatch.finger_sigma("nfet_01v8", 0.5, 5.0, point, library=library)


def table_point():
    table = gmid.load_file(SMALL_TABLE)
    return table.lookup("pfet_01v8", 27.0, 0.5, vds=0.9, id_w=0.16e-6)


def test_pair_sigma_by_hand():
    # At gm/ID 20 S/A one 0.5 x 5 um pfet finger gives 20 x 3.70366 mV = 7.40732 %.
    point = replace(table_point(), gm_id=20.0)
    finger = mismatch.finger_sigma("pfet_01v8", 0.5, 5.0, point)
    one = mismatch.pair_sigma("pfet_01v8", 0.5, 5.0, 1, 1, point)
    four = mismatch.pair_sigma("pfet_01v8", 0.5, 5.0, 4, 4, point)
    print(f"finger {100 * finger:.4f} %, pair 1:1 {100 * one:.4f} %, pair 4:4 {100 * four:.4f} %")
    assert finger == pytest.approx(0.0740732, rel=1e-5)

    # two devices give sqrt(2) of one, and four fingers a side halve that
    assert one == pytest.approx(0.104755, rel=1e-5)
    assert four == pytest.approx(0.0523776, rel=1e-5)
    assert one / finger == pytest.approx(math.sqrt(2), rel=1e-9)
    assert one / four == pytest.approx(2.0, rel=1e-9)

    # one device at half the gm/ID adds a quarter of the variance
    half = replace(point, gm_id=10.0)
    mixed = mismatch.pair_sigma("pfet_01v8", 0.5, 5.0, 1, 1, point, half)
    print(f"pair at 20 and 10 S/A {100 * mixed:.4f} %")
    assert mixed == pytest.approx(math.hypot(0.0740732, 0.0370366), rel=1e-5)


def test_unequal_fingers_in_either_order():
    point = replace(table_point(), gm_id=20.0)
    other = replace(point, gm_id=15.0)
    forward = mismatch.pair_sigma("pfet_01v8", 0.5, 5.0, 1, 4, point)
    backward = mismatch.pair_sigma("pfet_01v8", 0.5, 5.0, 4, 1, point)
    print(f"1:4 {100 * forward:.4f} %, 4:1 {100 * backward:.4f} %")
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(0.0740732 * math.sqrt(1.25), rel=1e-5)

    # swap the points along with the fingers
    assert mismatch.pair_sigma("pfet_01v8", 0.5, 5.0, 1, 4, point, other) == pytest.approx(
        mismatch.pair_sigma("pfet_01v8", 0.5, 5.0, 4, 1, other, point), rel=1e-12)

    # refuse finger counts that are not positive integers
    for fingers in (0, 1.5, True):
        with pytest.raises(mismatch.MismatchError, match="finger count"):
            mismatch.pair_sigma("pfet_01v8", 0.5, 5.0, fingers, 1, point)


@pytest.mark.parametrize("device, length, library, message", [
    ("nokit_nfet", 0.5, None, "unknown device 'nokit_nfet'"),
    ("pfet_01v8", 0.1, None, "no bin of pshort_model holds a finger of L 0.1 um"),
    ("nfet_01v8", 0.5, "absent.lib.spice", "no model library at"),
    ("nfet_01v8", 0.5, "missing.lib.spice", "absent_models.spice does not exist"),
    ("nfet_01v8", 0.5, "garbled.lib.spice", r"garbled.lib.spice:7 \(delvto\): cannot parse"),
    ("pfet_01v8", 0.5, "small.lib.spice", "defines no subcircuit sky130_fd_pr__pfet_01v8"),
])
def test_bad_device_geometry_or_library_fails(device, length, library, message):
    print(f"{device} L {length} in {library or 'the kit'}: expecting {message!r}")
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.slopes(device, length, 5.0, library=library and CASES / library)


def test_truncated_model_file_fails(tmp_path):
    # cut the small library's models before the subcircuit ends
    text = (CASES / "small_models.spice").read_text()
    (tmp_path / "small_models.spice").write_text(text.split(".ends")[0])
    (tmp_path / "small.lib.spice").write_text((CASES / "small.lib.spice").read_text())
    with pytest.raises(mismatch.MismatchError, match="subcircuit has no .ends"):
        mismatch.slopes("nfet_01v8", 0.5, 5.0, library=tmp_path / "small.lib.spice")


def test_unknown_process_fails():
    with pytest.raises(mismatch.MismatchError, match="unknown process 'nokit'"):
        mismatch.slopes("pfet_01v8", 0.5, 5.0, process="nokit")


def test_missing_or_unread_current_fails():
    log = "i(vsense0) = 8.1e-07\ni(vsense1) = 7.9e-07\n"
    assert mismatch.read_currents(log, 2) == [8.1e-07, 7.9e-07]
    with pytest.raises(mismatch.MismatchError, match=r"no output current for copies \[2\]"):
        mismatch.read_currents(log, 3)
    with pytest.raises(mismatch.MismatchError, match="cannot read current"):
        mismatch.read_currents(log + "i(vsense2) = 7.9e-07x\n", 3)
    with pytest.raises(mismatch.MismatchError, match="printed twice"):
        mismatch.read_currents(log + "i(vsense1) = 7.9e-07\n", 2)


@pytest.fixture(scope="module")
def pfet_check(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    return mismatch.check("pfet_01v8", 0.5, 1, 0.8e-6, samples=40, seed=1,
                          workdir=folder / "first")


def test_monte_carlo_matches_prediction(pfet_check):
    result = pfet_check
    miss = result.predicted / result.measured - 1
    print(f"pfet 0.5 x 5, one finger a side, 0.8 uA, {result.samples} pairs, seed "
          f"{result.seed}: measured {100 * result.measured:.2f} %, predicted "
          f"{100 * result.predicted:.2f} % ({100 * miss:+.1f} %), ngspice {result.seconds:.1f} s")
    assert len(result.ratios) == 40
    assert len(set(result.ratios)) == 40
    assert abs(miss) <= 0.25


def test_monte_carlo_seed_repeats(pfet_check, tmp_path):
    again = mismatch.check("pfet_01v8", 0.5, 1, 0.8e-6, samples=40, seed=1,
                           workdir=tmp_path / "again")
    print(f"second run with seed 1: measured {100 * again.measured:.2f} %")
    assert again.ratios == pfet_check.ratios


def test_tail_sigma_by_hand():
    table = gmid.load("tt")
    devices = {
        "mirror": {"device": "pfet_01v8", "l": 0.5, "fingers": 10},
        "sink": {"device": "nfet_01v8", "l": 4.0, "fingers": 1},
        "amp": {"device": "nfet_01v8", "l": 2.0},
        "pullup": {"device": "pfet_01v8", "l": 4.0},
    }
    total, terms = mismatch.tail_sigma(table, devices, 4, 0.4e-6, 0.4e-6)
    print(f"tail sigma {100 * total:.3f} %, terms "
          + ", ".join(f"{name} {100 * value:.3f} %" for name, value in terms.items()))

    # each term by hand: the copy counts twice because IB equals the half current
    def pair(device, length, current, fingers_a, fingers_b):
        point = table.lookup(device, 27.0, length, vds=0.5, id_w=current / fingers_a / 5.0)
        return mismatch.pair_sigma(device, length, 5.0, fingers_a, fingers_b, point)

    copy = 2 * pair("pfet_01v8", 0.5, 0.8e-6, 10, 10)
    sink = pair("nfet_01v8", 4.0, 0.4e-6, 1, 1)
    amplifier = pair("nfet_01v8", 2.0, 0.4e-6, 4, 1)
    k_iref = pair("pfet_01v8", 4.0, 0.4e-6, 4, 1)
    assert terms["copy"] == pytest.approx(copy, rel=1e-9)
    assert terms["sink"] == pytest.approx(sink, rel=1e-9)
    assert terms["amplifier"] == pytest.approx(amplifier, rel=1e-9)
    assert terms["k_iref"] == pytest.approx(k_iref, rel=1e-9)
    assert total == pytest.approx(math.sqrt(copy ** 2 + sink ** 2 + amplifier ** 2 + k_iref ** 2),
                                  rel=1e-9)

    # check the copy term is the largest, twice a mirror pair's sigma
    assert terms["copy"] > 1.9 * pair("pfet_01v8", 0.5, 0.8e-6, 10, 10)
