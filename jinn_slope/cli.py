# jinn-slope command
import argparse
import sys

from jinn_slope.netlist import NetlistError, devices, rating_faults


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinn-slope")
    commands = parser.add_subparsers(dest="command", required=True)
    sizes = commands.add_parser("check-sizes", help="hold every device of a cell to the rated L and finger width")
    sizes.add_argument("netlist")
    sizes.add_argument("cell")
    sizes.set_defaults(run=check_sizes)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
