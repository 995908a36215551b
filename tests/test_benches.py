# Charge and bias benches, release from READY
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jinn_slope import comparator, report
from jinn_slope.report import ReportError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
EN_AT_US = 10.0
EDGES = ("trel", "t1", "t2", "t3", "th", "trst")
CHARGE_FIGURES = ["release_us", "slope1", "slope2", "slope3", "slope4", "ratio2", "ratio3", "ratio4",
                  "step1_mv", "step2_mv", "step3_mv", "idd1_ua", "idd2_ua", "idd3_ua", "idd4_ua", "reset_us"]

# A stand-in core: READY from a PWL, and units of 25 nA into 10 pF (one on each of E0, E1 and E2,
# two on E3), so that the slopes are 2.5, 5, 7.5 and 12.5 mV/us. RST discharges the ramp through 10 kOhm.
CORE = """.subckt ss_core VREF RAMP TAP1 TAP2 TAP3 IB1 IB2 IB3 IB4 VCAS READY EN RST HOLD E0 E1 E2 E3 E0B E1B E2B E3B
+ VDD VDDL VSS
VREADY READY VSS PWL({ready})
CRAMP RAMP VSS 10p
BCHARGE VDD RAMP I=25n*(v(E0)+v(E1)+v(E2)+2*v(E3))/v(VDDL)
BRESET RAMP VSS I=v(RAMP)*v(RST)/v(VDDL)/10k
RLOAD VDD VSS 3.3meg
RTAP1 TAP1 VSS 1meg
RTAP2 TAP2 VSS 1meg
RTAP3 TAP3 VSS 1meg
RCAS VCAS VSS 1meg
.ends
"""

# A stand-in bias loop: READY from a PWL, and the string top VREF plus a PWL offset
LOOP = """.subckt ss_bias VREF TOP TAP1 TAP2 TAP3 IREF IB1 IB2 IB3 IB4 VCAS READY EN VDD VDDL VSS
VREADY READY VSS PWL({ready})
VOFFSET TOP VREF PWL({offset})
RTAP1 TAP1 VSS 1meg
RTAP2 TAP2 VSS 1meg
RTAP3 TAP3 VSS 1meg
RIREF IREF VSS 1meg
RCAS VCAS VSS 1meg
RLOAD VDD VSS 3.3meg
RLOADL VDDL VSS 1.2meg
.ends
"""


def ready(*rises_us):
    """READY as PWL points, high from each given time after EN, each rise but the last for 1.5 us."""
    points = ["0 0"]
    for index, rise in enumerate(rises_us):
        start = (EN_AT_US + rise) * 1e-6
        points += [f"{start:.9g} 0", f"{start + 1e-9:.9g} 1.2"]
        if index < len(rises_us) - 1:
            points += [f"{start + 1.5e-6:.9g} 1.2", f"{start + 1.5e-6 + 1e-9:.9g} 0"]
    return " ".join(points)


def run(folder, bench, cell, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cell)
    text = report.deck(ROOT / "benches" / bench, folder / "cell.spice", comparator.TYPICAL)
    return report.simulate(folder / "run", text, names, PDK_ROOT)


def run_core(folder, *rises_us):
    return run(folder, "charge.sp", CORE.format(ready=ready(*rises_us)), CHARGE_FIGURES + list(EDGES))


def run_loop(folder, offset, *rises_us):
    return run(folder, "bias.sp", LOOP.format(ready=ready(*rises_us), offset=offset), ["settle_mv"])


@pytest.fixture(scope="module")
def cores(tmp_path_factory):
    base = tmp_path_factory.mktemp("charge")
    cases = {"early": (3.5,), "latest": (85.0,), "glitch": (3.5, 6.0)}
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {name: pool.submit(run_core, base / name, *rises) for name, rises in cases.items()}
        return {name: future.result() for name, future in futures.items()}


# release 2 us after READY, to within one 20 ns step, and each edge at its segment's end after it
@pytest.mark.parametrize("case, release_us", [("early", 5.5), ("latest", 87.0), ("glitch", 8.0)])
def test_release_follows_ready(cores, case, release_us):
    figures = cores[case]
    print(f"{case}: release {figures['release_us']:.4f} us after EN")
    assert figures["release_us"] == pytest.approx(release_us, abs=0.025)
    assert figures["release_us"] >= release_us
    ends = {"t1": 64.0, "t2": 72.0, "t3": 82.667, "th": 92.267, "trst": 102.267}
    for edge, after_us in ends.items():
        assert (figures[edge] - figures["trel"]) * 1e6 == pytest.approx(after_us, abs=1e-3), edge


# the stand-in's slopes come through the fits whenever READY rises
@pytest.mark.parametrize("case", ["early", "latest", "glitch"])
def test_slopes_of_the_stand_in(cores, case):
    figures = cores[case]
    for index, slope in enumerate((2.5, 5.0, 7.5, 12.5), start=1):
        assert figures[f"slope{index}"] == pytest.approx(slope, rel=2e-3)
    assert abs(figures["step1_mv"]) < 0.05


# READY that never rises, or so late that the second RST edge is past the run, prints no figure
@pytest.mark.parametrize("rises_us", [(), (100.0,)])
def test_late_or_missing_ready_fails(tmp_path, rises_us):
    with pytest.raises(ReportError, match="figure release_us is printed 0 times"):
        run_core(tmp_path, *rises_us)


# the string top 2 us after READY, less the top at 99 us, on an offset that ramps for 4 us from READY
@pytest.mark.parametrize("rate, settle", [(0.45, 0.9), (0.55, 1.1), (-0.55, -1.1)])
def test_settle_against_an_offset(tmp_path, rate, settle):
    start = (EN_AT_US + 4.0) * 1e-6
    offset = (f"0 0 {start:.9g} 0 {start + 4e-6:.9g} {rate * 4e-3:.9g} 60u {rate * 4e-3:.9g} 70u 0 100u 0")
    figures = run_loop(tmp_path, offset, 4.0)
    print(f"offset rate {rate} mV/us: settle_mv {figures['settle_mv']:.4f}")
    assert figures["settle_mv"] == pytest.approx(settle, abs=0.015)


def test_settle_without_ready_fails(tmp_path):
    with pytest.raises(ReportError, match="figure settle_mv reads 'failed'"):
        run_loop(tmp_path, "0 0 100u 0")
