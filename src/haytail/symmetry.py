"""Symmetry of the input-pair cells after extraction."""

import argparse
import csv
import json
import math
import re
import tomllib
from pathlib import Path

from haytail import gmid
from haytail.design import tail

ROOT = Path(__file__).resolve().parents[2]
FREQUENCY = 10e3
TYPICAL = "tt_27"
CELLS = ("ht_pair_n", "ht_pair_p")
NETS = {"ht_pair_n": ("TAIL", "INP", "INN", "SW", "VSS"),
        "ht_pair_p": ("TAIL", "INP", "INN", "SW", "VDD", "VSS")}
ROWS = {"ht_pair_n": "pair_n_cm", "ht_pair_p": "pair_p_cm"}

# the hand point may differ from the bench by this much; a factor of 2 in the current is 6 dB
HAND_TOLERANCE_DB = 1.0

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt])?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value, suffix = match.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


def read_capacitances(path):
    """Coupling capacitances of an extracted cell, in F, keyed by the sorted net pair."""
    caps = {}
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or line.startswith(("*", "+", ".subckt", ".ends", "X")):
            continue
        if line.startswith("C") and len(fields) == 4:
            key = tuple(sorted(fields[1:3]))
            try:
                caps[key] = caps.get(key, 0.0) + spice_number(fields[3])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            continue
        raise ValueError(f"{path}:{number}: cannot read {line!r}")
    if not caps:
        raise ValueError(f"{path}: no coupling capacitance")
    return caps


def coupling(caps, first, second):
    return caps.get(tuple(sorted((first, second))), 0.0)


def drain_rows(caps, nets):
    """Each other net with its capacitance to DP and to DN, and DP less DN."""
    rows = []
    for net in nets:
        dp, dn = coupling(caps, "DP", net), coupling(caps, "DN", net)
        rows.append((net, dp, dn, dp - dn))
    return rows


def tail_difference(caps):
    """DP less DN capacitance to the tail."""
    return coupling(caps, "DP", "TAIL") - coupling(caps, "DN", "TAIL")


def input_difference(caps):
    """DP less DN capacitance to both inputs together."""
    return sum(coupling(caps, "DP", net) - coupling(caps, "DN", net) for net in ("INP", "INN"))


def effective_difference(caps, follow):
    """DP less DN capacitance that common mode drives, with the tail at follow times VCM."""
    return follow * tail_difference(caps) + input_difference(caps)


def hand_cmrr_db(gm, difference, frequency=FREQUENCY):
    """gm over the common mode to differential transconductance of a capacitance difference."""
    if gm <= 0:
        raise ValueError(f"gm {gm} S is not positive")
    if difference == 0:
        return math.inf
    return 20 * math.log10(gm / (2 * math.pi * frequency * abs(difference)))


def follower_gain(point):
    """Tail voltage over VCM for a pair held at constant total current."""
    return point.gm / (point.gm + point.gmb + point.gds)


def bench_parameters(path):
    """The .param values of a deck, as numbers."""
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                name, _, value = item.partition("=")
                if not value:
                    raise ValueError(f"{path}: cannot read .param item {item!r}")
                params[name] = spice_number(value)
    if not params:
        raise ValueError(f"{path}: no .param line")
    return params


def pair_point(table, cell, record, params, temp=27, vdd=1.8):
    """One pair half at the bench's bias, from the gm/ID tables."""
    entry = record[cell]
    spec = {"device": entry["device"], "l": entry["l"], "fingers": entry["fingers"]}
    side = cell[-1]
    vcm, vd, current = params[f"vcm_{side}"], params[f"vd_{side}"], params["itail"] / 2

    # source node where the half's gate voltage and body effect meet, from the half's own rail
    nfet = entry["device"].startswith("nfet")
    near = (lambda v: v) if nfet else (lambda v: vdd - v)
    node, half = tail.tail_node(table, spec, temp, current, near(vcm), near(vd),
                                 start=near(vcm) - (0.45 if nfet else 0.85))
    source = near(node)
    return half, source


def read_values(path, rows, corners):
    """Figures of signoff's values.csv, {row: {corner: value}}, for every row and corner."""
    found = {row: {} for row in rows}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for record in reader:
            if record["row"] in found:
                try:
                    found[record["row"]][record["where"]] = float(record["value"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: row {record['row']} at {record['where']} "
                                     f"has no number: {record['value']!r}") from None
    for row in rows:
        absent = [corner for corner in corners if corner not in found[row]]
        if absent:
            raise ValueError(f"{path}: row {row} has no figure at {', '.join(absent)}")
    return found


def least(values):
    """The corner with the least figure, and that figure."""
    if not values:
        raise ValueError("no figures to pick from")
    corner = min(values, key=values.get)
    return corner, values[corner]


def check_hand_point(hand, bench, tolerance=HAND_TOLERANCE_DB):
    """A problem line where the hand point and the bench differ by more than the tolerance."""
    if abs(hand - bench) > tolerance:
        return f"hand {hand:.2f} dB against bench {bench:.2f} dB differs by more than {tolerance} dB"
    return None


def render(cells, values, corners, version):
    """The report, as markdown."""
    lines = [
        "# Symmetry of the input-pair cells",
        "",
        "Each pair cell turns common mode into differential drain current only through what differs "
        "between its two drains. The drawn cells order every channel's met2 tracks DP, TAIL, DN and "
        "the gate tracks INP, SW, INN, so both drains lie beside the tail and each input is reached "
        "from its own row. The met3 straps over the two dummy columns mirror each other with DP "
        "and DN exchanged, so both drains take the inner place beside the array.",
        "",
        "Each cell alone must hold at least 100 dB from Gm to the common mode to differential "
        "transconductance at 10 kHz, which is a tenth of the 80 dB cmrr row in amplitude. The "
        "testbench `benches/pair_cm.sp` drives the extracted cell with an ideal tail current and "
        "holds both drains with ideal sources.",
        "",
        "## Extracted capacitance of each drain",
        "",
        "The capacitances are Magic's coupling capacitances in fF, and the last column is DP "
        "less DN in aF. Under common mode only the nets that move count, which are the two "
        "inputs and the tail, so the differences to INP, INN and TAIL make up the ΔC of the "
        "hand check below.",
        "",
    ]
    for cell, data in cells.items():
        lines += [f"### `{cell}`", "", "| net | DP (fF) | DN (fF) | DP less DN (aF) |",
                  "| --- | ---: | ---: | ---: |"]
        for net, dp, dn, difference in data["rows"]:
            lines.append(f"| {net} | {dp * 1e15:.3f} | {dn * 1e15:.3f} | {difference * 1e18:+.1f} |")
        lines.append(f"| DN to DP | {data['between'] * 1e15:.3f} | | |")
        lines.append("")

    lines += ["## Common mode to differential current at every corner", "",
              "| corner | `ht_pair_n` (dB) | `ht_pair_p` (dB) |", "| --- | ---: | ---: |"]
    for corner in corners:
        lines.append("| " + corner + " | " + " | ".join(
            f"{values[ROWS[cell]][corner]:.2f}" for cell in cells) + " |")
    lines.append("")
    for cell in cells:
        corner, value = least(values[ROWS[cell]])
        lines.append(f"The least figure of `{cell}` is {value:.2f} dB at {corner}, against at least 100 dB.")
    lines += ["", "## Hand check at tt 27 C", "",
              "The hand figure is gm / (2π f ΔC) with gm of one half and its follower gain "
              "gm / (gm + gmb + gds) from the gm/ID tables at the testbench's bias, and ΔC the "
              "difference above with the tail term scaled by that gain. The tail follows VCM by "
              "that gain only, because the body stays at the supply.", "",
              "| cell | gm (uS) | follower gain | tail term (aF) | input term (aF) | ΔC (aF) | "
              "hand (dB) | testbench (dB) |",
              "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for cell, data in cells.items():
        hand = data["hand"]
        lines.append(f"| `{cell}` | {hand['gm'] * 1e6:.3f} | {hand['follow']:.3f} | "
                     f"{hand['tail'] * 1e18:+.2f} | {hand['inputs'] * 1e18:+.2f} | "
                     f"{hand['difference'] * 1e18:+.2f} | {hand['hand_db']:.2f} | "
                     f"{values[ROWS[cell]][TYPICAL]:.2f} |")
    lines += ["", "## Runs", "",
              f"Every figure comes from one `make signoff` (signoff {version}, `signoff run "
              "signoff/haytail_ota.toml`): the capacitances from its extracted netlists in "
              "`build/signoff/haytail_ota/netlists`, the corner figures from its `spec/values.csv`. "
              "`make pair-report` wrote this file from them and fails where the hand figure and the "
              f"testbench differ by more than {HAND_TOLERANCE_DB:g} dB. Mismatch was not simulated "
              "for these rows.", ""]
    return "\n".join(lines)


def build_report(signoff_dir, bench, record, table):
    """Gather the figures and the hand point, and render the report."""
    signoff_dir = Path(signoff_dir)
    report = json.loads((signoff_dir / "report.json").read_text())
    corners = [tail.corner_name(process, temp) for process in tail.PROCESSES for temp in tail.TEMPS]
    values = read_values(signoff_dir / "spec" / "values.csv", [ROWS[c] for c in CELLS], corners)
    params = bench_parameters(bench)
    cells, problems = {}, []
    for cell in CELLS:
        caps = read_capacitances(signoff_dir / "netlists" / f"{cell}.spice")
        half, _ = pair_point(table, cell, record, params)
        follow = follower_gain(half)
        difference = effective_difference(caps, follow)
        hand_db = hand_cmrr_db(half.gm, difference)
        problem = check_hand_point(hand_db, values[ROWS[cell]][TYPICAL])
        if problem:
            problems.append(f"{cell}: {problem}")
        cells[cell] = {
            "rows": drain_rows(caps, NETS[cell]),
            "between": coupling(caps, "DP", "DN"),
            "hand": {"gm": half.gm, "follow": follow, "tail": tail_difference(caps),
                     "inputs": input_difference(caps), "difference": difference,
                     "hand_db": hand_db},
        }
    return render(cells, values, corners, report.get("version", "unknown")), problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.symmetry",
                                     description="report the pair cells' symmetry after extraction")
    parser.add_argument("--signoff", default="build/signoff/haytail_ota")
    parser.add_argument("--bench", default=str(ROOT / "benches" / "pair_cm.sp"))
    parser.add_argument("--record", default=str(ROOT / "sizing" / "hand.toml"))
    parser.add_argument("--out", default=str(ROOT / "reports" / "pair_symmetry.md"))
    args = parser.parse_args(argv)

    with open(args.record, "rb") as handle:
        record = tomllib.load(handle)
    text, problems = build_report(args.signoff, args.bench, record, gmid.load("tt"))
    Path(args.out).write_text(text)
    print(f"symmetry: wrote {args.out}")
    for problem in problems:
        print(f"symmetry: {problem}")
    if problems:
        raise SystemExit("symmetry: the hand point misses the testbench")


if __name__ == "__main__":
    main()
