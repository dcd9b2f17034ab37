"""Figure of the mismatch bench: the settled frequency of one sample."""

import os

from flocco import periods


def measure(folder):
    return [("f_mhz", periods.settled_mhz(os.path.join(folder, "mismatch.txt")))]


if __name__ == "__main__":
    periods.main(measure)
