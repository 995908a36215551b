# Device sizes of a SPICE subcircuit
import re
from pathlib import Path

RATED_L_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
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


def devices(path, cell):
    """The kit devices of one subcircuit: name, model, nets, w and l in um, fingers."""
    path = Path(path)
    _, body = subcircuit(path, cell)
    found = []
    for line in body.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        model = next((word for word in words if word in RATED_L_UM), None)
        if not words[0].upper().startswith("X") or model is None:
            raise NetlistError(f"{path}: {cell}: line {line.strip()!r} is no kit MOS device")
        where = f"{path}: {cell}: {words[0]}"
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
        found.append({"name": words[0], "model": model, "nets": nets, "w": length_um(values["w"], where),
                      "l": length_um(values["l"], where), "ng": int(values["ng"])})
    if not found:
        raise NetlistError(f"{path}: {cell} holds no device")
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
