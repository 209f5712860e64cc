"""One search step on transistors."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import corner_from_environment, expected_period, include_lines, run_deck, scaled_step, SimulationError, report_cpu  # noqa: E402
from bunvic.measure import file_edges  # noqa: E402
from bunvic.search import count_from_period, above_target, nearness, BITS, COUNT_SCALE, LAST_CODE  # noqa: E402
from bunvic.waveform import read_wrdata  # noqa: E402
from bunvic.errors import BunvicError, MeasurementError  # noqa: E402

# preset code, bit under trial
PRESETS = ((31, 0), (1, 0))
SETTLE = 5e-6
INPUT = 1.2

# Release reset in the clock's low half, because d_cosim applies a release and an edge on one time point together.
RESET_RELEASE = 118.75e-9

# Count eight periods from the first edge after the wait, and read the codes during the count and after its last edge
COUNTED = 8
APPLIED_READ = 0.5e-6
NEXT_READ = 0.2e-6

# Pause once the count has begun at every corner, and read the period there
# The pause leaves room for periods up to 1.5 times the nominal gain's, and the stop for 3% of period change during the count.
PAUSE_PERIODS = 1.5
STOP_MARGIN = 0.03
STOP_EXTRA = 0.1e-6

# Bound the transient in case the stop is never reached, with the nominal gain's spread over the corners
BOUND_SPREAD = 1.3


@dataclass(frozen=True)
class Outcome:
    """What one step did on transistors."""

    count: int
    applied: int
    after: int


def next_code(code: int, bit: int, kept: bool) -> int:
    """Code that the logic applies after a step that tried bit 0 or a higher bit, as vfc_cal does."""
    if not 0 <= code <= LAST_CODE or not 0 <= bit < BITS or not code & (1 << bit):
        raise MeasurementError(f"code {code} does not try bit {bit}")
    decided = code if kept else code & ~(1 << bit)

    # Try the next lower bit
    if bit > 0:
        return decided | (1 << (bit - 1))

    # Measure the other code of the bracket, or the end code again
    if not kept or decided == LAST_CODE:
        return decided
    return decided + 1


def judge(code: int, bit: int, outcome: Outcome) -> tuple[int, int, str]:
    """Wrong decisions of one step, the expected next code and the verdict.

    The logic counts the clock over the same eight periods as the bench, but a
    count within one of the target may fall either side of it in the logic, so
    either next code is right then. Any other code is wrong, and so is a step
    that counted at a code other than its preset.
    """
    expected = next_code(code, bit, above_target(outcome.count))
    other = next_code(code, bit, not above_target(outcome.count))
    clear = nearness(outcome.count) > COUNT_SCALE
    wrong = 0
    if outcome.after == expected:
        verdict = "right"
    elif not clear and outcome.after == other:
        verdict = "within one count, either is right"
    else:
        wrong += 1
        verdict = "wrong"
    if outcome.applied != code:
        wrong += 1
        verdict += f", code {outcome.applied} applied instead of {code}"
    return wrong, expected, verdict


def deck_text(corner, code: int, bit: int, folder) -> str:
    library = ROOT / "build" / "logic" / f"vfc_cal_step_{code}_{bit}.so"
    if not library.exists():
        raise SimulationError(f"{library} is missing; run make logic-cosim first")
    vdd = corner.vdd
    half = vdd / 2
    period = expected_period(INPUT, code)
    step = scaled_step(period)
    wait_end = RESET_RELEASE + SETTLE
    pause = wait_end + PAUSE_PERIODS * period
    bound = wait_end + (COUNTED + 3) * period * BOUND_SPREAD + 1e-6
    return f"""* one search step from code {code}, bit {bit} under trial
{chr(10).join(include_lines(corner))}
.options klu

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

* 40 MHz bench clock, rising at 0, 25 ns and so on
* Drive it as an event source, because it feeds only the logic, and an analog clock's edges hold the time step down.
VCLK clock_control 0 1
aclock clock_control clk clock
.model clock d_osc(cntl_array=[0 2] freq_array=[40e6 40e6] duty_cycle=0.5 init_phase=180
+ rise_delay=100p fall_delay=100p)

* reset and range through their source resistance
VRST rsts 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 200e-12:.6g} {vdd})
RRST rsts rst_a 50
VRANGE ranges 0 0
RRANGE ranges range_a 50

* calibration logic
aadc [rst_a range_a fout] [rst_n range_d fout_d] to_logic
.model to_logic adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p
acal [clk rst_n range_d fout_d]
+ [range_tap_d sel_in_d sel_12_d sel_03_d t4_d t3_d t2_d t1_d t0_d done_d error_d
+  o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] calibration
.model calibration d_cosim simulation="{library}" delay=100p
adac [range_tap_d sel_in_d sel_12_d sel_03_d t4_d t3_d t2_d t1_d t0_d]
+ [range_l sel_in_l sel_12_l sel_03_l t4_l t3_l t2_l t1_l t0_l] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=100p t_fall=100p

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

* Pause after the count's first edge
stop when time > {pause:.6g}
tran {step:.4g} {bound:.6g} 0 {step:.4g}

* Read the period at the preset from the last two edges before the pause, and the count's first edge
meas tran late when v(fout)={half:.6g} rise=last
let before = late - 10n
meas tran early when v(fout)={half:.6g} rise=last to=$&before
meas tran start when v(fout)={half:.6g} rise=1 from={wait_end:.6g}

* Run on to the read after the count's last edge
let stop_at = start + {COUNTED}*(late - early)*{1 + STOP_MARGIN:g} + {NEXT_READ + STOP_EXTRA:.6g}
echo "step: period from $&early to $&late, count from $&start, stop at $&stop_at"
delete all
stop when time > $&stop_at
resume

* Resample on the output grid, because the logic's events repeat time points.
linearize v(fout) v(t0) v(t1) v(t2) v(t3) v(t4)
wrdata {folder}/step_{code}_{bit} v(fout) v(t0) v(t1) v(t2) v(t3) v(t4)
.endc
.end
"""


def code_at(path, time: float, vdd: float) -> int:
    """Trim code on the converter's pins at one time."""
    traces = {trace.name.lower(): trace for trace in read_wrdata(path)}
    missing = [f"v(t{i})" for i in range(5) if f"v(t{i})" not in traces]
    if missing:
        raise SimulationError(f"{path} holds no {', '.join(missing)}")
    if time > traces["v(t0)"].scale[-1]:
        raise SimulationError(f"{path} ends at {traces['v(t0)'].scale[-1]:.6g} s, before {time:.6g} s")
    code = 0
    for i in range(5):
        trace = traces[f"v(t{i})"]
        if np.interp(time, trace.scale, trace.value) > vdd / 2:
            code |= 1 << i
    return code


def read_outcome(wave: Path, vdd: float, code: int) -> Outcome:
    """Count of the eight periods from the first edge after the wait, the code they ran at and the code after them."""
    edges = file_edges(wave, vdd / 2, "rising", vector="v(fout)")
    edges = edges[edges > RESET_RELEASE + SETTLE]
    if edges.size < COUNTED + 1:
        raise SimulationError(f"only {edges.size} edges after the wait from code {code}")
    count = count_from_period((edges[COUNTED] - edges[0]) / COUNTED)
    applied = code_at(wave, edges[0] + APPLIED_READ, vdd)
    after = code_at(wave, edges[COUNTED] + NEXT_READ, vdd)
    return Outcome(count, applied, after)


def run_preset(corner, code: int, bit: int) -> Outcome:
    """One step from a preset code on transistors."""
    run_deck(deck_text(corner, code, bit, corner.folder), corner.folder, f"step_{code}_{bit}")
    return read_outcome(corner.folder / f"step_{code}_{bit}", corner.vdd, code)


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

    # Judge each decision against the transistors' own count
    for (code, bit), outcome in zip(PRESETS, outcomes):
        errors, expected, verdict = judge(code, bit, outcome)
        wrong += errors
        print(f"step: code {code} bit {bit}: count {outcome.count}, next code {outcome.after}, expected {expected}, {verdict}",
              flush=True)

    print(f"wrong_decisions = {wrong}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("step")
    sys.exit(status)
