# gm/ID charts of the user guide
import argparse
import io
import math
import sys
from pathlib import Path

import numpy as np

from jinn_slope.files import replace_text
from jinn_slope.lookup import Tables, conducting
from jinn_slope.tables import TableError

CORNER = "tt"
VDS_V = 0.8
ROOM_C = 27.0
TEMPERATURES_C = (-40.0, 27.0, 85.0)
LENGTHS_UM = (1.0, 2.0, 5.0, 10.0)
SPREAD_LENGTH_UM = 1.0
FINGER_W_UM = 5.0
VSB_V = 0.0
BODY_ID_W = 10e-9
BODY_LENGTHS_UM = (1.0, 10.0)
LEAST_ID_W = 1e-11
STRIDE = 2
COLOURS = ("#1b6ca8", "#d1495b", "#2a9d5c", "#e08e0b", "#6a4c93")
STYLE = {
    "svg.hashsalt": "jinn-slope",
    "svg.fonttype": "none",
    "font.family": "DejaVu Sans",
    "font.size": 9,
    "axes.grid": True,
    "grid.color": "#d8d8d8",
    "grid.linewidth": 0.5,
    "lines.linewidth": 1.2,
    "legend.fontsize": 8,
    "legend.frameon": False,
}


def curve_points(count, first):
    """Every STRIDE-th VGS index from first, with the last one kept."""
    indices = list(range(first, count, STRIDE))
    if indices[-1] != count - 1:
        indices.append(count - 1)
    return np.array(indices)


def gather(tables, device):
    """The curves of one device's charts, read before anything is drawn."""
    lengths, _ = tables.axis(device)
    chosen = [lengths[0]] + [length for length in LENGTHS_UM if length != lengths[0]]
    for length in chosen + [SPREAD_LENGTH_UM]:
        if not np.any(np.isclose(lengths, length)):
            raise TableError(f"{tables.path}: no L of {length:g} um for device '{device}'")
    if not np.any(np.isclose(tables.vds, VDS_V)):
        raise TableError(f"{tables.path}: no VDS of {VDS_V:g} V on the axis")
    if not np.any(np.isclose(tables.vsb, VSB_V)):
        raise TableError(f"{tables.path}: no VSB of {VSB_V:g} V on the axis")
    column = int(np.argmin(np.abs(tables.vds - VDS_V)))
    body = int(np.argmin(np.abs(tables.vsb - VSB_V)))

    # load every table the charts use
    data = {}
    for temperature in TEMPERATURES_C:
        if (device, CORNER, temperature, FINGER_W_UM) not in tables.entries:
            raise TableError(f"{tables.path}: no table for {device} {CORNER} {temperature:g} C "
                             f"with {FINGER_W_UM:g} um fingers")
        data[temperature] = tables.load(device, CORNER, temperature, FINGER_W_UM)

    def row(temperature, length):
        index = int(np.argmin(np.abs(lengths - length)))
        curve = {name: values[index, body, column] for name, values in data[temperature].items()}
        curve["peak"] = conducting(curve, temperature)[1]
        return curve

    return {
        "lengths": {length: row(ROOM_C, length) for length in chosen},
        "temperatures": {temperature: row(temperature, SPREAD_LENGTH_UM) for temperature in TEMPERATURES_C},
    }


def from_least_current(curve):
    """Indices from the point just below LEAST_ID_W upward."""
    above = np.nonzero(curve["id_w"] >= LEAST_ID_W)[0]
    first = max(int(above[0]) - 1, 0) if len(above) else 0
    return curve_points(len(curve["id_w"]), first)


def from_peak(curve):
    """Indices of the branch above the gm/ID peak, the one a lookup inverts."""
    return curve_points(len(curve["gm_id"]), curve["peak"])


def render(figure, header):
    """The figure as SVG text, with the provenance comment after the XML declaration."""
    buffer = io.StringIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None})
    declaration, rest = buffer.getvalue().split("\n", 1)
    return f"{declaration}\n{header}\n{rest}"


def comment(text):
    return "<!-- " + text.replace("--", "- -") + " -->"


def draw(model, curves, header, setting):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(10, 7.6), layout="constrained")
    panels = figure.subplots(2, 2)
    figure.suptitle(f"{model}, corner {CORNER}, {setting}")
    current, gain, speed, spread = panels[0, 0], panels[0, 1], panels[1, 0], panels[1, 1]

    # draw the length panels at room temperature
    peak = 0.0
    for colour, (length, curve) in zip(COLOURS, curves["lengths"].items()):
        label = f"L = {length:g} um"
        shown = from_least_current(curve)
        current.semilogx(curve["id_w"][shown], curve["gm_id"][shown], color=colour, label=label)
        branch = from_peak(curve)
        gain.semilogy(curve["gm_id"][branch], curve["gm_gds"][branch], color=colour, label=label)
        speed.semilogy(curve["gm_id"][branch], curve["ft"][branch], color=colour, label=label)
        peak = max(peak, float(curve["gm_id"].max()))
    current.set_title(f"gm/ID against ID/W, {ROOM_C:g} C")
    gain.set_title(f"gm/gds against gm/ID, {ROOM_C:g} C")
    speed.set_title(f"fT against gm/ID, {ROOM_C:g} C")
    for panel in (gain, speed):
        panel.set_xlabel("gm/ID (1/V)")
        panel.set_xlim(0, 5 * math.ceil(peak / 5))
    gain.set_ylabel("gm/gds")
    speed.set_ylabel("fT = gm/(2 pi Cgg) (Hz)")

    # draw the temperature panel at L = 1 um
    for colour, (temperature, curve) in zip(COLOURS, curves["temperatures"].items()):
        shown = from_least_current(curve)
        spread.semilogx(curve["id_w"][shown], curve["gm_id"][shown], color=colour,
                        label=f"{temperature:g} C")
    spread.set_title(f"gm/ID against ID/W, L = {SPREAD_LENGTH_UM:g} um")

    for panel in (current, spread):
        panel.set_xlabel("ID/W (A/um)")
        panel.set_ylabel("gm/ID (1/V)")
        top = max(float(line.get_ydata().max()) for line in panel.get_lines())
        panel.set_xlim(left=LEAST_ID_W)
        panel.set_ylim(0, 5 * math.ceil(top / 5))
    for panel in panels.flat:
        panel.legend()

    return render(figure, header)


def body_curves(tables):
    """|VGS| against |VSB| of both devices at BODY_ID_W, for each of BODY_LENGTHS_UM."""
    vds = float(tables.vds[int(np.argmin(np.abs(tables.vds - VDS_V)))])
    found = {}
    for device in ("nmos", "pmos"):
        for length in BODY_LENGTHS_UM:
            found[device, length] = [tables.point(device, CORNER, ROOM_C, length, vds, vsb_v=float(vsb),
                                                  w_um=FINGER_W_UM, id_w=BODY_ID_W)["vgs"] for vsb in tables.vsb]
    return found


def draw_body(tables, curves, header):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 4), layout="constrained")
    panel = figure.subplots()
    figure.suptitle(f"|VGS| against |VSB| at {BODY_ID_W * 1e9:g} nA/um, corner {CORNER}, {ROOM_C:g} C, "
                    f"{FINGER_W_UM:g} um fingers")
    for colour, ((device, length), values) in zip(COLOURS, curves.items()):
        panel.plot(tables.vsb, values, color=colour, marker="o", markersize=3, label=f"{device}, L = {length:g} um")
    panel.set_xlabel("|VSB| (V)")
    panel.set_ylabel("|VGS| (V)")
    panel.legend()
    return render(figure, header)


def draw_pelgrom(record, fits, header):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(10, 4.2), layout="constrained")
    panels = figure.subplots(1, 2)
    seeds = record["seeds"]
    figure.suptitle(f"Pair mismatch, {record['library']}, {record['temperature_c']} C, "
                    f"seeds {seeds['first']} to {seeds['last']}")
    panel_keys = (("a_vt_mv_um", "sigma of dVT (mV)", "A_VT", "mV um"),
                  ("a_beta_pct_um", "sigma of dbeta/beta (%)", "A_beta", "% um"))
    for panel, (key, label, name, unit) in zip(panels, panel_keys):
        right = 0.0
        for colour, device in zip(COLOURS, fits):
            entry = fits[device][key]
            rows = entry["geometries"]
            inverse = np.array([1 / math.sqrt(row["w_um"] * row["l_um"]) for row in rows])
            sigma = np.array([row["sigma"] for row in rows])
            error = np.array([row["sigma_error"] for row in rows])
            model = record["devices"][device]["model"]
            panel.errorbar(inverse, sigma, yerr=error, fmt="o", color=colour, markersize=4, capsize=2,
                           label=f"{model}, Monte Carlo")
            line = np.array([0.0, 1.05 * inverse.max()])
            panel.plot(line, entry["a"] * line, color=colour,
                       label=f"{model}, fit, {name} = {entry['a']:.3g} {unit}")
            panel.plot(inverse, [row["hand"] for row in rows], "x", color=colour, markersize=6,
                       label=f"{model}, from the kit parameters")
            right = max(right, float(line[1]))
        panel.set_xlim(0, right)
        panel.set_ylim(bottom=0)
        panel.set_xlabel("1 / sqrt(W L) (1/um)")
        panel.set_ylabel(label)
        panel.legend()

    return render(figure, header)


def pelgrom_chart(source, out):
    from jinn_slope.pelgrom import PelgromError, read_fit

    try:
        record, fits = read_fit(source)
    except PelgromError as error:
        print(f"charts: {error}", file=sys.stderr)
        return 2

    import matplotlib

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ngspice = str(record.get("ngspice", "an unknown ngspice")).split(":")[0].strip()
    text = (f"Generated by make pelgrom-doc (jinn_slope/charts.py) from the Pelgrom fit in {source}, "
            f"made by {record.get('command', 'an unknown command')}. Kit {record['kit']}, "
            f"simulated with {ngspice}. Do not edit.")
    header = comment(text)
    path = out / "pelgrom.svg"
    with matplotlib.rc_context(STYLE):
        replace_text(path, draw_pelgrom(record, fits, header))
    print(f"charts: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)
    return 0


def provenance(tables, folder):
    manifest = tables.manifest
    ngspice = str(manifest.get("ngspice", "an unknown ngspice")).split(":")[0].strip()
    text = (f"Generated by make tables-doc (jinn_slope/charts.py) from the gm/ID tables in {folder}. "
            f"Kit {manifest['kit']}, simulated with {ngspice}. Do not edit.")
    return comment(text)


def model_name(tables, device):
    for entry in tables.manifest["tables"]:
        if entry.get("device") == device and "model" in entry:
            return entry["model"]
    return device


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jinn_slope.charts",
                                     description="draw the gm/ID and Pelgrom charts of the user guide")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="doc/figures")
    parser.add_argument("--pelgrom", help="draw only the Pelgrom chart, from this fit")
    arguments = parser.parse_args(argv)
    if arguments.pelgrom:
        return pelgrom_chart(arguments.pelgrom, arguments.out)

    # read every table first, so a bad one stops the run before any file is written
    try:
        tables = Tables(arguments.tables)
        devices = ("nmos", "pmos")
        curves = {device: gather(tables, device) for device in devices}
        body = body_curves(tables)
    except TableError as error:
        print(f"charts: {error}", file=sys.stderr)
        return 2

    import matplotlib

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    header = provenance(tables, arguments.tables)
    vds = float(tables.vds[int(np.argmin(np.abs(tables.vds - VDS_V)))])
    setting = f"|VDS| = {vds:g} V, W = {FINGER_W_UM:g} um in one finger, VSB = {VSB_V:g} V"
    with matplotlib.rc_context(STYLE):
        for device in devices:
            path = out / f"gmid_{device}.svg"
            replace_text(path, draw(model_name(tables, device), curves[device], header, setting))
            print(f"charts: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)
        path = out / "body.svg"
        replace_text(path, draw_body(tables, body, header))
        print(f"charts: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
