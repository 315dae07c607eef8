"""Cell netlists from the templates."""

import re

import pytest

from haytail import netlist
from haytail.netlist import ROOT

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) W=(\S+) L=(\S+)$")


def _devices(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("X"):
            match = DEVICE.match(line)
            assert match, f"unparsed device line: {line}"
            rows.append(match.groups())
    return rows


@pytest.mark.parametrize("cell", ["ht_pair_n", "ht_pair_p"])
def test_committed_netlist_is_rendered(cell, record):
    text = netlist.render_pair(cell, record, ROOT / "cells" / "templates")
    assert (ROOT / "cells" / f"{cell}.spice").read_text() == text


@pytest.mark.parametrize("cell", ["ht_pair_n", "ht_pair_p"])
def test_each_device_has_its_width(cell, record):
    entry = record[cell]
    rows = _devices(netlist.render_pair(cell, record, ROOT / "cells" / "templates"))
    width = {}
    for name, drain, gate, source, body, model, w, length in rows:
        if name.startswith("DUMMY"):
            assert {drain, gate, source} == {body}
            continue
        assert source == "TAIL" and model == entry["device"] and float(length) == entry["l"]
        key = (drain, gate)
        width[key] = width.get(key, 0) + float(w)
    total = entry["fingers"] * entry["finger_w"]
    assert width == {("DP", "INP"): total, ("DN", "INN"): total,
                     ("DP", "SW"): total, ("DN", "SW"): total}


def test_unknown_device_fails(record):
    bad = dict(record)
    bad["ht_pair_n"] = dict(record["ht_pair_n"], device="nokit_nfet")
    with pytest.raises(ValueError, match="nokit_nfet"):
        netlist.render_pair("ht_pair_n", bad, ROOT / "cells" / "templates")


def test_missing_record_entry_fails(record):
    with pytest.raises(KeyError):
        netlist.render_pair("ht_pair_x", record, ROOT / "cells" / "templates")
