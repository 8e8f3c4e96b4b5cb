"""Model bench: the model's parameters from block simulations at one corner, then the
reference frames on transistors against the model, with az low and in the auto-zero mode.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set. It exits non-zero when a simulation fails.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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

# offset put in series with the OTA's input to read the share that the az loop leaves
INJECTED_OFFSET_V = 2e-3
AZ_CYCLES = 4
FRAME_AZ_NS = (korrmac.TAPS + 1) * frames.SLOT_NS
# the az switch may move the storage node by this much between the last two cycles
AZ_SETTLED_V = 5e-6

# cell decks at once, as many as the CI machine has cores
PARALLEL_DECKS = 2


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
    # a logic model that Icarus cannot open leaves the cell running with its controls stuck
    if result.returncode != 0 or re.search(r"^error|fatal|simulation\(s\) aborted|unable to open", text, re.M | re.I):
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


def pwl(points):
    return "pwl(" + " ".join(f"{t:.1f}n {v:g}" for t, v in points) + ")"


def autozero_deck(vdd, vcm):
    """The az loop on the core over slot-R cycles, once with +2 mV and once with -2 mV in
    series with the OTA's input, then the residual input offset of each with the storage
    node forced to its mean level over the taps of the last cycle."""
    join, park = [(0.0, 0.0)], [(0.0, 0.0), (10.0, 0.0), (11.0, 1.0)]
    for cycle in range(AZ_CYCLES):
        start = cycle * FRAME_AZ_NS
        join += [(start + 500, 0), (start + 502, vdd), (start + 940, vdd), (start + 942, 0)]
        park += [(start + 501, 1), (start + 502, 0), (start + 950, 0), (start + 951, 1)]
    stop = AZ_CYCLES * FRAME_AZ_NS
    last, before = stop - FRAME_AZ_NS, stop - 2 * FRAME_AZ_NS
    cores = ""
    measures = ""
    for name, offset in (("plus", INJECTED_OFFSET_V), ("minus", -INJECTED_OFFSET_V)):
        cores += f"""
i{name} 0 iref_{name} 10u
vin_{name} inp_{name} 0 dc {offset:g}
x{name} vdd 0 iref_{name} inp_{name} inn_{name} out_{name} vcm out_{name} azs_{name} az_n az_p 0 korrmac_core
cload_{name} out_{name} 0 70f
spark_{name} out_{name} vcm park 0 park_switch
eservo_{name} inn_{name} 0 out_{name} set 0
sforce_{name} azs_{name} force_{name} control 0 force_switch
vforce_{name} force_{name} 0 dc {vcm}
.ic v(azs_{name})={vcm}
"""
        measures += f"""
let stored_{name} = 1e30
let stored_{name}_before = 1e30
meas tran stored_{name} avg v(azs_{name}) from={last + frames.SLOT_NS:.0f}n to={stop:.0f}n
meas tran stored_{name}_before avg v(azs_{name}) from={before + frames.SLOT_NS:.0f}n to={last:.0f}n
if stored_{name} > 1e29 or stored_{name}_before > 1e29
  echo "error: storage node measure failed"
  quit 1
end
echo "stored_{name}_v = $&stored_{name}"
echo "stored_{name}_before_v = $&stored_{name}_before"
"""
    forces = "".join(f"alter vforce_{name} dc = $&stored_{name}\nalter eservo_{name} gain = 1000\n"
                     for name in ("plus", "minus"))
    return f"""korrmac model: auto-zero loop of the core over slot-R cycles
{header(vdd)}
vvcm vcm 0 {vcm}

* az_join as the logic gives it in p2e of slot R, through the drive's own make delay
vjoin join 0 {pwl(join)}
xjoin_late join join_late vdd 0 korrmac_drive_late
xjoin_off join join_late 0 0 vdd vdd az_off sky130_fd_sc_hd__nand2_1
xaz_n az_off 0 0 vdd vdd az_n sky130_fd_sc_hd__inv_2
xaz_p az_n 0 0 vdd vdd az_p sky130_fd_sc_hd__inv_2

* The park holds vint on vcm except from the rise to the fall of p2 in slot R. Left open,
* the OTA would drive vint to a rail between cycles, where the az switch leaks into the
* storage node, while in the cell vint stays within vcm +- 0.4 V.
vpark park 0 {pwl(park)}
.model park_switch sw vt=0.5 vh=0.1 ron=500 roff=1e13

* servos and storage forces are off until the operating point
vset set 0 {vcm}
vcontrol control 0 dc 0
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
{cores}
.control
set num_threads=1
save azs_plus azs_minus out_plus out_minus inn_plus inn_minus
tran 0.5n {stop:.0f}n 0 5n
{measures}
* input that holds out at vcm with the stored level on the auxiliary pair
{forces}alter vcontrol dc = 1
op
if abs(v(out_plus) - {vcm}) > 1m or abs(v(out_minus) - {vcm}) > 1m
  echo "error: servo did not hold the outputs at {vcm} V"
  quit 1
end
let residual_plus = v(inn_plus)
let residual_minus = v(inn_minus)
echo "residual_plus_v = $&residual_plus"
echo "residual_minus_v = $&residual_minus"
.endc
.end
"""


def auto_zero_residual(figures):
    """r0 and k from the residual input offsets of the two runs of the az loop deck."""
    names = ["residual_plus_v", "residual_minus_v", "stored_plus_v", "stored_plus_before_v",
             "stored_minus_v", "stored_minus_before_v"]
    absent = [name for name in names if name not in figures]
    if absent:
        raise SimulationError(f"autozero: {', '.join(absent)} not printed")
    for name in ("plus", "minus"):
        drift = figures[f"stored_{name}_v"] - figures[f"stored_{name}_before_v"]
        if abs(drift) > AZ_SETTLED_V:
            raise SimulationError(f"autozero: storage node still moves {1e6 * drift:.1f} uV a cycle")
    plus, minus = figures["residual_plus_v"], figures["residual_minus_v"]
    return (plus + minus) / 2, (plus - minus) / (2 * INJECTED_OFFSET_V)


def cell_fixture(az=False):
    """The fixture's text, with its includes inlined because ngspice leaves $ROOT unexpanded
    in an included file, the bench's vcm source, and the mode pin."""
    text = (ROOT / "benches" / "fixture.inc").read_text()
    text = re.sub(r"^\.include\s+\$ROOT/(\S+)\s*$", lambda found: (ROOT / found.group(1)).read_text(), text,
                  flags=re.M | re.I)
    text = text.replace("$ROOT", str(ROOT))
    text = re.sub(r"^\.param\s+vcm_source_ohm\s*=.*$", f".param vcm_source_ohm={vcm_source_ohm(text):g}",
                  text, flags=re.M | re.I)
    text, found = re.subn(r"^\.param\s+az_mode\s*=.*$", f".param az_mode={int(az)}", text, flags=re.M | re.I)
    if found != 1:
        raise SimulationError(f"the fixture sets az_mode {found} times, not once")
    return text


def cell_deck(vdd, stimulus, stop_ns, az=False, wave="frame_wave.txt"):
    title = "the cell in the auto-zero mode" if az else "the cell from the reset"
    return f"""korrmac model: {title}
{header(vdd)}
.include {ROOT / 'blocks' / 'korrmac.spice'}
.include {stimulus}
{cell_fixture(az)}
.control
set num_threads=1
save vint wake
* The step limit of 5 ns instead of the default 0.5 ns moves the frame errors by 0.011 mV
* at most against the default and takes less than half the time.
tran 0.5n {stop_ns:.0f}n 0 5n
wrdata {wave} v(vint) v(wake)
.endc
.end
"""


def run_all(decks, folder):
    """Run (deck text, name) pairs, PARALLEL_DECKS at once; the first failure is raised."""
    with ThreadPoolExecutor(max_workers=PARALLEL_DECKS) as pool:
        jobs = [pool.submit(run, text, name, folder) for text, name in decks]
        return [job.result() for job in jobs]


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
CALIBRATION_STOP_AZ_NS = frames.slot_start_ns(1, 1, az=True)


def calibration_frames(vcm, codes=CALIBRATION_CODES):
    return [frames.Frame(vcm + 0.2, tuple((code, vcm) for code in row)) for row in codes]


def fit_charges(p, calibration, rows, stop_ns, az=False):
    """q_reset, and q_first and q_tap of each sign, from the zero-input frames run back to
    back from one reset, using every tap sampled before stop_ns. az takes the mode's timing,
    and p is then the mode's view of the parameters (korrmac.auto_zero).

    q_reset comes from the first restart. Each frame restarts from its own reset, so slot 0
    of each frame gives q_first, and the later slots with a code give q_tap."""
    restarts = frames.restart_times_ns(len(calibration), az)
    first, later = {"+": [], "-": []}, {"+": [], "-": []}
    for f, frame in enumerate(calibration):
        if restarts[f] > stop_ns:
            break
        previous = level(rows, restarts[f])
        for slot, (code, _) in enumerate(frame.taps):
            t = frames.slot_start_ns(f, slot, az) + frames.SAMPLE_NS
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


def mode_change(errors_low, errors_az):
    """Largest change of a frame's error from az low to az high, and how far the worst error
    with az high exceeds the worst with az low (zero where it is lower)."""
    shift = max(abs(high - low) for high, low in zip(errors_az, errors_low, strict=True))
    excess = max(0.0, max(map(abs, errors_az)) - max(map(abs, errors_low)))
    return shift, excess


def compare(p, reference, rows, az=False):
    """Largest |model - transistors| at vint over every restart and every tap of the frames.
    In the mode (az) p is the mode's view of the parameters."""
    worst = 0.0
    restart = korrmac.restart(p)
    for f, frame in enumerate(reference):
        worst = max(worst, abs(level(rows, frames.restart_times_ns(len(reference), az)[f]) - restart))
        levels = korrmac.frame(p, frame.taps)
        for slot, value in enumerate(levels):
            t = frames.slot_start_ns(f, slot, az) + frames.SAMPLE_NS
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

    # residual offset of the az loop
    loop = run(autozero_deck(vdd, vcm), "autozero", folder)
    p.az_residual_v, p.az_residual_fraction = auto_zero_residual(loop)
    p.az_reset_charge_c = 0.0
    p.az_first_tap_charge_c, p.az_tap_charge_c = {"+": 0.0, "-": 0.0}, {"+": 0.0, "-": 0.0}
    korrmac.check(p)

    # calibration and reference frames in both modes, the longest runs first
    calibration = calibration_frames(vcm)
    (folder / "calibration.inc").write_text(frames.stimulus(calibration))
    (folder / "calibration_az.inc").write_text(frames.stimulus(calibration, az=True))
    reference = frames.reference()
    stimulus = ROOT / "benches" / "stimulus"
    run_all([
        (cell_deck(vdd, stimulus / "reference_az.inc", frames.stop_ns(len(reference), az=True), True,
                   "frame_az_wave.txt"), "reference_az"),
        (cell_deck(vdd, stimulus / "reference.inc", frames.stop_ns(len(reference))), "reference"),
        (cell_deck(vdd, folder / "calibration_az.inc", CALIBRATION_STOP_AZ_NS, True, "calibration_az_wave.txt"),
         "calibration_az"),
        (cell_deck(vdd, folder / "calibration.inc", CALIBRATION_STOP_NS, False, "calibration_wave.txt"),
         "calibration")], folder)

    # fixed charges from the zero-input frames
    wave = frames.read_wave(folder / "calibration_wave.txt")
    p.reset_charge_c, p.first_tap_charge_c, p.tap_charge_c = fit_charges(p, calibration, wave, CALIBRATION_STOP_NS)
    wave = frames.read_wave(folder / "calibration_az_wave.txt")
    fitted = fit_charges(korrmac.auto_zero(p), calibration, wave, CALIBRATION_STOP_AZ_NS, az=True)
    p.az_reset_charge_c, p.az_first_tap_charge_c, p.az_tap_charge_c = fitted
    korrmac.check(p)
    korrmac.save(p, folder / "model_parameters.json")

    # reference frames on transistors
    rows = frames.read_wave(folder / "frame_wave.txt")
    delta = compare(p, reference, rows)
    rows_az = frames.read_wave(folder / "frame_az_wave.txt")
    delta_az = compare(korrmac.auto_zero(p), reference, rows_az, az=True)
    errors_low = frames.score(reference, rows, vdd)[3]
    worst_az, wrong_az, _, errors_az = frames.score(reference, rows_az, vdd, az=True)
    shift, excess = mode_change(errors_low, errors_az)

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
    print(f"az_delta_mv = {1e3 * delta_az:.4f}")
    print(f"az_frame_error_mv = {worst_az:.4f}")
    print(f"az_error_shift_mv = {1e3 * shift:.4f}")
    print(f"az_error_excess_mv = {1e3 * excess:.4f}")
    worst_low = max(map(abs, errors_low))
    print(f"frame_error_mv = {1e3 * worst_low:.4f}")
    print(f"az_error_change_mv = {worst_az - 1e3 * worst_low:.4f}")
    print(f"az_wake_errors = {wrong_az}")
    print(f"az_residual_uv = {1e6 * p.az_residual_v:.2f}")
    print(f"az_residual_fraction = {p.az_residual_fraction:.4f}")
    print(f"az_offset_gain = {korrmac.offset_gain_az(p):.4f}")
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
