"""Width and peak of the clk pulse cut by pd in the records of sleep_high_phase.sp."""

import glob
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flocco import periods, rewake  # noqa: E402


def main():
    print(f"{'pd after clk (ns)':>18} {'pulse width (ns)':>17} {'peak (V)':>9} {'settled high (ns)':>18}")
    paths = glob.glob("high_phase_*")
    if not paths:
        sys.exit("error: no high_phase_* records here")
    rows = []
    for path in paths:
        columns = periods.read_wrdata(path, ["v(vdd)", "v(pd)", "v(clk)"])
        time = columns["time"]
        vdd = periods.rail(columns["v(vdd)"])
        sleep = periods.first_crossing(time, columns["v(pd)"], vdd / 2, after=100e-9, what="pd")
        pulses = rewake.clk_pulses(time, columns["v(clk)"], vdd)
        settled = [width for rise, _, width in pulses if width and rise < sleep - 100e-9]
        rise, peak, width = [pulse for pulse in pulses if pulse[0] < sleep + 2e-9][-1]
        width = 0.0 if width is None else width
        rows.append((sleep - rise, width, peak, settled[-1]))
    for offset, width, peak, high in sorted(rows):
        print(f"{1e9 * offset:18.2f} {1e9 * width:17.2f} {peak:9.3f} {1e9 * high:18.2f}")


if __name__ == "__main__":
    main()
