"""Linearity bench."""

import sys

import numpy as np

from whole import corner_from_environment, measure_period, SimulationError
from bunvic.search import search
from bunvic.measure import linearity

INPUTS = np.linspace(0.1, 1.6, 9)


def main() -> int:
    corner = corner_from_environment()
    print(f"linearity: search at 1.2 V, corner {corner.name}", flush=True)

    try:
        # Select the code as the logic would
        result = search(lambda code: measure_period(corner, code, 1.2))
        print(f"linearity: code {result.code} selected", flush=True)

        # Convert nine inputs at that code
        frequencies = []
        for vin in INPUTS:
            value = 1.0 / measure_period(corner, result.code, float(vin), select="in", periods=4)
            frequencies.append(value)
            print(f"linearity: {vin:.4f} V gives {value * 1e-3:.3f} kHz", flush=True)
    except SimulationError as problem:
        print(f"linearity: {problem}", file=sys.stderr)
        return 1

    # Fit and report
    fit = linearity(INPUTS, frequencies)
    print(f"code = {result.code}")
    print(f"gain_khz_per_v = {fit.slope * 1e-3:.3f}")
    print(f"err_max_pct = {fit.err_max_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
