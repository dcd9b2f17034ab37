"""Figure of the output stage and macro benches: ring cycles masked at a wake at 16 uA."""

import os
import sys

from flocco import periods


def measure(folder, record="out.txt"):
    path = os.path.join(folder, record)
    columns, vdd, release, tone = periods.ring_record(path, ["v(clk)", "v(xdut.rst_n)"])
    masked, _ = periods.wake_sequence(columns["time"], columns["v(clk)"], columns["v(xdut.rst_n)"],
                                      vdd, release, tone)
    return [("masked_cycles", masked)]


if __name__ == "__main__":
    record = sys.argv[1] if len(sys.argv) > 1 else "out.txt"
    periods.main(lambda folder: measure(folder, record))
