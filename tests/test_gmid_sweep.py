"""gm/ID sweep parser failure modes."""

import shutil

import numpy as np
import pytest

from haytail.gmid import sweep

# one bias curve of 7 VGS points, so ngspice spends its time loading the kit's library
GRID = """\
width = 5.0
lengths = [1.0]
temps = [27]
vsb = [0.0]
vds = [0.9]
vgs = { start = 0.0, stop = 1.8, step = 0.3 }
"""


@pytest.fixture(scope="session")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    (folder / "grid.toml").write_text(GRID)
    grid = sweep.load_grid(folder / "grid.toml")
    print(f"running the tt sweep on {len(grid['vgs_points'])} VGS points in {folder}")
    workdir = sweep.run("tt", grid, folder / "run_tt")
    return grid, workdir


def copy(tiny, tmp_path):
    grid, workdir = tiny
    return grid, shutil.copytree(workdir, tmp_path / "run_tt")


def test_parse_reads_the_run(tiny):
    grid, workdir = tiny
    table = sweep.parse(workdir, "tt", grid)
    assert table["nfet_01v8/id"].shape == (1, 1, 1, 1, 7)
    assert np.all(np.diff(table["nfet_01v8/id"][0, 0, 0, 0]) > 0)
    assert np.all(np.diff(table["pfet_01v8/id"][0, 0, 0, 0]) > 0)
    print(f"nfet id at VGS 1.8 V: {table['nfet_01v8/id'][0, 0, 0, 0, -1]:.4e} A")


def test_truncated_dc_fails(tiny, tmp_path):
    grid, workdir = copy(tiny, tmp_path)
    lines = (workdir / "dc.txt").read_text().splitlines()
    (workdir / "dc.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(sweep.SweepError, match="lines, expected 1 blocks of 8"):
        sweep.parse(workdir, "tt", grid)


def test_garbled_number_fails(tiny, tmp_path):
    grid, workdir = copy(tiny, tmp_path)
    lines = (workdir / "dc.txt").read_text().splitlines()
    fields = lines[3].split()
    fields[6] = "abc"
    lines[3] = " ".join(fields)
    (workdir / "dc.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.SweepError, match="line 4: not a number"):
        sweep.parse(workdir, "tt", grid)


def test_dropped_noise_block_fails(tiny, tmp_path):
    grid, workdir = copy(tiny, tmp_path)
    path = workdir / "noise_p.txt"
    lines = path.read_text().splitlines()
    # a block is its header and the rows at 1 Hz and 10 kHz
    path.write_text("\n".join(lines[:3] + lines[6:]) + "\n")
    with pytest.raises(sweep.SweepError, match="noise_p.txt: 18 lines, expected 7 blocks of 3"):
        sweep.parse(workdir, "tt", grid)


def test_changed_header_fails(tiny, tmp_path):
    grid, workdir = copy(tiny, tmp_path)
    path = workdir / "dc.txt"
    text = path.read_text()
    path.write_text(text.replace("nfet_01v8[gm]", "nfet_01v8[gmbs]", 1))
    with pytest.raises(sweep.SweepError, match="line 1: header .* is not the deck's"):
        sweep.parse(workdir, "tt", grid)


@pytest.mark.parametrize("name", ["dc.txt", "noise_n.txt"])
def test_deleted_file_fails(tiny, tmp_path, name):
    grid, workdir = copy(tiny, tmp_path)
    (workdir / name).unlink()
    with pytest.raises(sweep.SweepError, match="no such ngspice output"):
        sweep.parse(workdir, "tt", grid)


def test_render_refuses_unknown_corner(tiny):
    grid, _ = tiny
    with pytest.raises(sweep.SweepError, match="unknown corner 'nokit'"):
        sweep.render("nokit", grid, "sky130.lib.spice")


def test_run_needs_pdk_root(tiny, tmp_path, monkeypatch):
    grid, _ = tiny
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sweep.SweepError, match="PDK_ROOT is not set"):
        sweep.run("tt", grid, tmp_path / "run_tt")
