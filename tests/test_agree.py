import math

import pytest

import agree


def write(path, values, header="# cycle v1_v\n"):
    path.write_text(header + "".join(f"{cycle} {value}\n" for cycle, value in enumerate(values)))
    return str(path)


def ramp(cycles=200, peak=0.4):
    return [peak * math.sin(2 * math.pi * cycle / 50) for cycle in range(cycles)]


def test_known_difference(tmp_path):
    transistor = ramp()
    model = [value + (0.003 if cycle % 2 else -0.003) for cycle, value in enumerate(transistor)]
    figures = agree.compare(agree.read_samples(write(tmp_path / "t", transistor)), agree.read_samples(write(tmp_path / "m", model)))
    assert figures["rms_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["max_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["swing_mv"] == pytest.approx(400 / math.sqrt(2), rel=1e-3)


def test_factor_of_two_and_a_swapped_sign_show():
    transistor = ramp()
    halved = agree.compare(transistor, [value / 2 for value in transistor])
    assert halved["rms_mv"] == pytest.approx(200 / math.sqrt(2), rel=1e-3)
    assert halved["model_swing_mv"] == pytest.approx(halved["swing_mv"] / 2, rel=1e-6)
    swapped = agree.compare(transistor, [-value for value in transistor])
    assert swapped["rms_mv"] == pytest.approx(800 / math.sqrt(2), rel=1e-3)


def test_worst_cycle_is_found_in_either_order():
    transistor = ramp()
    for first, second in ((17, 120), (120, 17)):
        model = list(transistor)
        model[first] += 0.002
        model[second] -= 0.005
        figures = agree.compare(transistor, model)
        assert figures["worst_cycle"] == second
        assert figures["max_mv"] == pytest.approx(5.0, rel=1e-6)


def test_dead_transistor_output_fails():
    with pytest.raises(agree.AgreeError, match="not integrating"):
        agree.compare([0.001] * 200, [0.001] * 200)


@pytest.mark.parametrize("count", [199, 201])
def test_wrong_cycle_count_fails(count):
    with pytest.raises(agree.AgreeError, match="cycles"):
        agree.compare(ramp(count), ramp())
    with pytest.raises(agree.AgreeError, match="cycles"):
        agree.compare(ramp(), ramp(count))


@pytest.mark.parametrize("text, message", [
    ("0 0.1\n2 0.2\n", "cycle 2 where 1"),
    ("0 0.1\n0 0.2\n", "cycle 0 where 1"),
    ("0 0.1\n1 0.2 7\n", "3 fields"),
    ("0 0.1\n1 volts\n", "unreadable"),
    ("0 0.1\n1 nan\n", "not a voltage"),
])
def test_garbled_lines_fail(tmp_path, text, message):
    path = tmp_path / "garbled"
    path.write_text(text)
    with pytest.raises(agree.AgreeError, match=message):
        agree.read_samples(str(path))


def test_missing_file_fails_the_command(tmp_path, capsys):
    present = write(tmp_path / "t", ramp())
    assert agree.main([present, str(tmp_path / "absent")]) == 1
    assert agree.main([present]) == 2
    assert "rms_mv" not in capsys.readouterr().out


def test_command_prints_figures(tmp_path, capsys):
    transistor = ramp()
    model = [value + 0.001 for value in transistor]
    assert agree.main([write(tmp_path / "t", transistor), write(tmp_path / "m", model)]) == 0
    out = capsys.readouterr().out
    assert "rms_mv = 1\n" in out
    assert "max_mv = 1\n" in out
