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


def record(path, shape, residues=(0.0, 0.0), long_start=2.5e-6, long_end=5e-6, length=7e-6, step=0.5e-9):
    """int1_step record, phi2 in the second half of every microsecond, and one phi2 held from long_start to long_end."""
    lines = ["time v1p v1n v2p v2n p2e"]
    for index in range(int(length / step)):
        moment = index * step
        held = long_start < moment < long_end
        phase_on = (moment % 1e-6) > 0.5e-6 or held
        if not phase_on:
            rise = None
        elif held:
            rise = long_start
        else:
            rise = moment - moment % 1e-6 + 0.5e-6
        level = residues(moment) if callable(residues) else residues
        first = level[0] + (shape(moment - rise) if rise is not None else 0.0)
        second = level[1]
        lines.append(f"{moment:.6e} {0.6 + first / 2:.9f} {0.6 - first / 2:.9f} "
                     f"{0.6 + second / 2:.9f} {0.6 - second / 2:.9f} {1.2 if phase_on else 0.0}")
    path.write_text("\n".join(lines) + "\n")


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_main_reads_a_record(tmp_path, monkeypatch, capsys):
    record(tmp_path / "step.txt", lambda since: -0.24 * (1 - math.exp(-since / 20e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 0
    out = figures(capsys.readouterr().out)
    assert out["settle_ns"] == pytest.approx(20 * math.log(1000), abs=1.0)
    assert out["step_mv"] == pytest.approx(240, abs=0.01)


def test_slow_doublet_fails_the_row(tmp_path, monkeypatch, capsys):
    # 0.34 % of the step is still missing at 400 ns, so the figure must read far above it
    def doublet(since):
        return -0.24 * (1 - 0.995 * math.exp(-since / 20e-9) - 0.005 * math.exp(-since / 1e-6))

    record(tmp_path / "step.txt", doublet)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 0
    out = figures(capsys.readouterr().out)
    assert out["settle_ns"] > 900
    assert out["step_mv"] == pytest.approx(240 * (1 - 0.005 * math.exp(-2.5)), abs=0.05)


def test_residues_are_signed_and_kept_apart(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for first, second in ((30e-6, -5e-6), (-5e-6, 30e-6)):
        record(tmp_path / "step.txt", lambda since: -0.24 * (1 - math.exp(-since / 20e-9)), residues=(first, second))
        assert settle.main([]) == 0
        out = figures(capsys.readouterr().out)
        assert out["int1_reset_residue_uv"] == pytest.approx(first * 1e6, abs=0.01)
        assert out["int2_reset_residue_uv"] == pytest.approx(second * 1e6, abs=0.01)
        assert out["int_reset_uv"] == pytest.approx(abs(first) * 1e6, abs=0.01)


def test_worst_residue_is_the_largest_magnitude(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for early, late in ((-9e-6, 3e-6), (3e-6, -9e-6)):
        record(tmp_path / "step.txt", lambda since: -0.24 * (1 - math.exp(-since / 20e-9)),
               residues=lambda moment: (early if moment < 2e-6 else late, 0.0))
        assert settle.main([]) == 0
        out = figures(capsys.readouterr().out)
        assert out["int_reset_uv"] == pytest.approx(9, abs=0.01)
        # windows at 0.5 and 1.5 us, then 2.5 and 5.5 us
        assert out["int1_reset_residue_uv"] == pytest.approx((2 * early + 2 * late) * 1e6 / 4, abs=0.01)


def test_residues_read_before_each_window():
    times = [index * 1e-9 for index in range(4000)]
    windows = [(1000e-9, 1500e-9), (2000e-9, 2500e-9), (3000e-9, 3500e-9)]
    values = [-4e-6 if moment < 1500e-9 else 9e-6 if moment < 2500e-9 else 2e-6 for moment in times]
    found = settle.residues(times, values, windows)
    assert found == pytest.approx([-4e-6, 9e-6, 2e-6])


def test_record_without_a_long_phase_fails(tmp_path, monkeypatch):
    record(tmp_path / "step.txt", lambda since: -0.24 * (1 - math.exp(-since / 20e-9)), long_end=3e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1


def test_missing_and_garbled_records_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1
    (tmp_path / "step.txt").write_text("time v1p v1n v2p v2n p2e\n0 0.6 0.6 0.6 0.6\n")
    assert settle.main([]) == 1
    (tmp_path / "step.txt").write_text("time v1p v1n v2p v2n p2e\n0 0.6 0.6 0.6 0.6 0\n1e-9 0.6 x 0.6 0.6 0\n")
    assert settle.main([]) == 1
    record(tmp_path / "step.txt", lambda since: -0.24)
    text = (tmp_path / "step.txt").read_text().replace("v2n", "v3n", 1)
    (tmp_path / "step.txt").write_text(text)
    assert settle.main([]) == 1
