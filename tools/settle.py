"""Settling of the first integrator in phi2, from an int1_step record."""

import os
import sys

from waveform import WaveformError, column, crossings, read_table, value_at


def settle_time(times, values, start, end, tolerance_share):
    """Time from start until values stay within tolerance_share of the step of their value at end.

    The step is the value at end less the value at start.
    """
    if not start < end:
        raise WaveformError(f"window {start:.4g} to {end:.4g} s is empty")
    initial = value_at(times, values, start)
    final = value_at(times, values, end)
    step = final - initial
    if step == 0:
        raise WaveformError("the output did not move in the window")
    band = abs(step) * tolerance_share
    last_outside = start
    for moment, value in zip(times, values):
        if start <= moment <= end and abs(value - final) > band:
            last_outside = moment
    if last_outside == start:
        return 0.0, step
    following = [moment for moment in times if moment > last_outside]
    return (following[0] if following else end) - start, step


def phase_windows(times, phase, vdd):
    """(rise, fall) pairs of one phase at half the supply, complete windows only."""
    rises = crossings(times, phase, vdd / 2, True)
    falls = crossings(times, phase, vdd / 2, False)
    windows = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            windows.append((rise, later[0]))
    return windows


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    name = arguments[0] if arguments else "step.txt"
    try:
        table = read_table(os.path.join(folder, name))
        times = column(table, "time")
        output = [p - n for p, n in zip(column(table, "v1p"), column(table, "v1n"))]
        vdd = max(column(table, "p2e"))
        windows = phase_windows(times, column(table, "p2e"), vdd)
        if len(windows) < 2:
            raise WaveformError(f"only {len(windows)} complete phi2 windows in the record")
        # the final value is read 2 ns before the phase ends, ahead of the next switching edge
        results = [settle_time(times, output, rise, fall - 2e-9, 1e-3) for rise, fall in windows[1:]]
    except WaveformError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    worst = max(results, key=lambda result: result[0])
    # residue read in the non-overlap gap, before phi2 starts to move charge
    residue = max(abs(value_at(times, output, rise - 2e-9)) for rise, _ in windows[1:])
    print(f"settle_ns = {worst[0] * 1e9:.4g}")
    print(f"step_mv = {abs(worst[1]) * 1e3:.4g}")
    print(f"int_reset_uv = {residue * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
