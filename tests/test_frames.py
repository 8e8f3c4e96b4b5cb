import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import frames  # noqa: E402

VDD = 1.8


def wave(frame_list, vint_errors, wakes):
    """Rows (time, vint, wake) holding each frame's ideal plus an error, and a wake level."""
    rows = [(0.0, frames.VCM, 0.0)]
    for frame, error, t_sample in zip(frame_list, vint_errors, frames.sample_times_ns(len(frame_list))):
        rows.append(((t_sample - 5) * 1e-9, frame.ideal() + error, 0.0))
        rows.append(((t_sample + 5) * 1e-9, frame.ideal() + error, 0.0))
    for wake, t_decide in zip(wakes, frames.decide_times_ns(len(frame_list))):
        rows.append(((t_decide - 5) * 1e-9, frames.VCM, VDD * wake))
        rows.append(((t_decide + 5) * 1e-9, frames.VCM, VDD * wake))
    for t_restart in frames.restart_times_ns(len(frame_list)):
        rows.append((t_restart * 1e-9, frames.VCM, 0.0))
    rows.append(((frames.stop_ns(len(frame_list))) * 1e-9, frames.VCM, 0.0))
    rows.sort()
    return rows


def write_wave(path, rows):
    path.write_text("".join(f"{t:.12e} {v:.9f} {t:.12e} {w:.6f}\n" for t, v, w in rows))


def test_reference_is_full_scale_both_signs():
    positive, negative, swapped = frames.reference()
    assert positive.ideal() == pytest.approx(1.2, abs=1e-12)
    assert negative.ideal() == pytest.approx(0.4, abs=1e-12)
    assert swapped.ideal() == pytest.approx(1.2, abs=1e-12)
    assert all(code == -7 for code, _ in swapped.taps)
    assert positive.wake() and not negative.wake() and swapped.wake()


def test_fullscale_is_the_positive_reference_frame():
    (frame,) = frames.fullscale()
    assert frame == frames.reference()[0]
    assert frame.ideal() == pytest.approx(1.2, abs=1e-12)
    assert frame.wake()


def test_near_threshold_frames_land_15_mv_from_vth():
    near = frames.patterns()[:4]
    offsets = [1e3 * (f.ideal() - f.vth) for f in near]
    assert offsets == pytest.approx([15, -15, -15, 15], abs=1e-6)
    assert all(0.6 <= vin <= 1.0 for f in near for _, vin in f.taps)


def test_worst_error_is_picked_in_both_orders():
    ref = frames.reference()
    for errors in ([0.002, -0.003, 0.001], [-0.003, 0.002, 0.001]):
        worst, wrong, _, each = frames.score(ref, wave(ref, errors, [1, 0, 1]), VDD)
        assert worst == pytest.approx(3.0, abs=1e-6)
        assert wrong == 0
        assert [1e3 * e for e in each] == pytest.approx([1e3 * e for e in errors], abs=1e-6)


def test_wrong_decisions_are_counted():
    ref = frames.reference()
    assert frames.score(ref, wave(ref, [0, 0, 0], [0, 0, 1]), VDD)[1] == 1
    assert frames.score(ref, wave(ref, [0, 0, 0], [0, 1, 1]), VDD)[1] == 2
    assert frames.score(ref, wave(ref, [0, 0, 0], [1, 1, 0]), VDD)[1] == 2


def test_undecided_wake_fails():
    ref = frames.reference()
    with pytest.raises(ValueError, match="neither low nor high"):
        frames.score(ref, wave(ref, [0, 0, 0], [0.5, 0, 1]), VDD)


def test_sign_drives_sgn_and_edges_start_at_slot():
    text = frames.stimulus(frames.reference())
    sgn = next(line for line in text.splitlines() if line.startswith("vsgn"))
    start = frames.slot_start_ns(1, 0)
    assert f"{start:.1f}n 0 {start + frames.EDGE_NS:.1f}n {{vdd}}" in sgn


def test_sample_instant_lies_after_p2e_falls():
    t = frames.sample_times_ns(1)[0]
    slot7 = frames.slot_start_ns(0, 7)
    assert 940 < t - slot7 < 950


def test_garbled_or_short_wave_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.8 0 0\nnan? 0.8 1e-9 0\n")
    with pytest.raises(ValueError):
        frames.read_wave(bad)
    short = tmp_path / "short.txt"
    short.write_text("0 0.8 0\n")
    with pytest.raises(ValueError):
        frames.read_wave(short)


def test_restart_spread_is_max_minus_min():
    ref = frames.reference()
    rows = [r for r in wave(ref, [0, 0, 0], [1, 0, 1])]
    times = frames.restart_times_ns(3)
    levels = {times[0]: 0.8010, times[1]: 0.8003, times[2]: 0.8015, times[3]: 0.8008}
    rows = [(t, levels.get(round(t * 1e9, 3), v), w) for t, v, w in rows]
    assert frames.score(ref, rows, VDD)[2] == pytest.approx(1.2, abs=1e-6)


def test_wave_that_stops_early_fails():
    ref = frames.reference()
    rows = wave(ref, [0, 0, 0], [1, 0, 1])[:3]
    with pytest.raises(ValueError, match="outside"):
        frames.score(ref, rows, VDD)


def test_command_line(tmp_path):
    ref = frames.reference()
    path = tmp_path / "frame_wave.txt"
    write_wave(path, wave(ref, [0.001, 0.004, -0.0005], [1, 0, 1]))
    script = Path(frames.__file__)
    done = subprocess.run([sys.executable, script, "score", "reference", path, str(VDD)],
                          capture_output=True, text=True, check=True)
    assert "error_mv = 4.0000" in done.stdout
    assert "wake_errors = 0" in done.stdout
    assert "frame0_wake = 1" in done.stdout and "frame1_wake = 0" in done.stdout
    assert "sign_skew_mv = 1.5000" in done.stdout
    missing = subprocess.run([sys.executable, script, "score", "reference", tmp_path / "none", "1.8"],
                             capture_output=True, text=True)
    assert missing.returncode != 0


def test_committed_stimulus_is_current():
    for name, make in frames.SETS.items():
        assert (frames.STIMULUS / f"{name}.inc").read_text() == frames.stimulus(make())


def test_code_change_frames_have_one_ideal_and_differ_in_order():
    interleaved, grouped = frames.code_change()
    assert interleaved.ideal() == pytest.approx(grouped.ideal(), abs=1e-12)
    assert interleaved.ideal() == pytest.approx(0.6, abs=1e-12)
    assert sorted(interleaved.taps) == sorted(grouped.taps)
    assert [code for code, _ in interleaved.taps] == [-7, 0] * 4
    assert not interleaved.wake() and not grouped.wake()


def test_code_change_difference_in_both_orders(tmp_path):
    pair = frames.code_change()
    script = Path(frames.__file__)
    for errors in ([0.0009, 0.0002], [0.0002, 0.0009]):
        path = tmp_path / "frame_wave.txt"
        write_wave(path, wave(pair, errors, [0, 0]))
        done = subprocess.run([sys.executable, script, "score", "codechange", path, str(VDD)],
                              capture_output=True, text=True, check=True)
        assert "code_change_mv = 0.7000" in done.stdout
        assert "sign_skew_mv" not in done.stdout
