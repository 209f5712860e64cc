"""Mismatch bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import corner_from_environment, SimulationError, report_cpu  # noqa: E402
from model.blocks import measure, Pass, whole_converter  # noqa: E402
from bunvic.errors import BunvicError  # noqa: E402
from bunvic.model import Converter  # noqa: E402
from bunvic.search import search, TARGET_HZ  # noqa: E402


def legs_and_amplifier(sample: Pass, nominal: Pass) -> Converter:
    """The sample's mirror and amplifier draws, every other block at its nominal value.

    The amplifier's draw moves the voltage across Rs and so the input current.
    The mirror's draws are its banks' ratios to that input current. The sink,
    the capacitor and the thresholds stay nominal.
    """
    input_current = nominal.input_current * (nominal.resistor_volts + sample.offset - nominal.offset) / nominal.resistor_volts
    charge = sample.charge.scaled(input_current / sample.input_current * nominal.charge_factor)
    sink_ratio = nominal.discharge.current(16) / nominal.feed.current(16)
    discharge = sample.feed.scaled(input_current / sample.input_current * sink_ratio * nominal.discharge_factor)
    return Converter(charge, discharge, nominal.ramp)


def calibrated_error(converter: Converter) -> tuple[int, float, float]:
    """Selected code, its error and the error at code 16, in percent."""
    result = search(converter.period)
    error = 100.0 * (converter.frequency(result.code) / TARGET_HZ - 1.0)
    untrimmed = 100.0 * (converter.frequency(16) / TARGET_HZ - 1.0)
    return result.code, error, untrimmed


def main() -> int:
    corner = corner_from_environment()
    print(f"mismatch: static sample at 1.2 V, corner {corner.name}", flush=True)

    # Measure the sample and the nominal circuit
    try:
        passes = measure(corner, ("sample", "nominal"), tag="mismatch")
    except (SimulationError, BunvicError) as problem:
        print(f"mismatch: {problem}", file=sys.stderr)
        return 1
    sample, nominal = passes["sample"], passes["nominal"]
    delays = (sample.ramp.delay_high, sample.ramp.delay_low)
    print(f"mismatch: loop delay {1e9 * delays[0]:.2f} ns at VH, {1e9 * delays[1]:.2f} ns at VL", flush=True)

    # Report the draws
    print(f"mismatch: amplifier offset {1e3 * (sample.offset - nominal.offset):.3f} mV", flush=True)
    print(f"mismatch: trip points {sample.ramp.threshold_high:.5f} V and {sample.ramp.threshold_low:.5f} V, "
          f"nominal {nominal.ramp.threshold_high:.5f} V and {nominal.ramp.threshold_low:.5f} V", flush=True)
    charge_ratio = sample.charge.current(16) / sample.input_current / (nominal.charge.current(16) / nominal.input_current)
    discharge_ratio = sample.discharge.current(16) / sample.input_current / (nominal.discharge.current(16) / nominal.input_current)

    # Calibrate both views through the search
    try:
        code, error, untrimmed = calibrated_error(legs_and_amplifier(sample, nominal))
        code_all, error_all, untrimmed_all = calibrated_error(whole_converter(sample))
        _, error_nominal, _ = calibrated_error(whole_converter(nominal))
    except BunvicError as problem:
        print(f"mismatch: {problem}", file=sys.stderr)
        return 1
    print(f"mismatch: trim legs and amplifier select code {code}, every block code {code_all}", flush=True)
    print(f"mismatch: nominal circuit through the model {error_nominal:+.3f}%", flush=True)

    print(f"code = {code}")
    print(f"code_all = {code_all}")
    print(f"ota_offset_mv = {1e3 * (sample.offset - nominal.offset):.4f}")
    print(f"threshold_high_shift_mv = {1e3 * (sample.ramp.threshold_high - nominal.ramp.threshold_high):.4f}")
    print(f"threshold_low_shift_mv = {1e3 * (sample.ramp.threshold_low - nominal.ramp.threshold_low):.4f}")
    print(f"charge_ratio_shift_pct = {100.0 * (charge_ratio - 1.0):.4f}")
    print(f"discharge_ratio_shift_pct = {100.0 * (discharge_ratio - 1.0):.4f}")
    print(f"untrimmed_pct = {untrimmed:.4f}")
    print(f"untrimmed_all_pct = {untrimmed_all:.4f}")
    print(f"f_err_pct = {error:.4f}")
    print(f"f_err_all_pct = {error_all:.4f}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("mismatch")
    sys.exit(status)
