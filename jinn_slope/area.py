# Drawn area of each part, from its devices and the layout generator's rules
import math
import tempfile
from pathlib import Path

from jinn_slope.netlist import NetlistError, devices, flat_devices

# HV PCell: a device is ng (L + 0.38) + 0.30 um long and its finger width tall
DIFFUSION_UM = 0.38
DEVICE_EDGE_UM = 0.30

# Layout generator: devices side by side in rows, one Metal2 track a net running over them, a gate strap
# above each row, regions in guard rings, and Metal3 trunks over the devices
UNIT_GAP_UM = 0.34
STRAP_UM = 0.41
ROW_GAP_UM = 0.77
TRACK_PITCH_UM = 0.5
TRACK_PAD_UM = 0.29
TRACKS_A_DEVICE = 3
RING_UM = 0.4 + 0.5
WELL_GAP_UM = 1.24
SUPPLY_WELL_GAP_UM = 3.04
OUTLINE_UM = 0.62
TRUNK_PITCH_UM = 0.5

# rppd: a contact head at each end of a body, and the bodies of a string side by side with their
# salicide block between them
RPPD_HEAD_UM = 1.0
RPPD_GAP_UM = 0.6

# cap_cmim: the bottom plate and its spacing around each tile
MIM_MARGIN_UM = 1.2

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# nets in the guard rings, with no trunk of their own
SUPPLIES = ("VDD", "VDDL", "VSS")

# Logic of the sequencer and its release-delay cell, the plan's estimate until they are drawn
LOGIC_UM2 = 800.0

# parts of the core whose MOS devices are placed together, and the instances of ss_bias_core that
# belong to other parts
MOS_PARTS = {"first_stage": "ss_feed", "array": "ss_array", "switches": "ss_hold"}
OTHER_INSTANCES = ("XS.", "XF.")


class AreaError(Exception):
    pass


def unit_um2(width, length, fingers):
    """One device with its gap in a row and its share of the strap and the gap to the next row.

    A short device still carries the tracks of its drain, gate and source, so its row is raised to them.
    """
    along = fingers * (length + DIFFUSION_UM) + DEVICE_EDGE_UM + UNIT_GAP_UM
    height = max(width / fingers, TRACK_PAD_UM + TRACK_PITCH_UM * (TRACKS_A_DEVICE - 1))
    return along * (height + STRAP_UM + ROW_GAP_UM)


def region_um2(unit_area):
    """Rows of unit_area in a square inside a guard ring."""
    if unit_area <= 0:
        return 0.0
    return (math.sqrt(unit_area) + 2 * RING_UM) ** 2


def mos_um2(items):
    """Placed area of MOS devices and the area their trunks add.

    One region a kind and body net, the regions stacked from the PMOS wells down, with the n-well's
    margin around the stack. The Metal3 trunks run over the devices and add width only where they do
    not fit over the widest region. items are (model, width, length, fingers, body, nets), width in um
    over all fingers.
    """
    regions, nets = {}, set()
    for model, width, length, fingers, body, terminals in items:
        regions.setdefault((model, body), 0.0)
        regions[model, body] += unit_um2(width, length, fingers)
        nets.update(net for net in terminals if net not in SUPPLIES)
    if not regions:
        return {"placed": 0.0, "trunks": 0.0}
    order = sorted(regions, key=lambda key: key[0] != "sg13_hv_pmos")
    areas = [region_um2(regions[key]) for key in order]
    side = max(math.sqrt(value) for value in areas)
    gaps = sum(SUPPLY_WELL_GAP_UM if upper[0] == lower[0] == "sg13_hv_pmos" else WELL_GAP_UM
               for upper, lower in zip(order, order[1:]))
    height = sum(value / side for value in areas) + gaps + 2 * OUTLINE_UM
    width = side + 2 * OUTLINE_UM
    extra = max(0.0, len(nets) * TRUNK_PITCH_UM - side)
    return {"placed": width * height, "trunks": extra * height}


def items_of(found):
    return [(item["model"], item["w"], item["l"], item["ng"], item["nets"][3], item["nets"][:3])
            for item in found if item["model"] in MOS_MODELS]


def netlist_um2(path, cell):
    """Placed and trunk area of the MOS devices of one cell of a netlist."""
    try:
        found = devices(path, cell)
    except NetlistError as error:
        raise AreaError(str(error)) from None
    items = items_of(found)
    if not items:
        raise AreaError(f"{path}: {cell}: no MOS device to place")
    return mos_um2(items)


def mim_um2(tiles, side):
    return tiles * (side + 2 * MIM_MARGIN_UM) ** 2


def string_um2(units, dummies, width, length):
    """rppd bodies side by side, each with a contact head at both ends, in a guard ring."""
    count = units + dummies
    return region_um2(count * (width + RPPD_GAP_UM) * (length + 2 * RPPD_HEAD_UM))


def loop_items(paths):
    """MOS devices of the bias loop, without the string and the first stage that its netlist holds."""
    try:
        found = flat_devices(paths, "ss_bias")
    except NetlistError as error:
        raise AreaError(str(error)) from None
    return [item for item in found if item["model"] in MOS_MODELS
            and not any(item["name"].startswith(f"XC.{prefix}") for prefix in OTHER_INSTANCES)]


def block_um2(sizing, folder, comparators=4):
    """Placed and trunk area of each part of the block, from the generated netlists in folder."""
    folder = Path(folder)
    string, c2 = sizing["string"], sizing["c2"]
    parts = {"c2_and_string": {"placed": max(mim_um2(c2["tiles"], c2["w_um"]),
                                             string_um2(string["units"], string["dummies"], string["w_um"],
                                                        string["l_um"])), "trunks": 0.0}}
    for part, cell in MOS_PARTS.items():
        parts[part] = netlist_um2(folder / f"{cell}.spice", cell)
    items = loop_items([folder / f"{cell}.spice" for cell in ("ss_bias", "ss_string", "ss_feed")])
    loop = mos_um2(items_of(items))
    mim = sizing["bias"].get("mim")
    plate = mim_um2(1, math.sqrt(mim["w_um"] * mim["l_um"])) if mim else 0.0
    parts["bias_loop"] = {"placed": max(loop["placed"], plate), "trunks": loop["trunks"]}
    cell = netlist_um2(folder / "ss_cmp.spice", "ss_cmp")
    parts["comparators"] = {name: comparators * value for name, value in cell.items()}
    parts["logic"] = {"placed": LOGIC_UM2, "trunks": 0.0}
    return {"parts": parts,
            "total": sum(sum(value.values()) for value in parts.values()),
            "loop_gate_um2": sum(item["w"] * item["l"] for item in items)}


def predict(sizing, texts, target):
    """Area of the sizing from its netlists, refused when the block exceeds budget.area_mm2.

    The block is every part that the solver sizes, with its devices, spacing, guard rings and trunks,
    and the logic's estimate. The wiring between the parts is not in it.
    """
    with tempfile.TemporaryDirectory() as folder:
        for cell, text in texts.items():
            (Path(folder) / f"{cell}.spice").write_text(text)
        found = block_um2(sizing, folder)
    budget = target.budget.area_mm2 * 1e6
    if found["total"] > budget:
        parts = ", ".join(f"{name} {sum(value.values()):.0f}" for name, value in found["parts"].items())
        raise AreaError(f"{target.path}: budget.area_mm2: the block takes {found['total']:.0f} um2 ({parts}), "
                        f"more than {budget:.0f} um2")
    return found
