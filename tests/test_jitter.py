"""Jitter estimate and noise integration."""

import math

import numpy as np
import pytest

from bunvic import BunvicError, MeasurementError, WaveformError
from bunvic.jitter import (
    band_rms,
    file_band_rms,
    mirror_timing_rms,
    period_rms,
    period_rms_pct,
    read_spectrum,
    white_window_rms,
)

PERIOD = 1.0 / 720e3
SLOPE = 1.2e6
SIGMA = 1e-3
BOLTZMANN = 1.380649e-23


def ngspice_total(path) -> float:
    """The onoise_total that the generator copied into the second comment line."""
    line = path.read_text().splitlines()[1]
    assert line.startswith("# onoise_total = "), line
    return float(line.split("=")[1])


def test_upper_threshold_alone():
    assert period_rms(slope=SLOPE, sigma_high=SIGMA) == pytest.approx(math.sqrt(2) * SIGMA / SLOPE, rel=1e-12)


def test_lower_threshold_alone():
    assert period_rms(slope=SLOPE, sigma_low=SIGMA) == pytest.approx(2 * SIGMA / SLOPE, rel=1e-12)


def test_both_thresholds_equal():
    assert period_rms(slope=SLOPE, sigma_high=SIGMA, sigma_low=SIGMA) == pytest.approx(math.sqrt(6) * SIGMA / SLOPE, rel=1e-12)


@pytest.mark.parametrize("high, low, root", [(1e-3, 2e-3, math.sqrt(18)), (2e-3, 1e-3, math.sqrt(12))])
def test_unequal_thresholds_both_orders(high, low, root):
    # Weigh H by 2 and L by 4 in the variance, so 2*1 + 4*4 = 18 and 2*4 + 4*1 = 12
    assert period_rms(slope=SLOPE, sigma_high=high, sigma_low=low) == pytest.approx(root * 1e-3 / SLOPE, rel=1e-12)


def test_percent_of_period():
    expected = 100 * math.sqrt(6) * SIGMA / SLOPE / PERIOD
    assert period_rms_pct(period=PERIOD, slope=SLOPE, sigma_high=SIGMA, sigma_low=SIGMA) == pytest.approx(expected, rel=1e-12)


def test_mirror_term():
    # Two independent halves of T/2 each give T e / sqrt(2)
    assert mirror_timing_rms(1e-3, PERIOD) == pytest.approx(PERIOD * 1e-3 / math.sqrt(2), rel=1e-12)


def test_mirror_term_adds_in_quadrature():
    mirror = mirror_timing_rms(1e-3, PERIOD)
    comparator = math.sqrt(2) * SIGMA / SLOPE
    total = period_rms(slope=SLOPE, sigma_high=SIGMA, sigma_mirror=mirror)
    assert total == pytest.approx(math.hypot(comparator, mirror), rel=1e-12)


def test_mirror_model_against_simulation():
    # Charge each half with its own random current and compare the period spread
    generator = np.random.default_rng(7)
    spread = 1e-3
    deviations = generator.normal(0.0, spread, size=(2, 400_000))
    periods = np.sum((PERIOD / 2) / (1.0 + deviations), axis=0)
    simulated = np.std(periods)
    print(f"simulated {simulated:.4e} s, model {mirror_timing_rms(spread, PERIOD):.4e} s")
    assert simulated == pytest.approx(mirror_timing_rms(spread, PERIOD), rel=0.01)


def test_white_window_average():
    # Average white samples of rms sigma at rate fs, whose one-sided density is sigma sqrt(2 / fs)
    generator = np.random.default_rng(11)
    rate = 1e9
    sigma = 1.0
    window_samples = 250
    samples = generator.normal(0.0, sigma, size=(20_000, window_samples))
    simulated = np.std(samples.mean(axis=1))
    density = sigma * math.sqrt(2 / rate)
    predicted = white_window_rms(density, window_samples / rate)
    print(f"simulated {simulated:.4e}, predicted {predicted:.4e}")
    assert predicted == pytest.approx(sigma / math.sqrt(window_samples), rel=1e-12)
    assert simulated == pytest.approx(predicted, rel=0.02)


@pytest.mark.parametrize(
    "arguments",
    [
        {"slope": 0.0, "sigma_high": SIGMA},
        {"slope": -SLOPE, "sigma_high": SIGMA},
        {"slope": SLOPE, "sigma_high": -SIGMA},
        {"slope": SLOPE, "sigma_low": math.nan},
    ],
    ids=["zero slope", "negative slope", "negative sigma", "nan sigma"],
)
def test_estimate_refuses(arguments):
    with pytest.raises(MeasurementError):
        period_rms(**arguments)


def test_sigmas_must_be_named():
    with pytest.raises(TypeError):
        period_rms(SLOPE, SIGMA, SIGMA)


def test_band_of_rc_spectrum():
    resistance = 1e3
    capacitance = 1e-9
    temperature = 300.15
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(3, 7, 801)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + (frequency / corner) ** 2))

    # Integrate 4kTR / (1 + (f/fc)^2) in closed form
    exact = math.sqrt(4 * BOLTZMANN * temperature * resistance * corner * (math.atan(1e7 / corner) - math.atan(1e3 / corner)))
    assert band_rms(frequency, density, 1e3, 1e7) == pytest.approx(exact, rel=1e-5)
    assert band_rms(frequency, density**2, 1e3, 1e7, kind="power") == pytest.approx(exact, rel=1e-5)


def test_power_law_is_exact():
    frequency = np.array([10.0, 100.0, 1e3, 1e4])
    power = 1e-12 / frequency

    # Integrate A/f to A ln(f2/f1)
    exact = math.sqrt(1e-12 * math.log(1e3))
    assert band_rms(frequency, power, 10.0, 1e4, kind="power") == pytest.approx(exact, rel=1e-12)

    # Take straight lines instead, 4.95 A a decade
    trapezoid = math.sqrt(1e-12 * 3 * 4.95)
    assert band_rms(frequency, power, 10.0, 1e4, kind="power", method="trapezoid") == pytest.approx(trapezoid, rel=1e-12)


def test_band_edges_between_points():
    frequency = np.array([1e3, 2e3, 5e3, 1e4])
    density = np.full(4, 1e-8)
    assert band_rms(frequency, density, 1.5e3, 7.5e3) == pytest.approx(1e-8 * math.sqrt(6e3), rel=1e-12)
    assert band_rms(frequency, density, 1.5e3, 7.5e3, method="trapezoid") == pytest.approx(1e-8 * math.sqrt(6e3), rel=1e-12)


def test_zero_density_segments():
    frequency = np.array([1e3, 2e3, 3e3])
    power = np.array([0.0, 2e-16, 2e-16])
    assert band_rms(frequency, power, 1e3, 3e3, kind="power") == pytest.approx(math.sqrt(1e-13 + 2e-13), rel=1e-12)


@pytest.mark.parametrize(
    "low, high, kind",
    [(500.0, 1e4, "amplitude"), (1e3, 2e4, "amplitude"), (5e3, 5e3, "amplitude"), (1e3, 1e4, "volts")],
    ids=["below data", "above data", "empty band", "unknown kind"],
)
def test_band_refuses(low, high, kind):
    frequency = np.array([1e3, 2e3, 5e3, 1e4])
    with pytest.raises(MeasurementError):
        band_rms(frequency, np.full(4, 1e-8), low, high, kind=kind)


def test_band_refuses_negative_density():
    with pytest.raises(MeasurementError, match="negative"):
        band_rms([1e3, 2e3], [1e-8, -1e-8], 1e3, 2e3)


def test_ngspice_wrdata_total(cases):
    path = cases / "noise_rc_wrdata.txt"

    # Match ngspice's own total, which it also sums as power laws
    assert file_band_rms(path, 1e3, 1e7) == pytest.approx(ngspice_total(path), rel=2e-6)


def test_ngspice_print_total(cases):
    path = cases / "noise_rc_print.txt"
    frequency, density = read_spectrum(path, "onoise_spectrum")
    assert frequency.size == 81
    assert file_band_rms(path, 1e3, 1e7, name="onoise_spectrum") == pytest.approx(ngspice_total(path), rel=2e-5)


def test_print_listing_needs_a_name(cases):
    with pytest.raises(WaveformError, match="name the one"):
        read_spectrum(cases / "noise_rc_print.txt")
    with pytest.raises(WaveformError, match="no vector named"):
        read_spectrum(cases / "noise_rc_print.txt", "v(out)")


def test_garbled_spectrum_fails(cases, tmp_path):
    with pytest.raises(BunvicError):
        file_band_rms(cases / "garbled_field.txt", 1e3, 1e7)
    with pytest.raises(BunvicError):
        file_band_rms(tmp_path / "absent.txt", 1e3, 1e7)
