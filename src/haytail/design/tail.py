"""Sizing of the N tail loop from the gm/ID tables."""

import tomllib
from pathlib import Path

from haytail import gmid
from haytail.design import equations as eq

ROOT = Path(__file__).resolve().parents[3]

# kit's nominal cap_mim_m3_1: capacitance per area and the edge it adds to W and L
MIM_CA = 2e-15
MIM_DW = 0.15

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (27, -40, 85)


def corner_name(process, temp):
    """Corner names as the specification table writes them."""
    return f"{process}_{'m' + str(-temp) if temp < 0 else temp}"


CORNERS = [(corner_name(p, t), p, t) for p in PROCESSES for t in TEMPS]


def mim_capacitance(w, l):
    """One cap_mim_m3_1 of W x L um, nominal, in F."""
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


def bias(table, spec, temp, current, vds, vsb=0.0, fingers=None):
    """Look up one device of `fingers` fingers carrying `current` at VDS and VSB."""
    fingers = fingers or spec["fingers"]
    width = table.width * fingers
    return table.lookup(spec["device"], temp, spec["l"], vds=vds, vsb=vsb,
                        id_w=current / width).scaled(fingers)


def at_vgs(table, spec, temp, vgs, vds, vsb=0.0, fingers=None):
    """Look up one device at a gate voltage, for a device that is off."""
    fingers = fingers or spec["fingers"]
    return table.lookup(spec["device"], temp, spec["l"], vds=vds, vsb=vsb,
                        vgs=vgs).scaled(fingers)


def predict(table, temp, config, pair, amp_fingers, mim_units):
    """Operating point, poles and loop figures of the N tail at one corner."""
    b = config["bias"]
    d = config["devices"]
    vdd, vcm, iref, ib = b["vdd"], b["vcm"], b["iref"], b["ib"]
    i_half = eq.tail_current(iref) / 2
    i_tail = 2 * i_half
    i_k = iref / amp_fingers

    # top mirror and cascodes fix the pair drains
    cascode = bias(table, d["cascode"], temp, ib, vds=0.4)
    v_dp = b["vcasp"] + cascode.vgs
    mirror = bias(table, d["mirror"], temp, i_half + ib, vds=vdd - v_dp)
    v_sense = vdd - mirror.vgs
    cascode = bias(table, d["cascode"], temp, ib, vds=v_dp - v_sense)

    # tail node, where the pair's VGS and its body effect meet
    v_tail = 0.3
    for _ in range(30):
        half = bias(table, pair, temp, i_half, vds=v_dp - v_tail, vsb=v_tail)
        v_tail = 0.5 * v_tail + 0.5 * (vcm - half.vgs)
    switch = at_vgs(table, pair, temp, max(0.0, b["vsw"] - v_tail), vds=v_dp - v_tail, vsb=v_tail)

    # tail device and the current amplifier
    ms = bias(table, d["ms"], temp, i_tail, vds=v_tail)
    v_gate = ms.vgs
    amp_in = bias(table, d["amp"], temp, iref, vds=0.5, fingers=amp_fingers)
    amp_in = bias(table, d["amp"], temp, iref, vds=amp_in.vgs, fingers=amp_fingers)
    partner = bias(table, d["amp"], temp, i_k, vds=v_gate, fingers=1)
    pullup = bias(table, d["pullup"], temp, i_k, vds=vdd - v_gate, fingers=1)

    # copy path into the amplifier's input
    copy_cascode = bias(table, d["copy_cascode"], temp, i_half + ib, vds=0.4)
    v_copy = b["vcasp"] + copy_cascode.vgs
    copy = bias(table, d["mirror"], temp, i_half + ib, vds=vdd - v_copy)
    copy_cascode = bias(table, d["copy_cascode"], temp, i_half + ib, vds=v_copy - amp_in.vgs)
    sink_cascode = bias(table, d["sink_cascode"], temp, ib, vds=0.4)
    sink_cascode = bias(table, d["sink_cascode"], temp, ib,
                        vds=max(0.05, amp_in.vgs - (b["vcasn"] - sink_cascode.vgs)),
                        vsb=b["vcasn"] - sink_cascode.vgs)

    # gate node: the loop's dominant pole
    r_gate = 1 / (partner.gds + pullup.gds)
    c_mim = mim_units * mim_capacitance(config["mim"]["w"], config["mim"]["l"])
    c_gate = c_mim + ms.cgg + partner.cdb + pullup.cdb + partner.cgd + pullup.cgd
    a = eq.current_amp_gain(ms.gm, 1 / partner.gds, 1 / pullup.gds)
    k = 1 / amp_fingers
    t0 = eq.loop_gain(a, k)
    dominant = eq.pole(1 / r_gate, c_gate)

    # every other pole in the loop
    poles = {
        "tail": eq.pole(2 * (half.gm + half.gmb + switch.gm + switch.gmb),
                        2 * (half.cgs + half.csb + switch.cgs + switch.csb) + ms.cdb),
        "fold": eq.pole(cascode.gm + cascode.gmb,
                        half.cdb + switch.cdb + mirror.cdb + cascode.csb + cascode.cgs),
        "mirror_gate": eq.pole(mirror.gm, 3 * mirror.cgg + cascode.cdb + sink_cascode.cdb),
        "copy": eq.pole(copy_cascode.gm + copy_cascode.gmb,
                        copy.cdb + copy_cascode.csb + copy_cascode.cgs),
        "amp_input": eq.pole(amp_in.gm, amp_in.cgg + partner.cgg + copy_cascode.cdb
                             + sink_cascode.cdb),
    }
    fc, pm = eq.crossover(t0, dominant, list(poles.values()))
    lag = eq.extra_lag(fc, list(poles.values()))
    gain_10k = abs(eq.loop_response(1e4, t0, dominant, list(poles.values())))
    ro = 1 / ms.gds
    c_s = eq.source_capacitance(2 * half.csb, 2 * switch.csb, ms.cdb)
    return {
        "itail": i_tail, "itail_ratio": i_tail / iref, "a": a, "k": k, "t0": t0,
        "rof": eq.output_resistance(0.0, a, ro, k), "ro": ro,
        "dominant": dominant, "crossover": fc, "pm": pm, "lag": lag, "gain_10k": gain_10k,
        "poles": poles, "c_gate": c_gate, "c_mim": c_mim, "c_s": c_s,
        "v_tail": v_tail, "v_gate": v_gate, "v_dp": v_dp, "v_sense": v_sense,
        "gm_ms": ms.gm,
    }


def worst(predictions, key, lowest=True):
    """The corner with the least (or greatest) value of one figure, and that value."""
    if not predictions:
        raise ValueError("no corners to pick from")
    pick = min if lowest else max
    name = pick(predictions, key=lambda corner: predictions[corner][key])
    return name, predictions[name][key]


def size(config, record, tables):
    """Pick the input diode's fingers and the gate-node MIM units.

    Candidates go from the least MIM area up, and from the largest k down. The first
    that keeps the summed lag and the 10 kHz loop gain at every corner is taken.
    """
    search = config["search"]
    pair = _pair_spec(record, config["pair"]["record"])
    tried = []
    for mim_units in search["mim_units"]:
        for amp_fingers in search["amp_fingers"]:
            predictions = {}
            for name, process, temp in CORNERS:
                predictions[name] = predict(tables[process], temp, config, pair, amp_fingers,
                                            mim_units)
            lag_corner, lag = worst(predictions, "lag", lowest=False)
            gain_corner, gain = worst(predictions, "gain_10k")
            tried.append((amp_fingers, mim_units, lag, lag_corner, gain, gain_corner))
            print(f"tail_n: k = 1/{amp_fingers}, {mim_units} MIM units: worst lag {lag:.1f} deg "
                  f"at {lag_corner}, worst 10 kHz loop gain {gain:.0f} at {gain_corner}", flush=True)
            if lag <= search["max_lag"] and gain >= search["min_gain_10k"]:
                return {"amp_fingers": amp_fingers, "mim_units": mim_units,
                        "predictions": predictions, "tried": tried}
    raise ValueError("no candidate keeps the lag and the 10 kHz loop gain at every corner")


def _pair_spec(record, cell):
    entry = record[cell]
    return {"device": entry["device"], "l": entry["l"], "fingers": entry["fingers"]}


def load_config(path=ROOT / "sizing" / "tail_n.toml"):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def load_tables(root=None):
    return {process: gmid.load(process, root=root) for process in PROCESSES}

