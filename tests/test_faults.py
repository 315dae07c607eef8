"""Deliberate fault patches against the layout checks."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run(command, copy, check=True):
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    result = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    if check and result.returncode:
        pytest.fail(f"{' '.join(command)} exited {result.returncode}")
    return result


def build_and_check(copy, out):
    run([sys.executable, "-m", "haytail.layout", "--record", str(copy / "sizing" / "hand.toml"),
         "--out", str(out)], copy)
    return run([sys.executable, "-m", "haytail.layout.guardring",
                str(out / "ht_pair_n.gds"), str(out / "ht_pair_p.gds")], copy, check=False)


def test_ring_removed_patch(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the fault cannot be applied")
    copy = tmp_path / "copy"
    for folder in ("src", "sizing"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))

    # check the unpatched build
    clean = build_and_check(copy, tmp_path / "clean")
    assert clean.returncode == 0
    assert "not enclosed" not in clean.stdout

    # apply the fault
    with open(ROOT / "tests" / "faults" / "ring_removed.patch") as patch:
        applied = subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, capture_output=True, text=True)
    print(applied.stdout, applied.stderr)
    assert applied.returncode == 0

    # check the patched build
    faulty = build_and_check(copy, tmp_path / "faulty")
    assert faulty.returncode == 1
    assert "not enclosed by a closed" in faulty.stdout
