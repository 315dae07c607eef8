"""Predictions of the sizing record held against ngspice."""

import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass

CONFIG = "signoff/haytail_ota.toml"

# figure, bench, how it is compared, tolerance
CHECKS = [
    ("rof", "tail", "db", 6.0),
    ("a", "tail", "db", 3.0),
    ("itail_ratio", "tail", "ratio", 0.05),
    ("pm", "tailloop_n", "deg", 10.0),
]

# figures that miss and are listed rather than failing; none at present
KNOWN_MISSES = {}

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>.+)$")


class CheckError(RuntimeError):
    """A bench could not run, or its output could not be read."""


@dataclass
class Result:
    figure: str
    predicted: float
    measured: float
    error: float
    unit: str
    tolerance: float

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance


def parse_summary(text, bench, corner):
    """Figures of one bench at one corner from what `signoff sim` prints."""
    found = None
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match["bench"] == bench and match["corner"] == corner:
            found = match["figures"]
    if found is None:
        raise CheckError(f"no figures of bench {bench} at {corner} in the simulator's output")
    figures = {}
    for field in found.split(", "):
        name, sep, value = field.partition("=")
        if not sep:
            raise CheckError(f"{bench} {corner}: cannot read {field!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise CheckError(f"{bench} {corner}: {name} is not a number ({value!r})") from None
    return figures


def compare(figure, predicted, measured, kind, tolerance):
    """One prediction against its measurement."""
    if kind == "db":
        if predicted <= 0 or measured <= 0:
            raise CheckError(f"{figure}: a dB comparison needs positive values")
        return Result(figure, predicted, measured, 20 * math.log10(predicted / measured), "dB", tolerance)
    if kind == "ratio":
        return Result(figure, predicted, measured, measured / predicted - 1, "", tolerance)
    if kind == "deg":
        return Result(figure, predicted, measured, predicted - measured, "deg", tolerance)
    raise ValueError(f"unknown comparison {kind!r}")


def simulate(bench, corner):
    """Run one bench on the schematics with signoff and return its figures."""
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner]
    print(f"check: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise CheckError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise CheckError(f"signoff sim {bench} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return parse_summary(result.stdout, bench, corner)


def run(design, corner, simulator=simulate):
    """Every check at one corner; returns the results."""
    predictions = design["ht_tail_n"]["predictions"].get(corner)
    if predictions is None:
        raise CheckError(f"the sizing record has no predictions at {corner}")
    measured = {}
    results = []
    for figure, bench, kind, tolerance in CHECKS:
        if bench not in measured:
            measured[bench] = simulator(bench, corner)
        if figure not in measured[bench]:
            raise CheckError(f"bench {bench} printed no {figure}")
        results.append(compare(figure, predictions[figure], measured[bench][figure], kind, tolerance))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.design.check",
                                     description="hold the predictions against ngspice")
    parser.add_argument("--design", default="build/design.json")
    parser.add_argument("--corner", default="tt_27")
    args = parser.parse_args(argv)
    with open(args.design) as handle:
        design = json.load(handle)

    failed = []
    for result in run(design, args.corner):
        listed = result.figure in KNOWN_MISSES
        verdict = "ok" if result.passed else ("listed miss" if listed else "MISS")
        print(f"check: {result.figure:12s} predicted {result.predicted:.4g}  measured "
              f"{result.measured:.4g}  error {result.error:+.3g} {result.unit} "
              f"(tolerance {result.tolerance:g})  {verdict}")
        if not result.passed and not listed:
            failed.append(result.figure)
    if failed:
        print(f"check: predictions miss ngspice at {args.corner}: {', '.join(failed)}")
        sys.exit(1)
    print(f"check: every prediction within its tolerance at {args.corner}")


if __name__ == "__main__":
    main()
