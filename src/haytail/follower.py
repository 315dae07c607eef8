"""Follower benches of the whole OTA."""

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy

from haytail import cmrr, runs

PROJECT = cmrr.LIMITS.parent / "haytail_ota.toml"
ROOT = cmrr.LIMITS.parents[1]
CORNERS = cmrr.CORNERS
TYPICAL = cmrr.TYPICAL

# rows that the report judges, and the figure each must judge
ROWS = {"psrr": "psrr.psrr_db", "input_noise": "noise.vn_rms", "rail_gap": "step.rail_gap",
        "no_latch": "step.end_error"}

# figures of each bench and how many times a run prints each
PSRR = {"psrr_db": 2}
NOISE = {"vn_rms": 1, "vn_1hz": 1, "vn_1khz": 1, "nef": 1, "idd": 1}
STEP = {"rail_gap": 2, "slew_rise": 1, "slew_fall": 1, "settle_up": 1, "settle_down": 1,
        "recover_top": 1, "recover_bottom": 1, "end_error": 1}

# the noise bench's grid in Hz, and its spot frequency for the parts
BAND = (1.0, 10e3)
PER_DECADE = 5
SPOT = 1e3

# a device group is shown when its share of the band's power reaches this; the groups' sum of
# squares may lie this far from the total output noise squared
SHOWN_SHARE = 1e-4
SUM_TOLERANCE = 0.01

# one finger's total output noise density; sub-vectors carry a further suffix and never match
PART = re.compile(r"^onoise\.m\.xdut\.(?P<group>[\w.]+?)_\d+\.msky130_fd_pr__[np]fet_01v8$")

SPECTRUM_HEADER = ["frequency", "inoise_spectrum", "onoise_spectrum"]


class FollowerError(RuntimeError):
    """A run or the sizing record is missing a figure or cannot be read."""


def load_toml(path):
    """A TOML file, failing when it is missing or cannot be read."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise FollowerError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise FollowerError(f"{path}: cannot be read ({problem})") from None


def read_rows(path=PROJECT):
    """Every specification row of the project's file and of the file it includes, by name."""
    tables = [load_toml(path)]
    if tables[0].get("include"):
        tables.append(load_toml(ROOT / tables[0]["include"]))

    rows = {}
    for table in tables:
        for row in table.get("spec", []):
            name = row.get("name")
            if name in rows and rows[name] != row:
                raise FollowerError(f"{path}: the row {name} is given twice, differently")
            rows[name] = row
    return rows


def judged_rows(rows):
    """The rows that this report judges, each checked for its figure and a bound."""
    found = {}
    for name, figure in ROWS.items():
        if name not in rows:
            raise FollowerError(f"{PROJECT}: no row {name}")
        row = rows[name]
        if row.get("figure") != figure:
            raise FollowerError(f"{PROJECT}: the row {name} judges {row.get('figure')}, "
                                f"not {figure}")
        if "min" not in row and "max" not in row:
            raise FollowerError(f"{PROJECT}: the row {name} has no bound")
        found[name] = row
    return found


def where(row):
    """The row's inputs as signoff names a run, as in "vcm=0.9"."""
    return " ".join(f"{name}={value:g}" for name, value in sorted(row.get("at", {}).items()))


def met(value, row):
    """Whether a value keeps to the row's bounds, which are inclusive."""
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def bound(row):
    """The row's limit as text, as in "60 dB"."""
    value = row["min"] if "min" in row else row["max"]
    return f"{value:g} {row.get('unit', '')}".strip()


def read_text(path):
    """A text file, failing when it is missing or cannot be read."""
    try:
        return runs.read_text(path)
    except runs.RunError as error:
        raise FollowerError(str(error)) from None


def read_printed(path, counts):
    """The figures named in counts from one run log, in the order printed, each printed exactly
    as many times as counts says."""
    try:
        return runs.counted(read_text(path), counts, str(path))
    except runs.RunError as error:
        raise FollowerError(str(error)) from None


def corner_folders(folder, bench, inputs):
    """The run folder of every corner under a signoff sim --out folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FollowerError(f"{folder}: no such folder")
    try:
        params = runs.where_params(inputs)
    except runs.RunError as error:
        raise FollowerError(f"{folder}: {error}") from None
    return {corner: runs.run_folder(folder, bench, corner, params) for corner in CORNERS}


def read_corners(folder, bench, inputs, counts):
    """One bench's figures at every corner."""
    runs = {corner: read_printed(run / "run.log", counts)
            for corner, run in corner_folders(folder, bench, inputs).items()}
    print(f"follower: read {len(runs)} corners of {bench}")
    return runs


def grid():
    """The noise bench's frequencies in Hz."""
    decades = math.log10(BAND[1] / BAND[0])
    count = round(decades * PER_DECADE) + 1
    return BAND[0] * 10 ** (numpy.arange(count) / PER_DECADE)


def read_spectrum(path):
    """Frequency, input-referred and output noise density of one run's noise_spectrum.txt."""
    path = Path(path)
    lines = read_text(path).splitlines()
    lines = [line for line in lines if line.strip()]
    if not lines or lines[0].split() != SPECTRUM_HEADER:
        raise FollowerError(f"{path}: the first line is not {' '.join(SPECTRUM_HEADER)}")

    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(SPECTRUM_HEADER):
            raise FollowerError(f"{path}: cannot read {line.strip()!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FollowerError(f"{path}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in row):
            raise FollowerError(f"{path}: {line.strip()!r} holds a value that is not a "
                                "positive number")
        rows.append(row)

    expected = grid()
    frequency = numpy.array([row[0] for row in rows])
    if len(frequency) != len(expected) or not numpy.allclose(frequency, expected, rtol=1e-6):
        raise FollowerError(f"{path}: {len(frequency)} points, not the {len(expected)} from "
                            f"{BAND[0]:g} to {BAND[1]:g} Hz at {PER_DECADE} a decade")
    return frequency, numpy.array([row[1] for row in rows]), numpy.array([row[2] for row in rows])


def read_raw(path):
    """The vector names and values (a row a point) of an ngspice ASCII raw file of one real plot."""
    path = Path(path)
    text = read_text(path)

    head, separator, body = text.partition("\nValues:\n")
    if not separator:
        raise FollowerError(f"{path}: no Values section, so it is not an ASCII raw file")
    lines = head.splitlines()
    if "Variables:" not in lines:
        raise FollowerError(f"{path}: no Variables section")
    start = lines.index("Variables:")
    fields = {}
    for line in lines[:start]:
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    if "real" not in fields.get("Flags", "").split():
        raise FollowerError(f"{path}: the plot is not real (Flags: {fields.get('Flags')})")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise FollowerError(f"{path}: no readable No. Variables or No. Points") from None

    # read the vector list
    names = []
    for index, line in enumerate(lines[start + 1:]):
        words = line.split()
        if len(words) < 2 or words[0] != str(index):
            raise FollowerError(f"{path}: cannot read the vector line {line.strip()!r}")
        names.append(words[1])
    if len(names) != count:
        raise FollowerError(f"{path}: {len(names)} vectors listed, not {count}")
    if len(set(names)) != count:
        raise FollowerError(f"{path}: a vector is listed twice")

    # read the values, each point led by its index
    words = body.split()
    if len(words) != points * (count + 1):
        raise FollowerError(f"{path}: {len(words)} numbers, not {points} points of {count} "
                            "vectors")
    try:
        values = numpy.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise FollowerError(f"{path}: a value is not a number") from None
    if not numpy.array_equal(values[:, 0], numpy.arange(points)):
        raise FollowerError(f"{path}: the points are not numbered 0 to {points - 1}")
    return names, values[:, 1:]


def vector(names, values, name, path):
    """One vector of a raw file, failing when it is missing or not finite."""
    if name not in names:
        raise FollowerError(f"{path}: no vector {name}")
    data = values[:, names.index(name)]
    if not numpy.all(numpy.isfinite(data)):
        raise FollowerError(f"{path}: {name} is not finite")
    return data


def group_parts(names, values, path):
    """Frequency, input and output noise density, and each device group's output noise density
    squared (V^2/Hz), all fingers together, from a noise plot's raw file."""
    frequency = vector(names, values, "frequency", path)
    inoise = vector(names, values, "inoise_spectrum", path)
    onoise = vector(names, values, "onoise_spectrum", path)
    if numpy.any(inoise <= 0) or numpy.any(onoise <= 0):
        raise FollowerError(f"{path}: the total noise is not positive at every frequency")

    parts = {}
    for name in names:
        match = PART.match(name)
        if match is None:
            continue
        group = match["group"].lower()
        density = vector(names, values, name, path)
        parts[group] = parts.get(group, 0) + density ** 2
    if not parts:
        raise FollowerError(f"{path}: no device's output noise")

    # check the groups against the total
    total = sum(parts.values())
    spread = numpy.abs(total / onoise ** 2 - 1)
    worst = int(numpy.argmax(spread))
    if spread[worst] > SUM_TOLERANCE:
        raise FollowerError(f"{path}: the devices' parts add up to {spread[worst] * 100:.2f} % "
                            f"off the output noise at {frequency[worst]:g} Hz "
                            f"(at most {SUM_TOLERANCE * 100:g} %)")
    return frequency, inoise, onoise, parts, float(spread[worst])


def integrate(frequency, density):
    """The integral of a power density (V^2/Hz) over frequency, as a power law between points;
    a segment with a zero end is taken as a straight line."""
    frequency = [float(value) for value in frequency]
    density = [float(value) for value in density]
    if len(frequency) != len(density) or len(frequency) < 2:
        raise FollowerError(f"cannot integrate {len(density)} values over {len(frequency)} "
                            "frequencies")
    if not all(math.isfinite(value) for value in frequency + density):
        raise FollowerError("cannot integrate a value that is not finite")

    total = 0.0
    for low, high, start, end in zip(frequency, frequency[1:], density, density[1:]):
        if start < 0 or end < 0 or high <= low:
            raise FollowerError(f"cannot integrate from {low:g} to {high:g} Hz")
        if start == 0 or end == 0:
            total += (start + end) / 2 * (high - low)
            continue
        exponent = math.log(end / start) / math.log(high / low)
        if abs(exponent + 1) < 1e-9:
            total += start * low * math.log(high / low)
        else:
            total += start * low / (exponent + 1) * ((high / low) ** (exponent + 1) - 1)
    return total


def spot_index(frequency, at, path):
    """The index of one frequency of the grid."""
    matches = numpy.flatnonzero(numpy.isclose(frequency, at, rtol=1e-6))
    if len(matches) != 1:
        raise FollowerError(f"{path}: no point at {at:g} Hz")
    return int(matches[0])


def input_parts(frequency, inoise, onoise, parts, path):
    """Each group's input-referred density at the spot frequency (V/rtHz) and share of the band's
    input-referred power."""
    gain = onoise / inoise
    band = integrate(frequency, inoise ** 2)
    spot = spot_index(frequency, SPOT, path)
    found = {}
    for group, power in parts.items():
        referred = power / gain ** 2
        found[group] = {"spot": math.sqrt(float(referred[spot])),
                        "share": integrate(frequency, referred) / band}
    return found


def read_noise_corner(run):
    """One corner of the noise bench: its figures, spectrum and device groups."""
    figures = read_printed(run / "run.log", NOISE)
    frequency, inoise, onoise = read_spectrum(run / "noise_spectrum.txt")
    raw = run / "noise_parts.raw"
    names, values = read_raw(raw)
    raw_frequency, raw_inoise, raw_onoise, parts, spread = group_parts(names, values, raw)
    if (len(raw_frequency) != len(frequency)
            or not numpy.allclose(raw_frequency, frequency, rtol=1e-6)
            or not numpy.allclose(raw_inoise, inoise, rtol=1e-6)
            or not numpy.allclose(raw_onoise, onoise, rtol=1e-6)):
        raise FollowerError(f"{raw}: its spectrum differs from noise_spectrum.txt")
    return {"figures": {name: values[0] for name, values in figures.items()},
            "frequency": frequency, "inoise": inoise,
            "integrated": math.sqrt(integrate(frequency, inoise ** 2)),
            "parts": input_parts(raw_frequency, raw_inoise, raw_onoise, parts, raw),
            "spread": spread}


def read_noise(folder, inputs):
    """The noise bench at every corner."""
    runs = {corner: read_noise_corner(run)
            for corner, run in corner_folders(folder, "noise", inputs).items()}
    print(f"follower: read {len(runs)} corners of noise, their spectra and device parts")
    return runs


def number(value, where):
    """A finite number from the sizing record."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FollowerError(f"{where} is not a number ({value!r})")
    return float(value)


def lookup(design, keys, path):
    """A value of the sizing record by its keys."""
    value = design
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise FollowerError(f"{path}: no {'.'.join(keys)}")
        value = value[key]
    return value


def read_predictions(design, path):
    """The noise prediction of every corner: vn_rms, nef and each part's terms."""
    found = {}
    for corner in CORNERS:
        keys = ("haytail_ota", "predictions", corner)
        prediction = {name: number(lookup(design, keys + (name,), path),
                                   f"{path}: {'.'.join(keys + (name,))}")
                      for name in ("vn_rms", "nef", "vn_1khz")}
        parts = lookup(design, keys + ("noise_parts",), path)
        if not isinstance(parts, dict) or not parts:
            raise FollowerError(f"{path}: no noise parts at {corner}")
        prediction["parts"] = {}
        for group, part in parts.items():
            terms = {}
            for name in ("white", "flicker_1hz", "ef", "vn_1khz", "share"):
                place = keys + ("noise_parts", group, name)
                terms[name] = number(lookup(design, place, path), f"{path}: {'.'.join(place)}")
            terms["what"] = part.get("what", "")
            prediction["parts"][group.lower()] = terms
        found[corner] = prediction
    return found


def predicted_density(parts, frequency):
    """The prediction's input-referred density (V/rtHz) at each frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = sum(part["white"] + part["flicker_1hz"] * frequency ** -part["ef"]
                for part in parts.values())
    return numpy.sqrt(power)


def error_db(predicted, measured):
    """The prediction's error in dB, 20 log10 of predicted over measured rms."""
    if predicted <= 0 or measured <= 0:
        raise FollowerError(f"a dB error needs positive values, got {predicted} and {measured}")
    return 20 * math.log10(predicted / measured)


def least(values):
    """The corner with the least value, as (corner, value)."""
    if not values:
        raise FollowerError("no corners")
    corner = min(values, key=values.get)
    return corner, values[corner]


def greatest(values):
    """The corner with the greatest value, as (corner, value)."""
    if not values:
        raise FollowerError("no corners")
    corner = max(values, key=values.get)
    return corner, values[corner]


def worst_rail(runs):
    """The greatest rail gap over the corners and both rails, as (corner, rail, mV)."""
    if not runs:
        raise FollowerError("no corners")
    gaps = {(corner, rail): figures["rail_gap"][index]
            for corner, figures in runs.items() for index, rail in enumerate(("VDD", "VSS"))}
    (corner, rail), value = greatest(gaps)
    return corner, rail, value


def verdict(value, row):
    """"meets" or "misses", for one value against a row."""
    return "meets" if met(value, row) else "misses"


def psrr_section(runs, row, command):
    """Supply rejection at every corner."""
    rows = [[corner, f"{runs[corner]['psrr_db'][0]:.1f}", f"{runs[corner]['psrr_db'][1]:.1f}"]
            for corner in CORNERS]
    vdd = least({corner: runs[corner]["psrr_db"][0] for corner in CORNERS})
    vss = least({corner: runs[corner]["psrr_db"][1] for corner in CORNERS})
    return f"""### Supply rejection

The psrr bench drives each supply in turn with the follower at VCM {row['at']['vcm']:g} V and IBIAS fed from the same VDD, so the bias cell's own supply sensitivity is counted. PSRR is the follower's gain from VCM over its gain from that supply at 1 kHz. You get these figures from `{command}`.

{cmrr.table(["corner", "VDD (dB)", "VSS (dB)"], rows)}

The least PSRR is {vdd[1]:.1f} dB from VDD ({vdd[0]}), which {verdict(vdd[1], row)} the psrr row's {bound(row)}, and {vss[1]:.1f} dB from VSS ({vss[0]}), which {verdict(vss[1], row)} it.
"""


def noise_section(runs, predictions, row, command, plot_name, report_command):
    """Input-referred noise at every corner against the prediction."""
    rows, errors = [], {}
    for corner in CORNERS:
        figures = runs[corner]["figures"]
        prediction = predictions[corner]
        errors[corner] = error_db(prediction["vn_rms"], figures["vn_rms"])
        rows.append([corner, f"{figures['vn_rms']:.2f}", f"{figures['vn_1hz']:.0f}",
                     f"{figures['vn_1khz']:.1f}", f"{figures['nef']:.1f}",
                     f"{figures['idd']:.2f}", f"{prediction['vn_rms']:.2f}",
                     f"{prediction['nef']:.1f}", f"{errors[corner]:+.2f}"])
    rms = {corner: runs[corner]["figures"]["vn_rms"] for corner in CORNERS}
    low, high = least(rms), greatest(rms)
    misses = sum(not met(value, row) for value in rms.values())
    low_error, high_error = least(errors), greatest(errors)
    integrated = max(abs(runs[corner]["integrated"] * 1e6 / rms[corner] - 1) for corner in CORNERS)
    tt = [corner for corner in CORNERS if corner.split("_")[0] == TYPICAL.split("_")[0]]
    header = ["corner", "vn_rms (uVrms)", "vn_1hz (nV/rtHz)", "vn_1khz (nV/rtHz)", "NEF",
              "idd (uA)", "predicted vn_rms (uVrms)", "predicted NEF", "prediction error (dB)"]
    return f"""### Input-referred noise

The noise bench refers the follower's output noise to VCM, so the closed-loop gain divides out, and integrates it from {BAND[0]:g} Hz to {BAND[1] / 1e3:g} kHz. NEF takes idd with IBIAS included. The prediction is the sizing record's, and its error is 20 log10 of the predicted over the bench's vn_rms. You get the bench's figures from `{command}`.

{cmrr.table(header, rows)}

vn_rms lies between {low[1]:.2f} uVrms ({low[0]}) and {high[1]:.2f} uVrms ({high[0]}) against the input_noise row's {bound(row)}, and {misses} of {len(CORNERS)} corners miss it. The prediction's error lies between {low_error[1]:+.2f} dB ({low_error[0]}) and {high_error[1]:+.2f} dB ({high_error[0]}). Integrating each spectrum as a power law between its points gives vn_rms within {integrated * 100:.2f} % of the bench's.

![Input-referred noise density at the tt corners]({plot_name})

The plot shows the bench's input-referred density at {", ".join(tt)} as solid lines and the prediction's as dashed lines. It is made by `{report_command}`.
"""


def parts_section(run, prediction, spread, command):
    """Each device group's part of the noise at the typical corner."""
    parts = run["parts"]
    shown = sorted((group for group in parts if parts[group]["share"] >= SHOWN_SHARE),
                   key=lambda group: -parts[group]["share"])
    rest = [group for group in parts if group not in shown]
    predicted = prediction["parts"]

    def cells(groups):
        spot = math.sqrt(sum(parts[group]["spot"] ** 2 for group in groups))
        share = sum(parts[group]["share"] for group in groups)
        known = [group for group in groups if group in predicted]
        if known:
            guess = [f"{math.sqrt(sum(predicted[g]['vn_1khz'] ** 2 for g in known)):.1f}",
                     f"{sum(predicted[g]['share'] for g in known) * 100:.2f}"]
        else:
            guess = ["-", "-"]
        return [f"{spot * 1e9:.1f}", f"{share * 100:.2f}"] + guess

    rows = [[group, predicted[group]["what"] if group in predicted else "-"] + cells([group])
            for group in shown]
    rows.append([f"rest ({len(rest)} group{'' if len(rest) == 1 else 's'})", "-"] + cells(rest))
    rows.append(["all groups", "-"] + cells(list(parts)))
    header = ["group", "device", "bench at 1 kHz (nV/rtHz)", "bench share (%)",
              "predicted at 1 kHz (nV/rtHz)", "predicted share (%)"]
    return f"""### Noise of each device group at {TYPICAL}

A group is one device of one cell instance with all its fingers. The bench's part of each group is read from the noise_parts.raw of the noise run at {TYPICAL}, divided by the follower's closed-loop gain and integrated over the band as a power law between the spectrum's points. The table lists every group whose share of the band's input-referred power is at least {SHOWN_SHARE * 100:g} % and sums the rest in one line. The groups' sum of squares lies within {spread * 100:.1g} % of the output noise squared at every frequency of every corner. You get the parts from `{command}`.

{cmrr.table(header, rows)}
"""


def step_section(runs, rows, design, path, command):
    """Step, slew, settling and rail recovery at every corner, with the slew by hand."""
    table_rows = []
    for corner in CORNERS:
        figures = runs[corner]
        table_rows.append([corner, f"{figures['rail_gap'][0]:.1f}", f"{figures['rail_gap'][1]:.1f}",
                           f"{figures['slew_rise'][0]:.3f}", f"{figures['slew_fall'][0]:.3f}",
                           f"{figures['settle_up'][0]:.2f}", f"{figures['settle_down'][0]:.2f}",
                           f"{figures['recover_top'][0]:.2f}",
                           f"{figures['recover_bottom'][0]:.2f}", f"{figures['end_error'][0]:.1f}"])
    header = ["corner", "rail gap VDD (mV)", "rail gap VSS (mV)", "slew rise (V/us)",
              "slew fall (V/us)", "settle up (us)", "settle down (us)", "recover top (us)",
              "recover bottom (us)", "end error (uV)"]
    corner, rail, gap = worst_rail(runs)
    latch = greatest({name: runs[name]["end_error"][0] for name in CORNERS})
    hand = hand_slew(design, path)
    bench = runs[TYPICAL]["slew_rise"][0]
    slew_rows = [["half a tail's current (uA)", f"{hand['current'] * 1e6:.3f}"],
                 ["load (pF)", f"{hand['load'] * 1e12:.3f}"],
                 ["input capacitance on OUT (pF)", f"{hand['c_input'] * 1e12:.3f}"],
                 ["drain capacitance on OUT (pF)", f"{hand['c_drain'] * 1e12:.4f}"],
                 ["slew by hand (V/us)", f"{hand['slew']:.3f}"],
                 ["bench slew_rise (V/us)", f"{bench:.3f}"],
                 ["bench over hand", f"{bench / hand['slew']:.3f}"]]
    return f"""### Step and rails

The step bench steps INP by 100 mV and back, then drives it to each rail and back. Slew is taken from 20 to 80 % of OUT's swing towards each rail, settling to 0.1 % of the step, and recovery to 1 mV of the level before each rail. You get these figures from `{command}`.

{cmrr.table(header, table_rows)}

The worst rail gap is {gap:.1f} mV ({corner}, {rail}), which {verdict(gap, rows["rail_gap"])} the rail_gap row's {bound(rows["rail_gap"])}. The worst end error is {latch[1]:.1f} uV ({latch[0]}), which {verdict(latch[1], rows["no_latch"])} the no_latch row's {bound(rows["no_latch"])}.

While OUT slews up, the N loop senses the half on INP and cuts the tail until that half carries Iref, so OUT is charged by half a tail's current. At {TYPICAL} the slew by hand is that current over the load and the other capacitance on OUT from the sizing record:

{cmrr.table(["quantity", "value"], slew_rows)}
"""


def hand_slew(design, path):
    """The rising slew in V/us at the typical corner: half a tail's current over OUT's capacitance."""
    current = number(lookup(design, ("ht_fold", "bias", "i_half"), path), f"{path}: i_half")
    load = number(lookup(design, ("haytail_ota", "follower", "load"), path), f"{path}: load")
    keys = ("haytail_ota", "predictions", TYPICAL)
    c_input = number(lookup(design, keys + ("c_input",), path), f"{path}: c_input")
    c_drain = number(lookup(design, keys + ("c_drain",), path), f"{path}: c_drain")
    capacitance = load + c_input + c_drain
    if current <= 0 or capacitance <= 0:
        raise FollowerError(f"{path}: the slew needs a positive current and capacitance")
    return {"current": current, "load": load, "c_input": c_input, "c_drain": c_drain,
            "slew": current / capacitance / 1e6}


def plot(runs, predictions, path):
    """Input-referred noise density against frequency at the tt corners, bench and prediction."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    process = TYPICAL.split("_")[0]
    corners = [corner for corner in CORNERS if corner.split("_")[0] == process]
    figure, axes = plt.subplots(figsize=(6, 4))
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        frequency = runs[corner]["frequency"]
        axes.loglog(frequency, runs[corner]["inoise"] * 1e9, "-", color=colour,
                    label=f"{corner} bench")
        dense = numpy.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 101)
        axes.loglog(dense, predicted_density(predictions[corner]["parts"], dense) * 1e9, "--",
                    color=colour, label=f"{corner} predicted")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("haytail_ota follower, schematic", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def report(psrr_folder, noise_folder, step_folder, design_path, plot_path, report_command):
    """The report's sections as Markdown, and its plot written to plot_path."""
    rows = judged_rows(read_rows())
    if where(rows["rail_gap"]) != where(rows["no_latch"]):
        raise FollowerError(f"{PROJECT}: the rail_gap and no_latch rows are read at different "
                            "inputs")

    # read every run
    psrr = read_corners(psrr_folder, "psrr", where(rows["psrr"]), PSRR)
    noise = read_noise(noise_folder, where(rows["input_noise"]))
    step = read_corners(step_folder, "step", where(rows["rail_gap"]), STEP)
    design = cmrr.read_json(design_path, error=FollowerError)
    predictions = read_predictions(design, design_path)
    print(f"follower: read the predictions of {len(predictions)} corners from {design_path}")

    spread = max(noise[corner]["spread"] for corner in CORNERS)
    print(f"follower: device parts add up to within {spread * 100:.1g} % of the output noise")

    def sim(bench, folder):
        return f"signoff sim signoff/haytail_ota.toml {bench} --schematic --out {folder}"

    sections = [
        psrr_section(psrr, rows["psrr"], sim("psrr", psrr_folder)),
        noise_section(noise, predictions, rows["input_noise"], sim("noise", noise_folder),
                      Path(plot_path).name, report_command),
        parts_section(noise[TYPICAL], predictions[TYPICAL], spread, sim("noise", noise_folder)),
        step_section(step, rows, design, design_path, sim("step", step_folder)),
    ]
    plot(noise, predictions, plot_path)
    return "\n".join(sections)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("report", help="write the follower's sections and noise plot")
    command.add_argument("--psrr", required=True, help="the psrr bench's signoff sim --out folder")
    command.add_argument("--noise", required=True, help="the noise bench's --out folder")
    command.add_argument("--step", required=True, help="the step bench's --out folder")
    command.add_argument("--design", required=True, help="the sizing record")
    command.add_argument("--out", required=True, help="the Markdown sections")
    command.add_argument("--plot", required=True, help="the noise plot (PNG)")
    arguments = parser.parse_args(argv)

    line = (f"python -m haytail.follower report --psrr {arguments.psrr} --noise {arguments.noise} "
            f"--step {arguments.step} --design {arguments.design} --out {arguments.out} "
            f"--plot {arguments.plot}")
    try:
        Path(arguments.plot).parent.mkdir(parents=True, exist_ok=True)
        text = report(arguments.psrr, arguments.noise, arguments.step, arguments.design,
                      arguments.plot, line)
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
    except (FollowerError, OSError) as error:
        print(f"follower: {error}", file=sys.stderr)
        return 1
    print(f"follower: wrote {arguments.out} and {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
