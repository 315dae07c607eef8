"""Summing-stage mirrors sized for matching and headroom."""

import itertools
import math
import tomllib
from pathlib import Path

from haytail.design import device, tail

ROOT = Path(__file__).resolve().parents[3]
TYPICAL = ("tt", 27)


def load_config(path=ROOT / "sizing" / "fold.toml"):
    return tail.load_toml(path, ("bias", "devices", "match", "search"))


def mirror_point(table, temp, config, spec, side):
    """One mirror device of `spec` at Itail/2 + IB, at the drain its cascode gives it.

    side is "top" (pfet, gate node VDD - VSG) or "bottom" (nfet, gate node VGS).
    Voltages are taken from the mirror's own rail.
    """
    b = config["bias"]
    gate = b["vdd"] - b["vcasp"] if side == "top" else b["vcasn"]
    point, _, drain = device.sensed_mirror(table, temp, spec, config["devices"][f"{side}_cascode"],
                                           b["i_half"] + b["ib"], b["ib"], gate)
    return point, {"drain": drain, "cascode_vds": point.vgs - drain}


def headroom(tables, config, top, bottom):
    """VDD - VSG(top diode) - VGS(bottom diode) at every corner, both at Itail/2 + IB."""
    vdd = config["bias"]["vdd"]
    result = {}
    for name, process, temp in tail.CORNERS:
        top_point, top_nodes = mirror_point(tables[process], temp, config, top, "top")
        bottom_point, bottom_nodes = mirror_point(tables[process], temp, config, bottom, "bottom")
        result[name] = {
            "headroom": vdd - top_point.vgs - bottom_point.vgs,
            "vsg_top": top_point.vgs, "vgs_bottom": bottom_point.vgs,
            "top_cascode_vds": top_nodes["cascode_vds"],
            "bottom_cascode_vds": bottom_nodes["cascode_vds"],
        }
    return result


def candidates(search):
    """Device specs of one search entry."""
    return [{"device": search["device"], "l": length, "fingers": fingers}
            for length, fingers in itertools.product(search["lengths"], search["fingers"])]


def gate_pole(point):
    """Pole of a mirror's gate node: the diode's gm against the diode, output and copy gates."""
    return point.gm / (2 * math.pi * 3 * point.cgg)


def matched(config, search, sigma, operating_point):
    """Candidates whose 1:1 pair keeps the sigma limit at tt 27 C, each with its sigma."""
    limit = config["match"]["max_sigma"]
    kept = []
    for spec in candidates(search):
        value = sigma(spec, operating_point(spec))
        if value <= limit:
            kept.append((spec, value))
    if not kept:
        raise ValueError(f"no {search['device']} candidate keeps sigma(dI/I) within {limit:g}")
    return kept


def size(config, tables, sigma):
    """Top and bottom mirror devices and both IB sinks.

    sigma(spec, point) gives sigma(dI/I) of a 1:1 pair of `spec` at `point`. Of the
    mirror candidates that keep the sigma limit, the top and bottom pair that keeps the
    headroom at every corner with the highest gate pole (the lower of the two, at the
    worst corner) is taken. Each IB sink is the least gate area that keeps the limit.
    """
    b = config["bias"]
    match = config["match"]
    process, temp = TYPICAL

    # matching first, at the typical corner
    kept = {side: matched(config, config["search"][side], sigma,
                          lambda spec, side=side: mirror_point(tables[process], temp, config,
                                                               spec, side)[0])
            for side in ("top", "bottom")}
    sinks = {}
    for side in ("nsink", "psink"):
        found = matched(config, config["search"][side], sigma,
                        lambda spec: device.bias(tables[process], spec, temp, b["ib"], vds=0.3))
        sinks[side] = min(found, key=lambda item: (item[0]["l"] * item[0]["fingers"], item[1]))

    # gate voltage and gate pole of each kept mirror device at every corner
    corners = {}
    for side, found in kept.items():
        for spec, _ in found:
            points = [mirror_point(tables[p], t, config, spec, side)[0] for _, p, t in tail.CORNERS]
            corners[side, describe(spec)] = (max(point.vgs for point in points),
                                             min(gate_pole(point) for point in points), points)

    # then the pair with the highest gate pole that keeps the headroom at every corner
    best = None
    for (top, top_sigma), (bottom, bottom_sigma) in itertools.product(kept["top"], kept["bottom"]):
        top_points = corners["top", describe(top)][2]
        bottom_points = corners["bottom", describe(bottom)][2]
        least = min(b["vdd"] - t.vgs - u.vgs for t, u in zip(top_points, bottom_points))
        if least < match["min_headroom"]:
            continue
        pole = min(corners["top", describe(top)][1], corners["bottom", describe(bottom)][1])
        if best is None or pole > best[0]:
            best = (pole, top, bottom, top_sigma, bottom_sigma, least)
    if best is None:
        raise ValueError(f"no mirror candidates keep {match['min_headroom'] * 1e3:.0f} mV of "
                         "headroom at every corner")
    pole, top, bottom, top_sigma, bottom_sigma, least = best
    print(f"fold: top {describe(top)} (sigma {top_sigma * 100:.2f} %), bottom {describe(bottom)} "
          f"(sigma {bottom_sigma * 100:.2f} %): least headroom {least * 1e3:.0f} mV, "
          f"lowest gate pole {pole / 1e6:.2f} MHz", flush=True)
    return {
        "top": top, "bottom": bottom, "nsink": sinks["nsink"][0], "psink": sinks["psink"][0],
        "sigma": {"top": top_sigma, "bottom": bottom_sigma,
                  "nsink": sinks["nsink"][1], "psink": sinks["psink"][1]},
        "gate_pole": pole, "headroom": headroom(tables, config, top, bottom),
    }


def describe(spec):
    return f"{spec['fingers']} x 5/{spec['l']:g}"
