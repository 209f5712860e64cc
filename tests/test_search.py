"""Trim code search rule."""

import math

import numpy as np
import pytest

from bunvic import MeasurementError
from bunvic.search import above_target, count_from_period, decide, nearness, search

COUNTS_PER_SECOND = 40e6 * 8


class Table:
    """A code to period table built from the counts each code should give."""

    def __init__(self, counts, later=None):
        self.counts = list(counts)
        self.later = dict(later or {})
        self.calls = []

    def __call__(self, code: int) -> float:
        assert isinstance(code, int) and 0 <= code <= 31, f"code {code} asked for"
        count = self.counts[code]

        # Give a changed count on the second measurement of a code
        if code in self.calls and code in self.later:
            count = self.later[code]
        self.calls.append(code)
        return (count + 0.5) / COUNTS_PER_SECOND


def codes(result):
    return [step.code for step in result.steps]


def test_count_from_period():
    assert count_from_period(1 / 720e3) == 444
    assert count_from_period(1 / 360e3) == 888
    assert count_from_period(1 / 1440e3) == 222
    assert count_from_period(445 / COUNTS_PER_SECOND) == 445

    # Give N for a period worth exactly N counts, where the plain product falls short for some N
    assert [count_from_period(n / COUNTS_PER_SECOND) for n in range(300, 700)] == list(range(300, 700))
    assert count_from_period(444.999 / COUNTS_PER_SECOND) == 444


def test_count_refuses_bad_period():
    for period in (0.0, -1e-6, math.nan, math.inf):
        with pytest.raises(MeasurementError):
            count_from_period(period)


def test_nearness_of_444_and_445():
    assert nearness(444) == 4
    assert nearness(445) == 5
    assert nearness(443) == 13
    assert nearness(446) == 14
    assert not above_target(444)
    assert above_target(445)


def test_decide():
    # Keep the bit when the count is high, as the frequency is low
    assert decide(24, 3, 445) == 24
    assert decide(24, 3, 444) == 16
    assert decide(1, 0, 445) == 1
    assert decide(1, 0, 444) == 0
    with pytest.raises(MeasurementError):
        decide(16, 3, 445)


def test_neighbour_above_result():
    # Give 445 up to code 15 and 444 from code 16
    table = Table([460 - code for code in range(32)])
    result = search(table)
    print(f"steps {codes(result)}")

    # Keep bit 0 at step five, so the sixth step measures r + 1 = 16
    assert codes(result) == [16, 8, 12, 14, 15, 16]
    assert [step.count for step in result.steps] == [444, 452, 448, 446, 445, 444]
    assert result.code == 16
    assert result.count == 444
    assert result.count_at_16 == 444


def test_neighbour_below_result():
    # Give 445 at code 24 and 444 at code 25
    table = Table([469 - code for code in range(32)])
    result = search(table)
    print(f"steps {codes(result)}")

    # Clear bit 0 at step five, so the sixth step measures r = 24
    assert codes(result) == [16, 24, 28, 26, 25, 24]
    assert result.code == 25
    assert result.count == 444
    assert result.count_at_16 == 453


def test_445_loses_to_444():
    # Judge 445 against 444 by |9 count - 4000|, 5 against 4
    above = search(Table([461 - code for code in range(32)]))
    assert codes(above) == [16, 24, 20, 18, 17, 16]
    assert above.code == 17
    assert above.count == 444


def test_443_loses_to_445():
    # Judge 443 against 445 as 13 against 5
    table = Table([465 - code if code <= 20 else 464 - code for code in range(32)])
    result = search(table)
    assert codes(result) == [16, 24, 20, 22, 21, 20]
    assert result.count == 445
    assert result.code == 20


def test_lowest_code():
    # Run too fast at every code, so every bit clears and code 0 is measured last
    table = Table([440 - code for code in range(32)])
    result = search(table)
    assert codes(result) == [16, 8, 4, 2, 1, 0]
    assert result.code == 0
    assert result.count == 440


def test_highest_code():
    # Run too slow at every code, so r = 31 and code 31 is measured again
    table = Table([500 - code for code in range(32)])
    result = search(table)
    assert codes(result) == [16, 24, 28, 30, 31, 31]
    assert result.code == 31
    assert result.count == 469


def test_repeat_measurement_count_kept():
    # Keep the count of the better of two measurements of code 31
    table = Table([500 - code for code in range(32)], later={31: 468})
    result = search(table)
    assert result.code == 31
    assert result.count == 468


def test_tie_keeps_earlier_measurement():
    # Measure code 16 again at 444, equal to code 17 at step five
    table = Table([461 - code for code in range(32)], later={16: 444})
    result = search(table)
    assert codes(result) == [16, 24, 20, 18, 17, 16]
    assert result.code == 17


@pytest.mark.parametrize("seed", range(200))
def test_random_monotone_tables(seed):
    # Draw counts that fall with code around the target
    generator = np.random.default_rng(seed)
    start = int(generator.integers(420, 620))
    drops = generator.integers(0, 12, size=31)
    counts = [start] + list(start - np.cumsum(drops))
    result = search(Table(counts))

    assert len(result.steps) == 6
    assert result.steps[0].code == 16
    assert all(0 <= step.code <= 31 for step in result.steps)
    assert nearness(result.count) == min(nearness(count) for count in counts)
    assert counts[result.code] == result.count


def test_measurement_failure_propagates():
    def broken(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError, match="simulation failed"):
        search(broken)
    with pytest.raises(MeasurementError):
        search(lambda code: math.nan)
