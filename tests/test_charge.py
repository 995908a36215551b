# Charging path: C2 from the budgets, steering step, predictions and the core against ngspice
import dataclasses
import json
import math
import os
from pathlib import Path

import pytest

from jinn_slope import charge, comparator, generate, report, solver
from jinn_slope.charge import ChargeError
from jinn_slope.cli import main
from jinn_slope.lookup import Tables
from jinn_slope.netlist import ports
from jinn_slope.tables import TableError, overlap_f_per_um
from jinn_slope.target import read_target

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
SIZING = ROOT / "build" / "sizing" / "softstart_ramp.json"
TARGET = ROOT / "targets" / "softstart_ramp.yaml"
LIMITS = ROOT / "signoff" / "softstart_ramp.limits.toml"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CORE_CELLS = ["ss_string", "ss_feed", "ss_bias", "ss_array", "ss_c2", "ss_hold", "ss_charge", "ss_core"]


@pytest.fixture(scope="module")
def built():
    if not (TABLES / "manifest.json").is_file() or not SIZING.is_file():
        pytest.fail("run 'make tables pelgrom sizing' first")
    sizing = json.loads(SIZING.read_text())
    return Tables(TABLES), sizing, solver.Reference.of(sizing).ohm_at


def budget(target, **changes):
    return dataclasses.replace(target, budget=dataclasses.replace(target.budget, **changes))


# C2 from the budgets: the charging units of the last segment fill their share of the current
def test_locked_target_takes_c2_from_the_current_budget(built):
    _, sizing, _ = built
    c2, target = sizing["c2"], read_target(TARGET)
    units = max(sizing["mirror"]["units"])
    share = solver.CHARGE_CURRENT_SHARE * target.budget.current_ua * 1e-6
    print(f"C2 {c2['farad'] * 1e12:.3f} pF, five units {units * sizing['currents']['unit_a'] * 1e9:.2f} nA "
          f"against {share * 1e9:.2f} nA")
    assert c2["bound_by"] == "budget.current_ua"
    assert units * sizing["currents"]["unit_a"] <= share
    assert units * sizing["currents"]["unit_a"] == pytest.approx(share, rel=2e-3)
    assert c2["tiles"] == 2 and c2["w_um"] <= solver.MIM_TILE_MAX_UM


# the area share binds once it holds less than the current share, just either side of the crossing
@pytest.mark.parametrize("scale, bound", [(0.999, "budget.area_mm2"), (1.001, "budget.current_ua")])
def test_area_budget_binds_just_below_the_crossing(built, scale, bound):
    _, sizing, _ = built
    target = read_target(TARGET)
    centring = sizing["slope"]["centring"]
    by_current, _ = solver.c2_budget(target, centring)
    low, high = 0.001, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        farad, _ = solver.c2_budget(budget(target, area_mm2=middle, current_ua=1e6), centring)
        low, high = (middle, high) if farad < by_current else (low, middle)
    farad, found = solver.c2_budget(budget(target, area_mm2=high * scale), centring)
    assert found == bound
    assert farad <= by_current


# the tile rule: a C2 just above one tile's largest is split, and no tile exceeds 75 um
@pytest.mark.parametrize("scale, tiles", [(0.9999, 1), (1.0001, 2)])
def test_area_just_past_one_tile_is_split(built, scale, tiles):
    _, sizing, _ = built
    plate = solver.MIM_TILE_MAX_UM ** 2 / solver.C2_AREA_SHARE * 1e-6 * scale
    farad, bound = solver.c2_budget(budget(read_target(TARGET), area_mm2=plate, current_ua=1e6),
                                    sizing["slope"]["centring"])
    assert bound == "budget.area_mm2"
    count, side = solver.c2_tiles(farad)
    assert count == tiles and side <= solver.MIM_TILE_MAX_UM
    assert count * solver.cmim_farad(side, side) <= farad


# the steering step against its share of the step row, just past and just inside
@pytest.mark.parametrize("scale, passes", [(0.999, False), (1.001, True)])
def test_steering_step_just_past_its_share(built, monkeypatch, scale, passes):
    tables, sizing, ohm = built
    target = read_target(TARGET)
    largest = max(abs(value) for steps in sizing["charge"]["predicted"]["step_mv"].values() for value in steps)
    monkeypatch.setattr(charge, "STEERING_SHARE_OF_STEP", largest / target.tolerance.step_mv * scale)
    corners = report.corners(LIMITS)
    if passes:
        charge.size(sizing, tables, corners, target, ohm)
        return
    with pytest.raises(ChargeError, match=f"{target.path}: budget.current_ua: C2 of "):
        charge.size(sizing, tables, corners, target, ohm)


# the worst step is the largest at any corner, whichever corner comes first
@pytest.mark.parametrize("values, worst", [({"tt": 0.01, "sf_hot": 0.3}, "sf_hot"),
                                           ({"tt": 0.3, "sf_hot": 0.01}, "tt")])
def test_worst_step_in_both_orders(built, monkeypatch, values, worst):
    tables, sizing, ohm = built
    monkeypatch.setattr(charge, "steering_step_mv", lambda tables, sizing, corner: -values[corner.name])
    monkeypatch.setattr(charge, "supply_ua", lambda tables, sizing, corner, string_ohm: 2.0)
    corners = [comparator.Corner(name, "tt", 3.3, 1.2, 27.0) for name in values]
    with pytest.raises(ChargeError, match=f"0.600 mV at {worst}"):
        charge.size(sizing, tables, corners, read_target(TARGET), ohm)


def test_area_bound_is_named(built, monkeypatch):
    tables, sizing, ohm = built
    monkeypatch.setattr(charge, "STEERING_SHARE_OF_STEP", 1e-6)
    with pytest.raises(ChargeError, match="budget.area_mm2"):
        charge.size({**sizing, "c2": {**sizing["c2"], "bound_by": "budget.area_mm2"}}, tables,
                    [comparator.TYPICAL], read_target(TARGET), ohm)


# the overlap that the tables carry, against a hand calculation from the kit's PSP card
def test_overlap_against_the_card():
    hand = 3.9 * 8.8541878128e-12 * 3.471e-08 / 6.945e-09 * 1e-6
    assert overlap_f_per_um(PDK_ROOT, "pmos", "tt") == pytest.approx(hand, rel=1e-6)
    assert Tables(TABLES).overlap("pmos", "tt") == pytest.approx(hand, rel=1e-6)
    assert overlap_f_per_um(PDK_ROOT, "pmos", "ss") == pytest.approx(hand / 1.04, rel=1e-6)


def test_overlap_of_a_missing_kit_or_corner_fails(tmp_path):
    with pytest.raises(TableError, match="No such file"):
        overlap_f_per_um(tmp_path / "nokit", "pmos", "tt")
    with pytest.raises(TableError, match="no section mos_xx"):
        overlap_f_per_um(PDK_ROOT, "pmos", "xx")


@pytest.mark.parametrize("text, message", [(None, "is missing"), ('"thin"', "is garbled"),
                                           ("1e-12", "is 1e-12 F/um, outside")])
def test_garbled_overlap_in_the_manifest_fails(tmp_path, text, message):
    manifest = json.loads((TABLES / "manifest.json").read_text())
    if text is None:
        del manifest["overlap_f_per_um"]["pmos"]["tt"]
    else:
        manifest["overlap_f_per_um"]["pmos"]["tt"] = json.loads(text)
    (tmp_path / "manifest.json").write_text(json.dumps(manifest))
    with pytest.raises(TableError, match=f"overlap_f_per_um.pmos.tt' {message}"):
        Tables(tmp_path).overlap("pmos", "tt")


# a garbled sizing fails with the key, and writes nothing
@pytest.mark.parametrize("edit, message", [(lambda sizing: sizing.pop("charge"), "key 'charge' is missing"),
                                           (lambda sizing: sizing["mirror"].pop("units"), "key 'units'")])
def test_netlist_of_a_garbled_sizing_fails(tmp_path, capsys, edit, message):
    sizing = json.loads(SIZING.read_text())
    edit(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    assert main(["netlist", str(path), "--out", str(tmp_path / "netlist")]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "netlist").exists()


def test_predictions_of_a_garbled_sizing_fail(built):
    tables, sizing, ohm = built
    with pytest.raises(KeyError):
        charge.predict({**sizing, "array": {}}, tables, [comparator.TYPICAL], ohm)


# the generated netlists of the path and the core
def test_charge_and_core_netlists(built):
    _, sizing, _ = built
    command = "jinn-slope netlist build/sizing/softstart_ramp.json --out build/netlist"
    texts = generate.render(sizing, "build/sizing/softstart_ramp.json", command)
    for cell in ("ss_charge", "ss_core"):
        assert (ROOT / "cells" / f"{cell}.spice").read_text() == texts[cell]
        assert command in texts[cell].splitlines()[1]
        assert not [line for line in texts[cell].splitlines() if " m=" in line]
    assert ports(ROOT / "cells" / "ss_charge.spice", "ss_charge") == [
        "IREF", "RAMP", "VREF", "E0", "E1", "E2", "E3", "E0B", "E1B", "E2B", "E3B", "RST", "HOLD", "VDD", "VSS"]
    assert ports(ROOT / "cells" / "ss_core.spice", "ss_core")[:5] == ["VREF", "RAMP", "TAP1", "TAP2", "TAP3"]


# hand calculation of slope 1: VREF over the string, the mirror ratio and C2
def test_slope_against_the_hand_figure(built):
    _, sizing, _ = built
    string = sizing["string"]
    unit_ohm = 260 * string["l_um"] / (string["w_um"] + 0.012) + 2 * 35 / string["w_um"]
    plate = sizing["c2"]["w_um"] * sizing["c2"]["l_um"]
    farad = sizing["c2"]["tiles"] * (1.5e-15 * plate + 40e-18 * 4 * sizing["c2"]["w_um"])
    hand = 0.4 / (string["units"] * unit_ohm) / sizing["mirror"]["ratio"] / farad * 1e-3
    predicted = sizing["charge"]["predicted"]["slopes_mv_per_us"]["typical"][0]
    print(f"slope 1 from the hand calculation {hand:.4f} mV/us, predicted {predicted:.4f} mV/us")
    assert predicted == pytest.approx(hand, rel=1e-3)


# the core at tt in ngspice: every predicted figure within its stated tolerance
def test_core_at_tt_against_the_predictions(built, tmp_path):
    tables, sizing, ohm = built
    predicted = charge.predict(sizing, tables, [comparator.TYPICAL], ohm)
    text = report.deck(ROOT / "benches" / "charge.sp", [ROOT / "cells" / f"{cell}.spice" for cell in CORE_CELLS],
                       comparator.TYPICAL)
    simulated = {"tt": report.simulate(tmp_path, text, list(charge.FIGURES), PDK_ROOT)}
    rows = report.compare(predicted, simulated, charge.FIGURES)
    for row in rows:
        print(f"{row['figure']:10} predicted {row['predicted']:.4g} ngspice {row['simulated']:.4g} {row['difference']}")
    assert all(row["met"] for row in rows)
    slopes = [simulated["tt"][f"slope{index}"] for index in range(1, 5)]
    assert all(later > earlier for earlier, later in zip(slopes, slopes[1:]))
    assert math.isclose(simulated["tt"]["ratio4"], 5.0, rel_tol=0.01)


# a figure the tables can't give is a refused row, and the others still stand
def test_refused_step_leaves_the_slopes(built, tmp_path):
    tables, sizing, ohm = built
    manifest = json.loads((TABLES / "manifest.json").read_text())
    del manifest["overlap_f_per_um"]["pmos"]["tt"]
    (tmp_path / "manifest.json").write_text(json.dumps(manifest))
    predicted = charge.predict(sizing, Tables(tmp_path), [comparator.TYPICAL], ohm)["tt"]
    assert all(isinstance(predicted[f"step{index}_mv"], comparator.ModelError) for index in (1, 2, 3))
    assert "overlap_f_per_um.pmos.tt" in str(predicted["step1_mv"])
    assert predicted["slope1"] == pytest.approx(sizing["charge"]["predicted"]["slopes_mv_per_us"]["typical"][0])
