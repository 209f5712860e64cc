"""Verilog-A model fit and evaluation."""

import math
import re
import shutil
import subprocess
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.blocks import measure_results, report, state_lines, whole_converter, Pass, RAMP_MIDDLE
from bunvic.simulate import ROOT, run_deck, SimulationError

SOURCE = ROOT / "model" / "vfc.va"

# Temperatures of the block runs, every corner's own among them
FIT_TEMPS = (-20.0, 27.0, 105.0)
REFERENCE_TEMP = 27.0

# Inputs of the static sweep in each range, inside each range's span
RANGE0_INPUTS = (0.1, 0.3, 0.85, 1.2, 1.6)
RANGE1_INPUTS = (0.05, 0.4, 0.8)
SWEEP_CODE = 16

# Terms that scale with temperature, and the one that adds
RELATIVE_TERMS = ("g", "kc", "kd", "swing", "cc", "cd", "th", "tl")


@dataclass(frozen=True)
class Fit:
    """The model's card and the block figures that it came from."""

    parameters: dict[str, float]
    notes: list[str]

    def card(self, name: str = "vfc_fitted") -> str:
        values = " ".join(f"{key}={value:.9g}" for key, value in self.parameters.items())
        return f".model {name} vfc {values}"


def sweep_lines(vdd: float) -> list[str]:
    """Charge current and divider output over both ranges' inputs at one code, ramp charging."""
    lines = state_lines("charging", vdd) + [f"alter vcap dc = {RAMP_MIDDLE}"]
    lines += [f"alter vt{i} dc = {vdd * ((SWEEP_CODE >> i) & 1)}" for i in range(5)]
    lines += ["alter vs12 dc = 0", f"alter vsin dc = {vdd}"]
    for tap, inputs in ((0, RANGE0_INPUTS), (1, RANGE1_INPUTS)):
        lines.append(f"alter vrange dc = {vdd * tap}")
        for vin in inputs:
            lines += [f"alter vin dc = {vin}", "op"]
            lines += report("sweep", f"charge{tap}", f"{vin}", "i(vcap)")
            lines += report("sweep", f"divider{tap}", f"{vin}", "v(va)")
    return lines


def quadratic(temps, values, relative: bool) -> tuple[float, float, float]:
    """Value at the reference temperature and its first and second order terms in degrees from it."""
    dt = np.asarray(temps) - REFERENCE_TEMP
    c2, c1, c0 = np.polyfit(dt, np.asarray(values, dtype=float), 2)
    if relative:
        if c0 <= 0:
            raise SimulationError(f"a term that must be positive fitted {c0:g} at {REFERENCE_TEMP} C")
        return c0, c1 / c0, c2 / c0
    return c0, c1, c2


def terms(measured: Pass, sweep: Mapping[tuple[str, str], float], temp: float) -> dict[str, float]:
    """Every term of the model at one temperature, from one pass and the sweep's printed values by (what, input)."""
    converter = whole_converter(measured)

    def value(what: str, key: str) -> float:
        number = sweep.get((what, key))
        if number is None or not math.isfinite(number):
            raise SimulationError(f"sweep {what} {key} missing at {temp:g} C")
        return number

    # Divider ratios
    a0 = float(np.mean([value("divider0", f"{v}") / v for v in RANGE0_INPUTS]))
    a1 = float(np.mean([value("divider1", f"{v}") / v for v in RANGE1_INPUTS]))

    # Bank ratios against the charge bank at the sweep code
    reference = converter.charge.current(SWEEP_CODE)
    charge_scale = measured.charge_factor

    # Current that the banks multiply, taken from the charge current so the mirror's ratio against current is kept
    va = [value("divider0", f"{v}") for v in RANGE0_INPUTS]
    current = [value("charge0", f"{v}") * charge_scale for v in RANGE0_INPUTS]
    g, ioff = np.polyfit(va, current, 1)

    result = {"a0": a0, "a1": a1, "g": g, "ioff": ioff, "swing": measured.ramp.swing,
              "cc": measured.ramp.capacitance_charge, "cd": measured.ramp.capacitance_discharge,
              "th": measured.ramp.delay_high, "tl": measured.ramp.delay_low}
    result["kc_base"] = converter.charge.base / reference
    result["kd_base"] = converter.discharge.base / reference
    for i in range(5):
        result[f"kc_bit{i}"] = converter.charge.bits[i] / reference
        result[f"kd_bit{i}"] = converter.discharge.bits[i] / reference
    result["kc"] = converter.charge.current(SWEEP_CODE) / reference
    result["kd"] = converter.discharge.current(SWEEP_CODE) / reference
    return result


def block_terms(corner, temp: float, report_line) -> dict[str, float]:
    """Every term of the model at one temperature, from the converter's blocks."""
    passes, results = measure_results(corner, ("sample",), temp=temp, tag=f"model_{temp:g}C", extra=sweep_lines(corner.vdd))
    sweep = {(what, key): number for (label, what, key), number in results.items() if label == "sweep"}
    found = terms(passes["sample"], sweep, temp)
    report_line(f"{temp:g} C: a {found['a0']:.5f} and {found['a1']:.5f}, g {found['g'] * 1e6:.3f} uA/V, "
                f"ioff {found['ioff'] * 1e9:.2f} nA, swing {found['swing'] * 1e3:.2f} mV, "
                f"C {found['cc'] * 1e12:.3f} and {found['cd'] * 1e12:.3f} pF, "
                f"delay {found['th'] * 1e9:.2f} and {found['tl'] * 1e9:.2f} ns, discharge over charge {found['kd']:.4f}")
    return found


def fit_model(corner, report_line=print) -> Fit:
    """Run the blocks at each fit temperature and turn their figures into the model's card."""
    runs = {temp: block_terms(corner, temp, report_line) for temp in FIT_TEMPS}
    reference = runs[REFERENCE_TEMP]
    temps = list(runs)
    parameters: dict[str, float] = {}

    # Divider ratios and bank shapes at the reference temperature
    parameters["a0"] = reference["a0"]
    parameters["a1"] = reference["a1"]
    for bank in ("kc", "kd"):
        parameters[f"{bank}_base"] = reference[f"{bank}_base"]
        for i in range(5):
            parameters[f"{bank}_bit{i}"] = reference[f"{bank}_bit{i}"]

    # Temperature terms of each scaling term
    for term in RELATIVE_TERMS:
        value, first, second = quadratic(temps, [runs[temp][term] for temp in temps], relative=True)
        if term not in ("kc", "kd"):
            parameters[f"{term}0"] = value
        parameters[f"{term}1"] = first
        parameters[f"{term}2"] = second
    parameters["ioff0"], parameters["ioff1"], parameters["ioff2"] = quadratic(temps, [runs[temp]["ioff"] for temp in temps], relative=False)
    parameters["tref"] = REFERENCE_TEMP
    parameters["vlogic"] = corner.vdd / 2
    notes = [f"fitted at {', '.join(f'{temp:g}' for temp in temps)} C, corner {corner.name}"]
    return Fit(parameters, notes)


def compile_model(folder: Path) -> Path:
    """Compile the Verilog-A source with OpenVAF into the run folder."""
    if shutil.which("openvaf") is None:
        raise SimulationError("openvaf is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "vfc.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise SimulationError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")
    return target


def model_lines(osdi: Path, fit: Fit) -> list[str]:
    return [f".model vfc_fitted vfc {' '.join(f'{key}={value:.9g}' for key, value in fit.parameters.items())}"]


def table_deck(osdi: Path, fit: Fit, points, temp: float, vdd: float) -> str:
    """The model alone at a list of (select, range, code, input) points, each at its fifth entry's temperature or else at temp."""
    lines = ["* fitted model at static points", *model_lines(osdi, fit), f".temp {temp}",
             "VIN vin 0 0", "VR12 vref12 0 1.2", "VR03 vref03 0 0.3",
             "VSIN sel_in 0 0", "VS12 sel_12 0 0", "VS03 sel_03 0 0", "VTAP tap 0 0",
             *(f"VT{i} t{i} 0 0" for i in range(5)),
             "NVFC vin vref12 vref03 sel_in sel_12 sel_03 tap t0 t1 t2 t3 t4 fmhz vfc_fitted",
             "RLOAD fmhz 0 1Meg", "", ".control", "set num_threads=1", f"pre_osdi {osdi}"]
    for number, point in enumerate(points):
        select, tap, code, vin = point[:4]
        lines.append(f"option temp = {point[4] if len(point) > 4 else temp}")
        lines += [f"alter vsin dc = {vdd if select == 'in' else 0}", f"alter vs12 dc = {vdd if select == '12' else 0}",
                  f"alter vs03 dc = {vdd if select == '03' else 0}", f"alter vtap dc = {vdd * tap}", f"alter vin dc = {vin}"]
        lines += [f"alter vt{i} dc = {vdd * ((code >> i) & 1)}" for i in range(5)]
        lines += ["op", f"echo \"point {number} = $&v(fmhz)\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def evaluate(osdi: Path, fit: Fit, points, temp: float, vdd: float, folder: Path, tag: str) -> list[float]:
    """Frequency in hertz that the compiled model gives at each point."""
    log = run_deck(table_deck(osdi, fit, points, temp, vdd), folder, tag)
    values: dict[int, float] = {}
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "point" and words[2] == "=":
            values[int(words[1])] = float(words[3]) * 1e6
    missing = [number for number in range(len(points)) if number not in values]
    if missing:
        raise SimulationError(f"the model printed no frequency at points {missing[:5]}, see {log}")
    return [values[number] for number in range(len(points))]


FITTED_HEADER = re.compile(r"^\* Fitted frequency model, corner (\S+), ([-\d.]+) V, ([-\d.]+) C$")


def write_fitted(path: Path, fit: Fit, corner: str, vdd: float, temp: float) -> None:
    """Keep a fitted card with the corner that it belongs to."""
    path.write_text(f"* Fitted frequency model, corner {corner}, {vdd:g} V, {temp:g} C\n"
                    "* Fitted from the block runs at that corner; generated, do not edit\n"
                    f"{fit.card()}\n")


def read_fitted(path: Path) -> tuple[str, float, float, Fit]:
    """Corner name, supply, temperature and card of a fitted model file."""
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    header = FITTED_HEADER.match(lines[0]) if lines else None
    cards = [line for line in lines if line.startswith(".model vfc_fitted vfc ")]
    if header is None or len(cards) != 1:
        raise SimulationError(f"{path} is not a fitted model file")
    parameters = {}
    for item in cards[0].split()[3:]:
        key, separator, value = item.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not separator or not key or not math.isfinite(number):
            raise SimulationError(f"{path}: unreadable parameter {item}")
        parameters[key] = number
    return header.group(1), float(header.group(2)), float(header.group(3)), Fit(parameters, [f"read from {path.name}"])
