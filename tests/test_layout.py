# Comparator layout generator
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from jinn_slope.netlist import ports

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ss_cmp.py"
SCHEMATIC = ROOT / "cells" / "ss_cmp.spice"
GRID = 0.005
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3"}
SUPPLIES = ("VDD", "VDDL", "VSS")
AREA_ROW_UM2 = 1200.0


def generate(netlist, gds):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["KLAYOUT_PATH"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"netlist={netlist}", "-rd", f"gds={gds}"],
                            capture_output=True, text=True, env=env, timeout=300)
    print(result.stdout, result.stderr)
    return result


def edited(tmp_path, pattern, replacement, source=SCHEMATIC):
    """A copy of the schematic with an edit on every line that the pattern matches, which must change it."""
    text = source.read_text()
    changed = re.sub(pattern, replacement, text, flags=re.M)
    assert changed != text, f"{pattern} matches nothing in {source.name}"
    netlist = tmp_path / "ss_cmp.spice"
    netlist.write_text(changed)
    return netlist


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    gds = tmp_path_factory.mktemp("gds") / "ss_cmp.gds"
    assert generate(SCHEMATIC, gds).returncode == 0
    drawn = db.Layout()
    drawn.read(str(gds))
    return drawn


def tagged(layout, tag):
    """The instances of the top cell that carry a device tag on the text layer."""
    top = layout.top_cell()
    texts = [shape.dtext.position() for shape in top.shapes(layout.layer(63, 0)).each()
             if shape.is_text() and shape.text_string == tag]
    found = []
    for point in texts:
        hits = [inst for inst in top.each_inst() if inst.dbbox().contains(point)]
        assert len(hits) == 1, f"{tag} at {point} lies on {len(hits)} instances"
        found.append(hits[0])
    return found


def gate_centroid(layout, instances):
    """Gate-area-weighted centroid of a set of PCell instances, in um."""
    total = weighted_x = weighted_y = 0.0
    for inst in instances:
        cell = layout.cell(inst.cell_index)
        gates = db.Region(cell.begin_shapes_rec(layout.layer(5, 0))) & db.Region(cell.begin_shapes_rec(layout.layer(1, 0)))
        for polygon in gates.transformed(inst.trans).each():
            area = polygon.area()
            centre = polygon.bbox().center()
            total += area
            weighted_x += area * centre.x
            weighted_y += area * centre.y
    return total, weighted_x / total * layout.dbu, weighted_y / total * layout.dbu


def rows_of(layout, tags):
    """Tags of the instances, grouped by the bottom of their row and ordered from left to right."""
    rows = {}
    for tag in tags:
        for inst in tagged(layout, tag):
            rows.setdefault(round(inst.dbbox().bottom, 3), []).append((inst.dbbox().left, tag))
    return {bottom: [tag for _, tag in sorted(row)] for bottom, row in sorted(rows.items())}


@pytest.mark.parametrize("first, second", [("XM1", "XM2"), ("XN1", "XN2")])
def test_pairs_share_a_centroid(layout, first, second):
    area_a, xa, ya = gate_centroid(layout, tagged(layout, first))
    area_b, xb, yb = gate_centroid(layout, tagged(layout, second))
    print(f"{first} at ({xa:.4f}, {ya:.4f}), {second} at ({xb:.4f}, {yb:.4f})")
    assert area_a == area_b
    assert abs(xa - xb) <= GRID and abs(ya - yb) <= GRID


def test_input_pair_is_abba_between_dummies(layout):
    rows = rows_of(layout, ("XM1", "XM2", "dummy"))
    print(f"pair rows: {rows}")
    assert list(rows.values()) == [["dummy", "XM1", "XM2", "XM2", "XM1", "dummy"]]


def test_loads_are_interdigitated(layout):
    rows = rows_of(layout, ("XN1", "XN2"))
    print(f"load rows: {rows}")
    assert sorted(rows.values()) == [["XN1", "XN2"], ["XN2", "XN1"]]


def test_every_port_is_labelled_on_its_metal(layout):
    top = layout.top_cell()
    labelled = {}
    for number, name in METALS.items():
        metal = db.Region(top.shapes(layout.layer(number, 0)))
        for shape in top.shapes(layout.layer(number, 25)).each():
            point = shape.text.position()
            if metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                labelled.setdefault(shape.text_string, set()).add(name)
    print(f"labelled on metal: {labelled}")
    for port in ports(SCHEMATIC, "ss_cmp"):
        assert labelled.get(port) == {"Metal1" if port in SUPPLIES else "Metal3"}, port


def test_drawn_area_is_within_the_row(layout):
    box = layout.top_cell().dbbox()
    print(f"ss_cmp: {box.width():.2f} x {box.height():.2f} um = {box.area():.1f} um2")
    assert box.area() <= AREA_ROW_UM2


PAIR = r"^(XM[12] .*) w=\S+"
LOADS = r"^(XN[12] .*) w=\S+"
MIRRORS = r"^(X(?:NB|NTT|NTM|NLM) .*) l=\S+"


@pytest.mark.parametrize("edits", [
    [(PAIR, r"\1 w=16u")],
    [(PAIR, r"\1 w=28u")],
    [(LOADS, r"\1 w=3u")],
    [(LOADS, r"\1 w=5u")],
    [(MIRRORS, r"\1 l=3u")],
    [(MIRRORS, r"\1 l=6u")],
    [(PAIR, r"\1 w=16u"), (LOADS, r"\1 w=3u"), (MIRRORS, r"\1 l=3u")],
    [(PAIR, r"\1 w=28u"), (LOADS, r"\1 w=5u"), (MIRRORS, r"\1 l=6u")],
])
def test_resized_schematic_still_draws(tmp_path, edits):
    netlist = SCHEMATIC
    for pattern, replacement in edits:
        netlist = edited(tmp_path, pattern, replacement, netlist)
    gds = tmp_path / "ss_cmp.gds"
    assert generate(netlist, gds).returncode == 0
    assert gds.exists()


@pytest.mark.parametrize("pattern, replacement, words", [
    (r"^(XM1 .*) w=\S+", r"\1 w=40q", "can't read the size '40q'"),
    (r"^(XM2 .*) l=\S+", r"\1", "XM2: no l"),
    (r"^(XN[12] .*) ng=\S+", r"\1 ng=3", "XN1: ng=3 does not split into 2 units"),
    (r"^(XM2 .*) w=\S+", r"\1 w=30u", "XM1 and XM2 differ in size"),
    (r"^(XPO \S+ \S+ \S+) \S+", r"\1 VDD", "XPO: body on VDD, its region is tied to VDDL"),
    (r"^(XNTC \S+) VCAS", r"\1 EN", "port VCAS connects to no device"),
    (r"^XNTT .*\n", "", "no device XNTT"),
])
def test_bad_schematic_stops_the_script(tmp_path, pattern, replacement, words):
    netlist = edited(tmp_path, pattern, replacement)
    gds = tmp_path / "ss_cmp.gds"
    result = generate(netlist, gds)
    assert result.returncode != 0
    assert words in result.stderr
    assert not gds.exists() and not list(tmp_path.glob("*.gds"))


def test_missing_schematic_stops_the_script(tmp_path):
    result = generate(tmp_path / "absent.spice", tmp_path / "ss_cmp.gds")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
