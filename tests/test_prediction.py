"""Predictions of both tails held against ngspice at the typical corner."""

import json

import pytest

from haytail.design import check
from haytail.netlist import ROOT


def test_tail_predictions_hold_at_tt_27(monkeypatch):
    design_path = ROOT / "build" / "design.json"
    if not design_path.is_file():
        pytest.fail(f"{design_path} is missing; `make size` writes it")
    design = json.loads(design_path.read_text())
    monkeypatch.chdir(ROOT)

    results = check.run(design, "tt_27")
    for result in results:
        listed = " (listed miss)" if result.figure in check.KNOWN_MISSES and not result.passed else ""
        print(f"{result.figure}: predicted {result.predicted:.4g}, measured {result.measured:.4g}, "
              f"error {result.error:+.3g} {result.unit}{listed}")
    missed = [r.figure for r in results if not r.passed and r.figure not in check.KNOWN_MISSES]
    assert not missed, f"predictions miss ngspice: {missed}"
