"""Words of the behavioural model as its output file lists them, and the inputs they stand for."""

from collections import namedtuple

WORD_BITS = 20

Word = namedtuple("Word", "index value result_a")


class MeasurementError(Exception):
    pass


def read_words(path, expected=None):
    """Words in order from lines "index dout result_a"; a gap, a repeat or a bad field fails."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    words = []
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasurementError(f"{path}: expected three fields in {line!r}")
        try:
            index, value, result_a = (int(field) for field in fields)
        except ValueError:
            raise MeasurementError(f"{path}: not integers in {line!r}")
        if index != len(words):
            raise MeasurementError(f"{path}: word {index} where word {len(words)} was due")
        limit = 1 << (WORD_BITS - 1)
        if not -limit <= value < limit:
            raise MeasurementError(f"{path}: word {value} does not fit {WORD_BITS} bits")
        words.append(Word(index, value, result_a))
    if not words:
        raise MeasurementError(f"{path} holds no words")
    if expected is not None and len(words) != expected:
        raise MeasurementError(f"{path} holds {len(words)} words, {expected} expected")
    return words


def word_input(word, cycles, vref):
    """Differential input that a word stands for: Vref W / (M (M - 1))."""
    if cycles < 2:
        raise MeasurementError(f"half length {cycles} is too short")
    return vref * word / (cycles * (cycles - 1))


def half_input(result, cycles, vref):
    """Input that one half's result stands for: 2 Vref R / (M (M - 1))."""
    return 2 * word_input(result, cycles, vref)
