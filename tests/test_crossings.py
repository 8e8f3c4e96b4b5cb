import importlib.util
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "crossings" / "run.py"
spec = importlib.util.spec_from_file_location("crossings_run", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

DRIVE_TT = """\
drive tt_027C_1v80: make_delay_ns=3.1769, gap_reset_ns=2.323, gap_top_ns=59.705, decode_errors=0
row bbm_reset, met on the schematic: 2.323 ns (at least 1) at tt_027C_1v80
row drive_decode, met on the schematic: 0 (at most 0) at tt_027C_1v80
Not a sign-off. Schematic of korrmac_ctrl, korrmac_drive, sky130_fd_sc_hd__buf_2; runs in build/x/spec
"""

SWING_SF = """\
swing sf_125C_1v62: gain_db=59.988, slew_v_per_us=3.2886
row output_swing_hot, missed on the schematic: 59.988 dB (at least 60) at sf_125C_1v62
"""

SPECS = [
    {"name": "bbm_reset", "figure": "drive.gap_reset_ns", "min": 1, "unit": "ns"},
    {"name": "drive_decode", "figure": "drive.decode_errors", "max": 0},
    {"name": "output_swing_hot", "figure": "swing.gain_db", "min": 60, "unit": "dB",
     "corners": ["ss_125C_1v62"]},
]


def table_lines(text):
    return {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines() if line.startswith("| ")}


# parsing

def test_known_line_gives_figures_verdicts_and_netlist():
    run = crossings.parse_output("drive", "tt_027C_1v80", DRIVE_TT)
    assert run.failure == ""
    assert run.figures == {"make_delay_ns": "3.1769", "gap_reset_ns": "2.323",
                           "gap_top_ns": "59.705", "decode_errors": "0"}
    assert run.verdicts["bbm_reset"][:2] == ("met", "at least 1")
    assert run.verdicts["drive_decode"][:2] == ("met", "at most 0")
    assert run.netlist == "Schematic of korrmac_ctrl, korrmac_drive, sky130_fd_sc_hd__buf_2"


def test_figure_printed_twice_keeps_its_range():
    run = crossings.parse_output("loop", "ff_125C_1v62",
                                 "loop ff_125C_1v62: fc=7.0686e+06..9.6857e+06, pm_deg=65.018\n")
    assert run.figures == {"fc": "7.0686e+06..9.6857e+06", "pm_deg": "65.018"}


def test_missed_row_without_netlist_words():
    run = crossings.parse_output("broken", "tt_027C_1v80",
                                 "broken tt_027C_1v80: good_v=1.5\n"
                                 "row good, missed: 1.5 V (at least -1, at most 1) at tt_027C_1v80\n")
    assert run.verdicts["good"][:2] == ("missed", "at least -1, at most 1")


def test_line_of_another_corner_is_not_taken():
    run = crossings.parse_output("drive", "ff_125C_1v98", DRIVE_TT)
    assert run.figures == {}
    assert run.failure.startswith("no result line")


# failures

def test_crash_is_a_failure():
    text = ('frame ss_n40C_1v62: ngspice: Error: RHS "x + 1" invalid, vector x is not available.; '
            "see build/x/run.log\n"
            "row accumulation_error, not measured: 1 of 1 runs gave no value: at ss_n40C_1v62\n")
    run = crossings.parse_output("frame", "ss_n40C_1v62", text)
    assert run.figures == {}
    assert run.failure.startswith("ngspice: Error")
    assert run.verdicts["accumulation_error"].status == "not measured"


def test_no_figure_is_a_failure():
    run = crossings.parse_output("empty", "tt_027C_1v80",
                                 "empty tt_027C_1v80: no line 'name = number' was printed\n")
    assert run.figures == {}
    assert "no line" in run.failure


def test_error_without_result_line_is_a_failure():
    run = crossings.parse_output("loop", "fs_n40C_1v62", "SIGNOFF ERROR: there is no corner fs_n40C_1v62\n")
    assert run.failure == "no result line: SIGNOFF ERROR: there is no corner fs_n40C_1v62"


@pytest.mark.parametrize("returncode, output", [(1, ""), (0, ""), (-9, "Killed\n")])
def test_simulate_reports_a_dead_run(monkeypatch, tmp_path, returncode, output):
    def fake(command, **_):
        return subprocess.CompletedProcess(command, returncode, stdout=output, stderr="")

    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", fake)
    run = crossings.simulate("frame", "ff_125C_1v62", "crossings/korrmac_crossings.toml")
    assert run.figures == {}
    assert run.failure.startswith("no result line")
    assert (tmp_path / "build/crossings/frame/ff_125C_1v62/sim.txt").exists()


@pytest.mark.parametrize("line", [
    "drive tt_027C_1v80: gap_reset_ns=2.3x, decode_errors=0",
    "drive tt_027C_1v80: gap_reset_ns=2.3, decode_errors",
    "drive tt_027C_1v80: gap_reset_ns=nan, decode_errors=0",
    "drive tt_027C_1v80: gap_reset_ns=2.3, decode errors=0",
    "drive tt_027C_1v80: gap_reset_ns=2.3..x, decode_errors=0",
    "drive tt_027C_1v80: gap_reset_ns=1..2..3, decode_errors=0",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        crossings.parse_output("drive", "tt_027C_1v80", line + "\n")


def test_garbled_verdict_fails():
    with pytest.raises(ValueError):
        crossings.parse_output("drive", "tt_027C_1v80", DRIVE_TT + "row bbm_reset met\n")


def test_simulate_turns_garbled_output_into_a_failure(monkeypatch, tmp_path):
    def fake(command, **_):
        return subprocess.CompletedProcess(command, 0, stdout="drive sf_n40C_1v62: gap_reset_ns=1.2.3\n",
                                           stderr="")

    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", fake)
    run = crossings.simulate("drive", "sf_n40C_1v62", "crossings/korrmac_crossings.toml")
    assert run.figures == {}
    assert run.failure.startswith("unreadable output")


# table

def test_table_marks_misses_and_failures_and_never_leaves_a_blank():
    corners = ["sf_125C_1v62", "fs_125C_1v62"]
    runs = [crossings.parse_output("drive", "sf_125C_1v62", DRIVE_TT.replace("tt_027C_1v80", "sf_125C_1v62")),
            crossings.Run("drive", "fs_125C_1v62", failure="ngspice: Error: timestep too small"),
            crossings.parse_output("swing", "sf_125C_1v62", SWING_SF),
            crossings.parse_output("swing", "fs_125C_1v62",
                                   "swing fs_125C_1v62: gain_db=61.2\n"
                                   "row output_swing_hot, met on the schematic: 61.2 dB (at least 60) "
                                   "at fs_125C_1v62\n")]
    text = crossings.table(runs, ["drive", "swing"], corners, SPECS, "0123456789ab")
    rows = table_lines(text)

    assert "commit 0123456789ab" in text
    assert rows["`drive` run"].endswith("| **failed** |")
    assert rows["drive.gap_reset_ns"] == "| drive.gap_reset_ns | bbm_reset: at least 1 ns | 2.323 | run failed |"
    assert rows["swing.gain_db"] == ("| swing.gain_db | output_swing_hot: at least 60 dB, held at ss_125C_1v62 "
                                     "| **59.988 miss** | 61.2 |")
    assert rows["swing.slew_v_per_us"].endswith("| 3.2886 | not printed |")
    assert "| output_swing_hot | ss_125C_1v62 | swing.gain_db | sf_125C_1v62 | 59.988 |" in text
    assert "| drive | fs_125C_1v62 | ngspice: Error: timestep too small |" in text
    for line in text.splitlines():
        if line.startswith("| ") and "." in line.split(" | ")[0]:
            assert "|  |" not in line.split(" | ", 2)[2]


def test_bench_that_fails_everywhere_still_has_a_row():
    runs = [crossings.Run("frame", corner, failure="no figure (exit 1)") for corner in ("a", "b")]
    text = crossings.table(runs, ["frame"], ["a", "b"], [], "0123456789ab")
    assert table_lines(text)["`frame` run"] == "| `frame` run | | **failed** | **failed** |"
    assert text.count("no figure (exit 1)") == 2


def test_row_that_signoff_did_not_judge_is_marked():
    text = ("frame ff_125C_1v62: error_mv=1.8293, restart_spread_mv=0.0039\n"
            "row restart_spread, not measured: restart_spread_mv is 0.0039 against at most 0.2 mV, "
            "so it seems not to be printed in mV\n")
    specs = [{"name": "restart_spread", "figure": "frame.restart_spread_mv", "max": 0.2, "unit": "mV"}]
    runs = [crossings.parse_output("frame", "ff_125C_1v62", text)]
    result = crossings.table(runs, ["frame"], ["ff_125C_1v62"], specs, "0123456789ab")
    assert table_lines(result)["frame.restart_spread_mv"].endswith("| 0.0039 (not judged) |")
    assert "| restart_spread | ff_125C_1v62 | not measured: restart_spread_mv is 0.0039" in result


def test_rows_come_from_the_included_files_too():
    names = [spec["name"] for spec in crossings.spec_rows("crossings/korrmac_crossings.toml")]
    assert "ota_gain" in names and "bbm_reset" in names
    assert crossings.own_corners("crossings/korrmac_crossings.toml")[0] == "ff_125C_1v62"


FRAME_TWO_SOURCES = """\
frame ff_n40C_1v98: error_mv=0.8391, wake_errors=0
frame ff_n40C_1v98 vcm_source_ohm=2.2k: error_mv=1.0217, wake_errors=0
row accumulation_error_nominal, met on the schematic: 0.8391 mV (at most 1) at ff_n40C_1v98
row soft_vcm_error, missed on the schematic: 1.0217 mV (at most 1) at ff_n40C_1v98 vcm_source_ohm=2.2k
"""


def test_run_with_a_bench_parameter_is_kept_apart():
    run = crossings.parse_output("frame", "ff_n40C_1v98", FRAME_TWO_SOURCES)
    assert run.figures["error_mv"] == "0.8391"
    assert run.figures["error_mv at vcm_source_ohm=2.2k"] == "1.0217"
    assert run.verdicts["accumulation_error_nominal"].status == "met"
    assert run.verdicts["soft_vcm_error at vcm_source_ohm=2.2k"].status == "missed"
    assert "soft_vcm_error" not in run.verdicts


def test_miss_of_a_parameter_run_marks_its_own_figure():
    specs = [{"name": "accumulation_error_nominal", "figure": "frame.error_mv", "max": 1, "unit": "mV"},
             {"name": "soft_vcm_error", "figure": "frame.error_mv", "max": 1, "unit": "mV",
              "corners": ["ff_125C_1v98"]}]
    runs = [crossings.parse_output("frame", "ff_n40C_1v98", FRAME_TWO_SOURCES)]
    rows = table_lines(crossings.table(runs, ["frame"], ["ff_n40C_1v98"], specs, "0123456789ab"))
    assert rows["frame.error_mv"] == "| frame.error_mv | accumulation_error_nominal: at most 1 mV | 0.8391 |"
    assert rows["frame.error_mv at vcm_source_ohm=2.2k"] == (
        "| frame.error_mv at vcm_source_ohm=2.2k | soft_vcm_error: at most 1 mV, held at ff_125C_1v98 "
        "| **1.0217 miss** |")
