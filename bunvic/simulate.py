"""Whole-converter simulation."""

import os
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

from bunvic.measure import file_edges, period
from bunvic.errors import BunvicError

ROOT = Path(__file__).resolve().parent.parent

SELECTS = ("in", "12", "03")
NOMINAL_KHZ_PER_V = 600.0

# Largest time step at which halving it moves the 720 kHz period less than 0.02%, from the convergence run
TIME_STEP = 1e-9
REFERENCE_HZ = 720e3

# Truncation error tolerance of every whole-circuit transient, against ngspice's default of 7
TRUNCATION_TOLERANCE = 0.5

# Periods left out at the start of a transient
SKIPPED = 1

SOLVERS = ("klu", "sparse")


class SimulationError(RuntimeError):
    """An ngspice run that failed or gave no usable waveform."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment() -> Corner:
    """Read the corner that the sign-off tool sets for a command bench."""
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this bench through signoff") from None


def expected_period(vin: float, code: int) -> float:
    """Rough period from the nominal gain, used only to size a run."""
    gain = (45 + code) / 60.0
    return 1.0 / (NOMINAL_KHZ_PER_V * 1e3 * max(vin, 0.05) * gain)


def include_lines(corner: Corner) -> list[str]:
    """The corner's models, the sign-off's cells and the levels above them.

    The sign-off's netlist holds the extracted core once the core has a layout,
    and then its schematic must stay out.
    """
    return [f".include {corner.header}", f".include {corner.netlist}", *core_lines(corner),
            f".include {ROOT / 'circuits' / 'vfc_top.spice'}"]


def core_lines(corner: Corner) -> list[str]:
    """The core's schematic, unless the sign-off's netlist holds its extraction."""
    if "vfc_vic_core" in subcircuit_ports(corner.netlist):
        return []
    return [f".include {ROOT / 'circuits' / 'vfc_vic_core.spice'}"]


def source_lines(corner: Corner, code: int, vin: float, select: str, tap: int = 0) -> list[str]:
    """Supply, bench current, references, input, selects, range tap and trim, as the logic holds them."""
    if select not in SELECTS:
        raise SimulationError(f"unknown select {select}")
    if not 0 <= code <= 31:
        raise SimulationError(f"code {code} out of range")
    if tap not in (0, 1):
        raise SimulationError(f"range {tap} is neither 0 nor 1")
    bits = [(code >> i) & 1 for i in range(5)]
    levels = {name: (corner.vdd if select == name else 0.0) for name in SELECTS}
    lines = [
        "* supply and bench current",
        "VDD vdd 0 {vdd}",
        "IB 0 nb 10u",
        "RB nb 0 20Meg",
        "",
        "* references and input through their source resistance",
        "VR12 r12s 0 1.2",
        "RR12 r12s vref12 100",
        "VR03 r03s 0 0.3",
        "RR03 r03s vref03 100",
        f"VIN vins 0 {vin}",
        "RIN vins vin 1k",
        "",
        "* static selects and trim, as the logic holds them",
    ]
    for name in SELECTS:
        lines += [f"VSEL{name} sel{name}s 0 {levels[name]}", f"RSEL{name} sel{name}s sel_{name} 1k"]
    lines += [f"VRANGE ranges 0 {tap * corner.vdd}", "RRANGE ranges range 1k"]
    for i, bit in enumerate(bits):
        lines += [f"VT{i} t{i}s 0 {bit * corner.vdd}", f"RT{i} t{i}s t{i} 1k"]
    return lines


def deck_text(corner: Corner, code: int, vin: float, select: str, tstop: float, wave: Path, temp: float | None,
              step: float = TIME_STEP, tap: int = 0, solver: str = "klu") -> str:
    """Type out one transient of the whole converter."""
    if solver not in SOLVERS:
        raise SimulationError(f"unknown solver {solver}")
    lines = [
        f"* whole converter, code {code}, input {vin} V, select {select}, range {tap}",
        *include_lines(corner),
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    if solver == "klu":
        lines.append(".options klu")

    # Tighten the truncation error's tolerance, because the default lets a comparator's trip fall inside one long step
    # once the largest step passes about 1.5 ns, and the period then reads up to 0.2% short (doc/design_notes.md).
    lines.append(f".options trtol={TRUNCATION_TOLERANCE}")
    lines += [""] + source_lines(corner, code, vin, select, tap)
    lines += [
        "",
        "* output load",
        "CFOUT fout 0 200f",
        "",
        "XDUT vin vref12 vref03 nb sel_in sel_12 sel_03 range t0 t1 t2 t3 t4 fout vdd 0 vfc_top",
        "",
        "* start on the charging ramp just above VL",
        f".ic v(xdut.vcap)=0.32 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={corner.vdd}",
        "",
        ".control",
        "set num_threads=1",
        "save v(fout)",
        f"tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
        f"wrdata {wave} v(fout)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def report_cpu(bench: str) -> None:
    """Print the CPU time of the ngspice runs that this bench has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{bench}: ngspice runs took {usage.ru_utime + usage.ru_stime:.1f} s of CPU", flush=True)


def run_deck(text: str, folder: Path, name: str) -> Path:
    """Run one deck in batch mode and check its log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck}, see {log}")
    for bad in ("Error", "error:", "Timestep too small", "singular matrix"):
        if bad in result.stdout or bad in result.stderr:
            raise SimulationError(f"ngspice reported '{bad}' in {log}")
    return log


def scaled_step(period: float) -> float:
    """Largest time step for a transient of this period: the convergence run's step at 720 kHz, scaled by the period."""
    if not period > 0:
        raise SimulationError(f"no time step for a period of {period}")
    return TIME_STEP * period * REFERENCE_HZ


def measure_period(corner: Corner, code: int, vin: float, select: str = "12", temp: float | None = None, periods: int = 1,
                   step: float | None = None, estimate: float | None = None, tap: int = 0, solver: str = "klu") -> float:
    """Mean period over the given number of periods after the first, from a transient that starts at the steady swing.

    The first period is left out, because the loop's own start disturbs it.
    Give an estimate of the period from the model of this corner to shorten
    the transient, which otherwise allows for the nominal gain's spread over
    the corners. Without a step, the step follows the period.
    """
    if estimate is None:
        estimate = expected_period(vin, code)
        tstop = (SKIPPED + periods + 1.0) * estimate * 1.3
    else:
        tstop = (SKIPPED + periods + 0.6) * estimate * 1.03
    if step is None:
        step = scaled_step(estimate)
    tag = (f"{select}_{vin:g}_{code}_{step * 1e9:.4g}ns" + ("" if temp is None else f"_{temp:g}C")
           + ("" if tap == 0 else f"_range{tap}") + ("" if solver == "klu" else f"_{solver}"))
    wave = corner.folder / f"{tag}.fout"
    run_deck(deck_text(corner, code, vin, select, tstop, wave, temp, step, tap, solver), corner.folder, tag)
    try:
        edges = file_edges(wave, corner.vdd / 2, "rising")
        return period(edges, skip=SKIPPED, count=periods + 1)
    except BunvicError as problem:
        raise SimulationError(f"{tag}: {problem}") from None


def subcircuit_ports(*paths: Path) -> dict[str, list[str]]:
    """Port lists of every subcircuit defined in the given netlists, by lower-case name."""
    ports: dict[str, list[str]] = {}
    for path in paths:
        lines = path.read_text().splitlines()
        for number, line in enumerate(lines):
            words = line.split()
            if len(words) < 2 or words[0].lower() != ".subckt":
                continue

            # Join continuation lines and drop parameters
            following = number + 1
            while following < len(lines) and lines[following].startswith("+"):
                words += lines[following][1:].split()
                following += 1
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def instance(name: str, cell: str, nets: dict[str, str], ports: dict[str, list[str]]) -> str:
    """One subcircuit instance with its nets given by port name.

    A port that the map leaves out gets a net of its own, so a block may gain a
    port that this bench does not use. A net named for a port that the block
    does not have is an error.
    """
    if cell.lower() not in ports:
        raise SimulationError(f"no subcircuit {cell} in the netlists")
    names = [port.lower() for port in ports[cell.lower()]]
    wanted = {port.lower(): net for port, net in nets.items()}
    unknown = sorted(set(wanted) - set(names))
    if unknown:
        raise SimulationError(f"{cell} has no port {', '.join(unknown)}")
    connected = [wanted.get(port, f"{name.lower()}_{port}") for port in names]
    return f"{name} {' '.join(connected)} {cell}"
