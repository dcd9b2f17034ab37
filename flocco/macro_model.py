"""Whole-macro model bench: fit at 2, 8 and 24 uA, then compare the delay from pd to the first clk edge at 1, 16 and 32 uA."""

import json
import math
import os
import re

import numpy as np

from flocco import model, periods

COMPARE_UA = [1, 16, 32]
MACRO_SOURCE = "model/flocco_macro.spice"
FIT_COLUMNS = "v(vdd) v(pd) v(xdut.ck) v(ictl) v(clk) v(ready)"
WAKE_COLUMNS = "v(vdd) v(pd) v(xdut.ck) v(clk)"
MODEL_COLUMNS = "v(vdd) v(pd) v(clk)"
WAKE_STEP = 0.5e-9
RECORD_MARGIN = 1.1
EDGE_CURRENT_UA = 24
MASKED_EDGES = 8
NAMES = ("cycle_charge", "cycle_delay", "start_time", "start_periods", "beta", "vdrop",
         "duty", "clk_delay", "clk_rise_ohms", "clk_fall_ohms", "ready_ohms")


class MacroModelError(periods.MeasurementError):
    pass


# Loads

def loads(root):
    """The clk and ready loads of benches/macro.inc, in farads."""
    with open(os.path.join(root, "benches", "macro.inc")) as handle:
        text = handle.read()
    found = {}
    for pin in ("clk", "ready"):
        match = re.search(rf"^c{pin}\s+{pin}\s+vss\s+(\d+(?:\.\d+)?)f\s*$", text, re.M | re.I)
        if match is None:
            raise MacroModelError(f"benches/macro.inc: no load capacitor c{pin} in fF")
        found[pin] = float(match.group(1)) * 1e-15
    return found


# Output fit

def duty(time, ck, vdd, release, tone):
    """Median high share of the settled ck periods."""
    start, _ = tone.settled_window
    highs = periods.high_phases(time, ck, vdd, max(release, start - tone.period / 2))
    return float(np.median(highs) / tone.period)


def record_duty(path):
    columns, vdd, release, tone = periods.ring_record(path)
    return duty(columns["time"], columns["v(xdut.ck)"], vdd, release, tone)


def edge_delay(time, ck, clk, vdd, period):
    """Median lag of each rising clk edge behind the last rising ck edge before it, at vdd/2."""
    ck_edges = periods.crossings(time, ck, vdd / 2)
    lags = []
    for edge in periods.crossings(time, clk, vdd / 2):
        before = ck_edges[ck_edges < edge]
        if before.size == 0 or edge - before[-1] > period / 2:
            raise MacroModelError(f"no ck edge within half a period before the clk edge at {1e9 * edge:.1f} ns")
        lags.append(edge - before[-1])
    if not lags:
        raise MacroModelError("no rising clk edge in the record")
    return float(np.median(lags))


def driver_ohms(time, voltage, vdd, load, rising):
    """Resistance that gives the median 10 to 90% edge into the load, as an RC edge would."""
    times = periods.transition_times(time, voltage, vdd, rising)
    if times.size == 0:
        raise MacroModelError(f"no full {'rising' if rising else 'falling'} edge to fit a driver to")
    return float(np.median(times) / (math.log(9) * load))


def fit_outputs(path, load):
    """Duty, clk delay and driver resistances from one transistor record of a wake.

    The clk delay is what the model's gate must add, the measured lag less the driver's own
    half-swing time into the load."""
    columns = periods.read_wrdata(path, FIT_COLUMNS.split())
    time = columns["time"]
    vdd = periods.rail(columns["v(vdd)"])
    release = periods.pd_fall(columns, vdd)
    tone = periods.tone_from_record(time, columns["v(xdut.ck)"], vdd, release)
    after = time > release
    rise = driver_ohms(time[after], columns["v(clk)"][after], vdd, load["clk"], True)
    fall = driver_ohms(time[after], columns["v(clk)"][after], vdd, load["clk"], False)
    ready = driver_ohms(time[after], columns["v(ready)"][after], vdd, load["ready"], True)
    lag = edge_delay(time, columns["v(xdut.ck)"], columns["v(clk)"], vdd, tone.period)
    gate = lag - math.log(2) * rise * load["clk"]
    if gate <= 0:
        raise MacroModelError(f"the clk edge lags ck by {1e9 * lag:.3f} ns, less than its own driver's "
                              "half-swing time")
    return {"duty": duty(time, columns["v(xdut.ck)"], vdd, release, tone), "clk_delay": gate,
            "clk_rise_ohms": rise, "clk_fall_ohms": fall, "ready_ohms": ready}


# Wake delay

def wake_delay(path, ck=None, note=""):
    """Time from pd falling to the first rising clk edge, both at vdd/2.

    With ck named, the record must hold exactly the masked edges and the launching edge of ck
    before that clk edge."""
    names = ["v(vdd)", "v(pd)", "v(clk)"] + ([ck] if ck else [])
    columns = periods.read_wrdata(path, names)
    time = columns["time"]
    vdd = periods.rail(columns["v(vdd)"])
    release = periods.pd_fall(columns, vdd)
    edge = periods.first_crossing(time, columns["v(clk)"], vdd / 2, after=release,
                                  what=f"clk in {os.path.basename(path)}{note}")
    if ck:
        ring = periods.crossings(time, columns[ck], vdd / 2)
        count = int(np.count_nonzero((ring > release) & (ring < edge)))
        if count != MASKED_EDGES + 1:
            raise MacroModelError(f"{os.path.basename(path)}: {count} ck edges before the first clk edge, "
                                  f"{MASKED_EDGES + 1} expected")
    return edge - release


def record_stop(model_delay):
    """End of a transistor wake record, long enough for an edge up to 10% later than the model's."""
    return 50e-9 + RECORD_MARGIN * model_delay


def wake_error_pct(model_delay, transistor_delay):
    return model.error_pct(model_delay, transistor_delay)


# Decks

def wake_control(stops, prefix, columns, step=WAKE_STEP):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", f"save {columns}"]
    for current, stop in stops.items():
        # XSPICE digital instances keep their state from one analysis to the next, so the
        # circuit is reset before each run, and the reset keeps the altered current.
        lines += [
            f"alter iictl dc = {current}u",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"wrdata {prefix}_{current}u.txt {columns}",
            "destroy all",
            "reset",
        ]
    return lines + [".endc"]


def parameter_line(parameters):
    return " ".join(f"{name}={parameters[name]:.6g}" for name in NAMES)


def wrapped_model(parameters):
    """flocco_behav with the fitted parameters, in place of the macro's top level."""
    return "\n".join([
        ".subckt flocco vdd vss ictl pd clk ready",
        "xbehav vdd vss ictl pd clk ready flocco_behav",
        f"+ {parameter_line(parameters)}",
        ".ends flocco",
    ])


def surroundings(root, body):
    with open(os.path.join(root, "benches", "macro.inc")) as handle:
        text = handle.read()
    if ".include ../ip/flocco.spice" not in text:
        raise MacroModelError("benches/macro.inc no longer includes ../ip/flocco.spice")
    return text.replace(".include ../ip/flocco.spice", body)


def bench_lines(title, header, pdk_root, body):
    return [
        title,
        f".include {header}",
        f".include {os.path.join(pdk_root, model.KIT_CELLS)}",
        ".param rail = {vdd}",
        ".param control = 1u",
        body,
        "vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)",
        ".options reltol=1e-4",
    ]


def model_deck(root, header, pdk_root, parameters, osdi, stops):
    body = surroundings(root, f".include {os.path.join(root, MACRO_SOURCE)}\n{wrapped_model(parameters)}")
    lines = bench_lines("* FLOCCO whole-macro model from pd", header, pdk_root, body)
    control = wake_control(stops, "behav", MODEL_COLUMNS)
    control.insert(1, f"pre_osdi {os.path.abspath(osdi)}")
    return "\n".join(lines + control + [".end", ""])


def transistor_wake_deck(root, header, netlist, pdk_root, stops):
    body = model.macro_surroundings(root, netlist)
    lines = bench_lines("* FLOCCO macro from pd to its first clk edge", header, pdk_root, body)
    return "\n".join(lines + wake_control(stops, "wake", WAKE_COLUMNS) + [".end", ""])


# Bench

def fit(folder, root, header, netlist, pdk_root, vdd):
    model.run_deck(folder, "fit.sp", model.transistor_deck(root, header, netlist, pdk_root, model.FIT_UA,
                                                           leaves=(), columns=FIT_COLUMNS))
    records = {current: os.path.join(folder, f"core_{current}u.txt") for current in model.FIT_UA}
    core = {current: model.measure_run(path) for current, path in records.items()}
    parameters, osdi = model.fit_ring(folder, core, vdd)

    # edges from the highest fit current, whose record steps finest, and the duty of all three
    outputs = fit_outputs(records[EDGE_CURRENT_UA], loads(root))
    outputs["duty"] = float(np.mean([record_duty(path) for path in records.values()]))
    parameters.update(outputs)
    return parameters, osdi


def compare(folder, root, header, netlist, pdk_root, parameters, osdi):
    # The model runs first, so that each transistor record ends soon after its first clk edge.
    # Its own records hold ten periods of a ring at 0.67 MHz per uA, slower than any corner.
    guess = {current: record_stop(14e-6 / current + 1e-6) for current in COMPARE_UA}
    model.run_deck(folder, "behav.sp", model_deck(root, header, pdk_root, parameters, osdi, guess))
    behav = {current: wake_delay(os.path.join(folder, f"behav_{current}u.txt")) for current in COMPARE_UA}

    stops = {current: record_stop(behav[current]) for current in COMPARE_UA}
    model.run_deck(folder, "wake.sp", transistor_wake_deck(root, header, netlist, pdk_root, stops))
    note = f" (recorded to {RECORD_MARGIN:g} times the model's delay, so the model errs by over " \
           f"{100 * (RECORD_MARGIN - 1):.0f}%)"
    core = {current: wake_delay(os.path.join(folder, f"wake_{current}u.txt"), ck="v(xdut.ck)", note=note)
            for current in COMPARE_UA}
    return behav, core


def report(folder, vdd, parameters, behav, core):
    errors = {current: wake_error_pct(behav[current], core[current]) for current in COMPARE_UA}
    with open(os.path.join(folder, "macro_model_params.json"), "w") as handle:
        json.dump({"vdd": vdd, "parameters": parameters,
                   "model_delay_s": {str(key): value for key, value in behav.items()},
                   "transistor_delay_s": {str(key): value for key, value in core.items()}}, handle, indent=1)
    with open(os.path.join(folder, "flocco_behav.params"), "w") as handle:
        handle.write(parameter_line(parameters) + "\n")
    figures = [("err_pct", max(errors.values()))]
    figures += [(f"err_{current}u_pct", errors[current]) for current in COMPARE_UA]
    figures += [(f"pd_to_clk_{current}u_ns", 1e9 * core[current]) for current in COMPARE_UA]
    figures += [(f"model_pd_to_clk_{current}u_ns", 1e9 * behav[current]) for current in COMPARE_UA]
    figures += model.ring_figures(parameters)
    figures += [
        ("duty", parameters["duty"]),
        ("clk_delay_ns", parameters["clk_delay"] * 1e9),
        ("clk_rise_kohm", parameters["clk_rise_ohms"] / 1e3),
        ("clk_fall_kohm", parameters["clk_fall_ohms"] / 1e3),
        ("ready_kohm", parameters["ready_ohms"] / 1e3),
    ]
    return figures


def measure(folder):
    try:
        vdd = float(model.environment("SIGNOFF_VDD"))
        root = os.getcwd()
        header = model.environment("SIGNOFF_HEADER")
        netlist = model.environment("SIGNOFF_NETLIST")
        pdk_root = model.environment("PDK_ROOT")
        parameters, osdi = fit(folder, root, header, netlist, pdk_root, vdd)
        behav, core = compare(folder, root, header, netlist, pdk_root, parameters, osdi)
    except (OSError, RuntimeError, ValueError) as error:
        raise MacroModelError(str(error)) from None
    return report(folder, vdd, parameters, behav, core)


if __name__ == "__main__":
    periods.main(measure)
