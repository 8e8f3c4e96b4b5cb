"""Frames of the correlator benches: their stimulus, their ideal result and their score.

python3 benches/frames.py writes benches/stimulus/*.inc, which are generated files.
python3 benches/frames.py score NAME prints error_mv and wake_errors of the run in $SIGNOFF_DIR.
A set named NAME_az runs the frames of NAME in the auto-zero mode, with slot R ahead of each frame.
"""

import os
import random
import sys
from dataclasses import dataclass
from pathlib import Path

VCM = 0.8
GAIN = 1.0 / 28.0
SLOT_NS = 1000.0
EDGE_NS = 2.0
RESET_SLOTS = 1
TAPS = 8

# sampling of vint after p2e of slot 7 falls (940 ns) and before p2 falls
SAMPLE_NS = 948.0
# wake is registered at the p1 rise (50 ns) of the next frame's slot 0
DECIDE_NS = 300.0
# restart level of vint after the reset, just before p2 of slot 0 rises
RESTART_NS = 495.0

STIMULUS = Path(__file__).resolve().parent / "stimulus"


@dataclass(frozen=True)
class Frame:
    vth: float
    taps: tuple  # (code, vin) per tap, code in -7..7

    def ideal(self):
        return VCM + GAIN * sum(code * (vin - VCM) for code, vin in self.taps)

    def wake(self):
        return self.ideal() > self.vth


def reference():
    """+0.4 V, -0.4 V, then +0.4 V again from code -7, so that the first and the last frame
    reach the same output with opposite signs."""
    positive = tuple((7, VCM + 0.2) for _ in range(TAPS))
    negative = tuple((-7, VCM + 0.2) for _ in range(TAPS))
    swapped = tuple((-7, VCM - 0.2) for _ in range(TAPS))
    return [Frame(VCM + 0.2, positive), Frame(VCM + 0.2, negative), Frame(VCM + 0.2, swapped)]


def fullscale():
    """The +0.4 V frame alone, short enough to repeat over mismatch seeds."""
    return reference()[:1]


def code_change():
    """Code -7 at vin = 1.0 V interleaved with code 0, then the same taps grouped. Each clear of
    the bits after a negative tap steps the input plates down while the top plate is not driven."""
    negative, zero = (-7, VCM + 0.2), (0, VCM + 0.2)
    return [Frame(VCM + 0.2, (negative, zero) * (TAPS // 2)),
            Frame(VCM + 0.2, (negative,) * (TAPS // 2) + (zero,) * (TAPS // 2))]


def near_threshold(rng, vth, offset):
    """A frame of mixed codes whose ideal lands exactly at vth + offset."""
    target = (vth + offset - VCM) / GAIN
    while True:
        codes = [rng.choice([-7, -6, -5, -4, -3, 3, 4, 5, 6, 7]) for _ in range(TAPS)]
        weights = [rng.uniform(0.7, 1.0) * (1 if rng.random() < 0.85 else -1) for _ in range(TAPS)]
        pull = sum(abs(c) * w for c, w in zip(codes, weights))
        if pull <= 0:
            continue
        scale = abs(target) / pull
        sign = 1 if target >= 0 else -1
        deviations = [scale * w * sign * (1 if c > 0 else -1) for c, w in zip(codes, weights)]
        if all(abs(d) <= 0.2 for d in deviations):
            return Frame(vth, tuple((c, VCM + d) for c, d in zip(codes, deviations)))


def patterns(seed=20261225):
    rng = random.Random(seed)
    frames = [near_threshold(rng, VCM + 0.2, +0.015), near_threshold(rng, VCM + 0.2, -0.015),
              near_threshold(rng, VCM + 0.1, -0.015), near_threshold(rng, VCM + 0.1, +0.015)]
    while len(frames) < 8:
        taps = tuple((rng.randint(-7, 7), round(rng.uniform(0.6, 1.0), 4)) for _ in range(TAPS))
        ideal = Frame(VCM, taps).ideal()
        side = 1 if len(frames) % 2 else -1
        vth = round(ideal + side * rng.uniform(0.03, 0.1), 4)
        if VCM <= vth <= VCM + 0.4:
            frames.append(Frame(vth, taps))
    return frames


SETS = {"reference": reference, "patterns": patterns, "fullscale": fullscale, "codechange": code_change}

# sets that also run in the auto-zero mode
MODE_SETS = ["reference", "fullscale"]

# frames of equal ideal output whose errors are compared: opposite code signs, and
# interleaved against grouped code changes
PAIRS = {"reference": ("sign_skew_mv", 0, 2), "codechange": ("code_change_mv", 0, 1)}


def frame_start_ns(frame, az=False):
    """Start of the frame's first slot, which is slot R in the auto-zero mode."""
    return (RESET_SLOTS + (TAPS + az) * frame) * SLOT_NS


def slot_start_ns(frame, slot, az=False):
    return frame_start_ns(frame, az) + (az + slot) * SLOT_NS


def sample_times_ns(count, az=False):
    return [slot_start_ns(f, TAPS - 1, az) + SAMPLE_NS for f in range(count)]


def decide_times_ns(count, az=False):
    return [frame_start_ns(f + 1, az) + DECIDE_NS for f in range(count)]


def restart_times_ns(count, az=False):
    return [slot_start_ns(f, 0, az) + RESTART_NS for f in range(count + 1)]


def stop_ns(count, az=False):
    """Past the restart after the last frame, which follows slot R in the auto-zero mode."""
    return slot_start_ns(count, 0, az) + 600.0


def frame_set(name):
    """The frames of a set name and whether they run in the auto-zero mode."""
    base, az = (name[:-3], True) if name.endswith("_az") else (name, False)
    if base not in SETS:
        raise KeyError(name)
    return SETS[base](), az


def pwl(levels):
    """levels: (start_ns, value) steps, each reached with an EDGE_NS ramp; value may be a string."""
    points = []
    previous = None
    for start, value in levels:
        if previous is None:
            points.append(f"0 {value}")
        elif value != previous:
            points.append(f"{start:.1f}n {previous}")
            points.append(f"{start + EDGE_NS:.1f}n {value}")
        previous = value
    return "pwl(" + " ".join(points) + ")"


def stimulus(frames, az=False):
    """PWL sources for vin, vth, sgn and mag, changing at the start of each slot. In the
    auto-zero mode the input rests at vcm with a zero code through slot R."""
    vin = [(0.0, VCM)]
    vth = [(0.0, frames[0].vth)]
    sgn = [(0.0, "0")]
    mag = [[(0.0, "0")] for _ in range(3)]
    for f, frame in enumerate(frames):
        vth.append((frame_start_ns(f, az), frame.vth))
        if az:
            vin.append((frame_start_ns(f, az), VCM))
            sgn.append((frame_start_ns(f, az), "0"))
            for bit in range(3):
                mag[bit].append((frame_start_ns(f, az), "0"))
        for k, (code, value) in enumerate(frame.taps):
            start = slot_start_ns(f, k, az)
            vin.append((start, value))
            sgn.append((start, "{vdd}" if code < 0 else "0"))
            for bit in range(3):
                mag[bit].append((start, "{vdd}" if abs(code) >> bit & 1 else "0"))
    end = frame_start_ns(len(frames), az)
    vin.append((end, VCM))
    sgn.append((end, "0"))
    for bit in range(3):
        mag[bit].append((end, "0"))
    lines = ["* generated by benches/frames.py; do not edit",
             f".param stop_ns={stop_ns(len(frames), az):.1f} start_ns={frame_start_ns(0, az):.1f}",
             f"vvin vin_source 0 {pwl(vin)}",
             f"vvth vth_source 0 {pwl(vth)}",
             f"vsgn sgn_source 0 {pwl(sgn)}",
             f"vrst rst_source 0 {pwl([(0.0, '0'), (frame_start_ns(0, az), '{vdd}')])}"]
    lines += [f"vmag{bit} mag{bit}_source 0 {pwl(mag[bit])}" for bit in range(3)]
    return "\n".join(lines) + "\n"


def read_wave(path):
    """Columns time, vint, wake from an ngspice wrdata file (time repeated before each vector)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number row: {line!r}") from None
        if len(values) != 4:
            raise ValueError(f"{path}:{number}: expected 4 columns, got {len(values)}")
        rows.append((values[0], values[1], values[3]))
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    return rows


def value_at(rows, t):
    if not rows[0][0] <= t <= rows[-1][0]:
        raise ValueError(f"time {t:g} s lies outside the waveform")
    low, high = 0, len(rows) - 1
    while high - low > 1:
        mid = (low + high) // 2
        if rows[mid][0] <= t:
            low = mid
        else:
            high = mid
    (t0, *v0), (t1, *v1) = rows[low], rows[high]
    share = 0.0 if t1 == t0 else (t - t0) / (t1 - t0)
    return tuple(a + share * (b - a) for a, b in zip(v0, v1))


def decisions(count, rows, vdd, az=False):
    """The wake level read after each of count frames, True for high; a level between fails."""
    decided = []
    for t_decide in decide_times_ns(count, az):
        _, wake = value_at(rows, t_decide * 1e-9)
        if abs(wake - vdd / 2) < 0.2 * vdd:
            raise ValueError(f"wake at {t_decide:.0f} ns is {wake:.3f} V, neither low nor high")
        decided.append(wake > vdd / 2)
    return decided


def score(frames, rows, vdd, az=False):
    """Figures of a run: worst |vint - ideal| in mV, wrong wake decisions, the spread of the
    restart levels in mV, and the errors of each frame in V."""
    errors = [value_at(rows, t * 1e-9)[0] - frame.ideal()
              for frame, t in zip(frames, sample_times_ns(len(frames), az))]
    wrong = sum(high != frame.wake() for frame, high in zip(frames, decisions(len(frames), rows, vdd, az)))
    restarts = [value_at(rows, t * 1e-9)[0] for t in restart_times_ns(len(frames), az)]
    spread = 1e3 * (max(restarts) - min(restarts))
    return 1e3 * max(abs(e) for e in errors), wrong, spread, errors


def print_score(name, frames, rows, vdd, az):
    worst, wrong, spread, errors = score(frames, rows, vdd, az)
    for f, (error, high) in enumerate(zip(errors, decisions(len(frames), rows, vdd, az))):
        print(f"frame{f}_error_mv = {1e3 * error:.4f}")
        print(f"frame{f}_wake = {int(high)}")
    print(f"error_mv = {worst:.4f}")
    print(f"wake_errors = {wrong}")
    print(f"restart_spread_mv = {spread:.4f}")
    if name in PAIRS:
        pair, first, second = PAIRS[name]
        print(f"{pair} = {1e3 * abs(errors[first] - errors[second]):.4f}")


def main(argv):
    if len(argv) == 1:
        STIMULUS.mkdir(exist_ok=True)
        for name, make in SETS.items():
            (STIMULUS / f"{name}.inc").write_text(stimulus(make()))
        for name in MODE_SETS:
            (STIMULUS / f"{name}_az.inc").write_text(stimulus(SETS[name](), az=True))
        return 0
    usage = f"usage: frames.py | frames.py score {'|'.join(SETS)}[_az] [WAVEFILE VDD]"
    if len(argv) not in (3, 5) or argv[1] != "score":
        print(usage, file=sys.stderr)
        return 2
    try:
        frames, az = frame_set(argv[2])
    except KeyError:
        print(usage, file=sys.stderr)
        return 2
    if len(argv) == 5:
        wave, vdd = argv[3], argv[4]
    else:
        wave, vdd = Path(os.environ["SIGNOFF_DIR"]) / "frame_wave.txt", os.environ["SIGNOFF_VDD"]
    print_score(argv[2].removesuffix("_az"), frames, read_wave(wave), float(vdd), az)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
