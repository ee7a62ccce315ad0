"""Wake-up time from an enable edge: bias and both integrator common modes inside their bands."""

import os
import sys

from waveform import WaveformError, column, crossings, read_table, value_at


def last_outside(times, values, start, final, band):
    """First moment after start from which every value stays within band of final."""
    entered = start
    for moment, value in zip(times, values):
        if moment >= start and abs(value - final) > band:
            entered = moment
    later = [moment for moment in times if moment > entered]
    if entered > start and not later:
        raise WaveformError("the signal never entered its band")
    return later[0] if entered > start else start


def sampled(times, values, moments):
    return [value_at(times, values, moment) for moment in moments]


def wake_time(table, enable_time, vdd, bias_share=0.02, cm_band=0.02, tail=5):
    """Seconds from enable until the bias voltage is within bias_share and each common mode within cm_band.

    Common modes are read once a cycle, 20 ns before each falling clock edge, where the integrators
    have settled; each final value is the mean of the last tail samples.
    """
    times = column(table, "time")
    bias = column(table, "vr")
    clock_falls = [moment - 20e-9 for moment in crossings(times, column(table, "clk"), vdd / 2, False)]
    samples = [moment for moment in clock_falls if moment > enable_time]
    if len(samples) < 2 * tail:
        raise WaveformError(f"only {len(samples)} cycles after enable")
    bias_final = value_at(times, bias, times[-1])
    if bias_final <= 0:
        raise WaveformError("the bias resistor carries no current at the end")
    ready = [last_outside(times, bias, enable_time, bias_final, bias_share * bias_final)]
    for name in ("cm1", "cm2"):
        values = sampled(times, column(table, name), samples)
        final = sum(values[-tail:]) / tail
        ready.append(last_outside(samples, values, enable_time, final, cm_band))
    return max(ready) - enable_time, ready


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    name = arguments[0] if arguments else "wake.txt"
    try:
        table = read_table(os.path.join(folder, name))
        times = column(table, "time")
        vdd = max(column(table, "clk"))
        enables = crossings(times, column(table, "en"), vdd / 2, True)
        if len(enables) != 1:
            raise WaveformError(f"expected one enable edge, found {len(enables)}")
        wake, ready = wake_time(table, enables[0], vdd)
    except WaveformError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    print(f"wake_us = {wake * 1e6:.4g}")
    for label, moment in zip(("bias", "cm1", "cm2"), ready):
        print(f"{label}_ready_us = {(moment - enables[0]) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
