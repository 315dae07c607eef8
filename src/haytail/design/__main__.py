"""Size the summing-stage mirrors and both tail loops, and write the predictions."""

import argparse
import json
import tomllib
from pathlib import Path

from haytail.design import fold, mismatch, tail

ROOT = Path(__file__).resolve().parents[3]


def loop_report(name, result, loop):
    """Predictions of one loop at every corner, and the candidates tried."""
    b = loop["bias"]
    lines = [
        f"## {name} tail loop",
        "",
        f"The sizing loop chose an input diode of {result['amp_fingers']} fingers, so k = "
        f"1/{result['amp_fingers']}, and {result['mim_units']} cap_mim_m3_1 unit(s) of "
        f"{loop['mim']['w']} x {loop['mim']['l']} um at the gate node of Ms.",
        f"The first table is at the tail bench's inputs (VCM {b['vcm']} V, switch gate "
        f"{b['vsw']} V), the second at the tailloop bench's (VCM {loop['loop']['vcm']} V, "
        f"switch gate {loop['loop']['vsw']} V), where the sizing rule is applied.",
        "",
    ]
    for predictions in (result["predictions"], result["loop_predictions"]):
        lines += [
            "| corner | Itail (uA) | A | T at DC | Rof (GOhm) | crossover (MHz) | lag (deg) "
            "| margin (deg) | T at 10 kHz | lowest pole (MHz) | Cs (fF) | tail node (V) |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        ]
        for corner, p in predictions.items():
            lowest = min(p["poles"], key=p["poles"].get)
            lines.append(
                f"| {corner} | {p['itail'] * 1e6:.3f} | {p['a']:.0f} | {p['t0']:.0f} | "
                f"{p['rof'] / 1e9:.3f} | {p['crossover'] / 1e6:.2f} | {p['lag']:.1f} | "
                f"{p['pm']:.1f} | {p['gain_10k']:.0f} | {p['poles'][lowest] / 1e6:.2f} ({lowest}) | "
                f"{p['c_s'] * 1e15:.0f} | {p['v_tail']:.3f} |")
        lines.append("")
    lines += ["Candidates tried, in order:", "",
              "| k | MIM units | worst lag (deg) | at | worst T at 10 kHz | at |",
              "| --- | --- | --- | --- | --- | --- |"]
    for fingers, units, lag, lag_corner, gain, gain_corner in result["tried"]:
        lines.append(f"| 1/{fingers} | {units} | {lag:.1f} | {lag_corner} | {gain:.0f} | {gain_corner} |")
    return lines + [""]


def fold_report(result, config):
    """Mirror and sink choices, their matching and the headroom at every corner."""
    b = config["bias"]
    lines = [
        "## Summing-stage mirrors",
        "",
        f"Each mirror device carries Itail/2 + IB = {(b['i_half'] + b['ib']) * 1e6:g} uA. The "
        f"sizing takes the least gate area whose 1:1 pair keeps sigma(dI/I) within "
        f"{config['match']['max_sigma'] * 100:g} % on the kit's mismatch model at tt 27 C, then "
        f"widens the mirrors until the floating IB keeps {config['match']['min_headroom'] * 1e3:g} mV "
        "of headroom at every corner.",
        "",
        "| device | type | fingers of 5 um | L (um) | predicted sigma(dI/I) (%) |",
        "| --- | --- | --- | --- | --- |",
    ]
    for side, role in (("top", "top mirror, sensed by the N loop"),
                       ("bottom", "bottom mirror, sensed by the P loop"),
                       ("nsink", "N loop's IB sink"), ("psink", "P loop's IB source")):
        spec = result[side]
        lines.append(f"| {role} | {spec['device']} | {spec['fingers']} | {spec['l']:g} | "
                     f"{result['sigma'][side] * 100:.2f} |")
    lines += ["", "| corner | VSG top (V) | VGS bottom (V) | headroom (mV) | top cascode VDS (V) "
              "| bottom cascode VDS (V) |", "| --- | --- | --- | --- | --- | --- |"]
    for corner, h in result["headroom"].items():
        lines.append(f"| {corner} | {h['vsg_top']:.3f} | {h['vgs_bottom']:.3f} | "
                     f"{h['headroom'] * 1e3:.0f} | {h['top_cascode_vds']:.3f} | "
                     f"{h['bottom_cascode_vds']:.3f} |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.design",
                                     description="size the fold mirrors and both tail loops")
    parser.add_argument("--tables", help="folder of the gm/ID tables (default build/tables)")
    parser.add_argument("--out", default="build/design.json")
    parser.add_argument("--report", default=str(ROOT / "reports" / "predictions.md"))
    args = parser.parse_args(argv)

    with open(ROOT / "sizing" / "hand.toml", "rb") as handle:
        record = tomllib.load(handle)
    tables = tail.load_tables(args.tables)

    # mirrors first, since both loops sense them
    fold_config = fold.load_config()
    fold_result = fold.size(fold_config, tables, mismatch.mirror_sigma)
    chosen = {side: fold_result[side] for side in ("top", "bottom", "nsink", "psink")}
    design = {"ht_fold": {"devices": dict(fold_config["devices"], **chosen),
                          "bias": fold_config["bias"], "sigma": fold_result["sigma"],
                          "headroom": fold_result["headroom"]}}
    lines = ["# Predictions of the summing stage and the tail loops", "",
             "`make size` writes these predictions from the gm/ID tables and the kit's mismatch "
             "model (`python -m haytail.design`).", ""]
    lines += fold_report(fold_result, fold_config)

    # then each loop by the same rule
    for polarity, name in (("n", "N"), ("p", "P")):
        loop = tail.assemble(tail.load_config(polarity), fold_config, fold_result)
        result = tail.size(loop, record, tables)
        sigma, terms = mismatch.tail_sigma(tables["tt"], loop["devices"], result["amp_fingers"],
                                           loop["bias"]["iref"], loop["bias"]["ib"])
        design[f"ht_tail_{polarity}"] = {
            "polarity": polarity, "devices": loop["devices"], "amp_fingers": result["amp_fingers"],
            "mim_units": result["mim_units"], "mim": loop["mim"], "bias": loop["bias"],
            "loop": loop["loop"], "predictions": result["predictions"],
            "loop_predictions": result["loop_predictions"],
            "itail_sigma": {"total": sigma, **terms}}
        lines += loop_report(name, result, loop)
        lines += [f"Predicted sigma of Itail over mismatch at tt 27 C: {sigma * 100:.2f} % (copy "
                  f"{terms['copy'] * 100:.2f} %, IB sink {terms['sink'] * 100:.2f} %, amplifier "
                  f"diode and partner {terms['amplifier'] * 100:.2f} %, k Iref device and its "
                  f"reference {terms['k_iref'] * 100:.2f} %).", ""]

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(design, indent=1, sort_keys=True))
    Path(args.report).write_text("\n".join(lines))
    print(f"design: wrote {out} and {args.report}")


if __name__ == "__main__":
    main()
