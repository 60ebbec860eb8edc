"""The benches' time windows against the 2 MHz part's, and their scaling with the target frequency."""

import pytest

from redramp import windows


def test_osc_window_at_2mhz():
    start, stop = windows.osc(2e6)
    assert start == pytest.approx(2.2e-6)
    assert stop == pytest.approx(5.4e-6)


def test_wake_windows_at_2mhz():
    assert windows.wake_final(2e6) == pytest.approx((4.5e-6, 7.0e-6))
    assert windows.wake_pulse(2e6) == pytest.approx(0.5e-6)


def test_core_edges_at_2mhz():
    top, bottom = windows.core_edges(2e6)
    assert top == pytest.approx((1.4501e-6, 1.9501e-6))
    assert bottom == pytest.approx((1.7003e-6, 2.2003e-6))


@pytest.mark.parametrize("fclk", [1e6, 4e6])
def test_windows_hold_the_same_number_of_periods(fclk):
    start, stop = windows.osc(fclk)
    assert (stop - start) * fclk == pytest.approx(6.4)
    final_start, final_stop = windows.wake_final(fclk)
    assert (final_stop - final_start) * fclk == pytest.approx(5)


def test_trim_codes_follow_each_other():
    steps, code_windows = windows.trim(2e6)
    assert len(steps) == len(code_windows) == 8
    assert code_windows[0] == pytest.approx(windows.osc(2e6))
    for code in range(1, 8):
        assert steps[code] == pytest.approx(code_windows[code - 1][1])
        assert code_windows[code][0] - steps[code] == pytest.approx(0.5e-6)
        assert code_windows[code][1] - code_windows[code][0] == pytest.approx(3.2e-6)


def test_target_needs_fclk(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    with pytest.raises(RuntimeError):
        windows.target()
    monkeypatch.setenv("SIGNOFF_FCLK", "4e6")
    assert windows.target() == 4e6
