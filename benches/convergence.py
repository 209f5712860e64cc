"""Time step convergence bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import corner_from_environment, measure_period, SimulationError, TIME_STEP, report_cpu  # noqa: E402

CODE = 16
VIN = 1.2


def main() -> int:
    corner = corner_from_environment()
    print(f"convergence: 1.2 V at code {CODE}, corner {corner.name}", flush=True)

    # Halve the benches' step once
    periods = {}
    try:
        for step in (TIME_STEP, TIME_STEP / 2):
            periods[step] = measure_period(corner, CODE, VIN, step=step)
            print(f"convergence: step {step * 1e9:g} ns gives a period of {periods[step] * 1e9:.3f} ns", flush=True)
    except SimulationError as problem:
        print(f"convergence: {problem}", file=sys.stderr)
        return 1

    change = 100.0 * abs(periods[TIME_STEP] / periods[TIME_STEP / 2] - 1.0)
    print(f"step_ns = {TIME_STEP * 1e9:g}")
    print(f"period_change_pct = {change:.5f}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("convergence")
    sys.exit(status)
