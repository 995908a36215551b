# Pelgrom fit from device pairs
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from jinn_slope.files import replace_text
from jinn_slope.tables import DEVICES, KIT, ngspice_setup, ngspice_version

GEOMETRIES_UM = ((1.0, 1.0), (2.0, 2.0), (5.0, 2.0), (5.0, 5.0), (10.0, 10.0))
SEEDS = range(1, 501)
MIN_SAMPLES = 200
MIN_GEOMETRIES = 4
LARGEST_SMALL_AREA_UM2 = 1.0
SMALLEST_LARGE_AREA_UM2 = 100.0
SUPPLY_V = 3.3
VDS_V = 1.65
LOOP_GAIN = 1e4
CURRENT_TOLERANCE = 1e-3
SIDES = ("a", "b")
FORMAT = 1

# drain current a square (W/L = 1) at the two bias points
CURRENT_A = {
    "nmos": {"low": 100e-9, "high": 40e-6},
    "pmos": {"low": 25e-9, "high": 10e-6},
}
POINTS = ("low", "high")
PARAMETERS = ("ids", "gm")


class PelgromError(Exception):
    pass


def instance(device, geometry, side):
    return f"{device[0]}{geometry}{side}"


def vectors(device, geometry, side):
    name = instance(device, geometry, side)
    inner = f"@n.x{name}.n{DEVICES[device]}"
    return [f"v(g{name})"] + [f"{inner}[{parameter}]" for parameter in PARAMETERS]


def all_vectors(geometries=GEOMETRIES_UM):
    return [vector for device in DEVICES for geometry in range(len(geometries)) for side in SIDES
            for vector in vectors(device, geometry, side)]


def deck(seed, geometries=GEOMETRIES_UM):
    """One Monte Carlo sample of every pair, held at both bias points."""
    lines = [
        f"Pelgrom pairs, seed {seed}",
        ".lib cornerMOShv.lib mos_tt_mismatch",
        f".options seed={seed} reltol=1e-6 vntol=1e-9",
        ".temp 27",
        f"VDD vdd 0 {SUPPLY_V}",
        "VK k 0 0",
        f"VREFN refn 0 {VDS_V:g}",
        f"VREFP refp 0 {SUPPLY_V - VDS_V:g}",
    ]
    for device, model in DEVICES.items():
        low, high = CURRENT_A[device]["low"], CURRENT_A[device]["high"]
        for index, (width, length) in enumerate(geometries):
            squares = width / length
            current = f"I='({low:.6g}+{high - low:.6g}*v(k))*{squares:.6g}'"
            for side in SIDES:
                name = instance(device, index, side)
                if device == "nmos":
                    lines.append(f"X{name} d{name} g{name} 0 0 {model} w={width:g}u l={length:g}u ng=1")
                    lines.append(f"BI{name} vdd d{name} {current}")
                else:
                    lines.append(f"X{name} d{name} g{name} vdd vdd {model} w={width:g}u l={length:g}u ng=1")
                    lines.append(f"BI{name} d{name} 0 {current}")
                # Hold the drain at |VDS| with a high-gain loop on the gate. The gate is bounded to
                # the supply, because an unbounded loop settled at a false point with a 20 kV gate.
                half = SUPPLY_V / 2
                gate = f"{half:g}+{half:g}*tanh({LOOP_GAIN:g}*(v(d{name})-v(ref{device[0]}))/{SUPPLY_V:g})"
                lines.append(f"BG{name} g{name} 0 V='{gate}'")
    saved = all_vectors(geometries)
    for start in range(0, len(saved), 9):
        lines.append(".save " + " ".join(saved[start:start + 9]))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for point in POINTS:
        if point == "high":
            lines.append("alter VK dc=1")
        lines.append("op")
        lines.append(f"wrdata seed{seed}_{point}.txt " + " ".join(saved))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_point(path, geometries=GEOMETRIES_UM):
    """The gate voltage, current and gm of every device at one bias point."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise PelgromError(f"{path}: the Monte Carlo output cannot be read ({error.strerror})") from None
    lines = [line.split() for line in lines if line.strip()]
    expected = ["v-sweep"] + all_vectors(geometries)
    if not lines or [name.lower() for name in lines[0]][1:] != expected[1:]:
        raise PelgromError(f"{path}: the header does not name the {len(expected) - 1} expected vectors")
    if len(lines) != 2 or len(lines[1]) != len(expected):
        raise PelgromError(f"{path}: expected one row of {len(expected)} numbers after the header")
    try:
        row = [float(text) for text in lines[1]]
    except ValueError:
        raise PelgromError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in row):
        raise PelgromError(f"{path}: a value is not finite")
    return dict(zip(expected[1:], row[1:]))


def pair_sample(points, device, index, geometries=GEOMETRIES_UM, where=""):
    """Threshold and current-factor differences of one pair, side a less side b."""
    width, length = geometries[index]
    gates, ratios = {}, {}
    for point in POINTS:
        forced = CURRENT_A[device][point] * width / length
        for side in SIDES:
            gate, current, gm = (points[point][vector] for vector in vectors(device, index, side))
            current, gm = abs(current), abs(gm)
            if abs(current - forced) > CURRENT_TOLERANCE * forced or gm <= 0:
                raise PelgromError(f"{where}: {instance(device, index, side)} carries {current:.6g} A at the "
                                   f"{point} point instead of {forced:.6g} A, so the bias loop did not settle")
            gates[point, side] = gate if device == "nmos" else SUPPLY_V - gate
            ratios[point, side] = current / gm

    # solve dVGS = dVT - (ID/gm) dbeta/beta at the two points
    steps = {point: gates[point, "a"] - gates[point, "b"] for point in POINTS}
    spans = {point: (ratios[point, "a"] + ratios[point, "b"]) / 2 for point in POINTS}
    factor = (steps["low"] - steps["high"]) / (spans["high"] - spans["low"])
    return steps["low"] * 1e3, factor * 100


def run_seed(folder, seed, pdk_root, geometries=GEOMETRIES_UM):
    """Run one seed in a worker's folder and return its pair samples."""
    stem = f"seed{seed}"
    for point in POINTS:
        (folder / f"{stem}_{point}.txt").unlink(missing_ok=True)
    (folder / f"{stem}.sp").write_text(deck(seed, geometries))
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp", "-o", f"{stem}.log"], cwd=folder,
                            env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = folder / f"{stem}.log"
    if result.returncode != 0:
        raise PelgromError(f"{log}: ngspice exited with status {result.returncode}")
    for line in log.read_text(errors="replace").splitlines():
        if line.lower().startswith("error"):
            raise PelgromError(f"{log}: {line.strip()}")
    points = {point: read_point(folder / f"{stem}_{point}.txt", geometries) for point in POINTS}
    return {(device, index): pair_sample(points, device, index, geometries, str(folder / stem))
            for device in DEVICES for index in range(len(geometries))}


def fit(geometries, where="samples"):
    """A / sqrt(W L) fitted to the spread of each geometry.

    geometries is a list of dicts with w_um, l_um and a list of samples under each fitted key.
    """
    if len(geometries) < MIN_GEOMETRIES:
        count = len(geometries)
        raise PelgromError(f"{where}: {count} geometr{'y' if count == 1 else 'ies'} given, "
                           f"the fit needs at least {MIN_GEOMETRIES}")
    seen = set()
    for entry in geometries:
        for key in ("w_um", "l_um"):
            value = entry.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise PelgromError(f"{where}: {key} must be a positive number, not {value!r}")
        size = (float(entry["w_um"]), float(entry["l_um"]))
        if size in seen:
            raise PelgromError(f"{where}: W {size[0]:g} um, L {size[1]:g} um is given twice")
        seen.add(size)
    areas = [entry["w_um"] * entry["l_um"] for entry in geometries]
    if min(areas) > LARGEST_SMALL_AREA_UM2 or max(areas) < SMALLEST_LARGE_AREA_UM2:
        raise PelgromError(f"{where}: the gate areas span {min(areas):g} to {max(areas):g} um2, the fit needs "
                           f"{LARGEST_SMALL_AREA_UM2:g} um2 or less and {SMALLEST_LARGE_AREA_UM2:g} um2 or more")
    ordered = sorted(geometries, key=lambda entry: (entry["w_um"] * entry["l_um"], entry["w_um"]))

    result = {}
    for key in ("dvt_mv", "dbeta_pct"):
        rows = []
        for entry in ordered:
            label = f"{where}: W {entry['w_um']:g} um, L {entry['l_um']:g} um, {key}"
            try:
                samples = np.asarray(entry[key], dtype=float)
            except KeyError:
                raise PelgromError(f"{label}: no samples") from None
            except (TypeError, ValueError):
                raise PelgromError(f"{label}: a sample is not a number") from None
            if samples.ndim != 1 or len(samples) < MIN_SAMPLES:
                raise PelgromError(f"{label}: {samples.size} samples, the fit needs at least {MIN_SAMPLES}")
            if not np.all(np.isfinite(samples)):
                raise PelgromError(f"{label}: a sample is not finite")
            sigma = float(np.std(samples, ddof=1))
            if not sigma > 0:
                raise PelgromError(f"{label}: every sample is the same, so the seeds did not vary the devices")
            rows.append({"w_um": entry["w_um"], "l_um": entry["l_um"], "samples": len(samples),
                         "mean": float(np.mean(samples)), "sigma": sigma,
                         "sigma_error": sigma / math.sqrt(2 * (len(samples) - 1))})

        # weight each geometry by its degrees of freedom, since sigma's relative error is 1/sqrt(2(n-1))
        weights = np.array([row["samples"] - 1 for row in rows], dtype=float)
        each = np.array([row["sigma"] * math.sqrt(row["w_um"] * row["l_um"]) for row in rows])
        slope = float(np.sum(weights * each) / np.sum(weights))
        scatter = math.sqrt(float(np.sum(weights * (each - slope) ** 2)) / ((len(rows) - 1) * float(np.sum(weights))))
        for row in rows:
            expected = slope / math.sqrt(row["w_um"] * row["l_um"])
            row["fitted"] = expected
            row["residual"] = row["sigma"] - expected
            row["residual_pct"] = 100 * (row["sigma"] / expected - 1)
        result[key] = {"a": slope, "standard_error": scatter,
                       "sampling_error": slope / math.sqrt(2 * float(np.sum(weights))), "geometries": rows}
    return result


def kit_parameters(pdk_root):
    """The kit's mismatch parameters of the HV devices, by device."""
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise PelgromError(f"{path}: the kit's mismatch parameters cannot be read ({error.strerror})") from None
    parameters = {}
    for device in DEVICES:
        parameters[device] = {}
        for name in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm"):
            key = f"sg13g2_hv_{device}_{name}"
            found = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)\s*$", text, re.M)
            try:
                parameters[device][name] = float(found[1])
            except (TypeError, ValueError):
                raise PelgromError(f"{path}: no value for {key}") from None
    return parameters


def hand_calculation(parameters, width, length):
    """Pair sigmas from the kit's per-device parameters, in mV and %."""
    area = width * length
    threshold = math.sqrt(2) * parameters["delvto_mm"] * 1e3 / math.sqrt(area)
    factor = math.sqrt(2 * (parameters["factuo_mm"] ** 2 / area + (parameters["dw_mm"] * 1e6 / width) ** 2
                            + (parameters["dl_mm"] * 1e6 / length) ** 2)) * 100
    return threshold, factor


def build(output, jobs, pdk_root, command="jinn-slope pelgrom", seeds=SEEDS, geometries=GEOMETRIES_UM):
    """Run every seed, fit both devices and write pelgrom.json."""
    output = Path(output)
    spiceinit = ngspice_setup(pdk_root, PelgromError)
    if jobs < 1:
        raise PelgromError(f"jobs must be at least 1, not {jobs}")
    parameters = kit_parameters(pdk_root)
    seeds = list(seeds)
    result_path = output / "pelgrom.json"
    result_path.unlink(missing_ok=True)

    # give each worker its own run folder and a share of the seeds
    runs = output / "pelgrom_runs"
    shutil.rmtree(runs, ignore_errors=True)
    folders = []
    for worker in range(min(jobs, len(seeds))):
        folder = runs / f"worker{worker}"
        folder.mkdir(parents=True)
        shutil.copyfile(spiceinit, folder / ".spiceinit")
        folders.append(folder)
    samples = {}
    failures = []
    lock = threading.Lock()
    started = time.monotonic()

    def work(worker):
        for seed in seeds[worker::len(folders)]:
            with lock:
                if failures:
                    return
            try:
                found = run_seed(folders[worker], seed, pdk_root, geometries)
            except PelgromError as error:
                with lock:
                    failures.append(error)
                return
            with lock:
                samples[seed] = found
                if len(samples) % 100 == 0 or len(samples) == len(seeds):
                    print(f"pelgrom: {len(samples)}/{len(seeds)} seeds ({time.monotonic() - started:.1f} s)",
                          flush=True)

    threads = [threading.Thread(target=work, args=(worker,)) for worker in range(len(folders))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]

    # fit each device over the seeds in order
    devices = {}
    for device in DEVICES:
        entries = []
        for index, (width, length) in enumerate(geometries):
            pairs = [samples[seed][device, index] for seed in seeds]
            entries.append({"w_um": width, "l_um": length, "dvt_mv": [pair[0] for pair in pairs],
                            "dbeta_pct": [pair[1] for pair in pairs]})
        fitted = fit(entries, f"{device} Monte Carlo")
        kit = parameters[device]
        for row in fitted["dbeta_pct"]["geometries"]:
            row["hand"] = hand_calculation(kit, row["w_um"], row["l_um"])[1]
        for row in fitted["dvt_mv"]["geometries"]:
            row["hand"] = hand_calculation(kit, row["w_um"], row["l_um"])[0]
        devices[device] = {
            "model": DEVICES[device],
            "a_vt_mv_um": fitted["dvt_mv"],
            "a_beta_pct_um": fitted["dbeta_pct"],
            "kit": {**kit, "pair_a_vt_mv_um": math.sqrt(2) * kit["delvto_mm"] * 1e3,
                    "pair_a_factuo_pct_um": math.sqrt(2) * kit["factuo_mm"] * 100},
            "bias": {"current_a_per_square": CURRENT_A[device], "vds_v": VDS_V},
        }
        print(f"pelgrom: {device} A_VT {fitted['dvt_mv']['a']:.3f} mV um "
              f"(standard error {fitted['dvt_mv']['standard_error']:.3f}), "
              f"A_beta {fitted['dbeta_pct']['a']:.4f} % um "
              f"(standard error {fitted['dbeta_pct']['standard_error']:.4f}); "
              f"kit pair A_VT {devices[device]['kit']['pair_a_vt_mv_um']:.3f} mV um", flush=True)

    # write the fit through a temporary name, so a failed run leaves none
    record = {
        "format": FORMAT,
        "kit": KIT,
        "library": "cornerMOShv.lib mos_tt_mismatch",
        "temperature_c": 27,
        "supply_v": SUPPLY_V,
        "definitions": {
            "pair": "two identical devices side by side, each drawn by the kit's mismatch model",
            "dvt_mv": "|VGS| of device a less that of device b at the low current, |VDS| held",
            "dbeta_pct": "current-factor difference a less b, solved from both bias points "
                         "with dVGS = dVT - (ID/gm) dbeta/beta",
            "a": "sigma of the pair difference times sqrt(W L), W and L in um",
            "standard_error": "from the scatter of the geometries about the fit",
            "sampling_error": "from the sample counts alone",
            "hand": "pair sigma from the kit's per-device parameters: sqrt(2) delvto_mm / sqrt(W L) "
                    "and sqrt(2 (factuo_mm^2 / (W L) + (dw_mm / W)^2 + (dl_mm / L)^2))",
        },
        "seeds": {"first": seeds[0], "last": seeds[-1], "count": len(seeds)},
        "command": command,
        "ngspice": ngspice_version(),
        "devices": devices,
    }
    replace_text(result_path, json.dumps(record, indent=1) + "\n")
    print(f"pelgrom: wrote {result_path} in {time.monotonic() - started:.1f} s", flush=True)
    return result_path


def read_fit(path):
    """The fitted A_VT and A_beta of each device, checked."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise PelgromError(f"{path}: the Pelgrom fit cannot be read ({error.strerror}); run 'make pelgrom'") from None
    except ValueError as error:
        raise PelgromError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(record, dict) or record.get("format") != FORMAT:
        raise PelgromError(f"{path}: format: expected {FORMAT}")
    if record.get("kit") != KIT:
        raise PelgromError(f"{path}: kit: expected {KIT}, not {record.get('kit')!r}")
    fits = {}
    for device in DEVICES:
        fits[device] = {}
        for key in ("a_vt_mv_um", "a_beta_pct_um"):
            where = f"devices.{device}.{key}"
            try:
                entry = record["devices"][device][key]
                values = [entry["a"], entry["standard_error"]]
                rows = entry["geometries"]
            except (KeyError, TypeError):
                raise PelgromError(f"{path}: {where}: missing") from None
            if not all(isinstance(value, (int, float)) and math.isfinite(value) and value >= 0 for value in values) \
                    or not values[0] > 0:
                raise PelgromError(f"{path}: {where}: a and standard_error must be finite, a above zero")
            if not isinstance(rows, list) or len(rows) < MIN_GEOMETRIES:
                raise PelgromError(f"{path}: {where}.geometries: expected at least {MIN_GEOMETRIES} entries")
            fits[device][key] = entry
    return record, fits
