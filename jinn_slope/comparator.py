# Comparator figures from the gm/ID tables
import json
import math
from dataclasses import dataclass
from pathlib import Path

from jinn_slope.lookup import BOLTZMANN_OVER_Q
from jinn_slope.netlist import NetlistError, devices
from jinn_slope.tables import TableError

CELL = "ss_cmp"
IBIAS_A = 25e-9
TAP_V = 0.16

# taps and slopes of the bench's trip figures
BENCH_TRIPS = {"trip1_mv": (0.16, 2.5), "trip3_mv": (0.28, 9.4)}
HEADROOM_V = 0.05
ITERATIONS = 40
SETTLED_V = 1e-6

# drain voltages that the bench does not set, read from the schematic's operating point at tt
MIRROR_VDS_V = {"XNTM": 0.45, "XNTT": 0.49, "XNLM": 0.46}
ROLES = ("XNB", "XNTT", "XNTM", "XNLM", "XPB", "XPT", "XM1", "XM2", "XN1", "XN2", "XN5", "XP2", "XPO", "XNO")

# figures of the bench that the model predicts, with the tolerance it claims
FIGURES = {
    "trip1_mv": ("mV", 0.5, "abs"),
    "trip3_mv": ("mV", 0.5, "abs"),
    "idd_on_ua": ("uA", 5.0, "pct"),
    "idd_trickle_ua": ("uA", 5.0, "pct"),
    "vsd_margin_160_mv": ("mV", 30.0, "abs"),
    "vsd_margin_0_mv": ("mV", 30.0, "abs"),
}


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddl: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    vref: float = 0.4


def sizes(path):
    """Width, length and finger width of the devices that set the comparator's bias."""
    try:
        found = {item["name"]: item for item in devices(path, CELL)}
    except NetlistError as error:
        raise ModelError(str(error)) from None
    missing = [name for name in ROLES if name not in found]
    if missing:
        raise ModelError(f"{path}: {CELL}: no device {', '.join(missing)}")
    return {name: {"w": found[name]["w"], "l": found[name]["l"], "finger": found[name]["w"] / found[name]["ng"]}
            for name in ROLES}


class Model:
    """Operating point of one comparator at one corner, device by device from the tables."""

    def __init__(self, tables, cell, corner):
        self.tables = tables
        self.cell = cell
        self.corner = corner
        self.tails = {}

    def current(self, device, name, vgs, vds, vsb=0.0):
        size = self.cell[name]
        point = self.tables.point(device, self.corner.process, self.corner.temp, size["l"], vds,
                                  vsb_v=vsb, w_um=size["finger"], vgs=vgs)
        return point["id_w"] * size["w"]

    def gate(self, device, name, current, vds=None, vsb=0.0):
        """VGS that carries current, with the drain on the gate when vds is None."""
        size = self.cell[name]
        drain = 0.6 if vds is None else vds
        for _ in range(ITERATIONS):
            point = self.tables.point(device, self.corner.process, self.corner.temp, size["l"], drain,
                                      vsb_v=vsb, w_um=size["finger"], id_w=current / size["w"])
            if vds is not None or abs(point["vgs"] - drain) < SETTLED_V:
                return point
            drain = point["vgs"]
        raise ModelError(f"{CELL} {self.corner.name}: diode {name} does not settle at {current:g} A")

    def tail(self, enabled):
        """Current of the PMOS tail and of the leg that feeds it."""
        if enabled not in self.tails:
            self.tails[enabled] = self.solve_tail(enabled)
        return self.tails[enabled]

    def solve_tail(self, enabled):
        bias = self.gate("nmos", "XNB", IBIAS_A)["vgs"]
        leg = self.current("nmos", "XNTT", bias, MIRROR_VDS_V["XNTT"])
        if enabled:
            leg += self.current("nmos", "XNTM", bias, MIRROR_VDS_V["XNTM"])
        diode = self.gate("pmos", "XPB", leg)["vgs"]
        source = TAP_V + 1.0
        for _ in range(ITERATIONS):
            tail = self.current("pmos", "XPT", diode, self.corner.vdd - source)
            moved = TAP_V + self.pair(tail / 2, source)["vgs"]
            if abs(moved - source) < SETTLED_V:
                return bias, leg, tail
            source = moved
        raise ModelError(f"{CELL} {self.corner.name}: the pair's common source does not settle")

    def pair(self, current, source):
        """Input device at its current, with its well on VDD and its drain on the load diode."""
        load = self.gate("nmos", "XN1", current)["vgs"]
        return self.gate("pmos", "XM1", current, vds=max(source - load, 0.1),
                         vsb=self.corner.vdd - source) | {"load": load}

    def settle(self, current, gate_v):
        """Common source and input device point with gate_v on the input's gate."""
        source = gate_v + 1.0
        for _ in range(ITERATIONS):
            point = self.pair(current, source)
            moved = gate_v + point["vgs"]
            if abs(moved - source) < SETTLED_V:
                return moved, point
            source = moved
        raise ModelError(f"{CELL} {self.corner.name}: the input device does not settle")

    def margin(self, current, gate_v):
        """VSD of the input device over 4 UT + 50 mV, in mV."""
        source, point = self.settle(current, gate_v)
        thermal = BOLTZMANN_OVER_Q * (self.corner.temp + 273.15)
        return (source - point["load"] - 4 * thermal - HEADROOM_V) * 1000

    def offset(self, fit):
        """Input-referred offset sigma in mV of the first stage, from the pair figures of the fit."""
        half = self.tail(True)[2] / 2
        _, point = self.settle(half, TAP_V)
        load = self.gate("nmos", "XN1", half)
        pair, mirror = self.cell["XM1"], self.cell["XN1"]
        pair_area, mirror_area = pair["w"] * pair["l"], mirror["w"] * mirror["l"]
        threshold = (fit["pmos"]["a_vt_mv_um"] ** 2 / pair_area
                     + (load["gm_id"] / point["gm_id"]) ** 2 * fit["nmos"]["a_vt_mv_um"] ** 2 / mirror_area)
        factor = (fit["pmos"]["a_beta_pct_um"] ** 2 / pair_area + fit["nmos"]["a_beta_pct_um"] ** 2 / mirror_area)
        return math.sqrt(threshold + factor * (10 / point["gm_id"]) ** 2)

    def idd_on(self):
        bias, leg, tail = self.tail(True)
        second = self.current("nmos", "XNLM", bias, MIRROR_VDS_V["XNLM"])
        return (IBIAS_A + leg + tail + 2 * second) * 1e6

    def idd_trickle(self):
        _, leg, tail = self.tail(False)
        return (IBIAS_A + leg + tail) * 1e6

    def figures(self):
        """Each figure, or the error that stopped its prediction."""
        steps = {
            "idd_on_ua": self.idd_on,
            "idd_trickle_ua": self.idd_trickle,
            "vsd_margin_160_mv": lambda: self.margin(self.tail(True)[2] / 2, TAP_V),
            "vsd_margin_0_mv": lambda: self.margin(self.tail(True)[2], 0.0),
            **{name: (lambda tap=tap, slope=slope: Trip(self, tap).figures(slope)["trip_mv"])
               for name, (tap, slope) in BENCH_TRIPS.items()},
        }
        found = {}
        for name, step in steps.items():
            try:
                found[name] = float(step())
            except (TableError, ModelError) as error:
                found[name] = ModelError(f"{CELL} {self.corner.name}: {name}: {error}")
        return found


# While the ramp runs, two comparators are enabled and two sit at their trickle tail
ENABLED_ON_RAMP = 2
TRICKLE_ON_RAMP = 2


def ramp_load_farad(tables, cell, corner):
    """Input capacitance of the four comparators on the ramp, from the input device's Cgg.

    Below its tap the ramp's input device carries the whole tail, and its gate is read at TAP_V less
    10 mV. The source follows the gate there, so Cgg overstates the charge a little (122 against
    107 fF at tt in the four-comparator bench).
    """
    model = Model(tables, cell if isinstance(cell, dict) else sizes(Path(cell)), corner)
    width = model.cell["XM1"]["w"]
    try:
        found = 0.0
        for enabled, count in ((True, ENABLED_ON_RAMP), (False, TRICKLE_ON_RAMP)):
            _, point = model.settle(model.tail(enabled)[2], TAP_V - 0.01)
            found += count * point["cgg_w"] * width
    except TableError as error:
        raise ModelError(f"{CELL} {corner.name}: the input capacitance on the ramp: {error}") from None
    return found


TYPICAL = Corner("tt", "tt", 3.3, 1.2, 27.0)
OFFSET_FIGURES = {"trip1_sigma_mv": ("mV", 30.0, "pct")}


def read_fit(path):
    """A_VT and A_beta of both devices from the Pelgrom fit, and the kit's absolute spread of W and L."""
    path = Path(path)
    try:
        devices_fit = json.loads(path.read_text())["devices"]
        return {device: {**{key: float(devices_fit[device][key]["a"]) for key in ("a_vt_mv_um", "a_beta_pct_um")},
                         "dw_um": float(devices_fit[device]["kit"]["dw_mm"]) * 1e6,
                         "dl_um": float(devices_fit[device]["kit"]["dl_mm"]) * 1e6}
                for device in ("nmos", "pmos")}
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}; run 'make pelgrom' first") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: the fit is garbled ({error!r})") from None


def predict_offset(tables, schematic, fit):
    """Trip sigma at the typical corner, or the error that stopped it."""
    model = Model(tables, sizes(Path(schematic)), TYPICAL)
    try:
        return {TYPICAL.name: {"trip1_sigma_mv": float(model.offset(fit))}}
    except (TableError, ModelError) as error:
        return {TYPICAL.name: {"trip1_sigma_mv": ModelError(f"{CELL} tt: trip1_sigma_mv: {error}")}}


def predict(tables, schematic, corners):
    """Predicted bench figures of the comparator at each corner, a ModelError where none was found."""
    cell = sizes(Path(schematic))
    return {corner.name: Model(tables, cell, corner).figures() for corner in corners}


# Sizing
# Mirror units off IBIAS: the diode is one unit, the full leg and the second stage's leg whole units
UNIT_FINGER_UM, UNIT_L_UM = 2.5, 4.0
TAIL_COPIES = 8
PMOS_UNIT = {"w": 2.0, "l": 2.0}
PAIR_FINGER_UM, PAIR_FINGERS = 5.0, 4
LOAD_FINGER_UM, LOAD_FINGERS = 2.0, 2
PAIR_LENGTHS_UM = (1.0, 1.2, 1.5, 2.0, 2.5, 3.0)
LOAD_LENGTHS_UM = (2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0)
TAIL_UNITS = range(2, 13)
SECOND_UNITS = range(1, 9)
TRICKLE_WIDTHS_UM = (0.5, 1.0, 2.0, 2.5)

# The trickle tail keeps the pair's channels inverted at about a twentieth of the full tail
TRICKLE_FRACTION = 0.05

# The extracted cell trips up to about 0.8 mV later than the schematic, so the schematic's trip at
# 3 sigma is sized 2 mV inside the budget
TRIP_LAYOUT_MV = 2.0
A1_SHARE = 0.7
O2_SLEW_MV = 0.3
SIGMA_COUNT = 3

FIXED = {
    "XNTS": {"w": 1.0, "l": 0.6, "ng": 1}, "XNTC": {"w": 1.0, "l": 0.6, "ng": 1},
    "XNLS": {"w": 1.0, "l": 0.6, "ng": 1}, "XN5S": {"w": 1.0, "l": 0.6, "ng": 1},
    "XN5": {"w": 1.0, "l": 1.0, "ng": 1}, "XPL": {"w": 1.0, "l": 2.0, "ng": 1},
    "XP2": {"w": 1.0, "l": 2.0, "ng": 1}, "XPU": {"w": 0.5, "l": 0.5, "ng": 1},
    "XPO": {"w": 1.0, "l": 0.5, "ng": 1}, "XNO": {"w": 0.5, "l": 0.6, "ng": 1},
}


class SizeError(Exception):
    pass


def cell_of(tail_units, second_units, trickle_w, pair_l, load_l):
    """Every device of the comparator as w (all fingers), l and ng, in um."""
    unit = lambda count: {"w": UNIT_FINGER_UM * count, "l": UNIT_L_UM, "ng": count}
    found = {
        "XNB": unit(1), "XNTM": unit(tail_units), "XNLM": unit(second_units),
        "XNTT": {"w": trickle_w, "l": UNIT_L_UM, "ng": 1},
        "XPB": {**PMOS_UNIT, "ng": 1},
        "XPT": {"w": PMOS_UNIT["w"] * TAIL_COPIES, "l": PMOS_UNIT["l"], "ng": TAIL_COPIES},
        "XM1": {"w": PAIR_FINGER_UM * PAIR_FINGERS, "l": pair_l, "ng": PAIR_FINGERS},
        "XN1": {"w": LOAD_FINGER_UM * LOAD_FINGERS, "l": load_l, "ng": LOAD_FINGERS},
        **FIXED,
    }
    found["XM2"], found["XN2"] = dict(found["XM1"]), dict(found["XN1"])
    return found


def model_sizes(cell):
    return {name: {"w": item["w"], "l": item["l"], "finger": item["w"] / item["ng"]} for name, item in cell.items()}


def gate_um2(cell):
    return sum(item["w"] * item["l"] for item in cell.values())


class Trip:
    """Trip error of the comparator on a rising ramp, from the tables.

    Past the static trip point the first stage's output current gm (vin - vtrip) charges D2 from
    near VSS to the gate voltage at which XN5 carries the second stage's current. The static trip
    point is that gate voltage less the load diode's, over the first stage's gain. Junction
    capacitance on D2 is left out.
    """

    def __init__(self, model, tap_v=TAP_V):
        corner = model.corner
        half = model.tail(True)[2] / 2
        _, pair = model.settle(half, tap_v)
        load = model.gate("nmos", "XN1", half)
        bias = model.tail(True)[0]
        second = model.current("nmos", "XNLM", bias, MIRROR_VDS_V["XNLM"])
        switch = model.cell["XN5"]
        driver = model.tables.point("nmos", corner.process, corner.temp, switch["l"], corner.vddl / 2, vsb_v=0.0,
                                    w_um=switch["finger"], id_w=second / switch["w"])
        self.gm = pair["gm_id"] * half
        gds = self.gm / pair["gm_gds"] + load["gm_id"] * half / load["gm_gds"]
        self.static_v = (driver["vgs"] - load["vgs"]) / (self.gm / gds)
        overlap_p = model.tables.overlap("pmos", corner.process)
        overlap_n = model.tables.overlap("nmos", corner.process)
        self.farad = (overlap_p * model.cell["XM2"]["w"] + overlap_n * model.cell["XN2"]["w"]
                      + driver["cgg_w"] * switch["w"] + overlap_n * switch["w"])
        self.swing_v = driver["vgs"]

    def figures(self, slope_mv_per_us):
        delay = math.sqrt(2 * self.farad * self.swing_v * slope_mv_per_us * 1e3 / self.gm)
        return {"static_mv": self.static_v * 1e3, "delay_mv": delay * 1e3, "trip_mv": (self.static_v + delay) * 1e3,
                "d2_farad": self.farad}


def o2_slew_mv(model, slope_mv_per_us):
    """Trip error added while the second stage's current swings O2 through half of VDDL."""
    corner = model.corner
    bias = model.tail(True)[0]
    second = model.current("nmos", "XNLM", bias, MIRROR_VDS_V["XNLM"])
    overlap_p = model.tables.overlap("pmos", corner.process)
    overlap_n = model.tables.overlap("nmos", corner.process)
    farad = overlap_p * (model.cell["XP2"]["w"] + model.cell["XPO"]["w"]) + overlap_n * (
        model.cell["XN5"]["w"] + model.cell["XNO"]["w"])
    for name, device in (("XPO", "pmos"), ("XNO", "nmos")):
        size = model.cell[name]
        point = model.tables.point(device, corner.process, corner.temp, size["l"], 0.1, vsb_v=0.0,
                                   w_um=size["finger"], vgs=corner.vddl / 2)
        farad += point["cgg_w"] * size["w"]
    return slope_mv_per_us * farad * corner.vddl / 2 / second * 1e6


def trip_points(target):
    """Tap and slope of the slowest and the fastest trip: the first tap on segment 1's slope, and the last
    tap on its segment's slope at the top of the row."""
    taps = [fraction * target.vref_v for fraction in target.breakpoints_of_vref]
    fastest = target.slopes_mv_per_us[len(taps) - 1] * (1 + target.tolerance.slope_pct / 100)
    return ((taps[0], target.slopes_mv_per_us[0]), (taps[-1], fastest))


def evaluate(tables, fit, corners, cell, points, budget=None, a1_sigma_mv=0.0):
    """Offset and tail spread at tt and the trip at both slopes at every corner.

    With a budget, the corners are left out once the offset alone takes it.
    """
    sizes = model_sizes(cell)
    typical = Model(tables, sizes, TYPICAL)
    found = {"offset_sigma_mv": float(typical.offset(fit)), "trip_mv": {}}
    if budget is not None and SIGMA_COUNT * math.hypot(found["offset_sigma_mv"], A1_SHARE * a1_sigma_mv) > budget:
        return None
    for corner in corners:
        model = Model(tables, sizes, corner)
        found["trip_mv"][corner.name] = [float(Trip(model, tap).figures(slope)["trip_mv"]) for tap, slope in points]
    return found


def figures(tables, fit, corners, cell, points):
    """Every predicted figure of a sized comparator: the trips at the target's points and the bench's others."""
    sizes = model_sizes(cell)
    found = evaluate(tables, fit, corners, cell, points)
    for corner in corners:
        for name, value in Model(tables, sizes, corner).figures().items():
            if isinstance(value, ModelError):
                raise value
            if name not in BENCH_TRIPS:
                found.setdefault(name, {})[corner.name] = value
    return found


def trip_error_mv(found, a1_sigma_mv):
    """Worst trip at 3 sigma with the comparator's offset and its share of A1's offset."""
    worst = max(abs(value) for values in found["trip_mv"].values() for value in values)
    return worst + SIGMA_COUNT * math.hypot(found["offset_sigma_mv"], A1_SHARE * a1_sigma_mv)


def size(tables, fit, corners, target, a1_sigma_mv):
    """Comparator of least gate area whose trip stays in the budget at 3 sigma at every corner.

    The pair's and loads' lengths and the full tail's units are searched together, because a longer
    pair lowers the offset and a larger tail the delay. The second stage and the trickle leg follow
    the tail.
    """
    points = trip_points(target)
    slopes = [slope for _, slope in points]
    budget = target.tolerance.trip_mv - TRIP_LAYOUT_MV
    best, tried = None, []
    missing = [device for device in ("nmos", "pmos") if device not in fit]
    if missing:
        raise SizeError(f"{target.path}: the comparator: the Pelgrom fit has no {', '.join(missing)} figures")
    try:
        # second stage: fewest units that swing O2 within its share of the trip at the fastest slope
        second_units = None
        for count in SECOND_UNITS:
            cell = cell_of(TAIL_UNITS[0], count, TRICKLE_WIDTHS_UM[0], PAIR_LENGTHS_UM[0], LOAD_LENGTHS_UM[0])
            slew = max(o2_slew_mv(Model(tables, model_sizes(cell), corner), slopes[1]) for corner in corners)
            if slew <= O2_SLEW_MV:
                second_units = count
                break
        if second_units is None:
            raise SizeError(f"no second stage of up to {SECOND_UNITS[-1]} units swings O2 within {O2_SLEW_MV:g} mV")

        # pair, loads and tail: least gate area within the trip budget
        shapes = sorted(((pair_l, load_l) for pair_l in PAIR_LENGTHS_UM for load_l in LOAD_LENGTHS_UM),
                        key=lambda shape: gate_um2(cell_of(TAIL_UNITS[0], second_units, 0.5, *shape)))
        for pair_l, load_l in shapes:
            if best and gate_um2(cell_of(TAIL_UNITS[0], second_units, 0.5, pair_l, load_l)) >= best["gate_um2"]:
                break
            for units in TAIL_UNITS:
                trickle = trickle_width(units)
                cell = cell_of(units, second_units, trickle, pair_l, load_l)
                if best and gate_um2(cell) >= best["gate_um2"]:
                    break
                found = evaluate(tables, fit, corners, cell, points, budget, a1_sigma_mv)
                if found is None:
                    break
                error = trip_error_mv(found, a1_sigma_mv)
                tried.append(error)
                if error <= budget:
                    best = {"cell": cell, "trip_3sigma_mv": error, "gate_um2": gate_um2(cell),
                            "tail_units": units, "second_units": second_units}
                    break
    except (TableError, ModelError) as error:
        raise SizeError(f"{target.path}: the comparator: {error}") from None
    if best is None:
        least = f"{min(tried):.2f} mV at best" if tried else "the offset alone is over it"
        raise SizeError(f"{target.path}: tolerance.trip_mv: no comparator of up to {PAIR_LENGTHS_UM[-1]:g} um pair "
                        f"length and {TAIL_UNITS[-1]} tail units holds the trip within {budget:g} mV at "
                        f"{SIGMA_COUNT} sigma ({least})")
    try:
        best["figures"] = figures(tables, fit, corners, best["cell"], points)
    except (TableError, ModelError) as error:
        raise SizeError(f"{target.path}: the comparator: {error}") from None
    return best


def trickle_width(units):
    """Widest tabulated trickle finger that keeps the trickle tail within its fraction of the full one."""
    limit = TRICKLE_FRACTION * units * UNIT_FINGER_UM
    fitting = [width for width in TRICKLE_WIDTHS_UM if width <= limit + 1e-9]
    return fitting[-1] if fitting else TRICKLE_WIDTHS_UM[0]


def entry(chosen, a1_sigma_mv):
    """The comparator's part of the sizing file."""
    found = chosen["figures"]
    return {
        "devices": {name: {"w_um": item["w"], "l_um": item["l"], "ng": item["ng"]} for name, item in chosen["cell"].items()},
        "tail_units": chosen["tail_units"],
        "second_units": chosen["second_units"],
        "gate_um2": chosen["gate_um2"],
        "a1_sigma_mv": a1_sigma_mv,
        "trip_3sigma_mv": chosen["trip_3sigma_mv"],
        "predicted": found,
        "for": {
            "XM1": "the trip within tolerance.trip_mv less the layout's 2 mV at 3 sigma, with 0.7 of A1's offset",
            "XN1": "the loads' share of the offset, in the same search as the pair",
            "XNTM": "the delay at the fastest slope at a trip tap, in the same search as the pair",
            "XNLM": f"O2 swung within {O2_SLEW_MV:g} mV of trip at the fastest slope",
            "XNTT": f"a trickle tail of about {TRICKLE_FRACTION * 100:g} % of the full one",
        },
    }


def hold_trip(part, a1_sigma_mv, target):
    """Trip at 3 sigma with A1's sized offset, refused outside the budget."""
    budget = target.tolerance.trip_mv - TRIP_LAYOUT_MV
    error = trip_error_mv(part["predicted"], a1_sigma_mv)
    if error > budget:
        raise SizeError(f"{target.path}: tolerance.trip_mv: with A1's sized offset of {a1_sigma_mv:.3f} mV the "
                        f"comparator's trip reaches {error:.2f} mV at {SIGMA_COUNT} sigma, over {budget:g} mV")
    part["a1_sigma_mv"] = a1_sigma_mv
    part["trip_3sigma_mv"] = error
