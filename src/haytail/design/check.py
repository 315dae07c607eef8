"""Predictions of the sizing record held against ngspice."""

import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/haytail_ota.toml"
PENDING = "signoff/pending"
BLOCK = "haytail_ota"

# figure, bench, how it is compared, tolerance; each loop's figures carry its suffix
CHECKS = [
    ("rof", "tail", "db", 6.0),
    ("a", "tail", "db", 3.0),
    ("itail_ratio", "tail", "ratio", 0.05),
    ("flat", "tail", "db", 6.0),
    ("pm", "tailloop", "deg", 10.0),
    ("phase_1hz", "tailloop", "deg", 10.0),
]
LOOPS = ("n", "p")

# the prediction's name of each figure, and where it is taken
PREDICTED = {"rof": "rof", "a": "a", "itail_ratio": "itail_ratio", "flat": "flatness",
             "pm": "pm", "phase_1hz": "phase_1hz"}

# handover figures, held against the handover bench: figure, comparison, tolerance
HANDOVER = [
    ("vsw", "volts", 0.01),
    ("n_exit", "volts", 0.03),
    ("p_exit", "volts", 0.03),
    ("vcm_half", "volts", 0.015),
    ("share_06", "ratio", 0.25),
    ("dfdv_06", "ratio", 0.25),
]

# whole-block figures in the follower, held against the loop and op benches: figure, bench,
# comparison, tolerance
FOLLOWER = [
    ("gain_db", "loop", "level", 3.0),
    ("ugb", "loop", "ratio", 0.25),
    ("pm", "loop", "deg", 10.0),
    ("idd", "op", "ratio", 0.10),
]

# inputs of the row that a bench is read at; benches without rows print none
WHERE = {"tailloop": "vcm=0.9", "loop": "vcm=0.9", "op": "vcm=0.9"}

# figures that miss and are listed rather than failing, with the reason
KNOWN_MISSES = {
    "flat_p": "the P pair's gate-dependent drain leakage into its n-well (GIDL) adds a common-mode "
              "current that the gm/ID tables do not carry (P tail report)",
}

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+):")
# a bench whose row sets inputs prints them after the corner, as in "tailloop tt_27 vcm=0.9:"
SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<where>(?: [\w.]+=[\w.+-]+)*): "
                     r"(?P<figures>.+)$")
# signoff sim prints 30 figures a line at most and counts the rest, as in "... and 9 more"
LEFT_OFF = re.compile(r" and \d+ more$")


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


def parse_summary(text, bench, corner, where=""):
    """Figures of one bench at one corner, and at one row's inputs, from `signoff sim`."""
    found = None
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if (match and match["bench"] == bench and match["corner"] == corner
                and match["where"].strip() == where):
            found = match["figures"]
    if found is None:
        at = f" {where}" if where else ""
        raise CheckError(f"no figures of bench {bench} at {corner}{at} in the simulator's output")
    figures = {}
    for field in LEFT_OFF.sub("", found).split(", "):
        name, sep, value = field.partition("=")
        if not sep:
            raise CheckError(f"{bench} {corner}: cannot read {field!r}")

        # a name printed more than once comes as its least and greatest value
        match = VALUE.fullmatch(value)
        if match is None:
            raise CheckError(f"{bench} {corner}: {name} is not a number ({value!r})")
        if match["high"] is None:
            figures[name] = float(match["low"])
        else:
            figures[name] = (float(match["low"]), float(match["high"]))
    return figures


def compare(figure, predicted, measured, kind, tolerance):
    """One prediction against its measurement."""
    if kind == "db":
        if predicted <= 0 or measured <= 0:
            raise CheckError(f"{figure}: a dB comparison needs positive values")
        return Result(figure, predicted, measured, 20 * math.log10(predicted / measured), "dB", tolerance)
    if kind == "ratio":
        return Result(figure, predicted, measured, measured / predicted - 1, "", tolerance)
    if kind == "level":
        return Result(figure, predicted, measured, predicted - measured, "dB", tolerance)
    if kind == "deg":
        return Result(figure, predicted, measured, predicted - measured, "deg", tolerance)
    if kind == "volts":
        return Result(figure, predicted, measured, predicted - measured, "V", tolerance)
    raise ValueError(f"unknown comparison {kind!r}")


def simulate(bench, corner):
    """Run one bench on the schematics with signoff and return its figures."""
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner]
    print(f"check: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise CheckError("signoff is not on PATH") from None
    if result.returncode != 0 and not excused_rows(result.stdout, read_pending()):
        raise CheckError(f"signoff sim {bench} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return parse_summary(result.stdout, bench, corner, WHERE.get(bench, ""))


def excused_rows(text, pending):
    """True when every row that signoff sim names is met, or pending for the block.

    The tailloop bench runs on the tail and fold cells, but the specification's
    tail_loop_pm row is about the whole block, so signoff sim exits 1 with that row
    not measured; a listed miss such as share_06 does the same. A row that is not met
    and not pending, a line that cannot be read, or a failure with no row named is not
    excused.
    """
    named = [line for line in text.splitlines() if line.startswith("row ")]
    if not named:
        return False
    for line in named:
        match = ROW.match(line)
        if match is None:
            return False
        if match["status"] in ("met", "met on the schematic"):
            continue

        # a miss on the schematic needs its own pending item, not the row's layout entry
        item = match["row"] + ("/schematic" if match["status"].endswith("on the schematic") else "")
        if f"{BLOCK}:spec:{item}" not in pending:
            return False
    return True


def read_pending(path=PENDING):
    """Keys of the open items in signoff/pending."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CheckError(f"{path} is missing") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def predicted(design, loop, figure, corner):
    """One loop's predicted figure at one corner: the tail bench's inputs, or the tailloop's."""
    entry = design.get(f"ht_tail_{loop}")
    if entry is None:
        raise CheckError(f"the sizing record has no ht_tail_{loop}")
    if figure == "phase_1hz":
        # a negative loop has its transmission at 180 deg at low frequency
        return 180.0
    table = "loop_predictions" if figure == "pm" else "predictions"
    values = entry[table].get(corner)
    if values is None:
        raise CheckError(f"the sizing record has no predictions of ht_tail_{loop} at {corner}")
    return values[PREDICTED[figure]]


def record_predicted(design, cell, what, figure, corner):
    """One figure of a cell's predictions at one corner; `what` names them in a refusal."""
    try:
        values = design[cell]["predictions"][corner]
    except KeyError:
        raise CheckError(f"the sizing record has no {what} at {corner}") from None
    value = values.get(figure)
    if value is None:
        raise CheckError(f"the sizing record has no {what} figure {figure} at {corner}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"the sizing record's {what} figure {figure} at {corner} is not a number "
                         f"({value!r})")
    return value


def single(figures, bench, name):
    """One figure of a bench's output, printed once."""
    value = figures.get(name)
    if value is None:
        raise CheckError(f"bench {bench} printed no {name}")
    if isinstance(value, tuple):
        raise CheckError(f"bench {bench} printed {name} more than once")
    return value


def run(design, corner, simulator=simulate):
    """Every check of both loops, the handover and the whole block at one corner; N first."""
    measured = {}
    results = []
    for loop in LOOPS:
        for figure, bench, kind, tolerance in CHECKS:
            if bench not in measured:
                measured[bench] = simulator(bench, corner)
            name = f"{figure}_{loop}"
            value = single(measured[bench], bench, name)
            results.append(compare(name, predicted(design, loop, figure, corner), value, kind,
                                   tolerance))
    measured["handover"] = simulator("handover", corner)
    for figure, kind, tolerance in HANDOVER:
        value = single(measured["handover"], "handover", figure)
        expected = record_predicted(design, "ht_bias", "handover predictions", figure, corner)
        results.append(compare(figure, expected, value, kind, tolerance))

    # the whole block in the follower
    for figure, bench, kind, tolerance in FOLLOWER:
        if bench not in measured:
            measured[bench] = simulator(bench, corner)
        value = single(measured[bench], bench, figure)
        expected = record_predicted(design, "haytail_ota", "predictions of haytail_ota", figure,
                                    corner)
        results.append(compare(figure, expected, value, kind, tolerance))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.design.check",
                                     description="hold the predictions against ngspice")
    parser.add_argument("--design", default="build/design.json")
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--bench", help="only run this bench and print its figures")
    args = parser.parse_args(argv)

    # one bench alone, under the same rule for rows about the whole block
    if args.bench:
        try:
            figures = simulate(args.bench, args.corner)
        except CheckError as error:
            print(f"check: {error}")
            sys.exit(1)
        for name, value in figures.items():
            print(f"{args.bench} {args.corner}: {name} = {value}")
        return

    with open(args.design) as handle:
        design = json.load(handle)

    failed = []
    try:
        results = run(design, args.corner)
    except CheckError as error:
        print(f"check: {error}")
        sys.exit(1)
    for result in results:
        listed = result.figure in KNOWN_MISSES
        verdict = "ok" if result.passed else ("listed miss" if listed else "MISS")
        print(f"check: {result.figure:12s} predicted {result.predicted:.4g}  measured "
              f"{result.measured:.4g}  error {result.error:+.3g} {result.unit} "
              f"(tolerance {result.tolerance:g})  {verdict}")
        if not result.passed and not listed:
            failed.append(result.figure)
    if failed:
        for figure in failed:
            print(f"check: {figure} misses its prediction at {args.corner}")
        print(f"check: predictions miss ngspice at {args.corner}: {', '.join(failed)}")
        sys.exit(1)
    listed = [r.figure for r in results if not r.passed]
    for figure in listed:
        print(f"check: {figure} is a listed miss: {KNOWN_MISSES[figure]}")
    print(f"check: every prediction within its tolerance at {args.corner}"
          + (f", apart from the listed misses {', '.join(listed)}" if listed else ""))


if __name__ == "__main__":
    main()
