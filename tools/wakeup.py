"""Wake-up time from an enable edge: bias and both integrator common modes inside their bands."""

import os
import sys

from waveform import WaveformError, column, crossings, read_table, value_at

# design voltage across the beta multiplier's resistor at 27 C (bias.sp)
BIAS_DESIGN = 0.125

# vr is near PTAT and ends at 96.7, 125.5 and 153.3 mV at the slow, typical and fast corners.
# 35 % either side keeps 12 % of the design value beyond the corners, and a bias at half current,
# 77 mV at most, fails at every corner.
BIAS_BAND_SHARE = 0.35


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


def bias_ready(times, bias, enable_time, share, design=BIAS_DESIGN, band_share=BIAS_BAND_SHARE):
    """Moment from which the bias stays within share of its final value, which must lie in its design band."""
    final = value_at(times, bias, times[-1])
    if final <= 0:
        raise WaveformError("the bias resistor carries no current at the end")
    if abs(final - design) > band_share * design:
        raise WaveformError(f"the bias ends at {final * 1e3:.4g} mV across its resistor, "
                            f"outside {design * 1e3:.4g} mV +- {band_share:.0%}")
    return last_outside(times, bias, enable_time, final, share * final)


def wake_time(table, enable_time, vdd, bias_share=0.02, cm_band=0.02, tail=5):
    """Seconds from enable until the bias is within bias_share of its final value and each common mode
    within cm_band of the level that its feedback sets (column cmref).

    Common modes are read once a cycle, 20 ns before each falling clock edge, where the integrators
    have settled, and must stay in their band over the last tail samples at least.
    """
    times = column(table, "time")
    clock_falls = [moment - 20e-9 for moment in crossings(times, column(table, "clk"), vdd / 2, False)]
    samples = [moment for moment in clock_falls if moment > enable_time]
    if len(samples) < 2 * tail:
        raise WaveformError(f"only {len(samples)} cycles after enable")
    ready = [bias_ready(times, column(table, "vr"), enable_time, bias_share)]
    targets = sampled(times, column(table, "cmref"), samples)
    for name in ("cm1", "cm2"):
        errors = [value - target for value, target in zip(sampled(times, column(table, name), samples), targets)]
        if abs(errors[-1]) > cm_band:
            raise WaveformError(f"{name} ends {errors[-1] * 1e3:.4g} mV from its target, outside {cm_band * 1e3:.3g} mV")
        moment = last_outside(samples, errors, enable_time, 0.0, cm_band)
        if moment > samples[-tail]:
            raise WaveformError(f"{name} is within {cm_band * 1e3:.3g} mV of its target for fewer than {tail} cycles")
        ready.append(moment)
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
    print(f"vr_mv = {column(table, 'vr')[-1] * 1e3:.4g}")

    # common-mode errors at the last settled sample
    last = crossings(times, column(table, "clk"), vdd / 2, False)[-1] - 20e-9
    for label in ("cm1", "cm2"):
        error = value_at(times, column(table, label), last) - value_at(times, column(table, "cmref"), last)
        print(f"{label}_error_mv = {error * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
