"""Trim bench: the whole circuit stepped through codes 0 to 7 in one transient, with the terms of the frequency budget."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from redramp import measure, spice, windows  # noqa: E402

CODES = range(8)

# PD is released at 0.2 us as in the osc bench; TRIM steps to the next code after each code's window
OSCILLATION = """Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_src pd 500
{fixture}
.include benches/{part}/dut.spice
{code_sources}
.save v(ramp) v(clk) i(vddm) v(xdut.vh) v(xdut.vl)
.tran 0.4n {stop:.6e} 0 {step:.6e}
.control
run
write trim.raw v(ramp) v(clk) i(vddm) v(xdut.vh) v(xdut.vl)
.endc
"""

# charge (CHGB low) and discharge currents of codes 0 and 7 with RAMP held at mid-ramp
CURRENTS = """.param t0=0 t1=0 t2=0 chgb=0
{fixture}
.include benches/{part}/dut_core.spice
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


# A cascoded 10 uA source (100 MOhm) and a buffered reference (1 Ohm) in place of the characterisation
# fixture's 10 MOhm and 1 kOhm, which add up to 1.5% to the bias and take 0.4% off VH - VL.
EXACT_INPUTS = {"Rbias": "100Meg", "Rref": "1"}


def fixture(path, exact):
    """The bench fixture as an include, or typed out with the exact inputs' source impedances."""
    if not exact:
        return f".include {path}"
    lines = pathlib.Path(path).read_text().splitlines()
    changed = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in EXACT_INPUTS:
            lines[index] = " ".join(words[:3] + [EXACT_INPUTS[words[0]]])
            changed.add(words[0])
    if "Rbias" not in changed:
        raise spice.SimulationError(f"{path} has no Rbias to replace")
    return "\n".join(lines)


def code_sources(steps, vdd):
    """TRIM bits as PWL sources through 500 Ohm, stepping with 1 ns edges at each code's start."""
    lines = []
    for bit in range(3):
        points = [(0.0, 0.0)]
        for code, time in enumerate(steps):
            level = vdd * ((code >> bit) & 1)
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + 1e-9, level)]
        values = " ".join(f"{time:.6e} {level:g}" for time, level in points)
        lines += [f"Vt{bit} t{bit}_src 0 pwl({values})", f"Rt{bit} t{bit}_src trim{bit} 500"]
    return "\n".join(lines)


def currents(folder, part, exact):
    """Charge and discharge currents of codes 0 and 7 at RAMP = 0.7 V, keyed by (code, direction)."""
    deck = CURRENTS.replace("{part}", part).replace("{fixture}", fixture("benches/arrays.spice", exact))
    log = spice.run(deck, "currents", folder)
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
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=("2m", "1m", "4m"), help="the part's bench folder under benches/")
    parser.add_argument("--exact-inputs", action="store_true",
                        help="10 uA through 100 MOhm into IBIAS and VREF through 1 Ohm")
    arguments = parser.parse_args()
    part, exact = arguments.part, arguments.exact_inputs
    folder = spice.environment()[2]
    vdd = spice.corner_value("vdd")
    target = spice.corner_value("fclk")
    steps, code_windows = windows.trim(target)
    deck = OSCILLATION.format(part=part, fixture=fixture("benches/fixture.spice", exact),
                              code_sources=code_sources(steps, vdd), stop=code_windows[-1][1],
                              step=1 / (500 * target), vdd="{vdd}")
    spice.run(deck, "trim", folder)

    data = spice.load(folder, "trim.raw")
    frequencies, swings, slopes = [], [], {}
    for code, (start, stop) in zip(CODES, code_windows):
        # RAMP's figures look a quarter period past the last edge, which can fall in the next code's settling
        following = code_windows[code + 1][0] if code + 1 < len(code_windows) else stop
        window = data["time"] <= following
        t, ramp = data["time"][window], data["v(ramp)"][window]
        figures = measure.oscillation(t, ramp, data["v(clk)"][window], data["i(vddm)"][window], vdd, start, stop)
        frequencies.append(1e6 * figures["freq_mhz"])
        swings += [figures["swing_min_v"], figures["swing_max_v"]]
        print(f"freq_code{code}_mhz = {figures['freq_mhz']:.5f}")
        if code in (0, 7):
            rising, falling = measure.ramp_slopes(t, ramp, start, stop, 0.55, 0.85)
            slopes[(code, "charge")], slopes[(code, "discharge")] = rising, -falling
            inside = t >= start
            difference = measure.average(t[inside], data["v(xdut.vh)"][window][inside]
                                         - data["v(xdut.vl)"][window][inside])
            print(f"vh_vl_code{code}_v = {difference:.5f}")

    trim = measure.trim_figures(frequencies, target)
    for name in ("err_pct", "step_min_pct", "step_max_pct", "monotonic", "best_code"):
        print(f"{name} = {trim[name]:.4g}")
    print(f"swing_min_v = {min(swings):.4f}")
    print(f"swing_max_v = {max(swings):.4f}")

    # frequency budget terms: each code's currents and the capacitance that they see on RAMP
    capacitances = []
    for (code, direction), current in sorted(currents(folder, part, exact).items()):
        print(f"i_code{code}_{direction}_ua = {1e6 * current:.4f}")
        capacitances.append(current / slopes[(code, direction)])
    print(f"c_ramp_pf = {1e12 * float(np.mean(capacitances)):.4f}")
    print(f"c_ramp_spread_pct = {100 * float(np.ptp(capacitances) / np.mean(capacitances)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"trim: {error}")
