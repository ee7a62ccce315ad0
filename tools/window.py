#!/usr/bin/env python3
"""Run a 45-cycle window of a conversion deck at several largest steps and clock edge shapes."""

import argparse
import pathlib
import re
import subprocess
import sys

WINDOW = "45u"
STEPS = ("20n", "50n", "100n")
PERIOD_EDGES = {
    "ramp": "pwl(0 {vdd} 5n 0 500n 0 505n {vdd} 1000n {vdd}) r=0",
    "segmented": (
        "pwl(0 {vdd} 0.5n {vdd*0.9} 1n {vdd*0.8} 1.5n {vdd*0.7} 2n {vdd*0.6} 2.5n {vdd*0.5}\n"
        "+ 3n {vdd*0.4} 3.5n {vdd*0.3} 4n {vdd*0.2} 4.5n {vdd*0.1} 5n {0} 500n {0} 500.5n {vdd*0.1}\n"
        "+ 501n {vdd*0.2} 501.5n {vdd*0.3} 502n {vdd*0.4} 502.5n {vdd*0.5} 503n {vdd*0.6} 503.5n {vdd*0.7}\n"
        "+ 504n {vdd*0.8} 504.5n {vdd*0.9} 505n {vdd} 1000n {vdd}) r=0"
    ),
}
FIGURES = {
    "accepted": r"Accepted timepoints\s*=\s*(\d+)",
    "rejected": r"Rejected timepoints\s*=\s*(\d+)",
    "iterations": r"Transient iterations\s*=\s*(\d+)",
    "cpu_s": r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)",
}


class WindowError(Exception):
    pass


def clock_source(deck):
    """The clock source statement of a deck, with its continuation lines and the comment above it."""
    match = re.search(r"(?:^\*[^\n]*\n)*^vclk\s+clk_src\s+0\s+.*?\n(?=[^+])", deck, re.M | re.S)
    if not match:
        raise WindowError("no vclk clk_src source in the deck")
    return match.group(0)


def variant(deck, edges, step):
    """A copy of the deck that runs the window with the given clock edges and largest step."""
    if edges not in PERIOD_EDGES:
        raise WindowError(f"unknown clock edges {edges!r}")
    lines = deck.splitlines(keepends=True)
    title = f"window {edges} {step}: {lines[0].strip()}\n"
    body = "".join(lines[1:])
    body = body.replace(clock_source(body), f"* {edges} clock edges\nvclk clk_src 0 {PERIOD_EDGES[edges]}\n")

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
        "save v(vdda)",
        *keep,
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
    parser.add_argument("--config", default="signoff/halfcyclechopadc.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cores", default="3")
    args = parser.parse_args(argv)

    deck = args.deck.read_text()
    args.out.mkdir(parents=True, exist_ok=True)
    names = []
    config = [f'include = "{args.config}"', ""]
    for edges in PERIOD_EDGES:
        for step in STEPS:
            name = f"window_{edges}_{step}"
            path = args.out / f"{name}.sp"
            path.write_text(variant(deck, edges, step))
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
