"""Charge model of the korrmac integrator: vint after each tap, and its noise estimate.

Charge is conserved on the summing node {sum, cfs} and on the floating top plate of the
weight array. With Cf from cfs to vint, Ctop = 7 Cu on the top plate (plus its wiring Cpt),
Cps on the summing node, and the OTA holding the summing node at vsum(vint), one tap gives

    Cf (vint' - vint) = s Cb (vin - vcm) + (Ctop + Cpt) vsum(vint')
                        + (Cf + Cps) (vsum(vint') - vsum(vint)) - q_tap

where Cb is the capacitance of the bits set in the code and s its sign. vsum(vint) is the
OTA's input as a function of its output, offset and finite gain together. q_tap is a fixed
charge kept by the sign of the code. The first tap after the reset (slot 0 of a frame that
starts from the reset level) has the same equation with a fixed charge of its own, q_first,
also by sign, in place of q_tap. The reset ties cfs to vss and cfo to vcm, then lets the
summing node settle, so that

    vint0 = vcm + Rvcm Ipark + (1 + Cps / Cf) vsum(vint0) - q_reset / Cf.

Ipark is the current that the OTA drives into the park while both its inputs sit at vss. It
flows out through the source impedance Rvcm of vcm, so the cfo tie stores vcm + Rvcm Ipark
on Cf. It is read from the OTA with its output held at vcm, as a function of the input
beyond the one that balances it, which is -vsum(vcm) in the reset.

In the auto-zero mode (pin az high) each frame starts with a reset slot R, in which the
auxiliary loop stores the OTA's offset on Caz. Through the frame the OTA then has the
residual input offset

    Vres = r0 + k Vos

where r0 is the residual of the OTA without mismatch and k the share of an added offset Vos
that the loop leaves, both from a block simulation of the loop at the corner. The mode's
transfer is the az-low one moved so that it holds vint at vcm with Vres at its input,

    vsum_az(vint) = vsum(vint) - vsum(vcm) + r0,

and a part whose offset differs by Vos from the nominal has r0 + k Vos in place of r0. The
cfo tie opens at the fall of p2 of slot R, long after the park has opened, so Cf stores vcm
itself:

    vint0 = vcm + (1 + Cps / Cf) vsum_az(vint0) - q_reset_az / Cf.

The taps follow the tap equation with vsum_az and the mode's own fixed charges, q_first_az
in slot 0 and q_tap_az later, all from a calibration run in the mode. An added offset Vos
reaches vint as

    k (1 + Cps / Cf + 8 (Ctop + Cpt) / Cf) Vos.

A parameter set without the mode's fields (all None) still serves the az-low model.
"""

import json
import math
from bisect import bisect_left
from dataclasses import MISSING, asdict, dataclass, field, replace

BOLTZMANN = 1.380649e-23
TAPS = 8
BITS = 3


@dataclass
class Parameters:
    corner: str
    temp_c: float
    vcm: float
    unit_f: float                   # Cu
    bit_units: list                 # units of bits 0, 1 and 2
    feedback_units: int             # Cf / Cu
    top_parasitic_f: float          # Cpt
    sum_parasitic_f: float          # Cps, with the OTA's input
    transfer_vint: list             # OTA output, ascending
    transfer_vsum: list             # OTA input at that output, inp at vss
    tap_charge_c: dict              # q_tap by sign of the code, "+" and "-"
    first_tap_charge_c: dict        # q_first, the same for the first tap after the reset
    reset_charge_c: float           # q_reset
    park_input_v: list              # OTA input beyond balance, ascending
    park_current_a: list            # Ipark at that input, out of the OTA
    vcm_source_ohm: float           # Rvcm
    ota_noise_v: float              # closed-loop output noise of the transfer phase, rms
    notes: dict = field(default_factory=dict)
    az_residual_v: float = None         # r0
    az_residual_fraction: float = None  # k
    az_reset_charge_c: float = None     # q_reset_az
    az_first_tap_charge_c: dict = None  # q_first_az by sign
    az_tap_charge_c: dict = None        # q_tap_az by sign

    @property
    def cf(self):
        return self.feedback_units * self.unit_f

    @property
    def ctop(self):
        return sum(self.bit_units) * self.unit_f

    def cb(self, code):
        return sum(units for bit, units in enumerate(self.bit_units) if abs(code) >> bit & 1) * self.unit_f


FIELDS = {name for name in Parameters.__dataclass_fields__}
REQUIRED = {name for name, spec in Parameters.__dataclass_fields__.items()
            if spec.default is MISSING and spec.default_factory is MISSING}
AUTO_ZERO_FIELDS = ("az_residual_v", "az_residual_fraction", "az_reset_charge_c", "az_first_tap_charge_c",
                    "az_tap_charge_c")


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(asdict(parameters), handle, indent=1, sort_keys=True)


def load(path):
    """Parameters from a file written by save; anything missing, extra or not finite fails."""
    with open(path) as handle:
        raw = json.load(handle)
    if not isinstance(raw, dict):
        raise ValueError(f"{path}: not a parameter set")
    missing = REQUIRED - set(raw)
    extra = set(raw) - FIELDS
    if missing or extra:
        raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(extra)}")
    parameters = Parameters(**raw)
    check(parameters)
    return parameters


def check(p):
    for charges in (p.tap_charge_c, p.first_tap_charge_c):
        if not isinstance(charges, dict) or set(charges) != {"+", "-"}:
            raise ValueError("fixed charges need exactly the signs + and -")
    numbers = [p.temp_c, p.vcm, p.unit_f, p.top_parasitic_f, p.sum_parasitic_f,
               p.reset_charge_c, p.ota_noise_v, p.vcm_source_ohm, *p.transfer_vint, *p.transfer_vsum,
               *p.park_input_v, *p.park_current_a]
    numbers += [charges[sign] for charges in (p.tap_charge_c, p.first_tap_charge_c) for sign in "+-"]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
        raise ValueError("parameter not a finite number")
    if p.unit_f <= 0 or p.feedback_units <= 0 or len(p.bit_units) != BITS or min(p.bit_units) <= 0:
        raise ValueError("capacitor units must be positive, one count a bit")
    if p.top_parasitic_f < 0 or p.sum_parasitic_f < 0 or p.ota_noise_v < 0:
        raise ValueError("parasitics and noise cannot be negative")
    if len(p.transfer_vint) < 2 or len(p.transfer_vint) != len(p.transfer_vsum):
        raise ValueError("the OTA transfer needs two or more points")
    if any(b <= a for a, b in zip(p.transfer_vint, p.transfer_vint[1:])):
        raise ValueError("the OTA transfer must rise")
    if len(p.park_input_v) < 2 or len(p.park_input_v) != len(p.park_current_a):
        raise ValueError("the park current needs two or more points")
    if any(b <= a for a, b in zip(p.park_input_v, p.park_input_v[1:])):
        raise ValueError("the park current's inputs must rise")
    if p.vcm_source_ohm < 0:
        raise ValueError("the vcm source impedance cannot be negative")
    check_auto_zero(p)


def has_auto_zero(p):
    return any(getattr(p, name) is not None for name in AUTO_ZERO_FIELDS)


def check_auto_zero(p):
    """The mode's fields are all None, or all set and sound."""
    if not has_auto_zero(p):
        return
    absent = [name for name in AUTO_ZERO_FIELDS if getattr(p, name) is None]
    if absent:
        raise ValueError(f"auto-zero mode incomplete, {', '.join(absent)} not set")
    for charges in (p.az_tap_charge_c, p.az_first_tap_charge_c):
        if not isinstance(charges, dict) or set(charges) != {"+", "-"}:
            raise ValueError("fixed charges of the auto-zero mode need exactly the signs + and -")
    numbers = [p.az_residual_v, p.az_residual_fraction, p.az_reset_charge_c]
    numbers += [charges[sign] for charges in (p.az_tap_charge_c, p.az_first_tap_charge_c) for sign in "+-"]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
        raise ValueError("auto-zero parameter not a finite number")
    if not -1 < p.az_residual_fraction < 1:
        raise ValueError(f"auto-zero residual fraction {p.az_residual_fraction} leaves the whole offset or more")


def interpolate(xs, ys, x, what):
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x:.6f} V lies outside the {what}, {xs[0]:.6f} to {xs[-1]:.6f} V")
    k = min(max(bisect_left(xs, x), 1), len(xs) - 1)
    share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[k - 1] + share * (ys[k] - ys[k - 1])


def vsum(p, vint):
    """OTA input that holds its output at vint, linear between the simulated points."""
    return interpolate(p.transfer_vint, p.transfer_vsum, vint, "OTA transfer")


def park_shift(p):
    """Rvcm Ipark, the step of the cell's vcm that the cfo tie stores in the reset."""
    return p.vcm_source_ohm * interpolate(p.park_input_v, p.park_current_a, -vsum(p, p.vcm), "park current")


def restart(p):
    """vint after the reset."""
    vint = p.vcm
    for _ in range(50):
        new = p.vcm + park_shift(p) + (1 + p.sum_parasitic_f / p.cf) * vsum(p, vint) - p.reset_charge_c / p.cf
        if abs(new - vint) < 1e-9:
            return new
        vint = new
    raise ArithmeticError("reset did not converge")


def tap(p, vint, code, vin, first=False):
    """vint after one tap of a signed code (-7 to 7) at the input vin. first marks the tap
    right after the reset."""
    sign = -1 if code < 0 else 1
    signal = sign * p.cb(code) * (vin - p.vcm)
    charge = (p.first_tap_charge_c if first else p.tap_charge_c)["-" if code < 0 else "+"]
    before = vsum(p, vint)
    new = vint
    for _ in range(50):
        after = vsum(p, new)
        moved = signal + (p.ctop + p.top_parasitic_f) * after + (p.cf + p.sum_parasitic_f) * (after - before) - charge
        updated = vint + moved / p.cf
        if abs(updated - new) < 1e-9:
            return updated
        new = updated
    raise ArithmeticError("tap did not converge")


def tap_charge(p, vint, after):
    """q_tap (or q_first) of a tap at zero input that took vint to after, the tap equation
    solved for q."""
    moved_sum = vsum(p, after)
    return ((p.ctop + p.top_parasitic_f) * moved_sum + (p.cf + p.sum_parasitic_f) * (moved_sum - vsum(p, vint))
            - p.cf * (after - vint))


def reset_charge(p, vint0):
    """q_reset that leaves vint at vint0 after the reset, the reset equation solved for q."""
    return p.cf * (p.vcm + park_shift(p) - vint0) + (p.cf + p.sum_parasitic_f) * vsum(p, vint0)


def frame(p, taps, start=None):
    """vint after each (code, vin) tap of a frame, from the reset level or from start.

    Only a frame from the reset level gives its first tap the first-tap charge. From start,
    every tap is a later one."""
    vint = restart(p) if start is None else start
    levels = []
    for slot, (code, vin) in enumerate(taps):
        vint = tap(p, vint, code, vin, first=start is None and slot == 0)
        levels.append(vint)
    return levels


def ideal(vcm, taps, gain=1.0 / 28.0):
    return vcm + gain * sum(code * (vin - vcm) for code, vin in taps)


def park_conductance(p, step=1e-4):
    """-d Ipark / d input at the reset's input, the OTA's transconductance into the park."""
    x = -vsum(p, p.vcm)
    high = interpolate(p.park_input_v, p.park_current_a, x + step, "park current")
    low = interpolate(p.park_input_v, p.park_current_a, x - step, "park current")
    return -(high - low) / (2 * step)


def offset_gain(p):
    """d vint / d offset over a frame: once through the reset, once through the park current
    on the source impedance of vcm, and once a tap through Ctop."""
    return (1 + p.sum_parasitic_f / p.cf + p.vcm_source_ohm * park_conductance(p)
            + TAPS * (p.ctop + p.top_parasitic_f) / p.cf)


def noise(p, temp_c=None):
    """rms noise at vint after a frame, an estimate, in V, as (kT/C, OTA, total).

    kT/C: the top plate is released twice a tap (from vss and from the summing node), each
    leaving kT (Ctop + Cpt) of charge variance on Cf, and the reset leaves kT Cf.
    OTA: each release from the summing node keeps the OTA's input noise on Ctop, and the
    last sample carries the output noise itself. The closed-loop .noise of the transfer
    phase gives the output noise; ngspice has no periodic noise analysis, so this is an
    estimate and not a simulation of the clocked circuit."""
    kelvin = (p.temp_c if temp_c is None else temp_c) + 273.15
    kt = BOLTZMANN * kelvin
    ctop = p.ctop + p.top_parasitic_f
    ktc = (2 * TAPS * kt * ctop + kt * p.cf) / p.cf ** 2
    noise_gain = 1 + (ctop + p.sum_parasitic_f) / p.cf
    ota = TAPS * (ctop / p.cf / noise_gain) ** 2 * p.ota_noise_v ** 2 + p.ota_noise_v ** 2
    return math.sqrt(ktc), math.sqrt(ota), math.sqrt(ktc + ota)


def require_auto_zero(p):
    if not has_auto_zero(p):
        raise ValueError(f"parameters of {p.corner} hold no auto-zero mode")
    check_auto_zero(p)


def auto_zero(p):
    """Parameters under which the az-low equations describe the auto-zero mode: the transfer
    moved to r0 at vcm, no park term, and the mode's fixed charges."""
    require_auto_zero(p)
    shift = p.az_residual_v - vsum(p, p.vcm)
    return replace(p, transfer_vsum=[v + shift for v in p.transfer_vsum], vcm_source_ohm=0.0,
                   reset_charge_c=p.az_reset_charge_c, first_tap_charge_c=dict(p.az_first_tap_charge_c),
                   tap_charge_c=dict(p.az_tap_charge_c))


def restart_az(p):
    """vint after slot R of the auto-zero mode."""
    return restart(auto_zero(p))


def frame_az(p, taps, start=None):
    """vint after each tap of a frame in the auto-zero mode, as frame() does with az low."""
    return frame(auto_zero(p), taps, start)


def residual_gain_az(p):
    """d vint / d Vres over a frame in the auto-zero mode: once through the reset and once a
    tap through Ctop, with no park term."""
    require_auto_zero(p)
    return 1 + p.sum_parasitic_f / p.cf + TAPS * (p.ctop + p.top_parasitic_f) / p.cf


def offset_gain_az(p):
    """d vint / d Vos over a frame in the auto-zero mode, k times the residual's path."""
    return p.az_residual_fraction * residual_gain_az(p)
