# Current array sizing and its netlist
import math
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
    assert cells["mirror"]["ratio_3sigma_pct"] <= array.RATIO_ERROR_3SIGMA_PCT
    assert cells["mirror"]["ratio_3sigma_pct"] == pytest.approx(3 * math.sqrt(4 / 5) * cells["mirror"]["sigma_pct"])
    assert min(cells["compliance_mv"].values()) >= array.COMPLIANCE_MARGIN_V * 1000
    assert max(cells["output_error_pct"].values()) <= array.OUTPUT_ERROR_PCT


# the widest ratio sets the spread, whatever the order of the segments
@pytest.mark.parametrize("units", [[1, 2, 3, 5], [1, 5, 3, 2], [1, 5]])
def test_ratio_factor_takes_the_widest_ratio(units):
    assert array.ratio_factor(units) == pytest.approx(math.sqrt(4 / 5))


# a narrow unit feels the kit's absolute width spread on top of the area terms
def test_unit_sigma_counts_the_width_spread():
    tables = Tables(TABLES)
    fit = comparator.read_fit(TABLES / "pelgrom.json")
    narrow = array.unit_sigma_pct(tables, fit, 40.0, 1.0, 24e-9)
    without = array.unit_sigma_pct(tables, {**fit, "pmos": {**fit["pmos"], "dw_um": 0.0, "dl_um": 0.0}}, 40.0, 1.0,
                                   24e-9)
    assert narrow ** 2 - without ** 2 == pytest.approx((0.003 / 1.0 * 100) ** 2 + (0.003 / 40.0 * 100) ** 2, rel=1e-6)


# the smallest device within the spread, with the limit just met or just missed
@pytest.mark.parametrize("limit, chosen", [(1.0, (2.0, 10.0)), (0.9999, (2.0, 20.0))])
def test_smallest_device_within_the_spread(monkeypatch, limit, chosen):
    monkeypatch.setattr(array, "unit_sigma_pct", lambda tables, fit, length, width, current, device: 20.0 / (width * length))
    monkeypatch.setattr(array, "MIRROR_WIDTHS_UM", (2.0, 1.0))
    width, length, _ = array.mirror_size(None, None, 24e-9, limit)
    assert (width, length) == chosen


def test_no_device_within_the_spread(monkeypatch):
    monkeypatch.setattr(array, "unit_sigma_pct", lambda tables, fit, length, width, current, device: 5.0)
    with pytest.raises(ArrayError, match="no pmos mirror device"):
        array.mirror_size(None, None, 24e-9, 1.0)


def stub(monkeypatch, margin, error):
    """Stand-ins for the mirror choice, the compliance and the output error, each by corner name."""
    monkeypatch.setattr(array, "mirror_size", lambda tables, fit, current, limit, device="pmos": (1.0, 40.0, 0.6))
    monkeypatch.setattr(array, "compliance", lambda tables, sizes, corner, current: margin(corner.name))
    monkeypatch.setattr(array, "output_error_pct", lambda tables, sizes, corner, current, span: error(corner.name))


# the ratio budget sets the unit's spread: 2 % at 3 sigma over sqrt(4/5) for the widest ratio
def test_ratio_budget_sets_the_unit_limit(monkeypatch, sizing):
    seen = []
    stub(monkeypatch, lambda name: 500.0, lambda name: 0.0)
    monkeypatch.setattr(array, "mirror_size", lambda tables, fit, current, limit, device="pmos":
                        seen.append(limit) or (1.0, 40.0, 0.6))
    array.size(sizing, None, None, [comparator.TYPICAL])
    assert seen == [pytest.approx(2.0 / (3 * math.sqrt(4 / 5)))]


# output-conductance error just past its limit at either corner, and at the limit
@pytest.mark.parametrize("errors, worst", [({"tt": 0.5001, "sf_hot": 0.1}, "tt"),
                                           ({"tt": 0.1, "sf_hot": 0.5001}, "sf_hot")])
def test_output_error_past_the_limit_is_refused(monkeypatch, sizing, errors, worst):
    stub(monkeypatch, lambda name: 500.0, errors.get)
    corners = [comparator.Corner(name, "tt", 3.3, 1.2, 27.0) for name in errors]
    with pytest.raises(ArrayError, match=f"0.500 % from 0 V to VREF at {worst}"):
        array.size(sizing, None, None, corners)


def test_output_error_at_the_limit_passes(monkeypatch, sizing):
    stub(monkeypatch, lambda name: 500.0, lambda name: 0.5)
    assert array.size(sizing, None, None, [comparator.TYPICAL])["output_error_pct"] == {"tt": 0.5}


# compliance just under the margin at either corner
@pytest.mark.parametrize("margins, worst", [({"tt": 99.9, "sf_hot": 500.0}, "tt"),
                                             ({"tt": 500.0, "sf_hot": 99.9}, "sf_hot")])
def test_compliance_under_the_margin_is_refused(monkeypatch, sizing, margins, worst):
    stub(monkeypatch, margins.get, lambda name: 0.0)
    corners = [comparator.Corner(name, "tt", 3.3, 1.2, 27.0) for name in margins]
    with pytest.raises(ArrayError, match=f"99.9 mV over 4 UT at {worst}"):
        array.size(sizing, None, None, corners)


def test_compliance_at_the_margin_passes(monkeypatch, sizing):
    stub(monkeypatch, lambda name: 100.0, lambda name: 0.0)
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
