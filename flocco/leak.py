"""Figure of the leak bench: supply current after a burst, with pd high."""

import os

import numpy as np

from flocco import periods

WINDOW = 2e-6
BURST_EDGES = 4


def measure(folder):
    path = os.path.join(folder, "leak.txt")
    columns = periods.read_wrdata(path, ["v(vdd)", "v(pd)", "v(xdut.ck)", "i(vvdd)"])
    vdd = periods.rail(columns["v(vdd)"])
    time = columns["time"]
    pd = columns["v(pd)"]

    release = periods.pd_fall(columns, vdd)
    stop = float(time[-1])
    start = stop - WINDOW
    burst = periods.crossings(time, columns["v(xdut.ck)"], vdd / 2)
    burst = burst[(burst > release) & (burst < start)]
    if burst.size < BURST_EDGES:
        raise periods.MeasurementError(
            f"only {burst.size} ck edges between pd falling and the window, so the ring never ran")

    rises = periods.crossings(time, pd, vdd / 2, rising=True)
    if rises.size == 0 or rises[-1] >= start or rises[-1] < release:
        raise periods.MeasurementError("pd does not rise again between the burst and the window")
    inside = (time >= start) & (time <= stop)
    if np.min(pd[inside]) < 0.9 * vdd:
        raise periods.MeasurementError("pd drops under 90% of vdd inside the window")

    current = periods.supply_current(columns["i(vvdd)"])
    return [
        ("idd_ua", 1e6 * periods.average(time, current, start, stop)),
        ("wait_us", 1e6 * (start - rises[-1])),
    ]


if __name__ == "__main__":
    periods.main(measure)
