"""Difference between the transistor and the model first-integrator samples of int1_agree."""

import math
import sys

CYCLES = 200
# a third of the 165 mV rms that the recorded stimulus gives in the ideal loop
DEAD_SWING = 0.055


class AgreeError(Exception):
    pass


def read_samples(path):
    """Values of a 'cycle v1_v' file, which must list cycles 0, 1, 2 ... in order."""
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise AgreeError(f"{path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise AgreeError(f"{path}:{number}: {len(fields)} fields, expected cycle and v1_v")
        try:
            cycle, value = int(fields[0]), float(fields[1])
        except ValueError:
            raise AgreeError(f"{path}:{number}: unreadable line") from None
        if cycle != len(values):
            raise AgreeError(f"{path}:{number}: cycle {cycle} where {len(values)} was due")
        if not math.isfinite(value):
            raise AgreeError(f"{path}:{number}: {fields[1]} is not a voltage")
        values.append(value)
    return values


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def compare(transistor, model, cycles=CYCLES):
    """Figures in mV: rms and largest difference, the cycle of the largest, and each side's rms swing."""
    for name, values in (("transistor", transistor), ("model", model)):
        if len(values) != cycles:
            raise AgreeError(f"the {name} file holds {len(values)} cycles, expected {cycles}")
    if rms(transistor) < DEAD_SWING:
        raise AgreeError(f"the transistor output swings {rms(transistor) * 1e3:.3g} mV rms, so it is not integrating")
    differences = [model_value - value for value, model_value in zip(transistor, model)]
    worst = max(range(cycles), key=lambda cycle: abs(differences[cycle]))
    return {
        "rms_mv": rms(differences) * 1e3,
        "max_mv": abs(differences[worst]) * 1e3,
        "worst_cycle": worst,
        "swing_mv": rms(transistor) * 1e3,
        "model_swing_mv": rms(model) * 1e3,
    }


def main(arguments):
    if len(arguments) != 2:
        print("usage: agree.py TRANSISTOR MODEL", file=sys.stderr)
        return 2
    try:
        figures = compare(read_samples(arguments[0]), read_samples(arguments[1]))
    except AgreeError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
