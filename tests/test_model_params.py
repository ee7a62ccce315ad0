import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import params  # noqa: E402
from params import ParameterError  # noqa: E402

def rows_with(gain_at):
    return [[level, level, gain_at(level)] for level in params.OUTPUT_LEVELS]


def test_gain_table_known_answer():
    # 1000 inside 0.6 V, then 5, so the swing is 0.6 V and the error at 0.5 V is 0.5 mV
    values = params.gain_table(rows_with(lambda level: 1000.0 if abs(level) <= 0.6 + 1e-9 else 5.0), "ota1")
    assert values["ota1_swing"] == pytest.approx(0.6)
    assert values["ota1_points"] == 25
    levels = [values[f"ota1_level_{k}"] for k in range(25)]
    errors = [values[f"ota1_error_{k}"] for k in range(25)]
    assert errors[levels.index(0.5)] == pytest.approx(5e-4, rel=1e-6)
    assert errors[levels.index(-0.5)] == pytest.approx(-5e-4, rel=1e-6)
    assert values["ota1_gain_db"] == pytest.approx(60.0)


def test_gain_table_uneven_swing_takes_the_smaller_side():
    values = params.gain_table(rows_with(lambda level: 1000.0 if -0.4 <= level <= 0.7 else 2.0), "ota1")
    assert values["ota1_swing"] == pytest.approx(0.4)
    values = params.gain_table(rows_with(lambda level: 1000.0 if -0.7 <= level <= 0.4 else 2.0), "ota1")
    assert values["ota1_swing"] == pytest.approx(0.4)


def test_gain_table_without_servo_fails():
    rows = [[level, 0.9, 1000.0] for level in params.OUTPUT_LEVELS]
    with pytest.raises(ParameterError):
        params.gain_table(rows, "ota1")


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
    lines = ["# level out gain"]
    lines += [f"{level:g} {level:g} 6845.1" for level in levels]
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
    path.write_text("# level out gain\n0 0\n")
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


def test_wire_estimate_reads_the_assembly():
    assert params.wire_estimate("cw_outp") == pytest.approx(10e-15)
    with pytest.raises(ParameterError):
        params.wire_estimate("cw_nowhere")


PHASE2_LOG = "phase2_ns_12.5 = 457.06\nphase2_ns_14.5 = 458.48\nphase2_ns = 4.5706000000e+02\n"
RESIDUE_LOG = "value1 = -1.2e-05\nint1_reset_residue_uv = -11.8\nint2_reset_residue_uv = 0.279\n"


def test_phase2_window_reads_nanoseconds():
    assert params.phase2_window(PHASE2_LOG) == pytest.approx(457.06e-9)


@pytest.mark.parametrize("log", ["phase2_ns = -1\n", "phase2_ns_12.5 = 457.06\n", "phase2_ns = 4.57x02\n", ""])
def test_phase2_window_lost_or_missing_fails(log):
    with pytest.raises(ParameterError):
        params.phase2_window(log)


def test_reset_residues_known_answer():
    values = params.reset_residues(RESIDUE_LOG)
    assert values == {"int1_reset_residue_v": pytest.approx(-11.8e-6), "int2_reset_residue_v": pytest.approx(0.279e-6)}


@pytest.mark.parametrize("name", ["int1_reset_residue_uv", "int2_reset_residue_uv"])
def test_reset_residues_missing_figure_fails(name):
    log = "".join(line + "\n" for line in RESIDUE_LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(ParameterError):
        params.reset_residues(log)


@pytest.mark.parametrize("deck, names", [("clockgen_phase2", ["phase2_ns"]),
                                         ("int1_residue", ["int1_reset_residue_uv", "int2_reset_residue_uv"])])
def test_parameter_decks_print_what_is_read(deck, names):
    body = params.bench_body(deck)
    assert "set num_threads=1" in body
    for name in names:
        assert f'echo "{name} = $&{name}"' in body


# the model itself, on the logic testbench's parameters

MODEL = os.path.join(params.ROOT, "build", "model", "adc_model")
LOGIC_PARAMETERS = os.path.join(params.ROOT, "tests", "cases", "model_params_tt.txt")
SELF_TEST = {"st": 1, "input_dc": 0.25, "tone_amplitude": 0, "tone_bins": 0, "levels": 0, "noise": 0, "words": 1}


def run_model(tmp_path, dropped=None):
    assert os.access(MODEL, os.X_OK), "make model builds the model"
    with open(LOGIC_PARAMETERS) as source:
        lines = source.readlines()
    lines += [f"{name} = {value}\n" for name, value in SELF_TEST.items()]
    lines = [line for line in lines if line.split("=")[0].strip() != dropped]
    run = tmp_path / "run.txt"
    run.write_text("".join(lines))
    return subprocess.run([MODEL, str(run), str(tmp_path / "words.txt")], capture_output=True, text=True)


def test_model_converts_on_the_logic_parameters(tmp_path):
    result = run_model(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    word = int((tmp_path / "words.txt").read_text().splitlines()[1].split()[1])
    # 0.25 V of 0.6 V over two 32-cycle halves, M (M - 1) = 992 counts a volt of Vref
    assert word == pytest.approx(0.25 / 0.6 * 32 * 31, abs=5)


@pytest.mark.parametrize("name", ["int1_reset_residue_v", "int2_reset_residue_v", "injection_crossed_v",
                                  "phase2_s", "a1", "noise"])
def test_model_without_a_value_fails(tmp_path, name):
    result = run_model(tmp_path, dropped=name)
    assert result.returncode != 0
    assert f"{name} is missing" in result.stdout + result.stderr
