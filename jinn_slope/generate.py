# Netlists of the sized cells
import json
from pathlib import Path

import jinja2

from jinn_slope.files import replace_text

TEMPLATES = Path(__file__).resolve().parent / "templates"
CELLS = ("ss_string", "ss_c2", "ss_array", "ss_hold", "ss_feed", "ss_bias", "ss_charge", "ss_core", "ss_cmp")


class GenerateError(Exception):
    pass


def read_sizing(path):
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
    except OSError as error:
        raise GenerateError(f"{path}: {error.strerror}; run 'make sizing' first") from None
    except ValueError as error:
        raise GenerateError(f"{path}: not JSON ({error})") from None
    for key in ("string", "c2", "array", "mirror", "hold", "feed", "bias", "charge", "comparator"):
        if not isinstance(sizing, dict) or not isinstance(sizing.get(key), dict):
            raise GenerateError(f"{path}: key '{key}' is missing")
    return sizing


def string_nodes(units, taps):
    """Bottom and top node of every unit, from VSS up, with the taps named."""
    names = {tap: f"TAP{index + 1}" for index, tap in enumerate(taps)}
    names[units] = "TOP"
    nodes = ["VSS"] + [names.get(level, f"N{level}") for level in range(1, units + 1)]
    return list(zip(nodes, nodes[1:]))


def array_values(array, units):
    """Template values of the array: its enables and the enable that steers each source."""
    enables = [f"E{index}" for index in range(len(units))]
    steered = [enables[0]] * units[0]
    for index, (earlier, later) in enumerate(zip(units, units[1:]), start=1):
        steered += [enables[index]] * (later - earlier)
    return {"enables": enables, "units": steered, "reference_units": array["reference_units"],
            "mirror_w": number(array["mirror"]["w_um"]), "mirror_l": number(array["mirror"]["l_um"]),
            "cascode_w": number(array["cascode"]["w_um"]), "cascode_l": number(array["cascode"]["l_um"]),
            "switch_w": number(array["switch"]["w_um"]), "switch_l": number(array["switch"]["l_um"])}


def switch_values(hold, switch):
    device = hold[switch]
    return {f"{switch}_w": number(device["w_um"]), f"{switch}_l": number(device["l_um"]), f"{switch}_ng": device["ng"]}


def sized(entry):
    return f"w={number(entry['w_um'])}u l={number(entry['l_um'])}u ng={entry['ng']}"


def bias_values(bias, feed):
    """Template values of the bias loop: one size string a device role, and the clamp's devices."""
    roles = ("tail", "pair", "load", "compensation", "output", "line", "line_diode", "sense_diode", "pull_up",
             "start_sink", "ready_sink", "start_reference", "start_mirror", "start_cascode", "replica",
             "boost_reference", "boost", "delay", "delay_sink", "bias_copy", "logic_p", "logic_n", "enable", "cascode_n",
             "cascode_p")
    sizes = {role: sized(bias[role]) for role in roles}

    # no NMOS capacitor beside the MIM when the plate alone keeps the margin
    if not bias["compensation"]["ng"]:
        sizes["compensation"] = ""
    unit, units = feed["pmos"], bias["diode_units"]
    sizes["diode"] = f"w={number(unit['w_um'] * units)}u l={number(unit['l_um'])}u ng={units}"
    mim = bias["mim"]
    return {"d": sizes, "copies": bias["copies"], "load_stack": bias["load"]["stack"],
            "mim": f"w={number(mim['w_um'])}u l={number(mim['l_um'])}u",
            "start_copies": bias["start_mirror"]["copies"],
            "clamp_stack": bias["clamp_p"]["stack"], "clamp": bias["clamp_devices"]}


def number(value):
    return f"{value:.6g}"


def render(sizing, sizing_path, command):
    """Text of every generated cell, keyed by cell name."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        string, c2 = sizing["string"], sizing["c2"]
        values = {
            "ss_string": {"taps": string["taps"], "units": string["units"], "dummies": string["dummies"],
                          "w_um": number(string["w_um"]), "l_um": number(string["l_um"]),
                          "nodes": string_nodes(string["units"], string["taps"])},
            "ss_c2": {"tiles": c2["tiles"], "w_um": number(c2["w_um"]), "l_um": number(c2["l_um"])},
            "ss_array": array_values(sizing["array"], sizing["mirror"]["units"]),
            "ss_hold": {**switch_values(sizing["hold"], "reset"), **switch_values(sizing["hold"], "clamp")},
            "ss_feed": {"pass_units": sizing["feed"]["pass_units"],
                        "nmos_ng": sizing["feed"]["nmos"].get("ng", 1),
                        **{f"{part}_{key}": number(sizing["feed"][part][f"{key}_um"])
                           for part in ("pmos", "pmos_cascode", "nmos", "nmos_cascode") for key in ("w", "l")}},
            "ss_bias": bias_values(sizing["bias"], sizing["feed"]),
        }
        enables = array_values(sizing["array"], sizing["mirror"]["units"])["enables"]
        ports = {"enables": enables, "complements": [f"{name}B" for name in enables]}
        values["ss_charge"] = ports
        values["ss_core"] = {**ports, "copies": sizing["bias"]["copies"]}
        values["ss_cmp"] = {"d": {name: sized(entry) for name, entry in sizing["comparator"]["devices"].items()}}
    except (KeyError, TypeError, ValueError) as error:
        raise GenerateError(f"{sizing_path}: key {error} is missing or garbled") from None
    return {cell: environment.get_template(f"{cell}.spice.j2").render(command=command, sizing_path=sizing_path,
                                                                        **values[cell])
            for cell in CELLS}


def write(texts, folder):
    for cell, text in texts.items():
        replace_text(Path(folder) / f"{cell}.spice", text)
