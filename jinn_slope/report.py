# Predicted figures against ngspice
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jinn_slope import comparator
from jinn_slope.comparator import Corner, ModelError
from jinn_slope.tables import KIT, ngspice_setup


class ReportError(Exception):
    pass


def corners(path):
    """The corners of the specification's limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: not TOML ({error})") from None
    found = []
    for number, entry in enumerate(data.get("corner", [])):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                float(entry["params"]["vddl"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"{path}: key 'corner[{number}]' lacks name, process, vdd, temp or params.vddl") from None
    if not found:
        raise ReportError(f"{path}: no [[corner]]")
    return found


def deck(bench, schematic, corner):
    """The bench at one corner on the schematic, as signoff would run it."""
    title, body = Path(bench).read_text().split("\n", 1)
    header = [title,
              f".lib cornerMOShv.lib mos_{corner.process}",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g} vddl={corner.vddl:g} vref=0.4",
              f".include {Path(schematic).resolve()}"]
    return "\n".join(header) + "\n" + body


def read_figures(text, names, where):
    """The named figures that ngspice printed, each once and as a number."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(values) != 1:
            raise ReportError(f"{where}: figure {name} is printed {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"{where}: figure {name} reads {values[0]!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{where}: figure {name} is not finite")
        found[name] = value
    return found


def simulate(folder, bench, schematic, corner, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.log").unlink(missing_ok=True)
    shutil.copyfile(ngspice_setup(pdk_root, ReportError), folder / ".spiceinit")
    (folder / "bench.sp").write_text(deck(bench, schematic, corner))
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp", "-o", "bench.log"], cwd=folder, env=environment,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = folder / "bench.log"
    if result.returncode != 0:
        raise ReportError(f"{log}: ngspice exited with status {result.returncode}")
    return read_figures(log.read_text(errors="replace"), comparator.FIGURES, log)


def compare(predicted, simulated):
    """One row for each corner and figure, with its difference and whether it is within tolerance."""
    rows = []
    for corner, figures in predicted.items():
        for name, (unit, tolerance, kind) in comparator.FIGURES.items():
            if name not in figures or name not in simulated.get(corner, {}):
                raise ReportError(f"{corner}: figure {name} is missing from the predictions or the simulation")
            guess, value = figures[name], simulated[corner][name]
            if isinstance(guess, Exception):
                rows.append({"corner": corner, "figure": name, "unit": unit, "predicted": None, "simulated": value,
                             "difference": "", "tolerance": "", "met": False, "refused": str(guess)})
                continue
            if kind == "pct":
                if value == 0:
                    raise ReportError(f"{corner}: figure {name} is 0 in the simulation, no relative difference")
                difference = (guess - value) / abs(value) * 100
                shown = f"{difference:+.2f} %"
                limit = f"{tolerance:g} %"
            else:
                difference = guess - value
                shown = f"{difference:+.2f} {unit}"
                limit = f"{tolerance:g} {unit}"
            rows.append({"corner": corner, "figure": name, "unit": unit, "predicted": guess, "simulated": value,
                         "difference": shown, "tolerance": limit, "met": abs(difference) <= tolerance,
                         "refused": None})
    return rows


def table(rows, header):
    lines = [header, "", "| Corner | Figure | Predicted | ngspice | Difference | Tolerance | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["refused"]:
            lines.append(f"| {row['corner']} | {row['figure']} | not predicted | {row['simulated']:.4g} {row['unit']} "
                         f"| | | {row['refused']} |")
            continue
        status = "within" if row["met"] else "OUTSIDE"
        lines.append(f"| {row['corner']} | {row['figure']} | {row['predicted']:.4g} {row['unit']} | "
                     f"{row['simulated']:.4g} {row['unit']} | {row['difference']} | {row['tolerance']} | {status} |")
    return "\n".join(lines) + "\n"


def check(tables, schematic, bench, limits, out, jobs, pdk_root, command):
    """Predict, simulate every corner, and write the report. Returns the rows."""
    out = Path(out)
    corner_list = corners(limits)
    try:
        predicted = comparator.predict(tables, schematic, corner_list)
    except ModelError as error:
        raise ReportError(str(error)) from None

    # run one ngspice a worker, in its own folder
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(simulate, out / "runs" / f"cmp_{corner.name}", bench, schematic,
                                            corner, pdk_root) for corner in corner_list}
        simulated = {name: future.result() for name, future in futures.items()}
    rows = compare(predicted, simulated)

    # write through a temporary name, so a failed run leaves no report
    path = out / f"{comparator.CELL}.md"
    header = (f"<!-- Generated by {command}. Do not edit. -->\n\n"
              f"# {comparator.CELL}: predicted figures against ngspice on the schematic")
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(table(rows, header))
    os.replace(temporary, path)
    return rows
