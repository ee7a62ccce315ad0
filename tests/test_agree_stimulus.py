import os

import pytest

import agree_stimulus
import ideal_loop

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_committed_files_are_the_generated_ones(tmp_path):
    agree_stimulus.main([str(tmp_path)])
    for name in (agree_stimulus.STIMULUS, agree_stimulus.SOURCES):
        with open(os.path.join(CASES, name)) as committed:
            assert committed.read() == (tmp_path / name).read_text(), name


def test_schedule_resets_chops_and_forces():
    rows = agree_stimulus.schedule()
    assert len(rows) == 200
    assert [cycle for cycle, _, _, reset, _ in rows if reset] == [0, 100]
    assert all(decision == 1 for _, _, _, reset, decision in rows if reset)
    assert not any(chop for cycle, _, chop, _, _ in rows if cycle < 100)
    assert all(chop for cycle, _, chop, _, _ in rows if cycle >= 100)


def test_stimulus_swings_the_first_integrator():
    rows = agree_stimulus.schedule()
    seen = [(-pin if chop else pin) / agree_stimulus.VREF for _, pin, chop, _, _ in rows]
    resets = [reset for _, _, _, reset, _ in rows]
    decisions = [decision for *_, decision in rows]
    first = ideal_loop.first_samples(seen, decisions, resets)
    peak = agree_stimulus.VREF * max(abs(value) for value in first)
    assert 0.38 < peak < 0.45


def test_crossed_half_flips_the_sampled_input():
    lines = [line.split() for line in agree_stimulus.stimulus_text(agree_stimulus.schedule()).splitlines()
             if not line.startswith("#")]
    assert float(lines[0][1]) == pytest.approx(0.48)
    assert float(lines[100][1]) == pytest.approx(-agree_stimulus.pin_input(100))
    assert lines[100][2:] == ["1", "1", "1"]
    assert lines[99][4] == "0"


def test_pin_sources_hold_the_input_through_phase_1():
    points = agree_stimulus.steps(["a", "b", "c"], agree_stimulus.INPUT_MOVE, agree_stimulus.INPUT_EDGE)
    start, cycle = agree_stimulus.START, agree_stimulus.CYCLE
    moves = [moment for moment, level in points if level == "b"]
    assert moves[0] == pytest.approx(start + 620e-9 + 20e-9)
    assert moves[-1] == pytest.approx(start + cycle + 620e-9)
    times = [moment for moment, _ in points]
    assert times == sorted(times)
