"""Figure of the mismatch bench: the settled frequency of one sample."""

import os

from flocco import periods


def measure(folder):
    _, _, _, tone = periods.ring_record(os.path.join(folder, "mismatch.txt"))
    return [("f_mhz", tone.frequency / 1e6)]


if __name__ == "__main__":
    periods.main(measure)
