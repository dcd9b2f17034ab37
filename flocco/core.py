"""Figure of the core bench: the settled frequency at 32 uA."""

import os

from flocco import periods


def measure(folder):
    _, _, _, tone = periods.ring_record(os.path.join(folder, "core.txt"))
    return [("f_32u_mhz", tone.frequency / 1e6)]


if __name__ == "__main__":
    periods.main(measure)
