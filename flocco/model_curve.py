"""Full tuning curve of the ring model at each corner, from the parameters that the model bench fitted.

Usage: python -m flocco.model_curve RUN_FOLDER OUT.csv
RUN_FOLDER holds one folder a corner, each with the model bench's model_params.json.
"""

import csv
import json
import os
import sys
import tempfile

import numpy as np

from flocco import model, periods

CORNERS = ["typical", "slow_cold", "fast_hot"]
CURRENTS_UA = [float(value) for value in np.arange(0.5, 32.01, 0.5)]


def corner_curve(folder, work):
    path = os.path.join(folder, "model_params.json")
    if not os.path.isfile(path):
        raise model.ModelError(f"{path}: no such file, so the model bench has not run at this corner")
    with open(path) as handle:
        fitted = json.load(handle)
    labels = [f"{current:g}" for current in CURRENTS_UA]
    deck = model.model_deck(fitted["parameters"], fitted["vdd"], labels, model.compile_model(work), "curve")
    model.run_deck(work, "curve.sp", deck)
    rows = []
    for label in labels:
        result = model.measure_run(os.path.join(work, f"curve_{label}u.txt"), ck="v(ck)")
        rows.append((float(label), 1e6 * model.pin_current(float(label), result["vpin"]), result["f"] / 1e6))
    return fitted["parameters"], rows


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    run, out = sys.argv[1:]
    try:
        with open(out, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "set_ua", "pin_ua", "f_mhz", "source"])
            for corner in CORNERS:
                with tempfile.TemporaryDirectory() as work:
                    _, rows = corner_curve(os.path.join(run, corner), work)
                for set_ua, pin_ua, f_mhz in rows:
                    writer.writerow([corner, f"{set_ua:g}", f"{pin_ua:.4f}", f"{f_mhz:.5f}", "model"])
    except periods.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
