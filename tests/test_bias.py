"""Bias cell and floating-IB replica tests."""

import copy
import json
import re

import pytest

from haytail.design import bias, fold, tail
from haytail.netlist import ROOT

DESIGN = ROOT / "build" / "design.json"
UNIT = 0.1e-6

# the fold's choice: both sinks at the bias cell's unit, 4 fingers of L 4 for IB = 0.4 uA
FOLD_CHOICE = {
    "top": {"device": "pfet_01v8", "l": 0.5, "fingers": 10},
    "bottom": {"device": "nfet_01v8", "l": 1.0, "fingers": 4},
    "nsink": {"device": "nfet_01v8", "l": 4.0, "fingers": 4},
    "psink": {"device": "pfet_01v8", "l": 4.0, "fingers": 4},
}


@pytest.fixture(scope="module")
def configs():
    return bias.load_config(), fold.load_config()


@pytest.fixture(scope="module")
def design():
    if not DESIGN.is_file():
        pytest.fail(f"no sizing record at {DESIGN}; `make size` writes it")
    return json.loads(DESIGN.read_text())


# whole fingers

@pytest.mark.parametrize("current, count", [(0.1e-6, 1), (0.3e-6, 3), (0.4e-6, 4), (1.6e-6, 16)])
def test_unit_count_whole_fingers(current, count):
    found = bias.unit_count(current, UNIT, "test")
    print(f"{current * 1e6:g} uA in {UNIT * 1e6:g} uA fingers: {found}")
    assert found == count


@pytest.mark.parametrize("current", [0.4e-6 * (1 + 1e-6), 0.4e-6 * (1 - 1e-6), 0.05e-6, 0.25e-6])
def test_unit_count_refuses_part_fingers(current):
    with pytest.raises(tail.SizingError, match="not a whole number") as error:
        bias.unit_count(current, UNIT, "test")
    print(f"{current!r} A refused: {error.value}")


@pytest.mark.parametrize("current, unit", [(0.0, UNIT), (-0.4e-6, UNIT), (0.4e-6, 0.0),
                                           (0.4e-6, -UNIT)])
def test_unit_count_refuses_zero_and_negative(current, unit):
    with pytest.raises(tail.SizingError, match="must be positive") as error:
        bias.unit_count(current, unit, "test")
    print(f"{current:g} A in {unit:g} A fingers refused: {error.value}")


# cell sizing

def test_size_by_hand(configs):
    bias_config, fold_config = configs
    cell, replica = bias.size(bias_config, fold_config, FOLD_CHOICE)
    print(f"references N {cell['n_reference']}, P {cell['p_reference']}; N outputs "
          f"{cell['n_outputs']}, P outputs {cell['p_outputs']}; fold replica {replica}")

    # count each branch in 0.1 uA units: IBIAS 0.2, PBIAS 0.1, Irefs 0.4, IFLOAT 0.2
    assert (cell["n_reference"], cell["p_reference"]) == (2, 1)
    assert cell["n_outputs"] == {"IREFN": 4, "PBIAS": 1, "VCASP": 1}
    assert cell["p_outputs"] == {"IREFP": 4, "VSW": 1, "IFLOAT": 2, "VCASN": 1}
    assert cell["n_unit"] == {"device": "nfet_01v8", "l": 4.0}
    assert cell["p_unit"] == {"device": "pfet_01v8", "l": 4.0}


def test_committed_design_is_sized(configs, design):
    bias_config, fold_config = configs
    cell, replica = bias.size(bias_config, fold_config, design["ht_fold"]["devices"])
    print(f"{DESIGN}: ht_bias cell and fold replica {replica} sized again from the sizing files")
    assert json.loads(json.dumps(cell)) == design["ht_bias"]["cell"]
    assert replica == design["ht_fold"]["replica"]


@pytest.mark.parametrize("side, change", [
    ("nsink", {"device": "pfet_01v8"}),
    ("nsink", {"l": 2.0}),
    ("psink", {"device": "nfet_01v8"}),
    ("psink", {"l": 8.0}),
])
def test_size_refuses_a_sink_that_is_not_the_unit(configs, side, change):
    bias_config, fold_config = configs
    choice = dict(FOLD_CHOICE, **{side: dict(FOLD_CHOICE[side], **change)})
    with pytest.raises(tail.SizingError, match=f"the {side} .* is not the bias cell's") as error:
        bias.size(bias_config, fold_config, choice)
    print(f"{side} {choice[side]} refused: {error.value}")


@pytest.mark.parametrize("side", ["nsink", "psink"])
@pytest.mark.parametrize("fingers", [3, 5])
def test_size_refuses_a_sink_off_the_unit_density(configs, side, fingers):
    bias_config, fold_config = configs
    choice = dict(FOLD_CHOICE, **{side: dict(FOLD_CHOICE[side], fingers=fingers)})
    with pytest.raises(tail.SizingError, match=f"the {side} has {fingers} fingers") as error:
        bias.size(bias_config, fold_config, choice)
    print(f"{side} of {fingers} fingers refused: {error.value}")


@pytest.mark.parametrize("current", [0.15e-6, 0.1e-6 * (1 + 1e-6)])
def test_size_refuses_pbias_of_part_units(configs, current):
    bias_config, fold_config = configs
    changed = copy.deepcopy(bias_config)
    changed["outputs"]["n"]["PBIAS"] = current
    with pytest.raises(tail.SizingError, match="PBIAS: .* not a whole number") as error:
        bias.size(changed, fold_config, FOLD_CHOICE)
    print(f"PBIAS of {current!r} A refused: {error.value}")


@pytest.mark.parametrize("change", ["misspelt", "left out", "on the N side"])
def test_size_refuses_outputs_other_than_the_ports(configs, change):
    bias_config, fold_config = configs
    changed = copy.deepcopy(bias_config)
    outputs = changed["outputs"]
    if change == "misspelt":
        outputs["p"]["IFLAOT"] = outputs["p"].pop("IFLOAT")
    elif change == "left out":
        del outputs["p"]["VSW"]
    else:
        outputs["n"]["VCASN"] = outputs["p"].pop("VCASN")
    with pytest.raises(tail.SizingError, match=r"\[outputs\.[np]\] names") as error:
        bias.size(changed, fold_config, FOLD_CHOICE)
    print(f"output {change} refused: {error.value}")


# floating-IB replica

@pytest.mark.parametrize("current", [0.1e-6, 0.3e-6])
def test_replica_current_must_be_the_folds(configs, current):
    bias_config, fold_config = configs
    changed = copy.deepcopy(bias_config)
    changed["outputs"]["p"]["IFLOAT"] = current
    with pytest.raises(tail.SizingError, match=re.escape(f"pushes {current:g} A into IFLOAT")) \
            as error:
        bias.size(changed, fold_config, FOLD_CHOICE)
    print(f"IFLOAT of {current * 1e6:g} uA against the fold's 0.2 uA refused: {error.value}")


@pytest.mark.parametrize("bottom_fingers, float_fingers, expected", [
    (4, 2, {"bottom": 1, "float": 1}),
    (8, 4, {"bottom": 2, "float": 2}),
    (2, 4, {"bottom": 0.5, "float": 2}),
    (3, 2, {"bottom": 0.75, "float": 1}),
    (4, 3, {"bottom": 1, "float": 1.5}),
])
def test_replica_fingers_by_hand(configs, bottom_fingers, float_fingers, expected):
    _, fold_config = configs
    changed = copy.deepcopy(fold_config)
    changed["devices"]["float"]["fingers"] = float_fingers
    choice = dict(FOLD_CHOICE, bottom=dict(FOLD_CHOICE["bottom"], fingers=bottom_fingers))

    # divide Itail/2 + IB over the bottom fingers, and IB over the floating device's
    b = changed["bias"]
    current = changed["float"]["replica_current"]
    by_hand = {"bottom": current / ((b["i_half"] + b["ib"]) / bottom_fingers),
               "float": current / (b["ib"] / float_fingers)}
    print(f"bottom of {bottom_fingers}, floating device of {float_fingers} fingers: "
          f"replica by hand {by_hand}")
    assert by_hand == pytest.approx(expected, rel=1e-12)
    if all(float(count).is_integer() for count in expected.values()):
        assert bias.float_replica(changed, choice, current) == expected
    else:
        with pytest.raises(tail.SizingError, match="replica: .* not a whole number") as error:
            bias.float_replica(changed, choice, current)
        print(f"refused: {error.value}")


# supply current

@pytest.mark.parametrize("n_fingers, p_fingers, supply", [(4, 4, 5.8), (4, 2, 5.9), (2, 4, 5.9)])
def test_currents_by_hand(configs, n_fingers, p_fingers, supply):
    bias_config, fold_config = configs
    loops = {"N": dict(tail.load_config("n"), amp_fingers=n_fingers),
             "P": dict(tail.load_config("p"), amp_fingers=p_fingers)}
    items = bias.currents(bias_config, fold_config, loops)
    total = sum(items.values())
    print(f"k = 1/{n_fingers} (N), 1/{p_fingers} (P): "
          + ", ".join(f"{name} {current * 1e6:.3f}" for name, current in items.items())
          + f"; total {total * 1e6:.3f} uA")

    # list IBIAS, each loop's branches, the fold's two IBs and the bias branches in uA
    expected = {"IBIAS": 0.2,
                "N tail": 0.8, "N feedback copy": 0.8, "N Iref branch": 0.4,
                "N k Iref": 0.4 / n_fingers,
                "P tail": 0.8, "P feedback copy": 0.8, "P Iref branch": 0.4,
                "P k Iref": 0.4 / p_fingers,
                "floating IB": 0.4, "output branch IB": 0.4,
                "bias PBIAS": 0.1, "bias VCASP": 0.1, "bias VSW": 0.1, "bias IFLOAT": 0.2,
                "bias VCASN": 0.1}
    assert {name: current * 1e6 for name, current in items.items()} == pytest.approx(expected)
    assert total == pytest.approx(supply * 1e-6, rel=1e-12)


# sizing file

def test_missing_bias_file(tmp_path):
    path = tmp_path / "bias.toml"
    with pytest.raises(tail.SizingError, match=re.escape(str(path)) + " is missing") as error:
        bias.load_config(path)
    print(f"missing file refused: {error.value}")


def test_garbled_bias_file(tmp_path):
    path = tmp_path / "bias.toml"
    path.write_text("[reference\nibias = 0.2e-6\n")
    with pytest.raises(tail.SizingError, match=re.escape(str(path)) + " cannot be read") as error:
        bias.load_config(path)
    print(f"broken table header refused: {error.value}")


def test_bias_file_without_outputs(tmp_path):
    path = tmp_path / "bias.toml"
    text = (ROOT / "sizing" / "bias.toml").read_text()
    path.write_text(text[:text.index("# current of each output")] + text[text.index("# Cascode"):])
    with pytest.raises(tail.SizingError, match=re.escape(str(path)) + " has no outputs") as error:
        bias.load_config(path)
    print(f"file without [outputs] refused: {error.value}")
