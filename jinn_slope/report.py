# Predicted figures against ngspice
import math
import os
import re
import statistics
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jinn_slope import array, bias, charge, comparator, feed, generate, hold, solver
from jinn_slope.comparator import Corner, ModelError
from jinn_slope.files import replace_text
from jinn_slope.tables import KIT, prepare_folder

RES_CAP_CORNERS = ("typ", "bcs", "wcs")
OFFSET_SEEDS = range(1, 41)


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
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["params"]["vddl"]),
                            float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"),
                            float(entry["params"]["vref"]))
        except (KeyError, TypeError, ValueError, AttributeError):
            raise ReportError(f"{path}: key 'corner[{number}]' lacks name, process, vdd, temp, params.vddl "
                              f"or params.vref") from None
        if corner.res not in RES_CAP_CORNERS or corner.cap not in RES_CAP_CORNERS:
            raise ReportError(f"{path}: key 'corner[{number}]': res and cap must each be one of "
                              f"{', '.join(RES_CAP_CORNERS)}")
        found.append(corner)
    if not found:
        raise ReportError(f"{path}: no [[corner]]")
    return found


def deck(bench, schematics, corner, params="", seed=None):
    """The bench at one corner on the schematics, as signoff would run it, with mismatch if seeded."""
    if isinstance(schematics, (str, Path)):
        schematics = [schematics]
    title, body = Path(bench).read_text().split("\n", 1)
    section = "_mismatch" if seed is not None else ""
    header = [title,
              f".lib cornerMOShv.lib mos_{corner.process}{section}",
              f".lib cornerRES.lib res_{corner.res}",
              f".lib cornerCAP.lib cap_{corner.cap}",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g} vddl={corner.vddl:g} vref={corner.vref:g} {params}".rstrip()]
    if seed is not None:
        header.append(f".option seed={seed}")
    header += [f".include {Path(schematic).resolve()}" for schematic in schematics]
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


def simulate(folder, text, figures, pdk_root):
    """Run one bench in its own folder and read the named figures."""
    prepare_folder(folder, pdk_root, ReportError)
    (folder / "bench.log").unlink(missing_ok=True)
    (folder / "bench.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp", "-o", "bench.log"], cwd=folder, env=environment,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = folder / "bench.log"
    if result.returncode != 0:
        raise ReportError(f"{log}: ngspice exited with status {result.returncode}")
    return read_figures(log.read_text(errors="replace"), figures, log)


def compare(predicted, simulated, spec=comparator.FIGURES):
    """One row for each corner and figure, with its difference and whether it is within tolerance."""
    rows = []
    for corner, figures in predicted.items():
        for name, (unit, tolerance, kind) in spec.items():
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


def spread(samples, name, relative=False):
    """Sample standard deviation of one figure over the mismatch samples, or in % of their mean."""
    values = [sample[name] for sample in samples]
    if len(values) < 2:
        raise ReportError(f"figure {name}: {len(values)} samples, a spread needs two or more")
    sigma = statistics.stdev(values)
    if not relative:
        return sigma
    mean = statistics.mean(values)
    if mean == 0:
        raise ReportError(f"figure {name}: the mean is 0, so no relative spread")
    return sigma / abs(mean) * 100


def parts(tables, sizing_path, limits, fit_path):
    """Each cell that is predicted: its figures, predictions, bench, schematics and parameters. The
    sizing and the fit are read here; each part's predictions are a function that check() calls only
    for the parts that it runs."""
    corner_list = corners(limits)
    try:
        sizing = generate.read_sizing(sizing_path)
        ratio = sizing["mirror"]["ratio"]
        sink = array.bench_reference(sizing)
        ohm = solver.Reference.of(sizing).ohm_at
    except generate.GenerateError as error:
        raise ReportError(str(error)) from None
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{sizing_path}: the sizing is garbled ({error!r})") from None
    try:
        fit = comparator.read_fit(fit_path)
    except ModelError as error:
        raise ReportError(str(error)) from None
    loop_cells = ["cells/ss_string.spice", "cells/ss_feed.spice", "cells/ss_bias.spice"]
    core_cells = loop_cells + ["cells/ss_array.spice", "cells/ss_c2.spice", "cells/ss_hold.spice",
                               "cells/ss_charge.spice", "cells/ss_core.spice"]
    return corner_list, [
        {"cell": comparator.CELL, "figures": comparator.FIGURES,
         "predicted": lambda: comparator.predict(tables, "cells/ss_cmp.spice", corner_list),
         "bench": "benches/cmp.sp", "schematics": ["cells/ss_cmp.spice"], "params": "",
         "title": "input headroom and supply currents"},
        {"cell": "ss_cmp_offset", "figures": comparator.OFFSET_FIGURES,
         "predicted": lambda: comparator.predict_offset(tables, "cells/ss_cmp.spice", fit),
         "bench": "benches/cmp_trip.sp", "schematics": ["cells/ss_cmp.spice"], "params": "",
         "corners": [comparator.TYPICAL], "seeds": OFFSET_SEEDS, "sampled": {"trip1_sigma_mv": "trip1_mv"},
         "title": f"input offset sigma over {len(OFFSET_SEEDS)} mismatch samples at tt"},
        {"cell": "ss_reference", "figures": solver.FIGURES,
         "predicted": lambda: solver.predict(sizing, corner_list),
         "bench": "benches/reference.sp",
         "schematics": ["cells/ss_string.spice", "cells/ss_c2.spice"], "params": f"ratio={ratio}",
         "title": "string, taps, C2 and the slope of one unit with an ideal mirror"},
        {"cell": "ss_array", "figures": array.FIGURES,
         "predicted": lambda: array.predict(sizing, tables, corner_list),
         "bench": "benches/array.sp",
         "schematics": ["cells/ss_array.spice"], "params": f"iref={sink:.6g}",
         "title": "unit current, ratio, output conductance and compliance from an ideal reference current"},
        {"cell": "ss_array_mismatch", "figures": array.SIGMA_FIGURES, "predicted": lambda: array.predict_sigma(sizing),
         "bench": "benches/array.sp", "schematics": ["cells/ss_array.spice"], "params": f"iref={sink:.6g}",
         "corners": [comparator.TYPICAL], "seeds": OFFSET_SEEDS, "sampled": {"unit_sigma_pct": "unit_na"},
         "relative": True, "title": f"spread of one unit's current over {len(OFFSET_SEEDS)} mismatch samples at tt"},
        {"cell": "ss_hold", "figures": hold.FIGURES,
         "predicted": lambda: hold.predict(sizing, tables, corner_list),
         "bench": "benches/hold.sp",
         "schematics": ["cells/ss_hold.spice", "cells/ss_c2.spice"], "params": "",
         "title": "reset and clamp times on C2"},
        {"cell": "ss_feed", "figures": feed.FIGURES,
         "predicted": lambda: feed.predict(sizing, tables, corner_list, ohm),
         "bench": "benches/feed.sp",
         "schematics": ["cells/ss_feed.spice", "cells/ss_string.spice"], "params": "",
         "title": "string current, first-stage ratio and the drains under the cascodes with an ideal A1"},
        {"cell": "ss_feed_mismatch", "figures": feed.SIGMA_FIGURES, "predicted": lambda: feed.predict_sigma(sizing),
         "bench": "benches/feed.sp", "schematics": ["cells/ss_feed.spice", "cells/ss_string.spice"], "params": "",
         "corners": [comparator.TYPICAL], "seeds": OFFSET_SEEDS, "sampled": {"ratio_sigma_pct": "ratio"},
         "relative": True, "title": f"spread of the first-stage ratio over {len(OFFSET_SEEDS)} mismatch samples at tt"},
        {"cell": "ss_bias", "figures": bias.FIGURES,
         "predicted": lambda: bias.predict(sizing, tables, corner_list, ohm),
         "bench": "benches/bias.sp",
         "schematics": loop_cells, "params": "", "title": "string top, taps, supply current and VCAS after start-up"},
        {"cell": "ss_bias_ac", "figures": bias.AC_FIGURES,
         "predicted": lambda: bias.predict_ac(sizing, tables, corner_list, ohm),
         "bench": "benches/bias_ac.sp",
         "schematics": loop_cells, "params": "", "title": "loop gain and phase margin of A1's loop"},
        {"cell": "ss_bias_mismatch", "figures": bias.SIGMA_FIGURES, "predicted": lambda: bias.predict_sigma(sizing),
         "bench": "benches/bias_offset.sp", "schematics": loop_cells, "params": "", "corners": [comparator.TYPICAL],
         "seeds": OFFSET_SEEDS, "sampled": {"top_sigma_mv": "top_err_mv"},
         "title": f"spread of the string top over {len(OFFSET_SEEDS)} mismatch samples at tt"},
        {"cell": "ss_core", "figures": charge.FIGURES,
         "predicted": lambda: charge.predict(sizing, tables, corner_list, ohm),
         "bench": "benches/charge.sp",
         "schematics": core_cells, "params": "",
         "title": "slopes, ratios, steps, supply current and reset time with the switch enables from the bench"},
        {"cell": "ss_core_mismatch", "figures": charge.SIGMA_FIGURES, "predicted": lambda: charge.predict_sigma(sizing),
         "bench": "benches/charge.sp", "schematics": core_cells, "params": "", "corners": [comparator.TYPICAL],
         "seeds": OFFSET_SEEDS,
         "sampled": {"slope1_sigma_pct": "slope1", **{f"ratio{k}_sigma_pct": f"ratio{k}" for k in (2, 3, 4)}},
         "relative": True,
         "title": f"spread of slope 1 and of each ratio to it over {len(OFFSET_SEEDS)} mismatch samples at tt"},
        {"cell": "ss_core_cmp", "figures": charge.LOADED_FIGURES,
         "predicted": lambda: charge.predict_loaded(sizing, tables, corner_list, ohm, "cells/ss_cmp.spice"),
         "bench": "benches/charge_cmp.sp", "schematics": core_cells + ["cells/ss_cmp.spice"], "params": "",
         "title": "slopes with the four comparators on the ramp"},
    ]


def predict_part(part, sizing_path):
    """A part's predictions, with a refusal of the model or of the sizing as the check's error."""
    try:
        return part["predicted"]()
    except (ModelError, generate.GenerateError) as error:
        raise ReportError(str(error)) from None
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{sizing_path}: the sizing is garbled ({error!r})") from None


def select(corner_list, found, cells=None, corner_names=None):
    """The parts and corners to run: every one unless named. A name that is not a part or a corner, or a
    part left with no corner, is refused."""
    known = [part["cell"] for part in found]
    for cell in cells or []:
        if cell not in known:
            raise ReportError(f"--part {cell}: not a part of the check ({', '.join(known)})")
    names = [corner.name for corner in corner_list]
    for name in corner_names or []:
        if name not in names:
            raise ReportError(f"--corner {name}: not a corner of the specification ({', '.join(names)})")
    if corner_names:
        corner_list = [corner for corner in corner_list if corner.name in corner_names]
    chosen = []
    for part in found:
        if cells and part["cell"] not in cells:
            continue
        if corner_names and "corners" in part:
            kept = [corner for corner in part["corners"] if corner.name in corner_names]
            if not kept:
                raise ReportError(f"--part {part['cell']}: runs only at "
                                  f"{', '.join(corner.name for corner in part['corners'])}, which --corner leaves out")
            part = {**part, "corners": kept}
        chosen.append(part)
    return corner_list, chosen


def check(tables, sizing_path, limits, fit_path, out, jobs, pdk_root, command, cells=None, corner_names=None):
    """Predict, simulate every part at every corner, and write one report a part. Returns the rows.
    cells and corner_names narrow the run to those parts and corners."""
    out = Path(out)
    corner_list, found = select(*parts(tables, sizing_path, limits, fit_path), cells, corner_names)
    found = [{**part, "predicted": predict_part(part, sizing_path)} for part in found]

    # run one ngspice a worker, in its own folder, and every seed of a sampled part
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for part in found:
            names = list(part.get("sampled", {}).values()) or part["figures"]
            for corner in part.get("corners", corner_list):
                for seed in part.get("seeds", [None]):
                    text = deck(part["bench"], part["schematics"], corner, part["params"], seed)
                    label = f"{part['cell']}_{corner.name}" + ("" if seed is None else f"_seed{seed}")
                    futures[part["cell"], corner.name, seed] = pool.submit(simulate, out / "runs" / label, text,
                                                                           names, pdk_root)
        simulated = {key: future.result() for key, future in futures.items()}

    # compare every part before any report is written
    rows, reports = [], {}
    for part in found:
        results = {}
        for corner in part.get("corners", corner_list):
            if "seeds" in part:
                samples = [simulated[part["cell"], corner.name, seed] for seed in part["seeds"]]
                results[corner.name] = {figure: spread(samples, name, part.get("relative", False))
                                        for figure, name in part["sampled"].items()}
            else:
                results[corner.name] = simulated[part["cell"], corner.name, None]
        part_rows = compare({name: part["predicted"][name] for name in results}, results, part["figures"])
        header = (f"<!-- Generated by {command}. Do not edit. -->\n\n"
                  f"# {part['cell']}: {part['title']}, predicted against ngspice on the schematic")
        reports[out / f"{part['cell']}.md"] = table(part_rows, header)
        rows += [{**row, "cell": part["cell"]} for row in part_rows]
    for path, text in reports.items():
        replace_text(path, text)
    return rows
