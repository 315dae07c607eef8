"""Predictions of the sizing record held against ngspice."""

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from haytail import runs

CONFIG = "signoff/haytail_ota.toml"
RUNS = Path("build/signoff")
# each call's own --out folders, under which later calls look for a run with the same inputs
CHECK_RUNS = RUNS / "check"
# the specification check's runs of `make signoff`
SPEC_RUNS = RUNS / "haytail_ota"
# each run that a call made, kept by its content key: signoff copies the build into a fault's
# copy without the contents of its own run folders, so the runs of `make test` reach a fault's
# command only from here
STORE = Path("build/runs")
# what a run folder keeps in the store
KEPT = ("run.sp", "cells.spice", "run.log", "post.log")
# seconds that one bench may run
TIMEOUT = 900

# figure, bench, how it is compared, tolerance; each loop's figures carry its suffix
CHECKS = [
    ("rof", "tail", "db", 6.0),
    ("a", "tail", "db", 3.0),
    ("itail_ratio", "tail", "ratio", 0.05),
    ("flat", "tail", "db", 6.0),
    ("ycm", "tail", "db", 6.0),
    ("yof", "tail", "db", 6.0),
    ("pm", "tailloop", "deg", 10.0),
    ("phase_1hz", "tailloop", "deg", 10.0),
    ("gain_10k", "tailloop", "level", 6.0),
]
LOOPS = ("n", "p")

# the prediction's name of each figure, and where it is taken
PREDICTED = {"rof": "rof", "a": "a", "itail_ratio": "itail_ratio", "flat": "flatness",
             "ycm": "ycm_10k", "yof": "yof_10k", "pm": "pm", "phase_1hz": "phase_1hz",
             "gain_10k": "gain_10k"}

# figures taken at the tailloop bench's inputs; the others at the tail bench's
AT_LOOP = ("pm", "gain_10k")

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
    ("vn_rms", "noise", "db", 2.0),
]

# inputs of the row that a bench is read at; benches without rows print none
WHERE = {"tailloop": "vcm=0.9", "loop": "vcm=0.9", "op": "vcm=0.9", "noise": "vcm=0.9"}

# the CMRR at every VCM of the cmrr row, in dB
CMRR_TOLERANCE = 6.0

# figures that miss and are listed rather than failing, with the reason
KNOWN_MISSES = {
    "flat_p": "the P pair's gate-dependent drain leakage into its n-well (GIDL) adds a common-mode "
              "current that the gm/ID tables do not carry (P tail report)",
}

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?")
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


def label(bench, corner, where=""):
    """A point as signoff sim names it, as in "tailloop tt_27 vcm=0.9"."""
    return " ".join(part for part in (bench, corner, where) if part)


def printed_points(text, bench, corner):
    """Each row input that signoff sim printed a line for, for one bench at one corner."""
    points = []
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match["bench"] == bench and match["corner"] == corner:
            points.append(match["where"].strip())
    return points


def summary_line(text, bench, corner, where=""):
    """What signoff sim printed after one point's label."""
    found = []
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if (match and match["bench"] == bench and match["corner"] == corner
                and match["where"].strip() == where):
            found.append(match["figures"])
    if not found:
        at = f" {where}" if where else ""
        raise CheckError(f"no figures of bench {bench} at {corner}{at} in the simulator's output")
    if len(found) > 1:
        raise CheckError(f"{label(bench, corner, where)} is printed more than once")
    return found[0]


def parse_figures(line, point):
    """The figures of one printed line; a voided run prints its fault in their place."""
    fields = line.split(", ")
    if "=" not in fields[0] or not re.fullmatch(r"\w+", fields[0].partition("=")[0]):
        raise CheckError(f"{point}: signoff sim printed no figures: {line[:300]}")
    figures = {}
    for field in fields:
        name, sep, value = field.partition("=")
        if not sep:
            raise CheckError(f"{point}: cannot read {field!r}")

        # a name printed more than once comes as its least and greatest value
        match = VALUE.fullmatch(value)
        if match is None:
            raise CheckError(f"{point}: {name} is not a number ({value!r})")
        if name in figures:
            raise CheckError(f"{point}: {name} is printed more than once")
        if match["high"] is None:
            figures[name] = float(match["low"])
        else:
            figures[name] = (float(match["low"]), float(match["high"]))
    return figures


def parse_summary(text, bench, corner, where=""):
    """Figures of one bench at one corner, and at one row's inputs, from `signoff sim`."""
    line = summary_line(text, bench, corner, where)
    return parse_figures(LEFT_OFF.sub("", line), label(bench, corner, where))


def read_log(folder, point, post=True):
    """Every figure of one run from its run.log and post.log, in the summary's form."""
    try:
        found = runs.read_run(folder, post=post and (Path(folder) / "post.log").exists())
    except runs.RunError as error:
        raise CheckError(f"{point}: {error}") from None

    # keep a repeated value once, and two different ones as their least and greatest
    figures = {}
    for name, numbers in found.items():
        figures[name] = numbers[0] if len(set(numbers)) == 1 else (min(numbers), max(numbers))
    return figures


def run_folder(folder, bench, corner, where=""):
    """The folder of one run under a signoff sim --out folder."""
    return runs.run_folder(folder, bench, corner, runs.where_params(where))


def read_point(text, folder, bench, corner, where=""):
    """Figures of one point: its printed line, or its run's logs where signoff cut that line.

    The printed line is read first even when it is cut, because a run that ngspice voided
    still leaves a log with figures, and only the line shows that signoff refused it.
    """
    point = label(bench, corner, where)
    line = summary_line(text, bench, corner, where)
    figures = parse_figures(LEFT_OFF.sub("", line), point)
    if LEFT_OFF.search(line):
        figures = read_log(run_folder(folder, bench, corner, where), point)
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


def run_command(command, timeout):
    """Run a command in a process group of its own; a time-out ends the whole group."""
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def signoff_sim(bench, corner, folder, where=""):
    """Run one bench on the schematics at one corner into folder, and return what it printed.

    where, as in "vcm=0.9", runs only that point of the bench's rows. Exit 1 only says that
    a row is not met or a run was voided, which signoff judges and the figures show, so it
    is not an error here. A run that times out leaves no folder behind.
    """
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner]
    if where:
        command += ["--at", where.replace(" ", ",")]
    command += ["--samples", "0", "--out", str(folder)]
    print(f"check: {' '.join(command)}", flush=True)

    # drop the last run, so that no stale log can be read
    if Path(folder).exists():
        shutil.rmtree(folder)

    try:
        result = run_command(command, TIMEOUT)
    except FileNotFoundError:
        raise CheckError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        shutil.rmtree(folder, ignore_errors=True)
        raise CheckError(f"signoff sim {bench} at {corner} took over {TIMEOUT} s") from None
    if result.returncode not in (0, 1):
        raise CheckError(f"signoff sim {bench} at {corner} exited {result.returncode}: "
                         f"{result.stdout[-400:]}{result.stderr[-400:]}")
    return result.stdout


def check_folder(bench, corner):
    """A new --out folder of one bench's run at one corner, of this call alone."""
    CHECK_RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{bench}_{corner}_", dir=CHECK_RUNS))


def inputs(bench, corner):
    """The deck, the cells' netlists and the corner that a run of bench at corner reads."""
    try:
        config = runs.read_config(CONFIG)
        spec = runs.corners(config).get(corner)
        if spec is None:
            raise CheckError(f"{CONFIG} has no corner {corner}")
        decks = {entry["name"]: entry.get("deck") for entry in config.get("bench", [])}
        if not decks.get(bench):
            raise CheckError(f"{CONFIG} has no bench {bench} with a deck")
        deck = runs.read_text(decks[bench])
        template = config["library"]["schematic"]
        netlists = [runs.read_text(template.format(cell=cell))
                    for cell in config["library"]["cells"]]
    except (runs.RunError, KeyError) as error:
        raise CheckError(f"cannot read the inputs of {bench} at {corner}: {error}") from None
    has_post = any(entry["name"] == bench and entry.get("post")
                   for entry in config.get("bench", []))
    return config, deck, netlists, spec, has_post


def reused(bench, corner, params, known=None):
    """A run folder made earlier from the same deck, netlists, corner and parameters, or None.

    It looks in the store, in the specification check's runs and in earlier calls' own
    folders. A folder whose inputs differ or cannot be read is passed over, and the bench is
    simulated again. known is what inputs() gave for the bench and corner, if already read.
    """
    config, deck, netlists, spec, _ = known or inputs(bench, corner)
    try:
        key = runs.wanted_key(deck, netlists, spec, params,
                              options=config.get("spice", {}).get("options", ""))
    except runs.RunError as error:
        raise CheckError(f"cannot key the inputs of {bench} at {corner}: {error}") from None
    name = runs.folder_name(corner, params)
    candidates = [STORE / key, SPEC_RUNS / "spec" / bench / name]
    if CHECK_RUNS.is_dir():
        candidates += sorted(CHECK_RUNS.glob(f"*/spec/{bench}/{name}"))
    for folder in candidates:
        if not (folder / "run.log").is_file():
            continue
        try:
            if runs.run_key(folder) == key:
                return folder
        except runs.RunError as error:
            print(f"check: passed over {folder}: {error}", flush=True)
    return None


def keep(out, bench):
    """Copy each run of a signoff sim --out folder into the store, under its content key."""
    for folder in sorted((Path(out) / "spec" / bench).glob("*")):
        if not (folder / "run.log").is_file():
            continue
        try:
            key = runs.run_key(folder)
        except runs.RunError as error:
            print(f"check: not kept, {folder}: {error}", flush=True)
            continue
        target = STORE / key
        if target.exists():
            shutil.rmtree(target)
        target.mkdir(parents=True)
        for name in KEPT:
            if (folder / name).is_file():
                shutil.copy2(folder / name, target / name)


def read_reused(folder, bench, corner, where, has_post):
    """Figures of a run made earlier with the same inputs; has_post, if the bench has a post
    script, whose post.log the run must hold."""
    print(f"check: {label(bench, corner, where)} read from {folder}, a run with the same inputs",
          flush=True)
    if has_post and not (folder / "post.log").is_file():
        raise CheckError(f"{label(bench, corner, where)}: {folder} has no post.log")
    return read_log(folder, label(bench, corner, where), post=has_post)


def simulate(bench, corner, where=None):
    """Figures of one bench at one corner, at the inputs of WHERE unless told."""
    if where is None:
        where = WHERE.get(bench, "")
    known = inputs(bench, corner)
    folder = reused(bench, corner, runs.where_params(where), known)
    if folder is not None:
        return read_reused(folder, bench, corner, where, known[4])
    folder = check_folder(bench, corner)
    text = signoff_sim(bench, corner, folder, where)
    figures = read_point(text, folder, bench, corner, where)
    keep(folder, bench)
    return figures


def simulate_points(bench, corner, expected=()):
    """Figures of every point that a bench printed at one corner, keyed by its row inputs.

    A bench without rows has one point, keyed "". Each point of expected must be printed.
    Where every nominal point of the bench's rows has a run with the same inputs, those runs
    are read instead.
    """
    known = inputs(bench, corner)
    wanted = runs.bench_points(known[0], bench)
    found = {}
    for params in wanted:
        folder = reused(bench, corner, params, known)
        if folder is None:
            break
        where = " ".join(f"{name}={value:g}" for name, value in sorted(params.items()))
        found[where] = read_reused(folder, bench, corner, where, known[4])
    if len(found) == len(wanted):
        points = found
    else:
        folder = check_folder(bench, corner)
        text = signoff_sim(bench, corner, folder)
        points = {where: read_point(text, folder, bench, corner, where)
                  for where in printed_points(text, bench, corner)}
        keep(folder, bench)
    if not points:
        raise CheckError(f"no figures of bench {bench} at {corner} in the simulator's output")
    for where in expected:
        if where not in points:
            raise CheckError(f"no figures of bench {bench} at {corner} {where} in the simulator's "
                             f"output")
    return points


def predicted(design, loop, figure, corner):
    """One loop's predicted figure at one corner: the tail bench's inputs, or the tailloop's."""
    entry = design.get(f"ht_tail_{loop}")
    if entry is None:
        raise CheckError(f"the sizing record has no ht_tail_{loop}")
    if figure == "phase_1hz":
        # a negative loop has its transmission at 180 deg at low frequency
        return 180.0
    table = "loop_predictions" if figure in AT_LOOP else "predictions"
    values = entry[table].get(corner)
    if values is None:
        raise CheckError(f"the sizing record has no predictions of ht_tail_{loop} at {corner}")
    value = values.get(PREDICTED[figure])
    if value is None:
        raise CheckError(f"the sizing record has no {PREDICTED[figure]} of ht_tail_{loop} at "
                         f"{corner}")

    # the bench prints the loop gain in dB
    if figure == "gain_10k":
        if not value > 0:
            raise CheckError(f"the predicted loop gain of ht_tail_{loop} at {corner} is {value!r}")
        return 20 * math.log10(value)
    return value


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


def cmrr_points(design, corner, measured):
    """The CMRR at every VCM of the cmrr row, predicted against the cmrr bench.

    measured maps the row's inputs as signoff prints them ("vcm=0.6") to the figures.
    """
    try:
        predictions = design["haytail_ota"]["cmrr"][corner]
    except KeyError:
        raise CheckError(f"the sizing record has no CMRR predictions at {corner}") from None
    by_vcm = {}
    for where, figures in measured.items():
        key, _, value = where.partition("=")
        try:
            by_vcm[float(value)] = figures
        except ValueError:
            raise CheckError(f"cmrr {corner}: cannot read the row's input {where!r}") from None
        if key != "vcm":
            raise CheckError(f"cmrr {corner}: the row's input is {key!r}, not vcm")
    results = []
    for key, entry in predictions.items():
        vcm = float(key)
        if vcm not in by_vcm:
            raise CheckError(f"bench cmrr printed no figures at {corner} vcm={key}")
        value = single(by_vcm[vcm], "cmrr", "cmrr_db")
        expected = entry.get("cmrr_db")
        if isinstance(expected, bool) or not isinstance(expected, (int, float)):
            raise CheckError(f"the sizing record's CMRR at {corner} vcm={key} is not a number "
                             f"({expected!r})")
        results.append(compare(f"cmrr_{vcm:.2f}", expected, value, "level", CMRR_TOLERANCE))
    if not results:
        raise CheckError(f"the sizing record has no CMRR predictions at {corner}")
    return results


def run(design, corner, simulator=simulate, point_simulator=None, only=None):
    """Every check of both loops, the handover and the whole block at one corner; N first.

    point_simulator gives every point of the cmrr bench; a stand-in simulator gives them
    itself, keyed by the row's inputs. only names the figures to hold, "cmrr" for every VCM
    of the cmrr row, and runs only the benches that they need.
    """
    if point_simulator is None:
        point_simulator = simulate_points if simulator is simulate else simulator
    known = ([f"{figure}_{loop}" for loop in LOOPS for figure, *_ in CHECKS]
             + [figure for figure, *_ in HANDOVER] + [figure for figure, *_ in FOLLOWER] + ["cmrr"])
    unknown = sorted(set(only or ()) - set(known))
    if unknown:
        raise CheckError(f"no check of {', '.join(unknown)}")

    def wanted(name):
        return only is None or name in only

    # every bench that the wanted figures need, simulated side by side on the cores
    benches = [bench for loop in LOOPS for figure, bench, *_ in CHECKS if wanted(f"{figure}_{loop}")]
    benches += ["handover" for figure, *_ in HANDOVER if wanted(figure)]
    benches += [bench for figure, bench, *_ in FOLLOWER if wanted(figure)]
    benches = list(dict.fromkeys(benches))
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {bench: pool.submit(simulator, bench, corner) for bench in benches}
        if wanted("cmrr"):
            futures["cmrr points"] = pool.submit(point_simulator, "cmrr", corner)
        measured = {bench: future.result() for bench, future in futures.items()}

    results = []
    for loop in LOOPS:
        for figure, bench, kind, tolerance in CHECKS:
            name = f"{figure}_{loop}"
            if not wanted(name):
                continue
            value = single(measured[bench], bench, name)
            results.append(compare(name, predicted(design, loop, figure, corner), value, kind,
                                   tolerance))
    for figure, kind, tolerance in HANDOVER:
        if not wanted(figure):
            continue
        value = single(measured["handover"], "handover", figure)
        expected = record_predicted(design, "ht_bias", "handover predictions", figure, corner)
        results.append(compare(figure, expected, value, kind, tolerance))

    # the whole block in the follower
    for figure, bench, kind, tolerance in FOLLOWER:
        if not wanted(figure):
            continue
        value = single(measured[bench], bench, figure)
        expected = record_predicted(design, "haytail_ota", "predictions of haytail_ota", figure,
                                    corner)
        results.append(compare(figure, expected, value, kind, tolerance))

    # the CMRR at every VCM of the row
    if wanted("cmrr"):
        results += cmrr_points(design, corner, measured["cmrr points"])
    return results


def workers():
    """How many benches run side by side: the cores that this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.design.check",
                                     description="hold the predictions against ngspice")
    parser.add_argument("--design", default="build/design.json")
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--bench", help="only run this bench and print its figures")
    parser.add_argument("--figure", action="append",
                        help="hold only this figure, or cmrr for the cmrr row; may be repeated")
    args = parser.parse_args(argv)

    # one bench alone, every point that it printed
    if args.bench:
        try:
            points = simulate_points(args.bench, args.corner)
        except CheckError as error:
            print(f"check: {error}")
            sys.exit(1)
        for where, figures in points.items():
            for name, value in figures.items():
                print(f"{label(args.bench, args.corner, where)}: {name} = {value}")
        return

    with open(args.design) as handle:
        design = json.load(handle)

    failed = []
    try:
        results = run(design, args.corner, only=args.figure)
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
