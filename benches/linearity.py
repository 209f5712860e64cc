"""Linearity bench."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from whole import corner_from_environment, measure_period, SimulationError, report_cpu
from selection import select_code, WORKERS
from bunvic.errors import BunvicError
from bunvic.measure import linearity

INPUTS = np.linspace(0.1, 1.6, 9)
# Measure one period after the first, because every later period of the clean-clone run's
# waveforms agreed with the last within 0.001% from the initial condition at the steady swing
POINT_PERIODS = 2


def main() -> int:
    corner = corner_from_environment()
    print(f"linearity: search at 1.2 V, corner {corner.name}", flush=True)

    try:
        # Select the code as the logic would
        selection = select_code(corner, report=lambda text: print(f"linearity: {text}", flush=True))
        print(f"linearity: code {selection.code} selected", flush=True)

        # Convert nine inputs at that code, side by side
        with ThreadPoolExecutor(WORKERS) as pool:
            periods = list(pool.map(lambda vin: measure_period(corner, selection.code, float(vin), select="in", periods=POINT_PERIODS,
                                                               estimate=selection.period * 1.2 / vin), INPUTS))
        frequencies = [1.0 / period for period in periods]
        for vin, period in zip(INPUTS, periods):
            print(f"linearity: {vin:.4f} V gives {1e-3 / period:.3f} kHz", flush=True)
    except (SimulationError, BunvicError) as problem:
        print(f"linearity: {problem}", file=sys.stderr)
        return 1

    # Fit and report
    fit = linearity(INPUTS, frequencies)
    print(f"code = {selection.code}")
    print(f"gain_khz_per_v = {fit.slope * 1e-3:.3f}")
    print(f"err_max_pct = {fit.err_max_pct:.4f}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("linearity")
    sys.exit(status)
