# Sequencer co-simulation against Icarus
import fcntl
import os
from pathlib import Path

import pytest

from jinn_slope import cosim, sequencer
from jinn_slope.sequencer import SequenceError

CASES = Path(__file__).resolve().parent / "cases" / "sequencer"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TOLERANCE_NS = 20.0
GLITCH_NS = 2.0
STIMULI = sorted(path.stem for path in CASES.glob("*.stim"))
INSTANCES = ("rtl", "gates")


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    """The RTL built by Verilator once, for every pytest-xdist worker: the first worker builds it under a
    lock in the folder that the workers share, and the others wait and take it."""
    shared = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        shared = shared.parent
    folder = shared / "verilator"
    with open(shared / "verilator.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        built = folder / "built.txt"
        if built.is_file():
            return Path(built.read_text())
        folder.mkdir(exist_ok=True)
        print(f"building the RTL with Verilator in {folder}")
        library = cosim.build_rtl(folder)
        built.write_text(str(library))
        return library


RESULTS = {}


@pytest.fixture
def runs(library, tmp_path_factory):
    """Icarus and ngspice events of one case, run once in a worker. The tests of one case share a
    pytest-xdist group, so each case runs once in the suite."""
    def run(name):
        if name not in RESULTS:
            folder = tmp_path_factory.mktemp(name)
            icarus = sequencer.run_icarus(CASES / f"{name}.stim", folder / "icarus")
            ngspice = cosim.run_cosim(CASES / f"{name}.stim", folder / "ngspice", PDK_ROOT, library)
            print(f"ran {name} in Icarus and ngspice in {folder}")
            RESULTS[name] = folder / "ngspice", icarus, ngspice
        return RESULTS[name]
    return run


def grouped(names):
    return [pytest.param(name, marks=pytest.mark.xdist_group(f"cosim_{name}")) for name in names]


# compare each instance with Icarus, pulses narrower than GLITCH_NS aside
@pytest.mark.parametrize("instance", INSTANCES)
@pytest.mark.parametrize("name", grouped(STIMULI))
def test_matches_icarus(runs, name, instance):
    _, icarus, ngspice = runs(name)
    assert set(ngspice) == set(INSTANCES)
    differences = sequencer.compare(icarus, ngspice[instance], TOLERANCE_NS, GLITCH_NS)
    print(f"{name}, {instance} against Icarus: {len(differences)} differences")
    for line in differences:
        print(f"  {line}")
    assert len(ngspice[instance]) > len(sequencer.OUTPUTS)
    assert not differences


# A narrow pulse is allowed only where Icarus shows one of zero width, as when S3 and HOLD set at
# one instant. Any other is a hazard of the mapped gates.
@pytest.mark.parametrize("name", grouped(STIMULI))
def test_no_hazard_in_the_gates(runs, name):
    _, icarus, ngspice = runs(name)
    found = sequencer.glitches(ngspice["gates"], GLITCH_NS)
    print(f"{name}: pulses under {GLITCH_NS:g} ns {[(output, round(start, 1), round(width, 3)) for output, start, width in found]}")
    assert sequencer.unexplained_glitches(icarus, ngspice["gates"], GLITCH_NS, TOLERANCE_NS) == []


# refuse bad output, a failed build, a missing tool and an early row
@pytest.mark.xdist_group("cosim_normal")
def test_truncated_results(runs, tmp_path):
    folder, _, _ = runs("normal")
    lines = (folder / cosim.RESULTS).read_text().splitlines(keepends=True)
    stop_ns = sequencer.end_time(sequencer.read_stimulus(CASES / "normal.stim"))
    middle = len(lines) // 2

    cut = tmp_path / "cut.txt"
    cut.write_text("".join(lines[:middle]) + lines[middle][:30])
    with pytest.raises(SequenceError, match=rf"cut\.txt:{middle + 1}: unreadable line"):
        cosim.read_results(cut, stop_ns)

    short = tmp_path / "short.txt"
    short.write_text("".join(lines[:middle]))
    with pytest.raises(SequenceError, match=r"short\.txt: ends at .* before the run's end"):
        cosim.read_results(short, stop_ns)
    print("a results file cut short is refused")


@pytest.mark.xdist_group("cosim_normal")
def test_garbled_results(runs, tmp_path):
    folder, _, _ = runs("normal")
    lines = (folder / cosim.RESULTS).read_text().splitlines(keepends=True)
    stop_ns = sequencer.end_time(sequencer.read_stimulus(CASES / "normal.stim"))

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(lines[:5]) + lines[5].replace("e", "#", 1) + "".join(lines[6:]))
    with pytest.raises(SequenceError, match=r"garbled\.txt:6: unreadable line"):
        cosim.read_results(garbled, stop_ns)

    header = tmp_path / "header.txt"
    header.write_text(lines[0].replace("gates_ce4", "gates_cex") + "".join(lines[1:]))
    with pytest.raises(SequenceError, match=r"header\.txt:1: instance gates has no column for CE4"):
        cosim.read_results(header, stop_ns)

    with pytest.raises(SequenceError, match=r"missing\.txt"):
        cosim.read_results(tmp_path / "missing.txt", stop_ns)
    print("garbled and missing results are refused")


def test_ngspice_error(tmp_path):
    stimulus = tmp_path / "short.stim"
    stimulus.write_text("0 0 0 0 0 0 0 0\n100 1 1 1 0 0 0 0\n")
    broken = tmp_path / "broken.so"
    broken.write_text("")
    with pytest.raises(SequenceError, match=r"seq_cosim\.log: .*softstart_seq\.so"):
        cosim.run_cosim(stimulus, tmp_path / "run", PDK_ROOT, broken)
    print("an RTL object that does not load stops the run")


def test_failed_build(tmp_path, monkeypatch):
    source = tmp_path / "softstart_seq.v"
    source.write_text("module softstart_seq (input wire EN, output wire CHG);\n    assign CHG = EN +;\nendmodule\n")
    monkeypatch.setattr(sequencer, "RTL", source)
    with pytest.raises(SequenceError, match=r"vlnggen\.log: Verilator did not build softstart_seq\.so"):
        cosim.build_rtl(tmp_path / "build")
    print("a Verilog error stops the build")


def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SequenceError, match="ngspice is not on the PATH"):
        cosim.build_rtl(tmp_path / "build")
    print("a missing ngspice stops the build")


def test_early_row(tmp_path):
    stimulus = tmp_path / "early.stim"
    stimulus.write_text("0 0 0 0 0 0 0 0\n5 1 1 1 0 0 0 0\n")
    with pytest.raises(SequenceError, match=r"early\.stim: the second row is at 5 ns"):
        cosim.run_cosim(stimulus, tmp_path / "run", PDK_ROOT)
    assert not (tmp_path / "run").exists()
    print("a stimulus that changes before the outputs settle is refused")


def test_short_pulse_edges(tmp_path):
    stimulus = tmp_path / "pulse.stim"
    stimulus.write_text("0 0 0 0 0 0 0 0\n1000 1 1 1 0 0 0 0\n4000 1 0 1 0 0 0 0\n4001 1 1 1 0 0 0 0\n")
    rows = sequencer.read_stimulus(stimulus)
    text = cosim.stimulus_deck(rows, sequencer.end_time(rows), stimulus)
    points = text.split("VPOR_N", 1)[1].split("PWL(", 1)[1].split(")", 1)[0].replace("+", " ").split()
    times = [float(word.rstrip("n")) for word in points[::2]]
    assert times == [0, 1000, 1000.5, 4000, 4000.5, 4001, 4001.5]
    print("a 1 ns pulse gets edges shorter than its width")
