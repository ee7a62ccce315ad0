import math

import pytest

import wakeup
from waveform import WaveformError


def record(bias_tau=2e-6, cm1_tau=3e-6, cm2_tau=1e-6, enable=2e-6, length=40e-6, step=10e-9,
           bias=0.12, cm1=0.6, cm2=0.6):
    table = {name: [] for name in ("time", "clk", "en", "vr", "cm1", "cm2", "cmref")}
    points = int(length / step)
    for index in range(points):
        moment = index * step
        since = max(0.0, moment - enable)
        table["time"].append(moment)
        table["clk"].append(1.2 if (moment % 1e-6) > 0.5e-6 else 0.0)
        table["en"].append(1.2 if moment >= enable else 0.0)
        table["vr"].append(bias * (1 - math.exp(-since / bias_tau)) if moment >= enable else 0.0)
        table["cm1"].append(cm1 * (1 - math.exp(-since / cm1_tau)) if moment >= enable else 0.0)
        table["cm2"].append(cm2 * (1 - math.exp(-since / cm2_tau)) if moment >= enable else 0.0)
        table["cmref"].append(0.6)
    return table


def write(path, table):
    names = ["time", "clk", "en", "vr", "cm1", "cm2", "cmref"]
    names = [name for name in names if name in table]
    rows = zip(*(table[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))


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


def test_common_mode_judged_against_its_target():
    # 15 mV off target passes and costs the time to come within 5 mV of the final value
    seconds, ready = wakeup.wake_time(record(cm1=0.585), 2e-6, 1.2)
    assert 3e-6 * math.log(0.585 / 0.005) < ready[1] - 2e-6 < 3e-6 * math.log(0.585 / 0.005) + 1.1e-6
    with pytest.raises(WaveformError):
        wakeup.wake_time(record(cm1=0.575), 2e-6, 1.2)
    with pytest.raises(WaveformError):
        wakeup.wake_time(record(cm2=0.625), 2e-6, 1.2)


def test_target_comes_from_the_record():
    table = record(cm1=0.5, cm2=0.5)
    table["cmref"] = [0.5] * len(table["cmref"])
    seconds, _ = wakeup.wake_time(table, 2e-6, 1.2)
    # 100 mV away from a fixed 0.6 V, so a target typed into the script would fail here
    assert 3e-6 * math.log(0.5 / 0.02) < seconds < 3e-6 * math.log(0.5 / 0.02) + 1.1e-6


def test_stuck_common_mode_fails(tmp_path, monkeypatch, capsys):
    table = record()
    table["cm1"] = [0.2 if moment >= 2e-6 else 0.0 for moment in table["time"]]
    with pytest.raises(WaveformError):
        wakeup.wake_time(table, 2e-6, 1.2)
    write(tmp_path / "wake.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main([]) == 1
    assert "wake_us" not in capsys.readouterr().out


def test_common_mode_entering_at_the_end_fails():
    table = record()
    table["cm2"] = [0.55 if moment < 38e-6 else 0.6 for moment in table["time"]]
    with pytest.raises(WaveformError):
        wakeup.wake_time(table, 2e-6, 1.2)


def test_bias_at_half_current_fails(tmp_path, monkeypatch):
    # half of the voltage across the resistor at each corner
    for scale in (0.774, 1.004, 1.226):
        with pytest.raises(WaveformError):
            wakeup.wake_time(record(bias=0.0625 * scale), 2e-6, 1.2)
    write(tmp_path / "wake.txt", record(bias=0.0625))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main([]) == 1


def test_bias_band_holds_the_corners():
    for scale in (0.774, 1.004, 1.226):
        wakeup.wake_time(record(bias=0.125 * scale), 2e-6, 1.2)
    with pytest.raises(WaveformError):
        wakeup.wake_time(record(bias=0.125 * 1.4), 2e-6, 1.2)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "wake.txt", record(cm2=0.61))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main([]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert 10.2 < float(figures["wake_us"]) < 11.3
    assert float(figures["vr_mv"]) == pytest.approx(120, abs=0.1)
    assert float(figures["cm2_error_mv"]) == pytest.approx(10, abs=0.1)


def test_short_record_fails():
    with pytest.raises(WaveformError):
        wakeup.wake_time(record(length=6e-6), 2e-6, 1.2)


def test_missing_file_and_column_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main([]) == 1
    (tmp_path / "wake.txt").write_text("time clk en vr cm1\n0 0 0 0 0\n1e-9 0 0 0 0\n")
    assert wakeup.main([]) == 1
    table = record()
    del table["cmref"]
    write(tmp_path / "wake.txt", table)
    assert wakeup.main([]) == 1

