"""First-integrator output of each int1_agree cycle, read where the second integrator samples it."""

import math
import sys

import agree_stimulus
from waveform import WaveformError, column, crossings, read_table, value_at

# read 2 ns ahead of the edge, before the bottom-plate switches of int2 open
LEAD = 2e-9


def samples(times, output, phase, start, cycles, period):
    """Output for each cycle, read at the fall of the early phase 1 in the following cycle."""
    level = max(phase) / 2
    falls = [moment for moment in crossings(times, phase, level, False) if moment > start]
    if len(falls) < cycles + 1:
        raise WaveformError(f"{len(falls)} falls of phase 1 after {start * 1e6:.4g} us, {cycles + 1} needed")
    values = []
    for cycle in range(cycles):
        edge = falls[cycle + 1]
        opens = start + (cycle + 1) * period
        if not opens < edge < opens + 0.75 * period:
            raise WaveformError(f"the phase 1 that samples cycle {cycle} ends at {edge * 1e6:.6g} us, outside the first three quarters of its cycle")
        value = value_at(times, output, edge - LEAD)
        if not math.isfinite(value):
            raise WaveformError(f"cycle {cycle} reads {value}")
        values.append(value)
    return values


def main(arguments):
    if len(arguments) != 2:
        print("usage: int1_samples.py TRACE OUTPUT", file=sys.stderr)
        return 2
    try:
        table = read_table(arguments[0])
        times = column(table, "time")
        output = [p - n for p, n in zip(column(table, "v1p"), column(table, "v1n"))]
        values = samples(times, output, column(table, "p1e"), agree_stimulus.START,
                         agree_stimulus.CYCLES, agree_stimulus.CYCLE)
    except WaveformError as error:
        print(f"int1_samples: {error}", file=sys.stderr)
        return 1
    with open(arguments[1], "w") as stream:
        stream.write("# cycle v1_v\n")
        for cycle, value in enumerate(values):
            stream.write(f"{cycle} {value:.8f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
