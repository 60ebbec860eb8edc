import pytest

from redramp import trim

TARGET = 2.0e6
RATIOS = [(26 + code) / 30 for code in range(8)]


def oscillator(frequencies, log):
    def measure(code):
        log.append(code)
        return frequencies[code]
    return measure


def test_prediction_exact_table_keeps_best_code():
    frequencies = [2.3e6 * ratio for ratio in RATIOS]
    log = []
    code, measured = trim.trim(oscillator(frequencies, log), RATIOS, TARGET)
    best = min(range(8), key=lambda k: abs(frequencies[k] - TARGET))
    assert code == best == 0
    assert log[0] == 4
    assert len(log) == 3


def test_wrong_prediction_is_caught_by_the_neighbour():
    # the real steps are smaller than the table's, so the table predicts one code too far
    frequencies = [2.15e6 * (1 + 0.6 * (ratio - 1)) for ratio in RATIOS]
    log = []
    code, _ = trim.trim(oscillator(frequencies, log), RATIOS, TARGET)
    best = min(range(8), key=lambda k: abs(frequencies[k] - TARGET))
    assert code == best
    assert best not in (0, 4)


def test_slow_part_goes_up_and_stops_at_code_7():
    frequencies = [1.5e6 * ratio for ratio in RATIOS]
    log = []
    code, measured = trim.trim(oscillator(frequencies, log), RATIOS, TARGET)
    assert code == 7
    assert sorted(measured) == [4, 7]
    assert not trim.within(measured[7], TARGET)


def test_prediction_at_the_start_code_measures_one_neighbour():
    frequencies = [2.0e6 * ratio for ratio in RATIOS]
    log = []
    code, measured = trim.trim(oscillator(frequencies, log), RATIOS, TARGET)
    assert code == 4
    assert log == [4, 3] or log == [4, 5]


def test_tie_goes_to_the_lower_code():
    frequencies = [1.9e6, 1.94e6, 1.97e6, 1.99e6, 2.01e6, 2.05e6, 2.09e6, 2.12e6]
    code, _ = trim.trim(oscillator(frequencies, []), [f / frequencies[4] for f in frequencies], TARGET)
    assert code == 3


def test_window():
    assert trim.within(2.06e6, TARGET)
    assert not trim.within(2.0601e6, TARGET)
    assert trim.within(1.94e6, TARGET)
    assert not trim.within(1.9399e6, TARGET)


def test_short_table_fails():
    with pytest.raises(trim.TrimError):
        trim.predict(2e6, RATIOS[:7], TARGET)
