"""Table values against a second ngspice run."""

import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from haytail import gmid

SMALL = Path(__file__).resolve().parent / "cases" / "gmid_small" / "tt.npz"
SUPPLY = 1.8
LENGTH = 1.0
VDS = 0.9
GM_ID = 20.0

# Capacitances under 1e-17 F in magnitude, such as Cgd in saturation, are compared to within an
# absolute 1e-17 F instead of 2 %, because a few aF does not matter beside the fF around them.
TINY = 1e-17
CAPACITANCES = ("cgg", "cgs", "cgd", "cdb", "csb")

# The pfets' sources and bodies sit on the 1.8 V supply, so their gates and drains are placed at
# 1.8 V minus the table's VSG and VSD. X3 is a pfet at the nfet's bias, for the swapped check.
# Each drain current passes its own 0 V source, which a unit CCVS turns into the noise output.
DECK = """\
* nfet_01v8 and pfet_01v8 at gm/ID {gm_id} S/A, one finger each
.lib {library} tt
.option warn=1
.temp 27
Vdd vdd 0 {supply}
Vgn gn 0 dc {gate_n} ac 1
Vdn sn 0 {drain}
Vsn sn dn 0
X1 dn gn 0 0 sky130_fd_pr__nfet_01v8 W={width} L={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
Hn outn 0 Vsn 1
Vgp gp 0 dc {gate_p} ac 1
Vdp sp 0 {drain_p}
Vsp dp sp 0
X2 dp gp vdd vdd sky130_fd_pr__pfet_01v8 W={width} L={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
Hp outp 0 Vsp 1
Vgs gs 0 dc {gate_swapped} ac 1
Vss ds sp 0
X3 ds gs vdd vdd sky130_fd_pr__pfet_01v8 W={width} L={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
Hs outs 0 Vss 1
.control
set num_threads=1
op
{figures}
{noise}
.endc
.end
"""

INSTANCES = {"x1": ("nfet_01v8", "outn", "vgn"), "x2": ("pfet_01v8", "outp", "vgp"),
             "x3": ("pfet_01v8", "outs", "vgs")}

# table quantities from the BSIM4 operating point, formed as the sweep forms them; Cgg is
# measured apart, from the gate current of an AC drive, so that it sees every overlap
FORMS = {"id": "abs({m}[id])", "gm": "{m}[gm]", "gds": "{m}[gds]", "gmb": "{m}[gmbs]",
         "cgs": "-{m}[cgs] + {m}[cgso]", "cgd": "-{m}[cgd] + {m}[cgdo]",
         "cdb": "{m}[capbd] - {m}[cdb]", "csb": "{m}[capbs] - {m}[csb]", "vth": "abs({m}[vth])"}
AC_FREQUENCY = 1000.0

RESULT = re.compile(r"^(x\d)_(\w+)\s*=\s*(\S+)", re.MULTILINE)


def control_lines(instances):
    """Operating-point figures of every instance, then one noise analysis each."""
    figures, noise = [], []
    for instance, (device, output, source) in instances.items():
        model = f"@m.{instance}.msky130_fd_pr__{device}"
        for name, form in FORMS.items():
            figures += [f"let {instance}_{name} = {form.format(m=model)}",
                        f"print {instance}_{name}"]

    # every gate is driven at once; each device has its own gate source and AC-grounded terminals
    figures += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    for instance, (device, output, source) in instances.items():
        figures += [f"let {instance}_cgg = abs(imag(i({source})))/(2*pi*{AC_FREQUENCY:g})",
                    f"print {instance}_cgg"]
    figures += ["destroy all"]

    # drain-current noise of each device in turn
    for instance, (device, output, source) in instances.items():
        noise += [f"noise v({output}) {source} lin 2 1 10001",
                  "setplot previous",
                  f"let {instance}_noise_1hz = onoise_spectrum[0]",
                  f"let {instance}_noise_10khz = onoise_spectrum[1]",
                  f"print {instance}_noise_1hz",
                  f"print {instance}_noise_10khz",
                  "destroy all"]
    return "\n".join(figures), "\n".join(noise)


def tolerances(name, simulated, tolerance=0.02):
    """Relative and absolute tolerance of one quantity, for pytest.approx."""
    # Give abs=0 explicitly, because pytest.approx otherwise also allows 1e-12, which would
    # pass every fF capacitance and pA current.
    if name in CAPACITANCES and abs(simulated) < TINY:
        return {"rel": 0, "abs": TINY}
    return {"rel": tolerance, "abs": 0}


def agree(table_point, simulated, tolerance=0.02):
    """Whether every table quantity lies within `tolerance` of the simulated one."""
    return all(getattr(table_point, name)
               == pytest.approx(simulated[name], **tolerances(name, simulated[name], tolerance))
               for name in gmid.QUANTITIES)


def simulate(folder, nfet, pfet):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's models cannot be found"
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no combined model library at {library}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # write the deck with the source and drain areas of the sweep's single finger
    width = nfet.width
    figures, noise = control_lines(INSTANCES)
    deck = folder / "second.sp"
    deck.write_text(DECK.format(
        gm_id=GM_ID, library=library, supply=SUPPLY, width=width, length=LENGTH,
        area=round(0.29 * width, 4), perimeter=round(2 * (width + 0.29), 4),
        gate_n=nfet.vgs, drain=VDS, gate_p=SUPPLY - pfet.vgs, drain_p=SUPPLY - VDS,
        gate_swapped=SUPPLY - nfet.vgs, figures=figures, noise=noise))

    # run it
    print(f"running {deck.name} in {folder}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "second.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {folder / 'second.log'}"

    # collect figures by instance
    figures = {}
    for instance, name, value in RESULT.findall(result.stdout):
        figures.setdefault(instance, {})[name] = float(value)
    for instance in INSTANCES:
        missing = set(gmid.QUANTITIES) - set(figures.get(instance, {}))
        assert not missing, (f"{instance}: no {', '.join(sorted(missing))} "
                             f"in {folder / 'second.log'}")
    return figures


def report(label, point, simulated):
    print(f"{label} at |VGS| {point.vgs:.4f} V")
    for name in gmid.QUANTITIES:
        table, second = getattr(point, name), simulated[name]
        print(f"  {name:<12} table {table:12.5e}  simulated {second:12.5e}  "
              f"{100 * (table - second) / second:+7.3f} %")


def test_table_matches_second_simulation(tmp_path):
    table = gmid.load_file(SMALL)
    nfet = table.lookup("nfet_01v8", 27.0, LENGTH, VDS, 0.0, gm_id=GM_ID)
    pfet = table.lookup("pfet_01v8", 27.0, LENGTH, VDS, 0.0, gm_id=GM_ID)
    figures = simulate(tmp_path, nfet, pfet)

    # report both devices
    report("nfet", nfet, figures["x1"])
    report("pfet", pfet, figures["x2"])

    # compare at the looked-up biases, naming the quantity that fails
    for label, point, simulated in (("nfet", nfet, figures["x1"]), ("pfet", pfet, figures["x2"])):
        for name in gmid.QUANTITIES:
            assert getattr(point, name) == pytest.approx(
                simulated[name], **tolerances(name, simulated[name])), f"{label} {name}"
    assert agree(nfet, figures["x1"])
    assert agree(pfet, figures["x2"])

    # compare the pfet at the nfet's bias
    assert agree(table.lookup("pfet_01v8", 27.0, LENGTH, VDS, 0.0, vgs=nfet.vgs), figures["x3"])

    # refuse a halved current, swapped devices and doubled noise
    assert not agree(replace(nfet, id=nfet.id / 2), figures["x1"])
    assert not agree(nfet, figures["x3"])
    assert not agree(replace(nfet, noise_10khz=2 * nfet.noise_10khz), figures["x1"])
