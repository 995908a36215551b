# Device sizes of a SPICE subcircuit
import re
from pathlib import Path

RATED_L_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
PASSIVES = ("rppd", "cap_cmim")
FINGER_W_UM = (0.3, 10.0)
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}


class NetlistError(Exception):
    pass


def length_um(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", text.lower())
    if not match:
        raise NetlistError(f"{where}: can't read the size {text!r}")
    value = float(match[1])
    return value * SCALE[match[2]] if match[2] else value * 1e6


def subcircuit(path, cell):
    """The port names and the body text of one subcircuit."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    found = re.search(rf"^\.subckt\s+{cell}\b(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return found[1].split(), found[2]


def ports(path, cell):
    """The port names of one subcircuit, in order."""
    return subcircuit(path, cell)[0]


def kit_device(words, line, where, cell):
    """One kit MOS device line: name, model, nets, w and l in um, fingers."""
    model = next((word for word in words if word in RATED_L_UM), None)
    if not words[0].upper().startswith("X") or model is None:
        raise NetlistError(f"{where}: {cell}: line {line.strip()!r} is no kit MOS device")
    where = f"{where}: {cell}: {words[0]}"
    values = dict(word.split("=", 1) for word in words if "=" in word)
    for key in ("w", "l", "ng"):
        if key not in values:
            raise NetlistError(f"{where}: no {key}")
    if "m" in values:
        raise NetlistError(f"{where}: m= is not used, repeat the instance")
    if not values["ng"].isdigit() or int(values["ng"]) < 1:
        raise NetlistError(f"{where}: ng={values['ng']!r} is no finger count")
    nets = words[1:words.index(model)]
    if len(nets) != 4:
        raise NetlistError(f"{where}: {len(nets)} nets, a MOS device has 4")
    return {"name": words[0], "model": model, "nets": nets, "w": length_um(values["w"], where),
            "l": length_um(values["l"], where), "ng": int(values["ng"])}


def lines(body):
    for line in body.split("\n"):
        words = line.split()
        if words and not words[0].startswith("*"):
            yield line, words


def devices(path, cell):
    """The kit devices of one subcircuit: name, model, nets, w and l in um, fingers."""
    path = Path(path)
    _, body = subcircuit(path, cell)
    found = [kit_device(words, line, path, cell) for line, words in lines(body)]
    if not found:
        raise NetlistError(f"{path}: {cell} holds no device")
    return found


def library(paths):
    """Every subcircuit of the files, by lower-case name: its file, ports and body."""
    found = {}
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}") from None
        for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I):
            found[match[1].lower()] = (path, match[2].split(), match[3])
    return found


def flat_devices(paths, cell):
    """The kit devices of a cell with the subcircuits it instantiates expanded.

    A device inside instance XC of the cell is named XC.XF.XMP1, and a net inside it that is no port
    is named xc.np, as ngspice names them.
    """
    cells = library(paths)

    def expand(name, seen):
        if name.lower() not in cells:
            raise NetlistError(f"{', '.join(str(path) for path in paths)}: no subcircuit {name}")
        if name.lower() in seen:
            raise NetlistError(f"{cells[name.lower()][0]}: {name} instantiates itself")
        path, _, body = cells[name.lower()]
        found = []
        for line, words in lines(body):
            if words[0].upper().startswith("X") and words[-1].lower() in cells:
                inner = cells[words[-1].lower()][1]
                outer = words[1:-1]
                if len(outer) != len(inner):
                    raise NetlistError(f"{path}: {name}: {words[0]} has {len(outer)} nets, {words[-1]} has "
                                       f"{len(inner)} ports")
                mapping = dict(zip((port.lower() for port in inner), outer))
                for item in expand(words[-1], seen | {name.lower()}):
                    nets = [mapping.get(net.lower(), f"{words[0].lower()}.{net.lower()}") for net in item["nets"]]
                    found.append({**item, "name": f"{words[0]}.{item['name']}", "nets": nets})
            elif not any(word in PASSIVES for word in words):
                found.append(kit_device(words, line, path, name))
        return found

    found = expand(cell, frozenset())
    if not found:
        raise NetlistError(f"{cells[cell.lower()][0]}: {cell} holds no device")
    return found


def rating_faults(items):
    """Devices shorter than their rated length or with fingers outside the kit's width range."""
    faults = []
    for device in items:
        if device["l"] < RATED_L_UM[device["model"]] - 1e-9:
            faults.append(f"{device['name']}: l = {device['l']:g} um, below {RATED_L_UM[device['model']]:g} um")
        finger = device["w"] / device["ng"]
        if not FINGER_W_UM[0] - 1e-9 <= finger <= FINGER_W_UM[1] + 1e-9:
            faults.append(f"{device['name']}: finger width {finger:g} um, outside {FINGER_W_UM[0]:g} to {FINGER_W_UM[1]:g} um")
    return faults
