"""Deep-N-well study of the N pair: netlists, run logs and the junction."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from haytail import dnw
from haytail.layout import export, pair

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "dnw" / "cells"

# a bounding box of 10 by 20 um
BOX_AREA = 200.0
BOX_PERIMETER = 60.0


def box_gds(path, cell="ht_pair_n", unit=1e-6):
    library = gdstk.Library(unit=unit, precision=1e-9)
    scale = 1e-6 / unit
    library.new_cell(cell).add(gdstk.rectangle((-2 * scale, 1 * scale), (8 * scale, 21 * scale)))
    library.write_gds(str(path))
    return path


def case_copy(tmp_path, edit=None):
    cells = tmp_path / "cells"
    shutil.copytree(CASE, cells)
    if edit:
        name, old, new = edit
        path = cells / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return cells


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines()
            if line.startswith("X") and "nfet_01v8" in line}


# netlists

def test_drawn_area_of_a_box(tmp_path):
    for unit in (1e-6, 1e-9):
        area, perimeter = dnw.drawn_area(box_gds(tmp_path / f"box_{unit:g}.gds", unit=unit))
        print(f"unit {unit:g} m: {area:.3f} um2, {perimeter:.3f} um")
        assert area == pytest.approx(BOX_AREA)
        assert perimeter == pytest.approx(BOX_PERIMETER)


def test_rewrite_of_the_case(tmp_path):
    out = tmp_path / "out"
    written = dnw.write_netlists(CASE, box_gds(tmp_path / "box.gds"), out)
    assert sorted(path.name for path in written) == sorted(path.name for path in CASE.glob("*.spice"))
    for path in written:
        lines = path.read_text().splitlines()
        assert "haytail.dnw" in lines[0] and "study netlist" in lines[0].lower()
        assert "not a signed-off cell" in lines[1]

    # the pair: bodies on TAIL, the dummy wholly on TAIL, VDD before VSS, one junction
    text = (out / "ht_pair_n.spice").read_text()
    assert ".subckt ht_pair_n INP INN DP DN TAIL SW VDD VSS" in text
    found = devices(text)
    assert found["XMA_0"] == ["DP", "INP", "TAIL", "TAIL"]
    assert found["XMB_0"] == ["DN", "INN", "TAIL", "TAIL"]
    assert found["XMC_0"] == ["DP", "SW", "TAIL", "TAIL"]
    assert found["XMD_0"] == ["DN", "SW", "TAIL", "TAIL"]
    assert found["XDUMMY_0"] == ["TAIL"] * 4
    junctions = [line.split() for line in text.splitlines() if line.startswith(dnw.DIODE_NAME)]
    assert len(junctions) == 1
    name, anode, cathode, model, area, perimeter = junctions[0]
    assert (anode, cathode, model) == ("TAIL", "VDD", dnw.JUNCTION)
    assert float(area.split("=")[1]) == pytest.approx(BOX_AREA)
    assert float(perimeter.split("=")[1]) == pytest.approx(BOX_PERIMETER)
    pair_end = text.index(".ends ht_pair_n")
    assert text.index(dnw.DIODE_NAME) < pair_end < text.index(f".subckt  {dnw.JUNCTION}")
    assert text.rstrip().endswith(f".ends {dnw.JUNCTION}")
    print(f"pair: {len(found)} devices moved to TAIL, junction {' '.join(junctions[0][4:])}")

    # the block: VDD on the pair's new port, nothing else touched
    block = (out / "haytail_ota.spice").read_text().splitlines()[2:]
    original = (CASE / "haytail_ota.spice").read_text().splitlines()
    changed = [(old, new) for old, new in zip(original, block) if old != new]
    assert changed == [("Xpn INP INN DPN DNN TAILN VSW VSS ht_pair_n",
                        "Xpn INP INN DPN DNN TAILN VSW VDD VSS ht_pair_n")]
    assert (out / "ht_load.spice").read_text().splitlines()[2:] == \
        (CASE / "ht_load.spice").read_text().splitlines()
    print("block: Xpn takes VDD, ht_load copied unchanged")


def test_rewrite_drops_stale_netlists(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "ht_old.spice").write_text("* stale\n")
    dnw.write_netlists(CASE, box_gds(tmp_path / "box.gds"), out)
    assert not (out / "ht_old.spice").exists()
    print("stale netlist removed")


@pytest.mark.parametrize("edit, says", [
    (("ht_pair_n.spice", "XMB_0 DN INN TAIL VSS", "XMB_0 DN INN TAIL VDD"), "body on VDD"),
    (("ht_pair_n.spice", "XDUMMY_0 VSS VSS VSS VSS", "XDUMMY_0 VSS VSS VSS TAIL"), "body on TAIL"),
    (("ht_pair_n.spice", "sky130_fd_pr__nfet_01v8 W=5 L=1\n* pair half on INN",
      "sky130_fd_pr__pfet_01v8 W=5 L=1\n* pair half on INN"), "is not a sky130"),
    (("ht_pair_n.spice", ".subckt ht_pair_n", ".subckt ht_pair_x"), "0 subcircuits named ht_pair_n"),
    (("ht_pair_n.spice", ".ends ht_pair_n", "* no end"), "has no .ends"),
    (("haytail_ota.spice", "Xpn INP", "Xpx INP"), "0 Xpn lines"),
    (("haytail_ota.spice", "TAILN VSW VSS ht_pair_n", "TAILN VSW ht_pair_n"), "seven ports"),
])
def test_unexpected_input_refused(tmp_path, edit, says):
    cells = case_copy(tmp_path, edit)
    out = tmp_path / "out"
    with pytest.raises(dnw.DnwError, match=says) as error:
        dnw.write_netlists(cells, box_gds(tmp_path / "box.gds"), out)
    assert not list(out.glob("*.spice"))
    print(f"refused: {error.value}")


def test_missing_cell_or_gds_refused(tmp_path):
    cells = case_copy(tmp_path)
    (cells / "ht_pair_n.spice").unlink()
    with pytest.raises(dnw.DnwError, match="ht_pair_n.spice: no such cell") as error:
        dnw.write_netlists(cells, box_gds(tmp_path / "box.gds"), tmp_path / "out")
    print(f"refused: {error.value}")
    with pytest.raises(dnw.DnwError, match="no such GDS") as error:
        dnw.write_netlists(CASE, tmp_path / "absent.gds", tmp_path / "out")
    print(f"refused: {error.value}")
    with pytest.raises(dnw.DnwError, match="no cell ht_pair_n") as error:
        dnw.write_netlists(CASE, box_gds(tmp_path / "other.gds", cell="ht_pair_p"), tmp_path / "out")
    print(f"refused: {error.value}")


def test_command_refuses_a_block_without_xpn(tmp_path):
    cells = case_copy(tmp_path, ("haytail_ota.spice", "Xpn INP", "Xpx INP"))
    result = subprocess.run([sys.executable, "-m", "haytail.dnw", "netlists", "--gds",
                             str(box_gds(tmp_path / "box.gds")), "--cells", str(cells),
                             "--out", str(tmp_path / "out")],
                            capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "Xpn" in result.stderr


# run logs

CMRR_LOG = "vos_sys = -1.2e+01\ngm_n = 9.2\ncmrr_db = 1.0e+02\n"


def cmrr_run(folder, log=CMRR_LOG, post="dlngm = 6.1e-02\n"):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_cmrr_run_read(tmp_path):
    figures = dnw.read_cmrr_run(cmrr_run(tmp_path / "tt_27_vcm_0.9"))
    print(figures)
    assert figures == {"cmrr_db": 100.0, "vos_sys": -12.0, "dlngm": 0.061, "gm_n": 9.2}


@pytest.mark.parametrize("log, post, says", [
    (CMRR_LOG, None, "post.log: no such file"),
    (CMRR_LOG.replace("cmrr_db = 1.0e+02", "cmrr_db = 1.0e+0x2"), "dlngm = 0.06\n", "not a number"),
    (CMRR_LOG.replace("cmrr_db = 1.0e+02", "cmrr_db = nan"), "dlngm = 0.06\n", "cmrr_db is nan"),
    (CMRR_LOG.replace("cmrr_db = 1.0e+02\n", ""), "dlngm = 0.06\n", "cmrr_db is printed 0 times, not once"),
    (CMRR_LOG, "dlngm = 0.06\ndlngm = 0.07\n", "dlngm is printed 2 times, not once"),
    (CMRR_LOG, "", "dlngm is printed 0 times, not once"),
])
def test_garbled_cmrr_run_refused(tmp_path, log, post, says):
    folder = cmrr_run(tmp_path / "tt_27_vcm_0.9", log, post)
    with pytest.raises(dnw.DnwError, match=says) as error:
        dnw.read_cmrr_run(folder)
    assert str(folder) in str(error.value)
    print(f"refused: {error.value}")


def test_cmrr_run_without_its_log_refused(tmp_path):
    folder = tmp_path / "tt_27_vcm_0.9"
    folder.mkdir()
    with pytest.raises(dnw.DnwError, match="run.log: no such file") as error:
        dnw.read_cmrr_run(folder)
    print(f"refused: {error.value}")


def test_tailloop_margins_in_order(tmp_path):
    folder = tmp_path / "tt_27_vcm_0.6"
    folder.mkdir()
    (folder / "run.log").write_text("ugb_n               =  1.27e+06\npm = 6.2e+01\npm_n = 6.2e+01\n"
                                    "pm = 6.7e+01\npm_p = 6.7e+01\n")
    assert dnw.read_tailloop_run(folder) == {"pm_n": 62.0, "pm_p": 67.0}
    (folder / "run.log").write_text("pm = 6.2e+01\n")
    with pytest.raises(dnw.DnwError, match="pm printed 1 times") as error:
        dnw.read_tailloop_run(folder)
    print(f"refused: {error.value}")


def test_missing_run_or_folder_refused(tmp_path):
    cmrr_run(tmp_path / "spec" / "tt_27_vcm_0.6")
    keys = [("tt_27", 0.6, 0), ("tt_27", 0.9, 0)]
    with pytest.raises(dnw.DnwError, match="tt_27_vcm_0.9: no such run") as error:
        dnw.read_runs(tmp_path / "spec", keys, dnw.read_cmrr_run)
    print(f"refused: {error.value}")
    with pytest.raises(dnw.DnwError, match="absent: no such folder") as error:
        dnw.read_runs(tmp_path / "absent", keys, dnw.read_cmrr_run)
    print(f"refused: {error.value}")


def test_samples_and_nominal_told_apart(tmp_path):
    cmrr_run(tmp_path / "tt_27_vcm_0.9", post="dlngm = 1\n")
    cmrr_run(tmp_path / "tt_27_vcm_0.9_sample_1", post="dlngm = 2\n")
    runs = dnw.read_runs(tmp_path, [("tt_27", 0.9, 0), ("tt_27", 0.9, 1)], dnw.read_cmrr_run)
    assert runs[("tt_27", 0.9, 0)]["dlngm"] == 1
    assert runs[("tt_27", 0.9, 1)]["dlngm"] == 2
    print("nominal and sample 1 read apart")


def test_least_and_median_in_both_orders():
    values = {1: 72.0, 2: 61.5, 3: 90.0, 4: 80.0}
    forward = {sample: {"cmrr_db": value} for sample, value in values.items()}
    backward = {sample: {"cmrr_db": value} for sample, value in reversed(values.items())}
    for samples in (forward, backward):
        assert dnw.least_and_median(samples) == (2, 61.5, 76.0)
    print("least sample 2 at 61.5 dB, median 76.0 dB in both orders")


def test_least_margins_over_the_points():
    loops = {(corner, vcm, 0): {"pm_n": 60 + vcm, "pm_p": 70 - vcm}
             for corner in dnw.CORNERS for vcm in dnw.POINTS}
    margins = dnw.least_margins(loops)
    assert margins["tt_27"] == (60.6, 68.8)
    print(f"least margins at tt_27: {margins['tt_27']}")


# the junction

def test_kit_junction_without_its_resistance():
    lines = dnw.kit_junction()
    words = [line.split() for line in lines if line.split()]
    assert [".subckt", dnw.JUNCTION, "a", "c", "mult=1"] in words
    assert words[-1] == [".ends", dnw.JUNCTION]
    assert not [line for line in lines if line.replace(" ", "").startswith("+rs=")]
    assert [line for line in lines if line.replace(" ", "").startswith("+cj={sw_pw_dnw_cj*1e-12}")]
    print(f"{dnw.JUNCTION}: {len(lines)} lines from the kit, rs left out")


def test_kit_junction_without_rs_refused(tmp_path):
    path = tmp_path / "models_diodes.spice"
    text = "\n".join(dnw.kit_junction()).replace(dnw.JUNCTION, dnw.DIODE)
    path.write_text(text)
    with pytest.raises(dnw.DnwError, match="0 rs lines") as error:
        dnw.kit_junction(path)
    print(f"refused: {error.value}")
    with pytest.raises(dnw.DnwError, match="no such model file"):
        dnw.kit_junction(tmp_path / "absent.spice")


def test_hand_capacitance_by_hand():
    # 0.3824 fF/um2 over 100 um2 and 0.3743 fF/um over 40 um, at zero bias
    # pytest.approx would take anything within its default 1e-12 absolute, so compare in fF
    assert dnw.hand_capacitance(100.0, 40.0, 0.0) * 1e15 == pytest.approx(38.24 + 14.972)
    assert dnw.hand_capacitance(100.0, 40.0, 1.4) < dnw.hand_capacitance(100.0, 40.0, 0.0)


def test_junction_against_the_card(record, tmp_path):
    design, used = pair.build(pair.spec_from_record("ht_pair_n", record))
    area, perimeter = dnw.drawn_area(export.write(design, used, tmp_path / "ht_pair_n.gds"))
    print(f"drawn ht_pair_n: {area:.1f} um2, {perimeter:.1f} um")
    measured, copy, hand = dnw.junction_check(area, perimeter, tmp_path / "junction")
    print(f"pw2dn at {dnw.HAND_ANODE} V to {dnw.HAND_CATHODE} V: {measured * 1e15:.2f} fF by AC "
          f"(study's copy {copy * 1e15:.2f} fF), {hand * 1e15:.2f} fF by hand")
    assert abs(measured / hand - 1) <= dnw.HAND_TOLERANCE
    assert abs(copy / measured - 1) <= 1e-4

    # a junction of twice the area must not pass as this one
    doubled = dnw.hand_capacitance(2 * area, 2 * perimeter, dnw.HAND_CATHODE - dnw.HAND_ANODE)
    assert abs(measured / doubled - 1) > dnw.HAND_TOLERANCE


def test_junction_check_catches_a_factor_of_two(monkeypatch, tmp_path):
    doubled = dict(dnw.CARD, cj=2 * dnw.CARD["cj"], cjsw=2 * dnw.CARD["cjsw"])
    monkeypatch.setattr(dnw, "CARD", doubled)
    with pytest.raises(dnw.DnwError, match="apart") as error:
        dnw.junction_check(BOX_AREA, BOX_PERIMETER, tmp_path / "junction")
    print(f"refused: {error.value}")


def test_correlation_by_hand():
    assert dnw.correlation([1.0, 2.0, 3.0], [2.0, 4.0, 6.0]) == pytest.approx(1.0)
    assert dnw.correlation([1.0, 2.0, 3.0], [3.0, 2.0, 1.0]) == pytest.approx(-1.0)
    assert dnw.correlation([1.0, 2.0, 3.0, 4.0], [1.0, -1.0, -1.0, 1.0]) == pytest.approx(0.0)


def test_loop_limit_from_the_specification():
    assert dnw.loop_limit() == 45


# the prediction's view

def prediction_record(path, drop=None):
    """A prediction of both designs with a flat CMRR, written as the study command writes it."""
    point = {"cmrr_db": 110.0, "dlngm": 0.002, "offset_term": 1e-7, "fold_term": 1e-6,
             "tail_term": 3e-7, "sides": {"n": {"tail_pole": 3.8e6}}}
    prediction = {design: {"corners": {corner: {f"{vcm:g}": dict(point) for vcm in dnw.POINTS}
                                       for corner in dnw.CORNERS},
                           "mismatch": {"least_cmrr_db": 90.0}}
                  for design in ("drawn", "study")}
    if drop:
        design, corner, vcm = drop
        del prediction[design]["corners"][corner][vcm]
    path.write_text(json.dumps(prediction))
    return path


def test_prediction_read(tmp_path):
    prediction = dnw.read_prediction(prediction_record(tmp_path / "prediction.json"))
    assert prediction["study"]["corners"]["fs_m40"]["0.6"]["cmrr_db"] == 110.0


def test_prediction_missing_garbled_or_short_refused(tmp_path):
    with pytest.raises(dnw.DnwError, match="no such file"):
        dnw.read_prediction(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"drawn\": ")
    with pytest.raises(dnw.DnwError, match="cannot be read"):
        dnw.read_prediction(garbled)
    short = prediction_record(tmp_path / "short.json", drop=("study", "ss_85", "1.2"))
    with pytest.raises(dnw.DnwError, match="study design at ss_85 vcm=1.2"):
        dnw.read_prediction(short)
    print("missing, garbled and short predictions refused")


def test_gain_per_offset_by_hand():
    # 100 dB is a gain of 1e-5: over 1 mV that is 0.01 per V, over 2 mV 0.005, over 4 mV 0.0025
    samples = {1: {"cmrr_db": 100.0, "vos_sys": 1000.0}, 2: {"cmrr_db": 100.0, "vos_sys": -2000.0},
               3: {"cmrr_db": 100.0, "vos_sys": 4000.0}}
    assert dnw.gain_per_offset(samples) == pytest.approx(0.005)
    with pytest.raises(dnw.DnwError, match="no sample"):
        dnw.gain_per_offset({1: {"cmrr_db": 100.0, "vos_sys": 0.0}})
