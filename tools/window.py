#!/usr/bin/env python3
"""Run a 45-cycle window of a conversion deck at several largest steps and clock edge shapes."""

import argparse
import pathlib
import re
import subprocess
import sys

WINDOW = "45u"
STEPS = ("20n", "50n", "100n")
EDGES = ("ramp", "segmented")
CLOCK_INCLUDE = ".include benches/clock_edges.sp"
SEGMENT_POINT = re.compile(r"\s\S+\s\{vdd\*0\.\d\}")
FIGURES = {
    "accepted": r"Accepted timepoints\s*=\s*(\d+)",
    "rejected": r"Rejected timepoints\s*=\s*(\d+)",
    "iterations": r"Transient iterations\s*=\s*(\d+)",
    "cpu_s": r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)",
}


class WindowError(Exception):
    pass


def clock_text(clock, edges):
    """The clock subcircuit for the given edges: segmented as drawn, or each edge one ramp."""
    if edges not in EDGES:
        raise WindowError(f"unknown clock edges {edges!r}")
    if ".subckt clock_edges" not in clock:
        raise WindowError("no clock_edges subcircuit in the clock file")
    if edges == "segmented":
        return clock
    ramp, count = SEGMENT_POINT.subn("", clock)
    if count == 0:
        raise WindowError("no segmented edge in the clock file")
    return f"* each edge one ramp\n{ramp}"


def variant(deck, clock, edges, step):
    """A copy of the deck that runs the window with the given clock edges and largest step."""
    text = clock_text(clock, edges)
    lines = deck.splitlines(keepends=True)
    title = f"window {edges} {step}: {lines[0].strip()}\n"
    body = "".join(lines[1:])
    if not re.search(rf"^{re.escape(CLOCK_INCLUDE)}\s*$", body, re.M):
        raise WindowError(f"the deck has no line {CLOCK_INCLUDE}")
    body = re.sub(rf"^{re.escape(CLOCK_INCLUDE)}\s*$", lambda _: text.rstrip("\n"), body, flags=re.M)

    control = re.search(r"^\.control\n.*?^\.endc\n", body, re.M | re.S)
    if not control:
        raise WindowError("no .control block in the deck")
    tran = re.search(r"^tran\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s*$", control.group(0), re.M)
    if not tran:
        raise WindowError("no tran line with a largest step in the deck")
    keep = [line for line in control.group(0).splitlines()
            if line.startswith("set ") or line.startswith("option")]
    window_control = "\n".join([
        ".control",
        "set num_threads=1",
        "save v(vdda)",
        *[line for line in keep if not line.startswith("set num_threads")],
        f"tran {tran.group(1)} {WINDOW} {tran.group(2)} {step}",
        "rusage all",
        "let end_us = 1e6 * time[length(time) - 1]",
        "echo \"end_us = $&end_us\"",
        ".endc",
    ]) + "\n"
    return title + body.replace(control.group(0), window_control)


def figures(log, name):
    """Completion, CPU seconds and time points of one variant from its ngspice log."""
    result = {"name": name, "completed": False}
    if not log.is_file():
        result["note"] = "no log"
        return result
    text = log.read_text(errors="replace")
    for key, pattern in FIGURES.items():
        match = re.findall(pattern, text)
        if match:
            result[key] = float(match[-1])
    end = re.findall(r"end_us = ([0-9.eE+-]+)", text)
    stopped = re.search(r"Timestep too small[^\n]*", text)
    result["end_us"] = float(end[-1]) if end else None
    result["completed"] = (not stopped and result["end_us"] is not None
                           and abs(result["end_us"] - 45.0) < 0.01
                           and all(key in result for key in FIGURES))
    if stopped:
        result["note"] = stopped.group(0).strip()
    return result


def table(results):
    rows = ["| Variant | Completed | CPU s | Accepted points | Rejected points | Newton iterations |",
            "|---|---|---|---|---|---|"]
    for item in results:
        rows.append("| {} | {} | {} | {} | {} | {} |".format(
            item["name"], "yes" if item["completed"] else "no",
            "%.0f" % item["cpu_s"] if "cpu_s" in item else "",
            "%d" % item["accepted"] if "accepted" in item else "",
            "%d" % item["rejected"] if "rejected" in item else "",
            "%d" % item["iterations"] if "iterations" in item else ""))
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--clock", type=pathlib.Path, default=pathlib.Path("benches/clock_edges.sp"))
    parser.add_argument("--config", default="signoff/halfcyclechopadc.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cores", default="3")
    args = parser.parse_args(argv)

    deck = args.deck.read_text()
    clock = args.clock.read_text()
    args.out.mkdir(parents=True, exist_ok=True)
    names = []
    config = [f'include = "{args.config}"', ""]
    for edges in EDGES:
        for step in STEPS:
            name = f"window_{edges}_{step}"
            path = args.out / f"{name}.sp"
            path.write_text(variant(deck, clock, edges, step))
            config += ["[[bench]]", f'name = "{name}"', f'deck = "{path}"', ""]
            names.append(name)
    (args.out / "window.toml").write_text("\n".join(config))

    runs = args.out / "runs"
    subprocess.run(["signoff", "sim", str(args.out / "window.toml"), *names,
                    "--corner", args.corner, "-j", args.cores, "--out", str(runs)],
                   check=False)

    results = [figures(runs / "spec" / name / args.corner / "run.log", name) for name in names]
    print(table(results))
    for item in results:
        if "note" in item:
            print(f"{item['name']}: {item['note']}")
    return 0 if all(item["completed"] for item in results) else 1


if __name__ == "__main__":
    sys.exit(main())
