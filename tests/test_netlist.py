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


@pytest.mark.parametrize("bench", ["tail.sp", "tailloop_cells.sp", "handover.sp"])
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


# bias cell and the fold's floating IB

def _groups(text):
    """Device rows of a cell by group, the name less its finger index."""
    groups = {}
    for name, drain, gate, source, body, model, width, length in _devices(text):
        groups.setdefault(name.rsplit("_", 1)[0], []).append(
            (drain, gate, source, body, model, float(width), float(length)))
    return groups


def _ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    pytest.fail(f"no .subckt {cell} line")


def test_bias_outputs_match_the_design(design):
    text = (ROOT / "cells" / "ht_bias.spice").read_text()
    cell = design["ht_bias"]["cell"]
    groups = _groups(text)
    ports = _ports(text, "ht_bias")
    counts = {group: len(rows) for group, rows in groups.items()}
    print(f"ht_bias ports {ports}; fingers {counts}")

    # list each reference and copy as it should be drawn, one row per finger
    expected = {}
    for side, gate, rail in (("n", "IBIAS", "VSS"), ("p", "PBIAS", "VDD")):
        unit = cell[f"{side}_unit"]
        rest = (gate, rail, rail, unit["device"], 5.0, unit["l"])
        expected[f"M{side.upper()}R"] = [(gate,) + rest] * cell[f"{side}_reference"]
        for pin, fingers in cell[f"{side}_outputs"].items():
            assert pin in ports, f"output {pin} is not a port of ht_bias"
            expected[f"M{side.upper()}{pin}"] = [(pin,) + rest] * fingers

    # compare, leaving out the cascode gates and the switch-gate replica
    drawn = {group: rows for group, rows in groups.items() if group[:2] in ("MN", "MP")}
    assert drawn == expected


def test_fold_floating_device_and_replica_match_the_design(design):
    text = (ROOT / "cells" / "ht_fold.spice").read_text()
    d = design["ht_fold"]["devices"]
    replica = design["ht_fold"]["replica"]
    groups = _groups(text)
    ports = _ports(text, "ht_fold")
    print(f"ht_fold ports {ports}; floating device {len(groups.get('MFL', []))} fingers, "
          f"replica {len(groups.get('MRF', []))} over {len(groups.get('MRB', []))}")
    assert ports == "DPN DNN DPP DNP OUT SENSEN SENSEP VCASP VCASN IFLOAT VDD VSS".split()

    # check the floating device runs from SENSEN into SENSEP, gated from the replica
    floating, bottom, cascode = d["float"], d["bottom"], d["bottom_cascode"]
    assert groups["MFL"] == [("SENSEN", "IFLOAT", "SENSEP", "VSS", floating["device"], 5.0,
                              floating["l"])] * floating["fingers"]

    # check the replica: the floating device's diode on a cascoded copy of the bottom diode
    assert groups["MRF"] == [("IFLOAT", "IFLOAT", "RB", "VSS", floating["device"], 5.0,
                              floating["l"])] * replica["float"]
    assert groups["MRBC"] == [("RB", "VCASN", "RD", "VSS", cascode["device"], 5.0,
                               cascode["l"])] * cascode["fingers"]
    assert groups["MRB"] == [("RD", "RB", "VSS", "VSS", bottom["device"], 5.0,
                              bottom["l"])] * replica["bottom"]

    # check no separate IB device is left on either diode branch
    assert not {"MTI", "MTIC", "MBI", "MBIC"} & set(groups)


# whole block

PROJECT_CELLS = ("ht_pair_n", "ht_pair_p", "ht_tail_n", "ht_tail_p", "ht_fold", "ht_bias",
                 "haytail_ota")


def _refused_lines(text):
    """Lines of a cell file that are not a kit device, a project cell, a comment or .subckt."""
    refused = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*") or words[0] in (".subckt", ".ends"):
            continue
        model = next((word for word in reversed(words) if "=" not in word), "")
        if (not line.startswith("X")
                or not (model.startswith("sky130_fd_pr__") or model in PROJECT_CELLS)
                or any(word.lower().startswith("m=") for word in words)):
            refused.append(line)
    return refused


def test_cell_check_refuses_ideal_lines():
    text = (ROOT / "tests" / "cases" / "netlist" / "ideal_cell.spice").read_text()
    refused = _refused_lines(text)
    for line in refused:
        print(f"refused: {line}")
    assert refused == [
        "R1 A B 1meg", "C1 A VSS 1p", "L1 A B 1u", "Vbias B 0 0.5", "Ibias VDD A 0.1u",
        "Ehold A VSS B VSS 1", "Fcopy A VSS Vbias 1", "Gcopy A VSS B VSS 1u",
        "Hsense A VSS Vbias 1k", "Bclamp A VSS V=V(B)",
        "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=2", "+ M=2",
        "XM3 A B VSS VSS nokit_nfet W=5 L=1", ".include nokit.lib"]


def test_cells_hold_no_ideal_element():
    files = sorted((ROOT / "cells").glob("*.spice"))
    print(f"cells: {[path.stem for path in files]}")
    assert {path.stem for path in files} == set(PROJECT_CELLS)
    for path in files:
        refused = _refused_lines(path.read_text())
        print(f"{path.stem}: {len(refused)} refused lines")
        assert not refused, f"{path.name}: {refused}"


def test_committed_top_cell_is_rendered():
    text = netlist.render_top(TEMPLATES)
    print(f"haytail_ota: {len(text.splitlines())} lines rendered")
    assert (ROOT / "cells" / "haytail_ota.spice").read_text() == text


def test_top_cell_is_instances_of_the_cells():
    text = (ROOT / "cells" / "haytail_ota.spice").read_text()
    ports = _ports(text, "haytail_ota")
    print(f"haytail_ota ports {ports}")
    assert ports == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]

    # map each instance's nets onto its cell's ports
    nets = {}
    for line in text.splitlines():
        if not line.split() or line.startswith("*") or line.split()[0] in (".subckt", ".ends"):
            continue
        assert line.startswith("X"), f"haytail_ota holds a line of its own: {line}"
        words = line.split()
        cell = words[-1]
        assert cell in PROJECT_CELLS[:-1], f"{words[0]} is not a project cell: {cell}"
        assert cell not in nets, f"{cell} is placed twice"
        cell_ports = _ports((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
        assert len(words) - 2 == len(cell_ports), f"{words[0]}: {words[1:-1]} for {cell_ports}"
        nets[cell] = dict(zip(cell_ports, words[1:-1]))
    print(f"haytail_ota places {sorted(nets)}")
    assert set(nets) == set(PROJECT_CELLS[:-1])

    # check the pins that must share a net
    joined = [
        ("VDD", [("ht_pair_p", "VDD"), ("ht_tail_n", "VDD"), ("ht_tail_p", "VDD"),
                 ("ht_fold", "VDD"), ("ht_bias", "VDD")]),
        ("VSS", [("ht_pair_n", "VSS"), ("ht_pair_p", "VSS"), ("ht_tail_n", "VSS"),
                 ("ht_tail_p", "VSS"), ("ht_fold", "VSS"), ("ht_bias", "VSS")]),
        ("INP", [("ht_pair_n", "INP"), ("ht_pair_p", "INP")]),
        ("INN", [("ht_pair_n", "INN"), ("ht_pair_p", "INN")]),
        ("OUT", [("ht_fold", "OUT")]),
        ("IBIAS", [("ht_bias", "IBIAS"), ("ht_tail_n", "NBIAS")]),
        (None, [("ht_bias", "PBIAS"), ("ht_tail_p", "PBIAS")]),
        (None, [("ht_bias", "IREFN"), ("ht_tail_n", "IREF")]),
        (None, [("ht_bias", "IREFP"), ("ht_tail_p", "IREF")]),
        (None, [("ht_bias", "IFLOAT"), ("ht_fold", "IFLOAT")]),
        (None, [("ht_bias", "VSW"), ("ht_pair_n", "SW"), ("ht_pair_p", "SW")]),
        (None, [("ht_bias", "VCASP"), ("ht_tail_n", "VCASP"), ("ht_tail_p", "VCASP"),
                ("ht_fold", "VCASP")]),
        (None, [("ht_bias", "VCASN"), ("ht_tail_n", "VCASN"), ("ht_tail_p", "VCASN"),
                ("ht_fold", "VCASN")]),
        (None, [("ht_pair_n", "TAIL"), ("ht_tail_n", "TAIL")]),
        (None, [("ht_pair_p", "TAIL"), ("ht_tail_p", "TAIL")]),
        (None, [("ht_fold", "SENSEN"), ("ht_tail_n", "SENSE")]),
        (None, [("ht_fold", "SENSEP"), ("ht_tail_p", "SENSE")]),
        (None, [("ht_pair_n", "DP"), ("ht_fold", "DPN")]),
        (None, [("ht_pair_n", "DN"), ("ht_fold", "DNN")]),
        (None, [("ht_pair_p", "DP"), ("ht_fold", "DPP")]),
        (None, [("ht_pair_p", "DN"), ("ht_fold", "DNP")]),
    ]
    listed = sorted(pin for _, pins in joined for pin in pins)
    assert listed == sorted((cell, pin) for cell, pins in nets.items() for pin in pins)
    internal = set()
    for port, pins in joined:
        found = {nets[cell][pin] for cell, pin in pins}
        print(f"{port or 'internal'}: {pins} on {sorted(found)}")
        assert len(found) == 1, f"{pins} are on {sorted(found)}"
        net = found.pop()
        if port is None:
            assert net not in ports and net not in internal, f"{pins} share {net} with another net"
            internal.add(net)
        else:
            assert net == port
