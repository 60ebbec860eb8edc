"""Waveform figures for the redramp benches, computed from written simulation data."""

from collections import namedtuple
from collections.abc import Mapping

import numpy as np


class MeasureError(ValueError):
    pass


TurningPoint = namedtuple("TurningPoint", "time value kind")


# Input checks

def _series(t, v, name="signal", allow_flat=False):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError(f"time and {name} must be 1-D arrays of one length "
                           f"(got shapes {t.shape} and {v.shape})")
    if len(t) < 2:
        raise MeasureError(f"{name} has fewer than two samples")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time holds NaN or infinite values")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0))
        raise MeasureError(f"time does not increase at sample {index + 1} (t = {t[index + 1]:.6g} s)")
    if np.ptp(v) == 0 and not allow_flat:
        raise MeasureError(f"{name} is flat at {v[0]:.6g}")
    return t, v


def _window(t, t_start, t_stop):
    """Checks that [t_start, t_stop] lies in the data and holds samples."""
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop <= t_start:
        raise MeasureError(f"window [{t_start:.6g}, {t_stop:.6g}] s is empty or not finite")

    # ngspice ends a transient on its stop time, so a small slack covers rounding only
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"window [{t_start:.6g}, {t_stop:.6g}] s reaches outside the data "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    if inside < 2:
        raise MeasureError(f"window [{t_start:.6g}, {t_stop:.6g}] s holds {inside} samples")
    return inside


def _in_window(times, t_start, t_stop):
    times = np.asarray(times, dtype=float)
    return times[(times >= t_start) & (times <= t_stop)]


# Edges

def rising_edges(t, v, level, hysteresis=0.0):
    """Times of upward crossings of level, interpolated between samples.

    A crossing counts only once the signal has been below level - hysteresis since
    the previous one, so a slow or noisy edge is counted once. The result can be empty.
    """
    t, v = _series(t, v)
    if hysteresis < 0:
        raise MeasureError(f"hysteresis must not be negative (got {hysteresis})")

    below = v[:-1] < level
    candidates = np.flatnonzero(below & (v[1:] >= level))

    if hysteresis > 0:
        armed = np.cumsum(v < level - hysteresis)
        kept = []
        last = None
        for index in candidates:
            since = armed[index] - (armed[last] if last is not None else 0)
            if since > 0:
                kept.append(index)
                last = index
        candidates = np.array(kept, dtype=int)

    t0, t1 = t[candidates], t[candidates + 1]
    v0, v1 = v[candidates], v[candidates + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_periods(t, clk, level, t_start, t_stop):
    """Periods between consecutive CLK rising edges that both lie in the window."""
    t, clk = _series(t, clk, "CLK")
    _window(t, t_start, t_stop)
    edges = _in_window(rising_edges(t, clk, level), t_start, t_stop)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} CLK rising edges through {level:.6g} V in "
                           f"[{t_start:.6g}, {t_stop:.6g}] s, a period needs two")
    return np.diff(edges)


def frequency(t, clk, level, t_start, t_stop, periods=4):
    """Mean frequency over the first periods full CLK periods after t_start."""
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a positive integer (got {periods})")
    found = clock_periods(t, clk, level, t_start, t_stop)
    if len(found) < periods:
        raise MeasureError(f"{len(found)} full CLK periods in [{t_start:.6g}, {t_stop:.6g}] s, "
                           f"{periods} needed")
    return 1.0 / np.mean(found[:periods])


# Ramp

def _turning_points(t, v, threshold):
    """Alternating extremes, each confirmed by a move of threshold on both sides."""
    points = []
    high_index = low_index = 0
    direction = 0

    for index in range(1, len(v)):
        value = v[index]
        if value > v[high_index]:
            high_index = index
        if value < v[low_index]:
            low_index = index

        if direction >= 0 and value < v[high_index] - threshold:
            points.append(TurningPoint(t[high_index], v[high_index], "max"))
            direction = -1
            low_index = index
        elif direction <= 0 and value > v[low_index] + threshold:
            points.append(TurningPoint(t[low_index], v[low_index], "min"))
            direction = 1
            high_index = index

    # The first extreme is real only if the signal came to it by a full threshold
    if points:
        first = points[0]
        before = v[t < first.time]
        if first.kind == "max":
            real = len(before) and np.min(before) <= first.value - threshold
        else:
            real = len(before) and np.max(before) >= first.value + threshold
        if not real:
            points.pop(0)
    return points


def turning_points(t, ramp, fraction=0.1, threshold=None):
    """Maxima and minima of RAMP as TurningPoint(time, value, kind), kind "max" or "min".

    An extreme counts once the signal has moved away from it by threshold volts
    (by default fraction of the peak-to-peak), so noise and the small step at each
    reversal do not make extra points. The points alternate and can be empty.
    """
    t, ramp = _series(t, ramp, "RAMP")
    if threshold is None:
        if not 0 < fraction < 1:
            raise MeasureError(f"fraction must lie between 0 and 1 (got {fraction})")
        threshold = fraction * np.ptp(ramp)
    if not threshold > 0:
        raise MeasureError(f"threshold must be positive (got {threshold})")
    return _turning_points(t, ramp, threshold)


def _window_turns(t, ramp, t_start, t_stop, fraction):
    t, ramp = _series(t, ramp, "RAMP")
    _window(t, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_stop)
    span = np.ptp(ramp[inside])
    if span == 0:
        raise MeasureError(f"RAMP is flat in [{t_start:.6g}, {t_stop:.6g}] s")

    # Points near the window's ends need the data outside it, so search the whole record
    points = _turning_points(t, ramp, fraction * span)
    return [point for point in points if t_start <= point.time <= t_stop]


def duty(t, ramp, t_start, t_stop, periods=4, fraction=0.1):
    """Rising fraction of the period, mean over the first periods full periods in the window.

    A period runs from a minimum to the next minimum, and its rising part from that
    minimum to the maximum between them.
    """
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a positive integer (got {periods})")
    points = _window_turns(t, ramp, t_start, t_stop, fraction)

    fractions = []
    for first, middle, last in zip(points, points[1:], points[2:]):
        if first.kind == "min":
            fractions.append((middle.time - first.time) / (last.time - first.time))
    if len(fractions) < periods:
        raise MeasureError(f"{len(fractions)} full RAMP periods in [{t_start:.6g}, {t_stop:.6g}] s, "
                           f"{periods} needed")
    return float(np.mean(fractions[:periods]))


def swing(t, ramp, t_start, t_stop, fraction=0.1):
    """Peak-to-peak of RAMP per period, each maximum less the minimum before it."""
    points = _window_turns(t, ramp, t_start, t_stop, fraction)
    swings = [float(high.value - low.value) for low, high in zip(points, points[1:])
              if low.kind == "min"]
    if not swings:
        raise MeasureError(f"no RAMP minimum followed by a maximum in "
                           f"[{t_start:.6g}, {t_stop:.6g}] s")
    return swings


# Clock swing

def _plateau(t, v, start, stop, margin):
    """Median of the samples in the middle of [start, stop], leaving margin of it at each end."""
    inner_start = start + margin * (stop - start)
    inner_stop = stop - margin * (stop - start)
    inside = v[(t >= inner_start) & (t <= inner_stop)]
    if len(inside) == 0:
        # a half shorter than the sampling step still has a level at its middle
        return float(np.interp(0.5 * (start + stop), t, v))
    return float(np.median(inside))


def clk_swing_pct(t, clk, vdd, t_start, t_stop, margin=0.25):
    """Smallest per-period difference of the CLK high and low levels in the window, in % of vdd.

    Periods run between CLK rising edges through vdd / 2, and each splits at its falling edge.
    A level is the median over the middle of its half, margin of the half away from each edge,
    so overshoot and ringing at the edges do not count as swing.
    """
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"vdd must be positive and finite (got {vdd})")
    if not 0 <= margin < 0.5:
        raise MeasureError(f"margin must lie in [0, 0.5) (got {margin})")
    t, clk = _series(t, clk, "CLK")
    _window(t, t_start, t_stop)
    rises = _in_window(rising_edges(t, clk, vdd / 2), t_start, t_stop)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} CLK rising edges in [{t_start:.6g}, {t_stop:.6g}] s, "
                           f"a period needs two")

    # falling edges of CLK are rising edges of its mirror image
    falls = rising_edges(t, -clk, -vdd / 2)
    swings = []
    for start, stop in zip(rises, rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} CLK falling edges in the period from {start:.6g} s, one expected")
        high = _plateau(t, clk, start, fall[0], margin)
        low = _plateau(t, clk, fall[0], stop, margin)
        swings.append(high - low)
    return 100.0 * min(swings) / vdd


# Wake-up

def settle(t, clk, level, t_release, final_start, final_stop, tolerance=0.03,
           last_edge_within=1e-6):
    """Time from t_release to the end of the first period within tolerance of the final period.

    The final period is the mean over [final_start, final_stop], which must hold
    three full periods and a rising edge in its last last_edge_within seconds.
    An oscillator that stops early fails here instead of settling on its last period.
    """
    t, clk = _series(t, clk, "CLK")
    _window(t, final_start, final_stop)
    if not t[0] <= t_release < final_stop:
        raise MeasureError(f"release at {t_release:.6g} s lies outside the data or after "
                           f"the final window")
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance must lie between 0 and 1 (got {tolerance})")

    edges = rising_edges(t, clk, level)
    final_edges = _in_window(edges, final_start, final_stop)
    if len(final_edges) < 4:
        raise MeasureError(f"{max(len(final_edges) - 1, 0)} full CLK periods in the final window "
                           f"[{final_start:.6g}, {final_stop:.6g}] s, 3 needed")
    if final_edges[-1] < final_stop - last_edge_within:
        raise MeasureError(f"last CLK rising edge at {final_edges[-1]:.6g} s, none in the final "
                           f"{last_edge_within:.6g} s of the window (oscillator stopped?)")
    final = np.mean(np.diff(final_edges))

    edges = edges[edges >= t_release]
    for start, stop in zip(edges, edges[1:]):
        if abs((stop - start) - final) <= tolerance * final:
            return float(stop - t_release)
    raise MeasureError(f"no CLK period after {t_release:.6g} s within {100 * tolerance:g}% "
                       f"of the final period {final:.6g} s")


# Trim

def trim_figures(freq_by_code, target):
    """Trim figures from the eight frequencies of codes 0 to 7.

    Returns err_pct (error of the code nearest target), best_code, step_min_pct and
    step_max_pct (f[k+1] / f[k] - 1, negative for a falling step) and monotonic
    (1 when every higher code raises the frequency, else 0).
    """
    if isinstance(freq_by_code, Mapping):
        if sorted(freq_by_code) != list(range(8)):
            raise MeasureError(f"codes must be exactly 0 to 7 (got {sorted(freq_by_code)})")
        freq_by_code = [freq_by_code[code] for code in range(8)]
    frequencies = np.asarray(freq_by_code, dtype=float)
    if frequencies.shape != (8,):
        raise MeasureError(f"eight frequencies are needed (got shape {frequencies.shape})")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError(f"frequencies must be finite and positive (got {frequencies})")
    if not (np.isfinite(target) and target > 0):
        raise MeasureError(f"target must be finite and positive (got {target})")

    best = int(np.argmin(np.abs(frequencies - target)))
    steps = 100.0 * (frequencies[1:] / frequencies[:-1] - 1)
    return {
        "err_pct": float(100.0 * abs(frequencies[best] - target) / target),
        "best_code": best,
        "step_min_pct": float(np.min(steps)),
        "step_max_pct": float(np.max(steps)),
        "monotonic": int(np.all(steps > 0)),
    }


# Headroom

def _band_crossing(v, i, reference, band, order):
    """First sample along order that leaves the band, interpolated at the band edge."""
    for previous, index in zip(order, order[1:]):
        if abs(i[index] - reference) > band:
            edge = reference + np.sign(i[index] - reference) * band
            return v[previous] + (edge - i[previous]) * (v[index] - v[previous]) / (i[index] - i[previous])
    return None


def knee(v, i, v_ref=0.70, tolerance=0.01, open_ended=False):
    """Saturation edges of a branch current swept against RAMP voltage.

    Returns (knee_low, knee_high), the nearest voltages below and above v_ref where
    the current is tolerance off its value at v_ref, interpolated at that crossing.
    With open_ended, a side on which the current never leaves the band gives None
    (the caller must know that the sweep reached the rail there); otherwise it raises.
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or i.ndim != 1 or len(v) != len(i) or len(v) < 3:
        raise MeasureError(f"voltage and current must be 1-D arrays of one length, at least 3 "
                           f"(got shapes {v.shape} and {i.shape})")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("sweep holds NaN or infinite values")
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance must lie between 0 and 1 (got {tolerance})")

    if np.all(np.diff(v) < 0):
        v, i = v[::-1], i[::-1]
    if not np.all(np.diff(v) > 0):
        raise MeasureError("sweep voltage is not strictly monotonic")
    if not v[0] < v_ref < v[-1]:
        raise MeasureError(f"v_ref {v_ref:.6g} V lies outside the sweep [{v[0]:.6g}, {v[-1]:.6g}] V")

    reference = float(np.interp(v_ref, v, i))
    if reference == 0:
        raise MeasureError(f"current at v_ref {v_ref:.6g} V is zero")
    band = tolerance * abs(reference)

    # the point at v_ref joins the sweep so each side starts inside the band
    below = np.flatnonzero(v < v_ref)
    above = np.flatnonzero(v > v_ref)
    v = np.concatenate([v[below], [v_ref], v[above]])
    i = np.concatenate([i[below], [reference], i[above]])
    centre = len(below)

    low = _band_crossing(v, i, reference, band, list(range(centre, -1, -1)))
    high = _band_crossing(v, i, reference, band, list(range(centre, len(v))))
    if open_ended:
        return (None if low is None else float(low)), (None if high is None else float(high))
    if low is None:
        raise MeasureError(f"current stays within {100 * tolerance:g}% down to {v[0]:.6g} V, "
                           f"the sweep does not reach the low knee")
    if high is None:
        raise MeasureError(f"current stays within {100 * tolerance:g}% up to {v[-1]:.6g} V, "
                           f"the sweep does not reach the high knee")
    return float(low), float(high)


# Whole oscillation

def oscillation(t, ramp, clk, supply, vdd, start, stop=None):
    """Frequency, duty, CLK swing, power and RAMP swing over the four periods after start.

    The periods run between CLK rising edges through vdd / 2; supply is the current
    into the IP's VDD pin. RAMP's swing is taken per period, as its smallest and largest.
    With stop, every edge must come before it, and the data may run on past it to hold
    the quarter period that the RAMP figures look beyond the last edge.
    """
    edges = rising_edges(t, clk, vdd / 2)
    edges = edges[(edges >= start) & (edges <= (np.inf if stop is None else stop))][:5]
    if len(edges) < 5:
        within = f"in [{start:.6g}, {stop:.6g}] s" if stop is not None else f"after {start:.6g} s"
        raise MeasureError(f"{max(len(edges) - 1, 0)} CLK periods {within}, 4 needed")
    period = (edges[-1] - edges[0]) / 4
    inside = (t >= edges[0]) & (t <= edges[-1])
    swings = swing(t, ramp, edges[0] - period / 4, edges[-1] + period / 4)
    return {
        "freq_mhz": 1e-6 / period,
        "duty_pct": 100 * duty(t, ramp, edges[0] - period / 4, edges[-1] + period / 4),
        "clk_swing_pct": clk_swing_pct(t, clk, vdd, edges[0], edges[-1]),
        "power_uw": 1e6 * vdd * average(t[inside], supply[inside]),
        "swing_min_v": min(swings),
        "swing_max_v": max(swings),
    }



def ramp_slopes(t, ramp, t_start, t_stop, low, high):
    """Mean rising and falling slopes of RAMP, in V/s, from the parts of its ramps between low and high.

    Each run of samples inside (low, high) between two turning points gets a straight-line fit.
    """
    points = _window_turns(t, ramp, t_start, t_stop, 0.1)
    rising, falling = [], []
    for first, second in zip(points, points[1:]):
        inside = (t > first.time) & (t < second.time) & (ramp > low) & (ramp < high)
        if np.count_nonzero(inside) < 3:
            continue
        slope = np.polyfit(t[inside], ramp[inside], 1)[0]
        (rising if first.kind == "min" else falling).append(slope)
    if not rising or not falling:
        raise MeasureError(f"no full rising and falling ramp between {low:.6g} and {high:.6g} V "
                           f"in [{t_start:.6g}, {t_stop:.6g}] s")
    return float(np.mean(rising)), float(np.mean(falling))


# Averages and steps

def average(t, v):
    """Time average of v over the samples given (trapezoidal)."""
    t, v = _series(t, v, allow_flat=True)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def reversal_step(t, v, t_reversal, gap=10e-9, span=50e-9):
    """Step that a reversal leaves on a ramp, in volts.

    Straight lines fitted to [t_reversal - gap - span, t_reversal - gap] and
    [t_reversal + gap, t_reversal + gap + span] are both taken to t_reversal; the
    step is the later line's value less the earlier one's.
    """
    t, v = _series(t, v, "RAMP")
    values = []
    for start, stop in ((t_reversal - gap - span, t_reversal - gap),
                        (t_reversal + gap, t_reversal + gap + span)):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 3 or start < t[0] or stop > t[-1]:
            raise MeasureError(f"fewer than three samples in [{start:.6g}, {stop:.6g}] s "
                               f"for the line beside the reversal at {t_reversal:.6g} s")
        slope, offset = np.polyfit(t[inside] - t_reversal, v[inside], 1)
        values.append(offset)
    return float(values[1] - values[0])
