"""Whole-converter bench."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.errors import BunvicError  # noqa: E402
from bunvic.measure import gain_ratio, linearity  # noqa: E402
from bunvic.search import count_from_period, nearness, search, LAST_CODE, TARGET_HZ  # noqa: E402
from bunvic.simulate import corner_from_environment, measure_period, run_deck, SimulationError, report_cpu  # noqa: E402
from model.blocks import measure, whole_converter  # noqa: E402
from model.card import compile_model, evaluate, fit_model, model_lines, write_fitted  # noqa: E402

LIBRARY = ROOT / "build" / "logic" / "vfc_cal_cosim.so"
CALIBRATION_INPUT = 0.85
CALIBRATION_VOLTS = 1.2
UNTRIMMED_CODE = 16

# Range 0 at nine inputs, range 1 at nine, and range 0's points that put range 1's ends and middle on VA
INPUTS = tuple(float(vin) for vin in np.linspace(0.1, 1.6, 9))
RANGE_INPUTS = tuple(float(vin) for vin in np.linspace(0.05, 0.8, 9))
REFERENCE_INPUTS = (0.1, 0.85, 1.6)
SCALE = 2.0

# Trim at room temperature and hold the code at both ends
TRIM_TEMP = 27.0
DRIFT_TEMPS = (-20.0, 105.0)

# Run at most this many transients at once
WORKERS = 3

# Release reset in the clock's low half, because d_cosim applies a release and an edge on one time point together
RESET_RELEASE = 118.75e-9
RUN_TIME = 230e-6

# Logic outputs, first to last as the wrapper's output vector runs from its top bit
OUTPUTS = ["range_tap", "sel_in", "sel_12", "sel_03", "t4", "t3", "t2", "t1", "t0", "done", "error",
           *(f"offset{i}" for i in range(11, -1, -1))]


@dataclass(frozen=True)
class Point:
    """One whole-circuit transient: select, input, code, range and temperature, None for the corner's own."""

    select: str
    vin: float
    code: int
    tap: int = 0
    temp: float | None = None

    def model_point(self, corner_temp: float) -> tuple:
        return (self.select, self.tap, self.code, self.vin, corner_temp if self.temp is None else self.temp)


def report(text: str) -> None:
    print(f"whole: {text}", flush=True)


def cosim_deck(osdi, fit, vdd: float, temp: float, range_pin: int) -> str:
    """The fitted model through d_osc into the Verilated logic, from reset release to DONE."""
    if not LIBRARY.exists():
        raise SimulationError(f"{LIBRARY} is missing; run make logic first")
    digital = " ".join(f"{name}_d" for name in OUTPUTS)
    analog = " ".join(OUTPUTS)
    selected = ["t0", "t1", "t2", "t3", "t4", "done", "error", *(f"offset{i}" for i in range(12))]
    return "\n".join([
        "* fitted model with the calibration logic",
        *model_lines(osdi, fit),
        f".temp {temp}",
        "",
        "* inputs and references",
        f"VIN vin 0 {CALIBRATION_INPUT}",
        "VR12 vref12 0 1.2",
        "VR03 vref03 0 0.3",
        "",
        "* converter model and its output edges, 1 V per MHz",
        "NVFC vin vref12 vref03 sel_in sel_12 sel_03 range_tap t0 t1 t2 t3 t4 fmhz vfc_fitted",
        "RLOAD fmhz 0 1Meg",
        "aosc fmhz fout oscillator",
        ".model oscillator d_osc(cntl_array=[0.001 4] freq_array=[1e3 4e6] duty_cycle=0.5 init_phase=0 "
        "rise_delay=100p fall_delay=100p)",
        "",
        "* 40 MHz bench clock",
        "VCLK clock_control 0 1",
        "aclock clock_control clk clock",
        ".model clock d_osc(cntl_array=[0 2] freq_array=[40e6 40e6] duty_cycle=0.5 init_phase=180 "
        "rise_delay=100p fall_delay=100p)",
        "",
        "* reset release and range pin",
        f"VRST rst_a 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 200e-12:.6g} {vdd})",
        f"VRANGE range_a 0 {vdd * range_pin}",
        "aadc [rst_a range_a] [rst_n range_pin] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        "",
        "* calibration logic",
        f"acal [clk rst_n range_pin fout] [{digital}] calibration",
        f".model calibration d_cosim simulation=\"{LIBRARY}\" delay=100p",
        f"adac [{digital}] [{analog}] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        f"save v(fmhz) {' '.join(f'v({name})' for name in selected)}",
        f"tran 10n {RUN_TIME:.6g}",
        "let done_at = -1",
        f"meas tran done_at when v(done)={vdd / 2} rise=1",
        "let last = length(time) - 1",
        "echo \"cosim done_at = $&done_at\"",
        *(line for name in selected for line in (f"let value = v({name})[last]", f"echo \"cosim {name} = $&value\"")),
        ".endc",
        ".end",
    ]) + "\n"


def read_cosim(log, vdd: float) -> dict[str, float]:
    values = {}
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "cosim" and words[2] == "=":
            try:
                values[words[1]] = float(words[3])
            except ValueError:
                raise SimulationError(f"unreadable line '{line}' in {log}") from None
    needed = ["done_at", "done", "error", *(f"t{i}" for i in range(5)), *(f"offset{i}" for i in range(12))]
    missing = [name for name in needed if name not in values]
    if missing:
        raise SimulationError(f"the co-simulation printed no {', '.join(missing)}, see {log}")
    return values


def word(values: dict[str, float], prefix: str, bits: int, vdd: float) -> int:
    return sum(1 << i for i in range(bits) if values[f"{prefix}{i}"] > vdd / 2)


def held_temp(temp: float, corner_temp: float) -> float | None:
    """A temperature as a point holds it, None where it is the corner's own."""
    return None if temp == corner_temp else temp


def matching(values, wanted: float) -> int:
    """Index of the value equal to the one wanted, within rounding."""
    for index, value in enumerate(values):
        if abs(value - wanted) < 1e-9:
            return index
    raise SimulationError(f"no point at {wanted} V")


def neighbours(code: int) -> list[int]:
    return [value for value in (code - 1, code, code + 1) if 0 <= value <= LAST_CODE]


def transistor_code(periods: dict[int, float], model_code: int) -> int:
    """The code whose count is nearest the target by the logic's rule, the one nearer the model's code on a tie."""
    if not periods:
        raise SimulationError("no code was measured")
    return min(periods, key=lambda code: (nearness(count_from_period(periods[code])), abs(code - model_code)))


def agreement(model_hz, transistor_hz) -> list[float]:
    """Difference of the model from the transistors at each point, in percent of the transistors' frequency."""
    if len(model_hz) != len(transistor_hz) or not model_hz:
        raise SimulationError("the model and the transistors give different numbers of points")
    if any(not value > 0 for value in [*model_hz, *transistor_hz]):
        raise SimulationError("a frequency is zero, negative or not a number")
    return [100.0 * (model / transistor - 1.0) for model, transistor in zip(model_hz, transistor_hz)]


def calibrate(corner, osdi, fit, predicted: int) -> tuple[int, float, list[str]]:
    """Run the whole calibration on the model with the logic, and check its outcome against the model's own."""
    log = run_deck(cosim_deck(osdi, fit, corner.vdd, corner.temp, 0), corner.folder, "model_cosim")
    values = read_cosim(log, corner.vdd)
    trim = word(values, "t", 5, corner.vdd)
    offset = word(values, "offset", 12, corner.vdd)
    done = values["done"] > corner.vdd / 2
    error = values["error"] > corner.vdd / 2
    offset_hz = evaluate(osdi, fit, [("03", 0, trim, 0.0)], corner.temp, corner.vdd, corner.folder, "model_offset")[0]
    expected_offset = count_from_period(1.0 / offset_hz)
    done_us = (values["done_at"] - RESET_RELEASE) * 1e6 if values["done_at"] > 0 else float("nan")
    report(f"DONE {'high' if done else 'low'} at {done_us:.2f} us, ERROR {'high' if error else 'low'}, TRIM {trim}, "
           f"OFFSET {offset} against {expected_offset} from the model")

    failures = []
    if not done or values["done_at"] <= 0:
        failures.append("DONE never rose")
    if error:
        failures.append("ERROR is high")
    if trim != predicted:
        failures.append(f"TRIM {trim} is not the predicted code {predicted}")
    if offset == 0 or abs(offset - expected_offset) > 1:
        failures.append(f"OFFSET {offset} is not the model's count {expected_offset}")
    print(f"predicted_code = {predicted}")
    print(f"offset_count = {offset}")
    print(f"done_us = {done_us:.3f}")
    return trim, done_us, failures


def main() -> int:
    corner = corner_from_environment()
    report(f"block runs and fit, corner {corner.name}")

    try:
        # Fit the model from the blocks at this corner
        fit = fit_model(corner, report_line=report)
        write_fitted(corner.folder / "vfc_fitted.model", fit, corner.name, corner.vdd, corner.temp)
        osdi = compile_model(corner.folder)

        # Search on the model at the corner and at room temperature
        codes = range(LAST_CODE + 1)
        points = [("12", 0, code, CALIBRATION_VOLTS, temp) for temp in (corner.temp, TRIM_TEMP) for code in codes]
        frequencies = evaluate(osdi, fit, points, corner.temp, corner.vdd, corner.folder, "model_codes")
        predicted = search(lambda code: 1.0 / frequencies[code]).code
        drift_code = search(lambda code: 1.0 / frequencies[len(codes) + code]).code
        report(f"the model predicts code {predicted} at {frequencies[predicted] * 1e-3:.2f} kHz, "
               f"and code {drift_code} at {TRIM_TEMP:g} C")

        # Calibrate on the model with the logic
        report("calibration through d_osc and d_cosim")
        code, done_us, failures = calibrate(corner, osdi, fit, predicted)

        # Gather the transistor runs at the selected code
        calibration = [Point("12", CALIBRATION_VOLTS, value) for value in neighbours(code)]
        untrimmed = Point("12", CALIBRATION_VOLTS, UNTRIMMED_CODE)
        range0 = [Point("in", vin, code) for vin in INPUTS]
        range1 = [Point("in", vin, code, tap=1) for vin in RANGE_INPUTS]
        drift = [Point("12", CALIBRATION_VOLTS, drift_code, temp=held_temp(temp, corner.temp)) for temp in (TRIM_TEMP, *DRIFT_TEMPS)]
        runs = list(dict.fromkeys([*calibration, untrimmed, *range0, *range1, *drift]))
        model_hz = dict(zip(runs, evaluate(osdi, fit, [point.model_point(corner.temp) for point in runs], corner.temp,
                                           corner.vdd, corner.folder, "model_points")))
        report(f"{len(runs)} transistor runs on the extracted core, {WORKERS} at a time")

        # Run the transients and the static model's pass side by side
        def transient(point: Point) -> float:
            return measure_period(corner, point.code, point.vin, select=point.select, temp=point.temp,
                                  estimate=1.0 / model_hz[point], tap=point.tap)

        with ThreadPoolExecutor(WORKERS) as pool:
            static = pool.submit(lambda: whole_converter(measure(corner, ("sample",), tag="static")["sample"]))
            periods = dict(zip(runs, pool.map(transient, runs)))
            converter = static.result()
        for point in runs:
            report(f"{point.select} {point.vin:.5f} V, code {point.code}, range {point.tap}, "
                   f"{corner.temp if point.temp is None else point.temp:g} C: model {model_hz[point] * 1e-3:.3f} kHz, "
                   f"transistors {1e-3 / periods[point]:.3f} kHz")

        # Calibration at 1.2 V
        calibration_periods = {point.code: periods[point] for point in calibration}
        kept = transistor_code(calibration_periods, code)
        model_error = 100.0 * (converter.period(code) / periods[calibration[neighbours(code).index(code)]] - 1.0)

        # Linearity of both ranges and the gain ratio
        range0_hz = [1.0 / periods[point] for point in range0]
        range1_hz = [1.0 / periods[point] for point in range1]
        reference_hz = [range0_hz[matching(INPUTS, vin)] for vin in REFERENCE_INPUTS]
        fit0 = linearity(INPUTS, range0_hz)
        fit1 = linearity(RANGE_INPUTS, range1_hz)
        ratio = gain_ratio(RANGE_INPUTS, range1_hz, REFERENCE_INPUTS, reference_hz, SCALE)

        # Model against the transistors at the nine inputs
        differences = agreement([model_hz[point] for point in range0], range0_hz)

        # Drift against room temperature
        reference = periods[drift[0]]
        drifts = [100.0 * (reference / periods[point] - 1.0) for point in drift[1:]]
    except (SimulationError, BunvicError) as problem:
        print(f"whole: {problem}", file=sys.stderr)
        return 1

    # Report
    f_code = 1.0 / calibration_periods[code]
    print(f"code = {code}")
    print(f"transistor_code = {kept}")
    print(f"code_difference = {kept - code}")
    for name, value in (("f_below_khz", code - 1), ("f_above_khz", code + 1)):
        if value in calibration_periods:
            print(f"{name} = {1e-3 / calibration_periods[value]:.3f}")
    print(f"count = {count_from_period(calibration_periods[code])}")
    print(f"f_1v2_khz = {f_code * 1e-3:.3f}")
    print(f"f_untrimmed_khz = {1e-3 / periods[untrimmed]:.3f}")
    print(f"err_untrimmed_pct = {100.0 * (1.0 / periods[untrimmed] / TARGET_HZ - 1.0):.3f}")
    print(f"model_error_pct = {model_error:.3f}")
    print(f"gain_khz_per_v = {fit0.slope * 1e-3:.3f}")
    print(f"err_max_pct = {fit0.err_max_pct:.4f}")
    print(f"range_gain_khz_per_v = {fit1.slope * 1e-3:.3f}")
    print(f"range_err_max_pct = {fit1.err_max_pct:.4f}")
    print(f"gain_ratio = {ratio:.5f}")
    print(f"agreement_pct = {max(abs(value) for value in differences):.4f}")
    print(f"drift_code = {drift_code}")
    for value in drifts:
        print(f"drift_pct = {value:.4f}")
    for failure in failures:
        print(f"whole: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    status = main()
    report_cpu("whole")
    sys.exit(status)
