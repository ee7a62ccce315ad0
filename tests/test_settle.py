import math

import pytest

import settle
from waveform import WaveformError


def exponential(tau, step, start=100e-9, end=580e-9, points=4801):
    times = [index * 1e-9 * 0.2 + 0.0 for index in range(points)]
    values = [0.0 if moment < start else step * (1 - math.exp(-(moment - start) / tau)) for moment in times]
    return times, values, start, end


def test_single_pole_known_answer():
    # 0.1 % of a step is reached after ln(1000) time constants
    times, values, start, end = exponential(30e-9, -0.216)
    seconds, step = settle.settle_time(times, values, start, end, 1e-3)
    assert seconds == pytest.approx(30e-9 * math.log(1000), abs=1e-9)
    assert step == pytest.approx(-0.216, rel=1e-4)


def test_factor_of_two_in_tau_shows():
    times, values, start, end = exponential(15e-9, 0.2)
    fast, _ = settle.settle_time(times, values, start, end, 1e-3)
    times, values, start, end = exponential(30e-9, 0.2)
    slow, _ = settle.settle_time(times, values, start, end, 1e-3)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_late_glitch_counts():
    times, values, start, end = exponential(10e-9, 0.2)
    glitched = [value + (0.01 if 400e-9 < moment < 401e-9 else 0.0) for moment, value in zip(times, values)]
    seconds, _ = settle.settle_time(times, glitched, start, end, 1e-3)
    assert seconds == pytest.approx(301e-9, abs=1e-9)


def test_phase_windows_pick_rising_then_falling():
    times = [index * 1e-9 for index in range(3000)]
    phase = [1.2 if (moment % 1e-6) > 0.5e-6 else 0.0 for moment in times]
    windows = settle.phase_windows(times, phase, 1.2)
    assert len(windows) == 2
    for rise, fall in windows:
        assert fall - rise == pytest.approx(0.5e-6, abs=2e-9)
        assert rise % 1e-6 == pytest.approx(0.5e-6, abs=2e-9)


def test_flat_output_fails():
    times = [index * 1e-9 for index in range(100)]
    with pytest.raises(WaveformError):
        settle.settle_time(times, [0.1] * 100, 10e-9, 90e-9, 1e-3)


def test_missing_and_garbled_records_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1
    (tmp_path / "step.txt").write_text("time v1p v1n p2e\n0 0.6 0.6\n")
    assert settle.main([]) == 1
    (tmp_path / "step.txt").write_text("time v1p v1n p2e\n0 0.6 0.6 0\n1e-9 0.6 x 0\n")
    assert settle.main([]) == 1


def test_main_reads_a_record(tmp_path, monkeypatch, capsys):
    lines = ["time v1p v1n p2e"]
    for index in range(30000):
        moment = index * 0.1e-9
        phase_on = (moment % 1e-6) > 0.5e-6
        since = (moment % 1e-6) - 0.5e-6
        differential = -0.2 * (1 - math.exp(-since / 20e-9)) if phase_on else 0.0
        lines.append(f"{moment:.6e} {0.6 + differential / 2:.9f} {0.6 - differential / 2:.9f} {1.2 if phase_on else 0.0}")
    (tmp_path / "step.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 0
    out = capsys.readouterr().out
    figure = float(out.split("settle_ns = ")[1].split()[0])
    assert figure == pytest.approx(20 * math.log(1000), abs=1.0)
