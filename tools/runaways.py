#!/usr/bin/env python3
"""Count the runaway Newton attempts in the ngspice log of a run with the reporting PSP103 build.

The reporting build prints a NANHUNT line after the instance name for every evaluation of a PSP
device whose terminal differences exceed 10 V ("runaway") or whose currents or charges are not
finite ("nonfinite"). Each line carries $abstime, which ngspice's OSDI loader sets to CKTtime in a
transient and to zero in the operating point.

An attempt is one time value t at which at least one runaway line was printed. ngspice's transient
loop sets CKTtime once for each attempt at a step and keeps it through every Newton iteration of
that attempt. After a failed solve it cuts the step by eight, and after a step that the truncation
error rejects it shortens the step, so every retry has a new CKTtime. The lines of one attempt
therefore share t and follow each other in the log. A time value that comes back after lines of
another time value (a retry that lands on the same breakpoint) counts as a further attempt, and
`repeated` reports how often that happened. Retries whose step is below the printed precision of t
(13 digits, about 1e-17 s at 30 us) print the same t and count as one attempt. In a run of the
segmented 20 ns window that also wrote every accepted time, each runaway time was either exactly one
accepted point (the attempt converged after running away) or lay between two neighbouring accepted
points (a rejected attempt, retried with a shorter step), and the lines of each time were
contiguous.

A time point is the accepted solution that a run of attempts starts from. Retries from one
accepted point have falling t, so a time point is a run of attempts in log order whose t falls
from one attempt to the next.
"""

import argparse
import json
import math
import pathlib
import re
import sys

LINE = re.compile(r"^(?:\S+\s+)?(?P<instance>[^\s:]+):\s+NANHUNT\s+(?P<kind>runaway|nonfinite)\s+"
                  r"t=(?P<time>\S+)\s+vd=(?P<vd>\S+)\s+vg=(?P<vg>\S+)\s+vs=(?P<vs>\S+)\s+vb=(?P<vb>\S+)")
CIRCUIT = re.compile(r"^Circuit:")
STOP = re.compile(r"Timestep too small;.*?time\s*=\s*([0-9.eE+-]+)", re.I)
END = re.compile(r"end_us\s*=\s*([0-9.eE+-]+)")
PERIOD = 1e-6


class RunawayError(Exception):
    pass


def device(instance):
    """Subcircuit path of a kit transistor from ngspice's OSDI instance name."""
    name = instance[2:] if instance.startswith("n.") else instance
    return re.sub(r"\.nsg13_\w+$", "", name)


def parse_number(text, line_number):
    try:
        value = float(text)
    except ValueError:
        raise RunawayError(f"line {line_number}: {text!r} is not a number") from None
    return value


def scan(log_lines):
    """Report lines as (kind, time, instance, largest terminal difference), and the run's outcome.

    The log is read once, line by line, because a run that stops can leave gigabytes of reports.
    """
    lines = []
    circuit = False
    stop = None
    end = None
    for number, line in enumerate(log_lines, 1):
        if "NANHUNT" not in line:
            circuit = circuit or bool(CIRCUIT.match(line))
            found = STOP.search(line)
            if found and stop is None:
                stop = float(found.group(1))
            found = END.search(line)
            if found:
                end = float(found.group(1)) * 1e-6
            continue
        match = LINE.match(line)
        if not match:
            raise RunawayError(f"line {number}: garbled report line {line[:120]!r}")
        time = parse_number(match["time"], number)
        if not math.isfinite(time) or time < 0:
            raise RunawayError(f"line {number}: time {match['time']!r} out of range")
        volts = [parse_number(match[key], number) for key in ("vd", "vg", "vs", "vb")]
        largest = max(abs(first - second) if math.isfinite(first - second) else math.inf
                      for first in volts for second in volts)
        lines.append((match["kind"], time, match["instance"], largest))
    if not circuit:
        raise RunawayError("no ngspice circuit line in the log")
    if stop is not None:
        return lines, ("stopped", stop)
    if end is not None:
        return lines, ("completed", end)
    raise RunawayError("the log shows neither a stop nor the end of the transient")


def attempts(lines):
    """Transient attempts with runaway lines, in log order.

    Each is a dict with its time t, the first device that ran away, the runaway and nonfinite
    line counts, and the largest terminal voltage.
    """
    found = []
    current = None
    for kind, time, instance, largest in lines:
        if time == 0:
            continue
        if current is None or time != current["t"]:
            current = {"t": time, "first": None, "runaway": 0, "nonfinite": 0, "largest_v": 0.0}
            found.append(current)
        current[kind] += 1
        current["largest_v"] = max(current["largest_v"], largest)
        if kind == "runaway" and current["first"] is None:
            current["first"] = device(instance)
    return [item for item in found if item["runaway"] > 0]


def time_points(found):
    """Number of accepted points the attempts start from: runs of attempts with falling t."""
    count = 0
    previous = None
    for item in found:
        if previous is None or item["t"] >= previous:
            count += 1
        previous = item["t"]
    return count


def summary(log_lines, period=PERIOD, edge=0.0):
    lines, (state, moment) = scan(log_lines)
    if not lines:
        raise RunawayError("no NANHUNT line in the log: the run did not use the reporting PSP103 build")
    found = attempts(lines)
    seen = set()
    repeated = 0
    for item in found:
        repeated += item["t"] in seen
        seen.add(item["t"])
        # a time a rounding error short of an edge belongs to the cycle that the edge starts
        item["cycle"] = math.floor((item["t"] - edge) / period + 1e-9)
        item["after_edge_ns"] = (item["t"] - edge - item["cycle"] * period) * 1e9
    firsts = {}
    for item in found:
        firsts[item["first"]] = firsts.get(item["first"], 0) + 1
    return {
        "state": state,
        "end_s": moment,
        "attempts": len(found),
        "time_points": time_points(found),
        "cycles": len({item["cycle"] for item in found}),
        "repeated": repeated,
        "nonfinite": sum(1 for kind, time, _, _ in lines if kind == "nonfinite" and time > 0),
        "operating_point_runaway": sum(1 for kind, time, _, _ in lines if kind == "runaway" and time == 0),
        "operating_point_nonfinite": sum(1 for kind, time, _, _ in lines if kind == "nonfinite" and time == 0),
        "first_devices": dict(sorted(firsts.items(), key=lambda pair: (-pair[1], pair[0]))),
        "list": found,
    }


def text_report(result):
    rows = [f"{result['state']} at {result['end_s'] * 1e6:.6g} us",
            f"runaway attempts {result['attempts']}, time points {result['time_points']}, "
            f"cycles {result['cycles']}, nonfinite evaluations {result['nonfinite']}",
            f"operating point: runaway lines {result['operating_point_runaway']}, "
            f"nonfinite lines {result['operating_point_nonfinite']}"]
    if result["repeated"]:
        rows.append(f"time values repeated by later attempts: {result['repeated']}")
    for item in result["list"]:
        rows.append(f"  t={item['t']:.9e}  cycle {item['cycle']}  {item['after_edge_ns']:8.3f} ns after the edge  "
                    f"first {item['first']}  lines {item['runaway']}  nonfinite {item['nonfinite']}  "
                    f"largest {item['largest_v']:.3g} V")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", type=pathlib.Path)
    parser.add_argument("--period", type=float, default=PERIOD, help="clock period in s")
    parser.add_argument("--edge", type=float, default=0.0, help="time of a falling clock edge in s")
    parser.add_argument("--json", type=pathlib.Path, help="also write the result here")
    args = parser.parse_args(argv)
    try:
        if not args.log.is_file():
            raise RunawayError(f"no log {args.log}")
        with args.log.open(errors="replace") as log:
            result = summary(log, args.period, args.edge)
    except RunawayError as error:
        print(f"runaways: {error}", file=sys.stderr)
        return 1
    print(text_report(result))
    if args.json:
        args.json.write_text(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
