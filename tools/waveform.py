"""Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import os


class WaveformError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file by name, the first one being time."""
    if not os.path.exists(path):
        raise WaveformError(f"{path} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        if len(header) < 2:
            raise WaveformError(f"{path} has no column names")
        columns = {name: [] for name in header}
        for number, line in enumerate(stream, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} fields under {len(header)} names")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: unreadable line") from None
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns[header[0]]) < 2:
        raise WaveformError(f"{path} holds fewer than two points")
    columns["time"] = columns[header[0]]
    return columns


def column(table, name):
    if name not in table:
        raise WaveformError(f"no column {name}; the file has {', '.join(table)}")
    return table[name]


def crossings(times, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, moment):
    """Linear interpolation of values at one moment inside the record."""
    if not times[0] <= moment <= times[-1]:
        raise WaveformError(f"{moment:.4g} s lies outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (moment - times[low]) / span
