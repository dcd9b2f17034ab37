"""Figures of the tune bench: range, monotonicity, linearity and start-up."""

import os

from flocco import periods

CURRENTS_UA = [1, 2, 4, 8, 12, 16, 20, 24, 28, 32]
MARGIN_COLUMNS = ["v(xdut.ck)", "v(xdut.xcore.n1)", "v(xdut.xcore.b1)", "v(xdut.xcore.src1)",
                  "main_vdsat", "casc_vdsat"]


def measure(folder):
    frequencies = {}
    figures = []
    for current in CURRENTS_UA:
        path = os.path.join(folder, f"tune_{current}u.txt")
        columns, vdd, release, tone = periods.ring_record(path, ["v(ictl)", "v(xdut.xcore.n1)"])
        frequencies[current] = tone.frequency
        figures.append((f"f_{current}u_mhz", tone.frequency / 1e6))
        start, stop = tone.settled_window
        figures.append((f"vpin_{current}u_v", periods.average(columns["time"], columns["v(ictl)"], start, stop)))

        if current in (1, 32):
            figures.append((f"start_{current}u_periods", periods.start_periods(tone, release)))

        if current == 32:
            time = columns["time"]

            # n1 is taken at vdd/3, about the first buffer's trip point, so that the delay
            # shows the bias slew and not most of a ramp.
            n1_edge = periods.first_crossing(time, columns["v(xdut.xcore.n1)"], vdd / 3,
                                             after=release, what="n1")
            figures.append(("n1_start_32u_ns", 1e9 * (n1_edge - release)))

            margins = periods.ramp_margins_mv(tone, vdd, periods.read_wrdata(path, MARGIN_COLUMNS))
            figures.append(("main_margin_32u_mv", margins[0]))
            figures.append(("casc_margin_32u_mv", margins[1]))

    currents = list(frequencies)
    values = [frequencies[current] for current in currents]
    figures.append(("min_step_pct", periods.min_step_pct(currents, values)))
    figures.append(("lin_err_pct", periods.linearity_pct(currents, values)))
    return figures


if __name__ == "__main__":
    periods.main(measure)
