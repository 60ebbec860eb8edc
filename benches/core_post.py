"""Reversal steps of the core bench, in mV: at the top (charge to discharge) and at the bottom."""

import os
import sys

sys.path.insert(0, os.getcwd())
from redramp import measure, raw, windows  # noqa: E402


def main():
    data = raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "core.raw"))
    t, ramp = data["time"], data["v(ramp)"]
    fclk = windows.target()
    edges_top, edges_bottom = windows.core_edges(fclk)
    top = [measure.reversal_step(t, ramp, edge) for edge in edges_top]
    bottom = [measure.reversal_step(t, ramp, edge) for edge in edges_bottom]
    print(f"step_top_mv = {1e3 * sum(top) / len(top):.3f}")
    print(f"step_bottom_mv = {1e3 * sum(bottom) / len(bottom):.3f}")
    rising, falling = measure.ramp_slopes(t, ramp, *windows.core_slopes(fclk), 0.55, 0.85)
    print(f"slope_rise_v_per_us = {1e-6 * rising:.5f}")
    print(f"slope_fall_v_per_us = {1e-6 * falling:.5f}")


if __name__ == "__main__":
    main()
