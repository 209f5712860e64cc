"""Trim search bench."""

import sys

from whole import corner_from_environment, measure_period, SimulationError
from bunvic.search import search, TARGET_HZ


def main() -> int:
    corner = corner_from_environment()
    print(f"trim: search at 1.2 V, corner {corner.name}", flush=True)

    # Run the logic's search on transistors
    def period_of_code(code: int) -> float:
        value = measure_period(corner, code, 1.2)
        print(f"trim: code {code:2d} gives {1e-3 / value:.2f} kHz", flush=True)
        return value

    try:
        result = search(period_of_code)
    except SimulationError as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1

    # Report the kept code
    kept = next(step for step in result.steps if step.code == result.code)
    untrimmed = result.steps[0]
    print(f"code = {result.code}")
    print(f"count = {result.count}")
    print(f"f_1v2_khz = {1e-3 / kept.period:.3f}")
    print(f"err_untrimmed_pct = {100.0 * (1.0 / untrimmed.period / TARGET_HZ - 1.0):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
