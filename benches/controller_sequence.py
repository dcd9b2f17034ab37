#!/usr/bin/env python3
"""Write the seeded sleep-request sequence of the controller bench (benches/controller_sequence.inc)."""

import random
import sys

SEED = 20261226
PAIRS = 3

# Bursts in estimated ring periods, counted from the wake, so that every wake has run
# several clk cycles past its mask. A request must stand for about two periods before
# pd rises, because it passes the rising and then the falling edge of clk, so each sleep
# is that long plus its nominal length.
BURSTS = (16, 18, 20)
SLEEPS_NS = (10, 100, 1000)
FIRST_WAKE_NS = 50
EDGE_NS = 1


def sequence(seed=SEED, pairs=PAIRS):
    chooser = random.Random(seed)
    bursts = list(BURSTS)
    sleeps = list(SLEEPS_NS)
    chooser.shuffle(bursts)
    chooser.shuffle(sleeps)
    return list(zip(bursts, sleeps))[:pairs]


def pwl(pairs):
    """PWL corners of the request, as brace expressions in the bench's unit period."""
    corners = ["0 0"]
    periods = 0
    nanoseconds = FIRST_WAKE_NS
    for burst, sleep in pairs:
        periods += burst
        corners.append(f"{{{nanoseconds}n + {periods} * unit}} 0")
        corners.append(f"{{{nanoseconds + EDGE_NS}n + {periods} * unit}} {{rail}}")
        periods += 2
        nanoseconds += sleep
        corners.append(f"{{{nanoseconds}n + {periods} * unit}} {{rail}}")
        corners.append(f"{{{nanoseconds + EDGE_NS}n + {periods} * unit}} 0")
    periods += BURSTS[0]
    return corners, f"{{{nanoseconds}n + {periods} * unit}}"


def main():
    pairs = sequence()
    corners, stop = pwl(pairs)
    lines = [
        "* Sleep requests of the controller bench, written by benches/controller_sequence.py",
        f"* (seed {SEED}); bursts in unit periods and sleeps in ns: "
        + ", ".join(f"{burst}/{sleep}" for burst, sleep in pairs),
        "vrequest requestsource vss pwl(",
        *[f"+ {corner}" for corner in corners],
        "+ )",
        f".csparam stop = {stop}",
    ]
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
