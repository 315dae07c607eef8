"""Exit band and handover of the two input pairs."""

from pathlib import Path

from scipy.optimize import brentq

from haytail.design import equations as eq
from haytail.design import device, tail

ROOT = Path(__file__).resolve().parents[3]


def load_config(path=None):
    path = path or ROOT / "sizing" / "handover.toml"
    config = tail.load_toml(path, ("replica", "handover", "search"))
    for section, keys in (("replica", ("irep", "ms_fingers")),
                          ("handover", ("vcm", "step", "max_share", "min_margin", "min_p_room",
                                        "lowest_vcm")),
                          ("search", ("replica_fingers", "pair_fingers"))):
        missing = [key for key in keys if key not in config[section]]
        if missing:
            raise tail.SizingError(f"sizing file {path} has no {', '.join(missing)} in [{section}]")
    return config


def split(table, pair, temp, current, gate, switch_gate, drain, body_on_source=False):
    """One side of a pair cell: a pair half and a switch half on one source node.

    Voltages are taken from the pair's own rail. Returns the source node, the pair
    half's point and the part of `current` that the two halves can carry; below 1
    the tail is starved, because even a source on the rail leaves too little gate.
    body_on_source puts the cell in its own well with the body on the source node.
    """
    top = max(gate, switch_gate)
    if not body_on_source:
        top = min(top, table.axes["vsb"][-1])

    def halves(node):
        vsb = 0.0 if body_on_source else node
        pair_half = device.at_vgs(table, pair, temp, max(gate - node, 0.0), vds=drain - node,
                                  vsb=vsb)
        switch_half = device.at_vgs(table, pair, temp, max(switch_gate - node, 0.0),
                                    vds=drain - node, vsb=vsb)
        return pair_half, switch_half

    def excess(node):
        pair_half, switch_half = halves(node)
        return pair_half.id + switch_half.id - current

    if excess(0.0) <= 0:
        pair_half, switch_half = halves(0.0)
        return 0.0, pair_half, (pair_half.id + switch_half.id) / current
    if excess(top) > 0:
        raise tail.SizingError(f"the source node lies above the table's VSB range of {top:g} V "
                               f"(gates {gate:.3f} and {switch_gate:.3f} V from the rail); "
                               "sweep the tables to a higher VSB")
    node = brentq(excess, 0.0, top, xtol=1e-7)
    return node, halves(node)[0], 1.0


def exit_point(table, pair, temp, current, drain):
    """Gate voltage from the rail at which a pair half carries `current` with its source on
    the rail: the input common mode at which Ms, its gate at the top, runs out of room."""
    return device.bias(table, pair, temp, current, vds=drain, vsb=0.0).vgs


def replica_gate(table, pair, temp, current, fingers):
    """Gate node of the diode-connected replica: `fingers` of the pair's unit carrying
    `current`, on a copy of Ms whose gate sits on VDD and which drops next to nothing."""
    spec = dict(pair, fingers=fingers)
    gate = 0.5
    for _ in range(8):
        gate = device.bias(table, spec, temp, current, vds=gate).vgs
    return gate


def sides(table, temp, loops, pairs):
    """Each side's rail view, drain voltage and half current at one corner."""
    result = {}
    for polarity in ("n", "p"):
        loop = loops[polarity]
        _, _, drain = tail.pair_drain(table, temp, loop)
        result[polarity] = {"near": tail.rail_distance(loop), "drain": drain,
                            "pair": pairs[polarity],
                            "current": eq.tail_current(loop["bias"]["iref"]) / 2}
    return result


def transconductance(table, temp, view, vcm, vsw):
    """gm of one side's pair half at an input common mode, and that side's tail supply."""
    near = view["near"]
    _, half, supply = split(table, view["pair"], temp, view["current"], near(vcm), near(vsw),
                            view["drain"])
    return half.gm, supply


def n_share(table, temp, views, vcm, vsw):
    """The N pair's part of Gm, and Gm itself."""
    gm_n, _ = transconductance(table, temp, views["n"], vcm, vsw)
    gm_p, _ = transconductance(table, temp, views["p"], vcm, vsw)
    return gm_n / (gm_n + gm_p), gm_n + gm_p


def gate_and_exits(table, temp, views, config, replica_fingers):
    """Gate node and both exits at one corner."""
    n, p = views["n"], views["p"]
    vdd = p["near"](0.0)
    n_exit = exit_point(table, n["pair"], temp, n["current"], n["drain"])
    p_exit = vdd - exit_point(table, p["pair"], temp, p["current"], p["drain"])
    vsw = replica_gate(table, n["pair"], temp, config["replica"]["irep"], replica_fingers)
    return {"vsw": vsw, "n_exit": n_exit, "p_exit": p_exit, "margin": vsw - n_exit,
            "p_room": p_exit - vsw}


def fading_share(f):
    """The fading pair's part of Gm, from the N pair's part f."""
    return min(f, 1 - f)


def predict(table, temp, loops, pairs, config, replica_fingers):
    """Exits, gate node, handover centre, and share and slope at the handover point."""
    h = config["handover"]
    views = sides(table, temp, loops, pairs)
    result = gate_and_exits(table, temp, views, config, replica_fingers)
    vsw = result["vsw"]

    # share and slope at the handover point
    f_low, _ = n_share(table, temp, views, h["vcm"] - h["step"], vsw)
    f_mid, gm = n_share(table, temp, views, h["vcm"], vsw)
    f_high, _ = n_share(table, temp, views, h["vcm"] + h["step"], vsw)

    # handover centre, where the two pairs carry equal Gm
    def balance(vcm):
        return n_share(table, temp, views, vcm, vsw)[0] - 0.5
    low, high = h["lowest_vcm"], h["vcm"] + 0.15
    centre = brentq(balance, low, high, xtol=1e-4) if balance(low) < 0 < balance(high) else None

    # the N tail at the lowest common mode, where only its switch holds it
    _, n_supply = transconductance(table, temp, views["n"], h["lowest_vcm"], vsw)
    return dict(result, share_06=fading_share(f_mid), dfdv_06=(f_high - f_low) / (2 * h["step"]),
                gm_06=gm, vcm_half=centre, n_supply=n_supply)


def corners(tables, loops, pairs, config, replica_fingers):
    return {name: predict(tables[process], temp, loops, pairs, config, replica_fingers)
            for name, process, temp in tail.CORNERS}


def pick_replica(tables, loops, pairs, config):
    """The replica that keeps the least margin above the N exit at every corner.

    Candidates are tried from the most fingers (least dense, least margin) down, so the
    first that holds the margin leaves the gate node lowest and the handover earliest.
    It must also keep the gate node far enough below the P exit. Returns its finger
    count and, for each candidate tried, its worst margin and corner.
    """
    h = config["handover"]
    views = {name: (tables[process], temp, sides(tables[process], temp, loops, pairs))
             for name, process, temp in tail.CORNERS}
    tried = []
    for fingers in sorted(config["search"]["replica_fingers"], reverse=True):
        margins = {name: gate_and_exits(table, temp, view, config, fingers)
                   for name, (table, temp, view) in views.items()}
        corner, margin = tail.worst(margins, "margin")
        _, room = tail.worst(margins, "p_room")
        tried.append((fingers, margin, corner))
        if margin >= h["min_margin"] and room >= h["min_p_room"]:
            return fingers, tried
    raise tail.SizingError("no replica candidate keeps the gate node "
                           f"{h['min_margin'] * 1e3:g} mV above the N exit and "
                           f"{h['min_p_room'] * 1e3:g} mV below the P exit at every corner")


def gates(tables, pairs, config, replica_fingers):
    """The replica's gate node at every corner, in volts from VSS."""
    return {name: replica_gate(tables[process], pairs["n"], temp, config["replica"]["irep"],
                               replica_fingers)
            for name, process, temp in tail.CORNERS}


def worst_share(tables, loops, pairs, config, replica_fingers):
    """The greatest fading share at the handover point over the corners, and its corner."""
    vcm = config["handover"]["vcm"]
    nodes = gates(tables, pairs, config, replica_fingers)
    shares = {}
    for name, process, temp in tail.CORNERS:
        views = sides(tables[process], temp, loops, pairs)
        f, _ = n_share(tables[process], temp, views, vcm, nodes[name])
        shares[name] = {"share": fading_share(f)}
    return tail.worst(shares, "share", lowest=False)


def pair_specs(record):
    """Both pair cells' device, length and fingers from the pair record."""
    return {"n": tail.pair_spec(record, "ht_pair_n"), "p": tail.pair_spec(record, "ht_pair_p")}


def size(tables, loops, record, config, loop_accepts):
    """Replica and N pair width for the handover.

    Each width gets its own replica. The narrowest width whose worst share meets the
    limit is taken if the N loop rule accepts it. Where it does not, or no width meets
    the limit, the drawn width stays, because a wider pair that still misses only costs
    area and lowers the loop's poles.
    loop_accepts(fingers, gates) runs the N loop's sizing rule on a pair of that width,
    with the switch gates on that width's replica.
    """
    drawn = record["ht_pair_n"]["fingers"]
    limit = config["handover"]["max_share"]
    pairs = pair_specs(record)
    widths = sorted(set(config["search"]["pair_fingers"]) | {drawn})
    study = {}
    for fingers in widths:
        trial = dict(pairs, n=dict(pairs["n"], fingers=fingers))
        replica, tried = pick_replica(tables, loops, trial, config)
        corner, share = worst_share(tables, loops, trial, config, replica)
        study[fingers] = {"replica_fingers": replica, "tried": tried, "worst_share": share,
                          "worst_corner": corner, "loop": None}
        print(f"handover: N pair of {fingers} fingers, replica of {replica}: worst share "
              f"{share:.3f} at {corner}", flush=True)

    # a wider pair only lowers the tail pole further, so the first width that meets the share
    # is the only one the loop rule needs to see
    chosen = drawn
    meeting = [fingers for fingers in widths if study[fingers]["worst_share"] <= limit]
    if meeting:
        entry = study[meeting[0]]
        widened = dict(pairs, n=dict(pairs["n"], fingers=meeting[0]))
        entry["loop"] = loop_accepts(meeting[0], gates(tables, widened, config,
                                                       entry["replica_fingers"]))
        print(f"handover: the N loop rule {'accepts' if entry['loop'] else 'refuses'} a pair of "
              f"{meeting[0]} fingers", flush=True)
        if entry["loop"]:
            chosen = meeting[0]
    entry = study[chosen]
    chosen_pairs = dict(pairs, n=dict(pairs["n"], fingers=chosen))
    predictions = corners(tables, loops, chosen_pairs, config, entry["replica_fingers"])
    return {"pair_fingers": chosen, "drawn_fingers": drawn, "met": entry["worst_share"] <= limit,
            "study": study, "predictions": predictions, **entry}
