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



def comparator(kind, pair_margin, tail_margin, period=40e-9, cycles=12, vdd=1.08, drop=0.035, dip=0.054,
               step=0.1e-9, delay=0.0):
    """Columns of one comparator's headroom file with known distances from triode at its trips.

    kind "hi" has an nMOS input pair with its tail on VSS, "lo" a pMOS pair with its tail on VDDS; the device
    voltages add up to D1 and D2 as in the circuit. D2 rises through D1 at whole periods. There the input
    devices sit pair_margin and the tail tail_margin out of triode; half a period later, where D2 falls back,
    each sits 0.2 V further out. VDDS sits drop under VDD and dips to dip once. delay moves every trip later.
    """
    time = np.arange(0, cycles * period, step)
    phase = 2 * np.pi * (time - delay) / period
    away = 0.1 * (1 - np.cos(phase))
    vdss = np.full_like(time, 0.165)
    inp = vdss + pair_margin + away
    swing = 0.2 * np.sin(phase)
    tail = vdss + 0.1 + tail_margin + away
    vdds = np.full_like(time, vdd - drop)
    vdds[len(time) * 3 // 4] = vdd - dip
    if kind == "hi":
        inm = inp + swing
        d1, d2 = inp + tail, inm + tail
    else:
        inm = inp - swing
        d1, d2 = vdds - inp - tail, vdds - inm - tail
    return [time, np.full_like(time, vdd), vdds, d1, d2, inp, vdss, inm, vdss, tail, vdss + 0.1]


def thresholds(vh_kick, vl_kick, period=40e-9, cycles=20, vdd=1.08, step=0.1e-9, enable=300e-9, drift=0.0):
    """Columns VDD, EN, VH, VL and VRES on the time axis of comparator() with the same period, cycles and step.

    Each kick is (cosine, sine, offset) in volts: after EN rises the node sits at its tap plus
    cosine * cos(phase) + sine * sin(phase) + offset, with the phase of comparator(). Before EN rises the nodes sit
    at their taps, and drift adds a linear ramp of that many volts over the run to all three.
    """
    time = np.arange(0, cycles * period, step)
    phase = 2 * np.pi * time / period
    running = time >= enable
    ramp = drift * time / time[-1]
    columns = [time, np.full_like(time, vdd), np.where(running, vdd, 0.0)]
    for tap, (cosine, sine, offset) in ((0.55 * vdd, vh_kick), (0.25 * vdd, vl_kick), (0.9 * vdd, (0.02, 0.0, 0.0))):
        kick = cosine * np.cos(phase) + sine * np.sin(phase) + offset
        columns.append(tap + ramp + np.where(running, kick, 0.0))
    return columns

