"""Figures of the rewake bench: masked cycles, reset release, rail droop and clean clk pulses through four wakes."""

import os

import numpy as np

from flocco import periods

WAKES = ("cold", "short", "long", "mid")
LOW = 0.1
HIGH = 0.9
HIGH_AGREEMENT = 0.02


def wake_windows(time, pd, vdd):
    """Each release of pd, up to the next rise of pd or the end of the record."""
    falls = periods.crossings(time, pd, vdd / 2, rising=False)
    rises = periods.crossings(time, pd, vdd / 2, rising=True)
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        windows.append((float(fall), float(later[0]) if later.size else float(time[-1])))
    return windows


def clk_pulses(time, clk, vdd):
    """Every excursion of clk above 10% of vdd that ends inside the record, as (rise, peak, width).

    rise is the crossing of vdd/2, or of 10% for a runt, and width the time spent above vdd/2.
    A pulse that crosses vdd/2 more than once has no single width, and gets None.
    """
    above = clk > LOW * vdd
    if above[0]:
        raise periods.MeasurementError("clk starts above 10% of vdd, so the record misses a pd phase")
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    ends = np.nonzero(above[:-1] & ~above[1:])[0]

    # An excursion cut off by the end of the record is left out.
    pulses = []
    for start, end in zip(starts, ends):
        part = slice(start, end + 2)
        peak = float(np.max(clk[part]))
        rises = periods.crossings(time[part], clk[part], vdd / 2, rising=True)
        falls = periods.crossings(time[part], clk[part], vdd / 2, rising=False)
        if rises.size == 0:
            pulses.append((float(time[start]), peak, 0.0))
        elif rises.size == 1 and falls.size == 1:
            pulses.append((float(rises[0]), peak, float(falls[0] - rises[0])))
        else:
            pulses.append((float(rises[0]), peak, None))
    return pulses


def settled_high(pulses, windows):
    """Median width of the full-swing pulses that rise inside the settled windows of ck."""
    widths = np.array([width for rise, peak, width in pulses
                       if width and any(start <= rise <= stop for start, stop in windows)])
    if widths.size < periods.SETTLED_PERIODS:
        raise periods.MeasurementError(
            f"only {widths.size} settled clk pulses, at least {periods.SETTLED_PERIODS} are needed")
    high = float(np.median(widths))
    spread = (widths.max() - widths.min()) / high
    if spread > HIGH_AGREEMENT:
        raise periods.MeasurementError(
            f"the settled clk high phases spread by {100 * spread:.2f}%, more than {100 * HIGH_AGREEMENT:g}%")
    return high


def bad_pulses(pulses, vdd, high):
    """Pulses that miss 90% of vdd, cross vdd/2 more than once, or are narrower than high / 2."""
    return sum(1 for _, peak, width in pulses if peak < HIGH * vdd or width is None or width < high / 2)


def measure(folder):
    path = os.path.join(folder, "rewake.txt")
    extra = ["v(clk)", "v(xdut.rst_n)", "v(xdut.vddl)"]
    columns = periods.read_wrdata(path, ["v(vdd)", "v(pd)", "v(xdut.ck)", *extra])
    vdd = periods.rail(columns["v(vdd)"])
    time = columns["time"]

    windows = wake_windows(time, columns["v(pd)"], vdd)
    if len(windows) != len(WAKES):
        raise periods.MeasurementError(f"{len(windows)} releases of pd, where the bench makes {len(WAKES)}")

    figures = []
    margins = []
    levels = []
    settled = []
    droops = []
    for name, (release, end) in zip(WAKES, windows):
        inside = (time >= release) & (time <= end)
        part = {key: values[inside] for key, values in columns.items()}
        tone = periods.tone_from_record(part["time"], part["v(xdut.ck)"], vdd, release)
        masked, reset = periods.wake_sequence(part["time"], part["v(clk)"], part["v(xdut.rst_n)"],
                                              vdd, release, tone, wake=f"the {name}")
        figures.append((f"masked_{name}_cycles", masked))
        settled.append(tone.settled_window)
        margins.append(tone.first_edge - reset)
        levels.append(float(np.interp(reset, part["time"], part["v(xdut.vddl)"])))

        # The dip window ends as pd starts to rise, before the header turns off.
        rises = periods.crossings(part["time"], part["v(pd)"], LOW * vdd, rising=True)
        stop = float(rises[0]) if rises.size else end
        droops.append(periods.rail_droop(part["time"], part["v(xdut.vddl)"], part["v(clk)"], vdd,
                                         reset, stop, tone.period))

    figures.append(("reset_margin_ns", 1e9 * min(margins)))
    figures.append(("vddl_at_reset_v", min(levels)))
    figures.append(("vddl_droop_mv", 1e3 * max(droops)))

    pulses = clk_pulses(time, columns["v(clk)"], vdd)
    high = settled_high(pulses, settled)
    widths = [width for _, _, width in pulses if width]
    figures.append(("bad_clk_pulses", bad_pulses(pulses, vdd, high)))
    figures.append(("clk_high_ns", 1e9 * high))
    figures.append(("narrowest_clk_ns", 1e9 * min(widths)))
    figures.append(("lowest_clk_peak_v", min(peak for _, peak, _ in pulses)))
    return figures


if __name__ == "__main__":
    periods.main(measure)
