"""Prediction check tests."""

import pytest

from haytail.design import check
from haytail.design.check import CheckError

LINE = "tail tt_27: itail=8.0666e-07, itail_ratio=2.0166, a=987.12, rof=8.6243e+08"

PREDICTED = {"itail": 8e-07, "itail_ratio": 2.0, "a": 976.57, "rof": 8.2402e8, "t0": 122.07,
             "pm": 64.15}
MEASURED = {
    "tail": {"itail": 8.0666e-07, "itail_ratio": 2.0166, "a": 987.12, "rof": 8.6243e8},
    "tailloop_n": {"pm": 61.3, "crossover": 1.3e6},
}


def design_with(predictions, corner="tt_27"):
    return {"ht_tail_n": {"amp_fingers": 4, "mim_units": 1, "predictions": {corner: predictions}}}


def fake_simulator(figures, calls=None):
    def simulate(bench, corner):
        if calls is not None:
            calls.append((bench, corner))
        return dict(figures[bench])
    return simulate


# summary parsing

def test_parse_summary():
    text = "\n".join([
        "signoff: tail at tt_27",
        "tail ss_27: itail=7.9e-07, itail_ratio=1.98, a=990.0, rof=8.1e+08",
        LINE,
        "tailloop_n tt_27: pm=61.3",
    ])
    figures = check.parse_summary(text, "tail", "tt_27")
    print(f"parsed {figures}")
    assert figures == {"itail": 8.0666e-07, "itail_ratio": 2.0166, "a": 987.12, "rof": 8.6243e8}


def test_parse_summary_garbled_value():
    with pytest.raises(CheckError, match="a is not a number"):
        check.parse_summary(LINE.replace("a=987.12", "a=abc"), "tail", "tt_27")
    print("garbled value refused")


def test_parse_summary_field_without_equals():
    with pytest.raises(CheckError, match="cannot read"):
        check.parse_summary(LINE.replace("a=987.12", "a 987.12"), "tail", "tt_27")
    print("field without '=' refused")


def test_parse_summary_no_line():
    text = "tail ss_27: itail=7.9e-07, a=990.0\ntailloop_n tt_27: pm=61.3\n"
    with pytest.raises(CheckError, match="no figures"):
        check.parse_summary(text, "tail", "tt_27")
    with pytest.raises(CheckError, match="no figures"):
        check.parse_summary("", "tail", "tt_27")
    print("output without the bench's line refused")


# single comparisons

@pytest.mark.parametrize("sign", [1, -1])
def test_compare_db(sign):
    measured = 8.6e8
    outside = check.compare("rof", measured * 10 ** (sign * 6.05 / 20), measured, "db", 6.0)
    inside = check.compare("rof", measured * 10 ** (sign * 5.95 / 20), measured, "db", 6.0)
    print(f"dB errors {outside.error:+.3f} and {inside.error:+.3f}")
    assert outside.error == pytest.approx(sign * 6.05, abs=1e-9)
    assert not outside.passed
    assert inside.passed


@pytest.mark.parametrize("sign", [1, -1])
def test_compare_ratio(sign):
    predicted = 2.0
    outside = check.compare("itail_ratio", predicted, predicted * (1 + sign * 0.0505), "ratio",
                            0.05)
    inside = check.compare("itail_ratio", predicted, predicted * (1 + sign * 0.0495), "ratio",
                           0.05)
    print(f"ratio errors {outside.error:+.4f} and {inside.error:+.4f}")
    assert outside.error == pytest.approx(sign * 0.0505, abs=1e-9)
    assert not outside.passed
    assert inside.passed


@pytest.mark.parametrize("sign", [1, -1])
def test_compare_deg(sign):
    measured = 60.0
    outside = check.compare("pm", measured + sign * 10.05, measured, "deg", 10.0)
    inside = check.compare("pm", measured + sign * 9.95, measured, "deg", 10.0)
    print(f"phase errors {outside.error:+.2f} and {inside.error:+.2f} deg")
    assert outside.error == pytest.approx(sign * 10.05, abs=1e-9)
    assert not outside.passed
    assert inside.passed


def test_compare_db_refuses_non_positive():
    for predicted, measured in ((0.0, 1e9), (1e9, 0.0), (-1e9, 1e9), (1e9, -1e9)):
        with pytest.raises(CheckError):
            check.compare("rof", predicted, measured, "db", 6.0)
    print("non-positive values refused in dB")


def test_compare_unknown_kind():
    with pytest.raises(ValueError, match="unknown comparison"):
        check.compare("rof", 1.0, 1.0, "percent", 5.0)
    print("unknown comparison refused")


# whole check at one corner

def test_run_within_tolerance():
    calls = []
    results = check.run(design_with(PREDICTED), "tt_27", fake_simulator(MEASURED, calls))
    for result in results:
        print(f"{result.figure}: error {result.error:+.3g} {result.unit}")
    assert [result.figure for result in results] == [figure for figure, *_ in check.CHECKS]
    assert all(result.passed for result in results)

    # check each bench ran once
    assert sorted(calls) == [("tail", "tt_27"), ("tailloop_n", "tt_27")]


def test_run_rof_without_loop_factor():
    # drop the (1 + beta k A) factor, about 1 + 122 at tt_27
    predictions = dict(PREDICTED, rof=PREDICTED["rof"] / (1 + PREDICTED["t0"]))
    results = check.run(design_with(predictions), "tt_27", fake_simulator(MEASURED))
    failed = [result.figure for result in results if not result.passed]
    rof = next(result for result in results if result.figure == "rof")
    print(f"failed: {', '.join(failed)}; Rof error {rof.error:+.1f} dB")
    assert failed == ["rof"]
    assert rof.error < -40


def test_run_missing_corner():
    with pytest.raises(CheckError, match="no predictions at tt_27"):
        check.run(design_with(PREDICTED, corner="ss_27"), "tt_27", fake_simulator(MEASURED))
    print("missing corner refused")


def test_run_missing_figure():
    measured = dict(MEASURED, tailloop_n={"crossover": 1.3e6})
    with pytest.raises(CheckError, match="printed no pm"):
        check.run(design_with(PREDICTED), "tt_27", fake_simulator(measured))
    print("bench without its figure refused")
