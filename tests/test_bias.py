# Bias loop
import dataclasses
import json
import math
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from jinn_slope import bias, comparator, generate, report, solver
from jinn_slope.comparator import ModelError
from jinn_slope.cli import main
from jinn_slope.lookup import Tables
from jinn_slope.netlist import flat_devices, length_um
from jinn_slope.tables import TableError
from jinn_slope.target import read_target

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
FIT = TABLES / "pelgrom.json"
SIZING = ROOT / "build" / "sizing" / "softstart_ramp.json"
TARGET = ROOT / "targets" / "softstart_ramp.yaml"
LIMITS = ROOT / "signoff" / "softstart_ramp.limits.toml"
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SHORTEST_L_UM = {"sg13_hv_pmos": 0.5, "sg13_hv_nmos": 0.6}
BUILT = ["--tables", str(TABLES), "--fit", str(FIT), "--limits", str(LIMITS)]


def built():
    if not (TABLES / "manifest.json").is_file() or not SIZING.is_file():
        pytest.fail("run 'make tables pelgrom sizing' first")
    return Tables(TABLES), comparator.read_fit(FIT), json.loads(SIZING.read_text())


# The clamp depends on its tables, corner and supply alone, and takes most of a sizing's time, so
# every run of the module reuses what it found.
@pytest.fixture(scope="module", autouse=True)
def kept_clamps():
    found, clamp = {}, bias.clamp

    def kept(tables, corner, vdd):
        key = (tables.folder, corner, vdd)
        if key not in found:
            found[key] = clamp(tables, corner, vdd)
        return found[key]

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bias, "clamp", kept)
        yield


@pytest.fixture(scope="module")
def loop():
    tables, fit, sizing = built()
    ohm = solver.Reference.of(sizing).ohm_at
    corners, target = report.corners(LIMITS), read_target(TARGET)
    run = lambda corners=corners, target=target: bias.size(sizing, tables, fit, corners, target, ohm)
    return SimpleNamespace(tables=tables, fit=fit, sizing=sizing, corners=corners, target=target, ohm=ohm, run=run,
                           found=run())


def test_locked_sizing_meets_its_targets(loop):
    sizing, locked = loop.sizing, loop.sizing["bias"]
    print(f"pair of {locked['pair']['ng']} fingers, {locked['pair']['sigma_mv']:.3f} mV sigma")
    assert loop.found == locked
    assert bias.predict_sigma(sizing)["tt"]["top_sigma_mv"] <= bias.OFFSET_SHARE_OF_VREF * loop.target.vref_v * 1e3 / 3
    margins = bias.predict_ac(sizing, loop.tables, loop.corners, loop.ohm)
    assert min(figures["pm_deg"] for figures in margins.values()) >= bias.PHASE_MARGIN_DEG
    assert min(locked["compensation"]["pm_deg"].values()) >= bias.PHASE_MARGIN_DEG
    assert max(locked["supply_ua"].values()) <= bias.LOOP_SHARE_OF_BUDGET * loop.target.budget.current_ua

    # check VCAS at every corner
    low, high = locked["vcas_window_v"]
    for name, figures in bias.predict(sizing, loop.tables, loop.corners, loop.ohm).items():
        print(f"{name}: VCAS {figures['vcas_v']:.3f} V, {figures['idd_on_ua']:.3f} uA")
        assert low < figures["vcas_v"] < high
        assert figures["idd_on_ua"] == pytest.approx(locked["supply_ua"][name], rel=1e-9)
    assert all(low < value < high for levels in locked["vcas_v"].values() for value in levels.values())


# The loop's share of the current budget, just past and just inside. The budget also sets C2, so
# the edit is made to the bias loop's step alone, on the locked sizing.
@pytest.mark.parametrize("scale, passes", [(0.999, False), (1.001, True)])
def test_budget_just_past_the_loop(loop, scale, passes):
    needed = max(loop.sizing["bias"]["supply_ua"].values()) / bias.LOOP_SHARE_OF_BUDGET
    target = dataclasses.replace(loop.target, budget=dataclasses.replace(loop.target.budget,
                                                                         current_ua=needed * scale))
    print(f"budget {needed * scale:.4f} uA against {needed:.4f} uA")
    if passes:
        assert loop.run(target=target) == loop.found
        return
    with pytest.raises(bias.BiasError, match=f"{loop.target.path}: budget.current_ua"):
        loop.run(target=target)


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_vref_just_past_the_largest_pair(loop, scale):
    # find the lowest VREF of the largest pair
    typical = bias.Loop(loop.tables, loop.sizing, loop.sizing["bias"], comparator.TYPICAL,
                        loop.ohm(comparator.TYPICAL))
    fingers = bias.PAIR_FINGERS[-1]
    largest = (bias.PAIR_FINGER_UM * fingers, bias.PAIR_L_UM, fingers)
    sigma = bias.offset_sigma_mv(loop.tables, loop.fit, typical, largest)
    vref = sigma * 3 / (bias.OFFSET_MODEL_MARGIN * bias.OFFSET_SHARE_OF_VREF * 1e3) * scale
    print(f"VREF {vref:.4f} V, largest pair {sigma:.4f} mV")
    # the largest pair is over the loop's share of the area, so the area budget is opened up
    budget = dataclasses.replace(loop.target.budget, area_mm2=1.0)
    target = dataclasses.replace(loop.target, vref_v=vref, budget=budget)
    if scale < 1:
        with pytest.raises(bias.BiasError, match=f"softstart_ramp.yaml: vref_v: no pair of at most {fingers}"):
            loop.run(target=target)
    else:
        assert loop.run(target=target)["pair"]["ng"] == fingers


def test_vref_above_the_pair_input_range(loop):
    corners = [dataclasses.replace(corner, vref=2.0) for corner in loop.corners]
    with pytest.raises(bias.BiasError, match="softstart_ramp.yaml: vref_v: A1's pair puts its source") as refused:
        loop.run(corners=corners)
    print(refused.value)


@pytest.mark.parametrize("edge, step, passes", [(1, 0.001, True), (1, -0.001, False), (0, -0.001, True),
                                                (0, 0.001, False)])
def test_vcas_window_just_past(loop, monkeypatch, edge, step, passes):
    values = [value for levels in loop.sizing["bias"]["vcas_v"].values() for value in levels.values()]
    tolerance = bias.FIGURES["vcas_v"][1]
    window = list(bias.VCAS_WINDOW_V)
    window[edge] = max(values) + tolerance + step if edge else min(values) - tolerance + step
    print(f"window {window}")
    monkeypatch.setattr(bias, "VCAS_WINDOW_V", tuple(window))
    if passes:
        assert loop.run()["vcas_window_v"] == window
    else:
        with pytest.raises(bias.BiasError, match="softstart_ramp.yaml: supply_v: the VCAS clamp"):
            loop.run()


def test_corner_order_leaves_the_sizing(loop):
    again = loop.run(corners=loop.corners[::-1])
    for name in ("compensation", "pair", "supply_ua", "vcas_v"):
        assert again[name] == loop.found[name]
        print(f"{name}: the same in both orders")
    margins, supplies = loop.found["compensation"]["pm_deg"], loop.found["supply_ua"]
    least, most = min(margins, key=margins.get), max(supplies, key=supplies.get)
    assert margins[least] < sorted(margins.values())[1] and supplies[most] > sorted(supplies.values())[-2]

    # name the same worst corner
    short = dataclasses.replace(loop.target, budget=dataclasses.replace(loop.target.budget, current_ua=1.0))
    for corners in (loop.corners, loop.corners[::-1]):
        with pytest.raises(bias.BiasError, match=f"draws {supplies[most]:.3f} uA at {most},"):
            loop.run(corners=corners, target=short)


def least_margin(loop, sizing):
    return min(bias.Loop(loop.tables, loop.sizing, sizing, corner, loop.ohm(corner)).small_signal()["pm_deg"]
               for corner in loop.corners)


def nmos_fingers(count):
    return bias.device((bias.COMPENSATION_FINGER_UM, bias.COMPENSATION_L_UM, count), count)


def opened(loop):
    """The locked target with room for a loop that a moved limit makes larger than its area share."""
    return dataclasses.replace(loop.target, budget=dataclasses.replace(loop.target.budget, area_mm2=1.0))


# The locked sizing takes the largest plate and NMOS fingers beside it. One finger fewer misses, and
# a target a hair past the reached margin takes one finger more.
@pytest.mark.parametrize("step, more", [(-0.01, 0), (0.01, 1)])
def test_fewest_compensation_fingers(loop, monkeypatch, step, more):
    chosen = loop.found["compensation"]
    reached = min(chosen["pm_deg"].values())
    assert loop.found["mim"]["w_um"] == bias.mim_sides()[-1] and chosen["ng"] > 0

    # check one finger fewer misses
    below = least_margin(loop, {**loop.found, "compensation": nmos_fingers(chosen["ng"] - 1)})
    print(f"{chosen['ng']} fingers reach {reached:.2f} degrees, one fewer {below:.2f}")
    assert below < bias.PHASE_MARGIN_DEG

    monkeypatch.setattr(bias, "PHASE_MARGIN_DEG", reached + step)
    assert loop.run(target=opened(loop))["compensation"]["ng"] == chosen["ng"] + more


# A target that the plate alone meets: the smallest plate that keeps it, one step smaller just misses,
# and no NMOS fingers are drawn.
def test_smallest_mim_plate(loop, monkeypatch):
    sides = bias.mim_sides()
    empty = {**nmos_fingers(1), "w_um": 0.0, "ng": 0}
    target = least_margin(loop, {**loop.found, "compensation": empty, "mim": bias.mim(sides[len(sides) // 2])})
    monkeypatch.setattr(bias, "PHASE_MARGIN_DEG", target - 0.001)
    found = loop.run()
    side = found["mim"]["w_um"]
    smaller = least_margin(loop, {**found, "mim": bias.mim(round(side - bias.MIM_STEP_UM, 6))})
    print(f"target {target - 0.001:.3f} degrees: plate {side:g} um, one step smaller {smaller:.3f} degrees")
    assert found["compensation"]["ng"] == 0 and side == sides[len(sides) // 2]
    assert smaller < target - 0.001 <= min(found["compensation"]["pm_deg"].values())
    assert "XCX" not in generate.render({**loop.sizing, "bias": found}, "test", "test")["ss_bias"]


# The MIM share just past and just inside the smallest plate's footprint
@pytest.mark.parametrize("step, passes", [(-0.01, False), (0.01, True)])
def test_mim_share_just_past_the_smallest_plate(loop, monkeypatch, step, passes):
    footprint = bias.mim(bias.MIM_SMALLEST_UM)["footprint_um2"]
    monkeypatch.setattr(bias, "MIM_SHARE_UM2", footprint + step)
    print(f"share {footprint + step:.2f} um2 against {footprint:.2f} um2")
    if passes:
        assert bias.mim_sides() == [bias.MIM_SMALLEST_UM]
        return
    assert bias.mim_sides() == []
    with pytest.raises(bias.BiasError, match="softstart_ramp.yaml: budget.area_mm2: no MIM plate"):
        loop.run()


def test_largest_mim_plate_fits_the_share():
    side = bias.mim_sides()[-1]
    assert bias.mim(side)["footprint_um2"] <= bias.MIM_SHARE_UM2
    assert bias.mim(side + bias.MIM_STEP_UM)["footprint_um2"] > bias.MIM_SHARE_UM2
    print(f"largest plate {side:g} um, {bias.mim(side)['footprint_um2']:.1f} um2 with its spacing")


# Nothing meets the margin: the refusal names the same worst corner in both orders.
def test_compensation_refused_in_both_corner_orders(loop, monkeypatch):
    monkeypatch.setattr(bias, "COMPENSATION_FINGERS", range(0, 2))
    monkeypatch.setattr(bias, "PHASE_MARGIN_DEG", 80.0)
    found = set()
    for corners in (loop.corners, loop.corners[::-1]):
        with pytest.raises(bias.BiasError, match="with the largest compensation, less than 80") as refused:
            loop.run(corners=corners)
        found.add(str(refused.value).split(" at ")[1].split()[0])
    worst = min(loop.found["compensation"]["pm_deg"], key=loop.found["compensation"]["pm_deg"].get)
    print(f"refused at {found}")
    assert found == {worst}


# The gate area the solver states is the netlist's, each stacked and repeated device counted, and it is
# refused a hair past the share that budget.area_mm2 gives the loop.
@pytest.mark.parametrize("scale, passes", [(0.999, False), (1.001, True)])
def test_gate_area_just_past_its_share(loop, scale, passes):
    gate = loop.found["gate_um2"]
    cells = [ROOT / "cells" / f"{cell}.spice" for cell in ("ss_bias", "ss_string", "ss_feed")]
    drawn = sum(item["w"] * item["l"] for item in flat_devices(cells, "ss_bias_core") if "." not in item["name"])
    assert gate == pytest.approx(drawn, abs=1e-6)
    area = gate / bias.GATE_SHARE_OF_AREA * 1e-6 * scale
    target = dataclasses.replace(loop.target, budget=dataclasses.replace(loop.target.budget, area_mm2=area))
    print(f"{gate:.1f} um2 of gate, share {gate * scale:.1f} um2")
    if passes:
        assert loop.run(target=target)["gate_um2"] == gate
        return
    with pytest.raises(bias.BiasError, match=f"{loop.target.path}: budget.area_mm2: the bias loop's MOS devices"):
        loop.run(target=target)


@pytest.mark.parametrize("option", ["--tables", "--fit"])
def test_size_command_refuses_missing_or_garbled_inputs(tmp_path, capsys, option):
    arguments = dict(zip(BUILT[::2], BUILT[1::2]))
    (tmp_path / "empty").mkdir()
    arguments[option] = str(tmp_path / "empty") if option == "--tables" else str(CASES / "garbled_pelgrom.json")
    named = tmp_path / "empty" / "manifest.json" if option == "--tables" else CASES / "garbled_pelgrom.json"
    flat = [word for pair in arguments.items() for word in pair]
    assert main(["size", str(TARGET), "--out", str(tmp_path / "out" / "sizing.json"), *flat]) != 0
    message = capsys.readouterr().err
    print(message)
    assert str(named) in message
    assert not (tmp_path / "out").exists() and list((tmp_path / "empty").iterdir()) == []


# hand figure: rppd of the drawn unit, 260 Ohm/sq and 35 Ohm um at each contact end
def test_reference_current_against_the_hand_figure():
    _, _, sizing = built()
    string = sizing["string"]
    unit_ohm = 260 * string["l_um"] / string["w_um"] + 2 * 35 / string["w_um"]
    hand = read_target(TARGET).vref_v / (string["units"] * unit_ohm)
    print(f"I_REF {sizing['currents']['reference_a'] * 1e6:.4f} uA, hand {hand * 1e6:.4f} uA")
    assert sizing["currents"]["reference_a"] == pytest.approx(hand, rel=0.02)


def test_bias_netlist():
    _, _, sizing = built()
    command = "jinn-slope netlist build/sizing/softstart_ramp.json --out build/netlist"
    text = generate.render(sizing, "build/sizing/softstart_ramp.json", command)["ss_bias"]
    assert (ROOT / "cells" / "ss_bias.spice").read_text() == text
    lines = text.splitlines()
    assert "Generated by" in lines[1] and command in lines[1]
    assert not [line for line in lines if " m=" in line]

    # check finger widths and lengths
    rows = [line.split() for line in lines if any(model in line.split() for model in SHORTEST_L_UM)]
    for words in rows:
        model = next(word for word in words if word in SHORTEST_L_UM)
        values = dict(word.split("=", 1) for word in words if "=" in word)
        finger = length_um(values["w"], words[0]) / int(values["ng"])
        assert 0.3 <= finger <= 10.0 and length_um(values["l"], words[0]) >= SHORTEST_L_UM[model], words
    assert rows
    print(f"{len(rows)} devices within the rated sizes")


def test_clamp_rises_with_the_supply():
    tables, _, _ = built()
    low, high = bias.clamp(tables, comparator.TYPICAL, 3.0), bias.clamp(tables, comparator.TYPICAL, 3.6)
    print(f"VCAS {low[0]:.3f} V at 3.0 V, {high[0]:.3f} V at 3.6 V; {low[1] * 1e9:.2f} nA, {high[1] * 1e9:.2f} nA")
    assert low[0] < high[0] and low[1] < high[1]


def test_clamp_refuses_a_process_the_tables_lack():
    tables, _, _ = built()
    with pytest.raises(TableError, match="no table for corner 'xx'") as refused:
        bias.clamp(tables, dataclasses.replace(comparator.TYPICAL, process="xx"), 3.3)
    print(refused.value)


# Under about 1.5 V at tt the stack carries less than the tables' floor current, so the clamp must
# refuse rather than return the floor's VCAS.
def test_clamp_refuses_a_supply_below_its_floor():
    tables, _, _ = built()
    with pytest.raises(ModelError, match="no point in the tables at a supply of 0.5 V") as refused:
        bias.clamp(tables, comparator.TYPICAL, 0.5)
    print(refused.value)


# The start-up cap just past and just inside its limit: the solver takes the strongest reference and
# mirror under START_LEVEL, so a limit a hair below the chosen cap must move to a weaker one.
@pytest.mark.parametrize("step, same", [(-0.001, False), (0.001, True)])
def test_start_level_just_past(loop, monkeypatch, step, same):
    highest = max(loop.found["start_level_pct"].values()) / 100
    monkeypatch.setattr(bias, "START_LEVEL", highest + step)
    found = loop.run(target=opened(loop))
    print(f"limit {highest + step:.4f}: cap {max(found['start_level_pct'].values()):.2f} %")
    chosen = (found["start_reference"]["l_um"], found["start_mirror"]["copies"])
    assert (chosen == (loop.found["start_reference"]["l_um"], loop.found["start_mirror"]["copies"])) == same
    assert max(found["start_level_pct"].values()) <= (highest + step) * 100


def test_start_level_refused_with_its_key(loop, monkeypatch):
    monkeypatch.setattr(bias, "START_LEVEL", 0.01)
    with pytest.raises(bias.BiasError, match="softstart_ramp.yaml: vref_v: the start-up caps the string current") as refused:
        loop.run()
    print(refused.value)


# A start-up that caps the current below its own release threshold would never let go.
def test_start_cap_below_its_release_is_refused(loop, monkeypatch):
    monkeypatch.setattr(bias, "START_RELEASE", 0.95)
    with pytest.raises(bias.BiasError, match="below its own release threshold") as refused:
        loop.run()
    print(refused.value)


def test_start_and_ready_in_both_corner_orders(loop):
    again = loop.run(corners=loop.corners[::-1])
    for name in ("start_reference", "start_mirror", "start_level_pct", "delay", "settling_us"):
        assert again[name] == loop.found[name]
    levels, settling = loop.found["start_level_pct"], loop.found["settling_us"]
    highest, slowest = max(levels, key=levels.get), max(settling, key=settling.get)
    print(f"highest cap {levels[highest]:.1f} % at {highest}, slowest settling {settling[slowest]:.2f} us at {slowest}")
    assert sorted(levels.values())[-1] > sorted(levels.values())[-2]

    # name the same corner in both orders when nothing fits
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bias, "DELAY_FINGERS", range(1, 2))
        for corners in (loop.corners, loop.corners[::-1]):
            with pytest.raises(bias.BiasError, match="no READY capacitor of at most 1 fingers covers"):
                loop.run(corners=corners)


# The fewest capacitor fingers: one fewer leaves some corner's run-down short of the settling.
def test_fewest_delay_fingers(loop):
    count = loop.found["delay"]["ng"]
    loops = [bias.Loop(loop.tables, loop.sizing, loop.found, corner, loop.ohm(corner)) for corner in loop.corners]
    need = {item.corner.name: loop.found["settling_us"][item.corner.name] - bias.RELEASE_US for item in loops}
    short = [item.corner.name for item in loops if item.delay_s(count - 1) * 1e6 < need[item.corner.name]]
    print(f"{count} fingers; one fewer is short at {short}")
    assert short
    assert all(item.delay_s(count) * 1e6 >= need[item.corner.name] for item in loops)


# Hand calculation at tt: the run-down is C V / I with the capacitor's Cgg from the tables, and the
# settling is ln(VREF / 1 mV) time constants of the crossover.
def test_ready_timing_against_the_hand_figure(loop):
    typical = bias.Loop(loop.tables, loop.sizing, loop.found, comparator.TYPICAL, loop.ohm(comparator.TYPICAL))
    small = typical.small_signal()
    settling = math.log(loop.target.vref_v / (bias.READY_SETTLE_MV * 1e-3)) / (2 * math.pi * small["unity_hz"])
    assert loop.found["settling_us"]["tt"] == pytest.approx(settling * 1e6, rel=1e-6)
    fingers = loop.found["delay"]["ng"]
    farads = 4.0e-15 * bias.DELAY_FINGER_UM * bias.DELAY_L_UM * fingers

    # the sink's current in strong inversion, W / L against NB's diode
    ratio = (bias.DELAY_SINK[0] / bias.DELAY_SINK[1]) / (bias.SENSE_DIODE[0] / bias.SENSE_DIODE[1])
    assert typical.delay_sink_a() == pytest.approx(typical.nb_a * ratio, rel=0.5)
    hand = farads * comparator.TYPICAL.vddl / 2 / typical.delay_sink_a()
    delay = typical.delay_s(fingers)
    print(f"run-down {delay * 1e6:.2f} us, hand {hand * 1e6:.2f} us at 4 fF/um2; settling {settling * 1e6:.2f} us")
    assert delay == pytest.approx(hand, rel=0.5)
    timing = bias.ready_timing(typical, loop.found, small)
    assert timing["ready_us"] > delay * 1e6 and timing["settle_mv"] < bias.SETTLE_MV


def test_netlist_refuses_a_sizing_without_its_start_up(loop):
    sizing = {**loop.sizing, "bias": {key: value for key, value in loop.sizing["bias"].items()
                                      if key != "start_reference"}}
    with pytest.raises(generate.GenerateError, match="start_reference"):
        generate.render(sizing, "garbled.json", "test")


# The 1 TOhm shunt of the start-up bench stays, because without any shunt ngspice finds no starting
# state at tt (gmin and source stepping and the transient fallback all fail). The comparison is made with
# a shunt 1000 times weaker, which draws under 4 fA a node, less than the devices' own junctions leak.
def test_start_up_with_a_weaker_shunt(tmp_path):
    cells = [ROOT / "cells" / f"{cell}.spice" for cell in ("ss_string", "ss_feed", "ss_bias")]
    text = report.deck(ROOT / "benches" / "bias.sp", cells, comparator.TYPICAL)
    assert " rshunt=1e12" in text
    found = {}
    for name, deck in (("shunt", text), ("weaker", text.replace(" rshunt=1e12", " rshunt=1e15"))):
        found[name] = report.simulate(tmp_path / name, deck, ["ready_us", "settle_mv", "top_err_mv"], PDK_ROOT)
        print(name, {key: f"{value:.4g}" for key, value in found[name].items()})
    tolerance = bias.FIGURES["ready_us"][1]
    assert found["weaker"]["ready_us"] == pytest.approx(found["shunt"]["ready_us"], rel=tolerance / 100)
    assert abs(found["weaker"]["settle_mv"] - found["shunt"]["settle_mv"]) <= bias.FIGURES["settle_mv"][1]
    assert abs(found["weaker"]["top_err_mv"] - found["shunt"]["top_err_mv"]) <= bias.FIGURES["top_err_mv"][1]


# The output device's drain is VCAS less the cascode's VGS at the output current, and the device sits
# above 0.1 V there at every corner.
def test_output_drain_under_its_cascode(loop):
    for corner in loop.corners:
        item = bias.Loop(loop.tables, loop.sizing, loop.found, corner, loop.ohm(corner))
        drain = item.output_drain()
        found = bias.point(loop.tables, corner, "nmos", bias.CASCODE_N, corner.vdd - item.vsg - drain, drain,
                           id_w=item.output_a / bias.CASCODE_N[0])
        print(f"{corner.name}: drain {drain:.3f} V, VCAS {item.vcas:.3f} V")
        assert drain + found["vgs"] == pytest.approx(item.vcas, abs=1e-5)
        assert 0.1 < drain < item.vcas
