# Delay and pulse benches on stand-in cells
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jinn_slope import comparator, report
from jinn_slope.report import ReportError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# A stand-in delay cell: 1 pF charged at 0.1 uA while CHG is high, up to VDDL, and shorted through
# 1 kOhm while it is low. FULL rises at FULL_V and EMPTY falls at EMPTY_V, so the delay from a
# discharged capacitor is FULL_V * 10 us and the restart (FULL_V - EMPTY_V) * 10 us.
DELAY = """.subckt ss_delay CHG FULL EMPTY IBIAS VDDL VSS
RBIAS IBIAS VSS 10meg
CCAP CAP VSS 1p
BCHARGE VDDL CAP I=0.1u*v(CHG)/v(VDDL)*(1-exp((v(CAP)-v(VDDL))/0.01))
BSHORT CAP VSS I=v(CAP)*(1-v(CHG)/v(VDDL))/1k
BFULL FULL VSS V=v(VDDL)/(1+exp(-(v(CAP)-{full_v})/0.002))
BEMPTY EMPTY VSS V=v(VDDL)/(1+exp((v(CAP)-{empty_v})/0.002))
.ends
"""

# A stand-in sequencer for the pulse deck: RST and S1 from PWL sources whatever the inputs, every
# other output low
SEQUENCER = """.subckt ss_seq EN POR_N READY CMP1 CMP2 CMP3 CMP4 FULL EMPTY CHG RST S1 S2 S3 HOLD DONE E0 E1 E2 E3
+ E0B E1B E2B E3B CE1 CE2 CE3 CE4 VDDL VSS
VRST RST VSS PWL({rst})
VS1 S1 VSS PWL({s1})
RCHG CHG VSS 1meg
""" + "".join(f"R{name} {name} VSS 1meg\n" for name in
              "S2 S3 HOLD DONE E0 E1 E2 E3 E0B E1B E2B E3B CE1 CE2 CE3 CE4".split()) + ".ends\n"


def run(folder, bench, cells, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    text = report.deck(ROOT / "benches" / bench, folder / "cells.spice", comparator.TYPICAL)
    return report.simulate(folder / "run", text, names, PDK_ROOT)


# the delay deck reads the delay and the restart of the stand-in, with the thresholds either way round
@pytest.mark.parametrize("full_v, empty_v", [(0.8, 0.4), (0.6, 0.45)])
def test_release_and_restart(tmp_path, full_v, empty_v):
    figures = run(tmp_path, "delay.sp", DELAY.format(full_v=full_v, empty_v=empty_v),
                  ["release_us", "restart_us", "empty_ns"])
    print(f"FULL at {full_v} V, EMPTY at {empty_v} V: {figures}")
    assert figures["release_us"] == pytest.approx(full_v * 10, abs=0.02)
    assert figures["restart_us"] == pytest.approx((full_v - empty_v) * 10, abs=0.02)
    assert 0 < figures["empty_ns"] < 10


def test_release_without_full_fails(tmp_path):
    with pytest.raises(ReportError, match="figure release_us reads 'failed'|release_us is printed 0 times"):
        run(tmp_path, "delay.sp", DELAY.format(full_v=1.5, empty_v=0.4), ["release_us"])


def levels(*points):
    """PWL text from (time in us, level in V) pairs, each step taking 10 ps."""
    text, previous = ["0 0"], 0.0
    for time_us, level in points:
        text += [f"{time_us * 1e-6:.12g} {previous:g}", f"{time_us * 1e-6 + 1e-11:.12g} {level:g}"]
        previous = level
    return " ".join(text)


PULSE_AT_US = 18.0
CASES = {
    # RST held from the pulse for 2.1 us with S1 cleared, which every width meets
    "restart": (levels((PULSE_AT_US + 1e-4, 1.2), (PULSE_AT_US + 2.1, 0)),
                levels((17.0, 1.2), (PULSE_AT_US + 2e-4, 0)), 1),
    # RST released 1.9 us after the pulse
    "early": (levels((PULSE_AT_US + 1e-4, 1.2), (PULSE_AT_US + 1.9, 0)),
              levels((17.0, 1.2), (PULSE_AT_US + 2e-4, 0)), 0),
    # RST held but S1 left set
    "kept": (levels((PULSE_AT_US + 1e-4, 1.2), (PULSE_AT_US + 2.1, 0)), levels((17.0, 1.2)), 0),
    # a runt of 0.9 ns on RST, S1 left set
    "runt_short": (levels((PULSE_AT_US + 1e-4, 1.2), (PULSE_AT_US + 1e-4 + 9e-4, 0)), levels((17.0, 1.2)), 1),
    # a runt of 1.1 ns
    "runt_long": (levels((PULSE_AT_US + 1e-4, 1.2), (PULSE_AT_US + 1e-4 + 11e-4, 0)), levels((17.0, 1.2)), 0),
    # S1 never set before the pulse
    "unset": ("0 0", "0 0", 0),
}


@pytest.fixture(scope="module")
def pulses(tmp_path_factory, jobs):
    base = tmp_path_factory.mktemp("pulses")

    def one(name):
        rst, s1, _ = CASES[name]
        cells = DELAY.format(full_v=0.8, empty_v=0.4) + SEQUENCER.format(rst=rst, s1=s1)
        return run(base / name, "pulses.sp", cells, ["pulse_ok", "shortest_clear_ps", "runt_ns"])

    with ThreadPoolExecutor(jobs) as pool:
        return dict(zip(CASES, pool.map(one, CASES)))


# each outcome of a pulse scores as the deck's rule says, on both sides of the 2 us and 1 ns limits
@pytest.mark.parametrize("name", list(CASES))
def test_pulse_outcomes(pulses, name):
    figures = pulses[name]
    print(f"{name}: {figures}")
    assert figures["pulse_ok"] == CASES[name][2]


def test_runt_width_is_read(pulses):
    assert pulses["runt_short"]["runt_ns"] == pytest.approx(0.9, abs=0.02)
    assert pulses["runt_long"]["runt_ns"] == pytest.approx(1.1, abs=0.02)
    assert pulses["restart"]["shortest_clear_ps"] == 30 and pulses["restart"]["runt_ns"] == 0
