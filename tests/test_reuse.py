"""Runs made earlier with the same inputs, standing in for new ones in the prediction test."""

import re
import shutil
from pathlib import Path

import pytest

from haytail import runs
from haytail.design import check
from haytail.design.check import CheckError

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "runs" / "pair_cm_tt_27"
CONFIG = runs.read_config(ROOT / "signoff" / "haytail_ota.toml")
CORNERS = runs.corners(CONFIG)
# the configuration's [spice] options, which signoff writes into every run's header
OPTIONS = CONFIG["spice"]["options"]


def wanted(deck, netlists, corner, params, mismatch=False, options=OPTIONS):
    return runs.wanted_key(deck, netlists, corner, params, mismatch, options=options)


def texts():
    """The deck and the netlists that the fixture's run read."""
    deck = (FIXTURE / "deck.sp").read_text()
    netlists = [(FIXTURE / f"{cell}.spice").read_text() for cell in ("ht_pair_n", "ht_pair_p")]
    return deck, netlists


def run_copy(tmp_path, edit_run=None, edit_cells=None):
    """The fixture's run folder in tmp_path, its run.sp or cells.spice edited."""
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    shutil.copy(FIXTURE / "run_log.txt", folder / "run.log")
    for name, edit in (("run.sp", edit_run), ("cells.spice", edit_cells)):
        text = (FIXTURE / name).read_text()
        (folder / name).write_text(edit(text) if edit else text)
    return folder


def test_key_of_the_run_equals_the_key_of_its_inputs(tmp_path):
    deck, netlists = texts()
    key = wanted(deck, netlists, CORNERS["tt_27"], {})
    found = runs.run_key(run_copy(tmp_path))
    print(f"key {key[:16]}")
    assert found == key


# one device line, one deck line, the corner and a parameter each change the key

def widen(text):
    """The first finger of 5/1 um made 5/1.5 um, in either case as signoff writes it."""
    widened = re.sub(r"w=5 l=1\b", "w=5 l=1.5", text, count=1, flags=re.IGNORECASE)
    assert widened != text
    return widened


@pytest.mark.parametrize("change", ["netlist", "deck", "corner", "temperature", "parameter",
                                    "mismatch", "options"])
def test_key_changes_with_an_input(change):
    deck, netlists = texts()
    corner, params, mismatch, options = CORNERS["tt_27"], {}, False, OPTIONS
    before = wanted(deck, netlists, corner, params)
    if change == "netlist":
        netlists = [widen(netlists[0]), netlists[1]]
        assert netlists[0] != texts()[1][0]
    if change == "deck":
        deck = deck.replace(".param itail=0.8u", ".param itail=0.81u")
    if change == "corner":
        corner = CORNERS["ss_27"]
    if change == "temperature":
        corner = CORNERS["tt_85"]
    if change == "parameter":
        params = {"vcm": 0.9}
    if change == "mismatch":
        mismatch = True
    if change == "options":
        options = ""
    after = wanted(deck, netlists, corner, params, mismatch, options)
    print(f"{change}: {before[:12]} -> {after[:12]}")
    assert after != before


@pytest.mark.parametrize("change", ["comment", "spacing", "case", "title"])
def test_key_stays_without_a_change_that_ngspice_reads(change):
    deck, netlists = texts()
    before = wanted(deck, netlists, CORNERS["tt_27"], {})
    if change == "comment":
        deck = deck.replace("\nVdd vdd", "\n* a new comment\nVdd vdd", 1)
        netlists = ["* another\n" + netlists[0], netlists[1]]
    if change == "spacing":
        deck = deck.replace("Vdd vdd 0 {vdd}", "Vdd   vdd  0 {vdd}  ")
    if change == "case":
        netlists = [netlists[0].replace("W=5", "w=5"), netlists[1]]
    if change == "title":
        deck = "* another title\n" + deck.split("\n", 1)[1]
    assert wanted(deck, netlists, CORNERS["tt_27"], {}) == before
    print(f"{change}: key unchanged")


def test_cell_that_the_deck_does_not_reach_leaves_the_key():
    deck, netlists = texts()
    before = wanted(deck, netlists, CORNERS["tt_27"], {})
    extra = ".subckt unused a b\nR1 a b 1k\n.ends\n"
    assert wanted(deck, netlists + [extra], CORNERS["tt_27"], {}) == before


@pytest.mark.parametrize("edit_run, edit_cells, changed", [
    (lambda text: text.replace("* run at tt, 1.8 V, 27 C", "* run at tt, 1.8 V, 85 C"), None,
     "temperature"),
    (lambda text: text.replace("res_typical__cap_typical.spice", "res_high__cap_high.spice"),
     None, "rescap"),
    (lambda text: text.replace(".option seed=1", ".option seed=2"), None, "seed"),
    (lambda text: text.replace(".option seed=1 klu", ".option seed=1"), None, "options"),
    (lambda text: text.replace(".param itail=0.8u", ".param itail=0.81u"), None, "deck"),
    (None, widen, "netlist"),
])
def test_key_of_a_folder_follows_its_files(tmp_path, edit_run, edit_cells, changed):
    deck, netlists = texts()
    key = wanted(deck, netlists, CORNERS["tt_27"], {})
    folder = run_copy(tmp_path, edit_run, edit_cells)
    assert runs.run_key(folder) != key
    print(f"{changed}: the folder no longer has the wanted inputs")


@pytest.mark.parametrize("edit_run, says", [
    (lambda text: text.split("\n", 1)[1], "signoff's header"),
    (lambda text: text.replace(".include cells.spice", "* no netlists"), "cells.spice"),
    (lambda text: text.replace(".endc", "* no end"), "control section"),
    (lambda text: text.replace(".option seed=1 klu", "* no seed"), "seed"),
    (lambda text: text.replace(".option seed=1", ".option seed=x"), "seed = 'x'"),
])
def test_garbled_run_folder_fails(tmp_path, edit_run, says):
    folder = run_copy(tmp_path, edit_run)
    with pytest.raises(runs.RunError, match=says) as error:
        runs.run_key(folder)
    print(f"refused: {error.value}")


def test_folder_without_netlists_fails(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(runs.RunError, match="cells.spice: no such file"):
        runs.run_key(folder)


# the prediction test reads a run with the same inputs instead of simulating

def project(tmp_path, netlist_edit=None):
    """A project in tmp_path with the fixture's bench and cells, and its run as the
    specification check left it."""
    for name in ("haytail_ota.toml", "haytail_ota.limits.toml"):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    (tmp_path / "benches").mkdir()
    shutil.copy(FIXTURE / "deck.sp", tmp_path / "benches" / "pair_cm.sp")
    (tmp_path / "cells").mkdir()
    for cell in CONFIG["library"]["cells"]:
        source = FIXTURE / f"{cell}.spice"
        text = source.read_text() if source.is_file() else f".subckt {cell} a\n.ends\n"
        if netlist_edit and cell == "ht_pair_n":
            text = netlist_edit(text)
        (tmp_path / "cells" / f"{cell}.spice").write_text(text)
    spec = tmp_path / "build/signoff/haytail_ota/spec/pair_cm/tt_27"
    spec.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(FIXTURE / name, spec / name)
    shutil.copy(FIXTURE / "run_log.txt", spec / "run.log")
    return spec


def no_signoff(monkeypatch):
    calls = []

    def run(command, timeout):
        calls.append(command)
        raise FileNotFoundError("signoff")
    monkeypatch.setattr(check, "run_command", run)
    return calls


def test_same_inputs_are_read_not_simulated(monkeypatch, tmp_path):
    project(tmp_path)
    monkeypatch.chdir(tmp_path)
    calls = no_signoff(monkeypatch)
    figures = check.simulate("pair_cm", "tt_27")
    print(f"read {figures}")
    assert calls == []
    expected = runs.read_log(FIXTURE / "run_log.txt")
    assert figures["cmrr_n_db"] == expected["cmrr_n_db"][0]


def test_changed_netlist_is_simulated_again(monkeypatch, tmp_path):
    project(tmp_path, netlist_edit=widen)
    monkeypatch.chdir(tmp_path)
    calls = no_signoff(monkeypatch)
    with pytest.raises(CheckError, match="not on PATH"):
        check.simulate("pair_cm", "tt_27")
    print(f"simulated again: {calls[0]}")
    assert calls and calls[0][3] == "pair_cm"


def test_missing_run_is_simulated(monkeypatch, tmp_path):
    spec = project(tmp_path)
    shutil.rmtree(spec)
    monkeypatch.chdir(tmp_path)
    calls = no_signoff(monkeypatch)
    with pytest.raises(CheckError, match="not on PATH"):
        check.simulate("pair_cm", "tt_27")
    assert len(calls) == 1


def test_other_corner_is_simulated(monkeypatch, tmp_path):
    project(tmp_path)
    monkeypatch.chdir(tmp_path)
    calls = no_signoff(monkeypatch)
    with pytest.raises(CheckError):
        check.simulate("pair_cm", "ss_27")
    assert len(calls) == 1


@pytest.mark.parametrize("log, says", [
    ("Error: no such vector cmrr_n_db\n", "ngspice reported"),
    ("cmrr_n_db = nan\n", "cmrr_n_db is nan"),
    ("cmrr_n_db = 1.2.3\n", "is not a number"),
])
def test_garbled_run_with_the_same_inputs_fails(monkeypatch, tmp_path, log, says):
    spec = project(tmp_path)
    (spec / "run.log").write_text(log)
    monkeypatch.chdir(tmp_path)
    calls = no_signoff(monkeypatch)
    with pytest.raises(CheckError, match=says) as error:
        check.simulate("pair_cm", "tt_27")
    print(f"refused: {error.value}")
    assert calls == []


def test_run_without_its_log_is_simulated(monkeypatch, tmp_path):
    spec = project(tmp_path)
    (spec / "run.log").unlink()
    monkeypatch.chdir(tmp_path)
    calls = no_signoff(monkeypatch)
    with pytest.raises(CheckError, match="not on PATH"):
        check.simulate("pair_cm", "tt_27")
    assert len(calls) == 1


def test_garbled_folder_is_passed_over(monkeypatch, tmp_path, capsys):
    spec = project(tmp_path)
    (spec / "run.sp").write_text("not a deck\n")
    monkeypatch.chdir(tmp_path)
    calls = no_signoff(monkeypatch)
    with pytest.raises(CheckError, match="not on PATH"):
        check.simulate("pair_cm", "tt_27")
    assert "passed over" in capsys.readouterr().out
    assert len(calls) == 1


def test_bench_with_a_post_script_needs_its_post_log(monkeypatch, tmp_path):
    project(tmp_path)
    monkeypatch.chdir(tmp_path)
    no_signoff(monkeypatch)
    real = check.inputs

    def with_post(bench, corner):
        config, deck, netlists, spec, _ = real(bench, corner)
        return config, deck, netlists, spec, True
    monkeypatch.setattr(check, "inputs", with_post)
    with pytest.raises(CheckError, match="has no post.log"):
        check.simulate("pair_cm", "tt_27")


def test_run_is_kept_and_read_in_a_copy_of_the_build(monkeypatch, tmp_path):
    # signoff copies the build into a fault's copy without the contents of its run folders,
    # so a run reaches a fault's command only through the store
    spec = project(tmp_path)
    shutil.rmtree(spec)
    monkeypatch.chdir(tmp_path)
    logged = runs.read_log(FIXTURE / "run_log.txt")
    line = "pair_cm tt_27: " + ", ".join(f"{name}={values[0]}" for name, values in logged.items())

    def run(command, timeout):
        out = Path(command[command.index("--out") + 1])
        folder = out / "spec" / "pair_cm" / "tt_27"
        folder.mkdir(parents=True)
        (out / ".signoff").touch()
        for name in ("run.sp", "cells.spice"):
            shutil.copy(FIXTURE / name, folder / name)
        shutil.copy(FIXTURE / "run_log.txt", folder / "run.log")
        return check.subprocess.CompletedProcess(command, 0, line + "\n", "")
    monkeypatch.setattr(check, "run_command", run)
    made = check.simulate("pair_cm", "tt_27")
    kept = list((tmp_path / "build" / "runs").iterdir())
    print(f"kept {[path.name[:12] for path in kept]}")
    assert len(kept) == 1

    for folder in (tmp_path / "build" / "signoff" / "check").iterdir():
        shutil.rmtree(folder)
    calls = no_signoff(monkeypatch)
    assert check.simulate("pair_cm", "tt_27") == made
    assert calls == []


def test_kept_run_whose_netlist_changed_is_simulated_again(monkeypatch, tmp_path):
    spec = project(tmp_path)
    kept = tmp_path / "build" / "runs" / runs.run_key(spec)
    shutil.copytree(spec, kept)
    shutil.rmtree(spec)
    for name in ("run.sp", "cells.spice"):
        (kept / name).write_text(widen((kept / name).read_text()) if name == "cells.spice"
                                 else (kept / name).read_text())
    monkeypatch.chdir(tmp_path)
    calls = no_signoff(monkeypatch)
    with pytest.raises(CheckError, match="not on PATH"):
        check.simulate("pair_cm", "tt_27")
    print("a kept run whose files no longer give its key is not read")
    assert len(calls) == 1
