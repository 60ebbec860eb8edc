"""Knees of the headroom bench: where a charge or discharge branch leaves saturation."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from redramp import measure  # noqa: E402

CODES = (0, 1, 2, 4)
# the charge array (PMOS) runs with CHGB low, the discharge array (NMOS) with CHGB high
DIRECTIONS = {0: "charge", 1: "discharge"}


def sweep(folder, direction, code):
    path = os.path.join(folder, f"headroom{direction}x{code}")
    data = np.loadtxt(path, skiprows=1)
    # columns: sweep variable, RAMP voltage, current into the core
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 100:
        raise measure.MeasureError(f"{path}: expected three columns of a full sweep")
    return data[:, 1], data[:, 2]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lows, highs = [], []
    for direction, name in DIRECTIONS.items():
        sweeps = {code: sweep(folder, direction, code) for code in CODES}
        v = sweeps[0][0]
        for code in CODES:
            if not np.allclose(sweeps[code][0], v, atol=1e-6):
                raise measure.MeasureError(f"{name} sweeps of codes 0 and {code} differ in voltage")
        # the Imin branch is code 0 itself; a trim branch is its code less code 0
        branches = {"imin": sweeps[0][1]}
        branches.update({f"code{code}": sweeps[code][1] - sweeps[0][1] for code in CODES[1:]})
        if not (v[0] <= 1e-6 and v[-1] >= vdd - 1e-3):
            raise measure.MeasureError(f"{name} sweep does not run from 0 V to VDD")
        for branch, current in branches.items():
            low, high = measure.knee(v, current, open_ended=True)
            for side, value, found in (("low", low, lows), ("high", high, highs)):
                if value is None:
                    print(f"{name} {branch}: saturated out to the {side} rail")
                else:
                    print(f"{name}_{branch}_{side}_v = {value:.4f}")
                    found.append(value)
        print(f"{name}_imin_ua = {1e6 * abs(float(np.interp(0.7, v, branches['imin']))):.4f}")

    # a side where no branch leaves saturation before the rail has no knee to report
    if not lows or not highs:
        raise measure.MeasureError("no branch leaves saturation on one side of the sweep")
    print(f"knee_low_v = {max(lows):.4f}")
    print(f"knee_high_v = {min(highs):.4f}")


if __name__ == "__main__":
    main()
