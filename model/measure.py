"""Figures of the modulator benches, read from the waveforms that a deck writes with wrdata."""

import math

import numpy as np


class MeasureError(Exception):
    """The waveform file can't give the figure: missing, truncated or garbled."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for time and each requested vector, by the header's own names.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no wrdata header starting with 'time'")
    columns = {name.lower(): index for index, name in enumerate(header)}
    absent = [name for name in names if name.lower() not in columns]
    if absent:
        raise MeasureError(f"{path} lacks the vectors {', '.join(absent)}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return {"time": table[:, 0]} | {name: table[:, columns[name.lower()]] for name in names}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    """Values at the given instants, linearly interpolated; every instant must lie inside the run."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def cycle_starts(waves, clock_level):
    """Rising edges of the bench clock: cycle k starts at the k-th one."""
    return crossings(waves["time"], waves["clk"], clock_level)


def first_edge_after(edges, starts):
    """For each cycle start, the first edge at or after it and before the next start (nan where none)."""
    found = []
    bounds = list(starts[1:]) + [math.inf]
    for start, stop in zip(starts, bounds):
        inside = edges[(edges >= start) & (edges < stop)]
        found.append(inside[0] if inside.size else math.nan)
    return np.array(found)


def bits(waves, dvdd, settle, count):
    """The bits read at the DCLK rising edges after the level shifter, skipping the first settle edges."""
    edges = crossings(waves["time"], waves["dclk"], dvdd / 2)
    if edges.size < settle + count:
        raise MeasureError(f"only {edges.size} DCLK edges, {settle + count} needed")
    levels = sample(waves["time"], waves["bit"], edges[settle:settle + count])
    middle = np.abs(levels - dvdd / 2) < 0.1 * dvdd
    if np.any(middle):
        raise MeasureError(f"BIT is between levels at {int(middle.sum())} DCLK edges")
    return (levels > dvdd / 2).astype(int)


def density_error_pct(stream, u):
    """Ones-density against the ideal (1 + u) / 2, in percent of full scale."""
    stream = np.asarray(stream)
    if stream.size == 0:
        raise MeasureError("no bits")
    if not -1 <= u <= 1:
        raise MeasureError(f"input {u} lies outside full scale")
    return abs(stream.mean() - (1 + u) / 2) * 100


def sampling_instants(waves, avdd, starts):
    """Falling edges of PH1E and PH2E, one of each a cycle, in time order."""
    early1 = first_edge_after(crossings(waves["time"], waves["ph1e"], avdd / 2, rising=False), starts)
    early2 = first_edge_after(crossings(waves["time"], waves["ph2e"], avdd / 2, rising=False), starts)
    instants = np.concatenate([early1, early2])
    return np.sort(instants[np.isfinite(instants)])


def peak_swing(waves, instants):
    """Largest differential output of either integrator at the sampling instants, in volts."""
    if len(instants) == 0:
        raise MeasureError("no sampling instants")
    peaks = []
    for positive, negative in (("x1p", "x1n"), ("x2p", "x2n")):
        difference = sample(waves["time"], waves[positive] - waves[negative], instants)
        peaks.append(np.max(np.abs(difference)))
    return max(peaks)


def cm_error(waves, instants):
    """Worst common mode of either integrator's output against VCMO at the given instants, in volts."""
    if len(instants) == 0:
        raise MeasureError("no sampling instants")
    worst = 0.0
    reference = sample(waves["time"], waves["vcmo"], instants)
    for positive, negative in (("x1p", "x1n"), ("x2p", "x2n")):
        common = sample(waves["time"], (waves[positive] + waves[negative]) / 2, instants)
        worst = max(worst, float(np.max(np.abs(common - reference))))
    return worst


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule on the simulator's own steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def power(waves, start, stop):
    """Analog power in watts: AVDD's mean delivered power plus each reference pin's by magnitude.

    A reference pin may sink on average, so it counts by magnitude. AVDD must deliver, so a negative
    mean there is a sign error in the deck and fails.
    """
    supply = window_mean(waves["time"], waves["pavdd"], start, stop)
    if supply <= 0:
        raise MeasureError(f"AVDD delivers {supply:.3g} W on average, so its power is read with the wrong sign")
    return supply + sum(abs(window_mean(waves["time"], waves[name], start, stop)) for name in ("prefp", "prefn"))


def print_figures(found):
    """Figures as signoff reads them, one "name = value" a line."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
