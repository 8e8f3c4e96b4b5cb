#!/usr/bin/env python3
"""gm/ID tables of the SKY130 1.8 V devices, simulated in ngspice.

Running this script regenerates sizing/tables/*.csv and sizing/gmid.png;
the committed tables are its output, not hand-edited data.

    python3 sizing/gmid.py            # every device and corner
    python3 sizing/gmid.py --plot     # redraw the figure from the tables
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
TABLES = HERE / "tables"
FIGURE = HERE / "gmid.png"

DEVICES = {
    "nfet_01v8": {"polarity": "n", "lengths": [0.15, 0.5, 1.0, 2.0]},
    "nfet_01v8_lvt": {"polarity": "n", "lengths": [0.15, 0.5, 1.0, 2.0]},
    "pfet_01v8": {"polarity": "p", "lengths": [0.15, 0.5, 1.0, 2.0]},
    "pfet_01v8_lvt": {"polarity": "p", "lengths": [0.35, 0.5, 1.0, 2.0]},
}

CORNERS = {
    "tt_027C_1v80": ("tt", 27.0, 1.80),
    "ss_n40C_1v62": ("ss", -40.0, 1.62),
    "ss_125C_1v62": ("ss", 125.0, 1.62),
    "ff_125C_1v98": ("ff", 125.0, 1.98),
}

WIDTH_UM = 10.0
VDS_V = 0.4
VGS_START_V = 0.0
VGS_STEP_V = 0.025
DIFFUSION_UM = 0.29

COLUMNS = ["l_um", "vgs_v", "id_w_ua_um", "gm_id", "gm_gds", "vth_v", "vdsat_v"]
QUANTITIES = ["id", "gm", "gds", "vth", "vdsat"]


def library_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def instance(device, index):
    return f"m.x{index}.msky130_fd_pr__{device}"


def deck(corner):
    """ngspice deck sweeping |Vgs| of every device and length at one corner."""
    process, temp, vdd = CORNERS[corner]
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    lines = [f"gm/ID sweep {corner}",
             f".lib {library_path()} {process}",
             f".temp {temp}",
             "vgn gn 0 0",
             "egp gpp 0 gn 0 -1",
             f"vdn dn 0 {VDS_V}",
             f"vdp dp 0 {-VDS_V}"]
    saves = []
    index = 0
    for device, spec in DEVICES.items():
        gate, drain = ("gn", "dn") if spec["polarity"] == "n" else ("gpp", "dp")
        for length in spec["lengths"]:
            lines.append(f"x{index} {drain} {gate} 0 0 sky130_fd_pr__{device} "
                         f"w={WIDTH_UM} l={length} ad={area:.3f} as={area:.3f} "
                         f"pd={perimeter:.3f} ps={perimeter:.3f}")
            for quantity in QUANTITIES:
                saves.append(f"@{instance(device, index)}[{quantity}]")
            index += 1
    lines += [".save gn " + " ".join(saves),
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vgn {VGS_START_V} {vdd + 1e-6} {VGS_STEP_V}",
              "wrdata sweep.txt v(gn) " + " ".join(saves),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def parse_sweep(text):
    """Columns of an ngspice wrdata file (single scale, with vector names)."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise ValueError("sweep has no data rows")
    names = rows[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"line {number} has {len(row)} fields, expected {len(names)}")
        for name, field in zip(names, row):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"line {number}: {name} is not finite")
            columns[name].append(value)
    return columns


def figures(vgs, current, gm, gds, vth, vdsat, width_um):
    """Table rows from one device's sweep: ID/W in uA/um, gm/ID, gm/gds."""
    rows = []
    for point in zip(vgs, current, gm, gds, vth, vdsat):
        v, i, g, d, t, s = (abs(x) for x in point)
        if i <= 0 or d <= 0:
            raise ValueError(f"no current or no output conductance at Vgs = {v}")
        rows.append({"vgs_v": v, "id_w_ua_um": i / width_um * 1e6, "gm_id": g / i,
                     "gm_gds": g / d, "vth_v": t, "vdsat_v": s})
    return rows


def simulate(corner):
    """Every device's table at one corner, as {device: [row, ...]}."""
    with tempfile.TemporaryDirectory() as work:
        Path(work, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        Path(work, "sweep.sp").write_text(deck(corner))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                             capture_output=True, text=True)
        output = Path(work, "sweep.txt")
        if run.returncode != 0 or not output.exists():
            raise RuntimeError(f"ngspice failed at {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        columns = parse_sweep(output.read_text())

    tables = {}
    index = 0
    for device, spec in DEVICES.items():
        rows = []
        for length in spec["lengths"]:
            name = instance(device, index)
            series = [columns[f"@{name}[{q}]"] for q in QUANTITIES]
            for row in figures(columns["v(gn)"], *series, WIDTH_UM):
                rows.append({"l_um": length, **row})
            index += 1
        tables[device] = rows
    return tables


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row['l_um']:g}", f"{row['vgs_v']:.3f}",
                             f"{row['id_w_ua_um']:.5g}", f"{row['gm_id']:.4g}",
                             f"{row['gm_gds']:.4g}", f"{row['vth_v']:.4f}",
                             f"{row['vdsat_v']:.4f}"])


def read_table(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        return [{key: float(value) for key, value in row.items()} for row in reader]


def table_path(device, corner):
    return TABLES / f"{device}_{corner}.csv"


def lookup(rows, length, gm_id, column="id_w_ua_um"):
    """Interpolate a column at a gm/ID for one length (gm/ID falls as Vgs rises)."""
    points = [(row["gm_id"], row[column]) for row in rows if row["l_um"] == length]
    if not points:
        raise ValueError(f"no rows for L = {length} um")
    for (g_low, v_low), (g_high, v_high) in zip(points, points[1:]):
        if min(g_low, g_high) <= gm_id <= max(g_low, g_high) and g_low != g_high:
            share = (gm_id - g_low) / (g_high - g_low)
            return v_low + share * (v_high - v_low)
    raise ValueError(f"gm/ID = {gm_id} is outside the table for L = {length} um")


def width_for(rows, length, gm_id, current_ua):
    """Width in um that carries current_ua at the given gm/ID and length."""
    if current_ua <= 0:
        raise ValueError("current must be positive")
    return current_ua / lookup(rows, length, gm_id)


def plot(tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(DEVICES), figsize=(16, 7.5))
    for column, device in enumerate(DEVICES):
        top, bottom = axes[0][column], axes[1][column]
        for corner, style in zip(CORNERS, ["-", "--", ":", "-."]):
            rows = tables[(device, corner)]
            for number, length in enumerate(DEVICES[device]["lengths"]):
                if corner != "tt_027C_1v80" and length != 1.0:
                    continue
                picked = [row for row in rows if row["l_um"] == length]
                label = f"L={length:g}" if corner == "tt_027C_1v80" else f"L=1 {corner}"
                colour = f"C{number}" if corner == "tt_027C_1v80" else "k"
                top.semilogx([row["id_w_ua_um"] for row in picked],
                             [row["gm_id"] for row in picked], style, color=colour, label=label)
                bottom.plot([row["vgs_v"] - row["vth_v"] for row in picked],
                            [row["gm_id"] for row in picked], style, color=colour)
        top.set_xlim(1e-4, 1e2)
        top.set_title(device)
        top.set_xlabel("ID/W (uA/um)")
        bottom.set_xlabel("|Vgs| - |VT| (V)")
        for axis in (top, bottom):
            axis.set_ylabel("gm/ID (1/V)")
            axis.grid(True, which="both", alpha=0.3)
        top.legend(fontsize=7)
    figure.suptitle(f"gm/ID at |Vds| = {VDS_V} V, W = {WIDTH_UM:g} um "
                    "(lines: tt 27 C per L; black: L = 1 um at the other corners)")
    figure.tight_layout()
    figure.savefig(FIGURE, dpi=70)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plot", action="store_true", help="only redraw the figure")
    arguments = parser.parse_args(argv)

    TABLES.mkdir(exist_ok=True)
    if not arguments.plot:
        for corner in CORNERS:
            for device, rows in simulate(corner).items():
                write_table(table_path(device, corner), rows)
    tables = {(device, corner): read_table(table_path(device, corner))
              for device in DEVICES for corner in CORNERS}
    plot(tables)
    return 0


if __name__ == "__main__":
    sys.exit(main())
