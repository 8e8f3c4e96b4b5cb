#!/usr/bin/env python3
"""Plots of the datasheet from the spec folder of one signoff run.

    python3 doc/plots.py [RUN] [--out FOLDER]

RUN is the spec folder of the run (default build/signoff/korrmac/spec). Writes two
generated files into doc/:

    doc/ota_bode.png   open-loop gain and phase of the extracted core, ota_ac at every corner
    doc/frame.png      vint and wake over the reference frames, frame at tt_027C_1v80
"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import frames  # noqa: E402
import results  # noqa: E402

FRAME_CORNER = "tt_027C_1v80"
SIZE = (8.0, 5.0)
DPI = 100


def read_bode(path):
    """Frequency, gain (dB) and phase (deg) from the wrdata file of ota_ac."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected rows of freq, gain, freq, phase, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: the gain and phase columns are on different frequencies")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency does not rise")
    return data[:, 0], data[:, 1], data[:, 3]


def unity_gain(freq, gain, phase):
    """First 0 dB crossing, interpolated on log frequency, as (frequency, phase), or None if
    the gain never falls through 0 dB."""
    below = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if not len(below):
        return None
    k = below[0]
    share = gain[k] / (gain[k] - gain[k + 1])
    log_freq = math.log10(freq[k]) + share * (math.log10(freq[k + 1]) - math.log10(freq[k]))
    return 10 ** log_freq, phase[k] + share * (phase[k + 1] - phase[k])


def plot_bode(curves, png):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for corner, (freq, gain, phase) in curves.items():
        line, = gain_axis.semilogx(freq, gain, label=corner)
        phase_axis.semilogx(freq, phase, color=line.get_color())
        crossing = unity_gain(freq, gain, phase)
        if crossing:
            gain_axis.plot(crossing[0], 0, "o", color=line.get_color(), markersize=4)
            phase_axis.plot(crossing[0], crossing[1], "o", color=line.get_color(), markersize=4)
            line.set_label(f"{corner}, unity gain at {crossing[0] / 1e6:.1f} MHz")

    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.legend(fontsize=8, loc="lower left")
    gain_axis.set_title("OTA open-loop gain and phase, extracted core (ota_ac), every corner", fontsize=11)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1, 1e9)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="major", color="0.85")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def read_frame(path):
    rows = np.array(frames.read_wave(path))
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: values that are not finite")
    return rows


def plot_frame(rows, png):
    time_us, vint, wake = rows[:, 0] * 1e6, rows[:, 1], rows[:, 2]
    reference = frames.reference()
    thresholds = {frame.vth for frame in reference}
    if len(thresholds) != 1:
        raise ValueError(f"reference frames with more than one vth: {sorted(thresholds)}")

    figure, (vint_axis, wake_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                                  gridspec_kw={"height_ratios": [3, 1]})
    vint_axis.plot(time_us, vint, label="vint")
    vint_axis.axhline(thresholds.pop(), color="C3", linestyle="--", linewidth=1, label="vth")
    samples = [t / 1e3 for t in frames.sample_times_ns(len(reference))]
    vint_axis.plot(samples, [frame.ideal() for frame in reference], "kx", label="ideal vint after tap 8")
    vint_axis.set_ylabel("vint (V)")
    vint_axis.legend(fontsize=8, loc="lower right")
    vint_axis.set_title(f"Reference frames of the cell (frame), extracted core, {FRAME_CORNER}", fontsize=11)
    wake_axis.plot(time_us, wake, color="C2")
    wake_axis.set_ylabel("wake (V)")
    wake_axis.set_xlabel("time (us)")
    wake_axis.set_xlim(time_us[0], time_us[-1])
    for axis in (vint_axis, wake_axis):
        axis.grid(True, color="0.85")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "korrmac" / "spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    if not args.run.is_dir():
        print(f"error: {args.run}: no such run folder", file=sys.stderr)
        return 1
    # read everything before drawing, so that a bad file leaves no plot behind
    try:
        corners = results.configuration(results.CONFIG)["corners"]
        curves = {corner: read_bode(args.run / "ota_ac" / corner / "ota_bode.txt") for corner in corners}
        wave = read_frame(args.run / "frame" / FRAME_CORNER / "frame_wave.txt")
        plot_bode(curves, args.out / "ota_bode.png")
        plot_frame(wave, args.out / "frame.png")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
