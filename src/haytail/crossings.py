"""Crossings of the specification's corners."""

import argparse
import dataclasses
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from haytail import runs

BENCHES = ("op", "loop", "cmrr", "tailloop")
TYPICAL_VCM = 0.9

# columns of the op table: heading, figure, index among the values printed at one point
OP_COLUMNS = (
    ("idd (uA)", "op.idd", 0, "{:.3f}"),
    ("headroom (V)", "op.headroom", 0, "{:.3f}"),
    ("ib_ratio N", "op.ib_ratio", 0, "{:.4f}"),
    ("ib_ratio P", "op.ib_ratio", 1, "{:.4f}"),
    ("start_dev", "op.start_dev", 0, "{:.2e}"),
)

# figures of the loop table: heading, figure at the row's VCM, the same figure stepped over VCM, unit, format
LOOP_FIGURES = (
    ("gain_db", "loop.gain_db", "loop.gain_db_vcm", "dB", "{:.1f}"),
    ("ugb", "loop.ugb", "loop.ugb_vcm", "kHz", "{:.0f}"),
    ("pm", "loop.pm", "loop.pm_vcm", "deg", "{:.1f}"),
)

# figures that a bench prints once for each tail loop under one name, N first
PER_LOOP = {"tailloop.pm": ("N", "P"), "tailloop.pm_vcm": ("N", "P")}
LOOPS = ("N", "P")

# each tail loop's crossover as tailloop prints it, in Hz, at the row's VCM and at each stepped point
CROSSOVERS = ("ugb_n", "ugb_p")
STEPPED_CROSSOVERS = ("ugb_n_vcm", "ugb_p_vcm")

# After the row's own VCM, the loop and tailloop runs step VCM through the cmrr row's points within the
# same run. Each point begins with STEP_MARK, and these names follow it so many times at each point.
STEP_MARK = "vcm_point"
STEPPED = {
    "loop": {"gain_db_vcm": 1, "ugb_vcm": 1, "pm_vcm": 1},
    "tailloop": {"pm_vcm": 2, "ugb_n_vcm": 1, "ugb_p_vcm": 1},
}

# relative difference allowed between a value in values.csv and the same value in a log
TOLERANCE = 1e-4

NUMBER_WORDS = {2: "two", 3: "three", 4: "four", 5: "five"}

DESIGN = (
    "A crossing here is a corner where the transistors sit at one of the specification's slow and cold or "
    "fast and hot corners ({nominals}) while the MIM capacitors sit at their own low or high corner, which the "
    "specification's {count} corners never combine because they all take the kit's nominal resistor and "
    "capacitor models. Each crossing is named after its transistor corner and its MIM corner "
    "(ss_m40_cap_low). The block's only passive devices are the sky130_fd_pr__cap_mim_m3_1 "
    "capacitors at the gate node of each tail transistor. Each one sets the crossover of its tail loop, and with "
    "it the phase margins of the tail loops and of the follower, so a MIM corner can move the very figures that "
    "the rows judge. The kit moves the resistor and capacitor models together, and the block holds no resistor, "
    "so only the MIM capacitors change between a crossing and its nominal corner."
)


class CrossingsError(RuntimeError):
    """An input is missing or cannot be read."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    vcms: tuple
    steps: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def points(self):
        """The VCM points of the row's values: those that its run steps through, or else its own."""
        return self.steps or self.vcms

    @property
    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts) + f" {self.unit}".rstrip()

    def margin(self, value):
        """Distance inside the limit, in the row's unit; negative where the row misses."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)


@dataclasses.dataclass
class Bench:
    """The values of one bench's runs, and the points that gave none."""
    name: str
    folder: Path
    values: dict
    voids: list


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossingsError(f"{path} is missing") from None
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CrossingsError(f"{path} is not TOML: {error}") from None


def load_config(path, root=Path(".")):
    """Corners and rows of a configuration and every file it includes; "own" holds the file's own corners."""
    path = Path(path)
    settings = read_toml(root / path)
    included = settings.get("include", [])
    merged = {"own": list(settings.get("corner", [])), "corner": [], "spec": [], "bench": []}
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(name, root)
        for key in ("corner", "spec", "bench"):
            merged[key] += inner[key]
    merged["corner"] += merged["own"]
    merged["spec"] += settings.get("spec", [])
    merged["bench"] += settings.get("bench", [])
    return merged


def rows_of(config):
    """The binding rows without samples on the benches that the crossings run."""
    rows = []
    for spec in config["spec"]:
        figure = str(spec.get("figure", ""))
        if figure.split(".")[0] not in BENCHES or spec.get("stretch") or spec.get("samples"):
            continue
        name = spec.get("name", figure)
        vcm = spec.get("at", {}).get("vcm")
        if vcm is None:
            raise CrossingsError(f"row {name} gives no vcm")
        if spec.get("min") is None and spec.get("max") is None:
            raise CrossingsError(f"row {name} has no limit")
        try:
            vcms = tuple(float(one) for one in (vcm if isinstance(vcm, list) else [vcm]))
            minimum, maximum = (None if spec.get(key) is None else float(spec[key]) for key in ("min", "max"))
        except (TypeError, ValueError):
            raise CrossingsError(f"row {name} has a vcm or a limit that is not a number") from None
        rows.append(Row(name, figure, minimum, maximum, spec.get("unit", ""), vcms))
    for bench in BENCHES:
        if not any(row.bench == bench for row in rows):
            raise CrossingsError(f"the configuration has no binding row on {bench}")

    # give each stepped row the cmrr row's points, in that row's order
    steps = max((row.vcms for row in rows if row.bench == "cmrr"), key=len)
    for index, row in enumerate(rows):
        if row.figure.split(".")[-1] not in STEPPED.get(row.bench, {}):
            continue
        if len(row.vcms) != 1:
            raise CrossingsError(f"row {row.name} steps VCM within its run, so it must give one vcm, "
                                 f"not {len(row.vcms)}")
        rows[index] = dataclasses.replace(row, steps=steps)
    return rows


def open_rows(config):
    """(benches, rows) that the crossings leave unrun: other benches' binding rows, as (row, bench)."""
    rows = []
    for spec in config["spec"]:
        bench = str(spec.get("figure", "")).split(".")[0]
        if bench not in BENCHES and not spec.get("stretch"):
            rows.append((spec.get("name", spec.get("figure")), bench))
    declared = [str(bench.get("name")) for bench in config["bench"]]
    benches = [name for name in dict.fromkeys([*declared, *(bench for _, bench in rows)]) if name not in BENCHES]
    return benches, rows


def mim_corners(config):
    """{crossing: its MIM corner}."""
    return {corner["name"]: str(corner["cap"]) for corner in config["own"] if "cap" in corner and "name" in corner}


def crossing_corners(config):
    """{crossing: its nominal corner}, for the corners that the configuration adds with a cap corner."""
    pairs = {}
    for corner in config["own"]:
        if "cap" not in corner:
            continue
        if "name" not in corner:
            raise CrossingsError("a corner with a cap corner has no name")
        match = [other.get("name") for other in config["corner"] if "cap" not in other and
                 all(other.get(key) == corner.get(key) for key in ("process", "vdd", "temp"))]
        if len(match) != 1:
            raise CrossingsError(f"corner {corner['name']} has {len(match)} nominal corners, not one")
        pairs[corner["name"]] = match[0]
    if not pairs:
        raise CrossingsError("the configuration adds no corner with a cap corner")
    return pairs


def read_values(folder):
    """{(row, corner, vcm): [values]} from a run folder's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        table = runs.read_values(folder)
    except runs.RunError as error:
        raise CrossingsError(str(error)) from None
    values = {}
    for row, where, value in table:
        try:
            corner, params, sample = runs.parse_where(where)
        except runs.RunError:
            raise CrossingsError(f"{path}: row {row}: cannot read the point {where!r}") from None
        # mismatch samples belong to no row here
        if sample:
            continue
        if set(params) != {"vcm"}:
            raise CrossingsError(f"{path}: row {row}: cannot read the point {where!r}")
        values.setdefault((row, corner, params["vcm"]), []).append(value)
    return values


def void_reason(folder, bench, corner, vcm):
    """The first error line of a run that gave no value."""
    _, text = read_log(folder, bench, corner, vcm)
    return runs.error_line(text) or "no error line in run.log"


def read_bench(folder, bench, rows, corners):
    """Every value that the rows on this bench judge, by (figure, corner, vcm); a stepped figure's vcm is its point."""
    print(f"crossings: reading {bench} in {folder}")
    found = read_values(folder)
    values, voids = {}, []
    for row in rows:
        if row.bench != bench:
            continue
        for corner in corners:
            for vcm in row.vcms:
                numbers = found.get((row.name, corner, vcm))
                if numbers is None:
                    voids.append((row.name, corner, vcm, void_reason(folder, bench, corner, vcm)))
                    continue
                if row.steps:
                    continue
                known = values.setdefault((row.figure, corner, vcm), numbers)
                if known != numbers:
                    raise CrossingsError(f"{folder}: {row.figure} at {corner} vcm={vcm} differs between its rows")

    # read the stepped figures of every run that gave them from its log
    stepped = [row for row in rows if row.bench == bench and row.steps]
    given = dict.fromkeys((corner, vcm) for corner in corners for row in stepped for vcm in row.vcms
                          if (row.name, corner, vcm) in found)
    for corner, vcm in given:
        log, printed = read_steps(folder, bench, corner, vcm, stepped[0].steps)
        voided = {row.figure for row in stepped if (row.name, corner, vcm) not in found}
        for row in stepped:
            if row.figure not in voided:
                name = row.figure.split(".")[1]
                agree(log, name, [value for (other, _), numbers in printed.items() if other == name
                                  for value in numbers], found[(row.name, corner, vcm)])
        for (name, point), numbers in printed.items():
            if f"{bench}.{name}" not in voided:
                values[(f"{bench}.{name}", corner, point)] = numbers
    return Bench(bench, Path(folder), values, voids)


def read_steps(folder, bench, corner, vcm, steps):
    """(log, {(name, point): [values]}) of the figures that one run prints at each VCM point it steps through."""
    log, text = read_log(folder, bench, corner, vcm)
    try:
        points = runs.stepped(text, STEP_MARK, STEPPED[bench], steps, str(log))
    except runs.RunError as error:
        raise CrossingsError(str(error)) from None
    return log, {(name, point): numbers for point, figures in points.items() for name, numbers in figures.items()}


def agree(log, name, printed, listed):
    """Hold a log's values of one figure to values.csv, which may leave out a value equal to an earlier one."""
    for value in listed:
        if not any(math.isclose(value, other, rel_tol=TOLERANCE) for other in printed):
            raise CrossingsError(f"{log}: values.csv gives {name} = {value:g}, which the log does not print")
    for value in printed:
        if not any(math.isclose(value, other, rel_tol=TOLERANCE) for other in listed):
            raise CrossingsError(f"{log} prints {name} = {value:g}, which values.csv does not give")


@dataclasses.dataclass(frozen=True)
class TailPoint:
    """Both tail loops at one corner and VCM, N first; a crossover is None where the run printed none."""
    margins: tuple
    crossovers: tuple


def read_log(folder, bench, corner, vcm):
    """(path, text) of one run's log."""
    log = runs.run_folder(folder, bench, corner, {"vcm": vcm}) / "run.log"
    if not log.is_file():
        raise CrossingsError(f"{folder} holds no run of {bench} at {corner} vcm={vcm}")
    try:
        return log, runs.read_text(log)
    except runs.RunError as error:
        raise CrossingsError(str(error)) from None


def read_tail_point(folder, corner, vcm, listed):
    """Both loops' margins and crossovers from one tailloop run's log, checked against values.csv."""
    log, text = read_log(folder, "tailloop", corner, vcm)
    try:
        printed = runs.named(text, {"pm", *CROSSOVERS}, str(log))
    except runs.RunError as error:
        raise CrossingsError(str(error)) from None

    # tell N from P by print order, because both loops print pm under one name
    margins = [value for name, value in printed if name == "pm"]
    if len(margins) != len(LOOPS):
        raise CrossingsError(f"{log} prints pm {len(margins)} times, not twice (N, then P)")
    if listed is not None and (len(listed) != len(margins) or
                               not all(math.isclose(a, b, rel_tol=TOLERANCE) for a, b in zip(listed, margins))):
        raise CrossingsError(f"{log}: pm {margins} differs from values.csv {listed}")

    # check that meas and print agree on each crossover
    crossovers = []
    for name in CROSSOVERS:
        numbers = [value for other, value in printed if other == name]
        if any(not math.isclose(value, numbers[0], rel_tol=TOLERANCE) for value in numbers):
            raise CrossingsError(f"{log} prints {name} as {numbers}, which differ")
        crossovers.append(numbers[0] / 1e3 if numbers else None)
    return TailPoint(tuple(margins), tuple(crossovers))


def read_tail_loops(bench, rows, corners):
    """({(corner, vcm): TailPoint} at the rows' own VCM, the same at each stepped point), where a value was given."""
    print(f"crossings: reading the tail loops' logs in {bench.folder}")
    stepping = {row.name for row in rows if row.steps}
    voided = {(corner, vcm) for name, corner, vcm, _ in bench.voids if name not in stepping}
    vcms = sorted({vcm for row in rows if row.bench == "tailloop" and not row.steps for vcm in row.vcms})
    typical = {}
    for corner in corners:
        for vcm in vcms:
            if (corner, vcm) in voided:
                continue
            listed = bench.values.get(("tailloop.pm", corner, vcm))
            typical[(corner, vcm)] = read_tail_point(bench.folder, corner, vcm, listed)

    # the stepped points, whose values read_bench took from the same logs
    stepped = {}
    for (figure, corner, vcm), margins in bench.values.items():
        if figure == "tailloop.pm_vcm":
            crossovers = (bench.values[(f"tailloop.{name}", corner, vcm)][0] / 1e3 for name in STEPPED_CROSSOVERS)
            stepped[(corner, vcm)] = TailPoint(tuple(margins), tuple(crossovers))
    return typical, stepped


def least(points):
    """(value, vcm) of the least value; points maps a VCM to a value."""
    if not points:
        raise CrossingsError("no values to choose from")
    vcm = min(points, key=lambda key: (points[key], key))
    return points[vcm], vcm


def worst(row, items):
    """(margin, value, where) of the value nearest to or furthest past the row's limit; items are (value, where)."""
    if not items:
        raise CrossingsError(f"row {row.name} has no values")
    return min(((row.margin(value), value, where) for value, where in items), key=lambda item: item[0])


def judged(row, benches, corners):
    """(value, where) of every value of a row at these corners."""
    items = []
    for bench in benches:
        for corner in corners:
            for vcm in row.points:
                numbers = bench.values.get((row.figure, corner, vcm), [])
                loops = PER_LOOP.get(row.figure)
                for index, value in enumerate(numbers):
                    where = f"{corner}, VCM {vcm:g} V"
                    if loops and len(numbers) == len(loops):
                        where += f", {loops[index]} loop"
                    items.append((value, where))
    return items


def number(value, digits=4):
    """A value to so many significant digits, trailing zeros kept."""
    return f"{value:#.{digits}g}".rstrip(".")


def table(headings, lines):
    text = ["| " + " | ".join(headings) + " |", "|" + " --- |" * len(headings)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def op_table(bench, order):
    lines = []
    for corner in order:
        line = [corner]
        for _, figure, index, style in OP_COLUMNS:
            numbers = bench.values.get((figure, corner, TYPICAL_VCM))
            if not numbers:
                line.append("no value")
            else:
                # equal values are printed once
                line.append(style.format(numbers[min(index, len(numbers) - 1)]))
        lines.append(line)
    return table(["corner", *(heading for heading, *_ in OP_COLUMNS)], lines)


def sweep(bench, figure, corner, vcms):
    return {vcm: bench.values[(figure, corner, vcm)][0] for vcm in vcms if (figure, corner, vcm) in bench.values}


def loop_table(bench, order, vcms):
    headings = ["corner"]
    for name, _, _, unit, _ in LOOP_FIGURES:
        headings += [f"{name} at 0.9 V ({unit})", f"least {name} ({unit}) at VCM"]
    lines = []
    for corner in order:
        line = [corner]
        for _, figure, stepped, _, style in LOOP_FIGURES:
            typical = bench.values.get((figure, corner, TYPICAL_VCM))
            line.append(style.format(typical[0]) if typical else "no value")
            points = sweep(bench, stepped, corner, vcms)
            if len(points) < len(vcms):
                line.append(f"{len(vcms) - len(points)} of {len(vcms)} VCM gave no value")
            else:
                value, vcm = least(points)
                line.append(f"{style.format(value)} at {vcm:g} V")
        lines.append(line)
    return table(headings, lines)


def cmrr_table(bench, order, vcms):
    lines = []
    for corner in order:
        points = sweep(bench, "cmrr.cmrr_db", corner, vcms)
        if len(points) < len(vcms):
            lines.append([corner, f"{len(vcms) - len(points)} of {len(vcms)} VCM gave no value", ""])
            continue
        value, vcm = least(points)
        lines.append([corner, f"{value:.1f}", f"{vcm:g}"])
    return table(["corner", "least cmrr_db (dB)", "at VCM (V)"], lines)


def loop_least(points, corner, vcms, index):
    """(value, vcm) of one loop's least margin over the VCM points, or None where a point gave no value."""
    found = {vcm: points[(corner, vcm)].margins[index] for vcm in vcms if (corner, vcm) in points}
    if len(found) < len(vcms):
        return None
    return least(found)


def loop_verdict(row, points, corner):
    """A tailloop row's verdict at one corner, over both loops and the row's VCM points."""
    missing = [vcm for vcm in row.points if (corner, vcm) not in points]
    if missing:
        return f"not judged, {len(missing)} of {len(row.points)} VCM gave no value"
    margin = min(row.margin(value) for vcm in row.points for value in points[(corner, vcm)].margins)
    return f"{'met' if margin >= 0 else 'missed'} ({margin:+.2f} {row.unit})".replace(" )", ")")


def tail_table(typical, points, rows, order, vcms):
    """typical holds the tail loops at the rows' own VCM, points those at each stepped point."""
    loop_rows = [row for row in rows if row.bench == "tailloop"]
    headings = ["corner", *(f"pm {loop} at 0.9 V (deg)" for loop in LOOPS),
                *(f"{name} at 0.9 V (kHz)" for name in CROSSOVERS),
                *(f"least pm {loop} (deg) at VCM" for loop in LOOPS), *(row.name for row in loop_rows)]
    lines = []
    for corner in order:
        line = [corner]
        point = typical.get((corner, TYPICAL_VCM))
        if point is None:
            line += ["no value"] * (len(LOOPS) + len(CROSSOVERS))
        else:
            line += [f"{margin:.2f}" for margin in point.margins]
            line += ["not printed" if crossover is None else f"{crossover:.0f}" for crossover in point.crossovers]
        for index in range(len(LOOPS)):
            found = loop_least(points, corner, vcms, index)
            missing = sum((corner, vcm) not in points for vcm in vcms)
            line.append(f"{missing} of {len(vcms)} VCM gave no value" if found is None else
                        f"{found[0]:.2f} at {found[1]:g} V")
        line += [loop_verdict(row, points if row.steps else typical, corner) for row in loop_rows]
        lines.append(line)
    return table(headings, lines)


def change_clause(loop, changes):
    if not changes:
        return f"leaves no pair of runs to compare for the {loop} loop"
    low, high = min(changes), max(changes)
    if high < 0:
        return f"lowers the {loop} loop's margin by {-high:.2f} to {-low:.2f} deg"
    if low > 0:
        return f"raises the {loop} loop's margin by {low:.2f} to {high:.2f} deg"
    return f"moves the {loop} loop's margin by {low:+.2f} to {high:+.2f} deg"


def mim_effect(points, rows, pairs, caps):
    """Two sentences on what each MIM corner does to both loops' margins, and the least margin at a crossing."""
    clauses = []
    for level in dict.fromkeys(caps.get(crossing, "?") for crossing in pairs):
        parts = []
        for index, loop in enumerate(LOOPS):
            changes = [point.margins[index] - points[(pairs[corner], vcm)].margins[index]
                       for (corner, vcm), point in points.items()
                       if caps.get(corner) == level and (pairs.get(corner), vcm) in points]
            parts.append(change_clause(loop, changes))
        clauses.append(f"the {level} MIM corner {' and '.join(parts)}")
    text = f"Against its own transistor corner at nominal capacitors and at the same VCM, {', and '.join(clauses)}."

    # find the least margin at a crossing and the tightest row that judges it
    items = [(margin, loop, corner, vcm) for (corner, vcm), point in points.items() if corner in pairs
             for loop, margin in zip(LOOPS, point.margins)]
    if not items:
        return text + " No crossing gave a tail loop margin."
    value, loop, corner, vcm = min(items)
    judging = [row for row in rows if row.bench == "tailloop" and vcm in row.points]
    row = min(judging, key=lambda one: one.margin(value))
    margin = row.margin(value)
    return text + (f" The least margin at a crossing is {value:.2f} deg ({loop} loop, {corner}, VCM {vcm:g} V), "
                   f"{abs(margin):.2f} deg {'inside' if margin >= 0 else 'past'} the limit of {row.name} "
                   f"({row.limit}).")


def shifts(rows, bench, pairs):
    """Lines of the shifts' table: each figure's largest change in its unit from a crossing's nominal corner.

    A figure that a run also steps over VCM is taken at every stepped point, which include the row's own VCM.
    """
    values = dict(bench.values)
    for _, figure, stepped, _, _ in LOOP_FIGURES:
        if any(row.figure == stepped for row in rows):
            values = {key: numbers for key, numbers in values.items() if key[0] != figure}
            values.update({(figure, *key[1:]): numbers for key, numbers in bench.values.items() if key[0] == stepped})
    bases = {stepped: figure for _, figure, stepped, _, _ in LOOP_FIGURES}
    figures = sorted(dict.fromkeys(bases.get(row.figure, row.figure) for row in rows),
                     key=lambda name: BENCHES.index(name.split(".")[0]))
    units = {bases.get(row.figure, row.figure): row.unit for row in reversed(rows)}
    return [shift(figure, units[figure], values, pairs) for figure in figures]


def shift(figure, unit, values, pairs):
    """One line of the shifts' table; values maps (figure, corner, vcm) to a list of values."""
    changes = []
    for (name, corner, vcm), numbers in values.items():
        base = values.get((name, pairs.get(corner), vcm))
        if name != figure or base is None:
            continue
        for value, nominal in zip(numbers, base):
            change = (value - nominal) / abs(nominal) if nominal else math.inf
            changes.append((abs(value - nominal), change, value, nominal, f"{corner}, VCM {vcm:g} V"))
    if not changes:
        return [figure, unit, "no value", "", "", "", ""]
    size, change, value, nominal, where = max(changes, key=lambda item: item[0])
    if size == 0:
        where = "no crossing moves it"
    return [figure, unit, f"{value - nominal:+.3g}", f"{100 * change:+.2f} %", where, f"{value:.4g}", f"{nominal:.4g}"]


def tail_figures(points):
    """{(figure, corner, vcm): [value]} of each loop's margin and crossover, for the shifts' table."""
    values = {}
    for (corner, vcm), point in points.items():
        for loop, margin, crossover, name in zip(LOOPS, point.margins, point.crossovers, CROSSOVERS):
            values[(f"tailloop.pm ({loop})", corner, vcm)] = [margin]
            if crossover is not None:
                values[(f"tailloop.{name}", corner, vcm)] = [crossover]
    return values


def tail_shifts(points, pairs):
    lines = [shift(f"tailloop.pm ({loop})", "deg", tail_figures(points), pairs) for loop in LOOPS]
    return lines + [shift(f"tailloop.{name}", "kHz", tail_figures(points), pairs) for name in CROSSOVERS]


def verdicts(rows, crossing, nominal, pairs):
    """Lines of the rows' table, and the rows missed at a crossing as (row, value, where, margin)."""
    lines, missed = [], []
    for row in rows:
        line = [row.name, row.limit]
        for benches, corners in ((crossing, list(pairs)), (nominal, list(dict.fromkeys(pairs.values())))):
            items = judged(row, benches, corners)
            if not items:
                line.append("no value")
                continue
            margin, value, where = worst(row, items)
            line.append(f"{number(value)} ({where}), margin {number(margin, 3)}")
            if margin < 0 and benches is crossing:
                missed.append((row, value, where, margin))
        lines.append(line)
    return lines, missed


def command(config, bench, corners, out):
    # the cmrr_mismatch row's samples are a typical-corner row, which the crossings leave out
    samples = " --samples 0" if bench == "cmrr" else ""
    return f"signoff sim {config} {bench} --schematic{samples} --corner {','.join(corners)} --out {out} -j 2"


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CrossingsError(f"cannot ask ngspice for its version: {error}") from None
    match = re.search(r"ngspice-(\S+)", done.stdout)
    if not match:
        raise CrossingsError("ngspice printed no version")
    return match[1]


def merged(crossing, nominal, name=None):
    """One bench's values, or every bench's, at the crossings and at the nominal corners together."""
    values = {}
    for bench in [*crossing, *nominal]:
        if name in (None, bench.name):
            values.update(bench.values)
    return Bench(name or "all", Path("."), values, [])


def report(config_path, nominal_path, prefix, rows, pairs, crossing, nominal, version, count, loops, caps, unrun):
    """The text of the report; loops holds the tail loops' points (at the rows' VCM, stepped), caps the MIM corners."""
    crossings = list(pairs)
    nominals = list(dict.fromkeys(pairs.values()))
    order = [name for base in nominals for name in [*(c for c in crossings if pairs[c] == base), base]]
    vcms = max((row.vcms for row in rows if row.bench == "cmrr"), key=len)
    typical, stepped = loops
    commands = [command(config_path, bench, crossings, f"{prefix}_{bench}") for bench in BENCHES]
    commands += [command(nominal_path, bench, nominals, f"{prefix}_nominal_{bench}") for bench in BENCHES]
    lines, missed = verdicts(rows, crossing, nominal, pairs)
    voids = [(bench.name, *void) for bench in [*crossing, *nominal] for void in bench.voids]
    benches, open_names = unrun
    share = NUMBER_WORDS.get(len(BENCHES), str(len(BENCHES)))

    text = ["# Crossings of the corners", "", DESIGN.format(nominals=", ".join(nominals), count=count), ""]
    text += [
        "## Runs", "",
        "You make every figure below with `make crossings`, which runs these commands on the schematics and then "
        f"writes this file. The first {share} use the crossings' own configuration, which includes the signed-off "
        f"one and adds the {len(crossings)} crossings, and the last {share} give the same transistor corners at the "
        "nominal capacitors for comparison.", "",
        "```", *commands, "```", "",
        f"The runs were made with ngspice {version} on the schematics, because `haytail_ota` has no layout yet. "
        "The cmrr runs leave out the 40 mismatch samples (`--samples 0`), which belong to the typical corner.",
    ]
    if benches:
        text[-1] += (f" The {', '.join(benches[:-1]) + ' and ' if len(benches) > 1 else ''}{benches[-1]} "
                     f"bench{'es were' if len(benches) > 1 else ' was'} not run at the crossings, so only "
                     f"{', '.join(BENCHES[:-1])} and {BENCHES[-1]} are judged here.")
    if open_names:
        text[-1] += (" These binding rows stay open at the crossings: "
                     + ", ".join(f"{name} ({bench})" for name, bench in open_names) + ".")
    text.append("")

    text += ["## Rows at the crossings", ""]
    if voids:
        text.append(f"{len(voids)} points gave no value, so their rows are not judged there (see the last section).")
    if missed:
        text.append("These rows miss at a crossing:")
        text.append("")
        text += [f"- {row.name} is {number(value)} {row.unit} at {where}, {number(-margin, 3)} {row.unit} past its "
                 f"limit ({row.limit})." for row, value, where, margin in missed]
    else:
        text.append(f"No row misses at any crossing. The table gives each row's worst value over the "
                    f"{len(crossings)} crossings and over the {len(nominals)} nominal corners, with its margin to "
                    "the limit in the row's unit.")
    text += ["", table(["row", "limit", "worst at the crossings", "worst at the nominal corners"], lines), ""]

    headings = ["figure", "unit", "largest change", "relative", "at", "crossing", "nominal"]
    text += ["## Change from the nominal corner", "",
             "The table gives, for each figure that a row judges, the largest change in its unit of a crossing from "
             f"its own transistor corner at nominal capacitors, at the same VCM, from all {len(commands)} runs above. "
             f"The follower loop's and the tail loops' figures are taken at the {len(vcms)} VCM points that their "
             "runs step through, read from the runs' logs, and the tail loops' margins and crossovers are split by "
             "loop.", "",
             table(headings, shifts([row for row in rows if row.figure not in PER_LOOP], merged(crossing, nominal),
                                    pairs) + tail_shifts(stepped, pairs)), ""]

    def made_by(name):
        return f"The figures come from the runs in `{prefix}_{name}` and `{prefix}_nominal_{name}`."

    text += ["## Operating point", "",
             "The op bench runs at VCM 0.9 V. The two ib_ratio values are the floating IB over the N loop's copy "
             f"and over the P loop's copy, in the order that the bench prints them. {made_by('op')}", "",
             op_table(merged(crossing, nominal, "op"), order), ""]
    text += ["## Follower loop", "",
             "The loop bench runs once at each corner, at VCM 0.9 V, and within that run steps VCM through the "
             f"{len(vcms)} points of the cmrr row from {min(vcms):g} to {max(vcms):g} V. The 0.9 V columns are the "
             "figures of the dc_gain, ugb and phase_margin rows. Each least value is taken over the stepped figures "
             "(gain_db_vcm, ugb_vcm and pm_vcm), which are read from the run's run.log in print order, and a run whose "
             "log prints one of them other than once at each point, or steps VCM in another order than the row's, "
             f"stops the report. {made_by('loop')}", "",
             loop_table(merged(crossing, nominal, "loop"), order, vcms), ""]
    text += ["## CMRR", "",
             f"The cmrr bench runs once at each of the same {len(vcms)} VCM points. {made_by('cmrr')}", "",
             cmrr_table(merged(crossing, nominal, "cmrr"), order, vcms), ""]

    text += ["## Tail loops", "",
             "The tailloop bench breaks each tail loop at the gate of its Ms, where the MIM capacitor sits. It runs "
             "once at each corner, at VCM 0.9 V, and prints pm once for each loop, N first, under one name, so "
             f"values.csv cannot tell the loops apart. Within the same run it steps VCM through the {len(vcms)} points "
             "of the cmrr row and prints pm_vcm for each loop at each point, again N first. The margins below are "
             "read from each run's run.log in print order instead. A run whose log prints pm other than twice, "
             "prints pm_vcm other than twice at each point, or steps VCM in another order than the row's stops the "
             "report. The crossovers are ugb_n and ugb_p at 0.9 V and ugb_n_vcm and ugb_p_vcm at the stepped points, "
             "from the same logs. The least margins and the MIM corners' effect are taken over the stepped points, "
             "and each verdict takes the row's least margin over both loops and its VCM points. "
             f"{made_by('tailloop')}", "",
             mim_effect(stepped, rows, pairs, caps), "",
             tail_table(typical, stepped, rows, order, vcms), ""]

    text += ["## Runs that gave no value", ""]
    if voids:
        text += ["| bench | row | corner | VCM (V) | log line |", "| --- | --- | --- | --- | --- |"]
        text += [f"| {bench} | {row} | {corner} | {vcm:g} | `{line}` |" for bench, row, corner, vcm, line in voids]
    else:
        text.append("Every run gave every value that its rows judge, and no run was voided.")
    return "\n".join(text) + "\n", missed, voids


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.crossings", description=__doc__)
    parser.add_argument("--config", required=True, help="the crossings' configuration")
    parser.add_argument("--nominal-config", required=True, help="the signed-off configuration")
    parser.add_argument("--runs", required=True, help="run folders PREFIX_BENCH and PREFIX_nominal_BENCH")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        # read both configurations
        config = load_config(arguments.config)
        rows = rows_of(config)
        pairs = crossing_corners(config)
        if rows_of(load_config(arguments.nominal_config)) != rows:
            raise CrossingsError(f"the rows of {arguments.config} differ from those of {arguments.nominal_config}")

        # read the runs
        crossing = [read_bench(f"{arguments.runs}_{name}", name, rows, list(pairs)) for name in BENCHES]
        nominals = list(dict.fromkeys(pairs.values()))
        nominal = [read_bench(f"{arguments.runs}_nominal_{name}", name, rows, nominals) for name in BENCHES]
        tails = [read_tail_loops(crossing[BENCHES.index("tailloop")], rows, list(pairs)),
                 read_tail_loops(nominal[BENCHES.index("tailloop")], rows, nominals)]
        loops = tuple({**tails[0][index], **tails[1][index]} for index in range(2))

        # build the report
        version = ngspice_version()
        count = sum("cap" not in corner for corner in config["corner"])
        text, missed, voids = report(arguments.config, arguments.nominal_config, arguments.runs, rows, pairs,
                                     crossing, nominal, version, count, loops, mim_corners(config), open_rows(config))
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"crossings: {len(missed)} rows missed at a crossing, {len(voids)} points without a value")
    print(f"crossings: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
