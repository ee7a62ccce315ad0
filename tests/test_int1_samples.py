import math

import pytest

import int1_samples
from waveform import WaveformError

START, PERIOD = 23e-6, 1e-6


def record(cycles, output, shift=0.0):
    """A 1 ns grid with phase 1 high for the first 490 ns of every cycle and output(moment)."""
    times = [START - 1e-6 + index * 1e-9 for index in range(int((cycles + 2) * 1000))]
    phase = [1.2 if ((moment - START - shift) % PERIOD) < 490e-9 else 0.0 for moment in times]
    return times, [output(moment) for moment in times], phase


def staircase(moment):
    # each cycle's value is set in its phase 2 and held until the next phase 2
    cycle = math.floor((moment - START - 500e-9) / PERIOD)
    return 0.001 * cycle


def test_each_cycle_reads_its_own_integration():
    times, output, phase = record(4, staircase)
    values = int1_samples.samples(times, output, phase, START, 4, PERIOD)
    assert values == pytest.approx([0.0, 0.001, 0.002, 0.003], abs=1e-9)


def test_value_is_read_ahead_of_the_edge():
    def kicked(moment):
        edge = START + PERIOD + 490e-9
        return 0.4 if edge - 1e-9 <= moment <= edge + 5e-9 else 0.1
    times, output, phase = record(2, kicked)
    assert int1_samples.samples(times, output, phase, START, 1, PERIOD) == pytest.approx([0.1])


def test_short_record_fails():
    times, output, phase = record(3, staircase)
    with pytest.raises(WaveformError, match="falls of phase 1"):
        int1_samples.samples(times, output, phase, START, 5, PERIOD)


def test_phase_outside_its_cycle_fails():
    times, output, phase = record(4, staircase, shift=0.4e-6)
    with pytest.raises(WaveformError, match="outside the first three quarters of its cycle"):
        int1_samples.samples(times, output, phase, START, 3, PERIOD)


def test_missing_trace_fails(tmp_path):
    assert int1_samples.main([str(tmp_path / "absent.txt"), str(tmp_path / "out.txt")]) == 1
    assert not (tmp_path / "out.txt").exists()
