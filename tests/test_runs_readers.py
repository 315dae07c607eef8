"""Readers of run logs and values.csv in haytail.runs."""

import pytest

from haytail import runs

HEADER = "row,where,value,unit,netlist\n"


def shown(name, value):
    return f"{name} = {value:.10e}\n"


# figures by name

def test_named_reads_print_and_meas_in_order():
    text = ("Doing analysis at TEMP = 27.000000\n" + "ugb_n               =  1.638000e+06\n"
            + shown("pm", 57.57) + "t_phase = -1.2e+02\n" + shown("ugb_n", 1.638e6) + shown("pm", 59.04))
    found = runs.named(text, {"pm", "ugb_n"})
    print(f"named: {found}")
    assert found == [("ugb_n", 1.638e6), ("pm", 57.57), ("ugb_n", 1.638e6), ("pm", 59.04)]


def test_named_leaves_other_lines_alone():
    text = "t_phase = garbled value\nnote = 1 dB\n" + shown("pm", 60.0)
    assert runs.named(text, {"pm"}) == [("pm", 60.0)]


@pytest.mark.parametrize("line, says", [
    ("pm = 60 deg\n", "cannot read 'pm = 60 deg'"),
    ("pm=60\n", "cannot read 'pm=60'"),
    ("pm = sixty\n", "pm = 'sixty' is not a number"),
    ("pm = nan\n", "pm is nan"),
    ("pm = -inf\n", "pm is -inf"),
])
def test_named_garbled_line_fails(line, says):
    with pytest.raises(runs.RunError, match=says) as error:
        runs.named(shown("pm", 60.0) + line, {"pm"}, "run.log")
    print(f"refused: {error.value}")


# figures by count

@pytest.mark.parametrize("order", [(71.1, 72.4), (72.4, 71.1)])
def test_counted_keeps_print_order(order):
    text = "".join(shown("psrr_db", value) for value in order) + shown("idd", 6.0)
    found = runs.counted(text, {"psrr_db": 2, "idd": 1})
    print(f"counted: {found}")
    assert found == {"psrr_db": list(order), "idd": [6.0]}


@pytest.mark.parametrize("times", [1, 3])
def test_counted_just_off_the_count_fails(times):
    text = shown("psrr_db", 71.1) * times
    with pytest.raises(runs.RunError, match=f"run.log: psrr_db is printed {times} times, not 2"):
        runs.counted(text, {"psrr_db": 2}, "run.log")


def test_counted_missing_figure_fails():
    with pytest.raises(runs.RunError, match="idd is printed 0 times, not 1"):
        runs.counted(shown("psrr_db", 71.1), {"psrr_db": 1, "idd": 1})


# figures by stepped point

STEPS = (0.6, 0.9)
COUNTS = {"pm_vcm": 2, "ugb_vcm": 1}


def stepped_log(points=STEPS, margins=((61.0, 54.0), (57.0, 59.0))):
    lines = [shown("pm", 57.0), shown("pm", 59.0)]
    for index, point in enumerate(points):
        lines.append(shown("vcm_point", point))
        lines.append(f"ugb_vcm             =  {1.3e6 + index:.6e}\n")
        lines += [shown("pm_vcm", margin) for margin in margins[min(index, len(margins) - 1)]]
    return lines


def read_steps(lines, steps=STEPS):
    return runs.stepped("".join(lines), "vcm_point", COUNTS, steps, "run.log")


@pytest.mark.parametrize("margins", [((61.0, 54.0), (57.0, 59.0)), ((54.0, 61.0), (59.0, 57.0))])
def test_stepped_keeps_each_point_in_print_order(margins):
    found = read_steps(stepped_log(margins=margins))
    print(f"stepped: {found}")
    assert list(found) == list(STEPS)
    assert found[0.6] == {"pm_vcm": list(margins[0]), "ugb_vcm": [1.3e6]}
    assert found[0.9] == {"pm_vcm": list(margins[1]), "ugb_vcm": [1.3e6 + 1]}


@pytest.mark.parametrize("offset, printed", [(0.9e-6, None), (-0.9e-6, None), (1.1e-6, "0.900001"),
                                             (-1.1e-6, "0.899999")])
def test_stepped_point_just_past_its_tolerance(offset, printed):
    lines = stepped_log(points=(0.6, 0.9 + offset))
    if printed is None:
        assert list(read_steps(lines)) == list(STEPS)
        print(f"0.9 V off by {offset:g} is held")
        return
    with pytest.raises(runs.RunError, match=f"steps vcm_point through 0.6, {printed}, not through 0.6, 0.9"):
        read_steps(lines)


@pytest.mark.parametrize("points, says", [
    ((0.6,), "prints vcm_point 1 times, not 2"),
    ((0.6, 0.9, 1.2), "prints vcm_point 3 times, not 2"),
    ((0.6, 0.6), "steps vcm_point through 0.6, 0.6, not through 0.6, 0.9"),
    ((0.9, 0.6), "steps vcm_point through 0.9, 0.6, not through 0.6, 0.9"),
])
def test_stepped_missing_repeated_or_swapped_point_fails(points, says):
    with pytest.raises(runs.RunError, match=says) as error:
        read_steps(stepped_log(points=points))
    print(f"refused: {error.value}")


def test_stepped_points_against_steps_in_the_other_order_fail():
    with pytest.raises(runs.RunError, match="steps vcm_point through 0.6, 0.9, not through 0.9, 0.6"):
        read_steps(stepped_log(), steps=(0.9, 0.6))


def test_stepped_figure_before_the_first_point_fails():
    lines = stepped_log()
    lines.insert(2, shown("pm_vcm", 60.0))
    with pytest.raises(runs.RunError, match="run.log prints pm_vcm before its first vcm_point"):
        read_steps(lines)


@pytest.mark.parametrize("change, says", [
    (lambda lines: lines.remove(shown("pm_vcm", 59.0)), "prints pm_vcm 3 times, not 4 (2 at each of 2 points)"),
    (lambda lines: lines.append(shown("pm_vcm", 59.0)), "prints pm_vcm 5 times, not 4 (2 at each of 2 points)"),
    (lambda lines: lines.insert(lines.index(shown("vcm_point", 0.9)) + 1, lines.pop(lines.index(shown("pm_vcm", 54.0)))),
     "prints pm_vcm 1 times at vcm_point 0.6, not 2"),
])
def test_stepped_figure_off_its_count_fails(change, says):
    lines = stepped_log()
    change(lines)
    with pytest.raises(runs.RunError, match=says.replace("(", r"\(").replace(")", r"\)")) as error:
        read_steps(lines)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("old, new, says", [
    (shown("vcm_point", 0.9), "vcm_point = high\n", "vcm_point = 'high' is not a number"),
    (shown("pm_vcm", 57.0), "pm_vcm = 57 deg\n", "cannot read 'pm_vcm = 57 deg'"),
])
def test_stepped_garbled_line_fails(old, new, says):
    lines = [new if line == old else line for line in stepped_log()]
    with pytest.raises(runs.RunError, match=says):
        read_steps(lines)


# signoff's table of row values

def write_values(folder, text):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return folder


def test_values_read_in_table_order(tmp_path):
    folder = write_values(tmp_path, HEADER + "tail_loop_pm,ss_m40 vcm=0.9,59.2,deg,schematic\n"
                          "tail_loop_pm,ss_m40 vcm=0.9,57.1,deg,schematic\n"
                          "cmrr,tt_27 vcm=0.9 sample 3,71.0,dB,schematic\n")
    found = runs.read_values(folder)
    print(f"values: {found}")
    assert found == [("tail_loop_pm", "ss_m40 vcm=0.9", 59.2), ("tail_loop_pm", "ss_m40 vcm=0.9", 57.1),
                     ("cmrr", "tt_27 vcm=0.9 sample 3", 71.0)]


def test_values_missing_fail(tmp_path):
    with pytest.raises(runs.RunError, match="spec/values.csv: no such file"):
        runs.read_values(tmp_path)


@pytest.mark.parametrize("text, says", [
    ("", "does not begin with row,where,value,unit,netlist"),
    ("row;where;value;unit;netlist\n", "does not begin with"),
    (HEADER + "cmrr,tt_27 vcm=0.9,71.0\n", "values.csv:2 has 3 fields, not 5"),
    (HEADER + "cmrr,tt_27 vcm=0.9,71.0,dB,schematic\ncmrr,tt_27 vcm=0.6,seventy,dB,schematic\n",
     "values.csv:3: cmrr = 'seventy' is not a number"),
    (HEADER + "cmrr,tt_27 vcm=0.9,nan,dB,schematic\n", "values.csv:2: cmrr is nan"),
])
def test_values_garbled_fail(tmp_path, text, says):
    with pytest.raises(runs.RunError, match=says) as error:
        runs.read_values(write_values(tmp_path, text))
    print(f"refused: {error.value}")


@pytest.mark.parametrize("where, point", [
    ("tt_27", ("tt_27", {}, 0)),
    ("ss_m40_cap_low vcm=0.9", ("ss_m40_cap_low", {"vcm": 0.9}, 0)),
    ("tt_27 study=1 vcm=0.6 sample 12", ("tt_27", {"study": 1.0, "vcm": 0.6}, 12)),
])
def test_where_read(where, point):
    assert runs.parse_where(where) == point


@pytest.mark.parametrize("where", ["", "vcm=0.9", "tt_27 vcm=high", "tt_27 at 0.6", "tt_27 vcm=0.9 sample"])
def test_garbled_where_fails(where):
    with pytest.raises(runs.RunError) as error:
        runs.parse_where(where)
    print(f"refused {where!r}: {error.value}")
