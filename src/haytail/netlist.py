"""Cell netlists rendered from the Jinja2 templates in cells/templates."""

import argparse
import json
import tomllib
from pathlib import Path

import jinja2

from haytail.design import tail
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


def rail(spec):
    """Supply net of a device's source and body: VSS for an nfet, VDD for a pfet."""
    return "VSS" if tail.rail_sign(spec["device"]) > 0 else "VDD"


def cascode_pin(spec):
    return "VCASN" if tail.rail_sign(spec["device"]) > 0 else "VCASP"


def bias_pin(spec):
    return "NBIAS" if tail.rail_sign(spec["device"]) > 0 else "PBIAS"


def render_tail(polarity, design, templates, width=5.0):
    """Netlist of one tail loop, from one template for both polarities."""
    cell = f"ht_tail_{polarity}"
    entry = design[cell]
    if tail.loop_sign(entry["devices"]) != -1:
        raise tail.SizingError(f"{cell}: the current amplifier's sense makes the loop positive")
    return _environment_with_rails(templates).get_template("ht_tail.spice.j2").render(
        cell=cell, pair=polarity.upper(), d=entry["devices"], amp_fingers=entry["amp_fingers"],
        mim_units=entry["mim_units"], mim=entry["mim"], width=_um(width), um=_um)


def render_fold(design, templates, width=5.0):
    """Netlist of the summing stage, from the fold's sizing."""
    return _environment_with_rails(templates).get_template("ht_fold.spice.j2").render(
        d=design["ht_fold"]["devices"], replica=design["ht_fold"]["replica"], width=_um(width),
        um=_um)


def render_bias(design, templates, width=5.0):
    """Netlist of the bias cell: references, copies, cascode gates and the switch-gate replica."""
    return _environment_with_rails(templates).get_template("ht_bias.spice.j2").render(
        b=design["ht_bias"]["cell"], r=design["ht_bias"]["replica"], width=_um(width), um=_um)


def render_top(templates):
    """Netlist of the whole block, instances of the cells only."""
    return environment(templates).get_template("haytail_ota.spice.j2").render()


def _environment_with_rails(templates):
    env = environment(templates)
    env.globals.update(rail=rail, cascode_pin=cascode_pin, bias_pin=bias_pin)
    return env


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
    rendered = {f"ht_tail_{polarity}": render_tail(polarity, design, templates)
                for polarity in ("n", "p")}
    rendered["ht_fold"] = render_fold(design, templates)
    rendered["ht_bias"] = render_bias(design, templates)
    rendered["haytail_ota"] = render_top(templates)
    for cell, text in rendered.items():
        path = Path(args.out) / f"{cell}.spice"
        path.write_text(text)
        print(f"netlist: wrote {path}")


if __name__ == "__main__":
    main()
