"""Logic flow bench."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow.orfs import (CORNERS, FlowError, logs_folder, one_number, reports_folder, results_folder,  # noqa: E402
                  run_bench, run_flow, run_openroad)

FLOW_LIMIT_S = 40 * 60
STA_LIMIT_S = 5 * 60
SLACK_CORNERS = ("slow", "fast")

# Lines of the router's DRC report: a type, then its sources, an optional comment and its box
DRC_TYPE = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^(srcs|comment):")
DRC_BOX = re.compile(r"^bbox = \( *\S+, *\S+ *\) - \( *\S+, *\S+ *\) on Layer \S")


def report(text: str) -> None:
    print(f"flow: {text}", flush=True)


@dataclass(frozen=True)
class Violations:
    """Violations of the final route."""

    drc: int
    antenna_nets: int
    antenna_pins: int

    @property
    def total(self) -> int:
        return self.drc + self.antenna_nets + self.antenna_pins


def drc_markers(report_path: Path) -> int:
    """Violations that the router's DRC report lists, each with its source and its box."""
    count = 0
    boxed = True
    for number, line in enumerate(report_path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if DRC_TYPE.match(text):
            if not boxed:
                raise FlowError(f"{report_path}:{number}: the violation before this line has no box")
            count += 1
            boxed = False
        elif count and DRC_BOX.match(text):
            boxed = True
        elif not (count and DRC_DETAIL.match(text)):
            raise FlowError(f"{report_path}:{number}: unexpected line '{text}'")
    if not boxed:
        raise FlowError(f"{report_path}: the last violation has no box")
    return count


def route_violations(work: Path) -> Violations:
    """Routing DRC and antenna violations of the final route."""
    drc_report = reports_folder(work) / "5_route_drc.rpt"
    route_log = logs_folder(work) / "5_2_route.log"
    for path in (drc_report, route_log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # Count the router's own report, and check it against its log
    drc = drc_markers(drc_report)
    log_text = route_log.read_text()
    drc_logged = int(one_number(r"Number of violations = (\d+)", log_text, route_log))
    if drc != drc_logged:
        raise FlowError(f"{drc_report} lists {drc} violations where {route_log} gives {drc_logged}")

    # Take the antenna check after the last repair
    nets = int(one_number(r"\[INFO ANT-\d+\] Found (\d+) net violations", log_text, route_log))
    pins = int(one_number(r"\[INFO ANT-\d+\] Found (\d+) pin violations", log_text, route_log))
    report(f"routing DRC {drc}, antenna {nets} nets and {pins} pins")
    return Violations(drc, nets, pins)


def corner_slack(work: Path, corner: str) -> tuple[float, float]:
    """Worst setup and hold slack at one corner, with only that corner's Liberty loaded."""
    liberty, rules = CORNERS[corner]
    log = work / f"sta_{corner}.log"
    report(f"timing the final design at the {corner} corner")
    text = run_openroad("sta.tcl", log, STA_LIMIT_S, report, flow_lib=liberty, flow_rc_rules=rules,
                        flow_results=results_folder(work), flow_sdc=ROOT / "flow" / "constraint.sdc",
                        flow_spef=work / f"6_final_{corner}.spef")
    unannotated = one_number(r"^Found (\d+) unannotated drivers", text, log)
    partial = one_number(r"^Found (\d+) partially unannotated drivers", text, log)
    if partial != 0:
        raise FlowError(f"{log}: {partial:.0f} drivers are partially annotated")
    setup = one_number(r"^worst slack max (\S+)", text, log)
    hold = one_number(r"^worst slack min (\S+)", text, log)
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise FlowError(f"{log}: no constrained path at the {corner} corner")
    report(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns, {unannotated:.0f} unannotated drivers")
    return setup, hold


def worst_slacks(slacks: list[tuple[float, float]]) -> tuple[float, float]:
    """Worst setup and worst hold slack over the corners, each from whichever corner gives it."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = folder / "orfs"

    try:
        # Run the whole flow afresh
        report(f"stock flow in {work}")
        run_flow(work, [], FLOW_LIMIT_S, report)
        for needed in ("6_final.odb", "6_final.gds"):
            if not (results_folder(work) / needed).is_file():
                raise FlowError(f"the flow left no {needed}")

        violations = route_violations(work)
        setup, hold = worst_slacks([corner_slack(work, corner) for corner in SLACK_CORNERS])
    except (FlowError, OSError) as problem:
        print(f"flow: {problem}", file=sys.stderr, flush=True)
        return 1

    print(f"routing_drc = {violations.drc}")
    print(f"antenna_nets = {violations.antenna_nets}")
    print(f"antenna_pins = {violations.antenna_pins}")
    print(f"violations = {violations.total}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    run_bench(main, report, "flow and timing runs")
