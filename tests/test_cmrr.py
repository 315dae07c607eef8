"""CMRR figures taken from the cmrr bench."""

import math
import os
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from haytail import cmrr

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cmrr" / "fs_m40_vcm_0.6.txt"
ROW_CASE = ROOT / "tests" / "cases" / "cmrr" / "fs_m40_vcm_0.6_row.txt"


def test_read_figures_of_a_run():
    figures = cmrr.read_figures(CASE.read_text())
    assert figures["cmrr_db"] == pytest.approx(97.009113623)
    assert figures["vos_sys"] == pytest.approx(40.39160044)
    assert figures["vcm_step"] == 0.01


def test_read_figures_garbled_value_fails():
    with pytest.raises(cmrr.CmrrError, match="not a number"):
        cmrr.read_figures("cmrr_db = 9.7e+0x1\n")


def test_read_figures_nan_fails():
    with pytest.raises(cmrr.CmrrError, match="nan"):
        cmrr.read_figures("gm_lo = nan\n")


def test_read_figures_name_twice_fails():
    with pytest.raises(cmrr.CmrrError, match="twice"):
        cmrr.read_figures("cmrr_db = 90\ncmrr_db = 91\n")


def test_slope_by_hand():
    # Gm rises 1 % over 20 mV: ln(1.01)/0.02 = 0.4975 per V
    assert cmrr.ln_slope(10.0, 10.1, 0.01) == pytest.approx(math.log(1.01) / 0.02)
    assert cmrr.ln_slope(10.0, 10.1, 0.01) == pytest.approx(0.49752, abs=1e-5)


def test_slope_sign_follows_the_points():
    rising = cmrr.ln_slope(13.086, 13.196, 0.01)
    falling = cmrr.ln_slope(13.196, 13.086, 0.01)
    assert rising > 0
    assert falling == pytest.approx(-rising)


@pytest.mark.parametrize("gm_lo, gm_hi, step", [(0.0, 10.0, 0.01), (10.0, -1.0, 0.01),
                                                 (10.0, 10.1, 0.0), (10.0, 10.1, -0.01)])
def test_slope_of_impossible_points_fails(gm_lo, gm_hi, step):
    with pytest.raises(cmrr.CmrrError):
        cmrr.ln_slope(gm_lo, gm_hi, step)


def test_post_of_a_run():
    line = cmrr.post(CASE.read_text())
    name, value = line.split(" = ")
    assert name == "dlngm"
    assert float(value) == pytest.approx(math.log(13.196725071 / 13.084855477) / 0.02, rel=1e-6)


def test_post_of_a_row_run_adds_nothing():
    # the rows' runs leave the study out and print study = 0
    assert cmrr.post(ROW_CASE.read_text()) == ""
    print("a run of the rows gets no slope")


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("study = 1.0000000000e+00\n", ""), "printed no study"),
    (lambda text: text.replace("study = 1.0000000000e+00", "study = 5.0000000000e-01"),
     "study = 0.5, not 0 or 1"),
    (lambda text: text.replace("study = 1.0000000000e+00", "study = 2.0000000000e+00"),
     "study = 2.0, not 0 or 1"),
    (lambda text: text.replace("study = 1.0000000000e+00", "study = x"), "study = 'x' is not"),
])
def test_post_with_a_garbled_study_fails(edit, says):
    text = edit(CASE.read_text())
    with pytest.raises(cmrr.CmrrError, match=says) as error:
        cmrr.post(text)
    print(f"refused: {error.value}")


def test_post_of_a_row_run_that_claims_the_study_fails():
    # a row run whose study switch reads 1 must carry the slope inputs
    text = ROW_CASE.read_text().replace("study = 0.0000000000e+00", "study = 1.0000000000e+00")
    with pytest.raises(cmrr.CmrrError, match="printed no gm_lo"):
        cmrr.post(text)


@pytest.mark.parametrize("name", cmrr.SLOPE_INPUTS)
def test_post_without_an_input_fails(name):
    text = "".join(line + "\n" for line in CASE.read_text().splitlines()
                   if not line.startswith(name + " "))
    with pytest.raises(cmrr.CmrrError, match=name):
        cmrr.post(text)


def test_post_script_prints_the_slope(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmrr_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("dlngm = 4.25")


def test_post_script_prints_nothing_for_a_row_run(tmp_path):
    (tmp_path / "run.log").write_text(ROW_CASE.read_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmrr_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_post_script_without_a_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmrr_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "run.log" in result.stderr


def test_post_script_without_its_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmrr_post.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def test_hand_cmrr_by_hand():
    # 40.39 uV times 0.417 per V is 1.685e-5, which is 95.47 dB
    assert cmrr.hand_cmrr_db(40.391, 0.41709) == pytest.approx(95.467, abs=0.01)
    assert cmrr.hand_cmrr_db(-40.391, 0.41709) == cmrr.hand_cmrr_db(40.391, -0.41709)


def test_hand_cmrr_of_zero_fails():
    with pytest.raises(cmrr.CmrrError):
        cmrr.hand_cmrr_db(0.0, 0.4)


def test_least_in_both_orders():
    low_first = {"sample_1": {"cmrr_db": 61.0}, "sample_2": {"cmrr_db": 75.0}}
    low_last = {"sample_2": {"cmrr_db": 75.0}, "sample_1": {"cmrr_db": 61.0}}
    assert cmrr.least(low_first) == ("sample_1", 61.0)
    assert cmrr.least(low_last) == ("sample_1", 61.0)


def test_median_of_samples():
    samples = {f"sample_{n}": {"cmrr_db": value} for n, value in enumerate((70.0, 60.0, 90.0, 80.0))}
    assert cmrr.median(samples) == 75.0


def test_no_samples_fail():
    with pytest.raises(cmrr.CmrrError):
        cmrr.least({})
    with pytest.raises(cmrr.CmrrError):
        cmrr.median({})


def synthetic_row(cmrr_db=100.0, vos=lambda vcm: (0.7 - vcm) * 400.0, slope=0.06):
    """Nominal runs of the whole row with simple figures."""
    runs = {}
    for corner in cmrr.CORNERS:
        for vcm in cmrr.ROW_VCM:
            runs[(corner, vcm, 0)] = {"cmrr_db": cmrr_db, "vos_sys": vos(vcm), "dlngm": slope,
                                      "gm_lo": 9.9, "gm_hi": 10.1, "gm_n": 10.3, "gm_p": 0.1}
    return runs


def write_run(folder, text, post="dlngm = 4.17e-01\n"):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    (folder / "post.log").write_text(post)


def test_read_runs_keys_by_corner_vcm_and_sample(tmp_path):
    write_run(tmp_path / "fs_m40_vcm_0.6", CASE.read_text())
    write_run(tmp_path / "tt_27_vcm_0.9_sample_12", CASE.read_text())
    runs = cmrr.read_runs(tmp_path)
    assert set(runs) == {("fs_m40", 0.6, 0), ("tt_27", 0.9, 12)}
    assert runs[("fs_m40", 0.6, 0)]["dlngm"] == pytest.approx(0.417)


def test_read_run_without_post_log_fails(tmp_path):
    folder = tmp_path / "fs_m40_vcm_0.6"
    folder.mkdir()
    (folder / "run.log").write_text(CASE.read_text())
    with pytest.raises(cmrr.CmrrError, match="post.log"):
        cmrr.read_runs(tmp_path)


def test_read_run_of_a_failed_run_fails(tmp_path):
    write_run(tmp_path / "fs_m40_vcm_0.6", "Error: no such device\n")
    with pytest.raises(cmrr.CmrrError, match="run.log: ngspice reported 'Error: no such device'"):
        cmrr.read_runs(tmp_path)


def test_read_run_figure_from_both_logs_fails(tmp_path):
    write_run(tmp_path / "fs_m40_vcm_0.6", CASE.read_text(), post="cmrr_db = 1\ndlngm = 0.4\n")
    with pytest.raises(cmrr.CmrrError, match="both"):
        cmrr.read_runs(tmp_path)


def test_read_runs_of_a_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(cmrr.CmrrError, match="no such folder"):
        cmrr.read_runs(tmp_path / "absent")
    with pytest.raises(cmrr.CmrrError, match="no runs"):
        cmrr.read_runs(tmp_path)


def test_row_with_a_missing_run_fails():
    runs = synthetic_row()
    del runs[("fs_85", 1.2, 0)]
    with pytest.raises(cmrr.CmrrError, match="1 runs missing, first fs_85 vcm=1.2"):
        cmrr.row_runs(runs, "row")


def test_samples_with_a_missing_sample_fail():
    runs = {("tt_27", 0.9, sample): {"cmrr_db": 70.0} for sample in range(1, cmrr.SAMPLES)}
    with pytest.raises(cmrr.CmrrError, match="sample 40"):
        cmrr.sample_runs(runs, "tt_27", 0.9, "row")


def hand_point(offset_db):
    """A run whose bench CMRR lies offset_db below what its offset term gives."""
    figures = {"vos_sys": 40.0, "dlngm": 0.4}
    figures["cmrr_db"] = cmrr.hand_cmrr_db(40.0, 0.4) - offset_db
    return figures


@pytest.mark.parametrize("offset_db", [1.99, -1.99])
def test_hand_check_inside_its_tolerance(offset_db):
    hand, bench, difference = cmrr.hand_check(hand_point(offset_db))
    assert difference == pytest.approx(offset_db)


@pytest.mark.parametrize("offset_db", [2.01, -2.01])
def test_hand_check_just_past_its_tolerance_fails(offset_db):
    with pytest.raises(cmrr.CmrrError, match="apart"):
        cmrr.hand_check(hand_point(offset_db))


def test_hand_check_catches_a_factor_of_two():
    figures = hand_point(0.0)
    figures["dlngm"] *= 2
    with pytest.raises(cmrr.CmrrError):
        cmrr.hand_check(figures)


def test_least_of_row_in_both_orders():
    runs = synthetic_row()
    runs[("ss_m40", 0.65, 0)]["cmrr_db"] = 90.0
    runs[("fs_27", 0.6, 0)]["cmrr_db"] = 91.0
    assert cmrr.least_of_row(runs) == (90.0, "ss_m40", 0.65)
    runs[("ss_m40", 0.65, 0)]["cmrr_db"] = 92.0
    assert cmrr.least_of_row(runs) == (91.0, "fs_27", 0.6)


def test_offset_terms_pick_the_greatest_in_both_orders():
    runs = synthetic_row(slope=0.0)
    runs[("tt_27", 0.6, 0)]["dlngm"] = 2.0
    runs[("fs_m40", 1.2, 0)]["dlngm"] = -0.3
    _, greatest = cmrr.offset_terms(runs)
    assert greatest[1:] == ("tt_27", 0.6)
    runs[("tt_27", 0.6, 0)]["dlngm"] = 0.1
    _, greatest = cmrr.offset_terms(runs)
    assert greatest[1:] == ("fs_m40", 1.2)
    assert greatest[0] == pytest.approx(200.0 * 0.3)


def test_zero_crossing_by_hand():
    # Vos_sys of (0.7 V - VCM) times 400 uV/V crosses zero at 0.7 V
    assert cmrr.zero_crossing(synthetic_row(), "tt_27") == pytest.approx(0.7)
    # and of (0.72 V - VCM) between the points at 0.70 and 0.75 V
    runs = synthetic_row(vos=lambda vcm: (0.72 - vcm) * 400.0)
    assert cmrr.zero_crossing(runs, "tt_27") == pytest.approx(0.72)


def test_zero_crossing_of_one_sign_fails():
    with pytest.raises(cmrr.CmrrError, match="keeps its sign"):
        cmrr.zero_crossing(synthetic_row(vos=lambda vcm: 10.0), "tt_27")


def test_implied_gain_by_hand():
    # Vos_sys falling 400 uV/V is an A0 of 2500, 67.96 dB
    assert cmrr.implied_gain_db(synthetic_row(), "tt_27") == pytest.approx(67.959, abs=0.001)


def test_implied_gain_of_a_rising_offset_fails():
    runs = synthetic_row(vos=lambda vcm: (vcm - 0.7) * 400.0)
    with pytest.raises(cmrr.CmrrError, match="does not fall"):
        cmrr.implied_gain_db(runs, "tt_27")


def test_low_end_without_the_held_figures_fails():
    with pytest.raises(cmrr.CmrrError, match="cmrr_lo_db"):
        cmrr.low_end(synthetic_row())


def test_offset_budget_just_past_its_limit():
    assert cmrr.within_budget(49.99)
    assert cmrr.within_budget(50.0)
    assert not cmrr.within_budget(50.01)


def test_specification_gives_the_rows_points():
    corners, row_vcm, mismatch_vcm, samples = cmrr.specification()
    assert len(corners) == 15 and corners[0] == "tt_27"
    assert row_vcm[0] == 0.6 and row_vcm[-1] == 1.2 and len(row_vcm) == 13
    assert (mismatch_vcm, samples) == (0.9, 40)


def test_specification_without_the_cmrr_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt_27"\n[[spec]]\nname = "dc_gain"\n')
    with pytest.raises(KeyError):
        cmrr.specification(limits)


# the prediction held against the runs

def synthetic_design(cmrr_db=100.0, worst=6.0e-3, sigma=2.5e-3, least_db=66.0):
    """A sizing record with a flat CMRR prediction and a mismatch prediction."""
    corners = {corner: {f"{vcm:g}": {"cmrr_db": cmrr_db} for vcm in cmrr.ROW_VCM}
               for corner in cmrr.CORNERS}
    spread = {"worst_offset": worst, "sigma": sigma, "current_sigma": sigma * 0.95,
              "least_cmrr_db": least_db, "samples": 40, "expected_worst": 2.43}
    loops = {"predictions": {"tt_27": {"ycm_10k": 3.5e-9, "yof_10k": 4.15e-9}},
             "loop_predictions": {"tt_27": {"gain_10k": 86.36}}}
    return {"haytail_ota": {"cmrr": corners, "cmrr_mismatch": spread}, "ht_tail_n": loops}


@pytest.mark.parametrize("offset, missed", [(5.99, False), (-5.99, False), (6.01, True),
                                            (-6.01, True)])
def test_prediction_just_past_its_tolerance(offset, missed):
    runs = synthetic_row()
    design = synthetic_design()
    design["haytail_ota"]["cmrr"]["tt_27"]["0.9"]["cmrr_db"] = 100.0 + offset
    _, misses = cmrr.prediction_misses(runs, design)
    print(f"prediction {offset:+.2f} dB from the bench: misses {misses}")
    assert misses == ([("tt_27", 0.9, 100.0 + offset, 100.0)] if missed else [])


def test_prediction_without_a_point_fails():
    design = synthetic_design()
    del design["haytail_ota"]["cmrr"]["fs_85"]["1.2"]
    with pytest.raises(cmrr.CmrrError, match="fs_85 vcm=1.2"):
        cmrr.prediction_misses(synthetic_row(), design)


def test_prediction_that_is_not_a_number_fails():
    design = synthetic_design()
    design["haytail_ota"]["cmrr"]["tt_27"]["0.6"]["cmrr_db"] = "high"
    with pytest.raises(cmrr.CmrrError, match="not a number"):
        cmrr.prediction_misses(synthetic_row(), design)


def test_worst_offset_in_both_orders():
    samples = {1: {"vos_sys": -5200.0}, 2: {"vos_sys": 6300.0}, 3: {"vos_sys": 150.0}}
    assert cmrr.worst_offset(samples) == (2, 6300.0)
    reverse = {1: {"vos_sys": 6300.0}, 2: {"vos_sys": -5200.0}, 3: {"vos_sys": 150.0}}
    assert cmrr.worst_offset(reverse) == (1, 6300.0)
    negative = {1: {"vos_sys": -6300.0}, 2: {"vos_sys": 5200.0}}
    assert cmrr.worst_offset(negative) == (1, 6300.0)
    with pytest.raises(cmrr.CmrrError, match="no samples"):
        cmrr.worst_offset({})


def mismatch_samples(worst_uv):
    """Forty samples with one worst offset and a CMRR of 20 log(1 / (Vos x 0.064))."""
    samples = {}
    for sample in range(1, 41):
        vos = worst_uv if sample == 7 else worst_uv * (sample - 20.5) / 40
        samples[sample] = {"vos_sys": vos,
                           "cmrr_db": -20 * math.log10(max(abs(vos) * 1e-6 * 0.064, 1e-9))}
    return samples


@pytest.mark.parametrize("ratio_db, holds", [(2.99, True), (-2.99, True), (3.01, False),
                                             (-3.01, False)])
def test_worst_offset_prediction_just_past_its_tolerance(ratio_db, holds):
    samples = mismatch_samples(6000.0)
    least = min(figures["cmrr_db"] for figures in samples.values())
    design = synthetic_design(worst=6e-3 * 10 ** (ratio_db / 20), least_db=least)
    sigma = statistics.stdev(f["vos_sys"] for f in samples.values()) * 1e-6
    design["haytail_ota"]["cmrr_mismatch"]["sigma"] = sigma
    rows, held = cmrr.mismatch_prediction(samples, design)
    for row in rows:
        print(" | ".join(row))
    assert rows[0][0].endswith("sample 7")
    assert (rows[0][-1] == "holds") is holds
    assert held is holds


def test_least_cmrr_prediction_catches_a_factor_of_two():
    samples = mismatch_samples(6000.0)
    least = min(figures["cmrr_db"] for figures in samples.values())
    sigma = statistics.stdev(f["vos_sys"] for f in samples.values()) * 1e-6
    for offset, holds in ((5.9, True), (6.1, False), (-6.1, False)):
        design = synthetic_design(least_db=least + offset, sigma=sigma)
        rows, _ = cmrr.mismatch_prediction(samples, design)
        print(f"least CMRR {offset:+.1f} dB from the samples: {rows[2][-1]}")
        assert (rows[2][-1] == "holds") is holds


def test_mismatch_prediction_without_a_figure_fails():
    design = synthetic_design()
    del design["haytail_ota"]["cmrr_mismatch"]["sigma"]
    with pytest.raises(cmrr.CmrrError, match="sigma"):
        cmrr.mismatch_prediction(mismatch_samples(6000.0), design)


def test_read_design_missing_or_garbled_fails(tmp_path):
    with pytest.raises(cmrr.CmrrError, match="no such file"):
        cmrr.read_design(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text("{\"haytail_ota\": ")
    with pytest.raises(cmrr.CmrrError, match="cannot be read"):
        cmrr.read_design(broken)
    bare = tmp_path / "bare.json"
    bare.write_text("{\"haytail_ota\": {\"cmrr\": {}}}")
    with pytest.raises(cmrr.CmrrError, match="no cmrr_mismatch"):
        cmrr.read_design(bare)


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_loop_figures_against_the_prediction(tmp_path):
    names = [name for name, *_ in cmrr.LOOP_FIGURES]
    write_log(tmp_path / "tail", "ycm_n = 3.3248e-09\nyof_n = 4.0222e-09\nrof_n = 8.3e8\n")
    write_log(tmp_path / "loop", "pm = 62.0\npm = 67.7\ngain_10k_n = 3.835e+01\n")
    write_log(tmp_path / "fault_tail", "ycm_n = 7.7795e-09\nyof_n = 9.4003e-09\n")
    write_log(tmp_path / "fault_loop", "gain_10k_n = 2.2866e+01\n")
    clean = cmrr.read_logs([tmp_path / "tail", tmp_path / "loop"], names)
    patched = cmrr.read_logs([tmp_path / "fault_tail", tmp_path / "fault_loop"], names)
    rows, distances = cmrr.loop_prediction(synthetic_design(), clean, patched)
    for row in rows:
        print(" | ".join(row))

    # 20 log(7.7795 / 3.5) = 6.94 dB; 22.866 - 20 log(86.36) = -15.86 dB
    assert distances["ycm_n"] == pytest.approx(6.938, abs=0.01)
    assert distances["gain_10k_n"] == pytest.approx(-15.86, abs=0.01)


def test_read_logs_missing_twice_or_garbled_fails(tmp_path):
    names = ["ycm_n", "gain_10k_n"]
    with pytest.raises(cmrr.CmrrError, match="no such file"):
        cmrr.read_logs([tmp_path / "absent"], names)
    write_log(tmp_path / "short", "ycm_n = 3e-9\n")
    with pytest.raises(cmrr.CmrrError, match="no gain_10k_n"):
        cmrr.read_logs([tmp_path / "short"], names)
    write_log(tmp_path / "twice", "ycm_n = 3e-9\nycm_n = 4e-9\ngain_10k_n = 38\n")
    with pytest.raises(cmrr.CmrrError, match="twice"):
        cmrr.read_logs([tmp_path / "twice"], names)
    write_log(tmp_path / "garbled", "ycm_n = 3e-9x\ngain_10k_n = 38\n")
    with pytest.raises(cmrr.CmrrError, match="not a number"):
        cmrr.read_logs([tmp_path / "garbled"], names)
