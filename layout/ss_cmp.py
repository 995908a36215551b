# ss_cmp comparator layout
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "layout")]

from drawing import Block, LayoutError, Region, Row, Unit, fit, pack, row_width  # noqa: E402
from jinn_slope.netlist import NetlistError, devices, ports  # noqa: E402

KIND = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
MOVING = ("D1", "D2", "O2", "OUT", "S", "INP", "PL")


def split(device, parts, tag=None):
    """Equal units of one device, each with ng / parts fingers."""
    if device["ng"] % parts:
        raise LayoutError(f"{device['name']}: ng={device['ng']} does not split into {parts} units")
    drain, gate, source, body = device["nets"]
    return [Unit(device["name"], KIND[device["model"]], device["w"] / parts, device["l"], device["ng"] // parts,
                 {"D": drain, "G": gate, "S": source, "B": body}, tag) for _ in range(parts)]


def chunks(device, width, layout):
    """Units of as many fingers as fit in width, the last one taking the rest."""
    drain, gate, source, body = device["nets"]
    finger = device["w"] / device["ng"]

    def unit(fingers):
        made = Unit(device["name"], KIND[device["model"]], finger * fingers, device["l"], fingers,
                    {"D": drain, "G": gate, "S": source, "B": body})
        made.build(layout)
        return made

    one = unit(1)
    pitch = one.columns[1].center().x - one.columns[0].center().x
    most = max(1, min(device["ng"], int((width - one.width) / pitch + 1e-6) + 1))
    counts = [most] * (device["ng"] // most) + ([device["ng"] % most] if device["ng"] % most else [])
    return [unit(count) for count in counts]


def dummy(device, net):
    finger = device["w"] / device["ng"]
    return Unit("dummy", KIND[device["model"]], finger, device["l"], 1, {"D": net, "G": net, "S": net, "B": net}, "dummy")


def floorplan(items, layout):
    found = {device["name"]: device for device in items}

    def device(name):
        if name not in found:
            raise LayoutError(f"the schematic has no device {name}")
        return found[name]

    def take(name, parts=1):
        units = split(device(name), parts)
        for unit in units:
            unit.build(layout)
        return units

    def spare(name):
        unit = dummy(found[name], "VDD")
        unit.build(layout)
        return unit

    def matched(first, second):
        sizes = [tuple(found[name][key] for key in ("w", "l", "ng")) for name in (first, second) if name in found]
        if len(sizes) == 2 and sizes[0] != sizes[1]:
            raise LayoutError(f"{first} and {second} differ in size, so their units cannot share a centroid")

    # input pair, ABBA in one row with a dummy at each end
    matched("XM1", "XM2")
    a, b = take("XM1", 2), take("XM2", 2)
    pair = [spare("XM1"), a[0], b[0], b[1], a[1], spare("XM1")] + take("XPB")
    tail = take("XPT")

    # loads interdigitated, AB over BA
    matched("XN1", "XN2")
    load_a, load_b = take("XN1", 2), take("XN2", 2)
    loads = [[load_a[0], load_b[0]], [load_b[1], load_a[1]]]
    width = max(row_width(units) for units in [pair, tail] + loads)

    # bias mirrors off IBIAS in units as long as the rows allow
    legs = pack(chunks(device("XNTM"), width, layout), width)
    rows = loads + legs + pack(take("XNB") + take("XNTT") + chunks(device("XNLM"), width, layout), width)

    # switches beside the legs they cut, where there is room
    fit(rows, take("XNTS")[0], width, len(loads))
    fit(rows, take("XNTC")[0], width, len(loads) + len(legs) - 1)
    fit(rows, take("XNLS")[0], width, len(rows) - 1)

    # Place the second stage beside the VDDL well. Its row shares one track grid with the VDDL row,
    # which keeps O2 to a single short track.
    second = take("XN5") + take("XN5S") + take("XNO")

    pmos = Region("pmos", "ntap", "VDD", [Row(tail), Row(pair)])
    nmos = Region("nmos", "ptap", "VSS", [Row(units) for units in rows] + [Row(second, indent=True)])
    logic = Region("logic", "ntap", "VDDL", [Row(take("XPL") + take("XP2") + take("XPU") + take("XPO"))])
    placed = {unit.device for region in (pmos, logic, nmos) for row in region.rows for unit in row.units}
    missing = sorted(set(found) - placed)
    if missing:
        raise LayoutError(f"devices with no place in the floorplan: {', '.join(missing)}")
    return [pmos, nmos], logic


def build(netlist, gds):
    items = devices(netlist, "ss_cmp")
    names = ports(netlist, "ss_cmp")
    block = Block("ss_cmp", supplies=("VDD", "VDDL", "VSS"), moving=MOVING)
    stack, corner = floorplan(items, block.layout)
    block.place(stack, corner)
    block.draw_units()
    block.draw_routing(names)
    block.draw_rings()
    block.finish()
    missing = sorted(set(names) - {net for _, net in block.labels})
    if missing:
        raise LayoutError(f"ports with no label: {', '.join(missing)}")
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    partial = gds.with_suffix(".partial.gds")
    block.layout.write(str(partial))
    os.replace(partial, gds)
    box = block.outline
    print(f"ss_cmp: {len(items)} devices, {box.width():.2f} x {box.height():.2f} um = {box.area():.1f} um2, "
          f"written to {gds}")


netlist = globals().get("netlist", str(ROOT / "cells" / "ss_cmp.spice"))
gds = globals().get("gds", str(ROOT / "build" / "gds" / "ss_cmp.gds"))
try:
    build(netlist, gds)
except (NetlistError, LayoutError) as error:
    print(f"ss_cmp layout: {error}", file=sys.stderr)
    sys.exit(1)
