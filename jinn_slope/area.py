# Drawn area of each part, from its devices and the layout generator's rules
import math
import tempfile
from pathlib import Path

from jinn_slope.netlist import NetlistError, devices, flat_devices

# HV PCell: Activ between and beside the gates, with its contact column
DIFFUSION_UM = 0.36

# Layout generator: units side by side in rows, each row between a drain channel and a gate channel
# (two drain tracks and one gate track over the first of each), regions in guard rings, and one
# vertical trunk a net beside the regions
UNIT_GAP_UM = 1.0
ROW_OVERHEAD_UM = 4.4
RING_UM = 0.5 + 1.0
REGION_GAP_UM = 3.5
TRUNK_PITCH_UM = 0.8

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
SIZED_PARTS = ("c2_and_string", "first_stage", "array", "switches", "bias_loop")
OTHER_INSTANCES = ("XS.", "XF.")


class AreaError(Exception):
    pass


def unit_um2(width, length, fingers):
    """One device with its gap in a row and its share of the row's channels."""
    along = fingers * length + (fingers + 1) * DIFFUSION_UM + UNIT_GAP_UM
    return along * (width / fingers + ROW_OVERHEAD_UM)


def region_um2(unit_area):
    """Rows of unit_area in a square inside a guard ring."""
    if unit_area <= 0:
        return 0.0
    return (math.sqrt(unit_area) + 2 * RING_UM) ** 2


def mos_um2(items):
    """Placed area of MOS devices and the area of their trunks.

    One region a kind and body net, the regions stacked, and one trunk for each net but the supplies
    along the stack. items are (model, width, length, fingers, body, nets), width in um over all fingers.
    """
    regions, nets = {}, set()
    for model, width, length, fingers, body, terminals in items:
        regions.setdefault((model, body), 0.0)
        regions[model, body] += unit_um2(width, length, fingers)
        nets.update(net for net in terminals if net not in SUPPLIES)
    if not regions:
        return {"placed": 0.0, "trunks": 0.0}
    areas = [region_um2(value) for value in regions.values()]
    side = max(math.sqrt(value) for value in areas)
    height = sum(value / side for value in areas) + REGION_GAP_UM * (len(areas) - 1)
    return {"placed": side * height, "trunks": len(nets) * TRUNK_PITCH_UM * height}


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


def block_um2(sizing, folder, comparator_path, comparators=4):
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
    plates = [entry for entry in (sizing["bias"].get("mim"),) if entry]
    plate = sum(mim_um2(1, math.sqrt(entry["w_um"] * entry["l_um"])) for entry in plates)
    parts["bias_loop"] = {"placed": max(loop["placed"], plate), "trunks": loop["trunks"]}
    cell = netlist_um2(comparator_path, "ss_cmp")
    parts["comparators"] = {name: comparators * value for name, value in cell.items()}
    parts["logic"] = {"placed": LOGIC_UM2, "trunks": 0.0}
    return {"parts": parts,
            "sized_placed": sum(parts[name]["placed"] for name in SIZED_PARTS),
            "sized": sum(sum(parts[name].values()) for name in SIZED_PARTS),
            "total": sum(sum(value.values()) for value in parts.values()),
            "loop_gate_um2": sum(item["w"] * item["l"] for item in items)}


def predict(sizing, texts, comparator_path, target):
    """Area of the sizing from its netlists, refused when the parts that the solver sizes exceed the budget.

    The refusal holds the placed area of those parts (devices, their spacing and guard rings) to
    budget.area_mm2. Their trunks, the comparators (the drawn cell) and the logic (an estimate) are in
    the block's total, which is reported beside it.
    """
    with tempfile.TemporaryDirectory() as folder:
        for cell, text in texts.items():
            (Path(folder) / f"{cell}.spice").write_text(text)
        found = block_um2(sizing, folder, comparator_path)
    budget = target.budget.area_mm2 * 1e6
    if found["sized_placed"] > budget:
        parts = ", ".join(f"{name} {found['parts'][name]['placed']:.0f}" for name in SIZED_PARTS)
        raise AreaError(f"{target.path}: budget.area_mm2: the sized parts take {found['sized_placed']:.0f} um2 "
                        f"placed ({parts}), more than {budget:.0f} um2")
    return found
