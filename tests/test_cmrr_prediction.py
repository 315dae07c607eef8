"""CMRR prediction tests."""

import json
import math
import tomllib
from pathlib import Path

import pytest

from haytail import gmid
from haytail.design import cmrr, device, handover, ota, tail
from haytail.design import equations as eq

ROOT = Path(__file__).resolve().parents[1]
VCM = 0.9


@pytest.fixture(scope="module")
def inputs():
    design_path = ROOT / "build" / "design.json"
    if not design_path.is_file():
        pytest.fail(f"{design_path} is missing; `make size` writes it")
    design = json.loads(design_path.read_text())
    with open(ROOT / "sizing" / "hand.toml", "rb") as handle:
        pairs = handover.pair_specs(tomllib.load(handle))
    tables = {"tt": gmid.load("tt")}
    margins = ota.load_config()["margins"]
    corner = cmrr.corner_inputs(tables, design, pairs, margins, "tt_27", "tt", 27)
    return design, pairs, tables, margins, corner


# the prediction against a hand calculation

def hand_terms(design, pairs, table, corner):
    """Vos_sys, d ln(Gm)/dVCM and the CMRR at tt_27, VCM 0.9 V, worked by hand.

    Only the N pair conducts. Vos_sys is (V_bal - VCM) / A0, with A0 and both output
    resistances from the follower's own prediction, and V_bal the point between the two
    mirror gates weighted by the output branches' conductances. The slope is the N half's
    body effect at a fixed current, -d ln(n)/dVSB with n = 1 + gmb/gm, times the part of
    VCM that its source follows.
    """
    block = design["haytail_ota"]["predictions"]["tt_27"]
    bias = design["ht_fold"]["bias"]
    current = bias["i_half"] + bias["ib"]
    top = device.bias(table, design["ht_fold"]["devices"]["top"], 27, current, vds=0.15)
    bottom = device.bias(table, design["ht_fold"]["devices"]["bottom"], 27, current, vds=0.15)
    sensen, sensep = bias["vdd"] - top.vgs, bottom.vgs
    g_top, g_bottom = 1 / block["r_top"], 1 / block["r_bottom"]
    v_bal = (sensen * g_top + sensep * g_bottom) / (g_top + g_bottom)
    vos = (v_bal - VCM) / block["a0"]

    node = block["v_tail_n"]
    drain = bias["vdd"] - 0.15
    half = device.bias(table, pairs["n"], 27, bias["i_half"], vds=drain - node, vsb=node)
    n = [1 + point.gmb / point.gm for point in
         (device.bias(table, pairs["n"], 27, bias["i_half"], vds=drain - node, vsb=node + step)
          for step in (-0.1, 0.1))]
    slope = -(math.log(n[1]) - math.log(n[0])) / 0.2 * half.gm / (half.gm + half.gmb)
    return vos, slope, -20 * math.log10(abs(vos * slope))


def test_prediction_against_hand_calculation(inputs):
    design, pairs, tables, _, corner = inputs
    vos, slope, cmrr_db = hand_terms(design, pairs, tables["tt"], corner)
    point = cmrr.at_vcm(corner, VCM)
    print(f"hand: Vos_sys {vos * 1e6:.1f} uV, slope {slope:+.4f} /V, CMRR {cmrr_db:.2f} dB")
    print(f"prediction: Vos_sys {point['vos'] * 1e6:.1f} uV, slope {point['dlngm']:+.4f} /V, "
          f"offset term {point['offset_term']:+.3e}, fold term {point['fold_term']:+.3e}, "
          f"CMRR {point['cmrr_db']:.2f} dB")

    # The hand leaves out the fold term, about a tenth of the offset term here, and takes the
    # balance point as linear in OUT. A factor of 2 in either term is 6 dB, and a swapped sign
    # turns the offset term over.
    assert point["cmrr_db"] == pytest.approx(cmrr_db, abs=3.0)
    assert point["vos"] == pytest.approx(vos, rel=0.25)
    assert point["dlngm"] == pytest.approx(slope, rel=0.25)
    assert point["offset_term"] == pytest.approx(-vos * slope, rel=0.3)


def test_terms_add_as_written(inputs):
    *_, corner = inputs
    point = cmrr.at_vcm(corner, 0.65)
    total = abs(point["offset_term"] + point["fold_term"]) + point["tail_term"]
    print(f"0.65 V: offset {point['offset_term']:+.3e}, fold {point['fold_term']:+.3e}, tail "
          f"{point['tail_term']:.3e}, CMRR {point['cmrr_db']:.2f} dB")
    assert point["cmrr_db"] == pytest.approx(-20 * math.log10(total), abs=1e-9)

    # the offset and fold terms have opposite signs here, so a swapped slope moves the CMRR far
    swapped = abs(-point["offset_term"] + point["fold_term"]) + point["tail_term"]
    print(f"with the slope's sign swapped: {-20 * math.log10(swapped):.2f} dB")
    assert abs(20 * math.log10(swapped / total)) > 6.0


def test_offset_follows_the_balance_point(inputs):
    # OUT below the balance point takes the offset positive, above it negative
    *_, corner = inputs
    low, high = cmrr.at_vcm(corner, 0.6), cmrr.at_vcm(corner, 1.2)
    print(f"V_bal {low['v_bal']:.4f} V: Vos_sys {low['vos'] * 1e6:+.1f} uV at 0.6 V, "
          f"{high['vos'] * 1e6:+.1f} uV at 1.2 V")
    assert 0.6 < low["v_bal"] < 1.2
    assert low["vos"] > 0 > high["vos"]


# the tail's common-mode current

def test_common_mode_current_by_hand():
    # 1/ro 150 nS and 300 fF at 10 kHz (18.85 nS), follow 0.8, 40 fF of Cgd (2.513 nS), no
    # feedthrough, T = 100 at 0 deg: (0.8 x (150 + j18.85) + j2.513) nS / 101
    current = eq.common_mode_current(1e4, 1 / 150e-9, 300e-15, 40e-15, 0.0, 0.8, 100.0)
    expected = complex(0.8 * 150e-9, 0.8 * 18.850e-9 + 2.513e-9) / 101
    print(f"common-mode current {abs(current):.4e} S against {abs(expected):.4e} S by hand")
    assert current == pytest.approx(expected, rel=1e-3)


def test_drain_feedthrough_above_the_gate_pole():
    # well above the gate pole the divider is gm Cgd / C(gate): 14 uS x 5 fF / 150 fF = 467 nS,
    # with C(gate) = 1 / (2 pi r_gate f_dominant)
    r_gate, dominant = 50e6, 1e3
    c_gate = 1 / (2 * math.pi * r_gate * dominant)
    value = eq.drain_feedthrough(1e6, 14e-6, 5e-15, r_gate, dominant)
    expected = 14e-6 * 5e-15 / c_gate
    print(f"feedthrough {abs(value):.4e} S against {expected:.4e} S by hand (C(gate) "
          f"{c_gate * 1e15:.1f} fF)")
    assert abs(value) == pytest.approx(expected, rel=1e-3)


# the mismatch row

def test_expected_worst_by_hand():
    # one draw: E|Z| = sqrt(2/pi); two draws: E max(|Z1|, |Z2|) = 2/sqrt(pi) x (sqrt 2 - 1) + ...
    one = cmrr.expected_worst(1)
    print(f"one draw {one:.6f} against {math.sqrt(2 / math.pi):.6f}")
    assert one == pytest.approx(math.sqrt(2 / math.pi), rel=1e-6)
    forty = cmrr.expected_worst(40)
    print(f"forty draws {forty:.4f}")
    assert 2.3 < forty < 2.55
    for bad in (0, -3, 2.5, "40"):
        with pytest.raises(ValueError):
            cmrr.expected_worst(bad)
        print(f"sample count {bad!r} refused")


@pytest.mark.parametrize("sign", [1, -1])
def test_least_cmrr_takes_the_worse_sign(monkeypatch, sign):
    # the systematic offset adds to one sign of the mismatch offset and takes from the other
    nominal = {"vos": sign * 100e-6, "dlngm": 0.06, "fold_term": 0.0, "tail_term": 0.0}
    spread = {"terms": {}, "voltages": {}, "current_sigma": 1e-3, "sigma": 1e-3}
    monkeypatch.setattr(cmrr, "at_vcm", lambda corner, vcm: nominal)
    monkeypatch.setattr(cmrr, "offset_sigma", lambda *args: spread)
    result = cmrr.mismatch_prediction(None, VCM, 40, {}, {})
    worst = cmrr.expected_worst(40) * 1e-3 + 100e-6
    print(f"Vos_sys {sign * 100:+d} uV: least CMRR {result['least_cmrr_db']:.3f} dB")
    assert result["least_cmrr_db"] == pytest.approx(-20 * math.log10(worst * 0.06), abs=1e-9)
    assert result["worst_offset"] == pytest.approx(worst, rel=1e-12)


def test_record_without_a_corner_fails(inputs):
    design, pairs, tables, margins, _ = inputs
    broken = dict(design, ht_bias={"predictions": {}})
    with pytest.raises(tail.SizingError, match="no 'tt_27'") as error:
        cmrr.corner_inputs(tables, broken, pairs, margins, "tt_27", "tt", 27)
    print(f"refused: {error.value}")


def test_unbalanced_stage_fails(inputs):
    *_, corner = inputs
    point = cmrr.fold(corner, VCM, VCM)
    broken = dict(point, current=lambda v: 1e-9)
    with pytest.raises(tail.SizingError, match="does not balance") as error:
        cmrr.balance(broken)
    print(f"refused: {error.value}")
