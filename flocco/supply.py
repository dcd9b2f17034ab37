"""Figure of the supply bench: frequency shift across the regulated rail."""

import os

from flocco import periods

RAILS = ["lo", "mid", "hi"]


def measure(folder):
    figures = []
    frequencies = []
    for name in RAILS:
        _, vdd, _, tone = periods.ring_record(os.path.join(folder, f"supply_{name}.txt"))
        frequencies.append(tone.frequency)
        figures.append((f"f_{name}_mhz", tone.frequency / 1e6))
        figures.append((f"vdd_{name}_v", vdd))
    figures.append(("shift_pct", periods.supply_shift_pct(frequencies)))
    return figures


if __name__ == "__main__":
    periods.main(measure)
