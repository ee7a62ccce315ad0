import pytest

import offset_range


def test_no_offset_gives_the_known_peaks():
    first, second = offset_range.worst_peaks(0.0, 0.0)
    assert first == pytest.approx(0.408, abs=0.002)
    assert second == pytest.approx(0.36, abs=0.002)


def test_input_offset_allowance_is_set_by_the_second_integrator():
    assert offset_range.allowance("input") == pytest.approx(0.022, abs=0.0015)


def test_comparator_offset_allowance():
    assert offset_range.allowance("comparator") == pytest.approx(0.080, abs=0.003)


def test_only_a_positive_input_offset_reaches_the_range_at_22_mv():
    assert offset_range.worst_peaks(0.022, 0.0)[1] >= offset_range.OTA_RANGE
    assert offset_range.worst_peaks(-0.022, 0.0)[1] < offset_range.OTA_RANGE


def test_only_a_negative_comparator_offset_reaches_the_range_at_80_mv():
    assert max(offset_range.worst_peaks(0.0, -0.080)) >= offset_range.OTA_RANGE
    assert max(offset_range.worst_peaks(0.0, 0.080)) < offset_range.OTA_RANGE


def test_unknown_offset_fails():
    with pytest.raises(ValueError):
        offset_range.allowance("nokind")


def test_command_line_fails_without_a_valid_name(capsys):
    assert offset_range.main([]) == 1
    assert offset_range.main(["garbled"]) == 1
    assert offset_range.main(["input"]) == 0
    assert "input_allowance_mv = 22" in capsys.readouterr().out
