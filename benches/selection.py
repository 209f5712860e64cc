"""Trim code selection."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from fit import measure, whole_converter
from whole import measure_period
from bunvic.search import count_from_period, LAST_CODE, nearness, search

SELECTION_VOLTS = 1.2
SELECTION_PERIODS = 5

# Measure at most this many codes on transistors
MOST_CODES = 6

# Run at most this many transients of one bench at once
WORKERS = 3


@dataclass(frozen=True)
class Selection:
    """The code kept, the code that the fitted model chose, and each code's period on transistors."""

    code: int
    model_code: int
    model_period: float
    periods: dict[int, float]

    @property
    def period(self) -> float:
        return self.periods[self.code]


def run_periods(corner, codes, model, temp=None) -> dict[int, float]:
    """Periods of several codes at 1.2 V on transistors, simulated side by side, each as long as the model's period asks."""
    def run(code):
        return measure_period(corner, code, SELECTION_VOLTS, temp=temp, periods=SELECTION_PERIODS, estimate=model.period(code))

    with ThreadPoolExecutor(min(WORKERS, len(codes))) as pool:
        return dict(zip(codes, pool.map(run, codes)))


def nearest(periods: dict[int, float], model_code: int) -> int:
    """The code whose count is nearest the target, the one nearer the model's choice on a tie."""
    return min(periods, key=lambda code: (nearness(count_from_period(periods[code])), abs(code - model_code)))


def select_code(corner, temp=None, extra_codes=(), report=print) -> Selection:
    """Search on the model fitted at this corner, then keep the nearest of its code and neighbours on transistors.

    The search is the logic's rule. When the nearest code on transistors lies at
    an end of the measured codes, the next code out is measured too.
    """
    model = whole_converter(measure(corner, ("sample",), temp=temp, tag="select")["sample"])
    model_code = search(model.period).code
    report(f"the fitted model selects code {model_code} at {1e-3 / model.period(model_code):.2f} kHz")

    # Measure the model's code and its neighbours
    window = [code for code in (model_code - 1, model_code, model_code + 1) if 0 <= code <= LAST_CODE]
    periods = run_periods(corner, sorted(set(window) | set(extra_codes)), model, temp=temp)

    # Widen while the nearest code is at an end
    while len(window) < MOST_CODES:
        best = nearest({code: periods[code] for code in window}, model_code)
        if best == window[0] and best > 0:
            window.insert(0, best - 1)
        elif best == window[-1] and best < LAST_CODE:
            window.append(best + 1)
        else:
            break
        for code in window:
            if code not in periods:
                periods.update(run_periods(corner, [code], model, temp=temp))
    for code in sorted(periods):
        report(f"code {code:2d} gives {1e-3 / periods[code]:.2f} kHz on transistors")
    kept = nearest({code: periods[code] for code in window}, model_code)
    return Selection(kept, model_code, model.period(model_code), periods)
