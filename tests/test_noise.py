"""Noise prediction of one device and of the follower."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest
from scipy.integrate import quad

from haytail import spice
from haytail.design import noise, ota
from haytail.design.device import bias

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EXPONENTS = {"nfet_01v8": 0.84, "pfet_01v8": 1.0}
BAND = (1.0, 10e3)


def densities(white, flicker, exponent):
    """A point whose table densities at 1 Hz and 10 kHz come from the two parts."""
    at = [math.sqrt(white + flicker * f ** -exponent) for f in (noise.TABLE_LOW, noise.TABLE_HIGH)]
    return SimpleNamespace(noise_1hz=at[0], noise_10khz=at[1])


# white and flicker parts

def test_split_returns_both_parts():
    white, flicker = noise.split(densities(2.5e-25, 4.4e-22, 0.84), 0.84)
    print(f"white {white:.4g} A^2/Hz, flicker {flicker:.4g} A^2/Hz at 1 Hz")
    assert white == pytest.approx(2.5e-25, rel=1e-9)
    assert flicker == pytest.approx(4.4e-22, rel=1e-9)


def test_split_exponent_matters():
    # the same densities read with the pfet's exponent leave about 4 % more white noise
    point = densities(2.5e-25, 4.4e-22, 0.84)
    white, _ = noise.split(point, 1.0)
    print(f"white with EF 1.0: {white:.4g} A^2/Hz")
    assert white > 2.5e-25 * 1.02


@pytest.mark.parametrize("point, exponent, message", [
    (SimpleNamespace(noise_1hz=float("nan"), noise_10khz=1e-12), 0.84, "not positive"),
    (SimpleNamespace(noise_1hz=0.0, noise_10khz=1e-12), 0.84, "not positive"),
    (SimpleNamespace(noise_1hz=-1e-11, noise_10khz=1e-12), 0.84, "not positive"),
    (SimpleNamespace(noise_1hz=1e-12, noise_10khz=2e-12), 0.84, "do not fit"),
    (densities(1e-25, 1e-22, 0.84), 0.0, "outside 0 to 2"),
    (densities(1e-25, 1e-22, 0.84), 2.0, "outside 0 to 2"),
])
def test_split_refuses(point, exponent, message):
    with pytest.raises(noise.NoiseError, match=message) as error:
        noise.split(point, exponent)
    print(f"refused: {error.value}")


def test_split_refuses_flicker_steeper_than_its_exponent():
    # a density that falls as 1/f^1.2 leaves a negative white part under EF 0.84
    with pytest.raises(noise.NoiseError, match="do not fit"):
        noise.split(densities(0.0, 1e-22, 1.2), 0.84)
    print("steeper flicker refused")


# band power against a hand calculation

def test_band_power_by_hand():
    # white only, then 1/f from 1 to 10 Hz, which gives ln 10 times the 1 Hz density
    assert noise.band_power(3e-16, 0.0, 0.84, 1.0, 10e3) == pytest.approx(3e-16 * 9999)
    assert noise.band_power(0.0, 2e-12, 1.0, 1.0, 10.0) == pytest.approx(2e-12 * math.log(10))

    # the nfet's exponent against a quadrature of the density over log f
    exact, _ = quad(lambda u: (1e-15 + 4e-12 * math.exp(-0.84 * u)) * math.exp(u), 0.0,
                    math.log(10e3), limit=200)
    found = noise.band_power(1e-15, 4e-12, 0.84, 1.0, 10e3)
    print(f"band power {found:.6g} V^2 against {exact:.6g} by quadrature")
    assert found == pytest.approx(exact, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.0, 10e3), (10e3, 1.0), (5.0, 5.0), (-1.0, 10.0)])
def test_band_power_refuses_band(low, high):
    with pytest.raises(noise.NoiseError, match="rising pair"):
        noise.band_power(1e-15, 1e-12, 0.84, low, high)
    print(f"band {low} to {high} Hz refused")


# noise efficiency factor against a hand calculation

def test_efficiency_by_hand():
    # the factor's reference, 4 k T UT / Itot over a first-order band of pi/2 times its corner,
    # gives exactly 1
    temp, current, corner = 27.0, 1e-6, 10e3
    kelvin = temp + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    vn = math.sqrt(4 * BOLTZMANN * kelvin * thermal / current * math.pi / 2 * corner)
    assert noise.efficiency(vn, current, temp, corner) == pytest.approx(1.0, rel=1e-9)

    # four times the current at the same noise doubles the factor, as does a quarter of the band
    assert noise.efficiency(vn, 4 * current, temp, corner) == pytest.approx(2.0, rel=1e-9)
    assert noise.efficiency(vn, current, temp, corner / 4) == pytest.approx(2.0, rel=1e-9)
    print(f"reference: {vn * 1e6:.3f} uVrms at 1 uA over 10 kHz gives NEF 1")


# the follower's sum

def source(name, device, point, gain=1.0):
    return noise.Source(name, name, device, point, gain)


def test_follower_sums_parts_by_hand():
    gm = 10e-6
    a = densities(2.5e-25, 4.4e-22, 0.84)
    b = densities(1e-25, 1e-21, 1.0)
    result = noise.follower([source("xa", "nfet_01v8", a), source("xb", "pfet_01v8", b, 0.5)], gm,
                            EXPONENTS, BAND, 27.0, 6e-6)

    # each part is its drain noise times its gain squared over Gm squared
    part_a = noise.band_power(2.5e-25, 4.4e-22, 0.84, *BAND) / gm ** 2
    part_b = noise.band_power(1e-25, 1e-21, 1.0, *BAND) * 0.25 / gm ** 2
    total = part_a + part_b
    print(f"vn_rms {result['vn_rms']:.3f} uVrms, shares {result['parts']['xa']['share']:.3f} "
          f"and {result['parts']['xb']['share']:.3f}")
    assert result["vn_rms"] == pytest.approx(math.sqrt(total) * 1e6, rel=1e-9)
    assert result["parts"]["xa"]["share"] == pytest.approx(part_a / total, rel=1e-9)
    at_1khz = math.sqrt((2.5e-25 + 4.4e-22 * 1e3 ** -0.84) / gm ** 2
                        + 0.25 * (1e-25 + 1e-21 / 1e3) / gm ** 2) * 1e9
    assert result["vn_1khz"] == pytest.approx(at_1khz, rel=1e-9)
    assert result["nef"] == pytest.approx(noise.efficiency(math.sqrt(total), 6e-6, 27.0, 10e3))


@pytest.mark.parametrize("sources, gm, message", [
    ([], 10e-6, "no noise sources"),
    ([source("xa", "nfet_01v8", densities(1e-25, 1e-22, 0.84))], 0.0, "not positive"),
    ([source("xa", "nfet_01v8", densities(1e-25, 1e-22, 0.84))], float("nan"), "not positive"),
    ([source("xa", "nfet_05v0", densities(1e-25, 1e-22, 0.84))], 10e-6, "no flicker exponent"),
    ([source("xa", "nfet_01v8", densities(1e-25, 1e-22, 0.84)),
      source("xa", "nfet_01v8", densities(1e-25, 1e-22, 0.84))], 10e-6, "listed twice"),
])
def test_follower_refuses(sources, gm, message):
    with pytest.raises(noise.NoiseError, match=message) as error:
        noise.follower(sources, gm, EXPONENTS, BAND, 27.0, 6e-6)
    print(f"refused: {error.value}")


# one device of the block against a second ngspice run

DECK = """\
* {device} W=5 L={length} at the table's bias, drain-current noise
.lib {library} tt
.temp 27
Vdd vdd 0 {supply}
Vg g 0 dc {gate}
Vd dx 0 {drain}
Vsense dx d 0
X1 d g {rail} {rail} sky130_fd_pr__{device} W=5 L={length} nf=1
H1 out 0 Vsense 1
Vx x 0 dc 0 ac 1
.control
set num_threads=1
op
let gm = @m.x1.msky130_fd_pr__{device}[gm]
print gm
noise v(out) vx dec 1 100 10meg
setplot noise1
let s_100 = onoise_spectrum[0]
let s_10meg = onoise_spectrum[5]
print s_100 s_10meg
.endc
.end
"""
RESULT = re.compile(r"^(gm|s_100|s_10meg)\s*=\s*(\S+)", re.MULTILINE)


@pytest.mark.parametrize("device, length, fingers, current", [
    ("nfet_01v8", 1.0, 16, 0.4e-6),
    ("pfet_01v8", 0.5, 10, 0.8e-6),
])
def test_device_against_second_run(typical_table, tmp_path, device, length, fingers, current):
    spec = {"device": device, "l": length, "fingers": fingers}
    vds = 0.8
    point = bias(typical_table, spec, 27, current, vds=vds)
    exponent = EXPONENTS[device]

    # the same bias on one finger in ngspice: a pfet's source sits on VDD
    supply = 1.8
    rail, gate, drain = ("0", point.vgs, vds) if device.startswith("n") else \
        ("vdd", supply - point.vgs, supply - vds)
    code, log = spice.run_batch(DECK.format(device=device, length=length, library=spice.model_library(),
                                            supply=supply, gate=gate, drain=drain, rail=rail),
                                tmp_path, "finger.sp")
    found = {name: float(value) for name, value in RESULT.findall(log)}
    assert code == 0 and set(found) == {"gm", "s_100", "s_10meg"}, log[-2000:]

    # the drain noise of every finger: the white floor at 10 MHz and the flicker at 100 Hz
    sim_white = found["s_10meg"] ** 2 * fingers
    sim_flicker_100 = found["s_100"] ** 2 * fingers - sim_white

    # the prediction's part of this device alone, with its own gm as Gm
    result = noise.follower([source("x1", device, point)], point.gm, EXPONENTS, BAND, 27.0, 1e-6)
    part = result["parts"]["x1"]

    # 4 k T gamma / gm with the model's gamma from the second run, and its flicker at 100 Hz
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    gamma = sim_white / (four_kt * point.gm)
    hand_white = four_kt * gamma / point.gm
    hand_flicker_100 = sim_flicker_100 / point.gm ** 2
    predicted_flicker_100 = part["flicker_1hz"] * 100 ** -exponent
    print(f"{device}: gm {point.gm * 1e6:.2f} uS (second run {found['gm'] * fingers * 1e6:.2f}), "
          f"gamma {gamma:.2f}; white {math.sqrt(part['white']) * 1e9:.2f} against "
          f"{math.sqrt(hand_white) * 1e9:.2f} nV/rtHz; flicker at 100 Hz "
          f"{math.sqrt(predicted_flicker_100) * 1e9:.1f} against "
          f"{math.sqrt(hand_flicker_100) * 1e9:.1f} nV/rtHz")
    assert found["gm"] * fingers == pytest.approx(point.gm, rel=0.05)
    assert part["white"] == pytest.approx(hand_white, rel=0.2)
    assert predicted_flicker_100 == pytest.approx(hand_flicker_100, rel=0.2)


# the whole follower at the typical corner

def test_follower_prediction_typical(typical_table, record):
    from haytail.design import fold, handover

    config = fold.load_config()
    devices = dict(config["devices"],
                   top={"device": "pfet_01v8", "l": 0.5, "fingers": 10},
                   bottom={"device": "nfet_01v8", "l": 1.0, "fingers": 4})
    pairs = handover.pair_specs(record)
    loop = {"t0": 120.0, "dominant": 2e4, "poles": {"gate": 5e6}}
    p = ota.predict(typical_table, 27, ota.load_config(), devices, pairs, config["bias"], 0.43,
                    loop, 5.9e-6)
    parts = p["noise_parts"]
    shares = {name: part["share"] for name, part in parts.items()}
    print(f"vn_rms {p['vn_rms']:.1f} uVrms, NEF {p['nef']:.1f}; " + ", ".join(
        f"{name} {share * 100:.1f} %" for name, share in sorted(shares.items(),
                                                               key=lambda item: -item[1])[:6]))

    # the bottom mirror's two devices lead, then the top mirror's, then the N pair's halves
    assert sum(shares.values()) == pytest.approx(1.0, rel=1e-9)
    order = sorted(shares, key=shares.get, reverse=True)
    assert set(order[:2]) == {"xfold.xmbd", "xfold.xmbo"}
    assert set(order[2:6]) == {"xfold.xmtd", "xfold.xmto", "xpn.xma", "xpn.xmb"}
    assert 20 < p["vn_rms"] < 120


# the planted fault against the noise prediction

def test_noise_fingers_patch_scales_by_the_finger_count(tmp_path):
    root = Path(__file__).resolve().parents[1]
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the fault cannot be applied")
    copy = tmp_path / "copy"
    shutil.copytree(root / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    probe = ("from haytail import gmid; import dataclasses; "
             "f = {field.name: 1.0 for field in dataclasses.fields(gmid.Point)}; "
             "print(gmid.Point(**f).scaled(4).noise_1hz)")

    def four_fingers():
        result = subprocess.run([sys.executable, "-c", probe], cwd=copy, capture_output=True,
                                text=True, env=dict(os.environ, PYTHONPATH=str(copy / "src")))
        assert result.returncode == 0, result.stderr
        return float(result.stdout)

    # four fingers carry twice one finger's density, and four times under the patch
    assert four_fingers() == pytest.approx(2.0)
    with open(root / "tests" / "faults" / "noise_fingers.patch") as patch:
        applied = subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, capture_output=True,
                                 text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert four_fingers() == pytest.approx(4.0)
    print("the patch scales the density by the finger count")
