"""CMRR of the whole OTA against VCM, predicted from the gm/ID tables."""

import math
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy import integrate
from scipy.optimize import brentq

from haytail.design import equations as eq
from haytail.design import device, handover, mismatch, ota, tail

FREQUENCY = 1e4
STEP = 0.01

# points of the integral of each output branch's conductance from its diode side's drain to OUT,
# and the grid in OUT on which the output cascodes are looked up
BRANCH_POINTS = 9
CASCODE_STEP = 0.005


@dataclass
class Corner:
    """Everything the prediction needs at one corner.

    devices are the fold's, pairs both pair specs, fold_bias the fold's [bias], vsw the
    switch gates' node from VSS, loops the N and P loops' predictions at the tailloop
    bench's inputs. body_at_source puts the N pair and its switch in their own well with
    the body on TAIL, and junction gives that well's junction capacitance to VDD on the N
    tail node at a reverse bias (the study of that well).
    """

    table: object
    temp: float
    devices: dict
    pairs: dict
    fold_bias: dict
    margins: dict
    vsw: float
    loops: dict
    body_at_source: bool = False
    junction: object = None
    cache: dict = field(default_factory=dict, repr=False)


def side(corner, polarity, vcm):
    """One pair cell's pair half and switch half on their source node, from its own rail."""
    b = corner.fold_bias
    vdd = b["vdd"]
    pair = corner.pairs[polarity]
    table, temp = corner.table, corner.temp
    if polarity == "n":
        gate, switch_gate, drain = vcm, corner.vsw, vdd - corner.margins["top"]
    else:
        gate, switch_gate, drain = vdd - vcm, vdd - corner.vsw, vdd - corner.margins["bottom"]
    own_well = polarity == "n" and corner.body_at_source
    node, pair_half, _ = handover.split(table, pair, temp, b["i_half"], gate, switch_gate, drain,
                                        body_on_source=own_well)
    switch_half = device.at_vgs(table, pair, temp, max(switch_gate - node, 0.0), vds=drain - node,
                                vsb=0.0 if own_well else node)
    return node, pair_half, switch_half


def branch_cascode(corner, which, vout):
    """gm + gmb and gds of one output cascode at IB with OUT at `vout`.

    The cascode is looked up on a grid of CASCODE_STEP in OUT and blended in between,
    because the balance search and the integrals ask for many nearby points.
    """
    b = corner.fold_bias
    margin = corner.margins[which]

    def at(index):
        key = (which, index)
        if key not in corner.cache:
            v = index * CASCODE_STEP
            vds = b["vdd"] - margin - v if which == "top" else v - margin
            point = device.bias(corner.table, corner.devices[f"{which}_cascode"], corner.temp,
                                b["ib"], vds=max(vds, 0.05), vsb=margin)
            corner.cache[key] = (point.gm + point.gmb, point.gds)
        return corner.cache[key]

    position = vout / CASCODE_STEP
    lower = math.floor(position)
    weight = position - lower
    (gm_low, gds_low), (gm_high, gds_high) = at(lower), at(lower + 1)
    return (gm_low + weight * (gm_high - gm_low), gds_low + weight * (gds_high - gds_low))


def branch_conductance(corner, which, node_resistance, vout):
    """Conductance into one output cascode's drain with OUT at `vout`."""
    gm, gds = branch_cascode(corner, which, vout)
    return 1 / eq.cascode_resistance(gm, 0.0, 1 / gds, node_resistance)


def branch_integral(corner, which, node_resistance, start, stop, integrand):
    """The integral from start to stop in OUT of integrand(gm + gmb, gds, conductance) of one
    output branch."""
    grid = np.linspace(start, stop, BRANCH_POINTS)
    values = []
    for x in grid:
        gm, gds = branch_cascode(corner, which, float(x))
        values.append(integrand(gm, gds, branch_conductance(corner, which, node_resistance,
                                                             float(x))))
    return integrate.simpson(values, x=grid)


def mirror_point(corner, which):
    """A mirror device at Itail/2 + IB with its drain at the margin, and its knee gds."""
    key = ("mirror", which)
    if key not in corner.cache:
        b = corner.fold_bias
        spec = corner.devices[which]
        current = b["i_half"] + b["ib"]
        margin = corner.margins[which]
        point = device.bias(corner.table, spec, corner.temp, current, vds=margin)
        gds = ota.knee_gds(corner.table, spec, corner.temp, current, margin)
        corner.cache[key] = (point, gds)
    return corner.cache[key]


def fold(corner, vcm, vout):
    """Both sides, Gm, and the summing stage's current into OUT at one VCM and one OUT.

    Each output branch passes exactly its diode branch's current when its drain sits at
    the diode branch's drain, the mirror's gate. Away from there it gives the integral of
    its own conductance, so the net current that the stage sinks from OUT is
    I_fold = integral of g_top from V(SENSEN) to OUT + integral of g_bottom from V(SENSEP)
    to OUT. It is zero where OUT balances.
    """
    vdd = corner.fold_bias["vdd"]
    node_n, half_n, switch_n = side(corner, "n", vcm)
    node_p, half_p, switch_p = side(corner, "p", vcm)
    top, top_gds = mirror_point(corner, "top")
    bottom, bottom_gds = mirror_point(corner, "bottom")
    r_dnn = eq.parallel(1 / top_gds, 1 / half_n.gds, 1 / switch_n.gds)
    r_dnp = eq.parallel(1 / bottom_gds, 1 / half_p.gds, 1 / switch_p.gds)
    sensen, sensep = vdd - top.vgs, bottom.vgs

    def current(v):
        return sum(branch_integral(corner, which, node, end, v, lambda gm, gds, g: g)
                   for which, node, end in (("top", r_dnn, sensen), ("bottom", r_dnp, sensep)))

    g_top = branch_conductance(corner, "top", r_dnn, vout)
    g_bottom = branch_conductance(corner, "bottom", r_dnp, vout)
    return {
        "node_n": node_n, "node_p": vdd - node_p, "half_n": half_n, "half_p": half_p,
        "switch_n": switch_n, "switch_p": switch_p, "gm": half_n.gm + half_p.gm,
        "g_out": g_top + g_bottom, "r_top": 1 / g_top, "r_bottom": 1 / g_bottom,
        "r_dnn": r_dnn, "r_dnp": r_dnp,
        "sensen": sensen, "sensep": sensep, "i_fold": current(vout), "current": current,
    }


def balance(point):
    """OUT at which the summing stage sinks nothing."""
    low, high = point["sensep"], point["sensen"]
    if not point["current"](low) < 0 < point["current"](high):
        raise tail.SizingError(f"the summing stage does not balance between V(SENSEP) {low:.3f} V "
                               f"and V(SENSEN) {high:.3f} V")
    return brentq(point["current"], low, high, xtol=1e-7)


def mirror_residual(corner, polarity, half, switch, frequency=FREQUENCY):
    """abs(1 - H) of the mirror that takes one side's diode half to OUT, at `frequency`.

    H has the pole at the diode side's fold node and the pole at the mirror's gate, which
    also carries the floating IB device: its drain on the top gate, its source on the
    bottom one.
    """
    b = corner.fold_bias
    which = "top" if polarity == "n" else "bottom"
    mirror, _ = mirror_point(corner, which)
    margin = corner.margins[which]
    cascode = device.bias(corner.table, corner.devices[f"{which}_cascode"], corner.temp, b["ib"],
                          vds=max(mirror.vgs - margin, 0.05), vsb=margin)
    top, _ = mirror_point(corner, "top")
    bottom, _ = mirror_point(corner, "bottom")
    floating = device.bias(corner.table, corner.devices["float"], corner.temp, b["ib"],
                           vds=b["vdd"] - top.vgs - bottom.vgs, vsb=bottom.vgs)
    gate_load = floating.cdb if which == "top" else floating.csb + floating.cgs
    poles = list(ota.diode_side_poles(cascode, mirror, half, switch, gate_load))
    h = 1.0
    for pole in poles:
        h = h / (1 + 1j * frequency / pole)
    return abs(1 - h), poles


def common_mode_current(corner, polarity, point, follow, frequency=FREQUENCY):
    """Common-mode current into one pair cell's drains per volt of VCM, complex.

    Cs on the tail node is Csb of every device, Cgs of the switch halves, whose gates
    stay on VSW, and Cdb of Ms.
    """
    loop = corner.loops[polarity]
    half, switch = point[f"half_{polarity}"], point[f"switch_{polarity}"]
    c_s, c_drain = tail_capacitance(corner, polarity, point)
    t = eq.loop_response(frequency, loop["t0"], loop["dominant"], list(loop["poles"].values()))
    feedthrough = eq.drain_feedthrough(frequency, loop["gm_ms"], loop["c_gd_ms"], loop["r_gate"],
                                       loop["dominant"])
    current = eq.common_mode_current(frequency, loop["ro"], c_s, c_drain, feedthrough, follow, t)
    return current, c_s, t


def tail_capacitance(corner, polarity, point):
    """Cs on one tail node and the capacitance from the tail or the gates into the drains.

    Cs is Csb of every device, Cgs of the switch halves, whose gates stay on VSW, and Cdb
    of Ms. A pair whose body sits on its source has no Csb; its well's junction to VDD
    joins Cs instead, and its Cdb ties the drains to the moving tail, like Cgd.
    """
    half, switch = point[f"half_{polarity}"], point[f"switch_{polarity}"]
    c_ms = corner.loops[polarity]["c_ms"]
    if polarity == "n" and corner.body_at_source:
        reverse = corner.fold_bias["vdd"] - point["node_n"]
        junction = corner.junction(reverse) if corner.junction else 0.0
        return (2 * switch.cgs + c_ms + junction,
                2 * (half.cgd + half.cdb + switch.cdb))
    return 2 * (half.csb + switch.csb + switch.cgs) + c_ms, 2 * half.cgd


def tail_pole(corner, polarity, point):
    """The tail node's pole: the conductance of the halves' sources over Cs and their Cgs."""
    half, switch = point[f"half_{polarity}"], point[f"switch_{polarity}"]
    body = 0.0 if (polarity == "n" and corner.body_at_source) else 1.0
    conductance = 2 * (half.gm + switch.gm + body * (half.gmb + switch.gmb))
    c_s, _ = tail_capacitance(corner, polarity, point)
    return eq.pole(conductance, c_s + 2 * (half.cgs + switch.cgs))


def partial(corner, spec, current, vds, vsb, axis, span):
    """d gds / d(axis) of one device at a fixed current, over a span wide enough that the
    tables' linear blend between their grid points does not set it."""
    axes = corner.table.axes
    values = {"vds": vds, "vsb": vsb}
    low, high = dict(values), dict(values)
    grid = axes[axis]
    low[axis] = max(values[axis] - span, float(grid[0]))
    high[axis] = min(values[axis] + span, float(grid[-1]))
    if high[axis] - low[axis] < span:
        raise tail.SizingError(f"{axis.upper()} {values[axis]:g} V leaves no span of {span:g} V "
                               "inside the tables")
    points = [device.bias(corner.table, spec, corner.temp, current, vds=x["vds"], vsb=x["vsb"])
              for x in (low, high)]
    return points, high[axis] - low[axis]


def body_slope(low, high, width):
    """d ln gm / dVSB at a fixed current, from n = 1 + gmb/gm at two VSB `width` apart."""
    return -(math.log(1 + high.gmb / high.gm) - math.log(1 + low.gmb / low.gm)) / width


def inversion_exponent(corner, spec, current, vds, vsb, ratio=1.25):
    """d ln gm / d ln I at a fixed VDS and VSB: 1 in weak inversion, 1/2 in strong."""
    low, high = (device.bias(corner.table, spec, corner.temp, current * factor, vds=vds, vsb=vsb)
                 for factor in (1 / ratio, ratio))
    return math.log(high.gm / low.gm) / (2 * math.log(ratio))


def side_slopes(corner, polarity, point):
    """How one side's pair half, switch half and tail node move with VCM.

    The pair half and the switch half share the side's current on one source node, so
    what the pair half gains the switch half gives up; the tail itself moves with its
    node by 1 / (Rof Itail). The sign turns over on the P side, whose voltages are taken
    from VDD.
    """
    sign = 1 if polarity == "n" else -1
    half, switch = point[f"half_{polarity}"], point[f"switch_{polarity}"]
    body = 0.0 if (polarity == "n" and corner.body_at_source) else 1.0
    total = half.gm + switch.gm + body * (half.gmb + switch.gmb) + half.gds + switch.gds
    follow = half.gm / total
    loop = corner.loops[polarity]
    tail_part = follow / (loop["rof"] * loop["itail"])
    pair_part = (switch.gm + body * switch.gmb) / total * half.gm / half.id
    return {"sign": sign, "follow": follow, "body": body,
            "pair": sign * (pair_part + tail_part),
            "switch": sign * (tail_part - pair_part * half.id / switch.id)
            if switch.id > 0 else 0.0}


def at_vcm(corner, vcm):
    """The terms of the CMRR at one VCM, with OUT at VCM as the follower holds it."""
    vdd = corner.fold_bias["vdd"]
    vout = vcm
    centre = fold(corner, vcm, vout)
    v_bal = balance(centre)
    a0 = centre["gm"] / centre["g_out"]
    vos = -centre["i_fold"] / centre["gm"]

    # Gm's slope, and the change of each fold node's conductance, from the small-signal terms
    gm_slope = 0.0
    node_slopes = {}
    parts = {}
    for polarity in ("n", "p"):
        moves = side_slopes(corner, polarity, centre)
        spec = corner.pairs[polarity]
        node = centre["node_n"] if polarity == "n" else vdd - centre["node_p"]
        drain = vdd - corner.margins["top" if polarity == "n" else "bottom"]
        half = centre[f"half_{polarity}"]
        gm_part = 0.0
        conductance = 0.0
        for name in ("half", "switch"):
            device = centre[f"{name}_{polarity}"]
            share = moves["pair" if name == "half" else "switch"]

            # a device carrying next to nothing moves no node and no Gm
            if device.id < 1e-3 * corner.fold_bias["i_half"]:
                continue
            exponent = inversion_exponent(corner, spec, device.id, drain - node, node)
            vsb_move = moves["sign"] * moves["follow"] * moves["body"]
            (low, high), width = partial(corner, spec, device.id, drain - node, node, "vsb", 0.1)
            gds_vsb = (high.gds - low.gds) / width
            if name == "half":
                gm_part = half.gm * (exponent * share + body_slope(low, high, width) * vsb_move)
            (low, high), width = partial(corner, spec, device.id, drain - node, node, "vds", 0.2)
            gds_vds = (high.gds - low.gds) / width
            conductance += (-moves["sign"] * moves["follow"] * gds_vds + vsb_move * gds_vsb
                            + device.gds * share)
        gm_slope += gm_part
        node_slopes[polarity] = conductance
        parts[polarity] = dict(moves)
    slope = gm_slope / centre["gm"]

    # the fold term: each output branch's current moves with its fold node's conductance
    fold_current = 0.0
    for polarity, which in (("n", "top"), ("p", "bottom")):
        node_r = centre["r_dnn" if which == "top" else "r_dnp"]
        end = centre["sensen" if which == "top" else "sensep"]
        sensitivity = branch_integral(corner, which, node_r, end, vout,
                                      lambda gm, gds, g: g * g * node_r * node_r * (1 + gm / gds))
        fold_current += sensitivity * node_slopes[polarity]
    fold_term = -fold_current / centre["gm"]
    offset_term = -vos * slope

    # common-mode current into the fold through each tail, and the mirror that rejects it
    tail_term = 0.0
    for polarity in ("n", "p"):
        follow = parts[polarity]["follow"]
        current, c_s, t = common_mode_current(corner, polarity, centre, follow)
        residual, poles = mirror_residual(corner, polarity, centre[f"half_{polarity}"],
                                          centre[f"switch_{polarity}"])
        tail_term += residual * abs(current) / (2 * centre["gm"])
        parts[polarity].update({"y": abs(current), "c_s": c_s, "t_10k": abs(t),
                                "residual": residual, "mirror_poles": poles,
                                "tail_pole": tail_pole(corner, polarity, centre)})
    gain = abs(offset_term + fold_term) + tail_term
    return {
        "vcm": vcm, "gm": centre["gm"], "gm_n": centre["half_n"].gm, "gm_p": centre["half_p"].gm,
        "a0": a0, "v_bal": v_bal, "vos": vos, "dlngm": slope, "offset_term": offset_term,
        "fold_term": fold_term, "tail_term": tail_term, "cmrr_db": -20 * math.log10(gain),
        "sides": parts,
    }


def expected_worst(samples):
    """Expected largest magnitude among `samples` draws of a unit normal."""
    if not isinstance(samples, int) or samples < 1:
        raise ValueError(f"sample count must be a positive integer, not {samples!r}")
    cdf = lambda x: math.erf(x / math.sqrt(2))
    value, _ = integrate.quad(lambda x: 1 - cdf(x) ** samples, 0, math.inf)
    return value


def offset_sigma(corner, vcm, fold_sigma, tail_sigma, width=5.0):
    """Each mismatch term of the input offset at one VCM, in V of sigma.

    The mirrors, the switch halves and the pair halves that carry current put a
    current into OUT, which the block refers to its input through Gm. The N and P pairs'
    threshold steps are a voltage at the input instead: they add to the offset but,
    being the same at every VCM, not to the common-mode gain. A tail's spread moves Gm
    and so the systematic offset by the same part.
    """
    point = fold(corner, vcm, vcm)
    gm = point["gm"]
    b = corner.fold_bias
    mirror_current = b["i_half"] + b["ib"]
    currents = {
        "top mirror": fold_sigma["top"] * mirror_current,
        "bottom mirror": fold_sigma["bottom"] * mirror_current,
    }
    voltages = {}
    for polarity in ("n", "p"):
        pair = corner.pairs[polarity]
        fingers = pair["fingers"]
        for name, device in (("switch", point[f"switch_{polarity}"]),
                             ("pair", point[f"half_{polarity}"])):
            if device.id <= 0 or device.gm_id <= 0:
                continue
            sigma = mismatch.pair_sigma(pair["device"], pair["l"], width, fingers, fingers,
                                        device)
            label = f"{polarity.upper()} {name} halves"
            if name == "pair":
                voltages[label] = sigma / device.gm_id * device.gm / gm
            else:
                currents[label] = sigma * device.id
    terms = {label: value / gm for label, value in currents.items()}
    vos = abs(point["i_fold"]) / gm
    for polarity in ("n", "p"):
        terms[f"{polarity.upper()} tail"] = vos * tail_sigma[polarity]
    current_sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
    total = math.sqrt(current_sigma ** 2 + sum(value ** 2 for value in voltages.values()))
    return {"terms": terms, "voltages": voltages, "current_sigma": current_sigma,
            "sigma": total}


def mismatch_prediction(corner, vcm, samples, fold_sigma, tail_sigma):
    """Worst-of-`samples` input offset and least CMRR at one VCM."""
    nominal = at_vcm(corner, vcm)
    spread = offset_sigma(corner, vcm, fold_sigma, tail_sigma)
    worst = expected_worst(samples)
    vos = nominal["vos"]
    offset = abs(vos) + worst * spread["sigma"]
    gains = [abs(-(vos + sign * worst * spread["current_sigma"]) * nominal["dlngm"]
                 + nominal["fold_term"]) + nominal["tail_term"] for sign in (-1, 1)]
    return {"vcm": vcm, "samples": samples, "expected_worst": worst,
            "worst_offset": offset, "least_cmrr_db": -20 * math.log10(max(gains)),
            **spread, "nominal": nominal}


def corner_inputs(tables, design, pairs, margins, name, process, temp, **study):
    """The prediction's inputs at one corner, from the sizing record."""
    try:
        return Corner(
            table=tables[process], temp=temp, devices=design["ht_fold"]["devices"], pairs=pairs,
            fold_bias=design["ht_fold"]["bias"],
            margins={which: ota.margin(margins[which], temp) for which in ("top", "bottom")},
            vsw=design["ht_bias"]["predictions"][name]["vsw"],
            loops={polarity: design[f"ht_tail_{polarity}"]["loop_predictions"][name]
                   for polarity in ("n", "p")},
            **study)
    except KeyError as missing:
        raise tail.SizingError(f"the sizing record has no {missing} for the CMRR at {name}") from None


def record(point):
    """One VCM's figures as the sizing record keeps them."""
    sides = {polarity: {key: (list(value) if isinstance(value, list) else float(value))
                        for key, value in entry.items()}
             for polarity, entry in point["sides"].items()}
    figures = {key: float(value) for key, value in point.items()
               if key != "sides" and not isinstance(value, dict)}
    return dict(figures, sides=sides)


def corners(tables, design, pairs, margins, points):
    """The CMRR at every corner and VCM point, keyed by corner and then by VCM ("0.6")."""
    result = {}
    for name, process, temp in tail.CORNERS:
        corner = corner_inputs(tables, design, pairs, margins, name, process, temp)
        result[name] = {f"{vcm:g}": record(at_vcm(corner, vcm)) for vcm in points}
        least = min(result[name].values(), key=lambda entry: entry["cmrr_db"])
        print(f"cmrr: {name}: least predicted CMRR {least['cmrr_db']:.1f} dB at VCM "
              f"{least['vcm']:g} V", flush=True)
    return result


def study(tables, design, pairs, margins, points, junction, mismatch_vcm, samples):
    """The drawn N pair against the same pair in its own well, body on TAIL, with the well's
    junction(reverse bias) on the N tail node: the CMRR and its terms at every corner and
    point, and the mismatch row's least CMRR."""
    fold_sigma = design["ht_fold"]["sigma"]
    tails = {polarity: design[f"ht_tail_{polarity}"]["itail_sigma"]["total"]
             for polarity in ("n", "p")}
    result = {}
    for label, options in (("drawn", {}),
                           ("study", {"body_at_source": True, "junction": junction})):
        entry = {"corners": {}}
        for name, process, temp in tail.CORNERS:
            corner = corner_inputs(tables, design, pairs, margins, name, process, temp, **options)
            entry["corners"][name] = {f"{vcm:g}": record(at_vcm(corner, vcm)) for vcm in points}
        typical = corner_inputs(tables, design, pairs, margins, *tail.CORNERS[0], **options)
        spread = mismatch_prediction(typical, mismatch_vcm, samples, fold_sigma, tails)
        entry["mismatch"] = {key: value for key, value in spread.items() if key != "nominal"}
        result[label] = entry
        print(f"cmrr study: {label}: least CMRR of {samples} samples at {mismatch_vcm:g} V "
              f"predicted {spread['least_cmrr_db']:.1f} dB", flush=True)
    return result


def main(argv=None):
    import argparse
    import json
    import tomllib
    from pathlib import Path

    from haytail import cmrr as bench_cmrr
    from haytail import dnw

    parser = argparse.ArgumentParser(prog="python -m haytail.design.cmrr",
                                     description="CMRR predictions of a study")
    commands = parser.add_subparsers(dest="command", required=True)
    well = commands.add_parser("study", help="the N pair in its own well, body on TAIL")
    well.add_argument("--design", default="build/design.json")
    well.add_argument("--tables", help="folder of the gm/ID tables (default build/tables)")
    well.add_argument("--gds", required=True, help="the drawn GDS of ht_pair_n, whose "
                      "bounding box the well's junction takes")
    well.add_argument("--vcm", type=float, nargs="+", default=[0.6, 0.9, 1.2])
    well.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    root = Path(__file__).resolve().parents[3]
    try:
        design = json.loads(Path(arguments.design).read_text())
        with open(root / "sizing" / "hand.toml", "rb") as handle:
            pairs = handover.pair_specs(tomllib.load(handle))
        margins = ota.load_config()["margins"]
        tables = tail.load_tables(arguments.tables)
        _, _, mismatch_vcm, samples = bench_cmrr.specification()
        area, perimeter = dnw.drawn_area(arguments.gds)
        result = study(tables, design, pairs, margins, arguments.vcm,
                       lambda reverse: dnw.hand_capacitance(area, perimeter, reverse),
                       mismatch_vcm, samples)
        result.update(area=area, perimeter=perimeter)
    except (OSError, ValueError, KeyError, dnw.DnwError) as error:
        print(f"cmrr study: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(json.dumps(result, indent=1, sort_keys=True))
    print(f"cmrr study: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
