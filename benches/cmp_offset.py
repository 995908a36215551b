# ss_cmp input offset study
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jinn_slope.netlist import NetlistError, devices  # noqa: E402

CELL = ROOT / "cells" / "ss_cmp.spice"
RUN = ROOT / "build" / "cmp_offset"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
ENV = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
SEEDS = range(1, 401)
FIRST_STAGE = ("XM1", "XM2", "XN1", "XN2")
MIRRORS = ("XNTT", "XNTM", "XNLM")
PROBED = FIRST_STAGE + MIRRORS + ("XNB",)

DECK = """* ss_cmp {title}

.lib cornerMOShv.lib {section}
.include {cell}
.options temp=27 tnom=27 reltol=1e-6 vntol=1e-10 abstol=1e-16{seed}

VDD vdd 0 3.3
VDDL vddl 0 1.2
IB vdd ibias 25n
VEN en 0 1.2
VCAS vcas 0 1.2
VINN inn 0 0.16
VINP inp 0 0.16
X1 inp inn out en ibias vcas vdd vddl 0 ss_cmp

.control
set num_threads=1
dc VINP 0.150 0.170 5u
meas dc trip when v(out)=0.6 cross=1
echo TRIP $&trip
{extra}
.endc
.end
"""


class StudyError(Exception):
    pass


def run(name, title, cell, section="mos_tt", seed=None, extra=""):
    """Write one deck, run it, and return its log."""
    deck = RUN / f"{name}.sp"
    deck.write_text(DECK.format(title=title, section=section, cell=cell, extra=extra,
                                seed="" if seed is None else f" seed={seed}"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=ENV, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode:
        raise StudyError(f"{deck}: ngspice exited with {result.returncode}, see {deck.with_suffix('.log')}")
    return log


def value(log, pattern, where):
    found = re.search(pattern, log, re.M)
    try:
        return float(found[1])
    except (TypeError, ValueError):
        raise StudyError(f"{where}: no value for {pattern!r} in the log") from None


def trip(name, *args, **options):
    return value(run(name, *args, **options), r"^TRIP (\S+)$", name)


def variant(name, edit):
    """A copy of the cell with each device line passed through edit."""
    lines = [edit(line.split()[0], line) if line.startswith("X") else line for line in CELL.read_text().splitlines()]
    path = RUN / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def kit_parameter(text, name):
    return value(text, rf"^\.param\s+{name}\s*=\s*(\S+)", name)


def main():
    # prepare the run folder
    shutil.rmtree(RUN, ignore_errors=True)
    RUN.mkdir(parents=True)
    shutil.copy(NGSPICE / ".spiceinit", RUN / ".spiceinit")
    sizes = {device["name"]: device for device in devices(CELL, "ss_cmp")}
    kit = (NGSPICE / "models" / "sg13g2_moshv_mismatch.lib").read_text()
    workers = os.cpu_count() or 1
    print(f"cell {CELL.relative_to(ROOT)}, run folder {RUN.relative_to(ROOT)}, {workers} ngspice runs at a time")

    # find the trip point and the operating point there
    prints = [f"print @n.x1.{name.lower()}.nsg13_hv_{sizes[name]['model'][-4:]}[{quantity}]"
              for name in PROBED for quantity in ("gm", "ids")]
    log = run("trip_tt", "static trip and operating point at tt", CELL,
              extra="alter VINP = $&trip\nop\n" + "\n".join(prints))
    nominal = value(log, r"^TRIP (\S+)$", "trip_tt")
    op = {(name, quantity): abs(value(log, rf"^@n\.x1\.{name.lower()}\.\S+\[{quantity}\] = (\S+)$", "trip_tt"))
          for name in PROBED for quantity in ("gm", "ids")}
    print(f"static trip at tt {(nominal - 0.16) * 1e3:+.4f} mV (INP {nominal * 1e3:.4f} mV, INN 160 mV)")
    for name in FIRST_STAGE:
        gm, ids = op[name, "gm"], op[name, "ids"]
        print(f"  {name}: gm {gm * 1e6:.3f} uS, drain current {ids * 1e9:.1f} nA, gm/ID {gm / ids:.2f} /V")
    ratio = statistics.mean(op[load, "gm"] / op[pair, "gm"] for load, pair in (("XN1", "XM1"), ("XN2", "XM2")))
    print(f"  gm ratio of load to input device {ratio:.4f}")
    for name in MIRRORS:
        print(f"  {name} current over XNB {op[name, 'ids'] / op['XNB', 'ids']:.4f}")

    # take the threshold sigmas from the kit
    sigma = {}
    for name in ("XM1", "XN1"):
        model = sizes[name]["model"].replace("sg13_", "sg13g2_")
        area = sizes[name]["w"] * sizes[name]["l"]
        sigma[name] = kit_parameter(kit, f"{model}_delvto_mm") * 1e3 / math.sqrt(area)
        factor = math.sqrt(2) * kit_parameter(kit, f"{model}_factuo_mm") / math.sqrt(area)
        print(f"  {name}: threshold sigma {sigma[name]:.4f} mV over {area:g} um2, current factor term "
              f"{factor / (op['XM1', 'gm'] / op['XM1', 'ids']) * 1e3:.4f} mV at the input")

    # shift the input device length by one kit sigma
    step = kit_parameter(kit, "sg13g2_hv_pmos_dl_mm")
    shifts = []
    for sign in (1, -1):
        length = sizes["XM2"]["l"] + sign * step * 1e6
        cell = variant(f"ss_cmp_l{'+' if sign > 0 else '-'}",
                       lambda name, line: re.sub(r" l=\S+", f" l={length:.4f}u", line) if name == "XM2" else line)
        shifts.append(abs(trip(cell.stem, f"static trip, XM2 L {length:.4f} um", cell) - nominal) * 1e3)
    length_term = math.sqrt(2) * statistics.mean(shifts)
    print(f"  XM2 L {step * 1e9:g} nm either way moves the trip {shifts[0]:.4f} and {shifts[1]:.4f} mV")

    # add up the hand terms
    thresholds = math.sqrt(2 * sigma["XM1"] ** 2 + 2 * (ratio * sigma["XN1"]) ** 2)
    print(f"hand sigma: thresholds {thresholds:.4f} mV (pair {math.sqrt(2) * sigma['XM1']:.4f}, "
          f"loads {math.sqrt(2) * ratio * sigma['XN1']:.4f}), input length {length_term:.4f} mV, "
          f"both {math.hypot(thresholds, length_term):.4f} mV")

    # run the static Monte Carlo sets
    sets = (("all", lambda name, line: line),
            ("pair_and_loads", lambda name, line: line if name in FIRST_STAGE else line + " mm_ok=0"),
            ("rest", lambda name, line: line + " mm_ok=0" if name in FIRST_STAGE else line))
    pool = ThreadPoolExecutor(workers)
    try:
        for label, edit in sets:
            cell = variant(f"ss_cmp_mc_{label}", edit)
            jobs = [pool.submit(trip, f"mc_{label}_{seed:03d}", f"static trip, mismatch on {label}, seed {seed}",
                                cell, "mos_tt_mismatch", seed) for seed in SEEDS]
            trips = []
            for seed, job in zip(SEEDS, jobs):
                trips.append((job.result() - 0.16) * 1e3)
                if len(trips) % 100 == 0:
                    print(f"  {label}: {len(trips)} seeds, sigma {statistics.stdev(trips):.4f} mV", flush=True)
            (RUN / f"mc_{label}.csv").write_text("seed,trip_mv\n" + "".join(
                f"{seed},{millivolts:.6f}\n" for seed, millivolts in zip(SEEDS, trips)))
            spread = statistics.stdev(trips)
            print(f"Monte Carlo, mismatch on {label}: seeds {SEEDS[0]} to {SEEDS[-1]}, "
                  f"mean {statistics.mean(trips):+.4f} mV, sigma {spread:.4f} mV "
                  f"(standard error {spread / math.sqrt(2 * (len(trips) - 1)):.4f} mV)", flush=True)
    finally:
        pool.shutdown(cancel_futures=True)


if __name__ == "__main__":
    try:
        main()
    except (StudyError, NetlistError, OSError) as error:
        sys.exit(f"cmp_offset: {error}")
