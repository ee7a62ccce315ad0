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
