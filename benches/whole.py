"""Model bench."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import corner_from_environment, measure_period, run_deck, SimulationError, report_cpu  # noqa: E402
from selection import WORKERS  # noqa: E402
from model.card import compile_model, evaluate, fit_model, model_lines, write_fitted  # noqa: E402
from bunvic.errors import BunvicError  # noqa: E402
from bunvic.search import count_from_period, search  # noqa: E402

LIBRARY = ROOT / "build" / "logic" / "vfc_cal_cosim.so"
INPUTS = np.linspace(0.1, 1.6, 9)
POINT_PERIODS = 2
CALIBRATION_INPUT = 0.85

# Release reset in the clock's low half, because d_cosim applies a release and an edge on one time point together
RESET_RELEASE = 118.75e-9
RUN_TIME = 230e-6

# Logic outputs, first to last as the wrapper's output vector runs from its top bit
OUTPUTS = ["range_tap", "sel_in", "sel_12", "sel_03", "t4", "t3", "t2", "t1", "t0", "done", "error",
           *(f"offset{i}" for i in range(11, -1, -1))]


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
            values[words[1]] = float(words[3])
    needed = ["done_at", "done", "error", *(f"t{i}" for i in range(5)), *(f"offset{i}" for i in range(12))]
    missing = [name for name in needed if name not in values]
    if missing:
        raise SimulationError(f"the co-simulation printed no {', '.join(missing)}, see {log}")
    return values


def word(values: dict[str, float], prefix: str, bits: int, vdd: float) -> int:
    return sum(1 << i for i in range(bits) if values[f"{prefix}{i}"] > vdd / 2)


def main() -> int:
    corner = corner_from_environment()
    print(f"model: block runs and fit, corner {corner.name}", flush=True)
    failures = []

    try:
        # Fit the model from the blocks at this corner
        fit = fit_model(corner, report_line=lambda text: print(f"model: {text}", flush=True))
        write_fitted(corner.folder / "vfc_fitted.model", fit, corner.name, corner.vdd, corner.temp)
        osdi = compile_model(corner.folder)

        # Predict the search's code and the offset count from the model alone
        codes = list(range(32))
        frequencies = evaluate(osdi, fit, [("12", 0, code, 0.0) for code in codes], corner.temp, corner.vdd,
                               corner.folder, "model_codes")
        predicted = search(lambda code: 1.0 / frequencies[code]).code
        print(f"model: the fitted model predicts code {predicted} at {frequencies[predicted] * 1e-3:.2f} kHz", flush=True)

        # Run the whole calibration on the model with the logic
        print("model: calibration through d_osc and d_cosim", flush=True)
        log = run_deck(cosim_deck(osdi, fit, corner.vdd, corner.temp, 0), corner.folder, "model_cosim")
        values = read_cosim(log, corner.vdd)
        trim = word(values, "t", 5, corner.vdd)
        offset = word(values, "offset", 12, corner.vdd)
        done = values["done"] > corner.vdd / 2
        error = values["error"] > corner.vdd / 2
        offset_hz = evaluate(osdi, fit, [("03", 0, trim, 0.0)], corner.temp, corner.vdd, corner.folder, "model_offset")[0]
        expected_offset = count_from_period(1.0 / offset_hz)
        done_us = (values["done_at"] - 118.75e-9) * 1e6 if values["done_at"] > 0 else float("nan")
        print(f"model: DONE {'high' if done else 'low'}, ERROR {'high' if error else 'low'}, TRIM {trim}, "
              f"OFFSET {offset} against {expected_offset} from the model", flush=True)

        # Check the calibration's outcome
        if not done or values["done_at"] <= 0:
            failures.append("DONE never rose")
        if error:
            failures.append("ERROR is high")
        if trim != predicted:
            failures.append(f"TRIM {trim} is not the predicted code {predicted}")
        if offset == 0 or abs(offset - expected_offset) > 1:
            failures.append(f"OFFSET {offset} is not the model's count {expected_offset}")

        # Compare the model with the transistors at nine inputs at the selected code
        print(f"model: transistors at nine inputs, code {trim}", flush=True)
        model_hz = evaluate(osdi, fit, [("in", 0, trim, float(vin)) for vin in INPUTS], corner.temp, corner.vdd,
                            corner.folder, "model_points")
        with ThreadPoolExecutor(WORKERS) as pool:
            periods = list(pool.map(lambda point: measure_period(corner, trim, float(point[0]), select="in",
                                                                 periods=POINT_PERIODS, estimate=1.0 / point[1]),
                                    zip(INPUTS, model_hz)))
    except (SimulationError, BunvicError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    # Report the agreement
    differences = [100.0 * (frequency * period - 1.0) for frequency, period in zip(model_hz, periods)]
    for vin, frequency, period, difference in zip(INPUTS, model_hz, periods, differences):
        print(f"model: {vin:.4f} V, model {frequency * 1e-3:.3f} kHz, transistors {1e-3 / period:.3f} kHz, "
              f"{difference:+.3f}%", flush=True)
    print(f"code = {trim}")
    print(f"predicted_code = {predicted}")
    print(f"offset_count = {offset}")
    print(f"done_us = {done_us:.3f}")
    print(f"agreement_pct = {max(abs(value) for value in differences):.4f}")
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    status = main()
    report_cpu("model")
    sys.exit(status)
