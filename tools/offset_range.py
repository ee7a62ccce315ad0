"""Offsets that the ideal loop takes before an integrator leaves the OTA range."""

import sys

import ideal_loop

OTA_RANGE = 0.45
VREF = 0.6
USABLE = 0.48


def run_half(u, cycles, threshold=0.0, a1=ideal_loop.A1, c2=ideal_loop.C2, d2=ideal_loop.D2):
    """Integrator states of one half from reset, with the comparator deciding against threshold (units of Vref)."""
    v1 = v2 = 0.0
    first, second = [0.0], [0.0]
    for k in range(cycles):
        y = 1 if k == 0 or v2 >= threshold else -1
        v1, v2 = v1 + a1 * (u - y), v2 + c2 * v1 - d2 * y
        first.append(v1)
        second.append(v2)
    return first, second


def worst_peaks(input_offset, comparator_offset, cycles=512, points=201):
    """Largest swing of each integrator in volts over the usable input, with both offsets in volts."""
    worst_first = worst_second = 0.0
    for index in range(points):
        u = (-USABLE + 2 * USABLE * index / (points - 1) + input_offset) / VREF
        first, second = run_half(u, cycles, comparator_offset / VREF)
        worst_first = max(worst_first, VREF * max(abs(v) for v in first))
        worst_second = max(worst_second, VREF * max(abs(v) for v in second))
    return worst_first, worst_second


def allowance(kind, step=1e-3, limit=0.2, cycles=512):
    """Smallest offset magnitude in volts, of either sign, at which an integrator reaches OTA_RANGE."""
    if kind not in ("input", "comparator"):
        raise ValueError(f"unknown offset {kind!r}, expected input or comparator")
    magnitude = 0.0
    while magnitude < limit:
        magnitude += step
        for offset in (magnitude, -magnitude):
            pair = (offset, 0.0) if kind == "input" else (0.0, offset)
            if max(worst_peaks(*pair, cycles=cycles)) >= OTA_RANGE:
                return magnitude
    raise ValueError(f"no {kind} offset up to {limit} V takes an integrator out of range")


def main(arguments):
    if not arguments:
        print("offset_range: name input or comparator", file=sys.stderr)
        return 1
    for kind in arguments:
        try:
            print(f"{kind}_allowance_mv = {1e3 * allowance(kind):.0f}")
        except ValueError as error:
            print(f"offset_range: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
