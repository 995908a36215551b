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

# Mismatch of one unit against the reference. With 1 % a unit, a ratio such as slope2 / slope1
# spreads by about 1.4 % at one sigma, which leaves room in the 5 % row over 40 samples.
UNIT_SIGMA_PCT = 1.0

# VSD of a cascode over 4 UT, kept at every corner
COMPLIANCE_MARGIN_V = 0.1
DRAIN_GUESS_V = 1.0
ITERATIONS = 40
SETTLED_V = 1e-6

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


def unit_sigma_pct(tables, fit, length, width, current, device="pmos"):
    """Current sigma of one mirror device against another, in %, at the typical corner."""
    point = diode(tables, TYPICAL, length, width, current, device=device)
    area = length * width
    threshold = point["gm_id"] * fit[device]["a_vt_mv_um"] * 1e-3
    factor = fit[device]["a_beta_pct_um"] * 1e-2
    return math.sqrt((threshold ** 2 + factor ** 2) / (2 * area)) * 100


def mirror_size(tables, fit, current, device="pmos"):
    """Smallest mirror device whose unit sigma is within UNIT_SIGMA_PCT."""
    chosen = None
    for length in MIRROR_LENGTHS_UM:
        for width in MIRROR_WIDTHS_UM:
            sigma = unit_sigma_pct(tables, fit, length, width, current, device)
            if sigma <= UNIT_SIGMA_PCT and (chosen is None or width * length < chosen[0] * chosen[1]):
                chosen = (width, length, sigma)
    if chosen is None:
        raise ArrayError(f"no {device} mirror device of at most {max(MIRROR_WIDTHS_UM):g} by {max(MIRROR_LENGTHS_UM):g} um "
                         f"keeps a unit of {current * 1e9:.1f} nA within {UNIT_SIGMA_PCT:g} %")
    return chosen


def compliance(tables, sizes, corner, current):
    """VSD of a unit's cascode over 4 UT, in mV, with its switch on and its gate at VSS."""
    mirror = diode(tables, corner, sizes["l_um"], sizes["w_um"], current)
    top = corner.vdd - mirror["vgs"]
    common = 1.0
    for _ in range(ITERATIONS):
        point = diode(tables, corner, SWITCH_L_UM, SWITCH_W_UM, current, vsb=corner.vdd - common)
        if abs(point["vgs"] - common) < SETTLED_V:
            thermal = BOLTZMANN_OVER_Q * (corner.temp + 273.15)
            return (top - point["vgs"] - 4 * thermal) * 1000
        common = point["vgs"]
    raise ModelError(f"ss_array {corner.name}: the steering node does not settle")


def size(sizing, tables, fit, corners):
    """The array's devices for the unit current of the sizing, checked for compliance at every corner."""
    current = sizing["currents"]["unit_a"]
    try:
        width, length, sigma = mirror_size(tables, fit, current)
        sizes = {"w_um": width, "l_um": length}
        margins = {corner.name: compliance(tables, sizes, corner, current) for corner in corners}
    except (TableError, ModelError) as error:
        raise ArrayError(str(error)) from None
    worst = min(margins, key=margins.get)
    if margins[worst] < COMPLIANCE_MARGIN_V * 1000:
        raise ArrayError(f"the cascode keeps {margins[worst]:.1f} mV over 4 UT at {worst}, "
                         f"less than {COMPLIANCE_MARGIN_V * 1000:.0f} mV")
    return {
        "reference_units": sizing["mirror"]["second"],
        "sources": max(sizing["mirror"]["units"]),
        "mirror": {"w_um": width, "l_um": length, "sigma_pct": sigma},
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
        figures = {"unit_na": current * 1e9, "ratio_all": float(array["sources"]), "rout_pct": 0.0}
        try:
            figures["compliance_mv"] = compliance(tables, array["mirror"], corner, current)
        except (TableError, ModelError) as error:
            figures["compliance_mv"] = ModelError(f"ss_array {corner.name}: compliance_mv: {error}")
        found[corner.name] = figures
    return found


SIGMA_FIGURES = {"unit_sigma_pct": ("%", 30.0, "pct")}


def predict_sigma(sizing):
    """Spread of one unit's current at tt, in %, with the mismatch of the reference it copies."""
    array = sizing["array"]
    sigma = array["mirror"]["sigma_pct"] * math.sqrt(1 + 1 / array["reference_units"])
    return {TYPICAL.name: {"unit_sigma_pct": sigma}}


def bench_reference(sizing):
    """Current that the array bench sinks from IREF, the first stage's typical output."""
    return sizing["currents"]["reference_a"] / sizing["mirror"]["first"]
