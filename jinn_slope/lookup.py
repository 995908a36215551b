# gm/ID table lookup
import json
import math
import zipfile
from pathlib import Path

import numpy as np

from jinn_slope.tables import FORMAT, QUANTITIES, TableError

KEYS = ("gm_id", "id_w", "vgs")
MANIFEST_KEYS = ("format", "kit", "axes", "shape", "units", "tables")
SHAPE = ["l_um", "vsb_v", "vds_v", "vgs_v"]
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

# Below this current the curves are leakage (junction, GIDL), so no answer is given there.
FLOOR_ID_W = 1e-12
CURVE_CACHE_SIZE = 8000


def bracket(axis, value, name, where, unit=""):
    """The two grid indices around value and the weight of the upper one."""
    if not axis[0] <= value <= axis[-1]:
        raise TableError(f"{where}: {name} {value:g}{unit} is outside the table's "
                         f"{axis[0]:g} to {axis[-1]:g}{unit}")
    upper = int(np.searchsorted(axis, value, side="left"))
    if axis[upper] == value:
        return upper, upper, 0.0
    lower = upper - 1
    return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])


def crossing(curve, target):
    """The fractional index where a curve first passes target, or None."""
    shifted = np.asarray(curve) - target
    hits = np.nonzero((shifted[:-1] == 0) | (shifted[:-1] * shifted[1:] < 0))[0]
    if len(hits) == 0:
        return float(len(shifted) - 1) if shifted[-1] == 0 else None
    index = int(hits[0])
    if shifted[index] == 0:
        return float(index)
    return index + shifted[index] / (shifted[index] - shifted[index + 1])


def conducting(curves, temperature):
    """The first VGS index of the conducting branch above the current floor, and its gm/ID peak.

    The branch starts at the least current, because at high VDS gate-induced leakage makes the
    current fall with VGS first. The peak is searched where gm/ID stays below 1/UT, the bound of
    weak inversion, because the curve is not physical beyond it.
    """
    id_w, gm_id = curves["id_w"], curves["gm_id"]
    least = int(np.argmin(id_w))
    above = np.nonzero(id_w[least:] >= FLOOR_ID_W)[0]
    if len(above) == 0:
        return None, None
    first = least + int(above[0])
    bound = 1 / (BOLTZMANN_OVER_Q * (temperature + 273.15))
    physical = np.where(gm_id[first:] < bound, gm_id[first:], -np.inf)
    if not np.isfinite(physical.max()):
        return first, None
    return first, first + int(np.argmax(physical))


def sample(curve, position):
    lower = min(int(math.floor(position)), len(curve) - 2)
    weight = position - lower
    return curve[lower] * (1 - weight) + curve[lower + 1] * weight


class Tables:
    """The gm/ID tables of one build folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "manifest.json"
        try:
            manifest = json.loads(path.read_text())
        except OSError as error:
            raise TableError(f"{path}: {error.strerror}; run 'make tables' first") from None
        except ValueError as error:
            raise TableError(f"{path}: not JSON ({error})") from None
        if not isinstance(manifest, dict):
            raise TableError(f"{path}: the manifest is not a mapping")
        for key in MANIFEST_KEYS:
            if key not in manifest:
                raise TableError(f"{path}: key '{key}' is missing")
        if manifest["format"] != FORMAT:
            raise TableError(f"{path}: key 'format' is {manifest['format']!r}, expected {FORMAT}")
        if manifest["shape"] != SHAPE:
            raise TableError(f"{path}: key 'shape' is {manifest['shape']!r}, expected {', '.join(SHAPE)}")
        self.manifest = manifest
        self.path = path
        axes = manifest["axes"]
        try:
            self.lengths = {device: np.array(values, dtype=float) for device, values in axes["l_um"].items()}
            self.vds = np.array(axes["vds_v"], dtype=float)
            self.vsb = np.array(axes["vsb_v"], dtype=float)
            self.widths = np.array(axes["finger_w_um"], dtype=float)
            vgs = axes["vgs_v"]
            steps = int(round((vgs["stop"] - vgs["start"]) / vgs["step"]))
            self.vgs = vgs["start"] + np.arange(steps + 1) * vgs["step"]
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: key 'axes' is garbled ({error!r})") from None
        if len(self.vsb) < 3 or np.any(np.diff(self.vsb) <= 0):
            raise TableError(f"{path}: key 'axes.vsb_v' must rise through at least three values")
        self.entries = {}
        for number, entry in enumerate(manifest["tables"]):
            try:
                key = (entry["device"], entry["corner"], float(entry["temperature_c"]),
                       float(entry["finger_w_um"]))
                self.entries[key] = self.folder / entry["file"]
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: key 'tables[{number}]' is garbled") from None
        self.cache = {}
        # The solver asks for the same curves about three times over, so they are kept, up to a bound
        # that holds them in about 100 MB.
        self.curve_cache = {}
        self.devices_found = sorted({key[0] for key in self.entries})
        self.corners_found = {device: sorted({key[1] for key in self.entries if key[0] == device})
                              for device in self.devices_found}
        self.widths_found = {}
        self.temperatures_found = {}
        for device, corner, temperature, width in self.entries:
            self.widths_found.setdefault((device, corner), set()).add(width)
            self.temperatures_found.setdefault((device, corner, width), []).append(temperature)
        self.widths_found = {key: sorted(values) for key, values in self.widths_found.items()}
        self.temperatures_found = {key: np.array(sorted(values)) for key, values in self.temperatures_found.items()}

    def devices(self):
        return self.devices_found

    def overlap(self, device, corner):
        """Gate overlap capacitance of one side, in F a um of width, as the build read it from the kit."""
        try:
            value = float(self.manifest["overlap_f_per_um"][device][corner])
        except KeyError:
            raise TableError(f"{self.path}: key 'overlap_f_per_um.{device}.{corner}' is missing; "
                             f"run 'make tables' again") from None
        except (TypeError, ValueError):
            raise TableError(f"{self.path}: key 'overlap_f_per_um.{device}.{corner}' is garbled") from None
        if not 0 < value < 1e-14:
            raise TableError(f"{self.path}: key 'overlap_f_per_um.{device}.{corner}' is {value:g} F/um, "
                             f"outside 0 to 10 fF/um")
        return value

    def corners(self, device):
        return self.corners_found.get(device, [])

    def temperatures(self, device, corner, width):
        return self.temperatures_found.get((device, corner, width), np.array([]))

    def finger_widths(self, device, corner):
        return self.widths_found.get((device, corner), [])

    def load(self, device, corner, temperature, width):
        """The quantities of one stored table, in axis order L, VSB, VDS, VGS."""
        key = (device, corner, temperature, width)
        if key in self.cache:
            return self.cache[key]
        path = self.entries[key]
        lengths, order = self.axis(device)
        shape = (len(lengths), len(self.vsb), len(self.vds), len(self.vgs))
        try:
            with np.load(path) as stored:
                data = {name: np.array(stored[name], dtype=float) for name in QUANTITIES}
        except OSError as error:
            raise TableError(f"{path}: {error.strerror or error}") from None
        except (KeyError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: garbled table ({error})") from None
        for name, values in data.items():
            if values.shape != shape:
                raise TableError(f"{path}: '{name}' has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}: '{name}' holds a value that is not a finite number")
            data[name] = values[order]
        self.cache[key] = data
        return data

    def axis(self, device):
        """The L axis sorted upward, and the order that sorts the stored rows."""
        if device not in self.lengths:
            raise TableError(f"{self.path}: no L axis for device '{device}'")
        stored = self.lengths[device]
        order = np.argsort(stored)
        return stored[order], order

    def point(self, device, corner, temperature, l_um, vds_v, *, vsb_v, w_um, **given):
        """Every stored quantity at one bias point, given one of gm_id, id_w or vgs.

        vsb_v is the magnitude of the reverse body bias and w_um the width of one finger.
        """
        where = (f"{self.folder}: {device} {corner} {temperature:g} C L {l_um:g} um "
                 f"finger {w_um:g} um VSB {vsb_v:g} V VDS {vds_v:g} V")
        keys = [key for key in given if given[key] is not None]
        if len(keys) != 1 or keys[0] not in KEYS:
            raise TableError(f"{where}: give exactly one of {', '.join(KEYS)}, not {sorted(given)}")
        key = keys[0]
        value = float(given[key])
        if device not in self.devices():
            raise TableError(f"{where}: no table for device '{device}'")
        if corner not in self.corners(device):
            raise TableError(f"{where}: no table for corner '{corner}'")
        width = self.tabulated_width(device, corner, w_um, where)
        curves = self.curves(device, corner, float(temperature), width, float(l_um), float(vsb_v),
                             float(vds_v), where)
        first, peak = conducting(curves, float(temperature))
        if first is None:
            raise TableError(f"{where}: the current never reaches the floor of {FLOOR_ID_W:g} A/um")
        branch = curves["id_w"][first:]

        # find the VGS of the request on the conducting branch of the interpolated curves
        if key == "vgs":
            bracket(self.vgs, value, "VGS", where, " V")
            position = crossing(self.vgs, value)
            if position < first:
                raise TableError(f"{where}: VGS {value:g} V is below the conducting branch, which starts "
                                 f"at {self.vgs[first]:g} V ({FLOOR_ID_W:g} A/um)")
        elif key == "id_w":
            if value <= 0:
                raise TableError(f"{where}: ID/W must be positive, not {value:g}")
            if value < FLOOR_ID_W:
                raise TableError(f"{where}: ID/W {value:g} A/um is below the floor of {FLOOR_ID_W:g} A/um")
            position = crossing(np.log(branch), math.log(value))
            if position is None:
                raise TableError(f"{where}: ID/W {value:g} A/um is outside the table's "
                                 f"{branch.min():.3g} to {branch.max():.3g} A/um")
            position += first
        else:
            gm_id = curves["gm_id"]
            if peak is None or value > gm_id[peak]:
                largest = "none" if peak is None else f"{gm_id[peak]:.4g} /V"
                raise TableError(f"{where}: gm/ID {value:g} /V is beyond weak inversion "
                                 f"(the largest above {FLOOR_ID_W:g} A/um is {largest})")
            position = crossing(gm_id[peak:], value)
            if position is None:
                raise TableError(f"{where}: gm/ID {value:g} /V is beyond the table's strong inversion "
                                 f"(its least is {gm_id[peak:].min():.4g} /V at VGS {self.vgs[-1]:g} V)")
            position += peak

        result = {"vgs": sample(self.vgs, position)}
        for name, curve in curves.items():
            result[name] = math.exp(sample(np.log(curve), position)) if name == "id_w" else sample(curve, position)
        return result

    def tabulated_width(self, device, corner, w_um, where):
        """The stored finger width equal to w_um, or an error that lists the stored ones."""
        widths = self.finger_widths(device, corner)
        width = next((stored for stored in widths if abs(stored - float(w_um)) < 1e-9), None)
        if width is None:
            raise TableError(f"{where}: finger width {w_um:g} um is not tabulated "
                             f"(the tables hold {', '.join(f'{stored:g}' for stored in widths)} um)")
        return width

    def slope_factor(self, device, corner, temperature, l_um, vds_v, *, vsb_v, w_um):
        """n = 1 / (UT x peak gm/ID) of the conducting branch at one bias."""
        where = f"{self.folder}: {device} {corner} {temperature:g} C L {l_um:g} um VSB {vsb_v:g} V VDS {vds_v:g} V"
        if device not in self.devices() or corner not in self.corners(device):
            raise TableError(f"{where}: no table for device '{device}' at corner '{corner}'")
        width = self.tabulated_width(device, corner, w_um, where)
        curves = self.curves(device, corner, float(temperature), width, float(l_um), float(vsb_v),
                             float(vds_v), where)
        _, peak = conducting(curves, float(temperature))
        if peak is None:
            raise TableError(f"{where}: no gm/ID peak above the current floor")
        return 1 / (BOLTZMANN_OVER_Q * (temperature + 273.15) * curves["gm_id"][peak])

    def curves(self, device, corner, temperature, width, l_um, vsb_v, vds_v, where):
        """The quantities against VGS, interpolated in temperature, L, VSB and VDS. The arrays returned
        are shared between calls, so callers must not change them."""
        key = (device, corner, temperature, width, l_um, vsb_v, vds_v)
        found = self.curve_cache.get(key)
        if found is None:
            found = self.interpolate(device, corner, temperature, width, l_um, vsb_v, vds_v, where)
            if len(self.curve_cache) >= CURVE_CACHE_SIZE:
                self.curve_cache.clear()
            self.curve_cache[key] = found
        return found

    def interpolate(self, device, corner, temperature, width, l_um, vsb_v, vds_v, where):
        temperatures = self.temperatures(device, corner, width)
        lengths, _ = self.axis(device)
        low_t, high_t, weight_t = bracket(temperatures, temperature, "temperature", where, " C")
        bracket(lengths, l_um, "L", where, " um")
        low_l, high_l, weight_l = bracket(np.log(lengths), math.log(l_um), "ln L", where)
        low_b, high_b, weight_b = bracket(self.vsb, vsb_v, "VSB", where, " V")
        low_v, high_v, weight_v = bracket(self.vds, vds_v, "VDS", where, " V")

        def side(index_b):
            """The curves at one body bias, interpolated in temperature, L and VDS."""
            mixed = {}
            for index_t, factor_t in ((low_t, 1 - weight_t), (high_t, weight_t)):
                data = self.load(device, corner, float(temperatures[index_t]), width)
                for index_l, factor_l in ((low_l, 1 - weight_l), (high_l, weight_l)):
                    for index_v, factor_v in ((low_v, 1 - weight_v), (high_v, weight_v)):
                        factor = factor_t * factor_l * factor_v
                        if factor == 0:
                            continue
                        for name in QUANTITIES:
                            curve = data[name][index_l, index_b, index_v]
                            if name == "id_w":
                                curve = np.log(curve)
                            mixed[name] = mixed.get(name, 0) + factor * curve
            return mixed

        if weight_b == 0:
            combined = side(low_b)
        else:
            # Shift both sides along VGS to the threshold at VSB before they are mixed, because the
            # body bias moves the curves along VGS. Mixed at equal VGS they gave 6 % too little
            # current at VSB 1.75 V in moderate inversion. The threshold is taken from a parabola
            # through three grid points, because it bends with VSB.
            first = min(max(low_b - 1, 0), len(self.vsb) - 3)
            grid = self.vsb[first:first + 3]
            curves = {index: side(index) for index in range(first, first + 3)}
            levels = [float(np.mean(curves[index]["vt"])) for index in range(first, first + 3)]
            threshold = 0.0
            for number, level in enumerate(levels):
                others = [grid[other] for other in range(3) if other != number]
                threshold += level * math.prod((vsb_v - other) / (grid[number] - other) for other in others)
            combined = {}
            for index, factor in ((low_b, 1 - weight_b), (high_b, weight_b)):
                shift = threshold - float(np.mean(curves[index]["vt"]))
                for name, curve in curves[index].items():
                    if name != "vt":
                        curve = np.interp(self.vgs - shift, self.vgs, curve)
                    combined[name] = combined.get(name, 0) + factor * curve
            combined["vt"] = combined["vt"] + threshold - float(np.mean(combined["vt"]))
        combined["id_w"] = np.exp(combined["id_w"])
        return combined
