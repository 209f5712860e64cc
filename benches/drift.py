"""Temperature drift bench."""

import sys
from concurrent.futures import ThreadPoolExecutor

from whole import corner_from_environment, measure_period, SimulationError, report_cpu
from selection import select_code, SELECTION_PERIODS, SELECTION_VOLTS
from bunvic.errors import BunvicError

TRIM_TEMP = 27.0
ENDS = (-20.0, 105.0)


def main() -> int:
    corner = corner_from_environment()
    print(f"drift: search at {TRIM_TEMP:g} C, corner {corner.name}", flush=True)

    try:
        # Trim at room temperature
        selection = select_code(corner, temp=TRIM_TEMP, report=lambda text: print(f"drift: {text}", flush=True))
        reference = selection.period
        print(f"drift: code {selection.code} gives {1e-3 / reference:.3f} kHz at {TRIM_TEMP:g} C", flush=True)

        # Hold the code at both ends, side by side
        with ThreadPoolExecutor(len(ENDS)) as pool:
            values = list(pool.map(lambda temp: measure_period(corner, selection.code, SELECTION_VOLTS, temp=temp,
                                                               periods=SELECTION_PERIODS, estimate=selection.period), ENDS))
        drifts = [100.0 * (reference / value - 1.0) for value in values]
        for temp, value in zip(ENDS, values):
            print(f"drift: {1e-3 / value:.3f} kHz at {temp:g} C", flush=True)
    except (SimulationError, BunvicError) as problem:
        print(f"drift: {problem}", file=sys.stderr)
        return 1

    print(f"code = {selection.code}")
    for value in drifts:
        print(f"drift_pct = {value:.4f}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("drift")
    sys.exit(status)
