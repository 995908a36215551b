# Pelgrom fit
import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from jinn_slope import pelgrom
from jinn_slope.pelgrom import PelgromError, fit

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables" / "pelgrom.json"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SIZES = [(1.0, 1.0), (2.0, 2.0), (5.0, 2.0), (10.0, 10.0)]


def exact(sigma, count, seed=0):
    """Samples whose spread is exactly sigma."""
    values = np.random.default_rng(seed).standard_normal(count)
    return list((values - values.mean()) / values.std(ddof=1) * sigma)


def geometries(a_vt=10.0, a_beta=0.8, sizes=SIZES, counts=None):
    counts = counts or [pelgrom.MIN_SAMPLES] * len(sizes)
    return [{"w_um": width, "l_um": length,
             "dvt_mv": exact(a_vt / math.sqrt(width * length), count, index),
             "dbeta_pct": exact(a_beta / math.sqrt(width * length), count, index + 50)}
            for index, ((width, length), count) in enumerate(zip(sizes, counts))]


def built():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run 'make pelgrom' first")
    return pelgrom.read_fit(BUILT)


# fits on synthetic samples
def test_exact_samples_give_a_exactly():
    result = fit(geometries(a_vt=9.5, a_beta=0.7))
    assert result["dvt_mv"]["a"] == pytest.approx(9.5, rel=1e-12)
    assert result["dbeta_pct"]["a"] == pytest.approx(0.7, rel=1e-12)
    assert result["dvt_mv"]["standard_error"] == pytest.approx(0, abs=1e-9)
    for row in result["dvt_mv"]["geometries"]:
        assert row["residual_pct"] == pytest.approx(0, abs=1e-9)


def test_random_samples_give_a_within_their_error():
    rng = np.random.default_rng(11)
    entries = [{"w_um": width, "l_um": length,
                "dvt_mv": list(rng.normal(0, 7 / math.sqrt(width * length), 1000)),
                "dbeta_pct": list(rng.normal(0, 0.5 / math.sqrt(width * length), 1000))}
               for width, length in SIZES]
    result = fit(entries)
    assert result["dvt_mv"]["a"] == pytest.approx(7, rel=0.05)
    assert result["dbeta_pct"]["a"] == pytest.approx(0.5, rel=0.05)
    assert result["dvt_mv"]["sampling_error"] == pytest.approx(7 / math.sqrt(2 * 4 * 999), rel=0.05)


def test_geometries_weigh_by_their_sample_counts():
    entries = geometries(counts=[200, 800, 200, 200])
    entries[1]["dvt_mv"] = exact(12 / math.sqrt(4), 800, 1)
    expected = (199 * 10 + 799 * 12 + 199 * 10 + 199 * 10) / (199 * 3 + 799)
    assert fit(entries)["dvt_mv"]["a"] == pytest.approx(expected, rel=1e-12)


def test_both_orders_give_the_same_fit():
    entries = geometries(counts=[300, 200, 250, 400])
    entries[2]["dvt_mv"] = exact(11 / math.sqrt(10), 250, 7)
    assert fit(entries) == fit(list(reversed(entries)))
    assert fit(entries) == fit(entries[2:] + entries[:2])


def test_residuals_name_the_odd_geometry():
    entries = geometries()
    entries[3]["dvt_mv"] = exact(1.1 * 10 / 10, pelgrom.MIN_SAMPLES, 3)
    rows = fit(entries)["dvt_mv"]["geometries"]
    worst = max(rows, key=lambda row: abs(row["residual_pct"]))
    assert (worst["w_um"], worst["l_um"]) == (10.0, 10.0)
    assert worst["residual"] > 0


# limits of the fit
def test_sample_count_limit():
    fit(geometries(counts=[200, 200, 200, 200]))
    with pytest.raises(PelgromError, match="W 2 um, L 2 um, dvt_mv: 199 samples, the fit needs at least 200"):
        fit(geometries(counts=[200, 199, 200, 200]))


def test_geometry_count_limit():
    fit(geometries())
    with pytest.raises(PelgromError, match="3 geometries given, the fit needs at least 4"):
        fit(geometries(sizes=[(1.0, 1.0), (2.0, 2.0), (10.0, 10.0)]))
    with pytest.raises(PelgromError, match="1 geometry given"):
        fit(geometries(sizes=[(10.0, 10.0)]))


@pytest.mark.parametrize("sizes, accepted", [
    ([(1.0, 1.0), (2.0, 2.0), (5.0, 2.0), (10.0, 10.0)], True),
    ([(1.01, 1.0), (2.0, 2.0), (5.0, 2.0), (10.0, 10.0)], False),
    ([(1.0, 1.0), (2.0, 2.0), (5.0, 2.0), (9.9, 10.0)], False),
])
def test_area_span_limit(sizes, accepted):
    if accepted:
        fit(geometries(sizes=sizes))
    else:
        with pytest.raises(PelgromError, match="the gate areas span"):
            fit(geometries(sizes=sizes))


@pytest.mark.parametrize("change, message", [
    (lambda entries: entries[1].update(w_um=1.0, l_um=1.0), "W 1 um, L 1 um is given twice"),
    (lambda entries: entries[1].update(w_um=0), "w_um must be a positive number"),
    (lambda entries: entries[1].update(l_um="2"), "l_um must be a positive number"),
    (lambda entries: entries[1].pop("l_um"), "l_um must be a positive number"),
    (lambda entries: entries[1].pop("dbeta_pct"), "dbeta_pct: no samples"),
    (lambda entries: entries[1]["dvt_mv"].__setitem__(5, float("nan")), "a sample is not finite"),
    (lambda entries: entries[1]["dvt_mv"].__setitem__(5, "x"), "a sample is not a number"),
    (lambda entries: entries[1].update(dvt_mv=[0.5] * 300), "every sample is the same"),
])
def test_garbled_samples_are_refused(change, message):
    entries = geometries()
    change(entries)
    with pytest.raises(PelgromError, match=message):
        fit(entries)


# one pair's sample from its two bias points
def points_of(device, index, gates, ratios, currents=None):
    """Output vectors of one pair, from |VGS| and ID/gm at each point and side."""
    width, length = pelgrom.GEOMETRIES_UM[index]
    points = {}
    for point in pelgrom.POINTS:
        forced = pelgrom.CURRENT_A[device][point] * width / length
        values = {}
        for side in pelgrom.SIDES:
            gate = gates[point, side] if device == "nmos" else pelgrom.SUPPLY_V - gates[point, side]
            current = (currents or {}).get((point, side), forced)
            values.update(zip(pelgrom.vectors(device, index, side), (gate, current, current / ratios[point, side])))
        points[point] = values
    return points


def pair_points(device, dvt, dbeta, ratio_low=0.05, ratio_high=0.4):
    ratios = {(point, side): ratio for point, ratio in (("low", ratio_low), ("high", ratio_high))
              for side in pelgrom.SIDES}
    gates = {}
    for point in pelgrom.POINTS:
        gates[point, "b"] = 0.6 if point == "low" else 1.4
        gates[point, "a"] = gates[point, "b"] + dvt - ratios[point, "a"] * dbeta
    return gates, ratios


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("dvt, dbeta", [(0.004, 0.01), (-0.002, 0.003), (0.001, -0.02)])
def test_pair_sample_solves_both_differences(device, dvt, dbeta):
    gates, ratios = pair_points(device, dvt, dbeta)
    threshold, factor = pelgrom.pair_sample(points_of(device, 1, gates, ratios), device, 1)
    assert threshold == pytest.approx((dvt - 0.05 * dbeta) * 1e3, rel=1e-9)
    assert factor == pytest.approx(dbeta * 100, rel=1e-9)


def test_swapped_sides_negate_the_sample():
    gates, ratios = pair_points("nmos", 0.003, 0.008)
    swapped = {(point, side): gates[point, "b" if side == "a" else "a"] for point, side in gates}
    forward = pelgrom.pair_sample(points_of("nmos", 0, gates, ratios), "nmos", 0)
    backward = pelgrom.pair_sample(points_of("nmos", 0, swapped, ratios), "nmos", 0)
    assert backward == pytest.approx((-forward[0], -forward[1]), rel=1e-9)


@pytest.mark.parametrize("scale, accepted", [(1.0009, True), (1.0011, False), (0.9989, False)])
def test_unsettled_loop_is_refused(scale, accepted):
    gates, ratios = pair_points("pmos", 0.001, 0.001)
    forced = pelgrom.CURRENT_A["pmos"]["high"] * 2.5
    points = points_of("pmos", 2, gates, ratios, {("high", "b"): forced * scale})
    if accepted:
        pelgrom.pair_sample(points, "pmos", 2)
    else:
        with pytest.raises(PelgromError, match="p2b carries .* at the high point"):
            pelgrom.pair_sample(points, "pmos", 2, where="seed1")


# the Monte Carlo output files
def write_output(path, names=None, rows=None):
    names = names or ["v-sweep"] + pelgrom.all_vectors()
    rows = rows if rows is not None else [[0.0] + [0.5 + index for index in range(len(names) - 1)]]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


def test_output_reader_reads_a_good_file(tmp_path):
    values = pelgrom.read_point(write_output(tmp_path / "seed1_low.txt"))
    assert values["v(gn0a)"] == 0.5
    assert values["@n.xp4b.nsg13_hv_pmos[gm]"] == 0.5 + len(values) - 1


@pytest.mark.parametrize("names, rows, message", [
    (["v-sweep", "v(gn0a)"], None, "header does not name"),
    (None, [], "expected one row"),
    (None, [[0.0] * 61, [1.0] * 61], "expected one row"),
    (None, [[0.0] * 60], "expected one row"),
    (None, [[0.0] * 60 + ["x"]], "not a number"),
    (None, [[0.0] * 60 + ["inf"]], "not finite"),
])
def test_output_reader_refuses_garbled_output(tmp_path, names, rows, message):
    with pytest.raises(PelgromError, match=message):
        pelgrom.read_point(write_output(tmp_path / "seed1_low.txt", names, rows))


def test_output_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(PelgromError, match="seed1_low.txt: the Monte Carlo output cannot be read"):
        pelgrom.read_point(tmp_path / "seed1_low.txt")


def test_deck_draws_every_pair_from_the_mismatch_library():
    text = pelgrom.deck(17)
    assert ".lib cornerMOShv.lib mos_tt_mismatch" in text
    assert ".options seed=17 " in text
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == len(set(devices)) == 2 * 2 * len(pelgrom.GEOMETRIES_UM)
    assert " m=" not in text


# the kit's parameters and the hand calculation
def test_kit_parameters_are_read():
    parameters = pelgrom.kit_parameters(PDK_ROOT)
    assert parameters["nmos"]["delvto_mm"] == 0.007
    assert parameters["pmos"]["delvto_mm"] == 0.0045


def test_kit_parameters_need_the_kit(tmp_path):
    with pytest.raises(PelgromError, match="mismatch parameters cannot be read"):
        pelgrom.kit_parameters(tmp_path / "nokit")


def test_kit_parameters_refuse_a_missing_line(tmp_path):
    models = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    source = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    text = source.read_text().replace(".param sg13g2_hv_pmos_factuo_mm", "* removed")
    (models / source.name).write_text(text)
    with pytest.raises(PelgromError, match="no value for sg13g2_hv_pmos_factuo_mm"):
        pelgrom.kit_parameters(tmp_path / "nokit")


def test_hand_calculation_of_a_square_micron_pair():
    parameters = {"delvto_mm": 0.007, "factuo_mm": 0.005, "dw_mm": 3e-9, "dl_mm": 3e-9}
    threshold, factor = pelgrom.hand_calculation(parameters, 1.0, 1.0)
    assert threshold == pytest.approx(9.899, abs=1e-3)
    assert factor == pytest.approx(math.sqrt(2 * (0.005 ** 2 + 2 * 0.003 ** 2)) * 100, rel=1e-9)
    assert pelgrom.hand_calculation(parameters, 10.0, 10.0)[0] == pytest.approx(0.9899, abs=1e-4)


# the fit of the kit's models against the model card
@pytest.mark.parametrize("device, pair", [("nmos", 9.9), ("pmos", 6.4)])
def test_fit_agrees_with_the_model_card(device, pair):
    record, fits = built()
    kit = pelgrom.kit_parameters(PDK_ROOT)[device]
    expected = math.sqrt(2) * kit["delvto_mm"] * 1e3
    assert expected == pytest.approx(pair, abs=0.05)
    fitted = fits[device]["a_vt_mv_um"]["a"]
    print(f"{device}: A_VT {fitted:.3f} mV um, model card pair {expected:.3f} mV um "
          f"({100 * (fitted / expected - 1):+.1f} %)")
    assert fitted == pytest.approx(expected, rel=0.10)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_current_factor_agrees_with_the_model_card(device):
    record, fits = built()
    for row in fits[device]["a_beta_pct_um"]["geometries"]:
        print(f"{device} W {row['w_um']:g} L {row['l_um']:g}: sigma {row['sigma']:.4f} %, "
              f"kit {row['hand']:.4f} %")
        assert row["sigma"] == pytest.approx(row["hand"], rel=0.15)


def test_built_fit_meets_its_own_limits():
    record, fits = built()
    assert record["seeds"]["count"] >= pelgrom.MIN_SAMPLES
    assert record["command"].startswith("jinn-slope pelgrom")
    for device in fits:
        rows = fits[device]["a_vt_mv_um"]["geometries"]
        areas = [row["w_um"] * row["l_um"] for row in rows]
        assert len(rows) >= pelgrom.MIN_GEOMETRIES
        assert min(areas) <= 1.0 and max(areas) >= 100.0
        assert all(row["samples"] == record["seeds"]["count"] for row in rows)


# the fit file
def write_fit(path, change=None):
    record = json.loads(BUILT.read_text()) if BUILT.is_file() else None
    if record is None:
        pytest.fail(f"{BUILT} is missing; run 'make pelgrom' first")
    if change:
        change(record)
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda record: record.update(format=9), "format: expected 1"),
    (lambda record: record.update(kit="nokit"), "kit: expected ihp-sg13g2"),
    (lambda record: record["devices"].pop("pmos"), "devices.pmos.a_vt_mv_um: missing"),
    (lambda record: record["devices"]["nmos"]["a_beta_pct_um"].pop("a"), "devices.nmos.a_beta_pct_um: missing"),
    (lambda record: record["devices"]["nmos"]["a_vt_mv_um"].update(a=-1.0), "a above zero"),
    (lambda record: record["devices"]["nmos"]["a_vt_mv_um"].update(a="10"), "must be finite"),
    (lambda record: record["devices"]["pmos"]["a_vt_mv_um"].update(geometries=[{}] * 3), "at least 4 entries"),
])
def test_garbled_fit_is_refused(tmp_path, change, message):
    with pytest.raises(PelgromError, match=message):
        pelgrom.read_fit(write_fit(tmp_path / "pelgrom.json", change))


def test_fit_that_is_not_json_or_missing_is_refused(tmp_path):
    (tmp_path / "pelgrom.json").write_text('{"format": 1,')
    with pytest.raises(PelgromError, match="not valid JSON"):
        pelgrom.read_fit(tmp_path / "pelgrom.json")
    with pytest.raises(PelgromError, match="run 'make pelgrom'"):
        pelgrom.read_fit(tmp_path / "none.json")


# the build and the command line
def test_build_refuses_too_few_seeds_and_writes_nothing(tmp_path):
    with pytest.raises(PelgromError, match="2 samples, the fit needs at least 200"):
        pelgrom.build(tmp_path / "tables", 2, PDK_ROOT, seeds=range(1, 3))
    assert not (tmp_path / "tables" / "pelgrom.json").exists()
    assert sorted(path.name for path in (tmp_path / "tables" / "pelgrom_runs").iterdir()) == ["worker0", "worker1"]


def test_build_stops_on_a_failed_run(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(PelgromError, match="ngspice exited with status 1"):
        pelgrom.build(tmp_path / "tables", 1, PDK_ROOT, seeds=range(1, 3))
    assert not (tmp_path / "tables" / "pelgrom.json").exists()


def test_build_needs_the_kit_and_ngspice(tmp_path, monkeypatch):
    with pytest.raises(PelgromError, match="spiceinit"):
        pelgrom.build(tmp_path / "tables", 1, tmp_path / "nokit")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PelgromError, match="ngspice is not on the PATH"):
        pelgrom.build(tmp_path / "tables", 1, PDK_ROOT)


def test_pelgrom_command_refuses_bad_arguments(tmp_path, capsys):
    from jinn_slope.cli import main

    assert main(["pelgrom", "--out", str(tmp_path), "--jobs", "0", "--pdk-root", str(PDK_ROOT)]) == 2
    assert "--jobs" in capsys.readouterr().err
    assert main(["pelgrom", "--out", str(tmp_path), "--pdk-root", str(tmp_path / "nokit")]) == 2
    assert "spiceinit" in capsys.readouterr().err
    assert not (tmp_path / "pelgrom.json").exists()


def test_chart_refuses_a_missing_fit(tmp_path):
    from jinn_slope.charts import main

    assert main(["--pelgrom", str(tmp_path / "none.json"), "--out", str(tmp_path / "figures")]) == 2
    assert not (tmp_path / "figures").exists()
