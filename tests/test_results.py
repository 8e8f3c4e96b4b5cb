import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402

CORNERS = ["tt_027C_1v80", "ss_n40C_1v62", "ss_125C_1v62", "ff_125C_1v98"]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def row(name):
    return next(r for r in results.configuration(results.CONFIG)["rows"] if r["name"] == name)


def test_a_miss_at_one_corner_misses_the_row(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", [
        f"accumulation_error,{corner},{error},mV,schematic"
        for corner, error in zip(CORNERS, [2.0, 6.5, 2.0, 2.0])]))
    text = results.table([row("accumulation_error")], values, {}, CORNERS)
    assert "| 6.5 |" in text and text.rstrip().endswith("| missed |")


def test_lower_limit_and_sample_note(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", [
        f"ota_gain,{corner},{gain},dB,layout" for corner, gain in zip(CORNERS, [70, 65.9, 70, 70])]
        + ['ota_offset,"tt_027C_1v80, sigma of 40 samples",1.15,mV,schematic']))
    assert "missed" in results.table([row("ota_gain")], values, {}, CORNERS)
    offset = results.table([row("ota_offset")], values, {}, CORNERS)
    assert "sigma of 40 samples" in offset and offset.rstrip().endswith("| met |")


def test_each_sample_row_keeps_its_worst_sample_in_both_orders(tmp_path):
    for order in ([6.4, 5.2], [5.2, 6.4]):
        values = results.read_values(write_values(tmp_path / "values.csv", [
            f"az_settle,ss_125C_1v62 sample {k},{v},%,schematic" for k, v in enumerate(order, 1)]))
        text = results.table([row("az_settle")], values, {}, CORNERS)
        assert "| 6.4 |" in text and "| 5.2 |" not in text and "worst of 2 samples" in text
    # a lower limit keeps the smallest sample
    values = results.read_values(write_values(tmp_path / "values.csv", [
        f"az_pm,tt_027C_1v80 sample {k},{v},deg,schematic" for k, v in enumerate([80, 61, 75], 1)]))
    assert "| 61 |" in results.table([row("az_pm")], values, {}, CORNERS)


def test_row_without_values_is_not_run(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", []))
    assert "not run at tt_027C_1v80" in results.table([row("supply_current")], values, {}, CORNERS)


def test_garbled_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("corner;figure\nfoo;bar\n")
    with pytest.raises(ValueError):
        results.read_values(garbled)
    with pytest.raises(FileNotFoundError):
        results.read_values(tmp_path / "missing.csv")


def test_rows_on_benches_with_the_core_say_so(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", [
        f"integrator_pm,{corner},70,deg,schematic" for corner in CORNERS]
        + [f"tail_headroom,{corner},0.5,V,schematic" for corner in CORNERS]))
    with_core = results.benches_with_core(results.configuration(results.CONFIG)["benches"])
    assert "loop" in with_core and "ota_op" not in with_core
    assert "extracted core, other blocks schematic" in results.table([row("integrator_pm")], values, {}, CORNERS, with_core)
    assert "| schematic |" in results.table([row("tail_headroom")], values, {}, CORNERS, with_core)


def test_unbuilt_row_on_the_pending_list(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", []))
    text = results.table([row("model_agreement")], values, {}, CORNERS, pending={"model_agreement"})
    assert text.rstrip().endswith("| not built, pending |")


def test_row_with_a_bench_parameter_lands_in_its_corner(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", [
        "soft_vcm_error,ff_125C_1v98 vcm_source_ohm=3.3k,0.89,mV,schematic"]))
    assert values == {"soft_vcm_error": {"ff_125C_1v98": (0.89, "schematic", "vcm_source_ohm=3.3k")}}
    limited = dict(row("soft_vcm_error"), corners=["ff_125C_1v98"])
    text = results.table([limited], values, {}, CORNERS)
    assert "| 0.89 |" in text and "(vcm_source_ohm=3.3k)" in text and "| met |" in text


def test_latch_trip_names_the_threshold_of_its_deck(tmp_path):
    # the trip point follows vth, so its line names the threshold that the latch deck holds
    deck = (results.ROOT / "benches" / "latch.sp").read_text()
    assert ".param vth=1.0\n" in deck and results.HELD_AT["latch_trip"] == "vth = 1.0 V"
    values = results.read_values(write_values(tmp_path / "values.csv", [
        f"latch_trip,{corner},0.25,mV,schematic" for corner in CORNERS]))
    assert "| schematic (vth = 1.0 V) | met |" in results.table([row("latch_trip")], values, {}, CORNERS)
    schematic = {"latch_trip": values["latch_trip"]}
    below = results.table([row("latch_trip")], values, schematic, CORNERS).splitlines()[-1]
    assert below.startswith("| latch_trip, schematic |") and "| schematic (vth = 1.0 V) |" in below
    assert "(vth = 1.0 V)" not in results.table([row("latch_offset")], values, {}, CORNERS)
