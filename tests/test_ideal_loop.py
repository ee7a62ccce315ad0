import pytest

import ideal_loop


def test_run_cycles_matches_one_half():
    decisions, _, _ = ideal_loop.run_half(0.4, 32)
    assert ideal_loop.run_cycles([0.4] * 32, [True] + [False] * 31) == decisions


def test_reset_forces_plus_one_and_restarts():
    inputs = [-0.9] * 10
    resets = [True] + [False] * 4 + [True] + [False] * 4
    decisions = ideal_loop.run_cycles(inputs, resets)
    assert decisions[0] == decisions[5] == 1
    assert decisions[:5] == decisions[5:]


def test_first_samples_known_answer():
    samples = ideal_loop.first_samples([0.5, 0.5, -0.5], [1, -1, 1], [True, False, False])
    assert samples == pytest.approx([-0.1, 0.2, -0.1])


def test_cycle_ahead_of_a_reset_reads_zero():
    samples = ideal_loop.first_samples([0.5, 0.5, 0.5], [1, -1, 1], [True, False, True])
    assert samples == pytest.approx([-0.1, 0.0, -0.1])


def test_lengths_must_agree():
    with pytest.raises(ValueError):
        ideal_loop.run_cycles([0.1, 0.2], [True])
    with pytest.raises(ValueError):
        ideal_loop.first_samples([0.1], [1, 1], [True])
