"""gm/ID figures from the small table."""

from pathlib import Path

import numpy as np
import pytest

from haytail.gmid import report

TABLE = Path(__file__).resolve().parent / "cases" / "gmid_small" / "tt.npz"


@pytest.mark.parametrize("device", report.DEVICES)
@pytest.mark.parametrize("vds", [0.2, 0.9])
def test_peak_matches_the_arrays(device, vds):
    print(f"reading {device} at VDS {vds} V from {TABLE.name}")
    rows = report.read_figures(TABLE, device, temp=27.0, vsb=0.0, vds=vds)
    assert [row["length"] for row in rows] == [0.5, 1.0, 2.0]

    # compute the 1 um peak by hand
    with np.load(TABLE) as table:
        point = (list(table["temps"]).index(27.0), list(table["lengths"]).index(1.0),
                 list(table["vsb"]).index(0.0), list(table["vds"]).index(vds))
        expected = np.max(table[f"{device}/gm"][point] / table[f"{device}/id"][point])
    assert rows[1]["peak"] == pytest.approx(expected, rel=1e-12)

    # check each read lies past the peak
    for row in rows:
        for target, read in row["reads"].items():
            assert read is not None and read["vgs"] >= row["vgs_peak"]
            assert read["gm_id"] < row["peak"]


def test_missing_table_raises(tmp_path):
    print("reading a table that does not exist")
    with pytest.raises(FileNotFoundError, match="no such table"):
        report.read_figures(tmp_path / "tt.npz", "nfet_01v8")


def test_unswept_vds_raises():
    print("reading VDS 0.5 V, which the small table does not hold")
    with pytest.raises(ValueError, match="VDS 0.5 was not swept"):
        report.read_figures(TABLE, "nfet_01v8", vds=0.5)
