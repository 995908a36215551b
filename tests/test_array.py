# Current array sizing and its netlist
from pathlib import Path

import pytest

from jinn_slope import array, comparator, generate, report
from jinn_slope.array import ArrayError
from jinn_slope.cli import size_block
from jinn_slope.lookup import Tables
from jinn_slope.netlist import devices, ports, rating_faults
from jinn_slope.target import read_target

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "softstart_ramp.limits.toml"


@pytest.fixture(scope="module")
def sizing():
    return size_block(read_target(ROOT / "targets" / "softstart_ramp.yaml"), Tables(TABLES),
                      comparator.read_fit(TABLES / "pelgrom.json"), report.corners(LIMITS))


def test_locked_target_sizes_the_array(sizing):
    cells = sizing["array"]
    print(cells)
    assert cells["reference_units"] == 6 and cells["sources"] == 5
    assert cells["mirror"]["sigma_pct"] <= array.UNIT_SIGMA_PCT
    assert min(cells["compliance_mv"].values()) >= array.COMPLIANCE_MARGIN_V * 1000


# the smallest device within the spread, with the limit just met or just missed
@pytest.mark.parametrize("limit, chosen", [(1.0, (2.0, 10.0)), (0.9999, (2.0, 20.0))])
def test_smallest_device_within_the_spread(monkeypatch, limit, chosen):
    monkeypatch.setattr(array, "unit_sigma_pct", lambda tables, fit, length, width, current, device: 20.0 / (width * length))
    monkeypatch.setattr(array, "UNIT_SIGMA_PCT", limit)
    monkeypatch.setattr(array, "MIRROR_WIDTHS_UM", (2.0, 1.0))
    width, length, _ = array.mirror_size(None, None, 24e-9)
    assert (width, length) == chosen


def test_no_device_within_the_spread(monkeypatch):
    monkeypatch.setattr(array, "unit_sigma_pct", lambda tables, fit, length, width, current, device: 5.0)
    with pytest.raises(ArrayError, match="no pmos mirror device"):
        array.mirror_size(None, None, 24e-9)


# compliance just under the margin at either corner
@pytest.mark.parametrize("margins, worst", [({"tt": 99.9, "sf_hot": 500.0}, "tt"),
                                             ({"tt": 500.0, "sf_hot": 99.9}, "sf_hot")])
def test_compliance_under_the_margin_is_refused(monkeypatch, sizing, margins, worst):
    monkeypatch.setattr(array, "mirror_size", lambda tables, fit, current, device="pmos": (1.0, 20.0, 0.9))
    monkeypatch.setattr(array, "compliance", lambda tables, sizes, corner, current: margins[corner.name])
    corners = [comparator.Corner(name, "tt", 3.3, 1.2, 27.0) for name in margins]
    with pytest.raises(ArrayError, match=f"99.9 mV over 4 UT at {worst}"):
        array.size(sizing, None, None, corners)


def test_compliance_at_the_margin_passes(monkeypatch, sizing):
    monkeypatch.setattr(array, "mirror_size", lambda tables, fit, current, device="pmos": (1.0, 20.0, 0.9))
    monkeypatch.setattr(array, "compliance", lambda tables, sizes, corner, current: 100.0)
    assert array.size(sizing, None, None, [comparator.TYPICAL])["compliance_mv"] == {"tt": 100.0}


# the generated netlist
def test_array_netlist(sizing, tmp_path):
    generate.write(generate.render(sizing, "sizing.json", "test"), tmp_path)
    path = tmp_path / "ss_array.spice"
    assert ports(path, "ss_array") == ["IREF", "RAMP", "E0", "E1", "E2", "E3", "E0B", "E1B", "E2B", "E3B",
                                       "VDD", "VSS"]
    items = devices(path, "ss_array")
    assert rating_faults(items) == []
    assert len(items) == 2 * 6 + 4 * 5
    steering = {item["name"]: item["nets"][1] for item in items if item["name"].startswith("XSV")}
    assert steering == {"XSV0": "E0", "XSV1": "E1", "XSV2": "E2", "XSV3": "E3", "XSV4": "E3"}
    assert all(item["nets"][3] == "VDD" for item in items)


@pytest.mark.parametrize("units, steered", [([1, 2, 3, 5], ["E0", "E1", "E2", "E3", "E3"]),
                                            ([2, 3], ["E0", "E0", "E1"])])
def test_every_source_follows_its_segment(units, steered):
    values = generate.array_values({"reference_units": 6, "mirror": {"w_um": 1, "l_um": 20},
                                    "cascode": {"w_um": 1, "l_um": 2}, "switch": {"w_um": 1, "l_um": 1}}, units)
    assert values["units"] == steered
