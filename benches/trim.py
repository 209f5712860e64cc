"""Trim search bench."""

import sys

from whole import corner_from_environment, SimulationError, report_cpu
from selection import select_code
from bunvic.errors import BunvicError
from bunvic.search import count_from_period, TARGET_HZ

UNTRIMMED_CODE = 16


def main() -> int:
    corner = corner_from_environment()
    print(f"trim: search at 1.2 V, corner {corner.name}", flush=True)

    # Select the code and measure the untrimmed one beside it
    try:
        selection = select_code(corner, extra_codes=(UNTRIMMED_CODE,), report=lambda text: print(f"trim: {text}", flush=True))
    except (SimulationError, BunvicError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1

    # Report the kept code
    model_error = 100.0 * (selection.model_period / selection.periods[selection.model_code] - 1.0)
    print(f"code = {selection.code}")
    print(f"model_code = {selection.model_code}")
    print(f"count = {count_from_period(selection.period)}")
    print(f"model_error_pct = {model_error:.3f}")
    print(f"f_1v2_khz = {1e-3 / selection.period:.3f}")
    print(f"err_untrimmed_pct = {100.0 * (1.0 / selection.periods[UNTRIMMED_CODE] / TARGET_HZ - 1.0):.3f}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("trim")
    sys.exit(status)
