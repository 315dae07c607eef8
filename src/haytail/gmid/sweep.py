"""gm/ID sweep: one ngspice run a corner, parsed into a numpy table."""

import argparse
import tomllib
from pathlib import Path

import jinja2
import numpy as np

from haytail import spice

HERE = Path(__file__).resolve().parent
GRID_FILE = HERE / "grid.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = {"n": "nfet_01v8", "p": "pfet_01v8"}

# model quantities saved at every point, as BSIM4 names them in ngspice
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "csb", "capbd", "capbs", "vth",
              "cgso", "cgdo")
PARAMETERS = ("length", "temp", "vsb", "vds")
DC_FILE = "dc.txt"
NOISE_FILES = ("noise_n.txt", "noise_p.txt")
NOISE_FREQUENCIES = (1.0, 10001.0)


class SweepError(RuntimeError):
    """The sweep could not run, or its output is not what the deck writes."""


def load_grid(path=GRID_FILE):
    """Read a sweep grid and expand the VGS points."""
    with open(path, "rb") as handle:
        grid = tomllib.load(handle)
    for key in ("width", "lengths", "temps", "vsb", "vds", "vgs"):
        if key not in grid:
            raise SweepError(f"{path}: no {key!r} in the grid")
    vgs = grid["vgs"]
    count = int(round((vgs["stop"] - vgs["start"]) / vgs["step"])) + 1
    grid["vgs_points"] = [round(vgs["start"] + i * vgs["step"], 6) for i in range(count)]
    if abs(grid["vgs_points"][-1] - vgs["stop"]) > 1e-9:
        raise SweepError(f"{path}: VGS step does not reach the stop value")
    return grid


def library():
    """The kit's combined model library, which loads once a run."""
    return spice.model_library(SweepError)


def render(corner, grid, model_library):
    """The deck of one corner."""
    if corner not in CORNERS:
        raise SweepError(f"unknown corner {corner!r}; the kit's corners are {', '.join(CORNERS)}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    width = grid["width"]
    # source and drain areas as the kit's symbols draw a single finger
    return environment.get_template("sweep.sp.j2").render(
        corner=corner, library=model_library, width=width, ad=round(0.29 * width, 4),
        pd=round(2 * (width + 0.29), 4), lengths=grid["lengths"], temps=grid["temps"],
        vsb=grid["vsb"], vds=grid["vds"], vgs_start=grid["vgs"]["start"],
        vgs_stop=grid["vgs"]["stop"], vgs_step=grid["vgs"]["step"],
        vgs_points=grid["vgs_points"], quantities=QUANTITIES, dc_file=DC_FILE,
        noise_files=NOISE_FILES)


def run(corner, grid, workdir, ngspice="ngspice"):
    """Run the deck of one corner in its own folder and return that folder."""
    workdir = Path(workdir)
    deck = render(corner, grid, library())
    code, text = spice.run_batch(deck, workdir, f"sweep_{corner}.sp", ngspice, SweepError)
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if code != 0 or errors or "sweep finished" not in text:
        detail = errors[0] if errors else f"exit code {code}"
        raise SweepError(f"{corner}: ngspice run failed ({detail}); see {workdir / 'run.log'}")
    return workdir


def _blocks(path, header, rows, count):
    """Split a wrdata file into `count` blocks of `rows` rows under one header."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such ngspice output")
    lines = path.read_text().splitlines()
    size = rows + 1
    if len(lines) != count * size:
        raise SweepError(f"{path}: {len(lines)} lines, expected {count} blocks of {size}")
    data = np.empty((count, rows, len(header)))
    for block in range(count):
        start = block * size
        names = lines[start].split()
        if names != list(header):
            raise SweepError(f"{path}: line {start + 1}: header {names[:3]}... is not the deck's")
        for row in range(rows):
            number = start + row + 2
            fields = lines[start + row + 1].split()
            if len(fields) != len(header):
                raise SweepError(f"{path}: line {number}: {len(fields)} fields, expected {len(header)}")
            try:
                data[block, row] = [float(field) for field in fields]
            except ValueError:
                raise SweepError(f"{path}: line {number}: not a number in {fields}") from None
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: holds a value that is not finite")
    return data


def parse(workdir, corner, grid):
    """Arrays of one corner's run, axes (temp, length, vsb, vds, vgs)."""
    workdir = Path(workdir)
    shape = (len(grid["temps"]), len(grid["lengths"]), len(grid["vsb"]), len(grid["vds"]),
             len(grid["vgs_points"]))
    sweeps = shape[0] * shape[1] * shape[2] * shape[3]
    vectors = [f"@m.x{d}.msky130_fd_pr__{d}fet_01v8[{q}]" for d in DEVICES for q in QUANTITIES]
    dc = _blocks(workdir / DC_FILE, ("v-sweep",) + PARAMETERS + tuple(vectors), shape[4], sweeps)

    # check each block's bias against the loop order of the deck
    order = [(length, temp, vsb, vds) for length in grid["lengths"] for temp in grid["temps"]
             for vsb in grid["vsb"] for vds in grid["vds"]]
    for block, expected in enumerate(order):
        found = dc[block, :, 1:5]
        if not np.allclose(found, expected, atol=1e-9) or not np.allclose(
                dc[block, :, 0], grid["vgs_points"], atol=1e-9):
            raise SweepError(f"{workdir / DC_FILE}: block {block + 1} is not at {expected}")

    # reorder blocks from the deck's loops (length, temp, vsb, vds) to the table's axes
    loops = (shape[1], shape[0], shape[2], shape[3], shape[4])
    table = {"corner": np.array(corner), "width": np.array(grid["width"]),
             "temps": np.array(grid["temps"], float), "lengths": np.array(grid["lengths"], float),
             "vsb": np.array(grid["vsb"], float), "vds": np.array(grid["vds"], float),
             "vgs": np.array(grid["vgs_points"], float)}
    for index, (short, device) in enumerate(DEVICES.items()):
        raw = {}
        for offset, quantity in enumerate(QUANTITIES):
            column = 5 + index * len(QUANTITIES) + offset
            raw[quantity] = dc[:, :, column].reshape(loops).transpose(1, 0, 2, 3, 4)
        table[f"{device}/id"] = np.abs(raw["id"])
        table[f"{device}/gm"] = raw["gm"]
        table[f"{device}/gds"] = raw["gds"]
        table[f"{device}/gmb"] = raw["gmbs"]
        # BSIM4's cgg, cgs and cgd are intrinsic only, so the overlaps are added here
        table[f"{device}/cgg"] = raw["cgg"] + raw["cgso"] + raw["cgdo"]
        table[f"{device}/cgs"] = -raw["cgs"] + raw["cgso"]
        table[f"{device}/cgd"] = -raw["cgd"] + raw["cgdo"]
        table[f"{device}/cdb"] = raw["capbd"] - raw["cdb"]
        table[f"{device}/csb"] = raw["capbs"] - raw["csb"]
        table[f"{device}/vth"] = np.abs(raw["vth"])

        noise = _blocks(workdir / NOISE_FILES[index], ("frequency", "onoise_spectrum"), 2,
                        sweeps * shape[4])
        if not np.allclose(noise[:, :, 0], NOISE_FREQUENCIES, rtol=1e-6):
            raise SweepError(f"{workdir / NOISE_FILES[index]}: noise not at {NOISE_FREQUENCIES} Hz")
        density = noise[:, :, 1].reshape(loops + (2,)).transpose(1, 0, 2, 3, 4, 5)
        table[f"{device}/noise_1hz"] = density[..., 0]
        table[f"{device}/noise_10khz"] = density[..., 1]
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.gmid.sweep",
                                     description="sweep nfet_01v8 and pfet_01v8 at one corner")
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--grid", default=str(GRID_FILE))
    parser.add_argument("--out", required=True, help="table to write (.npz)")
    parser.add_argument("--workdir", help="run folder (default: beside the table)")
    args = parser.parse_args(argv)

    grid = load_grid(args.grid)
    out = Path(args.out)
    workdir = Path(args.workdir) if args.workdir else out.with_name(f"run_{args.corner}")
    points = (len(grid["temps"]) * len(grid["lengths"]) * len(grid["vsb"]) * len(grid["vds"])
              * len(grid["vgs_points"]) * len(DEVICES))
    print(f"{args.corner}: sweeping {points} device bias points in 1 ngspice run "
          f"(one run a point would need {points} runs)", flush=True)
    run(args.corner, grid, workdir)
    table = parse(workdir, args.corner, grid)
    out.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(out, **table)
    print(f"{args.corner}: wrote {out}")


if __name__ == "__main__":
    main()
