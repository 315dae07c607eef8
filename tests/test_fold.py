"""Summing-stage mirror sizing tests."""

import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

from haytail import gmid
from haytail.design import fold, tail

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
SMALL = Path(__file__).resolve().parent / "cases" / "sizing" / "fold_small.toml"

TOP = {"device": "pfet_01v8", "l": 0.5, "fingers": 10}
BOTTOM = {"device": "nfet_01v8", "l": 1.0, "fingers": 4}


@pytest.fixture(scope="module")
def tables():
    missing = [process for process in tail.PROCESSES if not (TABLES / f"{process}.npz").is_file()]
    if missing:
        pytest.fail(f"no gm/ID tables for {', '.join(missing)} in {TABLES}; `make tables` builds them")
    return tail.load_tables()


def fake_sigma(spec, point):
    """Every mirror candidate passes; a sink's sigma falls with its gate area."""
    if spec["l"] < 2.0:
        return 0.01
    return 0.06 / math.sqrt(spec["l"] * spec["fingers"])


def pick(result):
    return {side: (result[side]["l"], result[side]["fingers"])
            for side in ("top", "bottom", "nsink", "psink")}


# gate pole and headroom

def test_gate_pole_by_hand():
    # 20 uS / (2 pi x 3 x 50 fF) = 21.2207 MHz
    point = gmid.Point(vgs=0.5, gm_id=20.0, id_w=0.2e-6, id=1e-6, gm=20e-6, gds=0.1e-6,
                       gmb=4e-6, cgg=50e-15, cgs=35e-15, cgd=5e-15, cdb=10e-15, csb=10e-15,
                       vth=0.4, noise_1hz=0.0, noise_10khz=0.0, width=5.0)
    pole = fold.gate_pole(point)
    print(f"gate pole {pole / 1e6:.6g} MHz")
    assert pole == pytest.approx(21.2207e6, rel=1e-5)


def test_headroom_by_hand(tables):
    config = fold.load_config()
    b = config["bias"]
    devices = config["devices"]
    table = tables["tt"]
    width = table.width

    # set each diode's drain from its cascode's gate, then look the diode up there
    top_cascode = table.lookup("pfet_01v8", 27, devices["top_cascode"]["l"], vds=0.4,
                               id_w=b["ib"] / width)
    top_drain = b["vdd"] - b["vcasp"] - top_cascode.vgs
    vsg_top = table.lookup("pfet_01v8", 27, TOP["l"], vds=top_drain,
                           id_w=(b["i_half"] + b["ib"]) / (TOP["fingers"] * width)).vgs
    bottom_cascode = table.lookup("nfet_01v8", 27, devices["bottom_cascode"]["l"], vds=0.4,
                                  id_w=b["ib"] / width)
    bottom_drain = b["vcasn"] - bottom_cascode.vgs
    vgs_bottom = table.lookup("nfet_01v8", 27, BOTTOM["l"], vds=bottom_drain,
                              id_w=(b["i_half"] + b["ib"]) / (BOTTOM["fingers"] * width)).vgs
    expected = b["vdd"] - vsg_top - vgs_bottom
    print(f"tt_27 by hand: VSG top {vsg_top:.4f} V at VSD {top_drain:.4f} V, VGS bottom "
          f"{vgs_bottom:.4f} V at VDS {bottom_drain:.4f} V, headroom {expected * 1e3:.1f} mV")

    result = fold.headroom(tables, config, TOP, BOTTOM)
    print(f"headroom() at tt_27: {result['tt_27']['headroom'] * 1e3:.1f} mV, "
          f"at {len(result)} corners")
    assert len(result) == len(tail.CORNERS)
    assert result["tt_27"]["vsg_top"] == pytest.approx(vsg_top, abs=1e-9)
    assert result["tt_27"]["vgs_bottom"] == pytest.approx(vgs_bottom, abs=1e-9)
    assert result["tt_27"]["headroom"] == pytest.approx(expected, abs=1e-9)


# selection

def test_size_picks_the_highest_lower_gate_pole(tables):
    config = fold.load_config(SMALL)

    # check the premise: only the pair of 1-finger diodes misses the headroom
    limit = config["match"]["min_headroom"]
    for top_fingers in (1, 4):
        for bottom_fingers in (1, 8):
            top = {"device": "pfet_01v8", "l": 0.5, "fingers": top_fingers}
            bottom = {"device": "nfet_01v8", "l": 1.0, "fingers": bottom_fingers}
            least = min(h["headroom"] for h in fold.headroom(tables, config, top, bottom).values())
            print(f"top {top_fingers}, bottom {bottom_fingers} fingers: least headroom "
                  f"{least * 1e3:.0f} mV")
            assert (least < limit) == (top_fingers == 1 and bottom_fingers == 1)

    # size with the candidate lists as written and reversed
    reversed_config = copy.deepcopy(config)
    for search in reversed_config["search"].values():
        search["lengths"].reverse()
        search["fingers"].reverse()
    forward = fold.size(config, tables, fake_sigma)
    backward = fold.size(reversed_config, tables, fake_sigma)
    print(f"picked {pick(forward)}, reversed lists {pick(backward)}")
    expected = {"top": (0.5, 4), "bottom": (1.0, 1), "nsink": (2.0, 3), "psink": (2.0, 3)}
    assert pick(forward) == expected
    assert pick(backward) == expected

    # check the lower pole is the 4-finger top's, at its worst corner
    top_poles = [fold.gate_pole(fold.mirror_point(tables[process], temp, config,
                                                  forward["top"], "top")[0])
                 for _, process, temp in tail.CORNERS]
    print(f"lowest gate pole {forward['gate_pole'] / 1e6:.2f} MHz")
    assert forward["gate_pole"] == pytest.approx(min(top_poles), rel=1e-12)


def test_size_keeps_the_sigma_limit_on_mirrors(tables):
    config = fold.load_config(SMALL)

    def sigma(spec, point):
        if spec["device"] == "pfet_01v8" and spec["l"] == 0.5 and spec["fingers"] == 4:
            return 0.05
        return fake_sigma(spec, point)

    result = fold.size(config, tables, sigma)
    print(f"with the 4-finger top refused: {pick(result)}")
    assert (result["top"]["fingers"], result["bottom"]["fingers"]) == (1, 8)


def test_size_refuses_when_nothing_matches(tables):
    config = fold.load_config(SMALL)
    with pytest.raises(ValueError, match="no pfet_01v8 candidate keeps sigma") as error:
        fold.size(config, tables, lambda spec, point: 1.0)
    print(f"sigma refusing every candidate: {error.value}")


def test_size_refuses_unreachable_headroom(tables):
    config = copy.deepcopy(fold.load_config(SMALL))
    config["match"]["min_headroom"] = 0.3
    with pytest.raises(ValueError, match="no mirror candidates keep 300 mV") as error:
        fold.size(config, tables, fake_sigma)
    print(f"300 mV of headroom refused: {error.value}")


# sizing file

def test_missing_fold_file(tmp_path):
    path = tmp_path / "fold.toml"
    with pytest.raises(tail.SizingError, match=re.escape(str(path)) + " is missing") as error:
        fold.load_config(path)
    print(f"missing file refused: {error.value}")


def test_garbled_fold_file(tmp_path):
    path = tmp_path / "fold.toml"
    path.write_bytes(b"[bias\nvdd = 1.8\n")
    with pytest.raises(tail.SizingError, match=re.escape(str(path)) + " cannot be read") as error:
        fold.load_config(path)
    print(f"broken table header refused: {error.value}")


def test_binary_fold_file(tmp_path):
    path = tmp_path / "fold.toml"
    path.write_bytes(np.random.default_rng(130).bytes(64))
    with pytest.raises(tail.SizingError, match=re.escape(str(path))) as error:
        fold.load_config(path)
    print(f"binary file refused: {error.value}")


def test_fold_file_without_match(tmp_path):
    path = tmp_path / "fold.toml"
    text = SMALL.read_text()
    path.write_text(text[:text.index("[match]")] + text[text.index("[search.top]"):])
    with pytest.raises(tail.SizingError, match=re.escape(str(path)) + " has no match") as error:
        fold.load_config(path)
    print(f"file without [match] refused: {error.value}")
