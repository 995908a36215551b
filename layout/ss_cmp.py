# ss_cmp comparator layout
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "layout")]

from drawing import Block, LayoutError, Region, Row, Unit  # noqa: E402
from jinn_slope.netlist import NetlistError, devices, ports  # noqa: E402

KIND = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
MOVING = ("D1", "D2", "O2", "OUT", "S", "INP", "PL")
TRUNKS = ("D1", "IBIAS", "D2", "VCAS", "O2", "EN", "OUT", "XM", "INP", "XA", "INN", "XL", "S", "PB", "PL")


def split(device, parts, tag=None):
    """Equal units of one device, each with ng / parts fingers."""
    if device["ng"] % parts:
        raise LayoutError(f"{device['name']}: ng={device['ng']} does not split into {parts} units")
    drain, gate, source, body = device["nets"]
    return [Unit(device["name"], KIND[device["model"]], device["w"] / parts, device["l"], device["ng"] // parts,
                 {"D": drain, "G": gate, "S": source, "B": body}, tag) for _ in range(parts)]


def dummy(device, net):
    finger = device["w"] / device["ng"]
    return Unit("dummy", KIND[device["model"]], finger, device["l"], 1, {"D": net, "G": net, "S": net, "B": net}, "dummy")


def floorplan(items):
    found = {device["name"]: device for device in items}

    def take(name, parts=1):
        if name not in found:
            raise LayoutError(f"the schematic has no device {name}")
        return split(found[name], parts)

    # input pair, ABBA over BAAB with a dummy at each end
    a, b = take("XM1", 4), take("XM2", 4)
    ends = [dummy(found["XM1"], "VDD") for _ in range(4)]
    pair_top = [ends[0], a[0], b[0], b[1], a[1], ends[1]]
    pair_bottom = [ends[2], b[2], a[2], a[3], b[3], ends[3]]

    # loads interdigitated, AB over BA
    load_a, load_b = take("XN1", 2), take("XN2", 2)
    loads = [load_a[0], load_b[0], load_b[1], load_a[1]]

    pmos = Region("pmos", "ntap", "VDD", [Row(take("XPB") + take("XPT")), Row(pair_top), Row(pair_bottom)])
    logic = Region("logic", "ntap", "VDDL", [Row(take("XPL") + take("XP2") + take("XPU") + take("XPO"))])
    # mirrors off IBIAS in fingers of the diode's width, one pair of fingers a row
    tail, second = take("XNTM", 4), take("XNLM", 2)
    nmos = Region("nmos", "ptap", "VSS", [
        Row(take("XNTS") + take("XNTC") + take("XNLS") + take("XN5") + take("XN5S") + take("XNO")),
        Row(loads[:2]),
        Row(loads[2:]),
        Row(take("XNB") + take("XNTT")),
    ] + [Row([unit]) for unit in tail + second])
    placed = {unit.device for region in (pmos, logic, nmos) for row in region.rows for unit in row.units}
    missing = sorted(set(found) - placed)
    if missing:
        raise LayoutError(f"devices with no place in the floorplan: {', '.join(missing)}")
    return [pmos, logic, nmos]


def build(netlist, gds):
    items = devices(netlist, "ss_cmp")
    names = ports(netlist, "ss_cmp")
    block = Block("ss_cmp", supplies=("VDD", "VDDL", "VSS"), moving=MOVING)
    block.place(floorplan(items), region_gaps=(4.5, 2.5))
    block.draw_units()
    block.draw_routing(names, TRUNKS)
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
    print(f"ss_cmp: {len(items)} devices, {block.width:.1f} x {block.height:.1f} um, written to {gds}")


netlist = globals().get("netlist", str(ROOT / "cells" / "ss_cmp.spice"))
gds = globals().get("gds", str(ROOT / "build" / "gds" / "ss_cmp.gds"))
try:
    build(netlist, gds)
except (NetlistError, LayoutError) as error:
    print(f"ss_cmp layout: {error}", file=sys.stderr)
    sys.exit(1)
