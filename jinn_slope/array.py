# Current array and steering, sized from the tables and the Pelgrom fit
import math

from jinn_slope.comparator import TYPICAL, ModelError
from jinn_slope.lookup import BOLTZMANN_OVER_Q
from jinn_slope.tables import TableError

# choices of the plan: one size for every mirror device, cascoded, and a PMOS pair to steer each unit
MIRROR_LENGTHS_UM = (10.0, 20.0, 40.0)
MIRROR_WIDTHS_UM = (1.0, 2.0, 2.5, 5.0)
CASCODE_L_UM = 2.0
SWITCH_W_UM = 1.0
SWITCH_L_UM = 1.0

# The ratio of segment k to segment 1 is n_k units over the first one, so the reference's mismatch
# cancels and the ratio spreads by sqrt((n_k - 1) / n_k) times one unit's spread. Its 3-sigma error
# is held within 2 %, which leaves room in the 5 % row over 40 samples.
RATIO_ERROR_3SIGMA_PCT = 2.0

# The cascode and the steering switch hold the unit's current within 0.5 % while the ramp runs
# from 0 to VREF.
OUTPUT_ERROR_PCT = 0.5

# VSD of a cascode over 4 UT, kept at every corner
COMPLIANCE_MARGIN_V = 0.1
DRAIN_GUESS_V = 1.0
ITERATIONS = 40
SETTLED_V = 1e-6

# the array bench moves the ramp from 0 to 0.4 V
BENCH_RAMP_SPAN_V = 0.4

FIGURES = {
    "unit_na": ("nA", 1.0, "pct"),
    "ratio_all": ("", 0.5, "pct"),
    "rout_pct": ("%", 0.5, "abs"),
    "compliance_mv": ("mV", 30.0, "abs"),
}


class ArrayError(Exception):
    pass


def diode(tables, corner, length, width, current, vsb=0.0, device="pmos"):
    """Point of a device with its gate on its drain, carrying current."""
    drain = DRAIN_GUESS_V
    for _ in range(ITERATIONS):
        point = tables.point(device, corner.process, corner.temp, length, drain, vsb_v=vsb, w_um=width,
                             id_w=current / width)
        if abs(point["vgs"] - drain) < SETTLED_V:
            return point
        drain = point["vgs"]
    raise ModelError(f"{corner.name}: a {device} diode of {width:g} by {length:g} um does not settle")


def unit_sigma_pct(tables, fit, length, width, current, device="pmos", fingers=1):
    """Current sigma of one mirror device against another, in %, at the typical corner.

    The fit's A_VT and A_beta are pair figures. The kit's absolute spread of W and L adds a term
    of its own that does not shrink with the area, which a narrow unit feels: 0.3 % at 1 um. A device
    of several fingers is read at its finger width and keeps that term.
    """
    point = diode(tables, TYPICAL, length, width, current / fingers, device=device)
    area = length * width * fingers
    threshold = point["gm_id"] * fit[device]["a_vt_mv_um"] * 1e-3
    factor = fit[device]["a_beta_pct_um"] * 1e-2
    edges = (fit[device]["dw_um"] / width) ** 2 + (fit[device]["dl_um"] / length) ** 2
    return math.sqrt((threshold ** 2 + factor ** 2) / (2 * area) + edges) * 100


def ratio_factor(units):
    """Spread of the widest ratio to segment 1, in units of one unit's spread."""
    return max(math.sqrt((count - 1) / count) for count in units)


def mirror_size(tables, fit, current, limit_pct, device="pmos"):
    """Smallest mirror device whose unit sigma is within limit_pct."""
    chosen = None
    for length in MIRROR_LENGTHS_UM:
        for width in MIRROR_WIDTHS_UM:
            sigma = unit_sigma_pct(tables, fit, length, width, current, device)
            if sigma <= limit_pct and (chosen is None or width * length < chosen[0] * chosen[1]):
                chosen = (width, length, sigma)
    if chosen is None:
        raise ArrayError(f"no {device} mirror device of at most {max(MIRROR_WIDTHS_UM):g} by {max(MIRROR_LENGTHS_UM):g} um "
                         f"keeps a unit of {current * 1e9:.1f} nA within {limit_pct:.3g} %")
    return chosen


def steering_node(tables, corner, current):
    """Point of the on switch, whose source sits one VSG above its gate at VSS."""
    common = 1.0
    for _ in range(ITERATIONS):
        point = diode(tables, corner, SWITCH_L_UM, SWITCH_W_UM, current, vsb=corner.vdd - common)
        if abs(point["vgs"] - common) < SETTLED_V:
            return point
        common = point["vgs"]
    raise ModelError(f"ss_array {corner.name}: the steering node does not settle")


def compliance(tables, sizes, corner, current):
    """VSD of a unit's cascode over 4 UT, in mV, with its switch on and its gate at VSS."""
    mirror = diode(tables, corner, sizes["l_um"], sizes["w_um"], current)
    top = corner.vdd - mirror["vgs"]
    thermal = BOLTZMANN_OVER_Q * (corner.temp + 273.15)
    return (top - steering_node(tables, corner, current)["vgs"] - 4 * thermal) * 1000


def output_error_pct(tables, sizes, corner, current, span):
    """Change of a unit's current, in %, while the ramp moves by span.

    The switch (gate at VSS) and the cascode each divide the step at their source by their gm/gds,
    and the mirror device turns what reaches its drain into current by its gds/ID.
    """
    mirror = diode(tables, corner, sizes["l_um"], sizes["w_um"], current)
    switch = steering_node(tables, corner, current)
    drain = corner.vdd - mirror["vgs"]
    at_ramp = tables.point("pmos", corner.process, corner.temp, SWITCH_L_UM, switch["vgs"] - span,
                           vsb_v=corner.vdd - switch["vgs"], w_um=SWITCH_W_UM, id_w=current / SWITCH_W_UM)
    cascode = tables.point("pmos", corner.process, corner.temp, CASCODE_L_UM, drain - switch["vgs"],
                           vsb_v=mirror["vgs"], w_um=sizes["w_um"], id_w=current / sizes["w_um"])
    mirror_gds_id = mirror["gm_id"] / mirror["gm_gds"]
    return span / at_ramp["gm_gds"] / cascode["gm_gds"] * mirror_gds_id * 100


def size(sizing, tables, fit, corners, limit_pct=None):
    """The array's devices for the unit current of the sizing, checked for compliance at every corner.

    The unit's spread is held within the ratio budget, and within limit_pct where that is tighter.
    """
    current, units = sizing["currents"]["unit_a"], sizing["mirror"]["units"]
    factor = ratio_factor(units)
    limit = RATIO_ERROR_3SIGMA_PCT / (3 * factor)
    if limit_pct is not None:
        limit = min(limit, limit_pct)
    try:
        width, length, sigma = mirror_size(tables, fit, current, limit)
        sizes = {"w_um": width, "l_um": length}
        margins = {corner.name: compliance(tables, sizes, corner, current) for corner in corners}
        errors = {corner.name: output_error_pct(tables, sizes, corner, current, corner.vref) for corner in corners}
    except (TableError, ModelError) as error:
        raise ArrayError(str(error)) from None
    worst = min(margins, key=margins.get)
    if margins[worst] < COMPLIANCE_MARGIN_V * 1000:
        raise ArrayError(f"the cascode keeps {margins[worst]:.1f} mV over 4 UT at {worst}, "
                         f"less than {COMPLIANCE_MARGIN_V * 1000:.0f} mV")
    worst = max(errors, key=errors.get)
    if errors[worst] > OUTPUT_ERROR_PCT:
        raise ArrayError(f"the unit's current moves by {errors[worst]:.3f} % from 0 V to VREF at {worst}, "
                         f"more than {OUTPUT_ERROR_PCT:g} %")
    count = sizing["mirror"]["second"] + max(units)
    return {
        "gate_um2": count * width * (length + CASCODE_L_UM),
        "reference_units": sizing["mirror"]["second"],
        "sources": max(units),
        "mirror": {"w_um": width, "l_um": length, "sigma_pct": sigma,
                   "for": f"3-sigma error of each ratio to segment 1 within {RATIO_ERROR_3SIGMA_PCT:g} %",
                   "ratio_3sigma_pct": 3 * factor * sigma},
        "output_error_pct": errors,
        "cascode": {"w_um": width, "l_um": CASCODE_L_UM},
        "switch": {"w_um": SWITCH_W_UM, "l_um": SWITCH_L_UM},
        "compliance_mv": margins,
    }


def predict(sizing, tables, corners):
    """Array bench figures at each corner, for the bench's ideal reference current."""
    array = sizing["array"]
    current = bench_reference(sizing) / array["reference_units"]
    found = {}
    for corner in corners:
        figures = {"unit_na": current * 1e9, "ratio_all": float(array["sources"])}
        for name, step in (("compliance_mv", lambda: compliance(tables, array["mirror"], corner, current)),
                           ("rout_pct", lambda: -output_error_pct(tables, array["mirror"], corner, current,
                                                                  BENCH_RAMP_SPAN_V))):
            try:
                figures[name] = step()
            except (TableError, ModelError) as error:
                figures[name] = ModelError(f"ss_array {corner.name}: {name}: {error}")
        found[corner.name] = figures
    return found


SIGMA_FIGURES = {"unit_sigma_pct": ("%", 30.0, "pct")}


def copy_sigma_pct(cells):
    """Spread of one unit against the reference it copies, in %, as slope 1 sees it."""
    return cells["mirror"]["sigma_pct"] * math.sqrt(1 + 1 / cells["reference_units"])


def predict_sigma(sizing):
    """Spread of one unit's current at tt, in %, with the mismatch of the reference it copies."""
    return {TYPICAL.name: {"unit_sigma_pct": copy_sigma_pct(sizing["array"])}}


def bench_reference(sizing):
    """Current that the array bench sinks from IREF, the first stage's typical output."""
    return sizing["currents"]["reference_a"] / sizing["mirror"]["first"]
