"""Figures of the cut bench: what pd raised as the control current is cut does to clk and the count."""

import numpy as np

from flocco import periods
from flocco.pulse import excursions
from flocco.rewake import clk_pulses

LOW = 0.1
HIGH = 0.9
OFF = 0.02
MASKED = 8
DELAY = 12e-9
DELAY_TOLERANCE = 0.5e-9


def measure(folder):
    columns = periods.read_wrdata(f"{folder}/cut.txt",
                                  ["v(vdd)", "v(pd)", "v(xdut.pds)", "v(xdut.ck)", "v(clk)",
                                   "v(xdut.rst_n)", "i(vvdd)"])
    vdd = periods.rail(columns["v(vdd)"])
    time = columns["time"]
    pds = columns["v(xdut.pds)"]
    ck = columns["v(xdut.ck)"]
    clk = columns["v(clk)"]

    # The power-up sleep ends, then the deck raises pd once.
    first_wake = periods.first_crossing(time, pds, LOW * vdd, rising=False, what="pds")
    after = time > first_wake
    pin = excursions(time[after], columns["v(pd)"][after], vdd)
    if len(pin) != 1:
        raise periods.MeasurementError(f"{len(pin)} pd pulses in the record, where the deck makes one")
    _, _, _, rise, fall = pin[0]
    if rise is None or fall is None:
        raise periods.MeasurementError("the pd pulse does not cross vdd/2")
    ck_falls = periods.crossings(time, ck, vdd / 2, rising=False)
    earlier = ck_falls[ck_falls < rise]
    if not earlier.size or abs(rise - earlier[-1] - DELAY) > DELAY_TOLERANCE:
        raise periods.MeasurementError(f"pd does not rise {1e9 * DELAY:g} ns after a fall of ck")

    # The sleep is taken if pds rises while pd is high.
    sleeps = [sleep for sleep in excursions(time[after], pds[after], vdd) if sleep[3] is not None]
    if any(not rise <= sleep[3] <= fall for sleep in sleeps):
        raise periods.MeasurementError("pds rises while pd is low")
    taken = bool(sleeps)

    # ring and clk before the pulse
    ck_rises = periods.crossings(time, ck, vdd / 2, rising=True)
    tone = periods.Tone(ck_rises[(ck_rises > first_wake) & (ck_rises < rise)], stop=rise)
    pulses = clk_pulses(time, clk, vdd)
    settled = [width for start, peak, width in pulses if width and start < rise]
    if len(settled) < 3:
        raise periods.MeasurementError(f"only {len(settled)} clk pulses before pd rises")
    high = float(np.median(settled[-3:]))

    # clk pulses from a period before pd rises until pd falls, and what came after
    near = [pulse for pulse in pulses if rise - tone.period < pulse[0] < fall]
    partial = sum(1 for _, peak, width in near
                  if peak < HIGH * vdd or width is None or width < (1 - OFF) * high)
    widths = [width for _, _, width in near if width]
    stuck = [start for start, _, width in near if width is None]

    if taken:
        after_wake = periods.tone_from_record(time, ck, vdd, fall)
        masked, _ = periods.wake_sequence(time, clk, columns["v(xdut.rst_n)"], vdd, fall, after_wake)
        bad = int(masked != MASKED or partial > 0)
    else:
        # Untouched: every clk period from before pd rises to after it falls as settled.
        masked = 0
        clk_rises = periods.crossings(time, clk, vdd / 2, rising=True)
        span = clk_rises[(clk_rises > rise - 2 * tone.period) & (clk_rises < fall + 2 * tone.period)]
        off = np.abs(np.diff(span) - tone.period) > OFF * tone.period
        bad = int(span.size < 3 or bool(np.any(off)) or partial > 0)

    figures = [
        ("bad_wakes", bad),
        ("taken", int(taken)),
        ("masked_cycles", masked),
        ("partial_clk_pulses", partial),
        ("pd_after_ck_ns", 1e9 * (rise - earlier[-1])),
        ("clk_high_ns", 1e9 * high),
        ("period_ns", 1e9 * tone.period),
    ]
    if widths and not stuck:
        figures.append(("longest_clk_high_ns", 1e9 * max(widths)))
    if taken:
        figures.append(("pd_to_pds_ns", 1e9 * (sleeps[0][3] - rise)))

    # supply current over the second half of the time with the current off, for long sleeps
    if fall - rise > 400e-9:
        start = (rise + 20e-9 + fall - 40e-9) / 2
        idd = periods.average(time, periods.supply_current(columns["i(vvdd)"]), start, fall - 40e-9)
        figures.append(("sleep_idd_ua", 1e6 * idd))
    return figures


if __name__ == "__main__":
    periods.main(measure)
