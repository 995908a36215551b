# Reset switch and hold clamp
import json
from pathlib import Path

import pytest

from jinn_slope import generate, hold, report
from jinn_slope.comparator import Corner
from jinn_slope.hold import HoldError
from jinn_slope.lookup import Tables
from jinn_slope.netlist import devices, rating_faults

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
SIZING = ROOT / "build" / "sizing" / "softstart_ramp.json"


def built():
    if not (TABLES / "manifest.json").is_file() or not SIZING.is_file():
        pytest.fail("run 'make tables pelgrom sizing' first")
    return Tables(TABLES), json.loads(SIZING.read_text())


# fewest fingers within the target, just met or just missed, with the worst corner first or last
@pytest.mark.parametrize("times, fingers", [
    ({"tt": 20.0, "ss": 10.0}, 2),
    ({"tt": 10.0, "ss": 20.0}, 2),
    ({"tt": 20.001, "ss": 10.0}, 3),
])
def test_fewest_fingers_within_the_target(times, fingers):
    figure = lambda count: {name: value / count for name, value in times.items()}
    assert hold.fingers_for(figure, 10.0, "a switch")[0] == fingers


@pytest.mark.parametrize("times, worst", [({"tt": 1e3, "ss": 2e3}, "ss"), ({"tt": 2e3, "ss": 1e3}, "tt")])
def test_no_finger_count_is_refused(times, worst):
    figure = lambda count: {name: value / count for name, value in times.items()}
    with pytest.raises(HoldError, match=f"a switch of 20 fingers takes 100 us at {worst}"):
        hold.fingers_for(figure, 10.0, "a switch")


# hand figures: the slope factors of "gm/ID tables", section "Looking up a point"
@pytest.mark.parametrize("device, temperature, slope", [
    ("nmos", -40, 1.33), ("nmos", 27, 1.36), ("nmos", 85, 1.40),
    ("pmos", -40, 1.50), ("pmos", 27, 1.54), ("pmos", 85, 1.59),
])
def test_slope_factor_against_the_table_of_peaks(device, temperature, slope):
    tables, _ = built()
    found = tables.slope_factor(device, "tt", temperature, 2.0, 0.8, vsb_v=0.0, w_um=5.0)
    assert found == pytest.approx(slope, abs=0.006)


def test_slope_factor_refuses_an_untabulated_finger():
    tables, _ = built()
    with pytest.raises(Exception, match="finger width 3 um is not tabulated"):
        tables.slope_factor("nmos", "tt", 27, 2.0, 0.8, vsb_v=0.0, w_um=3.0)


def test_locked_target_sizes_both_switches():
    tables, sizing = built()
    switches = sizing["hold"]
    print(switches)
    assert max(switches["reset"]["us"].values()) <= hold.RESET_TARGET_US
    assert max(switches["clamp"]["us"].values()) <= hold.CLAMP_TARGET_US
    corners = report.corners(ROOT / "signoff" / "softstart_ramp.limits.toml")
    again = hold.size(sizing, tables, corners, 0.4)
    assert again["reset"]["ng"] == switches["reset"]["ng"] and again["clamp"]["ng"] == switches["clamp"]["ng"]


def test_clamp_is_slowest_at_the_slow_cold_corner():
    _, sizing = built()
    times = sizing["hold"]["clamp"]["us"]
    assert max(times, key=times.get) == "ss_cold_lowrc"


def test_hold_netlist(tmp_path):
    _, sizing = built()
    generate.write(generate.render(sizing, "sizing.json", "test"), tmp_path)
    items = {item["name"]: item for item in devices(tmp_path / "ss_hold.spice", "ss_hold")}
    assert set(items) == {"XRS", "XCL"} and rating_faults(list(items.values())) == []
    assert items["XRS"]["nets"] == ["RAMP", "RST", "VSS", "VSS"]
    assert items["XCL"]["nets"] == ["RAMP", "HOLD", "VREF", "VSS"]
    assert items["XCL"]["w"] / items["XCL"]["ng"] == hold.CLAMP_FINGER_UM
