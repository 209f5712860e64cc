"""Trim code search rule."""

import math
from collections.abc import Callable
from dataclasses import dataclass

from bunvic.errors import MeasurementError

CLOCK_HZ = 40e6
PERIODS_COUNTED = 8
TARGET_HZ = 720e3
COUNT_SCALE = 9
COUNT_TARGET = 4000
BITS = 5
LAST_CODE = (1 << BITS) - 1


@dataclass(frozen=True)
class Step:
    """One measurement of the search."""

    code: int
    period: float
    count: int


@dataclass(frozen=True)
class SearchResult:
    """Outcome of a whole search."""

    code: int
    count: int
    count_at_16: int
    steps: tuple[Step, ...]


def count_from_period(period: float) -> int:
    """Clock count the logic sees over eight periods, rounded down."""
    if not math.isfinite(period) or period <= 0:
        raise MeasurementError(f"period must be positive and finite, got {period}")

    # Raise the product by one part in 10^12 before the floor, so that a period
    # worth exactly N counts gives N despite rounding.
    return math.floor(period * CLOCK_HZ * PERIODS_COUNTED * (1.0 + 1e-12))


def nearness(count: int) -> int:
    """Distance of a count from the target, |9 count - 4000|."""
    return abs(COUNT_SCALE * count - COUNT_TARGET)


def above_target(count: int) -> bool:
    """True when the count exceeds 4000/9, so the frequency is below 720 kHz."""
    return COUNT_SCALE * count > COUNT_TARGET


def decide(trial_code: int, bit: int, count: int) -> int:
    """Code after one step: the trial bit kept when the count is above the target, else cleared."""
    if not 0 <= trial_code <= LAST_CODE or not 0 <= bit < BITS or not trial_code & (1 << bit):
        raise MeasurementError(f"code {trial_code} does not try bit {bit}")
    if above_target(count):
        return trial_code
    return trial_code & ~(1 << bit)


def search(period_of_code: Callable[[int], float]) -> SearchResult:
    """Run the logic's search against a callable that gives the output period of a code.

    The logic counts a 40 MHz clock over eight output periods and compares the
    count with the target 4000/9 = 444.4 counts, which is 720 kHz. A higher
    trim code gives a higher frequency and so a lower count.

    The search measures code 16 first and makes five successive-approximation
    steps from the top bit down. A count above the target means the frequency
    is too low, so the trial bit is kept, else it is cleared, and the next
    lower bit is tried. The result r and r + 1 then bracket the target, and one
    of them was measured at step five. A sixth step measures the other one, or
    r again when r + 1 would exceed 31. The fifth code is kept unless the
    sixth is strictly nearer the target by |9 count - 4000|, as the logic
    does.
    """
    steps: list[Step] = []

    def measure(code: int) -> Step:
        period = float(period_of_code(code))
        step = Step(code, period, count_from_period(period))
        steps.append(step)
        return step

    # Approximate from the top bit down
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        code = decide(trial, bit, measure(trial).count)
    result = code

    # Measure the other neighbour
    fifth = steps[-1].code
    other = result + 1 if fifth == result else result
    if other > LAST_CODE:
        other = result
    measure(other)

    # Keep the fifth code unless the sixth is strictly nearer
    fifth, sixth = steps[-2], steps[-1]
    best = sixth if nearness(sixth.count) < nearness(fifth.count) else fifth
    return SearchResult(code=best.code, count=best.count, count_at_16=steps[0].count, steps=tuple(steps))
