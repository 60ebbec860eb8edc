"""Model bench: the model's parameters from block runs, its frequency per code, and the whole circuit beside it."""

import dataclasses
import os
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())
from redramp import measure, model, raw, spice  # noqa: E402
from redramp.parts import PARTS  # noqa: E402

CODES = model.CODES
TEMPERATURES = (-40, 27, 105)
TRIM_TEMPERATURE = 27
TOP_LEVEL = pathlib.Path("cells/redramp.spice")
TOP_NAME = "redramp"

# the most capacitance on RAMP that a part's ramp-time runs allow for: each run stops after that capacitance
# would have ramped 80 mV past the swing (the 1 MHz part has about 8.3 pF)
PART_MOST_CAPACITANCE = {"2m": 5e-12, "1m": 10e-12, "4m": 5e-12}
MOST_CAPACITANCE = PART_MOST_CAPACITANCE["2m"]

# whole circuit: the period is steady from about 1.2 us, and 1.5 to 4.2 us holds three periods at 1.5 MHz
WHOLE_START = 1.5e-6
WHOLE_STOP = 4.2e-6
WHOLE_PERIODS = 3

# The block runs at each temperature and the whole circuit's two halves of the codes are independent: each
# runs as its own ngspice process in its own folder, WORKERS at a time
WORKERS = 4
WHOLE_HALVES = (CODES[:4], CODES[4:])

# delay run: RAMP travels fast to APPROACH short of each threshold, then crosses it at the code's
# slope and turns OVERRUN after the crossing, which must outlast the loop's delay (the 1 MHz part's own
# comparators take up to 15 ns at slow_cold on the dither's shallowest slope)
APPROACH = 0.15
PART_OVERRUN = {"2m": 12e-9, "1m": 24e-9, "4m": 12e-9}
OVERRUN = PART_OVERRUN["2m"]
TRAVEL = 10e6

# step run: the line before each reversal is fitted over STEP_SPAN, ending STEP_GAP before it
STEP_GAP = 10e-9
STEP_SPAN = 50e-9
STEP_CODES = (0, 7)

# the dither's ends: code 0 two units down and code 7 two units up, of Imin + code = 26 and 33 units
DITHER_ENDS = {"dither_low": (0, 24 / 26), "dither_high": (7, 35 / 33)}

# the latch's inputs in the step run
PULSE = 20e-9
EDGE = 1e-9


def bits(code):
    return code & 1, (code >> 1) & 1, code >> 2


def tag(temperature):
    return f"m{-temperature}" if temperature < 0 else str(temperature)


def wire_loads(nets):
    """The top level's capacitors to VSS on the nets given, as deck lines.

    Only loads to ground are taken: a coupling between two signal nets is in no block run.
    """
    lines, inside = [], False
    for line in TOP_LEVEL.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == TOP_NAME
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            ends = [words[1].lower(), words[2].lower()]
            if "vss" in ends:
                net = ends[1 - ends.index("vss")]
                if net in nets:
                    lines.append(f"{words[0]} {net} 0 {words[3]}")
    if not lines:
        raise spice.SimulationError(f"{TOP_LEVEL}: no wire loads found on {sorted(nets)}")
    return "\n".join(lines) + "\n"


def simulate(deck, name, folder, temperature):
    """Runs a block deck and checks from its log that every analysis ran at the temperature."""
    log = spice.run(deck, name, folder)
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log.read_text())
    if not found or any(abs(float(value) - temperature) > 1e-6 for value in found):
        raise spice.SimulationError(f"{log}: analyses ran at {sorted(set(found))} C, not {temperature} C")


def temperature_line(temperature):
    # reset reloads the deck and its .temp, so this follows every reset
    return f"option temp={temperature}\n"


# Block fixtures

# bench inputs and solver as in the whole-circuit fixture, and the blocks that every block run holds
INPUTS = """.options klu
VDD vdd 0 {vdd}
Ibias vdd ibias {ibias}
Rbias vdd ibias 10Meg
Cbias vdd ibias 1p
Vref vref_src 0 {vref}
Rref vref_src vref 1k
Vt0 t0_src 0 {t0*vdd}
Vt1 t1_src 0 {t1*vdd}
Vt2 t2_src 0 {t2*vdd}
Rt0 t0_src trim0 500
Rt1 t1_src trim1 500
Rt2 t2_src trim2 500
xbias vdd 0 park ibias vbn vcn vbp vcp vbnc vbpc ready redramp_bias
xcontrol vdd 0 park hold trim0 trim1 trim2 chgb pdb chg spr sprb en0 en1 en2 enb0 enb1 enb2 redramp_control
xcore vdd 0 park pdb hold en0 en1 en2 enb0 enb1 enb2 chgb chg spr sprb vbn vcn vbp vcp vl vref ramp redramp_core
xladder vref 0 vh vl redramp_ladder
Cramp ramp 0 200f
"""

# the latch's outputs, held by sources through 500 Ohm: running, not held, steering set by chgb
STATIC = """Vpark park_src 0 0
Rpark park_src park 500
Vhold hold_src 0 0
Rhold hold_src hold 500
Vchgb chgb_src 0 {chgb*vdd}
Rchgb chgb_src chgb 500
"""

COMPARATORS = """xcmph vdd 0 park vbnc ramp vh hib redramp_cmp_h
xcmpl vdd 0 park vbpc ramp vl lob redramp_cmp_l
"""

LATCH = """Vpd pd_src 0 0
Rpd pd_src pd 500
Cclk clk 0 50f
"""

STATIC_NETS = {"ramp", "vh", "vl", "chgb", "park", "hold", "vbn", "vcn", "vbp", "vcp", "vbnc", "vbpc"}
LOOP_NETS = STATIC_NETS | {"hib", "lob", "ready", "clk"}


def code_setting(code, direction):
    """alterparam lines for a code and a direction (1 discharges) in a control block."""
    b0, b1, b2 = bits(code)
    return f"alterparam t0 = {b0}\nalterparam t1 = {b1}\nalterparam t2 = {b2}\nalterparam chgb = {direction}\n"


def code_parameters(code):
    b0, b1, b2 = bits(code)
    return f".param t0={b0} t1={b1} t2={b2}\n"


# Arrays: each code's currents against RAMP

# RAMP is swept up and down through 100 Ohm; the mean of the two sweeps cancels the capacitors' current
ARRAYS = """.param t0=0 t1=0 t2=0 chgb=0
{inputs}{static}{loads}Vramp ramp_src 0 pwl(0 {low:.4f} 0.25m {high:.4f} 0.5m {low:.4f})
Rramp ramp_src ramp 100
.control
{runs}.endc
"""

ARRAYS_RUN = """{setting}reset
{temperature}tran 2.5u 0.5m 0 2.5u
write {name}_{code}_{direction}.raw v(ramp) i(vramp) v(vh) v(vl)
"""

SWEEP_LOW, SWEEP_HIGH = 0.3, 1.1


def harmonic_mean(v, i, low, high, points=2001):
    """The current that takes RAMP from low to high in the time that i(v) takes: (high - low) / integral dv / i."""
    grid = np.linspace(low, high, points)
    inverse = 1 / np.interp(grid, v, i)
    return (high - low) / float(np.sum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(grid)))


def arrays(folder, temperature):
    """VH, VL and each code's charge and discharge currents, averaged over VL to VH."""
    name = f"arrays_{tag(temperature)}"
    runs = "".join(ARRAYS_RUN.format(name=name, code=code, direction=direction, setting=code_setting(code, direction),
                                     temperature=temperature_line(temperature))
                   for code in CODES for direction in (0, 1))
    deck = ARRAYS.format(inputs=INPUTS, static=STATIC, loads=wire_loads(STATIC_NETS), low=SWEEP_LOW,
                         high=SWEEP_HIGH, runs=runs)
    simulate(deck, name, folder, temperature)

    high = low = None
    currents = {}
    for code in CODES:
        for direction, kind in enumerate(("charge", "discharge")):
            data = spice.load(folder, f"{name}_{code}_{direction}.raw")
            t, v, current = data["time"], data["v(ramp)"], np.abs(data["i(vramp)"])
            if high is None:
                high, low = float(data["v(vh)"][0]), float(data["v(vl)"][0])
                if not SWEEP_LOW + 0.05 < low < high < SWEEP_HIGH - 0.05:
                    raise measure.MeasureError(f"{name}: VL {low:.4f} V and VH {high:.4f} V are not inside the sweep")
            turn = int(np.argmin(np.abs(t - 0.25e-3)))
            up_v, up_i = v[:turn + 1], current[:turn + 1]
            down_v, down_i = v[turn:][::-1], current[turn:][::-1]
            if np.any(np.diff(up_v) <= 0) or np.any(np.diff(down_v) <= 0):
                raise measure.MeasureError(f"{name}: RAMP does not follow its sweep at code {code}, {kind}")
            grid = np.linspace(low - 0.02, high + 0.02, 801)
            mean = 0.5 * (np.interp(grid, up_v, up_i) + np.interp(grid, down_v, down_i))
            currents[(code, kind)] = harmonic_mean(grid, mean, low, high)
    return high, low, currents


# Capacitance: the time that a code's current takes from one threshold to the other

# RAMP starts 30 mV outside the thresholds, so each comparator's return edge falls inside the ramp
CAPACITANCE = """.param t0=0 t1=0 t2=0 chgb=0 start=0.4
{inputs}{static}{comparators}{loads}.ic v(ramp)={{start}}
.control
{runs}.endc
"""

CAPACITANCE_RUN = """{setting}alterparam start = {start:.6f}
reset
{temperature}tran 0.2n {stop:.4e} 0 0.5n
write {name}_{code}_{direction}.raw v(ramp)
"""


def ramp_times(folder, temperature, high, low, currents, codes, most=None):
    """Time from VL to VH at each code's charge current, and from VH to VL at its discharge current."""
    name = f"capacitance_{tag(temperature)}"
    most = MOST_CAPACITANCE if most is None else most
    runs = ""
    for code in codes:
        for direction, kind in enumerate(("charge", "discharge")):
            runs += CAPACITANCE_RUN.format(
                name=name, code=code, direction=direction, setting=code_setting(code, direction),
                start=low - 0.03 if direction == 0 else high + 0.03,
                stop=most * (high - low + 0.08) / currents[(code, kind)], temperature=temperature_line(temperature))
    deck = CAPACITANCE.format(inputs=INPUTS, static=STATIC, comparators=COMPARATORS,
                              loads=wire_loads(STATIC_NETS | {"hib", "lob"}), runs=runs)
    simulate(deck, name, folder, temperature)

    times = {}
    for code in codes:
        for direction, kind in enumerate(("charge", "discharge")):
            data = spice.load(folder, f"{name}_{code}_{direction}.raw")
            t, v = data["time"], data["v(ramp)"]
            sign, first, second = (1, low, high) if direction == 0 else (-1, high, low)
            leave = measure.rising_edges(t, sign * v, sign * first)
            reach = measure.rising_edges(t, sign * v, sign * second)
            if len(leave) != 1 or len(reach) != 1:
                raise measure.MeasureError(f"{name}: RAMP crosses the thresholds {len(leave)} and {len(reach)} "
                                           f"times at code {code}, {kind}; once each expected")
            times[(code, kind)] = float(reach[0] - leave[0])
    return times


# Delays: from RAMP crossing a threshold to the reversal of CHGB, at each code's slopes

# RAMP is forced through 100 Ohm and turns well after the latch has reversed CHGB, so up to that
# reversal the comparators see the loop's ramp. The core's code does not matter here.
DELAYS = """{code}{inputs}{comparators}xlatch vdd 0 pd hib lob ready chgb clk park hold redramp_latch
{latch}{loads}Vramp ramp_src 0 pwl({points})
Rramp ramp_src ramp 100
.control
{temperature}tran 0.2n {stop:.4e} 0 0.5n
write {name}.raw v(ramp) v(chgb) v(hib) v(lob)
.endc
"""


def delay_points(high, low, slopes):
    """PWL corners of RAMP and each window: a first triangle at code 4's slopes, codes 0 to 7, the dither's ends."""
    points = [(0.0, low - slopes[4][1] * OVERRUN)]
    windows = {}

    def to(level, slope):
        t, v = points[-1]
        points.append((t + abs(level - v) / slope, level))

    for code in [4, *CODES, *DITHER_ENDS]:
        rise, fall = slopes[code]
        begin = points[-1][0]
        to(high - APPROACH, TRAVEL)
        to(high + rise * OVERRUN, rise)
        to(low + APPROACH, TRAVEL)
        to(low - fall * OVERRUN, fall)
        windows[code] = (begin, points[-1][0])
    return points, windows


def delays(folder, temperature, high, low, slopes):
    """tdH and tdL of each code, and the latch's part of each (from HIB or LOB to CHGB)."""
    name = f"delays_{tag(temperature)}"
    slopes = dict(slopes)
    for end, (code, scale) in DITHER_ENDS.items():
        slopes[end] = (slopes[code][0] * scale, slopes[code][1] * scale)
    points, windows = delay_points(high, low, slopes)
    deck = DELAYS.format(code=code_parameters(4), inputs=INPUTS, comparators=COMPARATORS, latch=LATCH,
                         loads=wire_loads(LOOP_NETS), points=" ".join(f"{t:.6e} {v:.6f}" for t, v in points),
                         stop=points[-1][0] + 20e-9, temperature=temperature_line(temperature), name=name)
    simulate(deck, name, folder, temperature)

    data = spice.load(folder, f"{name}.raw")
    t, ramp, chgb = data["time"], data["v(ramp)"], data["v(chgb)"]
    half = spice.corner_value("vdd") / 2
    edges = {"up": measure.rising_edges(t, ramp, high), "down": measure.rising_edges(t, -ramp, -low),
             "top": measure.rising_edges(t, chgb, half), "bottom": measure.rising_edges(t, -chgb, -half),
             "hib": measure.rising_edges(t, -data["v(hib)"], -half),
             "lob": measure.rising_edges(t, -data["v(lob)"], -half)}
    found = {}
    for code in [*CODES, *DITHER_ENDS]:
        begin, end = windows[code]
        inside = {key: times[(times >= begin) & (times <= end)] for key, times in edges.items()}
        if any(len(times) != 1 for times in inside.values()):
            counts = ", ".join(f"{key} {len(times)}" for key, times in inside.items())
            raise measure.MeasureError(f"{name}: code {code} has crossings {counts}; one each expected")
        found[code] = {"delay_high": float(inside["top"][0] - inside["up"][0]),
                       "delay_low": float(inside["bottom"][0] - inside["down"][0]),
                       "latch_high": float(inside["top"][0] - inside["hib"][0]),
                       "latch_low": float(inside["bottom"][0] - inside["lob"][0])}
    return found


# Steps: what a reversal leaves on RAMP, with the latch's inputs driven at the loop's times

# The comparators stay on RAMP with their own outputs; bench sources drive the latch's inputs
# through 500 Ohm, timed from the delay run, so that CHGB turns RAMP where the loop would.
STEPS = """{code}{inputs}{comparators}xlatch vdd 0 pd hib_drive lob_drive ready chgb clk park hold redramp_latch
{latch}Vhib hib_src 0 pwl({hib})
Rhib hib_src hib_drive 500
Vlob lob_src 0 pwl({lob})
Rlob lob_src lob_drive 500
{loads}.ic v(ramp)={start:.6f}
.control
{temperature}tran 0.2n {stop:.4e} 0 0.5n
write {name}.raw v(ramp) v(chgb)
.endc
"""


def pulses(times, vdd, low_at_start=False):
    """PWL corners of a signal that rests at vdd and falls for PULSE at each time; low for its first 5 ns if asked."""
    points = [(0.0, 0.0), (5e-9, 0.0), (5e-9 + EDGE, vdd)] if low_at_start else [(0.0, vdd)]
    for t in times:
        points += [(t, vdd), (t + EDGE, 0.0), (t + EDGE + PULSE, 0.0), (t + 2 * EDGE + PULSE, vdd)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def line_at(t, v, instant):
    """A straight line fitted to v over [instant - STEP_GAP - STEP_SPAN, instant - STEP_GAP], at instant."""
    inside = (t >= instant - STEP_GAP - STEP_SPAN) & (t <= instant - STEP_GAP)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"fewer than three samples before the reversal at {instant:.6g} s")
    slope, offset = np.polyfit(t[inside] - instant, v[inside], 1)
    return float(offset)


def steps(folder, temperature, code, high, low, rise, fall, timing):
    """Steps at the top and at the bottom reversal, as the time that each leaves on the next ramp.

    A reversal's current settles over tens of ns, so a step is the level from which the next ramp
    would have started at its steady slope (that of the capacitance run) to reach the far threshold
    when it did, less the level of the line before the reversal. RAMP starts 0.2 V under VH,
    charging, and runs through one top and one bottom reversal up to VH.
    """
    name = f"steps_{tag(temperature)}_{code}"
    vdd = spice.corner_value("vdd")
    top = 0.2 / rise + timing["delay_high"]
    bottom = top + (high + rise * timing["delay_high"] - low) / fall + timing["delay_low"]
    end = bottom + (high - low + fall * timing["delay_low"]) / rise

    # LOB is low for the first 5 ns, so the latch starts in charge
    deck = STEPS.format(code=code_parameters(code), inputs=INPUTS, comparators=COMPARATORS, latch=LATCH,
                        hib=pulses([top - timing["latch_high"] - EDGE / 2], vdd),
                        lob=pulses([bottom - timing["latch_low"] - EDGE / 2], vdd, low_at_start=True),
                        loads=wire_loads(LOOP_NETS), start=high - 0.2, stop=end + 20e-9,
                        temperature=temperature_line(temperature), name=name)
    simulate(deck, name, folder, temperature)

    data = spice.load(folder, f"{name}.raw")
    t, ramp, chgb = data["time"], data["v(ramp)"], data["v(chgb)"]
    ups = measure.rising_edges(t, chgb, vdd / 2)
    downs = measure.rising_edges(t, -chgb, -vdd / 2)
    downs = downs[downs > 10e-9]
    if len(ups) != 1 or len(downs) != 1 or not ups[0] < downs[0]:
        raise measure.MeasureError(f"{name}: CHGB reversed {len(ups)} times up and {len(downs)} down, "
                                   f"once each expected, top first")
    top, bottom = float(ups[0]), float(downs[0])
    reach_low = measure.rising_edges(t, -ramp, -low)
    reach_low = reach_low[reach_low > top]
    reach_high = measure.rising_edges(t, ramp, high)
    reach_high = reach_high[reach_high > bottom]
    if len(reach_low) != 1 or len(reach_high) != 1:
        raise measure.MeasureError(f"{name}: RAMP crosses VL {len(reach_low)} and VH {len(reach_high)} "
                                   f"times after the reversals, once each expected")

    peak = line_at(t, ramp, top)
    trough = line_at(t, ramp, bottom)
    return {"step_top": fall * (reach_low[0] - top) - (peak - low),
            "step_bottom": high - trough - rise * (reach_high[0] - bottom),
            "peak": peak, "trough": trough}


# The model's parameters at one temperature

def interpolate(values, code):
    """Linear in the code between the values at codes 0 and 7."""
    return values[0] + (values[7] - values[0]) * code / 7


def straight_fit(x, y):
    """Least-squares line through the points, taken at each x, and the rms residual."""
    slope, offset = np.polyfit(x, y, 1)
    fitted = slope * np.asarray(x) + offset
    return [float(value) for value in fitted], float(np.sqrt(np.mean((np.asarray(y) - fitted) ** 2)))


def block_parameters(folder, temperature):
    """Runs the blocks at one temperature; returns the model's parameters and the figures behind them."""
    high, low, currents = arrays(folder, temperature)
    swing = high - low
    charge = [currents[(code, "charge")] for code in CODES]
    discharge = [currents[(code, "discharge")] for code in CODES]

    # The two ramps see different capacitance, because each array's switch is in triode and its
    # drain node follows RAMP. C is the one value that gives the sum of the two ramp times.
    times = ramp_times(folder, temperature, high, low, currents, STEP_CODES)
    capacitance_charge = {code: charge[code] * times[(code, "charge")] / swing for code in STEP_CODES}
    capacitance_discharge = {code: discharge[code] * times[(code, "discharge")] / swing for code in STEP_CODES}
    capacitance = {code: (times[(code, "charge")] + times[(code, "discharge")])
                   / (swing * (1 / charge[code] + 1 / discharge[code])) for code in STEP_CODES}
    rise = [charge[code] / interpolate(capacitance_charge, code) for code in CODES]
    fall = [discharge[code] / interpolate(capacitance_discharge, code) for code in CODES]

    # Each code's delay is taken from a straight line through the eight codes' delays against their
    # slopes; at trtol = 1 the delays scatter about it by 0.01 ns, at ngspice's default by 0.1 ns
    measured = delays(folder, temperature, high, low, {code: (rise[code], fall[code]) for code in CODES})
    delay_high, residual_high = straight_fit(rise, [measured[code]["delay_high"] for code in CODES])
    delay_low, residual_low = straight_fit(fall, [measured[code]["delay_low"] for code in CODES])

    found = {}
    for code in STEP_CODES:
        timing = {"delay_high": delay_high[code], "delay_low": delay_low[code],
                  "latch_high": measured[code]["latch_high"], "latch_low": measured[code]["latch_low"]}
        found[code] = steps(folder, temperature, code, high, low, rise[code], fall[code], timing)

    parameters = model.Parameters(
        capacitance=[interpolate(capacitance, code) for code in CODES],
        high=high, low=low, charge=charge, discharge=discharge, delay_high=delay_high, delay_low=delay_low,
        step_top=[interpolate({key: found[key]["step_top"] for key in STEP_CODES}, code) for code in CODES],
        step_bottom=[interpolate({key: found[key]["step_bottom"] for key in STEP_CODES}, code) for code in CODES])
    behind = {"capacitance_charge": capacitance_charge, "capacitance_discharge": capacitance_discharge,
              "residual_high": residual_high, "residual_low": residual_low,
              "dither_ends": {end: measured[end] for end in DITHER_ENDS}}
    return parameters, behind


# Whole circuit at codes 0 to 7, one ngspice process

WHOLE = """.param t0=0 t1=0 t2=0
Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_src pd 500
.include benches/fixture.spice
.include benches/code.spice
.include benches/2m/dut.spice
.save v(clk)
.control
{runs}.endc
"""

WHOLE_RUN = """alterparam t0 = {bit0}
alterparam t1 = {bit1}
alterparam t2 = {bit2}
reset
tran 0.4n {stop:.4e} 0 {step:.4e}
write whole{code}.raw v(clk)
"""


def whole_circuit(folder, codes):
    """Mean CLK frequency of each code given over the full periods between WHOLE_START and WHOLE_STOP."""
    step = 1 / (500 * spice.corner_value("fclk"))
    runs = "".join(WHOLE_RUN.format(code=code, bit0=b0, bit1=b1, bit2=b2, stop=WHOLE_STOP, step=step)
                   for code in codes for b0, b1, b2 in [bits(code)])
    spice.run(WHOLE.replace("{runs}", runs), "whole", folder)
    vdd = spice.corner_value("vdd")
    found = []
    for code in codes:
        data = spice.load(folder, f"whole{code}.raw")
        periods = measure.clock_periods(data["time"], data["v(clk)"], vdd / 2, WHOLE_START, WHOLE_STOP)
        if len(periods) < WHOLE_PERIODS:
            raise measure.MeasureError(f"whole circuit, code {code}: {len(periods)} full CLK periods between "
                                       f"{WHOLE_START:.3g} and {WHOLE_STOP:.3g} s, {WHOLE_PERIODS} needed")
        found.append(1 / float(np.mean(periods)))
    return found


def timed(work, *arguments):
    """The work's result and the seconds that it took."""
    began = time.monotonic()
    return work(*arguments), time.monotonic() - began


# Report

def print_parameters(parameters, behind):
    p = parameters
    for code in (0, 7):
        print(f"i_charge_code{code}_ua = {1e6 * p.charge[code]:.5f}")
        print(f"i_discharge_code{code}_ua = {1e6 * p.discharge[code]:.5f}")
    for code in STEP_CODES:
        print(f"c_ramp_code{code}_pf = {1e12 * p.capacitance[code]:.5f}")
        print(f"c_charge_code{code}_pf = {1e12 * behind['capacitance_charge'][code]:.5f}")
        print(f"c_discharge_code{code}_pf = {1e12 * behind['capacitance_discharge'][code]:.5f}")
    print(f"vh_v = {p.high:.5f}")
    print(f"vl_v = {p.low:.5f}")
    print(f"vh_vl_v = {p.high - p.low:.5f}")
    for code in (0, 7):
        print(f"tdh_code{code}_ns = {1e9 * p.delay_high[code]:.4f}")
        print(f"tdl_code{code}_ns = {1e9 * p.delay_low[code]:.4f}")
    print(f"tdh_fit_rms_ns = {1e9 * behind['residual_high']:.4f}")
    print(f"tdl_fit_rms_ns = {1e9 * behind['residual_low']:.4f}")

    # measured, not fitted: about 0.01 ns of time-step scatter each
    for end, measured in behind["dither_ends"].items():
        print(f"tdh_{end}_ns = {1e9 * measured['delay_high']:.4f}")
        print(f"tdl_{end}_ns = {1e9 * measured['delay_low']:.4f}")
    for code in STEP_CODES:
        print(f"step_top_code{code}_mv = {1e3 * p.step_top[code]:.4f}")
        print(f"step_bottom_code{code}_mv = {1e3 * p.step_bottom[code]:.4f}")


def whole_number(value):
    return int(value) if float(value).is_integer() else float(value)


def print_all(parameters):
    """Every parameter of every code in SI units, for the yield's mismatch draws."""
    for field in dataclasses.fields(parameters):
        value = getattr(parameters, field.name)
        if isinstance(value, tuple):
            for code in CODES:
                print(f"param_{field.name}_code{code} = {value[code]:.9e}")
        else:
            print(f"param_{field.name} = {value:.9e}")


def blocks_only():
    """The block runs alone at the corner's own temperature (the yield's mismatch runs)."""
    folder = spice.environment()[2]
    parameters, behind = block_parameters(folder, whole_number(spice.corner_value("temp")))
    print("figures: from the model's block runs at this corner; no whole-circuit run")
    for code, frequency in enumerate(model.frequencies(parameters)):
        print(f"freq_model_code{code}_mhz = {frequency / 1e6:.6f}")
    print_parameters(parameters, behind)
    print_all(parameters)


def leaves(top_level):
    """Each instance of a top level and the leaf that it names."""
    found = {}
    for line in top_level.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found[words[0].lower()] = words[-1]
    return found


def part_cells(part):
    """The part's own leaves in place of the 2 MHz part's, matched by instance name in the two top levels."""
    ours, theirs = (leaves(pathlib.Path(f"cells/{PARTS[key].top}.spice")) for key in ("2m", part))
    if sorted(ours) != sorted(theirs):
        raise SystemExit(f"model: the {part} part's instances {sorted(theirs)} are not the 2 MHz part's {sorted(ours)}")
    return {cell: theirs[name] for name, cell in ours.items() if theirs[name] != cell}


def use_part(part):
    """Puts the part's own leaves and top level into the block decks; the whole-circuit runs are the 2 MHz part's."""
    global TOP_LEVEL, TOP_NAME, INPUTS, COMPARATORS, DELAYS, STEPS, MOST_CAPACITANCE, OVERRUN
    names = part_cells(part)
    MOST_CAPACITANCE = PART_MOST_CAPACITANCE[part]
    OVERRUN = PART_OVERRUN[part]
    TOP_NAME = PARTS[part].top
    TOP_LEVEL = pathlib.Path(f"cells/{TOP_NAME}.spice")

    def rename(text):
        if not names:
            return text
        pattern = r"\b(" + "|".join(re.escape(name) for name in names) + r")\b"
        return re.sub(pattern, lambda found: names[found.group(0)], text)

    INPUTS, COMPARATORS, DELAYS, STEPS = (rename(text) for text in (INPUTS, COMPARATORS, DELAYS, STEPS))


def main():
    arguments = sys.argv[1:]
    part = "2m"
    if arguments[:1] == ["--part"] and len(arguments) >= 2 and arguments[1] in PARTS:
        part, arguments = arguments[1], arguments[2:]
    if part != "2m" and arguments != ["--blocks"]:
        raise SystemExit(f"model: the {part} part has block runs only (--part {part} --blocks)")
    use_part(part)
    if arguments == ["--blocks"]:
        return blocks_only()
    if arguments:
        raise SystemExit(f"model: unknown arguments {' '.join(arguments)}; only --part PART and --blocks are known")
    folder = spice.environment()[2]
    corner_temperature = whole_number(spice.corner_value("temp"))
    temperatures = sorted(set(TEMPERATURES) | {corner_temperature})

    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        halves = [pool.submit(timed, whole_circuit, folder / f"whole_{index}", codes)
                  for index, codes in enumerate(WHOLE_HALVES)]
        blocks = {temperature: pool.submit(timed, block_parameters, folder / f"blocks_{tag(temperature)}",
                                           temperature) for temperature in temperatures}
        circuit = [frequency for half in halves for frequency in half.result()[0]]
        parameters = {temperature: run.result()[0][0] for temperature, run in blocks.items()}
        behind = {temperature: run.result()[0][1] for temperature, run in blocks.items()}
        block_seconds = {temperature: run.result()[1] for temperature, run in blocks.items()}
        whole_seconds = [half.result()[1] for half in halves]
    wall_seconds = time.monotonic() - began

    predicted = model.frequencies(parameters[corner_temperature])
    errors = [100 * (f_model - f_circuit) / f_circuit for f_model, f_circuit in zip(predicted, circuit)]

    # one trim at 27 C, then the model at each temperature at that code
    trimmed = model.best_code(model.frequencies(parameters[TRIM_TEMPERATURE]))
    at_code = {temperature: model.frequencies(parameters[temperature])[trimmed] for temperature in temperatures}
    drift = {temperature: 100 * (at_code[temperature] / at_code[TRIM_TEMPERATURE] - 1)
             for temperature in temperatures}

    print("figures: all but freq_circuit_code* come from the model, its parameters from block runs at this "
          "corner; freq_circuit_code* come from whole-circuit runs")
    print(f"err_pct = {max(abs(error) for error in errors):.4f}")
    print(f"tempco_pct = {max(abs(value) for value in drift.values()):.4f}")
    for code in CODES:
        print(f"freq_model_code{code}_mhz = {predicted[code] / 1e6:.6f}")
        print(f"freq_circuit_code{code}_mhz = {circuit[code] / 1e6:.6f}")
        print(f"err_code{code}_pct = {errors[code]:+.4f}")
    print_parameters(parameters[corner_temperature], behind[corner_temperature])
    print(f"trim_code_at_{tag(TRIM_TEMPERATURE)}c = {trimmed}")
    for temperature in temperatures:
        print(f"freq_trimmed_{tag(temperature)}c_mhz = {at_code[temperature] / 1e6:.6f}")
        print(f"drift_{tag(temperature)}c_pct = {drift[temperature]:+.4f}")
    for temperature in temperatures:
        print(f"block_runs_{tag(temperature)}c_s = {block_seconds[temperature]:.0f}")
    for index, seconds in enumerate(whole_seconds):
        print(f"whole_runs_{index}_s = {seconds:.0f}")
    print(f"runs_wall_s = {wall_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, model.ModelError, raw.RawError) as error:
        sys.exit(f"model: {error}")
