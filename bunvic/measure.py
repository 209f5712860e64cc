"""Period, frequency and linearity."""

from collections.abc import Iterable, Mapping
from dataclasses import dataclass

import numpy as np

from bunvic.errors import MeasurementError
from bunvic.waveform import read_trace, trace_crossings


def _chosen_edges(edges, skip: int, count: int | None, least: int) -> np.ndarray:
    edges = np.asarray(edges, dtype=float)

    # Check the edge list
    if edges.ndim != 1:
        raise MeasurementError(f"edge times must be 1-D, got shape {edges.shape}")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times hold a non-finite value")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times do not increase strictly")
    if int(skip) != skip or skip < 0:
        raise MeasurementError(f"skip must be a whole number of edges, got {skip}")
    if count is not None and (int(count) != count or count < least):
        raise MeasurementError(f"count must be a whole number of at least {least} edges, got {count}")

    # Take the edges after settling
    needed = least if count is None else count
    available = edges.size - skip
    if available < needed:
        raise MeasurementError(f"{edges.size} edges found, {skip} skipped, {needed} needed")
    if count is None:
        return edges[skip:]
    return edges[skip:skip + count]


def period(edges, skip: int = 0, count: int | None = None) -> float:
    """Mean period over the whole periods between the first and last chosen edge.

    The first skip edges are dropped for settling. Then count edges are used,
    or all that remain when count is None. Fewer edges than asked for fail.
    """
    chosen = _chosen_edges(edges, skip, count, 2)
    return float((chosen[-1] - chosen[0]) / (chosen.size - 1))


def frequency(edges, skip: int = 0, count: int | None = None) -> float:
    """Mean frequency, the inverse of period() with the same edge choice."""
    return 1.0 / period(edges, skip=skip, count=count)


def periods(edges, skip: int = 0, count: int | None = None) -> np.ndarray:
    """Each period between consecutive chosen edges."""
    return np.diff(_chosen_edges(edges, skip, count, 2))


def period_jitter_pct(edges, skip: int = 0, count: int | None = None) -> float:
    """Period jitter, the rms deviation of each period from the mean period, in percent of the mean."""
    spans = np.diff(_chosen_edges(edges, skip, count, 3))
    mean = spans.mean()
    return float(100.0 * np.sqrt(np.mean((spans - mean) ** 2)) / mean)


def cycle_jitter_pct(edges, skip: int = 0, count: int | None = None) -> float:
    """Cycle-to-cycle jitter, the rms difference of consecutive periods, in percent of the mean period."""
    spans = np.diff(_chosen_edges(edges, skip, count, 3))
    return float(100.0 * np.sqrt(np.mean(np.diff(spans) ** 2)) / spans.mean())


def file_edges(path, threshold: float, direction: str = "rising", vector: int | str = 0, hysteresis: float = 0.0) -> np.ndarray:
    """Crossing times of one vector of a wrdata file."""
    return trace_crossings(read_trace(path, vector), threshold, direction=direction, hysteresis=hysteresis)


def file_frequency(
    path,
    threshold: float,
    skip: int = 0,
    count: int | None = None,
    direction: str = "rising",
    vector: int | str = 0,
    hysteresis: float = 0.0,
) -> float:
    """Mean frequency of one vector of a wrdata file."""
    edges = file_edges(path, threshold, direction=direction, vector=vector, hysteresis=hysteresis)
    return frequency(edges, skip=skip, count=count)


@dataclass(frozen=True)
class Linearity:
    """Result of a straight-line fit of frequency against input."""

    err_max_pct: float
    at_input: float
    slope: float
    intercept: float
    deviation_pct: np.ndarray


def linearity(inputs, frequencies) -> Linearity:
    """Largest deviation from the least-squares line, in percent of the fitted span.

    The fitted span is the line's change over the input range, slope times
    (largest input - smallest input). err_max_pct is the largest absolute
    deviation and at_input the input where it occurs, the first one on a tie.
    deviation_pct keeps the signed deviation of every point.
    """
    inputs = np.asarray(inputs, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)

    # Check the points
    if inputs.ndim != 1 or inputs.shape != frequencies.shape:
        raise MeasurementError(f"inputs and frequencies must be 1-D of one length, got {inputs.shape} and {frequencies.shape}")
    if inputs.size < 3:
        raise MeasurementError(f"{inputs.size} points, at least 3 are needed for a linearity figure")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("inputs or frequencies hold a non-finite value")
    if np.unique(inputs).size != inputs.size:
        raise MeasurementError("inputs repeat a value")

    # Fit the line
    centred = inputs - inputs.mean()
    slope = float(np.sum(centred * (frequencies - frequencies.mean())) / np.sum(centred**2))
    intercept = float(frequencies.mean() - slope * inputs.mean())
    span = abs(slope) * (inputs.max() - inputs.min())
    if span == 0:
        raise MeasurementError("the fitted line is flat, so its span is zero")

    # Find the largest deviation
    deviation_pct = 100.0 * (frequencies - (intercept + slope * inputs)) / span
    worst = int(np.argmax(np.abs(deviation_pct)))
    return Linearity(
        err_max_pct=float(abs(deviation_pct[worst])),
        at_input=float(inputs[worst]),
        slope=slope,
        intercept=intercept,
        deviation_pct=deviation_pct,
    )


def worst_signed_entry(errors: Mapping) -> tuple:
    """The (key, error) pair of largest magnitude, sign kept, the first one on a tie."""
    if not errors:
        raise MeasurementError("no errors to pick the worst from")

    best_key = None
    best_value = None
    for key, value in errors.items():
        value = float(value)
        if not np.isfinite(value):
            raise MeasurementError(f"error {key!r} is not finite ({value})")
        if best_value is None or abs(value) > abs(best_value):
            best_key, best_value = key, value
    return best_key, best_value


def worst_signed(errors: Iterable[float] | Mapping) -> float:
    """The error of largest magnitude with its sign kept, the first one on a tie."""
    if not isinstance(errors, Mapping):
        errors = dict(enumerate(errors))
    return worst_signed_entry(errors)[1]


def error_pct(value: float, reference: float) -> float:
    """Signed error of value against reference, in percent of reference."""
    if reference == 0 or not np.isfinite(reference) or not np.isfinite(value):
        raise MeasurementError(f"cannot take an error of {value} against {reference}")
    return 100.0 * (value - reference) / reference


def gain_ratio(inputs, frequencies, reference_inputs, reference_frequencies, scale: float) -> float:
    """Regression gain of one range over that of a reference range, from a few reference points.

    The reference range converts scale times each of inputs to the same voltage
    on the converter, and each of reference_inputs must be scale times one of
    inputs. The ratio of the two ranges' frequencies at those matched points is
    fitted by a polynomial in the input (a line through two points, a parabola
    through three or more). That ratio times this range's frequencies then gives
    the reference range at scale times every input, and the result is the ratio
    of the two least-squares gains. The converter's own bow follows its voltage,
    so it drops out of the ratio, and only what follows the input (the divider,
    the source and the multiplexer's on-resistance) has to be fitted.
    """
    inputs = np.asarray(inputs, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    reference_inputs = np.asarray(reference_inputs, dtype=float)
    reference_frequencies = np.asarray(reference_frequencies, dtype=float)

    # Check the points
    if inputs.ndim != 1 or inputs.shape != frequencies.shape or inputs.size < 3:
        raise MeasurementError(f"inputs and frequencies must be 1-D of one length of 3 or more, got {inputs.shape} and {frequencies.shape}")
    if reference_inputs.ndim != 1 or reference_inputs.shape != reference_frequencies.shape or reference_inputs.size < 2:
        raise MeasurementError(f"the reference range needs two or more points, got {reference_inputs.shape} and {reference_frequencies.shape}")
    values = (inputs, frequencies, reference_inputs, reference_frequencies)
    if not all(np.all(np.isfinite(value)) for value in values) or not np.isfinite(scale) or scale <= 0:
        raise MeasurementError("a point or the scale holds a non-finite or non-positive value")
    if np.unique(inputs).size != inputs.size or np.unique(reference_inputs).size != reference_inputs.size:
        raise MeasurementError("inputs repeat a value")

    # Match each reference point to an input
    matched = []
    for reference_input in reference_inputs:
        nearest = int(np.argmin(np.abs(scale * inputs - reference_input)))
        if not np.isclose(scale * inputs[nearest], reference_input, rtol=1e-6, atol=1e-9):
            raise MeasurementError(f"reference input {reference_input} is not {scale} times any input")
        matched.append(nearest)
    if np.any(frequencies[matched] == 0):
        raise MeasurementError("a matched frequency is zero")

    # Fit the ratio of the ranges and rebuild the reference range
    ratios = reference_frequencies / frequencies[matched]
    fit = np.polyfit(inputs[matched], ratios, min(reference_inputs.size - 1, 2))
    reference = frequencies * np.polyval(fit, inputs)

    # Compare the least-squares gains
    slope = linearity(inputs, frequencies).slope
    reference_slope = linearity(scale * inputs, reference).slope
    return float(slope / reference_slope)
