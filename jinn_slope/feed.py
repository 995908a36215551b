# First mirror stage: the pass device and its copy to the array
import math

from jinn_slope import array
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

# Spread of one unit of the first stage. With 1 % a unit, the stage's ratio spreads by about 1.4 %
# at one sigma, which moves every slope together and leaves the ratios alone.
UNIT_SIGMA_PCT = 1.0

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
    point = diode(tables, corner, unit["l_um"], unit["w_um"], current, device=device)
    overdrive = max(point["vgs"] - point["vt"], 0.0)
    source = cascode_source(tables, corner, device, cascode, current)
    span = corner.vdd - source if device == "pmos" else source
    return (span - overdrive - 4 * thermal(corner)) * 1000


def margins(tables, feed, corner, current):
    return (margin(tables, corner, "pmos", feed["pmos"], feed["pmos_cascode"], current),
            margin(tables, corner, "nmos", feed["nmos"], feed["nmos_cascode"], current))


def choose(tables, fit, corners, device, current):
    """Smallest unit within the mirror spread whose cascoded stack keeps its margin at every corner."""
    candidates = sorted(((width * length, width, length) for length in array.MIRROR_LENGTHS_UM
                         for width in array.MIRROR_WIDTHS_UM), key=lambda item: (item[0], item[2]))
    shortfall = None
    for _, width, length in candidates:
        sigma = array.unit_sigma_pct(tables, fit, length, width, current, device)
        if sigma > UNIT_SIGMA_PCT:
            continue
        unit = {"w_um": width, "l_um": length, "sigma_pct": sigma}
        cascode = {"w_um": CASCODE_W_UM, "l_um": CASCODE_L_UM}
        found = {corner.name: margin(tables, corner, device, unit, cascode, current) for corner in corners}
        worst = min(found, key=found.get)
        if found[worst] >= COMPLIANCE_MARGIN_V * 1000:
            return unit, cascode
        shortfall = (width, length, worst, found[worst])
    if shortfall is None:
        raise FeedError(f"no {device} unit keeps {current * 1e9:.1f} nA within {UNIT_SIGMA_PCT:g} %")
    width, length, worst, value = shortfall
    raise FeedError(f"no {device} unit within the spread keeps {COMPLIANCE_MARGIN_V * 1000:.0f} mV over saturation; "
                    f"the largest, {width:g} by {length:g} um, keeps {value:.1f} mV at {worst}")


def size(sizing, tables, fit, corners):
    """Pass units, their copy and the sink for the first stage's ratio, checked at every corner."""
    first = sizing["mirror"]["first"]
    current = sizing["currents"]["reference_a"] / first
    try:
        pmos, pmos_cascode = choose(tables, fit, corners, "pmos", current)
        nmos, nmos_cascode = choose(tables, fit, corners, "nmos", current)
        feed = {"pass_units": first, "pmos": pmos, "pmos_cascode": pmos_cascode, "nmos": nmos,
                "nmos_cascode": nmos_cascode}
        found = {corner.name: margins(tables, feed, corner, current) for corner in corners}
    except (TableError, ModelError, ArrayError) as error:
        raise FeedError(str(error)) from None
    feed["pass_margin_mv"] = {name: value[0] for name, value in found.items()}
    feed["sink_margin_mv"] = {name: value[1] for name, value in found.items()}
    return feed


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
    pmos = feed["pmos"]["sigma_pct"] * math.sqrt(1 + 1 / feed["pass_units"])
    return {TYPICAL.name: {"ratio_sigma_pct": math.hypot(pmos, feed["nmos"]["sigma_pct"])}}
