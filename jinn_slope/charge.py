# Charging path: the array, C2, the reset switch and the clamp behind the bias loop
import math

from jinn_slope import array, bias, comparator, hold, solver
from jinn_slope.comparator import TYPICAL, ModelError
from jinn_slope.tables import TableError

CELL = "ss_core"

# The steering charge of one switch edge may take a tenth of the step row, which leaves the rest
# for the comparator's kick and power switching. It sets the least C2.
STEERING_SHARE_OF_STEP = 0.1

FIGURES = {
    "slope1": ("mV/us", 1.0, "pct"),
    "slope2": ("mV/us", 1.0, "pct"),
    "slope3": ("mV/us", 1.0, "pct"),
    "slope4": ("mV/us", 1.0, "pct"),
    "ratio2": ("", 0.5, "pct"),
    "ratio3": ("", 0.5, "pct"),
    "ratio4": ("", 0.5, "pct"),
    "step1_mv": ("mV", 0.1, "abs"),
    "step2_mv": ("mV", 0.1, "abs"),
    "step3_mv": ("mV", 0.1, "abs"),
    "reset_us": ("us", 20.0, "pct"),
    "idd1_ua": ("uA", 10.0, "pct"),
    "idd2_ua": ("uA", 10.0, "pct"),
    "idd3_ua": ("uA", 10.0, "pct"),
    "idd4_ua": ("uA", 10.0, "pct"),
}

# Why each tolerance is what it is, for the sizing file and the user guide
REASONS = {
    "slope": "the device capacitance on the ramp (the clamp's and the switches' drains) and the mirrors' "
             "drain-voltage errors are left out",
    "ratio": "the units' output conductance and the steering charge are left out",
    "step": "the overlap is the card's linear figure, without its bias dependence or the fringe, and the "
            "bias loop's settling bends the fit of segment 1 at the fast cold corner",
    "reset": "the reset model integrates the tables' current from VREF down to 0.1 V and fits a triode below",
    "idd": "the bias loop's model, plus the array's reference and its five units",
}

SIGMA_FIGURES = {
    "slope1_sigma_pct": ("%", 30.0, "pct"),
    "ratio2_sigma_pct": ("%", 30.0, "pct"),
    "ratio3_sigma_pct": ("%", 30.0, "pct"),
    "ratio4_sigma_pct": ("%", 30.0, "pct"),
}


class ChargeError(Exception):
    pass


def units(sizing):
    return sizing["mirror"]["units"]


# the slopes of the core with the four comparators on the ramp
LOADED_FIGURES = {name: FIGURES[name] for name in ("slope1", "slope2", "slope3", "slope4")}


def slopes(sizing, corner, string_ohm, load=0.0):
    """The four slopes in mV/us at a corner: VREF over R_STRING, the mirror ratio and C2, times the units."""
    unit = corner.vref / string_ohm / sizing["mirror"]["ratio"] / (hold.capacitance(sizing, corner) + load) * 1e-3
    return [count * unit for count in units(sizing)]


def switched(sizing):
    """Units that each switch edge steers into the ramp: S1, S2 and S3."""
    counts = units(sizing)
    return [later - earlier for earlier, later in zip(counts, counts[1:])]


def steering_step_mv(tables, sizing, corner):
    """Step that one steering switch puts on C2 when its gate falls from VDDL to VSS, in mV.

    The switch's drain is on the ramp, so its gate-to-drain overlap takes VDDL times its
    capacitance out of C2. The channel forms from the source side, which sits one VSG above the
    gate both before and after the edge.
    """
    switch = sizing["array"]["switch"]
    farad = hold.capacitance(sizing, corner)
    return -tables.overlap("pmos", corner.process) * switch["w_um"] * corner.vddl / farad * 1e3


def supply_ua(tables, sizing, corner, string_ohm):
    """Supply current while ramping: the bias loop, the array's reference and its units."""
    loop = bias.Loop(tables, sizing, sizing["bias"], corner, string_ohm)
    reference = corner.vref / string_ohm / sizing["mirror"]["first"]
    return (loop.supply_a() + reference + max(units(sizing)) * reference / sizing["mirror"]["second"]) * 1e6


def device_area_um2(sizing):
    """Gate area of the array and the switches on C2, and the plate area of C2."""
    cells, switches = sizing["array"], sizing["hold"]
    mirror, cascode, switch = cells["mirror"], cells["cascode"], cells["switch"]
    count = cells["reference_units"] + cells["sources"]
    gates = (count * (mirror["w_um"] * mirror["l_um"] + cascode["w_um"] * cascode["l_um"])
             + 2 * cells["sources"] * switch["w_um"] * switch["l_um"])
    held = sum(switches[name]["w_um"] * switches[name]["l_um"] for name in ("reset", "clamp"))
    plates = sizing["c2"]["tiles"] * sizing["c2"]["w_um"] * sizing["c2"]["l_um"]
    return {"array_gates": gates, "switch_gates": held, "c2_plates": plates, "total": gates + held + plates}


def ratio_sigmas_pct(sizing):
    """One-sigma spread of each ratio to segment 1, in %, from one unit's spread."""
    sigma = sizing["array"]["mirror"]["sigma_pct"]
    return [sigma * math.sqrt((count - 1) / count) for count in units(sizing)[1:]]


def size(sizing, tables, corners, target, string_ohm):
    """Check the steering step against its share of the step row, and state the path's predicted figures."""
    where = str(target.path)
    try:
        steps = {corner.name: [count * steering_step_mv(tables, sizing, corner) for count in switched(sizing)]
                 for corner in corners}
        supplies = {corner.name: supply_ua(tables, sizing, corner, string_ohm(corner)) for corner in corners}
    except (TableError, ModelError) as error:
        raise ChargeError(f"{where}: slopes_mv_per_us[0]: the charging path: {error}") from None
    worst = max(steps, key=lambda name: max(abs(value) for value in steps[name]))
    largest = max(abs(value) for value in steps[worst])
    allowance = STEERING_SHARE_OF_STEP * target.tolerance.step_mv
    if largest > allowance:
        raise ChargeError(f"{where}: {sizing['c2']['bound_by']}: C2 of {sizing['c2']['farad'] * 1e12:.3g} pF takes "
                          f"a steering step of {largest:.3f} mV at {worst}, beyond "
                          f"{STEERING_SHARE_OF_STEP:g} of tolerance.step_mv ({allowance:.3g} mV)")
    fast, slow = solver.spread(solver.Reference.of(sizing), (target.temperature_c.min, target.temperature_c.max))
    typical = slopes(sizing, TYPICAL, string_ohm(TYPICAL))
    return {
        "steering_share_of_step": STEERING_SHARE_OF_STEP,
        "predicted": {
            "slopes_mv_per_us": {"typical": typical, "fastest": [value * fast for value in typical],
                                 "slowest": [value * slow for value in typical],
                                 "at": {corner.name: slopes(sizing, corner, string_ohm(corner)) for corner in corners}},
            "ratios": [float(count) / units(sizing)[0] for count in units(sizing)[1:]],
            "ratio_3sigma_pct": [3 * sigma for sigma in ratio_sigmas_pct(sizing)],
            "step_mv": steps,
            "reset_us": dict(sizing["hold"]["reset"]["us"]),
            "clamp_us": dict(sizing["hold"]["clamp"]["us"]),
            "supply_ua": supplies,
            "area_um2": device_area_um2(sizing),
            "tolerance": {"slopes_mv_per_us": f"{FIGURES['slope1'][1]:g} %", "ratios": f"{FIGURES['ratio2'][1]:g} %",
                          "ratio_3sigma_pct": f"{SIGMA_FIGURES['ratio2_sigma_pct'][1]:g} %",
                          "step_mv": f"{FIGURES['step1_mv'][1]:g} mV", "reset_us": f"{FIGURES['reset_us'][1]:g} %",
                          "clamp_us": f"{hold.FIGURES['clamp_us'][1]:g} %",
                          "supply_ua": f"{FIGURES['idd1_ua'][1]:g} %", "area_um2": "not simulated"},
            "reasons": REASONS,
        },
    }


def predict(sizing, tables, corners, string_ohm):
    """Charge bench figures at each corner, or the error that stopped one."""
    found = {}
    for corner in corners:
        ohm = string_ohm(corner)
        segment = slopes(sizing, corner, ohm)
        figures = {f"slope{index + 1}": value for index, value in enumerate(segment)}
        figures.update({f"ratio{index + 2}": value / segment[0] for index, value in enumerate(segment[1:])})
        farad = hold.capacitance(sizing, corner)
        parts = (([f"step{index + 1}_mv" for index in range(len(switched(sizing)))],
                  lambda: [count * steering_step_mv(tables, sizing, corner) for count in switched(sizing)]),
                 (["reset_us"], lambda: [hold.reset_us(tables, corner, sizing["hold"]["reset"]["ng"], farad,
                                                       corner.vref)]),
                 ([f"idd{index + 1}_ua" for index in range(len(segment))],
                  lambda: [supply_ua(tables, sizing, corner, ohm)] * len(segment)))
        for keys, step in parts:
            try:
                figures.update(dict(zip(keys, step(), strict=True)))
            except (TableError, ModelError) as error:
                figures.update({key: ModelError(f"{CELL} {corner.name}: {key}: {error}") for key in keys})
        found[corner.name] = figures
    return found


def slope1_sigma_pct(sizing, vref):
    """Spread of slope 1 at tt, in %: A1's offset, the first stage's ratio and one unit against its reference."""
    offset = sizing["bias"]["pair"]["sigma_mv"] / (vref * 1e3) * 100
    unit = array.copy_sigma_pct(sizing["array"])
    return math.sqrt(offset ** 2 + sizing["feed"]["ratio_sigma_pct"] ** 2 + unit ** 2)


def predict_sigma(sizing):
    """Spread of slope 1 and of each ratio to segment 1 at tt, in %."""
    found = {"slope1_sigma_pct": slope1_sigma_pct(sizing, TYPICAL.vref)}
    found.update({f"ratio{index + 2}_sigma_pct": sigma for index, sigma in enumerate(ratio_sigmas_pct(sizing))})
    return {TYPICAL.name: found}


def predict_loaded(sizing, tables, corners, string_ohm, comparator_path):
    """Slopes of the core with the four comparators on the ramp, at each corner."""
    found = {}
    for corner in corners:
        try:
            load = comparator.ramp_load_farad(tables, comparator_path, corner)
        except ModelError as error:
            found[corner.name] = {name: ModelError(f"{CELL} {corner.name}: {name}: {error}") for name in LOADED_FIGURES}
            continue
        segment = slopes(sizing, corner, string_ohm(corner), load)
        found[corner.name] = {f"slope{index + 1}": value for index, value in enumerate(segment)}
    return found
