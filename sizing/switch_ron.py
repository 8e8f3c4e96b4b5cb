#!/usr/bin/env python3
"""On-resistance of the array's switches against the signal level, simulated in ngspice.

Running this script redraws sizing/switch_ron.png and prints the worst resistance of each
switch over its signal range; the figure is its output.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
FIGURE = HERE / "switch_ron.png"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt_027C_1v80": ("tt", "nom", 27.0, 1.80),
    "ss_n40C_1v62": ("ss", "high", -40.0, 1.62),
    "ff_125C_1v98": ("ff", "low", 125.0, 1.98),
}

# name: (nfet width, pfet width or 0 for a lone nMOS, signal range in V)
SWITCHES = {
    "input gate n2/p4": (2.0, 4.0, (0.4, 1.2)),
    "cfo and park gates n4/p8": (4.0, 8.0, (0.4, 1.2)),
    "top plate nMOS 1 um": (1.0, 0.0, (-0.1, 0.1)),
}

SWEEP = (-0.1, 1.4, 0.01)


def models(corner):
    process, rescap = CORNERS[corner][:2]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{rescap}", f"parameters_cap_{rescap}",
                 "models_global", "models_fet"):
        lines.append(f".include {COMBINED}/continuous/{name}.spice")
    lines.append(f".include {COMBINED}/corners/{process}.spice")
    return "\n".join(lines)


def deck(corner, wn, wp, out):
    temp, vdd = CORNERS[corner][2:]
    pfet = (f"xp a 0 b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 "
            f"ad={wp * 0.29:.3f} as={wp * 0.29:.3f} pd={2 * (wp + 0.29):.3f} ps={2 * (wp + 0.29):.3f}") if wp else ""
    return f"""switch resistance
{models(corner)}
.temp {temp}
vdd vdd 0 {vdd}
vx a 0 0
vd a b 1m
xn a vdd b 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn * 0.29:.3f} as={wn * 0.29:.3f} pd={2 * (wn + 0.29):.3f} ps={2 * (wn + 0.29):.3f}
{pfet}
.control
set num_threads=1
dc vx {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
let r = 1m/abs(i(vd))
wrdata {out} r
.endc
.end
"""


def read_curve(path):
    volts, ohms = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 2 columns")
        volts.append(float(fields[0]))
        ohms.append(float(fields[1]))
    if not volts:
        raise ValueError(f"{path}: empty")
    return volts, ohms


def worst_in_range(volts, ohms, low, high):
    inside = [r for v, r in zip(volts, ohms) if low - 1e-9 <= v <= high + 1e-9]
    if not inside:
        raise ValueError(f"no point between {low} and {high} V")
    return max(inside)


def simulate(corner, wn, wp):
    with tempfile.TemporaryDirectory() as work:
        out = Path(work) / "ron.txt"
        deck_file = Path(work) / "ron.sp"
        deck_file.write_text(deck(corner, wn, wp, out))
        subprocess.run(["ngspice", "-b", str(deck_file)], check=True, capture_output=True, cwd=work)
        return read_curve(out)


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(SWITCHES), figsize=(10, 3.2))
    for axis, (name, (wn, wp, (low, high))) in zip(axes, SWITCHES.items()):
        for corner in CORNERS:
            volts, ohms = simulate(corner, wn, wp)
            print(f"{name}, {corner}: worst {worst_in_range(volts, ohms, low, high) / 1e3:.2f} kOhm "
                  f"over {low} to {high} V")
            axis.plot(volts, [r / 1e3 for r in ohms], label=corner)
        axis.axvspan(low, high, color="0.9")
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("signal level (V)")
        axis.set_yscale("log")
    axes[0].set_ylabel("Ron (kOhm)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURE, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
