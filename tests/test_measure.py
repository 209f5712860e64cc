"""Period, frequency, jitter and linearity."""

import numpy as np
import pytest

from bunvic import MeasurementError
from bunvic.measure import (
    cycle_jitter_pct,
    error_pct,
    file_edges,
    file_frequency,
    frequency,
    gain_ratio,
    linearity,
    period,
    period_jitter_pct,
    periods,
    worst_signed,
    worst_signed_entry,
)

PERIOD = 1.0 / 720e3
INPUTS = 0.1 + 0.1875 * np.arange(9)


def test_period_of_known_edges():
    edges = 3e-6 + PERIOD * np.arange(12)
    assert period(edges) == pytest.approx(PERIOD, rel=1e-12)
    assert frequency(edges) == pytest.approx(720e3, rel=1e-12)
    np.testing.assert_allclose(periods(edges), PERIOD, rtol=1e-9)


def test_period_is_mean_over_whole_periods():
    edges = np.array([0.0, 1.0, 3.0, 4.0, 8.0])
    assert period(edges) == pytest.approx(2.0)
    assert period(edges, skip=1) == pytest.approx(7.0 / 3.0)
    assert period(edges, skip=1, count=3) == pytest.approx(1.5)


def test_square_file_frequency(cases):
    for direction in ("rising", "falling"):
        value = file_frequency(cases / "square_720k.txt", 0.9, direction=direction)
        assert value == pytest.approx(720e3, rel=1e-9)


def test_both_directions_halve_the_period(cases):
    edges = file_edges(cases / "square_720k.txt", 0.9, direction="both")
    assert frequency(edges) != pytest.approx(720e3, rel=0.1)


def test_settling_skip(cases):
    rising = file_edges(cases / "settling_720k.txt", 0.9, "rising")
    falling = file_edges(cases / "settling_720k.txt", 0.9, "falling")

    # Rises at 0.3, 2.3 and 4.0 us, each crossing 5 ns in
    assert period(rising, count=3) == pytest.approx((4.0e-6 - 0.3e-6) / 2, rel=1e-9)
    assert frequency(rising, skip=2) == pytest.approx(720e3, rel=1e-9)
    assert frequency(rising, skip=1) != pytest.approx(720e3, rel=1e-3)

    # Falls follow after 0.2 us, 0.25 us and then 30% of a period, each crossing 10 ns in
    expected = ((4.0e-6 + 0.3 * PERIOD) - (0.3e-6 + 0.2e-6)) / 2
    assert period(falling, count=3) == pytest.approx(expected, rel=1e-9)
    assert period(falling, count=3) != pytest.approx(period(rising, count=3), rel=1e-3)


@pytest.mark.parametrize(
    "skip, count",
    [(0, 17), (15, None), (14, 3), (16, None)],
    ids=["count beyond the edges", "one edge left", "count past the end", "none left"],
)
def test_too_few_edges_fail(cases, skip, count):
    edges = file_edges(cases / "settling_720k.txt", 0.9)
    assert edges.size == 16
    with pytest.raises(MeasurementError, match="needed"):
        period(edges, skip=skip, count=count)


@pytest.mark.parametrize(
    "edges, skip, count",
    [([0.0, 2.0, 1.0], 0, None), ([0.0, np.nan, 2.0], 0, None), ([0.0, 1.0, 2.0], -1, None), ([0.0, 1.0, 2.0], 0, 1)],
    ids=["out of order", "nan", "negative skip", "count of one"],
)
def test_bad_edges_fail(edges, skip, count):
    with pytest.raises(MeasurementError):
        period(edges, skip=skip, count=count)


def test_alternating_jitter(cases):
    edges = file_edges(cases / "alternating_720k.txt", 0.9)
    assert edges.size == 41

    # Periods of 1.002 and 0.998 times the mean deviate by 0.2% and differ by 0.4%
    assert period(edges) == pytest.approx(PERIOD, rel=1e-9)
    assert period_jitter_pct(edges) == pytest.approx(0.2, rel=1e-5)
    assert cycle_jitter_pct(edges) == pytest.approx(0.4, rel=1e-5)


def test_jitter_of_clean_edges_is_zero(cases):
    edges = file_edges(cases / "square_720k.txt", 0.9)
    assert period_jitter_pct(edges) < 1e-4
    assert cycle_jitter_pct(edges) < 1e-4


def test_jitter_needs_two_periods():
    with pytest.raises(MeasurementError, match="3 needed"):
        period_jitter_pct([0.0, 1.0])
    with pytest.raises(MeasurementError, match="3 needed"):
        cycle_jitter_pct([0.0, 1.0, 2.0], skip=1)


def test_linearity_of_a_straight_line():
    result = linearity(INPUTS, 600e3 * INPUTS)
    assert result.err_max_pct == pytest.approx(0.0, abs=1e-9)
    assert result.slope == pytest.approx(600e3)
    assert result.intercept == pytest.approx(0.0, abs=1e-6)


def test_linearity_single_bump():
    frequencies = 600e3 * INPUTS
    frequencies[4] += 9e3

    # Leave 8/9 of a middle bump after the fit, over a 900 kHz span
    result = linearity(INPUTS, frequencies)
    assert result.err_max_pct == pytest.approx(100 * 8e3 / 900e3, rel=1e-9)
    assert result.at_input == pytest.approx(0.85)
    assert result.slope == pytest.approx(600e3, rel=1e-12)
    assert result.deviation_pct[0] == pytest.approx(-100 * 1e3 / 900e3, rel=1e-9)


@pytest.mark.parametrize("low, high, worst_input, worst_sign", [(1e3, 1.5e3, 1.4125, -1), (1.5e3, 1e3, 0.2875, -1)])
def test_linearity_unequal_errors_both_orders(low, high, worst_input, worst_sign):
    # Add second-difference patterns, which leave the fitted line at 600 kHz/V
    pattern = np.zeros(9)
    pattern[0:3] = [low, -2 * low, low]
    pattern[6:9] = [high, -2 * high, high]
    result = linearity(INPUTS, 600e3 * INPUTS + 60e3 + pattern)

    assert result.slope == pytest.approx(600e3, rel=1e-12)
    assert result.intercept == pytest.approx(60e3, rel=1e-9)
    assert result.err_max_pct == pytest.approx(100 * 3e3 / 900e3, rel=1e-9)
    assert result.at_input == pytest.approx(worst_input)
    worst = int(np.argmax(np.abs(result.deviation_pct)))
    assert np.sign(result.deviation_pct[worst]) == worst_sign


def test_linearity_span_of_falling_line():
    frequencies = 1e6 - 600e3 * INPUTS
    frequencies[4] += 9e3
    assert linearity(INPUTS, frequencies).err_max_pct == pytest.approx(100 * 8e3 / 900e3, rel=1e-9)


@pytest.mark.parametrize(
    "inputs, frequencies",
    [([0.1, 1.6], [60e3, 960e3]), ([0.1, 0.1, 1.6], [60e3, 61e3, 960e3]), ([0.1, 0.8, 1.6], [5e5, 5e5, 5e5]), ([0.1, 0.8, 1.6], [6e4, np.nan, 9.6e5])],
    ids=["two points", "repeated input", "flat", "nan"],
)
def test_linearity_refuses(inputs, frequencies):
    with pytest.raises(MeasurementError):
        linearity(inputs, frequencies)


@pytest.mark.parametrize(
    "errors, worst",
    [([0.5, -1.2, 1.0], -1.2), ([-0.5, 1.2, -1.0], 1.2), ([1.2, -0.7], 1.2), ([-0.7, 1.2], 1.2), ([0.7, -1.2], -1.2), ([-1.2, 0.7], -1.2)],
)
def test_worst_signed_keeps_sign(errors, worst):
    assert worst_signed(errors) == worst


def test_worst_signed_tie_keeps_first():
    assert worst_signed([1.0, -1.0]) == 1.0
    assert worst_signed([-1.0, 1.0]) == -1.0


def test_worst_signed_entry():
    assert worst_signed_entry({"cold": -0.8, "hot": 1.1}) == ("hot", 1.1)
    assert worst_signed_entry({"cold": -1.1, "hot": 0.8}) == ("cold", -1.1)
    assert worst_signed({"cold": -1.1, "hot": 0.8}) == -1.1


def test_worst_signed_refuses():
    with pytest.raises(MeasurementError):
        worst_signed([])
    with pytest.raises(MeasurementError):
        worst_signed([0.1, np.nan])


def test_error_pct():
    assert error_pct(727.2, 720.0) == pytest.approx(1.0)
    assert error_pct(712.8, 720.0) == pytest.approx(-1.0)
    with pytest.raises(MeasurementError):
        error_pct(1.0, 0.0)


def bowed(volts):
    """A converter whose bow follows its own input voltage."""
    return 60e3 + 2.4e6 * volts * (1 - 0.02 * volts / 0.4)


def multiplexer(volts):
    """A loss that follows the node under test, largest near 1 V as in the transmission gates."""
    return 1 - 0.0015 - 0.003 * np.exp(-(((volts - 1.0) / 0.25) ** 2))


RANGE_INPUTS = np.linspace(0.05, 0.8, 9)
REFERENCE_INPUTS = np.array([0.1, 0.85, 1.6])


def ranges(range_scale=1.0):
    """Nine points of the range and the reference range's nine at twice the input."""
    frequencies = bowed(0.5 * range_scale * RANGE_INPUTS * multiplexer(RANGE_INPUTS))
    reference = bowed(0.25 * 2 * RANGE_INPUTS * multiplexer(2 * RANGE_INPUTS))
    return frequencies, reference


def test_gain_ratio_of_divider_ratios():
    frequencies = bowed(0.5 * RANGE_INPUTS)
    reference = bowed(0.25 * REFERENCE_INPUTS)
    assert gain_ratio(RANGE_INPUTS, frequencies, REFERENCE_INPUTS, reference, 2.0) == pytest.approx(2.0, rel=1e-12)


def test_gain_ratio_matches_nine_point_regressions():
    frequencies, reference = ranges(1.003)
    expected = linearity(RANGE_INPUTS, frequencies).slope / linearity(2 * RANGE_INPUTS, reference).slope
    ratio = gain_ratio(RANGE_INPUTS, frequencies, REFERENCE_INPUTS, reference[[0, 4, 8]], 2.0)
    assert expected == pytest.approx(2.0046, rel=1e-4)
    assert ratio == pytest.approx(expected, rel=5e-4)


def test_gain_ratio_two_points_miss_the_multiplexer():
    frequencies, reference = ranges()
    expected = linearity(RANGE_INPUTS, frequencies).slope / linearity(2 * RANGE_INPUTS, reference).slope
    ratio = gain_ratio(RANGE_INPUTS, frequencies, REFERENCE_INPUTS[[0, 2]], reference[[0, 8]], 2.0)
    assert abs(ratio / expected - 1) > 8e-4


@pytest.mark.parametrize("scale, expected", [(1.01, 2.02), (0.99, 1.98)])
def test_gain_ratio_unequal_both_ways(scale, expected):
    frequencies = bowed(0.5 * scale * RANGE_INPUTS)
    reference = bowed(0.25 * REFERENCE_INPUTS)
    assert gain_ratio(RANGE_INPUTS, frequencies, REFERENCE_INPUTS, reference, 2.0) == pytest.approx(expected, rel=1e-3)


def test_gain_ratio_swapped_ranges_halve():
    frequencies = bowed(0.5 * RANGE_INPUTS)
    reference = bowed(0.25 * 2 * RANGE_INPUTS)
    swapped = gain_ratio(2 * RANGE_INPUTS, reference, RANGE_INPUTS[[0, 4, 8]], frequencies[[0, 4, 8]], 0.5)
    assert swapped == pytest.approx(0.5, rel=1e-12)


def test_gain_ratio_order_of_points():
    frequencies, reference = ranges()
    forward = gain_ratio(RANGE_INPUTS, frequencies, REFERENCE_INPUTS, reference[[0, 4, 8]], 2.0)
    backward = gain_ratio(RANGE_INPUTS[::-1], frequencies[::-1], REFERENCE_INPUTS[::-1], reference[[8, 4, 0]], 2.0)
    assert backward == pytest.approx(forward, rel=1e-12)


@pytest.mark.parametrize(
    "inputs, frequencies, reference_inputs, reference_frequencies, scale",
    [
        ([0.05, 0.4, 0.8], [60e3, 480e3, 960e3], [0.1], [60e3], 2.0),
        ([0.05, 0.4, 0.8], [60e3, 480e3, 960e3], [0.1, 0.1], [60e3, 960e3], 2.0),
        ([0.05, 0.4, 0.8], [60e3, np.nan, 960e3], [0.1, 1.6], [60e3, 960e3], 2.0),
        ([0.05, 0.4, 0.8], [60e3, 480e3], [0.1, 1.6], [60e3, 960e3], 2.0),
        ([0.05, 0.4, 0.8], [60e3, 480e3, 960e3], [0.1, 1.5], [60e3, 960e3], 2.0),
        ([0.05, 0.4, 0.8], [60e3, 480e3, 960e3], [0.1, 1.6], [60e3, 960e3], 0.0),
        ([0.05, 0.8], [60e3, 960e3], [0.1, 1.6], [60e3, 960e3], 2.0),
    ],
)
def test_gain_ratio_refuses(inputs, frequencies, reference_inputs, reference_frequencies, scale):
    with pytest.raises(MeasurementError):
        gain_ratio(inputs, frequencies, reference_inputs, reference_frequencies, scale)
