# Reference-path solver and the generated netlists
import json
from pathlib import Path

import pytest

from jinn_slope import comparator, generate, report, solver
from jinn_slope.cli import main, size_block
from jinn_slope.lookup import Tables
from jinn_slope.netlist import subcircuit
from jinn_slope.solver import SolverError
from jinn_slope.target import read_target

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "targets" / "softstart_ramp.yaml"
CASES = ROOT / "tests" / "cases" / "targets"
TABLES = ROOT / "build" / "tables"
FIT = TABLES / "pelgrom.json"
LIMITS = ROOT / "signoff" / "softstart_ramp.limits.toml"
BUILT = ["--tables", str(TABLES), "--fit", str(FIT), "--limits", str(LIMITS)]


@pytest.fixture(scope="module")
def sizing():
    return size_block(read_target(TARGET), Tables(TABLES), comparator.read_fit(FIT), report.corners(LIMITS))


# Hand figure: the spread of 1/(R C) with the line-width delta on the bcs and wcs corners, the
# comparators' load a share of the ramp's capacitance that the MIM corners leave alone, and the
# slope centred so that the row's allowance on top puts both extremes on the row.
def test_spread_against_the_hand_figure(sizing):
    cold, hot = -40 - 27, 85 - 27
    share = sizing["c2"]["load_farad"] / (sizing["c2"]["farad"] + sizing["c2"]["load_farad"])
    fast = 1 / ((234 / 260) * (1 + 170e-6 * cold + 0.4e-6 * cold ** 2) * (2.012 / 2.048) * (1 - 0.1 * (1 - share)))
    slow = 1 / ((286 / 260) * (1 + 170e-6 * hot + 0.4e-6 * hot ** 2) * (2.012 / 1.988) * (1 + 0.1 * (1 - share)))
    ratio = slow * 1.25 / (fast * 0.75)
    allowance = (ratio - 1) / (ratio + 1)
    centring = 2 / (fast * (1 + allowance) + slow * (1 - allowance))
    spread = max(fast * centring - 1, 1 - slow * centring) * 100
    slope = sizing["slope"]
    print(f"hand: centring {centring:.4f}, spread {spread:.2f} %, allowance {allowance * 100:.2f} %; solver: "
          f"{slope['centring']:.4f}, {slope['spread_pct']:.2f} %, {slope['allowance_pct']:.2f} %")
    assert slope["centring"] == pytest.approx(centring, abs=0.001)
    assert slope["spread_pct"] == pytest.approx(spread, abs=0.1)
    assert slope["allowance_pct"] == pytest.approx(allowance * 100, abs=0.05)
    assert slope["fast"] * (1 + allowance) == pytest.approx(1.25, abs=1e-3)


def test_typical_slopes_follow_the_units(sizing):
    typical = sizing["slope"]["typical_mv_per_us"]
    centring = sizing["slope"]["centring"]
    for value, target in zip(typical, (2.5, 5.0, 7.5, 12.5)):
        assert value == pytest.approx(target * centring, rel=1e-3)
    assert sizing["mirror"]["ratio"] == sizing["mirror"]["first"] * sizing["mirror"]["second"]
    current = sizing["currents"]
    assert current["unit_a"] * sizing["mirror"]["ratio"] == pytest.approx(current["reference_a"], rel=1e-9)
    assert 0.8e-6 < current["reference_a"] < 1.2e-6


# C2 tiles within the MIM.g side of 75 um, just either side of one tile's largest value
def test_one_tile_up_to_its_largest():
    largest = solver.cmim_farad(75.0, 75.0)
    tiles, side = solver.c2_tiles(largest * 0.9999)
    assert tiles == 1 and side <= 75.0
    tiles, side = solver.c2_tiles(largest * 1.0001)
    assert tiles == 2 and side <= 75.0


def test_ten_picofarad_takes_two_tiles(sizing):
    c2 = sizing["c2"]
    assert c2["tiles"] == 2 and c2["w_um"] == c2["l_um"] <= 75.0
    assert c2["farad"] + c2["load_farad"] == pytest.approx(10e-12, rel=1e-3)
    assert 0.08e-12 < c2["load_farad"] < 0.2e-12


# string units and mirror stages
@pytest.mark.parametrize("breakpoints, units, taps", [
    ((0.4, 0.5, 0.7), 10, [4, 5, 7]),
    ((0.25, 0.5, 0.75), 4, [1, 2, 3]),
    ((0.5,), 2, [1]),
])
def test_string_units(breakpoints, units, taps):
    assert solver.string_units(breakpoints, "here") == (units, taps)


def test_breakpoint_off_every_tap_is_refused():
    with pytest.raises(SolverError, match="breakpoints_of_vref"):
        solver.string_units((0.3333, 0.5, 0.7), "here")


@pytest.mark.parametrize("value, ratio, stages", [
    (41.6, 42, (7, 6)), (40.4, 40, (8, 5)), (41.0, 40, (8, 5)), (4.0, 4, (2, 2)), (1.0, 4, (2, 2)),
    (300.0, 256, (16, 16)),
])
def test_nearest_ratio(value, ratio, stages):
    assert solver.nearest_ratio(value) == (ratio, stages)


def test_prime_ratio_has_no_stages():
    assert solver.mirror_stages(41) is None and solver.mirror_stages(34) is None


# The target's tolerance, just either side of what the passives, the output conductance and A1's
# offset need. tight_slope.yaml asks for 23.15 %, which leaves the first stage nothing.
@pytest.mark.parametrize("tolerance, refused", [("23.15", True), ("23.16", False)])
def test_slope_tolerance_either_side(tmp_path, tolerance, refused):
    text = (CASES / "tight_slope.yaml").read_text().replace("slope_pct: 23.15", f"slope_pct: {tolerance}")
    path = tmp_path / "tight_slope.yaml"
    path.write_text(text)
    if refused:
        with pytest.raises(SolverError, match="tight_slope.yaml: tolerance.slope_pct: the passives spread"):
            solver.solve(read_target(path))
    else:
        slope = solver.solve(read_target(path))["slope"]
        assert solver.OFFSET_SLOPE_ERROR_PCT < slope["random_3sigma_pct"] < solver.OFFSET_SLOPE_ERROR_PCT + 0.02


# the commands, which write nothing on bad input
@pytest.mark.parametrize("case, key", [
    ("tight_slope.yaml", "tolerance.slope_pct"),
    ("third_breakpoints.yaml", "breakpoints_of_vref"),
    ("unit_in_value.yaml", "vref_v"),
    ("absent.yaml", "absent.yaml"),
])
def test_size_command_refuses_bad_targets(tmp_path, capsys, case, key):
    out = tmp_path / "sizing.json"
    assert main(["size", str(CASES / case), "--out", str(out), *BUILT]) == 2
    error = capsys.readouterr().err
    print(error)
    assert key in error and str(CASES / case) in error
    assert not out.exists()


def test_size_and_netlist_commands(tmp_path):
    out = tmp_path / "sizing.json"
    assert main(["size", str(TARGET), "--out", str(out), *BUILT]) == 0
    written = json.loads(out.read_text())
    assert written["generated_by"].startswith("jinn-slope size")
    assert written["array"]["sources"] == 5 and written["array"]["reference_units"] == 6
    assert main(["netlist", str(out), "--out", str(tmp_path / "cells")]) == 0
    for cell in generate.CELLS:
        text = (tmp_path / "cells" / f"{cell}.spice").read_text()
        assert text.splitlines()[1].startswith("* Generated by jinn-slope netlist")
        assert " m=" not in text


@pytest.mark.parametrize("text, message", [
    ("{not json", "not JSON"),
    ("[]", "key 'string' is missing"),
    ('{"string": {}, "c2": {}, "array": {}, "mirror": {}, "hold": {}, "feed": {}, "bias": {}, "charge": {}, '
     '"comparator": {}}', "missing or garbled"),
])
def test_netlist_command_refuses_a_bad_sizing(tmp_path, capsys, text, message):
    path = tmp_path / "sizing.json"
    path.write_text(text)
    assert main(["netlist", str(path), "--out", str(tmp_path / "cells")]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


@pytest.mark.parametrize("option, message", [("--tables", "make tables"), ("--fit", "make pelgrom")])
def test_size_command_needs_the_tables_and_the_fit(tmp_path, capsys, option, message):
    arguments = dict(zip(BUILT[::2], BUILT[1::2]))
    arguments[option] = str(tmp_path / "none")
    out = tmp_path / "sizing.json"
    flat = [word for pair in arguments.items() for word in pair]
    assert main(["size", str(TARGET), "--out", str(out), *flat]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_netlist_of_a_missing_sizing(tmp_path, capsys):
    assert main(["netlist", str(tmp_path / "none.json"), "--out", str(tmp_path / "cells")]) == 2
    assert "make sizing" in capsys.readouterr().err


# the string's wiring
def test_string_taps_count_units_from_the_bottom(sizing, tmp_path):
    generate.write(generate.render(sizing, "sizing.json", "test"), tmp_path)
    ports, body = subcircuit(tmp_path / "ss_string.spice", "ss_string")
    assert ports == ["TOP", "TAP1", "TAP2", "TAP3", "VSS"]
    units = [line.split() for line in body.splitlines() if line.startswith("XR") and not line.startswith("XRD")]
    assert len(units) == 10
    below = {}
    for name, top, bottom, bulk, model, *_ in units:
        assert model == "rppd" and bulk == "VSS"
        below[top] = bottom
    level, node = 0, "TOP"
    levels = {}
    while node != "VSS":
        levels[node] = 10 - level
        node, level = below[node], level + 1
    assert (levels["TAP1"], levels["TAP2"], levels["TAP3"]) == (4, 5, 7)


def test_committed_views_equal_the_generated(sizing, tmp_path):
    generate.write(generate.render(sizing, "build/sizing/softstart_ramp.json",
                                   "jinn-slope netlist build/sizing/softstart_ramp.json --out build/netlist"),
                   tmp_path)
    for cell in generate.CELLS:
        assert (tmp_path / f"{cell}.spice").read_text() == (ROOT / "cells" / f"{cell}.spice").read_text()
