import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model_bench  # noqa: E402
from model_words import MeasurementError  # noqa: E402

# words by run: a tone, then the overload pair and the lone +0.25 V conversion
FAKE_MODEL = """#!{python}
import math, sys
settings = {{}}
for line in open(sys.argv[1]):
    name, value = line.split("=")
    settings[name.strip()] = float(value)
count = int(settings["words"])
if settings["tone_amplitude"] != 0:
    scale = settings["tone_amplitude"] / 0.6 * 512 * 511
    words = [round(scale * math.sin(2 * math.pi * settings["tone_bins"] * k / count)) for k in range(count)]
elif settings["levels"] != 0:
    words = [{first}, {second}]
else:
    words = [{lone}]
if {fail_lone} and settings["levels"] == 0 and settings["tone_amplitude"] == 0:
    sys.exit(1)
with open(sys.argv[2], "w") as out:
    for index, word in enumerate(words):
        out.write(f"{{index}} {{word}} {{word // 2}}\\n")
"""


def bench(tmp_path, monkeypatch, first=261630, second=109005, lone=109003, fail_lone=False):
    model = tmp_path / "adc_model"
    model.write_text(FAKE_MODEL.format(python=sys.executable, first=first, second=second, lone=lone,
                                       fail_lone=fail_lone))
    model.chmod(0o755)
    monkeypatch.setattr(model_bench, "MODEL", str(model))
    calls = []

    def parameters(folder):
        calls.append(folder)
        path = os.path.join(folder, "params.txt")
        with open(path, "w") as out:
            out.write("seed = 1\n")
        values = {"ktc1_noise_v": 90e-6, "ota1_noise_v": 210e-6, "ota1_flicker_v2": 3e-10,
                  "a1": 0.2, "c2": 0.33, "d2": 0.13, "phase2_s": 457e-9, "ota1_slew_load_f": 1.3e-12,
                  "int1_reset_residue_v": 1.4e-6, "int2_reset_residue_v": -2e-6,
                  "ota1_gain_db": 76.7, "ota1_tau_s": 14e-9}
        return path, values

    monkeypatch.setattr(model_bench, "parameters", parameters)
    return calls


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_sndr_prints_the_overload_figures_from_one_extraction(tmp_path, monkeypatch, capsys):
    calls = bench(tmp_path, monkeypatch)
    model_bench.sndr(str(tmp_path))
    figures = printed(capsys.readouterr().out)
    assert calls == [str(tmp_path)]
    assert float(figures["sndr_db"]) > 90
    assert float(figures["tone_peak_mv"]) == pytest.approx(300, abs=0.01)
    assert figures["overload_second_word"] == "109005"
    assert figures["lone_word"] == "109003"
    assert figures["overload_error_counts"] == "2"
    assert float(figures["second_word_less_exact_counts"]) == pytest.approx(109005 - 0.25 / 0.6 * 512 * 511, abs=0.01)


def test_overload_error_takes_its_sign_from_the_second_word(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, second=109001, lone=109004)
    model_bench.sndr(str(tmp_path))
    assert printed(capsys.readouterr().out)["overload_error_counts"] == "-3"


def test_failed_lone_conversion_fails_the_bench(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch, fail_lone=True)
    with pytest.raises(MeasurementError):
        model_bench.sndr(str(tmp_path))


def test_overload_runs_only_inside_sndr(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_bench.main(["model_bench.py", "overload"]) == 2
