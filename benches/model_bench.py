#!/usr/bin/env python3
"""Converter figures on the behavioural model, with parameters from block simulations at the corner."""

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import spectrum  # noqa: E402
from model_words import MeasurementError, half_input, read_words, word_input  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "adc_model")
VREF = 0.6
HALF = 512
CYCLES_PER_WORD = 2 * HALF

# -6 dBFS tone, coherent over the record: 211 periods in 2048 words, 100.6 Hz at 976.6 words/s.
# The record is taken with a rectangular window and every bin but DC and the tone's counts as noise.
SNDR_WORDS = 2048
SNDR_BIN = 211
SNDR_AMPLITUDE = 0.3

OFFSET_WORDS = 32

# 1.2 times full scale, then +0.25 V
OVERLOAD_LEVELS = [1.2 * VREF, 0.25]

SWEEP_DBFS = [-80, -60, -40, -20, -12, -6, -4, -3, -2, -1]

# every run setting is written out, because the model takes no value by default
RUN_SETTINGS = {"st": 0, "input_dc": 0.0, "tone_amplitude": 0.0, "tone_bins": 0, "levels": 0, "noise": 1}


def parameters(folder):
    path = os.path.join(folder, "params.txt")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "params.py"), path])
    if result.returncode != 0:
        raise MeasurementError("model parameters could not be extracted")
    values = {}
    with open(path) as source:
        for line in source:
            if line.startswith("#") or not line.strip():
                continue
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return path, values


def convert(folder, name, parameter_path, settings, words):
    run_path = os.path.join(folder, name + ".run")
    out_path = os.path.join(folder, name + ".words")
    with open(parameter_path) as source, open(run_path, "w") as run:
        run.write(source.read())
        for key, value in {**RUN_SETTINGS, **settings}.items():
            run.write(f"{key} = {value!r}\n")
        run.write(f"words = {words}\n")
    if not os.access(MODEL, os.X_OK):
        raise MeasurementError(f"{MODEL} is not built (make model)")
    result = subprocess.run([MODEL, run_path, out_path], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"model run {name} failed: {result.stdout}{result.stderr}")
    return read_words(out_path, expected=words)


def print_estimates(values):
    # these are estimates, since ngspice has no periodic noise analysis
    decimation = math.sqrt(3 * HALF / 2)
    sample = math.sqrt(values["ktc1_noise_v"] ** 2 + values["ota1_noise_v"] ** 2)
    print(f"ktc1_sample_estimate_uv = {1e6 * values['ktc1_noise_v']:.1f}")
    print(f"ota1_sample_estimate_uv = {1e6 * values['ota1_noise_v']:.1f}")
    print(f"white_noise_decimated_estimate_uv = {1e6 * sample / decimation:.2f}")
    print(f"ota1_flicker_at_1khz_estimate_nv = {1e9 * math.sqrt(values['ota1_flicker_v2'] / 1e3):.0f}")


def overload(folder, parameter_path):
    # device noise is left out, so that the second word differs from the lone conversion only
    # by what the overload left behind
    settings = {"noise": 0, "levels": len(OVERLOAD_LEVELS)}
    for index, level in enumerate(OVERLOAD_LEVELS):
        settings[f"level_{index}"] = level
    words = convert(folder, "overload", parameter_path, settings, len(OVERLOAD_LEVELS))
    lone = convert(folder, "lone", parameter_path, {"noise": 0, "input_dc": OVERLOAD_LEVELS[1]}, 1)
    exact = OVERLOAD_LEVELS[1] / VREF * HALF * (HALF - 1)
    print(f"overload_first_word = {words[0].value}")
    print(f"overload_second_word = {words[1].value}")
    print(f"lone_word = {lone[0].value}")
    print(f"second_word_less_exact_counts = {words[1].value - exact:.2f}")
    print(f"overload_error_counts = {words[1].value - lone[0].value}")


def sndr(folder):
    parameter_path, values = parameters(folder)
    print_estimates(values)
    print(f"a1 = {values['a1']:.5f}")
    print(f"c2 = {values['c2']:.5f}")
    print(f"d2 = {values['d2']:.5f}")
    print(f"phase2_ns = {1e9 * values['phase2_s']:.1f}")
    print(f"ota1_slew_load_pf = {1e12 * values['ota1_slew_load_f']:.4f}")
    print(f"int1_reset_residue_uv = {1e6 * values['int1_reset_residue_v']:.2f}")
    print(f"int2_reset_residue_uv = {1e6 * values['int2_reset_residue_v']:.2f}")
    print(f"ota1_gain_db = {values['ota1_gain_db']:.1f}")
    print(f"ota1_tau_ns = {1e9 * values['ota1_tau_s']:.2f}")
    words = convert(folder, "tone", parameter_path,
                    {"tone_amplitude": SNDR_AMPLITUDE, "tone_bins": SNDR_BIN}, SNDR_WORDS)
    record = [word.value for word in words]
    print(f"sndr_db = {spectrum.sndr_db(record, SNDR_BIN):.2f}")
    peak = word_input(spectrum.amplitude(record, SNDR_BIN), HALF, VREF)
    print(f"tone_peak_mv = {1e3 * peak:.2f}")
    overload(folder, parameter_path)


def sweep(folder):
    parameter_path, values = parameters(folder)
    print_estimates(values)
    best = None
    for dbfs in SWEEP_DBFS:
        amplitude = VREF * 10 ** (dbfs / 20)
        words = convert(folder, f"tone_{-dbfs}", parameter_path,
                        {"tone_amplitude": amplitude, "tone_bins": SNDR_BIN}, SNDR_WORDS)
        figure = spectrum.sndr_db([word.value for word in words], SNDR_BIN)
        print(f"sndr_db_at_m{-dbfs}_dbfs = {figure:.2f}")
        best = figure if best is None else max(best, figure)
    print(f"peak_sndr_db = {best:.2f}")


def offset(folder):
    parameter_path, values = parameters(folder)
    print(f"ota1_offset_uv = {1e6 * values['ota1_offset_v']:.1f}")
    print(f"comparator_offset_uv = {1e6 * values['comparator_offset_v']:.1f}")
    print(f"injection_straight_uv = {1e6 * values['injection_straight_v']:.2f}")
    print(f"injection_crossed_uv = {1e6 * values['injection_crossed_v']:.2f}")
    words = convert(folder, "zero", parameter_path, {"input_dc": 0.0}, OFFSET_WORDS)
    chopped = sum(word_input(word.value, HALF, VREF) for word in words) / len(words)
    raw = sum(half_input(word.result_a, HALF, VREF) for word in words) / len(words)
    print(f"offset_uv = {1e6 * chopped:.2f}")
    print(f"raw_offset_uv = {1e6 * raw:.1f}")


def main(argv):
    actions = {"sndr": sndr, "sweep": sweep, "offset": offset}
    if len(argv) != 2 or argv[1] not in actions:
        print(f"usage: model_bench.py {'|'.join(actions)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model_bench: SIGNOFF_DIR is not set (run under signoff)", file=sys.stderr)
        return 2
    try:
        actions[argv[1]](folder)
    except (MeasurementError, spectrum.MeasurementError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
