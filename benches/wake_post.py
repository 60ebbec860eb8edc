"""Figures of the wake bench: settling after PD falls, and the restart level after a short PD pulse."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from redramp import measure, raw, windows  # noqa: E402


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = os.environ["SIGNOFF_DIR"]
    fclk = windows.target()
    final_window = windows.wake_final(fclk)
    pulse = windows.wake_pulse(fclk)

    first = raw.read(os.path.join(folder, "wake1.raw"))
    t, clk = first["time"], first["v(clk)"]
    settle = measure.settle(t, clk, vdd / 2, windows.RELEASE, *final_window)
    print(f"settle_us = {1e6 * settle:.4f}")

    # the first period after PD falls against the mean period of the final window
    final = float(np.mean(measure.clock_periods(t, clk, vdd / 2, *final_window)))
    opening = float(measure.clock_periods(t, clk, vdd / 2, windows.RELEASE, final_window[0])[0])
    print(f"first_period_ns = {1e9 * opening:.3f}")
    print(f"final_period_ns = {1e9 * final:.3f}")
    print(f"first_period_err_pct = {100 * (opening - final) / final:.3f}")

    # second case: PD rose as RAMP turned at VH and fell 0.5 us later
    second = raw.read(os.path.join(folder, "wake2.raw"))
    t, ramp, vl = second["time"], second["v(ramp)"], second["v(xdut.vl)"]
    log = open(os.path.join(folder, "run.log")).read()
    pulse_at = float(log.split("pulse_at_us = ")[1].split()[0]) * 1e-6
    before = (t >= pulse_at - 1e-6) & (t <= pulse_at)
    undisturbed = measure.average(t[before], vl[before])

    # the first ramp starts at the first CLK rising edge after PD falls, once HOLD has let go
    edges = measure.rising_edges(t, second["v(clk)"], vdd / 2)
    edges = edges[edges > pulse_at + pulse]
    if len(edges) == 0:
        raise measure.MeasureError("no CLK rising edge after the PD pulse")
    start = float(np.interp(edges[0], t, ramp))
    print(f"restart_delay_ns = {1e9 * (edges[0] - pulse_at - pulse):.2f}")
    print(f"restart_mv = {1e3 * (start - undisturbed):.3f}")
    print(f"restart_level_v = {start:.4f}")


if __name__ == "__main__":
    main()
