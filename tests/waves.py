"""Synthetic pair waveforms with known answers."""

import numpy as np

VDD = 1.2


def pulses(time, rises, high, edge=200e-12):
    """0 to VDD pulses that rise at each time in rises and stay high for high, with linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - high) / edge, 0, 1)
        value += VDD * (up - down)
    return value


def pair(period=40e-9, lead=200e-12, cycles=30, step=50e-12, lead_start=None, bit=None):
    """Columns time, VDD, QA, QB, BIT and TICK of a pair whose A leads B by lead (negative: B first).

    With lead_start, the lead moves linearly from lead_start to lead over the first ten cycles.
    """
    time = np.arange(0, cycles * period, step)
    rises_a = 5e-9 + period * np.arange(cycles - 1)
    shift = np.full(cycles - 1, lead)
    if lead_start is not None:
        share = np.minimum(np.arange(cycles - 1) / 10.0, 1.0)
        shift = lead_start + share * (lead - lead_start)
    qa = pulses(time, rises_a, period / 2)
    qb = pulses(time, rises_a + shift, period / 2)
    level = VDD if (lead > 0 if bit is None else bit) else 0.0
    return [time, np.full_like(time, VDD), qa, qb, np.full_like(time, level), np.zeros_like(time)]


def write(path, columns):
    """An ngspice wrdata file: time and value for each column."""
    time = columns[0]
    table = np.column_stack([part for value in columns[1:] for part in (time, value)])
    np.savetxt(path, table)
