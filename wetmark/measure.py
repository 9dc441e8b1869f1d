"""Edge, lead and lock measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with 'time' from the first pair.

    wrdata writes a time and a value column for each vector, side by side.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns for {names}, found {table.shape[1]}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not numbers")
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


# MEANS

def time_mean(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoid rule, for unevenly spaced time points."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


# EDGES

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def mean_period(edges):
    """Mean spacing of successive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return float(np.mean(np.diff(edges)))


# LEAD OF A OVER B

def leads(edges_a, edges_b):
    """Lead of A over B for each A edge that has a B edge within half a period (positive: A first)."""
    edges_a = np.asarray(edges_a, dtype=float)
    edges_b = np.asarray(edges_b, dtype=float)
    if edges_a.size < 2 or edges_b.size < 2:
        raise MeasureError("each side needs two edges or more")
    half = 0.5 * mean_period(edges_a)
    result = []
    for edge in edges_a:
        nearest = edges_b[np.argmin(np.abs(edges_b - edge))]
        if abs(nearest - edge) < half:
            result.append(nearest - edge)
    if not result:
        raise MeasureError("no B edge lies within half a period of an A edge")
    return np.array(result)


def settled_lead(edges_a, edges_b, last=4):
    """Mean lead over the last few paired cycles."""
    values = leads(edges_a, edges_b)
    if values.size < last:
        raise MeasureError(f"only {values.size} paired cycles, {last} needed")
    return float(np.mean(values[-last:]))


def lead_alternation(edges_a, edges_b, last=8):
    """Difference of the mean lead of even and odd cycles over the last cycles, and the leads' full spread there.

    With mismatch off a pair whose latches see a load that follows the sampler's state leads by turns.
    """
    if last < 4 or last % 2:
        raise MeasureError("an even number of four cycles or more is needed")
    values = leads(edges_a, edges_b)
    if values.size < last:
        raise MeasureError(f"only {values.size} paired cycles, {last} needed")
    values = values[-last:]
    return float(abs(values[0::2].mean() - values[1::2].mean())), float(values.max() - values.min())


def lock_cycle(edges_a, edges_b, tolerance, last=4):
    """First cycle from which every lead stays within tolerance of the settled lead, or None.

    A pair that slips a cycle, or whose edge counts differ by more than one, never locks.
    """
    if abs(len(edges_a) - len(edges_b)) > 1:
        return None
    values = leads(edges_a, edges_b)
    if values.size < min(len(edges_a), len(edges_b)) - 1:
        return None
    final = settled_lead(edges_a, edges_b, last)
    if abs(final) > 0.25 * mean_period(edges_a):
        return None
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def logic_level(value, vdd):
    """1 above half the supply, 0 below; a level within 10% of mid-rail is undecided."""
    value = float(value)
    if abs(value - 0.5 * vdd) < 0.1 * vdd:
        raise MeasureError(f"level {value:.3f} V is undecided at {vdd} V")
    return int(value > 0.5 * vdd)
