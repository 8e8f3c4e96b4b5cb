import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import mismatch  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet" / "model" / "tt_027C_1v80" / "model_parameters.json"


def write_run(folder, offsets, errors, gain_schematic):
    """A make mismatch run with one printed figure a sample."""
    for seed, (vos, error) in enumerate(zip(offsets, errors), 1):
        for bench, log, name, value, run in (
                ("offset", "run.log", "vos_mv", vos, "offset"),
                ("fullscale", "post.log", "frame0_error_mv", error, "fullscale"),
                ("fullscale", "post.log", "frame0_error_mv", gain_schematic * vos, "fullscale_schematic")):
            path = folder / run / "spec" / bench / f"{mismatch.CORNER}_sample_{seed}"
            path.mkdir(parents=True, exist_ok=True)
            (path / log).write_text(f"noise line\n{name} = {value}\n")
    model = folder / "model" / "spec" / "model" / mismatch.CORNER
    model.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASE, model / "model_parameters.json")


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
