"""Model bench: the model's parameters from block simulations at one corner, then the
reference frames on transistors against the model.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set. It exits non-zero when a simulation fails.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import frames  # noqa: E402
import korrmac  # noqa: E402

UNIT = "sky130_fd_pr__cap_mim_m3_1"
NOISE_BAND = (1e3, 1e9)
PARK_SPAN = 0.02


class SimulationError(RuntimeError):
    pass


def array_capacitors(netlist):
    """Unit counts of the weight bits and of Cf, the unit's size, and the wiring estimates
    on the top plate and the summing node, read from the korrmac_array subcircuit."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt korrmac_array .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SimulationError(f"{netlist}: no korrmac_array subcircuit")
    units = {}
    sizes = set()
    wiring = {"top": 0.0, "sum": 0.0}
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower().startswith("x") and UNIT in line:
            pair = (fields[1], fields[2])
            units[pair] = units.get(pair, 0) + 1
            size = dict(f.split("=") for f in fields[4:] if "=" in f)
            sizes.add((size.get("w"), size.get("l")))
        elif fields[0].lower().startswith("c") and len(fields) == 4 and fields[1] in wiring:
            wiring[fields[1]] += spice_number(fields[3])
    if len(sizes) != 1:
        raise SimulationError(f"array capacitors are not all one unit: {sorted(sizes)}")
    bits = [units.get(("top", f"plate{b}"), 0) for b in range(korrmac.BITS)]
    feedback = units.get(("cfs", "cfo"), 0)
    if min(bits) == 0 or feedback == 0:
        raise SimulationError(f"array capacitors not found: bits {bits}, Cf {feedback}")
    width, length = sizes.pop()
    return bits, feedback, float(width), float(length), wiring


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SimulationError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def run(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^error|fatal|simulation\(s\) aborted", text, re.M | re.I):
        raise SimulationError(f"{name}: ngspice failed, see {log}")
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
    return {key: float(value) for key, value in figures.items()}


def header(vdd):
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f"vdd vdd 0 {vdd}\n")


def units(name, count, top, bottom, width, length):
    return "".join(f"x{name}{k} {top} {bottom} {UNIT} w={width} l={length}\n" for k in range(count))


def core_deck(vdd, vcm, bits, feedback, width, length):
    """The OTA's transfer and input capacitance in the open loop, the unit capacitor, and
    the closed-loop output noise of the transfer phase."""
    return f"""korrmac model: core transfer, capacitance and noise
{header(vdd)}
* open loop, servo frozen at the input that holds out at vcm
iref 0 iref 10u
vvcmref vcmref 0 {vcm}
xdut vdd 0 iref 0 inn out vcmref out azs 0 vdd vdd korrmac_core
cload out 0 50f
vset set 0 {vcm}
eservo inn hold out set 100
vhold hold 0 dc 0 ac 0

* output held at vcm as by the park, input swept about its balance
iref3 0 iref3 10u
xpark vdd 0 iref3 0 innpark outpark vcmref outpark azspark 0 vdd vdd korrmac_core
vparkout outpark 0 {vcm}
vparkin innpark 0 0

* one unit capacitor
vunit unit 0 dc 0 ac 1
{units('unit', 1, 'unit', '0', width, length)}
* transfer phase: Cf from out to the summing node, the top plate on it, bottom plates at vcm
* noiseless megaohm resistors only set the operating point
iref2 0 iref2 10u
xloop vdd 0 iref2 0 sumloop outloop vcmref outloop azsloop 0 vdd vdd korrmac_core
cloadloop outloop 0 50f
{units('cf', feedback, 'sumloop', 'outloop', width, length)}{units('ctop', sum(bits), 'toploop', '0', width, length)}
vtopjoin toploop sumloop dc 0
rfeed outloop sumloop 1g noisy=0
rset sumloop setloop 1g noisy=0
vsetloop setloop 0 dc {-vcm} ac 0
.option sparse

.control
set num_threads=1

* transfer over the output swing and a little beyond, the servo holding out at vset
dc vset {vcm - 0.5} {vcm + 0.5} 5m
wrdata transfer.txt v(inn) v(out)

* current out of the OTA into the park
dc vparkin {-PARK_SPAN} {PARK_SPAN} {PARK_SPAN / 100}
wrdata park.txt i(vparkout)

op
let inn_op = v(inn)
alter eservo gain = 0
alter vhold dc = $&inn_op
op
let out_op = v(out)
if abs(out_op - {vcm}) > 1m
  echo "error: output at $&out_op V, not {vcm} V"
  quit 1
end
let loop_op = v(outloop)
echo "loop_out_v = $&loop_op"

* input and unit capacitance at 100 kHz
alter vhold ac = 1
ac lin 1 100k 100k
let cin = -imag(i(vhold)) / (2 * pi * 100k)
let cunit = -imag(i(vunit)) / (2 * pi * 100k)
echo "input_f = $&cin"
echo "unit_f = $&cunit"
alter vhold ac = 0

* closed-loop output noise of the transfer phase
alter vsetloop ac = 1
noise v(outloop) vsetloop dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1
let vn = onoise_total
echo "loop_noise_v = $&vn"
.endc
.end
"""


def cell_deck(vdd, stimulus, stop_ns):
    text = (ROOT / "benches" / "fixture.inc").read_text().replace("$ROOT", str(ROOT))
    text = re.sub(r"^\.param\s+vcm_source_ohm\s*=.*$", f".param vcm_source_ohm={vcm_source_ohm(text):g}",
                  text, flags=re.M | re.I)
    return f"""korrmac model: the cell from the reset
{header(vdd)}
.include {ROOT / 'blocks' / 'korrmac.spice'}
.include {stimulus}
{text}
.control
set num_threads=1
save vint wake
tran 0.5n {stop_ns:.0f}n
wrdata frame_wave.txt v(vint) v(wake)
.endc
.end
"""


def read_transfer(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields:
            rows.append((float(fields[3]), float(fields[1])))
    rows.sort()
    vint, vsum = [], []
    for out, inn in rows:
        if not vint or out > vint[-1] + 1e-7:
            vint.append(out)
            vsum.append(inn)
    if len(vint) < 10:
        raise SimulationError(f"{path}: too few points in the OTA transfer")
    return vint, vsum


def read_park(path, balance):
    """Ipark against the input beyond the balance point of the transfer."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields:
            rows.append((float(fields[0]) - balance, float(fields[1])))
    rows.sort()
    if len(rows) < 10:
        raise SimulationError(f"{path}: too few points in the park current")
    return [x for x, _ in rows], [i for _, i in rows]


def vcm_source_ohm(fixture_text):
    """The bench's source impedance of vcm: the fixture's default unless signoff sets it."""
    if "SIGNOFF_VCM_SOURCE_OHM" in os.environ:
        return spice_number(os.environ["SIGNOFF_VCM_SOURCE_OHM"])
    found = re.findall(r"^\.param\s+vcm_source_ohm\s*=\s*(\S+)", fixture_text, re.M | re.I)
    if len(found) != 1:
        raise SimulationError("the fixture sets no single vcm_source_ohm")
    return spice_number(found[0])


def level(rows, t_ns):
    return frames.value_at(rows, t_ns * 1e-9)[0]


# zero input, so that every step is a fixed charge. Slot 0 is +7 in one frame and -7 in
# the other, and the later slots hold both signs.
CALIBRATION_CODES = ([7, 7, -7, -7, 7, -7, 0, 0], [-7, -7, 7, 7, -7, 7, 0, 0])

# the second frame is needed up to its first tap only
CALIBRATION_STOP_NS = frames.slot_start_ns(1, 1)


def calibration_frames(vcm, codes=CALIBRATION_CODES):
    return [frames.Frame(vcm + 0.2, tuple((code, vcm) for code in row)) for row in codes]


def fit_charges(p, calibration, rows, stop_ns):
    """q_reset, and q_first and q_tap of each sign, from the zero-input frames run back to
    back from one reset, using every tap sampled before stop_ns.

    q_reset comes from the first restart. Each frame restarts from its own reset, so slot 0
    of each frame gives q_first, and the later slots with a code give q_tap."""
    restarts = frames.restart_times_ns(len(calibration))
    first, later = {"+": [], "-": []}, {"+": [], "-": []}
    for f, frame in enumerate(calibration):
        if restarts[f] > stop_ns:
            break
        previous = level(rows, restarts[f])
        for slot, (code, _) in enumerate(frame.taps):
            t = frames.slot_start_ns(f, slot) + frames.SAMPLE_NS
            if t > stop_ns:
                break
            now = level(rows, t)
            if code:
                found = first if slot == 0 else later
                found["-" if code < 0 else "+"].append(korrmac.tap_charge(p, previous, now))
            previous = now

    means = []
    for name, found in (("first-tap", first), ("tap", later)):
        empty = [sign for sign, q in found.items() if not q]
        if empty:
            raise SimulationError(f"calibration gave no {name} charge for sign {', '.join(empty)}")
        means.append({sign: sum(q) / len(q) for sign, q in found.items()})
    return korrmac.reset_charge(p, level(rows, restarts[0])), *means


def sign_frames(vcm):
    """Code +1 at vcm + 0.2 V and code -1 at vcm - 0.2 V on every tap, of equal ideal output."""
    return [[(1, vcm + 0.2)] * korrmac.TAPS, [(-1, vcm - 0.2)] * korrmac.TAPS]


def sign_split(p):
    """Error of the +1 frame less that of the -1 frame."""
    plus, minus = (korrmac.frame(p, taps)[-1] - korrmac.ideal(p.vcm, taps) for taps in sign_frames(p.vcm))
    return plus - minus


def compare(p, reference, rows):
    """Largest |model - transistors| at vint over every restart and every tap of the frames."""
    worst = 0.0
    restart = korrmac.restart(p)
    for f, frame in enumerate(reference):
        worst = max(worst, abs(level(rows, frames.restart_times_ns(len(reference))[f]) - restart))
        levels = korrmac.frame(p, frame.taps)
        for slot, value in enumerate(levels):
            t = frames.slot_start_ns(f, slot) + frames.SAMPLE_NS
            worst = max(worst, abs(level(rows, t) - value))
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vcm = frames.VCM
    bits, feedback, width, length, wiring = array_capacitors(os.environ["SIGNOFF_NETLIST"])

    core = run(core_deck(vdd, vcm, bits, feedback, width, length), "core", folder)
    for name in ("input_f", "unit_f", "loop_noise_v", "loop_out_v"):
        if name not in core:
            raise SimulationError(f"core: {name} not printed")
    if abs(core["loop_out_v"] - vcm) > 0.05:
        raise SimulationError(f"core: transfer-phase loop settled at {core['loop_out_v']:.3f} V")
    vint, vsum = read_transfer(folder / "transfer.txt")
    park_input, park_current = read_park(folder / "park.txt", korrmac.interpolate(vint, vsum, vcm, "OTA transfer"))
    fixture = (ROOT / "benches" / "fixture.inc").read_text()

    p = korrmac.Parameters(
        corner=os.environ["SIGNOFF_CORNER"], temp_c=temp, vcm=vcm, unit_f=core["unit_f"],
        bit_units=bits, feedback_units=feedback, top_parasitic_f=wiring["top"],
        sum_parasitic_f=wiring["sum"] + core["input_f"], transfer_vint=vint, transfer_vsum=vsum,
        tap_charge_c={"+": 0.0, "-": 0.0}, first_tap_charge_c={"+": 0.0, "-": 0.0}, reset_charge_c=0.0,
        park_input_v=park_input, park_current_a=park_current, vcm_source_ohm=vcm_source_ohm(fixture),
        ota_noise_v=core["loop_noise_v"], notes={"noise_band_hz": list(NOISE_BAND)})
    korrmac.check(p)

    # fixed charges from the zero-input frames
    calibration = calibration_frames(vcm)
    (folder / "calibration.inc").write_text(frames.stimulus(calibration))
    run(cell_deck(vdd, folder / "calibration.inc", CALIBRATION_STOP_NS), "calibration", folder)
    wave = frames.read_wave(folder / "frame_wave.txt")
    (folder / "frame_wave.txt").rename(folder / "calibration_wave.txt")
    fitted = fit_charges(p, calibration, wave, CALIBRATION_STOP_NS)
    p.reset_charge_c, p.first_tap_charge_c, p.tap_charge_c = fitted
    korrmac.check(p)
    korrmac.save(p, folder / "model_parameters.json")

    # reference frames on transistors
    reference = frames.reference()
    stimulus = ROOT / "benches" / "stimulus" / "reference.inc"
    run(cell_deck(vdd, stimulus, frames.stop_ns(len(reference))), "reference", folder)
    rows = frames.read_wave(folder / "frame_wave.txt")
    delta = compare(p, reference, rows)

    levels = korrmac.frame(p, reference[0].taps)
    errors = [korrmac.frame(p, frame.taps)[-1] - korrmac.ideal(vcm, frame.taps) for frame in reference]
    gain = slope(p)
    offset_only = replace(p, transfer_vsum=[korrmac.vsum(p, vcm)] * len(p.transfer_vint))
    gain_term = levels[-1] - korrmac.frame(offset_only, reference[0].taps)[-1]
    ktc, ota, total = korrmac.noise(p)
    print(f"delta_mv = {1e3 * delta:.4f}")
    print(f"error_mv = {1e3 * max(abs(e) for e in errors):.4f}")
    print(f"full_scale_mv = {1e3 * (levels[-1] - vcm):.3f}")
    print(f"ota_gain_db = {20 * math.log10(gain):.2f}")
    print(f"gain_term_mv = {1e3 * gain_term:.4f}")
    print(f"ota_offset_uv = {1e6 * korrmac.vsum(p, vcm):.2f}")
    print(f"tap_charge_positive_fc = {1e15 * p.tap_charge_c['+']:.4f}")
    print(f"tap_charge_negative_fc = {1e15 * p.tap_charge_c['-']:.4f}")
    print(f"first_tap_charge_positive_fc = {1e15 * p.first_tap_charge_c['+']:.4f}")
    print(f"first_tap_charge_negative_fc = {1e15 * p.first_tap_charge_c['-']:.4f}")
    print(f"sign_split_mv = {1e3 * sign_split(p):.4f}")
    print(f"reset_charge_fc = {1e15 * p.reset_charge_c:.4f}")
    print(f"unit_ff = {1e15 * p.unit_f:.3f}")
    print(f"offset_gain = {korrmac.offset_gain(p):.4f}")
    print(f"park_conductance_us = {1e6 * korrmac.park_conductance(p):.2f}")
    print(f"park_shift_mv = {1e3 * korrmac.park_shift(p):.4f}")
    print(f"noise_ktc_uv = {1e6 * ktc:.2f}")
    print(f"noise_ota_uv = {1e6 * ota:.2f}")
    print(f"noise_uv = {1e6 * total:.2f}")
    return 0


def slope(p):
    """|d vint / d vsum| at vcm, the OTA's gain."""
    low, high = p.vcm - 0.01, p.vcm + 0.01
    return abs((high - low) / (korrmac.vsum(p, high) - korrmac.vsum(p, low)))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, ArithmeticError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
