# Gate ratings of every device in every state
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jinn_slope.files import replace_text
from jinn_slope.netlist import NetlistError, flat_devices, ports
from jinn_slope.tables import CORNERS, KIT, prepare_folder

TEMPERATURES_C = (-40, 85)
GATE_LIMIT_V = 3.3
VECTORS_A_FILE = 40


class LimitError(Exception):
    pass


def instances(deck_text, cell, where):
    """Name and port nets of each instance of cell in a deck."""
    found = []
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1] == cell:
            found.append((words[0].lower(), [net.lower() for net in words[1:-1]]))
    if not found:
        raise LimitError(f"{where}: no instance of {cell}")
    return found


def terminals(schematic, cell, deck_text, where, includes=()):
    """For every device of every instance, the node of its drain, gate, source and bulk."""
    try:
        names = [name.lower() for name in ports(schematic, cell)]
        items = flat_devices([schematic, *includes], cell)
    except NetlistError as error:
        raise LimitError(str(error)) from None
    found = []
    for instance, nets in instances(deck_text, cell, where):
        if len(nets) != len(names):
            raise LimitError(f"{where}: {instance} has {len(nets)} nets, {cell} has {len(names)} ports")
        outside = dict(zip(names, nets))
        for item in items:
            nodes = [outside.get(net.lower(), f"{instance}.{net.lower()}") for net in item["nets"]]
            found.append({"instance": instance, "device": item["name"], "nodes": dict(zip("dgsb", nodes))})
    return found


def read_vectors(path, expected):
    """Time and the node voltages of one wrdata file, checked against the names asked for."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LimitError(f"{path}: {error.strerror}") from None
    if not lines:
        raise LimitError(f"{path}: empty")
    header = lines[0].split()
    if [name.lower() for name in header[1:]] != [f"v({node})" for node in expected]:
        raise LimitError(f"{path}: line 1 does not name the {len(expected)} nodes asked for")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2 or any(len(row) != len(expected) + 1 for row in rows):
        raise LimitError(f"{path}: expected two or more rows of {len(expected) + 1} numbers")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise LimitError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise LimitError(f"{path}: a value is not finite")
    return data[:, 0], {node: data[:, index + 1] for index, node in enumerate(expected)}


def worst(device, time, voltage):
    """The largest |VGS| and |VGD| of one device, each with its time."""
    def level(node):
        return np.zeros_like(time) if node == "0" else voltage[node]

    gate = level(device["nodes"]["g"])
    result = {}
    for name, terminal in (("vgs", "s"), ("vgd", "d")):
        across = np.abs(gate - level(device["nodes"][terminal]))
        index = int(np.argmax(across))
        result[name] = (float(across[index]), float(time[index]))
    return result


def run_one(folder, deck_text, schematic, process, temperature, nodes, pdk_root, includes=()):
    """One process and temperature: every node voltage over the deck's run."""
    prepare_folder(folder, pdk_root, LimitError)
    for stale in folder.glob("nodes*.txt"):
        stale.unlink()
    title, body = deck_text.split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if line.strip().lower() != ".end")
    groups = [nodes[start:start + VECTORS_A_FILE] for start in range(0, len(nodes), VECTORS_A_FILE)]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run"]
    for number, group in enumerate(groups):
        control.append(f"wrdata nodes{number}.txt " + " ".join(f"v({node})" for node in group))
    control += ["quit", ".endc", ".end", ""]
    header = [title, f".lib cornerMOShv.lib mos_{process}", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
              f".temp {temperature}"]
    header += [f".include {Path(path).resolve()}" for path in (schematic, *includes)]
    (folder / "limits.sp").write_text("\n".join(header) + "\n" + body + "\n" + "\n".join(control))
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "limits.sp", "-o", "limits.log"], cwd=folder, env=environment,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise LimitError(f"{folder / 'limits.log'}: ngspice exited with status {result.returncode}")
    time, voltage = None, {}
    for number, group in enumerate(groups):
        time, found = read_vectors(folder / f"nodes{number}.txt", group)
        voltage.update(found)
    return time, voltage


def check(deck, schematic, cell, out, jobs, pdk_root, includes=()):
    """Every device at every process and temperature; returns one row a device, its worst first."""
    deck = Path(deck)
    try:
        deck_text = deck.read_text()
    except OSError as error:
        raise LimitError(f"{deck}: {error.strerror}") from None
    items = terminals(schematic, cell, deck_text, deck, includes)
    nodes = sorted({node for item in items for node in item["nodes"].values() if node != "0"})
    runs = [(process, temperature) for process in CORNERS for temperature in TEMPERATURES_C]

    # run one ngspice a worker, in its own folder
    def task(run):
        process, temperature = run
        folder = Path(out) / "runs" / f"{cell}_{process}_{temperature:+d}C"
        return run, run_one(folder, deck_text, schematic, process, temperature, nodes, pdk_root, includes)

    rows = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (process, temperature), (time, voltage) in pool.map(task, runs):
            for item in items:
                for name, (value, moment) in worst(item, time, voltage).items():
                    key = (item["device"], name)
                    if key not in rows or value > rows[key]["value"]:
                        rows[key] = {"device": item["device"], "quantity": name, "value": value,
                                     "instance": item["instance"], "process": process,
                                     "temperature": temperature, "time_us": moment * 1e6}
    ordered = sorted(rows.values(), key=lambda row: -row["value"])
    for row in ordered:
        row["met"] = row["value"] <= GATE_LIMIT_V
    return ordered


def table(rows, header):
    lines = [header, "", "| Device | Quantity | Worst | Instance | Process | Temperature | Time | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['device']} | \\|{row['quantity'].upper()}\\| | {row['value']:.3f} V | {row['instance']} "
                     f"| {row['process']} | {row['temperature']} C | {row['time_us']:.2f} us "
                     f"| {'met' if row['met'] else 'OVER 3.3 V'} |")
    return "\n".join(lines) + "\n"


def write(rows, path, header):
    replace_text(path, table(rows, header))
