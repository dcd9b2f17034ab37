"""Figures of the wake bench: settling, masked cycles, power and the ready sequence."""

import os

from flocco import periods


def measure(folder):
    path = os.path.join(folder, "wake.txt")
    extra = ["v(clk)", "v(ready)", "v(xdut.rst_n)", "i(vvdd)"]
    columns, vdd, release, tone = periods.ring_record(path, extra)
    time = columns["time"]

    masked, reset_release = periods.wake_sequence(time, columns["v(clk)"], columns["v(xdut.rst_n)"],
                                                  vdd, release, tone)
    clk_edge = periods.first_crossing(time, columns["v(clk)"], vdd / 2, after=release, what="clk")
    ready_edge = periods.first_crossing(time, columns["v(ready)"], vdd / 2, after=release,
                                        what="ready")

    start, stop = tone.settled_window
    current = periods.supply_current(columns["i(vvdd)"])
    power = periods.average(time, columns["v(vdd)"] * current, start, stop)

    return [
        ("f_16u_mhz", tone.frequency / 1e6),
        ("settle_err_pct", periods.settling_error_pct(tone)),
        ("masked_cycles", masked),
        ("power_uw", 1e6 * power),
        ("reset_margin_ns", 1e9 * (tone.first_edge - reset_release)),
        ("ready_to_clk_ns", 1e9 * (clk_edge - ready_edge)),
    ]


if __name__ == "__main__":
    periods.main(measure)
