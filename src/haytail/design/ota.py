"""Gain, bandwidth, margin and supply current of the whole OTA as a follower."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from haytail.design import bias, tail
from haytail.design import equations as eq

ROOT = Path(__file__).resolve().parents[3]
KELVIN = 273.15
REFERENCE_TEMP = 27


def load_config(path=None):
    path = path or ROOT / "sizing" / "ota.toml"
    config = tail.load_toml(path, ("follower", "margins"))
    for section, keys in (("follower", ("vcm", "load")), ("margins", ("top", "bottom"))):
        missing = [key for key in keys if key not in config[section]]
        if missing:
            raise tail.SizingError(f"sizing file {path} has no {', '.join(missing)} in [{section}]")
    return config


def margin(value, temp):
    """A mirror's drain margin at `temp` (C), from its value at 27 C, in proportion to kT."""
    return value * (temp + KELVIN) / (REFERENCE_TEMP + KELVIN)


def knee_gds(table, spec, temp, current, vds):
    """gds of a device in weak inversion just above its saturation knee.

    The tables step VDS by 0.1 V there while gds falls by e in about 45 mV, so their
    linear blend overstates gds at 0.15 V by about half. Here gds is fitted as
    a + b exp(-VDS / tau) through the swept VDS at or below `vds` and the next two.
    """
    axis = table.axes["vds"]
    lower = int(np.searchsorted(axis, vds, side="right")) - 1
    if lower < 0 or lower + 2 >= axis.size:
        raise tail.SizingError(f"VDS {vds:g} V needs a swept VDS at or below it and two above")
    points = axis[lower:lower + 3] - axis[lower]
    g = [tail.bias(table, spec, temp, current, vds=float(axis[lower + index])).gds
         for index in range(3)]

    # the decay length from the ratio of the two steps; a straight line puts it at infinity
    def mismatch(tau):
        e = np.exp(-points / tau)
        return (e[0] - e[1]) / (e[1] - e[2]) - (g[0] - g[1]) / (g[1] - g[2])

    low, high = points[1] / 200, points[2] * 100
    if not (g[0] > g[1] > g[2] and mismatch(high) < 0 < mismatch(low)):
        raise tail.SizingError(f"{spec['device']} gds at VDS {axis[lower]:g} to "
                               f"{axis[lower + 2]:g} V does not fall like a weak-inversion knee")
    tau = brentq(mismatch, low, high, xtol=1e-9)
    step = 1 - math.exp(-points[1] / tau)
    b = (g[0] - g[1]) / step
    return g[0] - b + b * math.exp(-(vds - axis[lower]) / tau)


def input_capacitance(half, p_half):
    """Capacitance at INN of the conducting N half and the P half that is off.

    The N half's source follows INN by gm / 2 (gm + gmb), which takes that part of
    its Cgs away. The P half's source sits on the tail that its switch holds.
    """
    follow = half.gm / (2 * (half.gm + half.gmb))
    return half.cgg - follow * half.cgs + p_half.cgg


def diode_side_poles(cascode, mirror, half, switch, gate_load):
    """Poles of a mirror's diode side: its fold node, under the cascode's source, and the
    mirror's gate, which carries both mirror devices, the loop's copy and gate_load."""
    return (eq.pole(cascode.gm + cascode.gmb,
                    mirror.cdb + half.cdb + switch.cdb + cascode.csb + cascode.cgs),
            eq.pole(mirror.gm, 3 * mirror.cgg + cascode.cdb + gate_load))


def predict(table, temp, config, devices, pairs, fold_bias, vsw, tail_loop):
    """Gain, UGB and follower margin of the OTA at one corner, with their terms.

    At the follower's VCM only the N pair conducts, each half at Itail/2, and the P
    pair's tail runs through its switch. Gm is one N half's gm, because the DP half's
    current reaches OUT through the top mirror. devices are the fold's devices, pairs
    both pair specs, vsw the switch gates' node from VSS and tail_loop the N loop's
    prediction at the tailloop bench's inputs, whose loop gain holds the DP half's
    current near the UGB. Voltages are from each device's own rail.
    """
    vdd, ib, i_half = fold_bias["vdd"], fold_bias["ib"], fold_bias["i_half"]
    vcm, load = config["follower"]["vcm"], config["follower"]["load"]
    top = margin(config["margins"]["top"], temp)
    bottom = margin(config["margins"]["bottom"], temp)
    mirror_current = i_half + ib

    # refuse a VCM at which the P pair conducts
    if vcm <= vsw:
        raise tail.SizingError(f"at VCM {vcm:g} V, not above the switch gates' {vsw:.3f} V, the "
                               "P pair conducts, and the follower model takes the N pair alone")

    # find the N side, whose pair halves carry the tail above their switch halves
    v_tail, half = tail.tail_node(table, pairs["n"], temp, i_half, vcm, vdd - top)
    switch = tail.at_vgs(table, pairs["n"], temp, max(0.0, vsw - v_tail), vds=vdd - top - v_tail,
                         vsb=v_tail)

    # find the P side from VDD, whose switch halves carry the tail with the pair halves off
    p_tail, p_switch = tail.tail_node(table, pairs["p"], temp, i_half, vdd - vsw, vdd - bottom)
    p_half = tail.at_vgs(table, pairs["p"], temp, max(0.0, vdd - vcm - p_tail),
                         vds=vdd - bottom - p_tail, vsb=p_tail)

    # look into the top output cascode, over the mirror device and the DN half
    mto = tail.bias(table, devices["top"], temp, mirror_current, vds=top)
    mto_gds = knee_gds(table, devices["top"], temp, mirror_current, top)
    mtoc = tail.bias(table, devices["top_cascode"], temp, ib, vds=vdd - top - vcm, vsb=top)
    r_dnn = eq.parallel(1 / mto_gds, 1 / half.gds, 1 / switch.gds)
    r_top = eq.cascode_resistance(mtoc.gm, mtoc.gmb, 1 / mtoc.gds, r_dnn)

    # look into the bottom output cascode, over the mirror device and the P side's DN halves
    mbo = tail.bias(table, devices["bottom"], temp, mirror_current, vds=bottom)
    mbo_gds = knee_gds(table, devices["bottom"], temp, mirror_current, bottom)
    mboc = tail.bias(table, devices["bottom_cascode"], temp, ib, vds=vcm - bottom, vsb=bottom)
    r_dnp = eq.parallel(1 / mbo_gds, 1 / p_switch.gds, 1 / p_half.gds)
    r_bottom = eq.cascode_resistance(mboc.gm, mboc.gmb, 1 / mboc.gds, r_dnp)

    # take Gm times both cascodes in parallel
    r_out = eq.parallel(r_top, r_bottom)
    gm = half.gm
    a0 = eq.dc_gain(gm, r_out)

    # add INN's gates to OUT, as the follower joins them
    c_input = input_capacitance(half, p_half)
    c_drain = mtoc.cdb + mtoc.cgd + mboc.cdb + mboc.cgd
    ugb = eq.unity_gain_frequency(gm, load, c_input + c_drain)

    # bias the top mirror's diode side and the floating IB on its gate
    mtdc = tail.bias(table, devices["top_cascode"], temp, ib, vds=max(mto.vgs - top, 0.05),
                     vsb=top)
    mbd = tail.bias(table, devices["bottom"], temp, mirror_current, vds=bottom)
    floating = tail.bias(table, devices["float"], temp, ib, vds=vdd - mto.vgs - mbd.vgs,
                         vsb=mbd.vgs)

    # Every pole but DNP lies on the signal's path. SENSEN carries both mirror devices and the
    # N loop's copy. DNP carries no signal while the P pair is off and is only listed.
    dpn, sensen = diode_side_poles(mtdc, mto, half, switch, floating.cdb)
    poles = {
        "dnn": eq.pole(mtoc.gm + mtoc.gmb,
                       mto.cdb + half.cdb + half.cgd + switch.cdb + mtoc.csb + mtoc.cgs),
        "dpn": dpn,
        "sensen": sensen,
        "dnp": eq.pole(mboc.gm + mboc.gmb,
                       mbo.cdb + p_switch.cdb + p_half.cdb + mboc.csb + mboc.cgs),
    }

    # add the lags at the UGB of the output cascode's source and the mirrored half's doublet
    loop = eq.loop_response(ugb, tail_loop["t0"], tail_loop["dominant"],
                            list(tail_loop["poles"].values()))
    doublet = eq.mirror_doublet(ugb, [poles["dpn"], poles["sensen"]], loop)
    lags = {"dnn": math.degrees(math.atan(ugb / poles["dnn"])),
            "doublet": -math.degrees(np.angle(doublet))}
    return {
        "gain_db": 20 * math.log10(a0), "ugb": ugb / 1e3, "pm": eq.follower_margin(lags.values()),
        "a0": a0, "gm": gm, "r_out": r_out, "r_top": r_top, "r_bottom": r_bottom,
        "c_input": c_input, "c_drain": c_drain, "poles": poles, "lags": lags,
        "tail_loop_at_ugb": float(abs(loop)), "margin_top": top, "margin_bottom": bottom,
        "v_tail_n": v_tail, "v_tail_p": vdd - p_tail,
    }


def supply(bias_config, fold_config, loops):
    """Supply current item by item at the nominal ratios, and their sum, in A.

    loops maps a name to each loop's sizing with its chosen amp_fingers.
    """
    items = bias.currents(bias_config, fold_config, loops)
    bad = [name for name, current in items.items() if not current > 0]
    if bad:
        raise tail.SizingError(f"supply items without a positive current: {', '.join(bad)}")
    return items, sum(items.values())


def corners(tables, config, devices, pairs, fold_bias, gates, tail_loops, idd):
    """Predictions at every corner, from gates and tail_loops keyed by corner and idd in A."""
    result = {}
    for name, process, temp in tail.CORNERS:
        missing = [what for what, source in (("switch gate node", gates),
                                             ("N loop prediction", tail_loops))
                   if name not in source]
        if missing:
            raise tail.SizingError(f"no {' or '.join(missing)} at {name}")
        point = predict(tables[process], temp, config, devices, pairs, fold_bias, gates[name],
                        tail_loops[name])
        result[name] = dict(point, idd=idd * 1e6)
    return result
