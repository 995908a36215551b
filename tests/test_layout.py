# Comparator layout generator
import os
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


def generate(netlist, gds):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["KLAYOUT_PATH"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"netlist={netlist}", "-rd", f"gds={gds}"],
                            capture_output=True, text=True, env=env, timeout=300)
    print(result.stdout, result.stderr)
    return result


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


@pytest.mark.parametrize("first, second", [("XM1", "XM2"), ("XN1", "XN2")])
def test_pairs_share_a_centroid(layout, first, second):
    area_a, xa, ya = gate_centroid(layout, tagged(layout, first))
    area_b, xb, yb = gate_centroid(layout, tagged(layout, second))
    print(f"{first} at ({xa:.4f}, {ya:.4f}), {second} at ({xb:.4f}, {yb:.4f})")
    assert area_a == area_b
    assert abs(xa - xb) <= GRID and abs(ya - yb) <= GRID


def test_input_pair_has_dummies_at_both_ends(layout):
    units = [(inst, tag) for tag in ("XM1", "XM2", "dummy") for inst in tagged(layout, tag)]
    rows = {}
    for inst, tag in units:
        rows.setdefault(round(inst.dbbox().bottom, 3), []).append((inst.dbbox().left, tag))
    print(f"pair rows: {sorted(rows)}")
    assert len(rows) == 2
    for row in rows.values():
        tags = [tag for _, tag in sorted(row)]
        assert tags[0] == tags[-1] == "dummy" and "dummy" not in tags[1:-1]
        assert tags[1:-1].count("XM1") == tags[1:-1].count("XM2") == 2


def test_every_port_is_labelled_on_its_metal(layout):
    top = layout.top_cell()
    labelled = set()
    for number, name in METALS.items():
        metal = db.Region(top.shapes(layout.layer(number, 0)))
        for shape in top.shapes(layout.layer(number, 25)).each():
            point = shape.text.position()
            if metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                labelled.add(shape.text_string)
    missing = set(ports(SCHEMATIC, "ss_cmp")) - labelled
    print(f"labelled on metal: {sorted(labelled)}")
    assert not missing


@pytest.mark.parametrize("old, new, words", [
    ("XM1 D1 INP S VDD sg13_hv_pmos w=40u", "XM1 D1 INP S VDD sg13_hv_pmos w=40q", "can't read the size '40q'"),
    ("XM2 D2 INN S VDD sg13_hv_pmos w=40u l=1u", "XM2 D2 INN S VDD sg13_hv_pmos w=40u", "XM2: no l"),
    ("XN1 D1 D1 VSS VSS sg13_hv_nmos w=4u l=8u ng=2", "XN1 D1 D1 VSS VSS sg13_hv_nmos w=4u l=8u ng=3",
     "XN1: ng=3 does not split into 2 units"),
    ("XPO OUT O2 VDDL VDDL", "XPO OUT O2 VDDL VDD", "XPO: body on VDD, its region is tied to VDDL"),
    ("XNTC PB VCAS XA", "XNTC PB EN XA", "port VCAS connects to no device"),
    ("XNTT XA IBIAS VSS VSS sg13_hv_nmos w=1u l=10u ng=1\n", "", "no device XNTT"),
])
def test_bad_schematic_stops_the_script(tmp_path, old, new, words):
    text = SCHEMATIC.read_text()
    assert old in text
    netlist = tmp_path / "ss_cmp.spice"
    netlist.write_text(text.replace(old, new))
    gds = tmp_path / "ss_cmp.gds"
    result = generate(netlist, gds)
    assert result.returncode != 0
    assert words in result.stderr
    assert not gds.exists() and not list(tmp_path.glob("*.gds"))


def test_missing_schematic_stops_the_script(tmp_path):
    result = generate(tmp_path / "absent.spice", tmp_path / "ss_cmp.gds")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
