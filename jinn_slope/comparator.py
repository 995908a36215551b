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
HEADROOM_V = 0.05
ITERATIONS = 40
SETTLED_V = 1e-6

# drain voltages that the bench does not set, read from the schematic's operating point at tt
MIRROR_VDS_V = {"XNTM": 0.45, "XNTT": 0.49, "XNLM": 0.46}
ROLES = ("XNB", "XNTT", "XNTM", "XNLM", "XPB", "XPT", "XM1", "XN1")

# figures of the bench that the model predicts, with the tolerance it claims
FIGURES = {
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


def ramp_load_farad(tables, schematic, corner):
    """Input capacitance of the four comparators on the ramp, from the input device's Cgg.

    Below its tap the ramp's input device carries the whole tail, and its gate is read at TAP_V less
    10 mV. The source follows the gate there, so Cgg overstates the charge a little (244 against
    213 fF at tt in the four-comparator bench).
    """
    model = Model(tables, sizes(Path(schematic)), corner)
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
