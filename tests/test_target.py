# Soft-start ramp target and its timing
from pathlib import Path

import pytest
import yaml

from jinn_slope.cli import main
from jinn_slope.target import TargetError, implied_timing, read_target, timing_table

ROOT = Path(__file__).resolve().parent.parent
LOCKED = ROOT / "targets" / "softstart_ramp.yaml"
CASES = ROOT / "tests" / "cases" / "targets"
DROP = object()


def altered(tmp_path, key, value):
    """The locked target with one key changed or dropped, written to tmp_path."""
    data = yaml.safe_load(LOCKED.read_text())
    *parents, last = key.split(".")
    place = data
    for name in parents:
        place = place[name]
    if value is DROP:
        del place[last]
    else:
        place[last] = value
    path = tmp_path / "target.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused(path, key):
    with pytest.raises(TargetError) as caught:
        read_target(path)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{path}: {key}: ")
    return message


def test_locked_target_timing():
    target = read_target(LOCKED)
    timing = implied_timing(target)
    print(timing_table(timing))
    assert target.block == "softstart_ramp" and target.vref_v == 0.4
    assert [segment.start_v for segment in timing.segments] == pytest.approx([0.0, 0.16, 0.20, 0.28])
    assert [segment.end_v for segment in timing.segments] == pytest.approx([0.16, 0.20, 0.28, 0.40])
    assert [segment.duration_us for segment in timing.segments] == pytest.approx([64.0, 8.0, 10.667, 9.6], abs=1e-3)
    assert timing.total_us == pytest.approx(92.267, abs=1e-3)
    assert [segment.units for segment in timing.segments] == [1, 2, 3, 5]
    assert timing.units_added == (1, 1, 2)


def test_command_prints_the_timing(capsys):
    assert main(["timing", str(LOCKED)]) == 0
    captured = capsys.readouterr()
    print(captured.out)
    assert captured.err == ""
    rows = [line.split() for line in captured.out.splitlines()]
    assert rows[1] == ["1", "0.000", "to", "0.160", "2.500", "64.000", "1"]
    assert rows[2] == ["2", "0.160", "to", "0.200", "5.000", "8.000", "2"]
    assert rows[3] == ["3", "0.200", "to", "0.280", "7.500", "10.667", "3"]
    assert rows[4] == ["4", "0.280", "to", "0.400", "12.500", "9.600", "5"]
    assert rows[5] == ["total", "92.267"]


@pytest.mark.parametrize("key, value, path", [
    ("block", "", "block"),
    ("block", 7, "block"),
    ("kit", "nokit", "kit"),
    ("devices.nmos", "sg13_lv_nmos", "devices.nmos"),
    ("devices.capacitor", "cap_rfcmim", "devices.capacitor"),
    ("devices.capacitor", DROP, "devices.capacitor"),
    ("devices.inductor", "ind", "devices.inductor"),
    ("vref_v", 0, "vref_v"),
    ("vref_v", -0.4, "vref_v"),
    ("vref_v", 1.01, "vref_v"),
    ("vref_v", 3.01, "vref_v"),
    ("vref_v", True, "vref_v"),
    ("vref_v", float("nan"), "vref_v"),
    ("vref_v", DROP, "vref_v"),
    ("breakpoints_of_vref", [0.0, 0.5, 0.7], "breakpoints_of_vref[0]"),
    ("breakpoints_of_vref", [0.4, 0.5, 1.0], "breakpoints_of_vref[2]"),
    ("breakpoints_of_vref", [0.4, 0.4, 0.7], "breakpoints_of_vref[1]"),
    ("breakpoints_of_vref", [0.5, 0.4, 0.7], "breakpoints_of_vref[1]"),
    ("breakpoints_of_vref", 0.4, "breakpoints_of_vref"),
    ("breakpoints_of_vref", [0.4, "0.5", 0.7], "breakpoints_of_vref[1]"),
    ("slopes_mv_per_us", [2.5, 0.0, 7.5, 12.5], "slopes_mv_per_us[1]"),
    ("slopes_mv_per_us", [0.0, 5.0, 7.5, 12.5], "slopes_mv_per_us[0]"),
    ("slopes_mv_per_us", [2.5, 5.0, 7.5], "slopes_mv_per_us"),
    ("slopes_mv_per_us", [2.5, 5.0, 7.5, 12.5, 15.0], "slopes_mv_per_us"),
    ("supply_v", {"min": 3.0, "max": 3.0}, "supply_v.max"),
    ("supply_v", {"min": 3.3, "max": 3.0}, "supply_v.max"),
    ("supply_v.max", 3.61, "supply_v.max"),
    ("supply_v.min", 2.69, "supply_v.min"),
    ("supply_v.typ", 3.3, "supply_v.typ"),
    ("supply_v", 3.3, "supply_v"),
    ("logic_supply_v.min", 0.99, "logic_supply_v.min"),
    ("logic_supply_v.max", 1.51, "logic_supply_v.max"),
    ("logic_supply_v", {"min": 1.2, "max": 1.2}, "logic_supply_v.max"),
    ("temperature_c.min", -41, "temperature_c.min"),
    ("temperature_c.max", 126, "temperature_c.max"),
    ("temperature_c.max", DROP, "temperature_c.max"),
    ("budget.current_ua", 0, "budget.current_ua"),
    ("budget.area_mm2", -0.03, "budget.area_mm2"),
    ("budget.shutdown_current_na", 0, "budget.shutdown_current_na"),
    ("budget.current_ma", 0.01, "budget.current_ma"),
    ("tolerance.slope_pct", 100, "tolerance.slope_pct"),
    ("tolerance.slope_ratio_pct", 100, "tolerance.slope_ratio_pct"),
    ("tolerance.slope_pct", 0, "tolerance.slope_pct"),
    ("tolerance.trip_mv", 0, "tolerance.trip_mv"),
    ("tolerance.step_mv", 0, "tolerance.step_mv"),
    ("monte_carlo.samples", 1, "monte_carlo.samples"),
    ("monte_carlo.samples", 40.0, "monte_carlo.samples"),
    ("monte_carlo.samples", True, "monte_carlo.samples"),
    ("monte_carlo.seed", -1, "monte_carlo.seed"),
    ("monte_carlo.seed", 1.5, "monte_carlo.seed"),
    ("monte_carlo", DROP, "monte_carlo"),
])
def test_just_past_each_limit_fails(tmp_path, key, value, path):
    refused(altered(tmp_path, key, value), path)


@pytest.mark.parametrize("slopes, path, words", [
    ([2.5, 6.0, 7.5, 12.5], "slopes_mv_per_us[1]", "integer multiples of the first"),
    ([2.5, 5.0, 7.5, 12.6], "slopes_mv_per_us[3]", "integer multiples of the first"),
    ([2.5, 5.0, 7.5, 42.5], "slopes_mv_per_us[3]", "from 1 to 16 times"),
    ([5.0, 2.5, 7.5, 12.5], "slopes_mv_per_us[1]", "integer multiples of the first"),
    ([2.5, 7.5, 5.0, 12.5], "slopes_mv_per_us[2]", "smaller slope than the one before"),
])
def test_slopes_off_the_unit_grid_fail(tmp_path, slopes, path, words):
    assert words in refused(altered(tmp_path, "slopes_mv_per_us", slopes), path)


@pytest.mark.parametrize("key, value", [
    ("vref_v", 1.0),
    ("vref_v", 1),
    ("breakpoints_of_vref", [0.001, 0.5, 0.999]),
    ("supply_v", {"min": 2.7, "max": 3.6}),
    ("logic_supply_v", {"min": 1.0, "max": 1.5}),
    ("temperature_c", {"min": -40, "max": 125}),
    ("tolerance.slope_pct", 99.9),
    ("tolerance.slope_ratio_pct", 0.1),
    ("monte_carlo.samples", 2),
    ("monte_carlo.seed", 0),
    ("slopes_mv_per_us", [2.5, 5.0, 7.5, 40.0]),
    ("slopes_mv_per_us", [0.1, 0.2, 0.3, 0.5]),
])
def test_just_inside_each_limit_passes(tmp_path, key, value):
    target = read_target(altered(tmp_path, key, value))
    print(f"{key} = {value}: {implied_timing(target).total_us:.3f} us")


def test_equal_slopes_add_no_unit(tmp_path):
    timing = implied_timing(read_target(altered(tmp_path, "slopes_mv_per_us", [2.5, 2.5, 7.5, 12.5])))
    print(timing_table(timing))
    assert timing.units_added == (0, 2, 2)


def test_exponent_without_point_is_a_number(tmp_path):
    path = tmp_path / "target.yaml"
    path.write_text(LOCKED.read_text().replace("area_mm2: 0.03", "area_mm2: 3e-2"))
    assert read_target(path).budget.area_mm2 == pytest.approx(0.03)


def test_repeated_key_fails(tmp_path):
    path = tmp_path / "target.yaml"
    path.write_text(LOCKED.read_text() + "vref_v: 0.5\n")
    with pytest.raises(TargetError, match="'vref_v' is given twice"):
        read_target(path)


@pytest.mark.parametrize("name, words", [
    ("syntax_error.yaml", "YAML syntax: line"),
    ("top_level_list.yaml", "top level: expected a mapping of target keys, got a list"),
    ("unit_in_value.yaml", "vref_v: expected a number"),
    ("misspelt_key.yaml", "slope_mv_per_us: unknown key"),
])
def test_garbled_file_fails(name, words):
    with pytest.raises(TargetError) as caught:
        read_target(CASES / name)
    print(caught.value)
    assert str(caught.value).startswith(f"{CASES / name}: ")
    assert words in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TargetError, match="absent.yaml"):
        read_target(tmp_path / "absent.yaml")


def test_other_block_is_refused():
    refused(ROOT / "targets" / "por_bor.yaml", "release_v")


def test_command_on_bad_target(tmp_path, monkeypatch, capsys):
    path = altered(tmp_path, "supply_v.max", 3.61)
    monkeypatch.chdir(tmp_path)
    assert main(["timing", str(path)]) == 2
    assert main(["timing", str(tmp_path / "absent.yaml")]) == 2
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert captured.err.splitlines()[0].startswith(f"jinn-slope: {path}: supply_v.max: ")
    assert "absent.yaml" in captured.err.splitlines()[1]
    assert sorted(tmp_path.iterdir()) == [path]
