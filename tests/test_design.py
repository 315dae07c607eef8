"""Tail loop design equations and sizing tests."""

import copy
import inspect
import math
import re
from pathlib import Path

import numpy as np
import pytest

from haytail import gmid
from haytail.design import equations as eq
from haytail.design import device, fold, tail

ROOT = Path(__file__).resolve().parents[1]

# the fold's choice of mirrors and sinks that the loops are assembled with
FOLD_CHOICE = {
    "top": {"device": "pfet_01v8", "l": 0.5, "fingers": 10},
    "bottom": {"device": "nfet_01v8", "l": 1.0, "fingers": 4},
    "nsink": {"device": "nfet_01v8", "l": 4.0, "fingers": 4},
    "psink": {"device": "pfet_01v8", "l": 4.0, "fingers": 4},
}


def assembled(polarity):
    return tail.assemble(tail.load_config(polarity), fold.load_config(), FOLD_CHOICE)


def db(ratio):
    return 20 * math.log10(ratio)


# current amplifier and loop gain

def test_current_amp_gain():
    # 20 uS x (100 MOhm || 100 MOhm) = 20e-6 x 50e6 = 1000
    gain = eq.current_amp_gain(20e-6, 100e6, 100e6)
    print(f"A = {gain:.6g}")
    assert gain == pytest.approx(1000, rel=1e-9, abs=0)


def test_loop_gain():
    # 1/2 x 1/4 x 1000 = 125
    gain = eq.loop_gain(1000, 0.25, beta=0.5)
    print(f"T = {gain:.6g}")
    assert gain == pytest.approx(125, rel=1e-9, abs=0)

    # sensed half is the default
    assert eq.loop_gain(1000, 0.25) == pytest.approx(125, rel=1e-9, abs=0)


def test_output_resistance():
    # 1 MOhm + (1 + 1/2 x 1/4 x 1000) x 10 MOhm = 1e6 + 126 x 1e7 = 1.261 GOhm
    resistance = eq.output_resistance(1e6, 1000, 10e6, 0.25, beta=0.5)
    print(f"Rof = {resistance:.6g} Ohm")
    assert resistance == pytest.approx(1.261e9, rel=1e-9, abs=0)

    # forms without the loop gain, or with the paper's 1 + A, are far off
    bare = 1e6 + 10e6
    paper = 1e6 + (1 + 1000) * 10e6
    print(f"against Rf + ro: {db(resistance / bare):.1f} dB, "
          f"against Rf + (1 + A) ro: {db(paper / resistance):.1f} dB")
    assert abs(db(resistance / bare)) > 12
    assert abs(db(resistance / paper)) > 12


def test_tail_current():
    # 2 x 0.4 uA = 0.8 uA
    current = eq.tail_current(0.4e-6)
    print(f"Itail = {current:.6g} A")
    assert current == pytest.approx(0.8e-6, rel=1e-12, abs=0)
    assert current != pytest.approx(0.2e-6, rel=0.1, abs=0)


# loop response and crossover

def test_loop_response_at_dominant_pole():
    # 100 / (1 + j) has magnitude 100 / sqrt(2) = 70.71 and phase -45 deg
    response = eq.loop_response(1e4, 100, 1e4)
    print(f"|T| = {abs(response):.6g}, phase {math.degrees(np.angle(response)):.4g} deg")
    assert abs(response) == pytest.approx(100 / math.sqrt(2), rel=1e-9, abs=0)
    assert math.degrees(np.angle(response)) == pytest.approx(-45, abs=1e-9)


def test_crossover_single_pole():
    # |T| = 1 at fp sqrt(t0^2 - 1), about 1000 x 10 kHz = 10 MHz, where the phase is near -90 deg
    frequency, margin = eq.crossover(1000, 1e4)
    print(f"single pole: crossover {frequency:.6g} Hz, margin {margin:.4g} deg")
    assert frequency == pytest.approx(1e7, rel=1e-3, abs=0)
    assert margin == pytest.approx(90, abs=0.1)


def test_crossover_with_pole_at_crossover():
    # A second pole at t0 fp / sqrt(2) puts |T| = t0 fp / (f sqrt(2)) = 1 at that pole,
    # which adds 45 deg of lag to the dominant pole's 90, so the margin is about 45 deg.
    t0, dominant = 1000, 1e4
    second = t0 * dominant / math.sqrt(2)
    frequency, margin = eq.crossover(t0, dominant, [second])
    print(f"second pole at {second:.6g} Hz: crossover {frequency:.6g} Hz, margin {margin:.4g} deg")
    assert frequency == pytest.approx(second, rel=1e-3, abs=0)
    assert margin == pytest.approx(45, abs=0.2)


def test_extra_lag():
    # atan(1) + atan(0.1) - atan(0.01) = 45 + 5.7106 - 0.5729 = 50.1377 deg
    lag = eq.extra_lag(1e6, [1e6, 1e7], [1e8])
    print(f"lag = {lag:.6g} deg")
    assert lag == pytest.approx(50.1377, abs=1e-3)


# tail node

def test_tail_admittance_at_dc():
    # 1 / (10 MOhm x (1 + 99)) = 1 nS
    admittance = eq.tail_admittance(0.0, 10e6, 100e-15, 99)
    print(f"Y(0) = {admittance:.6g} S")
    assert admittance.real == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert admittance.imag == pytest.approx(0, abs=1e-18)


def test_tail_admittance_at_high_frequency():
    # At 1 GHz the loop gain is down to about 1e-3, so Y = j 2 pi 1e9 x 100 fF = j 628.3 uS.
    frequency = 1e9
    loop = eq.loop_response(frequency, 100, 1e4)
    admittance = eq.tail_admittance(frequency, 10e6, 100e-15, loop)
    print(f"Y(1 GHz) = {admittance:.6g} S")
    assert admittance.imag == pytest.approx(6.2832e-4, rel=1e-3, abs=0)
    assert abs(admittance.real) < 1e-2 * admittance.imag


def test_source_capacitance():
    # 30 fF + 20 fF + 50 fF, and 5 fF of wiring on top
    bare = eq.source_capacitance(30e-15, 20e-15, 50e-15)
    wired = eq.source_capacitance(30e-15, 20e-15, 50e-15, 5e-15)
    print(f"Cs = {bare * 1e15:.6g} fF, {wired * 1e15:.6g} fF with wiring")
    assert bare == pytest.approx(100e-15, rel=1e-12, abs=0)
    assert wired == pytest.approx(105e-15, rel=1e-12, abs=0)

    # check no gate-source capacitance is taken
    names = list(inspect.signature(eq.source_capacitance).parameters)
    print(f"Cs parameters: {', '.join(names)}")
    assert not any("gs" in name for name in names)


def test_matched_cmrr():
    # |0.6 + 0.8j| nS = 1 nS, so 20 uS / (0.01 x 1 nS / 2) = 4e6, or 132.04 dB
    cmrr = eq.matched_cmrr_db(20e-6, 0.01, 0.6e-9 + 0.8e-9j)
    print(f"CMRR = {cmrr:.6g} dB")
    assert cmrr == pytest.approx(db(4e6), abs=1e-9)
    assert cmrr == pytest.approx(132.04, abs=0.01)


def test_pole():
    # 1 uS / (2 pi x 1 pF) = 159.155 kHz
    frequency = eq.pole(1e-6, 1e-12)
    print(f"pole = {frequency:.6g} Hz")
    assert frequency == pytest.approx(159154.94, rel=1e-6, abs=0)


# refusals

def test_parallel_refuses_non_positive():
    assert eq.parallel(100e6, 100e6) == pytest.approx(50e6, rel=1e-12, abs=0)
    for resistances in ((1e6, 0.0), (1e6, -1e6), (-1.0,)):
        with pytest.raises(ValueError):
            eq.parallel(*resistances)
        print(f"parallel{resistances} refused")


def test_crossover_refuses_low_gain():
    for t0 in (1.0, 0.5):
        with pytest.raises(ValueError):
            eq.crossover(t0, 1e4)
        print(f"crossover with t0 = {t0} refused")


def test_pole_refuses_zero_capacitance():
    with pytest.raises(ValueError):
        eq.pole(1e-6, 0.0)
    print("pole with no capacitance refused")


# sizing helpers

def test_worst():
    rising = {"a": {"x": 1}, "b": {"x": 2}}
    falling = {"a": {"x": 2}, "b": {"x": 1}}
    assert tail.worst(rising, "x") == ("a", 1)
    assert tail.worst(rising, "x", lowest=False) == ("b", 2)
    assert tail.worst(falling, "x") == ("b", 1)
    assert tail.worst(falling, "x", lowest=False) == ("a", 2)
    print("worst picks the least and the greatest in both orders")

    # check an empty set is refused
    with pytest.raises(ValueError):
        tail.worst({}, "x")


def test_corner_name():
    names = [tail.corner_name("tt", 27), tail.corner_name("ss", -40), tail.corner_name("ff", 85)]
    print(f"corner names: {', '.join(names)}")
    assert names == ["tt_27", "ss_m40", "ff_85"]


def test_mim_capacitance():
    # 2 fF/um2 x (6.9 + 0.15) x (6.9 + 0.15) um = 2e-15 x 49.7025 = 99.405 fF
    capacitance = tail.mim_capacitance(6.9, 6.9)
    print(f"MIM unit = {capacitance * 1e15:.6g} fF")
    assert capacitance == pytest.approx(99.405e-15, rel=1e-9, abs=0)


# tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tail.load_tables(root=tmp_path)
    print("empty table folder refused")


def test_garbled_table_fails(tmp_path):
    generator = np.random.default_rng(130)
    for process in tail.PROCESSES:
        (tmp_path / f"{process}.npz").write_bytes(generator.bytes(64))
    with pytest.raises((gmid.TableError, ValueError)) as error:
        tail.load_tables(root=tmp_path)
    print(f"garbled table refused: {error.value}")


# prediction at the typical corner


@pytest.mark.parametrize("amp_fingers", tail.load_config()["search"]["amp_fingers"])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_predict_typical(typical_table, record, polarity, amp_fingers):
    loop = assembled(polarity)
    pair = tail.pair_spec(record, loop["pair"]["record"])
    prediction = tail.predict(typical_table, 27, loop, pair, amp_fingers, mim_units=1)
    lowest = min(prediction["poles"].values())
    print(f"{polarity.upper()} loop at tt_27, k = 1/{amp_fingers}: A {prediction['a']:.4g}, "
          f"T {prediction['t0']:.4g}, Rof {prediction['rof']:.4g} Ohm, "
          f"dominant {prediction['dominant']:.4g} Hz, crossover {prediction['crossover']:.4g} Hz, "
          f"lowest other pole {lowest:.4g} Hz")

    # tail current and loop gain
    assert prediction["itail_ratio"] == pytest.approx(2, rel=1e-12, abs=0)
    assert prediction["k"] == pytest.approx(1 / amp_fingers, rel=1e-12, abs=0)
    # the P loop senses only the bottom mirror's part of its half's signal; the floating IB
    # device, at half the mirror's current, takes the rest
    share = 1.0
    if polarity == "p":
        mirror, _, _ = tail.pair_drain(typical_table, 27, loop)
        floating = device.bias(typical_table, loop["devices"]["float"], 27, loop["bias"]["ib"],
                               vds=0.3, vsb=mirror.vgs)
        share = mirror.gm / (mirror.gm + floating.gm + floating.gmb)
        print(f"P loop's sensed share {share:.3f}; 0.8 / (0.8 + 0.4 (1 + gmb/gm)) by hand is "
              f"{0.8 / (0.8 + 0.4 * (1 + floating.gmb / floating.gm)):.3f} at equal gm/ID")
        assert 0.55 < share < 0.70
    assert prediction["beta"] == pytest.approx(0.5 * share, rel=1e-12, abs=0)
    loop_gain = 0.5 * share * prediction["a"] / amp_fingers
    assert prediction["t0"] == pytest.approx(loop_gain, rel=1e-12, abs=0)
    assert prediction["rof"] == pytest.approx((1 + loop_gain) * prediction["ro"], rel=1e-12, abs=0)
    assert prediction["sign"] == -1

    # crossover between the dominant pole and the next
    assert prediction["dominant"] < prediction["crossover"] < lowest


# Gates as distances from the rail of Ms: the N pair at 0.9 V and the P pair at 0.5 V,
# with each switch off on the tail bench.
@pytest.mark.parametrize("polarity, gate", [("n", 0.9), ("p", 1.8 - 0.5)])
def test_tail_node_and_flatness_typical(typical_table, record, polarity, gate):
    loop = assembled(polarity)
    pair = tail.pair_spec(record, loop["pair"]["record"])
    prediction = tail.predict(typical_table, 27, loop, pair, 4, mim_units=1)

    # compare the tail node with tail_node() at the pair's drain
    node, half = tail.tail_node(typical_table, pair, 27, 0.4e-6, gate, prediction["v_dp"])
    print(f"{polarity.upper()} loop at tt_27: tail node {prediction['v_tail']:.4f} V from the rail "
          f"of Ms, tail_node() {node:.4f} V")
    assert prediction["v_tail"] == pytest.approx(node, abs=1e-12)

    # work out flatness as gm / (gm + gmb + gds) of a half over Rof Itail
    follower = half.gm / (half.gm + half.gmb + half.gds)
    flatness = follower / (prediction["rof"] * 0.8e-6)
    print(f"follower gain {follower:.4f}, flatness {prediction['flatness']:.4g} 1/V, "
          f"by hand {flatness:.4g} 1/V")
    assert tail.follower_gain(half) == pytest.approx(follower, rel=1e-12)
    assert prediction["flatness"] == pytest.approx(flatness, rel=1e-9)


# With both switch gates at 0.5 V and VCM at 0.9 V, the N pair's gate is 0.9 V from the rail
# of Ms against its switch's 0.5 V, and the P switch's gate is 1.3 V against its pair's 0.9 V.
@pytest.mark.parametrize("polarity, on, off", [("n", 0.9, 0.5), ("p", 1.8 - 0.5, 1.8 - 0.9)])
def test_loop_point_conducting_halves(typical_table, record, polarity, on, off):
    loop = assembled(polarity)
    pair = tail.pair_spec(record, loop["pair"]["record"])
    prediction = tail.predict(typical_table, 27, loop, pair, 4, mim_units=1, point="loop", vsw=0.5)
    v_tail = prediction["v_tail"]

    # look up one half at 0.4 uA, at the node and drain the prediction gives
    half = typical_table.lookup(pair["device"], 27, pair["l"], vds=prediction["v_dp"] - v_tail,
                                vsb=v_tail, id_w=0.4e-6 / (pair["fingers"] * typical_table.width))
    print(f"{polarity.upper()} loop on the tailloop bench: tail node {v_tail:.4f} V from the rail "
          f"of Ms; {on:g} V less a half's {half.vgs:.4f} V gives {on - half.vgs:.4f} V")
    assert v_tail == pytest.approx(on - half.vgs, abs=1e-6)
    assert abs(v_tail - (off - half.vgs)) > 0.3


def test_loop_point_needs_a_gate_node(typical_table, record):
    loop = assembled("n")
    pair = tail.pair_spec(record, loop["pair"]["record"])
    with pytest.raises(tail.SizingError, match=r"\[loop\] has no vsw"):
        tail.predict(typical_table, 27, loop, pair, 4, mim_units=1, point="loop")
    print("a loop point without a gate node refused")


# loop polarity

def with_types(loop, amp, pullup):
    devices = dict(loop["devices"], amp=dict(loop["devices"]["amp"], device=amp),
                   pullup=dict(loop["devices"]["pullup"], device=pullup))
    return dict(loop, devices=devices)


def test_rail_sign():
    assert tail.rail_sign("nfet_01v8") == 1
    assert tail.rail_sign("pfet_01v8") == -1
    with pytest.raises(tail.SizingError, match="nokit_nfet") as error:
        tail.rail_sign("nokit_nfet")
    print(f"unknown device refused: {error.value}")


def test_assembled_loops_are_negative():
    for polarity in ("n", "p"):
        sign = tail.loop_sign(assembled(polarity)["devices"])
        print(f"{polarity.upper()} loop as assembled: loop sign {sign:+d}")
        assert sign == -1


def test_loops_in_the_other_sense_are_positive():
    # swap the amplifier and k Iref types of each loop for the other loop's
    for polarity, amp, pullup in (("p", "nfet_01v8", "pfet_01v8"), ("n", "pfet_01v8", "nfet_01v8")):
        sign = tail.loop_sign(with_types(assembled(polarity), amp, pullup)["devices"])
        print(f"{polarity.upper()} loop with a {amp} amplifier: loop sign {sign:+d}")
        assert sign == 1


def test_size_refuses_positive_loop(record):
    loop = with_types(assembled("p"), "nfet_01v8", "pfet_01v8")
    with pytest.raises(tail.SizingError, match="positive feedback") as error:
        tail.size(loop, record, {}, {})
    print(f"positive P loop refused: {error.value}")


# loop assembly

def distinct_fold():
    """The fold's sizing file with every cascode told apart by its finger count."""
    config = copy.deepcopy(fold.load_config())
    for fingers, side in enumerate(("top_cascode", "bottom_cascode", "nsink_cascode",
                                    "psink_cascode"), start=1):
        config["devices"][side]["fingers"] = fingers
    return config


@pytest.mark.parametrize("polarity, fold_gate, sink_gate, mirror, cascode, sink", [
    ("n", "vcasp", "vcasn", "top", "top_cascode", "nsink"),
    ("p", "vcasn", "vcasp", "bottom", "bottom_cascode", "psink"),
])
def test_assemble(polarity, fold_gate, sink_gate, mirror, cascode, sink):
    config = distinct_fold()
    shared = config["bias"]
    assert shared["vcasp"] != shared["vcasn"]
    loop = tail.assemble(tail.load_config(polarity), config, FOLD_CHOICE)
    b = loop["bias"]
    d = loop["devices"]
    print(f"{polarity.upper()} loop: fold cascode gate {b['vcas_fold']} V, sink cascode gate "
          f"{b['vcas_sink']} V; mirror {d['mirror']}, cascode {d['cascode']}, sink {d['sink']}, "
          f"sink cascode {d['sink_cascode']}")

    # check the shared bias, with the cascode gates of this loop's side
    assert (b["vdd"], b["ib"]) == (shared["vdd"], shared["ib"])
    assert b["vcas_fold"] == shared[fold_gate]
    assert b["vcas_sink"] == shared[sink_gate]

    # check the sensed devices come from this loop's side of the fold
    assert d["mirror"] == FOLD_CHOICE[mirror]
    assert d["cascode"] == config["devices"][cascode]
    assert d["sink"] == FOLD_CHOICE[sink]
    assert d["sink_cascode"] == config["devices"][f"{sink}_cascode"]
    assert d["ms"] == tail.load_config(polarity)["devices"]["ms"]


def test_assemble_refuses_wrong_iref():
    config = tail.load_config("n")
    config["bias"] = dict(config["bias"], iref=0.5e-6)
    with pytest.raises(tail.SizingError, match="half current") as error:
        tail.assemble(config, fold.load_config(), FOLD_CHOICE)
    print(f"Iref of 0.5 uA refused: {error.value}")


def test_assemble_refuses_device_without_length():
    # drop L from the fold's top mirror in the N loop, then from the P loop's k Iref device
    choice = dict(FOLD_CHOICE, top={"device": "pfet_01v8", "fingers": 10})
    with pytest.raises(tail.SizingError, match="device mirror has no l") as error:
        tail.assemble(tail.load_config("n"), fold.load_config(), choice)
    print(f"mirror without L refused: {error.value}")

    config = tail.load_config("p")
    config["devices"] = dict(config["devices"], pullup={"device": "nfet_01v8"})
    with pytest.raises(tail.SizingError, match="device pullup has no l") as error:
        tail.assemble(config, fold.load_config(), FOLD_CHOICE)
    print(f"k Iref device without L refused: {error.value}")


# loop sizing files

def test_missing_loop_file(tmp_path):
    path = tmp_path / "tail_n.toml"
    with pytest.raises(tail.SizingError, match=re.escape(str(path)) + " is missing") as error:
        tail.load_config("n", path)
    print(f"missing file refused: {error.value}")


def test_garbled_loop_file(tmp_path):
    path = tmp_path / "tail_n.toml"
    path.write_bytes(b'polarity = "n"\n[bias\nvdd = 1.8\n')
    with pytest.raises(tail.SizingError, match=re.escape(str(path)) + " cannot be read") as error:
        tail.load_config("n", path)
    print(f"broken table header refused: {error.value}")


def test_binary_loop_file(tmp_path):
    path = tmp_path / "tail_n.toml"
    path.write_bytes(np.random.default_rng(130).bytes(64))
    with pytest.raises(tail.SizingError, match=re.escape(str(path))) as error:
        tail.load_config("n", path)
    print(f"binary file refused: {error.value}")


def test_loop_file_without_search(tmp_path):
    path = tmp_path / "tail_p.toml"
    text = (ROOT / "sizing" / "tail_p.toml").read_text()
    path.write_text(text[:text.index("[search]")])
    with pytest.raises(tail.SizingError, match=re.escape(str(path)) + " has no search") as error:
        tail.load_config("p", path)
    print(f"file without [search] refused: {error.value}")


def test_loop_file_of_the_other_polarity():
    path = ROOT / "sizing" / "tail_n.toml"
    with pytest.raises(tail.SizingError, match=re.escape(str(path)) + " sizes the 'n' loop") as error:
        tail.load_config("p", path)
    print(f"N file read as the P loop refused: {error.value}")


def test_crossover_margin_goes_negative_past_180_degrees():
    # the loop crosses near 1.6 MHz, where three poles at 1 MHz lag 3 x 57 deg and
    # the dominant pole 90 deg: 262 deg in all, past 180, so the margin is about -82 deg
    frequency, margin = eq.crossover(1000, 1e4, [1e6, 1e6, 1e6])
    print(f"crossover {frequency:.3g} Hz, margin {margin:.1f} deg")
    assert margin < 0
