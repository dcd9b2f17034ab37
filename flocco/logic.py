"""Logic bench: flocco_ready around the ring model in ngspice and Icarus, and its reset test."""

import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "flocco_ready.sv"
WRAPPER = ROOT / "benches" / "logic_dut.sv"
RESET_TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"
MODEL = ROOT / "model" / "flocco.va"

SEED = 20240607
CURRENTS = (1e-6, 32e-6)
WAKES = 16
STEP = 0.5e-9
RAMP = 1e-9
BRIDGE_DELAY = 0.1e-9
TOLERANCE = 0.5e-9
CALIBRATION_EDGES = 16
CALIBRATION_PERIODS = 60
TIMEOUT = 300

# ck edges of a wake: rdy on the eighth, gck from the ninth
READY_EDGE = 8
RUN_EDGES = (11, 12, 13)


class RecordError(Exception):
    pass


class SimulationError(Exception):
    pass


# Records

def read_vcd(path, names):
    """Transitions of the named one-bit signals of an eprvcd record, as {name: [(time_s, value)]}."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        tokens = handle.read().split()
    if "$enddefinitions" not in tokens:
        raise RecordError(f"{path}: no $enddefinitions, so the record is cut short")

    scale = None
    codes = {}
    position = 0
    while tokens[position] != "$enddefinitions":
        token = tokens[position]
        if token == "$timescale":
            unit = "".join(tokens[position + 1:tokens.index("$end", position)])
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", unit)
            if not match:
                raise RecordError(f"{path}: timescale {unit} not understood")
            exponent = {"s": 0, "ms": -3, "us": -6, "ns": -9, "ps": -12, "fs": -15}[match.group(2)]
            scale = int(match.group(1)) * 10.0 ** exponent
        elif token == "$var":
            fields = tokens[position + 1:tokens.index("$end", position)]
            if len(fields) < 4 or fields[1] != "1":
                raise RecordError(f"{path}: variable {' '.join(fields)} is not one bit wide")
            codes[fields[2]] = fields[3]
        position += 1
    if scale is None:
        raise RecordError(f"{path}: no timescale")
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise RecordError(f"{path}: no signal {', '.join(missing)}")

    traces = {name: [] for name in codes.values()}
    time = None
    for token in tokens[position + 2:]:
        if token in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            continue
        if token.startswith("#"):
            try:
                now = int(token[1:]) * scale
            except ValueError:
                raise RecordError(f"{path}: bad time {token}") from None
            if time is not None and now < time:
                raise RecordError(f"{path}: time runs back at {token}")
            time = now
            continue
        value, code = token[:1].lower(), token[1:]
        if value not in "01xz" or code not in codes:
            raise RecordError(f"{path}: value change {token} not understood")
        traces[codes[code]].append((0.0 if time is None else time, value))
    if time is None:
        raise RecordError(f"{path}: no time stamps")
    for name in names:
        if not traces[name]:
            raise RecordError(f"{path}: {name} has no value")
    return {name: traces[name] for name in names}, time


def rises(trace):
    return [time for (time, value), (_, before) in zip(trace[1:], trace) if value == "1" and before != "1"]


def falls(trace):
    return [time for (time, value), (_, before) in zip(trace[1:], trace) if value != "1" and before == "1"]


def value_at(trace, moment):
    """Value after every change up to and including the moment."""
    current = trace[0][1]
    for time, value in trace:
        if time > moment:
            break
        current = value
    return current


def pulses(trace, end):
    """High pulses as (rise, fall), the last one closed at the end of the record."""
    starts = rises(trace)
    if trace[0][1] == "1":
        starts.insert(0, trace[0][0])
    stops = falls(trace)
    result = []
    for start in starts:
        later = [stop for stop in stops if stop > start]
        result.append((start, later[0] if later else end))
    return result


# Checker

def check(traces, end, tolerance=TOLERANCE):
    """Failures of each kind, and each wake's own, in a record of ck, pd, gck and rdy.

    A wake runs from a fall of pd to its next rise, and its gck pulses are
    looked for up to the next wake. The ck pulse that the pd rise cuts short
    is judged only up to that rise, because the reset ends gck there. Pulses
    of ck or gck that start within the tolerance of the pd rise are not
    judged, because the reset lands one bridge delay after pd while the ring
    model is still stopping.
    """
    ck, pd, gck, rdy = (traces[name] for name in ("ck", "pd", "gck", "rdy"))
    if pd[0][1] != "1":
        raise RecordError("pd is not high at the start of the record")
    wake_starts = falls(pd)
    if not wake_starts:
        raise RecordError("pd never falls, so the record holds no wake")
    sleep_starts = rises(pd)

    ck_pulses = pulses(ck, end)
    gck_pulses = pulses(gck, end)
    counts = {"rdy": 0, "gck": 0, "runt": 0, "unknown": 0}
    wakes = []

    for index, start in enumerate(wake_starts):
        later = [time for time in sleep_starts if time > start]
        stop = later[0] if later else end
        segment_end = wake_starts[index + 1] if index + 1 < len(wake_starts) else end
        edges = [rise for rise, _ in ck_pulses if start < rise < stop - tolerance]
        if len(edges) < READY_EDGE + 1:
            raise RecordError(f"wake at {start * 1e6:.3f} us has {len(edges)} ck edges, "
                              f"fewer than {READY_EDGE + 1}")
        eighth, ninth = edges[READY_EDGE - 1], edges[READY_EDGE]
        record = {"start": start, "stop": stop, "edges": len(edges), "rdy": 0, "gck": 0, "runt": 0}

        # rdy low at the wake, and one rise between the eighth and ninth edges
        changes = [(time, value) for time, value in rdy if start < time <= stop]
        if value_at(rdy, start) != "0" or len(changes) != 1 or changes[0][1] != "1" \
                or not eighth < changes[0][0] < ninth:
            record["rdy"] += 1

        # gck against ck from the ninth edge on
        judged = [(rise, fall) for rise, fall in ck_pulses if ninth <= rise < stop - tolerance]
        matched = set()
        for rise, fall in judged:
            partner = [pulse for pulse in gck_pulses if rise <= pulse[0] <= rise + tolerance]
            if not partner:
                record["gck"] += 1
                continue
            matched.add(partner[0])
            width = partner[0][1] - partner[0][0]
            if width < min(fall, stop) - rise - tolerance:
                record["runt"] += 1
        for pulse in gck_pulses:
            if start < pulse[0] < segment_end and pulse not in matched \
                    and not stop - tolerance <= pulse[0] <= stop + tolerance:
                record["gck"] += 1

        for name in ("rdy", "gck", "runt"):
            counts[name] += record[name]
        wakes.append(record)

    first = wake_starts[0]
    for trace in (gck, rdy):
        counts["unknown"] += sum(1 for time, value in trace if time >= first and value in "xz")
    return counts, wakes


# Stimulus

def schedule(periods, seed=SEED):
    """Wakes as (current, edges, entry, place, sleep).

    A wake runs to its edges-th rising edge of ck, and the sleep that follows
    starts at the fraction place of the following high or low phase (entry)
    and lasts sleep seconds.

    Every pairing of current, sleep entry in the high or low phase of ck, and
    short, medium or long sleep comes once, and the rest are drawn at random.
    A short sleep is shorter than a ring period at the current of its wake.
    """
    generator = random.Random(seed)
    kinds = [(current, entry, length) for current in CURRENTS for entry in ("high", "low")
             for length in ("short", "medium", "long")]
    while len(kinds) < WAKES:
        kinds.append((generator.choice(CURRENTS), generator.choice(("high", "low")),
                      generator.choice(("short", "medium", "long"))))
    generator.shuffle(kinds)

    wakes = []
    for current, entry, length in kinds:
        if length == "short":
            sleep = max(generator.uniform(0.2, 0.6) * periods[current], 4 * RAMP)
        elif length == "medium":
            sleep = generator.uniform(0.2e-6, 2e-6)
        else:
            sleep = generator.uniform(8e-6, 15e-6)
        wakes.append((current, generator.choice(RUN_EDGES), entry, generator.uniform(0.2, 0.8), sleep))
    return wakes


def waveforms(wakes, calibration, rail, first_sleep=0.2e-6):
    """pd and control-current PWL points, and the end time, for a list of wakes.

    Each wake's ck edges are those of the calibration at its current, from the
    fall of pd, and the current steps in the middle of a sleep.
    """
    pd = [(0.0, rail)]
    control = [(0.0, wakes[0][0])]
    time = first_sleep
    for index, (current, edges, entry, place, sleep) in enumerate(wakes):
        rising, falling = calibration[current]
        pd += [(time, rail), (time + RAMP, 0.0)]
        crossing = time + RAMP / 2
        if entry == "high":
            begin, finish = rising[edges - 1], falling[edges - 1]
        else:
            begin, finish = falling[edges - 1], rising[edges]
        entry_time = crossing + begin + place * (finish - begin)
        pd += [(entry_time - RAMP / 2, 0.0), (entry_time + RAMP / 2, rail)]
        time = entry_time + sleep - RAMP / 2
        if index + 1 < len(wakes):
            middle = entry_time + sleep / 2
            control += [(middle - RAMP / 2, current), (middle + RAMP / 2, wakes[index + 1][0])]
    end = time + first_sleep
    return pd, control, end


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


# Decks

def ring_lines(suffix, current, rail):
    return f"""vvdd{suffix} vdd{suffix} 0 {rail}
iictl{suffix} ictl{suffix} 0 dc {current:g}
rsource{suffix} ictl{suffix} 0 10meg
csource{suffix} ictl{suffix} 0 1p
n{suffix} vdd{suffix} 0 ictl{suffix} pd ck{suffix} ring
"""


def bridges(rail):
    return f""".model ring flocco_model
.model threshold adc_bridge(in_low={rail / 2:g} in_high={rail / 2:g} rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})
"""


def control(stop, nodes, record):
    return f""".control
pre_osdi flocco.osdi
set num_threads=1
tran {STEP:g} {stop:.6e}
eprvcd {' '.join(nodes)} > {record}
.endc
.end
"""


def calibration_deck(rail, start):
    lines = ["* Ring model alone at both control currents, for the ck edges of a wake\n",
             bridges(rail),
             f"vpd pd 0 pwl(0 {rail} {start:.6e} {rail} {start + RAMP:.6e} 0)\n"]
    nodes = []
    for number, current in enumerate(CURRENTS):
        lines.append(ring_lines(str(number), current, rail))
        lines.append(f"athreshold{number} [ck{number}] [dck{number}] threshold\n")
        nodes.append(f"dck{number}")
    # The window holds 60 periods at 0.83 MHz per uA, below the model's 1.06 MHz at 1 uA and
    # typical, so a ring several times slower still gives its edges.
    lines.append(control(start + CALIBRATION_PERIODS / (0.83e12 * CURRENTS[0]), nodes, "calibration.vcd"))
    return "".join(lines)


def logic_deck(rail, pd, control_points, end):
    # ivlng sets every input to 0 before the flops wait on rst_n, so the RTL would never
    # see the first reset. rst_n is therefore held high for the first 2 ns and then follows pd.
    return f"""* flocco_ready clocked by the ring model through d_cosim
{bridges(rail)}vvdd vdd 0 {rail}
iictl ictl 0 pwl({pwl(control_points)})
rsource ictl 0 10meg
csource ictl 0 1p
vpd pd 0 pwl({pwl(pd)})
n1 vdd 0 ictl pd ck ring

* pd and ck to logic levels, and the reset
vstart start 0 pwl(0 0 2n 0 2.1n {rail})
vfinish finish 0 pwl(0 0 {end - 20e-9:.6e} 0 {end - 19e-9:.6e} {rail})
athreshold [ck pd start finish] [dck dpd dstart dfinish] threshold
areset [dpd dstart] rst_n reset
.model reset d_nand(rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})

* flocco_ready in Icarus
adut [dck rst_n] [gck rdy] dut
.model dut d_cosim simulation="ivlng" sim_args=["logic_dut.vvp"] delay={BRIDGE_DELAY:g}

{control(end, ["dck", "dpd", "rst_n", "gck", "rdy", "dfinish"], "logic.vcd")}"""


def run(command, folder, log):
    """Run a tool in the run folder, and fail on a non-zero exit or a time-out."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{command[0]} ran longer than {TIMEOUT} s") from None
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not installed") from None
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout, result.stderr


def ngspice(folder, name, deck):
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    output, errors = run(["ngspice", "-b", name + ".sp"], folder, name + ".log")
    for line in (output + errors).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise SimulationError(f"ngspice reports an error in {name}: {line.strip()}")


def calibrate(folder, rail):
    """Rise and fall times of ck after a wake, measured from the middle of the pd ramp."""
    start = 100e-9
    ngspice(folder, "calibration", calibration_deck(rail, start))
    names = [f"dck{number}" for number in range(len(CURRENTS))]
    traces, _ = read_vcd(os.path.join(folder, "calibration.vcd"), names)
    result = {}
    for name, current in zip(names, CURRENTS):
        rising = [time - start - RAMP / 2 for time in rises(traces[name])]
        falling = [time - start - RAMP / 2 for time in falls(traces[name])]
        if len(rising) < CALIBRATION_EDGES or len(falling) < CALIBRATION_EDGES:
            raise RecordError(f"the ring model gives {len(rising)} ck edges at {current * 1e6:g} uA "
                              f"in the calibration window, {CALIBRATION_EDGES} are needed")
        result[current] = (rising, falling)
    return result


def reset_test(folder):
    run(["iverilog", "-g2012", "-o", "logic_reset_tb.vvp", str(RESET_TESTBENCH), str(RTL)],
        folder, "logic_reset_compile.log")
    output, _ = run(["vvp", "-n", "logic_reset_tb.vvp"], folder, "logic_reset_tb.log")
    found = re.findall(r"^reset_failures = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise RecordError("the reset test printed no single reset_failures line, see logic_reset_tb.log")
    return int(found[0])


def bench(folder, rail):
    # The model is compiled here like the RTL, so a copy of the project needs no build folder.
    run(["openvaf", str(MODEL), "-o", "flocco.osdi"], folder, "openvaf.log")
    run(["iverilog", "-g2012", "-o", "logic_dut.vvp", str(WRAPPER), str(RTL)], folder, "logic_dut_compile.log")

    calibration = calibrate(folder, rail)
    periods = {current: rising[-1] - rising[-2] for current, (rising, _) in calibration.items()}
    wakes = schedule(periods)
    pd, control_points, end = waveforms(wakes, calibration, rail)
    ngspice(folder, "logic", logic_deck(rail, pd, control_points, end))

    # dfinish rises 20 ns before the end, so a run that stopped early has no rise of it
    traces, _ = read_vcd(os.path.join(folder, "logic.vcd"), ["dck", "dpd", "gck", "rdy", "dfinish"])
    if not rises(traces["dfinish"]):
        raise RecordError("logic.vcd stops before the end of the run")
    named = {"ck": traces["dck"], "pd": traces["dpd"], "gck": traces["gck"], "rdy": traces["rdy"]}
    counts, found = check(named, end)
    if len(found) != len(wakes):
        raise RecordError(f"logic.vcd holds {len(found)} wakes where {len(wakes)} were driven")

    # A wake whose edge count or sleep entry differs from the plan means the calibration missed.
    for (_, edges, entry, _, _), record in zip(wakes, found):
        level = value_at(named["ck"], record["stop"] - TOLERANCE)
        if record["edges"] != edges or level != {"high": "1", "low": "0"}[entry]:
            raise RecordError(f"the wake at {record['start'] * 1e6:.3f} us ran {record['edges']} edges "
                              f"and entered its sleep with ck at {level}, against {edges} and {entry}")

    for (current, _, entry, _, sleep), record in zip(wakes, found):
        print(f"wake at {record['start'] * 1e6:9.3f} us, {current * 1e6:2g} uA, {record['edges']:2d} edges, "
              f"sleep entered with ck {entry:4s} for {sleep * 1e9:8.1f} ns: "
              f"rdy {record['rdy']}, gck {record['gck']}, runt {record['runt']}", file=sys.stderr)
    print(f"bench failures by kind: {counts}", file=sys.stderr)
    return sum(counts.values())


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rail = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        reset_failures = reset_test(folder)
        bench_failures = bench(folder, rail)
    except (RecordError, SimulationError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"bench_failures = {bench_failures}")
    print(f"reset_failures = {reset_failures}")
    print(f"failures = {bench_failures + reset_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
