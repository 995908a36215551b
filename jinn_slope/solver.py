# Closed-form sizing of the ramp's reference path
import json
import math

from jinn_slope.files import replace_text
from jinn_slope.target import implied_timing

NOMINAL_C = 27.0

# rppd as the kit's model computes it: the subcircuit and the model each widen the line by 6 nm,
# and each contact end adds 35 Ohm um over the width
RPPD_SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_WIDTH_OFFSET_UM = 0.012
RPPD_CONTACT_OHM_UM = 35.0
RPPD_TC = (170e-6, 0.4e-6)
RPPD_CONTACT_TC = -950e-6

# cap_cmim: area part scaled by the corner, edge part not
CMIM_AREA_F_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CMIM_EDGE_F_UM = 40e-18
CMIM_TC = (3.6e-6, 2e-9)

# Line-width delta of rppd on silicon, which the kit's corners leave out. It spreads the slope on
# top of the corners, so the solver centres the slope with it.
LINE_WIDTH_DELTA_UM = (-0.024, 0.036)

# choices of the plan
STRING_UNIT_W_UM = 2.0
STRING_DUMMIES = 2
MAX_STRING_UNITS = 40
REFERENCE_CURRENT_A = 1e-6
MIM_TILE_MAX_UM = 75.0
GRID_UM = 0.005
MIRROR_STAGE_RANGE = (2, 16)

# C2 is the largest capacitor within two budgets: its plates within C2's share of the area budget
# (7,200 of 30,000 um2 in the plan's area table), and the charging units of the last segment within
# their share of the supply budget (0.12 of 10 uA in the plan's current table).
C2_AREA_SHARE = 0.24
CHARGE_CURRENT_SHARE = 0.012

# slope error outside the passives, in %: A1's offset, mirror ratio and output conductance
OTHER_SLOPE_ERROR_PCT = 0.5 + 1.0 + 0.5


class SolverError(Exception):
    pass


def on_grid(value):
    return round(value / GRID_UM) * GRID_UM


def rppd_ohm(width, length, sheet="typ", temperature=NOMINAL_C, delta=0.0):
    """Resistance of one rppd body with its two contact ends."""
    step = temperature - NOMINAL_C
    body = RPPD_SHEET_OHM[sheet] * length / (width + delta + RPPD_WIDTH_OFFSET_UM)
    body *= 1 + RPPD_TC[0] * step + RPPD_TC[1] * step ** 2
    return body + 2 * RPPD_CONTACT_OHM_UM / width * (1 + RPPD_CONTACT_TC * step)


def cmim_farad(width, length, corner="typ", temperature=NOMINAL_C):
    """Capacitance of one cap_cmim of width by length um."""
    step = temperature - NOMINAL_C
    value = CMIM_AREA_F_UM2[corner] * width * length + CMIM_EDGE_F_UM * 2 * (width + length)
    return value * (1 + CMIM_TC[0] * step + CMIM_TC[1] * step ** 2)


def string_units(breakpoints, where):
    """Fewest units that put every breakpoint on a tap, and the taps counted from the bottom."""
    for count in range(2, MAX_STRING_UNITS + 1):
        taps = [point * count for point in breakpoints]
        if all(abs(tap - round(tap)) < 1e-9 for tap in taps):
            return count, [int(round(tap)) for tap in taps]
    raise SolverError(f"{where}: breakpoints_of_vref: no string of at most {MAX_STRING_UNITS} equal units "
                      f"puts every breakpoint on a tap")


def mirror_stages(ratio):
    """Two whole stage ratios, as even as possible, whose product is ratio, or None."""
    low, high = MIRROR_STAGE_RANGE
    pairs = [(first, ratio // first) for first in range(low, high + 1)
             if ratio % first == 0 and low <= ratio // first <= first]
    return min(pairs, key=lambda pair: pair[0] - pair[1]) if pairs else None


def nearest_ratio(value):
    """The mirror ratio nearest value that splits into two stages, with its stages."""
    low, high = MIRROR_STAGE_RANGE
    candidates = [ratio for ratio in range(low * low, high * high + 1) if mirror_stages(ratio)]
    ratio = min(candidates, key=lambda candidate: (abs(candidate - value), candidate))
    return ratio, mirror_stages(ratio)


class Reference:
    """String, C2 and mirror of one sizing, evaluated at any corner."""

    def __init__(self, units, length, tiles, side):
        self.units, self.length, self.tiles, self.side = units, length, tiles, side

    @classmethod
    def of(cls, sizing):
        return cls(sizing["string"]["units"], sizing["string"]["l_um"], sizing["c2"]["tiles"], sizing["c2"]["w_um"])

    def ohm_at(self, corner):
        """String resistance at a corner of the specification."""
        return self.string_ohm(corner.res, corner.temp)

    def string_ohm(self, sheet="typ", temperature=NOMINAL_C, delta=0.0):
        return self.units * rppd_ohm(STRING_UNIT_W_UM, self.length, sheet, temperature, delta)

    def c2_farad(self, corner="typ", temperature=NOMINAL_C):
        return self.tiles * cmim_farad(self.side, self.side, corner, temperature)


def spread(reference, temperatures):
    """Fastest and slowest slope against the typical, with the line-width delta on top of the corners."""
    nominal = reference.string_ohm() * reference.c2_farad()
    cold, hot = temperatures
    fast = nominal / (reference.string_ohm("bcs", cold, LINE_WIDTH_DELTA_UM[1]) * reference.c2_farad("bcs", cold))
    slow = nominal / (reference.string_ohm("wcs", hot, LINE_WIDTH_DELTA_UM[0]) * reference.c2_farad("wcs", hot))
    return fast, slow


def c2_tiles(target_farad):
    """Fewest equal square tiles of at most MIM_TILE_MAX_UM, on the grid, that add up to at most target_farad."""
    largest = cmim_farad(MIM_TILE_MAX_UM, MIM_TILE_MAX_UM)
    tiles = math.ceil(target_farad / largest)
    share = target_farad / tiles
    area, edge = CMIM_AREA_F_UM2["typ"], 4 * CMIM_EDGE_F_UM
    side = (-edge + math.sqrt(edge ** 2 + 4 * area * share)) / (2 * area)
    return tiles, math.floor(side / GRID_UM + 1e-9) * GRID_UM


def c2_budget(target, centring):
    """Largest C2 within the area and current budgets, and the budget key that bounds it."""
    plate_um2 = C2_AREA_SHARE * target.budget.area_mm2 * 1e6
    tiles = math.ceil(plate_um2 / MIM_TILE_MAX_UM ** 2)
    by_area = tiles * cmim_farad(math.sqrt(plate_um2 / tiles), math.sqrt(plate_um2 / tiles))
    units = max(segment.units for segment in implied_timing(target).segments)
    slope1 = target.slopes_mv_per_us[0] * 1e3
    by_current = CHARGE_CURRENT_SHARE * target.budget.current_ua * 1e-6 / (units * centring * slope1)
    if by_current <= by_area:
        return by_current, "budget.current_ua"
    return by_area, "budget.area_mm2"


def solve(target):
    """Size the string, C2 and the mirror ratio so that the typical slope sits at the centre of the spread."""
    where = str(target.path)
    timing = implied_timing(target)
    units, taps = string_units(target.breakpoints_of_vref, where)
    slope1 = target.slopes_mv_per_us[0] * 1e3
    cold, hot = target.temperature_c.min, target.temperature_c.max

    # centre the slope, take C2 from the budgets, then fit the unit length to the mirror ratio, until
    # the length settles
    length = 100.0
    centring = 2 / sum(spread(Reference(units, length, 1, MIM_TILE_MAX_UM), (cold, hot)))
    for _ in range(20):
        farad, bound = c2_budget(target, centring)
        tiles, side = c2_tiles(farad)
        reference = Reference(units, length, tiles, side)
        fast, slow = spread(reference, (cold, hot))
        centring = 2 / (fast + slow)
        unit_current = centring * slope1 * reference.c2_farad()
        ratio, stages = nearest_ratio(REFERENCE_CURRENT_A / unit_current)
        unit = target.vref_v / (ratio * unit_current) / units
        contacts = 2 * RPPD_CONTACT_OHM_UM / STRING_UNIT_W_UM
        if unit <= contacts:
            raise SolverError(f"{where}: vref_v: a string unit of {unit:.3g} Ohm is below its contact resistance")
        moved = on_grid((unit - contacts) * (STRING_UNIT_W_UM + RPPD_WIDTH_OFFSET_UM) / RPPD_SHEET_OHM["typ"])
        settled = abs(moved - length) < GRID_UM / 2
        length = moved
        if settled:
            break
    reference = Reference(units, length, tiles, side)
    fast, slow = spread(reference, (cold, hot))

    # hold the spread to the target's slope tolerance
    spread_pct = max(fast * centring - 1, 1 - slow * centring) * 100
    if spread_pct + OTHER_SLOPE_ERROR_PCT > target.tolerance.slope_pct:
        raise SolverError(f"{where}: tolerance.slope_pct: the passives spread the slope by {spread_pct:.1f} % "
                          f"and the rest by {OTHER_SLOPE_ERROR_PCT:g} %, beyond {target.tolerance.slope_pct:g} %")
    reference_current = target.vref_v / reference.string_ohm()
    unit_current = reference_current / ratio
    return {
        "block": target.block,
        "target": str(target.path),
        "string": {"units": units, "taps": taps, "dummies": STRING_DUMMIES, "w_um": STRING_UNIT_W_UM,
                   "l_um": length, "unit_ohm": rppd_ohm(STRING_UNIT_W_UM, length),
                   "total_ohm": reference.string_ohm()},
        "c2": {"tiles": tiles, "w_um": side, "l_um": side, "farad": reference.c2_farad(), "bound_by": bound,
               "budget_farad": farad},
        "mirror": {"ratio": ratio, "first": stages[0], "second": stages[1],
                   "units": [segment.units for segment in timing.segments]},
        "currents": {"reference_a": reference_current, "unit_a": unit_current},
        "slope": {"centring": centring, "fast": fast * centring, "slow": slow * centring,
                  "spread_pct": spread_pct, "other_pct": OTHER_SLOPE_ERROR_PCT,
                  "typical_mv_per_us": [units_on * unit_current / reference.c2_farad() * 1e-3
                                        for units_on in (segment.units for segment in timing.segments)]},
    }


# figures of the reference bench that the sizing predicts, with the tolerance it claims
FIGURES = {
    "string_kohm": ("kOhm", 0.5, "pct"),
    "tap1_mv": ("mV", 0.2, "abs"),
    "tap2_mv": ("mV", 0.2, "abs"),
    "tap3_mv": ("mV", 0.2, "abs"),
    "c2_pf": ("pF", 0.5, "pct"),
    "slope1_mv_per_us": ("mV/us", 0.5, "pct"),
}


def predict(sizing, corners):
    """Reference bench figures at each corner: string, taps, C2 and the slope of one unit."""
    string, ratio = sizing["string"], sizing["mirror"]["ratio"]
    reference = Reference.of(sizing)
    found = {}
    for corner in corners:
        ohm = reference.ohm_at(corner)
        farad = reference.c2_farad(corner.cap, corner.temp)
        figures = {"string_kohm": ohm / 1e3, "c2_pf": farad * 1e12,
                   "slope1_mv_per_us": corner.vref / ohm / ratio / farad * 1e-3}
        for index, tap in enumerate(string["taps"]):
            figures[f"tap{index + 1}_mv"] = corner.vref * tap / string["units"] * 1e3
        found[corner.name] = figures
    return found


def write(sizing, path, command):
    replace_text(path, json.dumps({"generated_by": command, **sizing}, indent=1) + "\n")
