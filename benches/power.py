"""Supply power bench."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import SimulationError, corner_from_environment, expected_period, include_lines, run_deck, scaled_step, source_lines  # noqa: E402
from flow.orfs import CORNERS, FlowError, one_number, results_folder, run_bench, run_flow, run_openroad  # noqa: E402

FULL_SCALE = 1.6
CODE = 16
BENCH_CURRENT = 10e-6
FLOW_LIMIT_S = 40 * 60
POWER_LIMIT_S = 5 * 60

# Average over the six periods from the second rising edge
FIRST_EDGE = 2
LAST_EDGE = 8

# Pause after three nominal periods to read the period, then stop past the last edge with room for 3% of period change
PAUSE_PERIODS = 3
STOP_MARGIN = 0.03
STOP_EXTRA = 0.1e-6
RUN_BOUND = 10e-6


def report(text: str) -> None:
    print(f"power: {text}", flush=True)


def analog_deck(corner) -> str:
    """The whole converter at full-scale input, averaging VDD current over six periods."""
    period = expected_period(FULL_SCALE, CODE)
    step = scaled_step(period)
    half = corner.vdd / 2
    return "\n".join([
        f"* supply power at {FULL_SCALE} V input, code {CODE}",
        *include_lines(corner),
        ".options klu",
        "",
        *source_lines(corner, CODE, FULL_SCALE, "in"),
        "",
        "* converter and output load",
        "XDUT vin vref12 vref03 nb sel_in sel_12 sel_03 range t0 t1 t2 t3 t4 fout vdd 0 vfc_top",
        "CFOUT fout 0 200f",
        f".ic v(xdut.vcap)=0.32 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={corner.vdd}",
        "",
        ".control",
        "set num_threads=1",
        "save v(fout) i(vdd)",
        "",
        "* Pause to read the period from the last two edges",
        f"stop when time > {PAUSE_PERIODS * period:.6g}",
        f"tran {step:.4g} {RUN_BOUND:.4g} 0 {step:.4g}",
        f"meas tran late when v(fout)={half:.6g} rise=last",
        "let before = late - 10n",
        f"meas tran early when v(fout)={half:.6g} rise=last to=$&before",
        f"meas tran first when v(fout)={half:.6g} rise={FIRST_EDGE}",
        "",
        "* Run on past the last edge of the average, and no further",
        f"let stop_at = first + {LAST_EDGE - FIRST_EDGE}*(late - early)*{1 + STOP_MARGIN:g} + {STOP_EXTRA:.6g}",
        "delete all",
        "stop when time > $&stop_at",
        "resume",
        "",
        f"let half = {half:.6g}",
        f"meas tran start when v(fout)=$&half rise={FIRST_EDGE}",
        f"meas tran stop when v(fout)=$&half rise={LAST_EDGE}",
        "meas tran charge integ i(vdd) from=start to=stop",
        "let current = -1e6*charge/(stop-start)",
        f"let frequency = {LAST_EDGE - FIRST_EDGE}e-3/(stop-start)",
        'echo "analog_current_ua = $&current"',
        'echo "analog_frequency_khz = $&frequency"',
        ".endc",
        ".end",
    ]) + "\n"


def printed(name: str, log: Path) -> float:
    """A value that a deck echoed as 'name = number'."""
    try:
        return one_number(rf"^{name} = (\S+)", log.read_text(), log)
    except FlowError as problem:
        raise SimulationError(str(problem)) from None


def logic_share(work: Path) -> tuple[float, float]:
    """Routed logic power while calibrating and after DONE, from OpenSTA at the typical Liberty."""
    report(f"stock flow in {work}")
    run_flow(work, [], FLOW_LIMIT_S, report)
    database = results_folder(work) / "6_final.odb"
    if not database.is_file():
        raise FlowError("the flow left no 6_final.odb")

    # Time the power at the typical corner, which is the row's
    liberty, rules = CORNERS["typical"]
    log = work / "power_typical.log"
    report("logic power at the typical corner")
    text = run_openroad("power.tcl", log, POWER_LIMIT_S, report, flow_lib=liberty, flow_rc_rules=rules,
                        flow_db=database, flow_sdc=ROOT / "flow" / "constraint.sdc",
                        flow_spef=work / "6_final_typical.spef")
    if re.search(r"^Found [1-9]\d* partially unannotated drivers", text, re.MULTILINE):
        raise FlowError(f"{log}: some drivers are partially annotated")
    return one_number(r"^calibrating_uw = (\S+)", text, log), one_number(r"^stopped_uw = (\S+)", text, log)


def main() -> int:
    try:
        corner = corner_from_environment()

        # Analog share from a transient
        report(f"whole converter at {FULL_SCALE} V input, code {CODE}, at {corner.name}")
        log = run_deck(analog_deck(corner), corner.folder, "analog")
        current = printed("analog_current_ua", log)
        frequency = printed("analog_frequency_khz", log)
        analog_uw = corner.vdd * current
        bias_uw = 1e6 * corner.vdd * BENCH_CURRENT

        # Logic share from the routed netlist
        calibrating_uw, stopped_uw = logic_share(corner.folder / "orfs")
    except (SimulationError, FlowError, OSError) as problem:
        print(f"power: {problem}", file=sys.stderr, flush=True)
        return 1

    print(f"frequency_khz = {frequency:.4f}")
    print(f"vdd_current_ua = {current:.4f}")
    print(f"analog_uw = {analog_uw:.3f}")
    print(f"bias_current_uw = {bias_uw:.3f}")
    print(f"logic_calibrating_uw = {calibrating_uw:.3f}")
    print(f"logic_stopped_uw = {stopped_uw:.3f}")
    print(f"supply_uw = {analog_uw + bias_uw + stopped_uw:.3f}")
    report("the logic's share is an estimate from OpenSTA at the default activity, on the routed logic at typical Liberty")
    return 0


if __name__ == "__main__":
    run_bench(main, report, "ngspice, flow and OpenSTA runs")
