"""Figures of the rewake bench: masked cycles and reset release at each of three wakes."""

import os

import numpy as np

from flocco import periods

WAKES = ("cold", "short", "long")


def wake_windows(time, pd, vdd):
    """Each release of pd, up to the next rise of pd or the end of the record."""
    falls = periods.crossings(time, pd, vdd / 2, rising=False)
    rises = periods.crossings(time, pd, vdd / 2, rising=True)
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        windows.append((float(fall), float(later[0]) if later.size else float(time[-1])))
    return windows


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
    for name, (release, end) in zip(WAKES, windows):
        inside = (time >= release) & (time <= end)
        part = {key: values[inside] for key, values in columns.items()}
        tone = periods.tone_from_record(part["time"], part["v(xdut.ck)"], vdd, release)
        masked, reset = periods.wake_sequence(part["time"], part["v(clk)"], part["v(xdut.rst_n)"],
                                              vdd, release, tone, wake=f"the {name}")
        figures.append((f"masked_{name}_cycles", masked))
        margins.append(tone.first_edge - reset)
        levels.append(float(np.interp(reset, part["time"], part["v(xdut.vddl)"])))

    figures.append(("reset_margin_ns", 1e9 * min(margins)))
    figures.append(("vddl_at_reset_v", min(levels)))
    return figures


if __name__ == "__main__":
    periods.main(measure)
