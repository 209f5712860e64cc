"""Time step convergence bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import (corner_from_environment, expected_period, measure_period, scaled_step,  # noqa: E402
                             SimulationError, report_cpu)

CODE = 16

# Slowest input, the 720 kHz reference, fastest input
INPUTS = (0.1, 1.2, 1.6)

# Lengthen the nominal period by 5%, so that the first run holds its edges on a part up to 5% slow; code 16 runs 3% fast at tt
ESTIMATE_MARGIN = 1.05


def change_pct(period: float, halved: float) -> float:
    """Change of the period when the step is halved, in percent of the finer run's period."""
    if not (period > 0 and halved > 0):
        raise SimulationError(f"periods {period} and {halved} cannot be compared")
    return 100.0 * abs(period / halved - 1.0)


def main() -> int:
    corner = corner_from_environment()
    print(f"convergence: code {CODE} at {', '.join(f'{vin:g}' for vin in INPUTS)} V, corner {corner.name}", flush=True)

    # Halve each input's own step once
    changes = []
    try:
        for vin in INPUTS:
            estimate = expected_period(vin, CODE) * ESTIMATE_MARGIN
            step = scaled_step(estimate)
            period = measure_period(corner, CODE, vin, select="in", step=step, estimate=estimate)
            halved = measure_period(corner, CODE, vin, select="in", step=step / 2, estimate=period)
            changes.append(change_pct(period, halved))
            print(f"convergence: {vin:g} V, step {step * 1e9:.3f} ns gives {period * 1e9:.3f} ns, "
                  f"{step * 5e8:.3f} ns gives {halved * 1e9:.3f} ns, {changes[-1]:.5f}%", flush=True)
    except SimulationError as problem:
        print(f"convergence: {problem}", file=sys.stderr)
        return 1

    print(f"step_ns_720khz = {scaled_step(1.0 / 720e3) * 1e9:g}")
    print(f"period_change_pct = {max(changes):.5f}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("convergence")
    sys.exit(status)
