"""One search step on transistors."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import corner_from_environment, expected_period, include_lines, run_deck, SimulationError, TIME_STEP, report_cpu  # noqa: E402
from bunvic.measure import file_edges  # noqa: E402
from bunvic.search import count_from_period, above_target, COUNT_TARGET, COUNT_SCALE  # noqa: E402
from bunvic.waveform import read_wrdata  # noqa: E402
from bunvic.errors import BunvicError  # noqa: E402

# preset code, bit under trial
PRESETS = ((31, 0), (1, 0))
SETTLE = 5e-6

# Release reset in the clock's low half, because d_cosim applies a release and an edge on one time point together.
RESET_RELEASE = 118.75e-9


def next_code(code: int, bit: int, kept: bool) -> int:
    """Code the logic applies after the step, for a trial of bit 0 or a higher bit."""
    result = code if kept else code & ~(1 << bit)
    if bit > 0:
        return result | (1 << (bit - 1))
    other = result + 1 if result == code else result
    return result if other > 31 else other


def deck_text(corner, code: int, bit: int, tstop: float, folder) -> str:
    library = ROOT / "build" / "logic" / f"vfc_cal_step_{code}_{bit}.so"
    if not library.exists():
        raise SimulationError(f"{library} is missing; run make logic first")
    vdd = corner.vdd
    return f"""* one search step from code {code}, bit {bit} under trial
{chr(10).join(include_lines(corner))}

* supply, bench current and references
VDD vdd 0 {{vdd}}
IB 0 nb 10u
RB nb 0 20Meg
VR12 r12s 0 1.2
RR12 r12s vref12 100
VR03 r03s 0 0.3
RR03 r03s vref03 100
VIN vins 0 0.5
RIN vins vin 1k

* bench clock and reset through their source resistance
VCLK clks 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
RCLK clks clk_a 50
CCLK clk_a 0 50f
VRST rsts 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 200e-12:.6g} {vdd})
RRST rsts rst_a 50
VRANGE ranges 0 0
RRANGE ranges range_a 50

* calibration logic
aadc [clk_a rst_a range_a fout] [clk rst_n range_d fout_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
acal [clk rst_n range_d fout_d]
+ [range_tap_d sel_in_d sel_12_d sel_03_d t4_d t3_d t2_d t1_d t0_d done_d error_d
+  o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] calibration
.model calibration d_cosim simulation="{library}" delay=100p
adac [range_tap_d sel_in_d sel_12_d sel_03_d t4_d t3_d t2_d t1_d t0_d]
+ [range_l sel_in_l sel_12_l sel_03_l t4_l t3_l t2_l t1_l t0_l] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p

* logic outputs drive the converter through their output resistance
RRT range_l range 1k
RSIN sel_in_l sel_in 1k
RS12 sel_12_l sel_12 1k
RS03 sel_03_l sel_03 1k
RT0 t0_l t0 1k
RT1 t1_l t1 1k
RT2 t2_l t2 1k
RT3 t3_l t3 1k
RT4 t4_l t4 1k

* converter and output load
XDUT vin vref12 vref03 nb sel_in sel_12 sel_03 range t0 t1 t2 t3 t4 fout vdd 0 vfc_top
CFOUT fout 0 200f
.ic v(xdut.vcap)=0.32 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}

.control
set num_threads=1
set wr_vecnames
save v(fout) v(t0) v(t1) v(t2) v(t3) v(t4)
tran {TIME_STEP:.4g} {tstop:.6g} 0 {TIME_STEP:.4g}
* Resample on the output grid, because the logic's events repeat time points.
linearize v(fout) v(t0) v(t1) v(t2) v(t3) v(t4)
wrdata {folder}/step_{code}_{bit} v(fout) v(t0) v(t1) v(t2) v(t3) v(t4)
.endc
.end
"""


def code_at(path, time: float, vdd: float) -> int:
    """Trim code on the converter's pins at one time."""
    traces = {trace.name.lower(): trace for trace in read_wrdata(path)}
    code = 0
    for i in range(5):
        trace = traces[f"v(t{i})"]
        if np.interp(time, trace.scale, trace.value) > vdd / 2:
            code |= 1 << i
    return code


def run_preset(corner, code: int, bit: int) -> tuple[int, int, int]:
    """Count, applied code and next code of one step from a preset code."""
    tstop = SETTLE + 11.0 * expected_period(1.2, code) * 1.3 + 1e-6
    run_deck(deck_text(corner, code, bit, tstop, corner.folder), corner.folder, f"step_{code}_{bit}")
    wave = corner.folder / f"step_{code}_{bit}"

    # Count eight periods from the first edge after the wait
    edges = file_edges(wave, corner.vdd / 2, "rising", vector="v(fout)")
    edges = edges[edges > RESET_RELEASE + SETTLE]
    if edges.size < 10:
        raise SimulationError(f"only {edges.size} edges after the wait from code {code}")
    count = count_from_period((edges[8] - edges[0]) / 8)
    applied = code_at(wave, edges[0] + 0.5e-6, corner.vdd)
    after = code_at(wave, edges[9] + 0.2e-6, corner.vdd)
    return count, applied, after


def main() -> int:
    corner = corner_from_environment()
    print(f"step: one search step from preset codes, corner {corner.name}", flush=True)
    wrong = 0

    # Run both presets side by side
    try:
        with ThreadPoolExecutor(len(PRESETS)) as pool:
            outcomes = list(pool.map(lambda preset: run_preset(corner, *preset), PRESETS))
    except (SimulationError, BunvicError) as problem:
        print(f"step: {problem}", file=sys.stderr)
        return 1

    for (code, bit), (count, applied, after) in zip(PRESETS, outcomes):
        # Judge the decision against the transistors' own count
        expected = next_code(code, bit, above_target(count))
        clear = abs(COUNT_SCALE * count - COUNT_TARGET) > COUNT_SCALE
        verdict = "right" if after == expected else ("wrong" if clear else "within one count, either is right")
        if after != expected and clear:
            wrong += 1
        if applied != code:
            wrong += 1
            verdict += f", code {applied} applied instead of {code}"
        print(f"step: code {code} bit {bit}: count {count}, next code {after}, expected {expected}, {verdict}", flush=True)

    print(f"wrong_decisions = {wrong}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("step")
    sys.exit(status)
