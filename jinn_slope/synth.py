# Sequencer mapping to sg13g2_stdcell
import json
import shutil
import subprocess
from pathlib import Path

from jinn_slope.files import replace_text

CELL = "ss_seq"
TOP = "softstart_seq"
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLIES = {"VDD": "VDDL", "VSS": "VSS"}

SCRIPT = """\
read_liberty -lib {liberty}
read_verilog -sv {rtl}
hierarchy -check -top {top}
techmap -map {latch_map} t:seq_latch
hierarchy -top {top}
synth -top {top} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
check -assert
stat -liberty {liberty}
write_json {json}
write_verilog -noattr {verilog}
"""


class SynthError(Exception):
    pass


def kit_paths(pdk_root):
    library = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    return library / "lib" / LIBERTY, library / "spice" / "sg13g2_stdcell.spice"


def cell_pins(spice):
    """Pin order of every subcircuit in the kit's standard-cell netlist."""
    spice = Path(spice)
    try:
        lines = spice.read_text().splitlines()
    except OSError as error:
        raise SynthError(f"{spice}: {error.strerror or error}") from None
    pins = {}
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise SynthError(f"{spice}: no .subckt lines")
    return pins


def run_yosys(rtl, latch_map, liberty, folder):
    """Map the RTL with Yosys in folder, and return the path of its JSON netlist."""
    if not shutil.which("yosys"):
        raise SynthError("yosys is not on the PATH")
    for path in (rtl, latch_map, liberty):
        if not Path(path).is_file():
            raise SynthError(f"{path}: no such file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = SCRIPT.format(rtl=Path(rtl).resolve(), top=TOP, latch_map=Path(latch_map).resolve(),
                           liberty=Path(liberty).resolve(), json=f"{TOP}.json", verilog=f"{TOP}.v")
    (folder / f"{TOP}.ys").write_text(script)
    (folder / f"{TOP}.json").unlink(missing_ok=True)
    run = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", f"{TOP}.ys"], cwd=folder,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise SynthError(f"yosys failed on {rtl}, see {folder / 'yosys.log'}: {run.stderr.strip()[-400:]}")
    return folder / f"{TOP}.json"


def net_names(module, where):
    """One name for each bit, the public name where Yosys kept one."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if net.get("hide_name", 0):
                names[bit] = f"N{bit}"
            else:
                names[bit] = name if len(bits) == 1 else f"{name}_{index}"
    seen = {}
    for bit, name in names.items():
        if seen.setdefault(name.upper(), bit) != bit:
            raise SynthError(f"{where}: nets {name} and {names[seen[name.upper()]]} differ only in case")
    return names


def spice_from_json(path, kit_spice, command):
    """The mapped module as a SPICE subcircuit of kit standard cells, ports in RTL order."""
    path = Path(path)
    try:
        design = json.loads(path.read_text())
        module = design["modules"][TOP]
    except OSError as error:
        raise SynthError(f"{path}: {error.strerror or error}") from None
    except (ValueError, KeyError, TypeError):
        raise SynthError(f"{path}: not a Yosys JSON netlist with module {TOP}") from None
    pins = cell_pins(kit_spice)
    names = net_names(module, path)
    ports = []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise SynthError(f"{path}: port {name} is {len(port['bits'])} bits wide")
        if names.get(port["bits"][0]) != name:
            raise SynthError(f"{path}: port {name} shares its net with {names.get(port['bits'][0])}")
        ports.append(name)

    # name each instance after the net on its first pin, the output of every kit cell
    lines, used = [], set()
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise SynthError(f"{path}: {instance} is {kind}, which is not a cell of {kit_spice}")
        nets = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or isinstance(bits[0], str):
                raise SynthError(f"{path}: pin {pin} of {instance} ({kind}) is {bits!r}, not one net")
            nets.append(names[bits[0]])
        label = f"X{nets[0]}"
        while label.upper() in used:
            label += "_"
        used.add(label.upper())
        lines.append(f"{label} {' '.join(nets)} {kind}")
    if not lines:
        raise SynthError(f"{path}: no cells")
    header = (f"* {CELL} sequencer, mapped to sg13g2_stdcell\n"
              f"* Generated by {command}. Do not edit.\n\n")
    return (header + f".subckt {CELL} {' '.join(ports)} VDDL VSS\n" + "\n".join(sorted(lines)) + "\n.ends\n")


def build(rtl, latch_map, pdk_root, folder, out, command):
    """Map the RTL and write the sequencer's subcircuit into out."""
    liberty, kit_spice = kit_paths(pdk_root)
    mapped = run_yosys(rtl, latch_map, liberty, folder)
    text = spice_from_json(mapped, kit_spice, command)
    target = Path(out) / f"{CELL}.spice"
    replace_text(target, text)
    return target
