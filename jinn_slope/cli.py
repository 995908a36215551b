# jinn-slope command
import argparse
import os
import sys

from jinn_slope.netlist import NetlistError, devices, rating_faults
from jinn_slope.tables import TableError
from jinn_slope.target import TargetError, implied_timing, read_target, timing_table


def check_sizes(arguments):
    try:
        items = devices(arguments.netlist, arguments.cell)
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

    pdk_root = arguments.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("jinn-slope: PDK_ROOT is not set and --pdk-root is not given", file=sys.stderr)
        return 2
    if arguments.jobs < 1:
        print(f"jinn-slope: --jobs must be at least 1, not {arguments.jobs}", file=sys.stderr)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinn-slope")
    commands = parser.add_subparsers(dest="command", required=True)
    sizes = commands.add_parser("check-sizes", help="hold every device of a cell to the rated L and finger width")
    sizes.add_argument("netlist")
    sizes.add_argument("cell")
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
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
