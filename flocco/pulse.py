"""Figures of the pulse bench: what every pd pulse did to clk, and the counts of the pd_pulses row."""

import types

import numpy as np

from flocco import periods
from flocco.rewake import clk_pulses

# two phases and five widths a run, as the deck sweeps them
PULSES = 10
LOW = 0.1
HIGH = 0.9
OFF = 0.02
SHORTEST_SLEEP = 10e-9
MASKED = 8


def excursions(time, values, vdd):
    """Every excursion above 10% of vdd, as (start, end, peak, rise, fall) with rise and fall at
    vdd/2, or None where the excursion never reaches it."""
    above = values > LOW * vdd
    if above[0]:
        raise periods.MeasurementError("the record starts above 10% of vdd")
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    ends = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for start in starts:
        later = ends[ends >= start]
        end = later[0] if later.size else time.size - 2
        part = slice(start, end + 2)
        rises = periods.crossings(time[part], values[part], vdd / 2, rising=True)
        falls = periods.crossings(time[part], values[part], vdd / 2, rising=False)
        found.append((float(time[start]), float(time[end + 1]), float(np.max(values[part])),
                      float(rises[0]) if rises.size else None, float(falls[-1]) if falls.size else None))
    return found


def measure(folder):
    columns = periods.read_wrdata(f"{folder}/pulse.txt",
                                  ["v(vdd)", "v(pd)", "v(xdut.pds)", "v(xdut.ck)", "v(clk)"])
    vdd = periods.rail(columns["v(vdd)"])
    time = columns["time"]
    pd = columns["v(pd)"]
    pds = columns["v(xdut.pds)"]
    clk = columns["v(clk)"]

    # The first falls of pd and pds end the power-up sleep, and the sweep follows.
    release = periods.pd_fall(columns, vdd)
    first_wake = periods.first_crossing(time, pds, LOW * vdd, rising=False, what="pds")
    after = time > first_wake
    pin = excursions(time[after], pd[after], vdd)
    sleeps = excursions(time[after], pds[after], vdd)
    if len(pin) != PULSES:
        raise periods.MeasurementError(f"{len(pin)} pd pulses in the record, where the deck makes {PULSES}")

    # settled ring and clk, from the wake before the first pulse
    ck_edges = periods.crossings(time, columns["v(xdut.ck)"], vdd / 2, rising=True)
    first = pin[0][0]
    tone = periods.Tone(ck_edges[(ck_edges > release) & (ck_edges < first)], stop=first)
    period = tone.period
    pulses = clk_pulses(time, clk, vdd)
    settled = [width for rise, peak, width in pulses if width and release < rise < first]
    if len(settled) < 3:
        raise periods.MeasurementError(f"only {len(settled)} clk pulses before the first pd pulse")
    high = float(np.median(settled))

    # Each sleep belongs to the last pd pulse that started before it.
    starts = np.array([start for start, *_ in pin])
    owner = {}
    for sleep in sleeps:
        index = int(np.searchsorted(starts, sleep[0])) - 1
        if index < 0:
            raise periods.MeasurementError(f"pds rises at {1e9 * sleep[0]:.1f} ns before any pd pulse")
        owner.setdefault(index, []).append(sleep)

    # wakes
    ring = types.SimpleNamespace(edges=ck_edges, period=period)
    bad_wakes = 0
    holds = []
    latencies = []
    for index, owned in owner.items():
        if len(owned) > 1:
            bad_wakes += len(owned) - 1
        start, end, peak, rise, fall = owned[0]
        if peak < HIGH * vdd or rise is None or fall is None or fall - rise < SHORTEST_SLEEP:
            bad_wakes += 1
            continue
        holds.append(fall - rise)
        pin_fall = pin[index][4]
        if pin_fall is not None and fall - pin_fall < 5e-9:
            latencies.append(fall - pin_fall)
        try:
            clk_edge = periods.first_crossing(time, clk, HIGH * vdd, after=fall, what="clk after a wake")
            if periods.masked_cycles(ring, fall, clk_edge) != MASKED:
                bad_wakes += 1
        except periods.MeasurementError:
            bad_wakes += 1

    # Unmasked clk periods, between two rises with no sleep between them
    rises = periods.crossings(time, clk, vdd / 2, rising=True)
    rises = rises[rises > release]
    sleep_starts = np.array([sleep[0] for sleep in sleeps])
    off_periods = 0
    for left, right in zip(rises[:-1], rises[1:]):
        if np.any((sleep_starts > left) & (sleep_starts < right)):
            continue
        if abs(right - left - period) > OFF * period:
            off_periods += 1

    # partial clk pulses, a runt or a high phase cut short
    partial = sum(1 for rise, peak, width in pulses if rise > release
                  and (peak < HIGH * vdd or width is None or width < (1 - OFF) * high))

    figures = [
        ("off_clk_periods", off_periods),
        ("partial_clk_pulses", partial),
        ("bad_wakes", bad_wakes),
        ("bad_events", off_periods + partial + bad_wakes),
        ("restarts", len(owner)),
        ("ignored", PULSES - len(owner)),
        ("period_ns", 1e9 * period),
        ("clk_high_ns", 1e9 * high),
    ]
    if holds:
        figures.append(("shortest_sleep_ns", 1e9 * min(holds)))
    if latencies:
        figures.append(("pd_to_pds_ns", 1e9 * max(latencies)))

    # each pulse: its width at vdd/2 on the pin, its phase after a clk rise, and 1 for a restart
    for index, (start, end, peak, rise, fall) in enumerate(pin):
        width = fall - rise if rise is not None and fall is not None else 0.0
        edge = rise if rise is not None else start
        earlier = rises[rises < edge]
        phase = (edge - earlier[-1]) / period if earlier.size else float("nan")
        figures.append((f"pulse_{index:02d}_width_ns", 1e9 * width))
        figures.append((f"pulse_{index:02d}_phase", phase))
        figures.append((f"pulse_{index:02d}_restart", int(index in owner)))
    return figures


if __name__ == "__main__":
    periods.main(measure)
