import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import switch_ron  # noqa: E402


def test_worst_is_the_largest_inside_the_range_in_both_orders():
    volts = [0.0, 0.4, 0.8, 1.2, 1.4]
    assert switch_ron.worst_in_range(volts, [9e3, 1e3, 5e3, 2e3, 9e3], 0.4, 1.2) == 5e3
    assert switch_ron.worst_in_range(volts[::-1], [9e3, 2e3, 5e3, 1e3, 9e3], 0.4, 1.2) == 5e3


def test_empty_range_fails():
    with pytest.raises(ValueError):
        switch_ron.worst_in_range([0.0, 0.1], [1.0, 2.0], 0.4, 1.2)


def test_garbled_curve_fails(tmp_path):
    path = tmp_path / "ron.txt"
    path.write_text("0.1 1e3\n0.2\n")
    with pytest.raises(ValueError):
        switch_ron.read_curve(path)
    path.write_text("")
    with pytest.raises(ValueError):
        switch_ron.read_curve(path)


def test_curve_columns_are_volts_then_ohms(tmp_path):
    path = tmp_path / "ron.txt"
    path.write_text("4.000000e-01 7.7e3\n8.000000e-01 2.0e3\n")
    volts, ohms = switch_ron.read_curve(path)
    assert volts == [0.4, 0.8] and ohms == [7.7e3, 2.0e3]
