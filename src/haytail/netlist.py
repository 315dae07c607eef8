"""Cell netlists rendered from the Jinja2 templates in cells/templates."""

import argparse
import json
import tomllib
from pathlib import Path

import jinja2

from haytail.layout import pair

ROOT = Path(__file__).resolve().parents[2]
PAIR_ROLES = {
    "A": "pair half on INP",
    "B": "pair half on INN",
    "C": "switch half into DP",
    "D": "switch half into DN",
}


def environment(templates):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(templates)),
                              undefined=jinja2.StrictUndefined, trim_blocks=True,
                              lstrip_blocks=True, keep_trailing_newline=True)


def render_pair(cell, record, templates):
    """Netlist of one pair cell, one device line per finger."""
    spec = pair.spec_from_record(cell, record)
    entry = record[cell]
    devices = [{"name": f"M{letter}", "role": PAIR_ROLES[letter], "gate": gate, "drain": drain}
               for letter, (gate, drain) in pair.DEVICES.items()]
    dummies = 2 * spec.rows * 2
    return environment(templates).get_template("ht_pair.spice.j2").render(
        cell=cell, device=entry["device"], device_model=entry["device"],
        finger_w=_um(entry["finger_w"]), l=_um(entry["l"]), fingers=spec.fingers,
        ports=spec.ports, body=spec.body, devices=devices, dummies=dummies)


def render_design(cell, design, templates, width=5.0):
    """Netlist of a cell that the sizing loop sized, from the sizing record."""
    entry = design["ht_tail_n"]
    return environment(templates).get_template(f"{cell}.spice.j2").render(
        d=entry["devices"], amp_fingers=entry["amp_fingers"], mim_units=entry["mim_units"],
        mim=entry["mim"], width=_um(width), um=_um)


def _um(value):
    return f"{value:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the cell netlists")
    parser.add_argument("--record", default=str(ROOT / "sizing" / "hand.toml"))
    parser.add_argument("--design", default="build/design.json")
    parser.add_argument("--out", default=str(ROOT / "cells"))
    args = parser.parse_args(argv)
    with open(args.record, "rb") as handle:
        record = tomllib.load(handle)
    templates = ROOT / "cells" / "templates"
    for cell in ("ht_pair_n", "ht_pair_p"):
        path = Path(args.out) / f"{cell}.spice"
        path.write_text(render_pair(cell, record, templates))
        print(f"netlist: wrote {path}")
    with open(args.design) as handle:
        design = json.load(handle)
    for cell in ("ht_tail_n", "ht_fold"):
        path = Path(args.out) / f"{cell}.spice"
        path.write_text(render_design(cell, design, templates))
        print(f"netlist: wrote {path}")


if __name__ == "__main__":
    main()
