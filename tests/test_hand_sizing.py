"""Hand-sizing deck, its parser and its tables."""

import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from haytail import gmid
from haytail.hand import __main__ as cli
from haytail.hand import pair_op

CASES = Path(__file__).resolve().parent / "cases"
LOG = CASES / "hand_sizing" / "tt_27.txt"
SMALL = CASES / "gmid_small" / "tt.npz"


@pytest.fixture(scope="module")
def devices():
    return pair_op.load_record()


@pytest.fixture(scope="module")
def log_text():
    return LOG.read_text()


@pytest.fixture(scope="module")
def tt_27(tmp_path_factory, devices):
    out = tmp_path_factory.mktemp("hand") / "tt_27.json"
    print(f"running the hand-sizing deck at tt_27 in {out.with_suffix('')}")
    return pair_op.measure("tt_27", out, devices)


def write_runs(folder, figures, corners):
    for corner in corners:
        process, temp = pair_op.split_corner(corner)
        data = {"corner": corner, "process": process, "temp": temp, "ngspice": "ngspice-45",
                "template": "src/haytail/hand/pair_op.sp.j2", "fingers": {"n": 16, "p": 40},
                "finger_w": 5.0, "l": 1.0, "figures": figures}
        (folder / f"{corner}.json").write_text(json.dumps(data))


# check the parser

def test_case_log_parses(log_text):
    figures = pair_op.parse(log_text)
    assert list(figures) == list(pair_op.FIGURES)
    print(f"{len(figures)} figures, N gm/ID {figures['n_vsb100m_gm_id']:.2f} 1/V")


@pytest.mark.parametrize("bad, message", [
    ("n_vsb0_gm = 1.021549e-05 S", "not a figure line"),
    ("n_vsb0_gm = 1.0215#9e-05", "line \\d+: n_vsb0_gm = '1.0215#9e-05' is not a number"),
    ("n_vsb0_gm = nan", "line \\d+: n_vsb0_gm is nan"),
    ("n_vsb0_gm 1.021549e-05", "not a figure line"),
])
def test_garbled_line_fails(log_text, bad, message):
    garbled = log_text.replace("n_vsb0_gm = 1.021549e-05", bad)
    assert garbled != log_text
    with pytest.raises(pair_op.HandError, match=message):
        pair_op.parse(garbled)


def test_missing_figure_fails(log_text):
    dropped = re.sub(r"(?m)^p_plateau_gm_id = .*\n", "", log_text)
    assert dropped != log_text
    with pytest.raises(pair_op.HandError, match="1 figure\\(s\\) missing: p_plateau_gm_id"):
        pair_op.parse(dropped)


def test_unknown_and_repeated_figures_fail(log_text):
    with pytest.raises(pair_op.HandError, match="n_vsb0_gmx is not a figure"):
        pair_op.parse(log_text.replace("n_vsb0_gm = ", "n_vsb0_gmx = "))
    with pytest.raises(pair_op.HandError, match="n_vsb0_vgs printed twice"):
        pair_op.parse(log_text.replace("n_vsb0_id = ", "n_vsb0_vgs = "))


def test_ngspice_error_fails(log_text):
    broken = log_text.replace("figures end", "Error: measure  n_gate  when(WHEN) : out of interval\n"
                              "figures end", 1)
    with pytest.raises(pair_op.HandError, match="ngspice reported 'Error: measure"):
        pair_op.parse(broken)


def test_unclosed_block_fails(log_text):
    cut = log_text[:log_text.rindex("figures end")]
    with pytest.raises(pair_op.HandError, match="figures begin without an end"):
        pair_op.parse(cut)


# check the gathering

def test_gathering_all_corners(tmp_path, log_text):
    write_runs(tmp_path, pair_op.parse(log_text), pair_op.CORNERS)
    text = pair_op.tables(pair_op.gather(tmp_path))
    # count two VSB rows a device, one row in four tables and one a wider half
    assert text.count("| fs −40 C |") == 2 * 2 + 4 + len(pair_op.WIDE)
    print(f"tables of {len(pair_op.CORNERS)} corners: {len(text.splitlines())} lines")


def test_gathering_missing_corner_fails(tmp_path, log_text):
    write_runs(tmp_path, pair_op.parse(log_text), pair_op.CORNERS)
    (tmp_path / "sf_m40.json").unlink()
    with pytest.raises(pair_op.HandError, match="no run for sf_m40"):
        pair_op.gather(tmp_path)
    assert cli.main(["tables", "--runs", str(tmp_path), "--out", str(tmp_path / "t.md")]) == 1
    assert not (tmp_path / "t.md").exists()


def test_gathering_short_run_fails(tmp_path, log_text):
    figures = pair_op.parse(log_text)
    write_runs(tmp_path, figures, pair_op.CORNERS)
    del figures["w32_vcm_min"]
    write_runs(tmp_path, figures, ["ff_85"])
    with pytest.raises(pair_op.HandError, match="ff_85.json: not a full run of ff_85"):
        pair_op.gather(tmp_path)


def test_inversion_coefficient():
    assert pair_op.inversion(1.0) == pytest.approx(0.0, abs=1e-12)
    assert pair_op.inversion(2 / (1 + math.sqrt(5))) == pytest.approx(1.0)
    assert pair_op.inversion(25.3 / 27.4) == pytest.approx(0.09, abs=0.005)


# check the rendered deck

@pytest.mark.parametrize("corner, process, temp", [("tt_27", "tt", 27), ("ss_m40", "ss", -40),
                                                    ("fs_85", "fs", 85)])
def test_rendered_deck(devices, corner, process, temp):
    deck = pair_op.render(corner, devices)
    instances = re.findall(r"(?m)^X(\w+?)_?\d+ .*$", deck)
    counts = {name: instances.count(name) for name in set(instances)}
    expected = {"n": devices["n"]["fingers"], "p": devices["p"]["fingers"]}
    expected.update({f"w{count}": count for count in pair_op.WIDE})
    assert counts == expected
    assert "nf=" not in deck.lower()
    assert len(re.findall(r"(?m)^X\w+ .* W=5 L=1 ad=1.525 pd=10.61 as=0.8 ps=5.32$", deck)) \
        == len(instances)
    assert re.findall(r"(?m)^\.lib .*$", deck) == [
        f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}"]
    assert f"\n.temp {temp}\n" in deck
    assert "set num_threads=1" in deck
    print(f"{corner}: {counts}")


@pytest.mark.parametrize("corner", ["tt_30", "nokit_27", "tt-27", "ss_-40"])
def test_unknown_corner_fails(tmp_path, devices, corner):
    with pytest.raises(pair_op.HandError, match="unknown corner"):
        pair_op.render(corner, devices)
    assert cli.main(["run", corner, "--out", str(tmp_path / f"{corner}.json")]) == 1
    assert list(tmp_path.iterdir()) == []


def test_deck_stops_without_pdk_root(tmp_path, devices):
    deck = tmp_path / "pair_op_tt_27.sp"
    deck.write_text(pair_op.render("tt_27", devices))
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    print(f"ngspice without PDK_ROOT: exit code {result.returncode}")
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stdout + result.stderr


def test_runner_stops_without_pdk_root(tmp_path, devices, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pair_op.HandError, match="PDK_ROOT is not set"):
        pair_op.run("tt_27", tmp_path / "tt_27", devices)


def test_nonzero_exit_fails(tmp_path, devices):
    with pytest.raises(pair_op.HandError, match="ngspice exit code 1"):
        pair_op.run("tt_27", tmp_path / "tt_27", devices, ngspice="false")


# check one real run

def test_tt_27_current_and_gm_id(tt_27):
    figures = tt_27["figures"]
    for prefix in ("n_vsb0", "n_vsb100m", "p_vsb0", "p_vsb100m"):
        current = figures[f"{prefix}_id"]
        assert current == pytest.approx(pair_op.HALF_CURRENT, rel=0.01)
        assert figures[f"{prefix}_gm"] / current == pytest.approx(figures[f"{prefix}_gm_id"],
                                                                  rel=1e-5)
    for count in pair_op.WIDE:
        assert figures[f"w{count}_id"] == pytest.approx(pair_op.HALF_CURRENT, rel=0.01)
    assert figures["n_plateau_id"] == pytest.approx(4e-9, rel=0.01)
    print(f"N gm/ID {figures['n_vsb100m_gm_id']:.2f}, P gm/ID {figures['p_vsb100m_gm_id']:.2f} 1/V")


def test_tt_27_against_gm_id_table(tt_27, devices):
    table = gmid.load_file(SMALL)
    figures = tt_27["figures"]
    for side, gate in (("n", "vgs"), ("p", "vsg")):
        spec = devices[side]
        point = table.lookup(spec["device"], 27, spec["l"], vds=0.5, vsb=0.0,
                             id_w=pair_op.HALF_CURRENT / (spec["fingers"] * spec["finger_w"])
                             ).scaled(spec["fingers"])
        prefix = f"{side}_vsb0"
        print(f"{spec['device']}: gm/ID {figures[prefix + '_gm_id']:.2f} against "
              f"{point.gm_id:.2f} from the table")
        assert figures[f"{prefix}_gm_id"] == pytest.approx(point.gm_id, rel=0.03)
        assert figures[f"{prefix}_{gate}"] == pytest.approx(point.vgs, abs=0.005)
        assert figures[f"{prefix}_gm"] == pytest.approx(point.gm, rel=0.03)
        assert figures[f"{prefix}_cgs"] == pytest.approx(point.cgs, rel=0.05)
        assert figures[f"{prefix}_cgg"] == pytest.approx(point.cgg, rel=0.05)
        # compare Cdb only, because the table's finger has the kit symbol's diffusion
        assert figures[f"{prefix}_cdb"] == pytest.approx(point.cdb, rel=0.1)


def test_tt_27_consistency(tt_27):
    figures = tt_27["figures"]

    # match the 16-finger wide half with the N half at VSB 0.1 V
    for quantity in ("vgs", "gm", "cgs", "csb", "vcm_min"):
        assert figures[f"w16_{quantity}"] == pytest.approx(figures[f"n_vsb100m_{quantity}"],
                                                           rel=1e-6)

    # check the sense of the exits and of the body effect
    assert figures["n_vsb100m_vcm_min"] == pytest.approx(figures["n_vsb100m_vgs"] + 0.1, abs=1e-6)
    assert figures["p_vsb100m_vcm_max"] == pytest.approx(1.7 - figures["p_vsb100m_vsg"], abs=1e-6)
    assert figures["n_vsb100m_vcm_min"] < figures["p_vsb100m_vcm_max"]
    assert 0.015 < figures["n_vsb100m_vgs"] - figures["n_vsb0_vgs"] < 0.04
    assert 0.015 < figures["p_vsb100m_vsg"] - figures["p_vsb0_vsg"] < 0.04
    assert figures["w8_vgs"] > figures["w16_vgs"] > figures["w32_vgs"]

    # compare one half's white floor with its shot noise 2qID referred through gm
    hand = math.sqrt(2 * pair_op.CHARGE * figures["n_vsb100m_id"]) / figures["n_vsb100m_gm"]
    ratio = figures["n_noise_white"] / hand
    print(f"kit white floor {figures['n_noise_white'] * 1e9:.1f} nV/rtHz, {ratio:.2f} times hand")
    assert 1.1 < ratio < 1.5
    assert figures["n_noise_1_10k"] > figures["n_noise_white"] * math.sqrt(pair_op.BAND[1])
