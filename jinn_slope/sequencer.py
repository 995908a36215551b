# Sequencer stimulus and event sequences
import re
import shutil
import subprocess
from pathlib import Path

INPUTS = ("EN", "POR_N", "READY", "CMP1", "CMP2", "CMP3", "CMP4")
OUTPUTS = ("CHG", "RST", "S1", "S2", "S3", "HOLD", "DONE", "E0", "E1", "E2", "E3",
           "E0B", "E1B", "E2B", "E3B", "CE1", "CE2", "CE3", "CE4")

# Stand-in for the release-delay cell: FULL follows CHG 2.5 us after it rises and holds for the
# whole delay, EMPTY follows its fall 50 ns after, once the capacitor is discharged.
FULL_DELAY_NS = 2500.0
FULL_FALL_NS = 20.0
EMPTY_DELAY_NS = 50.0
EMPTY_FALL_NS = 5.0

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "softstart_seq.v"
TESTBENCH = ROOT / "rtl" / "softstart_seq_tb.v"


class SequenceError(Exception):
    pass


def read_stimulus(path):
    """Rows of (time in ns, input levels) from a stimulus file, in time order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SequenceError(f"{path}: {error.strerror or error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 1 + len(INPUTS):
            raise SequenceError(f"{path}:{number}: {len(words)} fields, expected time and {' '.join(INPUTS)}")
        try:
            time = float(words[0])
        except ValueError:
            raise SequenceError(f"{path}:{number}: time {words[0]!r} is not a number") from None
        levels = words[1:]
        for name, level in zip(INPUTS, levels):
            if level not in ("0", "1"):
                raise SequenceError(f"{path}:{number}: {name} is {level!r}, not 0 or 1")
        if rows and time <= rows[-1][0]:
            raise SequenceError(f"{path}:{number}: time {time:g} ns does not follow {rows[-1][0]:g} ns")
        if not rows and time != 0:
            raise SequenceError(f"{path}:{number}: the first row must be at 0 ns")
        rows.append((time, dict(zip(INPUTS, (int(level) for level in levels)))))
    if not rows:
        raise SequenceError(f"{path}: no stimulus rows")
    return rows


EVENT = re.compile(r"^\s*([0-9.eE+-]+)\s+([A-Z0-9_]+)\s+([01xXzZ])\s*$")


def read_events(path):
    """Output edges (time in ns, name, level) of an event log, each line 'time name level'."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SequenceError(f"{path}: {error.strerror or error}") from None
    events = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = EVENT.match(line)
        if not match or match.group(2) not in OUTPUTS:
            raise SequenceError(f"{path}:{number}: unreadable event {line.strip()!r}")
        events.append((float(match.group(1)), match.group(2), match.group(3).lower()))
    return events


def edges(events, min_width_ns=0.0):
    """Each output's first known level and its later changes of level as (time, level). Only the
    last level of an instant counts, and a pulse narrower than min_width_ns is dropped."""
    settled = {}
    for time, name, level in events:
        settled[(time, name)] = level
    initial, changes, last = {}, {name: [] for name in OUTPUTS}, {}
    for (time, name), level in settled.items():
        if level not in "01" or last.get(name) == level:
            continue
        if name in last:
            found = changes[name]
            if found and time - found[-1][0] < min_width_ns:
                found.pop()
                last[name] = level
                continue
            found.append((time, level))
        else:
            initial[name] = level
        last[name] = level
    return initial, changes


def glitches(events, min_width_ns):
    """Pulses narrower than min_width_ns, as (output, start, width in ns)."""
    _, changes = edges(events)
    return [(name, start, end - start) for name in OUTPUTS
            for (start, _), (end, _) in zip(changes[name], changes[name][1:]) if end - start < min_width_ns]


def unexplained_glitches(reference, events, min_width_ns, tolerance_ns):
    """Pulses narrower than min_width_ns in events with no pulse of zero width on the same output
    of the reference within tolerance_ns. A zero-width pulse is two changes at one instant."""
    instants, before, last = {}, {}, {}
    for time, name, level in reference:
        if (time, name) not in instants:
            before[(time, name)] = last.get(name)
        instants.setdefault((time, name), []).append(level)
        last[name] = level
    zero_width = [(time, name) for (time, name), levels in instants.items()
                  if levels[-1] == before[(time, name)] and set(levels) != {levels[-1]}]
    return [(name, start, width) for name, start, width in glitches(events, min_width_ns)
            if not any(other == name and abs(time - start) <= tolerance_ns for time, other in zero_width)]


def compare(first, second, tolerance_ns, min_width_ns=0.0):
    """Differences between two event sequences: each output's first level and its edges in order,
    each edge within tolerance_ns, pulses narrower than min_width_ns left out."""
    first_initial, first_changes = edges(first, min_width_ns)
    second_initial, second_changes = edges(second, min_width_ns)
    found = []
    for name in OUTPUTS:
        if first_initial.get(name) != second_initial.get(name):
            found.append(f"{name}: starts at {first_initial.get(name)} against {second_initial.get(name)}")
        one, two = first_changes[name], second_changes[name]
        if [level for _, level in one] != [level for _, level in two]:
            found.append(f"{name}: edges {[(round(t), v) for t, v in one]} against {[(round(t), v) for t, v in two]}")
            continue
        for (time_one, level), (time_two, _) in zip(one, two):
            if abs(time_one - time_two) > tolerance_ns:
                found.append(f"{name}: edge to {level} at {time_one:.1f} ns against {time_two:.1f} ns")
    return found


def plain_rows(rows):
    """The stimulus as the testbench reads it, a time and the input levels as one word a row."""
    return "".join(f"{time:.3f} {''.join(str(levels[name]) for name in INPUTS)}\n" for time, levels in rows)


def end_time(rows, tail_ns=5000.0):
    return rows[-1][0] + tail_ns


def run_icarus(stimulus, folder, tail_ns=5000.0):
    """Output events of the RTL in Icarus for one stimulus file, run in its own folder."""
    rows = read_stimulus(stimulus)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SequenceError(f"{tool} is not on the PATH")
    (folder / "stimulus.txt").write_text(plain_rows(rows))
    defines = [f"-DFULL_DELAY_NS={FULL_DELAY_NS:g}", f"-DFULL_FALL_NS={FULL_FALL_NS:g}",
               f"-DEMPTY_DELAY_NS={EMPTY_DELAY_NS:g}", f"-DEMPTY_FALL_NS={EMPTY_FALL_NS:g}"]
    build = subprocess.run(["iverilog", "-g2005", "-Wall", *defines, "-o", "tb.vvp", str(TESTBENCH), str(RTL)],
                           cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise SequenceError(f"iverilog failed on {RTL.name}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "tb.vvp", "+stimulus=stimulus.txt", "+log=events.txt",
                          f"+end_ns={end_time(rows, tail_ns):.3f}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "softstart_seq_tb:" in run.stdout:
        raise SequenceError(f"vvp failed on {stimulus}: {(run.stdout + run.stderr).strip()}")
    return read_events(folder / "events.txt")
