"""Time windows of the benches, in periods of the part's target frequency (SIGNOFF_FCLK).

The decks write the same windows as .param expressions of fclk.
"""

import os

# PD falls at 0.2 us in every whole-circuit bench
RELEASE = 0.2005e-6


def target():
    """The part's target frequency in Hz, from the corner's fclk parameter."""
    try:
        return float(os.environ["SIGNOFF_FCLK"])
    except (KeyError, ValueError):
        raise RuntimeError("SIGNOFF_FCLK is not set to a number: run this bench through signoff") from None


def osc(fclk):
    """Start and stop of the osc bench's measurement: four periods to settle, then 6.4 periods."""
    start = 0.2e-6 + 4 / fclk
    return start, start + 6.4 / fclk


def wake_final(fclk):
    """The wake bench's final window, which holds three whole periods of up to 1.25 target periods."""
    start = 2.5e-6 + 4 / fclk
    return start, start + 5 / fclk


def wake_pulse(fclk):
    return 1 / fclk


def core_edges(fclk):
    """CHGB edges of the core bench's square wave after the bias has settled: (top, bottom) reversals."""
    period = 1 / fclk
    first = 0.2e-6 + period / 2 + 2 * period + 0.1e-9
    top = (first, first + period)
    bottom = tuple(edge + period / 2 + 0.2e-9 for edge in top)
    return top, bottom


def core_slopes(fclk):
    """Window over which the core bench fits the two slopes."""
    return 0.2e-6 + 2 / fclk, 0.2e-6 + 4.6 / fclk


def trim(fclk, codes=8):
    """The trim bench's one transient: for each code, the time that TRIM steps to it and its window.

    The first code settles like the osc bench; each later code gets one target period to settle
    after TRIM steps, then 6.4 periods of measurement. On the 2 MHz trim at typ and the 4 MHz trim at
    slow_cold, a code's frequency measured from one period on came within 0.03% of that from two on.
    """
    steps, windows_ = [0.0], []
    start = osc(fclk)[0]
    for code in range(codes):
        stop = start + 6.4 / fclk
        windows_.append((start, stop))
        if code < codes - 1:
            steps.append(stop)
            start = stop + 1 / fclk
    return steps, windows_
