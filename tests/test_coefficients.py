import pytest

import adcword
import ideal_loop

OTA_RANGE = 0.45


@pytest.mark.parametrize("u", [0.8, -0.8, 0.0, 0.5, -0.25])
def test_integrators_stay_inside_the_ota_range_over_the_usable_input(u):
    first, second = ideal_loop.peaks(u, 512)
    assert first < OTA_RANGE
    assert second < OTA_RANGE


def test_the_earlier_coefficients_clip_at_the_usable_limit():
    _, second = ideal_loop.peaks(0.8, 512, a1=0.25, c2=0.6, d2=0.3)
    assert second == pytest.approx(0.81, abs=0.01)


@pytest.mark.parametrize("cycles", [32, 512])
@pytest.mark.parametrize("u", [0.8, 0.25 / 0.6, -0.15 / 0.6, 0.0])
def test_half_result_and_residue_give_the_input(u, cycles):
    decisions, _, second = ideal_loop.run_half(u, cycles)
    result = adcword.half_result(decisions, cycles)
    assert u * cycles * (cycles - 1) / 2 == pytest.approx(result + second[-1] / (ideal_loop.A1 * ideal_loop.C2))


def test_chopped_word_within_one_step_of_the_input():
    u, cycles = 0.25 / 0.6, 512
    result_a = adcword.half_result(ideal_loop.run_half(u, cycles)[0], cycles)
    result_b = adcword.half_result(ideal_loop.run_half(-u, cycles)[0], cycles)
    error = adcword.error_percent(result_a - result_b, cycles, 0.6, 0.25)
    assert abs(error) < 0.01
