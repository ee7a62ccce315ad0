"""Settling of the first integrator in one long phi2, and the reset residues, from an int1_step record."""

import os
import sys

from waveform import WaveformError, column, crossings, read_table, value_at

# shortest phi2 that counts as the long one, whose end gives the final value
LONG_PHASE = 2e-6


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


def long_window(windows, shortest=LONG_PHASE):
    """The one phi2 window of at least shortest seconds."""
    held = [window for window in windows if window[1] - window[0] >= shortest]
    if len(held) != 1:
        raise WaveformError(f"expected one phi2 window of at least {shortest * 1e6:.3g} us, found {len(held)}")
    return held[0]


def residues(times, values, windows, lead=2e-9):
    """Values read lead seconds before each window opens, in the gap after the reset phase.

    The first integrator is still recovering there from the kick of its opening reset switches,
    and the edge of p2e starts to couple into the second, so both readings hold to a few uV only.
    """
    return [value_at(times, values, rise - lead) for rise, _ in windows]


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    name = arguments[0] if arguments else "step.txt"
    try:
        table = read_table(os.path.join(folder, name))
        times = column(table, "time")
        first = [p - n for p, n in zip(column(table, "v1p"), column(table, "v1n"))]
        second = [p - n for p, n in zip(column(table, "v2p"), column(table, "v2n"))]
        vdd = max(column(table, "p2e"))
        windows = phase_windows(times, column(table, "p2e"), vdd)
        if len(windows) < 3:
            raise WaveformError(f"only {len(windows)} complete phi2 windows in the record")
        rise, fall = long_window(windows)

        # the final value is read 2 ns before the phase ends, ahead of the next switching edge
        seconds, step = settle_time(times, first, rise, fall - 2e-9, 1e-3)
        first_residues = residues(times, first, windows)
        second_residues = residues(times, second, windows)
    except WaveformError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {seconds * 1e9:.4g}")
    print(f"step_mv = {abs(step) * 1e3:.4g}")
    print(f"int_reset_uv = {max(abs(value) for value in first_residues) * 1e6:.4g}")
    print(f"int1_reset_residue_uv = {sum(first_residues) / len(first_residues) * 1e6:.4g}")
    print(f"int2_reset_residue_uv = {sum(second_residues) / len(second_residues) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
