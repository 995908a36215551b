# gm/ID table lookup
import json
import math
import zipfile
from pathlib import Path

import numpy as np

from jinn_slope.tables import FORMAT, QUANTITIES, TableError

KEYS = ("gm_id", "id_w", "vgs")
MANIFEST_KEYS = ("format", "kit", "width_um", "axes", "shape", "units", "tables")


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
        if manifest["shape"] != ["l_um", "vds_v", "vgs_v"]:
            raise TableError(f"{path}: key 'shape' is {manifest['shape']!r}, expected l_um, vds_v, vgs_v")
        self.manifest = manifest
        self.path = path
        axes = manifest["axes"]
        try:
            self.lengths = {device: np.array(values, dtype=float) for device, values in axes["l_um"].items()}
            self.vds = np.array(axes["vds_v"], dtype=float)
            vgs = axes["vgs_v"]
            steps = int(round((vgs["stop"] - vgs["start"]) / vgs["step"]))
            self.vgs = vgs["start"] + np.arange(steps + 1) * vgs["step"]
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: key 'axes' is garbled ({error!r})") from None
        self.entries = {}
        for number, entry in enumerate(manifest["tables"]):
            try:
                key = (entry["device"], entry["corner"], float(entry["temperature_c"]))
                self.entries[key] = self.folder / entry["file"]
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: key 'tables[{number}]' is garbled") from None
        self.cache = {}

    def devices(self):
        return sorted({device for device, _, _ in self.entries})

    def corners(self, device):
        return sorted({corner for name, corner, _ in self.entries if name == device})

    def temperatures(self, device, corner):
        return np.array(sorted(temperature for name, skew, temperature in self.entries
                               if (name, skew) == (device, corner)))

    def load(self, device, corner, temperature):
        """The quantities of one stored table, in axis order L, VDS, VGS."""
        key = (device, corner, temperature)
        if key in self.cache:
            return self.cache[key]
        path = self.entries[key]
        lengths, order = self.axis(device)
        shape = (len(lengths), len(self.vds), len(self.vgs))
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

    def point(self, device, corner, temperature, l_um, vds_v, **given):
        """Every stored quantity at one bias point, given one of gm_id, id_w or vgs."""
        where = f"{self.folder}: {device} {corner} {temperature:g} C L {l_um:g} um"
        keys = [key for key in given if given[key] is not None]
        if len(keys) != 1 or keys[0] not in KEYS:
            raise TableError(f"{where}: give exactly one of {', '.join(KEYS)}, not {sorted(given)}")
        key = keys[0]
        value = float(given[key])
        if device not in self.devices():
            raise TableError(f"{where}: no table for device '{device}'")
        if corner not in self.corners(device):
            raise TableError(f"{where}: no table for corner '{corner}'")
        curves = self.curves(device, corner, float(temperature), float(l_um), float(vds_v), where)

        # find the VGS of the request on the interpolated curves
        if key == "vgs":
            bracket(self.vgs, value, "VGS", where, " V")
            position = crossing(self.vgs, value)
        elif key == "id_w":
            if value <= 0:
                raise TableError(f"{where}: ID/W must be positive, not {value:g}")
            position = crossing(np.log(curves["id_w"]), math.log(value))
            if position is None:
                raise TableError(f"{where}: ID/W {value:g} A/um is outside the table's "
                                 f"{curves['id_w'].min():.3g} to {curves['id_w'].max():.3g} A/um")
        else:
            gm_id = curves["gm_id"]
            peak = int(np.argmax(gm_id))
            if value > gm_id[peak]:
                raise TableError(f"{where}: gm/ID {value:g} /V is beyond weak inversion "
                                 f"(the table's largest is {gm_id[peak]:.4g} /V)")
            position = crossing(gm_id[peak:], value)
            if position is None:
                raise TableError(f"{where}: gm/ID {value:g} /V is beyond the table's strong inversion "
                                 f"(its least is {gm_id[peak:].min():.4g} /V at VGS {self.vgs[-1]:g} V)")
            position += peak

        result = {"vgs": sample(self.vgs, position)}
        for name, curve in curves.items():
            result[name] = math.exp(sample(np.log(curve), position)) if name == "id_w" else sample(curve, position)
        return result

    def curves(self, device, corner, temperature, l_um, vds_v, where):
        """The quantities against VGS, interpolated in temperature, L and VDS."""
        temperatures = self.temperatures(device, corner)
        lengths, _ = self.axis(device)
        low_t, high_t, weight_t = bracket(temperatures, temperature, "temperature", where, " C")
        bracket(lengths, l_um, "L", where, " um")
        low_l, high_l, weight_l = bracket(np.log(lengths), math.log(l_um), "ln L", where)
        low_v, high_v, weight_v = bracket(self.vds, vds_v, "VDS", where, " V")
        combined = {}
        for index_t, factor_t in ((low_t, 1 - weight_t), (high_t, weight_t)):
            data = self.load(device, corner, float(temperatures[index_t]))
            for index_l, factor_l in ((low_l, 1 - weight_l), (high_l, weight_l)):
                for index_v, factor_v in ((low_v, 1 - weight_v), (high_v, weight_v)):
                    factor = factor_t * factor_l * factor_v
                    if factor == 0:
                        continue
                    for name in QUANTITIES:
                        curve = data[name][index_l, index_v]
                        if name == "id_w":
                            curve = np.log(curve)
                        combined[name] = combined.get(name, 0) + factor * curve
        combined["id_w"] = np.exp(combined["id_w"])
        return combined
