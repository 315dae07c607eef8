"""CMRR of the whole block from the cmrr bench's runs."""

import json
import math
import os
import statistics
import sys
import tomllib
from pathlib import Path

from haytail import runs

# the names that the post script needs from the bench
SLOPE_INPUTS = ("gm_lo", "gm_hi", "vcm_step")


class CmrrError(RuntimeError):
    """A run's output is missing a figure or cannot be read."""


def read_figures(text, source="log"):
    """Every "name = value" line of a run log, each name once."""
    try:
        found = runs.printed(text, source)
    except runs.RunError as error:
        raise CmrrError(str(error)) from None
    figures = {}
    for name, value in found:
        if name in figures:
            raise CmrrError(f"{source}: {name} is printed twice")
        figures[name] = value
    return figures


def ln_slope(gm_lo, gm_hi, step):
    """d ln(Gm)/dVCM in 1/V from Gm a step below and a step above VCM."""
    if gm_lo <= 0 or gm_hi <= 0:
        raise CmrrError(f"Gm must be positive, got {gm_lo} and {gm_hi}")
    if step <= 0:
        raise CmrrError(f"the VCM step must be positive, got {step}")
    return (math.log(gm_hi) - math.log(gm_lo)) / (2 * step)


def post(text, source="log"):
    """The figures that the post script adds to a run of the cmrr bench.

    A run of the rows (study = 0) prints no slope inputs and gets no figures; a study run
    (study = 1) must print them all.
    """
    figures = read_figures(text, source)
    study = figures.get("study")
    if study not in (0.0, 1.0):
        raise CmrrError(f"{source}: the run printed study = {study}, not 0 or 1"
                        if study is not None else f"{source}: the run printed no study")
    if study == 0.0:
        return ""
    missing = [name for name in SLOPE_INPUTS if name not in figures]
    if missing:
        raise CmrrError(f"{source}: the run printed no {', '.join(missing)}")
    slope = ln_slope(figures["gm_lo"], figures["gm_hi"], figures["vcm_step"])
    return f"dlngm = {slope:.6e}"


def hand_cmrr_db(vos_uv, slope):
    """CMRR in dB if the common mode reaches OUT only as Vos_sys times d ln(Gm)/dVCM."""
    term = abs(vos_uv * 1e-6 * slope)
    if term == 0:
        raise CmrrError("Vos_sys times the slope of Gm is zero, so it predicts no CMRR")
    return -20 * math.log10(term)


def least(samples):
    """The sample with the least CMRR, as (key, cmrr_db); samples maps a key to its figures."""
    if not samples:
        raise CmrrError("no samples")
    key = min(samples, key=lambda name: samples[name]["cmrr_db"])
    return key, samples[key]["cmrr_db"]


def median(samples):
    """The median CMRR of the samples."""
    if not samples:
        raise CmrrError("no samples")
    return statistics.median(figures["cmrr_db"] for figures in samples.values())


def post_main():
    """Entry of the bench's post script: reads run.log in $SIGNOFF_DIR and prints the slope."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cmrr post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        added = post(runs.read_text(log), str(log))
    except (runs.RunError, CmrrError) as error:
        print(f"cmrr post: {error}", file=sys.stderr)
        return 1
    if added:
        print(added)
    return 0


LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "haytail_ota.limits.toml"


def specification(path=LIMITS):
    """Corners, the cmrr row's VCM points, and the mismatch row's VCM and sample count."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    rows = {row["name"]: row for row in table["spec"]}
    corners = tuple(corner["name"] for corner in table["corner"])
    mismatch = rows["cmrr_mismatch"]
    return corners, tuple(rows["cmrr"]["at"]["vcm"]), mismatch["at"]["vcm"], mismatch["samples"]


CORNERS, ROW_VCM, MISMATCH_VCM, SAMPLES = specification()
COLD = tuple(corner for corner in CORNERS if corner.endswith("_m40"))
TYPICAL = "tt_27"
LOW_VCM = 0.6

# the hand check's point, where the offset term should carry the common-mode gain (U2), and how
# far it may lie from the bench; a factor of 2 in the CM gain is 6 dB
HAND_POINT = ("fs_m40", LOW_VCM)
HAND_TOLERANCE_DB = 2.0

# the plan's budget for the offset term at every VCM of the row
OFFSET_BUDGET = 5e-5

# how far the prediction may lie from the bench: the plan's 6 dB for the CMRR, and a factor of
# the square root of 2 for the worst offset, which a factor of 2 passes
PREDICTION_TOLERANCE_DB = 6.0
OFFSET_TOLERANCE_DB = 3.0

# how near the zero crossing of Vos_sys a miss of the prediction is said to lie
NEAR_CROSSING = 0.1

# the tail and tailloop benches' figures that the fault moves, and what each prediction is
# called in the sizing record and which table holds it
LOOP_FIGURES = (("ycm_n", "ycm_10k", "predictions", "S"),
                ("yof_n", "yof_10k", "predictions", "S"),
                ("gain_10k_n", "gain_10k", "loop_predictions", "dB"))

def run_point(name):
    """(corner, vcm, sample) of a run folder's name, as in "fs_m40_study_1.0_vcm_0.6" or
    "tt_27_study_1.0_vcm_0.9_sample_12", or None for a folder of no run at a VCM."""
    try:
        corner, params, sample = runs.parse_folder_name(name, CORNERS)
    except runs.RunError:
        return None
    if "vcm" not in params or set(params) - {"vcm", "study"}:
        return None
    return corner, round(params["vcm"], 3), sample


def read_run(folder):
    """The figures of one run: its run log and what the post script added."""
    folder = Path(folder)
    try:
        logs = ((folder / "run.log", runs.read_run(folder)),
                (folder / "post.log", runs.read_log(folder / "post.log")))
    except runs.RunError as error:
        raise CmrrError(str(error)) from None
    figures = {}
    for path, found in logs:
        for key, values in found.items():
            if len(values) > 1:
                raise CmrrError(f"{path}: {key} is printed {len(values)} times, not once")
            if key in figures:
                raise CmrrError(f"{folder}: {key} is printed by both the run and its post script")
            figures[key] = values[0]
    if "cmrr_db" not in figures or "dlngm" not in figures:
        raise CmrrError(f"{folder}: the run printed no cmrr_db or no dlngm")
    return figures


def read_runs(folder):
    """Every run in a bench's folder, keyed by (corner, vcm, sample); sample 0 is nominal."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CmrrError(f"{folder}: no such folder")
    found = {}
    for path in sorted(folder.iterdir()):
        key = run_point(path.name)
        if not path.is_dir() or key is None:
            continue
        if key in found:
            raise CmrrError(f"{folder}: two runs at {key}")
        found[key] = read_run(path)
    if not found:
        raise CmrrError(f"{folder}: no runs of the cmrr bench")
    return found


def need(runs, keys, where):
    """The runs at keys, failing on any that is missing."""
    missing = [key for key in keys if key not in runs]
    if missing:
        shown = ", ".join(f"{corner} vcm={vcm}" + (f" sample {sample}" if sample else "")
                          for corner, vcm, sample in missing[:4])
        raise CmrrError(f"{where}: {len(missing)} runs missing, first {shown}")
    return {key: runs[key] for key in keys}


def row_runs(runs, where):
    """The cmrr row's 195 nominal runs."""
    return need(runs, [(corner, vcm, 0) for corner in CORNERS for vcm in ROW_VCM], where)


def sample_runs(runs, corner, vcm, where):
    """The 40 mismatch samples at one point, keyed by sample."""
    keys = [(corner, vcm, sample) for sample in range(1, SAMPLES + 1)]
    return {key[2]: figures for key, figures in need(runs, keys, where).items()}


def hand_check(figures, tolerance=HAND_TOLERANCE_DB):
    """The offset term's CMRR against the bench's at one run, as (hand, bench, difference)."""
    hand = hand_cmrr_db(figures["vos_sys"], figures["dlngm"])
    difference = hand - figures["cmrr_db"]
    if abs(difference) > tolerance:
        raise CmrrError(f"Vos_sys times d ln(Gm)/dVCM gives {hand:.2f} dB against the bench's "
                        f"{figures['cmrr_db']:.2f} dB, {difference:+.2f} dB apart "
                        f"(at most {tolerance} dB)")
    return hand, figures["cmrr_db"], difference


def read_json(path, error=CmrrError):
    """A JSON file, failing with `error` when it is missing or cannot be read."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: cannot be read ({problem})") from None


def read_design(path):
    """The sizing record, with the CMRR predictions this report holds against the runs."""
    design = read_json(path)
    block = design.get("haytail_ota", {})
    for key in ("cmrr", "cmrr_mismatch"):
        if key not in block:
            raise CmrrError(f"{path}: the sizing record has no {key} of haytail_ota")
    return design


def predicted_cmrr(design, corner, vcm):
    """The predicted CMRR in dB at one corner and VCM."""
    try:
        value = design["haytail_ota"]["cmrr"][corner][f"{vcm:g}"]["cmrr_db"]
    except KeyError:
        raise CmrrError(f"the sizing record has no CMRR at {corner} vcm={vcm:g}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CmrrError(f"the predicted CMRR at {corner} vcm={vcm:g} is not a number ({value!r})")
    return value


def prediction_misses(runs, design, tolerance=PREDICTION_TOLERANCE_DB):
    """Prediction less bench at every corner and VCM of the row, as a table, and the points
    further apart than the tolerance as (corner, vcm, predicted, measured)."""
    header = ["corner"] + [f"{vcm:.2f}" for vcm in ROW_VCM]
    rows, misses = [], []
    for corner in CORNERS:
        cells = []
        for vcm in ROW_VCM:
            predicted = predicted_cmrr(design, corner, vcm)
            measured = runs[(corner, vcm, 0)]["cmrr_db"]
            cells.append(f"{predicted - measured:+.1f}")
            if abs(predicted - measured) > tolerance:
                misses.append((corner, vcm, predicted, measured))
        rows.append([corner] + cells)
    return table(header, rows), misses


def worst_offset(samples):
    """The sample with the largest magnitude of Vos_sys, as (key, abs(vos_sys) in uV)."""
    if not samples:
        raise CmrrError("no samples")
    key = max(samples, key=lambda name: abs(samples[name]["vos_sys"]))
    return key, abs(samples[key]["vos_sys"])


def mismatch_prediction(samples, design):
    """The predicted worst offset, its sigma and the least CMRR against the samples, as table rows
    (figure, predicted, measured, difference, tolerance, verdict), and whether all hold."""
    spread = design["haytail_ota"]["cmrr_mismatch"]
    try:
        predicted = (spread["worst_offset"] * 1e3, spread["sigma"] * 1e3, spread["least_cmrr_db"])
    except KeyError as missing:
        raise CmrrError(f"the sizing record's mismatch prediction has no {missing}") from None
    if len(samples) < 2:
        raise CmrrError("the sigma of the offset needs at least two samples")
    sample, offset = worst_offset(samples)
    sigma = statistics.stdev(figures["vos_sys"] for figures in samples.values()) * 1e-3
    least_sample, least_value = least(samples)
    rows, held = [], True
    for label, guess, value, tolerance in (
            (f"worst of {len(samples)} offsets (mV), sample {sample}", predicted[0], offset * 1e-3,
             OFFSET_TOLERANCE_DB),
            ("sigma of the offset (mV)", predicted[1], sigma, OFFSET_TOLERANCE_DB),
            (f"least CMRR (dB), sample {least_sample}", predicted[2], least_value,
             PREDICTION_TOLERANCE_DB)):
        if label.startswith("least"):
            difference = guess - value
        else:
            difference = 20 * math.log10(guess / value)
        ok = abs(difference) <= tolerance
        held = held and ok
        rows.append([label, f"{guess:.2f}", f"{value:.2f}", f"{difference:+.1f} dB",
                     f"{tolerance:g} dB", "holds" if ok else "misses"])
    return rows, held


def loop_prediction(design, clean, patched):
    """The N loop's figures at 10 kHz as predicted, as built and under the fault, as table rows
    and the patched figures' distance from the prediction in dB."""
    rows, distances = [], {}
    for name, key, where, unit in LOOP_FIGURES:
        try:
            guess = design["ht_tail_n"][where][TYPICAL][key]
        except KeyError:
            raise CmrrError(f"the sizing record has no {key} of ht_tail_n at {TYPICAL}") from None
        if unit == "dB":
            guess = 20 * math.log10(guess)
        values = []
        for figures, label in ((clean, "as built"), (patched, "under the patch")):
            if name not in figures:
                raise CmrrError(f"{label}: the bench printed no {name}")
            values.append(figures[name])
        if unit == "dB":
            distance = values[1] - guess
        else:
            distance = 20 * math.log10(values[1] / guess)
        distances[name] = distance
        rows.append([name, f"{guess:.4g}", f"{values[0]:.4g}", f"{values[1]:.4g}",
                     f"{distance:+.1f} dB"])
    return rows, distances


def read_logs(folders, names):
    """The figures `names` from the run logs in folders; each must be printed exactly once."""
    figures = {}
    for folder in folders:
        try:
            found = runs.read_run(folder)
        except runs.RunError as error:
            raise CmrrError(str(error)) from None
        for name in names:
            values = found.get(name, [])
            if len(values) > 1 or (values and name in figures):
                raise CmrrError(f"{Path(folder) / 'run.log'}: {name} is printed twice")
            if values:
                figures[name] = values[0]
    missing = [name for name in names if name not in figures]
    if missing:
        raise CmrrError(f"{', '.join(str(folder) for folder in folders)}: no "
                        f"{', '.join(missing)}")
    return figures


def table(header, rows):
    """A Markdown table."""
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def grid(runs, figure, digits):
    """One figure at every corner and VCM of the row, with the least and greatest of each corner."""
    header = ["corner"] + [f"{vcm:.2f}" for vcm in ROW_VCM] + ["least", "greatest"]
    rows = []
    for corner in CORNERS:
        values = [runs[(corner, vcm, 0)][figure] for vcm in ROW_VCM]
        rows.append([corner] + [f"{value:.{digits}f}" for value in values]
                    + [f"{min(values):.{digits}f}", f"{max(values):.{digits}f}"])
    return table(header, rows)


def offset_terms(runs):
    """Vos_sys times abs(d ln(Gm)/dVCM) at every corner and VCM in units of 1e-6, as a table
    and the greatest as (term, corner, vcm)."""
    terms = {(corner, vcm): abs(runs[(corner, vcm, 0)]["vos_sys"] * runs[(corner, vcm, 0)]["dlngm"])
             for corner in CORNERS for vcm in ROW_VCM}
    header = ["corner"] + [f"{vcm:.2f}" for vcm in ROW_VCM] + ["greatest"]
    rows = []
    for corner in CORNERS:
        values = [terms[(corner, vcm)] for vcm in ROW_VCM]
        rows.append([corner] + [f"{value:.1f}" for value in values] + [f"{max(values):.1f}"])
    greatest = max((term, corner, vcm) for (corner, vcm), term in terms.items())
    return table(header, rows), greatest


def within_budget(term):
    """Whether an offset term, in units of 1e-6, keeps to the plan's budget."""
    return term * 1e-6 <= OFFSET_BUDGET


def zero_crossing(runs, corner):
    """The VCM where Vos_sys changes sign at one corner, by linear interpolation."""
    points = [(vcm, runs[(corner, vcm, 0)]["vos_sys"]) for vcm in ROW_VCM]
    for (vcm, vos), (next_vcm, next_vos) in zip(points, points[1:]):
        if vos == 0:
            return vcm
        if (vos > 0) != (next_vos > 0):
            return vcm + (next_vcm - vcm) * vos / (vos - next_vos)
    raise CmrrError(f"{corner}: Vos_sys keeps its sign over the row")


def implied_gain_db(runs, corner, low=0.8, high=1.2):
    """The DC gain that the slope of Vos_sys against VCM implies, Vos_sys falling as 1/A0."""
    slope = (runs[(corner, high, 0)]["vos_sys"] - runs[(corner, low, 0)]["vos_sys"]) * 1e-6 / (high - low)
    if slope >= 0:
        raise CmrrError(f"{corner}: Vos_sys does not fall with VCM, so it is not set by the gain")
    return 20 * math.log10(-1 / slope)


def gm_sum_spread(runs, vcm):
    """The greatest relative difference of the block's Gm from the pair halves' sum at one VCM."""
    return max(abs((runs[(corner, vcm, 0)]["gm_lo"] + runs[(corner, vcm, 0)]["gm_hi"]) / 2
                   / (runs[(corner, vcm, 0)]["gm_n"] + runs[(corner, vcm, 0)]["gm_p"]) - 1)
               for corner in CORNERS)


def least_of_row(runs):
    """The least cmrr_db of the row, as (value, corner, vcm)."""
    return min((runs[(corner, vcm, 0)]["cmrr_db"], corner, vcm)
               for corner in CORNERS for vcm in ROW_VCM)


def plot(runs, path):
    """CMRR against VCM at every corner, with the row's limit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5))
    colours = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green",
               "fs": "tab:orange"}
    styles = {"27": "-", "m40": "--", "85": ":"}
    for corner in CORNERS:
        process, temp = corner.split("_")
        axes.plot(ROW_VCM, [runs[(corner, vcm, 0)]["cmrr_db"] for vcm in ROW_VCM], styles[temp],
                  color=colours[process], marker=".", label=corner)
    axes.axhline(80, color="black", linewidth=1)
    axes.set_xlabel("VCM (V)")
    axes.set_ylabel("CMRR at 10 kHz (dB)")
    axes.set_title("haytail_ota, matched sources, follower's DC point, schematic")
    axes.grid(True, alpha=0.3)
    axes.legend(ncol=3, fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def low_end(runs):
    """The cold corners at 0.59 to 0.61 V, at the follower's DC point and with OUT held."""
    header = ["corner", "0.59 V", "0.60 V", "0.61 V", "held 0.59 V", "held 0.60 V",
              "held 0.61 V", "Vos_sys (uV)", "Vos held (uV)"]
    rows = []
    for corner in COLD:
        figures = runs[(corner, LOW_VCM, 0)]
        names = ("cmrr_lo_db", "cmrr_db", "cmrr_hi_db", "cmrr_hold_lo_db", "cmrr_hold_db",
                 "cmrr_hold_hi_db")
        missing = [name for name in names + ("vos_hold",) if name not in figures]
        if missing:
            raise CmrrError(f"{corner} vcm={LOW_VCM}: the run printed no {', '.join(missing)}")
        rows.append([corner] + [f"{figures[name]:.1f}" for name in names]
                    + [f"{figures['vos_sys']:.1f}", f"{figures['vos_hold']:.1f}"])
    return table(header, rows)


def pair_gm(runs, vcm):
    """Each pair's gm and the block's Gm at one VCM, every corner."""
    header = ["corner", "gm N half (uS)", "gm P half (uS)", "sum (uS)", "block Gm (uS)",
              "d ln(Gm)/dVCM (1/V)"]
    rows = []
    for corner in CORNERS:
        figures = runs[(corner, vcm, 0)]
        block = (figures["gm_lo"] + figures["gm_hi"]) / 2
        rows.append([corner, f"{figures['gm_n']:.2f}", f"{figures['gm_p']:.2f}",
                     f"{figures['gm_n'] + figures['gm_p']:.2f}", f"{block:.2f}",
                     f"{figures['dlngm']:+.3f}"])
    return table(header, rows)


def mismatch_rows(sets):
    """Least and median of each set of 40 samples, as table rows."""
    rows = []
    for label, samples in sets:
        sample, value = least(samples)
        rows.append([label, f"{value:.1f} (sample {sample})", f"{median(samples):.1f}"])
    return table(["point", "least of 40 (dB)", "median (dB)"], rows)


def fault_rows(clean, patched):
    """Least CMRR over the row at each corner, without and with the fault."""
    rows = []
    for corner in CORNERS:
        values = [min(runs[(corner, vcm, 0)]["cmrr_db"] for vcm in ROW_VCM)
                  for runs in (clean, patched)]
        rows.append([corner, f"{values[0]:.1f}", f"{values[1]:.1f}",
                     f"{values[1] - values[0]:+.1f}"])
    return table(["corner", "as built (dB)", "min_l_cmrr (dB)", "change (dB)"], rows)


def predicted_section(nominal, design):
    """The prediction of the sizing record held against the row at every corner."""
    differences, misses = prediction_misses(nominal, design)
    typical = [miss for miss in misses if miss[0] == TYPICAL]
    text = f"""## Predicted against the bench

`make size` predicts the CMRR at every corner and VCM of the row from the gm/ID tables (`reports/predictions.md` gives the terms). The common-mode gain has three terms: the offset term, -Vos_sys · d ln(Gm)/dVCM, the fold term, which is the change with VCM of the summing stage's offset current with OUT held, and the tail term, the common-mode current into the pairs' drains through the closed tail loops times the mirrors' residual at 10 kHz. `make prediction-test` holds the CMRR at every VCM at {TYPICAL} within {PREDICTION_TOLERANCE_DB:.0f} dB. Prediction less bench, in dB:

{differences}

"""
    if typical:
        text += (f"At {TYPICAL} the prediction misses at "
                 + ", ".join(f"{vcm:.2f} V ({predicted:.1f} against {measured:.1f} dB)"
                             for _, vcm, predicted, measured in typical) + ". ")
    else:
        text += f"At {TYPICAL} every point lies within {PREDICTION_TOLERANCE_DB:.0f} dB. "
    others = [miss for miss in misses if miss[0] != TYPICAL]
    if others:
        least_measured = min(measured for *_, measured in others)
        near = all(abs(vcm - zero_crossing(nominal, corner)) <= NEAR_CROSSING
                   for corner, vcm, *_ in others)
        text += (f"At the other corners {len(others)} points lie further apart, all where the "
                 f"bench reads at least {least_measured:.1f} dB: "
                 + ", ".join(f"{corner} {vcm:.2f} V ({predicted:.1f} against {measured:.1f} dB)"
                             for corner, vcm, predicted, measured in others) + ". ")
        if near:
            text += (f"Each lies within {NEAR_CROSSING * 1e3:.0f} mV of the VCM at which Vos_sys "
                     "changes sign at its corner, where the offset term is small and the CMRR "
                     "turns on the difference of the small terms that are left. ")
        text += "Only the typical corner is gated.\n"
    else:
        text += "Every other corner lies within the same tolerance.\n"
    return text


def mismatch_section(samples, design):
    """The mismatch row's prediction against its 40 samples."""
    rows, held = mismatch_prediction(samples, design)
    spread = design["haytail_ota"]["cmrr_mismatch"]
    verdict = ("Both hold." if held else
               "At least one misses, and stands as a listed miss in `signoff/pending`.")
    return f"""The sizing predicts the offset from the kit's mismatch model: one sigma of {spread['current_sigma'] * 1e3:.2f} mV from the currents that reach OUT (both mirrors, the switch halves and the tails) and {spread['sigma'] * 1e3:.2f} mV with the pair halves' threshold steps, which add to the offset but not to the common-mode gain. The worst of {spread['samples']} is {spread['expected_worst']:.3f} sigma, the expected largest magnitude of {spread['samples']} normal draws. Against the cmrr_mismatch row's samples, with the offset within {OFFSET_TOLERANCE_DB:.0f} dB and the CMRR within {PREDICTION_TOLERANCE_DB:.0f} dB:

{table(["figure", "predicted", "bench", "difference", "tolerance", "verdict"], rows)}

{verdict}
"""


def fault_prediction_section(design, clean, patched):
    """The fault's N loop at 10 kHz against the prediction."""
    rows, distances = loop_prediction(design, clean, patched)
    caught = [name for name, distance in distances.items()
              if abs(distance) > PREDICTION_TOLERANCE_DB]
    found = (f"Under the patch {', '.join(caught)} lie more than {PREDICTION_TOLERANCE_DB:.0f} dB "
             "from the prediction, so the prediction test fails there (the `min_l_loop_10k` "
             "entry is judged on gain_10k_n)." if caught else
             "Under the patch no figure leaves the prediction's tolerance.")
    return f"""The same patch is run against the prediction at {TYPICAL}. The tail bench prints the common-mode current into the N pair's drains per volt of VCM at 10 kHz (`ycm_n`) and the admittance into the drain of Ms there (`yof_n`), and the tailloop bench the N loop's gain at 10 kHz (`gain_10k_n`, dB). The prediction is the sizing record's, made for the design as drawn:

{table(["figure", "predicted", "as built", "under the patch", "patch less prediction"], rows)}

{found}
"""


def render(row, low, fault, plot_name, design, loops, study):
    """reports/cmrr.md from the row's runs, the 0.6 V samples, the fault's runs, the sizing
    record, the N loop's figures as built and under the fault, and the study's section."""
    nominal = row_runs(row, "row")
    patched = row_runs(fault, "fault")
    least_value, least_corner, least_vcm = least_of_row(nominal)
    fault_value, fault_corner, fault_vcm = least_of_row(patched)
    (term_table, (term, term_corner, term_vcm)) = offset_terms(nominal)
    hand_corner, hand_vcm = HAND_POINT
    hand_figures = nominal[(hand_corner, hand_vcm, 0)]
    hand, bench, difference = hand_check(hand_figures)
    held_hand = hand_cmrr_db(hand_figures["vos_hold"], hand_figures["dlngm"])
    row_samples = sample_runs(row, TYPICAL, MISMATCH_VCM, "row")
    fault_samples = sample_runs(fault, TYPICAL, MISMATCH_VCM, "fault")
    low_sets = []
    for corner, runs in low:
        low_sets.append((f"{corner}, VCM {LOW_VCM} V", sample_runs(runs, corner, LOW_VCM, corner)))
    row_sample, row_least = least(row_samples)
    fault_sample, fault_least = least(fault_samples)
    held = min((nominal[(corner, LOW_VCM, 0)][name], corner, name) for corner in COLD
               for name in ("cmrr_hold_lo_db", "cmrr_hold_db", "cmrr_hold_hi_db"))
    follow = min((nominal[(corner, LOW_VCM, 0)][name], corner, name) for corner in COLD
                 for name in ("cmrr_lo_db", "cmrr_db", "cmrr_hi_db"))
    crossings = [zero_crossing(nominal, corner) for corner in CORNERS]
    crossings = (min(crossings), max(crossings))
    typical_gain = implied_gain_db(nominal, TYPICAL)
    spread = max(gm_sum_spread(nominal, vcm) for vcm in (LOW_VCM, MISMATCH_VCM))
    body = [nominal[(corner, vcm, 0)]["dlngm"] for corner in CORNERS for vcm in ROW_VCM
            if vcm >= 0.8]
    body = (min(body), max(body))
    point = {"cmrr_lo_db": "0.59", "cmrr_db": "0.60", "cmrr_hi_db": "0.61",
             "cmrr_hold_lo_db": "0.59", "cmrr_hold_db": "0.60", "cmrr_hold_hi_db": "0.61"}

    text = f"""# CMRR of the whole OTA

`benches/cmrr.sp` drives both inputs of `haytail_ota` through equal networks, 1 F from an AC source and 1 GH from a DC level: INP from VCM and INN from OUT. The 1 GH closes the follower at DC only, so the block sits at the follower's DC point (OUT at VCM plus its offset) and every mismatch sample keeps its own offset, while at 10 kHz it runs open-loop into 1 pF. cmrr_db is 20 log(Adm/Acm) at 10 kHz, with Adm from half the drive on each input in opposite phase and Acm from the whole drive on both. The bench also prints these figures, those from `gm_lo` on only with `study = 1`, which every run of this report sets and the rows' own runs do not:

| figure | meaning |
| --- | --- |
| `vos_sys` | V(INN) − V(INP) at the DC point, in uV |
| `gm_n`, `gm_p` | gm of the INP half of each pair at the DC point, in uS, from device probes of the schematics |
| `gm_lo`, `gm_hi` | the block's Gm with OUT shorted at 10 kHz, `vcm_step` (10 mV) below and above VCM, in uS |
| `dlngm` | d ln(Gm)/dVCM in 1/V from `gm_lo` and `gm_hi`, printed by the post script `benches/cmrr_post.py` |
| `cmrr_lo_db`, `cmrr_hi_db` | at VCM 0.6 V only, the CMRR 10 mV below and above |
| `cmrr_hold_lo_db`, `cmrr_hold_db`, `cmrr_hold_hi_db` | at VCM 0.6 V only, the CMRR at 0.59, 0.60 and 0.61 V with OUT held at 0.9 V by a level shift in the DC path, with `vos_hold*` and `vout_hold*` |

The operating point is solved with reltol 1e-6, because the offset is tens of microvolts on 0.9 V and at the default tolerances a solve started from node voltages near the answer stopped 19 uV from the output of a full solve, in a trial at tt_27.

You make every figure below, the plot and this file with `make cmrr-report`. It runs these commands on the schematics, then the first and the last two again on a copy of the sources in `build/fault_min_l_cmrr` with `tests/faults/min_l_tail.patch` planted, and then `make dnw-study` for the last section:

```
signoff sim signoff/haytail_ota.toml cmrr --schematic --at study=1 --out build/signoff/cmrr_row
signoff sim signoff/haytail_ota.toml cmrr --schematic --at study=1 --corner tt_27 --at vcm=0.6 --samples 40 --out build/signoff/cmrr_low_tt_27
signoff sim signoff/haytail_ota.toml cmrr --schematic --at study=1 --corner fs_m40 --at vcm=0.6 --samples 40 --out build/signoff/cmrr_low_fs_m40
signoff sim signoff/haytail_ota.toml tail --schematic --corner tt_27 --out build/signoff/cmrr_tail
signoff sim signoff/haytail_ota.toml tailloop --schematic --corner tt_27 --at vcm=0.9 --out build/signoff/cmrr_tailloop
```

The predictions are read from `build/design.json`, which `make size` writes. The runs were made with ngspice 45 on the sources of the commit that added this report. Nothing was extracted, because `haytail_ota` has no layout yet.

## CMRR against VCM

At the follower's DC point the least CMRR is {least_value:.1f} dB ({least_corner}, VCM {least_vcm:.2f} V) against the specification's 80 dB.

{grid(nominal, "cmrr_db", 1)}

![CMRR against VCM at every corner](cmrr.png)

## Where the common mode reaches OUT

The common mode reaches the output mostly as the block's systematic offset times the local slope of Gm, Vos_sys · d ln(Gm)/dVCM (design review U2). The offset is the finite gain at the follower's DC point: it falls with VCM as 1/A0 and changes sign between VCM {crossings[0]:.2f} and {crossings[1]:.2f} V over the corners, where OUT meets the point at which the summing stage balances. From 0.8 to 1.2 V at {TYPICAL} it falls as an A0 of {typical_gain:.1f} dB, against 67.7 dB from the loop bench at VCM 0.9 V (whole OTA report). The bench takes the slope of Gm with OUT held where the follower puts it, because at 10 kHz the common mode moves the inputs and not OUT, and Gm also moves with OUT (design review C2). Above 0.8 V it is the N pair's body effect, {body[0]:.3f} to {body[1]:.3f} per V over the corners. At 0.6 V cold it is what is left of the two pairs' slopes in the handover. A third term, the summing stage's offset current moving with VCM while OUT stays put, sets the CMRR near the zero crossing of Vos_sys (design review C1), and the prediction below carries it.

Vos_sys in uV:

{grid(nominal, "vos_sys", 1)}

d ln(Gm)/dVCM in 1/V:

{grid(nominal, "dlngm", 3)}

Vos_sys · abs(d ln(Gm)/dVCM) in units of 1e-6, against the plan's budget of {OFFSET_BUDGET * 1e6:.0f}e-6 at every VCM of the row:

{term_table}

The greatest is {term:.1f}e-6 ({term_corner}, VCM {term_vcm:.2f} V), {"inside" if within_budget(term) else "over"} the budget.

Hand check at {hand_corner}, VCM {hand_vcm} V, from the bench's own figures: Vos_sys {hand_figures["vos_sys"]:.2f} uV times d ln(Gm)/dVCM {hand_figures["dlngm"]:.4f} per V is {abs(hand_figures["vos_sys"] * hand_figures["dlngm"]):.2f}e-6, which is {hand:.2f} dB against the bench's {bench:.2f} dB, {difference:+.2f} dB apart (at most {HAND_TOLERANCE_DB:.0f} dB). With OUT held at 0.9 V the same slope and Vos {hand_figures["vos_hold"]:.2f} uV give {held_hand:.2f} dB against {hand_figures["cmrr_hold_db"]:.2f} dB. `make cmrr-report` fails if the first pair lies more than {HAND_TOLERANCE_DB:.0f} dB apart.

{predicted_section(nominal, design)}
## The low end at the cold corners

At the five −40 C corners the handover is not complete at 0.6 V. Between 0.59 and 0.61 V the least CMRR is {follow[0]:.1f} dB at the follower's DC point ({follow[1]}, {point[follow[2]]} V), and {held[0]:.1f} dB with OUT held at 0.9 V ({held[1]}, {point[held[2]]} V). Holding OUT at 0.9 V moves Vos_sys by about (0.9 V − VCM)/A0, so the two DC points read apart (design review U4). The rows use the follower's DC point, which is where the block works as a buffer.

{low_end(nominal)}

## Each pair's gm

At VCM 0.6 V the P pair still carries part of Gm at the cold corners. Block Gm is the mean of `gm_lo` and `gm_hi`, with OUT shorted, and lies within {spread * 100:.1f} % of the sum of the two halves' gm at both VCM points.

{pair_gm(nominal, LOW_VCM)}

At VCM 0.9 V:

{pair_gm(nominal, MISMATCH_VCM)}

## Under mismatch

Each set is 40 fixed-seed samples of the kit's mismatch model. The first is the cmrr_mismatch row, judged against the specification's 60 dB. No row of the specification judges the other two, which are printed beside it because under mismatch the N pair's own switch halves set the CMRR at 0.6 V cold (design review U3).

{mismatch_rows([(f"{TYPICAL}, VCM {MISMATCH_VCM} V (cmrr_mismatch)", row_samples)] + low_sets)}

{mismatch_section(row_samples, design)}
## Planted fault

`min_l_cmrr` and `min_l_cmrr_mismatch` plant `tests/faults/min_l_tail.patch`, the N loop's current amplifier at the kit's minimum L, against the cmrr and cmrr_mismatch rows. Under the patch the least of the row is {fault_value:.1f} dB ({fault_corner}, VCM {fault_vcm:.2f} V) against {least_value:.1f} dB as built, and the least of 40 samples at 0.9 V is {fault_least:.1f} dB (sample {fault_sample}) against {row_least:.1f} dB (sample {row_sample}). """
    if fault_value >= 80 and fault_least >= 60:
        text += ("Neither row fails on the schematics. At 10 kHz the tail term lies some 30 dB "
                 "below the offset term, so even the 7 dB that the loss of A adds to it leaves "
                 "both rows where they were (design review R6, C3). The same patch fails the "
                 "prediction test on the N tail's DC flatness (`min_l_tail`) and on the N loop's "
                 "gain at 10 kHz (`min_l_loop_10k`).")
    else:
        text += "At least one row fails under the patch on the schematics."
    text += (" `signoff run` judges both entries only once `haytail_ota` is drawn, because "
             "until then both rows fail without the fault, so both stand in `signoff/pending`.\n")
    text += f"\nLeast CMRR over the row at each corner:\n\n{fault_rows(nominal, patched)}\n"
    text += "\n" + fault_prediction_section(design, *loops)
    text += "\n" + study
    return text


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    report = commands.add_parser("report", help="write reports/cmrr.md and its plot")
    report.add_argument("--row", required=True, help="the row's run folder (spec/cmrr)")
    report.add_argument("--low", required=True, nargs=2, action="append",
                        metavar=("CORNER", "FOLDER"), help="40 samples at VCM 0.6 V")
    report.add_argument("--fault", required=True, help="the fault copy's run folder")
    report.add_argument("--design", required=True, help="the sizing record")
    report.add_argument("--loop", required=True, nargs=2, metavar=("TAIL", "TAILLOOP"),
                        help="the tail and tailloop runs at tt_27 as built")
    report.add_argument("--fault-loop", required=True, nargs=2, metavar=("TAIL", "TAILLOOP"),
                        help="the same runs under the fault")
    report.add_argument("--study", required=True, help="the deep-N-well study's section")
    report.add_argument("--out", required=True)
    report.add_argument("--plot", required=True)
    arguments = parser.parse_args(argv)

    try:
        print(f"cmrr: reading {arguments.row}")
        row = read_runs(arguments.row)
        low = [(corner, read_runs(folder)) for corner, folder in arguments.low]
        print(f"cmrr: reading {arguments.fault}")
        fault = read_runs(arguments.fault)
        design = read_design(arguments.design)
        names = [name for name, *_ in LOOP_FIGURES]
        loops = (read_logs(arguments.loop, names), read_logs(arguments.fault_loop, names))
        study_path = Path(arguments.study)
        if not study_path.is_file():
            raise CmrrError(f"{study_path}: no such file")
        text = render(row, low, fault, Path(arguments.plot).name, design, loops,
                      study_path.read_text())
        plot(row_runs(row, "row"), arguments.plot)
    except CmrrError as error:
        print(f"cmrr: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"cmrr: wrote {arguments.out} and {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
