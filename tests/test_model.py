"""Converter transfer model."""

import math

import pytest

from bunvic import MeasurementError
from bunvic.model import Bank, Converter, Ramp, ramp_average
from bunvic.search import search

CAPACITANCE = 25e-12


def ramp(delay_high=0.0, delay_low=0.0, high=0.7, low=0.3):
    return Ramp(CAPACITANCE, CAPACITANCE, high, low, delay_high, delay_low)


def test_period_without_delay():
    # 2 C dV / I at equal currents
    assert ramp().period(15e-6, 15e-6) == pytest.approx(2 * CAPACITANCE * 0.4 / 15e-6, rel=1e-12)
    assert ramp().frequency(15e-6, 15e-6) == pytest.approx(750e3, rel=1e-12)


def test_period_adds_twice_each_delay_at_equal_currents():
    base = ramp().period(15e-6, 15e-6)
    assert ramp(10e-9, 5e-9).period(15e-6, 15e-6) == pytest.approx(base + 30e-9, rel=1e-12)


def test_unequal_currents_in_both_orders():
    # Charge slower than discharge: the high crossing overshoots at the charge slope
    slow_charge = ramp(delay_high=10e-9).period(10e-6, 20e-6)
    assert slow_charge == pytest.approx(CAPACITANCE * 0.4 * (1 / 10e-6 + 1 / 20e-6) + 15e-9, rel=1e-12)

    # The same currents swapped give the other overshoot
    slow_discharge = ramp(delay_high=10e-9).period(20e-6, 10e-6)
    assert slow_discharge == pytest.approx(CAPACITANCE * 0.4 * (1 / 10e-6 + 1 / 20e-6) + 30e-9, rel=1e-12)

    # The low delay weighs the other way round
    assert ramp(delay_low=10e-9).period(10e-6, 20e-6) == pytest.approx(slow_discharge, rel=1e-12)
    assert ramp(delay_low=10e-9).period(20e-6, 10e-6) == pytest.approx(slow_charge, rel=1e-12)


def test_each_capacitance_sets_its_own_ramp():
    # A larger capacitance while charging lengthens only the charging ramp
    heavier = Ramp(2 * CAPACITANCE, CAPACITANCE, 0.7, 0.3, 0.0, 0.0)
    assert heavier.period(10e-6, 20e-6) == pytest.approx(0.4 * CAPACITANCE * (2 / 10e-6 + 1 / 20e-6), rel=1e-12)
    swapped = Ramp(CAPACITANCE, 2 * CAPACITANCE, 0.7, 0.3, 0.0, 0.0)
    assert swapped.period(10e-6, 20e-6) == pytest.approx(0.4 * CAPACITANCE * (1 / 10e-6 + 2 / 20e-6), rel=1e-12)


def test_swing_sets_the_period():
    assert ramp(high=0.8).period(15e-6, 15e-6) == pytest.approx(1.25 * ramp().period(15e-6, 15e-6), rel=1e-12)


def test_bank_from_single_bit_codes():
    unit = 0.25e-6
    bank = Bank.from_codes({0: 45 * unit, 1: 46 * unit, 2: 47 * unit, 4: 49 * unit, 8: 53 * unit, 16: 61 * unit})
    assert bank.current(0) == pytest.approx(45 * unit)
    assert bank.current(31) == pytest.approx(76 * unit)
    assert bank.current(21) == pytest.approx(66 * unit)
    assert bank.scaled(2.0).current(5) == pytest.approx(100 * unit)


def test_bank_keeps_a_heavy_bit():
    # A bit 3 that weighs 9 units shows at every code that sets it
    unit = 1e-6
    bank = Bank.from_codes({0: 45 * unit, 1: 46 * unit, 2: 47 * unit, 4: 49 * unit, 8: 54 * unit, 16: 61 * unit})
    assert bank.current(7) == pytest.approx(52 * unit)
    assert bank.current(8) == pytest.approx(54 * unit)


def test_search_on_the_model_lands_near_the_target():
    unit = 15e-6 / 60
    currents = {0: 45 * unit, 1: 46 * unit, 2: 47 * unit, 4: 49 * unit, 8: 53 * unit, 16: 61 * unit}
    bank = Bank.from_codes(currents).scaled(0.93)
    converter = Converter(bank, bank, Ramp(26e-12, 26e-12, 0.7, 0.3, 8e-9, 8e-9))
    result = search(converter.period)
    assert abs(converter.frequency(result.code) / 720e3 - 1) < 0.012
    assert converter.frequency(result.code + 1) > converter.frequency(result.code)


def test_ramp_average_of_a_constant():
    assert ramp_average([15e-6, 15e-6, 15e-6]) == pytest.approx(15e-6, rel=1e-12)


def test_ramp_average_of_a_slope():
    # Exact time over the swing for I = 10 uA + k V is the log integral
    low, high = 10e-6, 14e-6
    exact = (high - low) / math.log(high / low)
    assert ramp_average([low, (low + high) / 2, high]) == pytest.approx(exact, rel=2e-4)


@pytest.mark.parametrize("charge, discharge", [(0.0, 15e-6), (15e-6, -1e-6), (float("nan"), 15e-6), (15e-6, float("inf"))])
def test_garbled_currents_fail(charge, discharge):
    with pytest.raises(MeasurementError):
        ramp().period(charge, discharge)


def test_reversed_thresholds_fail():
    with pytest.raises(MeasurementError):
        Ramp(CAPACITANCE, CAPACITANCE, 0.3, 0.7, 0.0, 0.0)


def test_negative_delay_fails():
    with pytest.raises(MeasurementError):
        Ramp(CAPACITANCE, CAPACITANCE, 0.7, 0.3, -1e-9, 0.0)


def test_missing_bank_code_fails():
    with pytest.raises(MeasurementError):
        Bank.from_codes({0: 1e-6, 1: 1.1e-6, 2: 1.2e-6, 4: 1.4e-6, 8: 1.8e-6})


def test_code_out_of_range_fails():
    bank = Bank(1e-6, (1e-7,) * 5)
    with pytest.raises(MeasurementError):
        bank.current(32)


def test_ramp_average_needs_three_points():
    with pytest.raises(MeasurementError):
        ramp_average([1e-6, 2e-6])
