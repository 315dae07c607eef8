"""Bias cell and floating-IB replica, every current a ratio of IBIAS."""

import math
from pathlib import Path

from haytail.design import tail

ROOT = Path(__file__).resolve().parents[3]

# ports of ht_bias copied from each reference: N units draw out of a pin, P units push into it
OUTPUTS = {"n": ("IREFN", "PBIAS", "VCASP"), "p": ("IREFP", "VSW", "IFLOAT", "VCASN")}


def load_config(path=ROOT / "sizing" / "bias.toml"):
    return tail.load_toml(path, ("reference", "devices", "outputs", "cascode"))


def unit_count(current, unit, what):
    """Fingers of one unit current that make `current`; only whole fingers are drawn."""
    if current <= 0 or unit <= 0:
        raise tail.SizingError(f"{what}: currents must be positive")
    count = current / unit
    if not math.isclose(count, round(count), rel_tol=1e-9) or round(count) < 1:
        raise tail.SizingError(f"{what}: {current:g} A is not a whole number of {unit:g} A fingers")
    return round(count)


def size(config, fold_config, fold_result):
    """Fingers of every reference, copy and replica of the bias cell and the fold's replica.

    The loops' IB sinks copy the two reference diodes, so each must run at the unit
    density of its type and length.
    """
    unit = config["reference"]["unit_current"]
    devices = config["devices"]
    ib = fold_config["bias"]["ib"]
    for side, kind in (("nsink", "n_unit"), ("psink", "p_unit")):
        sink, reference = fold_result[side], devices[kind]
        if (sink["device"], sink["l"]) != (reference["device"], reference["l"]):
            raise tail.SizingError(f"the {side} ({sink['device']} L {sink['l']:g}) is not the "
                                   f"bias cell's {kind} ({reference['device']} L {reference['l']:g})")
        if sink["fingers"] != unit_count(ib, unit, side):
            raise tail.SizingError(f"the {side} has {sink['fingers']} fingers, but IB of {ib:g} A "
                                   f"takes {unit_count(ib, unit, side)} at the unit density")
    outputs = config["outputs"]

    # take exactly the ports of each side, since the template draws any other pin on an inner net
    for side, pins in OUTPUTS.items():
        named = list(outputs.get(side, {}))
        if sorted(named) != sorted(pins):
            raise tail.SizingError(f"[outputs.{side}] names {', '.join(named)}, but ht_bias copies "
                                   f"the {side.upper()} reference into {', '.join(pins)}")
    cell = {
        "n_unit": devices["n_unit"], "p_unit": devices["p_unit"],
        "n_reference": unit_count(config["reference"]["ibias"], unit, "IBIAS"),
        "p_reference": unit_count(outputs["n"]["PBIAS"], unit, "PBIAS"),
        "n_outputs": {pin: unit_count(current, unit, pin) for pin, current in outputs["n"].items()},
        "p_outputs": {pin: unit_count(current, unit, pin) for pin, current in outputs["p"].items()},
        "cascode": config["cascode"],
    }
    return cell, float_replica(fold_config, fold_result, outputs["p"]["IFLOAT"])


def float_replica(fold_config, fold_result, current):
    """Fingers of the floating-IB replica: each diode at the density of the device it copies."""
    b = fold_config["bias"]
    bottom = fold_result["bottom"]
    floating = fold_config["devices"]["float"]
    if fold_config["float"]["replica_current"] != current:
        raise tail.SizingError(f"the bias cell pushes {current:g} A into IFLOAT, but the fold's "
                               f"replica is sized for {fold_config['float']['replica_current']:g} A")
    return {
        "bottom": unit_count(current, (b["i_half"] + b["ib"]) / bottom["fingers"],
                             "bottom-mirror replica"),
        "float": unit_count(current, b["ib"] / floating["fingers"], "floating-device replica"),
    }


def currents(config, fold_config, loops):
    """Supply current item by item at the nominal ratios, in A."""
    b = fold_config["bias"]
    outputs = config["outputs"]
    items = {"IBIAS": config["reference"]["ibias"]}
    for name, loop in loops.items():
        iref = loop["bias"]["iref"]
        items[f"{name} tail"] = 2 * iref
        items[f"{name} feedback copy"] = iref + b["ib"]
        items[f"{name} Iref branch"] = iref
        items[f"{name} k Iref"] = iref / loop["amp_fingers"]
    items["floating IB"] = b["ib"]
    items["output branch IB"] = b["ib"]
    for pin, current in list(outputs["n"].items()) + list(outputs["p"].items()):
        if pin not in ("IREFN", "IREFP"):
            items[f"bias {pin}"] = current
    return items
