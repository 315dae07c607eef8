"""Prediction check tests."""

import math
import os
import signal
import subprocess
import time
from pathlib import Path

import pytest

from haytail.design import check
from haytail.design.check import CheckError

# the real runner, for the test of the time-out; fake_signoff stands in for it elsewhere
RUN_COMMAND = check.run_command

LINE = "tail tt_27: itail_n=8.0666e-07, itail_ratio_n=2.0166, a_n=987.12, rof_n=8.6243e+08"

# The tail bench's predictions carry a phase margin far from the tailloop bench's, so a
# margin taken from the wrong table misses.
PREDICTED = {
    "n": {"itail": 8e-07, "itail_ratio": 2.0, "a": 976.57, "rof": 8.2402e8, "flatness": 1.2485e-3,
          "t0": 122.07, "pm": 20.0, "ycm_10k": 3.509e-9, "yof_10k": 4.152e-9},
    "p": {"itail": 8e-07, "itail_ratio": 2.0, "a": 1085.4, "rof": 3.8206e9, "flatness": 2.658e-4,
          "t0": 135.67, "pm": 20.0, "ycm_10k": 1.131e-9, "yof_10k": 1.157e-9},
}
LOOP_PREDICTED = {"n": {"pm": 55.39, "gain_10k": 86.36}, "p": {"pm": 53.69, "gain_10k": 71.40}}
MEASURED = {
    "tail": {"itail_n": 8.0666e-07, "itail_ratio_n": 2.0166, "a_n": 987.12, "rof_n": 8.6243e8,
             "flat_n": 1.30e-3, "itail_p": 8.05e-07, "itail_ratio_p": 2.0125, "a_p": 1070.0,
             "rof_p": 3.9e9, "flat_p": 2.8e-4, "ycm_n": 3.3248e-9, "yof_n": 4.0222e-9,
             "ycm_p": 9.1382e-10, "yof_p": 1.071e-9},
    "tailloop": {"pm_n": 61.3, "phase_1hz_n": 179.8, "pm_p": 57.0, "phase_1hz_p": 179.7,
                 "crossover_n": 1.3e6, "gain_10k_n": 38.7, "gain_10k_p": 37.6},
    "handover": {"vsw": 0.43116, "n_exit": 0.4258, "p_exit": 1.0023, "vcm_half": 0.42662,
                 "share_06": 0.015535, "dfdv_06": 0.43639, "gm_spread": 1.0406},
    "loop": {"ugb_hz": 1.0419e6, "t_phase": -96.39, "gain_db": 67.711, "phase_1hz": -0.14217,
             "ugb": 1041.9, "pm": 83.61},
    "op": {"idd": 5.9127, "itail_n": 0.78686, "itail_p": 0.8558, "ib_ratio": (0.98492, 1.0427)},
    "noise": {"vn_rms": 53.395, "vn_1hz": 12052.0, "vn_1khz": 626.95, "nef": 50.434,
              "idd": 6.0084},
    "cmrr": {"vcm=0.6": {"cmrr_db": 103.43, "vos_sys": 48.087},
             "vcm=0.9": {"cmrr_db": 103.66, "vos_sys": -77.766},
             "vcm=1.0": {"cmrr_db": 101.76, "vos_sys": -118.29}},
}

# the CMRR predicted at tt_27, keyed as the sizing record keys it
CMRR_PREDICTED = {"0.6": {"cmrr_db": 105.0}, "0.9": {"cmrr_db": 102.7}, "1": {"cmrr_db": 100.9}}
HANDOVER_PREDICTED = {"vsw": 0.4310, "n_exit": 0.4122, "p_exit": 1.0237, "vcm_half": 0.4241,
                      "share_06": 0.01538, "dfdv_06": 0.4265}

# the whole block's figures at tt_27, and two of its terms
BLOCK_PREDICTED = {"gain_db": 67.07, "ugb": 1096.0, "pm": 80.42, "idd": 5.9, "a0": 2257.0,
                   "tail_loop_at_ugb": 1.07, "vn_rms": 50.61}


def design_with(predictions=PREDICTED, loop_predictions=LOOP_PREDICTED, corner="tt_27",
                handover=HANDOVER_PREDICTED, block=BLOCK_PREDICTED, cmrr=CMRR_PREDICTED):
    design = {f"ht_tail_{loop}": {"amp_fingers": 4, "mim_units": 1,
                                  "predictions": {corner: predictions[loop]},
                                  "loop_predictions": {corner: loop_predictions[loop]}}
              for loop in ("n", "p")}
    design["ht_bias"] = {"predictions": {corner: handover}}
    design["haytail_ota"] = {"predictions": {corner: block}, "cmrr": {corner: cmrr}}
    return design


def fake_simulator(figures, calls=None):
    def simulate(bench, corner):
        if calls is not None:
            calls.append((bench, corner))
        return dict(figures[bench])
    return simulate


def measured_with(bench, name, value):
    return dict(MEASURED, **{bench: dict(MEASURED[bench], **{name: value})})


# summary parsing

def test_parse_summary():
    text = "\n".join([
        "signoff: tail at tt_27",
        "tail ss_27: itail_n=7.9e-07, itail_ratio_n=1.98, a_n=990.0, rof_n=8.1e+08",
        LINE,
        "tailloop tt_27: pm_n=61.3",
    ])
    figures = check.parse_summary(text, "tail", "tt_27")
    print(f"parsed {figures}")
    assert figures == {"itail_n": 8.0666e-07, "itail_ratio_n": 2.0166, "a_n": 987.12,
                       "rof_n": 8.6243e8}


def test_parse_summary_range():
    text = "tailloop tt_27: pm_n=60.386..67.281, phase_1hz_n=179.8"
    figures = check.parse_summary(text, "tailloop", "tt_27")
    print(f"parsed {figures}")
    assert figures == {"pm_n": (60.386, 67.281), "phase_1hz_n": 179.8}


@pytest.mark.parametrize("value, message", [("1..2..3", "pm_n is not a number"),
                                            ("abc", "pm_n is not a number"),
                                            ("60.386..", "pm_n is not a number")])
def test_parse_summary_garbled_range(value, message):
    with pytest.raises(CheckError, match=message) as error:
        check.parse_summary(f"tailloop tt_27: pm_n={value}", "tailloop", "tt_27")
    print(f"pm_n={value} refused: {error.value}")


def test_parse_summary_three_dots():
    with pytest.raises(CheckError) as error:
        check.parse_summary("tailloop tt_27: pm_n=1...2", "tailloop", "tt_27")
    print(f"pm_n=1...2 refused: {error.value}")


def test_parse_summary_garbled_value():
    with pytest.raises(CheckError, match="a_n is not a number"):
        check.parse_summary(LINE.replace("a_n=987.12", "a_n=abc"), "tail", "tt_27")
    print("garbled value refused")


def test_parse_summary_field_without_equals():
    with pytest.raises(CheckError, match="cannot read"):
        check.parse_summary(LINE.replace("a_n=987.12", "a_n 987.12"), "tail", "tt_27")
    print("field without '=' refused")


def test_parse_summary_no_line():
    text = "tail ss_27: itail_n=7.9e-07, a_n=990.0\ntailloop tt_27: pm_n=61.3\n"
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


# differences in degrees and in volts, each just past and just inside its tolerance
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("kind, figure, measured, tolerance, unit", [
    ("deg", "pm", 60.0, 10.0, "deg"),
    ("volts", "vsw", 0.431, 0.01, "V"),
])
def test_compare_difference(sign, kind, figure, measured, tolerance, unit):
    past, within = sign * tolerance * 1.005, sign * tolerance * 0.995
    outside = check.compare(figure, measured + past, measured, kind, tolerance)
    inside = check.compare(figure, measured + within, measured, kind, tolerance)
    print(f"{figure} errors {outside.error:+.5g} and {inside.error:+.5g} {outside.unit}")
    assert outside.error == pytest.approx(past, abs=1e-12) and outside.unit == unit
    assert not outside.passed
    assert inside.passed


def test_run_swapped_share():
    # the N pair's part in place of the fading pair's is about 64 times the share
    measured = measured_with("handover", "share_06", 1 - MEASURED["handover"]["share_06"])
    results = check.run(design_with(), "tt_27", fake_simulator(measured))
    failed = [result.figure for result in results if not result.passed]
    print(f"failed: {failed}")
    assert failed == ["share_06"]


def test_run_without_handover_predictions():
    design = design_with()
    del design["ht_bias"]
    with pytest.raises(CheckError, match="no handover predictions at tt_27"):
        check.run(design, "tt_27", fake_simulator(MEASURED))
    print("record without the handover refused")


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
    results = check.run(design_with(), "tt_27", fake_simulator(MEASURED, calls))
    for result in results:
        print(f"{result.figure}: predicted {result.predicted:.4g}, error {result.error:+.3g} "
              f"{result.unit}")
    assert [result.figure for result in results] == (
        [f"{figure}_n" for figure, *_ in check.CHECKS] + [f"{figure}_p" for figure, *_ in check.CHECKS]
        + [figure for figure, *_ in check.HANDOVER] + ["gain_db", "ugb", "pm", "idd", "vn_rms"]
        + ["cmrr_0.60", "cmrr_0.90", "cmrr_1.00"])
    assert all(result.passed for result in results)

    # check each loop's own predictions, from the table of each bench
    found = {result.figure: result.predicted for result in results}
    assert found["rof_p"] == PREDICTED["p"]["rof"]
    assert found["flat_n"] == PREDICTED["n"]["flatness"]
    assert found["pm_p"] == LOOP_PREDICTED["p"]["pm"]
    assert found["phase_1hz_n"] == 180.0

    assert found["pm"] == BLOCK_PREDICTED["pm"]
    assert found["ugb"] == BLOCK_PREDICTED["ugb"]
    assert found["gain_10k_n"] == pytest.approx(20 * math.log10(86.36))
    assert found["cmrr_1.00"] == CMRR_PREDICTED["1"]["cmrr_db"]

    # check each bench ran once
    assert sorted(calls) == [("cmrr", "tt_27"), ("handover", "tt_27"), ("loop", "tt_27"),
                             ("noise", "tt_27"), ("op", "tt_27"), ("tail", "tt_27"),
                             ("tailloop", "tt_27")]


def test_run_only_the_noise():
    calls = []
    results = check.run(design_with(), "tt_27", fake_simulator(MEASURED, calls), only=["vn_rms"])
    print(f"{[result.figure for result in results]} from {calls}")
    assert [result.figure for result in results] == ["vn_rms"]
    assert calls == [("noise", "tt_27")]


def test_run_only_a_missing_noise_prediction_fails():
    block = {key: value for key, value in BLOCK_PREDICTED.items() if key != "vn_rms"}
    with pytest.raises(CheckError, match="no predictions of haytail_ota figure vn_rms"):
        check.run(design_with(block=block), "tt_27", fake_simulator(MEASURED), only=["vn_rms"])
    print("record without its noise prediction refused")


def test_run_only_an_unknown_figure_fails():
    with pytest.raises(CheckError, match="no check of vn_total"):
        check.run(design_with(), "tt_27", fake_simulator(MEASURED), only=["vn_rms", "vn_total"])
    print("unknown figure refused")


def test_run_rof_without_loop_factor():
    # drop the (1 + beta k A) factor, about 1 + 122 at tt_27, from the N loop alone
    n = dict(PREDICTED["n"], rof=PREDICTED["n"]["rof"] / (1 + PREDICTED["n"]["t0"]))
    results = check.run(design_with(dict(PREDICTED, n=n)), "tt_27", fake_simulator(MEASURED))
    failed = [result.figure for result in results if not result.passed]
    rof = next(result for result in results if result.figure == "rof_n")
    print(f"failed: {', '.join(failed)}; Rof error {rof.error:+.1f} dB")
    assert failed == ["rof_n"]
    assert rof.error < -40


# Each comparison kind once, with the measurement just past and just inside its tolerance.
@pytest.mark.parametrize("bench, name, outside, inside", [
    ("tail", "rof_p", PREDICTED["p"]["rof"] * 10 ** (-6.05 / 20),
     PREDICTED["p"]["rof"] * 10 ** (-5.95 / 20)),
    ("tail", "itail_ratio_n", 2.0 * 1.0505, 2.0 * 1.0495),
    ("tailloop", "pm_p", LOOP_PREDICTED["p"]["pm"] + 10.05, LOOP_PREDICTED["p"]["pm"] + 9.95),
    ("tailloop", "phase_1hz_n", 180.0 - 10.05, 180.0 - 9.95),
    ("handover", "vsw", HANDOVER_PREDICTED["vsw"] + 0.0101, HANDOVER_PREDICTED["vsw"] + 0.0099),
    ("handover", "vcm_half", HANDOVER_PREDICTED["vcm_half"] - 0.0151,
     HANDOVER_PREDICTED["vcm_half"] - 0.0149),
    ("handover", "share_06", HANDOVER_PREDICTED["share_06"] * 1.2505,
     HANDOVER_PREDICTED["share_06"] * 1.2495),
    ("loop", "gain_db", BLOCK_PREDICTED["gain_db"] + 3.05, BLOCK_PREDICTED["gain_db"] + 2.95),
    ("loop", "gain_db", BLOCK_PREDICTED["gain_db"] - 3.05, BLOCK_PREDICTED["gain_db"] - 2.95),
    ("loop", "ugb", BLOCK_PREDICTED["ugb"] * 1.2505, BLOCK_PREDICTED["ugb"] * 1.2495),
    ("loop", "ugb", BLOCK_PREDICTED["ugb"] * 0.7495, BLOCK_PREDICTED["ugb"] * 0.7505),
    ("loop", "pm", BLOCK_PREDICTED["pm"] + 10.05, BLOCK_PREDICTED["pm"] + 9.95),
    ("loop", "pm", BLOCK_PREDICTED["pm"] - 10.05, BLOCK_PREDICTED["pm"] - 9.95),
    ("op", "idd", BLOCK_PREDICTED["idd"] * 1.1005, BLOCK_PREDICTED["idd"] * 1.0995),
    ("op", "idd", BLOCK_PREDICTED["idd"] * 0.8995, BLOCK_PREDICTED["idd"] * 0.9005),
    ("noise", "vn_rms", BLOCK_PREDICTED["vn_rms"] * 10 ** (2.05 / 20),
     BLOCK_PREDICTED["vn_rms"] * 10 ** (1.95 / 20)),
    ("noise", "vn_rms", BLOCK_PREDICTED["vn_rms"] * 10 ** (-2.05 / 20),
     BLOCK_PREDICTED["vn_rms"] * 10 ** (-1.95 / 20)),
])
def test_run_tolerance_edges(bench, name, outside, inside):
    for value, passes in ((outside, False), (inside, True)):
        results = check.run(design_with(), "tt_27",
                            fake_simulator(measured_with(bench, name, value)))
        result = next(result for result in results if result.figure == name)
        print(f"{name} measured {value:.6g}: error {result.error:+.4g} {result.unit}, "
              f"{'passed' if result.passed else 'missed'}")
        assert result.passed is passes
        assert all(other.passed for other in results if other.figure != name)


def test_run_missing_corner():
    with pytest.raises(CheckError, match="no predictions of ht_tail_n at tt_27"):
        check.run(design_with(corner="ss_27"), "tt_27", fake_simulator(MEASURED))
    print("missing corner refused")


def test_run_missing_figure():
    measured = dict(MEASURED, tailloop={key: value for key, value in MEASURED["tailloop"].items()
                                        if key != "pm_p"})
    with pytest.raises(CheckError, match="printed no pm_p"):
        check.run(design_with(), "tt_27", fake_simulator(measured))
    print("bench without its figure refused")


def test_run_figure_printed_twice():
    measured = measured_with("tailloop", "pm_n", (60.386, 67.281))
    with pytest.raises(CheckError, match="printed pm_n more than once") as error:
        check.run(design_with(), "tt_27", fake_simulator(measured))
    print(f"range refused: {error.value}")


# row inputs

UNMEASURED = ("row tail_loop_pm, not measured: the row is about haytail_ota, and bench tailloop "
              "holds only ht_pair_n, ht_tail_n, ht_pair_p, ht_tail_p, ht_fold")


def test_summary_with_row_inputs():
    text = "tailloop tt_27 vcm=0.9: pm=60.386..67.281, pm_n=60.386, pm_p=67.281\n" + UNMEASURED
    figures = check.parse_summary(text, "tailloop", "tt_27", "vcm=0.9")
    print(f"parsed {figures}")
    assert figures["pm_n"] == 60.386 and figures["pm_p"] == 67.281


def test_summary_read_at_the_rows_inputs():
    text = "\n".join(["tailloop tt_27 vcm=0.9: pm_n=60.6, pm_p=57.99",
                      "tailloop tt_27 vcm=0.6: pm_n=60, pm_p=54.74",
                      "tailloop tt_27 half=1: vcm_half=0.42593, pm_n=73.88, pm_p=55.02"])
    assert check.parse_summary(text, "tailloop", "tt_27", "vcm=0.9")["pm_p"] == 57.99
    assert check.parse_summary(text, "tailloop", "tt_27", "half=1")["pm_n"] == 73.88
    with pytest.raises(CheckError, match="at tt_27 vcm=1.2"):
        check.parse_summary(text, "tailloop", "tt_27", "vcm=1.2")
    with pytest.raises(CheckError, match="no figures of bench tailloop at tt_27 in"):
        check.parse_summary(text, "tailloop", "tt_27")
    print("each row's inputs pick their own line")


def test_bench_option_prints_figures(monkeypatch, capsys):
    points = {"vcm=0.9": {"pm_n": 60.4, "pm": (58.9, 60.4)}, "vcm=0.6": {"pm_n": 60.0}}
    monkeypatch.setattr(check, "simulate_points", lambda bench, corner: points)
    check.main(["--bench", "tailloop", "--corner", "tt_27"])
    out = capsys.readouterr().out
    print(out)
    assert "tailloop tt_27 vcm=0.9: pm_n = 60.4" in out
    assert "tailloop tt_27 vcm=0.6: pm_n = 60.0" in out

    # check a failed run exits non-zero
    def failing(bench, corner):
        raise CheckError("signoff sim tailloop at tt_27 exited 2")
    monkeypatch.setattr(check, "simulate_points", failing)
    with pytest.raises(SystemExit) as stop:
        check.main(["--bench", "tailloop", "--corner", "tt_27"])
    assert stop.value.code == 1


# the whole block in the follower

OP_LINE = ("op tt_27 vcm=0.9: idd=5.9127, itail_n=0.78686, itail_p=0.8558, ib_ratio=0.98492..1.0427, "
           "t_itail_p=1.0507e-05 and 9 more")


@pytest.mark.parametrize("sign", [1, -1])
def test_compare_level(sign):
    outside = check.compare("gain_db", 67.7 + sign * 3.05, 67.7, "level", 3.0)
    inside = check.compare("gain_db", 67.7 + sign * 2.95, 67.7, "level", 3.0)
    print(f"level errors {outside.error:+.3f} and {inside.error:+.3f} {outside.unit}")
    assert outside.error == pytest.approx(sign * 3.05, abs=1e-9) and outside.unit == "dB"
    assert not outside.passed
    assert inside.passed


def test_summary_with_figures_left_off():
    text = "\n".join(["op tt_27 vcm=0.6: idd=5.8", OP_LINE])
    figures = check.parse_summary(text, "op", "tt_27", "vcm=0.9")
    print(f"parsed {figures}")
    assert figures["idd"] == 5.9127
    assert figures["t_itail_p"] == 1.0507e-05
    assert "start_dev" not in figures

    # check a figure among those left off is missing, not read
    measured = dict(MEASURED, op=figures)
    del measured["op"]["idd"]
    with pytest.raises(CheckError, match="printed no idd"):
        check.run(design_with(), "tt_27", fake_simulator(measured))
    print("a figure left off the line refused")


@pytest.mark.parametrize("line, message", [
    ("loop tt_27 vcm=0.9: gain_db=abc, ugb=1041.9, pm=83.61", "gain_db is not a number"),
    ("loop tt_27 vcm=0.9: gain_db=67.7, ugb 1041.9, pm=83.61", "cannot read"),
    ("loop tt_27 vcm=0.9: gain_db=67.7, ugb=1041.9, pm=83.61 and more", "pm is not a number"),
])
def test_parse_summary_garbled_loop(line, message):
    with pytest.raises(CheckError, match=message) as error:
        check.parse_summary(line, "loop", "tt_27", "vcm=0.9")
    print(f"refused: {error.value}")


def test_loop_read_at_vcm_09():
    text = "\n".join(["loop tt_27 vcm=0.9: gain_db=67.711, ugb=1041.9, pm=83.61",
                      "loop tt_27 vcm=0.6: gain_db=67.111, ugb=1006.2, pm=82.941"])
    figures = check.parse_summary(text, "loop", "tt_27", check.WHERE["loop"])
    print(f"parsed {figures}")
    assert figures == {"gain_db": 67.711, "ugb": 1041.9, "pm": 83.61}


def test_run_without_block_predictions():
    design = design_with()
    del design["haytail_ota"]
    with pytest.raises(CheckError, match="no predictions of haytail_ota at tt_27"):
        check.run(design, "tt_27", fake_simulator(MEASURED))
    design = design_with()
    design["haytail_ota"]["predictions"] = {"ss_27": BLOCK_PREDICTED}
    with pytest.raises(CheckError, match="no predictions of haytail_ota at tt_27"):
        check.run(design, "tt_27", fake_simulator(MEASURED))
    print("record without the block's predictions at tt_27 refused")


@pytest.mark.parametrize("value", [None, "67.1", float("nan"), True])
def test_run_garbled_block_prediction(value):
    block = dict(BLOCK_PREDICTED, gain_db=value)
    if value is None:
        del block["gain_db"]
    with pytest.raises(CheckError, match="gain_db") as error:
        check.run(design_with(block=block), "tt_27", fake_simulator(MEASURED))
    print(f"gain_db of {value!r} refused: {error.value}")


@pytest.mark.parametrize("bench, name", [("loop", "ugb"), ("op", "idd")])
def test_run_block_figure_missing_or_twice(bench, name):
    figures = {key: value for key, value in MEASURED[bench].items() if key != name}
    with pytest.raises(CheckError, match=f"printed no {name}"):
        check.run(design_with(), "tt_27", fake_simulator(dict(MEASURED, **{bench: figures})))
    with pytest.raises(CheckError, match=f"printed {name} more than once"):
        check.run(design_with(), "tt_27", fake_simulator(measured_with(bench, name, (1.0, 2.0))))
    print(f"{bench} without {name}, or with it twice, refused")


def test_run_gain_twice_the_measurement():
    # a gain predicted twice too high, 6.02 dB over, misses alone
    block = dict(BLOCK_PREDICTED, gain_db=MEASURED["loop"]["gain_db"] + 20 * math.log10(2))
    results = check.run(design_with(block=block), "tt_27", fake_simulator(MEASURED))
    failed = [result.figure for result in results if not result.passed]
    print(f"failed: {failed}")
    assert failed == ["gain_db"]


def test_main_fails_when_a_bench_cannot_run(monkeypatch, tmp_path, capsys):
    path = tmp_path / "design.json"
    path.write_text("{}")

    def failing(design, corner, only=None):
        raise CheckError("signoff sim loop failed: another run is using its folder")
    monkeypatch.setattr(check, "run", failing)
    with pytest.raises(SystemExit) as stop:
        check.main(["--design", str(path), "--corner", "tt_27"])
    out = capsys.readouterr().out
    print(out)
    assert stop.value.code == 1
    assert "check: signoff sim loop failed" in out


# signoff sim and the runs it leaves

VOIDED = ("loop tt_27 vcm=0.9: ngspice: lett: no such command available in ngspice; "
          "see build/signoff/check_loop_tt_27/spec/loop/tt_27_vcm_0.9/run.log")
CMRR_POINTS = ("vcm=0.6", "vcm=0.65", "vcm=0.9")


def printed(bench, figures, where=""):
    """A summary line as signoff sim prints it."""
    words = [f"{name}={value[0]}..{value[1]}" if isinstance(value, tuple) else f"{name}={value}"
             for name, value in figures.items()]
    return f"{check.label(bench, 'tt_27', where)}: {', '.join(words)}"


def fake_signoff(monkeypatch, tmp_path, lines, returncode=0, logs=None):
    """Stand in for signoff sim: print lines for each bench and leave logs in its --out folder.

    No earlier run stands in for one here; the tests of runs with the same inputs are in
    test_reuse.py.
    """
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(check, "reused", lambda bench, corner, params, known=None: None)
    monkeypatch.setattr(check, "inputs", lambda bench, corner: (
        {"spec": [{"figure": "cmrr.cmrr_db", "at": {"vcm": [0.6, 0.65, 0.9]}}]}, "", [], {}, False))
    commands = []

    def run(command, timeout):
        commands.append(command)
        folder = Path(command[command.index("--out") + 1])
        assert not folder.exists(), "the last run was not removed"
        for name, content in (logs or {}).items():
            log = folder / name
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_bytes(content) if isinstance(content, bytes) else log.write_text(content)
        return subprocess.CompletedProcess(command, returncode, "\n".join(lines[command[3]]) + "\n",
                                           "")
    monkeypatch.setattr(check, "run_command", run)
    return commands


def every_bench(measured=MEASURED):
    lines = {bench: [printed(bench, figures, check.WHERE.get(bench, "")), "Not a sign-off."]
             for bench, figures in measured.items() if bench != "cmrr"}
    lines["cmrr"] = [printed("cmrr", figures, where) for where, figures in measured["cmrr"].items()]
    return lines


@pytest.mark.parametrize("returncode", [0, 1])
def test_run_through_signoff(monkeypatch, tmp_path, returncode):
    lines = every_bench()
    lines["handover"].insert(1, "row share_06, missed on the schematic: 0.1345 (at most 0.05) at tt_27")
    commands = fake_signoff(monkeypatch, tmp_path, lines, returncode)
    results = check.run(design_with(), "tt_27", check.simulate)
    print(f"exit {returncode}: {len(results)} comparisons from {len(commands)} runs")
    assert all(result.passed for result in results)
    tail = next(command for command in commands if command[3] == "tail")
    assert tail[-4:-1] == ["--samples", "0", "--out"]
    assert tail[-1].startswith("build/signoff/check/tail_tt_27_")

    # each call has a folder of its own
    assert len({command[-1] for command in commands}) == len(commands)

    # a bench read at one point of its rows runs only that point
    loop = next(command for command in commands if command[3] == "loop")
    assert loop[loop.index("--at") + 1] == "vcm=0.9"
    assert "--at" not in tail


@pytest.mark.parametrize("returncode", [2, 3, -9])
def test_exit_other_than_0_and_1_fails(monkeypatch, tmp_path, returncode):
    lines = every_bench()
    lines["tail"].append("SIGNOFF ERROR: there is no corner tt_27")
    fake_signoff(monkeypatch, tmp_path, lines, returncode)
    with pytest.raises(CheckError, match=f"exited {returncode}") as error:
        check.simulate("tail", "tt_27")
    print(f"refused: {error.value}")


def test_missing_figure_fails_on_exit_0(monkeypatch, tmp_path):
    measured = dict(MEASURED, loop={key: value for key, value in MEASURED["loop"].items()
                                    if key != "pm"})
    fake_signoff(monkeypatch, tmp_path, every_bench(measured))
    with pytest.raises(CheckError, match="printed no pm") as error:
        check.run(design_with(), "tt_27", check.simulate)
    print(f"refused: {error.value}")


def test_garbled_figure_fails(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, tmp_path,
                 {"loop": ["loop tt_27 vcm=0.9: gain_db=67.7, ugb=1.04e3x, pm=83.6"]})
    with pytest.raises(CheckError, match="ugb is not a number") as error:
        check.simulate("loop", "tt_27")
    print(f"refused: {error.value}")


def test_voided_run_fails_though_its_log_has_figures(monkeypatch, tmp_path):
    run_log = "gain_db = 6.7692520000e+01\nugb = 1.0386680000e+03\npm = 8.3633510000e+01\n"
    fake_signoff(monkeypatch, tmp_path, {"loop": [VOIDED]}, 1,
                 {"spec/loop/tt_27_vcm_0.9/run.log": run_log})
    with pytest.raises(CheckError, match="printed no figures: ngspice: lett") as error:
        check.simulate("loop", "tt_27")
    print(f"refused: {error.value}")


def test_signoff_not_on_path(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, tmp_path, every_bench())

    def run(command, timeout):
        raise FileNotFoundError(command[0])
    monkeypatch.setattr(check, "run_command", run)
    with pytest.raises(CheckError, match="not on PATH") as error:
        check.simulate("op", "tt_27")
    print(f"refused: {error.value}")


def test_timeout_ends_the_process_group(monkeypatch, tmp_path):
    # a signoff that starts a child of its own, as signoff starts ngspice, and hangs
    fake_signoff(monkeypatch, tmp_path, every_bench())
    monkeypatch.setattr(check, "run_command", RUN_COMMAND)
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text("#!/bin/sh\n"
                      "out=$(echo \"$@\" | sed 's/.*--out //')\n"
                      "mkdir -p \"$out\"; touch \"$out/.signoff\"\n"
                      "sleep 300 &\n"
                      "echo $! > \"$CHILD_PID\"\n"
                      "wait\n")
    script.chmod(0o755)
    pid_file = tmp_path / "child.pid"
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setenv("CHILD_PID", str(pid_file))
    monkeypatch.setattr(check, "TIMEOUT", 2)
    with pytest.raises(CheckError, match="took over 2 s") as error:
        check.simulate("op", "tt_27")
    print(f"refused: {error.value}")

    # the child is gone, and no folder, nor the marker in it, is left
    child = int(pid_file.read_text())
    for _ in range(50):
        try:
            os.kill(child, 0)
        except ProcessLookupError:
            break
        time.sleep(0.1)
    else:
        os.kill(child, signal.SIGKILL)
        pytest.fail("the child of signoff outlived the time-out")
    left = list((tmp_path / "build/signoff/check").iterdir())
    assert left == [], f"left behind: {left}"


def test_each_call_has_its_own_folder(monkeypatch, tmp_path):
    # two calls side by side never share a folder, so neither removes the other's run
    commands = fake_signoff(monkeypatch, tmp_path, every_bench())
    check.simulate("op", "tt_27")
    check.simulate("op", "tt_27")
    folders = [command[-1] for command in commands]
    print(f"folders {folders}")
    assert len(set(folders)) == 2


def test_line_printed_twice_fails(monkeypatch, tmp_path):
    line = printed("op", MEASURED["op"], "vcm=0.9")
    fake_signoff(monkeypatch, tmp_path, {"op": [line, line]})
    with pytest.raises(CheckError, match="printed more than once"):
        check.simulate("op", "tt_27")
    print("a point printed twice refused")


# a cut line is read from its run's logs

CUT_LINE = ("op tt_27 vcm=0.9: idd=5.9127, itail_n=0.78686, ib_ratio=0.98492..1.0427, "
            "t_start=10.338 and 2 more")
OP_LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
          "idd                 =  5.912700e+00\n"
          "idd = 5.9127000000e+00\nitail_n = 7.8686000000e-01\n"
          "ib_ratio = 1.0427000000e+00\nib_ratio = 9.8492000000e-01\n"
          "t_start = 1.0338000000e+01\nstart_dev = 1.2319000000e-06\n")


def test_cut_line_read_from_run_log(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, tmp_path, {"op": [CUT_LINE]},
                 logs={"spec/op/tt_27_vcm_0.9/run.log": OP_LOG,
                       "spec/op/tt_27_vcm_0.9/post.log": "settle = 2.5e-06\n"})
    figures = check.simulate("op", "tt_27")
    print(f"read {figures}")
    assert figures == {"idd": 5.9127, "itail_n": 0.78686, "ib_ratio": (0.98492, 1.0427),
                       "t_start": 10.338, "start_dev": 1.2319e-06, "settle": 2.5e-06}


@pytest.mark.parametrize("logs, message", [
    ({}, "run.log: no such file"),
    ({"spec/op/tt_27_vcm_0.9/run.log": b"idd = 5.9\n\xff\xfe\n"}, "run.log: cannot be read"),
    ({"spec/op/tt_27_vcm_0.9/run.log": OP_LOG.replace("1.0338000000e+01", "failed")},
     "t_start = 'failed' is not a number"),
    ({"spec/op/tt_27_vcm_0.9/run.log": OP_LOG,
      "spec/op/tt_27_vcm_0.9/post.log": "idd = nan\n"}, "idd is nan"),
])
def test_cut_line_with_a_bad_log_fails(monkeypatch, tmp_path, logs, message):
    fake_signoff(monkeypatch, tmp_path, {"op": [CUT_LINE]}, logs=logs)
    with pytest.raises(CheckError, match=message) as error:
        check.simulate("op", "tt_27")
    print(f"refused: {error.value}")


def test_cut_line_without_idd_in_its_log(monkeypatch, tmp_path):
    log = OP_LOG.replace("idd = 5.9127000000e+00\n", "")
    fake_signoff(monkeypatch, tmp_path, {"op": [CUT_LINE]},
                 logs={"spec/op/tt_27_vcm_0.9/run.log": log})
    figures = check.simulate("op", "tt_27")
    with pytest.raises(CheckError, match="printed no idd"):
        check.single(figures, "op", "idd")
    print("a figure only measured, not printed, in the log is missing")


# every point of a bench

def cmrr_lines():
    return [printed("cmrr", {"vos_sys": 48.087 - index, "cmrr_db": 103.43 + index, "dlngm": -0.106},
                    where) for index, where in enumerate(CMRR_POINTS)]


def test_points_returns_every_point(monkeypatch, tmp_path):
    lines = cmrr_lines() + ["row cmrr, met on the schematic: 100.16 dB (at least 80) at tt_27 vcm=0.6"]
    commands = fake_signoff(monkeypatch, tmp_path, {"cmrr": lines})
    points = check.simulate_points("cmrr", "tt_27", expected=CMRR_POINTS)
    print(f"points {list(points)}")
    assert list(points) == list(CMRR_POINTS)
    assert points["vcm=0.65"]["cmrr_db"] == 104.43
    assert commands[0][3] == "cmrr" and "--samples" in commands[0]


def test_points_without_rows(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, tmp_path, every_bench())
    points = check.simulate_points("handover", "tt_27")
    print(f"points {list(points)}")
    assert points == {"": MEASURED["handover"]}


@pytest.mark.parametrize("case, message", [
    ("expected", "at tt_27 vcm=1.2 in"),
    ("voided", "vcm=0.65: signoff sim printed no figures"),
    ("none", "no figures of bench cmrr at tt_27 in"),
])
def test_points_missing_one_fails(monkeypatch, tmp_path, case, message):
    lines = cmrr_lines()
    expected = CMRR_POINTS
    if case == "expected":
        expected += ("vcm=1.2",)
    if case == "voided":
        lines[1] = "cmrr tt_27 vcm=0.65: ngspice: Timestep too small; see run.log"
    if case == "none":
        lines = ["Not a sign-off."]
    fake_signoff(monkeypatch, tmp_path, {"cmrr": lines}, 1)
    with pytest.raises(CheckError, match=message) as error:
        check.simulate_points("cmrr", "tt_27", expected=expected)
    print(f"{case}: {error.value}")


# the CMRR against VCM

def test_cmrr_just_past_tolerance_misses():
    for measured, passed in ((105.0 - 5.99, True), (105.0 - 6.01, False), (105.0 + 6.01, False)):
        results = check.cmrr_points(design_with(), "tt_27",
                                    dict(MEASURED["cmrr"], **{"vcm=0.6": {"cmrr_db": measured}}))
        first = results[0]
        print(f"{first.figure}: measured {measured:.2f}, error {first.error:+.2f} dB, "
              f"passed {first.passed}")
        assert first.figure == "cmrr_0.60" and first.passed is passed


def test_cmrr_missing_point_fails():
    measured = {where: figures for where, figures in MEASURED["cmrr"].items() if where != "vcm=1.0"}
    with pytest.raises(CheckError, match="vcm=1") as error:
        check.cmrr_points(design_with(), "tt_27", measured)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("where", ["vcm=high", "vsw=0.6"])
def test_cmrr_garbled_input_fails(where):
    measured = dict(MEASURED["cmrr"], **{where: {"cmrr_db": 100.0}})
    with pytest.raises(CheckError, match="row's input") as error:
        check.cmrr_points(design_with(), "tt_27", measured)
    print(f"refused: {error.value}")


def test_cmrr_without_predictions_fails():
    design = design_with()
    del design["haytail_ota"]["cmrr"]
    with pytest.raises(CheckError, match="no CMRR predictions") as error:
        check.cmrr_points(design, "tt_27", MEASURED["cmrr"])
    print(f"refused: {error.value}")


def test_loop_gain_at_10k_in_db():
    # a loop gain taken as its linear value would miss by 38 dB
    predicted = check.predicted(design_with(), "n", "gain_10k", "tt_27")
    print(f"predicted loop gain at 10 kHz {predicted:.2f} dB")
    assert predicted == pytest.approx(38.73, abs=0.01)
