"""Size the N tail loop and write the sizing record and the predictions."""

import argparse
import json
import tomllib
from pathlib import Path

from haytail.design import tail

ROOT = Path(__file__).resolve().parents[3]


def report(result, config):
    """Predictions of every corner as a markdown table."""
    lines = [
        "# Predictions of the N tail loop",
        "",
        "`make size` writes these predictions from the gm/ID tables (`python -m haytail.design`).",
        f"The sizing loop chose an input diode of {result['amp_fingers']} fingers, so k = "
        f"1/{result['amp_fingers']}, and {result['mim_units']} cap_mim_m3_1 unit(s) of "
        f"{config['mim']['w']} x {config['mim']['l']} um at the gate node of Ms.",
        f"Bias: VCM {config['bias']['vcm']} V, Iref {config['bias']['iref'] * 1e6:g} uA, "
        f"IB {config['bias']['ib'] * 1e6:g} uA, switch gate {config['bias']['vsw']} V.",
        "",
        "| corner | Itail (uA) | A | T at DC | Rof (GOhm) | crossover (MHz) | lag (deg) "
        "| margin (deg) | T at 10 kHz | lowest pole (MHz) | Cs (fF) | VTAIL (V) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, p in result["predictions"].items():
        lowest = min(p["poles"], key=p["poles"].get)
        lines.append(
            f"| {name} | {p['itail'] * 1e6:.3f} | {p['a']:.0f} | {p['t0']:.0f} | "
            f"{p['rof'] / 1e9:.3f} | {p['crossover'] / 1e6:.2f} | {p['lag']:.1f} | {p['pm']:.1f} | "
            f"{p['gain_10k']:.0f} | {p['poles'][lowest] / 1e6:.1f} ({lowest}) | "
            f"{p['c_s'] * 1e15:.0f} | {p['v_tail']:.3f} |")
    lines += ["", "Candidates tried, in order:", "",
              "| k | MIM units | worst lag (deg) | at | worst T at 10 kHz | at |",
              "| --- | --- | --- | --- | --- | --- |"]
    for fingers, units, lag, lag_corner, gain, gain_corner in result["tried"]:
        lines.append(f"| 1/{fingers} | {units} | {lag:.1f} | {lag_corner} | {gain:.0f} | {gain_corner} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.design", description="size the N tail loop")
    parser.add_argument("--tables", help="folder of the gm/ID tables (default build/tables)")
    parser.add_argument("--out", default="build/design.json")
    parser.add_argument("--report", default=str(ROOT / "reports" / "predictions.md"))
    args = parser.parse_args(argv)

    with open(ROOT / "sizing" / "hand.toml", "rb") as handle:
        record = tomllib.load(handle)
    config = tail.load_config()
    result = tail.size(config, record, tail.load_tables(args.tables))
    design = {"ht_tail_n": {
        "devices": config["devices"], "amp_fingers": result["amp_fingers"],
        "mim_units": result["mim_units"], "mim": config["mim"], "bias": config["bias"],
        "predictions": result["predictions"]}}
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(design, indent=1, sort_keys=True))
    Path(args.report).write_text(report(result, config))
    print(f"design: wrote {out} and {args.report}")


if __name__ == "__main__":
    main()
