"""Figures of the osc bench, from the raw file that its deck wrote."""

import os
import sys

sys.path.insert(0, os.getcwd())
from redramp import measure, raw, windows  # noqa: E402


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "osc.raw"))
    t, ramp, clk = data["time"], data["v(ramp)"], data["v(clk)"]
    start = windows.osc(windows.target())[0]
    figures = measure.oscillation(t, ramp, clk, data["i(vddm)"], vdd, start)
    for name in ("freq_mhz", "duty_pct", "clk_swing_pct", "power_uw"):
        print(f"{name} = {figures[name]:.5g}")
    print(f"ramp_pp_min_v = {figures['swing_min_v']:.4f}")
    print(f"ramp_pp_max_v = {figures['swing_max_v']:.4f}")


if __name__ == "__main__":
    main()
