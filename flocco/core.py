"""Figure of the core bench: the settled frequency at 32 uA."""

import os

from flocco import periods


def measure(folder):
    return [("f_32u_mhz", periods.settled_mhz(os.path.join(folder, "core.txt")))]


if __name__ == "__main__":
    periods.main(measure)
