# Soft-start ramp target
import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

KIT = "ihp-sg13g2"
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "resistor": "rppd", "capacitor": "cap_cmim"}
KEYS = ("block", "kit", "devices", "vref_v", "breakpoints_of_vref", "slopes_mv_per_us", "supply_v",
        "logic_supply_v", "temperature_c", "budget", "tolerance", "monte_carlo")
SUPPLY_V = (2.7, 3.6)
LOGIC_SUPPLY_V = (1.0, 1.5)
TEMPERATURE_C = (-40.0, 125.0)
MAX_UNITS = 16
RATIO_TOLERANCE = 1e-6

# A1 has a PMOS input pair, so vref_v is kept low enough to leave it headroom under the supply
VREF_MAX_V = 1.0


class TargetError(Exception):
    pass


@dataclass(frozen=True)
class Bounds:
    min: float
    max: float


@dataclass(frozen=True)
class Budget:
    current_ua: float
    area_mm2: float
    shutdown_current_na: float


@dataclass(frozen=True)
class Tolerance:
    slope_pct: float
    slope_ratio_pct: float
    trip_mv: float
    step_mv: float


@dataclass(frozen=True)
class MonteCarlo:
    samples: int
    seed: int


@dataclass(frozen=True)
class Target:
    path: Path
    block: str
    kit: str
    devices: dict
    vref_v: float
    breakpoints_of_vref: tuple
    slopes_mv_per_us: tuple
    supply_v: Bounds
    logic_supply_v: Bounds
    temperature_c: Bounds
    budget: Budget
    tolerance: Tolerance
    monte_carlo: MonteCarlo


@dataclass(frozen=True)
class Segment:
    index: int
    start_v: float
    end_v: float
    slope_mv_per_us: float
    duration_us: float
    units: int


@dataclass(frozen=True)
class Timing:
    segments: tuple
    total_us: float
    units_added: tuple


class _Loader(yaml.SafeLoader):
    pass


def _unique_mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        if isinstance(key_node, yaml.ScalarNode) and key_node.tag != "tag:yaml.org,2002:merge":
            if key_node.value in seen:
                raise yaml.constructor.ConstructorError(None, None, f"key {key_node.value!r} is given twice",
                                                        key_node.start_mark)
            seen.add(key_node.value)
    return loader.construct_mapping(node, deep=deep)


# Refuse repeated keys, which PyYAML would otherwise settle silently by keeping the last one
_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _unique_mapping)

# PyYAML reads 3e-2 as a string because YAML 1.1 wants a decimal point, so read it as a number like YAML 1.2
_Loader.add_implicit_resolver("tag:yaml.org,2002:float", re.compile(r"^[-+]?[0-9][0-9_]*(?:\.[0-9_]*)?[eE][-+]?[0-9]+$"),
                              list("-+0123456789"))


def _shown(value):
    if isinstance(value, dict):
        return "a mapping"
    if isinstance(value, list):
        return "a list"
    if value is None:
        return "nothing"
    return repr(value)


class _Checker:
    def __init__(self, path):
        self.path = path

    def fail(self, key, message):
        raise TargetError(f"{self.path}: {key}: {message}")

    def expect(self, key, expected, value):
        self.fail(key, f"expected {expected}, got {_shown(value)}")

    def mapping(self, value, key, names):
        if not isinstance(value, dict):
            self.expect(key, f"a mapping of {', '.join(names)}", value)
        prefix = "" if key == "top level" else f"{key}."
        for name in value:
            if name not in names:
                self.fail(f"{prefix}{name}", f"unknown key, expected one of {', '.join(names)}")
        for name in names:
            if name not in value:
                self.fail(f"{prefix}{name}", f"missing, expected all of {', '.join(names)}")
        return value

    def sequence(self, value, key):
        if not isinstance(value, list):
            self.expect(key, "a list of numbers", value)
        return value

    def number(self, value, key, expected, fits):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not fits(value):
            self.expect(key, expected, value)
        return float(value)

    def integer(self, value, key, expected, fits):
        if isinstance(value, bool) or not isinstance(value, int) or not fits(value):
            self.expect(key, expected, value)
        return value

    def positive(self, data, key, name, unit):
        return self.number(data[name], f"{key}.{name}", f"a number above 0 {unit}", lambda x: x > 0)

    def bounds(self, value, key, unit, low, high):
        data = self.mapping(value, key, ("min", "max"))
        expected = f"a number from {low:g} to {high:g} {unit}"
        least = self.number(data["min"], f"{key}.min", expected, lambda x: low <= x <= high)
        most = self.number(data["max"], f"{key}.max", expected, lambda x: low <= x <= high)
        if most <= least:
            self.expect(f"{key}.max", f"above {key}.min ({least:g} {unit})", most)
        return Bounds(least, most)


def _units(check, slopes):
    """Current units per segment, each slope being a whole multiple of the first."""
    units = []
    for index, slope in enumerate(slopes):
        key = f"slopes_mv_per_us[{index}]"
        ratio = slope / slopes[0]
        count = round(ratio)
        if not 1 <= count <= MAX_UNITS or abs(ratio - count) > RATIO_TOLERANCE * count:
            check.fail(key, f"{slope:g} mV/us is {ratio:.4g} times the first slope, expected the slopes to be "
                            f"integer multiples of the first, from 1 to {MAX_UNITS} times")
        if units and count < units[-1]:
            check.fail(key, f"{slope:g} mV/us falls below slopes_mv_per_us[{index - 1}], expected no segment "
                            f"to have a smaller slope than the one before")
        units.append(count)
    return units


def read_target(path):
    """The checked soft-start ramp target of one YAML file."""
    path = Path(path)
    check = _Checker(path)

    # Read the file
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise TargetError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TargetError(f"{path}: not UTF-8 text") from None
    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        problem = getattr(error, "problem", None) or str(error)
        where = f"line {mark.line + 1}, column {mark.column + 1}: " if mark else ""
        raise TargetError(f"{path}: YAML syntax: {where}{problem}") from None
    if not isinstance(data, dict):
        check.expect("top level", "a mapping of target keys", data)
    check.mapping(data, "top level", KEYS)

    # Check the block and kit
    block = data["block"]
    if not isinstance(block, str) or not block.strip():
        check.expect("block", "a non-empty name", block)
    if data["kit"] != KIT:
        check.expect("kit", f"{KIT}, the only kit installed", data["kit"])
    devices = check.mapping(data["devices"], "devices", tuple(DEVICES))
    for role, model in DEVICES.items():
        if devices[role] != model:
            check.expect(f"devices.{role}", model, devices[role])

    # Check supplies and temperature
    supply = check.bounds(data["supply_v"], "supply_v", "V", *SUPPLY_V)
    logic = check.bounds(data["logic_supply_v"], "logic_supply_v", "V", *LOGIC_SUPPLY_V)
    temperature = check.bounds(data["temperature_c"], "temperature_c", "C", *TEMPERATURE_C)

    # Check the ramp shape
    vref = check.number(data["vref_v"], "vref_v",
                        f"a number above 0 and at most {VREF_MAX_V:g} V", lambda x: 0 < x <= VREF_MAX_V)
    breakpoints = []
    for index, value in enumerate(check.sequence(data["breakpoints_of_vref"], "breakpoints_of_vref")):
        key = f"breakpoints_of_vref[{index}]"
        point = check.number(value, key, "a fraction of vref_v above 0 and below 1", lambda x: 0 < x < 1)
        if breakpoints and point <= breakpoints[-1]:
            check.expect(key, f"above breakpoints_of_vref[{index - 1}] ({breakpoints[-1]:g})", point)
        breakpoints.append(point)
    values = check.sequence(data["slopes_mv_per_us"], "slopes_mv_per_us")
    if len(values) != len(breakpoints) + 1:
        check.fail("slopes_mv_per_us", f"expected {len(breakpoints) + 1} slopes, one for each segment "
                                       f"around the {len(breakpoints)} breakpoints, got {len(values)}")
    slopes = tuple(check.number(value, f"slopes_mv_per_us[{index}]", "a number above 0 mV/us", lambda x: x > 0)
                   for index, value in enumerate(values))
    _units(check, slopes)

    # Check budget, tolerance and Monte Carlo
    spend = check.mapping(data["budget"], "budget", ("current_ua", "area_mm2", "shutdown_current_na"))
    budget = Budget(check.positive(spend, "budget", "current_ua", "uA"),
                    check.positive(spend, "budget", "area_mm2", "mm2"),
                    check.positive(spend, "budget", "shutdown_current_na", "nA"))
    allowed = check.mapping(data["tolerance"], "tolerance", ("slope_pct", "slope_ratio_pct", "trip_mv", "step_mv"))
    percent = {name: check.number(allowed[name], f"tolerance.{name}", "a number above 0 and below 100 %",
                                  lambda x: 0 < x < 100)
               for name in ("slope_pct", "slope_ratio_pct")}
    tolerance = Tolerance(percent["slope_pct"], percent["slope_ratio_pct"],
                          check.positive(allowed, "tolerance", "trip_mv", "mV"),
                          check.positive(allowed, "tolerance", "step_mv", "mV"))
    runs = check.mapping(data["monte_carlo"], "monte_carlo", ("samples", "seed"))
    monte_carlo = MonteCarlo(check.integer(runs["samples"], "monte_carlo.samples", "an integer of at least 2",
                                           lambda x: x >= 2),
                             check.integer(runs["seed"], "monte_carlo.seed", "an integer of at least 0",
                                           lambda x: x >= 0))

    return Target(path, block, KIT, dict(devices), vref, tuple(breakpoints), slopes, supply, logic, temperature,
                  budget, tolerance, monte_carlo)


def implied_timing(target):
    """Span, duration and charging units of every ramp segment."""
    units = _units(_Checker(target.path), target.slopes_mv_per_us)
    edges = [0.0] + [point * target.vref_v for point in target.breakpoints_of_vref] + [target.vref_v]
    segments = tuple(Segment(index + 1, edges[index], edges[index + 1], slope,
                             (edges[index + 1] - edges[index]) * 1e3 / slope, units[index])
                     for index, slope in enumerate(target.slopes_mv_per_us))
    added = tuple(later - earlier for earlier, later in zip(units, units[1:]))
    return Timing(segments, sum(segment.duration_us for segment in segments), added)


def timing_table(timing):
    """Plain text table of the ramp segments and the total time."""
    rows = [f"{'segment':>7}  {'ramp V':<14}  {'slope mV/us':>11}  {'duration us':>11}  {'units on C2':>11}"]
    for segment in timing.segments:
        rows.append(f"{segment.index:>7}  {segment.start_v:.3f} to {segment.end_v:.3f}  "
                    f"{segment.slope_mv_per_us:>11.3f}  {segment.duration_us:>11.3f}  {segment.units:>11}")
    rows.append(f"{'total':>7}  {'':<14}  {'':>11}  {timing.total_us:>11.3f}")
    return "\n".join(rows)
