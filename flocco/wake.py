"""Figures of the wake bench: start-up, settling, first clk periods, masked cycles, power and the ready sequence."""

import os

import numpy as np

from flocco import periods


def measure(folder):
    path = os.path.join(folder, "wake.txt")
    extra = ["v(clk)", "v(ready)", "v(xdut.rst_n)", "v(xdut.xcore.join)", "i(vvdd)", "i(vsource)"]
    columns, vdd, release, tone = periods.ring_record(path, extra)
    time = columns["time"]

    masked, reset_release = periods.wake_sequence(time, columns["v(clk)"], columns["v(xdut.rst_n)"],
                                                  vdd, release, tone)
    timing, ready_edge, clk_edge = periods.wake_figures(time, columns, vdd, release, tone)
    first_clk = periods.first_clk_error_pct(time, columns["v(clk)"], vdd, release, tone.period)
    clk_highs = periods.high_phases(time, columns["v(clk)"], vdd, release)
    duty = float(np.median(clk_highs[-periods.SETTLED_PERIODS:])) / tone.period
    running = time > clk_edge - 0.5 * tone.period
    clk_rise = periods.worst_transition(time[running], columns["v(clk)"][running], vdd, True, "clk")
    clk_fall = periods.worst_transition(time[running], columns["v(clk)"][running], vdd, False, "clk")

    start, stop = tone.settled_window
    current = periods.supply_current(columns["i(vvdd)"])
    power = periods.average(time, columns["v(vdd)"] * current, start, stop)

    return [
        ("f_16u_mhz", tone.frequency / 1e6),
        ("settle_err_pct", periods.settling_error_pct(tone)),
        ("start_periods", periods.start_periods(tone, release)),
        ("first_clk_err_pct", first_clk),
        ("masked_cycles", masked),
        ("power_uw", 1e6 * power),
        ("reset_margin_ns", 1e9 * (tone.first_edge - reset_release)),
        ("ready_to_clk_ns", 1e9 * (clk_edge - ready_edge)),
        *timing,
        ("clk_duty_pct", 100 * duty),
        ("clk_rise_ns", 1e9 * clk_rise),
        ("clk_fall_ns", 1e9 * clk_fall),
    ]


if __name__ == "__main__":
    periods.main(measure)
