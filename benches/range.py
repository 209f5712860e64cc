"""Second range bench."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from whole import corner_from_environment, measure_period, SimulationError, report_cpu
from selection import select_code, WORKERS
from bunvic.errors import BunvicError
from bunvic.measure import gain_ratio, linearity

INPUTS = np.linspace(0.05, 0.8, 9)
POINT_PERIODS = 3

# Range 0's gain comes from its two inputs that put range 1's end points on VA (0.025 and 0.4 V).
# The converter's bow follows VA alone, so it cancels between the two ranges and the end point
# slopes give the ratio of the nine-point regression gains within 0.01% for a divider error of
# 0.3%. Range 0 at all nine inputs would double the bench's CPU time for no better figure.
REFERENCE_INPUTS = (0.1, 1.6)


def main() -> int:
    corner = corner_from_environment()
    print(f"range: search at 1.2 V in range 0, corner {corner.name}", flush=True)

    try:
        # Select the code as the logic would
        selection = select_code(corner, report=lambda text: print(f"range: {text}", flush=True))
        print(f"range: code {selection.code} selected", flush=True)

        # Convert both ranges' points at that code, side by side
        points = [(float(vin), 1) for vin in INPUTS] + [(vin, 0) for vin in REFERENCE_INPUTS]

        def convert(point):
            vin, tap = point
            estimate = selection.period * 1.2 / (vin * (1 + tap))
            return measure_period(corner, selection.code, vin, select="in", periods=POINT_PERIODS, estimate=estimate, tap=tap)

        with ThreadPoolExecutor(WORKERS) as pool:
            periods = dict(zip(points, pool.map(convert, points)))
        for (vin, tap), period in periods.items():
            print(f"range: {vin:.5f} V in range {tap} gives {1e-3 / period:.3f} kHz", flush=True)

        # Fit range 1 and compare its gain with range 0's
        frequencies = [1.0 / periods[(float(vin), 1)] for vin in INPUTS]
        reference = [1.0 / periods[(vin, 0)] for vin in REFERENCE_INPUTS]
        fit = linearity(INPUTS, frequencies)
        ratio = gain_ratio(INPUTS, frequencies, REFERENCE_INPUTS, reference)
    except (SimulationError, BunvicError) as problem:
        print(f"range: {problem}", file=sys.stderr)
        return 1

    # Report
    print(f"code = {selection.code}")
    print(f"gain_khz_per_v = {fit.slope * 1e-3:.3f}")
    print(f"reference_gain_khz_per_v = {fit.slope / ratio * 1e-3:.3f}")
    print(f"err_max_pct = {fit.err_max_pct:.4f}")
    print(f"gain_ratio = {ratio:.5f}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("range")
    sys.exit(status)
