import pytest

import adcword
from adcword import MeasurementError


def pins(word, vdd=1.2):
    bits = [(word >> shift) & 1 for shift in range(19, -1, -1)]
    return [vdd * bit for bit in bits]


def test_word_positive_and_negative():
    assert adcword.word_value(pins(104653), 1.2) == 104653
    assert adcword.word_value(pins(-62791 & 0xFFFFF), 1.2) == -62791


def test_word_bit_order():
    volts = [0.0] * 20
    volts[-1] = 1.2
    assert adcword.word_value(volts, 1.2) == 1
    volts = [0.0] * 20
    volts[0] = 1.2
    assert adcword.word_value(volts, 1.2) == -(1 << 19)


def test_garbled_bit_fails():
    volts = pins(5)
    volts[3] = 0.6
    with pytest.raises(MeasurementError):
        adcword.word_value(volts, 1.2)


def test_short_word_fails():
    with pytest.raises(MeasurementError):
        adcword.word_value(pins(5)[1:], 1.2)


def test_error_known_answer():
    # 0.25 V at M = 512 is W = 0.25 / 0.6 * 512 * 511 = 109,013 (rounded)
    assert adcword.word_input(109013, 512, 0.6) == pytest.approx(0.25, abs=2e-6)
    assert adcword.error_percent(109013 + 2616, 512, 0.6, 0.25) == pytest.approx(1.0, rel=1e-3)
    assert adcword.error_percent(109013 - 2616, 512, 0.6, 0.25) == pytest.approx(-1.0, rel=1e-3)


def test_worst_keeps_sign_in_both_orders():
    assert adcword.worst([0.1, -0.4]) == -0.4
    assert adcword.worst([-0.4, 0.1]) == -0.4
    assert adcword.worst([0.3, -0.2]) == 0.3
    assert adcword.worst([-0.2, 0.3]) == 0.3


def test_half_result_weights():
    # all +1: sum of M + 1 - k for k = 0 to M - 1, with y[0] weighted M + 1
    assert adcword.half_result([1] * 4, 4) == 5 + 4 + 3 + 2
    assert adcword.half_result([1, -1, -1, -1], 4) == 5 - 4 - 3 - 2
    assert adcword.half_result([1, 1, -1, -1], 4) == 5 + 4 - 3 - 2


def test_half_result_ignores_recorded_first_decision_and_rejects_bad_ones():
    assert adcword.half_result([-1, 1, 1, 1], 4) == 14
    with pytest.raises(MeasurementError):
        adcword.half_result([1, 0, 1, 1], 4)
    with pytest.raises(MeasurementError):
        adcword.half_result([1, 1, 1], 4)


def test_raw_offset_sign():
    # half a holds u + offset and half b holds -u + offset, in units of M (M - 1) / 2
    half = 32 * 31 // 2
    assert adcword.raw_offset(half // 2 + 31, -half // 2 + 31, 32, 0.6) == pytest.approx(0.6 * 62 / 992)
    assert adcword.raw_offset(-half // 2 - 31, half // 2 - 31, 32, 0.6) == pytest.approx(-0.6 * 62 / 992)


def ideal_decisions(u, cycles):
    a1, c2, d2 = 0.2, 1 / 3, 2 / 15
    v1 = v2 = 0.0
    stream = []
    for k in range(cycles):
        y = 1 if k == 0 or v2 >= 0 else -1
        stream.append(y)
        v2 += c2 * v1 - d2 * y
        v1 += a1 * (u - y)
    return stream


def write_record(path, inputs, words, decisions=None, start=None, cycles=32):
    lines = ["vdd 1.2", "vref 0.6", f"cycles {cycles}"]
    lines += [f"input {volts}" for volts in inputs]
    lines += ["word 1e-4 " + " ".join(str(v) for v in pins(word & 0xFFFFF)) for word in words]
    if start is not None:
        lines.append(f"start {start}")
    for cycle, y in (decisions or {}).items():
        lines.append(f"decision {cycle} {1.2 if y > 0 else 0.0}")
    path.write_text("\n".join(lines) + "\n")


def test_record_figures(tmp_path):
    record = tmp_path / "conversion.txt"
    write_record(record, [0.25, -0.15], [6613, -3937])
    figures = adcword.conversion_figures(adcword.read_record(str(record)))
    assert figures["error1_pct"] == pytest.approx(100 * (0.6 * 6613 / 992 - 0.25) / 0.6)
    assert figures["error2_pct"] == pytest.approx(100 * (0.6 * -3937 / 992 + 0.15) / 0.6)
    assert figures["error_pct"] == max(figures["error1_pct"], figures["error2_pct"], key=abs)


def test_record_decisions_give_offset_and_check_word(tmp_path):
    cycles, u, offset = 32, 0.25 / 0.6, 0.01 / 0.6
    half_a = ideal_decisions(u + offset, cycles)
    half_b = ideal_decisions(-u + offset, cycles)
    word = adcword.half_result(half_a, cycles) - adcword.half_result(half_b, cycles)
    decisions = {100 + k: y for k, y in enumerate(half_a + half_b)}
    record = tmp_path / "conversion.txt"
    write_record(record, [0.25], [word], decisions, start=100)
    figures = adcword.conversion_figures(adcword.read_record(str(record)))
    assert figures["word_from_decisions_mismatch"] == 0
    assert figures["offset_half_mv"] == pytest.approx(10.0, abs=1.5)
    write_record(record, [0.25], [word + 4], decisions, start=100)
    assert adcword.conversion_figures(adcword.read_record(str(record)))["word_from_decisions_mismatch"] == 4


def test_missing_word_fails(tmp_path):
    record = tmp_path / "conversion.txt"
    write_record(record, [0.25, -0.15], [6613])
    with pytest.raises(MeasurementError):
        adcword.conversion_figures(adcword.read_record(str(record)))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        adcword.read_record(str(tmp_path / "absent.txt"))
    record = tmp_path / "conversion.txt"
    record.write_text("vdd 1.2\nvref 0.6\ncycles 32\ninput 0.25\nword 1 2 3\n")
    with pytest.raises(MeasurementError):
        adcword.read_record(str(record))
    record.write_text("vdd 1.2\nvref 0.6\ninput 0.25\n")
    with pytest.raises(MeasurementError):
        adcword.read_record(str(record))


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert adcword.main([]) == 1
    write_record(tmp_path / "conversion.txt", [0.25], [6613])
    assert adcword.main([]) == 0
    assert "error_pct = " in capsys.readouterr().out


def test_out_of_range_pin_fails():
    volts = pins(5)
    volts[0] = -9.0
    with pytest.raises(MeasurementError):
        adcword.word_value(volts, 1.2)


def test_input_change_must_fall_before_the_first_word(tmp_path):
    record = tmp_path / "conversion.txt"
    write_record(record, [0.25, -0.15], [6613, -3937])
    text = record.read_text().replace("word 1e-4", "word 87e-6")
    record.write_text(text + "switch 86.7e-6\n")
    assert adcword.conversion_figures(adcword.read_record(str(record)))["word1"] == 6613
    record.write_text(text + "switch 87.3e-6\n")
    with pytest.raises(MeasurementError):
        adcword.conversion_figures(adcword.read_record(str(record)))
    record.write_text(text + "switch 86.3e-6\n")
    with pytest.raises(MeasurementError):
        adcword.conversion_figures(adcword.read_record(str(record)))


def test_ideal_word_known_answer_and_offset_cancellation():
    # 0.25 V at M = 512 gives 109,012 in the ideal loop, and a 2 mV offset moves it by 2 counts at most
    assert adcword.ideal_word(0.25, 0.0, 512, 0.6) == 109012
    assert abs(adcword.ideal_word(0.25, 0.002, 512, 0.6) - 109012) <= 2
    assert abs(adcword.ideal_word(0.25, -0.002, 512, 0.6) - 109012) <= 2
    assert adcword.ideal_word(-0.25, 0.0, 512, 0.6) == -109012


def full_record(tmp_path, word_of_halves, offset=0.002, cycles=512):
    u = 0.25 / 0.6
    half_a = ideal_decisions(u + offset / 0.6, cycles)
    half_b = ideal_decisions(-u + offset / 0.6, cycles)
    result_a = adcword.half_result(half_a, cycles)
    result_b = adcword.half_result(half_b, cycles)
    decisions = {10 + k: y for k, y in enumerate(half_a + half_b)}
    record = tmp_path / "conversion.txt"
    write_record(record, [0.25], [word_of_halves(result_a, result_b)], decisions, start=10, cycles=cycles)
    return adcword.conversion_figures(adcword.read_record(str(record)))


def test_chopped_word_against_ideal_loop(tmp_path):
    # the offset read from the decisions carries the halves' own quantization, a few counts of word
    figures = full_record(tmp_path, lambda a, b: a - b)
    assert abs(figures["chop_distance_counts"]) <= 4
    assert figures["offset_half_uv"] == pytest.approx(2000, abs=10)
    assert figures["offset_word_counts"] == pytest.approx(2000 / (1e6 * 0.6 / (512 * 511)), rel=0.01)
    figures = full_record(tmp_path, lambda a, b: a - b, offset=-0.002)
    assert figures["offset_half_uv"] == pytest.approx(-2000, abs=10)
    assert abs(figures["chop_distance_counts"]) <= 4


def test_halves_added_are_far_from_the_ideal_word(tmp_path):
    figures = full_record(tmp_path, lambda a, b: a + b)
    assert abs(figures["chop_distance_counts"]) > 100000
    figures = full_record(tmp_path, lambda a, b: a - b + 40)
    assert 36 <= figures["chop_distance_counts"] <= 44
    figures = full_record(tmp_path, lambda a, b: a - b - 40)
    assert -44 <= figures["chop_distance_counts"] <= -36
