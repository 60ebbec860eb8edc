"""Figures of the wake bench: settling after PD falls, and the restart level after a short PD pulse."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from redramp import measure, raw  # noqa: E402

RELEASE = 0.2005e-6
FINAL = (4.5e-6, 6.5e-6)
PULSE = 0.5e-6


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = os.environ["SIGNOFF_DIR"]

    first = raw.read(os.path.join(folder, "wake1.raw"))
    settle = measure.settle(first["time"], first["v(clk)"], vdd / 2, RELEASE, *FINAL)
    print(f"settle_us = {1e6 * settle:.4f}")

    # second case: PD rose as RAMP turned at VH and fell 0.5 us later
    second = raw.read(os.path.join(folder, "wake2.raw"))
    t, ramp, vl = second["time"], second["v(ramp)"], second["v(xdut.vl)"]
    log = open(os.path.join(folder, "run.log")).read()
    pulse_at = float(log.split("pulse_at_us = ")[1].split()[0]) * 1e-6
    before = (t >= pulse_at - 1e-6) & (t <= pulse_at)
    undisturbed = measure.average(t[before], vl[before])
    release = pulse_at + PULSE + 0.5e-9
    start = float(np.interp(release, t, ramp))
    print(f"restart_mv = {1e3 * (start - undisturbed):.3f}")
    print(f"restart_level_v = {start:.4f}")


if __name__ == "__main__":
    main()
