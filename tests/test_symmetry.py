"""Pair-cell symmetry: extracted capacitances, hand point and corner figures."""

import math
from pathlib import Path

import pytest

from haytail import symmetry
from haytail.design import tail

CASES = Path(__file__).parent / "cases" / "pair_symmetry"
CORNERS = [tail.corner_name(p, t) for p in tail.PROCESSES for t in tail.TEMPS]


def write_values(path, rows=("pair_n_cm", "pair_p_cm"), skip=None, garble=None):
    lines = ["row,where,value,unit,netlist"]
    for offset, row in enumerate(rows):
        for index, corner in enumerate(CORNERS):
            if (row, corner) == skip:
                continue
            value = "n/a" if (row, corner) == garble else f"{150 + offset + index / 2:.8f}"
            lines.append(f"{row},{corner},{value},dB,layout")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spice_numbers():
    assert symmetry.spice_number("1.25f") == pytest.approx(1.25e-15)
    assert symmetry.spice_number("0.011p") == pytest.approx(1.1e-14)
    assert symmetry.spice_number("0.8u") == pytest.approx(8e-7)
    assert symmetry.spice_number("10meg") == pytest.approx(1e7)
    assert symmetry.spice_number("2.9e-14") == pytest.approx(2.9e-14)
    with pytest.raises(ValueError):
        symmetry.spice_number("1.2x")


def test_reads_the_extracted_case():
    caps = symmetry.read_capacitances(CASES / "ht_pair_n.spice")
    assert symmetry.coupling(caps, "TAIL", "DP") == pytest.approx(3.0e-14)
    assert symmetry.coupling(caps, "DP", "INN") == pytest.approx(1.25e-15)
    assert symmetry.coupling(caps, "DN", "SW") == 0.0


def test_difference_by_hand():
    caps = symmetry.read_capacitances(CASES / "ht_pair_n.spice")
    # tail: 30 - 29 = 1 fF; inputs: (5 + 1.25) - (1 + 5) = 0.25 fF
    assert symmetry.tail_difference(caps) == pytest.approx(1e-15)
    assert symmetry.input_difference(caps) == pytest.approx(0.25e-15)
    assert symmetry.effective_difference(caps, 0.8) == pytest.approx(1.05e-15)


def test_difference_changes_sign_with_the_drains(tmp_path):
    text = (CASES / "ht_pair_n.spice").read_text()
    swapped = text.replace(" DP ", " XX ").replace(" DN ", " DP ").replace(" XX ", " DN ")
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    caps = symmetry.read_capacitances(path)
    assert symmetry.effective_difference(caps, 0.8) == pytest.approx(-1.05e-15)


def test_hand_figure_by_hand():
    # 10 uS / (2 pi 10 kHz 1 fF) = 159155, 104.04 dB
    assert symmetry.hand_cmrr_db(10e-6, 1e-15) == pytest.approx(104.036, abs=0.001)
    assert symmetry.hand_cmrr_db(10e-6, -2e-15) == pytest.approx(104.036 - 6.021, abs=0.001)
    assert symmetry.hand_cmrr_db(10e-6, 0.0) == math.inf
    with pytest.raises(ValueError):
        symmetry.hand_cmrr_db(0.0, 1e-15)


@pytest.mark.parametrize("bench, caught", [(105.03, False), (104.04 + 1.01, True), (104.04 - 1.01, True)])
def test_hand_point_tolerance(bench, caught):
    assert (symmetry.check_hand_point(104.04, bench) is not None) == caught


def test_garbled_capacitance_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text((CASES / "ht_pair_n.spice").read_text().replace("Cw6 DP TAIL 3.0e-14", "Cw6 DP TAIL"))
    with pytest.raises(ValueError, match="cannot read"):
        symmetry.read_capacitances(path)


def test_bad_value_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text((CASES / "ht_pair_n.spice").read_text().replace("3.0e-14", "3.0e-1x"))
    with pytest.raises(ValueError, match="not a SPICE number"):
        symmetry.read_capacitances(path)


def test_netlist_without_capacitance_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt ht_pair_n INP INN DP DN TAIL SW VSS\n.ends ht_pair_n\n")
    with pytest.raises(ValueError, match="no coupling"):
        symmetry.read_capacitances(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        symmetry.read_capacitances(tmp_path / "absent.spice")


def test_values_read_every_corner(tmp_path):
    values = symmetry.read_values(write_values(tmp_path / "values.csv"), ["pair_n_cm", "pair_p_cm"], CORNERS)
    assert values["pair_n_cm"]["tt_27"] == 150.0
    assert values["pair_p_cm"]["fs_85"] == 158.0


def test_values_missing_corner_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", skip=("pair_p_cm", "sf_m40"))
    with pytest.raises(ValueError, match="sf_m40"):
        symmetry.read_values(path, ["pair_n_cm", "pair_p_cm"], CORNERS)


def test_values_garbled_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", garble=("pair_n_cm", "ff_85"))
    with pytest.raises(ValueError, match="no number"):
        symmetry.read_values(path, ["pair_n_cm", "pair_p_cm"], CORNERS)


def test_values_missing_row_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", rows=("pair_n_cm",))
    with pytest.raises(ValueError, match="pair_p_cm"):
        symmetry.read_values(path, ["pair_n_cm", "pair_p_cm"], CORNERS)


@pytest.mark.parametrize("values", [{"tt_27": 120.5, "ss_m40": 101.0}, {"ss_m40": 101.0, "tt_27": 120.5}])
def test_least_in_both_orders(values):
    assert symmetry.least(values) == ("ss_m40", 101.0)


def test_least_of_nothing_fails():
    with pytest.raises(ValueError):
        symmetry.least({})


def test_bench_parameters():
    params = symmetry.bench_parameters(Path(__file__).parents[1] / "benches" / "pair_cm.sp")
    assert params["itail"] == pytest.approx(0.8e-6)
    assert params["vcm_p"] == pytest.approx(0.5)


def test_bench_without_parameters_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* title\nV1 a 0 1\n.end\n")
    with pytest.raises(ValueError, match="no .param"):
        symmetry.bench_parameters(path)


def test_pair_point_from_the_small_table(record):
    from haytail import gmid

    table = gmid.load_file(Path(__file__).parent / "cases" / "gmid_small" / "tt.npz")
    # drains where the coarse table reaches: its VDS ends at 0.9 V
    params = {"itail": 0.8e-6, "vcm_n": 0.9, "vd_n": 1.3, "vcm_p": 0.5, "vd_p": 0.7}
    half, source = symmetry.pair_point(table, "ht_pair_n", record, params)
    # the half carries half the tail, and its source sits one VGS below VCM
    assert half.id == pytest.approx(0.4e-6, rel=0.01)
    assert source == pytest.approx(0.9 - half.vgs, abs=1e-3)
    assert 0.6 < symmetry.follower_gain(half) < 1.0

    # the P half's source sits one VSG above VCM
    half, source = symmetry.pair_point(table, "ht_pair_p", record, params)
    assert half.id == pytest.approx(0.4e-6, rel=0.01)
    assert source == pytest.approx(0.5 + half.vgs, abs=1e-3)
