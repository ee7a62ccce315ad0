import math

import pytest

import wakeup
from waveform import WaveformError


def record(bias_tau=2e-6, cm1_tau=3e-6, cm2_tau=1e-6, enable=2e-6, length=40e-6, step=10e-9):
    table = {name: [] for name in ("time", "clk", "en", "vr", "cm1", "cm2")}
    points = int(length / step)
    for index in range(points):
        moment = index * step
        since = max(0.0, moment - enable)
        table["time"].append(moment)
        table["clk"].append(1.2 if (moment % 1e-6) > 0.5e-6 else 0.0)
        table["en"].append(1.2 if moment >= enable else 0.0)
        table["vr"].append(0.12 * (1 - math.exp(-since / bias_tau)) if moment >= enable else 0.0)
        table["cm1"].append(0.6 - 0.6 * math.exp(-since / cm1_tau) if moment >= enable else 0.0)
        table["cm2"].append(0.6 - 0.6 * math.exp(-since / cm2_tau) if moment >= enable else 0.0)
    return table


def test_known_answer_set_by_slowest_signal():
    # the first common mode needs 3 us * ln(0.6 / 0.02) = 10.2 us, read at the next cycle's sample
    seconds, ready = wakeup.wake_time(record(), 2e-6, 1.2)
    assert 10.2e-6 < seconds < 11.3e-6
    assert ready[1] - 2e-6 == pytest.approx(seconds)


def test_each_signal_can_be_the_worst():
    slow_bias, ready = wakeup.wake_time(record(bias_tau=5e-6, cm1_tau=1e-6), 2e-6, 1.2)
    assert slow_bias == pytest.approx(5e-6 * math.log(50), abs=0.2e-6)
    assert ready[0] - 2e-6 == pytest.approx(slow_bias)
    slow_cm2, ready = wakeup.wake_time(record(cm1_tau=1e-6, cm2_tau=3e-6), 2e-6, 1.2)
    assert ready[2] - 2e-6 == pytest.approx(slow_cm2)
    assert 10.2e-6 < slow_cm2 < 11.3e-6


def test_dead_bias_fails():
    table = record()
    table["vr"] = [0.0] * len(table["vr"])
    with pytest.raises(WaveformError):
        wakeup.wake_time(table, 2e-6, 1.2)


def test_short_record_fails():
    with pytest.raises(WaveformError):
        wakeup.wake_time(record(length=6e-6), 2e-6, 1.2)


def test_missing_file_and_column_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main([]) == 1
    (tmp_path / "wake.txt").write_text("time clk en vr cm1\n0 0 0 0 0\n1e-9 0 0 0 0\n")
    assert wakeup.main([]) == 1
