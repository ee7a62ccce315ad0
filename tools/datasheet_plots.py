"""Plots of the datasheet, drawn from the files that recorded runs leave in their folders."""

import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import spectrum_power  # noqa: E402
from waveform import column, read_table  # noqa: E402


class PlotError(Exception):
    pass


def read_words(path):
    words = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) < 2:
                raise PlotError(f"{path}:{number}: unreadable word line")
            words.append(int(fields[1]))
    if not words:
        raise PlotError(f"{path} holds no words")
    return words


def read_sweep(path):
    """Tone level in dBFS and SNDR in dB from the lines sndr_db_at_mNN_dbfs = value."""
    points = []
    with open(path) as stream:
        for line in stream:
            found = re.match(r"sndr_db_at_m(\d+)_dbfs = (-?[0-9.]+)$", line.strip())
            if found:
                points.append((-float(found.group(1)), float(found.group(2))))
    if len(points) < 3:
        raise PlotError(f"{path} holds fewer than three sweep points")
    return sorted(points)


def read_offsets(path, row="offset"):
    offsets = []
    with open(path) as stream:
        for record in csv.DictReader(stream):
            if record["row"] == row:
                offsets.append((record["where"], float(record["value"])))
    if not offsets:
        raise PlotError(f"{path} has no values of the row {row}")
    return offsets


def plot_spectrum(words_path, out, label):
    words = read_words(words_path)
    count = 1 << (len(words).bit_length() - 1)
    power = spectrum_power(words[:count])
    peak = max(power[1:])
    frequencies = [k * 976.5625 / count for k in range(1, len(power))]
    levels = [10 * math.log10(max(value, peak * 1e-16) / peak) for value in power[1:]]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.semilogx(frequencies, levels, linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB relative to the tone)")
    axes.set_title(f"-6 dBFS tone, {count} words, {label}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_sweep(log_path, out, label):
    points = read_sweep(log_path)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot([level for level, _ in points], [sndr for _, sndr in points], marker="o", markersize=3)
    axes.axhline(78, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("tone amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"SNDR against amplitude, {label}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_offsets(values_path, out, label):
    offsets = read_offsets(values_path)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.bar(range(1, len(offsets) + 1), [value for _, value in offsets], width=0.6)
    for bound in (-50, 50):
        axes.axhline(bound, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("residual offset (uV)")
    axes.set_ylim(-60, 60)
    axes.set_title(f"residual input offset after CHSL, {label}", fontsize=9)
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_wakeup(table_path, out, label, enable_us):
    table = read_table(table_path)
    times = [moment * 1e6 - enable_us for moment in column(table, "time")]
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    axes[0].plot(times, column(table, "vr"), linewidth=0.7)
    axes[0].set_ylabel("voltage across R (V)")
    axes[1].plot(times, column(table, "cm1"), linewidth=0.7, label="first integrator")
    axes[1].plot(times, column(table, "cm2"), linewidth=0.7, label="second integrator")
    target = column(table, "cmref")
    axes[1].fill_between(times, [level - 0.02 for level in target], [level + 0.02 for level in target],
                         color="0.85", linewidth=0, label="target +-20 mV")
    axes[1].set_ylabel("output common mode (V)")
    axes[1].set_xlabel("time after EN rises (us)")
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.set_xlim(-1, 12)
    axes[0].set_title(f"wake-up, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spectrum", required=True, help="tone.words of a model_sndr run")
    parser.add_argument("--sweep", required=True, help="command.log of a model_sweep run")
    parser.add_argument("--offsets", required=True, help="values.csv of a model_offset run over the seeds")
    parser.add_argument("--wakeup", required=True, help="wake.txt of a wakeup run")
    parser.add_argument("--enable-us", type=float, required=True, help="time of the EN edge in the wakeup run")
    parser.add_argument("--label", default="", help="the run, printed in each title")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)
    try:
        plot_spectrum(options.spectrum, os.path.join(options.out, "plot_spectrum.png"), "model, " + options.label)
        plot_sweep(options.sweep, os.path.join(options.out, "plot_sndr_sweep.png"), "model, " + options.label)
        plot_offsets(options.offsets, os.path.join(options.out, "plot_offset.png"), "model, 12 seeds, " + options.label)
        plot_wakeup(options.wakeup, os.path.join(options.out, "plot_wakeup.png"), "transistors, " + options.label,
                    options.enable_us)
    except (OSError, PlotError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
