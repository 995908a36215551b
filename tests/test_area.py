# Area model: units in rows, regions in rings, the block's sum against its budget
import dataclasses
import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from jinn_slope import area, generate
from jinn_slope.area import AreaError
from jinn_slope.cli import main
from jinn_slope.target import read_target

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "targets" / "softstart_ramp.yaml"
TABLES = ROOT / "build" / "tables"
SIZING = ROOT / "build" / "sizing" / "softstart_ramp.json"
COMPARATOR = ROOT / "cells" / "ss_cmp.spice"
CASES = ROOT / "tests" / "cases" / "targets"
BUILT = ["--tables", str(TABLES), "--fit", str(TABLES / "pelgrom.json"),
         "--limits", str(ROOT / "signoff" / "softstart_ramp.limits.toml")]

# the model against the drawn comparator, which places its units by its own floorplan
DRAWN_TOLERANCE = 0.15


def built():
    if not SIZING.is_file():
        pytest.fail("run 'make sizing' first")
    return json.loads(SIZING.read_text())


def with_area(target, area_mm2):
    return dataclasses.replace(target, budget=dataclasses.replace(target.budget, area_mm2=area_mm2))


# hand figures: four 10 um fingers of 5 um with the strap and the row gap, and a short device raised to its
# three tracks
def test_unit_against_the_hand_figure():
    assert area.unit_um2(20.0, 10.0, 4) == pytest.approx((4 * 10.38 + 0.30 + 0.34) * (5.0 + 0.41 + 0.77), rel=1e-12)
    assert area.unit_um2(0.5, 1.0, 1) == pytest.approx((1.38 + 0.30 + 0.34) * (0.29 + 1.0 + 0.41 + 0.77), rel=1e-12)


def test_diffusion_against_the_kit_pcell():
    script = ROOT / "tests" / "cases" / "pcell_activ.py"
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True, env=environment,
                            timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    length = float(result.stdout.split()[-1])
    assert length == pytest.approx(4 * (10.0 + area.DIFFUSION_UM) + area.DEVICE_EDGE_UM, abs=0.05)


# one region inside the n-well's margin, its trunks over the devices
def test_one_region_with_its_outline():
    items = [("sg13_hv_nmos", 5.0, 10.0, 1, "VSS", ["A", "B", "VSS"])]
    side = area.region_um2(area.unit_um2(5.0, 10.0, 1)) ** 0.5
    found = area.mos_um2(items)
    assert found["placed"] == pytest.approx((side + 2 * area.OUTLINE_UM) ** 2, rel=1e-12)
    assert found["trunks"] == 0.0


# trunks add width only when they do not fit over the devices, and the supplies take none
@pytest.mark.parametrize("supply", [False, True])
def test_trunks_past_the_width(supply):
    nets = [f"N{index}" for index in range(60)]
    items = [("sg13_hv_nmos", 1.0, 1.0, 1, "VSS", [net, "VSS" if supply else net, "VSS"]) for net in nets]
    found = area.mos_um2(items)
    side = area.region_um2(sum(area.unit_um2(1.0, 1.0, 1) for _ in nets)) ** 0.5
    height = side + 2 * area.OUTLINE_UM
    assert found["trunks"] == pytest.approx((60 * area.TRUNK_PITCH_UM - side) * height, rel=1e-12)


def test_regions_by_kind_and_body():
    nmos = ("sg13_hv_nmos", 5.0, 10.0, 1, "VSS", ["A", "A", "VSS"])
    pmos = ("sg13_hv_pmos", 5.0, 10.0, 1, "VDD", ["A", "A", "VDD"])
    logic = ("sg13_hv_pmos", 5.0, 10.0, 1, "VDDL", ["A", "A", "VDDL"])
    side = area.region_um2(area.unit_um2(5.0, 10.0, 1)) ** 0.5
    three = area.mos_um2([nmos, pmos, logic])["placed"]
    height = 3 * side + area.SUPPLY_WELL_GAP_UM + area.WELL_GAP_UM + 2 * area.OUTLINE_UM
    assert three == pytest.approx((side + 2 * area.OUTLINE_UM) * height, rel=1e-12)


# C2 over the string: the larger of the two, in both orders
@pytest.mark.parametrize("tiles, side, string_wins", [(2, 57.0, True), (4, 70.0, False)])
def test_c2_and_string_take_the_larger(tiles, side, string_wins):
    sizing = built()
    sizing = {**sizing, "c2": {**sizing["c2"], "tiles": tiles, "w_um": side, "l_um": side}}
    texts = generate.render(sizing, "sizing.json", "test")
    found = area.predict(sizing, texts, with_area(read_target(TARGET), 1.0))
    string = sizing["string"]
    plates = area.mim_um2(tiles, side)
    body = area.string_um2(string["units"], string["dummies"], string["w_um"], string["l_um"])
    assert found["parts"]["c2_and_string"]["placed"] == max(plates, body)
    assert (body > plates) == string_wins


# the area budget just past and just inside the block's sum
@pytest.mark.parametrize("scale, refused", [(0.9999, True), (1.0001, False)])
def test_area_budget_either_side_of_the_sum(scale, refused):
    sizing = built()
    texts = generate.render(sizing, "sizing.json", "test")
    target = read_target(TARGET)
    found = area.predict(sizing, texts, with_area(target, 1.0))
    budget = with_area(target, found["total"] * scale * 1e-6)
    if refused:
        with pytest.raises(AreaError, match="softstart_ramp.yaml: budget.area_mm2: the block takes"):
            area.predict(sizing, texts, budget)
    else:
        assert area.predict(sizing, texts, budget)["total"] == pytest.approx(found["total"])


def test_missing_comparator_netlist_fails(tmp_path):
    sizing = built()
    texts = generate.render(sizing, "sizing.json", "test")
    del texts["ss_cmp"]
    with pytest.raises(AreaError, match="ss_cmp.spice"):
        area.predict(sizing, texts, with_area(read_target(TARGET), 1.0))


def test_netlist_with_no_mos_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt ss_cmp A B\nR1 A B rppd w=2u l=10u\n.ends\n")
    with pytest.raises(AreaError, match="no kit MOS device"):
        area.netlist_um2(path, "ss_cmp")


# an area budget too small for C2 or for the block stops the size command, naming the key
@pytest.mark.parametrize("area_mm2", ["0.0001", "0.015"])
def test_size_command_names_the_area_budget(tmp_path, capsys, area_mm2):
    text = TARGET.read_text().replace("area_mm2: 0.03", f"area_mm2: {area_mm2}")
    path = tmp_path / "target.yaml"
    path.write_text(text)
    out = tmp_path / "sizing.json"
    assert main(["size", str(path), "--out", str(out), *BUILT]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{path}: budget.area_mm2" in error
    assert not out.exists()


# the model against the drawn comparator
def test_comparator_against_its_drawn_area(tmp_path):
    gds = tmp_path / "ss_cmp.gds"
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "ss_cmp.py"), "-rd",
                             f"netlist={COMPARATOR}", "-rd", f"gds={gds}"], capture_output=True, text=True,
                            env=environment, timeout=300)
    assert result.returncode == 0, result.stderr
    drawn = db.Layout()
    drawn.read(str(gds))
    box = drawn.top_cell().dbbox()
    found = area.netlist_um2(COMPARATOR, "ss_cmp")
    predicted = found["placed"] + found["trunks"]
    print(f"predicted {predicted:.0f} um2 ({found['placed']:.0f} placed), drawn {box.area():.0f} um2")
    assert abs(predicted / box.area() - 1) <= DRAWN_TOLERANCE
