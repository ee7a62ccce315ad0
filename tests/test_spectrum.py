import math
import random

import pytest

import spectrum
from spectrum import MeasurementError


def tone(count, cycles, peak, noise_rms, seed=5):
    generator = random.Random(seed)
    return [peak * math.sin(2 * math.pi * cycles * k / count) + generator.gauss(0, noise_rms) for k in range(count)]


def test_known_answer():
    # 1000 peak over 1 rms noise is 10 log10(500000) = 56.99 dB
    words = tone(4096, 211, 1000.0, 1.0)
    assert spectrum.sndr_db(words, 211) == pytest.approx(56.99, abs=0.3)


def test_factor_two_in_amplitude():
    low = spectrum.sndr_db(tone(2048, 101, 500.0, 1.0), 101)
    high = spectrum.sndr_db(tone(2048, 101, 1000.0, 1.0), 101)
    assert high - low == pytest.approx(6.02, abs=0.3)


def test_distortion_counts_as_noise():
    words = [1000 * math.sin(2 * math.pi * 37 * k / 1024) + 10 * math.sin(2 * math.pi * 111 * k / 1024)
             for k in range(1024)]
    assert spectrum.sndr_db(words, 37) == pytest.approx(40.0, abs=0.01)


def test_amplitude_known_answer():
    assert spectrum.amplitude(tone(1024, 17, 300.0, 0.0), 17) == pytest.approx(300.0, rel=1e-9)


def test_wrong_bin_fails():
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone(1024, 17, 300.0, 1.0), 19)


def test_short_or_uneven_record_fails():
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone(1000, 17, 300.0, 1.0), 17)
    with pytest.raises(MeasurementError):
        spectrum.sndr_db([], 1)


def test_bin_outside_band_fails():
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone(1024, 17, 300.0, 1.0), 512)
