# jinn-slope command
import argparse
import os
import sys
from pathlib import Path

from jinn_slope.netlist import NetlistError, flat_devices, rating_faults
from jinn_slope.tables import TableError
from jinn_slope.target import TargetError, implied_timing, read_target, timing_table


def check_sizes(arguments):
    try:
        items = flat_devices([arguments.netlist, *arguments.include], arguments.cell)
    except NetlistError as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    faults = rating_faults(items)
    for fault in faults:
        print(f"{arguments.netlist}: {arguments.cell}: {fault}")
    print(f"{arguments.cell}: {len(items)} devices, {len(faults)} outside the rated sizes")
    return 1 if faults else 0


def timing(arguments):
    try:
        table = timing_table(implied_timing(read_target(arguments.target)))
    except TargetError as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    print(table)
    return 0


def simulate(arguments):
    """Run one of the kit builds (tables or pelgrom) from the command line."""
    from jinn_slope import pelgrom, tables

    pdk_root = kit_root(arguments)
    if not pdk_root:
        return 2
    name = arguments.build
    build = {"tables": tables.build, "pelgrom": pelgrom.build}[name]
    try:
        build(arguments.out, arguments.jobs, pdk_root,
              f"jinn-slope {name} --out {arguments.out} --jobs {arguments.jobs} --pdk-root {pdk_root}")
    except (tables.TableError, pelgrom.PelgromError) as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    return 0


def lookup(arguments):
    from jinn_slope.lookup import Tables

    given = {"gm_id": arguments.gm_id, "id_w": arguments.id_w, "vgs": arguments.vgs}
    try:
        point = Tables(arguments.tables).point(arguments.device, arguments.corner, arguments.temperature,
                                               arguments.length, arguments.vds, vsb_v=arguments.vsb,
                                               w_um=arguments.finger_w, **given)
    except TableError as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    for name, value in point.items():
        print(f"{name:8} {value:.6g}")
    return 0


def kit_root(arguments):
    """The kit root of a command that runs ngspice, or None once the reason is printed."""
    pdk_root = arguments.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("jinn-slope: PDK_ROOT is not set and --pdk-root is not given", file=sys.stderr)
        return None
    if arguments.jobs < 1:
        print(f"jinn-slope: --jobs must be at least 1, not {arguments.jobs}", file=sys.stderr)
        return None
    return pdk_root


def predict(arguments):
    from jinn_slope import comparator, report
    from jinn_slope.lookup import Tables

    try:
        predicted = comparator.predict(Tables(arguments.tables), arguments.schematic,
                                       report.corners(arguments.limits))
    except (TableError, comparator.ModelError, report.ReportError) as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    print("| Corner | Figure | Predicted | Tolerance |")
    print("|---|---|---|---|")
    refused = 0
    for corner, figures in predicted.items():
        for name, (unit, tolerance, kind) in comparator.FIGURES.items():
            value = figures[name]
            if isinstance(value, Exception):
                refused += 1
                print(f"| {corner} | {name} | not predicted: {value} | |")
                continue
            print(f"| {corner} | {name} | {value:.4g} {unit} | {tolerance:g} {'%' if kind == 'pct' else unit} |")
    if refused:
        print(f"jinn-slope: {refused} figures not predicted", file=sys.stderr)
        return 1
    return 0


def check_predictions(arguments):
    from jinn_slope import report
    from jinn_slope.lookup import Tables

    pdk_root = kit_root(arguments)
    if not pdk_root:
        return 2
    command = (f"jinn-slope check-predictions --tables {arguments.tables} --sizing {arguments.sizing} "
               f"--fit {arguments.fit} --limits {arguments.limits} --out {arguments.out}"
               + "".join(f" --part {cell}" for cell in arguments.part)
               + "".join(f" --corner {name}" for name in arguments.corner))
    try:
        rows = report.check(Tables(arguments.tables), arguments.sizing, arguments.limits, arguments.fit,
                            arguments.out, arguments.jobs, pdk_root, command, arguments.part, arguments.corner)
    except (TableError, report.ReportError) as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    for row in rows:
        if row["refused"]:
            print(f"{row['cell']:12} {row['corner']:14} {row['figure']:18} not predicted: {row['refused']}")
            continue
        status = "within" if row["met"] else "OUTSIDE"
        print(f"{row['cell']:12} {row['corner']:14} {row['figure']:18} predicted {row['predicted']:10.4g} "
              f"ngspice {row['simulated']:10.4g} {row['difference']:>11} {status}")
    refused = [row for row in rows if row["refused"]]
    outside = [row for row in rows if not row["met"] and not row["refused"]]
    if refused:
        print(f"check-predictions: {len(refused)} of {len(rows)} figures not predicted")
    if outside:
        print(f"check-predictions: {len(outside)} of {len(rows)} figures outside tolerance")
    if refused or outside:
        return 1
    print(f"check-predictions: all {len(rows)} figures within tolerance")
    return 0


def size_block(target, tables, fit, corners):
    """Every sized part of the block, each step on the parts before it."""
    from jinn_slope import array, bias, charge, comparator, feed, hold, solver

    # the comparator first, because its input pair loads the ramp, with A1's offset at its allowance
    allowance = bias.OFFSET_SHARE_OF_VREF * target.vref_v * 1e3 / comparator.SIGMA_COUNT
    try:
        chosen = comparator.size(tables, fit, corners, target, allowance)
    except comparator.SizeError as error:
        raise solver.SolverError(str(error)) from None
    load = comparator.ramp_load_farad(tables, comparator.model_sizes(chosen["cell"]), comparator.TYPICAL)
    sizing = solver.solve(target, load)
    sizing["comparator"] = comparator.entry(chosen, allowance)
    try:
        try:
            sizing["array"], sizing["feed"] = feed.split(sizing, tables, fit, corners)
        except array.ArrayError as error:
            raise array.ArrayError(f"{target.path}: slopes_mv_per_us[0]: the unit current of the array: {error}") from None
        sizing["hold"] = hold.size(sizing, tables, corners, target.vref_v)
        ohm = solver.Reference.of(sizing).ohm_at
        sizing["bias"] = bias.size(sizing, tables, fit, corners, target, ohm)
        comparator.hold_trip(sizing["comparator"], sizing["bias"]["pair"]["sigma_mv"], target)
        sizing["slope"] = solver.slope_extremes(sizing, target)
        sizing["charge"] = charge.size(sizing, tables, corners, target, ohm)
    except (array.ArrayError, feed.FeedError, hold.HoldError, bias.BiasError, charge.ChargeError,
            solver.SolverError, comparator.SizeError) as error:
        # C2 sets the unit current that every later step sizes for, so an area budget that bounds C2 binds
        if sizing["c2"]["bound_by"] != "budget.area_mm2":
            raise
        raise solver.SolverError(f"{target.path}: budget.area_mm2: C2 of {sizing['c2']['farad'] * 1e12:.3g} pF, which "
                                 f"the area budget bounds, leaves no sizing ({error})") from None
    return sizing


def size(arguments):
    from jinn_slope import area, array, bias, charge, comparator, feed, generate, hold, report, solver
    from jinn_slope.lookup import Tables

    command = (f"jinn-slope size {arguments.target} --tables {arguments.tables} --fit {arguments.fit} "
               f"--limits {arguments.limits} --out {arguments.out}")
    try:
        target = read_target(arguments.target)
        tables, corners = Tables(arguments.tables), report.corners(arguments.limits)
        sizing = size_block(target, tables, comparator.read_fit(arguments.fit), corners)
    except (bias.BiasError, charge.ChargeError) as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    except array.ArrayError as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    except feed.FeedError as error:
        print(f"jinn-slope: {arguments.target}: vref_v: the first mirror stage: {error}", file=sys.stderr)
        return 2
    except hold.HoldError as error:
        print(f"jinn-slope: {arguments.target}: vref_v: the reset switch and clamp of C2: {error}", file=sys.stderr)
        return 2
    except (TargetError, solver.SolverError, TableError, comparator.ModelError, report.ReportError) as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    try:
        texts = generate.render(sizing, arguments.out, "jinn-slope size")
        sizing["area_um2"] = area.predict(sizing, texts, target)
    except (generate.GenerateError, area.AreaError) as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    solver.write(sizing, arguments.out, command)
    string, c2, mirror = sizing["string"], sizing["c2"], sizing["mirror"]
    print(f"string: {string['units']} units of {string['w_um']:g} by {string['l_um']:g} um, "
          f"{string['total_ohm'] / 1e3:.2f} kOhm, taps at {', '.join(str(tap) for tap in string['taps'])} units")
    print(f"C2: {c2['tiles']} tiles of {c2['w_um']:g} by {c2['l_um']:g} um, {c2['farad'] * 1e12:.3f} pF")
    print(f"mirror: {mirror['ratio']} = {mirror['first']} x {mirror['second']}, "
          f"I_REF {sizing['currents']['reference_a'] * 1e6:.4f} uA, I_U {sizing['currents']['unit_a'] * 1e9:.3f} nA")
    slope = sizing["slope"]
    print(f"slope: centred at {slope['centring']:.4f} of the target, passives spread it by "
          f"{slope['spread_pct']:.2f} %, typical {', '.join(f'{value:.3f}' for value in slope['typical_mv_per_us'])} mV/us")
    cells = sizing["array"]
    worst = min(cells["compliance_mv"], key=cells["compliance_mv"].get)
    print(f"array: {cells['reference_units']} reference units and {cells['sources']} sources, mirror devices "
          f"{cells['mirror']['w_um']:g} by {cells['mirror']['l_um']:g} um ({cells['mirror']['sigma_pct']:.2f} % a unit), "
          f"cascode compliance {cells['compliance_mv'][worst]:.0f} mV over 4 UT at {worst}")
    switches = sizing["hold"]
    print(f"hold: reset switch {switches['reset']['w_um']:g} by {switches['reset']['l_um']:g} um "
          f"({max(switches['reset']['us'].values()):.2f} us at most), clamp {switches['clamp']['w_um']:g} by "
          f"{switches['clamp']['l_um']:g} um ({max(switches['clamp']['us'].values()):.2f} us at most)")
    stage = sizing["feed"]
    print(f"feed: {stage['pass_units']} pass units and a copy of {stage['pmos']['w_um']:g} by {stage['pmos']['l_um']:g} um, "
          f"sink {stage['nmos']['w_um']:g} by {stage['nmos']['l_um']:g} um, cascodes on VCAS")
    loop = sizing["bias"]
    worst = min(loop["compensation"]["pm_deg"], key=loop["compensation"]["pm_deg"].get)
    print(f"bias: pair {loop['pair']['w_um']:g} by {loop['pair']['l_um']:g} um ({loop['pair']['sigma_mv']:.3f} mV "
          f"offset sigma), MIM {loop['mim']['w_um']:g} by {loop['mim']['l_um']:g} um and NMOS "
          f"{loop['compensation']['w_um']:g} by {loop['compensation']['l_um']:g} um at X1 "
          f"({loop['compensation']['pm_deg'][worst]:.1f} degrees at {worst}), at most "
          f"{max(loop['supply_ua'].values()):.3f} uA, {loop['gate_um2']:.0f} um2 of gate and "
          f"{loop['mim_um2']:.0f} um2 of MIM")
    path = sizing["charge"]["predicted"]
    print(f"charge: slopes {', '.join(f'{value:.3f}' for value in path['slopes_mv_per_us']['typical'])} mV/us at tt, "
          f"ratio error {max(path['ratio_3sigma_pct']):.2f} % at 3 sigma, steering step "
          f"{max(abs(value) for steps in path['step_mv'].values() for value in steps):.3f} mV at most, "
          f"{path['area_um2']['total']:.0f} um2 of devices")
    part = sizing["comparator"]
    devices = part["devices"]
    print(f"comparator: pair {devices['XM1']['w_um']:g} by {devices['XM1']['l_um']:g} um, loads {devices['XN1']['w_um']:g} "
          f"by {devices['XN1']['l_um']:g} um, tail of {part['tail_units']} units, trip {part['trip_3sigma_mv']:.2f} mV at "
          f"3 sigma with A1's offset, {part['gate_um2']:.0f} um2 of gate")
    slope = sizing["slope"]
    print(f"slope budget: slope 1 at {slope['fastest_3sigma_pct']:+.2f} and {slope['slowest_3sigma_pct']:+.2f} % at the "
          f"extremes with A1's offset, the first stage and an array unit at 3 sigma "
          f"({slope['sized_3sigma_pct']:.2f} %), {slope['margin_pct']:.2f} % left to the row")
    found = sizing["area_um2"]
    print(f"area: {', '.join(f'{name} {sum(value.values()):.0f}' for name, value in found['parts'].items())} um2 "
          f"with trunks, the block {found['total']:.0f} um2 against {target.budget.area_mm2 * 1e6:.0f} um2")
    print(f"size: wrote {arguments.out}")
    return 0


def netlist(arguments):
    from jinn_slope import generate

    command = f"jinn-slope netlist {arguments.sizing} --out {arguments.out}"
    try:
        texts = generate.render(generate.read_sizing(arguments.sizing), arguments.sizing, command)
    except generate.GenerateError as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    generate.write(texts, arguments.out)
    for cell in texts:
        print(f"netlist: wrote {Path(arguments.out) / f'{cell}.spice'}")
    return 0


def synth(arguments):
    from jinn_slope import synth as mapping

    pdk_root = arguments.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("jinn-slope: PDK_ROOT is not set and --pdk-root is not given", file=sys.stderr)
        return 2
    command = f"jinn-slope synth {arguments.rtl} --latch-map {arguments.latch_map} --out {arguments.out}"
    try:
        written = mapping.build(arguments.rtl, arguments.latch_map, pdk_root, arguments.work, arguments.out, command)
    except mapping.SynthError as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    print(f"synth: wrote {written} and {Path(arguments.work) / 'softstart_seq.v'}")
    return 0


def device_limits(arguments):
    from jinn_slope import device_limits as limits

    pdk_root = kit_root(arguments)
    if not pdk_root:
        return 2
    try:
        rows = limits.check(arguments.deck, arguments.schematic, arguments.cell, arguments.out, arguments.jobs,
                            pdk_root, arguments.include)
    except limits.LimitError as error:
        print(f"jinn-slope: {error}", file=sys.stderr)
        return 2
    header = (f"<!-- Generated by jinn-slope device-limits --deck {arguments.deck} --schematic {arguments.schematic} "
              f"--cell {arguments.cell}. Do not edit. -->\n\n"
              f"# {arguments.cell}: largest gate voltages at every process, -40 and 85 C")
    limits.write(rows, Path(arguments.out) / f"{arguments.cell}.md", header)
    over = [row for row in rows if not row["met"]]
    for row in rows[:5] + over[5:]:
        print(f"{row['device']:6} |{row['quantity'].upper()}| {row['value']:.3f} V in {row['instance']} at "
              f"{row['process']} {row['temperature']} C, {row['time_us']:.2f} us{'' if row['met'] else ', OVER 3.3 V'}")
    if over:
        print(f"device-limits: {len(over)} of {len(rows)} gate voltages over {limits.GATE_LIMIT_V:g} V")
        return 1
    print(f"device-limits: all {len(rows)} gate voltages of {arguments.cell} within {limits.GATE_LIMIT_V:g} V")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinn-slope")
    commands = parser.add_subparsers(dest="command", required=True)
    sizes = commands.add_parser("check-sizes", help="hold every device of a cell to the rated L and finger width")
    sizes.add_argument("netlist")
    sizes.add_argument("cell")
    sizes.add_argument("--include", action="append", default=[], help="another schematic that the cell instantiates")
    sizes.set_defaults(run=check_sizes)
    ramp = commands.add_parser("timing", help="segment times and charging units implied by a ramp target")
    ramp.add_argument("target")
    ramp.set_defaults(run=timing)
    sweep = commands.add_parser("tables", help="sweep the kit's HV devices into gm/ID tables")
    sweep.add_argument("--out", default="build/tables")
    sweep.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    sweep.add_argument("--pdk-root")
    sweep.set_defaults(run=simulate, build="tables")
    pairs = commands.add_parser("pelgrom", help="fit A_VT and A_beta to Monte Carlo runs on device pairs")
    pairs.add_argument("--out", default="build/tables")
    pairs.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    pairs.add_argument("--pdk-root")
    pairs.set_defaults(run=simulate, build="pelgrom")
    point = commands.add_parser("lookup", help="one bias point from the gm/ID tables")
    point.add_argument("--tables", default="build/tables")
    point.add_argument("device", choices=("nmos", "pmos"))
    point.add_argument("corner")
    point.add_argument("temperature", type=float, help="C")
    point.add_argument("length", type=float, help="L in um")
    point.add_argument("vds", type=float, help="|VDS| in V")
    point.add_argument("--vsb", type=float, required=True, help="|VSB| in V, the body's reverse bias")
    point.add_argument("--finger-w", type=float, required=True, help="width of one finger in um")
    key = point.add_mutually_exclusive_group(required=True)
    key.add_argument("--gm-id", type=float, help="1/V")
    key.add_argument("--id-w", type=float, help="A/um")
    key.add_argument("--vgs", type=float, help="|VGS| in V")
    point.set_defaults(run=lookup)
    sizer = commands.add_parser("size", help="size the comparator, the string, C2, the mirror stages, the current "
                                             "array, the switches on C2 and the bias loop from a target, with their "
                                             "predicted figures")
    sizer.add_argument("target")
    sizer.add_argument("--out", default="build/sizing/softstart_ramp.json")
    sizer.add_argument("--tables", default="build/tables")
    sizer.add_argument("--fit", default="build/tables/pelgrom.json")
    sizer.add_argument("--limits", default="signoff/softstart_ramp.limits.toml")
    sizer.set_defaults(run=size)
    writer = commands.add_parser("netlist", help="write the netlists of the sized cells")
    writer.add_argument("sizing")
    writer.add_argument("--out", default="build/netlist")
    writer.set_defaults(run=netlist)
    mapper = commands.add_parser("synth", help="map the sequencer to sg13g2_stdcell and write its subcircuit")
    mapper.add_argument("rtl")
    mapper.add_argument("--latch-map", default="rtl/seq_latch_map.v")
    mapper.add_argument("--out", default="build/netlist")
    mapper.add_argument("--work", default="build/synth")
    mapper.add_argument("--pdk-root")
    mapper.set_defaults(run=synth)
    rating = commands.add_parser("device-limits", help="hold every gate voltage of a cell to its rating in every state")
    rating.add_argument("--deck", required=True)
    rating.add_argument("--schematic", required=True)
    rating.add_argument("--cell", required=True)
    rating.add_argument("--include", action="append", default=[], help="another schematic that the deck uses")
    rating.add_argument("--out", default="build/limits")
    rating.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    rating.add_argument("--pdk-root")
    rating.set_defaults(run=device_limits)
    for name, run, text in (("predict", predict, "predicted comparator figures at every corner"),
                            ("check-predictions", check_predictions,
                             "hold every part's predicted figures to ngspice on the schematic at every corner, "
                             "and its mismatch spreads over 40 samples at tt")):
        step = commands.add_parser(name, help=text)
        step.add_argument("--tables", default="build/tables")
        step.add_argument("--limits", default="signoff/softstart_ramp.limits.toml")
        if name == "predict":
            step.add_argument("--schematic", default="cells/ss_cmp.spice")
        if name == "check-predictions":
            step.add_argument("--sizing", default="build/sizing/softstart_ramp.json")
            step.add_argument("--fit", default="build/tables/pelgrom.json")
            step.add_argument("--out", default="build/report")
            step.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
            step.add_argument("--pdk-root")
            step.add_argument("--part", action="append", default=[],
                              help="run only this part (a report's name, such as ss_cmp); repeat for more")
            step.add_argument("--corner", action="append", default=[],
                              help="run only at this corner of the specification; repeat for more")
        step.set_defaults(run=run)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
