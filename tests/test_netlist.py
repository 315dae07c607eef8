"""Cell netlists from the templates."""

import json
import re

import pytest

from haytail import netlist
from haytail.design import tail
from haytail.netlist import ROOT

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) W=(\S+) L=(\S+)$")
MIM = re.compile(r"^XCG(\d+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)$")
DESIGN = ROOT / "build" / "design.json"
TEMPLATES = ROOT / "cells" / "templates"

# tail cell devices whose source is an internal node rather than a rail
CASCODES = ("MFC", "MIBC")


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


# tail and fold cells

@pytest.fixture(scope="module")
def design():
    if not DESIGN.is_file():
        pytest.fail(f"no sizing record at {DESIGN}; `make size` writes it")
    return json.loads(DESIGN.read_text())


def _tail_lines(text):
    """Device rows and MIM rows of a tail cell; every X line must be one or the other."""
    devices, mims = [], []
    for line in text.splitlines():
        if line.startswith("XCG"):
            match = MIM.match(line)
            assert match, f"unparsed MIM line: {line}"
            mims.append(match.groups())
        elif line.startswith("X"):
            match = DEVICE.match(line)
            assert match, f"unparsed device line: {line}"
            devices.append(match.groups())
    return devices, mims


def test_rails_and_pins():
    nfet = {"device": "nfet_01v8", "l": 1.0}
    pfet = {"device": "pfet_01v8", "l": 1.0}
    found = [(netlist.rail(spec), netlist.cascode_pin(spec), netlist.bias_pin(spec))
             for spec in (nfet, pfet)]
    print(f"nfet {found[0]}, pfet {found[1]}")
    assert found == [("VSS", "VCASN", "NBIAS"), ("VDD", "VCASP", "PBIAS")]
    with pytest.raises(tail.SizingError, match="nokit_nfet"):
        netlist.rail({"device": "nokit_nfet", "l": 1.0})


@pytest.mark.parametrize("cell", ["ht_tail_n", "ht_tail_p", "ht_fold", "ht_bias"])
def test_committed_tail_fold_and_bias_are_rendered(cell, design):
    if cell == "ht_fold":
        text = netlist.render_fold(design, TEMPLATES)
    elif cell == "ht_bias":
        text = netlist.render_bias(design, TEMPLATES)
    else:
        text = netlist.render_tail(cell[-1], design, TEMPLATES)
    print(f"{cell}: {len(text.splitlines())} lines rendered from {DESIGN}")
    assert (ROOT / "cells" / f"{cell}.spice").read_text() == text


@pytest.mark.parametrize("polarity, ms_rail", [("n", "VSS"), ("p", "VDD")])
def test_tail_devices_sit_on_their_rails(polarity, ms_rail, design):
    cell = f"ht_tail_{polarity}"
    entry = design[cell]
    devices, mims = _tail_lines((ROOT / "cells" / f"{cell}.spice").read_text())

    # check each body, and each source but the cascodes', on the rail of its type
    rails = {"nfet_01v8": "VSS", "pfet_01v8": "VDD"}
    for name, drain, gate, source, body, model, width, length in devices:
        assert body == rails[model], f"{cell} {name}: body on {body}"
        if name.rsplit("_", 1)[0] not in CASCODES:
            assert source == rails[model], f"{cell} {name}: source on {source}"
    print(f"{cell}: {len(devices)} device lines on their rails")

    # check the MIM units run from G to the rail of Ms
    print(f"{cell}: MIM lines {[(top, bottom) for _, top, bottom, _, _ in mims]}")
    assert len(mims) == entry["mim_units"]
    assert all((top, bottom) == ("G", ms_rail) for _, top, bottom, _, _ in mims)

    # count fingers against the sizing record
    counts = {}
    for row in devices:
        group = row[0].rsplit("_", 1)[0]
        counts[group] = counts.get(group, 0) + 1
    expected = {"MS": entry["devices"]["ms"]["fingers"],
                "MF": entry["devices"]["mirror"]["fingers"],
                "MA": entry["amp_fingers"], "MB": 1}
    print(f"{cell}: fingers {counts}")
    assert {group: counts.get(group) for group in expected} == expected


def test_replica_is_the_pairs_unit_on_a_copy_of_ms(design, record):
    devices, _ = _tail_lines((ROOT / "cells" / "ht_bias.spice").read_text())
    replica = design["ht_bias"]["replica"]
    pair = record["ht_pair_n"]
    ms = design["ht_tail_n"]["devices"]["ms"]
    rows = {}
    for name, drain, gate, source, body, model, width, length in devices:
        rows.setdefault(name.rsplit("_", 1)[0], []).append((drain, gate, source, body, model,
                                                            float(width), float(length)))
    print(f"ht_bias: {({group: len(lines) for group, lines in rows.items()})}")

    # the diode sits on the copy of Ms, whose gate is on VDD
    assert set(rows["MRS"]) == {("R", "VDD", "VSS", "VSS", ms["device"], 5.0, ms["l"])}
    assert set(rows["MRP"]) == {("VSW", "VSW", "R", "VSS", pair["device"], pair["finger_w"],
                                 pair["l"])}
    assert len(rows["MRP"]) == replica["pair"]["fingers"]


def test_positive_tail_loop_is_not_rendered():
    # give the P loop the N loop's amplifier and k Iref types
    loop = tail.load_config("p")
    devices = dict(loop["devices"], amp=dict(loop["devices"]["amp"], device="nfet_01v8"),
                   pullup=dict(loop["devices"]["pullup"], device="pfet_01v8"))
    design = {"ht_tail_p": {"devices": devices, "amp_fingers": 4, "mim_units": 1,
                            "mim": loop["mim"]}}
    with pytest.raises(tail.SizingError, match="positive") as error:
        netlist.render_tail("p", design, TEMPLATES)
    print(f"positive P loop refused: {error.value}")


@pytest.mark.parametrize("bench", ["tail.sp", "tailloop.sp", "handover.sp"])
def test_bench_references_are_the_sized_ib_devices(bench):
    design_path = ROOT / "build" / "design.json"
    if not design_path.is_file():
        pytest.fail(f"{design_path} is missing; `make size` writes it")
    devices = json.loads(design_path.read_text())["ht_fold"]["devices"]
    text = (ROOT / "benches" / bench).read_text()

    # each IB reference diode must be the device its copies are, one line per finger
    for prefix, side in (("XNREF", "nsink"), ("XPREF", "psink")):
        lines = [line for line in text.splitlines() if line.startswith(prefix)]
        spec = devices[side]
        print(f"{bench}: {prefix} has {len(lines)} lines, {side} is {spec}")
        assert len(lines) == spec["fingers"]
        for line in lines:
            match = DEVICE.match(line)
            assert match, f"unparsed reference line: {line}"
            assert match[6] == spec["device"] and float(match[8]) == spec["l"]
