# Closed-form sizing of the ramp's reference path
import json
import math

from jinn_slope import array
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

# Slope error outside the passives, in %. The array's output conductance and A1's offset (at 3 sigma)
# are held to these by their own sizing, and the first mirror stage takes what the row leaves at 3 sigma.
OUTPUT_SLOPE_ERROR_PCT = 0.5
OFFSET_SLOPE_ERROR_PCT = 0.5


class SolverError(Exception):
    pass


def up_to_grid(value):
    return math.ceil(value / GRID_UM - 1e-9) * GRID_UM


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

    def __init__(self, units, length, tiles, side, load=0.0):
        self.units, self.length, self.tiles, self.side, self.load = units, length, tiles, side, load

    @classmethod
    def of(cls, sizing):
        return cls(sizing["string"]["units"], sizing["string"]["l_um"], sizing["c2"]["tiles"], sizing["c2"]["w_um"],
                   sizing["c2"].get("load_farad", 0.0))

    def ohm_at(self, corner):
        """String resistance at a corner of the specification."""
        return self.string_ohm(corner.res, corner.temp)

    def string_ohm(self, sheet="typ", temperature=NOMINAL_C, delta=0.0):
        return self.units * rppd_ohm(STRING_UNIT_W_UM, self.length, sheet, temperature, delta)

    def c2_farad(self, corner="typ", temperature=NOMINAL_C):
        return self.tiles * cmim_farad(self.side, self.side, corner, temperature)

    def ramp_farad(self, corner="typ", temperature=NOMINAL_C):
        """C2 with the comparators' inputs on the ramp, which the MIM corners leave alone."""
        return self.c2_farad(corner, temperature) + self.load


def spread(reference, temperatures):
    """Fastest and slowest slope against the typical, with the line-width delta on top of the corners."""
    nominal = reference.string_ohm() * reference.ramp_farad()
    cold, hot = temperatures
    fast = nominal / (reference.string_ohm("bcs", cold, LINE_WIDTH_DELTA_UM[1]) * reference.ramp_farad("bcs", cold))
    slow = nominal / (reference.string_ohm("wcs", hot, LINE_WIDTH_DELTA_UM[0]) * reference.ramp_farad("wcs", hot))
    return fast, slow


def random_allowance(fast, slow, tolerance_pct):
    """Largest error e (a fraction) on top of the passives that keeps both extremes within the row.

    With the slope centred at 2 / (fast (1 + e) + slow (1 - e)), both extremes sit exactly at the row
    when (1 + e) / (1 - e) = slow (1 + t) / (fast (1 - t)).
    """
    share = tolerance_pct / 100
    ratio = slow * (1 + share) / (fast * (1 - share))
    return (ratio - 1) / (ratio + 1)


def centring_for(fast, slow, error):
    return 2 / (fast * (1 + error) + slow * (1 - error))


def extremes_pct(fast, slow, centring, error):
    """Error of the fastest and the slowest slope against the target, in %, with error on each."""
    return (fast * centring * (1 + error) - 1) * 100, (1 - slow * centring * (1 - error)) * 100


def c2_tiles(target_farad):
    """Fewest equal square tiles of at most MIM_TILE_MAX_UM, on the grid, that add up to at most target_farad."""
    largest = cmim_farad(MIM_TILE_MAX_UM, MIM_TILE_MAX_UM)
    tiles = math.ceil(target_farad / largest)
    share = target_farad / tiles
    area, edge = CMIM_AREA_F_UM2["typ"], 4 * CMIM_EDGE_F_UM
    side = (-edge + math.sqrt(edge ** 2 + 4 * area * share)) / (2 * area)
    return tiles, math.floor(side / GRID_UM + 1e-9) * GRID_UM


def c2_budget(target, centring, load_farad=0.0):
    """Largest C2 within the area and current budgets, and the budget key that bounds it.

    The charging units drive the comparators' inputs as well as C2, so the current budget holds both.
    """
    plate_um2 = C2_AREA_SHARE * target.budget.area_mm2 * 1e6
    tiles = math.ceil(plate_um2 / MIM_TILE_MAX_UM ** 2)
    by_area = tiles * cmim_farad(math.sqrt(plate_um2 / tiles), math.sqrt(plate_um2 / tiles))
    units = max(segment.units for segment in implied_timing(target).segments)
    slope1 = target.slopes_mv_per_us[0] * 1e3
    by_current = CHARGE_CURRENT_SHARE * target.budget.current_ua * 1e-6 / (units * centring * slope1) - load_farad
    if by_current <= by_area:
        return by_current, "budget.current_ua"
    return by_area, "budget.area_mm2"


def solve(target, load_farad=0.0):
    """Size the string, C2 and the mirror ratio so that the typical slope sits at the centre of the spread.

    load_farad is the comparators' input capacitance on the ramp, which the slope is centred with.
    """
    where = str(target.path)
    timing = implied_timing(target)
    units, taps = string_units(target.breakpoints_of_vref, where)
    slope1 = target.slopes_mv_per_us[0] * 1e3
    cold, hot = target.temperature_c.min, target.temperature_c.max

    # centre the slope, take C2 from the budgets, then fit the unit length to the mirror ratio, until
    # the length settles
    length = 100.0
    fast, slow = spread(Reference(units, length, 1, MIM_TILE_MAX_UM, load_farad), (cold, hot))
    centring = centring_for(fast, slow, random_allowance(fast, slow, target.tolerance.slope_pct))
    for _ in range(20):
        farad, bound = c2_budget(target, centring, load_farad)
        tiles, side = c2_tiles(farad)
        reference = Reference(units, length, tiles, side, load_farad)
        fast, slow = spread(reference, (cold, hot))
        allowance = random_allowance(fast, slow, target.tolerance.slope_pct)
        centring = centring_for(fast, slow, allowance)
        unit_current = centring * slope1 * reference.ramp_farad()
        ratio, stages = nearest_ratio(REFERENCE_CURRENT_A / unit_current)
        unit = target.vref_v / (ratio * unit_current) / units
        contacts = 2 * RPPD_CONTACT_OHM_UM / STRING_UNIT_W_UM
        if unit <= contacts:
            raise SolverError(f"{where}: vref_v: a string unit of {unit:.3g} Ohm is below its contact resistance")
        # round the unit up, so that the string's current never passes the units' share of the budget
        moved = up_to_grid((unit - contacts) * (STRING_UNIT_W_UM + RPPD_WIDTH_OFFSET_UM) / RPPD_SHEET_OHM["typ"])
        settled = abs(moved - length) < GRID_UM / 2
        length = moved
        if settled:
            break
    reference = Reference(units, length, tiles, side, load_farad)
    fast, slow = spread(reference, (cold, hot))
    allowance = random_allowance(fast, slow, target.tolerance.slope_pct)
    centring = centring_for(fast, slow, allowance)

    # what the row leaves the mismatch at 3 sigma, once A1's offset has its allowance
    spread_pct = max(extremes_pct(fast, slow, centring, 0.0))
    random = allowance * 100 - OUTPUT_SLOPE_ERROR_PCT
    if random <= OFFSET_SLOPE_ERROR_PCT:
        raise SolverError(f"{where}: tolerance.slope_pct: the passives spread the slope by {spread_pct:.1f} %, "
                          f"which leaves {allowance * 100:.2f} % within {target.tolerance.slope_pct:g} %, no more "
                          f"than the output conductance and A1's offset take "
                          f"({OUTPUT_SLOPE_ERROR_PCT + OFFSET_SLOPE_ERROR_PCT:g} %)")
    reference_current = target.vref_v / reference.string_ohm()
    unit_current = reference_current / ratio
    return {
        "block": target.block,
        "target": str(target.path),
        "string": {"units": units, "taps": taps, "dummies": STRING_DUMMIES, "w_um": STRING_UNIT_W_UM,
                   "l_um": length, "unit_ohm": rppd_ohm(STRING_UNIT_W_UM, length),
                   "total_ohm": reference.string_ohm()},
        "c2": {"tiles": tiles, "w_um": side, "l_um": side, "farad": reference.c2_farad(), "bound_by": bound,
               "budget_farad": farad, "load_farad": load_farad},
        "mirror": {"ratio": ratio, "first": stages[0], "second": stages[1],
                   "units": [segment.units for segment in timing.segments]},
        "currents": {"reference_a": reference_current, "unit_a": unit_current},
        "slope": {"centring": centring, "fast": fast * centring, "slow": slow * centring,
                  "spread_pct": spread_pct, "allowance_pct": allowance * 100,
                  "output_pct": OUTPUT_SLOPE_ERROR_PCT, "offset_pct": OFFSET_SLOPE_ERROR_PCT,
                  "random_3sigma_pct": random,
                  "typical_mv_per_us": [units_on * unit_current / reference.ramp_farad() * 1e-3
                                        for units_on in (segment.units for segment in timing.segments)]},
    }


def slope_extremes(sizing, target):
    """Slope 1 at both extremes with the passives, the output conductance and its sized spread at 3 sigma.

    A1's offset, the first stage's ratio and one array unit against its reference are independent, so
    they add in root sum of squares. Returns the sizing's slope entry with the extremes and the margin
    left to the row.
    """
    slope = dict(sizing["slope"])
    offset = 3 * sizing["bias"]["pair"]["sigma_mv"] / (target.vref_v * 1e3) * 100
    first = 3 * sizing["feed"]["ratio_sigma_pct"]
    unit = 3 * array.copy_sigma_pct(sizing["array"])
    random = math.sqrt(offset ** 2 + first ** 2 + unit ** 2)
    error = (OUTPUT_SLOPE_ERROR_PCT + random) / 100
    fast, slow = slope["fast"] / slope["centring"], slope["slow"] / slope["centring"]
    high, low = extremes_pct(fast, slow, slope["centring"], error)
    margin = target.tolerance.slope_pct - max(high, low)
    if margin < 0:
        raise SolverError(f"{target.path}: tolerance.slope_pct: with A1's offset ({offset:.2f} %), the first "
                          f"stage ({first:.2f} %) and an array unit ({unit:.2f} %) at 3 sigma slope 1 reaches "
                          f"{max(high, low):.2f} % at its {'fastest' if high >= low else 'slowest'} extreme, beyond "
                          f"{target.tolerance.slope_pct:g} %")
    slope.update({"offset_3sigma_pct": offset, "first_stage_sized_3sigma_pct": first, "unit_3sigma_pct": unit,
                  "sized_3sigma_pct": random, "fastest_3sigma_pct": high, "slowest_3sigma_pct": -low,
                  "margin_pct": margin})
    return slope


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
