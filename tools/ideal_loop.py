"""Ideal second-order incremental loop of the converter, in units of Vref."""

A1 = 1 / 5
C2 = 1 / 3
D2 = 2 * A1 * C2


def run_half(u, cycles, a1=A1, c2=C2, d2=D2):
    """Decisions and integrator states of one half from reset; y[0] is forced to +1."""
    v1 = v2 = 0.0
    decisions, first, second = [], [0.0], [0.0]
    for k in range(cycles):
        y = 1 if k == 0 or v2 >= 0 else -1
        decisions.append(y)
        v1, v2 = v1 + a1 * (u - y), v2 + c2 * v1 - d2 * y
        first.append(v1)
        second.append(v2)
    return decisions, first, second


def peaks(u, cycles, vref=0.6, **coefficients):
    """Largest differential swing of each integrator in volts over one half."""
    _, first, second = run_half(u, cycles, **coefficients)
    return vref * max(abs(v) for v in first), vref * max(abs(v) for v in second)


def run_cycles(inputs, resets, a1=A1, c2=C2, d2=D2):
    """Decisions of a run with a per-cycle input in units of Vref; a reset cycle clears both integrators and forces +1."""
    if len(inputs) != len(resets):
        raise ValueError(f"{len(inputs)} inputs against {len(resets)} reset flags")
    v1 = v2 = 0.0
    decisions = []
    for u, reset in zip(inputs, resets):
        if reset:
            v1 = v2 = 0.0
        y = 1 if reset or v2 >= 0 else -1
        decisions.append(y)
        v1, v2 = v1 + a1 * (u - y), v2 + c2 * v1 - d2 * y
    return decisions


def first_samples(inputs, decisions, resets, a1=A1):
    """First-integrator output of each cycle as the second integrator samples it in the next phi1.

    The outputs are shorted in phi1 of a reset cycle, so the cycle ahead of a reset reads 0.
    The last cycle reads its integrated value.
    """
    if not len(inputs) == len(decisions) == len(resets):
        raise ValueError("inputs, decisions and reset flags differ in length")
    v1 = 0.0
    integrated = []
    for u, y, reset in zip(inputs, decisions, resets):
        if reset:
            v1 = 0.0
        v1 += a1 * (u - y)
        integrated.append(v1)
    following = list(resets[1:]) + [False]
    return [0.0 if reset else value for value, reset in zip(integrated, following)]
