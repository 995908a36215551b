# First mirror stage
import json
from pathlib import Path

import pytest

from jinn_slope import array, comparator, feed, generate, report
from jinn_slope.feed import FeedError
from jinn_slope.lookup import Tables
from jinn_slope.netlist import devices, rating_faults

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
SIZING = ROOT / "build" / "sizing" / "softstart_ramp.json"
CORNERS = [comparator.Corner(name, "tt", 3.3, 1.2, 27.0) for name in ("tt", "sf_hot")]


def built():
    if not (TABLES / "manifest.json").is_file() or not SIZING.is_file():
        pytest.fail("run 'make tables pelgrom sizing' first")
    return Tables(TABLES), comparator.read_fit(TABLES / "pelgrom.json"), json.loads(SIZING.read_text())


def test_locked_target_sizes_the_feed():
    tables, fit, sizing = built()
    stage = sizing["feed"]
    print(stage)
    assert stage["pass_units"] == sizing["mirror"]["first"]
    unit = array.copy_sigma_pct(sizing["array"])
    offset = feed.solver.OFFSET_SLOPE_ERROR_PCT / 3
    assert (stage["ratio_sigma_pct"] ** 2 + unit ** 2 + offset ** 2) ** 0.5 <= sizing["slope"]["random_3sigma_pct"] / 3
    for name in ("pass_margin_mv", "sink_margin_mv"):
        assert min(stage[name].values()) >= feed.COMPLIANCE_MARGIN_V * 1000


# the smallest unit whose margin holds, the margin just met or just missed at either corner
@pytest.mark.parametrize("short, chosen", [
    ({}, (1.0, 10.0)),
    ({(1.0, 10.0): {"sf_hot": 99.9}}, (2.0, 10.0)),
    ({(1.0, 10.0): {"tt": 99.9}}, (2.0, 10.0)),
    ({(1.0, 10.0): {"tt": 100.0}}, (1.0, 10.0)),
])
def test_smallest_unit_with_its_margin(monkeypatch, short, chosen):
    monkeypatch.setattr(array, "unit_sigma_pct", lambda tables, fit, length, width, current, device, fingers: 0.5)
    monkeypatch.setattr(feed, "margin", lambda tables, corner, device, unit, cascode, current:
                        short.get((unit["w_um"], unit["l_um"]), {}).get(corner.name, 500.0))
    unit, cascode = feed.choose(None, None, CORNERS, "pmos", 144e-9, 1.0)
    assert (unit["w_um"], unit["l_um"]) == chosen
    assert (cascode["w_um"], cascode["l_um"]) == (feed.CASCODE_W_UM, feed.CASCODE_L_UM)


def test_no_unit_with_its_margin(monkeypatch):
    monkeypatch.setattr(array, "unit_sigma_pct", lambda tables, fit, length, width, current, device, fingers: 0.5)
    monkeypatch.setattr(feed, "margin", lambda tables, corner, device, unit, cascode, current: 50.0)
    with pytest.raises(FeedError, match="the smallest, 1 by 10 um, keeps 50.0 mV at tt"):
        feed.choose(None, None, CORNERS, "pmos", 144e-9, 1.0)


def test_no_unit_within_the_spread(monkeypatch):
    monkeypatch.setattr(array, "unit_sigma_pct", lambda tables, fit, length, width, current, device, fingers: 2.0)
    with pytest.raises(FeedError, match="no nmos unit keeps 144.0 nA within 1 %"):
        feed.choose(None, None, CORNERS, "nmos", 144e-9, 1.0)


# a sink of one 10 um finger, which a pass unit never takes
def test_sink_may_be_ten_microns_wide(monkeypatch):
    monkeypatch.setattr(array, "unit_sigma_pct", lambda tables, fit, length, width, current, device, fingers:
                        1.0 if (width, length, fingers) == (10.0, 10.0, 1) else 5.0)
    monkeypatch.setattr(feed, "margin", lambda *arguments: 500.0)
    unit, _ = feed.choose(None, None, CORNERS, "nmos", 144e-9, 1.0)
    assert (unit["w_um"], unit["l_um"], unit["ng"]) == (10.0, 10.0, 1)
    with pytest.raises(FeedError, match="no pmos unit"):
        feed.choose(None, None, CORNERS, "pmos", 144e-9, 1.0)


# hand figure: the spread of the ratio from its two mirrors, each one unit against another
def test_ratio_spread_against_the_hand_figure():
    _, _, sizing = built()
    stage = sizing["feed"]
    hand = ((stage["pmos"]["sigma_pct"] ** 2) * (1 + 1 / 7) + stage["nmos"]["sigma_pct"] ** 2) ** 0.5
    assert feed.predict_sigma(sizing)["tt"]["ratio_sigma_pct"] == pytest.approx(hand, rel=1e-9)
    assert stage["ratio_sigma_pct"] == pytest.approx(hand, rel=1e-9)


def test_feed_netlist(tmp_path):
    _, _, sizing = built()
    generate.write(generate.render(sizing, "sizing.json", "test"), tmp_path)
    items = {item["name"]: item for item in devices(tmp_path / "ss_feed.spice", "ss_feed")}
    assert rating_faults(list(items.values())) == []
    passes = [name for name in items if name.startswith("XMP")]
    assert len(passes) == 7 and all(items[name]["nets"][1] == "GP" for name in passes)
    assert items["XNC"]["nets"] == ["IREF", "VCAS", "NX", "VSS"]
    assert items["XCC"]["nets"] == ["ND", "VCAS", "NC", "VDD"]
    assert items["XND"]["nets"][:2] == ["ND", "ND"]
