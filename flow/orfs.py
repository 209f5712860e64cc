"""OpenROAD flow runs."""

import os
import re
import resource
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
KIT_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "openlane"

# Liberty and RC rules of each corner, as in flow/config.mk
CORNERS = {
    "slow": (KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib", KIT_RC / "rules.openrcx.sky130A.max.calibre"),
    "fast": (KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib", KIT_RC / "rules.openrcx.sky130A.min.calibre"),
    "typical": (KIT_LIB / "sky130_fd_sc_hd__tt_025C_1v80.lib", KIT_RC / "rules.openrcx.sky130A.nom.calibre"),
}

STAGE = re.compile(r"^Running (\S+), stage (\S+)")


class FlowError(RuntimeError):
    """A flow step or report that failed, timed out or could not be read."""


def cpu_seconds() -> float:
    """CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(main, report, runs: str) -> None:
    """Run a bench's main, report its time and the CPU of its runs, and exit with its status."""
    started = time.monotonic()
    status = main()
    report(f"{time.monotonic() - started:.0f} s in all")
    report(f"{runs} took {cpu_seconds():.1f} s of CPU")
    sys.exit(status)


def results_folder(work: Path) -> Path:
    return work / "results" / "sky130hd" / "vfc_cal" / "base"


def reports_folder(work: Path) -> Path:
    return work / "reports" / "sky130hd" / "vfc_cal" / "base"


def logs_folder(work: Path) -> Path:
    return work / "logs" / "sky130hd" / "vfc_cal" / "base"


def run_logged(command: list[str], log: Path, limit_s: float, report, env: dict | None = None) -> None:
    """Run a command in its own process group, keep its output, and stop it at the time limit."""
    expired = threading.Event()
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   cwd=ROOT, env=env, start_new_session=True)

        # Stop the whole group, because make leaves its tools running otherwise
        def stop() -> None:
            expired.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(limit_s, stop)
        timer.start()
        try:
            for line in process.stdout:
                output.write(line)
                stage = STAGE.match(line)
                if stage:
                    report(f"{stage.group(2)} ({stage.group(1)})")
            process.wait()
        finally:
            timer.cancel()
    if expired.is_set():
        raise FlowError(f"{command[0]} passed its limit of {limit_s:.0f} s, see {log}")
    if process.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(command[:2])} exited with {process.returncode}, see {log}\n{tail}")


def run_flow(work: Path, targets: list[str], limit_s: float, report) -> None:
    """Run flow/run.sh into the work folder."""
    work.mkdir(parents=True, exist_ok=True)
    run_logged([str(ROOT / "flow" / "run.sh"), str(work), *targets], work / "flow.log", limit_s, report)


def run_openroad(script: str, log: Path, limit_s: float, report, **settings: str) -> str:
    """Run one of the flow folder's Tcl scripts in a fresh OpenROAD session and return its log."""
    env = dict(os.environ)
    env.update({name.upper(): str(value) for name, value in settings.items()})
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / script)], log, limit_s, report, env)
    return log.read_text()


def one_number(pattern: str, text: str, source: Path) -> float:
    """The number that the last match of a pattern holds, or a failure if none matches."""
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {source}")
    try:
        return float(found[-1])
    except ValueError:
        raise FlowError(f"'{found[-1]}' in {source} is not a number") from None
