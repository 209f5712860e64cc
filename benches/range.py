"""Second range bench."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from whole import corner_from_environment, measure_period, SimulationError, report_cpu
from selection import select_code, WORKERS
from bunvic.errors import BunvicError
from bunvic.measure import gain_ratio, linearity

INPUTS = np.linspace(0.05, 0.8, 9)
# Measure one period after the first, because every later period of the clean-clone run's
# waveforms agreed with the last within 0.001% from the initial condition at the steady swing
POINT_PERIODS = 2

# Take range 0 at the three inputs that put range 1's ends and middle on VA, not at all nine.
# The converter's bow follows VA and cancels between the ranges, but the multiplexer's loss
# follows VIN and rises from 0.14% at the ends to 0.48% near 1 V at ss_cold. Two end points
# then miss range 0's nine-point gain by up to 0.1%, and three points fitted by a parabola come
# within 0.023% at every corner (operating points of the front end, schematic).
REFERENCE_INPUTS = (0.1, 0.85, 1.6)
SCALE = 2.0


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
            estimate = selection.period * 1.2 / (vin * (SCALE if tap else 1.0))
            return measure_period(corner, selection.code, vin, select="in", periods=POINT_PERIODS, estimate=estimate, tap=tap)

        with ThreadPoolExecutor(WORKERS) as pool:
            periods = dict(zip(points, pool.map(convert, points)))
        for (vin, tap), period in periods.items():
            print(f"range: {vin:.5f} V in range {tap} gives {1e-3 / period:.3f} kHz", flush=True)

        # Fit range 1 and compare its gain with range 0's
        frequencies = [1.0 / periods[(float(vin), 1)] for vin in INPUTS]
        reference = [1.0 / periods[(vin, 0)] for vin in REFERENCE_INPUTS]
        fit = linearity(INPUTS, frequencies)
        ratio = gain_ratio(INPUTS, frequencies, REFERENCE_INPUTS, reference, SCALE)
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
