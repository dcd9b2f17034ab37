"""Figure of the output stage bench: ring cycles masked at a wake at 16 uA."""

import os

from flocco import periods


def measure(folder):
    path = os.path.join(folder, "out.txt")
    columns, vdd, release, tone = periods.ring_record(path, ["v(clk)", "v(xdut.rst_n)"])
    masked, _ = periods.wake_sequence(columns["time"], columns["v(clk)"], columns["v(xdut.rst_n)"],
                                      vdd, release, tone)
    return [("masked_cycles", masked)]


if __name__ == "__main__":
    periods.main(measure)
