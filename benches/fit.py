"""Model fit bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.errors import BunvicError  # noqa: E402
from bunvic.simulate import corner_from_environment, SimulationError, report_cpu  # noqa: E402
from model.card import fit_model, write_fitted  # noqa: E402

PPM = 1e6


def balance(parameters: dict[str, float]) -> float:
    """First-order temperature term of the ideal frequency K·g·v/(2·C·swing), in parts per million per kelvin.

    The divider has no coefficient, so Rs's coefficient, which the conductance g
    carries with its sign reversed, must cancel the swing's and the capacitor's.
    """
    return PPM * (parameters["kc1"] + parameters["g1"] - parameters["cc1"] - parameters["swing1"])


def main() -> int:
    corner = corner_from_environment()
    print(f"fit: block runs at -20, 27 and 105 C, corner {corner.name}", flush=True)

    # Fit the card from the blocks
    try:
        fit = fit_model(corner, report_line=lambda text: print(f"fit: {text}", flush=True))
        write_fitted(corner.folder / "vfc_fitted.model", fit, corner.name, corner.vdd, corner.temp)
        parameters = fit.parameters
        for name in ("g1", "kc1", "swing1", "cc1"):
            if name not in parameters:
                raise SimulationError(f"the fit gave no {name}")
        tc_balance = balance(parameters)
    except (SimulationError, BunvicError) as problem:
        print(f"fit: {problem}", file=sys.stderr)
        return 1

    # Report the temperature terms
    print(f"fit: {fit.card()}", flush=True)
    print(f"g_ua_per_v = {parameters['g0'] * 1e6:.4f}")
    print(f"rs_tc1_ppm = {-PPM * parameters['g1']:.2f}")
    print(f"swing_tc1_ppm = {PPM * parameters['swing1']:.2f}")
    print(f"mirror_tc1_ppm = {PPM * parameters['kc1']:.2f}")
    print(f"capacitor_tc1_ppm = {PPM * parameters['cc1']:.2f}")
    print(f"tc_balance_ppm = {tc_balance:.2f}")
    print(f"delay_high_ns = {parameters['th0'] * 1e9:.3f}")
    print(f"delay_low_ns = {parameters['tl0'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("fit")
    sys.exit(status)
