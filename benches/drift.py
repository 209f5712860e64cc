"""Temperature drift bench."""

import sys

from whole import corner_from_environment, measure_period, SimulationError
from bunvic.search import search

TRIM_TEMP = 27.0
ENDS = (-20.0, 105.0)


def main() -> int:
    corner = corner_from_environment()
    print(f"drift: search at {TRIM_TEMP:g} C, corner {corner.name}", flush=True)

    try:
        # Trim at room temperature
        result = search(lambda code: measure_period(corner, code, 1.2, temp=TRIM_TEMP))
        reference = next(step.period for step in result.steps if step.code == result.code)
        print(f"drift: code {result.code} gives {1e-3 / reference:.3f} kHz at {TRIM_TEMP:g} C", flush=True)

        # Hold the code at both ends
        drifts = []
        for temp in ENDS:
            value = measure_period(corner, result.code, 1.2, temp=temp)
            drifts.append(100.0 * (reference / value - 1.0))
            print(f"drift: {1e-3 / value:.3f} kHz at {temp:g} C", flush=True)
    except SimulationError as problem:
        print(f"drift: {problem}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    for value in drifts:
        print(f"drift_pct = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
