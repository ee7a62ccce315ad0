"""Recorded stimulus of the int1_agree bench: the replay table and the ngspice sources that play it."""

import math
import os
import sys

import ideal_loop

VREF = 0.6
COMMON_MODE = 0.6
CYCLES = 200
HALF = 100
AMPLITUDE = 0.48
PERIOD_CYCLES = 160

# cycle 0 starts on the clock's falling edge at 23 us, after the sequencer's 20 wake-up cycles
START = 23e-6
CYCLE = 1e-6
EDGE = 1e-9
INPUT_MOVE = 620e-9
INPUT_EDGE = 20e-9
CONTROL_MOVE = 700e-9
DECISION_MOVE = 200e-9
STOP = START + CYCLES * CYCLE + 800e-9

STIMULUS = "int1_agree_stimulus.txt"
SOURCES = "int1_agree_sources.sp"
WRITER = "tools/agree_stimulus.py"


def pin_input(cycle):
    """Differential input at the pins in volts, a slow cosine at the edge of the usable range."""
    return round(AMPLITUDE * math.cos(2 * math.pi * cycle / PERIOD_CYCLES), 4)


def schedule():
    """Rows of (cycle, pin input, chop, reset, decision) with the decisions of the ideal loop."""
    cycles = range(CYCLES)
    chops = [cycle >= HALF for cycle in cycles]
    resets = [cycle % HALF == 0 for cycle in cycles]
    pins = [pin_input(cycle) for cycle in cycles]
    seen = [-pin if chop else pin for pin, chop in zip(pins, chops)]
    decisions = ideal_loop.run_cycles([value / VREF for value in seen], resets)
    return list(zip(cycles, pins, chops, resets, decisions))


def stimulus_text(rows):
    lines = [
        f"# written by {WRITER}, do not edit",
        f"# pin input {AMPLITUDE} V cos(2 pi n / {PERIOD_CYCLES}), straight in cycles 0 to {HALF - 1} and crossed from {HALF}",
        "# y from the ideal loop (tools/ideal_loop.py), reset and +1 forced in cycles 0 and 100",
        "# an output sample is taken at the end of phi1 of the next cycle, so the cycle ahead of a reset reads the reset level",
        "# cycle u_v y rst chop",
    ]
    for cycle, pin, chop, reset, decision in rows:
        seen = -pin if chop else pin
        lines.append(f"{cycle} {seen:.4f} {int(decision > 0)} {int(reset)} {int(chop)}")
    return "\n".join(lines) + "\n"


def pwl(points):
    """A pwl source body, nine points a line."""
    words = [f"{moment * 1e9:.6g}n {level}" for moment, level in points]
    rows = [" ".join(words[index:index + 9]) for index in range(0, len(words), 9)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def steps(levels, offset, edge):
    """Points of a waveform that takes levels[n] from START + (n - 1) cycles + offset on, held before."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] == levels[cycle - 1]:
            continue
        moment = START + (cycle - 1) * CYCLE + offset
        points += [(moment, levels[cycle - 1]), (moment + edge, levels[cycle])]
    points.append((STOP, levels[-1]))
    return points


def logic(flags):
    return ["{vdd}" if flag else "0" for flag in flags]


def sources_text(rows):
    pins = [pin for _, pin, _, _, _ in rows]
    # wake-up cycles ahead of cycle 0 hold the reset, as the sequencer does, and cycle 200
    # only carries the sample of cycle 199, so it runs without one
    resets = [True] + [reset for _, _, _, reset, _ in rows] + [False]
    chops = [rows[0][2]] + [chop for _, _, chop, _, _ in rows] + [rows[-1][2]]
    decisions = [decision > 0 for _, _, _, _, decision in rows]

    positive = [f"{COMMON_MODE + pin / 2:.5g}" for pin in pins]
    negative = [f"{COMMON_MODE - pin / 2:.5g}" for pin in pins]
    # steps() moves level n one cycle ahead of cycle n, so the input, the reset and the chop
    # settle in the phi2 before the phi1 that samples or gates them
    lines = [
        f"* written by {WRITER}, do not edit",
        "* pin sources of int1_agree, to be fed through the bench's 1 kohm pin resistors",
        "",
        "* input, moved in phi2 while the input switches are open",
        "vinp inp_src 0 " + pwl(steps(positive, INPUT_MOVE, INPUT_EDGE)),
        "vinn inn_src 0 " + pwl(steps(negative, INPUT_MOVE, INPUT_EDGE)),
        "",
        "* reset and chop, moved in the phi2 ahead of their cycle, where they gate nothing",
        "vrst rst_src 0 " + pwl(steps(logic(resets), CONTROL_MOVE - CYCLE, EDGE)),
        "vchop chop_src 0 " + pwl(steps(logic(chops), CONTROL_MOVE - CYCLE, EDGE)),
        "",
        "* dac decision, moved in phi1 of its own cycle while p2d holds the selects off",
        "vplus plus_src 0 " + pwl(steps(logic(decisions), DECISION_MOVE + CYCLE, EDGE)),
    ]
    return "\n".join(lines) + "\n"


def main(arguments):
    folder = arguments[0] if arguments else os.path.join("tests", "cases")
    rows = schedule()
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, STIMULUS), "w") as stream:
        stream.write(stimulus_text(rows))
    with open(os.path.join(folder, SOURCES), "w") as stream:
        stream.write(sources_text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
