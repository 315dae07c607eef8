"""The loop and tailloop benches' stepped VCM points held against separate runs at each VCM.

Each run of loop and tailloop takes the row's VCM first and then steps VCM through the 13
points of the cmrr row inside the same ngspice run. A run at one of those VCMs alone prints the
same figures as its row's own (gain_db and pm for loop; pm of the N loop, then of the P loop,
for tailloop), so `signoff sim BENCH --at vcm=<the 13 points>` gives both: the stepped figures
of the run at the rows' VCM and the row figures of each separate run.

    python -m haytail.stepped case --bench loop --corner tt_27 --runs build/signoff/stepped_loop \
        --out tests/cases/stepped/loop_tt_27.csv
"""

import argparse
import csv
import sys
from pathlib import Path

from haytail import runs

CONFIG = "signoff/haytail_ota.toml"
# the rows' own VCM, whose run carries the stepped figures
ROW_VCM = 0.9

# each bench's figures as its row prints them, and as each stepped point prints them; the
# tailloop bench prints each twice, N loop first
FIGURES = {
    "loop": {"separate": ("gain_db", "pm"), "stepped": ("gain_db_vcm", "pm_vcm"), "loops": ("",)},
    "tailloop": {"separate": ("pm",), "stepped": ("pm_vcm",), "loops": ("n", "p")},
}

# how far a stepped figure may lie from its separate run: 0.01 dB of gain, 0.1 deg of margin
TOLERANCE = {"gain_db": 0.01, "pm": 0.1}
HEADER = ["bench", "corner", "vcm", "figure", "loop", "stepped", "separate"]


class SteppedError(RuntimeError):
    """A run that does not print its points as the bench must."""


def points(config_path=CONFIG):
    """The cmrr row's VCM points, in order."""
    try:
        config = runs.read_config(config_path)
    except runs.RunError as error:
        raise SteppedError(str(error)) from None
    return [point["vcm"] for point in runs.bench_points(config, "cmrr")]


def stepped_figures(text, bench, vcms, source="log"):
    """The stepped figures of one run, as {vcm: {figure: [value for each loop]}}.

    After the row's own figures the run prints, for each VCM in order, vcm_point and then each
    stepped figure once for each loop. A point missing, repeated or out of order fails, as does
    a stepped figure printed a number of times other than the loops'.
    """
    spec = FIGURES[bench]
    counts = {name: len(spec["loops"]) for name in spec["stepped"]}
    try:
        return runs.stepped(text, "vcm_point", counts, vcms, source)
    except runs.RunError as error:
        raise SteppedError(str(error)) from None


def separate_figures(text, bench, source="log"):
    """The row's own figures of one run, as {figure: [value for each loop]}."""
    spec = FIGURES[bench]
    try:
        found = runs.printed(text, source)
    except runs.RunError as error:
        raise SteppedError(str(error)) from None
    first = next((index for index, (name, _) in enumerate(found) if name == "vcm_point"),
                 len(found))
    figures = {}
    for name, value in found[:first]:
        if name in spec["separate"]:
            figures.setdefault(name, []).append(value)
    for name in spec["separate"]:
        if len(figures.get(name, [])) != len(spec["loops"]):
            raise SteppedError(f"{source}: {name} is printed {len(figures.get(name, []))} times "
                               f"before the stepped points, not {len(spec['loops'])}")
    return figures


def case_rows(folder, bench, corner, vcms):
    """One row for each VCM, figure and loop, with its stepped and separate values."""
    spec = FIGURES[bench]
    logs = {}
    for vcm in vcms:
        path = runs.run_folder(folder, bench, corner, {"vcm": vcm}) / "run.log"
        try:
            logs[vcm] = runs.read_text(path)
        except runs.RunError as error:
            raise SteppedError(str(error)) from None
        problem = runs.error_line(logs[vcm])
        if problem is not None:
            raise SteppedError(f"{path}: ngspice reported {problem!r}")
    if ROW_VCM not in logs:
        raise SteppedError(f"no run at the rows' VCM {ROW_VCM}")
    stepped = stepped_figures(logs[ROW_VCM], bench, vcms, f"run at VCM {ROW_VCM}")
    rows = []
    for vcm in vcms:
        separate = separate_figures(logs[vcm], bench, f"run at VCM {vcm}")
        for row_name, step_name in zip(spec["separate"], spec["stepped"]):
            for index, loop in enumerate(spec["loops"]):
                rows.append([bench, corner, f"{vcm:g}", row_name, loop,
                             repr(stepped[vcm][step_name][index]),
                             repr(separate[row_name][index])])
    return rows


def judge(rows):
    """(rows beyond their tolerance, the largest difference of each figure)."""
    misses, largest = [], {}
    for row in rows:
        figure = row[3]
        if figure not in TOLERANCE:
            raise SteppedError(f"no tolerance for {figure}")
        try:
            difference = abs(float(row[5]) - float(row[6]))
        except ValueError:
            raise SteppedError(f"cannot read the values of {row}") from None
        if difference != difference:
            raise SteppedError(f"a value of {row} is not a number")
        largest[figure] = max(largest.get(figure, 0.0), difference)
        if difference > TOLERANCE[figure]:
            misses.append(row)
    return misses, largest


def read_case(path, bench, vcms):
    """The rows of a committed case, checked to cover every VCM of the bench once."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise SteppedError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise SteppedError(f"{path} does not begin with {','.join(HEADER)}")
    rows = lines[1:]
    spec = FIGURES[bench]
    wanted = sorted((f"{vcm:g}", figure, loop) for vcm in vcms for figure in spec["separate"]
                    for loop in spec["loops"])
    have = sorted((row[2], row[3], row[4]) for row in rows if len(row) == len(HEADER))
    if len(have) != len(rows) or have != wanted:
        raise SteppedError(f"{path} does not hold every VCM, figure and loop of {bench} once")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.stepped")
    parser.add_argument("command", choices=["case"])
    parser.add_argument("--bench", choices=sorted(FIGURES), required=True)
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--runs", required=True, help="the signoff sim --out folder")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        vcms = points()
        rows = case_rows(args.runs, args.bench, args.corner, vcms)
        misses, largest = judge(rows)
    except SteppedError as error:
        print(f"stepped: {error}")
        return 1
    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        writer.writerows(rows)
    for figure, difference in largest.items():
        print(f"stepped: {args.bench} {args.corner}: largest {figure} difference {difference:.3g} "
              f"(at most {TOLERANCE[figure]:g})")
    print(f"stepped: wrote {args.out}")
    if misses:
        print(f"stepped: {len(misses)} values lie beyond their tolerance")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
