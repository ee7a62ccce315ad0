"""Signal to noise and distortion of a coherent tone in a record of output words."""

import cmath
import math
import sys


class MeasurementError(Exception):
    pass


def spectrum_power(samples):
    """Power in each bin from 0 to N/2 of an unwindowed record, by a direct transform."""
    count = len(samples)
    if count < 16 or count & (count - 1):
        raise MeasurementError(f"record of {count} words, a power of two of at least 16 is needed")
    values = [complex(sample) for sample in samples]
    spectrum = fft(values)
    return [abs(spectrum[k]) ** 2 for k in range(count // 2 + 1)]


def fft(values):
    count = len(values)
    if count == 1:
        return values
    even = fft(values[0::2])
    odd = fft(values[1::2])
    twiddled = [cmath.exp(-2j * math.pi * k / count) * odd[k] for k in range(count // 2)]
    return [even[k] + twiddled[k] for k in range(count // 2)] + [even[k] - twiddled[k] for k in range(count // 2)]


def sndr_db(samples, signal_bin):
    """Tone in its own bin against every other bin but DC, rectangular window.

    The record must hold a whole number of tone periods, so no power leaks out of the bin.
    """
    power = spectrum_power(samples)
    half = len(samples) // 2
    if not 0 < signal_bin < half:
        raise MeasurementError(f"signal bin {signal_bin} lies outside 1 to {half - 1}")
    noise = sum(power[1:signal_bin]) + sum(power[signal_bin + 1:])
    strongest = max(range(1, half + 1), key=lambda k: power[k])
    if strongest != signal_bin:
        raise MeasurementError(f"the largest tone is in bin {strongest}, not in bin {signal_bin}")
    if noise <= 0:
        raise MeasurementError("record holds no noise, so it cannot be a converter's")
    return 10 * math.log10(power[signal_bin] / noise)


def amplitude(samples, signal_bin):
    """Peak amplitude of the tone in the words' own units."""
    power = spectrum_power(samples)
    return 2 * math.sqrt(power[signal_bin]) / len(samples)


def main(argv):
    if len(argv) != 3:
        print("usage: spectrum.py WORDS SIGNAL_BIN", file=sys.stderr)
        return 2
    from model_words import read_words
    words = [word.value for word in read_words(argv[1])]
    print(f"sndr_db = {sndr_db(words, int(argv[2])):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
