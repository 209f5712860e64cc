"""Period jitter from noise."""

import numpy as np

from bunvic.errors import MeasurementError
from bunvic.waveform import WaveformError, read_lines, read_print, read_trace

KINDS = ("amplitude", "power")
METHODS = ("powerlaw", "trapezoid")


def _check_positive(name: str, value: float) -> None:
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be positive and finite, got {value}")


def _check_noise(name: str, value: float) -> None:
    if not np.isfinite(value) or value < 0:
        raise MeasurementError(f"{name} must be zero or positive and finite, got {value}")


def period_rms(*, slope: float, sigma_high: float = 0.0, sigma_low: float = 0.0, sigma_mirror: float = 0.0) -> float:
    """Period rms in seconds from the comparator input noise and the mirror timing term.

    The output edges are the upper-threshold (H) crossings of the ramp. One
    period spans two H crossings and the one lower-threshold (L) crossing that
    ends one ramp and starts the next. A noise voltage at a comparator input
    moves its crossing by the voltage over the ramp slope S, and the L crossing
    counts twice, so the period variance is

        sigma_T^2 = (2 sigma_H^2 + 4 sigma_L^2) / S^2 + sigma_mirror^2

    slope is the ramp slope magnitude in V/s, sigma_high and sigma_low the rms
    noise voltages at the H and L comparator inputs, sigma_mirror the timing
    rms in seconds from mirror_timing_rms().
    """
    _check_positive("slope", slope)
    _check_noise("sigma_high", sigma_high)
    _check_noise("sigma_low", sigma_low)
    _check_noise("sigma_mirror", sigma_mirror)
    return float(np.sqrt((2.0 * sigma_high**2 + 4.0 * sigma_low**2) / slope**2 + sigma_mirror**2))


def period_rms_pct(
    *, period: float, slope: float, sigma_high: float = 0.0, sigma_low: float = 0.0, sigma_mirror: float = 0.0
) -> float:
    """Period rms from period_rms() in percent of the period."""
    _check_positive("period", period)
    seconds = period_rms(slope=slope, sigma_high=sigma_high, sigma_low=sigma_low, sigma_mirror=sigma_mirror)
    return 100.0 * seconds / period


def mirror_timing_rms(relative_current_rms: float, period: float) -> float:
    """Period rms in seconds caused by noise on the mirror current.

    Each half period is the time the current I takes to charge the ramp
    capacitor across the thresholds, T/2 = C dV / I, so it scales as 1/I. A
    relative current deviation d, averaged over that half period, makes the
    half (T/2) / (1 + d), which is (T/2)(1 - d) to first order. The two halves
    of one period are charged by independent averages d1 and d2 of equal rms
    e, so the period is (T/2)(2 - d1 - d2) and its rms is (T/2) sqrt(2) e,
    that is T e / sqrt(2).

    relative_current_rms is e, the rms of the current noise averaged over one
    half period and divided by the mean current. white_window_rms() gives it
    from a white current noise density.
    """
    _check_noise("relative_current_rms", relative_current_rms)
    _check_positive("period", period)
    return float(period * relative_current_rms / np.sqrt(2.0))


def white_window_rms(density: float, window: float) -> float:
    """Rms of white noise averaged over a time window.

    density is the one-sided density in units per root hertz. Averaging over
    a window tau has a noise bandwidth of 1 / (2 tau), so the rms is
    density / sqrt(2 tau). Over a half period T/2 this is density / sqrt(T).
    """
    _check_noise("density", density)
    _check_positive("window", window)
    return float(density / np.sqrt(2.0 * window))


def _segment_power(f0, f1, p0, p1, method: str):
    width = f1 - f0
    trapezoid = 0.5 * (p0 + p1) * width
    if method == "trapezoid":
        return trapezoid

    # Integrate a power law between the points, p = p0 (f / f0)^a
    usable = (p0 > 0) & (p1 > 0)
    safe0 = np.where(usable, p0, 1.0)
    safe1 = np.where(usable, p1, 1.0)
    log_ratio = np.log(f1 / f0)
    exponent = np.log(safe1 / safe0) / log_ratio
    x = (exponent + 1.0) * log_ratio
    growth = np.where(x == 0, 1.0, np.expm1(x) / np.where(x == 0, 1.0, x))
    power_law = safe0 * f0 * log_ratio * growth
    return np.where(usable, power_law, trapezoid)


def _point_power(frequency, power, target: float, method: str) -> float:
    index = int(np.searchsorted(frequency, target, side="right")) - 1
    index = min(max(index, 0), frequency.size - 2)
    f0, f1 = frequency[index], frequency[index + 1]
    p0, p1 = power[index], power[index + 1]
    if method == "powerlaw" and p0 > 0 and p1 > 0:
        return float(p0 * np.exp(np.log(p1 / p0) * np.log(target / f0) / np.log(f1 / f0)))
    return float(p0 + (p1 - p0) * (target - f0) / (f1 - f0))


def band_rms(frequency, density, f_low: float, f_high: float, kind: str = "amplitude", method: str = "powerlaw") -> float:
    """Rms value of a noise spectral density integrated from f_low to f_high.

    kind "amplitude" takes density in V/sqrt(Hz), as ngspice gives
    onoise_spectrum, and "power" takes V^2/Hz. The power density is
    integrated as a power law between neighbouring points, as ngspice sums its
    own noise totals, or with method "trapezoid" as straight lines. The band
    must lie within the frequencies given; its edges are interpolated.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)

    # Check the arguments
    if kind not in KINDS:
        raise MeasurementError(f"kind {kind!r} is not one of {KINDS}")
    if method not in METHODS:
        raise MeasurementError(f"method {method!r} is not one of {METHODS}")
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError(f"frequency and density must be 1-D of one length of at least 2, got {frequency.shape} and {density.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("frequency or density holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increase strictly")
    if np.any(density < 0):
        raise MeasurementError("density holds a negative value")
    if not f_low < f_high:
        raise MeasurementError(f"band {f_low} to {f_high} Hz is empty")

    # Keep the band within the data, allowing for rounding of the ends
    tolerance = 1e-9
    if f_low < frequency[0] * (1 - tolerance) or f_high > frequency[-1] * (1 + tolerance):
        raise MeasurementError(
            f"band {f_low:.6g} to {f_high:.6g} Hz reaches outside the data, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz"
        )
    f_low = max(f_low, frequency[0])
    f_high = min(f_high, frequency[-1])

    # Build the grid within the band
    power = density**2 if kind == "amplitude" else density
    inside = (frequency > f_low) & (frequency < f_high)
    grid = np.concatenate([[f_low], frequency[inside], [f_high]])
    values = np.concatenate(
        [[_point_power(frequency, power, f_low, method)], power[inside], [_point_power(frequency, power, f_high, method)]]
    )

    # Sum the segments
    total = np.sum(_segment_power(grid[:-1], grid[1:], values[:-1], values[1:], method))
    return float(np.sqrt(total))


def read_spectrum(path, name: str | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and density of one noise vector, written by wrdata or print.

    A print listing is recognised by its 'Index' header. Without a name the
    file must hold exactly one vector besides the frequency scale.
    """
    lines = read_lines(path)
    is_listing = any(line.split()[:1] == ["Index"] for line in lines)

    # Read a wrdata file
    if not is_listing:
        trace = read_trace(path, 0 if name is None else name)
        return trace.scale, trace.value

    # Read a print listing
    columns = read_print(path)
    scale_name, *vectors = columns
    if name is None:
        if len(vectors) != 1:
            raise WaveformError(f"{path}: {len(vectors)} vectors listed, name the one to read")
        name = vectors[0]
    if name not in vectors:
        raise WaveformError(f"{path}: no vector named {name!r} (listing gives {vectors})")
    frequency = columns[scale_name]
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError(f"{path}: {scale_name} does not increase")
    return frequency, columns[name]


def file_band_rms(path, f_low: float, f_high: float, name: str | None = None, kind: str = "amplitude", method: str = "powerlaw") -> float:
    """Rms value over a band of one noise vector read from a file."""
    frequency, density = read_spectrum(path, name)
    return band_rms(frequency, density, f_low, f_high, kind=kind, method=method)
