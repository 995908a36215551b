# Rated sizes of the cell netlists
from pathlib import Path

import pytest

from jinn_slope.cli import main
from jinn_slope.netlist import NetlistError, devices, flat_devices, ports, rating_faults

ROOT = Path(__file__).resolve().parent.parent
EDGE = ROOT / "tests" / "cases" / "sizes_edge.spice"
HIERARCHY = ROOT / "tests" / "cases" / "hierarchy.spice"


def test_comparator_keeps_rated_sizes():
    items = devices(ROOT / "cells" / "ss_cmp.spice", "ss_cmp")
    print(f"ss_cmp: {len(items)} devices read")
    assert len(items) == 20
    assert rating_faults(items) == []


def test_limits_themselves_pass():
    assert rating_faults(devices(EDGE, "at_limit")) == []


@pytest.mark.parametrize("cell, words", [
    ("short_nmos", "below 0.6 um"),
    ("short_pmos", "below 0.5 um"),
    ("wide_finger", "finger width 10.1 um"),
    ("narrow_finger", "finger width 0.29 um"),
])
def test_just_past_each_limit_fails(cell, words):
    faults = rating_faults(devices(EDGE, cell))
    print(f"{cell}: {faults}")
    assert len(faults) == 1 and words in faults[0]


@pytest.mark.parametrize("cell, words", [
    ("with_m", "m= is not used"),
    ("garbled", "can't read the size '1q'"),
    ("no_length", "no l"),
    ("ideal", "no kit MOS device"),
    ("missing_cell", "no subcircuit missing_cell"),
])
def test_bad_netlist_is_refused(cell, words):
    with pytest.raises(NetlistError, match=words):
        devices(EDGE, cell)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="absent.spice"):
        devices(tmp_path / "absent.spice", "ss_cmp")


def test_command_exit_status(capsys):
    assert main(["check-sizes", str(ROOT / "cells" / "ss_cmp.spice"), "ss_cmp"]) == 0
    assert main(["check-sizes", str(EDGE), "short_pmos"]) == 1
    assert main(["check-sizes", str(EDGE), "garbled"]) == 2
    assert "sizes_edge.spice: garbled: XN1" in capsys.readouterr().err


def test_ports_in_order():
    assert ports(ROOT / "cells" / "ss_cmp.spice", "ss_cmp") == "INP INN OUT EN IBIAS VCAS VDD VDDL VSS".split()
    with pytest.raises(NetlistError, match="no subcircuit missing_cell"):
        ports(EDGE, "missing_cell")


# subcircuits expanded, with ngspice's names
def test_flat_devices_expand_the_hierarchy():
    items = flat_devices([HIERARCHY], "outer")
    print([(item["name"], item["nets"]) for item in items])
    assert [item["name"] for item in items] == ["XP1", "XI1.XN1", "XI2.XN1"]
    assert items[1]["nets"] == ["OUT", "IN", "xi1.mid", "VSS"]
    assert items[2]["nets"] == ["IN", "OUT", "xi2.mid", "VSS"]


@pytest.mark.parametrize("cell, message", [
    ("looped", "instantiates itself"),
    ("short", "has 2 nets, inner has 3 ports"),
    ("missing", "no subcircuit missing"),
])
def test_flat_devices_refuse_a_broken_hierarchy(cell, message):
    print(cell)
    with pytest.raises(NetlistError, match=message):
        flat_devices([HIERARCHY], cell)
