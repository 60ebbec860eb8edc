"""Trim bench: the whole circuit at codes 0 to 7 in one ngspice process, with the terms of the frequency budget."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from redramp import measure, spice  # noqa: E402

TARGET = 2.00e6
START = 2.2e-6
CODES = range(8)

# codes 0 to 7 share one model load; PD is released at 0.2 us as in the osc bench
RUN = """alterparam t0 = {bit0}
alterparam t1 = {bit1}
alterparam t2 = {bit2}
reset
tran 0.4n 6u 0 0.5n
write trim{code}.raw v(ramp) v(clk) i(vddm) v(xdut.vh) v(xdut.vl)
"""

OSCILLATION = """.param t0=0 t1=0 t2=0
Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_src pd 500
.include benches/fixture.spice
.save v(ramp) v(clk) i(vddm) v(xdut.vh) v(xdut.vl)
.control
{runs}.endc
"""

# charge (CHGB low) and discharge currents of codes 0 and 7 with RAMP held at mid-ramp
CURRENTS = """.param t0=0 t1=0 t2=0 chgb=0
.include benches/arrays.spice
Vramp ramp 0 0.7
.control
foreach code 0 1
  foreach dir 0 1
    alterparam t0 = $code
    alterparam t1 = $code
    alterparam t2 = $code
    alterparam chgb = $dir
    reset
    op
    let current = abs(i(vramp))
    echo measured current $code $dir $&current
  end
end
.endc
"""


def currents(folder):
    """Charge and discharge currents of codes 0 and 7 at RAMP = 0.7 V, keyed by (code, direction)."""
    log = spice.run(CURRENTS, "currents", folder)
    found = {}
    for line in log.read_text().splitlines():
        words = line.split()
        if words[:2] == ["measured", "current"] and len(words) == 5:
            code = 7 if words[2] == "1" else 0
            found[(code, "discharge" if words[3] == "1" else "charge")] = float(words[4])
    if len(found) != 4:
        raise spice.SimulationError(f"{log}: {len(found)} of the 4 currents were printed")
    return found


def main():
    folder = spice.environment()[2]
    vdd = spice.corner_value("vdd")
    runs = "".join(RUN.format(code=code, bit0=code & 1, bit1=(code >> 1) & 1, bit2=code >> 2)
                   for code in CODES)
    spice.run(OSCILLATION.replace("{runs}", runs), "trim", folder)

    frequencies, swings, slopes = [], [], {}
    for code in CODES:
        data = spice.load(folder, f"trim{code}.raw")
        t, ramp = data["time"], data["v(ramp)"]
        figures = measure.oscillation(t, ramp, data["v(clk)"], data["i(vddm)"], vdd, START)
        frequencies.append(1e6 * figures["freq_mhz"])
        swings += [figures["swing_min_v"], figures["swing_max_v"]]
        print(f"freq_code{code}_mhz = {figures['freq_mhz']:.5f}")
        if code in (0, 7):
            rising, falling = measure.ramp_slopes(t, ramp, START, t[-1], 0.55, 0.85)
            slopes[(code, "charge")], slopes[(code, "discharge")] = rising, -falling
            window = t >= START
            difference = measure.average(t[window], data["v(xdut.vh)"][window] - data["v(xdut.vl)"][window])
            print(f"vh_vl_code{code}_v = {difference:.5f}")

    trim = measure.trim_figures(frequencies, TARGET)
    for name in ("err_pct", "step_min_pct", "step_max_pct", "monotonic", "best_code"):
        print(f"{name} = {trim[name]:.4g}")
    print(f"swing_min_v = {min(swings):.4f}")
    print(f"swing_max_v = {max(swings):.4f}")

    # frequency budget terms: each code's currents and the capacitance that they see on RAMP
    capacitances = []
    for (code, direction), current in sorted(currents(folder).items()):
        print(f"i_code{code}_{direction}_ua = {1e6 * current:.4f}")
        capacitances.append(current / slopes[(code, direction)])
    print(f"c_ramp_pf = {1e12 * float(np.mean(capacitances)):.4f}")
    print(f"c_ramp_spread_pct = {100 * float(np.ptp(capacitances) / np.mean(capacitances)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"trim: {error}")
