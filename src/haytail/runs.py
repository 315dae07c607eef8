"""The project's one reader of ngspice logs and of signoff's run folders.

A run folder is what `signoff sim` or `signoff run` leaves for one run of a bench: run.sp (the
deck with signoff's header), cells.spice (the netlists), run.log (ngspice's output) and, for a
bench with a post script, post.log. Its name is the corner, then each parameter of the row's
inputs as NAME_VALUE in the order of their names, then _sample_N for a mismatch sample, as in
"tt_27_vcm_0.9" or "tt_27_study_1.0_vcm_0.6".

A run's content key is a digest of what decides its figures: the deck, the netlists of the
cells that it instantiates, the corner (process, supply, temperature, resistor and capacitor
corners), the parameters and the mismatch switch and seed. It is taken from the folder's own
run.sp and cells.spice, and, for a run not made yet, from the bench's deck, the cells' netlists
and the specification's corner, so that a run made earlier from the same inputs can stand for
a new one. Comments, blank lines, letter case and spacing do not count, since ngspice reads
none of them.
"""

import csv
import hashlib
import json
import math
import re
import tomllib
from pathlib import Path

# a printed figure, as ngspice's print gives it: "cmrr_db = 1.0343006583e+02"
PRINTED = re.compile(r"^(?P<name>[a-z]\w*) = (?P<value>\S+)$")

# a line of ngspice's output that voids the run
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|error:|failed!|aborted|timestep too small", re.I)

# the first line of signoff's header, as in "* run at tt, 1.8 V, 27 C"
HEADER = re.compile(r"^\* run at (?P<process>\w+), (?P<vdd>[-+\d.eE]+) V, (?P<temp>[-+\d.eE]+) C$")
# the kit's resistor and capacitor corner, from the name of the file that sets it
RESCAP = re.compile(r"rescap/res_(?P<res>[a-z]+)__cap_(?P<cap>[a-z]+)\.spice$")
# a corner's res or cap as the specification names it, and as the kit's file names it
RESCAP_NAMES = {None: "typical", "typical": "typical", "low": "low", "high": "high"}

# a run folder's name: corner, then NAME_VALUE pairs, then an optional sample
PAIR = re.compile(r"_(?P<name>[a-z]\w*?)_(?P<value>[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)")
SAMPLE = re.compile(r"_sample_(?P<sample>\d+)$")


class RunError(RuntimeError):
    """A run folder or log that is missing, or that cannot be read."""


def number(name, text, source):
    """A printed value as a finite float."""
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{source}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{source}: {name} is {text}")
    return value


def printed(text, source="log"):
    """Every printed figure of a log as (name, value) in the order printed."""
    found = []
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found.append((match["name"], number(match["name"], match["value"], source)))
    return found


def values(text, source="log"):
    """Every printed figure of a log, as name to the list of its values in order."""
    figures = {}
    for name, value in printed(text, source):
        figures.setdefault(name, []).append(value)
    return figures


def error_line(text):
    """The first line of a log that voids the run, or None."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def read_text(path):
    """A log or deck, failing when it is missing or cannot be read."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise RunError(f"{path}: cannot be read ({problem})") from None


def read_log(path):
    """Every printed figure of one log file, as name to the list of its values in order."""
    return values(read_text(path), str(path))


def read_run(folder, post=False):
    """Every printed figure of one run, from run.log and, with post, post.log after it.

    A run whose log holds an error line fails, since signoff voids it.
    """
    folder = Path(folder)
    text = read_text(folder / "run.log")
    problem = error_line(text)
    if problem is not None:
        raise RunError(f"{folder / 'run.log'}: ngspice reported {problem!r}")
    figures = values(text, str(folder / "run.log"))
    if post:
        for name, found in read_log(folder / "post.log").items():
            figures.setdefault(name, []).extend(found)
    return figures


def once(figures, name, source):
    """A figure that a run printed exactly once."""
    found = figures.get(name, [])
    if len(found) != 1:
        raise RunError(f"{source}: {name} is printed {len(found)} times, not once")
    return found[0]


def value_text(value):
    """A parameter's value as signoff writes it in a folder's name."""
    return str(float(value))


def folder_name(corner, params=None, sample=0):
    """A run folder's name, as signoff gives it."""
    parts = [corner] + [f"{name}_{value_text(params[name])}" for name in sorted(params or {})]
    if sample:
        parts.append(f"sample_{sample}")
    return "_".join(parts)


def parse_folder_name(name, corners):
    """(corner, params, sample) of a run folder's name; corners are the names it may start with."""
    sample = 0
    match = SAMPLE.search(name)
    if match:
        sample = int(match["sample"])
        name = name[:match.start()]
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner):]
            params = {}
            while rest:
                pair = PAIR.match(rest)
                if pair is None:
                    raise RunError(f"run folder {name!r}: cannot read {rest!r}")
                params[pair["name"]] = float(pair["value"])
                rest = rest[pair.end():]
            return corner, params, sample
    raise RunError(f"run folder {name!r} starts with no corner of the specification")


def run_folder(out, bench, corner, params=None, sample=0):
    """The folder of one run under a signoff sim --out folder."""
    return Path(out) / "spec" / bench / folder_name(corner, params, sample)


def where_params(where):
    """The row inputs "vcm=0.9 half=1" (or with commas) as a dict of floats."""
    params = {}
    for field in where.replace(",", " ").split():
        name, sep, value = field.partition("=")
        if not sep or not re.fullmatch(r"[a-z]\w*", name):
            raise RunError(f"cannot read the row input {field!r}")
        params[name] = number(name, value, "row input")
    return params


# --- content keys ---------------------------------------------------------------------------

def statements(text):
    """The lines of a netlist or deck that ngspice reads, case and spacing evened out."""
    found = []
    for line in text.splitlines():
        line = " ".join(line.split()).lower()
        if line and not line.startswith("*"):
            found.append(line)
    return found


def subcircuits(text, source="netlist"):
    """Every .subckt of a netlist, as name to its statements."""
    cells, current, body = {}, None, []
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise RunError(f"{source}: .subckt inside .subckt {current} or without a name")
            current, body = words[1], [line]
        elif words[0] == ".ends":
            if current is None:
                raise RunError(f"{source}: .ends without .subckt")
            body.append(".ends")
            if current in cells:
                raise RunError(f"{source}: subcircuit {current} is defined twice")
            cells[current] = body
            current = None
        elif current is not None:
            body.append(line)
    if current is not None:
        raise RunError(f"{source}: subcircuit {current} has no .ends")
    return cells


def instantiated(lines):
    """The subcircuit names that X lines among lines call."""
    names = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].startswith("x") and len(words) >= 2:
            names.add(words[-1])
    return names


def needed_cells(deck_lines, cells):
    """The subcircuits of cells that the deck reaches, by name, each with its statements."""
    needed, queue = {}, sorted(instantiated(deck_lines) & set(cells))
    while queue:
        name = queue.pop()
        if name in needed:
            continue
        needed[name] = cells[name]
        queue += sorted((instantiated(cells[name][1:]) & set(cells)) - set(needed))
    return needed


def digest(corner, params, mismatch, seed, options, deck_lines, cells):
    """The content key of one run."""
    record = {
        "corner": corner,
        "params": {name: float(value) for name, value in sorted(params.items())},
        "mismatch": int(mismatch),
        "seed": int(seed),
        "options": sorted(options),
        "deck": deck_lines,
        "cells": {name: cells[name] for name in sorted(cells)},
    }
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


def corner_of(spec):
    """A corner of the specification as the parts that its header decides."""
    return {"process": spec["process"], "vdd": float(spec["vdd"]), "temp": float(spec["temp"]),
            "res": RESCAP_NAMES[spec.get("res")], "cap": RESCAP_NAMES[spec.get("cap")]}


def deck_statements(text):
    """A bench deck's statements without its title line and its .end, as signoff runs them."""
    lines = text.splitlines()
    body = statements("\n".join(lines[1:]))
    if body and body[-1] == ".end":
        body = body[:-1]
    return body


def wanted_key(deck, netlists, corner, params, mismatch=False, seed=1, options=""):
    """The content key of a run not made yet.

    deck is the bench's text, netlists the cells' netlist texts, corner the specification's
    corner entry, params the row inputs and options the configuration's [spice] options;
    signoff sets vdd as a parameter too.
    """
    cells = {}
    for index, text in enumerate(netlists):
        for name, body in subcircuits(text, f"netlist {index + 1}").items():
            if name in cells and cells[name] != body:
                raise RunError(f"subcircuit {name} is defined twice, differently")
            cells[name] = body
    lines = deck_statements(deck)
    every = dict(params)
    every["vdd"] = float(corner["vdd"])
    return digest(corner_of(corner), every, mismatch, seed, options.lower().split(), lines,
                  needed_cells(lines, cells))


def run_key(folder):
    """The content key of a run folder, from its run.sp and cells.spice."""
    folder = Path(folder)
    deck = read_text(folder / "run.sp").splitlines()
    source = str(folder / "run.sp")
    if not deck or HEADER.match(deck[0].strip()) is None:
        raise RunError(f"{source}: does not start with signoff's header")
    head = HEADER.match(deck[0].strip())
    corner = {"process": head["process"], "vdd": float(head["vdd"]),
              "temp": float(head["temp"])}

    # signoff's header runs to the netlists' include, the deck to its last .endc
    lines = statements("\n".join(deck[1:]))
    try:
        start = lines.index(".include cells.spice")
    except ValueError:
        raise RunError(f"{source}: does not include cells.spice") from None
    ends = [index for index, line in enumerate(lines) if line == ".endc"]
    if not ends or ends[-1] < start:
        raise RunError(f"{source}: has no control section after the netlists")
    header, body = lines[:start], lines[start + 1:ends[-1] + 1]

    params, mismatch, seed, rescap, options = {}, None, None, None, []
    for line in header:
        words = line.split()
        if words[0] == ".param" and len(words) == 2 and "=" in words[1]:
            name, _, value = words[1].partition("=")
            if name == "mc_mm_switch":
                mismatch = number(name, value, source)
            elif name not in ("mc_pr_switch", "corner_factor", "process_mc_factor",
                              "mismatch_factor"):
                params[name] = number(name, value, source)
        elif words[0] == ".option" and any(word.startswith("seed=") for word in words):
            # signoff writes the seed and the configuration's [spice] options on one line
            for word in words[1:]:
                if word.startswith("seed="):
                    seed = number("seed", word[5:], source)
                else:
                    options.append(word)
        elif words[0] == ".include" and RESCAP.search(words[-1]):
            if rescap is not None and RESCAP.search(words[-1]).groups() != rescap:
                raise RunError(f"{source}: two resistor and capacitor corners")
            rescap = RESCAP.search(words[-1]).groups()
    if mismatch is None or seed is None or rescap is None:
        raise RunError(f"{source}: the header sets no mismatch switch, seed or rescap corner")
    corner["res"], corner["cap"] = rescap
    cells = subcircuits(read_text(folder / "cells.spice"), str(folder / "cells.spice"))
    return digest(corner, params, mismatch, seed, options, body, needed_cells(body, cells))


# --- the specification ----------------------------------------------------------------------

def read_config(path):
    """A signoff configuration with its included files merged, lists joined."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise RunError(f"{path}: cannot be read ({problem})") from None
    included = config.pop("include", None)
    if included:
        root = path.parent.parent
        for name in [included] if isinstance(included, str) else included:
            for key, value in read_config(root / name).items():
                if isinstance(value, list):
                    config[key] = value + config.get(key, [])
                else:
                    config.setdefault(key, value)
    return config


def corners(config):
    """The specification's corners by name."""
    return {corner["name"]: corner for corner in config.get("corner", [])}


def bench_points(config, bench):
    """Every nominal point of the rows on a bench, as a sorted list of parameter dicts.

    A row's inputs multiply out ({vcm = [0.6, 0.9]} is two points); a bench with no row
    inputs has the one empty point.
    """
    points = set()
    for row in config.get("spec", []):
        if row.get("figure", "").split(".")[0] != bench:
            continue
        combos = [{}]
        for name, value in sorted(row.get("at", {}).items()):
            choices = value if isinstance(value, list) else [value]
            combos = [dict(combo, **{name: float(choice)}) for combo in combos
                      for choice in choices]
        points.update(tuple(sorted(combo.items())) for combo in combos)
    return [dict(point) for point in sorted(points)] or [{}]


# --- figures by name, by count and by stepped point -----------------------------------------

# a figure as print gives it, or as meas gives it with the name padded: "ugb_n    =  1.638000e+06"
MEASURED = re.compile(r"^(?P<name>[a-z]\w*)\s+=\s+(?P<value>\S+)$")

# a line's first word, up to a space or an equals sign
FIRST_WORD = re.compile(r"[^\s=]+")

# how far a printed stepped point may lie from the point it stands for
STEP_TOLERANCE = 1e-6


def named(text, names, source="log"):
    """The figures called names, printed or measured, as (name, value) in print order.

    A line that starts with one of the names must read as a figure, so that a garbled line
    fails instead of going uncounted.
    """
    found = []
    for line in text.splitlines():
        line = line.strip()
        word = FIRST_WORD.match(line)
        if word is None or word[0] not in names:
            continue
        match = MEASURED.match(line)
        if match is None:
            raise RunError(f"{source}: cannot read {line!r}")
        found.append((match["name"], number(match["name"], match["value"], source)))
    return found


def counted(text, counts, source="log"):
    """The figures named in counts, each printed exactly as often as counts says, as name to
    its values in print order."""
    found = {name: [] for name in counts}
    for name, value in named(text, counts, source):
        found[name].append(value)
    for name, count in counts.items():
        if len(found[name]) != count:
            raise RunError(f"{source}: {name} is printed {len(found[name])} times, not {count}")
    return found


def listing(points):
    """Points as "0.6, 0.9"."""
    return ", ".join(f"{point:g}" for point in points)


def stepped(text, mark, counts, steps, source="log"):
    """The figures of a run that steps through points, as step to name to values in print order.

    Each point begins with a printed mark whose value is the point, and steps are the points
    that the run must take, in order. counts gives how many times each name follows the mark
    at every point. A point that is missing, repeated or out of order fails, and so does a
    figure printed before the first mark or other than counts says.
    """
    points, found = [], {}
    for name, value in named(text, {mark, *counts}, source):
        if name == mark:
            points.append(value)
        elif not points:
            raise RunError(f"{source} prints {name} before its first {mark}")
        else:
            found.setdefault((name, len(points) - 1), []).append(value)

    # check the points against the steps, in their order
    if len(points) != len(steps):
        raise RunError(f"{source} prints {mark} {len(points)} times, not {len(steps)}")
    if not all(math.isclose(point, step, abs_tol=STEP_TOLERANCE)
               for point, step in zip(points, steps)):
        raise RunError(f"{source} steps {mark} through {listing(points)}, "
                       f"not through {listing(steps)}")

    # check how often each figure is printed, in all and at each point
    for name, times in counts.items():
        total = sum(len(found.get((name, index), [])) for index in range(len(steps)))
        if total != times * len(steps):
            raise RunError(f"{source} prints {name} {total} times, not {times * len(steps)} "
                           f"({times} at each of {len(steps)} points)")
        for index, step in enumerate(steps):
            count = len(found.get((name, index), []))
            if count != times:
                raise RunError(f"{source} prints {name} {count} times at {mark} {step:g}, "
                               f"not {times}")
    return {step: {name: found[(name, index)] for name in counts}
            for index, step in enumerate(steps)}


# --- signoff's table of row values ----------------------------------------------------------

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(out):
    """Every value of spec/values.csv under a signoff --out folder, as (row, where, value) in
    the table's order."""
    path = Path(out) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, csv.Error) as problem:
        raise RunError(f"{path}: cannot be read ({problem})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    found = []
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise RunError(f"{path}:{index} has {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text = line[:3]
        found.append((row, where, number(row, text, f"{path}:{index}")))
    return found


def parse_where(where):
    """(corner, params, sample) of a point as values.csv names it, as in "tt_27 vcm=0.9" or
    "tt_27 vcm=0.9 sample 12"."""
    words = where.split()
    sample = 0
    if len(words) >= 3 and words[-2] == "sample" and words[-1].isdigit():
        sample = int(words[-1])
        words = words[:-2]
    if not words or "=" in words[0]:
        raise RunError(f"cannot read the point {where!r}")
    return words[0], where_params(" ".join(words[1:])), sample
