# Comparator sizing: the trip budget, the worst corner and the fit
import dataclasses
import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from jinn_slope import comparator
from jinn_slope.cli import main
from jinn_slope.lookup import Tables
from jinn_slope.report import corners
from jinn_slope.tables import prepare_folder
from jinn_slope.target import read_target

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "targets" / "softstart_ramp.yaml"
TABLES = ROOT / "build" / "tables"
FIT = TABLES / "pelgrom.json"
SIZING = ROOT / "build" / "sizing" / "softstart_ramp.json"
LIMITS = ROOT / "signoff" / "softstart_ramp.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
BUILT = ["--tables", str(TABLES), "--fit", str(FIT), "--limits", str(LIMITS)]
A1_SIGMA_MV = 2 / 3


def tables():
    if not (TABLES / "manifest.json").is_file() or not SIZING.is_file():
        pytest.fail("run 'make tables pelgrom sizing' first")
    return Tables(TABLES)


def with_trip(target, trip_mv):
    return dataclasses.replace(target, tolerance=dataclasses.replace(target.tolerance, trip_mv=trip_mv))


@pytest.fixture
def one_design(monkeypatch):
    """A search over a single design: pair 1 um, loads 7 um, four tail units."""
    monkeypatch.setattr(comparator, "PAIR_LENGTHS_UM", (1.0,))
    monkeypatch.setattr(comparator, "LOAD_LENGTHS_UM", (7.0,))
    monkeypatch.setattr(comparator, "TAIL_UNITS", range(4, 5))


# a budget just past the design's trip at 3 sigma is met, one just short is refused with its key
def test_trip_budget_edge(one_design):
    found, target = tables(), read_target(TARGET)
    chosen = comparator.size(found, comparator.read_fit(FIT), corners(LIMITS), target, A1_SIGMA_MV)
    error = chosen["trip_3sigma_mv"]
    print(f"one design: {error:.3f} mV at 3 sigma")
    edge = error + comparator.TRIP_LAYOUT_MV
    assert comparator.size(found, comparator.read_fit(FIT), corners(LIMITS), with_trip(target, edge + 0.01),
                           A1_SIGMA_MV)["trip_3sigma_mv"] == pytest.approx(error)
    with pytest.raises(comparator.SizeError, match=r"tolerance\.trip_mv"):
        comparator.size(found, comparator.read_fit(FIT), corners(LIMITS), with_trip(target, edge - 0.01), A1_SIGMA_MV)


# a trip budget that no comparator meets stops jinn-slope size with the key, and writes nothing
def test_tight_trip_refused(tmp_path, capsys, one_design):
    text = TARGET.read_text().replace("trip_mv: 10", "trip_mv: 6")
    assert text != TARGET.read_text()
    target = tmp_path / "tight_trip.yaml"
    target.write_text(text)
    out = tmp_path / "sizing.json"
    assert main(["size", str(target), "--out", str(out), *BUILT]) == 2
    assert "tolerance.trip_mv" in capsys.readouterr().err
    assert not out.exists()


# the worst trip is taken whichever corner holds it and in whichever order they come
@pytest.mark.parametrize("order", [("tt", "sf_hot"), ("sf_hot", "tt")])
@pytest.mark.parametrize("worst", ["tt", "sf_hot"])
def test_worst_corner_in_both_orders(order, worst):
    values = {name: ([0.6, -2.5] if name == worst else [0.4, 1.5]) for name in order}
    found = {"offset_sigma_mv": 1.0, "trip_mv": values}
    assert comparator.trip_error_mv(found, 0.0) == pytest.approx(2.5 + 3.0)


# A1's share adds in root sum of squares at 3 sigma
def test_a1_share_adds_in_quadrature():
    found = {"offset_sigma_mv": 1.2, "trip_mv": {"tt": [0.5, 2.0]}}
    assert comparator.trip_error_mv(found, 0.5) == pytest.approx(2.0 + 3 * math.hypot(1.2, 0.7 * 0.5))


# a sized A1 offset that pushes the trip over the budget is refused
def test_sized_a1_offset_refused():
    target = read_target(TARGET)
    part = {"predicted": {"offset_sigma_mv": 1.5, "trip_mv": {"tt": [0.5, 2.5]}}}
    comparator.hold_trip(part, 0.6, target)
    assert part["trip_3sigma_mv"] < target.tolerance.trip_mv - comparator.TRIP_LAYOUT_MV
    with pytest.raises(comparator.SizeError, match=r"tolerance\.trip_mv"):
        comparator.hold_trip(part, 4.0, target)


# a fit without the pair figures, or garbled, stops the sizing
@pytest.mark.parametrize("text", ['{"devices": {"nmos": {}}}', "not json"])
def test_missing_or_garbled_fit(tmp_path, text):
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(comparator.ModelError, match=str(path)):
        comparator.read_fit(path)


def test_fit_without_the_pmos_pair(one_design):
    fit = comparator.read_fit(FIT)
    del fit["pmos"]
    with pytest.raises(comparator.SizeError, match="pmos"):
        comparator.size(tables(), fit, corners(LIMITS), read_target(TARGET), A1_SIGMA_MV)


# the predicted trip of the generated cell against ngspice at tt, within the stated tolerance
def test_trip_against_ngspice(tmp_path):
    text = (ROOT / "benches" / "cmp.sp").read_text()
    title, body = text.split("\n", 1)
    header = [title, ".lib cornerMOShv.lib mos_tt", ".temp 27", ".param vdd=3.3 vddl=1.2 vref=0.4",
              f".include {ROOT / 'cells' / 'ss_cmp.spice'}"]
    prepare_folder(tmp_path, PDK_ROOT)
    (tmp_path / "bench.sp").write_text("\n".join(header) + "\n" + body)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True)
    predicted = comparator.predict(tables(), ROOT / "cells" / "ss_cmp.spice", [comparator.TYPICAL])["tt"]
    for name in ("trip1_mv", "trip3_mv"):
        found = re.search(rf"^{name}\s+=\s+(\S+)", result.stdout, re.M)
        assert found, f"the bench printed no {name}"
        simulated = float(found[1])
        tolerance = comparator.FIGURES[name][1]
        print(f"{name}: predicted {predicted[name]:.3f} mV, ngspice {simulated:.3f} mV")
        assert abs(predicted[name] - simulated) <= tolerance
