"""Model bench: fit the ring model to the macro at 2, 8 and 24 uA, then compare at 4, 16 and 32 uA."""

import json
import os
import re
import subprocess

import numpy as np
from scipy import optimize

from flocco import periods

FIT_UA = [2, 8, 24]
COMPARE_UA = [4, 16, 32]
SOURCE_OHMS = 10e6
START_GUESS = 0.5
START_TIME_GUESS = 30e-9
MODEL_SOURCE = "model/flocco.va"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORE_COLUMNS = "v(vdd) v(pd) v(xdut.ck) v(ictl)"
LEAVES = ("ip/flocco_out.spice", "ip/flocco_pd.spice", "build/flocco_ready.spice")


class ModelError(periods.MeasurementError):
    pass


# Decks

def record_plan(current_ua):
    """Step and stop of one run from pd, with the tune bench's period estimate and step.

    The record holds 24 estimated periods, seven more than the tune bench's, so that a ring
    running a third slower than the estimate still leaves ten periods to measure."""
    period = 810e-9 / current_ua + 12e-9
    return period / 300, 50e-9 + 24 * period


def macro_surroundings(root, netlist, leaves=()):
    """The bench surroundings of benches/macro.inc, with the cells of the given netlist and the
    other leaves from their sources."""
    with open(os.path.join(root, "ip", "flocco.spice")) as handle:
        top = re.search(r"^\.subckt flocco .*?^\.ends flocco\s*$", handle.read(), re.M | re.S)
    if top is None:
        raise ModelError("ip/flocco.spice: no subcircuit flocco")
    pieces = [f".include {netlist}"]
    pieces += [f".include {os.path.join(root, leaf)}" for leaf in leaves]
    pieces.append(top.group(0))
    with open(os.path.join(root, "benches", "macro.inc")) as handle:
        surroundings = handle.read()
    if ".include ../ip/flocco.spice" not in surroundings:
        raise ModelError("benches/macro.inc no longer includes ../ip/flocco.spice")
    return surroundings.replace(".include ../ip/flocco.spice", "\n".join(pieces))


def sweep_control(currents_ua, prefix, columns):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", f"save {columns}"]
    for current in currents_ua:
        step, stop = record_plan(float(current))
        lines += [
            f"alter iictl dc = {current}u",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"wrdata {prefix}_{current}u.txt {columns}",
            "destroy all",
        ]
    return lines + [".endc"]


def transistor_deck(root, header, netlist, pdk_root, currents_ua, leaves=LEAVES, columns=CORE_COLUMNS):
    lines = [
        "* FLOCCO macro from pd, with its cells as configured",
        f".include {header}",
        f".include {os.path.join(pdk_root, KIT_CELLS)}",
        ".param rail = {vdd}",
        ".param control = 1u",
        macro_surroundings(root, netlist, leaves),
        "vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)",
        ".options reltol=1e-4",
    ]
    lines += sweep_control(currents_ua, "core", columns)
    return "\n".join(lines + [".end", ""])


def model_card(parameters):
    names = ("cycle_charge", "cycle_delay", "start_time", "start_periods", "beta", "vdrop")
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in names)
    return f".model ring flocco_model {values}"


def model_deck(parameters, vdd, currents_ua, osdi, prefix="model"):
    """The ring model in the same surroundings: source, 10 Mohm, 1 pF, pd edge and ck load."""
    lines = [
        "* FLOCCO model bench: the ring model",
        model_card(parameters),
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "iictl ictl vss dc 1u",
        f"rsource ictl vss {SOURCE_OHMS:g}",
        "csource ictl vss 1p",
        f"vpd pd vss pulse({vdd} 0 50n 0.2n 0.2n 1 2)",
        "nring vdd vss ictl pd ck ring",
        "cck ck vss 10f",
        ".options reltol=1e-4",
    ]
    control = sweep_control(currents_ua, prefix, "v(vdd) v(pd) v(ck) v(ictl)")
    control.insert(1, f"pre_osdi {os.path.abspath(osdi)}")
    return "\n".join(lines + control + [".end", ""])


def compile_model(folder):
    """OpenVAF's build of the model source, in the run folder."""
    osdi = os.path.join(folder, "flocco.osdi")
    with open(os.path.join(folder, "openvaf.log"), "w") as output:
        status = subprocess.run(["openvaf", os.path.abspath(MODEL_SOURCE), "-o", osdi],
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0 or not os.path.isfile(osdi):
        raise ModelError(f"openvaf failed on {MODEL_SOURCE}, see {folder}/openvaf.log")
    return osdi


def run_deck(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ModelError(f"ngspice failed on {name} with status {status}, see {log}")
    with open(log) as handle:
        errors = [line.strip() for line in handle if re.match(r"\s*error", line, re.I)]
    if errors:
        raise ModelError(f"{name}: {errors[0]}")


# Measurement

def measure_run(path, ck="v(xdut.ck)"):
    """Settled frequency, start delay in periods and the current that reaches the ictl pin."""
    columns = periods.read_wrdata(path, ["v(vdd)", "v(pd)", ck, "v(ictl)"])
    vdd = periods.rail(columns["v(vdd)"])
    release = periods.pd_fall(columns, vdd)
    tone = periods.tone_from_record(columns["time"], columns[ck], vdd, release)
    start, stop = tone.settled_window
    vpin = periods.average(columns["time"], columns["v(ictl)"], start, stop)
    return {"f": tone.frequency, "start": periods.start_periods(tone, release), "vpin": vpin}


def pin_current(current_ua, vpin):
    """The sink takes the set current and the source resistance takes vpin / 10 Mohm."""
    return current_ua * 1e-6 + vpin / SOURCE_OHMS


# Fit

def tuning_curve(current, cycle_charge, cycle_delay):
    """f = I / (Q + D I), from a period of Q / I plus a fixed delay D."""
    return current / (cycle_charge + cycle_delay * current)


def fit_tuning(currents, frequencies):
    """Q and D by least squares on the frequency itself, in units of pC and ns for the solver."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    guess = [1e12 * currents[0] / frequencies[0], 0.0]
    (charge, delay), _ = optimize.curve_fit(
        lambda current, charge, delay: tuning_curve(current, 1e-12 * charge, 1e-9 * delay),
        currents, frequencies, p0=guess)
    return 1e-12 * float(charge), 1e-9 * float(delay)


def fit_pin(currents, vpins, vdd):
    """sqrt(I) = sqrt(beta) (vdd - vdrop - vpin), a straight line in vpin."""
    slope, offset = np.polyfit(np.asarray(vpins), np.sqrt(np.asarray(currents)), 1)
    if slope >= 0:
        raise ModelError(f"the pin voltage does not fall with current (slope {slope:g})")
    return float(slope ** 2), float(vdd - offset / -slope)


def start_delay(measured):
    """Time from pd falling to the first ck edge, from a run's start in periods and frequency."""
    return measured["start"] / measured["f"]


def fit_start(periods_s, lags_s, least_time=0.0, least_periods=0.0):
    """More start time and more start periods, by least squares on lag = time + periods x period.

    The lag is how much later the transistors' first ck edge comes than the model's. The
    wake-up charge window holds the ring for a fixed time, and the first ramps take a share of
    a period. Each term keeps to its lower bound."""
    # in ns, so that both columns weigh alike for the solver
    periods_ns = 1e9 * np.asarray(periods_s, dtype=float)
    design = np.column_stack([np.ones(len(periods_ns)), periods_ns])
    result = optimize.lsq_linear(design, 1e9 * np.asarray(lags_s, dtype=float),
                                 bounds=([1e9 * least_time, least_periods], [np.inf, np.inf]))
    if not result.success:
        raise ModelError(f"the start fit did not converge: {result.message}")
    more_ns, more_periods = result.x
    return 1e-9 * float(more_ns), float(more_periods)


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


def fit_ring(folder, core, vdd):
    """The ring model's parameters from the transistors' runs at FIT_UA, and its compiled model.

    core holds measure_run's result at each fit current."""
    pins = [pin_current(current, core[current]["vpin"]) for current in FIT_UA]
    charge, delay = fit_tuning(pins, [core[current]["f"] for current in FIT_UA])
    beta, vdrop = fit_pin(pins, [core[current]["vpin"] for current in FIT_UA], vdd)
    parameters = {"cycle_charge": charge, "cycle_delay": delay, "start_time": START_TIME_GUESS,
                  "start_periods": START_GUESS, "beta": beta, "vdrop": vdrop}

    # The start shifts the phase only, so one model run at a known start gives the transistors'
    # lag at the fit currents, which more start time and more periods take up. The known start
    # holds the model long enough for its pin to charge, so the lag adds linearly. A second run
    # with the fitted start gives the figures.
    osdi = compile_model(folder)
    run_deck(folder, "model_start.sp", model_deck(parameters, vdd, FIT_UA, osdi, prefix="start"))
    guess = {current: measure_run(os.path.join(folder, f"start_{current}u.txt"), ck="v(ck)")
             for current in FIT_UA}
    more_time, more_periods = fit_start(
        [1 / core[current]["f"] for current in FIT_UA],
        [start_delay(core[current]) - start_delay(guess[current]) for current in FIT_UA],
        least_time=-START_TIME_GUESS, least_periods=-START_GUESS)
    parameters["start_time"] = START_TIME_GUESS + more_time
    parameters["start_periods"] = START_GUESS + more_periods
    return parameters, osdi


def fit_and_compare(folder, root, header, netlist, pdk_root, vdd):
    currents = FIT_UA + COMPARE_UA
    run_deck(folder, "core.sp", transistor_deck(root, header, netlist, pdk_root, currents))
    core = {current: measure_run(os.path.join(folder, f"core_{current}u.txt")) for current in currents}
    parameters, osdi = fit_ring(folder, core, vdd)

    run_deck(folder, "model.sp", model_deck(parameters, vdd, currents, osdi))
    model = {current: measure_run(os.path.join(folder, f"model_{current}u.txt"), ck="v(ck)")
             for current in currents}

    errors = {current: error_pct(model[current]["f"], core[current]["f"]) for current in COMPARE_UA}
    return parameters, core, model, errors


def report(folder, vdd, parameters, core, model, errors):
    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump({"vdd": vdd, "parameters": parameters,
                   "core": {str(key): value for key, value in core.items()},
                   "model": {str(key): value for key, value in model.items()}}, handle, indent=1)
    figures = [("err_pct", max(errors.values()))]
    figures += [(f"err_{current}u_pct", errors[current]) for current in COMPARE_UA]
    # printed, not judged: the first ck edge of the model against the transistors'
    figures += [(f"start_err_{current}u_ns", 1e9 * (start_delay(model[current]) - start_delay(core[current])))
                for current in COMPARE_UA]
    return figures + ring_figures(parameters)


def ring_figures(parameters):
    """The fitted ring parameters, in the units that the benches print."""
    return [
        ("cycle_charge_pc", parameters["cycle_charge"] * 1e12),
        ("cycle_delay_ns", parameters["cycle_delay"] * 1e9),
        ("start_time_ns", parameters["start_time"] * 1e9),
        ("start_periods", parameters["start_periods"]),
        ("beta_ua_per_v2", parameters["beta"] * 1e6),
        ("vdrop_v", parameters["vdrop"]),
    ]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def measure(folder):
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        parameters, core, model, errors = fit_and_compare(
            folder, os.getcwd(), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
            environment("PDK_ROOT"), vdd)
    except (OSError, RuntimeError, ValueError) as error:
        raise ModelError(str(error)) from None
    return report(folder, vdd, parameters, core, model, errors)


if __name__ == "__main__":
    periods.main(measure)
