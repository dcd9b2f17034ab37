"""Figures of the wake bench: settling, masked cycles, power and the ready sequence."""

import os

from flocco import periods


def measure(folder):
    path = os.path.join(folder, "wake.txt")
    extra = ["v(clk)", "v(ready)", "v(xdut.rst_n)", "i(vvdd)"]
    columns, vdd, release, tone = periods.ring_record(path, extra)
    time = columns["time"]

    clk_full = periods.first_crossing(time, columns["v(clk)"], 0.9 * vdd, after=release,
                                      what="clk at 90% of vdd")
    clk_edge = periods.first_crossing(time, columns["v(clk)"], vdd / 2, after=release, what="clk")
    ready_edge = periods.first_crossing(time, columns["v(ready)"], vdd / 2, after=release,
                                        what="ready")
    reset_release = periods.first_crossing(time, columns["v(xdut.rst_n)"], vdd / 2,
                                           after=release, what="rst_n")

    start, stop = tone.settled_window
    current = periods.supply_current(columns["i(vvdd)"])
    power = periods.average(time, columns["v(vdd)"] * current, start, stop)

    return [
        ("f_16u_mhz", tone.frequency / 1e6),
        ("settle_err_pct", periods.settling_error_pct(tone)),
        ("masked_cycles", periods.masked_cycles(tone, release, clk_full)),
        ("power_uw", 1e6 * power),
        ("reset_margin_ns", 1e9 * (tone.first_edge - reset_release)),
        ("ready_to_clk_ns", 1e9 * (clk_edge - ready_edge)),
    ]


if __name__ == "__main__":
    periods.main(measure)
