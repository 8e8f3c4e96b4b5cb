import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import korrmac  # noqa: E402


def ideal_parameters():
    """Ideal charge transfer: infinite gain, no offset, no fixed charge, no parasitics."""
    return korrmac.Parameters(
        corner="ideal", temp_c=27.0, vcm=0.8, unit_f=100e-15, bit_units=[1, 2, 4],
        feedback_units=28, top_parasitic_f=0.0, sum_parasitic_f=0.0,
        transfer_vint=[0.0, 1.8], transfer_vsum=[0.0, 0.0],
        tap_charge_c={"+": 0.0, "-": 0.0}, reset_charge_c=0.0, ota_noise_v=0.0)


@pytest.mark.parametrize("code, vin, step", [
    (7, 1.0, 0.050), (-7, 1.0, -0.050), (1, 1.0, 0.2 / 28), (4, 0.6, -0.8 / 28),
    (-3, 0.6, 0.6 / 28), (0, 1.0, 0.0)])
def test_one_tap_moves_the_charge_of_its_code(code, vin, step):
    p = ideal_parameters()
    assert korrmac.restart(p) == pytest.approx(0.8, abs=1e-9)
    assert korrmac.tap(p, 0.8, code, vin) - 0.8 == pytest.approx(step, abs=1e-7)


def test_frame_of_ideal_taps_is_the_dot_product():
    p = ideal_parameters()
    taps = [(7, 1.0), (-3, 0.7), (5, 0.65), (0, 1.0), (-7, 0.9), (2, 0.8), (6, 0.95), (-1, 0.6)]
    assert korrmac.frame(p, taps)[-1] == pytest.approx(korrmac.ideal(0.8, taps), abs=1e-7)


def test_offset_reaches_vint_through_reset_and_every_tap():
    p = replace(ideal_parameters(), transfer_vsum=[1e-3, 1e-3])
    taps = [(7, 0.8)] * 8
    assert korrmac.frame(p, taps)[-1] - 0.8 == pytest.approx(korrmac.offset_gain(p) * 1e-3, rel=1e-6)
    assert korrmac.offset_gain(p) == pytest.approx(3.0)


def test_fixed_charge_of_a_tap_lowers_vint():
    p = replace(ideal_parameters(), tap_charge_c={"+": 28e-15, "-": 28e-15})
    assert korrmac.tap(p, 0.8, 7, 0.8) - 0.8 == pytest.approx(-0.01, abs=1e-7)


def test_finite_gain_shortens_the_step():
    gain = 1000.0
    p = replace(ideal_parameters(), transfer_vint=[0.0, 1.8], transfer_vsum=[0.8 / gain, -1.0 / gain])
    step = korrmac.tap(p, 0.8, 7, 1.0) - 0.8
    assert 0.0495 < step < 0.05


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    korrmac.save(ideal_parameters(), path)
    assert korrmac.load(path) == ideal_parameters()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        korrmac.load(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", [
    lambda raw: raw.pop("feedback_units"),
    lambda raw: raw.update(unit_f="100f"),
    lambda raw: raw.update(reset_charge_c=math.nan),
    lambda raw: raw.update(transfer_vint=[1.8, 0.0]),
    lambda raw: raw.update(extra=1),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "parameters.json"
    korrmac.save(ideal_parameters(), path)
    raw = json.loads(path.read_text())
    garble(raw)
    path.write_text(json.dumps(raw))
    with pytest.raises((ValueError, TypeError)):
        korrmac.load(path)


def test_truncated_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    korrmac.save(ideal_parameters(), path)
    path.write_text(path.read_text()[:40])
    with pytest.raises(ValueError):
        korrmac.load(path)


def test_fitted_charges_give_back_the_levels_they_came_from():
    p = replace(ideal_parameters(), transfer_vsum=[2e-4, -1.6e-4], sum_parasitic_f=180e-15, top_parasitic_f=15e-15)
    p = replace(p, reset_charge_c=korrmac.reset_charge(p, 0.7995))
    assert korrmac.restart(p) == pytest.approx(0.7995, abs=1e-9)
    p = replace(p, tap_charge_c={"+": korrmac.tap_charge(p, 0.80, 0.7997), "-": 0.0})
    assert korrmac.tap(p, 0.80, 7, 0.8) == pytest.approx(0.7997, abs=1e-9)
