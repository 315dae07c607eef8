"""Whole-OTA prediction tests."""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from haytail import gmid
from haytail.design import equations as eq
from haytail.design import bias, device, fold, handover, ota, tail

ROOT = Path(__file__).resolve().parents[1]

# the fold's mirrors as sized, and the N loop's prediction at the tailloop bench's inputs
MIRRORS = {
    "top": {"device": "pfet_01v8", "l": 0.5, "fingers": 10},
    "bottom": {"device": "nfet_01v8", "l": 1.0, "fingers": 4},
}
N_LOOP = {"t0": 122.07, "dominant": 1.0011e4,
          "poles": {"tail": 6.2547e6, "fold": 1.1577e7, "mirror_gate": 9.038e6, "copy": 5.4502e7,
                    "amp_input": 6.5575e6}}
VSW = 0.431

# knee of the synthetic device: gds = A + B exp(-VDS / TAU) a finger, at any gate voltage
A, B, TAU = 1e-8, 2e-6, 0.045
DEVICE = {"device": "nfet_01v8", "l": 1.0, "fingers": 1}


# gain and output resistance

def test_cascode_resistance():
    # 20 MOhm + 2 MOhm + (10 + 2) uS x 20 MOhm x 2 MOhm = 22 MOhm + 480 MOhm = 502 MOhm
    resistance = eq.cascode_resistance(10e-6, 2e-6, 20e6, 2e6)
    print(f"R into the cascode = {resistance:.6g} Ohm")
    assert resistance == pytest.approx(502e6, rel=1e-9, abs=0)


def test_dc_gain():
    # 10 uS x (502 MOhm || 502 MOhm) = 10 uS x 251 MOhm = 2510, or 67.993 dB
    r_out = eq.parallel(eq.cascode_resistance(10e-6, 2e-6, 20e6, 2e6),
                        eq.cascode_resistance(10e-6, 2e-6, 20e6, 2e6))
    gain = eq.dc_gain(10e-6, r_out)
    print(f"A0 = {gain:.6g}, {20 * math.log10(gain):.4f} dB")
    assert gain == pytest.approx(2510, rel=1e-9, abs=0)
    assert 20 * math.log10(gain) == pytest.approx(67.993, abs=1e-3)


def test_cascode_resistance_refuses_non_positive():
    for ro, r_source in ((0.0, 1e6), (1e6, 0.0), (-1e6, 1e6)):
        with pytest.raises(ValueError):
            eq.cascode_resistance(10e-6, 2e-6, ro, r_source)
        print(f"ro {ro:g}, Rs {r_source:g} refused")


# bandwidth and margin

def test_unity_gain_frequency():
    # 10 uS / (2 pi x (1 pF + 0.5 pF)) = 1.061033 MHz
    frequency = eq.unity_gain_frequency(10e-6, 1e-12, 0.5e-12)
    print(f"UGB = {frequency:.7g} Hz")
    assert frequency == pytest.approx(1.061033e6, rel=1e-6, abs=0)


def test_unity_gain_frequency_refuses_no_capacitance():
    with pytest.raises(ValueError):
        eq.unity_gain_frequency(10e-6, 0.0, 0.0)
    print("UGB without capacitance refused")


def test_mirror_doublet():
    # H = 1 / (1 + j) at its own pole: (1 + H) / 2 = 0.75 - 0.25j, a lag of atan(1/3) = 18.435 deg
    bare = eq.mirror_doublet(1e6, [1e6])
    print(f"doublet without a loop: {bare:.6g}, lag {-math.degrees(np.angle(bare)):.4f} deg")
    assert bare == pytest.approx(0.75 - 0.25j, abs=1e-12)
    assert -math.degrees(np.angle(bare)) == pytest.approx(18.435, abs=1e-3)

    # a loop gain of 1 halves what is lost: 1 - (0.5 + 0.5j) / 4 = 0.875 - 0.125j, 8.130 deg
    held = eq.mirror_doublet(1e6, [1e6], loop=1.0)
    print(f"doublet with T = 1: {held:.6g}, lag {-math.degrees(np.angle(held)):.4f} deg")
    assert held == pytest.approx(0.875 - 0.125j, abs=1e-12)
    assert -math.degrees(np.angle(held)) == pytest.approx(8.130, abs=1e-3)

    # check both halves add in full at DC
    assert eq.mirror_doublet(0.0, [1e6, 2e6]) == pytest.approx(1.0, abs=1e-12)


def test_follower_margin():
    # 90 - (6 + 3.5) = 80.5 deg
    margin = eq.follower_margin([6.0, 3.5])
    print(f"margin = {margin:.6g} deg")
    assert margin == pytest.approx(80.5, abs=1e-12)


def test_input_capacitance():
    # 300 fF - 10 / (2 x 12.5) x 200 fF + 350 fF = 300 - 80 + 350 = 570 fF
    half = SimpleNamespace(gm=10e-6, gmb=2.5e-6, cgg=300e-15, cgs=200e-15)
    p_half = SimpleNamespace(gm=1e-9, gmb=1e-10, cgg=350e-15, cgs=100e-15)
    capacitance = ota.input_capacitance(half, p_half)
    print(f"C at INN = {capacitance * 1e15:.6g} fF")
    assert capacitance == pytest.approx(570e-15, rel=1e-9, abs=0)


# drain margins

def test_margin_scales_with_absolute_temperature():
    # 0.15 V x 358.15 / 300.15 = 0.178986 V at 85 C, x 233.15 / 300.15 = 0.116517 V at -40 C
    values = {temp: ota.margin(0.15, temp) for temp in (27, 85, -40)}
    print(f"margins: {values}")
    assert values[27] == pytest.approx(0.15, abs=1e-12)
    assert values[85] == pytest.approx(0.178986, abs=1e-6)
    assert values[-40] == pytest.approx(0.116517, abs=1e-6)


# gds at the saturation knee

def knee_table(folder, gds):
    """A table of one exponential nfet whose gds at each swept VDS is gds(vds)."""
    vgs = np.linspace(0.0, 1.8, 73)
    vds = np.array([0.05, 0.1, 0.2, 0.3, 0.5])
    arrays = {"corner": np.array("tt"), "width": np.array(5.0), "temps": np.array([27.0]),
              "lengths": np.array([1.0]), "vsb": np.array([0.0, 0.9]), "vds": vds, "vgs": vgs}
    shape = (1, 1, 2, vds.size, vgs.size)
    for device in gmid.DEVICES:
        for name in gmid.QUANTITIES:
            arrays[f"{device}/{name}"] = np.ones(shape) * 1e-15
        current = 1e-15 * np.exp(vgs / 0.04)
        arrays[f"{device}/id"] = np.broadcast_to(current, shape).copy()
        arrays[f"{device}/gm"] = np.broadcast_to(current / 0.04, shape).copy()
        arrays[f"{device}/gds"] = np.broadcast_to(gds(vds)[:, None], shape).copy()
    path = folder / "tt.npz"
    np.savez(path, **arrays)
    return gmid.load_file(path)


@pytest.fixture(scope="module")
def knee(tmp_path_factory):
    return knee_table(tmp_path_factory.mktemp("knee"), lambda vds: A + B * np.exp(-vds / TAU))


@pytest.mark.parametrize("vds", [0.15, 0.07, 0.1, 0.25])
def test_knee_gds(knee, vds):
    # three swept points of an exact a + b exp(-VDS / tau) give it back between them
    found = ota.knee_gds(knee, DEVICE, 27, 1e-9, vds)
    exact = A + B * math.exp(-vds / TAU)
    blend = device.bias(knee, DEVICE, 27, 1e-9, vds=vds).gds
    print(f"VDS {vds:g} V: fitted {found:.6e}, exact {exact:.6e}, linear blend {blend:.6e} S")
    assert found == pytest.approx(exact, rel=1e-6)


def test_knee_gds_beats_the_blend(knee):
    # halfway from 0.1 to 0.2 V the blend is (A + B e^-2.22 + A + B e^-4.44) / 2, 60 % high
    blend = device.bias(knee, DEVICE, 27, 1e-9, vds=0.15).gds
    exact = A + B * math.exp(-0.15 / TAU)
    print(f"linear blend {blend:.4e} S against {exact:.4e} S")
    assert blend / exact > 1.4


@pytest.mark.parametrize("vds", [0.04, 0.35, 0.5])
def test_knee_gds_outside_the_grid(knee, vds):
    with pytest.raises(tail.SizingError, match="needs a swept VDS") as error:
        ota.knee_gds(knee, DEVICE, 27, 1e-9, vds)
    print(f"VDS {vds:g} V refused: {error.value}")


@pytest.mark.parametrize("shape, gds", [
    ("straight", lambda vds: 1e-6 - 1e-6 * vds),
    ("rising", lambda vds: 1e-7 + 1e-6 * vds),
    ("flat", lambda vds: np.full(vds.shape, 1e-7)),
])
def test_knee_gds_refuses_other_shapes(tmp_path, shape, gds):
    table = knee_table(tmp_path, gds)
    with pytest.raises(tail.SizingError, match="weak-inversion knee"):
        ota.knee_gds(table, DEVICE, 27, 1e-9, 0.15)
    print(f"{shape} gds refused")


# sizing file

def test_load_config():
    config = ota.load_config()
    print(f"follower {config['follower']}, margins {config['margins']}")
    assert config["follower"]["vcm"] == 0.9
    assert config["follower"]["load"] == 1e-12


NOISE = "[noise]\nband = [1.0, 10e3]\nflicker_exponent = {nfet_01v8 = 0.84, pfet_01v8 = 1.0}\n"


@pytest.mark.parametrize("text, message", [
    ("[follower]\nvcm = 0.9\nload = 1e-12\n" + NOISE, "has no margins"),
    ("[follower]\nvcm = 0.9\n[margins]\ntop = 0.15\nbottom = 0.15\n" + NOISE, "has no load in"),
    ("[follower]\nvcm = 0.9\nload = 1e-12\n[margins]\ntop = 0.15\n" + NOISE, "has no bottom in"),
    ("[follower]\nvcm = 0.9\nload = 1e-12\n[margins]\ntop = 0.15\nbottom = 0.15\n",
     "has no noise"),
    ("[follower]\nvcm = 0.9\nload = 1e-12\n[margins]\ntop = 0.15\nbottom = 0.15\n[noise]\n"
     "band = [1.0, 10e3]\n", "has no flicker_exponent in"),
    ("[follower\nvcm = 0.9\n", "cannot be read"),
])
def test_load_config_refuses(tmp_path, text, message):
    path = tmp_path / "ota.toml"
    path.write_text(text)
    with pytest.raises(tail.SizingError, match=message) as error:
        ota.load_config(path)
    print(f"refused: {error.value}")


def test_load_config_missing(tmp_path):
    with pytest.raises(tail.SizingError, match="is missing"):
        ota.load_config(tmp_path / "none.toml")
    print("missing sizing file refused")


# supply current

def bias_file(folder):
    path = folder / "bias.toml"
    path.write_text("[reference]\nibias = 0.2e-6\nunit_current = 0.1e-6\n\n[devices]\n\n"
                    "[outputs.n]\nIREFN = 0.4e-6\nPBIAS = 0.1e-6\nVCASP = 0.1e-6\n\n"
                    "[outputs.p]\nIREFP = 0.4e-6\nVSW = 0.1e-6\nIFLOAT = 0.2e-6\nVCASN = 0.1e-6\n\n"
                    "[cascode]\n")
    return path


def test_supply(tmp_path):
    config = bias.load_config(bias_file(tmp_path))
    loops = {"N": {"bias": {"iref": 0.4e-6}, "amp_fingers": 4},
             "P": {"bias": {"iref": 0.4e-6}, "amp_fingers": 2}}
    items, total = ota.supply(config, {"bias": {"ib": 0.4e-6}}, loops)
    for name, current in items.items():
        print(f"{name}: {current * 1e6:.2f} uA")

    # IBIAS 0.2, N 0.8 + 0.8 + 0.4 + 0.1, P 0.8 + 0.8 + 0.4 + 0.2, fold 0.4 + 0.4, bias 0.6 uA
    print(f"total {total * 1e6:.3f} uA")
    assert total == pytest.approx(5.9e-6, rel=1e-9, abs=0)
    assert "IREFN" not in " ".join(items)


def test_supply_refuses_empty_item(tmp_path):
    config = bias.load_config(bias_file(tmp_path))
    loops = {"N": {"bias": {"iref": 0.0}, "amp_fingers": 4}}
    with pytest.raises(tail.SizingError, match="N tail") as error:
        ota.supply(config, {"bias": {"ib": 0.4e-6}}, loops)
    print(f"refused: {error.value}")


# corners

def test_corners_need_every_input():
    for missing in ("switch gate node", "N loop prediction"):
        gates = {name: VSW for name, _, _ in tail.CORNERS}
        loops = {name: N_LOOP for name, _, _ in tail.CORNERS}
        del (gates if missing == "switch gate node" else loops)["tt_27"]
        with pytest.raises(tail.SizingError, match=f"no {missing} at tt_27"):
            ota.corners({}, ota.load_config(), {}, {}, {}, gates, loops, 5.9e-6)
        print(f"corners without the {missing} at tt_27 refused")


# prediction at the typical corner


IDD = 5.9e-6


def inputs(record):
    config = fold.load_config()
    devices = dict(config["devices"], **MIRRORS)
    return devices, handover.pair_specs(record), config["bias"]


def test_predict_typical(typical_table, record):
    devices, pairs, fold_bias = inputs(record)
    config = ota.load_config()
    p = ota.predict(typical_table, 27, config, devices, pairs, fold_bias, VSW, N_LOOP, IDD)
    print(f"tt_27: Gm {p['gm'] * 1e6:.3f} uS, Rout {p['r_out'] / 1e6:.1f} MOhm, gain "
          f"{p['gain_db']:.2f} dB, C at OUT {(p['c_input'] + p['c_drain']) * 1e15:.0f} fF, UGB "
          f"{p['ugb']:.0f} kHz, lags {p['lags']}, margin {p['pm']:.2f} deg")

    # Gm is one N half at Itail/2 with its drain at the top mirror's margin
    _, half = tail.tail_node(typical_table, pairs["n"], 27, fold_bias["i_half"], 0.9,
                             fold_bias["vdd"] - 0.15)
    assert p["gm"] == pytest.approx(half.gm, rel=1e-12)

    # check each figure against its own terms
    assert p["r_out"] == pytest.approx(eq.parallel(p["r_top"], p["r_bottom"]), rel=1e-12)
    assert p["gain_db"] == pytest.approx(20 * math.log10(p["gm"] * p["r_out"]), abs=1e-9)
    load = config["follower"]["load"]
    assert p["ugb"] * 1e3 == pytest.approx(
        p["gm"] / (2 * math.pi * (load + p["c_input"] + p["c_drain"])), rel=1e-12)
    assert p["pm"] == pytest.approx(90 - p["lags"]["dnn"] - p["lags"]["doublet"], abs=1e-9)

    # check the figures where a 16-finger pair at 0.4 uA and 1 pF put them
    assert 9e-6 < p["gm"] < 13e-6
    assert 60 < p["gain_db"] < 75
    assert 0.3e-12 < p["c_input"] < 1e-12
    assert 800 < p["ugb"] < 1400
    assert 70 < p["pm"] < 90
    assert all(pole > 3 * p["ugb"] * 1e3 for pole in p["poles"].values())


def test_predict_loop_shrinks_doublet(typical_table, record):
    devices, pairs, fold_bias = inputs(record)
    config = ota.load_config()
    held = ota.predict(typical_table, 27, config, devices, pairs, fold_bias, VSW, N_LOOP, IDD)
    weak = ota.predict(typical_table, 27, config, devices, pairs, fold_bias, VSW,
                       dict(N_LOOP, t0=1e-3), IDD)
    print(f"doublet lag {held['lags']['doublet']:.2f} deg with the N loop, "
          f"{weak['lags']['doublet']:.2f} deg without")
    assert held["lags"]["doublet"] < 0.8 * weak["lags"]["doublet"]
    assert held["lags"]["dnn"] == pytest.approx(weak["lags"]["dnn"], rel=1e-12)


@pytest.mark.parametrize("vcm, vsw", [(0.43, 0.44), (0.44, 0.44)])
def test_predict_refuses_p_pair_on(typical_table, record, vcm, vsw):
    devices, pairs, fold_bias = inputs(record)
    config = ota.load_config()
    config["follower"] = dict(config["follower"], vcm=vcm)
    with pytest.raises(tail.SizingError, match="the P pair conducts") as error:
        ota.predict(typical_table, 27, config, devices, pairs, fold_bias, vsw, N_LOOP, IDD)
    print(f"VCM {vcm} V with the switch gates at {vsw} V refused: {error.value}")
