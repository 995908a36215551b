# Slope budget: the comparators' load, the first stage's sized spread and the extremes at 3 sigma
import json
import math
from pathlib import Path

import pytest

from jinn_slope import array, comparator, feed, solver
from jinn_slope.cli import main
from jinn_slope.feed import FeedError
from jinn_slope.lookup import Tables
from jinn_slope.solver import SolverError
from jinn_slope.target import read_target

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "targets" / "softstart_ramp.yaml"
TABLES = ROOT / "build" / "tables"
FIT = TABLES / "pelgrom.json"
SIZING = ROOT / "build" / "sizing" / "softstart_ramp.json"
LIMITS = ROOT / "signoff" / "softstart_ramp.limits.toml"
CASES = ROOT / "tests" / "cases"
BUILT = ["--tables", str(TABLES), "--fit", str(FIT), "--limits", str(LIMITS)]
CORNERS = [comparator.Corner(name, "tt", 3.3, 1.2, 27.0) for name in ("tt", "sf_hot")]


def built():
    if not (TABLES / "manifest.json").is_file() or not SIZING.is_file():
        pytest.fail("run 'make tables pelgrom sizing' first")
    return Tables(TABLES), json.loads(SIZING.read_text())


# both extremes sit on the row at the allowance, and move off it either side
@pytest.mark.parametrize("scale, inside", [(0.999, True), (1.001, False)])
def test_allowance_puts_both_extremes_on_the_row(scale, inside):
    fast, slow = 1.27, 0.81
    allowance = solver.random_allowance(fast, slow, 25.0)
    centring = solver.centring_for(fast, slow, allowance)
    high, low = solver.extremes_pct(fast, slow, centring, allowance)
    assert high == pytest.approx(25.0, abs=1e-9) and low == pytest.approx(25.0, abs=1e-9)
    high, low = solver.extremes_pct(fast, slow, centring, allowance * scale)
    assert (max(high, low) <= 25.0) == inside


# hand figure: with 1.27 and 0.81, (1 + e) / (1 - e) = 0.81 x 1.25 / (1.27 x 0.75)
def test_allowance_against_the_hand_figure():
    ratio = 0.81 * 1.25 / (1.27 * 0.75)
    assert solver.random_allowance(1.27, 0.81, 25.0) == pytest.approx((ratio - 1) / (ratio + 1), rel=1e-12)
    assert solver.random_allowance(1.27, 0.81, 25.0) == pytest.approx(0.03053, abs=1e-5)


UNIT_SIGMA = 0.5


def sized(first_sigma, offset_mv=0.6):
    """A sizing entry with the locked target's passives and the given spreads, six reference units."""
    fast, slow = 1.2687, 0.8076
    allowance = solver.random_allowance(fast, slow, 25.0)
    centring = solver.centring_for(fast, slow, allowance)
    return {"slope": {"centring": centring, "fast": fast * centring, "slow": slow * centring},
            "bias": {"pair": {"sigma_mv": offset_mv}}, "feed": {"ratio_sigma_pct": first_sigma},
            "array": {"mirror": {"sigma_pct": UNIT_SIGMA}, "reference_units": 6}}


def first_stage_limit(offset_mv=0.6):
    """First-stage sigma that puts the extremes exactly on the row, worked apart from the solver."""
    fast, slow = 1.2687, 0.8076
    allowance = solver.random_allowance(fast, slow, 25.0) * 100
    random = (allowance - solver.OUTPUT_SLOPE_ERROR_PCT) / 3
    offset = offset_mv / 400 * 100
    unit = UNIT_SIGMA * math.sqrt(7 / 6)
    return math.sqrt(random ** 2 - offset ** 2 - unit ** 2)


# the extremes with 3 sigma, just inside and just past 25 %
def test_extremes_just_inside_the_row():
    target = read_target(TARGET)
    slope = solver.slope_extremes(sized(first_stage_limit() * 0.999), target)
    print(slope)
    assert 0 <= slope["margin_pct"] < 0.01
    assert slope["fastest_3sigma_pct"] == pytest.approx(-slope["slowest_3sigma_pct"], abs=0.01)


def test_extremes_just_past_the_row_are_refused():
    with pytest.raises(SolverError, match="softstart_ramp.yaml: tolerance.slope_pct: with A1's offset .* an array unit"):
        solver.slope_extremes(sized(first_stage_limit() * 1.001), read_target(TARGET))


# the worst extreme named in both orders, the slope centred off the middle either way
@pytest.mark.parametrize("shift, extreme", [(1.01, "fastest"), (0.99, "slowest")])
def test_worst_extreme_is_named(shift, extreme):
    entry = sized(first_stage_limit() * 0.9)
    entry["slope"]["centring"] *= shift
    entry["slope"]["fast"] *= shift
    entry["slope"]["slow"] *= shift
    with pytest.raises(SolverError, match=f"at its {extreme} extreme"):
        solver.slope_extremes(entry, read_target(TARGET))


# the locked target: the sized spreads within the allowance, and the extremes inside the row
def test_locked_target_keeps_its_extremes_inside():
    _, sizing = built()
    slope = sizing["slope"]
    print(slope)
    first = 3 * sizing["feed"]["ratio_sigma_pct"]
    unit = 3 * array.copy_sigma_pct(sizing["array"])
    assert slope["first_stage_sized_3sigma_pct"] == pytest.approx(first, rel=1e-9)
    assert slope["unit_3sigma_pct"] == pytest.approx(unit, rel=1e-9)
    assert math.hypot(first, unit, solver.OFFSET_SLOPE_ERROR_PCT) <= slope["random_3sigma_pct"] * (1 + 1e-9)
    assert slope["margin_pct"] >= 0
    assert max(slope["fastest_3sigma_pct"], -slope["slowest_3sigma_pct"]) <= 25.0


# the comparators' load: four inputs read from the tables, and the slope centred with it
def test_comparator_load_against_the_bench():
    tables, _ = built()
    load = comparator.ramp_load_farad(tables, ROOT / "cells" / "ss_cmp.spice", comparator.TYPICAL)
    print(f"load {load * 1e15:.1f} fF; the four-comparator bench drew 107 fF at tt")
    assert 107e-15 * 0.9 < load < 107e-15 * 1.3


def test_load_lowers_c2_and_keeps_the_unit_current():
    target = read_target(TARGET)
    bare, loaded = solver.solve(target), solver.solve(target, 0.25e-12)
    assert loaded["c2"]["budget_farad"] == pytest.approx(bare["c2"]["budget_farad"] - 0.25e-12, rel=1e-3)
    assert loaded["c2"]["load_farad"] == 0.25e-12
    ramp = loaded["c2"]["farad"] + 0.25e-12
    assert loaded["slope"]["typical_mv_per_us"][0] == pytest.approx(
        loaded["currents"]["unit_a"] / ramp * 1e-3, rel=1e-9)


def test_missing_comparator_schematic_fails(tmp_path):
    tables, _ = built()
    with pytest.raises(comparator.ModelError, match="none.spice"):
        comparator.ramp_load_farad(tables, tmp_path / "none.spice", comparator.TYPICAL)


# first stage: the least gate area whose ratio spread fits, the PMOS share first
def fake_sigma(table):
    def sigma(tables, fit, length, width, current, device="pmos", fingers=1):
        return table.get((device, width * fingers, length), 5.0)
    return sigma


def test_first_stage_takes_the_least_area(monkeypatch):
    table = {("pmos", 1.0, 10.0): 0.62, ("pmos", 2.0, 10.0): 0.4, ("pmos", 1.0, 40.0): 0.2,
             ("nmos", 5.0, 20.0): 0.55, ("nmos", 5.0, 40.0): 0.3, ("nmos", 10.0, 40.0): 0.1}
    monkeypatch.setattr(array, "unit_sigma_pct", fake_sigma(table))
    monkeypatch.setattr(feed, "margin", lambda *arguments: 500.0)
    monkeypatch.setattr(feed, "margins", lambda *arguments: (500.0, 500.0))
    sizing = {"mirror": {"first": 7}, "currents": {"reference_a": 1e-6}}
    stage = feed.size(sizing, None, None, CORNERS, 0.7)
    print(stage)
    # 1 by 10 um leaves only the 10 by 40 um sink (880 um2), 1 by 40 um takes 520 um2, and
    # 2 by 10 um with the 5 by 20 um sink 360 um2
    assert (stage["pmos"]["w_um"], stage["pmos"]["l_um"]) == (2.0, 10.0)
    assert (stage["nmos"]["w_um"], stage["nmos"]["l_um"]) == (5.0, 20.0)
    assert stage["gate_um2"] == pytest.approx(360.0)
    assert stage["ratio_sigma_pct"] == pytest.approx(math.hypot(0.4 * math.sqrt(8 / 7), 0.55), rel=1e-9)
    assert stage["ratio_sigma_pct"] <= 0.7


def test_first_stage_with_no_fit_is_refused(monkeypatch):
    monkeypatch.setattr(array, "unit_sigma_pct", fake_sigma({("pmos", 1.0, 10.0): 0.6}))
    monkeypatch.setattr(feed, "margin", lambda *arguments: 500.0)
    sizing = {"mirror": {"first": 7}, "currents": {"reference_a": 1e-6}}
    with pytest.raises(FeedError, match="no nmos unit keeps 142.9 nA within 0.28"):
        feed.size(sizing, None, None, CORNERS, 0.7)


# a garbled or missing fit stops the size command, naming the file, with nothing written
@pytest.mark.parametrize("fit, message", [
    (CASES / "garbled_pelgrom.json", "the fit is garbled"),
    (CASES / "none.json", "make pelgrom"),
])
def test_size_command_needs_a_good_fit(tmp_path, capsys, fit, message):
    arguments = dict(zip(BUILT[::2], BUILT[1::2]))
    arguments["--fit"] = str(fit)
    out = tmp_path / "sizing.json"
    flat = [word for pair in arguments.items() for word in pair]
    assert main(["size", str(TARGET), "--out", str(out), *flat]) == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error and str(fit) in error
    assert not out.exists()


# The array and the first stage share slope 1's budget, at the least gate area of the two together,
# whichever of them is the cheaper one to enlarge. Array units: 0.6 % (100 um2) or 0.4 % (300 um2).
@pytest.mark.parametrize("feed_cost, chosen", [(1000.0, 0.4), (100.0, 0.6)])
def test_split_takes_the_least_area_in_both_orders(monkeypatch, feed_cost, chosen):
    units = {0.6: 100.0, 0.4: 300.0}
    monkeypatch.setattr(array, "unit_sigma_pct", lambda tables, fit, length, width, current, device="pmos",
                        fingers=1: 0.6 if width * length < 50 else 0.4)

    def array_size(sizing, tables, fit, corners, limit_pct=None):
        sigma = max(value for value in units if value <= limit_pct)
        return {"mirror": {"sigma_pct": sigma, "w_um": sigma, "l_um": 1.0}, "reference_units": 6,
                "gate_um2": units[sigma]}

    # the first stage costs feed_cost um2 for each 0.1 % it is brought below 0.8 %
    def feed_size(sizing, tables, fit, corners, limit):
        return {"gate_um2": max(0.0, 0.8 - limit) * 10 * feed_cost, "limit": limit}

    monkeypatch.setattr(array, "size", array_size)
    monkeypatch.setattr(feed, "size", feed_size)
    sizing = {"slope": {"random_3sigma_pct": 2.7}, "currents": {"unit_a": 24e-9}}
    cells, stage = feed.split(sizing, None, None, CORNERS)
    print(cells, stage)
    assert cells["mirror"]["sigma_pct"] == chosen
    rest = (0.9 ** 2 - (solver.OFFSET_SLOPE_ERROR_PCT / 3) ** 2 - (chosen * math.sqrt(7 / 6)) ** 2) ** 0.5
    assert stage["limit"] == pytest.approx(rest, rel=1e-9)


def test_split_with_no_room_for_the_first_stage_is_refused(monkeypatch):
    monkeypatch.setattr(array, "unit_sigma_pct", lambda *arguments, **keywords: 1.0)
    monkeypatch.setattr(array, "size", lambda sizing, tables, fit, corners, limit_pct=None:
                        {"mirror": {"sigma_pct": 1.0, "w_um": 1.0, "l_um": 40.0}, "reference_units": 6,
                         "gate_um2": 100.0})
    sizing = {"slope": {"random_3sigma_pct": 2.7}, "currents": {"unit_a": 24e-9}, "target": "here.yaml"}
    with pytest.raises(SolverError, match="here.yaml: tolerance.slope_pct: no array unit and first stage keep slope "
                                          "1's spread within 0.9 %"):
        feed.split(sizing, None, None, CORNERS)
