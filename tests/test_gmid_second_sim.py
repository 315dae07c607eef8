"""Table values against a second ngspice run."""

import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

from haytail import gmid

SMALL = Path(__file__).resolve().parent / "cases" / "gmid_small" / "tt.npz"
SUPPLY = 1.8
LENGTH = 1.0
VDS = 0.9
GM_ID = 20.0

# The pfets' sources and bodies sit on the 1.8 V supply, so their gates and drains are placed at
# 1.8 V minus the table's VSG and VSD. X3 is a pfet at the nfet's bias, for the swapped check.
DECK = """\
* nfet_01v8 and pfet_01v8 at gm/ID {gm_id} S/A, one finger each
.lib {library} tt
.option warn=1
.temp 27
Vdd vdd 0 {supply}
Vgn gn 0 {gate_n}
Vdn dn 0 {drain}
X1 dn gn 0 0 sky130_fd_pr__nfet_01v8 W={width} L={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
Vgp gp 0 {gate_p}
Vdp dp 0 {drain_p}
X2 dp gp vdd vdd sky130_fd_pr__pfet_01v8 W={width} L={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
Vgs gs 0 {gate_swapped}
X3 dp gs vdd vdd sky130_fd_pr__pfet_01v8 W={width} L={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
op
print @m.x1.msky130_fd_pr__nfet_01v8[id] @m.x1.msky130_fd_pr__nfet_01v8[gm]
print @m.x2.msky130_fd_pr__pfet_01v8[id] @m.x2.msky130_fd_pr__pfet_01v8[gm]
print @m.x3.msky130_fd_pr__pfet_01v8[id] @m.x3.msky130_fd_pr__pfet_01v8[gm]
.endc
.end
"""

RESULT = re.compile(r"^@m\.(x\d)\.msky130_fd_pr__\w+\[(id|gm)\]\s*=\s*(\S+)", re.MULTILINE)


def agree(table_point, simulated, tolerance=0.02):
    """Whether the table's ID and gm lie within `tolerance` of the simulated ones."""
    return all(abs(getattr(table_point, name) - simulated[name]) <= tolerance * abs(simulated[name])
               for name in ("id", "gm"))


def simulate(folder, nfet, pfet):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's models cannot be found"
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no combined model library at {library}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # write the deck with the source and drain areas of the sweep's single finger
    width = nfet.width
    deck = folder / "second.sp"
    deck.write_text(DECK.format(
        gm_id=GM_ID, library=library, supply=SUPPLY, width=width, length=LENGTH,
        area=round(0.29 * width, 4), perimeter=round(2 * (width + 0.29), 4),
        gate_n=nfet.vgs, drain=VDS, gate_p=SUPPLY - pfet.vgs, drain_p=SUPPLY - VDS,
        gate_swapped=SUPPLY - nfet.vgs))

    # run it
    print(f"running {deck.name} in {folder}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "second.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {folder / 'second.log'}"

    # collect magnitudes by instance
    figures = {}
    for instance, name, value in RESULT.findall(result.stdout):
        figures.setdefault(instance, {})[name] = abs(float(value))
    assert set(figures) == {"x1", "x2", "x3"}, f"missing results in {folder / 'second.log'}"
    return figures


def test_table_matches_second_simulation(tmp_path):
    table = gmid.load_file(SMALL)
    nfet = table.lookup("nfet_01v8", 27.0, LENGTH, VDS, 0.0, gm_id=GM_ID)
    pfet = table.lookup("pfet_01v8", 27.0, LENGTH, VDS, 0.0, gm_id=GM_ID)
    figures = simulate(tmp_path, nfet, pfet)

    # report both devices
    for label, point, simulated in (("nfet", nfet, figures["x1"]), ("pfet", pfet, figures["x2"])):
        print(f"{label} at |VGS| {point.vgs:.4f} V: ID table {point.id:.5e} A, "
              f"simulated {simulated['id']:.5e} A; gm table {point.gm:.5e} S, "
              f"simulated {simulated['gm']:.5e} S")

    # compare at the looked-up biases
    assert agree(nfet, figures["x1"])
    assert agree(pfet, figures["x2"])

    # compare the pfet at the nfet's bias
    assert agree(table.lookup("pfet_01v8", 27.0, LENGTH, VDS, 0.0, vgs=nfet.vgs), figures["x3"])

    # refuse a halved current and swapped devices
    assert not agree(replace(nfet, id=nfet.id / 2), figures["x1"])
    assert not agree(nfet, figures["x3"])
