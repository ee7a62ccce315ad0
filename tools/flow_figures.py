"""Routing violations and worst slack of the sequencer's OpenROAD flow."""

import argparse
import re
import sys


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{what} {path} cannot be read: {error.strerror}") from error


def route_violations(route_log, drc_report):
    """Violations left by detailed routing, from the DRC report and the router's log.

    The report lists one 'violation type:' entry a violation and is empty when
    routing is clean, so the log's last count must agree with it.
    """
    if "Complete detail routing" not in route_log:
        raise ReportError("the detailed routing log does not say that routing completed")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the detailed routing log gives no violation count")
    logged = int(counts[-1])
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != logged:
        raise ReportError(f"the DRC report lists {listed} violations and the log counts {logged}")
    return listed


def time_unit_seconds(checks):
    match = re.search(r"^\s*time\s+1(ps|ns|us)\s*$", checks, re.MULTILINE)
    if not match:
        raise ReportError("the timing report gives no time unit")
    return {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[match.group(1)]


def corner_slacks(checks):
    """Worst slack in ns for each (corner, 'max' or 'min') in a report_checks listing."""
    scale = time_unit_seconds(checks) / 1e-9
    worst = {}
    for path in re.split(r"^Startpoint:", checks, flags=re.MULTILINE)[1:]:
        kind = re.search(r"^Path Type: (max|min)\s*$", path, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)\s*$", path, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", path, re.MULTILINE)
        if not (kind and corner and slack):
            raise ReportError("a path in the timing report lacks its type, corner or slack")
        value = float(slack.group(1)) * scale
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"slack {slack.group(1)} is marked {slack.group(2)}")
        key = (corner.group(1), kind.group(1))
        worst[key] = min(value, worst.get(key, value))
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--checks", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    options = parser.parse_args(arguments)
    try:
        violations = route_violations(read_text(options.route_log, "detailed routing log"),
                                      read_text(options.drc, "DRC report"))
        slacks = corner_slacks(read_text(options.checks, "timing report"))
        figures = {}
        for corner in options.corners:
            for kind, name in (("max", "setup"), ("min", "hold")):
                if (corner, kind) not in slacks:
                    raise ReportError(f"the timing report has no {name} path at corner {corner}")
                figures[f"{name}_slack_{corner}_ns"] = slacks[(corner, kind)]
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"worst_slack_ns = {min(figures.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
