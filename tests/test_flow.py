"""Logic flow bench."""

import importlib.util
from pathlib import Path

import pytest

from flow.orfs import FlowError, logs_folder, reports_folder

ROOT = Path(__file__).resolve().parent.parent

# Load the bench by path, because its name is also the flow package's
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SHORT = """violation type: Short
\tsrcs: net:_012_ net:_013_
\tbbox = ( 21.1, 30.2 ) - ( 21.3, 30.4 ) on Layer met1
"""

SPACING = """violation type: Metal Spacing
\tsrcs: net:clk obstruction:
\tcomment: parallel run length 0.4
\tbbox = ( 40.05, 12.1 ) - ( 40.19, 12.5 ) on Layer met2
"""


def route_log(drc: int, *antenna_checks: tuple[int, int]) -> str:
    """A route log with the router's last count and one line pair for each antenna check."""
    lines = [
        "[INFO DRT-0195] Start 1st optimization iteration.",
        "[INFO DRT-0199]   Number of violations = 7.",
        "[INFO DRT-0195] Start 17th optimization iteration.",
        f"[INFO DRT-0199]   Number of violations = {drc}.",
    ]
    for nets, pins in antenna_checks:
        lines += [f"[INFO ANT-0002] Found {nets} net violations.", f"[INFO ANT-0001] Found {pins} pin violations."]
    return "\n".join(lines) + "\n"


def write_flow(work: Path, report: str | None, log: str | None) -> Path:
    """The two files that the bench reads, where the stock flow leaves them."""
    if report is not None:
        reports_folder(work).mkdir(parents=True, exist_ok=True)
        (reports_folder(work) / "5_route_drc.rpt").write_text(report)
    if log is not None:
        logs_folder(work).mkdir(parents=True, exist_ok=True)
        (logs_folder(work) / "5_2_route.log").write_text(log)
    return work


def test_clean_route(tmp_path):
    work = write_flow(tmp_path, "", route_log(0, (0, 0)))
    violations = bench.route_violations(work)
    assert violations == bench.Violations(drc=0, antenna_nets=0, antenna_pins=0)
    assert violations.total == 0


def test_drc_violations_counted_from_the_report(tmp_path):
    work = write_flow(tmp_path, SHORT + SPACING, route_log(2, (0, 0)))
    violations = bench.route_violations(work)
    assert violations.drc == 2
    assert violations.total == 2


def test_antenna_net_and_pin_violations_counted(tmp_path):
    work = write_flow(tmp_path, SHORT, route_log(1, (2, 3)))
    violations = bench.route_violations(work)
    assert (violations.drc, violations.antenna_nets, violations.antenna_pins) == (1, 2, 3)
    assert violations.total == 6


def test_pin_violations_alone_fail_the_count(tmp_path):
    work = write_flow(tmp_path, "", route_log(0, (0, 1)))
    violations = bench.route_violations(work)
    assert (violations.antenna_nets, violations.antenna_pins) == (0, 1)
    assert violations.total == 1


def test_antenna_check_after_the_last_repair_counts(tmp_path):
    # Take the last check, whether the repair removed violations or left more
    work = write_flow(tmp_path / "repaired", "", route_log(0, (3, 5), (0, 1)))
    assert bench.route_violations(work) == bench.Violations(0, 0, 1)
    work = write_flow(tmp_path / "worse", "", route_log(0, (0, 1), (3, 5)))
    assert bench.route_violations(work) == bench.Violations(0, 3, 5)


def test_report_and_log_must_agree(tmp_path):
    work = write_flow(tmp_path / "more", SHORT + SPACING, route_log(1, (0, 0)))
    with pytest.raises(FlowError, match="lists 2 violations"):
        bench.route_violations(work)
    work = write_flow(tmp_path / "fewer", SHORT, route_log(2, (0, 0)))
    with pytest.raises(FlowError, match="lists 1 violations"):
        bench.route_violations(work)


@pytest.mark.parametrize("missing", ["report", "log"])
def test_missing_file_fails(tmp_path, missing):
    report = None if missing == "report" else ""
    log = None if missing == "log" else route_log(0, (0, 0))
    work = write_flow(tmp_path, report, log)
    with pytest.raises(FlowError, match="missing"):
        bench.route_violations(work)


@pytest.mark.parametrize("report", [
    "violation type: Short\n\tsrcs: net:_012_ net:_013_\n",
    SHORT.replace("bbox = ( 21.1, 30.2 )", "bbox = ( 21.1 30.2 )"),
    SHORT + "\x00\x17\x8a garbage\n",
    SHORT.replace("violation type: Short\n", "") + SPACING,
    "no violations\n",
])
def test_garbled_report_fails(tmp_path, report):
    work = write_flow(tmp_path, report, route_log(1, (0, 0)))
    with pytest.raises(FlowError):
        bench.route_violations(work)


@pytest.mark.parametrize("log", [
    route_log(0),
    route_log(0, (0, 0)).replace("Found 0 pin violations", "Found some pin violations"),
    route_log(0, (0, 0)).replace("Found 0 net violations", "Found no net violations"),
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n",
    "",
])
def test_garbled_log_fails(tmp_path, log):
    work = write_flow(tmp_path, "", log)
    with pytest.raises(FlowError):
        bench.route_violations(work)


def test_worst_slack_from_either_corner():
    slow, fast = (10.34, 0.21), (12.80, 0.174)
    assert bench.worst_slacks([slow, fast]) == (10.34, 0.174)
    assert bench.worst_slacks([fast, slow]) == (10.34, 0.174)

    # Take both from one corner when it is worse in both
    worse = (-0.5, -0.02)
    assert bench.worst_slacks([slow, worse]) == (-0.5, -0.02)
    assert bench.worst_slacks([worse, slow]) == (-0.5, -0.02)


def test_worst_slack_of_no_corner_fails():
    with pytest.raises(FlowError):
        bench.worst_slacks([])
