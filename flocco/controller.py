"""Figures of the controller bench: wakes that mask other than eight cycles, and bad clk pulses."""

import os

import numpy as np

from flocco import periods, rewake

MASKED = 8


def masked_cycles(time, ck, clk, vdd, release, end):
    """ck edges after pd fell and before the one that launched the first full-swing clk edge,
    or None where no clk edge comes before pd rises again."""
    launched = periods.crossings(time, clk, 0.9 * vdd, rising=True)
    launched = launched[(launched > release) & (launched < end)]
    if launched.size == 0:
        return None
    edges = periods.crossings(time, ck, vdd / 2, rising=True)
    edges = edges[(edges > release) & (edges < end)]
    before = edges[edges < launched[0]]
    if before.size < 2:
        return before.size - 1 if before.size else -1

    # The launching edge lies within half a ring period of the clk edge, as in the wake bench.
    period = float(np.median(np.diff(edges)))
    if launched[0] - before[-1] > period / 2:
        raise periods.MeasurementError(
            f"clk rises {1e9 * (launched[0] - before[-1]):.2f} ns after the last ck edge of the wake "
            f"at {1e9 * release:.1f} ns, so no ck edge launched it")
    return before.size - 1


def measure(folder):
    path = os.path.join(folder, "controller.txt")
    columns = periods.read_wrdata(path, ["v(vdd)", "v(pd)", "v(xdut.ck)", "v(clk)", "v(request)"])
    vdd = periods.rail(columns["v(vdd)"])
    time = columns["time"]

    windows = rewake.wake_windows(time, columns["v(pd)"], vdd)
    if len(windows) < 2:
        raise periods.MeasurementError(f"{len(windows)} wakes in the record, the sequence makes more")
    rises = periods.crossings(time, columns["v(pd)"], vdd / 2, rising=True)
    falls = periods.crossings(time, columns["v(pd)"], vdd / 2, rising=False)
    sleeps = [float(falls[falls > rise][0] - rise) for rise in rises if np.any(falls > rise)]
    if not sleeps:
        raise periods.MeasurementError("pd never rises and falls again, so the record holds no sleep")

    masked = [masked_cycles(time, columns["v(xdut.ck)"], columns["v(clk)"], vdd, release, end)
              for release, end in windows]
    counted = [count for count in masked if count is not None]
    if not counted:
        raise periods.MeasurementError("no wake of the record reached a clk edge")

    pulses = rewake.clk_pulses(time, columns["v(clk)"], vdd)
    widths = [width for _, _, width in pulses if width]
    if len(widths) < periods.SETTLED_PERIODS:
        raise periods.MeasurementError(f"only {len(widths)} full clk pulses in the record")
    high = float(np.median(widths))

    return [
        ("wakes", len(windows)),
        ("bad_wakes", sum(1 for count in masked if count != MASKED)),
        ("fewest_masked_cycles", min(counted)),
        ("most_masked_cycles", max(counted)),
        ("bad_clk_pulses", rewake.bad_pulses(pulses, vdd, high)),
        ("clk_high_ns", 1e9 * high),
        ("shortest_sleep_ns", 1e9 * min(sleeps)),
        ("longest_sleep_ns", 1e9 * max(sleeps)),
    ]


if __name__ == "__main__":
    periods.main(measure)
