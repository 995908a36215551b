# Comparator bench, state before the enable edges
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jinn_slope.tables import prepare_folder

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# each case changes one source of a copy of the bench
CASES = {
    "as drawn": {},
    "INP2 held 1.1 mV high": {"VPRE2 pre2 0 0.16": "VPRE2 pre2 0 0.1611"},
    "INP2 held 0.9 mV high": {"VPRE2 pre2 0 0.16": "VPRE2 pre2 0 0.1609"},
    "INP3 held 1.1 mV low": {"VPRE3 pre3 0 0.16": "VPRE3 pre3 0 0.1589"},
    "INP3 held 0.9 mV low": {"VPRE3 pre3 0 0.16": "VPRE3 pre3 0 0.1591"},
    "OUT3 low before the edge": {"VTAP3 tap3 0 0.155": "VTAP3 tap3 0 0.165"},
    "hold switch never opens": {"VHOLD hold 0 PWL(0 1 15u 1 15.02u 0)": "VHOLD hold 0 1"},
}
MEASURED = ("as drawn", "INP2 held 0.9 mV high", "INP3 held 0.9 mV low")


def bench_copy(changes):
    """The bench at tt on the schematic, cut after the kick figures, with its sources changed."""
    text = (ROOT / "benches" / "cmp.sp").read_text()
    for old, new in changes.items():
        assert text.count(old) == 1, f"the bench no longer holds {old!r}"
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    body = body.replace(".tran 20n 100u 0 20n", ".tran 20n 41u 0 20n")
    header = [title, ".lib cornerMOShv.lib mos_tt", ".temp 27", ".param vdd=3.3 vddl=1.2 vref=0.4",
              f".include {ROOT / 'cells' / 'ss_cmp.spice'}"]
    return "\n".join(header) + "\n" + body


def kick_figures(folder, changes):
    prepare_folder(folder, PDK_ROOT)
    (folder / "bench.sp").write_text(bench_copy(changes))
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for name in ("ready_at", "kick_on_mv", "kick_off_mv"):
        found = re.search(rf"^{name}\s+=\s+(\S+)", result.stdout, re.M)
        figures[name] = found[1] if found else None
    return figures


@pytest.fixture(scope="module")
def runs(tmp_path_factory, jobs):
    base = tmp_path_factory.mktemp("cmp_bench")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(kick_figures, base / f"case{index}", changes)
                   for index, (name, changes) in enumerate(CASES.items())}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("case", list(CASES))
def test_kick_figures_need_the_held_state(runs, case):
    figures = runs[case]
    print(f"{case}: {figures}")
    measured = case in MEASURED
    for name in ("kick_on_mv", "kick_off_mv"):
        value = figures[name]
        assert value is not None, f"{name} is not printed at all"
        if measured:
            assert value != "failed" and abs(float(value)) < 0.5
        else:
            assert value == "failed"
