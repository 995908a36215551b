# gm/ID tables from ngspice sweeps
import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES_C = (-40, 27, 85)
LENGTHS_UM = {
    "nmos": (0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0, 20.0, 40.0),
    "pmos": (0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0, 20.0, 40.0),
}
VDS_V = (0.1, 0.2, 0.4, 0.8, 1.65, 2.4, 3.3)
VSB_V = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
VGS_STEP_V = 0.01
VGS_MAX_V = 3.3
FINGER_WIDTHS_UM = (0.5, 1.0, 2.0, 2.5, 5.0, 10.0)
MODEL_PARAMETERS = ("ids", "gm", "gds", "cgg", "vth")
QUANTITIES = {
    "id_w": "A/um",
    "gm_id": "1/V",
    "gm_gds": "",
    "cgg_w": "F/um",
    "vt": "V",
    "ft": "Hz",
}
FORMAT = 2

# Gate overlap of each side, from the PSP card: epsroxo eps0 lov / toxovo a metre of width, with
# pre_layout = 1 and the corner's toxovo factor. The gm/ID sweeps hold Cgg only.
OVERLAP_CARD = "sg13g2_moshv_parm.lib"
OVERLAP_MODELS = {"nmos": "sg13g2_hv_nmos_psp", "pmos": "sg13g2_hv_pmos_psp"}
EPSILON_0 = 8.8541878128e-12


class TableError(Exception):
    pass


def vgs_axis():
    steps = int(round(VGS_MAX_V / VGS_STEP_V))
    return np.round(np.arange(steps + 1) * VGS_STEP_V, 6)


def table_name(device, corner, temperature, width):
    return f"{device}_{corner}_{temperature:+d}C_{width:g}um"


def vector(device, index, parameter):
    return f"@n.x{index}.n{DEVICES[device]}[{parameter}]"


def sweep_name(vsb_index, vds_index):
    return f"vsb{vsb_index}_vds{vds_index}.txt"


def deck(device, corner, temperature, width):
    """An ngspice deck that sweeps VGS at every L, VSB and VDS of one table."""
    sign = -1 if device == "pmos" else 1
    lengths = LENGTHS_UM[device]
    lines = [
        f"gm/ID sweep {DEVICES[device]} {corner} {temperature} C, {width:g} um fingers",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {temperature}",
        f"VD d 0 {sign * VDS_V[0]}",
        "VG g 0 0",
        "VB b 0 0",
    ]
    for index, length in enumerate(lengths):
        lines.append(f"X{index} d g 0 b {DEVICES[device]} w={width:g}u l={length}u ng=1")
    vectors = [vector(device, index, parameter)
               for index in range(len(lengths)) for parameter in MODEL_PARAMETERS]
    for start in range(0, len(vectors), 8):
        lines.append(".save " + " ".join(vectors[start:start + 8]))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9"]

    # reverse-bias the bulk, below the source for the NMOS and above it for the PMOS
    for vsb_index, vsb in enumerate(VSB_V):
        lines.append(f"alter VB dc={-sign * vsb:g}")
        for vds_index, vds in enumerate(VDS_V):
            lines.append(f"alter VD dc={sign * vds:g}")
            lines.append(f"dc VG 0 {sign * VGS_MAX_V} {sign * VGS_STEP_V}")
            lines.append(f"wrdata {sweep_name(vsb_index, vds_index)} " + " ".join(vectors))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, device):
    """Model parameters of one VDS sweep, shaped (L, parameter, VGS)."""
    lengths = LENGTHS_UM[device]
    expected = ["v-sweep"] + [vector(device, index, parameter)
                              for index in range(len(lengths)) for parameter in MODEL_PARAMETERS]
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split() != expected:
        raise TableError(f"{path}: line 1: the columns are not the sweep's vectors")
    data = None
    if len(lines) > 1:
        # numpy's reader first; the slow reader below names the line that it could not take
        try:
            data = np.loadtxt(lines[1:], ndmin=2, comments=None)
        except ValueError:
            data = None
    # numpy's reader passes over blank lines, so a count short of the file's lines goes to the slow reader
    if (data is None or data.shape != (len(lines) - 1, len(expected))
            or not np.all(np.isfinite(data))):
        rows = []
        for number, line in enumerate(lines[1:], start=2):
            try:
                row = [float(field) for field in line.split()]
            except ValueError:
                raise TableError(f"{path}: line {number}: can't read {line.strip()[:40]!r}") from None
            if len(row) != len(expected) or not all(math.isfinite(value) for value in row):
                raise TableError(f"{path}: line {number}: expected {len(expected)} finite numbers")
            rows.append(row)
        data = np.array(rows).reshape(len(rows), len(expected))
    vgs = vgs_axis()
    if data.shape[0] != len(vgs):
        raise TableError(f"{path}: {data.shape[0]} VGS points, expected {len(vgs)}")
    if not np.allclose(np.abs(data[:, 0]), vgs, atol=1e-6):
        raise TableError(f"{path}: the VGS column is not 0 to {VGS_MAX_V} V in {VGS_STEP_V} V steps")
    return data[:, 1:].T.reshape(len(lengths), len(MODEL_PARAMETERS), len(vgs))


def quantities(parameters, width):
    """The stored quantities from model parameters shaped (..., parameter, VGS)."""
    ids, gm, gds, cgg, vth = (np.abs(parameters[..., index, :]) for index in range(5))
    if np.any(ids <= 0) or np.any(cgg <= 0) or np.any(gds <= 0):
        raise TableError("a sweep holds a zero drain current, gds or gate capacitance")
    return {
        "id_w": ids / width,
        "gm_id": gm / ids,
        "gm_gds": gm / gds,
        "cgg_w": cgg / width,
        "vt": vth,
        "ft": gm / (2 * math.pi * cgg),
    }


def run_one(folder, device, corner, temperature, width, pdk_root):
    """Run one table's sweeps in its own folder and return the quantities."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("vsb*.txt"):
        stale.unlink()
    (folder / "sweep.sp").write_text(deck(device, corner, temperature, width))
    shutil.copyfile(Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "sweep.sp", "-o", "sweep.log"], cwd=folder,
                            env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise TableError(f"{folder / 'sweep.log'}: ngspice exited with status {result.returncode}")
    log = (folder / "sweep.log").read_text(errors="replace")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise TableError(f"{folder / 'sweep.log'}: {line.strip()}")

    # stack the sweeps into L, VSB, VDS, parameter, VGS
    sweeps = np.stack([np.stack([read_sweep(folder / sweep_name(vsb_index, vds_index), device)
                                 for vds_index in range(len(VDS_V))], axis=1)
                       for vsb_index in range(len(VSB_V))], axis=1)

    # drop the text sweeps once read, because the 180 run folders would hold 3.3 GB
    for sweep in folder.glob("vsb*.txt"):
        sweep.unlink()
    try:
        return quantities(sweeps, width)
    except TableError as error:
        raise TableError(f"{folder}: {error}") from None


def ngspice_setup(pdk_root, error=TableError):
    """The kit's .spiceinit, once the kit and ngspice are both found."""
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise error(f"{spiceinit}: the kit's ngspice set-up is missing")
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on the PATH")
    return spiceinit


def prepare_folder(folder, pdk_root, error=TableError):
    """A run folder with the kit's .spiceinit, set to one thread so that parallel runs do not contend."""
    setup = ngspice_setup(pdk_root, error)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(setup.read_text() + "\nset num_threads=1\n")


def card_number(text, name, values, where):
    """One parameter of a model card, its expression evaluated with the given names."""
    found = re.search(rf"\b{name}\s*=\s*('[^']*'|\S+)", text)
    if not found:
        raise TableError(f"{where}: no parameter '{name}'")
    expression = found.group(1).strip("'")
    for key, value in values.items():
        expression = re.sub(rf"\b{key}\b", repr(value), expression)
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
        raise TableError(f"{where}: parameter '{name}' reads {found.group(1)}, which is not arithmetic")
    try:
        return float(eval(expression, {"__builtins__": {}}))
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise TableError(f"{where}: parameter '{name}' reads {found.group(1)} ({error})") from None


def overlap_f_per_um(pdk_root, device, corner):
    """Gate-to-drain overlap capacitance of one side, in F a um of width, from the kit's PSP card."""
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
    card, corners = models / OVERLAP_CARD, models / "cornerMOShv.lib"
    try:
        card_text, corner_text = card.read_text(), corners.read_text()
    except OSError as error:
        raise TableError(f"{error.filename}: {error.strerror}") from None
    section = re.search(rf"^\.LIB mos_{corner}\s*$(.*?)^\.ENDL mos_{corner}\s*$", corner_text, re.M | re.S)
    if not section:
        raise TableError(f"{corners}: no section mos_{corner}")
    factor_name = f"sg13g2_hv_{device}_toxovo"
    factor = card_number(section.group(1), factor_name, {}, f"{corners} mos_{corner}")
    block = re.search(rf"^\.model {OVERLAP_MODELS[device]} .*?(?=^\.model|\Z)", card_text, re.M | re.S)
    if not block:
        raise TableError(f"{card}: no model {OVERLAP_MODELS[device]}")
    where = f"{card} {OVERLAP_MODELS[device]}"
    values = {"pre_layout": 1, factor_name: factor}
    length = card_number(block.group(0), "lov", values, where)
    oxide = card_number(block.group(0), "toxovo", values, where)
    permittivity = card_number(block.group(0), "epsroxo", values, where)
    return permittivity * EPSILON_0 * length / oxide * 1e-6


def write_one(output, item, pdk_root):
    """Run one table in its own folder and store it beside the manifest."""
    name = table_name(*item)
    stored = run_one(output / "runs" / name, *item, pdk_root)
    np.savez(output / f"{name}.npz", **{key: values.astype(np.float32) for key, values in stored.items()})
    return item


def build(output, jobs, pdk_root, command="jinn-slope tables"):
    """Sweep every device, corner, temperature and finger width and write the tables."""
    output = Path(output)
    ngspice_setup(pdk_root)
    overlaps = {device: {corner: overlap_f_per_um(pdk_root, device, corner) for corner in CORNERS}
                for device in DEVICES}
    work = [(device, corner, temperature, width) for device in DEVICES for corner in CORNERS
            for temperature in TEMPERATURES_C for width in FINGER_WIDTHS_UM]
    (output / "runs").mkdir(parents=True, exist_ok=True)
    manifest_path = output / "manifest.json"
    manifest_path.unlink(missing_ok=True)
    started = time.monotonic()
    done = 0

    # run one ngspice a worker process, in its own folder; each worker reads its sweeps and writes its
    # table, so the reading runs in parallel too
    entries = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for device, corner, temperature, width in pool.map(write_one, [output] * len(work), work,
                                                           [pdk_root] * len(work)):
            done += 1
            name = table_name(device, corner, temperature, width)
            print(f"tables: {done}/{len(work)} {name} ({time.monotonic() - started:.1f} s)", flush=True)
            entries.append({"device": device, "model": DEVICES[device], "corner": corner,
                            "temperature_c": temperature, "finger_w_um": width, "file": f"{name}.npz"})

    # write the manifest last, so a partial build has none
    manifest = {
        "format": FORMAT,
        "kit": KIT,
        "library": "cornerMOShv.lib",
        "fingers": 1,
        "axes": {
            "l_um": {device: list(LENGTHS_UM[device]) for device in DEVICES},
            "finger_w_um": list(FINGER_WIDTHS_UM),
            "vsb_v": list(VSB_V),
            "vds_v": list(VDS_V),
            "vgs_v": {"start": 0.0, "stop": VGS_MAX_V, "step": VGS_STEP_V},
        },
        "shape": ["l_um", "vsb_v", "vds_v", "vgs_v"],
        "units": QUANTITIES,
        "definitions": {
            "ft": "gm / (2 pi Cgg)",
            "vgs_v": "magnitude of VGS (the PMOS is swept with negative gate and drain)",
            "vds_v": "magnitude of VDS",
            "vsb_v": "magnitude of the reverse bias from source to bulk",
            "finger_w_um": "width of the single finger that each table is taken on",
            "overlap_f_per_um": "gate overlap of one side (source or drain), epsroxo eps0 lov / toxovo from the "
                                f"kit's {OVERLAP_CARD} with pre_layout = 1 and each corner's toxovo factor",
        },
        "overlap_f_per_um": overlaps,
        "command": command,
        "ngspice": ngspice_version(),
        "tables": entries,
    }
    manifest_path.write_text(json.dumps(manifest, indent=1) + "\n")
    print(f"tables: wrote {len(entries)} tables and {manifest_path} in {time.monotonic() - started:.1f} s")
    return manifest_path


def ngspice_version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    return "unknown"
