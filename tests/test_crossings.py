"""Crossings report from small runs."""

import shutil
from pathlib import Path

import pytest

from haytail import crossings

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"

ARGUMENTS = ["--config", "crossings.toml", "--nominal-config", "project.toml", "--runs", "runs", "--out", "report.md"]


def case_copy(tmp_path, monkeypatch, *edits):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)

    # name each stored log as signoff does; the case keeps them as run_log.txt, because git ignores *.log
    for log in folder.rglob("run_log.txt"):
        log.rename(log.with_name("run.log"))

    for name, old, new in filter(None, edits):
        path = folder / name
        text = path.read_text()
        assert text.count(old) == 1, f"{name} holds {old!r} {text.count(old)} times"
        path.write_text(text.replace(old, new))
    monkeypatch.chdir(folder)
    monkeypatch.setattr(crossings, "ngspice_version", lambda: "45")
    return folder


def run(capsys):
    code = crossings.main(ARGUMENTS)
    out, err = capsys.readouterr()
    print(out + err)
    return code, out, err


def refused(capsys, says):
    code, _, err = run(capsys)
    assert code == 1
    assert len(err.strip().splitlines()) == 1
    assert err.startswith("crossings: ")
    assert says in err


# the case as written

def test_case_is_met(tmp_path, monkeypatch, capsys):
    folder = case_copy(tmp_path, monkeypatch)
    code, out, _ = run(capsys)
    assert code == 0
    text = (folder / "report.md").read_text()
    assert "No row misses at any crossing" in text
    assert "ngspice 45" in text
    assert "signoff sim crossings.toml cmrr --schematic --samples 0 --corner ss_m40_cap_low,ss_m40_cap_high" in text
    assert "signoff sim project.toml op --schematic --corner ss_m40 --out runs_nominal_op" in text
    assert "Every run gave every value" in text
    assert "0 rows missed" in out


def test_rows_leave_out_samples_stretch_and_other_benches():
    config = crossings.load_config("crossings.toml", CASE)
    names = [row.name for row in crossings.rows_of(config)]
    print(f"rows: {names}")
    assert "cmrr" in names and "supply_current" in names and "ugb_vcm" in names
    assert "cmrr_mismatch" not in names and "input_noise" not in names and "no_latch" not in names


def test_stepped_rows_take_the_cmrr_row_points():
    rows = {row.name: row for row in crossings.rows_of(crossings.load_config("crossings.toml", CASE))}
    for name in ("dc_gain_vcm", "ugb_vcm", "phase_margin_vcm", "tail_loop_pm_vcm"):
        assert rows[name].vcms == (0.9,) and rows[name].points == (0.6, 0.9)
    for name in ("dc_gain", "ugb", "phase_margin", "tail_loop_pm", "cmrr"):
        assert rows[name].steps == ()


def test_stepped_row_at_two_vcm_is_refused(tmp_path, monkeypatch, capsys):
    row = 'figure = "loop.ugb_vcm"\nmin = 100\nunit = "kHz"\nat = {vcm = '
    case_copy(tmp_path, monkeypatch, ("project.toml", row + "0.9}", row + "[0.6, 0.9]}"))
    refused(capsys, "row ugb_vcm steps VCM within its run, so it must give one vcm, not 2")


def test_crossings_pair_with_their_nominal_corner():
    pairs = crossings.crossing_corners(crossings.load_config("crossings.toml", CASE))
    print(f"pairs: {pairs}")
    assert pairs == {"ss_m40_cap_low": "ss_m40", "ss_m40_cap_high": "ss_m40"}


def test_tables_pick_each_corner_own_least(tmp_path, monkeypatch, capsys):
    folder = case_copy(tmp_path, monkeypatch)
    assert run(capsys)[0] == 0
    lines = (folder / "report.md").read_text().splitlines()
    low = next(line for line in lines if line.startswith("| ss_m40_cap_low | 67.2"))
    high = next(line for line in lines if line.startswith("| ss_m40_cap_high | 67.3"))
    assert low == "| ss_m40_cap_low | 67.2 | 61.5 at 0.6 V | 905 | 905 at 0.9 V | 84.0 | 83.1 at 0.6 V |"
    assert high == "| ss_m40_cap_high | 67.3 | 67.3 at 0.9 V | 910 | 880 at 0.6 V | 83.6 | 83.6 at 0.9 V |"
    assert "| ss_m40_cap_high | 103.2 | 0.6 |" in lines
    assert "| ss_m40_cap_low | 105.7 | 0.9 |" in lines


# least and worst picks, in both orders

@pytest.mark.parametrize("points", [{0.6: 61.0, 0.9: 62.0}, {0.9: 62.0, 0.6: 61.0}])
def test_least_low_vcm(points):
    assert crossings.least(points) == (61.0, 0.6)


@pytest.mark.parametrize("points", [{0.6: 62.0, 0.9: 61.0}, {0.9: 61.0, 0.6: 62.0}])
def test_least_high_vcm(points):
    assert crossings.least(points) == (61.0, 0.9)


CEILING = crossings.Row("supply_current", "op.idd", None, 8.0, "uA", (0.9,))
BAND = crossings.Row("float_ratio", "op.ib_ratio", 0.9, 1.1, "", (0.9,))


@pytest.mark.parametrize("items", [[(5.9, "a"), (6.1, "b")], [(6.1, "b"), (5.9, "a")]])
def test_worst_under_a_ceiling(items):
    margin, value, where = crossings.worst(CEILING, items)
    assert (value, where) == (6.1, "b")
    assert margin == pytest.approx(1.9)


@pytest.mark.parametrize("items", [[(0.95, "low"), (1.07, "high")], [(1.07, "high"), (0.95, "low")]])
def test_worst_in_a_band(items):
    assert crossings.worst(BAND, items)[1:] == (1.07, "high")


def test_value_on_the_limit_is_met():
    assert CEILING.margin(8.0) == 0
    assert BAND.margin(0.9) == 0 and BAND.margin(1.1) == pytest.approx(0)


@pytest.mark.parametrize("low, high, moved", [(1010.0, 880.0, "ss_m40_cap_low"), (920.0, 700.0, "ss_m40_cap_high")])
def test_largest_change_from_nominal(low, high, moved):
    values = {("loop.ugb", "ss_m40", 0.6): [900.0], ("loop.ugb", "ss_m40_cap_low", 0.6): [low],
              ("loop.ugb", "ss_m40_cap_high", 0.6): [high]}
    bench = crossings.Bench("loop", Path("."), values, [])
    row = crossings.Row("ugb_vcm", "loop.ugb", 100.0, None, "kHz", (0.6,))
    pairs = {"ss_m40_cap_low": "ss_m40", "ss_m40_cap_high": "ss_m40"}
    line = crossings.shifts([row], bench, pairs)[0]
    print(f"largest change: {line}")
    assert line[4] == f"{moved}, VCM 0.6 V"


def test_stepped_figure_stands_for_its_own_in_the_shifts():
    values = {("loop.ugb", "ss_m40", 0.9): [907.0], ("loop.ugb", "ss_m40_cap_low", 0.9): [906.0],
              ("loop.ugb_vcm", "ss_m40", 0.6): [900.0], ("loop.ugb_vcm", "ss_m40_cap_low", 0.6): [880.0],
              ("loop.ugb_vcm", "ss_m40", 0.9): [907.0], ("loop.ugb_vcm", "ss_m40_cap_low", 0.9): [906.0]}
    rows = [crossings.Row("ugb", "loop.ugb", 100.0, None, "kHz", (0.9,)),
            crossings.Row("ugb_vcm", "loop.ugb_vcm", 100.0, None, "kHz", (0.9,), (0.6, 0.9))]
    lines = crossings.shifts(rows, crossings.Bench("loop", Path("."), values, []), {"ss_m40_cap_low": "ss_m40"})
    print(f"shifts: {lines}")
    assert [line[0] for line in lines] == ["loop.ugb"]
    assert lines[0][2] == "-20" and lines[0][4] == "ss_m40_cap_low, VCM 0.6 V"


def test_no_change_names_no_crossing():
    values = {("op.idd", "ss_m40", 0.9): [5.9], ("op.idd", "ss_m40_cap_low", 0.9): [5.9]}
    line = crossings.shifts([CEILING], crossings.Bench("op", Path("."), values, []), {"ss_m40_cap_low": "ss_m40"})[0]
    assert line[2] == "+0" and line[4] == "no crossing moves it"


# one value just past each limit

PAST = [
    ("runs_op", "supply_current,ss_m40_cap_high vcm=0.9,5.91", "supply_current,ss_m40_cap_high vcm=0.9,8.001",
     "supply_current"),
    ("runs_op", "float_headroom,ss_m40_cap_low vcm=0.9,0.224", "float_headroom,ss_m40_cap_low vcm=0.9,0.1499",
     "float_headroom"),
    ("runs_op", "float_ratio,ss_m40_cap_low vcm=0.9,1.006", "float_ratio,ss_m40_cap_low vcm=0.9,1.1001",
     "float_ratio"),
    ("runs_op", "float_ratio,ss_m40_cap_high vcm=0.9,0.953", "float_ratio,ss_m40_cap_high vcm=0.9,0.8999",
     "float_ratio"),
    ("runs_op", "start_up,ss_m40_cap_low vcm=0.9,0.0021", "start_up,ss_m40_cap_low vcm=0.9,0.0101", "start_up"),
    ("runs_loop", "dc_gain,ss_m40_cap_low vcm=0.9,67.2", "dc_gain,ss_m40_cap_low vcm=0.9,59.99", "dc_gain"),
    ("runs_loop", "ugb,ss_m40_cap_high vcm=0.9,910", "ugb,ss_m40_cap_high vcm=0.9,99.99", "ugb"),
    ("runs_loop", "phase_margin,ss_m40_cap_low vcm=0.9,84", "phase_margin,ss_m40_cap_low vcm=0.9,54.99",
     "phase_margin"),
    ("runs_cmrr", "cmrr,ss_m40_cap_high vcm=0.6,103.2", "cmrr,ss_m40_cap_high vcm=0.6,79.99", "cmrr"),
]


@pytest.mark.parametrize("folder, old, new, row", PAST, ids=[f"{one[3]}_{index}" for index, one in enumerate(PAST)])
def test_just_past_the_limit(tmp_path, monkeypatch, capsys, folder, old, new, row):
    case = case_copy(tmp_path, monkeypatch, (f"{folder}/spec/values.csv", old, new))
    code, out, _ = run(capsys)
    assert code == 0
    text = (case / "report.md").read_text()
    assert "These rows miss at a crossing" in text
    assert f"- {row} is " in text
    assert "1 rows missed" in out


def test_miss_at_a_nominal_corner_is_not_a_crossing_miss(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch,
                     ("runs_nominal_cmrr/spec/values.csv", "cmrr,ss_m40 vcm=0.6,109.7", "cmrr,ss_m40 vcm=0.6,79.9"))
    assert run(capsys)[0] == 0
    text = (case / "report.md").read_text()
    assert "No row misses at any crossing" in text
    assert "79.90 (ss_m40, VCM 0.6 V), margin -0.100" in text


# stepped figures, read from each run's log

LOOP_LOW = "runs_loop/spec/loop/ss_m40_cap_low_vcm_0.9/run.log"
LOOP_HIGH = "runs_loop/spec/loop/ss_m40_cap_high_vcm_0.9/run.log"
LOOP_VALUES = "runs_loop/spec/values.csv"
LOW_09 = "runs_tailloop/spec/tailloop/ss_m40_cap_low_vcm_0.9/run.log"
HIGH_09 = "runs_tailloop/spec/tailloop/ss_m40_cap_high_vcm_0.9/run.log"
TAIL_VALUES = "runs_tailloop/spec/values.csv"


def shown(name, value):
    return f"{name} = {value:.10e}\n"


def stepped_edit(log, values, row, corner, name, old, new):
    """One stepped value moved from old to new, in the log and in values.csv."""
    return [(log, shown(name, old), shown(name, new)),
            (values, f"{row},{corner} vcm=0.9,{old:g},", f"{row},{corner} vcm=0.9,{new:g},")]


# row, log, values, corner, stepped name, value in the case, limit, unit, VCM, loop
LIMITS = [
    ("dc_gain_vcm", LOOP_LOW, LOOP_VALUES, "ss_m40_cap_low", "gain_db_vcm", 61.5, 60, "dB", 0.6, ""),
    ("ugb_vcm", LOOP_HIGH, LOOP_VALUES, "ss_m40_cap_high", "ugb_vcm", 880.0, 100, "kHz", 0.6, ""),
    ("phase_margin_vcm", LOOP_LOW, LOOP_VALUES, "ss_m40_cap_low", "pm_vcm", 83.1, 55, "deg", 0.6, ""),
    ("tail_loop_pm_vcm", LOW_09, TAIL_VALUES, "ss_m40_cap_low", "pm_vcm", 54.42, 45, "deg", 0.6, ", P loop"),
]


@pytest.mark.parametrize("limit", LIMITS, ids=[one[0] for one in LIMITS])
def test_stepped_value_just_under_the_limit_is_a_miss(tmp_path, monkeypatch, capsys, limit):
    row, log, values, corner, name, old, bound, unit, vcm, loop = limit
    value = bound - 0.01
    case = case_copy(tmp_path, monkeypatch, *stepped_edit(log, values, row, corner, name, old, value))
    code, out, _ = run(capsys)
    assert code == 0
    text = (case / "report.md").read_text()
    assert (f"- {row} is {crossings.number(value)} {unit} at {corner}, VCM {vcm:g} V{loop}, 0.0100 {unit} past its "
            f"limit (at least {bound} {unit}).") in text
    assert "1 rows missed" in out


@pytest.mark.parametrize("limit", LIMITS, ids=[one[0] for one in LIMITS])
def test_stepped_value_just_over_the_limit_is_met(tmp_path, monkeypatch, capsys, limit):
    row, log, values, corner, name, old, bound, unit, vcm, loop = limit
    value = bound + 0.01
    case = case_copy(tmp_path, monkeypatch, *stepped_edit(log, values, row, corner, name, old, value))
    code, out, _ = run(capsys)
    assert code == 0
    text = (case / "report.md").read_text()
    assert "No row misses at any crossing" in text
    assert (f"| {row} | at least {bound} {unit} | {crossings.number(value)} ({corner}, VCM {vcm:g} V{loop}), "
            "margin 0.0100 |") in text
    assert "0 rows missed" in out


@pytest.mark.parametrize("gain_06, least", [(61.5, "61.5 at 0.6 V"), (68.0, "67.2 at 0.9 V")])
def test_loop_table_takes_the_least_stepped_value(tmp_path, monkeypatch, capsys, gain_06, least):
    edits = [] if gain_06 == 61.5 else stepped_edit(LOOP_LOW, LOOP_VALUES, "dc_gain_vcm", "ss_m40_cap_low",
                                                    "gain_db_vcm", 61.5, gain_06)
    case = case_copy(tmp_path, monkeypatch, *edits)
    assert run(capsys)[0] == 0
    line = next(line for line in report_lines(case) if line.startswith("| ss_m40_cap_low | 67.2 |"))
    print(f"loop line: {line}")
    assert line.startswith(f"| ss_m40_cap_low | 67.2 | {least} |")


def test_repeated_value_left_out_of_values_is_accepted(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch, (LOOP_LOW, shown("gain_db_vcm", 67.2), shown("gain_db_vcm", 61.5)),
                     (LOOP_VALUES, "dc_gain_vcm,ss_m40_cap_low vcm=0.9,67.2,dB,schematic\n", ""))
    assert run(capsys)[0] == 0
    assert "| ss_m40_cap_low | 67.2 | 61.5 at 0.6 V |" in (case / "report.md").read_text()


def report_lines(case):
    return (case / "report.md").read_text().splitlines()


STEPPED_REFUSED = [
    ((LOOP_LOW, shown("ugb_vcm", 1010), ""), "prints ugb_vcm 1 times, not 2 (1 at each of 2 points)"),
    ((LOOP_LOW, shown("ugb_vcm", 1010), shown("ugb_vcm", 1010) * 2),
     "prints ugb_vcm 3 times, not 2 (1 at each of 2 points)"),
    ((LOW_09, shown("pm_vcm", 54.42), ""), "prints pm_vcm 3 times, not 4 (2 at each of 2 points)"),
    ((LOW_09, shown("pm_vcm", 54.42), shown("pm_vcm", 54.42) * 2),
     "prints pm_vcm 5 times, not 4 (2 at each of 2 points)"),
    ((LOOP_HIGH, shown("vcm_point", 0.9), ""), "prints vcm_point 1 times, not 2"),
    ((LOOP_HIGH, shown("vcm_point", 0.6), ""), "prints gain_db_vcm before its first vcm_point"),
    ((LOW_09, shown("vcm_point", 0.9), shown("vcm_point", 0.95)),
     "steps vcm_point through 0.6, 0.95, not through 0.6, 0.9"),
    ((LOOP_VALUES, "dc_gain_vcm,ss_m40_cap_low vcm=0.9,61.5,", "dc_gain_vcm,ss_m40_cap_low vcm=0.9,61.6,"),
     "values.csv gives gain_db_vcm = 61.6, which the log does not print"),
    ((LOOP_VALUES, "dc_gain_vcm,ss_m40_cap_low vcm=0.9,61.5,dB,schematic\n", ""),
     "prints gain_db_vcm = 61.5, which values.csv does not give"),
    ((LOOP_LOW, shown("pm_vcm", 83.1), "pm_vcm = eighty\n"), "pm_vcm = 'eighty' is not a number"),
    ((LOW_09, "ugb_p_vcm           =  1.371000e+06\n", ""), "prints ugb_p_vcm 1 times, not 2"),
]


@pytest.mark.parametrize("edit, says", STEPPED_REFUSED, ids=[one[1] for one in STEPPED_REFUSED])
def test_broken_stepped_run_is_refused(tmp_path, monkeypatch, capsys, edit, says):
    case_copy(tmp_path, monkeypatch, edit)
    refused(capsys, says)


def test_reversed_vcm_points_are_refused(tmp_path, monkeypatch, capsys):
    case_copy(tmp_path, monkeypatch, (LOOP_LOW, shown("vcm_point", 0.6), "vcm_point = first\n"),
              (LOOP_LOW, shown("vcm_point", 0.9), shown("vcm_point", 0.6)),
              (LOOP_LOW, "vcm_point = first\n", shown("vcm_point", 0.9)))
    refused(capsys, "ss_m40_cap_low_vcm_0.9/run.log steps vcm_point through 0.9, 0.6, not through 0.6, 0.9")


@pytest.mark.parametrize("log, bench", [(LOOP_LOW, "loop"), (HIGH_09, "tailloop"),
                                        ("runs_nominal_loop/spec/loop/ss_m40_vcm_0.9/run.log", "nominal_loop")])
def test_missing_log_is_refused(tmp_path, monkeypatch, capsys, log, bench):
    case = case_copy(tmp_path, monkeypatch)
    (case / log).unlink()
    corner = "ss_m40" if bench.startswith("nominal") else log.split("/")[-2].removesuffix("_vcm_0.9")
    refused(capsys, f"runs_{bench} holds no run of {bench.removeprefix('nominal_')} at {corner} vcm=0.9")


# thirteen stepped points, as the project's benches print them

STEPS = tuple(round(0.6 + 0.05 * index, 2) for index in range(13))


def loop_lines(points):
    lines = [shown("gain_db", 68.0), shown("ugb", 1300.0), shown("pm", 83.0)]
    for index, point in enumerate(points):
        lines += ["ugb_hz_vcm          =  1.300000e+06\n", shown("vcm_point", point), shown("gain_db_vcm", 68 + index),
                  shown("ugb_vcm", 1300 + index), shown("pm_vcm", 83 - index)]
    return lines


def tail_lines(points):
    lines = [shown("pm", 57.0), shown("pm", 59.0)]
    for index, point in enumerate(points):
        lines += [shown("vcm_point", point),
                  f"ugb_n_vcm           =  {1.5e6 + index:.6e}\n", shown("pm_vcm", 57 + index),
                  f"ugb_p_vcm           =  {1.3e6 + index:.6e}\n", shown("pm_vcm", 59 - index)]
    return lines


def steps_of(tmp_path, bench, lines):
    log = tmp_path / "spec" / bench / "c_vcm_0.9" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(lines))
    return crossings.read_steps(tmp_path, bench, "c", 0.9, STEPS)[1]


def test_stepped_figures_are_read_in_order(tmp_path):
    loop = steps_of(tmp_path / "loop", "loop", loop_lines(STEPS))
    tail = steps_of(tmp_path / "tail", "tailloop", tail_lines(STEPS))
    for index, point in enumerate(STEPS):
        assert loop[("gain_db_vcm", point)] == [68 + index]
        assert loop[("ugb_vcm", point)] == [1300 + index]
        assert loop[("pm_vcm", point)] == [83 - index]
        assert tail[("pm_vcm", point)] == [57 + index, 59 - index]
        assert tail[("ugb_n_vcm", point)] == [1.5e6 + index]
    assert ("ugb_hz_vcm", 0.6) not in loop


@pytest.mark.parametrize("times", [12, 14])
def test_loop_figure_printed_other_than_13_times_fails(tmp_path, times):
    lines = loop_lines(STEPS)
    where = lines.index(shown("ugb_vcm", 1305))
    if times == 12:
        del lines[where]
    else:
        lines.insert(where, shown("ugb_vcm", 1305))
    with pytest.raises(crossings.CrossingsError, match=f"prints ugb_vcm {times} times, not 13 "):
        steps_of(tmp_path, "loop", lines)


@pytest.mark.parametrize("times", [25, 27])
def test_tail_margin_printed_other_than_26_times_fails(tmp_path, times):
    lines = tail_lines(STEPS)
    where = lines.index(shown("pm_vcm", 57 + 12))
    if times == 25:
        del lines[where]
    else:
        lines.insert(where, shown("pm_vcm", 57 + 12))
    with pytest.raises(crossings.CrossingsError, match=f"prints pm_vcm {times} times, not 26 "):
        steps_of(tmp_path, "tailloop", lines)


def test_figure_moved_to_another_point_fails(tmp_path):
    lines = loop_lines(STEPS)
    lines.insert(lines.index(shown("pm_vcm", 82)) + 1, lines.pop(lines.index(shown("pm_vcm", 83))))
    with pytest.raises(crossings.CrossingsError, match="prints pm_vcm 0 times at vcm_point 0.6, not 1"):
        steps_of(tmp_path, "loop", lines)


def test_figure_before_the_first_point_fails(tmp_path):
    lines = [shown("pm_vcm", 80.0), *loop_lines(STEPS)]
    with pytest.raises(crossings.CrossingsError, match="prints pm_vcm before its first vcm_point"):
        steps_of(tmp_path, "loop", lines)


@pytest.mark.parametrize("points, says", [
    (STEPS[:12], "prints vcm_point 12 times, not 13"),
    ((*STEPS, 1.25), "prints vcm_point 14 times, not 13"),
    ((STEPS[1], STEPS[0], *STEPS[2:]), "steps vcm_point through 0.65, 0.6, 0.7"),
    ((*STEPS[:6], STEPS[7], STEPS[6], *STEPS[8:]), "steps vcm_point through 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.95, 0.9"),
])
def test_vcm_points_other_than_the_row_fail(tmp_path, points, says):
    with pytest.raises(crossings.CrossingsError, match=says):
        steps_of(tmp_path, "tailloop", tail_lines(points))


# points without a value

def drop_point(case, folder, point):
    path = case / folder / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if point not in line) + "\n")


def test_voided_run_is_recorded_with_its_log_line(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    drop_point(case, "runs_loop", "ss_m40_cap_high vcm=0.9")
    error = "Error: measure  ugb_hz_vcm  (WHEN) : out of interval"
    (case / LOOP_HIGH).write_text(f"Doing analysis at TEMP = -40.000000\n{error}\n")
    code, out, _ = run(capsys)
    assert code == 0
    text = (case / "report.md").read_text()
    assert f"| loop | ugb_vcm | ss_m40_cap_high | 0.9 | `{error}` |" in text
    assert f"| loop | dc_gain | ss_m40_cap_high | 0.9 | `{error}` |" in text
    assert ("| ss_m40_cap_high | no value | 2 of 2 VCM gave no value | no value | 2 of 2 VCM gave no value | no value "
            "| 2 of 2 VCM gave no value |") in text
    assert "6 points without a value" in out


def test_point_with_no_run_is_refused(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    drop_point(case, "runs_cmrr", "ss_m40_cap_low vcm=0.9")
    refused(capsys, "holds no run of cmrr at ss_m40_cap_low vcm=0.9")


# missing or garbled inputs

def test_missing_values_are_refused(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    (case / "runs_nominal_loop" / "spec" / "values.csv").unlink()
    refused(capsys, "runs_nominal_loop/spec/values.csv: no such file")


def test_missing_config_is_refused(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    (case / "project.toml").unlink()
    refused(capsys, "project.toml is missing")


IDD = "supply_current,ss_m40_cap_low vcm=0.9,"

GARBLED = [
    ("runs_op/spec/values.csv", IDD + "5.89", IDD + "five", "is not a number"),
    ("runs_op/spec/values.csv", IDD + "5.89", IDD + "nan", "supply_current is nan"),
    ("runs_op/spec/values.csv", "supply_current,ss_m40_cap_low vcm=0.9", "supply_current,ss_m40_cap_low vcm=high",
     "cannot read the point"),
    ("runs_loop/spec/values.csv", "row,where,value", "row;where;value", "does not begin with"),
    ("runs_cmrr/spec/values.csv", "cmrr,ss_m40_cap_low vcm=0.6,109.8,dB,schematic", "cmrr,ss_m40_cap_low vcm=0.6,109.8",
     "has 3 fields"),
    ("runs_cmrr/spec/values.csv", "cmrr,ss_m40_cap_low vcm=0.6", "cmrr,ss_m40_cap_low at 0.6", "cannot read the point"),
    ("crossings.toml", 'include = "project.toml"', 'include = "project.toml', "is not TOML"),
]


@pytest.mark.parametrize("name, old, new, says", GARBLED, ids=[one[3] for one in GARBLED])
def test_garbled_input_is_refused(tmp_path, monkeypatch, capsys, name, old, new, says):
    case_copy(tmp_path, monkeypatch, (name, old, new))
    refused(capsys, says)


def test_rows_that_differ_from_the_signed_off_ones_are_refused(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    with open(case / "crossings.toml", "a") as handle:
        handle.write('\n[[spec]]\nname = "supply_current_eased"\nfigure = "op.idd"\nmax = 9\nat = {vcm = 0.9}\n')
    refused(capsys, "the rows of crossings.toml differ from those of project.toml")


def test_crossing_without_a_nominal_corner_is_refused(tmp_path, monkeypatch, capsys):
    case_copy(tmp_path, monkeypatch, ("crossings.toml", 'name = "ss_m40_cap_high"\nprocess = "ss"',
                                      'name = "ss_m40_cap_high"\nprocess = "fs"'))
    refused(capsys, "corner ss_m40_cap_high has 0 nominal corners, not one")


# tail loops, N and P read from each run's log

def test_tail_table_takes_each_loop_from_the_log(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    assert run(capsys)[0] == 0
    lines = report_lines(case)
    assert ("| ss_m40_cap_low | 57.57 | 59.04 | 1638 | 1366 | 57.57 at 0.9 V | 54.42 at 0.6 V | met (+12.57 deg) "
            "| met (+9.42 deg) |") in lines
    assert ("| ss_m40_cap_high | 60.96 | 63.85 | 1489 | 1175 | 60.50 at 0.6 V | 63.85 at 0.9 V | met (+15.96 deg) "
            "| met (+15.50 deg) |") in lines
    assert ("| ss_m40 | 59.27 | 61.54 | 1563 | 1268 | 59.27 at 0.9 V | 57.27 at 0.6 V | met (+14.27 deg) "
            "| met (+12.27 deg) |") in lines
    text = "\n".join(lines)
    assert ("signoff sim crossings.toml tailloop --schematic --corner ss_m40_cap_low,ss_m40_cap_high "
            "--out runs_tailloop -j 2") in text
    assert "signoff sim project.toml tailloop --schematic --corner ss_m40 --out runs_nominal_tailloop -j 2" in text


def test_tail_columns_at_09_come_from_the_row_figures(tmp_path, monkeypatch, capsys):
    row = "tail_loop_pm,ss_m40_cap_low vcm=0.9,"
    case = case_copy(tmp_path, monkeypatch, (LOW_09, "pm = 5.9040000000e+01\n", "pm = 5.9050000000e+01\n"),
                     (TAIL_VALUES, row + "59.04,", row + "59.05,"))
    assert run(capsys)[0] == 0
    text = (case / "report.md").read_text()
    assert "| ss_m40_cap_low | 57.57 | 59.05 | 1638 | 1366 | 57.57 at 0.9 V | 54.42 at 0.6 V |" in text


def test_worst_tail_loop_names_its_loop(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    assert run(capsys)[0] == 0
    text = (case / "report.md").read_text()
    assert "| tail_loop_pm | at least 45 deg | 57.57 (ss_m40_cap_low, VCM 0.9 V, N loop), margin 12.6 |" in text
    assert "| tail_loop_pm_vcm | at least 45 deg | 54.42 (ss_m40_cap_low, VCM 0.6 V, P loop), margin 9.42 |" in text


def test_mim_corners_effect_on_both_loops(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    assert run(capsys)[0] == 0
    text = (case / "report.md").read_text()
    assert ("the low MIM corner lowers the N loop's margin by 1.23 to 1.70 deg and lowers the P loop's margin by "
            "2.50 to 2.85 deg") in text
    assert ("the high MIM corner moves the N loop's margin by -1.79 to +1.69 deg and raises the P loop's margin by "
            "2.31 to 6.93 deg") in text
    assert "The least margin at a crossing is 54.42 deg (P loop, ss_m40_cap_low, VCM 0.6 V), 9.42 deg inside" in text
    lines = text.splitlines()
    shift = next(line for line in lines if line.startswith("| tailloop.pm (P) | deg | "))
    print(f"shift: {shift}")
    assert "| +6.93 |" in shift and "ss_m40_cap_high, VCM 0.6 V" in shift
    crossover = next(line for line in lines if line.startswith("| tailloop.ugb_n | kHz | "))
    print(f"crossover: {crossover}")
    assert "| +75 |" in crossover and "ss_m40_cap_low, VCM 0.9 V" in crossover


def test_loop_shifts_cover_the_stepped_points(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    assert run(capsys)[0] == 0
    lines = report_lines(case)
    assert not any(line.startswith("| loop.ugb_vcm |") for line in lines)
    ugb = next(line for line in lines if line.startswith("| loop.ugb | kHz | "))
    print(f"ugb: {ugb}")
    assert "| +110 |" in ugb and "ss_m40_cap_low, VCM 0.6 V" in ugb


def test_open_rows_are_named(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    assert run(capsys)[0] == 0
    text = (case / "report.md").read_text()
    assert "The step bench was not run at the crossings, so only op, loop, cmrr and tailloop are judged here." in text
    assert "These binding rows stay open at the crossings: no_latch (step)." in text


def point(n, p):
    return crossings.TailPoint((n, p), (None, None))


@pytest.mark.parametrize("order", [(0.6, 0.9), (0.9, 0.6)])
@pytest.mark.parametrize("low, expected", [(0.6, (50.0, 0.6)), (0.9, (50.0, 0.9))])
def test_least_margin_of_each_loop(order, low, expected):
    points = {("c", vcm): point(50.0 if vcm == low else 52.0, 60.0) for vcm in order}
    assert crossings.loop_least(points, "c", order, 0) == expected
    assert crossings.loop_least(points, "c", order, 1) == (60.0, 0.6)


TAIL_ROW = crossings.Row("tail_loop_pm", "tailloop.pm", 45.0, None, "deg", (0.9,))
STEPPED_ROW = crossings.Row("tail_loop_pm_vcm", "tailloop.pm_vcm", 45.0, None, "deg", (0.9,), (0.6, 0.9))


@pytest.mark.parametrize("margins", [(44.99, 60.0), (60.0, 44.99)])
def test_verdict_takes_the_lesser_loop(margins):
    verdict = crossings.loop_verdict(TAIL_ROW, {("c", 0.9): point(*margins)}, "c")
    assert verdict == "missed (-0.01 deg)"


@pytest.mark.parametrize("order", [(0.6, 0.9), (0.9, 0.6)])
def test_stepped_verdict_takes_the_least_point(order):
    points = {("c", vcm): point(45.01 if vcm == 0.6 else 44.99, 60.0) for vcm in order}
    assert crossings.loop_verdict(STEPPED_ROW, points, "c") == "missed (-0.01 deg)"
    points[("c", 0.9)] = point(45.02, 60.0)
    assert crossings.loop_verdict(STEPPED_ROW, points, "c") == "met (+0.01 deg)"


def test_verdict_on_the_limit_is_met():
    assert crossings.loop_verdict(TAIL_ROW, {("c", 0.9): point(45.0, 50.0)}, "c") == "met (+0.00 deg)"


def margin_edit(value):
    """ss_m40_cap_low's N margin at 0.9 V moved to value, as the row's figure and as the stepped one."""
    row = "tail_loop_pm,ss_m40_cap_low vcm=0.9,"
    return [(TAIL_VALUES, row + "57.57,", f"{row}{value},"),
            (LOW_09, "pm = 5.7570000000e+01\n", shown("pm", value)),
            *stepped_edit(LOW_09, TAIL_VALUES, "tail_loop_pm_vcm", "ss_m40_cap_low", "pm_vcm", 57.57, value)]


def test_margin_just_under_45_is_a_miss(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch, *margin_edit(44.99))
    code, out, _ = run(capsys)
    assert code == 0
    text = (case / "report.md").read_text()
    assert "- tail_loop_pm is 44.99 deg at ss_m40_cap_low, VCM 0.9 V, N loop, 0.0100 deg past its limit" in text
    assert "- tail_loop_pm_vcm is 44.99 deg at ss_m40_cap_low, VCM 0.9 V, N loop" in text
    assert "| ss_m40_cap_low | 44.99 | 59.04 | 1638 | 1366 | 44.99 at 0.9 V | 54.42 at 0.6 V | missed (-0.01 deg) " \
           "| missed (-0.01 deg) |" in text
    assert "2 rows missed" in out


def test_margin_just_over_45_is_met(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch, *margin_edit(45.01))
    code, out, _ = run(capsys)
    assert code == 0
    text = (case / "report.md").read_text()
    assert "No row misses at any crossing" in text
    assert "| ss_m40_cap_low | 45.01 | 59.04 | 1638 | 1366 | 45.01 at 0.9 V | 54.42 at 0.6 V | met (+0.01 deg) " \
           "| met (+0.01 deg) |" in text
    assert "0 rows missed" in out


def test_p_margin_just_under_45_off_the_typical_vcm(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch,
                     *stepped_edit(HIGH_09, TAIL_VALUES, "tail_loop_pm_vcm", "ss_m40_cap_high", "pm_vcm", 64.2, 44.99))
    code, out, _ = run(capsys)
    assert code == 0
    text = (case / "report.md").read_text()
    assert "- tail_loop_pm_vcm is 44.99 deg at ss_m40_cap_high, VCM 0.6 V, P loop" in text
    assert "| 60.50 at 0.6 V | 44.99 at 0.6 V | met (+15.96 deg) | missed (-0.01 deg) |" in text
    assert "1 rows missed" in out


@pytest.mark.parametrize("new, count", [("", 1), ("pm = 5.9040000000e+01\npm = 5.9040000000e+01\n", 3)])
def test_pm_printed_other_than_twice_is_refused(tmp_path, monkeypatch, capsys, new, count):
    case_copy(tmp_path, monkeypatch, (LOW_09, "pm = 5.9040000000e+01\n", new))
    refused(capsys, f"ss_m40_cap_low_vcm_0.9/run.log prints pm {count} times, not twice (N, then P)")


def test_missing_nominal_tail_runs_are_refused(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    shutil.rmtree(case / "runs_nominal_tailloop")
    refused(capsys, "runs_nominal_tailloop/spec/values.csv: no such file")


TAIL_GARBLED = [
    (LOW_09, shown("pm_vcm", 54.42), "pm_vcm = 5.44.2\n", "pm_vcm = '5.44.2' is not a number"),
    (LOW_09, shown("pm_vcm", 54.42), "pm_vcm = nan\n", "pm_vcm is nan"),
    (LOW_09, "pm = 5.7570000000e+01\n", "pm = 5.7.57\n", "pm = '5.7.57' is not a number"),
    (TAIL_VALUES, "tail_loop_pm_vcm,ss_m40_cap_low vcm=0.9,54.42,", "tail_loop_pm_vcm,ss_m40_cap_low vcm=0.9,55.42,",
     "values.csv gives pm_vcm = 55.42, which the log does not print"),
    (TAIL_VALUES, "tail_loop_pm,ss_m40_cap_low vcm=0.9,59.04,", "tail_loop_pm,ss_m40_cap_low vcm=0.9,59.14,",
     "differs from values.csv"),
    (LOW_09, "ugb_n = 1.6380000000e+06", "ugb_n = 1.7380000000e+06", "prints ugb_n as"),
]


@pytest.mark.parametrize("name, old, new, says", TAIL_GARBLED, ids=[one[3] for one in TAIL_GARBLED])
def test_garbled_tail_run_is_refused(tmp_path, monkeypatch, capsys, name, old, new, says):
    case_copy(tmp_path, monkeypatch, (name, old, new))
    refused(capsys, says)


def test_crossover_not_printed_is_said(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch, (LOW_09, "ugb_n               =  1.638000e+06\n", ""),
                     (LOW_09, "ugb_n = 1.6380000000e+06\n", ""))
    assert run(capsys)[0] == 0
    assert "| ss_m40_cap_low | 57.57 | 59.04 | not printed | 1366 |" in (case / "report.md").read_text()


def test_voided_tail_run_is_recorded(tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, monkeypatch)
    drop_point(case, "runs_tailloop", "ss_m40_cap_high vcm=0.9")
    error = "Error: measure  ugb_n_vcm  (WHEN) : out of interval"
    (case / HIGH_09).write_text(f"Doing analysis at TEMP = -40.000000\n{error}\n")
    code, out, _ = run(capsys)
    assert code == 0
    text = (case / "report.md").read_text()
    assert f"| tailloop | tail_loop_pm_vcm | ss_m40_cap_high | 0.9 | `{error}` |" in text
    assert ("| ss_m40_cap_high | no value | no value | no value | no value | 2 of 2 VCM gave no value "
            "| 2 of 2 VCM gave no value | not judged, 1 of 1 VCM gave no value | not judged, 2 of 2 VCM gave no value |"
            ) in text
    assert "the high MIM corner leaves no pair of runs to compare for the N loop" in text
    assert "2 points without a value" in out


def test_configuration_without_a_tailloop_row_is_refused(tmp_path, monkeypatch, capsys):
    case_copy(tmp_path, monkeypatch, ("limits.toml", 'figure = "tailloop.pm"', 'figure = "tailloop_cells.pm"'),
              ("project.toml", 'figure = "tailloop.pm_vcm"', 'figure = "tailloop_cells.pm_vcm"'))
    refused(capsys, "the configuration has no binding row on tailloop")
