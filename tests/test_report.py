# Comparator predictions and their check against ngspice
import os
import subprocess
import sys
from pathlib import Path

import pytest

from jinn_slope import comparator, report
from jinn_slope.comparator import Corner, IBIAS_A
from jinn_slope.lookup import Tables
from jinn_slope.report import ReportError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "softstart_ramp.limits.toml"
SCHEMATIC = ROOT / "cells" / "ss_cmp.spice"
BENCH = ROOT / "benches" / "cmp.sp"
TT = Corner("tt", "tt", 3.3, 1.2, 27.0)


def built():
    folder = ROOT / "build" / "tables"
    if not (folder / "manifest.json").is_file():
        pytest.fail(f"{folder} has no manifest; run 'make tables' first")
    return Tables(folder)


# corners of the specification
def test_corners_of_the_specification():
    found = report.corners(LIMITS)
    print(f"{len(found)} corners: {', '.join(corner.name for corner in found)}")
    assert len(found) == 7
    assert found[0] == TT
    assert Corner("fs_cold", "fs", 3.6, 1.32, -40.0) in found


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname =", "not TOML"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\ntemp = 27\n", r"corner\[0\]"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 'high'\ntemp = 27\nparams = {vddl = 1.2}\n", r"corner\[0\]"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\ntemp = 27\nres = 'nokit'\nparams = {vddl = 1.2, vref = 0.4}\n",
     "res and cap"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\ntemp = 27\nparams = {vddl = 1.2}\n", "params.vref"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        report.corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ReportError, match="limits.toml"):
        report.corners(tmp_path / "limits.toml")


# figures printed by ngspice
LOG = ("trip1_mv = 0.75\ntrip3_mv = 2.49\nidd_on_ua = 2.1\nidd_trickle_ua = 1.0e-01\nvsd_margin_160_mv = 530\n"
       "vsd_margin_0_mv = 342.5\n")


def test_figures_are_read():
    figures = report.read_figures(LOG, comparator.FIGURES, "log")
    assert figures == {"trip1_mv": 0.75, "trip3_mv": 2.49, "idd_on_ua": 2.1, "idd_trickle_ua": 0.1,
                       "vsd_margin_160_mv": 530.0, "vsd_margin_0_mv": 342.5}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("idd_on_ua = 2.1\n", ""), "idd_on_ua is printed 0 times"),
    (LOG + "idd_on_ua = 2.2\n", "idd_on_ua is printed 2 times"),
    (LOG.replace("= 530", "= failed"), "vsd_margin_160_mv reads 'failed'"),
    (LOG.replace("= 342.5", "= nan"), "vsd_margin_0_mv is not finite"),
    ("", "printed 0 times"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(ReportError, match=message):
        report.read_figures(text, comparator.FIGURES, "log")


# tolerances, a case just past each in both senses
def rows(idd, margin):
    predicted = {"tt": {"trip1_mv": 0.7, "trip3_mv": 2.5, "idd_on_ua": idd, "idd_trickle_ua": 0.1,
                        "vsd_margin_160_mv": margin, "vsd_margin_0_mv": 300.0}}
    simulated = {"tt": {"trip1_mv": 0.7, "trip3_mv": 2.5, "idd_on_ua": 2.0, "idd_trickle_ua": 0.1,
                        "vsd_margin_160_mv": 500.0, "vsd_margin_0_mv": 300.0}}
    return {row["figure"]: row["met"] for row in report.compare(predicted, simulated)}


@pytest.mark.parametrize("idd, met", [(2.1002, False), (2.0998, True), (1.8998, False), (1.9002, True)])
def test_relative_tolerance(idd, met):
    assert rows(idd, 500.0)["idd_on_ua"] is met


@pytest.mark.parametrize("margin, met", [(530.01, False), (529.99, True), (469.99, False), (470.01, True)])
def test_absolute_tolerance(margin, met):
    assert rows(2.0, margin)["vsd_margin_160_mv"] is met


def test_missing_simulated_figure_fails():
    predicted = {"tt": {name: 1.0 for name in comparator.FIGURES}}
    simulated = {"tt": {name: 1.0 for name in comparator.FIGURES if name != "vsd_margin_0_mv"}}
    with pytest.raises(ReportError, match="vsd_margin_0_mv is missing"):
        report.compare(predicted, simulated)


def test_deck_sets_the_corner():
    text = report.deck(BENCH, SCHEMATIC, Corner("fs_cold", "fs", 3.6, 1.32, -40.0))
    lines = text.splitlines()
    assert lines[0] == BENCH.read_text().splitlines()[0]
    assert ".lib cornerMOShv.lib mos_fs" in lines and ".temp -40" in lines
    assert ".lib cornerRES.lib res_typ" in lines and ".lib cornerCAP.lib cap_typ" in lines
    assert ".param vdd=3.6 vddl=1.32 vref=0.4" in lines


def test_corners_carry_their_passives():
    found = {corner.name: corner for corner in report.corners(LIMITS)}
    assert (found["ss_cold_lowrc"].res, found["ss_cold_lowrc"].cap) == ("bcs", "bcs")
    assert (found["ff_hot_highrc"].res, found["ff_hot_highrc"].cap) == ("wcs", "wcs")
    assert (found["tt"].res, found["tt"].cap) == ("typ", "typ")


def test_bench_bias_is_the_model_bias():
    assert "ibias=25n" in BENCH.read_text() and IBIAS_A == 25e-9


# hand figures: the drawn mirror ratios with IBIAS of 25 nA (trickle leg 0.2, full leg 4, second stage 3)
def test_supply_currents_against_the_drawn_ratios():
    figures = comparator.predict(built(), SCHEMATIC, [TT])["tt"]
    trickle = 25e-3 * (1 + 0.2 + 8 * 0.2)
    enabled = 25e-3 * (1 + 4.2 + 8 * 4.2 + 2 * 3)
    print(f"trickle {figures['idd_trickle_ua']:.4f} uA against a hand figure of {trickle:.4f} uA, "
          f"enabled {figures['idd_on_ua']:.4f} uA against {enabled:.4f} uA")
    assert figures["idd_trickle_ua"] == pytest.approx(trickle, rel=0.15)
    assert figures["idd_on_ua"] == pytest.approx(enabled, rel=0.05)


def test_cell_without_a_bias_device_is_refused(tmp_path):
    path = tmp_path / "ss_cmp.spice"
    path.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines()
                              if not line.startswith("XNTT")) + "\n")
    with pytest.raises(comparator.ModelError, match="no device XNTT"):
        comparator.predict(built(), path, [TT])


# The check on one part at one corner. make check-predictions runs the whole check once a CI run, so
# this test runs only the comparator at tt and asserts on the report that it writes.
def run_check(out, sizing=ROOT / "build" / "sizing" / "softstart_ramp.json",
              fit=ROOT / "build" / "tables" / "pelgrom.json", only=("--part", "ss_cmp", "--corner", "tt")):
    return subprocess.run([sys.executable, "-m", "jinn_slope.cli", "check-predictions", "--out", str(out),
                           "--tables", str(ROOT / "build" / "tables"), "--sizing", str(sizing), "--fit", str(fit),
                           "--limits", str(LIMITS), "--pdk-root", os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "--jobs", "1", *only],
                          cwd=ROOT, capture_output=True, text=True)


def test_check_passes_and_writes_its_reports(tmp_path):
    result = run_check(tmp_path)
    print(result.stdout[-3000:], result.stderr[-2000:])
    assert result.returncode == 0
    assert "all 6 figures within tolerance" in result.stdout
    assert sorted(path.name for path in tmp_path.glob("*.md")) == ["ss_cmp.md"]
    text = (tmp_path / "ss_cmp.md").read_text()
    assert text.startswith("<!-- Generated by jinn-slope check-predictions")
    assert "--part ss_cmp --corner tt" in text.splitlines()[0]
    assert text.count("| within |") == 6 and text.count("| tt |") == 6


# the parts and corners that the check runs
def found_parts():
    corner_list = report.corners(LIMITS)
    typical = [corner for corner in corner_list if corner.name == "tt"]
    return corner_list, [{"cell": "ss_cmp"}, {"cell": "ss_cmp_offset", "corners": typical}, {"cell": "ss_core"}]


def test_whole_check_without_a_selection():
    corner_list, found = found_parts()
    assert report.select(corner_list, found) == (corner_list, found)


def test_selection_narrows_parts_and_corners():
    corner_list, found = found_parts()
    chosen_corners, chosen = report.select(corner_list, found, ["ss_core", "ss_cmp_offset"], ["tt", "ff_hot_highrc"])
    assert [corner.name for corner in chosen_corners] == ["tt", "ff_hot_highrc"]
    assert [part["cell"] for part in chosen] == ["ss_cmp_offset", "ss_core"]
    assert [corner.name for corner in chosen[0]["corners"]] == ["tt"]


@pytest.mark.parametrize("cells, names, message", [
    (["ss_nothing"], [], "--part ss_nothing: not a part"),
    ([], ["nokit_corner"], "--corner nokit_corner: not a corner"),
    (["ss_cmp_offset"], ["ff_hot_highrc"], "--part ss_cmp_offset: runs only at tt"),
])
def test_bad_selection_is_refused(cells, names, message):
    corner_list, found = found_parts()
    with pytest.raises(ReportError, match=message):
        report.select(corner_list, found, cells, names)


def test_selection_by_command_writes_no_report_when_refused(tmp_path):
    result = run_check(tmp_path / "report", only=("--part", "ss_nothing"))
    assert result.returncode == 2
    assert "--part ss_nothing: not a part of the check" in result.stderr
    assert not (tmp_path / "report").exists()


def test_check_with_a_garbled_sizing_writes_no_report(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text('{"string": {}}')
    result = run_check(tmp_path / "report", sizing)
    assert result.returncode == 2
    assert "key 'c2' is missing" in result.stderr
    assert not (tmp_path / "report").exists()


def test_check_without_a_fit_writes_no_report(tmp_path):
    result = run_check(tmp_path / "report", fit=tmp_path / "pelgrom.json")
    assert result.returncode == 2
    assert "make pelgrom" in result.stderr
    assert not (tmp_path / "report").exists()


@pytest.mark.parametrize("text", ["{not json", '{"devices": {"nmos": {}}}', '{"devices": []}'])
def test_garbled_fit_is_refused(tmp_path, text):
    path = tmp_path / "pelgrom.json"
    path.write_text(text)
    with pytest.raises(comparator.ModelError, match="the fit is garbled"):
        comparator.read_fit(path)


# hand figure: the offset of "Comparator (ss_cmp)", section "Input offset", from the kit's per-device
# parameters (4.5 and 7.0 mV um), the pair and load areas (20 and 28 um2) and a load-to-input gm ratio of 0.488
def test_offset_against_the_hand_figure():
    fit = comparator.read_fit(ROOT / "build" / "tables" / "pelgrom.json")
    predicted = comparator.predict_offset(built(), SCHEMATIC, fit)["tt"]["trip1_sigma_mv"]
    hand = (2 * (4.5 / 20 ** 0.5) ** 2 + 2 * (0.488 * 7.0 / 28 ** 0.5) ** 2) ** 0.5
    print(f"offset sigma {predicted:.3f} mV predicted, hand figure {hand:.3f} mV")
    assert predicted == pytest.approx(hand, rel=0.1)


def test_spread_of_the_samples():
    assert report.spread([{"x": 1.0}, {"x": 3.0}], "x") == pytest.approx(2 ** 0.5)
    assert report.spread([{"x": 3.0}, {"x": 1.0}], "x") == pytest.approx(2 ** 0.5)
    assert report.spread([{"x": 1.0}, {"x": 3.0}], "x", relative=True) == pytest.approx(2 ** 0.5 / 2 * 100)
    with pytest.raises(ReportError, match="1 samples"):
        report.spread([{"x": 1.0}], "x")
    with pytest.raises(ReportError, match="the mean is 0"):
        report.spread([{"x": 1.0}, {"x": -1.0}], "x", relative=True)


def test_seeded_deck_draws_mismatch():
    lines = report.deck(BENCH, SCHEMATIC, TT, seed=7).splitlines()
    assert ".lib cornerMOShv.lib mos_tt_mismatch" in lines and ".option seed=7" in lines
    assert ".option seed=7" not in report.deck(BENCH, SCHEMATIC, TT)


def test_bench_without_a_figure_fails(tmp_path):
    text = report.deck(BENCH, SCHEMATIC, TT).replace(".meas tran idd_on_ua", ".meas tran idd_enabled_ua")
    with pytest.raises(ReportError, match="idd_on_ua is printed 0 times"):
        report.simulate(tmp_path, text, comparator.FIGURES, os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_refused_prediction_is_a_failed_row():
    predicted = {"tt": {"trip1_mv": 0.7, "trip3_mv": 2.5, "idd_on_ua": comparator.ModelError("ss_cmp tt: idd_on_ua: refused"),
                        "idd_trickle_ua": 0.1, "vsd_margin_160_mv": 500.0, "vsd_margin_0_mv": 300.0}}
    simulated = {"tt": {"trip1_mv": 0.7, "trip3_mv": 2.5, "idd_on_ua": 2.0, "idd_trickle_ua": 0.1,
                        "vsd_margin_160_mv": 500.0, "vsd_margin_0_mv": 300.0}}
    found = {row["figure"]: row for row in report.compare(predicted, simulated)}
    assert found["idd_on_ua"]["met"] is False and "refused" in found["idd_on_ua"]["refused"]
    assert found["idd_trickle_ua"]["met"] is True
    assert "| tt | idd_on_ua | not predicted |" in report.table(list(found.values()), "# report")


def test_predict_command(capsys):
    from jinn_slope.cli import main

    assert main(["predict", "--tables", str(ROOT / "build" / "tables")]) == 0
    out = capsys.readouterr().out
    assert out.count("| vsd_margin_0_mv |") == 7
    assert main(["predict", "--tables", str(ROOT / "build" / "none")]) == 2
    assert "make tables" in capsys.readouterr().err
