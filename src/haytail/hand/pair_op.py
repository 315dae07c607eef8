"""Input-pair operating points at one corner."""

import json
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import jinja2

from haytail import runs, spice
from haytail.design import tail

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
TEMPLATE = "pair_op.sp.j2"
RECORD = ROOT / "sizing" / "hand.toml"

SUPPLY = 1.8
HALF_CURRENT = 0.4e-6
LOAD = 1e-12
CHARGE = 1.602176634e-19
BAND = (1.0, 10e3)

# Diffusion of one finger as Magic extracts the pair cells: the drain is a full outer strip and
# the source is half of the strip that two fingers of a unit share.
DIFFUSION = {"ad": 1.525, "pd": 10.61, "as": 0.8, "ps": 5.32}

POINTS = ({"name": "vsb0", "vsb": 0.0}, {"name": "vsb100m", "vsb": 0.1})
WIDE = (8, 16, 32)

BEGIN = "figures begin"
END = "figures end"
KEYS = ("corner", "ngspice", "template", "fingers", "finger_w", "l", "figures")


class HandError(RuntimeError):
    """A run that could not be made, or output that is not what the deck prints."""


def figure_names():
    """Every figure the deck prints, in the order it prints them."""
    names = []
    for point in POINTS:
        for side, gate, vcm in (("n", "vgs", "vcm_min"), ("p", "vsg", "vcm_max")):
            prefix = f"{side}_{point['name']}"
            names += [f"{prefix}_{quantity}" for quantity in (
                "id", gate, "vth", "gm", "gm_id", "gds", "cgs", "cgg", "csb", "cdb", vcm)]
    names += ["n_plateau_id", "n_plateau_gm_id", "p_plateau_id", "p_plateau_gm_id",
              "n_noise_1_10k", "n_noise_white"]
    for count in WIDE:
        names += [f"w{count}_{quantity}" for quantity in (
            "id", "vgs", "gm", "gm_id", "cgs", "csb", "vcm_min")]
    return names


FIGURES = tuple(figure_names())


CORNERS = tuple(name for name, _, _ in tail.CORNERS)


def split_corner(corner):
    """Process and temperature of a corner name such as ss_m40."""
    if corner not in CORNERS:
        raise HandError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    process, temp = corner.split("_")
    return process, -int(temp[1:]) if temp.startswith("m") else int(temp)


def load_record(path=RECORD):
    """The pair devices of the sizing record."""
    with open(path, "rb") as handle:
        record = tomllib.load(handle)
    devices = {}
    for side, cell in (("n", "ht_pair_n"), ("p", "ht_pair_p")):
        if cell not in record:
            raise HandError(f"{path}: no [{cell}]")
        spec = record[cell]
        for key in ("device", "finger_w", "l", "fingers"):
            if key not in spec:
                raise HandError(f"{path}: no {key!r} in [{cell}]")
        devices[side] = spec
    return devices


def render(corner, devices):
    """The deck of one corner."""
    process, temp = split_corner(corner)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    points = [dict(point, source_p=round(SUPPLY - point["vsb"], 6)) for point in POINTS]
    return environment.get_template(TEMPLATE).render(
        process=process, temp=temp, n=devices["n"], p=devices["p"], diffusion=DIFFUSION,
        points=points, wide=WIDE)


def ngspice_version(ngspice="ngspice"):
    """The version line of ngspice, such as ngspice-45."""
    if shutil.which(ngspice) is None:
        raise HandError(f"{ngspice} is not on PATH")
    result = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not found:
        raise HandError(f"{ngspice} -v gave no version (exit code {result.returncode})")
    return found.group(0)


def run(corner, workdir, devices, ngspice="ngspice"):
    """Run the deck of one corner in its own folder and return the log's text."""
    spice.model_library(HandError)
    code, text = spice.run_batch(render(corner, devices), workdir, f"pair_op_{corner}.sp",
                                 ngspice, HandError)
    if code != 0:
        raise HandError(f"{corner}: ngspice exit code {code}; see {Path(workdir) / 'run.log'}")
    return text


def parse(text, source="log"):
    """The figures of one run's log, checked against the deck's list."""
    lines = text.splitlines()

    # stop at any error ngspice reported
    for number, line in enumerate(lines, 1):
        if runs.error_line(line) is not None:
            raise HandError(f"{source}: line {number}: ngspice reported {line.strip()!r}")

    # read every line between the markers
    figures = {}
    inside = False
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped == BEGIN:
            if inside:
                raise HandError(f"{source}: line {number}: figures begin twice")
            inside = True
            continue
        if stripped == END:
            if not inside:
                raise HandError(f"{source}: line {number}: figures end without a begin")
            inside = False
            continue
        if not inside or not stripped:
            continue
        match = runs.PRINTED.match(stripped)
        if not match:
            raise HandError(f"{source}: line {number}: not a figure line: {stripped!r}")
        name = match["name"]
        try:
            value = runs.number(name, match["value"], f"{source}: line {number}")
        except runs.RunError as error:
            raise HandError(str(error)) from None
        if name not in FIGURES:
            raise HandError(f"{source}: line {number}: {name} is not a figure of the deck")
        if name in figures:
            raise HandError(f"{source}: line {number}: {name} printed twice")
        figures[name] = value
    if inside:
        raise HandError(f"{source}: figures begin without an end")

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise HandError(f"{source}: {len(missing)} figure(s) missing: {', '.join(missing)}")
    return figures


def measure(corner, out, devices=None, ngspice="ngspice"):
    """Run one corner and write its figures as JSON."""
    process, temp = split_corner(corner)
    devices = devices or load_record()
    out = Path(out)
    out.unlink(missing_ok=True)
    workdir = out.with_suffix("")
    version = ngspice_version(ngspice)
    text = run(corner, workdir, devices, ngspice)
    figures = parse(text, source=str(workdir / "run.log"))
    result = {"corner": corner, "process": process, "temp": temp, "ngspice": version,
              "template": f"src/haytail/hand/{TEMPLATE}", "diffusion": DIFFUSION,
              "fingers": {side: devices[side]["fingers"] for side in devices},
              "finger_w": devices["n"]["finger_w"], "l": devices["n"]["l"],
              "figures": figures}
    out.write_text(json.dumps(result, indent=1) + "\n")
    return result


def gather(folder):
    """The figures of all 15 corners, from one JSON file each."""
    folder = Path(folder)
    missing = [corner for corner in CORNERS if not (folder / f"{corner}.json").is_file()]
    if missing:
        raise HandError(f"{folder}: no run for {', '.join(missing)}; run make hand-sizing")
    results = {}
    for corner in CORNERS:
        path = folder / f"{corner}.json"
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise HandError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise HandError(f"{path}: not a run's figures")
        absent = [key for key in KEYS if key not in data]
        if not absent:
            absent = [name for name in FIGURES if name not in data["figures"]]
        if absent:
            raise HandError(f"{path}: not a full run of {corner} (lacks {', '.join(absent)})")
        if data["corner"] != corner:
            raise HandError(f"{path}: holds the run of {data['corner']}, not of {corner}")
        results[corner] = data
    return results


def label(corner):
    process, temp = split_corner(corner)
    return f"{process} {'−' if temp < 0 else ''}{abs(temp)} C"


def inversion(ratio):
    """Inversion coefficient from gm/ID over its weak-inversion plateau."""
    return ((2 / ratio - 1) ** 2 - 1) / 4


def pole(figures, prefix):
    """Tail-node pole of the pair halves alone, gm/(2 pi (Cgs + Csb)), in MHz."""
    return figures[f"{prefix}_gm"] / (2 * math.pi * (figures[f"{prefix}_cgs"]
                                                     + figures[f"{prefix}_csb"])) / 1e6


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def tables(results):
    """The report's tables as markdown."""
    first = next(iter(results.values()))
    versions = sorted({data["ngspice"] for data in results.values()})
    lines = [f"Figures of {len(results)} corners from {first['template']}, run by "
             f"{', '.join(versions)}, N half {first['fingers']['n']} fingers, "
             f"P half {first['fingers']['p']} fingers.", ""]

    # tabulate the operating points of both halves
    for side, title, gate in (("n", "nfet_01v8", "VGS"), ("p", "pfet_01v8", "VSG")):
        rows = []
        for corner, data in results.items():
            figures = data["figures"]
            for point in POINTS:
                prefix = f"{side}_{point['name']}"
                rows.append([
                    label(corner), f"{point['vsb']:g}",
                    f"{figures[prefix + ('_vgs' if side == 'n' else '_vsg')]:.3f}",
                    f"{figures[prefix + '_vth']:.3f}", f"{figures[prefix + '_gm'] * 1e6:.2f}",
                    f"{figures[prefix + '_gm_id']:.1f}", f"{figures[prefix + '_gds'] * 1e9:.1f}",
                    f"{figures[prefix + '_cgs'] * 1e15:.0f}", f"{figures[prefix + '_cgg'] * 1e15:.0f}",
                    f"{figures[prefix + '_csb'] * 1e15:.0f}", f"{figures[prefix + '_cdb'] * 1e15:.0f}"])
        lines += [f"Operating points, {title}:", ""]
        lines += table(["corner", "VSB (V)", f"{gate} (V)", "VTH (V)", "gm (uS)", "gm/ID (1/V)",
                        "gds (nS)", "Cgs (fF)", "Cgg (fF)", "Csb (fF)", "Cdb (fF)"], rows)
        lines.append("")

    # tabulate the inversion level at VSB 0.1 V
    rows = []
    for corner, data in results.items():
        figures = data["figures"]
        row = [label(corner)]
        for side in ("n", "p"):
            value = figures[f"{side}_vsb100m_gm_id"]
            plateau = figures[f"{side}_plateau_gm_id"]
            row += [f"{value:.1f}", f"{plateau:.1f}", f"{inversion(value / plateau):.2f}"]
        rows.append(row)
    lines += ["Inversion level:", ""]
    lines += table(["corner", "nfet gm/ID", "nfet plateau", "nfet IC", "pfet gm/ID",
                    "pfet plateau", "pfet IC"], rows)
    lines.append("")

    # tabulate the bandwidth into the load and the tail-node poles
    rows = []
    for corner, data in results.items():
        figures = data["figures"]
        n_gm, p_gm = figures["n_vsb100m_gm"], figures["p_vsb100m_gm"]
        rows.append([label(corner), f"{n_gm * 1e6:.2f}", f"{n_gm / (2 * math.pi * LOAD) / 1e6:.2f}",
                     f"{p_gm * 1e6:.2f}", f"{p_gm / (2 * math.pi * LOAD) / 1e6:.2f}",
                     f"{(n_gm + p_gm) / (2 * math.pi * LOAD) / 1e6:.2f}",
                     f"{pole(figures, 'n_vsb100m'):.1f}", f"{pole(figures, 'p_vsb100m'):.1f}"])
    lines += ["Bandwidth into 1 pF and tail-node poles at VSB 0.1 V:", ""]
    lines += table(["corner", "N gm (uS)", "N UGB (MHz)", "P gm (uS)", "P UGB (MHz)",
                    "both UGB (MHz)", "N pole (MHz)", "P pole (MHz)"], rows)
    lines.append("")

    # tabulate the exit points at VSB 0.1 V
    rows = []
    for corner, data in results.items():
        figures = data["figures"]
        low = figures["n_vsb100m_vcm_min"]
        high = figures["p_vsb100m_vcm_max"]
        rows.append([label(corner), f"{figures['n_vsb100m_vgs']:.3f}", f"{low:.3f}",
                     f"{figures['p_vsb100m_vsg']:.3f}", f"{high:.3f}", f"{(high - low) * 1e3:.0f}"])
    lines += ["Exit points:", ""]
    lines += table(["corner", "N VGS (V)", "N lowest VCM (V)", "P VSG (V)", "P highest VCM (V)",
                    "window (mV)"], rows)
    lines.append("")

    # tabulate the N pair's noise, by hand and in the kit's model
    rows = []
    span = BAND[1] - BAND[0]
    for corner, data in results.items():
        figures = data["figures"]
        gm = figures["n_vsb100m_gm"]
        density = math.sqrt(4 * CHARGE * figures["n_vsb100m_id"]) / gm
        white = figures["n_noise_white"] * math.sqrt(span) * math.sqrt(2)
        total = figures["n_noise_1_10k"] * math.sqrt(2)
        rows.append([label(corner), f"{gm * 1e6:.2f}", f"{density * 1e9:.0f}",
                     f"{density * math.sqrt(span) * 1e6:.1f}", f"{white * 1e6:.1f}",
                     f"{total * 1e6:.1f}"])
    lines += ["N pair input noise, 1 Hz to 10 kHz:", ""]
    lines += table(["corner", "gm (uS)", "density, hand (nV/√Hz)", "white floor, hand (uVrms)",
                    "white floor, kit model (uVrms)", "kit model with flicker (uVrms)"], rows)
    lines.append("")

    # tabulate the wider N halves at VSB 0.1 V
    rows = []
    for corner, data in results.items():
        figures = data["figures"]
        for count in WIDE:
            prefix = f"w{count}"
            width = count * data["finger_w"]
            rows.append([label(corner), f"{width:g}/{data['l']:g}", str(count), f"{figures[prefix + '_vgs']:.3f}",
                         f"{figures[prefix + '_vcm_min']:.3f}",
                         f"{figures[prefix + '_gm'] * 1e6:.2f}", f"{figures[prefix + '_gm_id']:.1f}",
                         f"{figures[prefix + '_cgs'] * 1e15:.0f}",
                         f"{figures[prefix + '_csb'] * 1e15:.0f}", f"{pole(figures, prefix):.1f}",
                         f"{4 * width * data['l']:g} um²"])
    lines += ["Wider N halves at VSB 0.1 V:", ""]
    lines += table(["corner", "N device", "fingers", "VGS (V)", "lowest VCM (V)", "gm (uS)",
                    "gm/ID (1/V)", "Cgs (fF)", "Csb (fF)", "pole, pair halves alone (MHz)",
                    "gate area per cell"], rows)
    return "\n".join(lines) + "\n"
