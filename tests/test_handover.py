"""Handover sizing tests."""

import math

import numpy as np
import pytest

from haytail import gmid
from haytail.design import handover, tail

# exact weak-inversion devices: Id = I0 exp(VGS / slope) a finger, nothing else moves it
I0 = 1e-15
SLOPES = {"nfet_01v8": 0.04, "pfet_01v8": 0.05}
VDD = 1.8
HALF = 1e-9
N_PAIR = {"device": "nfet_01v8", "l": 1.0, "fingers": 1}
P_PAIR = {"device": "pfet_01v8", "l": 1.0, "fingers": 1}


def exponential_table(folder, top_vsb):
    """A table of two exponential devices over VDS 0.05 to 1.8 V and VSB 0 to top_vsb."""
    vgs = np.linspace(0.0, 1.8, 73)
    arrays = {"corner": np.array("tt"), "width": np.array(5.0), "temps": np.array([27.0]),
              "lengths": np.array([1.0]), "vsb": np.array([0.0, top_vsb]),
              "vds": np.array([0.05, 1.8]), "vgs": vgs}
    shape = (1, 1, 2, 2, vgs.size)
    for device, slope in SLOPES.items():
        current = I0 * np.exp(vgs / slope)
        for name in gmid.QUANTITIES:
            arrays[f"{device}/{name}"] = np.ones(shape) * 1e-15
        arrays[f"{device}/id"] = np.broadcast_to(current, shape).copy()
        arrays[f"{device}/gm"] = np.broadcast_to(current / slope, shape).copy()
    path = folder / "tt.npz"
    np.savez(path, **arrays)
    return gmid.load_file(path)


@pytest.fixture(scope="module")
def exponential(tmp_path_factory):
    return exponential_table(tmp_path_factory.mktemp("handover"), 0.9)


def views():
    return {"n": {"near": lambda v: v, "drain": 1.0, "pair": N_PAIR, "current": HALF},
            "p": {"near": lambda v: VDD - v, "drain": 1.0, "pair": P_PAIR, "current": HALF}}


def fraction(gate, switch_gate, slope):
    """A pair half's part of its side's current, with its switch half on the same source."""
    return 1 / (1 + math.exp((switch_gate - gate) / slope))


# weak-inversion split, by hand

def test_split_by_hand(exponential):
    # pair gate 0.6 V, switch gate 0.5 V: the pair carries 1 / (1 + e^-2.5) = 0.924142
    node, half, supply = handover.split(exponential, N_PAIR, 27, HALF, 0.6, 0.5, 1.0)
    expected = fraction(0.6, 0.5, 0.04) * HALF
    print(f"node {node:.4f} V, pair half {half.id:.4e} A against {expected:.4e} A by hand")
    assert supply == 1.0
    assert half.id == pytest.approx(expected, rel=1e-4)
    assert half.gm == pytest.approx(expected / 0.04, rel=1e-4)

    # the source node sits where both halves add up: I0 (e^(0.6-x)/s + e^(0.5-x)/s) = HALF
    by_hand = 0.04 * math.log(I0 * (math.exp(0.6 / 0.04) + math.exp(0.5 / 0.04)) / HALF)
    assert node == pytest.approx(by_hand, abs=1e-5)


def test_split_starved(exponential):
    # both gates at 0.3 V carry 2 I0 e^7.5 = 3.6 pA at most with the source on the rail
    node, _, supply = handover.split(exponential, N_PAIR, 27, HALF, 0.3, 0.3, 1.0)
    by_hand = 2 * I0 * math.exp(0.3 / 0.04) / HALF
    print(f"starved: node {node} V, supply {supply:.4g} against {by_hand:.4g} by hand")
    assert node == 0.0
    assert supply == pytest.approx(by_hand, rel=1e-4)


def test_share_and_slope_by_hand(exponential):
    # VCM 0.6 V, gate node 0.5 V: the N pair carries f_n = 0.924142 of its side with slope
    # 40 mV, the P pair f_p = 1 / (1 + e^2) = 0.119203 of its side with slope 50 mV
    f_n, f_p = fraction(0.6, 0.5, 0.04), fraction(1.2, 1.3, 0.05)
    g_n, g_p = f_n / 0.04, f_p / 0.05
    share = g_p / (g_n + g_p)
    dg_n = f_n * (1 - f_n) / 0.04 ** 2
    dg_p = -f_p * (1 - f_p) / 0.05 ** 2
    slope = (dg_n * g_p - g_n * dg_p) / (g_n + g_p) ** 2
    print(f"by hand: share {share:.5f}, df/dVCM {slope:.4f} 1/V")

    f, gm = handover.n_share(exponential, 27, views(), 0.6, 0.5)
    f_low, _ = handover.n_share(exponential, 27, views(), 0.59, 0.5)
    f_high, _ = handover.n_share(exponential, 27, views(), 0.61, 0.5)
    measured_slope = (f_high - f_low) / 0.02
    print(f"computed: N part {f:.5f}, Gm {gm:.4e} S, df/dVCM {measured_slope:.4f} 1/V")

    # the N pair's part, not the P pair's, and the sum of both gm
    assert f == pytest.approx(1 - share, rel=1e-4)
    assert handover.fading_share(f) == pytest.approx(share, rel=1e-3)
    assert gm == pytest.approx((g_n + g_p) * HALF, rel=1e-4)
    assert measured_slope == pytest.approx(slope, rel=0.01)


def test_node_past_the_tables_vsb_fails(tmp_path):
    # the P side at VCM 0.6 V needs its source 0.616 V from VDD, past a table swept to 0.6 V
    short = exponential_table(tmp_path, 0.6)
    with pytest.raises(tail.SizingError, match="VSB range of 0.6 V") as error:
        handover.split(short, P_PAIR, 27, HALF, 1.2, 1.3, 1.0)
    print(f"refused: {error.value}")


def test_exit_and_replica_margin_by_hand(exponential):
    # exit: VGS = 40 mV ln(HALF / I0); replica of 1 finger at 8 HALF is denser by 8, so it
    # sits 40 mV ln 8 = 83.2 mV above the exit
    exit_gate = handover.exit_point(exponential, N_PAIR, 27, HALF, 1.0)
    gate = handover.replica_gate(exponential, N_PAIR, 27, 8 * HALF, 1)
    print(f"exit {exit_gate:.5f} V, replica gate {gate:.5f} V")
    assert exit_gate == pytest.approx(0.04 * math.log(HALF / I0), abs=1e-5)
    assert gate - exit_gate == pytest.approx(0.04 * math.log(8), abs=1e-5)


# width and replica picks

def fake_study(monkeypatch, shares):
    """Each width's worst share as given, and one replica finger for each."""
    monkeypatch.setattr(handover, "pick_replica", lambda tables, loops, pairs, config:
                        (pairs["n"]["fingers"] // 8, []))
    monkeypatch.setattr(handover, "worst_share", lambda tables, loops, pairs, config, replica:
                        ("fs_m40", shares[pairs["n"]["fingers"]]))
    monkeypatch.setattr(handover, "corners", lambda tables, loops, pairs, config, replica: {})
    monkeypatch.setattr(handover, "gates", lambda tables, pairs, config, replica:
                        {"replica": replica, "fingers": pairs["n"]["fingers"]})


def record(drawn):
    pair = {"device": "nfet_01v8", "l": 1.0, "fingers": drawn}
    return {"ht_pair_n": pair, "ht_pair_p": dict(pair, device="pfet_01v8", fingers=40)}


def config(widths):
    return {"handover": {"max_share": 0.05}, "search": {"pair_fingers": widths}}


@pytest.mark.parametrize("widths", [[16, 32, 64, 96], [96, 64, 32, 16]])
def test_narrowest_width_that_meets_is_taken(monkeypatch, widths):
    fake_study(monkeypatch, {16: 0.13, 32: 0.049, 64: 0.04, 96: 0.03})
    asked = []
    result = handover.size({}, {}, record(16), config(widths),
                           lambda fingers, gates: asked.append((fingers, gates)) or True)
    print(f"widths {widths}: took {result['pair_fingers']}, loop rule asked about {asked}")
    assert result["pair_fingers"] == 32 and result["met"]

    # the loop rule sees that width with that width's own replica
    assert asked == [(32, {"replica": 4, "fingers": 32})]


@pytest.mark.parametrize("widths", [[16, 32, 64, 96], [96, 64, 32, 16]])
def test_refused_width_keeps_the_drawn_one(monkeypatch, widths):
    fake_study(monkeypatch, {16: 0.13, 32: 0.08, 64: 0.051, 96: 0.044})
    result = handover.size({}, {}, record(16), config(widths), lambda fingers, gates: False)
    print(f"widths {widths}: kept {result['pair_fingers']}, met {result['met']}")
    assert result["pair_fingers"] == 16 and not result["met"]
    assert result["study"][96]["loop"] is False
    assert result["study"][64]["loop"] is None


def test_limit_is_inclusive(monkeypatch):
    # a share exactly at the limit meets it, one just past it does not
    fake_study(monkeypatch, {16: 0.0501, 32: 0.05})
    result = handover.size({}, {}, record(16), config([16, 32]), lambda fingers, gates: True)
    assert result["pair_fingers"] == 32


def test_drawn_width_joins_the_study(monkeypatch):
    fake_study(monkeypatch, {24: 0.06, 32: 0.07})
    result = handover.size({}, {}, record(24), config([32]), lambda fingers, gates: True)
    print(f"study covers {sorted(result['study'])}")
    assert sorted(result["study"]) == [24, 32] and result["pair_fingers"] == 24


def test_replica_pick_in_both_orders(monkeypatch):
    # margins grow as the replica gets denser (fewer fingers); the least above 10 mV wins
    margins = {1: 0.05, 2: 0.03, 3: 0.012, 4: 0.004, 6: -0.01}

    def fake_gate(table, temp, view, config, fingers):
        return {"margin": margins[fingers] + (0.001 if temp > 0 else 0.0), "p_room": 0.3}

    monkeypatch.setattr(handover, "gate_and_exits", fake_gate)
    monkeypatch.setattr(handover, "sides", lambda table, temp, loops, pairs: {})
    tables = {process: None for process in tail.PROCESSES}
    for order in ([1, 2, 3, 4, 6], [6, 4, 3, 2, 1]):
        settings = {"handover": {"min_margin": 0.01, "min_p_room": 0.15},
                    "search": {"replica_fingers": order}}
        fingers, tried = handover.pick_replica(tables, {}, {}, settings)
        print(f"order {order}: picked {fingers}, tried {[entry[0] for entry in tried]}")
        assert fingers == 3
        assert tried[-1][2].endswith("m40")


@pytest.mark.parametrize("margin, room", [(0.0099, 0.3), (0.02, 0.1499)])
def test_no_replica_holds_the_margins(monkeypatch, margin, room):
    # just past either limit: too close to the N exit, or too close to the P exit
    monkeypatch.setattr(handover, "gate_and_exits", lambda table, temp, view, config, fingers:
                        {"margin": margin, "p_room": room})
    monkeypatch.setattr(handover, "sides", lambda table, temp, loops, pairs: {})
    tables = {process: None for process in tail.PROCESSES}
    settings = {"handover": {"min_margin": 0.01, "min_p_room": 0.15},
                "search": {"replica_fingers": [1, 2]}}
    with pytest.raises(tail.SizingError, match="10 mV above the N exit and 150 mV below") as error:
        handover.pick_replica(tables, {}, {}, settings)
    print(f"refused: {error.value}")


# sizing file

def test_committed_sizing_file_loads():
    settings = handover.load_config()
    print(f"handover settings: {settings['handover']}")
    assert settings["handover"]["max_share"] == 0.05


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(tail.SizingError, match="is missing"):
        handover.load_config(tmp_path / "handover.toml")


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "handover.toml"
    path.write_text("[replica\nirep = 1e-7\n")
    with pytest.raises(tail.SizingError, match="cannot be read"):
        handover.load_config(path)


def test_sizing_file_without_a_key_fails(tmp_path):
    text = (handover.ROOT / "sizing" / "handover.toml").read_text()
    path = tmp_path / "handover.toml"
    path.write_text(text.replace("min_margin", "least_margin"))
    with pytest.raises(tail.SizingError, match="no min_margin in \\[handover\\]"):
        handover.load_config(path)
