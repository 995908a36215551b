# Device-limit check
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jinn_slope import device_limits, report
from jinn_slope.comparator import Corner
from jinn_slope.device_limits import LimitError
from jinn_slope.tables import prepare_folder

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "limits"
EDGE = CASES / "gate_edge.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def rows(tmp_path, deck, schematic=EDGE, cell="gate_edge"):
    found = device_limits.check(CASES / deck, schematic, cell, tmp_path, 2, PDK_ROOT)
    return {(row["device"], row["quantity"]): row for row in found}


# a case just past the rating on each side, by the gate against the source and against the drain
def test_just_inside_the_rating(tmp_path):
    found = rows(tmp_path, "inside.sp")
    print({key: round(row["value"], 4) for key, row in found.items()})
    assert found[("XN1", "vgs")]["value"] == pytest.approx(3.299, abs=1e-4)
    assert all(row["met"] for row in found.values())


def test_just_over_the_rating_after_a_step(tmp_path):
    found = rows(tmp_path, "over.sp")
    row = found[("XN1", "vgs")]
    print(f"|VGS| {row['value']:.4f} V at {row['time_us']:.2f} us")
    assert row["value"] == pytest.approx(3.301, abs=1e-4) and row["time_us"] > 5.0
    assert not row["met"] and found[("XN1", "vgd")]["met"]


def test_gate_over_the_drain(tmp_path):
    found = rows(tmp_path, "drain_below.sp")
    assert found[("XN1", "vgs")]["met"]
    assert not found[("XN1", "vgd")]["met"]
    assert found[("XN1", "vgd")]["value"] == pytest.approx(3.301, abs=1e-4)


# the worst instance, with the larger value in either order
@pytest.mark.parametrize("deck, instance", [("first_larger.sp", "x1"), ("second_larger.sp", "x2")])
def test_worst_instance_is_named(tmp_path, deck, instance):
    row = rows(tmp_path, deck)[("XN1", "vgs")]
    assert row["instance"] == instance and row["value"] == pytest.approx(3.2, abs=1e-4)


@pytest.mark.parametrize("order", [(3.2, 3.4), (3.4, 3.2)])
def test_worst_over_time_in_either_order(order):
    time = np.array([0.0, 1e-6, 2e-6])
    gate = np.array([0.0, order[0], order[1]])
    device = {"nodes": {"d": "0", "g": "g", "s": "0", "b": "0"}}
    found = device_limits.worst(device, time, {"g": gate})
    assert found["vgs"] == (3.4, 1e-6 if order[0] > order[1] else 2e-6)


# bad decks and bad output
@pytest.mark.parametrize("deck, message", [
    ("no_instance.sp", "no instance of gate_edge"),
    ("wrong_ports.sp", "x1 has 2 nets, gate_edge has 3 ports"),
    ("missing.sp", "missing.sp"),
])
def test_bad_deck_fails(tmp_path, deck, message):
    with pytest.raises(LimitError, match=message):
        device_limits.check(CASES / deck, EDGE, "gate_edge", tmp_path, 1, PDK_ROOT)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(LimitError, match="no subcircuit nokit_cell"):
        device_limits.check(CASES / "inside.sp", EDGE, "nokit_cell", tmp_path, 1, PDK_ROOT)


GOOD = "time v(g) v(x1.s)\n0 1.0 0.0\n1e-6 1.1 0.1\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(g)\n0 1.0\n1e-6 1.1\n", "line 1"),
    (GOOD.replace("1.1", "x"), "not a number"),
    (GOOD.replace("1.1", "nan"), "not finite"),
    ("time v(g) v(x1.s)\n0 1.0 0.0\n", "rows of 3 numbers"),
    (GOOD.replace("0 1.0 0.0\n", "0 1.0\n"), "rows of 3 numbers"),
])
def test_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / "nodes0.txt"
    path.write_text(text)
    with pytest.raises(LimitError, match=message):
        device_limits.read_vectors(path, ["g", "x1.s"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(LimitError, match="nodes0.txt"):
        device_limits.read_vectors(tmp_path / "nodes0.txt", ["g"])


# second simulation: the comparator bench's cascode figure in the same state
def test_cascode_matches_the_comparator_bench(tmp_path):
    schematic = ROOT / "cells" / "ss_cmp.spice"
    deck_text = (ROOT / "benches" / "cmp_limits.sp").read_text()
    items = device_limits.terminals(schematic, "ss_cmp", deck_text, "cmp_limits.sp")
    nodes = sorted({node for item in items for node in item["nodes"].values() if node != "0"})
    time, voltage = device_limits.run_one(tmp_path / "limits", deck_text, schematic, "fs", -40, nodes, PDK_ROOT)
    cascode = next(item for item in items if item["instance"] == "x4" and item["device"] == "XNTC")
    found = device_limits.worst(cascode, time, voltage)["vgd"][0]

    bench = tmp_path / "bench"
    prepare_folder(bench, PDK_ROOT)
    (bench / "cmp.sp").write_text(report.deck(ROOT / "benches" / "cmp.sp", schematic,
                                              Corner("fs_cold", "fs", 3.6, 1.32, -40.0)))
    result = subprocess.run(["ngspice", "-b", "cmp.sp"], cwd=bench, capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2"))
    figure = float(re.search(r"^cas_vgd_v\s*=\s*(\S+)", result.stdout, re.M)[1])
    print(f"XNTC |VGD| {found:.4f} V in the device-limit check, cas_vgd_v {figure:.4f} V in the bench")
    assert found == pytest.approx(figure, abs=0.005)


def test_deck_with_another_cell_needs_it_included(tmp_path):
    with pytest.raises(LimitError, match="ngspice exited"):
        device_limits.check(CASES / "with_helper.sp", EDGE, "gate_edge", tmp_path / "alone", 1, PDK_ROOT)
    found = device_limits.check(CASES / "with_helper.sp", EDGE, "gate_edge", tmp_path / "included",
                                2, PDK_ROOT, [CASES / "divider.spice"])
    row = next(row for row in found if row["quantity"] == "vgs")
    assert row["value"] == pytest.approx(3.0, abs=1e-3) and row["met"]
