#!/usr/bin/env python3
"""Behavioural-model parameters from block simulations at the corner and seed that signoff sets."""

import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23

# noise seed of runs without a mismatch sample
DEFAULT_SEED = 1

OUTPUT_LEVELS = [round(0.05 * k, 2) for k in range(-18, 19)]


class ParameterError(Exception):
    pass


# decks

def bench_body(name):
    """A bench deck without its title line, its assemblies included from the project."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as deck:
        lines = deck.read().splitlines()[1:]
    text = "\n".join(lines)
    return re.sub(r"^\.include\s+(analog|benches)/", f".include {ROOT}/\\1/", text, flags=re.M)


def deck_text(title, body, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as deck:
        deck.write(text)
    log_path = os.path.join(folder, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    with open(os.path.join(folder, "cpu_seconds.txt"), "a") as times:
        times.write(f"{name} {seconds:.2f}\n")
    with open(log_path) as log:
        output = log.read()
    if result.returncode != 0:
        raise ParameterError(f"ngspice failed on {name} (exit {result.returncode}), see {log_path}")
    for marker in ("Error:", "error:", "Simulation interrupted", "doAnalyses: TRAN:  Timestep too small"):
        if marker in output:
            raise ParameterError(f"{name}: '{marker}' in {log_path}")
    return output


def figures(output, names, deck):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ParameterError(f"{deck}: {match.group(1)} reads {match.group(2)!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{deck}: no value for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise ParameterError(f"{deck}: {name} is {value}")
    return found


def table(path, columns):
    rows = []
    with open(path) as data:
        for line in data:
            if not line.strip() or line.startswith("#"):
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise ParameterError(f"{path}: unreadable row {line.strip()}")
            if len(values) < columns or not all(math.isfinite(value) for value in values):
                raise ParameterError(f"{path}: bad row {line.strip()}")
            rows.append(values)
    if not rows:
        raise ParameterError(f"{path} holds no data")
    return rows


# ota gain against output level, crossover, slew current and noise

def level_rows(path):
    """The rows of one level sweep (level, output, gain), which must hold every output level in order."""
    rows = table(path, 3)
    levels = [row[0] for row in rows]
    if len(levels) != len(OUTPUT_LEVELS) or any(abs(a - b) > 1e-9 for a, b in zip(levels, OUTPUT_LEVELS)):
        raise ParameterError(f"{path}: levels {levels} are not the sweep's {OUTPUT_LEVELS}")
    return rows


def crossover(output):
    found = figures(output, ["loop_start_db", "crossover_hz"], "ota1")
    if found["loop_start_db"] <= 0:
        raise ParameterError(f"ota1: loop gain of {found['loop_start_db']} dB at the start of the crossover span")
    return found["crossover_hz"]


def gain_table(rows, prefix):
    """Input error against output level from the incremental gain, and the swing where the servo lets go."""
    levels = [row[0] for row in rows]
    outputs = [row[1] for row in rows]
    gains = [row[2] for row in rows]
    if any(not math.isfinite(gain) or gain <= 0 for gain in gains):
        raise ParameterError(f"{prefix}: gain not positive in {gains}")
    # the swing ends where the servo lets go or the gain falls under 20 dB
    held = [k for k, (level, output, gain) in enumerate(zip(levels, outputs, gains))
            if abs(output - level) < 2e-3 and gain >= 10]
    if 0 not in [round(levels[k], 3) for k in held]:
        raise ParameterError(f"{prefix}: the bench servo did not hold the output at zero")
    centre = levels.index(0.0)
    low = high = centre
    while low - 1 in held:
        low -= 1
    while high + 1 in held:
        high += 1
    swing = min(abs(levels[low]), abs(levels[high]))
    if swing < 0.3:
        raise ParameterError(f"{prefix}: output swing of {swing} V")

    # the error integrates 1 / A from the centre outwards
    error = [0.0] * len(levels)
    for k in range(centre + 1, high + 1):
        error[k] = error[k - 1] + (levels[k] - levels[k - 1]) * (1 / gains[k] + 1 / gains[k - 1]) / 2
    for k in range(centre - 1, low - 1, -1):
        error[k] = error[k + 1] - (levels[k + 1] - levels[k]) * (1 / gains[k] + 1 / gains[k + 1]) / 2
    values = {f"{prefix}_points": high - low + 1, f"{prefix}_swing": swing,
              f"{prefix}_gain_db": 20 * math.log10(gains[centre])}
    for index, k in enumerate(range(low, high + 1)):
        values[f"{prefix}_level_{index}"] = levels[k]
        values[f"{prefix}_error_{index}"] = error[k]
        values[f"{prefix}_gain_db_{index}"] = 20 * math.log10(gains[k])
    return values


def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        if rows[column][column] == 0:
            raise ParameterError("noise fit is singular")
        for k in range(size):
            if k != column:
                factor = rows[k][column] / rows[column][column]
                rows[k] = [a - factor * b for a, b in zip(rows[k], rows[column])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def noise_figures(rows, feedback):
    """White sample noise above 10 kHz and the flicker coefficient, both input-referred.

    The density from 100 Hz to 100 kHz is fitted as white + Kf / f + Kc / f^2, with each point
    weighted by its own level. The 1 / f^2 part is leakage current of the off switches integrated
    on Ci1, which the loop sees as a small input current and not as a voltage, so it is left out.
    """
    frequencies = [row[0] for row in rows]
    density = [row[1] * feedback for row in rows]
    if frequencies[0] > 100 or frequencies[-1] < 1e8:
        raise ParameterError("noise spectrum does not span 100 Hz to 100 MHz")
    white_power = 0.0
    for k in range(1, len(rows)):
        if frequencies[k - 1] >= 1e4:
            white_power += (frequencies[k] - frequencies[k - 1]) * (density[k] ** 2 + density[k - 1] ** 2) / 2
    normal = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for f, value in zip(frequencies, density):
        if 100 <= f <= 1e5:
            power = value ** 2
            basis = [1 / power, 1 / (f * power), 1 / (f * f * power)]
            for a in range(3):
                right[a] += basis[a]
                for b in range(3):
                    normal[a][b] += basis[a] * basis[b]
    floor_power, flicker, _ = solve(normal, right)
    if floor_power <= 0:
        raise ParameterError("noise fit gives no white floor")
    return math.sqrt(white_power), max(0.0, flicker), math.sqrt(floor_power)


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise ParameterError(f"not set: {', '.join(missing)} (run under signoff)")
    return {name: os.environ[name] for name in needed}


def wire_estimate(name):
    """A wire estimate capacitor of the int1 assembly, in farads."""
    with open(os.path.join(ROOT, "analog", "int1.sp")) as source:
        for line in source:
            fields = line.split()
            if len(fields) == 4 and fields[0] == name and fields[3].endswith("f"):
                try:
                    return float(fields[3][:-1]) * 1e-15
                except ValueError:
                    break
    raise ParameterError(f"no wire estimate {name} in analog/int1.sp")


def phase2_window(output):
    """The phi2 window in seconds from a clockgen_phase2 log."""
    window = figures(output, ["phase2_ns"], "clockgen_phase2")["phase2_ns"]
    # the deck gives -1 when an edge of the window was not found
    if window <= 0:
        raise ParameterError(f"clockgen_phase2 found no phi2 window ({window} ns)")
    return 1e-9 * window


def reset_residues(output):
    """Reset residues of both integrators in volts from an int1_residue log."""
    found = figures(output, ["int1_reset_residue_uv", "int2_reset_residue_uv"], "int1_residue")
    return {name[:-2] + "v": 1e-6 * value for name, value in found.items()}


class Extraction:
    def __init__(self):
        env = environment()
        self.folder = os.path.join(env["SIGNOFF_DIR"], "params")
        os.makedirs(self.folder, exist_ok=True)
        self.header, self.netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        self.kelvin = float(env["SIGNOFF_TEMP"]) + 273.15

    def output(self, name):
        return run_deck(self.folder, name, deck_text(f"model parameters: {name}", bench_body(name),
                                                     self.header, self.netlist))

    def bench(self, name, names):
        return figures(self.output(name), names, name)

    def path(self, name):
        return os.path.join(self.folder, name)


def extract(out_path):
    run = Extraction()
    seed = os.environ.get("SIGNOFF_SEED") or str(DEFAULT_SEED)
    values = {"seed": int(seed)}

    # loop coefficients on the networks themselves
    first = run.bench("int1_sc_ratio", ["cs_p_pf", "ci_p_pf", "cs_n_pf", "ci_n_pf", "out_p_pf", "out_n_pf", "a1"])
    values["a1"] = first["a1"]
    values["cs1_f"] = 1e-12 * (first["cs_p_pf"] + first["cs_n_pf"]) / 2
    values["ci1_f"] = 1e-12 * (first["ci_p_pf"] + first["ci_n_pf"]) / 2
    output_load = 1e-12 * (first["out_p_pf"] + first["out_n_pf"]) / 2 - values["ci1_f"]
    second = run.bench("int2_sc_ratio", ["c2", "d2", "cs_p_pf", "cs_n_pf"])
    values["c2"] = second["c2"]
    values["d2"] = second["d2"]
    values["cs2_f"] = 1e-12 * (second["cs_p_pf"] + second["cs_n_pf"]) / 2

    # settling window and reset residues
    values["phase2_s"] = phase2_window(run.output("clockgen_phase2"))
    values.update(reset_residues(run.output("int1_residue")))

    # ota gain tables, phi2 crossover and noise of ota1
    output = run.output("ota1_model")
    figures(output, ["ota1_levels_done"], "ota1_model")
    values.update(gain_table(level_rows(run.path("ota1_levels.txt")), "ota1"))
    run.bench("ota2_levels", ["ota2_levels_done"])
    values.update(gain_table(level_rows(run.path("ota2_levels.txt")), "ota2"))
    values["ota1_crossover_hz"] = crossover(output)
    values["ota1_tau_s"] = 1 / (2 * math.pi * values["ota1_crossover_hz"])

    # slewing, each output branch into Ci1 over Cs1 and the rest of the output load
    current = run.bench("ota1_slew", ["slew_current_a"])["slew_current_a"]
    series = values["ci1_f"] * values["cs1_f"] / (values["ci1_f"] + values["cs1_f"])
    values["ota1_slew_load_f"] = series + output_load + wire_estimate("cw_outp")
    values["ota1_slew_current_a"] = current
    values["ota1_slew_vps"] = 2 * current / values["ota1_slew_load_f"]

    # noise, .noise estimates
    feedback = values["ci1_f"] / (values["ci1_f"] + values["cs1_f"])
    white, flicker, floor = noise_figures(table(run.path("noise_density.txt"), 2), feedback)
    values["ota1_noise_v"] = white
    values["ota1_flicker_v2"] = flicker
    values["ota1_white_density"] = floor
    values["ktc1_noise_v"] = math.sqrt(2 * BOLTZMANN * run.kelvin / values["cs1_f"])
    values["ktc2_noise_v"] = math.sqrt(4 * BOLTZMANN * run.kelvin / values["cs2_f"])

    # offsets from the transistor benches' own circuits
    values["ota1_offset_v"] = 1e-3 * run.bench("ota1_offset", ["ota_offset_mv"])["ota_offset_mv"]
    found = run.bench("comparator_offset", ["comparator_offset_mv", "decisions_high", "decisions_low"])
    if found["decisions_high"] == 0 or found["decisions_low"] == 0:
        raise ParameterError("comparator bisection ran to the end of its span")
    values["comparator_offset_v"] = 1e-3 * found["comparator_offset_mv"]
    found = run.bench("int1_injection", ["injection_straight_mv", "injection_crossed_mv"])
    values["injection_straight_v"] = 1e-3 * found["injection_straight_mv"]
    values["injection_crossed_v"] = 1e-3 * found["injection_crossed_mv"]

    with open(out_path, "w") as out:
        out.write(f"# model parameters at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}\n")
        out.write("# noise terms are .noise and kT/C estimates\n")
        for name, value in values.items():
            out.write(f"{name} = {value!r}\n")
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: params.py OUTFILE", file=sys.stderr)
        return 2
    try:
        extract(argv[1])
    except (ParameterError, OSError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
