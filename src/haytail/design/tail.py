"""Sizing of the N and P tail loops from the gm/ID tables."""

import tomllib
from pathlib import Path

from haytail import gmid
from haytail.design import device
from haytail.design import equations as eq

ROOT = Path(__file__).resolve().parents[3]

# kit's nominal cap_mim_m3_1: capacitance per area and the edge it adds to W and L
MIM_CA = 2e-15
MIM_DW = 0.15

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (27, -40, 85)

# the sensed mirror, its cascode and the IB sink of each loop, as the fold sizing names them
FOLD_SIDES = {
    "n": {"mirror": "top", "cascode": "top_cascode", "sink": "nsink",
          "sink_cascode": "nsink_cascode"},
    "p": {"mirror": "bottom", "cascode": "bottom_cascode", "sink": "psink",
          "sink_cascode": "psink_cascode"},
}


class SizingError(ValueError):
    """A sizing file that is missing, unreadable or inconsistent."""


def corner_name(process, temp):
    """Corner names as the specification table writes them."""
    return f"{process}_{'m' + str(-temp) if temp < 0 else temp}"


CORNERS = [(corner_name(p, t), p, t) for p in PROCESSES for t in TEMPS]


def mim_capacitance(w, l):
    """One cap_mim_m3_1 of W x L um, nominal, in F."""
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


def rail_sign(device):
    """+1 for a device whose current rises with its gate voltage (nfet), -1 for a pfet."""
    if device.startswith("nfet"):
        return 1
    if device.startswith("pfet"):
        return -1
    raise SizingError(f"unknown device type {device!r}")


def loop_sign(devices):
    """Sign of the loop transmission at DC: -1 for negative feedback.

    A rising sensed current drives the amplifier's partner, which pulls the gate node
    of Ms toward its own rail (down for an nfet partner), and Ms turns that into tail
    current with its own sign.
    """
    pull = -rail_sign(devices["amp"]["device"])
    return rail_sign(devices["ms"]["device"]) * pull


def rail_distance(loop):
    """Voltage from Ms's own rail: VSS for the N loop, VDD for the P loop."""
    vdd = loop["bias"]["vdd"]
    return (lambda v: v) if loop["polarity"] == "n" else (lambda v: vdd - v)


def pair_drain(table, temp, loop):
    """The sensed mirror device, its cascode, and the pair drains' voltage from Ms's rail."""
    b = loop["bias"]
    d = loop["devices"]
    i_half = eq.tail_current(b["iref"]) / 2
    fold_gate = b["vdd"] - rail_distance(loop)(b["vcas_fold"])
    mirror, cascode, drain = device.sensed_mirror(table, temp, d["mirror"], d["cascode"],
                                                  i_half + b["ib"], b["ib"], fold_gate)
    return mirror, cascode, b["vdd"] - drain


def tail_node(table, pair, temp, current, gate, drain, start=0.3):
    """Source node of a conducting pair half, from its own rail, with the body effect."""
    node = start
    for _ in range(40):
        half = device.bias(table, pair, temp, current, vds=drain - node, vsb=node)
        node = 0.5 * node + 0.5 * (gate - half.vgs)
    return node, half


def predict(table, temp, loop, pair, amp_fingers, mim_units, point="bias", vsw=None):
    """Operating point, poles and loop figures of one tail loop at one corner.

    Every voltage is taken from Ms's own rail (VSS for the N loop, VDD for the P loop),
    so both loops run through the same lines. point names the [bias] or [loop] table
    of the loop's sizing file: the tail bench's or the tailloop bench's input voltages.
    vsw, in volts from VSS, is the switch gates' node where the table gives none: on the
    tailloop bench it is the replica's, which moves with the corner.
    """
    b = loop["bias"]
    d = loop["devices"]
    vdd, iref, ib = b["vdd"], b["iref"], b["ib"]
    near = rail_distance(loop)
    if vsw is None:
        if "vsw" not in loop[point]:
            raise SizingError(f"tail_{loop['polarity']}: [{point}] has no vsw, and no gate node "
                              "was given")
        vsw = loop[point]["vsw"]
    vcm, vsw = near(loop[point]["vcm"]), near(vsw)
    fold_gate = vdd - near(b["vcas_fold"])
    sink_gate = near(b["vcas_sink"])
    i_half = eq.tail_current(iref) / 2
    i_tail = 2 * i_half
    i_k = iref / amp_fingers

    # sensed mirror and its cascode fix the pair drains
    mirror, cascode, v_dp = pair_drain(table, temp, loop)

    # tail node: the pair halves or the switch halves, whichever gate sits further from the rail
    gate, other = max(vcm, vsw), min(vcm, vsw)
    v_tail, half = tail_node(table, pair, temp, i_half, gate, v_dp)
    switch = device.at_vgs(table, pair, temp, max(0.0, other - v_tail), vds=v_dp - v_tail,
                           vsb=v_tail)

    # tail device and the current amplifier
    ms = device.bias(table, d["ms"], temp, i_tail, vds=v_tail)
    v_gate = ms.vgs
    amp_in = device.bias(table, d["amp"], temp, iref, vds=0.5, fingers=amp_fingers)
    amp_in = device.bias(table, d["amp"], temp, iref, vds=amp_in.vgs, fingers=amp_fingers)
    partner = device.bias(table, d["amp"], temp, i_k, vds=v_gate, fingers=1)
    pullup = device.bias(table, d["pullup"], temp, i_k, vds=vdd - v_gate, fingers=1)

    # copy path into the amplifier's input
    copy_cascode = device.bias(table, d["copy_cascode"], temp, i_half + ib, vds=0.4)
    copy_drain = fold_gate - copy_cascode.vgs
    copy = device.bias(table, d["mirror"], temp, i_half + ib, vds=copy_drain)
    copy_cascode = device.bias(table, d["copy_cascode"], temp, i_half + ib,
                               vds=max(0.05, vdd - copy_drain - amp_in.vgs), vsb=copy_drain)
    sink_cascode = device.bias(table, d["sink_cascode"], temp, ib, vds=0.4)
    sink_node = sink_gate - sink_cascode.vgs
    sink_cascode = device.bias(table, d["sink_cascode"], temp, ib,
                               vds=max(0.05, amp_in.vgs - sink_node), vsb=sink_node)

    # gate node: the loop's dominant pole
    r_gate = 1 / (partner.gds + pullup.gds)
    c_mim = mim_units * mim_capacitance(loop["mim"]["w"], loop["mim"]["l"])
    c_gate = c_mim + ms.cgg + partner.cdb + pullup.cdb + partner.cgd + pullup.cgd
    a = eq.current_amp_gain(ms.gm, 1 / partner.gds, 1 / pullup.gds)
    k = 1 / amp_fingers
    beta = eq.BETA * sensed_share(table, temp, d, mirror, ib)
    t0 = eq.loop_gain(a, k, beta)
    dominant = eq.pole(1 / r_gate, c_gate)

    # every other pole in the loop; the sensed gate carries both mirror devices and the copy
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
    rof = eq.output_resistance(0.0, a, ro, k, beta)
    c_s = eq.source_capacitance(2 * half.csb, 2 * switch.csb, ms.cdb)

    # admittance into Ms's drain and common-mode current into the drains at 10 kHz; the
    # switch halves' gates stay put, so their Cgs loads the tail node too
    t_10k = eq.loop_response(1e4, t0, dominant, list(poles.values()))
    feedthrough = eq.drain_feedthrough(1e4, ms.gm, ms.cgd, r_gate, dominant)
    yof = eq.drain_admittance(1e4, ro, ms.cdb, feedthrough, t_10k)
    ycm = eq.common_mode_current(1e4, ro, c_s + 2 * switch.cgs, 2 * half.cgd, feedthrough,
                                 follower_gain(half), t_10k)
    return {
        "itail": i_tail, "itail_ratio": i_tail / iref, "a": a, "k": k, "t0": t0,
        "rof": rof, "ro": ro, "flatness": follower_gain(half) / (rof * i_tail),
        "dominant": dominant, "crossover": fc, "pm": pm, "lag": lag, "gain_10k": gain_10k,
        "poles": poles, "c_gate": c_gate, "c_mim": c_mim, "c_s": c_s, "c_ms": ms.cdb,
        "ycm_10k": float(abs(ycm)), "yof_10k": float(abs(yof)), "c_gd_ms": ms.cgd,
        "r_gate": r_gate,
        "v_tail": v_tail, "v_gate": v_gate, "v_dp": v_dp, "v_sense": vdd - mirror.vgs,
        "gm_ms": ms.gm, "sign": loop_sign(d), "beta": beta,
    }


def sensed_share(table, temp, devices, mirror, ib):
    """Part of the sensed half's signal current that its mirror device carries.

    The floating IB device has its source on the bottom mirror's gate, so a change of
    that gate moves the floating current as well, and the P half's signal splits
    between the mirror device (gm) and the floating device (gm + gmb). The top
    mirror's gate sees only the floating device's drain.
    """
    if "float" not in devices:
        return 1.0
    floating = device.bias(table, devices["float"], temp, ib, vds=0.3, vsb=mirror.vgs)
    return mirror.gm / (mirror.gm + floating.gm + floating.gmb)


def follower_gain(half):
    """How far the tail node follows the inputs: gm / (gm + gmb + gds) of a pair half."""
    return half.gm / (half.gm + half.gmb + half.gds)


def worst(predictions, key, lowest=True):
    """The corner with the least (or greatest) value of one figure, and that value."""
    if not predictions:
        raise ValueError("no corners to pick from")
    pick = min if lowest else max
    name = pick(predictions, key=lambda corner: predictions[corner][key])
    return name, predictions[name][key]


def size(loop, record, tables, gates):
    """Pick the input diode's fingers and the gate-node MIM units of one loop.

    Candidates go from the least MIM area up, and from the largest k down. The first
    that keeps the summed lag and the 10 kHz loop gain at every corner, at the tailloop
    bench's inputs, is taken. gates holds the switch gates' node at each corner.
    """
    if loop_sign(loop["devices"]) != -1:
        raise SizingError(f"the {loop['polarity'].upper()} loop as drawn is positive feedback: "
                          f"its amplifier ({loop['devices']['amp']['device']}) pulls the gate of "
                          f"Ms ({loop['devices']['ms']['device']}) the way that raises the tail")
    search = loop["search"]
    name = f"tail_{loop['polarity']}"
    pair = pair_spec(record, loop["pair"]["record"])
    tried = []
    for mim_units in search["mim_units"]:
        for amp_fingers in search["amp_fingers"]:
            predictions = {}
            for corner, process, temp in CORNERS:
                predictions[corner] = predict(tables[process], temp, loop, pair, amp_fingers,
                                              mim_units, point="loop", vsw=gates[corner])
            lag_corner, lag = worst(predictions, "lag", lowest=False)
            gain_corner, gain = worst(predictions, "gain_10k")
            tried.append((amp_fingers, mim_units, lag, lag_corner, gain, gain_corner))
            print(f"{name}: k = 1/{amp_fingers}, {mim_units} MIM units: worst lag {lag:.1f} deg "
                  f"at {lag_corner}, worst 10 kHz loop gain {gain:.0f} at {gain_corner}", flush=True)
            if lag <= search["max_lag"] and gain >= search["min_gain_10k"]:
                at_bias = {corner: predict(tables[process], temp, loop, pair, amp_fingers,
                                           mim_units, point="bias")
                           for corner, process, temp in CORNERS}
                return {"amp_fingers": amp_fingers, "mim_units": mim_units,
                        "predictions": at_bias, "loop_predictions": predictions, "tried": tried}
    raise ValueError(f"{name}: no candidate keeps the lag and the 10 kHz loop gain at every corner")


def pair_spec(record, cell):
    try:
        entry = record[cell]
        return {"device": entry["device"], "l": entry["l"], "fingers": entry["fingers"]}
    except KeyError as missing:
        raise SizingError(f"the pair record has no {missing} for {cell}") from None


def assemble(config, fold_config, fold_result):
    """One loop's sizing file completed with the fold's shared bias and chosen devices."""
    polarity = config.get("polarity")
    if polarity not in FOLD_SIDES:
        raise SizingError(f"polarity must be 'n' or 'p', not {polarity!r}")
    sides = FOLD_SIDES[polarity]
    shared = fold_config["bias"]
    vcas = {"n": (shared["vcasp"], shared["vcasn"]), "p": (shared["vcasn"], shared["vcasp"])}
    loop = dict(config)
    loop["bias"] = dict(config["bias"], vdd=shared["vdd"], ib=shared["ib"],
                        vcas_fold=vcas[polarity][0], vcas_sink=vcas[polarity][1])
    loop["devices"] = dict(config["devices"], mirror=fold_result[sides["mirror"]],
                           cascode=fold_config["devices"][sides["cascode"]],
                           sink=fold_result[sides["sink"]],
                           sink_cascode=fold_config["devices"][sides["sink_cascode"]])

    # the floating IB's source sits on the bottom mirror's gate, so it shares the P loop's signal
    if polarity == "p" and "float" in fold_config["devices"]:
        loop["devices"]["float"] = fold_config["devices"]["float"]
    for role, spec in loop["devices"].items():
        for key in ("device", "l"):
            if key not in spec:
                raise SizingError(f"tail_{polarity}: device {role} has no {key}")
    if config["bias"]["iref"] != shared["i_half"]:
        raise SizingError(f"tail_{polarity}: Iref {config['bias']['iref']:g} A does not give the "
                          f"fold's half current {shared['i_half']:g} A")
    return loop


def load_toml(path, sections):
    """A sizing file, with the sections it must have."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"sizing file {path} cannot be read: {error}") from None
    missing = [section for section in sections if section not in data]
    if missing:
        raise SizingError(f"sizing file {path} has no {', '.join(missing)}")
    return data


def load_config(polarity="n", path=None):
    path = path or ROOT / "sizing" / f"tail_{polarity}.toml"
    config = load_toml(path, ("polarity", "bias", "loop", "pair", "devices", "mim", "search"))
    if config["polarity"] != polarity:
        raise SizingError(f"{path} sizes the {config['polarity']!r} loop, not {polarity!r}")
    return config


def load_tables(root=None):
    return {process: gmid.load(process, root=root) for process in PROCESSES}
