# Sequencer co-simulation in ngspice
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from jinn_slope import sequencer
from jinn_slope.sequencer import INPUTS, OUTPUTS, SequenceError
from jinn_slope.tables import KIT, prepare_folder

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "seq_cosim.sp"
NETLIST = ROOT / "cells" / "ss_seq.spice"
LIBRARY = "softstart_seq.so"
RESULTS = "seq_cosim.txt"
VDDL_V = 1.2
EDGE_NS = 1.0

# The d_cosim outputs start low and take the RTL's levels one output delay after the first time
# step, so RST and E0B to E3B rise within 2 ns of the start. Each output's first level is read at
# SETTLE_NS, and a stimulus must hold its first row that long.
SETTLE_NS = 10.0

# ngspice exits with status 0 after most of these
LOG_ERRORS = re.compile(r"error|mismatched XSPICE/co-simulator|failed to load|cannot open|could not find", re.I)
PORT = re.compile(r"^VL_DATA\(\d+,(\w+),0,0\)$")


def number(value):
    return f"{value:.12g}"


def stimulus_deck(rows, stop_ns, where):
    """The include of the deck: run length, levels, delay-cell constants and one PWL source an input."""
    lines = [f"* Stimulus from {where}",
             f".param stop={number(stop_ns)}n vddl={number(VDDL_V)} edge={number(EDGE_NS)}n",
             f".param full_rise={number(sequencer.FULL_DELAY_NS)}n full_fall={number(sequencer.FULL_FALL_NS)}n",
             f".param empty_rise={number(sequencer.EMPTY_DELAY_NS)}n "
             f"empty_fall={number(sequencer.EMPTY_FALL_NS)}n"]
    for name in INPUTS:
        changes = [(time, levels[name]) for (_, before), (time, levels) in zip(rows, rows[1:])
                   if levels[name] != before[name]]

        # An input that changes again within two edges gets shorter edges, all alike, so that its
        # pulses keep their widths at the threshold.
        gaps = [later - earlier for (earlier, _), (later, _) in zip(changes, changes[1:])]
        edge = min([EDGE_NS] + [gap / 2 for gap in gaps])

        level = rows[0][1][name]
        points = [f"0 {number(level * VDDL_V)}"]
        for time, new in changes:
            points.append(f"{number(time)}n {number(level * VDDL_V)}")
            points.append(f"{number(time + edge)}n {number(new * VDDL_V)}")
            level = new
        lines.append(f"V{name} {name.lower()} 0 PWL(")
        lines += [f"+ {' '.join(points[start:start + 4])}" for start in range(0, len(points), 4)]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def vlnggen():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SequenceError("ngspice is not on the PATH")
    script = Path(ngspice).parent.parent / "share" / "ngspice" / "scripts" / "vlnggen"
    if not script.is_file():
        raise SequenceError(f"{script}: ngspice's Verilator script is missing")
    if shutil.which("verilator") is None:
        raise SequenceError("verilator is not on the PATH")
    return script


def check_ports(header, expected):
    try:
        lines = header.read_text().splitlines()
    except OSError as error:
        raise SequenceError(f"{header}: {error.strerror or error}") from None
    found = [match.group(1) for match in map(PORT.match, lines) if match]
    if found != list(expected):
        raise SequenceError(f"{header}: ports {' '.join(found)}, the deck expects {' '.join(expected)}")


def build_rtl(folder):
    """The RTL as a Verilator object for d_cosim, built in the folder from a copy of the source."""
    script = vlnggen()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / sequencer.RTL.name
    library = folder / LIBRARY
    objects = folder / f"{source.stem}_obj_dir"

    # start from a clean copy
    library.unlink(missing_ok=True)
    shutil.rmtree(objects, ignore_errors=True)
    shutil.copyfile(sequencer.RTL, source)

    # Run Verilator and make on one job. vlnggen exits with status 0 even when Verilator fails, so
    # the build is judged by the library it leaves.
    environment = dict(os.environ, OMP_NUM_THREADS="1", MAKEFLAGS="-j1")
    result = subprocess.run(["ngspice", "-n", "-b", str(script), "--", "--build-jobs", "1", source.name],
                            cwd=folder, env=environment, capture_output=True, text=True)
    log = folder / "vlnggen.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not library.is_file():
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "%Error" in line]
        raise SequenceError(f"{log}: Verilator did not build {library.name} from {source.name}"
                            + (f" ({errors[0].strip()})" if errors else ""))

    # check the port order that the deck wires
    check_ports(objects / "inputs.h", INPUTS + ("FULL", "EMPTY"))
    check_ports(objects / "outputs.h", OUTPUTS)
    return library


def crossings(times, values, threshold):
    """Times and levels where a sampled waveform crosses the threshold, linear between samples."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] > threshold, values[index] > threshold
        if before != after:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), "1" if after else "0"))
    return found


def read_results(path, stop_ns):
    """Output events of every instance in an ngspice wrdata file, each output read at VDDL/2.

    Columns are named instance_output (rtl_chg); other columns are passed over.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SequenceError(f"{path}: {error.strerror or error}") from None
    if not lines:
        raise SequenceError(f"{path}: empty")

    # find the columns of each instance
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SequenceError(f"{path}:1: header {lines[0].strip()!r} does not begin with time")
    columns = {}
    for index, name in enumerate(names[1:], 1):
        instance, _, output = name.rpartition("_")
        if instance and output.upper() in OUTPUTS:
            columns.setdefault(instance, {})[output.upper()] = index
    if not columns:
        raise SequenceError(f"{path}:1: no output columns")
    for instance, found in columns.items():
        missing = [name for name in OUTPUTS if name not in found]
        if missing:
            raise SequenceError(f"{path}:1: instance {instance} has no column for {' '.join(missing)}")

    # read the samples, in ns and V
    times, samples = [], []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise SequenceError(f"{path}:{line_number}: unreadable line {line.strip()[:60]!r}")
        time = values[0] * 1e9
        if times and time < times[-1]:
            raise SequenceError(f"{path}:{line_number}: time {time:g} ns is before {times[-1]:g} ns")
        times.append(time)
        samples.append(values)
    if not times or times[-1] < stop_ns * (1 - 1e-9):
        end = f"{times[-1]:g} ns" if times else "its header"
        raise SequenceError(f"{path}: ends at {end}, before the run's end at {stop_ns:g} ns")

    # take the first level at SETTLE_NS, then each later crossing
    events = {}
    for instance, found in columns.items():
        initial, edges = [], []
        for name in OUTPUTS:
            values = [sample[found[name]] for sample in samples]
            level = "1" if values[0] > VDDL_V / 2 else "0"
            for time, after in crossings(times, values, VDDL_V / 2):
                if time <= SETTLE_NS:
                    level = after
                else:
                    edges.append((time, name, after))
            initial.append((0.0, name, level))
        events[instance] = initial + sorted(edges, key=lambda event: event[0])
    return events


def run_cosim(stimulus, folder, pdk_root=None, library=None, tail_ns=5000.0):
    """Output events of each instance of the co-simulation deck for one stimulus file, as
    {"rtl": events, "gates": events}, run in its own folder. A library built earlier by build_rtl
    is copied instead of building it again."""
    rows = sequencer.read_stimulus(stimulus)
    if len(rows) > 1 and rows[1][0] < SETTLE_NS:
        raise SequenceError(f"{stimulus}: the second row is at {rows[1][0]:g} ns, the co-simulation needs "
                            f"the first held for {SETTLE_NS:g} ns")
    stop_ns = sequencer.end_time(rows, tail_ns)
    include = stimulus_deck(rows, stop_ns, stimulus)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SequenceError("PDK_ROOT is not set and no kit root is given")
    folder = Path(folder)

    # set up the kit, the RTL object and the deck
    prepare_folder(folder, pdk_root, SequenceError)
    if library is None:
        build_rtl(folder)
    elif Path(library).resolve() != (folder / LIBRARY).resolve():
        try:
            shutil.copyfile(library, folder / LIBRARY)
        except OSError as error:
            raise SequenceError(f"{library}: {error.strerror or error}") from None
    if NETLIST.is_file():
        shutil.copyfile(NETLIST, folder / NETLIST.name)
    shutil.copyfile(DECK, folder / DECK.name)
    (folder / "stimulus.sp").write_text(include)

    # run one ngspice on one thread
    results, log = folder / RESULTS, folder / f"{DECK.stem}.log"
    results.unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", DECK.name, "-o", log.name], cwd=folder, env=environment,
                         stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line.strip() for line in (text + "\n" + run.stderr).splitlines() if LOG_ERRORS.search(line)]
    if run.returncode != 0 or errors:
        reason = errors[0] if errors else "no error printed"
        raise SequenceError(f"{log}: ngspice exited with status {run.returncode}, {reason}")
    return read_results(results, stop_ns)
