# gm/ID tables and their lookup
import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jinn_slope import tables
from jinn_slope.lookup import Tables, bracket
from jinn_slope.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

LENGTHS = [0.6, 1.0, 2.0, 5.0]
VSB = [0.0, 1.0, 2.0]
VDS = [0.2, 0.8, 1.6]
TEMPERATURES = [-40, 27, 85]
WIDTHS = [1.0, 5.0]
VGS_STOP = 1.0
ROOM = {"vsb_v": 0.0, "w_um": 5.0}


def built():
    if not (BUILT / "manifest.json").is_file():
        pytest.fail(f"{BUILT} has no manifest; run 'make tables' first")
    return Tables(BUILT)


# exact under the lookup's interpolation: ln(ID/W) and gm/gds linear in ln L, VDS and temperature,
# and the body moving the curves along VGS by a threshold quadratic in VSB
def body(vsb):
    return 0.12 * vsb - 0.015 * vsb ** 2


def synthetic_quantities(length, vsb, vds, temperature, width, vgs):
    return {
        "id_w": 1e-8 * np.exp((vgs - body(vsb)) / 0.1 + 0.01 * temperature) / length * np.exp(0.1 * vds)
        * width / (width + 1),
        "gm_id": 2 + 28 * np.exp(-((vgs - body(vsb) - 0.3) / 0.5) ** 2) + 0 * length,
        "gm_gds": 100 * math.log(length) + 10 * vsb + 10 * vds + 0.1 * temperature + width + 0 * vgs,
        "cgg_w": 1e-15 * (5 - math.log(length)) + 0 * vgs,
        "vt": 0.6 + body(vsb) - 0.001 * temperature - 0.01 * vds + 0 * vgs,
        "ft": 1e8 * (1 + vgs - body(vsb)),
    }


# a leakage branch below the floor with its own gm/ID hump, and the conducting branch above it
def leaky_quantities(length, vsb, vds, temperature, width, vgs, leak_peak=35.0):
    return {
        "id_w": 1e-14 * np.exp(-vgs / 0.05) + 1e-9 * np.exp((vgs - 0.5) / 0.04),
        "gm_id": leak_peak * np.exp(-((vgs - 0.02) / 0.03) ** 2) + 25 * np.exp(-((vgs - 0.5) / 0.3) ** 2),
        "gm_gds": 100 + 0 * vgs,
        "cgg_w": 1e-15 + 0 * vgs,
        "vt": 0.6 + 0 * vgs,
        "ft": 1e8 * (1 + vgs),
    }


def write_synthetic(folder, lengths=LENGTHS, descending=False, quantities=synthetic_quantities):
    folder.mkdir(parents=True, exist_ok=True)
    vgs = np.round(np.arange(int(round(VGS_STOP / 0.01)) + 1) * 0.01, 6)
    stored = sorted(lengths, reverse=descending)
    entries = []
    for temperature in TEMPERATURES:
        for width in WIDTHS:
            data = {name: np.zeros((len(stored), len(VSB), len(VDS), len(vgs))) for name in tables.QUANTITIES}
            for index_l, length in enumerate(stored):
                for index_b, vsb in enumerate(VSB):
                    for index_v, vds in enumerate(VDS):
                        for name, curve in quantities(length, vsb, vds, temperature, width, vgs).items():
                            data[name][index_l, index_b, index_v] = curve
            name = tables.table_name("nmos", "tt", temperature, width) + ".npz"
            np.savez(folder / name, **data)
            entries.append({"device": "nmos", "corner": "tt", "temperature_c": temperature,
                            "finger_w_um": width, "file": name})
    manifest = {
        "format": tables.FORMAT, "kit": tables.KIT,
        "axes": {"l_um": {"nmos": stored}, "finger_w_um": WIDTHS, "vsb_v": VSB, "vds_v": VDS,
                 "vgs_v": {"start": 0.0, "stop": VGS_STOP, "step": 0.01}},
        "shape": ["l_um", "vsb_v", "vds_v", "vgs_v"], "units": tables.QUANTITIES, "tables": entries,
    }
    (folder / "manifest.json").write_text(json.dumps(manifest))
    return folder


@pytest.fixture
def synthetic(tmp_path):
    return Tables(write_synthetic(tmp_path / "tables"))


def write_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "op.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


# second simulation: an operating point of a two-finger device off the table's VGS grid, with the
# body reverse-biased on and off the VSB grid and with narrow fingers
@pytest.mark.parametrize("device, corner, temperature, length, width, vds, vsb, vgs", [
    ("nmos", "tt", 27, 2.0, 5.0, 0.8, 0.0, 0.655),
    ("pmos", "ss", -40, 1.0, 5.0, 1.65, 0.0, 0.903),
    ("pmos", "tt", 27, 1.0, 5.0, 1.0, 2.0, 1.305),
    ("nmos", "ff", 85, 0.8, 2.5, 0.4, 1.75, 0.905),
    ("nmos", "tt", 27, 10.0, 1.0, 0.8, 0.0, 0.603),
    ("nmos", "tt", 27, 10.0, 2.5, 0.8, 0.0, 0.603),
    ("pmos", "fs", -40, 2.0, 2.0, 2.9, 1.2, 0.955),
    ("pmos", "ff", -40, 1.0, 5.0, 0.6, 2.6, 1.25),
])
def test_table_matches_operating_point(tmp_path, device, corner, temperature, length, width, vds, vsb, vgs):
    print(f"direct operating point of {device} {corner} {temperature} C L {length} um, "
          f"{width} um fingers, VSB {vsb} V, VGS {vgs} V")
    model = tables.DEVICES[device]
    sign = -1 if device == "pmos" else 1
    stdout = write_deck(tmp_path, "\n".join([
        f"operating point {model}",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {temperature}",
        f"X1 d g 0 b {model} w={2 * width:g}u l={length}u ng=2",
        f"VD d 0 {sign * vds}",
        f"VG g 0 {sign * vgs}",
        f"VB b 0 {-sign * vsb}",
        ".control", "op",
        f"print @n.x1.n{model}[ids] @n.x1.n{model}[gm]",
        ".endc", ".end", ""]))
    found = {}
    for line in stdout.splitlines():
        for name in ("ids", "gm"):
            if f"[{name}] =" in line:
                found[name] = abs(float(line.split("=")[1]))
    assert set(found) == {"ids", "gm"}, stdout[-2000:]
    point = built().point(device, corner, temperature, length, vds, vsb_v=vsb, w_um=width, vgs=vgs)
    direct_id_w = found["ids"] / (2 * width)
    direct_gm_id = found["gm"] / found["ids"]
    print(f"ID/W table {point['id_w']:.5g} direct {direct_id_w:.5g}, "
          f"gm/ID table {point['gm_id']:.5g} direct {direct_gm_id:.5g}")
    assert point["id_w"] == pytest.approx(direct_id_w, rel=0.01, abs=0)
    assert point["gm_id"] == pytest.approx(direct_gm_id, rel=0.01, abs=0)


# the conducting branch at the highest VDS, where the leakage gm/ID peak sits
@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("temperature", [-40, 27, 85])
def test_gm_id_at_high_vds_is_on_the_conducting_branch(device, temperature):
    lookup = built()
    for vds in (2.9, 3.3):
        high = lookup.point(device, "tt", temperature, 2.0, vds, **ROOM, gm_id=15.0)
        low = lookup.point(device, "tt", temperature, 2.0, 0.8, **ROOM, gm_id=15.0)
        print(f"{device} {temperature} C gm/ID 15: VGS {high['vgs']:.4f} V at {vds} V, "
              f"{low['vgs']:.4f} V at 0.8 V; {high['id_w']:.3g} A/um")
        assert high["vgs"] == pytest.approx(low["vgs"], abs=0.05)
        assert high["id_w"] == pytest.approx(low["id_w"], rel=0.5)
        assert high["id_w"] > 1e-10


# hand figure: gm/ID = 1 / (n UT) with n from 1.2 to 1.6, seven UT or more below threshold
@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("temperature", [-40, 27, 85])
def test_weak_inversion_slope(device, temperature):
    lookup = built()
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    for length in (tables.LENGTHS_UM[device][0], 2.0, 10.0):
        threshold = lookup.point(device, "tt", temperature, length, 0.8, **ROOM, vgs=0.5)["vt"]
        point = lookup.point(device, "tt", temperature, length, 0.8, **ROOM, vgs=threshold - 0.2)
        slope = 1 / (point["gm_id"] * thermal)
        print(f"{device} {temperature} C L {length} um: gm/ID {point['gm_id']:.2f} /V, n {slope:.3f}")
        assert 1 / (1.6 * thermal) < point["gm_id"] < 1 / (1.2 * thermal)


def test_manifest_lists_every_table():
    lookup = built()
    assert lookup.devices() == ["nmos", "pmos"]
    for device in ("nmos", "pmos"):
        assert lookup.corners(device) == sorted(tables.CORNERS)
        for corner in tables.CORNERS:
            assert lookup.finger_widths(device, corner) == list(tables.FINGER_WIDTHS_UM)
            for width in tables.FINGER_WIDTHS_UM:
                assert list(lookup.temperatures(device, corner, width)) == [-40, 27, 85]
    assert lookup.vsb[0] == 0 and lookup.vsb[-1] >= 3.0
    assert lookup.axis("nmos")[0][0] == 0.6 and lookup.axis("pmos")[0][0] == 0.5
    assert lookup.axis("nmos")[0][-1] == 40.0 and len(lookup.vds) >= 3
    assert "tables" in lookup.manifest["command"] and lookup.manifest["units"]["id_w"] == "A/um"


def test_rating_limits_of_real_tables():
    lookup = built()
    lookup.point("nmos", "tt", 27, 0.6, 0.8, **ROOM, vgs=0.8)
    with pytest.raises(TableError, match="L 0.599 um is outside"):
        lookup.point("nmos", "tt", 27, 0.599, 0.8, **ROOM, vgs=0.8)
    with pytest.raises(TableError, match="L 0.499 um is outside"):
        lookup.point("pmos", "tt", 27, 0.499, 0.8, **ROOM, vgs=0.8)
    with pytest.raises(TableError, match="corner 'nokit'"):
        lookup.point("nmos", "nokit", 27, 1.0, 0.8, **ROOM, vgs=0.8)


# interpolation between unequal grid values, near either end and in both senses
@pytest.mark.parametrize("length", [1.1, 1.9])
def test_interpolation_exact_between_lengths(synthetic, length):
    point = synthetic.point("nmos", "tt", 27, length, 0.8, **ROOM, vgs=0.5)
    expected = synthetic_quantities(length, 0.0, 0.8, 27, 5.0, np.array([0.5]))
    assert point["id_w"] == pytest.approx(expected["id_w"][0], rel=1e-9)
    assert point["gm_gds"] == pytest.approx(expected["gm_gds"][0], rel=1e-9)
    assert point["cgg_w"] == pytest.approx(expected["cgg_w"][0], rel=1e-9)


@pytest.mark.parametrize("temperature, vds", [(-30, 0.3), (80, 1.5)])
def test_interpolation_exact_in_temperature_and_vds(synthetic, temperature, vds):
    point = synthetic.point("nmos", "tt", temperature, 1.5, vds, **ROOM, vgs=0.456)
    expected = synthetic_quantities(1.5, 0.0, vds, temperature, 5.0, np.array([0.456]))
    for name in ("id_w", "gm_gds", "vt"):
        assert point[name] == pytest.approx(expected[name][0], rel=1e-9)


def test_descending_axis_gives_the_same_point(tmp_path):
    upward = Tables(write_synthetic(tmp_path / "up"))
    downward = Tables(write_synthetic(tmp_path / "down", descending=True))
    for length in (0.6, 1.3, 4.9):
        first = upward.point("nmos", "tt", 27, length, 0.8, **ROOM, gm_id=12.0)
        second = downward.point("nmos", "tt", 27, length, 0.8, **ROOM, gm_id=12.0)
        assert first == pytest.approx(second, rel=1e-12)


def test_keys_invert_to_the_same_point(synthetic):
    point = synthetic.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, vgs=0.567)
    by_current = synthetic.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, id_w=point["id_w"])
    by_gm_id = synthetic.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, gm_id=point["gm_id"])
    assert by_current["vgs"] == pytest.approx(0.567, abs=1e-9)
    assert by_gm_id["vgs"] == pytest.approx(0.567, abs=2e-3)


# the kept curves give what a fresh lookup gives, in either order of two points, and past the bound
@pytest.mark.parametrize("order", [(0.8, 1.6), (1.6, 0.8)])
def test_kept_curves_equal_fresh_ones(tmp_path, monkeypatch, order):
    folder = write_synthetic(tmp_path / "tables")
    fresh = {vds: Tables(folder).point("nmos", "tt", 27, 2.0, vds, **ROOM, gm_id=12.0) for vds in order}
    monkeypatch.setattr("jinn_slope.lookup.CURVE_CACHE_SIZE", 1)
    kept = Tables(folder)
    for vds in order + order:
        assert kept.point("nmos", "tt", 27, 2.0, vds, **ROOM, gm_id=12.0) == fresh[vds]
        assert len(kept.curve_cache) == 1


def test_gm_id_picks_the_branch_above_the_peak(synthetic):
    # gm/ID 29 is reached both below and above the peak at 0.3 V
    point = synthetic.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, gm_id=29.0)
    assert 0.3 < point["vgs"] < 0.4


def test_bracket_weights():
    axis = np.array([1.0, 2.0, 4.0])
    assert bracket(axis, 1.5, "x", "here") == (0, 1, 0.5)
    assert bracket(axis, 3.5, "x", "here") == (1, 2, 0.75)
    assert bracket(axis, 2.0, "x", "here") == (1, 1, 0.0)
    assert bracket(axis, 1.0, "x", "here") == (0, 0, 0.0)
    assert bracket(axis, 4.0, "x", "here") == (2, 2, 0.0)


# a case just past each limit
@pytest.mark.parametrize("position, keys, message", [
    ({"l_um": 0.599}, {"vgs": 0.5}, "L 0.599 um is outside"),
    ({"l_um": 5.001}, {"vgs": 0.5}, "L 5.001 um is outside"),
    ({"temperature": -40.01}, {"vgs": 0.5}, "temperature -40.01 C is outside"),
    ({"temperature": 85.01}, {"vgs": 0.5}, "temperature 85.01 C is outside"),
    ({"vds_v": 0.199}, {"vgs": 0.5}, "VDS 0.199 V is outside"),
    ({"vds_v": 1.601}, {"vgs": 0.5}, "VDS 1.601 V is outside"),
    ({}, {"vgs": 1.001}, "VGS 1.001 V is outside"),
    ({}, {"vgs": -0.001}, "VGS -0.001 V is outside"),
    ({}, {"gm_id": 30.001}, "beyond weak inversion"),
    ({}, {"gm_id": 1.0}, "beyond the table's strong inversion"),
    ({}, {"id_w": 1e-3}, "outside the table's"),
    ({}, {"id_w": 1e-12}, "outside the table's"),
    ({}, {"id_w": 9.99e-13}, "below the floor"),
    ({}, {"id_w": 0.0}, "must be positive"),
    ({"vsb_v": -0.001}, {"vgs": 0.5}, "VSB -0.001 V is outside"),
    ({"vsb_v": 2.001}, {"vgs": 0.5}, "VSB 2.001 V is outside"),
    ({"w_um": 4.999}, {"vgs": 0.5}, "finger width 4.999 um is not tabulated"),
    ({"w_um": 2.5}, {"vgs": 0.5}, "finger width 2.5 um is not tabulated"),
    ({"device": "pmos"}, {"vgs": 0.5}, "no table for device 'pmos'"),
    ({"corner": "nokit"}, {"vgs": 0.5}, "no table for corner 'nokit'"),
    ({}, {"vgs": 0.5, "gm_id": 10.0}, "exactly one of"),
    ({}, {}, "exactly one of"),
    ({}, {"vds": 0.5}, "exactly one of"),
])
def test_request_outside_the_table_fails(synthetic, position, keys, message):
    arguments = {"device": "nmos", "corner": "tt", "temperature": 27, "l_um": 2.0, "vds_v": 0.8,
                 **ROOM, **position}
    with pytest.raises(TableError, match=message):
        synthetic.point(arguments["device"], arguments["corner"], arguments["temperature"],
                        arguments["l_um"], arguments["vds_v"], vsb_v=arguments["vsb_v"],
                        w_um=arguments["w_um"], **keys)


def test_just_inside_each_limit(synthetic):
    synthetic.point("nmos", "tt", -40, 0.6, 0.2, vsb_v=0.0, w_um=1.0, vgs=0.0)
    synthetic.point("nmos", "tt", 85, 5.0, 1.6, vsb_v=2.0, w_um=5.0, vgs=1.0)
    synthetic.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, gm_id=29.999)


def test_lookup_needs_body_bias_and_finger_width(synthetic):
    with pytest.raises(TypeError):
        synthetic.point("nmos", "tt", 27, 2.0, 0.8, vgs=0.5)
    with pytest.raises(TypeError):
        synthetic.point("nmos", "tt", 27, 2.0, 0.8, vsb_v=0.0, vgs=0.5)


@pytest.mark.parametrize("vsb, width", [(0.5, 1.0), (1.7, 5.0)])
def test_interpolation_exact_in_body_bias(synthetic, vsb, width):
    point = synthetic.point("nmos", "tt", 27, 2.0, 0.8, vsb_v=vsb, w_um=width, vgs=0.5)
    expected = synthetic_quantities(2.0, vsb, 0.8, 27, width, np.array([0.5]))
    for name in ("id_w", "gm_gds", "vt"):
        assert point[name] == pytest.approx(expected[name][0], rel=1e-9)


# the conducting branch: a larger and a smaller leakage hump give the same answers
@pytest.mark.parametrize("leak_peak", [35.0, 15.0])
def test_leakage_branch_is_never_answered(tmp_path, leak_peak):
    quantities = lambda *axes: leaky_quantities(*axes, leak_peak=leak_peak)
    lookup = Tables(write_synthetic(tmp_path / "tables", quantities=quantities))
    point = lookup.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, gm_id=20.0)
    print(f"leakage hump {leak_peak}: gm/ID 20 at VGS {point['vgs']:.4f} V, {point['id_w']:.3g} A/um")
    assert 0.5 < point["vgs"] < 0.8 and point["id_w"] > 1e-9
    assert lookup.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, id_w=1e-11)["vgs"] > 0.3
    with pytest.raises(TableError, match="largest above 1e-12 A/um is 25 /V"):
        lookup.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, gm_id=25.5)
    with pytest.raises(TableError, match="below the conducting branch"):
        lookup.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, vgs=0.05)


def test_gm_id_above_one_over_ut_is_no_peak(tmp_path):
    def spiked(*axes):
        curves = leaky_quantities(*axes)
        vgs = axes[-1]
        curves["gm_id"] = np.where(np.isclose(vgs, 0.35), 45.0, curves["gm_id"])
        return curves

    lookup = Tables(write_synthetic(tmp_path / "tables", quantities=spiked))
    with pytest.raises(TableError, match="largest above 1e-12 A/um is 25 /V"):
        lookup.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, gm_id=30.0)


def test_curve_with_no_current_is_refused(tmp_path):
    def dead(*axes):
        curves = leaky_quantities(*axes)
        curves["id_w"] = 1e-14 + 0 * axes[-1]
        return curves

    lookup = Tables(write_synthetic(tmp_path / "tables", quantities=dead))
    with pytest.raises(TableError, match="never reaches the floor"):
        lookup.point("nmos", "tt", 27, 2.0, 0.8, **ROOM, vgs=0.9)


# missing or garbled tables
def test_missing_manifest_fails(tmp_path):
    with pytest.raises(TableError, match="manifest.json.*make tables"):
        Tables(tmp_path)


def with_vsb(manifest, values):
    manifest["axes"]["vsb_v"] = values
    return manifest


@pytest.mark.parametrize("garble, message", [
    (lambda path: path.write_text("{not json"), "not JSON"),
    (lambda path: path.write_text("[]"), "not a mapping"),
    (lambda path: path.write_text(json.dumps({**json.loads(path.read_text()), "format": 99})), "key 'format'"),
    (lambda path: path.write_text(json.dumps({k: v for k, v in json.loads(path.read_text()).items()
                                              if k != "axes"})), "key 'axes' is missing"),
    (lambda path: path.write_text(json.dumps({**json.loads(path.read_text()),
                                              "shape": ["vds_v", "l_um", "vgs_v"]})), "key 'shape'"),
    (lambda path: path.write_text(json.dumps({**json.loads(path.read_text()), "tables": [{"file": "x"}]})),
     r"tables\[0\]"),
    (lambda path: path.write_text(json.dumps(with_vsb(json.loads(path.read_text()), [0.0, 1.0]))),
     "axes.vsb_v"),
    (lambda path: path.write_text(json.dumps(with_vsb(json.loads(path.read_text()), [0.0, 2.0, 1.0]))),
     "axes.vsb_v"),
])
def test_garbled_manifest_fails(tmp_path, garble, message):
    folder = write_synthetic(tmp_path / "tables")
    garble(folder / "manifest.json")
    with pytest.raises(TableError, match=message):
        Tables(folder).point("nmos", "tt", 27, 2.0, 0.8, **ROOM, vgs=0.5)


def test_truncated_table_fails(tmp_path):
    folder = write_synthetic(tmp_path / "tables")
    path = folder / "nmos_tt_+27C_5um.npz"
    path.write_bytes(path.read_bytes()[:500])
    with pytest.raises(TableError, match=r"nmos_tt_\+27C_5um.npz: garbled"):
        Tables(folder).point("nmos", "tt", 27, 2.0, 0.8, **ROOM, vgs=0.5)


def test_missing_table_file_fails(tmp_path):
    folder = write_synthetic(tmp_path / "tables")
    (folder / "nmos_tt_+85C_5um.npz").unlink()
    with pytest.raises(TableError, match=r"nmos_tt_\+85C_5um.npz"):
        Tables(folder).point("nmos", "tt", 60, 2.0, 0.8, **ROOM, vgs=0.5)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["gm_id"].__setitem__((0, 0, 0, 3), np.nan), "not a finite number"),
    (lambda data: data.__setitem__("vt", data["vt"][:, :, :, :-1]), "'vt' has shape"),
    (lambda data: data.pop("ft"), "garbled table"),
])
def test_bad_table_contents_fail(tmp_path, change, message):
    folder = write_synthetic(tmp_path / "tables")
    path = folder / "nmos_tt_+27C_5um.npz"
    with np.load(path) as stored:
        data = {name: np.array(stored[name]) for name in stored.files}
    change(data)
    np.savez(path, **data)
    with pytest.raises(TableError, match=message):
        Tables(folder).point("nmos", "tt", 27, 2.0, 0.8, **ROOM, vgs=0.5)


# the sweep reader
def sweep_text(rows=None, header=None):
    names = ["v-sweep"] + [tables.vector("nmos", index, parameter)
                           for index in range(len(tables.LENGTHS_UM["nmos"]))
                           for parameter in tables.MODEL_PARAMETERS]
    vgs = tables.vgs_axis()
    lines = [" ".join(header or names)]
    for value in vgs[:rows] if rows else vgs:
        lines.append(" ".join([f"{value:.6e}"] + ["1e-6"] * (len(names) - 1)))
    return "\n".join(lines) + "\n"


def test_sweep_reader_reads_a_good_file(tmp_path):
    path = tmp_path / "vds0.txt"
    path.write_text(sweep_text())
    data = tables.read_sweep(path, "nmos")
    assert data.shape == (15, 5, 331)


@pytest.mark.parametrize("text, message", [
    (sweep_text(rows=300), "300 VGS points"),
    (sweep_text(header=["v-sweep", "i(vd)"]), "line 1"),
    (sweep_text().replace("1e-6", "garbage", 1), "line 2: can't read"),
    (sweep_text().replace("1e-6", "nan", 1), "line 2: expected"),
    (sweep_text().replace("\n", "\n\n", 2), "line 2: expected"),
    (sweep_text().replace("\n", "\n# note\n", 1), "line 2: can't read"),
    ("", "line 1"),
])
def test_sweep_reader_refuses_garbled_output(tmp_path, text, message):
    path = tmp_path / "vds0.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        tables.read_sweep(path, "nmos")


def test_sweep_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(TableError, match="vds0.txt"):
        tables.read_sweep(tmp_path / "vds0.txt", "nmos")


def test_build_needs_the_kit(tmp_path):
    with pytest.raises(TableError, match="spiceinit"):
        tables.build(tmp_path / "tables", 1, tmp_path / "nokit")
    assert not (tmp_path / "tables" / "manifest.json").exists()


def test_build_needs_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TableError, match="ngspice is not on the PATH"):
        tables.build(tmp_path / "tables", 1, PDK_ROOT)
    assert not (tmp_path / "tables" / "manifest.json").exists()


# the command line
def test_lookup_command(tmp_path, capsys):
    from jinn_slope.cli import main

    folder = write_synthetic(tmp_path / "tables")
    common = ["--vsb", "0", "--finger-w", "5", "--vgs", "0.5"]
    assert main(["lookup", "--tables", str(folder), "nmos", "tt", "27", "2", "0.8", *common]) == 0
    assert "gm_gds" in capsys.readouterr().out
    assert main(["lookup", "--tables", str(folder), "nmos", "nokit", "27", "2", "0.8", *common]) == 2
    assert "corner 'nokit'" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        main(["lookup", "--tables", str(folder), "nmos", "tt", "27", "2", "0.8", "--vgs", "0.5"])
    assert "--vsb" in capsys.readouterr().err


def test_tables_command_without_the_kit(tmp_path, capsys):
    from jinn_slope.cli import main

    assert main(["tables", "--out", str(tmp_path / "tables"), "--pdk-root", str(tmp_path / "nokit")]) == 2
    assert "spiceinit" in capsys.readouterr().err
    assert not (tmp_path / "tables" / "manifest.json").exists()


def test_charts_refuse_a_missing_table(tmp_path):
    from jinn_slope.charts import main

    folder = write_synthetic(tmp_path / "tables")
    assert main(["--tables", str(tmp_path / "none"), "--out", str(tmp_path / "figures")]) == 2
    assert main(["--tables", str(folder), "--out", str(tmp_path / "figures")]) == 2
    assert not (tmp_path / "figures").exists()


def test_tables_command_needs_a_worker(tmp_path, capsys):
    from jinn_slope.cli import main

    assert main(["tables", "--out", str(tmp_path / "tables"), "--jobs", "0", "--pdk-root", str(PDK_ROOT)]) == 2
    assert "--jobs" in capsys.readouterr().err


# body chart: the gate voltage rises along the body axis, and more for the PMOS
def test_body_chart_curves():
    from jinn_slope import charts

    found = charts.body_curves(built())
    for (device, length), values in found.items():
        print(device, length, [round(value, 3) for value in values])
        assert all(later > earlier for earlier, later in zip(values, values[1:]))
    shift = {device: found[device, 1.0][-1] - found[device, 1.0][0] for device in ("nmos", "pmos")}
    assert 0.5 < shift["nmos"] < shift["pmos"] < 1.2
