# gm/ID tables from ngspice sweeps
import json
import math
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES_C = (-40, 27, 85)
LENGTHS_UM = {
    "nmos": (0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0),
    "pmos": (0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0),
}
VDS_V = (0.1, 0.2, 0.4, 0.8, 1.65, 3.3)
VGS_STEP_V = 0.01
VGS_MAX_V = 3.3
WIDTH_UM = 5.0
MODEL_PARAMETERS = ("ids", "gm", "gds", "cgg", "vth")
QUANTITIES = {
    "id_w": "A/um",
    "gm_id": "1/V",
    "gm_gds": "",
    "cgg_w": "F/um",
    "vt": "V",
    "ft": "Hz",
}
FORMAT = 1


class TableError(Exception):
    pass


def vgs_axis():
    steps = int(round(VGS_MAX_V / VGS_STEP_V))
    return np.round(np.arange(steps + 1) * VGS_STEP_V, 6)


def table_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature:+d}C"


def vector(device, index, parameter):
    return f"@n.x{index}.n{DEVICES[device]}[{parameter}]"


def deck(device, corner, temperature):
    """An ngspice deck that sweeps VGS at every L and VDS of one table."""
    sign = -1 if device == "pmos" else 1
    lengths = LENGTHS_UM[device]
    lines = [
        f"gm/ID sweep {DEVICES[device]} {corner} {temperature} C",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {temperature}",
        f"VD d 0 {sign * VDS_V[0]}",
        "VG g 0 0",
    ]
    for index, length in enumerate(lengths):
        lines.append(f"X{index} d g 0 0 {DEVICES[device]} w={WIDTH_UM}u l={length}u ng=1")
    vectors = [vector(device, index, parameter)
               for index in range(len(lengths)) for parameter in MODEL_PARAMETERS]
    for start in range(0, len(vectors), 8):
        lines.append(".save " + " ".join(vectors[start:start + 8]))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9"]
    for index, vds in enumerate(VDS_V):
        lines.append(f"alter VD dc={sign * vds}")
        lines.append(f"dc VG 0 {sign * VGS_MAX_V} {sign * VGS_STEP_V}")
        lines.append(f"wrdata vds{index}.txt " + " ".join(vectors))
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
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise TableError(f"{path}: line {number}: can't read {line.strip()[:40]!r}") from None
        if len(row) != len(expected) or not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}: line {number}: expected {len(expected)} finite numbers")
        rows.append(row)
    data = np.array(rows)
    vgs = vgs_axis()
    if data.shape[0] != len(vgs):
        raise TableError(f"{path}: {data.shape[0]} VGS points, expected {len(vgs)}")
    if not np.allclose(np.abs(data[:, 0]), vgs, atol=1e-6):
        raise TableError(f"{path}: the VGS column is not 0 to {VGS_MAX_V} V in {VGS_STEP_V} V steps")
    return data[:, 1:].T.reshape(len(lengths), len(MODEL_PARAMETERS), len(vgs))


def quantities(parameters):
    """The stored quantities from model parameters shaped (..., parameter, VGS)."""
    ids, gm, gds, cgg, vth = (np.abs(parameters[..., index, :]) for index in range(5))
    if np.any(ids <= 0) or np.any(cgg <= 0) or np.any(gds <= 0):
        raise TableError("a sweep holds a zero drain current, gds or gate capacitance")
    return {
        "id_w": ids / WIDTH_UM,
        "gm_id": gm / ids,
        "gm_gds": gm / gds,
        "cgg_w": cgg / WIDTH_UM,
        "vt": vth,
        "ft": gm / (2 * math.pi * cgg),
    }


def run_one(folder, device, corner, temperature, pdk_root):
    """Run one table's sweep in its own folder and return the quantities."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("vds*.txt"):
        stale.unlink()
    (folder / "sweep.sp").write_text(deck(device, corner, temperature))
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
    sweeps = np.stack([read_sweep(folder / f"vds{index}.txt", device)
                       for index in range(len(VDS_V))], axis=1)
    try:
        return quantities(sweeps)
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


def build(output, jobs, pdk_root, command="jinn-slope tables"):
    """Sweep every device, corner and temperature and write the tables."""
    output = Path(output)
    ngspice_setup(pdk_root)
    work = [(device, corner, temperature)
            for device in DEVICES for corner in CORNERS for temperature in TEMPERATURES_C]
    (output / "runs").mkdir(parents=True, exist_ok=True)
    manifest_path = output / "manifest.json"
    manifest_path.unlink(missing_ok=True)
    started = time.monotonic()
    done = 0

    def task(item):
        device, corner, temperature = item
        name = table_name(device, corner, temperature)
        tables = run_one(output / "runs" / name, device, corner, temperature, pdk_root)
        np.savez(output / f"{name}.npz", **tables)
        return item

    # run one ngspice a worker thread, in its own folder
    entries = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for device, corner, temperature in pool.map(task, work):
            done += 1
            name = table_name(device, corner, temperature)
            print(f"tables: {done}/{len(work)} {name} ({time.monotonic() - started:.1f} s)", flush=True)
            entries.append({"device": device, "model": DEVICES[device], "corner": corner,
                            "temperature_c": temperature, "file": f"{name}.npz"})

    # write the manifest last, so a partial build has none
    manifest = {
        "format": FORMAT,
        "kit": KIT,
        "library": "cornerMOShv.lib",
        "width_um": WIDTH_UM,
        "fingers": 1,
        "vsb_v": 0.0,
        "axes": {
            "l_um": {device: list(LENGTHS_UM[device]) for device in DEVICES},
            "vds_v": list(VDS_V),
            "vgs_v": {"start": 0.0, "stop": VGS_MAX_V, "step": VGS_STEP_V},
        },
        "shape": ["l_um", "vds_v", "vgs_v"],
        "units": QUANTITIES,
        "definitions": {
            "ft": "gm / (2 pi Cgg)",
            "vgs_v": "magnitude of VGS (the PMOS is swept with negative gate and drain)",
            "vds_v": "magnitude of VDS",
        },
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
