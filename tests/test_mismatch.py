import json
import math
import shutil
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import korrmac  # noqa: E402
import mismatch  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet" / "model" / "tt_027C_1v80" / "model_parameters.json"


FRACTION = 0.02


def write_run(folder, offsets, errors, gain_schematic, errors_az=None, residuals=None):
    """A make mismatch run with one printed figure a sample, and model parameters that hold
    the auto-zero mode with a residual fraction of FRACTION."""
    errors_az = errors_az or [0.1 * error for error in errors]
    residuals = residuals or [0.001 * vos for vos in offsets]
    for seed, (vos, error, error_az, residual) in enumerate(zip(offsets, errors, errors_az, residuals), 1):
        for bench, log, name, value, run in (
                ("offset", "run.log", "vos_mv", vos, "offset"),
                ("fullscale", "post.log", "frame0_error_mv", error, "fullscale"),
                ("fullscale", "post.log", "frame0_error_mv", gain_schematic * vos, "fullscale_schematic"),
                ("fullscale_az", "post.log", "frame0_error_mv", error_az, "fullscale_az"),
                ("azoffset", "run.log", "vos_mv", residual, "azoffset")):
            path = folder / run / "spec" / bench / f"{mismatch.CORNER}_sample_{seed}"
            path.mkdir(parents=True, exist_ok=True)
            (path / log).write_text(f"noise line\n{name} = {value}\n")
    model = folder / "model" / "spec" / "model" / mismatch.CORNER
    model.mkdir(parents=True, exist_ok=True)
    raw = json.loads(CASE.read_text())
    raw.update(az_residual_v=3e-6, az_residual_fraction=FRACTION, az_reset_charge_c=-0.7e-15,
               az_first_tap_charge_c={"+": 0.3e-15, "-": 0.3e-15}, az_tap_charge_c={"+": 0.0, "-": 0.0})
    (model / "model_parameters.json").write_text(json.dumps(raw))
    return model / "model_parameters.json"


def residual_gain(raw):
    """1 + Cps / Cf + 8 (Ctop + Cpt) / Cf from the fields of a parameter file."""
    cf = raw["feedback_units"] * raw["unit_f"]
    ctop = sum(raw["bit_units"]) * raw["unit_f"]
    return 1 + raw["sum_parasitic_f"] / cf + 8 * (ctop + raw["top_parasitic_f"]) / cf


def test_slope_recovers_a_known_gain_in_both_orders():
    offsets = [-1.0, 0.5, 2.0, -0.3]
    for xs in (offsets, offsets[::-1]):
        gain, residual = mismatch.slope(xs, [-3.45 * x + 0.2 for x in xs])
        assert gain == pytest.approx(-3.45)
        assert residual == pytest.approx(0.0, abs=1e-12)


def test_miss_fraction_of_a_normal_spread():
    assert mismatch.miss_fraction(0.0, 6.0) == pytest.approx(0.3173, abs=1e-4)
    assert mismatch.miss_fraction(0.0, 1.0) == pytest.approx(0.0, abs=1e-8)
    assert mismatch.miss_fraction(3.0, 3.0) == pytest.approx(0.1587 + 0.0013, abs=2e-4)
    assert mismatch.miss_fraction(-3.0, 3.0) == pytest.approx(mismatch.miss_fraction(3.0, 3.0))


def test_table_holds_every_seed_and_the_fitted_gain(tmp_path):
    offsets = [-1.2, 0.4, 1.9, -0.6, 0.1]
    errors = [-3.0 * x + 0.3 for x in offsets]
    write_run(tmp_path / "run", offsets, errors, -3.45)
    table = tmp_path / "mismatch.md"
    assert mismatch.main([str(tmp_path / "run"), "--table", str(table)]) == 0
    text = table.read_text()
    assert "| fitted gain of the schematic frame error on the offset | -3.450" in text
    assert "| fitted gain of the extracted frame error on the offset | -3.000" in text
    for seed, (vos, error) in enumerate(zip(offsets, errors), 1):
        assert f"| {seed} | {vos:.4f} | {error:.4f} | {-3.45 * vos:.4f} |" in text


def test_missing_or_repeated_figure_fails(tmp_path):
    write_run(tmp_path / "run", [0.1, 0.2], [0.3, 0.4], -3.0)
    log = tmp_path / "run" / "fullscale" / "spec" / "fullscale" / f"{mismatch.CORNER}_sample_2" / "post.log"
    log.write_text("frame0_error_mv = 0.4\nframe0_error_mv = 0.5\n")
    with pytest.raises(ValueError, match="2 times"):
        mismatch.main([str(tmp_path / "run"), "--table", str(tmp_path / "t.md")])
    log.unlink()
    with pytest.raises(ValueError, match="0 times"):
        mismatch.main([str(tmp_path / "run"), "--table", str(tmp_path / "t.md")])


def test_runs_of_other_seeds_fail(tmp_path):
    write_run(tmp_path / "run", [0.1, 0.2, 0.3], [0.3, 0.4, 0.5], -3.0)
    shutil.rmtree(tmp_path / "run" / "fullscale_schematic" / "spec" / "fullscale" / f"{mismatch.CORNER}_sample_3")
    with pytest.raises(ValueError, match="same seeds"):
        mismatch.main([str(tmp_path / "run"), "--table", str(tmp_path / "t.md")])


def test_prediction_in_the_mode_adds_the_residual_spread():
    raw = json.loads(CASE.read_text())
    raw.update(az_residual_v=0.0, az_residual_fraction=0.05, az_reset_charge_c=0.0,
               az_first_tap_charge_c={"+": 0.0, "-": 0.0}, az_tap_charge_c={"+": 0.0, "-": 0.0})
    parameters = korrmac.Parameters(**raw)
    path = residual_gain(raw)
    assert mismatch.predicted_sigma_az(parameters, 1.0, 0.0) == pytest.approx(0.05 * path, rel=1e-9)
    assert mismatch.predicted_sigma_az(parameters, 0.0, 0.01) == pytest.approx(0.01 * path, rel=1e-9)
    assert mismatch.predicted_sigma_az(parameters, 1.0, 0.04 / 3) == pytest.approx(
        path * math.hypot(0.05, 0.04 / 3), rel=1e-9)


def test_table_gives_both_modes_side_by_side(tmp_path):
    offsets = [-1.2, 0.4, 2.5, -0.6, 0.1]
    errors = [-3.0 * x + 0.3 for x in offsets]
    errors_az = [-0.2 * x + 0.05 for x in offsets]
    residuals = [0.002, -0.001, 0.0, 0.003, -0.002]
    parameters = write_run(tmp_path / "run", offsets, errors, -3.45, errors_az, residuals)
    table = tmp_path / "mismatch.md"
    assert mismatch.main([str(tmp_path / "run"), "--table", str(table)]) == 0
    text = table.read_text()
    raw = json.loads(parameters.read_text())
    sigma = statistics.stdev(offsets)
    low = abs(korrmac.offset_gain(korrmac.load(parameters))) * sigma
    high = residual_gain(raw) * math.hypot(FRACTION * sigma, statistics.stdev(residuals))
    assert f"| frame error sigma, extracted core | {statistics.stdev(errors):.3f} mV | " \
           f"{statistics.stdev(errors_az):.3f} mV |" in text
    assert f"| model offset gain | {abs(korrmac.offset_gain(korrmac.load(parameters))):.3f} | " \
           f"{FRACTION * residual_gain(raw):.4f} |" in text
    assert f"| model prediction of the sigma | {low:.3f} mV | {high:.3f} mV |" in text
    assert "| share within 6 mV, counted on the extracted seeds | 80.0 % | 100.0 % |" in text
    for seed, (error_az, residual) in enumerate(zip(errors_az, residuals), 1):
        assert f"| {error_az:.4f} | {residual:.5f} |" in text.splitlines()[-6 + seed]


def test_model_without_the_mode_fails(tmp_path):
    parameters = write_run(tmp_path / "run", [0.1, 0.2], [0.3, 0.4], -3.0)
    without = {name: value for name, value in json.loads(CASE.read_text()).items() if not name.startswith("az_")}
    parameters.write_text(json.dumps(without))
    with pytest.raises(ValueError, match="auto-zero"):
        mismatch.main([str(tmp_path / "run"), "--table", str(tmp_path / "t.md")])


def test_missing_or_garbled_mode_figure_fails(tmp_path):
    write_run(tmp_path / "run", [0.1, 0.2, 0.3], [0.3, 0.4, 0.5], -3.0)
    log = tmp_path / "run" / "fullscale_az" / "spec" / "fullscale_az" / f"{mismatch.CORNER}_sample_2" / "post.log"
    log.write_text("frame0_error_mv = nan mV\n")
    with pytest.raises(ValueError, match="0 times"):
        mismatch.main([str(tmp_path / "run"), "--table", str(tmp_path / "t.md")])
    shutil.rmtree(tmp_path / "run" / "azoffset" / "spec" / "azoffset" / f"{mismatch.CORNER}_sample_3")
    log.write_text("frame0_error_mv = 0.04\n")
    with pytest.raises(ValueError, match="same seeds"):
        mismatch.main([str(tmp_path / "run"), "--table", str(tmp_path / "t.md")])
    shutil.rmtree(tmp_path / "run" / "azoffset")
    with pytest.raises(ValueError, match="no samples of azoffset"):
        mismatch.main([str(tmp_path / "run"), "--table", str(tmp_path / "t.md")])
