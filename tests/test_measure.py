import numpy as np
import pytest

from redramp import measure
from redramp.measure import MeasureError

PERIOD = 500e-9
DUTY = 0.47
LOW, HIGH = 0.4, 1.0
VDD = 1.8
STEP = 0.5e-9
STOP = 5e-6


# Synthetic signals

def time_axis(stop=STOP, step=STEP):
    return np.arange(0.0, stop + step / 2, step)


def triangle(t, period=PERIOD, duty=DUTY, low=LOW, high=HIGH, phase=37e-9,
             noise=1e-3, reversal_step=2e-3, seed=1):
    """Triangle with its minima at phase + k * period and its maxima duty later.

    high can be one value or one per period. At each reversal the ramp jumps by
    reversal_step towards its new direction, which leaves the extremes at low and high.
    """
    cycles = (t - phase) / period
    index = np.floor(cycles).astype(int)
    x = cycles - index
    highs = np.atleast_1d(np.asarray(high, dtype=float))
    top = highs[np.clip(index, 0, len(highs) - 1)]

    rising = low + reversal_step + (top - low - reversal_step) * x / duty
    falling = top - reversal_step - (top - reversal_step - low) * (x - duty) / (1 - duty)
    wave = np.where(x < duty, rising, falling)
    return wave + np.random.default_rng(seed).normal(0.0, noise, len(t))


def clock(t, edges, high_time=150e-9, transition=1e-9, lows=None, highs=None):
    """CLK with rising edges crossing VDD / 2 at the given times and linear transitions."""
    edges = np.asarray(edges, dtype=float)
    count = len(edges)
    lows = np.zeros(count) if lows is None else np.asarray(lows, dtype=float)
    highs = np.full(count, VDD) if highs is None else np.asarray(highs, dtype=float)

    wave = np.zeros_like(t)
    for k, edge in enumerate(edges):
        start = edge - transition / 2
        fall = start + high_time
        end = edges[k + 1] - transition / 2 if k + 1 < count else t[-1] + 1.0
        low_next = lows[k + 1] if k + 1 < count else 0.0
        pulse = np.interp(t, [start, start + transition, fall, fall + transition],
                          [lows[k], highs[k], highs[k], low_next])
        span = (t >= start) & (t < end)
        wave[span] = pulse[span]
    return wave


def regular_edges(first=13.3e-9, period=PERIOD, stop=STOP):
    return np.arange(first, stop - period / 4, period)


# Edges

def test_rising_edges_known_times():
    t = time_axis()
    edges = regular_edges()
    found = measure.rising_edges(t, clock(t, edges), VDD / 2)
    np.testing.assert_allclose(found, edges, rtol=0, atol=1e-13)


def test_rising_edges_are_not_falling_edges():
    t = time_axis()
    edges = regular_edges()
    found = measure.rising_edges(t, clock(t, edges, high_time=150e-9), VDD / 2)
    falling = edges + 150e-9
    assert np.min(np.abs(found[:, None] - falling[None, :])) > 100e-9


def test_rising_edges_on_uneven_steps():
    steps = np.random.default_rng(3).uniform(0.1e-9, 0.45e-9, 20000)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    edges = regular_edges(stop=t[-1])
    found = measure.rising_edges(t, clock(t, edges, transition=2e-9), VDD / 2)
    np.testing.assert_allclose(found, edges, rtol=0, atol=1e-13)


def test_rising_edges_hysteresis():
    t = np.linspace(0.0, 100e-9, 1001)
    # a slow edge that bounces back below the level once
    v = np.interp(t, [0, 40e-9, 45e-9, 50e-9, 100e-9], [0.0, 0.95, 0.85, 0.95, 1.8])
    assert len(measure.rising_edges(t, v, 0.9)) == 2
    found = measure.rising_edges(t, v, 0.9, hysteresis=0.2)
    assert len(found) == 1
    assert found[0] == pytest.approx(40e-9 * 0.9 / 0.95, abs=1e-12)


def test_rising_edges_none():
    t = time_axis()
    assert len(measure.rising_edges(t, np.sin(t * 1e6), 2.0)) == 0


def test_clock_periods_window():
    t = time_axis()
    edges = regular_edges()
    clk = clock(t, edges)
    periods = measure.clock_periods(t, clk, VDD / 2, edges[2], edges[6] + 1e-9)
    np.testing.assert_allclose(periods, np.full(4, PERIOD), rtol=1e-9)
    # an edge just outside the window drops its period
    periods = measure.clock_periods(t, clk, VDD / 2, edges[2] + 1e-12, edges[6] + 1e-12)
    assert len(periods) == 3


def test_frequency_known():
    t = time_axis()
    clk = clock(t, regular_edges())
    assert measure.frequency(t, clk, VDD / 2, 2.2e-6, STOP) == pytest.approx(2.0e6, rel=1e-9)


def test_frequency_uses_first_periods_after_start():
    t = time_axis()
    # four periods of 500 ns from 1 us, then 400 ns
    edges = np.concatenate([np.arange(0.1e-6, 1.0e-6, PERIOD),
                            1.0e-6 + PERIOD * np.arange(5),
                            3.0e-6 + 400e-9 * np.arange(1, 5)])
    clk = clock(t, edges, high_time=100e-9)
    assert measure.frequency(t, clk, VDD / 2, 0.99e-6, STOP) == pytest.approx(2.0e6, rel=1e-9)
    assert measure.frequency(t, clk, VDD / 2, 0.99e-6, STOP, periods=8) == pytest.approx(
        8 / (4 * PERIOD + 4 * 400e-9), rel=1e-9)


def test_frequency_too_few_edges():
    t = time_axis()
    clk = clock(t, regular_edges())
    with pytest.raises(MeasureError, match="full CLK periods"):
        measure.frequency(t, clk, VDD / 2, 3.2e-6, STOP)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.frequency(t, clk, VDD / 2, 4.6e-6, STOP)


def test_flat_clk():
    t = time_axis()
    with pytest.raises(MeasureError, match="flat"):
        measure.frequency(t, np.zeros_like(t), VDD / 2, 0.0, STOP)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.clock_periods(t, np.full_like(t, 1e-3) + 1e-9 * t, VDD / 2, 0.0, STOP)


@pytest.mark.parametrize("t_start, t_stop", [
    (5.5e-6, 6.0e-6),
    (-1e-6, 2e-6),
    (2e-6, 2e-6),
    (3e-6, 2e-6),
    (2.0001e-6, 2.0002e-6),
    (np.nan, 2e-6),
])
def test_window_without_data(t_start, t_stop):
    t = time_axis()
    clk = clock(t, regular_edges())
    ramp = triangle(t)
    with pytest.raises(MeasureError, match="window"):
        measure.clock_periods(t, clk, VDD / 2, t_start, t_stop)
    with pytest.raises(MeasureError, match="window"):
        measure.duty(t, ramp, t_start, t_stop)
    with pytest.raises(MeasureError, match="window"):
        measure.swing(t, ramp, t_start, t_stop)


def test_nan_and_time_order():
    t = time_axis()
    clk = clock(t, regular_edges())
    broken = clk.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.frequency(t, broken, VDD / 2, 0.0, STOP)
    backwards = t.copy()
    backwards[200] = backwards[199]
    with pytest.raises(MeasureError, match="does not increase"):
        measure.frequency(backwards, clk, VDD / 2, 0.0, STOP)
    with pytest.raises(MeasureError, match="one length"):
        measure.rising_edges(t[:-1], clk, VDD / 2)


# Ramp

def test_turning_points_alternate_at_known_times():
    t = time_axis()
    phase = 37e-9
    points = measure.turning_points(t, triangle(t, phase=phase))
    kinds = [point.kind for point in points]
    assert all(a != b for a, b in zip(kinds, kinds[1:]))

    minima = np.array([point.time for point in points if point.kind == "min"])
    maxima = np.array([point.time for point in points if point.kind == "max"])
    # the record starts 84 mV above the first minimum, which is more than the hysteresis
    np.testing.assert_allclose(minima, phase + PERIOD * np.arange(0, 10), atol=3e-9)
    np.testing.assert_allclose(maxima, phase + PERIOD * (np.arange(0, 10) + DUTY), atol=3e-9)
    assert all(abs(point.value - HIGH) < 5e-3 for point in points if point.kind == "max")
    assert all(abs(point.value - LOW) < 5e-3 for point in points if point.kind == "min")


def test_turning_points_ignore_record_start():
    t = time_axis()
    # the record starts on a rising slope, 0.1 of a period after a minimum
    ramp = triangle(t, phase=-0.1 * PERIOD)
    points = measure.turning_points(t, ramp)
    assert points[0].kind == "max"
    assert points[0].time == pytest.approx((DUTY - 0.1) * PERIOD, abs=3e-9)


def test_turning_points_need_hysteresis():
    t = time_axis()
    ramp = triangle(t, noise=2e-3)
    raw_extremes = np.count_nonzero(np.diff(np.sign(np.diff(ramp))) != 0)
    assert raw_extremes > 100
    assert len(measure.turning_points(t, ramp)) == 20


def test_duty_known():
    t = time_axis()
    assert measure.duty(t, triangle(t), 2.2e-6, STOP) == pytest.approx(DUTY, abs=3e-3)
    assert measure.duty(t, triangle(t, duty=0.5), 2.2e-6, STOP) == pytest.approx(0.5, abs=3e-3)


def test_duty_swapped_gives_complement():
    t = time_axis()
    swapped = (LOW + HIGH) - triangle(t)
    assert measure.duty(t, swapped, 2.2e-6, STOP) == pytest.approx(1 - DUTY, abs=3e-3)


def test_duty_too_few_periods():
    t = time_axis()
    with pytest.raises(MeasureError, match="full RAMP periods"):
        measure.duty(t, triangle(t), 3.4e-6, STOP)


def test_flat_ramp():
    t = time_axis()
    flat = np.full_like(t, LOW)
    with pytest.raises(MeasureError, match="flat"):
        measure.duty(t, flat, 2.2e-6, STOP)
    with pytest.raises(MeasureError, match="flat"):
        measure.swing(t, flat, 2.2e-6, STOP)
    with pytest.raises(MeasureError, match="flat"):
        measure.turning_points(t, flat)


def test_swing_known():
    t = time_axis()
    swings = measure.swing(t, triangle(t), 2.2e-6, STOP)
    assert len(swings) == 5
    for value in swings:
        assert value == pytest.approx(HIGH - LOW, abs=6e-3)


# Periods 4 to 8 have their maximum in the window [2.0, 4.4] us
PER_PERIOD_HIGH = [1.0, 1.0, 1.0, 1.0, 1.03, 1.0, 1.0, 1.0, 0.98, 1.0]


@pytest.mark.parametrize("highs", [PER_PERIOD_HIGH, PER_PERIOD_HIGH[:4] + PER_PERIOD_HIGH[4:9][::-1] + [1.0]])
def test_swing_worst_first_and_last(highs):
    t = time_axis()
    ramp = triangle(t, high=highs)
    swings = measure.swing(t, ramp, 2.0e-6, 4.4e-6)
    assert len(swings) == 5
    assert max(swings) == pytest.approx(1.03 - LOW, abs=6e-3)
    assert min(swings) == pytest.approx(0.98 - LOW, abs=6e-3)
    assert (np.argmax(swings), np.argmin(swings)) in [(0, 4), (4, 0)]


def test_swing_without_a_period():
    t = time_axis()
    with pytest.raises(MeasureError, match="no RAMP minimum"):
        measure.swing(t, triangle(t), 2.1e-6, 2.3e-6)


# Clock swing

def test_clk_swing_full():
    t = time_axis()
    clk = clock(t, regular_edges())
    assert measure.clk_swing_pct(t, clk, VDD, 2.2e-6, STOP) == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("runt", ["first", "last"])
def test_clk_swing_runt(runt):
    t = time_axis()
    edges = regular_edges()
    highs = np.full(len(edges), VDD)
    lows = np.zeros(len(edges))
    # window from edge 4 to edge 9 holds periods 4 to 8
    # a period runs from its own high level down to the next period's low level
    if runt == "first":
        highs[4] = 1.4
    else:
        highs[8] = 1.5
        lows[9] = 0.2
    clk = clock(t, edges, lows=lows, highs=highs)
    expected = 100 * (1.4 - 0.0) / VDD if runt == "first" else 100 * (1.5 - 0.2) / VDD
    found = measure.clk_swing_pct(t, clk, VDD, edges[4] - 1e-9, edges[9] + 1e-9)
    assert found == pytest.approx(expected, abs=1e-6)


def test_clk_swing_errors():
    t = time_axis()
    with pytest.raises(MeasureError, match="flat"):
        measure.clk_swing_pct(t, np.zeros_like(t), VDD, 0.0, STOP)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.clk_swing_pct(t, clock(t, regular_edges()), VDD, 4.6e-6, STOP)
    with pytest.raises(MeasureError, match="vdd"):
        measure.clk_swing_pct(t, clock(t, regular_edges()), 0.0, 0.0, STOP)


def ringing_clock(t, edges, lows, highs, overshoot=0.35, undershoot=-0.06, ring_time=3e-9, spikes=()):
    """CLK whose plateaus sit at lows and highs, with overshoot past the rails after every edge.

    spikes holds (time, value) pairs of 2 ns glitches inside the plateaus.
    """
    clk = clock(t, edges, lows=lows, highs=highs)
    falls = np.asarray(edges) + 150e-9
    for edge in edges:
        after = (t >= edge + 0.5e-9) & (t < edge + 0.5e-9 + ring_time)
        clk[after] = VDD + overshoot
    for fall in falls:
        after = (t >= fall + 0.5e-9) & (t < fall + 0.5e-9 + ring_time)
        clk[after] = undershoot
    for time, value in spikes:
        clk[(t >= time) & (t < time + 2e-9)] = value
    return clk


def test_clk_swing_known_levels():
    t = time_axis()
    edges = regular_edges()
    count = len(edges)
    clk = clock(t, edges, lows=np.full(count, 0.1), highs=np.full(count, 1.7))
    found = measure.clk_swing_pct(t, clk, VDD, 2.2e-6, STOP)
    assert found == pytest.approx(100 * 1.6 / VDD, abs=1e-9)


def test_clk_swing_ringing_at_the_rails():
    # clean plateaus at the rails with overshoot at every edge give 100%, not the overshoot's 123%
    t = time_axis()
    edges = regular_edges()
    count = len(edges)
    clk = ringing_clock(t, edges, np.zeros(count), np.full(count, VDD))
    assert np.ptp(clk) / VDD > 1.2
    found = measure.clk_swing_pct(t, clk, VDD, 2.2e-6, STOP)
    assert found == pytest.approx(100.0, abs=1e-9)


def test_clk_swing_glitching_clock_short_of_the_rails():
    t = time_axis()
    edges = regular_edges()
    count = len(edges)
    # plateaus at 0.3 and 1.45 V, glitches to both rails and beyond inside every half
    spikes = [(edge + offset, value) for edge in edges
              for offset, value in ((60e-9, VDD), (75e-9, -0.05), (300e-9, 0.0), (330e-9, VDD + 0.1))]
    clk = ringing_clock(t, edges, np.full(count, 0.3), np.full(count, 1.45), spikes=spikes)
    noisy = clk + np.random.default_rng(5).normal(0.0, 1e-3, len(t))
    window = (t >= 2.2e-6)
    assert np.min(noisy[window]) < 0 and np.max(noisy[window]) > VDD
    found = measure.clk_swing_pct(t, noisy, VDD, 2.2e-6, STOP)
    assert found == pytest.approx(100 * (1.45 - 0.3) / VDD, abs=0.3)
    assert found < 70


@pytest.mark.parametrize("bad", [4, 8])
def test_clk_swing_one_short_period(bad):
    t = time_axis()
    edges = regular_edges()
    count = len(edges)
    highs = np.full(count, VDD)
    lows = np.zeros(count)
    # the window holds periods 4 to 8; the bad one overshoots to both rails but sits at 0.4 and 1.2 V
    highs[bad] = 1.2
    lows[bad + 1] = 0.4
    clk = ringing_clock(t, edges, lows, highs)
    found = measure.clk_swing_pct(t, clk, VDD, edges[4] - 1e-9, edges[9] + 1e-9)
    assert found == pytest.approx(100 * (1.2 - 0.4) / VDD, abs=1e-9)


@pytest.mark.parametrize("garble, message", [
    (lambda t, clk: (t, np.where(t > 3e-6, np.nan, clk)), "NaN"),
    (lambda t, clk: (t, clk[:-1]), "one length"),
    (lambda t, clk: (t[::-1], clk), "does not increase"),
    (lambda t, clk: (t, np.where(t > 2.6e-6, VDD, clk)), "rising edges"),
    (lambda t, clk: (t[:1], clk[:1]), "fewer than two"),
])
def test_clk_swing_garbled_input(garble, message):
    t = time_axis()
    clk = clock(t, regular_edges())
    with pytest.raises(MeasureError, match=message):
        measure.clk_swing_pct(*garble(t, clk), VDD, 2.2e-6, STOP)


@pytest.mark.parametrize("vdd", [np.nan, np.inf, -1.8])
def test_clk_swing_bad_vdd(vdd):
    t = time_axis()
    with pytest.raises(MeasureError, match="vdd"):
        measure.clk_swing_pct(t, clock(t, regular_edges()), vdd, 2.2e-6, STOP)


def test_clk_swing_window_outside_data():
    t = time_axis()
    with pytest.raises(MeasureError, match="outside the data"):
        measure.clk_swing_pct(t, clock(t, regular_edges()), VDD, 2.2e-6, STOP + 1e-6)


# Wake-up

RELEASE = 0.2e-6
WAKE_STOP = 6.5e-6


def wake_edges(periods, final=PERIOD, stop=WAKE_STOP, first_delay=50e-9, release=RELEASE):
    edges = [release + first_delay]
    for period in periods:
        edges.append(edges[-1] + period)
    while edges[-1] + final < stop:
        edges.append(edges[-1] + final)
    return np.array(edges)


SLOW_START = [800e-9, 700e-9, 600e-9, 540e-9, 512e-9, 504e-9]


def test_settle_known():
    t = time_axis(WAKE_STOP)
    clk = clock(t, wake_edges(SLOW_START))
    found = measure.settle(t, clk, VDD / 2, RELEASE, 4.5e-6, WAKE_STOP)
    # 512 ns is the first period within 3% of 500 ns, 504 ns the first within 1%
    assert found == pytest.approx(50e-9 + sum(SLOW_START[:5]), abs=1e-12)
    found = measure.settle(t, clk, VDD / 2, RELEASE, 4.5e-6, WAKE_STOP, tolerance=0.01)
    assert found == pytest.approx(50e-9 + sum(SLOW_START), abs=1e-12)


def test_settle_counts_from_release():
    t = time_axis(WAKE_STOP)
    # a settled period that ends before the release does not count
    release = 1.0e-6
    edges = np.concatenate([[0.1e-6, 0.6e-6], wake_edges(SLOW_START, release=release)])
    clk = clock(t, edges)
    found = measure.settle(t, clk, VDD / 2, release, 4.5e-6, WAKE_STOP)
    assert found == pytest.approx(50e-9 + sum(SLOW_START[:5]), abs=1e-12)


def test_settle_oscillator_stops_after_three_periods():
    t = time_axis(WAKE_STOP)
    edges = RELEASE + 50e-9 + PERIOD * np.arange(4)
    clk = clock(t, edges)
    with pytest.raises(MeasureError, match="final window"):
        measure.settle(t, clk, VDD / 2, RELEASE, 4.5e-6, WAKE_STOP)


def test_settle_oscillator_stops_in_final_window():
    t = time_axis(WAKE_STOP)
    # three periods in the final window, the last edge 1.25 us before its end
    edges = RELEASE + 50e-9 + PERIOD * np.arange(11)
    clk = clock(t, edges)
    assert edges[-1] == pytest.approx(5.25e-6)
    with pytest.raises(MeasureError, match="stopped"):
        measure.settle(t, clk, VDD / 2, RELEASE, 3.5e-6, WAKE_STOP)


def test_settle_needs_three_final_periods():
    t = time_axis(WAKE_STOP)
    edges = wake_edges(SLOW_START, final=800e-9)
    clk = clock(t, edges)
    assert len(edges[(edges >= 4.5e-6) & (edges <= WAKE_STOP)]) == 3
    with pytest.raises(MeasureError, match="3 needed"):
        measure.settle(t, clk, VDD / 2, RELEASE, 4.5e-6, WAKE_STOP)


def test_settle_never_settles():
    t = time_axis(WAKE_STOP)
    edges = [RELEASE + 50e-9]
    while edges[-1] + 600e-9 < WAKE_STOP:
        edges.append(edges[-1] + (500e-9 if len(edges) % 2 else 600e-9))
    clk = clock(t, edges)
    with pytest.raises(MeasureError, match="within 3%"):
        measure.settle(t, clk, VDD / 2, RELEASE, 4.0e-6, WAKE_STOP)


def test_settle_flat_clk():
    t = time_axis(WAKE_STOP)
    with pytest.raises(MeasureError, match="flat"):
        measure.settle(t, np.zeros_like(t), VDD / 2, RELEASE, 4.5e-6, WAKE_STOP)


def test_settle_window_without_data():
    t = time_axis(5e-6)
    clk = clock(t, wake_edges(SLOW_START, stop=5e-6))
    with pytest.raises(MeasureError, match="outside the data"):
        measure.settle(t, clk, VDD / 2, RELEASE, 4.5e-6, WAKE_STOP)


# Trim

def frequencies_from_steps(first, steps_pct):
    values = [first]
    for step in steps_pct:
        values.append(values[-1] * (1 + step / 100))
    return values


@pytest.mark.parametrize("steps", [
    [3.9, 3.0, 3.1, 3.2, 3.3, 3.4, 2.1],
    [2.1, 3.0, 3.1, 3.2, 3.3, 3.4, 3.9],
])
def test_trim_worst_steps_first_and_last(steps):
    frequencies = frequencies_from_steps(1.80e6, steps)
    figures = measure.trim_figures(frequencies, 2.0e6)
    assert figures["step_min_pct"] == pytest.approx(2.1, abs=1e-9)
    assert figures["step_max_pct"] == pytest.approx(3.9, abs=1e-9)
    assert figures["monotonic"] == 1
    best = int(np.argmin(np.abs(np.array(frequencies) - 2.0e6)))
    assert figures["best_code"] == best
    assert figures["err_pct"] == pytest.approx(abs(frequencies[best] / 2.0e6 - 1) * 100, abs=1e-9)


def test_trim_known_best():
    frequencies = [1.85e6, 1.90e6, 1.96e6, 2.03e6, 2.09e6, 2.15e6, 2.22e6, 2.29e6]
    figures = measure.trim_figures(frequencies, 2.0e6)
    assert figures["best_code"] == 3
    assert figures["err_pct"] == pytest.approx(1.5, abs=1e-9)
    # a target above every code picks code 7, with its error positive
    figures = measure.trim_figures(frequencies, 2.5e6)
    assert figures["best_code"] == 7
    assert figures["err_pct"] == pytest.approx(8.4, abs=1e-9)


@pytest.mark.parametrize("falling", [0, 6])
def test_trim_falling_step(falling):
    steps = [3.0] * 7
    steps[falling] = -1.5
    figures = measure.trim_figures(frequencies_from_steps(1.80e6, steps), 2.0e6)
    assert figures["step_min_pct"] == pytest.approx(-1.5, abs=1e-9)
    assert figures["step_max_pct"] == pytest.approx(3.0, abs=1e-9)
    assert figures["monotonic"] == 0


def test_trim_flat_step_is_not_monotonic():
    frequencies = frequencies_from_steps(1.80e6, [3.0, 3.0, 0.0, 3.0, 3.0, 3.0, 3.0])
    assert measure.trim_figures(frequencies, 2.0e6)["monotonic"] == 0


def test_trim_mapping():
    frequencies = frequencies_from_steps(1.80e6, [3.0] * 7)
    by_code = {code: value for code, value in reversed(list(enumerate(frequencies)))}
    assert measure.trim_figures(by_code, 2.0e6) == measure.trim_figures(frequencies, 2.0e6)


@pytest.mark.parametrize("frequencies", [
    [2.0e6] * 7,
    [2.0e6] * 7 + [np.nan],
    [2.0e6] * 7 + [0.0],
    {code: 2.0e6 for code in range(1, 9)},
])
def test_trim_bad_input(frequencies):
    with pytest.raises(MeasureError):
        measure.trim_figures(frequencies, 2.0e6)


# Headroom

def branch_current(v, knee_low, knee_high, current=10e-6, curvature=4.0):
    """Flat current that droops quadratically outside its corners.

    The corners sit 0.05 V inside the knees, where the droop reaches exactly 1%.
    """
    corner_low = knee_low + 0.05
    corner_high = knee_high - 0.05
    droop = curvature * (np.clip(corner_low - v, 0, None) ** 2 + np.clip(v - corner_high, 0, None) ** 2)
    return current * (1 - droop)


@pytest.mark.parametrize("knee_low, knee_high", [(0.50, 1.10), (0.30, 0.90)])
def test_knee_nearer_side(knee_low, knee_high):
    v = np.linspace(0.0, 1.4, 1401)
    low, high = measure.knee(v, branch_current(v, knee_low, knee_high))
    assert low == pytest.approx(knee_low, abs=1e-4)
    assert high == pytest.approx(knee_high, abs=1e-4)


def test_knee_sign_and_direction():
    v = np.linspace(0.0, 1.4, 1401)
    current = branch_current(v, 0.32, 1.06)
    for sweep, values in [(v, -current), (v[::-1], current[::-1]), (v[::-1], -current[::-1])]:
        low, high = measure.knee(sweep, values)
        assert low == pytest.approx(0.32, abs=1e-4)
        assert high == pytest.approx(1.06, abs=1e-4)


def test_knee_rising_current():
    v = np.linspace(0.0, 1.4, 1401)
    # a current that grows past its corners leaves the band upwards
    current = 2e-6 * (1 + 4.0 * np.clip(0.45 - v, 0, None) ** 2 + 4.0 * np.clip(v - 1.0, 0, None) ** 2)
    low, high = measure.knee(v, current)
    assert low == pytest.approx(0.40, abs=1e-4)
    assert high == pytest.approx(1.05, abs=1e-4)


def test_knee_slope_inside_band():
    v = np.linspace(0.0, 1.4, 1401)
    # a plain slope leaves the 1% band only where it has moved 1% from its value at 0.70 V
    current = 10e-6 * (1 + 0.005 * (v - 0.7))
    with pytest.raises(MeasureError, match="does not reach"):
        measure.knee(v, current)
    current = 10e-6 * (1 + 0.02 * (v - 0.7))
    low, high = measure.knee(v, current)
    assert low == pytest.approx(0.2, abs=1e-6)
    assert high == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("start, stop, message", [
    (0.40, 1.4, "low knee"),
    (0.0, 1.0, "high knee"),
    (0.75, 1.4, "outside the sweep"),
])
def test_knee_sweep_too_short(start, stop, message):
    v = np.linspace(start, stop, 201)
    with pytest.raises(MeasureError, match=message):
        measure.knee(v, branch_current(v, 0.32, 1.06))


def test_knee_bad_input():
    v = np.linspace(0.0, 1.4, 141)
    with pytest.raises(MeasureError, match="zero"):
        measure.knee(v, np.where(np.abs(v - 0.7) < 0.2, 0.0, 1e-6))
    with pytest.raises(MeasureError, match="monotonic"):
        measure.knee(np.concatenate([v, v[::-1]]), np.ones(2 * len(v)))
    with pytest.raises(MeasureError, match="NaN"):
        measure.knee(v, np.where(v > 1.2, np.nan, 1e-6))


def test_knee_open_ended():
    v = np.linspace(0.0, 1.4, 1401)
    # an NMOS-like branch: it droops at the low end and stays flat up to the sweep's end
    current = branch_current(v, 0.32, 5.0)
    low, high = measure.knee(v, current, open_ended=True)
    assert low == pytest.approx(0.32, abs=1e-4)
    assert high is None
    low, high = measure.knee(v, branch_current(v, -5.0, 1.06), open_ended=True)
    assert low is None
    assert high == pytest.approx(1.06, abs=1e-4)
    with pytest.raises(MeasureError, match="high knee"):
        measure.knee(v, current)


# Averages and steps

def test_average_known():
    t = np.linspace(0.0, 1e-6, 1001)
    assert measure.average(t, 5e-6 + 2e-6 * np.sin(2 * np.pi * t / 1e-6)) == pytest.approx(5e-6, rel=1e-6)
    # a constant current is a valid input here, unlike a flat clock
    assert measure.average(t, np.full_like(t, 3e-6)) == pytest.approx(3e-6)
    ramp = t / 1e-6
    assert measure.average(t, ramp) == pytest.approx(0.5)


def test_average_bad_input():
    with pytest.raises(MeasureError):
        measure.average([0.0], [1.0])
    with pytest.raises(MeasureError, match="NaN"):
        measure.average([0.0, 1.0, 2.0], [1.0, np.nan, 1.0])


@pytest.mark.parametrize("step", [-0.006, 0.004])
def test_reversal_step_known(step):
    t = np.linspace(0.0, 500e-9, 5001)
    t_reversal = 250e-9
    # rising at 2.5 mV/ns, then falling at 2.0 mV/ns after a step
    rising = 0.4 + 2.5e6 * t
    falling = 0.4 + 2.5e6 * t_reversal + step - 2.0e6 * (t - t_reversal)
    ramp = np.where(t < t_reversal, rising, falling)
    assert measure.reversal_step(t, ramp, t_reversal) == pytest.approx(step, abs=1e-6)


def test_reversal_step_needs_data_on_both_sides():
    t = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(MeasureError, match="fewer than three"):
        measure.reversal_step(t, 0.4 + 2.5e6 * t, 90e-9)


# Whole oscillation

def test_oscillation_known():
    t = time_axis()
    ramp = triangle(t, noise=0.0, reversal_step=0.0)
    clk = clock(t, regular_edges(first=37e-9))
    supply = 60e-6 + 20e-6 * np.sign(np.sin(2 * np.pi * t / PERIOD))
    figures = measure.oscillation(t, ramp, clk, supply, VDD, 2.2e-6)
    assert figures["freq_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.05)
    assert figures["clk_swing_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["power_uw"] == pytest.approx(1e6 * VDD * 60e-6, rel=1e-3)
    assert figures["swing_min_v"] == pytest.approx(HIGH - LOW, abs=1e-3)
    assert figures["swing_max_v"] == pytest.approx(HIGH - LOW, abs=1e-3)


def test_oscillation_swing_worst_both_orders():
    t = time_axis()
    clk = clock(t, regular_edges(first=37e-9))
    supply = np.full_like(t, 50e-6)
    # periods 5 to 9 follow 2.2 us: put the odd top first and then last in that run
    for odd in (5, 8):
        highs = np.full(10, HIGH)
        highs[odd] = 1.05
        figures = measure.oscillation(t, triangle(t, high=highs, noise=0.0, reversal_step=0.0), clk, supply, VDD, 2.2e-6)
        assert figures["swing_max_v"] == pytest.approx(0.65, abs=1e-3)
        assert figures["swing_min_v"] == pytest.approx(0.60, abs=1e-3)


def test_oscillation_too_few_periods():
    t = time_axis()
    clk = clock(t, regular_edges(first=37e-9, stop=3.8e-6))
    with pytest.raises(MeasureError, match="4 needed"):
        measure.oscillation(t, triangle(t), clk, np.full_like(t, 50e-6), VDD, 2.2e-6)


def test_oscillation_edges_before_stop():
    t = time_axis()
    # 500 ns periods up to 4.037 us, then 400 ns ones
    edges = np.concatenate([np.arange(37e-9, 4.1e-6, PERIOD), 4.037e-6 + 400e-9 * np.arange(1, 3)])
    clk = clock(t, edges, high_time=100e-9)
    supply = np.full_like(t, 50e-6)
    ramp = triangle(t, noise=0.0, reversal_step=0.0)

    # the last edge is 63 ns before stop, and the swing's quarter period after it runs past stop
    figures = measure.oscillation(t, ramp, clk, supply, VDD, 2.0e-6, stop=4.1e-6)
    assert figures["freq_mhz"] == pytest.approx(2.0, rel=1e-6)
    assert figures["swing_max_v"] == pytest.approx(HIGH - LOW, abs=1e-3)

    # without stop the fifth edge after 2.3 us is a 400 ns one
    assert measure.oscillation(t, ramp, clk, supply, VDD, 2.3e-6)["freq_mhz"] == pytest.approx(
        1e-6 / 475e-9, rel=1e-6)
    with pytest.raises(MeasureError, match=r"3 CLK periods in \[2\.3e-06, 4\.1e-06\] s, 4 needed"):
        measure.oscillation(t, ramp, clk, supply, VDD, 2.3e-6, stop=4.1e-6)


def test_ramp_slopes_known():
    t = time_axis()
    ramp = triangle(t, noise=0.0, reversal_step=0.0)
    rising, falling = measure.ramp_slopes(t, ramp, 1e-6, 3e-6, 0.5, 0.9)
    assert rising == pytest.approx((HIGH - LOW) / (DUTY * PERIOD), rel=1e-6)
    assert falling == pytest.approx(-(HIGH - LOW) / ((1 - DUTY) * PERIOD), rel=1e-6)


def test_ramp_slopes_band_outside_swing():
    t = time_axis()
    with pytest.raises(MeasureError, match="no full rising and falling"):
        measure.ramp_slopes(t, triangle(t), 1e-6, 3e-6, 1.1, 1.2)
