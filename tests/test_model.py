import json
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import frames  # noqa: E402
import korrmac  # noqa: E402


def ideal_parameters():
    """Ideal charge transfer: infinite gain, no offset, no fixed charge, no parasitics."""
    return korrmac.Parameters(
        corner="ideal", temp_c=27.0, vcm=0.8, unit_f=100e-15, bit_units=[1, 2, 4],
        feedback_units=28, top_parasitic_f=0.0, sum_parasitic_f=0.0,
        transfer_vint=[0.0, 1.8], transfer_vsum=[0.0, 0.0],
        tap_charge_c={"+": 0.0, "-": 0.0}, first_tap_charge_c={"+": 0.0, "-": 0.0},
        reset_charge_c=0.0, park_input_v=[-0.02, 0.02], park_current_a=[0.0, 0.0], vcm_source_ohm=0.0,
        ota_noise_v=0.0)


def real_parameters():
    """Finite gain, offset, parasitics and fixed charges near those of the cell at tt."""
    p = replace(ideal_parameters(), transfer_vsum=[2e-4, -1.6e-4], sum_parasitic_f=180e-15,
                top_parasitic_f=15e-15, reset_charge_c=-1.1e-15)
    return replace(p, tap_charge_c={"+": 1.01e-15, "-": 0.97e-15},
                   first_tap_charge_c={"+": 1.46e-15, "-": 1.38e-15})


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


def test_first_tap_alone_takes_the_first_tap_charge():
    p = replace(ideal_parameters(), first_tap_charge_c={"+": 28e-15, "-": 28e-15})
    assert korrmac.frame(p, [(7, 0.8), (-7, 0.8), (7, 0.8)]) == pytest.approx([0.79] * 3, abs=1e-7)
    p = replace(ideal_parameters(), tap_charge_c={"+": 28e-15, "-": 28e-15})
    assert korrmac.frame(p, [(7, 0.8), (-7, 0.8), (7, 0.8)]) == pytest.approx([0.8, 0.79, 0.78], abs=1e-7)


def test_frame_from_a_start_level_has_no_first_tap():
    p = replace(ideal_parameters(), first_tap_charge_c={"+": 28e-15, "-": 28e-15})
    assert korrmac.frame(p, [(7, 0.8), (-7, 0.8)], start=0.8) == pytest.approx([0.8, 0.8], abs=1e-7)


def test_sign_frames_agree_when_charges_do_not_depend_on_sign():
    p = replace(real_parameters(), tap_charge_c={"+": 1e-15, "-": 1e-15},
                first_tap_charge_c={"+": 1.5e-15, "-": 1.5e-15})
    plus, minus = bench.sign_frames(p.vcm)
    assert korrmac.ideal(p.vcm, plus) == pytest.approx(korrmac.ideal(p.vcm, minus), abs=1e-12)
    assert bench.sign_split(p) == pytest.approx(0.0, abs=1e-8)
    assert abs(bench.sign_split(real_parameters())) > 1e-5


def calibration_wave(p, calibration, az=False):
    """Rows (time, vint, wake) of the model's own levels at each restart and tap sample."""
    rows = [(0.0, p.vcm, 0.0)]
    restarts = frames.restart_times_ns(len(calibration), az)
    for f, frame in enumerate(calibration):
        rows.append((restarts[f] * 1e-9, korrmac.restart(p), 0.0))
        for slot, value in enumerate(korrmac.frame(p, frame.taps)):
            rows.append(((frames.slot_start_ns(f, slot, az) + frames.SAMPLE_NS) * 1e-9, value, 0.0))
    return rows


@pytest.mark.parametrize("codes", [bench.CALIBRATION_CODES, bench.CALIBRATION_CODES[::-1]])
def test_fit_recovers_the_charges_of_a_calibration_wave(codes):
    p = real_parameters()
    calibration = bench.calibration_frames(p.vcm, codes)
    rows = calibration_wave(p, calibration)
    blank = replace(p, reset_charge_c=0.0, tap_charge_c={"+": 0.0, "-": 0.0},
                    first_tap_charge_c={"+": 0.0, "-": 0.0})
    reset, first, later = bench.fit_charges(blank, calibration, rows, bench.CALIBRATION_STOP_NS)
    assert reset == pytest.approx(p.reset_charge_c, abs=1e-19)
    for sign in "+-":
        assert first[sign] == pytest.approx(p.first_tap_charge_c[sign], abs=1e-19)
        assert later[sign] == pytest.approx(p.tap_charge_c[sign], abs=1e-19)


def test_fit_without_the_second_first_tap_fails():
    p = real_parameters()
    calibration = bench.calibration_frames(p.vcm)
    rows = calibration_wave(p, calibration)
    with pytest.raises(bench.SimulationError, match="first-tap"):
        bench.fit_charges(p, calibration, rows, frames.slot_start_ns(1, 0))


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
    lambda raw: raw.pop("first_tap_charge_c"),
    lambda raw: raw["first_tap_charge_c"].pop("-"),
    lambda raw: raw.update(first_tap_charge_c={"+": math.inf, "-": 0.0}),
    lambda raw: raw.update(first_tap_charge_c=1e-15),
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


def linear_park(p, conductance, ohm):
    """An OTA that drives -conductance times its input beyond balance into the park."""
    return replace(p, park_input_v=[-0.02, 0.02], park_current_a=[0.02 * conductance, -0.02 * conductance],
                   vcm_source_ohm=ohm)


def test_park_current_moves_the_restart_by_its_drop_on_the_vcm_source():
    p = linear_park(replace(ideal_parameters(), transfer_vsum=[1e-3, 1e-3]), 300e-6, 1000.0)
    assert korrmac.park_shift(p) == pytest.approx(1000.0 * 300e-6 * 1e-3, rel=1e-9)
    stiff = replace(p, vcm_source_ohm=0.0)
    assert korrmac.restart(p) - korrmac.restart(stiff) == pytest.approx(0.3e-3, rel=1e-6)


def test_offset_gain_holds_the_park_term():
    for conductance, ohm in ((300e-6, 1000.0), (100e-6, 3300.0)):
        p = linear_park(replace(ideal_parameters(), transfer_vsum=[1e-3, 1e-3]), conductance, ohm)
        assert korrmac.offset_gain(p) == pytest.approx(3.0 + conductance * ohm, rel=1e-6)
        taps = [(7, 0.8)] * 8
        assert korrmac.frame(p, taps)[-1] - 0.8 == pytest.approx(korrmac.offset_gain(p) * 1e-3, rel=1e-6)


def test_reset_charge_round_trip_with_the_park_term():
    p = linear_park(real_parameters(), 300e-6, 1000.0)
    q = korrmac.reset_charge(p, 0.8012)
    assert korrmac.restart(replace(p, reset_charge_c=q)) == pytest.approx(0.8012, abs=1e-9)


def test_park_current_outside_its_sweep_fails():
    p = linear_park(replace(ideal_parameters(), transfer_vsum=[0.05, 0.05]), 300e-6, 1000.0)
    with pytest.raises(ValueError, match="park current"):
        korrmac.restart(p)


def test_vcm_source_comes_from_the_fixture_unless_signoff_sets_it(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCM_SOURCE_OHM", raising=False)
    assert bench.vcm_source_ohm(".param vcm_source_ohm=1k\n") == pytest.approx(1000.0)
    monkeypatch.setenv("SIGNOFF_VCM_SOURCE_OHM", "3.3k")
    assert bench.vcm_source_ohm(".param vcm_source_ohm=1k\n") == pytest.approx(3300.0)
    monkeypatch.delenv("SIGNOFF_VCM_SOURCE_OHM")
    with pytest.raises(bench.SimulationError):
        bench.vcm_source_ohm("rvcm vcm_source vcm 1k\n")


def with_auto_zero(p, residual=0.0, fraction=0.05, reset=0.0, first=(0.0, 0.0), later=(0.0, 0.0)):
    return replace(p, az_residual_v=residual, az_residual_fraction=fraction, az_reset_charge_c=reset,
                   az_first_tap_charge_c={"+": first[0], "-": first[1]},
                   az_tap_charge_c={"+": later[0], "-": later[1]})


def test_mode_stores_vcm_without_the_park_term():
    p = with_auto_zero(linear_park(replace(ideal_parameters(), transfer_vsum=[1e-3, 1e-3]), 300e-6, 1000.0))
    assert korrmac.restart(p) == pytest.approx(0.8 + 0.3e-3 + 1e-3, abs=1e-9)
    assert korrmac.restart_az(p) == pytest.approx(0.8, abs=1e-9)


def test_mode_offset_is_the_residual_not_the_offset():
    p = with_auto_zero(replace(ideal_parameters(), transfer_vsum=[5e-3, 5e-3]), residual=1e-4)
    taps = [(7, 0.8)] * 8
    assert korrmac.frame_az(p, taps)[-1] - 0.8 == pytest.approx(3.0 * 1e-4, rel=1e-6)
    assert korrmac.frame_az(with_auto_zero(p, residual=-1e-4), taps)[-1] - 0.8 == pytest.approx(-3.0e-4, rel=1e-6)


def test_mode_offset_gain_is_the_fraction_times_the_path_without_park():
    p = with_auto_zero(linear_park(replace(ideal_parameters(), transfer_vsum=[1e-3, 1e-3]), 300e-6, 1000.0),
                       residual=2e-6, fraction=0.05)
    assert korrmac.offset_gain_az(p) == pytest.approx(0.15, rel=1e-9)
    assert korrmac.residual_gain_az(p) == pytest.approx(3.0, rel=1e-9)
    taps = [(7, 0.8)] * 8
    moved = with_auto_zero(p, residual=2e-6 + 0.05 * 1e-3, fraction=0.05)
    step = korrmac.frame_az(moved, taps)[-1] - korrmac.frame_az(p, taps)[-1]
    assert step == pytest.approx(korrmac.offset_gain_az(p) * 1e-3, rel=1e-6)


def test_mode_keeps_the_finite_gain_of_the_transfer():
    gain = 1000.0
    p = with_auto_zero(replace(ideal_parameters(), transfer_vsum=[0.8 / gain + 2e-3, -1.0 / gain + 2e-3]))
    low = replace(p, transfer_vsum=[0.8 / gain, -1.0 / gain])
    assert korrmac.frame_az(p, [(7, 1.0)]) == pytest.approx(korrmac.frame(low, [(7, 1.0)]), abs=1e-12)


def test_mode_takes_its_own_fixed_charges():
    p = with_auto_zero(replace(real_parameters(), transfer_vsum=[0.0, 0.0]), fraction=0.0, reset=-28e-15,
                       first=(28e-15, 56e-15), later=(0.0, 28e-15))
    assert korrmac.restart_az(p) == pytest.approx(0.81, abs=1e-7)
    assert korrmac.frame_az(p, [(7, 0.8), (-7, 0.8), (7, 0.8)], start=0.8) == pytest.approx(
        [0.8, 0.79, 0.79], abs=1e-7)
    levels = korrmac.frame_az(p, [(-7, 0.8), (7, 0.8)])
    assert levels == pytest.approx([0.79, 0.79], abs=1e-7)


def test_az_low_ignores_the_mode():
    p = real_parameters()
    taps = [(7, 1.0), (-3, 0.7), (5, 0.65), (0, 1.0), (-7, 0.9), (2, 0.8), (6, 0.95), (-1, 0.6)]
    mode = with_auto_zero(p, residual=3e-4, reset=5e-15, first=(1e-15, 2e-15), later=(3e-15, 4e-15))
    assert korrmac.frame(mode, taps) == korrmac.frame(p, taps)
    assert korrmac.restart(mode) == korrmac.restart(p)
    assert korrmac.offset_gain(mode) == korrmac.offset_gain(p)


def test_mode_fit_recovers_the_charges_of_a_calibration_wave():
    p = with_auto_zero(real_parameters(), residual=3e-6, fraction=0.02, reset=-0.7e-15,
                       first=(0.35e-15, 0.31e-15), later=(0.02e-15, 0.03e-15))
    calibration = bench.calibration_frames(p.vcm)
    rows = calibration_wave(korrmac.auto_zero(p), calibration, az=True)
    blank = with_auto_zero(p, residual=3e-6, fraction=0.02)
    reset, first, later = bench.fit_charges(korrmac.auto_zero(blank), calibration, rows,
                                            bench.CALIBRATION_STOP_AZ_NS, az=True)
    assert reset == pytest.approx(p.az_reset_charge_c, abs=1e-19)
    for sign in "+-":
        assert first[sign] == pytest.approx(p.az_first_tap_charge_c[sign], abs=1e-19)
        assert later[sign] == pytest.approx(p.az_tap_charge_c[sign], abs=1e-19)
    with pytest.raises(bench.SimulationError, match="first-tap"):
        bench.fit_charges(korrmac.auto_zero(blank), calibration, rows, bench.CALIBRATION_STOP_NS, az=True)


def test_mode_comparison_reads_the_mode_timing():
    p = with_auto_zero(real_parameters(), residual=3e-6, fraction=0.02, reset=-0.7e-15,
                       first=(0.35e-15, 0.31e-15), later=(0.02e-15, 0.03e-15))
    reference = frames.reference()
    rows = calibration_wave(korrmac.auto_zero(p), reference, az=True)
    rows.append((frames.stop_ns(len(reference), az=True) * 1e-9, korrmac.restart_az(p), 0.0))
    assert bench.compare(korrmac.auto_zero(p), reference, rows, az=True) == pytest.approx(0.0, abs=1e-9)
    assert bench.compare(korrmac.auto_zero(p), reference, rows) > 0.1


def test_residual_and_fraction_from_the_two_injected_offsets():
    figures = {"residual_plus_v": 4e-6 + 0.03 * 2e-3, "residual_minus_v": 4e-6 - 0.03 * 2e-3,
               "stored_plus_v": 0.8138, "stored_plus_before_v": 0.8138,
               "stored_minus_v": 0.7859, "stored_minus_before_v": 0.7859}
    residual, fraction = bench.auto_zero_residual(figures)
    assert residual == pytest.approx(4e-6, abs=1e-12)
    assert fraction == pytest.approx(0.03, rel=1e-9)
    swapped = dict(figures, residual_plus_v=figures["residual_minus_v"], residual_minus_v=figures["residual_plus_v"])
    assert bench.auto_zero_residual(swapped)[1] == pytest.approx(-0.03, rel=1e-9)


@pytest.mark.parametrize("garble", [
    lambda figures: figures.pop("residual_minus_v"),
    lambda figures: figures.pop("stored_plus_before_v"),
    lambda figures: figures.update(stored_minus_before_v=0.7860),
])
def test_missing_or_unsettled_loop_figures_fail(garble):
    figures = {"residual_plus_v": 6.4e-5, "residual_minus_v": -5.6e-5, "stored_plus_v": 0.8138,
               "stored_plus_before_v": 0.8138, "stored_minus_v": 0.7859, "stored_minus_before_v": 0.7859}
    garble(figures)
    with pytest.raises(bench.SimulationError):
        bench.auto_zero_residual(figures)


def test_loop_deck_injects_both_signs_and_follows_slot_r(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.autozero_deck(1.8, 0.8)
    assert "vin_plus inp_plus 0 dc 0.002\n" in deck
    assert "vin_minus inp_minus 0 dc -0.002\n" in deck
    for cycle in range(bench.AZ_CYCLES):
        start = cycle * bench.FRAME_AZ_NS
        assert f"{start + 500:.1f}n 0 {start + 502:.1f}n 1.8 {start + 940:.1f}n 1.8 {start + 942:.1f}n 0" in deck
        assert f"{start + 501:.1f}n 1 {start + 502:.1f}n 0 {start + 950:.1f}n 0 {start + 951:.1f}n 1" in deck


def test_cell_fixture_sets_the_mode_and_fills_in_the_root(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCM_SOURCE_OHM", raising=False)
    for az in (False, True):
        text = bench.cell_fixture(az)
        assert "$ROOT" not in text
        assert "d_cosim" in text
        assert len(re.findall(r"^\.param az_mode=", text, re.M)) == 1
        assert f".param az_mode={int(az)}\n" in text


def test_fixture_without_the_mode_pin_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.inc").write_text(".param vcm_source_ohm=1k\nvaz az 0 0\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_VCM_SOURCE_OHM", raising=False)
    with pytest.raises(bench.SimulationError, match="az_mode"):
        bench.cell_fixture(True)


def test_parameters_with_the_mode_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    p = with_auto_zero(real_parameters(), residual=3e-6, first=(0.35e-15, 0.31e-15))
    korrmac.save(p, path)
    assert korrmac.load(path) == p


def test_parameter_file_without_the_mode_still_loads(tmp_path):
    path = tmp_path / "parameters.json"
    korrmac.save(real_parameters(), path)
    raw = json.loads(path.read_text())
    for name in korrmac.AUTO_ZERO_FIELDS:
        raw.pop(name)
    path.write_text(json.dumps(raw))
    p = korrmac.load(path)
    assert p == real_parameters()
    with pytest.raises(ValueError, match="no auto-zero"):
        korrmac.restart_az(p)
    with pytest.raises(ValueError, match="no auto-zero"):
        korrmac.offset_gain_az(p)


@pytest.mark.parametrize("garble", [
    lambda raw: raw.pop("az_residual_fraction"),
    lambda raw: raw.update(az_tap_charge_c=None),
    lambda raw: raw["az_first_tap_charge_c"].pop("+"),
    lambda raw: raw.update(az_residual_v="3u"),
    lambda raw: raw.update(az_reset_charge_c=math.nan),
    lambda raw: raw.update(az_residual_fraction=1.5),
])
def test_garbled_mode_fails(tmp_path, garble):
    path = tmp_path / "parameters.json"
    korrmac.save(with_auto_zero(real_parameters()), path)
    raw = json.loads(path.read_text())
    garble(raw)
    path.write_text(json.dumps(raw))
    with pytest.raises((ValueError, TypeError)):
        korrmac.load(path)


@pytest.mark.parametrize("log, fails", [
    ("unit_f = 1e-13\n", False),
    ("$root/build/rtl/korrmac_ctrl.vvp: Unable to open input file.\nunit_f = 1e-13\n", True),
    ("Error: RHS \"v(inn_plus)\" invalid\n", True),
])
def test_run_fails_on_a_logic_model_that_does_not_load(monkeypatch, tmp_path, log, fails):
    def ngspice(command, cwd, stdout, **options):
        stdout.write(log)
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(bench.subprocess, "run", ngspice)
    if fails:
        with pytest.raises(bench.SimulationError):
            bench.run("deck\n", "cell", tmp_path)
    else:
        assert bench.run("deck\n", "cell", tmp_path) == {"unit_f": 1e-13}


def test_mode_change_of_the_frame_errors():
    shift, excess = bench.mode_change([1e-4, 7e-4, 2e-4], [-3e-4, 3e-4, -4e-4])
    assert shift == pytest.approx(6e-4, abs=1e-12)
    assert excess == 0.0
    shift, excess = bench.mode_change([1e-4, -2e-4, 0.0], [1.5e-4, -5e-4, 0.0])
    assert shift == pytest.approx(3e-4, abs=1e-12)
    assert excess == pytest.approx(3e-4, abs=1e-12)
    with pytest.raises(ValueError):
        bench.mode_change([1e-4, 2e-4], [1e-4])
