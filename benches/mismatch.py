"""Mismatch bench."""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import corner_from_environment, SimulationError, report_cpu  # noqa: E402
from model.blocks import check_shared, measure_sample, Pass, Reference, whole_converter, REFERENCE_CODE  # noqa: E402
from bunvic.errors import BunvicError  # noqa: E402
from bunvic.model import Converter  # noqa: E402
from bunvic.search import nearness, search, TARGET_HZ  # noqa: E402

# Model against transistors at 1.2 V, 100·(model period / transistor period − 1) at the model's code:
# model_error_pct of the whole bench on the extracted core, one `signoff sim signoff/bunvic.toml whole` run at each corner
# on the circuits and benches of the revision that brought the whole bench
MODEL_ERROR_PCT = {"tt": -0.077, "ss_cold": 0.091, "ff_hot": -0.235}

# The logic raises ERROR when its kept count is further than this from the target, in |9·count − 4000|
ERROR_NEARNESS = 59


@dataclass(frozen=True)
class Calibration:
    """What the logic's search does with one view of a sample, on periods corrected to the transistors'."""

    code: int
    count: int
    error_pct: float
    untrimmed_pct: float

    @property
    def flagged(self) -> bool:
        return nearness(self.count) > ERROR_NEARNESS


def model_error_pct(corner: str) -> float:
    """The corner's measured model error at 1.2 V; a corner without one fails."""
    try:
        return MODEL_ERROR_PCT[corner]
    except KeyError:
        raise SimulationError(f"no measured model error at 1.2 V for corner {corner}") from None


def corrected_period(converter: Converter, error_pct: float):
    """The transistors' period at each code, from the model's period and its measured error."""
    if not -50.0 < error_pct < 50.0:
        raise SimulationError(f"model error {error_pct}% is not a correction")
    return lambda code: converter.period(code) / (1.0 + error_pct / 100.0)


def legs_and_amplifier(sample: Pass, nominal: Reference) -> Converter:
    """The sample's mirror and amplifier draws, every other block at its nominal value.

    The amplifier's draw moves the voltage across Rs and so the input current.
    The mirror's draws are its banks' ratios to that input current. The sink,
    the capacitor and the thresholds stay nominal. Each bank's average along
    the swing over its value at the middle is the sample's, because a draw
    moved it by 5 ppm at most in three samples at tt, and the nominal pass
    would need four more operating points for it.
    """
    input_current = nominal.input_current * (nominal.resistor_volts + sample.offset - nominal.offset) / nominal.resistor_volts
    charge = sample.charge.scaled(input_current / sample.input_current * sample.charge_factor)
    discharge = sample.feed.scaled(input_current / sample.input_current * nominal.sink_ratio * sample.discharge_factor)
    return Converter(charge, discharge, nominal.ramp)


def calibrate(converter: Converter, error_pct: float) -> Calibration:
    """Search on the corrected periods; the kept code's count, its error and the error at code 16, in percent."""
    period = corrected_period(converter, error_pct)
    result = search(period)
    return Calibration(
        code=result.code,
        count=result.count,
        error_pct=100.0 * (1.0 / (period(result.code) * TARGET_HZ) - 1.0),
        untrimmed_pct=100.0 * (1.0 / (period(REFERENCE_CODE) * TARGET_HZ) - 1.0),
    )


def main() -> int:
    corner = corner_from_environment()
    print(f"mismatch: static sample at 1.2 V, corner {corner.name}", flush=True)

    # Take the corner's correction
    try:
        correction = model_error_pct(corner.name)
    except SimulationError as problem:
        print(f"mismatch: {problem}", file=sys.stderr)
        return 1
    print(f"mismatch: model periods corrected by {correction:+.3f}% at this corner", flush=True)

    # Measure the sample and the nominal circuit with one draw in both decks
    try:
        sample, nominal, results = measure_sample(corner)
        apart = check_shared(results, ("sample", "nominal"))
    except (SimulationError, BunvicError) as problem:
        print(f"mismatch: {problem}", file=sys.stderr)
        return 1
    print(f"mismatch: both decks read the bias, ladder and comparator nodes within {1e6 * apart:.2f} uV", flush=True)
    print(f"mismatch: loop delay {1e9 * sample.ramp.delay_high:.2f} ns at VH, {1e9 * sample.ramp.delay_low:.2f} ns at VL, "
          f"nominal {1e9 * nominal.ramp.delay_high:.2f} ns and {1e9 * nominal.ramp.delay_low:.2f} ns", flush=True)

    # Report the draws
    print(f"mismatch: amplifier offset {1e3 * (sample.offset - nominal.offset):.3f} mV", flush=True)
    print(f"mismatch: trip points {sample.ramp.threshold_high:.5f} V and {sample.ramp.threshold_low:.5f} V, "
          f"nominal {nominal.ramp.threshold_high:.5f} V and {nominal.ramp.threshold_low:.5f} V", flush=True)
    charge_ratio = sample.charge.current(REFERENCE_CODE) / sample.input_current / (nominal.charge / nominal.input_current)
    discharge_ratio = sample.discharge.current(REFERENCE_CODE) / sample.input_current / (nominal.discharge / nominal.input_current)

    # Calibrate both views through the search
    try:
        legs = calibrate(legs_and_amplifier(sample, nominal), correction)
        every = calibrate(whole_converter(sample), correction)
    except BunvicError as problem:
        print(f"mismatch: {problem}", file=sys.stderr)
        return 1
    for name, view in (("trim legs and amplifier", legs), ("every block", every)):
        print(f"mismatch: {name} select code {view.code}, count {view.count}"
              + (", which the logic flags as ERROR" if view.flagged else ""), flush=True)

    print(f"code = {legs.code}")
    print(f"code_all = {every.code}")
    print(f"count = {legs.count}")
    print(f"count_all = {every.count}")
    print(f"ota_offset_mv = {1e3 * (sample.offset - nominal.offset):.4f}")
    print(f"threshold_high_shift_mv = {1e3 * (sample.ramp.threshold_high - nominal.ramp.threshold_high):.4f}")
    print(f"threshold_low_shift_mv = {1e3 * (sample.ramp.threshold_low - nominal.ramp.threshold_low):.4f}")
    print(f"delay_high_shift_ns = {1e9 * (sample.ramp.delay_high - nominal.ramp.delay_high):.4f}")
    print(f"delay_low_shift_ns = {1e9 * (sample.ramp.delay_low - nominal.ramp.delay_low):.4f}")
    print(f"charge_ratio_shift_pct = {100.0 * (charge_ratio - 1.0):.4f}")
    print(f"discharge_ratio_shift_pct = {100.0 * (discharge_ratio - 1.0):.4f}")
    print(f"untrimmed_pct = {legs.untrimmed_pct:.4f}")
    print(f"untrimmed_all_pct = {every.untrimmed_pct:.4f}")
    print(f"f_err_pct = {legs.error_pct:.4f}")
    print(f"f_err_all_pct = {every.error_pct:.4f}")
    print(f"flagged = {int(legs.flagged)}")
    print(f"flagged_all = {int(every.flagged)}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("mismatch")
    sys.exit(status)
