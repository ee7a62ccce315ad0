import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import params  # noqa: E402
from params import ParameterError  # noqa: E402

FIRST = """.subckt int1_sc inp inn refp refn outp outn ota_inp ota_inn cmc vbn
X23 tn bn cap_cmim l=25.8u w=25.8u
X38 tp bp cap_cmim l=25.8u w=25.8u
X16 ota_inp outn cap_cmim l=57.7u w=57.7u
X29 ota_inn outp cap_cmim l={ci}u w={ci}u
C1 tp 0 1.2f
.ends int1_sc
"""

SECOND = """.subckt int2_sc inp inn refp refn outp outn ota_inp ota_inn cmc vbn
xcsp tp bp cap_cmim w=18.25u l=18.25u
xcsn tn bn cap_cmim w=18.25u l=18.25u
xcdp dtp bp cap_cmim w=11.55u l=11.55u
xcdn dtn bn cap_cmim w=11.55u l=11.55u
xcip ota_inn outp cap_cmim w=31.6u l=31.6u
xcin ota_inp outn cap_cmim w=31.6u l=31.6u
.ends int2_sc
"""


def test_coefficients_known_answer():
    values = params.loop_coefficients(FIRST.format(ci=57.7) + SECOND, "typ")
    # area and fringe of the kit's cap_cmim: 1002.6 fF over 5003.2 fF
    assert values["a1"] == pytest.approx(0.20039, abs=1e-4)
    assert values["c2"] == pytest.approx(0.3344, abs=1e-3)
    assert values["d2"] == pytest.approx(0.1344, abs=1e-3)
    assert values["cs1_f"] == pytest.approx(1.0026e-12, rel=1e-3)


def test_one_integrating_capacitor_small_moves_a1():
    values = params.loop_coefficients(FIRST.format(ci=25.8) + SECOND, "typ")
    assert values["a1"] == pytest.approx((0.2004 + 1.0) / 2, abs=2e-3)


def test_missing_capacitor_fails():
    netlist = FIRST.format(ci=57.7).replace("X38 tp bp", "X38 tp bq") + SECOND
    with pytest.raises(ParameterError):
        params.loop_coefficients(netlist, "typ")


def test_missing_cell_or_corner_fails():
    with pytest.raises(ParameterError):
        params.loop_coefficients(FIRST.format(ci=57.7), "typ")
    with pytest.raises(ParameterError):
        params.loop_coefficients(FIRST.format(ci=57.7) + SECOND, "hot")


def rows_with(gain_at):
    return [[level, level, gain_at(level), level, gain_at(level)] for level in params.OUTPUT_LEVELS]


def test_gain_table_known_answer():
    # 1000 inside 0.6 V, then 5, so the swing is 0.6 V and the error at 0.5 V is 0.5 mV
    values = params.gain_table(rows_with(lambda level: 1000.0 if abs(level) <= 0.6 + 1e-9 else 5.0), 1, "ota1")
    assert values["ota1_swing"] == pytest.approx(0.6)
    assert values["ota1_points"] == 25
    levels = [values[f"ota1_level_{k}"] for k in range(25)]
    errors = [values[f"ota1_error_{k}"] for k in range(25)]
    assert errors[levels.index(0.5)] == pytest.approx(5e-4, rel=1e-6)
    assert errors[levels.index(-0.5)] == pytest.approx(-5e-4, rel=1e-6)
    assert values["ota1_gain_db"] == pytest.approx(60.0)


def test_gain_table_uneven_swing_takes_the_smaller_side():
    values = params.gain_table(rows_with(lambda level: 1000.0 if -0.4 <= level <= 0.7 else 2.0), 1, "ota1")
    assert values["ota1_swing"] == pytest.approx(0.4)
    values = params.gain_table(rows_with(lambda level: 1000.0 if -0.7 <= level <= 0.4 else 2.0), 1, "ota1")
    assert values["ota1_swing"] == pytest.approx(0.4)


def test_gain_table_without_servo_fails():
    rows = [[level, 0.9, 1000.0, 0.9, 1000.0] for level in params.OUTPUT_LEVELS]
    with pytest.raises(ParameterError):
        params.gain_table(rows, 1, "ota1")


def test_noise_known_answer():
    # 100 nV/rtHz at the output with a 1 kHz flicker corner and a 1 / f^2 part at 300 Hz,
    # feedback 0.5: 50 nV/rtHz over 1 GHz less 10 kHz, and 0.25e-14 * 1e3 V^2 of flicker
    frequencies = [10 ** (k / 20) for k in range(20, 181)]
    rows = [[f, 100e-9 * math.sqrt(1 + 1e3 / f + 300 ** 2 * 1e3 / 300 / f ** 2)] for f in frequencies]
    white, flicker, floor = params.noise_figures(rows, 0.5)
    assert white == pytest.approx(50e-9 * math.sqrt(1e9), rel=0.01)
    assert flicker == pytest.approx(2.5e-12, rel=0.02)
    assert floor == pytest.approx(50e-9, rel=0.02)
    doubled = params.noise_figures([[f, 2 * value] for f, value in rows], 0.5)
    assert doubled[1] == pytest.approx(4 * flicker, rel=1e-6)


def test_noise_short_spectrum_fails():
    with pytest.raises(ParameterError):
        params.noise_figures([[1e3, 1e-7], [1e6, 1e-7]], 0.5)


def test_figures_missing_or_garbled_fail():
    assert params.figures("a_mv = 1.5\nb = 2\n", ["a_mv"], "deck") == {"a_mv": 1.5}
    with pytest.raises(ParameterError):
        params.figures("a_mv = 1.5\n", ["a_mv", "b"], "deck")
    with pytest.raises(ParameterError):
        params.figures("a_mv = nan\n", ["a_mv"], "deck")
    with pytest.raises(ParameterError):
        params.figures("a_mv = 1.5x\n", ["a_mv"], "deck")


def test_table_garbled_or_empty_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("# level out1 gain1\n0 0 6845.1\n0.05 0.05 6839.5\n")
    assert params.table(str(path), 3)[1] == [0.05, 0.05, 6839.5]
    path.write_text("# level out1 gain1\n0 0 68x45.1\n")
    with pytest.raises(ParameterError):
        params.table(str(path), 3)
    path.write_text("# level out1 gain1\n0 0\n")
    with pytest.raises(ParameterError):
        params.table(str(path), 3)
    path.write_text("# level out1 gain1\n")
    with pytest.raises(ParameterError):
        params.table(str(path), 3)


def write_levels(tmp_path, levels):
    path = tmp_path / "levels.txt"
    lines = ["# level out1 gain1 out2 gain2"]
    lines += [f"{level:g} {level:g} 6845.1 {level:g} 209.8" for level in levels]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_level_rows_hold_every_level(tmp_path):
    rows = params.level_rows(write_levels(tmp_path, params.OUTPUT_LEVELS))
    assert [row[0] for row in rows] == params.OUTPUT_LEVELS
    assert rows[0][2] == pytest.approx(6845.1)


def test_level_rows_short_or_out_of_order_fail(tmp_path):
    with pytest.raises(ParameterError):
        params.level_rows(write_levels(tmp_path, params.OUTPUT_LEVELS[:-1]))
    swapped = list(params.OUTPUT_LEVELS)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(ParameterError):
        params.level_rows(write_levels(tmp_path, swapped))
    path = tmp_path / "levels.txt"
    path.write_text("# level out1 gain1 out2 gain2\n0 0 6845.1 0\n")
    with pytest.raises(ParameterError):
        params.level_rows(str(path))


def test_crossover_reads_the_measure():
    assert params.crossover("loop_start_db = 20.768\ncrossover_hz = 1.13166E+07\n") == pytest.approx(1.13166e7)


def test_crossover_below_the_span_or_missing_fails():
    with pytest.raises(ParameterError):
        params.crossover("loop_start_db = -3.1\ncrossover_hz = 1.2E+06\n")
    with pytest.raises(ParameterError):
        params.crossover("loop_start_db = 20.768\n")
    with pytest.raises(ParameterError):
        params.crossover("crossover_hz = 1.13166E+07\n")


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_run_deck_returns_the_log_and_its_cpu_time(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'slew_current_a = 1.1e-05'\n")
    output = params.run_deck(str(tmp_path), "slew", "title\n.end\n")
    assert params.figures(output, ["slew_current_a"], "slew") == {"slew_current_a": 1.1e-05}
    assert (tmp_path / "cpu_seconds.txt").read_text().startswith("slew ")


def test_run_deck_failed_ngspice_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'slew_current_a = 1.1e-05'\nexit 1\n")
    with pytest.raises(ParameterError):
        params.run_deck(str(tmp_path), "slew", "title\n.end\n")


@pytest.mark.parametrize("line", ["Error: measure  left  find(AT) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_run_deck_error_in_the_log_fails(tmp_path, monkeypatch, line):
    fake_ngspice(tmp_path, monkeypatch, f"echo '{line}'\necho 'injection_offset_mv = 1000'\n")
    with pytest.raises(ParameterError):
        params.run_deck(str(tmp_path), "int1_injection", "title\n.end\n")
