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

# phi2 after the non-overlap gaps
PHASE2_S = 480e-9

# cap_cmim area density for each passive corner, and its fringe per metre of edge
CMIM_AREA = {"typ": 1.5e-3, "wcs": 1.1 * 1.5e-3, "bcs": 0.9 * 1.5e-3}
CMIM_EDGE = 40e-12

OUTPUT_LEVELS = [round(0.05 * k, 2) for k in range(-18, 19)]


class ParameterError(Exception):
    pass


# capacitors of the simulated netlist

def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise ParameterError(f"subcircuit {name} is not in the netlist")
    return match.group(1)


def cmim_value(line, area_density):
    sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)u\b", line))
    if set(sizes) != {"w", "l"}:
        raise ParameterError(f"cap_cmim without w and l in microns: {line.strip()}")
    width, length = float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6
    return area_density * width * length + CMIM_EDGE * 2 * (width + length)


def capacitors(body, area_density):
    """cap_cmim values by their pair of nets, as the schematic or the extraction names them."""
    found = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "cap_cmim":
            pair = frozenset(fields[1:3])
            found[pair] = found.get(pair, 0.0) + cmim_value(line, area_density)
    return found


def capacitor(found, cell, first, second):
    value = found.get(frozenset((first, second)))
    if not value:
        raise ParameterError(f"no cap_cmim between {first} and {second} in {cell}")
    return value


def loop_coefficients(netlist, corner_cap):
    if corner_cap not in CMIM_AREA:
        raise ParameterError(f"unknown passive corner {corner_cap!r}")
    area = CMIM_AREA[corner_cap]
    first = capacitors(subcircuit(netlist, "int1_sc"), area)
    second = capacitors(subcircuit(netlist, "int2_sc"), area)
    cs1 = [capacitor(first, "int1_sc", "tp", "bp"), capacitor(first, "int1_sc", "tn", "bn")]
    ci1 = [capacitor(first, "int1_sc", "ota_inn", "outp"), capacitor(first, "int1_sc", "ota_inp", "outn")]
    cs2 = [capacitor(second, "int2_sc", "tp", "bp"), capacitor(second, "int2_sc", "tn", "bn")]
    cd2 = [capacitor(second, "int2_sc", "dtp", "bp"), capacitor(second, "int2_sc", "dtn", "bn")]
    ci2 = [capacitor(second, "int2_sc", "ota_inn", "outp"), capacitor(second, "int2_sc", "ota_inp", "outn")]
    mean = lambda pair: sum(pair) / 2
    return {
        "cs1_f": mean(cs1),
        "ci1_f": mean(ci1),
        "cs2_f": mean(cs2),
        "cd2_f": mean(cd2),
        "ci2_f": mean(ci2),
        "a1": mean([cs / ci for cs, ci in zip(cs1, ci1)]),
        "c2": mean([cs / ci for cs, ci in zip(cs2, ci2)]),
        "d2": mean([cd / ci for cd, ci in zip(cd2, ci2)]),
    }


# decks

def bench_body(name):
    """A bench deck without its title line, its assemblies included from the project."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as deck:
        lines = deck.read().splitlines()[1:]
    text = "\n".join(lines)
    return re.sub(r"^\.include\s+analog/", f".include {ROOT}/analog/", text, flags=re.M)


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

OTA1_COPY = """
.subckt ota1_copy en enb vdda target
xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota ota_inp ota_inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota1
xsc inp inn refp refn netp netn ota_inp ota_inn cmc vbn
+ low low high low high low high high high low low high high low low high enb vdda 0 int1_sc
xhigh high vdda 0 sg13g2_tiehi
xlow low vdda 0 sg13g2_tielo
vrefp refp_source 0 0.9
rrefp refp_source refp 1k
vrefn refn_source 0 0.3
rrefn refn_source refn 1k
vinp inp_source 0 0.6
rinp inp_source inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k
vinjp netp outp dc 0 ac 0
vinjn netn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
cw_ota_inp ota_inp 0 10f
cw_ota_inn ota_inn 0 10f
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_cmc cmc 0 10f
bcm cm_drive 0 v=max(0,min(0.8,v(vbn)+100*((v(outp)+v(outn))/2-0.6)))
rcm cm_drive cm_r 1k
lcm cm_r cmc 1e12
bdm dm_drive 0 v=max(-0.1,min(0.1,10*(v(outp)-v(outn)-v(target))))
bip ip_drive 0 v=0.3-v(dm_drive)/2
bin in_drive 0 v=0.3+v(dm_drive)/2
rip ip_drive ip_r 1k
rin in_drive in_r 1k
lip ip_r ota_inp 1e12
lin in_r ota_inn 1e12
.ends
"""

OTA2_COPY = """
.subckt ota2_copy en enb vdda target
xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota inp inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota2
vref ref_source 0 0.3
rref ref_source ref 1k
vinjp netp outp dc 0 ac 0
vinjn netn outn dc 0 ac 0
ci1 netp inn 1.5p
ci2 netn inp 1.5p
cs1 inp ref 0.5p
cs2 inn ref 0.5p
cd1 inp ref 0.2p
cd2 inn ref 0.2p
cc1 netp cmc 0.05p
cc2 netn cmc 0.05p
cr1 netp cmc 0.05p
cr2 netn cmc 0.05p
ccomp1 netp 0 20f
ccomp2 netn 0 20f
cw_1 outp 0 10f
cw_2 outn 0 10f
cw_3 inp 0 10f
cw_4 inn 0 10f
cw_5 cmc 0 10f
bcm cm_drive 0 v=max(0,min(0.8,v(vbn)+100*((v(outp)+v(outn))/2-0.6)))
rcm cm_drive cm_r 1k
lcm cm_r cmc 1e12
bdm dm_drive 0 v=max(-0.1,min(0.1,10*(v(outp)-v(outn)-v(target))))
bip ip_drive 0 v=0.3-v(dm_drive)/2
bin in_drive 0 v=0.3+v(dm_drive)/2
rip ip_drive ip_r 1k
rin in_drive in_r 1k
lip ip_r inp 1e12
lin in_r inn 1e12
.ends
"""

SUPPLIES = """
vsup vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k
"""

OTA1_INSTANCE = """
vtarget1 target1 0 0
xa en enb vdda target1 ota1_copy
.nodeset v(xa.vbp)=0.7 v(xa.xbias.kick)=0
"""

OTA2_INSTANCE = """
vtarget2 target2 0 0
xb en enb vdda target2 ota2_copy
.nodeset v(xb.vbp)=0.7 v(xb.xbias.kick)=0
"""


def ota_levels_deck():
    # the servo inductors open both bench loops in ac, so vout / vin at 10 Hz is the
    # incremental gain that holds each output level
    # keepopinfo keeps the operating point of each ac, so no op of its own is run, and both
    # copies share one circuit because a mismatch sample draws its devices in netlist order
    levels = " ".join(f"{level:g}" for level in OUTPUT_LEVELS)
    control = f"""
.control
set num_threads=1
option keepopinfo
alter @v.xa.vinjp[acmag]=0.5
alter @v.xa.vinjn[acmag]=0.5
alter @v.xa.vinjn[acphase]=180
alter @v.xb.vinjp[acmag]=0.5
alter @v.xb.vinjn[acmag]=0.5
alter @v.xb.vinjn[acphase]=180
echo "# level out1 gain1 out2 gain2" > levels.txt
foreach level {levels}
  alter vtarget1 dc=$level
  alter vtarget2 dc=$level
  ac lin 1 10 10
  let gain1 = mag((v(xa.outp)-v(xa.outn))/(v(xa.ota_inp)-v(xa.ota_inn)))
  let gain2 = mag((v(xb.outp)-v(xb.outn))/(v(xb.inp)-v(xb.inn)))
  set gain1_text = "$&gain1"
  set gain2_text = "$&gain2"
  setplot previous
  let out1 = v(xa.outp)-v(xa.outn)
  let out2 = v(xb.outp)-v(xb.outn)
  echo "$level $&out1 $gain1_text $&out2 $gain2_text" >> levels.txt
  destroy all
end
echo "levels_done = 1"
.endc
.end
"""
    return OTA1_COPY + OTA2_COPY + SUPPLIES + OTA1_INSTANCE + OTA2_INSTANCE + control


def ota1_deck():
    # noise in the phi2 network, so the switches of int1_sc add their own thermal noise
    # the crossover span lies on the dec 20 grid of a sweep from 1 kHz, and a loop gain under
    # 0 dB at its start fails
    return OTA1_COPY + SUPPLIES + OTA1_INSTANCE + """
.control
set num_threads=1
set wr_singlescale
noise v(xa.netp, xa.netn) v.xa.vinjp dec 20 100 1g
setplot noise1
wrdata noise_density.txt onoise_spectrum
destroy all

* phi2 loop gain by voltage and current injection, as in ota1_loop
alter @v.xa.vinjp[acmag]=0.5
alter @v.xa.vinjn[acmag]=0.5
alter @v.xa.vinjn[acphase]=180
ac dec 20 1meg 100meg
let tv = -(v(xa.outp)-v(xa.outn))/(v(xa.netp)-v(xa.netn))
set voltage_plot = $curplot
alter @v.xa.vinjp[acmag]=0
alter @v.xa.vinjn[acmag]=0
alter @i.xa.iinjp[acmag]=0.5
alter @i.xa.iinjn[acmag]=0.5
alter @i.xa.iinjn[acphase]=180
ac dec 20 1meg 100meg
let ix = -(i(v.xa.vinjp)-i(v.xa.vinjn))
let ti = (1-ix)/ix
let t = ({$voltage_plot}.tv*ti-1)/({$voltage_plot}.tv+ti+2)
let loop_db = db(t)
let loop_start_db = loop_db[0]
meas ac crossover_hz when loop_db=0
echo "loop_start_db = $&loop_start_db"
echo "crossover_hz = $&crossover_hz"
.endc
.end
"""


def slew_deck():
    # outputs held at the 0.6 V common mode while the input pair is overdriven both ways
    return SUPPLIES + """
xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota inp inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota1
vinp inp_source 0 0.5
rinp inp_source inp 1k
vinn inn_source 0 0.1
rinn inn_source inn 1k
vop outp 0 0.6
von outn 0 0.6
bcmc cmc_drive 0 v=v(vbn)
rcmc cmc_drive cmc 1k
.nodeset v(vbp)=0.7 v(xbias.kick)=0
.control
set num_threads=1
op
let slew_current_a = abs(i(vop)-i(von))/2
echo "slew_current_a = $&slew_current_a"
.endc
.end
"""


def level_rows(path):
    """The rows of one level sweep, which must hold every output level in order."""
    rows = table(path, 5)
    levels = [row[0] for row in rows]
    if len(levels) != len(OUTPUT_LEVELS) or any(abs(a - b) > 1e-9 for a, b in zip(levels, OUTPUT_LEVELS)):
        raise ParameterError(f"{path}: levels {levels} are not the sweep's {OUTPUT_LEVELS}")
    return rows


def crossover(output):
    found = figures(output, ["loop_start_db", "crossover_hz"], "ota1")
    if found["loop_start_db"] <= 0:
        raise ParameterError(f"ota1: loop gain of {found['loop_start_db']} dB at the start of the crossover span")
    return found["crossover_hz"]


def gain_table(rows, column, prefix):
    """Input error against output level from the incremental gain, and the swing where the servo lets go."""
    levels, outputs, gains = [], [], []
    for row in rows:
        levels.append(row[0])
        outputs.append(row[column])
        gains.append(row[column + 1])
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
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CAP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise ParameterError(f"not set: {', '.join(missing)} (run under signoff)")
    return {name: os.environ[name] for name in needed}


def extract(out_path):
    env = environment()
    folder = os.path.join(env["SIGNOFF_DIR"], "params")
    os.makedirs(folder, exist_ok=True)
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
    seed = os.environ.get("SIGNOFF_SEED") or str(DEFAULT_SEED)
    with open(netlist) as source:
        values = loop_coefficients(source.read(), env["SIGNOFF_CAP"])
    values["seed"] = int(seed)
    values["phase2_s"] = PHASE2_S

    # ota gain tables
    output = run_deck(folder, "ota_levels", deck_text("model parameters: ota levels", ota_levels_deck(), header, netlist))
    figures(output, ["levels_done"], "ota_levels")
    rows = level_rows(os.path.join(folder, "levels.txt"))
    values.update(gain_table(rows, 1, "ota1"))
    values.update(gain_table(rows, 3, "ota2"))

    # phi2 crossover and noise of ota1
    output = run_deck(folder, "ota1", deck_text("model parameters: ota1 crossover and noise", ota1_deck(), header, netlist))
    values["ota1_crossover_hz"] = crossover(output)
    values["ota1_tau_s"] = 1 / (2 * math.pi * values["ota1_crossover_hz"])

    # slewing, each output branch into Ci1 over Cs1 and the cmfb capacitors
    output = run_deck(folder, "slew", deck_text("model parameters: slew current", slew_deck(), header, netlist))
    current = figures(output, ["slew_current_a"], "slew")["slew_current_a"]
    series = values["ci1_f"] * values["cs1_f"] / (values["ci1_f"] + values["cs1_f"])
    load = series + 0.35e-12 + 10e-15
    values["ota1_slew_current_a"] = current
    values["ota1_slew_vps"] = 2 * current / load

    # noise, .noise estimates
    feedback = values["ci1_f"] / (values["ci1_f"] + values["cs1_f"])
    white, flicker, floor = noise_figures(table(os.path.join(folder, "noise_density.txt"), 2), feedback)
    values["ota1_noise_v"] = white
    values["ota1_flicker_v2"] = flicker
    values["ota1_white_density"] = floor
    values["ktc1_noise_v"] = math.sqrt(2 * BOLTZMANN * kelvin / values["cs1_f"])
    values["ktc2_noise_v"] = math.sqrt(4 * BOLTZMANN * kelvin / values["cs2_f"])

    # offsets from the transistor benches' own circuits
    checks = [
        ("ota1_offset", ["ota_offset_mv"], "ota1_offset_v", "ota_offset_mv"),
        ("comparator_offset", ["comparator_offset_mv", "decisions_high", "decisions_low"],
         "comparator_offset_v", "comparator_offset_mv"),
        ("int1_injection", ["injection_offset_mv"], "injection_offset_v", "injection_offset_mv"),
    ]
    for bench, names, parameter, figure in checks:
        output = run_deck(folder, bench, deck_text(f"model parameters: {bench}", bench_body(bench), header, netlist))
        found = figures(output, names, bench)
        if bench == "comparator_offset" and (found["decisions_high"] == 0 or found["decisions_low"] == 0):
            raise ParameterError("comparator bisection ran to the end of its span")
        values[parameter] = found[figure] * 1e-3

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
