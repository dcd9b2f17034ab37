"""Figures of the wake bench at 1 uA: masked cycles, first clk periods and the edges of the logic clock."""

import os

import numpy as np

from flocco import periods


def measure(folder):
    path = os.path.join(folder, "wake_1u.txt")
    extra = ["v(xdut.ckbuf)", "v(xdut.vddl)", "v(clk)", "v(ready)", "v(xdut.rst_n)",
             "v(xdut.xcore.join)", "i(vsource)"]
    columns, vdd, release, tone = periods.ring_record(path, extra)
    time = columns["time"]

    masked, reset = periods.wake_sequence(time, columns["v(clk)"], columns["v(xdut.rst_n)"],
                                          vdd, release, tone)

    # edges that the logic sees, from the reset's release on
    running = time > reset
    if np.count_nonzero(running) < 2:
        raise periods.MeasurementError("the record ends at the reset's release")
    swing = float(np.median(columns["v(xdut.vddl)"][running]))
    if swing < 0.5 * vdd:
        raise periods.MeasurementError(f"vddl stays at {swing:.3g} V after the reset's release")
    clock = columns["v(xdut.ckbuf)"][running]
    core = columns["v(xdut.ck)"][running]

    timing, _, _ = periods.wake_figures(time, columns, vdd, release, tone)
    first_clk = periods.first_clk_error_pct(time, columns["v(clk)"], vdd, release, tone.period)

    asleep = time < release
    if not np.any(asleep):
        raise periods.MeasurementError("the record starts after pd falls")

    return [
        ("masked_cycles", masked),
        ("ck_rise_ns", 1e9 * periods.worst_transition(time[running], clock, swing, True, "ckbuf")),
        ("ck_fall_ns", 1e9 * periods.worst_transition(time[running], clock, swing, False, "ckbuf")),
        ("core_rise_ns", 1e9 * periods.worst_transition(time[running], core, vdd, True, "ck")),
        ("core_fall_ns", 1e9 * periods.worst_transition(time[running], core, vdd, False, "ck")),
        ("ckbuf_pd_mv", 1e3 * float(np.max(columns["v(xdut.ckbuf)"][asleep]))),
        ("f_1u_mhz", tone.frequency / 1e6),
        ("first_clk_err_pct", first_clk),
        *timing,
        ("vddl_droop_mv", 1e3 * periods.rail_droop(time, columns["v(xdut.vddl)"], columns["v(clk)"], vdd,
                                                    reset, float(time[-1]), tone.period)),
    ]


if __name__ == "__main__":
    periods.main(measure)
