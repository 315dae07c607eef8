"""gm/ID and intrinsic gain plots."""

import argparse
import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

DEVICES = ("nfet_01v8", "pfet_01v8")
TARGETS = (20.0, 15.0)
DENSITY_LIMITS = (1e-14, 1e-3)


def load_table(path):
    """Open one corner's table."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such table; run `make tables` first")
    return np.load(path)


def _index(axis, value, name):
    """Position of a swept value on its axis."""
    found = np.flatnonzero(np.isclose(axis, value, atol=1e-9))
    if found.size == 0:
        swept = ", ".join(f"{point:g}" for point in axis)
        raise ValueError(f"{name} {value:g} was not swept (the table holds {swept})")
    return int(found[0])


def curves(table, device, temp=27.0, vsb=0.0, vds=0.9):
    """Current density, gm/ID and gm/gds of every length at one bias."""
    if isinstance(table, (str, os.PathLike)):
        with load_table(table) as opened:
            return curves(opened, device, temp, vsb, vds)
    if f"{device}/id" not in table:
        raise KeyError(f"no {device} in the table")
    point = (_index(table["temps"], temp, "temperature"), slice(None),
             _index(table["vsb"], vsb, "VSB"), _index(table["vds"], vds, "VDS"), slice(None))
    current = table[f"{device}/id"][point]
    gm = table[f"{device}/gm"][point]
    return {"lengths": np.array(table["lengths"]), "vgs": np.array(table["vgs"]),
            "density": current / float(table["width"]), "gm_id": gm / current,
            "gain": gm / table[f"{device}/gds"][point]}


def read_figures(table, device, temp=27.0, vsb=0.0, vds=0.9, targets=TARGETS):
    """Peak gm/ID of every length, and the density and gain where gm/ID falls to each target."""
    data = curves(table, device, temp, vsb, vds)
    rows = []
    for index, length in enumerate(data["lengths"]):
        gm_id = data["gm_id"][index]
        peak = int(np.argmax(gm_id))
        row = {"length": float(length), "peak": float(gm_id[peak]),
               "vgs_peak": float(data["vgs"][peak]), "reads": {}}

        # take the grid point nearest each target where gm/ID first falls past it
        for target in targets:
            below = np.flatnonzero(gm_id[peak:] <= target)
            if below.size == 0:
                row["reads"][target] = None
                continue
            point = peak + int(below[0])
            if point > peak and target - gm_id[point] > gm_id[point - 1] - target:
                point -= 1
            row["reads"][target] = {"vgs": float(data["vgs"][point]), "gm_id": float(gm_id[point]),
                                    "density": float(data["density"][index, point]),
                                    "gain": float(data["gain"][index, point])}
        rows.append(row)
    return rows


def plot(table, path, temp=27.0, vsb=0.0, vds=0.9):
    """Write the 2 x 2 figure of both devices."""
    figure, axes = plt.subplots(2, 2, figsize=(9.5, 7.5), sharex=True)
    lengths = np.array(table["lengths"])
    colors = plt.cm.viridis(np.linspace(0.0, 0.9, len(lengths)))
    for row, device in enumerate(DEVICES):
        data = curves(table, device, temp, vsb, vds)
        gm_id_axis, gain_axis = axes[row]
        for index, length in enumerate(lengths):
            label = f"L = {length:g} um"
            gm_id_axis.plot(data["density"][index], data["gm_id"][index], color=colors[index],
                            label=label)
            gain_axis.plot(data["density"][index], data["gain"][index], color=colors[index],
                           label=label)

        # label axes
        gm_id_axis.set_ylabel(f"{device}\ngm/ID (1/V)")
        gain_axis.set_ylabel("gm/gds")
        gain_axis.set_yscale("log")
        for axis in axes[row]:
            axis.set_xscale("log")
            axis.set_xlim(*DENSITY_LIMITS)
            axis.grid(True, which="major", alpha=0.4)
        gm_id_axis.legend(fontsize=7, loc="lower left")

    for axis in axes[1]:
        axis.set_xlabel("ID/W (A/um)")
    axes[0][0].set_title("gm/ID")
    axes[0][1].set_title("intrinsic gain gm/gds")
    figure.suptitle(f"{table['corner']}, {temp:g} C, VSB {vsb:g} V, VDS {vds:g} V, "
                    f"W {float(table['width']):g} um a finger")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def _format(read, key, style):
    return "n/a" if read is None else format(read[key], style)


def table_lines(figures, targets=TARGETS):
    """Markdown rows of the figures of both devices."""
    header = "| device | L (um) | peak gm/ID (1/V) |"
    rule = "| --- | --- | --- |"
    for target in targets:
        header += f" ID/W at {target:g} (A/um) | gm/gds at {target:g} |"
        rule += " --- | --- |"
    lines = [header, rule]
    for device, rows in figures.items():
        for row in rows:
            line = f"| {device} | {row['length']:g} | {row['peak']:.1f} |"
            for target in targets:
                read = row["reads"][target]
                line += f" {_format(read, 'density', '.2e')} | {_format(read, 'gain', '.1f')} |"
            lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.gmid.report",
                                     description="plot gm/ID and gm/gds against ID/W")
    parser.add_argument("--table", required=True, help="corner table (.npz)")
    parser.add_argument("--out", required=True, help="folder for gmid.png")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--vds", type=float, default=0.9)
    args = parser.parse_args(argv)

    # read the table
    print(f"reading {args.table}", flush=True)
    bias = dict(temp=args.temp, vsb=args.vsb, vds=args.vds)
    with load_table(args.table) as table:
        corner = str(table["corner"])
        figures = {device: read_figures(table, device, **bias) for device in DEVICES}

        # plot both devices
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        path = out / "gmid.png"
        plot(table, path, **bias)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")

    # print the figures
    print(f"\nfigures at {corner}, {args.temp:g} C, VSB {args.vsb:g} V, VDS {args.vds:g} V:")
    print("\n".join(table_lines(figures)))
    peaks = sorted({row["vgs_peak"] for rows in figures.values() for row in rows})
    gaps = [abs(read["gm_id"] - target) for rows in figures.values() for row in rows
            for target, read in row["reads"].items() if read is not None]
    print(f"\ngm/ID peaks at VGS {', '.join(f'{vgs:g}' for vgs in peaks)} V; "
          f"each read lies within {max(gaps):.2f} 1/V of its target")


if __name__ == "__main__":
    main()
