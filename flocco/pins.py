"""Figures of the pin bench: the pd input's thresholds and capacitance."""

import os

import numpy as np

from flocco import periods

# pd ramps of the bench: falling from FALL_START, rising from RISE_START, each over RAMP
FALL_START = 100e-9
RISE_START = 1.6e-6
RAMP = 1e-6


def level_at(time, pd, moment):
    return float(np.interp(moment, time, pd))


def switching_level(time, pd, output, swing, rising, after, what):
    """pd level at which a receiver's output crosses half its swing, after a moment."""
    moment = periods.first_crossing(time, output, 0.5 * swing, rising, after=after, what=what)
    return level_at(time, pd, moment)


def ramp_charge(time, current, start, stop):
    """Charge drawn out of the pd source over one ramp, always positive."""
    return abs(periods.average(time, current, start, stop) * (stop - start))


def measure(folder):
    path = os.path.join(folder, "pins.txt")
    names = ["v(vdd)", "v(pd)", "v(xdut.xcore.pd_b)", "v(xdut.rst_n)", "v(xdut.vddl)", "i(vpd)"]
    columns = periods.read_wrdata(path, names)
    time = columns["time"]
    vdd = periods.rail(columns["v(vdd)"])
    pd = columns["v(pd)"]
    if time[-1] < RISE_START + RAMP:
        raise periods.MeasurementError(f"{path}: the record ends before the rising ramp does")

    # wake on the falling ramp, sleep on the rising one
    core_wake = switching_level(time, pd, columns["v(xdut.xcore.pd_b)"], vdd, True, FALL_START, "the core's pd_b")
    out_wake = switching_level(time, pd, columns["v(xdut.rst_n)"], vdd, True, FALL_START, "rst_n")
    core_sleep = switching_level(time, pd, columns["v(xdut.xcore.pd_b)"], vdd, False, RISE_START,
                                 "the core's pd_b")
    out_sleep = switching_level(time, pd, columns["v(xdut.rst_n)"], vdd, False, RISE_START, "rst_n")
    vddl_wake = switching_level(time, pd, columns["v(xdut.vddl)"], vdd, True, FALL_START, "vddl")

    # gate charge over each full swing, as one capacitance
    falling = ramp_charge(time, columns["i(vpd)"], FALL_START, FALL_START + RAMP)
    rising = ramp_charge(time, columns["i(vpd)"], RISE_START, RISE_START + RAMP)

    return [
        ("pd_core_wake_v", core_wake),
        ("pd_out_wake_v", out_wake),
        ("pd_vddl_wake_v", vddl_wake),
        ("pd_core_sleep_v", core_sleep),
        ("pd_out_sleep_v", out_sleep),
        ("pd_low_v", min(core_wake, out_wake, vddl_wake)),
        ("pd_high_v", max(core_sleep, out_sleep)),
        ("pd_cap_ff", 1e15 * max(falling, rising) / vdd),
    ]


if __name__ == "__main__":
    periods.main(measure)
