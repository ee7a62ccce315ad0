"""Conversion results from a transistor run: output words, their input error and the raw half offset."""

import os
import sys

from ideal_loop import run_half

WORD_BITS = 20


class MeasurementError(Exception):
    pass


def logic_level(volts, vdd):
    """0 or 1 from a pin voltage; a level between 30 % and 70 % of vdd is garbled."""
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} is not positive")
    if not -0.1 * vdd <= volts <= 1.1 * vdd:
        raise MeasurementError(f"pin at {volts:.3f} V lies outside the supply range of {vdd} V")
    if volts < 0.3 * vdd:
        return 0
    if volts > 0.7 * vdd:
        return 1
    raise MeasurementError(f"pin at {volts:.3f} V is neither 0 nor 1 at {vdd} V")


def word_value(bit_volts, vdd):
    """Two's complement word from pin voltages, most significant bit first."""
    if len(bit_volts) != WORD_BITS:
        raise MeasurementError(f"expected {WORD_BITS} bits, got {len(bit_volts)}")
    value = 0
    for volts in bit_volts:
        value = 2 * value + logic_level(volts, vdd)
    if value >= 1 << (WORD_BITS - 1):
        value -= 1 << WORD_BITS
    return value


def word_input(word, cycles, vref):
    """Differential input that a word stands for: Vref W / (M (M - 1))."""
    if cycles < 2:
        raise MeasurementError(f"half length {cycles} is too short")
    return vref * word / (cycles * (cycles - 1))


def error_percent(word, cycles, vref, volts_in):
    """Conversion error in percent of Vref."""
    return 100.0 * (word_input(word, cycles, vref) - volts_in) / vref


def worst(values):
    """The value of largest magnitude, sign kept; the first one wins a tie."""
    if not values:
        raise MeasurementError("no values to compare")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def half_result(decisions, cycles):
    """R = sum over k of (M + 1 - k) y[k] with y[0] forced to +1."""
    if len(decisions) != cycles:
        raise MeasurementError(f"expected {cycles} decisions, got {len(decisions)}")
    total = cycles + 1
    for k in range(1, cycles):
        if decisions[k] not in (1, -1):
            raise MeasurementError(f"decision {decisions[k]!r} at cycle {k} is not +1 or -1")
        total += (cycles + 1 - k) * decisions[k]
    return total


def raw_offset(result_a, result_b, cycles, vref):
    """Input-referred offset of one half: straight and crossed halves hold +u and -u, their mean the offset."""
    return vref * (result_a + result_b) / (cycles * (cycles - 1))


def ideal_word(volts_in, offset, cycles, vref):
    """Word of the ideal loop for an input and a raw offset that stays put while the input is crossed."""
    straight, _, _ = run_half((volts_in + offset) / vref, cycles)
    crossed, _, _ = run_half((offset - volts_in) / vref, cycles)
    return half_result(straight, cycles) - half_result(crossed, cycles)


def read_record(path):
    """Keyed lines of a conversion record written by a bench deck."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path} is missing")
    record = {"inputs": [], "words": [], "decisions": []}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            key, values = fields[0], fields[1:]
            try:
                numbers = [float(value) for value in values]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
            if key in ("vdd", "vref", "cycles", "start", "switch") and len(numbers) == 1:
                record[key] = numbers[0]
            elif key == "input" and len(numbers) == 1:
                record["inputs"].append(numbers[0])
            elif key == "word" and len(numbers) == WORD_BITS + 1:
                record["words"].append(numbers)
            elif key == "decision" and len(numbers) == 2:
                record["decisions"].append(numbers)
            else:
                raise MeasurementError(f"{path}:{number}: unreadable line {line.strip()!r}")
    for key in ("vdd", "vref", "cycles"):
        if key not in record:
            raise MeasurementError(f"{path} has no {key} line")
    return record


def conversion_figures(record):
    """Figures of a conversion bench: each word's error, the worst, and the raw offset where decisions were kept."""
    vdd, vref, cycles = record["vdd"], record["vref"], int(record["cycles"])
    inputs, words = record["inputs"], record["words"]
    if not inputs:
        raise MeasurementError("the record names no input")
    if len(words) < len(inputs):
        raise MeasurementError(f"{len(inputs)} inputs but only {len(words)} words came out")
    if "switch" in record:
        check_switch(record["switch"], [word[0] for word in words])
    figures = {}
    errors = []
    for index, volts_in in enumerate(inputs):
        word = word_value(words[index][1:], vdd)
        error = error_percent(word, cycles, vref, volts_in)
        figures[f"word{index + 1}"] = word
        figures[f"error{index + 1}_pct"] = error
        errors.append(error)
    figures["error_pct"] = worst(errors)
    if record["decisions"]:
        figures.update(offset_figures(record, cycles, vref, vdd))
    return figures


def check_switch(moment, word_times, phase=0.5e-6):
    """The input must change inside the last phi2 of the conversion that the first word closes."""
    if not word_times:
        raise MeasurementError("no word to place the input change against")
    if not word_times[0] - phase < moment < word_times[0]:
        raise MeasurementError(
            f"the input changes at {moment:.4g} s, outside the last phi2 before the first word at {word_times[0]:.4g} s")


def offset_figures(record, cycles, vref, vdd):
    """Raw one-half offset of the first conversion from the comparator decisions, and a check of its word."""
    if "start" not in record:
        raise MeasurementError("decisions are recorded but the record has no start line")
    first = int(record["start"])
    decisions = {int(cycle): (1 if logic_level(volts, vdd) else -1) for cycle, volts in record["decisions"]}
    halves = []
    for half in range(2):
        base = first + half * cycles
        missing = [cycle for cycle in range(base + 1, base + cycles) if cycle not in decisions]
        if missing:
            raise MeasurementError(f"no decision recorded for cycle {missing[0]}")
        stream = [1] + [decisions[cycle] for cycle in range(base + 1, base + cycles)]
        halves.append(half_result(stream, cycles))
    word = word_value(record["words"][0][1:], vdd)
    offset = raw_offset(halves[0], halves[1], cycles, vref)
    return {
        "offset_half_mv": 1000.0 * offset,
        "offset_half_uv": 1e6 * offset,
        "offset_word_counts": halves[0] + halves[1],
        "chop_distance_counts": word - ideal_word(record["inputs"][0], offset, cycles, vref),
        "word_from_decisions_mismatch": abs(halves[0] - halves[1] - word),
    }


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    name = arguments[0] if arguments else "conversion.txt"
    try:
        figures = conversion_figures(read_record(os.path.join(folder, name)))
    except MeasurementError as error:
        print(f"adcword: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
