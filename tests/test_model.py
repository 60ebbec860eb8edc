import math

import pytest

from redramp import model
from redramp.model import ModelError

C = 4.1e-12
VH, VL = 1.0, 0.4
I = 10e-6


def parameters(**changes):
    values = {
        "capacitance": [C] * 8,
        "high": VH,
        "low": VL,
        "charge": [I] * 8,
        "discharge": [I] * 8,
        "delay_high": [0.0] * 8,
        "delay_low": [0.0] * 8,
        "step_top": [0.0] * 8,
        "step_bottom": [0.0] * 8,
    }
    values.update(changes)
    return model.Parameters.from_mapping(values)


# The period equation

def test_equal_currents_and_no_delay_give_two_ramps():
    assert model.period(parameters(), 3) == pytest.approx(2 * C * (VH - VL) / I, rel=1e-12)


def test_unequal_currents_give_each_ramp_its_own_time():
    p = parameters(charge=[8e-6] * 8, discharge=[12e-6] * 8)
    assert model.period(p, 0) == pytest.approx(C * 0.6 / 8e-6 + C * 0.6 / 12e-6, rel=1e-12)


def test_delays_with_equal_currents_add_twice_each():
    p = parameters(delay_high=[5e-9] * 8, delay_low=[7e-9] * 8)
    assert model.period(p, 0) == pytest.approx(2 * C * 0.6 / I + 2 * (5e-9 + 7e-9), rel=1e-12)


def test_each_delay_is_taken_back_by_the_other_ramp():
    # overshoot at the top is Ich tdH / C, and the discharge takes it back at Idis / C
    p = parameters(charge=[10e-6] * 8, discharge=[5e-6] * 8, delay_high=[4e-9] * 8, delay_low=[6e-9] * 8)
    ramps = C * 0.6 / 10e-6 + C * 0.6 / 5e-6
    expected = ramps + 4e-9 * (1 + 2.0) + 6e-9 * (1 + 0.5)
    assert model.period(p, 5) == pytest.approx(expected, rel=1e-12)


def test_swapped_currents_give_the_same_period_with_equal_delays():
    first = parameters(charge=[9e-6] * 8, discharge=[11e-6] * 8, delay_high=[6e-9] * 8, delay_low=[6e-9] * 8)
    second = parameters(charge=[11e-6] * 8, discharge=[9e-6] * 8, delay_high=[6e-9] * 8, delay_low=[6e-9] * 8)
    assert model.period(first, 2) == pytest.approx(model.period(second, 2), rel=1e-12)


def test_swapped_currents_differ_with_unequal_delays():
    first = parameters(charge=[9e-6] * 8, discharge=[11e-6] * 8, delay_high=[4e-9] * 8, delay_low=[8e-9] * 8)
    second = parameters(charge=[11e-6] * 8, discharge=[9e-6] * 8, delay_high=[4e-9] * 8, delay_low=[8e-9] * 8)
    assert abs(model.period(first, 2) - model.period(second, 2)) > 1e-10


def test_upward_step_at_the_top_lengthens_the_fall():
    p = parameters(charge=[8e-6] * 8, discharge=[12e-6] * 8, step_top=[3e-3] * 8)
    plain = parameters(charge=[8e-6] * 8, discharge=[12e-6] * 8)
    assert model.period(p, 1) - model.period(plain, 1) == pytest.approx(C * 3e-3 / 12e-6, rel=1e-9)


def test_downward_step_at_the_top_shortens_the_fall():
    p = parameters(charge=[8e-6] * 8, discharge=[12e-6] * 8, step_top=[-3e-3] * 8)
    plain = parameters(charge=[8e-6] * 8, discharge=[12e-6] * 8)
    assert model.period(p, 1) - model.period(plain, 1) == pytest.approx(-C * 3e-3 / 12e-6, rel=1e-9)


def test_upward_step_at_the_bottom_shortens_the_rise():
    p = parameters(charge=[8e-6] * 8, discharge=[12e-6] * 8, step_bottom=[2e-3] * 8)
    plain = parameters(charge=[8e-6] * 8, discharge=[12e-6] * 8)
    assert model.period(p, 1) - model.period(plain, 1) == pytest.approx(-C * 2e-3 / 8e-6, rel=1e-9)


def test_each_code_uses_its_own_values():
    charge = [9e-6 + k * 0.35e-6 for k in range(8)]
    p = parameters(charge=charge, discharge=charge)
    for code in range(8):
        assert model.period(p, code) == pytest.approx(2 * C * 0.6 / charge[code], rel=1e-12)
    assert model.frequencies(p)[7] == pytest.approx(charge[7] / (2 * C * 0.6), rel=1e-12)


def test_code_outside_the_range_fails():
    with pytest.raises(ModelError):
        model.period(parameters(), 8)


# Parameters

def test_missing_parameter_fails():
    values = {"capacitance": [C] * 8, "high": VH, "low": VL, "charge": [I] * 8, "discharge": [I] * 8,
              "delay_high": [0.0] * 8, "delay_low": [0.0] * 8, "step_top": [0.0] * 8}
    with pytest.raises(ModelError, match="step_bottom"):
        model.Parameters.from_mapping(values)


def test_missing_code_fails():
    with pytest.raises(ModelError, match="charge"):
        parameters(charge=[I] * 7)


@pytest.mark.parametrize("change", [
    {"discharge": [I] * 7 + [0.0]},
    {"capacitance": [C] * 7 + [-C]},
    {"delay_low": [0.0] * 7 + [math.nan]},
    {"high": 0.3},
    {"capacitance": C},
])
def test_impossible_parameter_fails(change):
    with pytest.raises(ModelError):
        parameters(**change)


# Trim helpers

def test_best_code_is_nearest_in_both_orders():
    assert model.best_code([1.90e6, 1.95e6, 1.99e6, 2.02e6, 2.06e6, 2.10e6, 2.14e6, 2.18e6]) == 2
    assert model.best_code([2.18e6, 2.14e6, 2.10e6, 2.06e6, 2.02e6, 1.99e6, 1.95e6, 1.90e6]) == 5


def test_best_code_tie_goes_to_the_lower_code():
    assert model.best_code([1.90e6, 1.98e6, 2.02e6, 2.06e6, 2.10e6, 2.14e6, 2.18e6, 2.22e6]) == 1


def test_best_code_needs_eight_frequencies():
    with pytest.raises(ModelError):
        model.best_code([2.0e6] * 7)


def test_step_table_is_over_code_four():
    frequencies = [1.6e6, 1.7e6, 1.8e6, 1.9e6, 2.0e6, 2.1e6, 2.2e6, 2.3e6]
    assert model.step_table(frequencies) == [819, 870, 922, 973, 1024, 1075, 1126, 1178]
