# First mirror stage: the pass device and its copy to the array
import math

from jinn_slope import array, solver
from jinn_slope.array import ArrayError, diode
from jinn_slope.comparator import TYPICAL, ModelError
from jinn_slope.lookup import BOLTZMANN_OVER_Q
from jinn_slope.tables import TableError

# Every PMOS sits under a PMOS cascode with its gate on VCAS, and the sink under an NMOS cascode
# with its gate on VCAS. In shutdown the pass gate floats to VDD, and the cascodes keep the nodes
# under it from falling far enough to put more than 3.3 V across a gate.
VCAS_V = 1.2
CASCODE_W_UM = 5.0
CASCODE_L_UM = 2.0

COMPLIANCE_MARGIN_V = 0.1

# Every unit is one finger. Over seeds 1 to 40 at tt a sink of two 5 by 40 um fingers spread the ratio
# by 0.93 %, where one 10 by 40 um finger gave 0.67 % and the fit 0.68 %, so the kit's mismatch does
# not follow the gate area across fingers closely enough to count on it. The sink may be 10 um wide.
# A pass unit's gate area is capped, because the pass gate carries eleven or more units and its pole
# sits a few times above the loop's crossover.
SINK_FINGERS = range(1, 2)
PASS_FINGERS = range(1, 2)
SINK_WIDTHS_UM = array.MIRROR_WIDTHS_UM + (10.0,)
PASS_UNIT_MAX_UM2 = 40.0

FIGURES = {
    "reference_ua": ("uA", 1.0, "pct"),
    "ratio": ("", 1.0, "pct"),
    "pass_vsd_mv": ("mV", 30.0, "abs"),
    "sink_vds_mv": ("mV", 30.0, "abs"),
}
SIGMA_FIGURES = {"ratio_sigma_pct": ("%", 30.0, "pct")}


class FeedError(Exception):
    pass


def thermal(corner):
    return BOLTZMANN_OVER_Q * (corner.temp + 273.15)


def cascode_source(tables, corner, device, size, current):
    """Source of a cascode whose gate is on VCAS, with its body at VDD (PMOS) or VSS (NMOS)."""
    sign = 1 if device == "pmos" else -1
    source = VCAS_V + sign * 0.8
    for _ in range(array.ITERATIONS):
        body = corner.vdd - source if device == "pmos" else source
        moved = VCAS_V + sign * diode(tables, corner, size["l_um"], size["w_um"], current, vsb=body,
                                      device=device)["vgs"]
        if abs(moved - source) < array.SETTLED_V:
            return moved
        source = moved
    raise ModelError(f"ss_feed {corner.name}: the {device} cascode does not settle")


def margin(tables, corner, device, unit, cascode, current):
    """VSD (PMOS) or VDS (NMOS) of a unit under its cascode, past saturation and 4 UT, in mV."""
    count = unit.get("ng", 1)
    point = diode(tables, corner, unit["l_um"], unit["w_um"] / count, current / count, device=device)
    overdrive = max(point["vgs"] - point["vt"], 0.0)
    source = cascode_source(tables, corner, device, cascode, current)
    span = corner.vdd - source if device == "pmos" else source
    return (span - overdrive - 4 * thermal(corner)) * 1000


def margins(tables, feed, corner, current):
    return (margin(tables, corner, "pmos", feed["pmos"], feed["pmos_cascode"], current),
            margin(tables, corner, "nmos", feed["nmos"], feed["nmos_cascode"], current))


def candidates(fingers, largest=math.inf, widths=array.MIRROR_WIDTHS_UM):
    """Every unit size as (width, length, fingers) up to largest um2, smallest gate area first."""
    sizes = [(width, length, count) for length in array.MIRROR_LENGTHS_UM for width in widths
             for count in fingers if width * length * count <= largest]
    return sorted(sizes, key=lambda size: (size[0] * size[1] * size[2], size[1], size[2]))


def choose(tables, fit, corners, device, current, limit_pct):
    """Smallest unit within limit_pct whose cascoded stack keeps its margin at every corner."""
    shortfall = None
    if device == "pmos":
        sizes = candidates(PASS_FINGERS, PASS_UNIT_MAX_UM2)
    else:
        sizes = candidates(SINK_FINGERS, widths=SINK_WIDTHS_UM)
    for width, length, count in sizes:
        sigma = array.unit_sigma_pct(tables, fit, length, width, current, device, count)
        if sigma > limit_pct:
            continue
        unit = {"w_um": width * count, "l_um": length, "ng": count, "sigma_pct": sigma}
        cascode = {"w_um": CASCODE_W_UM, "l_um": CASCODE_L_UM}
        found = {corner.name: margin(tables, corner, device, unit, cascode, current) for corner in corners}
        worst = min(found, key=found.get)
        if found[worst] >= COMPLIANCE_MARGIN_V * 1000:
            return unit, cascode
        if shortfall is None:
            shortfall = (width * count, length, worst, found[worst])
    if shortfall is None:
        raise FeedError(f"no {device} unit keeps {current * 1e9:.1f} nA within {limit_pct:.3g} %")
    width, length, worst, value = shortfall
    raise FeedError(f"no {device} unit within {limit_pct:.3g} % keeps {COMPLIANCE_MARGIN_V * 1000:.0f} mV over "
                    f"saturation; the smallest, {width:g} by {length:g} um, keeps {value:.1f} mV at {worst}")


def ratio_sigma_pct(pmos_sigma, nmos_sigma, units):
    """Spread of the copy against the string current, from one PMOS unit against the bank and the sink."""
    return math.hypot(pmos_sigma * math.sqrt(1 + 1 / units), nmos_sigma)


def size(sizing, tables, fit, corners, limit):
    """Pass units, their copy and the sink with the least gate area whose ratio spread is within limit (%).

    Each PMOS size that fits leaves the rest of the spread to the NMOS sink. The pass bank and its copy
    count as pass_units + 1 PMOS units and the sink as two NMOS units.
    """
    first = sizing["mirror"]["first"]
    current = sizing["currents"]["reference_a"] / first
    try:
        best, missed = None, None
        for width, length, count in candidates(PASS_FINGERS, PASS_UNIT_MAX_UM2):
            sigma = array.unit_sigma_pct(tables, fit, length, width, current, "pmos", count)
            share = sigma * math.sqrt(1 + 1 / first)
            if share >= limit:
                continue
            try:
                pmos, pmos_cascode = choose(tables, fit, corners, "pmos", current, sigma * (1 + 1e-9))
                nmos, nmos_cascode = choose(tables, fit, corners, "nmos", current, math.sqrt(limit ** 2 - share ** 2))
            except FeedError as error:
                missed = missed or error
                continue
            if (pmos["w_um"], pmos["l_um"], pmos["ng"]) != (width * count, length, count):
                continue
            area = (first + 1) * pmos["w_um"] * pmos["l_um"] + 2 * nmos["w_um"] * nmos["l_um"]
            if best is None or area < best[0]:
                best = (area, pmos, pmos_cascode, nmos, nmos_cascode)
        if best is None:
            raise missed or FeedError(f"no pmos unit keeps {current * 1e9:.1f} nA within {limit:.3g} %")
        area, pmos, pmos_cascode, nmos, nmos_cascode = best
        feed = {"pass_units": first, "pmos": pmos, "pmos_cascode": pmos_cascode, "nmos": nmos,
                "nmos_cascode": nmos_cascode, "gate_um2": area,
                "ratio_sigma_pct": ratio_sigma_pct(pmos["sigma_pct"], nmos["sigma_pct"], first),
                "for": f"the ratio's spread within {limit:.3g} % at one sigma, its share of the slope budget"}
        found = {corner.name: margins(tables, feed, corner, current) for corner in corners}
    except (TableError, ModelError, ArrayError) as error:
        raise FeedError(str(error)) from None
    feed["pass_margin_mv"] = {name: value[0] for name, value in found.items()}
    feed["sink_margin_mv"] = {name: value[1] for name, value in found.items()}
    return feed


def split(sizing, tables, fit, corners):
    """The array and the first stage with the least gate area whose spreads share slope 1's budget.

    Slope 1 spreads with A1's offset (taken at its allowance), the first stage's ratio and one array unit
    against its reference, in root sum of squares. Each array unit within the ratio budget, smallest
    first, leaves the rest to the first stage.
    """
    limit = sizing["slope"]["random_3sigma_pct"] / 3
    offset = solver.OFFSET_SLOPE_ERROR_PCT / 3
    sigmas = sorted({array.unit_sigma_pct(tables, fit, length, width, sizing["currents"]["unit_a"])
                     for length in array.MIRROR_LENGTHS_UM for width in array.MIRROR_WIDTHS_UM}, reverse=True)
    best, missed, seen = None, None, set()
    for sigma in sigmas:
        try:
            cells = array.size(sizing, tables, fit, corners, sigma * (1 + 1e-9))
        except ArrayError as error:
            missed = missed or error
            continue
        if (cells["mirror"]["w_um"], cells["mirror"]["l_um"]) in seen:
            continue
        seen.add((cells["mirror"]["w_um"], cells["mirror"]["l_um"]))
        rest = limit ** 2 - offset ** 2 - array.copy_sigma_pct(cells) ** 2
        if rest <= 0:
            continue
        try:
            stage = size(sizing, tables, fit, corners, math.sqrt(rest))
        except FeedError as error:
            missed = error
            continue
        area = cells["gate_um2"] + stage["gate_um2"]
        if best is None or area < best[0]:
            best = (area, cells, stage)
    if best is None:
        if isinstance(missed, ArrayError):
            raise missed
        raise solver.SolverError(f"{sizing.get('target', 'the target')}: tolerance.slope_pct: no array unit and first "
                                 f"stage keep slope 1's spread within {limit:.3g} % at one sigma"
                                 + (f" ({missed})" if missed else ""))
    return best[1], best[2]


def predict(sizing, tables, corners, string_ohm):
    """Feed bench figures at each corner: the string current, the ratio and the drains under the cascodes."""
    feed = sizing["feed"]
    found = {}
    for corner in corners:
        reference = corner.vref / string_ohm(corner)
        current = reference / feed["pass_units"]
        figures = {"reference_ua": reference * 1e6, "ratio": float(feed["pass_units"])}
        for name, device, cascode in (("pass_vsd_mv", "pmos", feed["pmos_cascode"]),
                                      ("sink_vds_mv", "nmos", feed["nmos_cascode"])):
            try:
                source = cascode_source(tables, corner, device, cascode, current)
                figures[name] = ((corner.vdd - source) if device == "pmos" else source) * 1000
            except (TableError, ModelError) as error:
                figures[name] = ModelError(f"ss_feed {corner.name}: {name}: {error}")
        found[corner.name] = figures
    return found


def predict_sigma(sizing):
    """Spread of the copy against the string current, in %, from the pass units and the sink."""
    feed = sizing["feed"]
    sigma = ratio_sigma_pct(feed["pmos"]["sigma_pct"], feed["nmos"]["sigma_pct"], feed["pass_units"])
    return {TYPICAL.name: {"ratio_sigma_pct": sigma}}
