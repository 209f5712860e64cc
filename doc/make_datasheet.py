"""Datasheet writer."""

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.card import compile_model, evaluate, read_fitted, Fit  # noqa: E402
from bunvic.simulate import SimulationError  # noqa: E402
from bunvic.errors import BunvicError  # noqa: E402
from bunvic.measure import linearity  # noqa: E402
from bunvic.search import search  # noqa: E402

DOC = ROOT / "doc"
CONFIG = ROOT / "signoff" / "bunvic.toml"
PENDING = ROOT / "signoff" / "pending"
RUNS_CONFIG = "benches/datasheet.toml"
RUNS_BENCH = "datasheet"
RUNS_FOLDER = ROOT / "build" / "datasheet"
CURVE_FILE = "supply_rejection.txt"
DATASHEET = DOC / "datasheet.md"
SUPPLY_PICTURE = "datasheet_supply_rejection.png"
LAYOUT_PICTURE = "vfc_vic_core.png"
WHOLE_BENCH = "whole"
FITTED_CARD = "vfc_fitted.model"
BENCH_LOG = "command.log"
MODEL_FOLDER = ROOT / "build" / "datasheet_model"
CURVE_POINTS = 31
RANGE_INPUTS = {0: (0.1, 1.6), 1: (0.05, 0.8)}
DRIFT_TEMPS = np.linspace(-20.0, 105.0, 26)
TRIM_TEMP = 27.0
CORE = "vfc_vic_core"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Benches whose figures do not come straight from transistors
VIEW_BY_BENCH = {
    "mismatch": "schematic through the transfer model",
    "logic": "logic in Icarus",
    "power": "extracted, with the logic's OpenSTA estimate",
    "flow": "routed logic",
}

# Figures of a transistor bench that come from the model
VIEW_BY_FIGURE = {
    "whole.done_us": "model",
    "whole.agreement_pct": "model and extracted",
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class DatasheetError(RuntimeError):
    """A missing or unreadable input, or a run that failed."""


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str

    @property
    def corner(self) -> str:
        return self.where.split()[0]


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: tuple[str, ...]
    stretch: bool
    samples: int

    @property
    def bench(self) -> str:
        return self.figure.split(".")[0]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


def read_values(path: Path) -> list[Value]:
    """Every figure of a sign-off's values.csv. A missing file or any line that does not parse fails."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; run the sign-off first")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUE_COLUMNS)}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, text, unit, _netlist = fields
        if not row or not where:
            raise DatasheetError(f"{path} line {number}: no row or no corner")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value '{text}' is not a number") from None
        if not np.isfinite(value):
            raise DatasheetError(f"{path} line {number}: value '{text}' is not finite")
        values.append(Value(row, where, value, unit))
    return values


def read_config(path: Path) -> dict:
    """A sign-off configuration with its included files, their lists joined."""
    merged: dict = {}
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_config(ROOT / name).items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            else:
                merged.setdefault(key, value)
    for key, value in config.items():
        if isinstance(value, list):
            merged.setdefault(key, []).extend(value)
        else:
            merged[key] = value
    return merged


def corners_of(config: dict) -> list[Corner]:
    result = []
    for entry in config.get("corner", []):
        passives = "nominal" if "res" not in entry else f"res {entry['res']}, cap {entry.get('cap', entry['res'])}"
        result.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), passives))
    if not result:
        raise DatasheetError("the configuration holds no corner")
    return result


def rows_of(config: dict, corners: list[Corner]) -> list[Row]:
    """The specification's rows. A row with samples and no corners of its own runs at the typical corner."""
    names = tuple(corner.name for corner in corners)
    typical = tuple(corner.name for corner in corners if corner.process == "tt")[:1]
    return [
        Row(
            name=entry["name"],
            figure=entry["figure"],
            about=entry.get("about", entry["name"]),
            unit=entry.get("unit", ""),
            minimum=entry.get("min"),
            maximum=entry.get("max"),
            corners=tuple(entry.get("corners", typical if "samples" in entry else names)),
            stretch=bool(entry.get("stretch", False)),
            samples=int(entry.get("samples", 0)),
        )
        for entry in config.get("spec", [])
    ]


def bench_views(config: dict) -> dict[str, str]:
    """The view that each bench simulates: the core's extraction where the bench holds the drawn core."""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    views = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if name in VIEW_BY_BENCH:
            views[name] = VIEW_BY_BENCH[name]
            continue
        if "deck" in bench:
            text = (ROOT / bench["deck"]).read_text()
            holds_core = re.search(rf"^\s*x\S*\s.*\b({CORE}|vfc_top)\s*$", text, re.IGNORECASE | re.MULTILINE) is not None
        else:
            holds_core = CORE in bench.get("cell", [])
        views[name] = "extracted" if holds_core and CORE in drawn else "schematic"

    # Name the view of each figure that differs from its bench's
    for figure, view in VIEW_BY_FIGURE.items():
        if figure.split(".")[0] in views:
            views[figure] = view
    return views


def pending_keys() -> dict[str, str]:
    """The open items of signoff/pending, by key."""
    items = {}
    for line in PENDING.read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            items[key] = reason.strip()
    return items


def run_revision(values_path: Path) -> str | None:
    """The revision of the checkout whose sign-off left values_path, if it is a git checkout."""
    result = subprocess.run(["git", "-C", str(values_path.resolve().parent), "describe", "--always", "--dirty"],
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else None


def run_identity(values_path: Path) -> str:
    """A sentence on the sign-off run that left values_path, from the report beside it."""
    report_path = values_path.resolve().parent.parent / "report.json"
    if not report_path.is_file():
        return f"The figures come from {values_path}. No report.json lies beside it, so the run's verdict and inputs are not known."
    try:
        report = json.loads(report_path.read_text())
        verdict = report["verdict"]
        inputs = report["inputs"]
    except (ValueError, KeyError) as problem:
        raise DatasheetError(f"{report_path} is not a readable report: {problem}") from None

    # Compare the run's source inputs with the files here
    # Skip build products, because each build of the layout stamps its GDS anew.
    revision = run_revision(values_path)
    run = f"the sign-off run of revision {revision}" if revision else f"the sign-off run that left {values_path}"
    sources = {name: digest for name, digest in inputs.items() if not name.startswith("build/")}
    built = sorted(set(inputs) - set(sources))
    changed = []
    for name, digest in sources.items():
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    sentence = f"The figures come from {run}, whose verdict was {verdict}."
    if changed:
        listed = ", ".join(sorted(changed)[:6]) + (" and more" if len(changed) > 6 else "")
        sentence += f" {len(changed)} of its {len(sources)} source inputs differ from this revision ({listed})."
    else:
        sentence += f" All {len(sources)} of its source inputs match this revision."
    if built:
        sentence += f" Its build products ({', '.join(built)}) were not compared, because each build makes them anew."
    return sentence


def read_figures(path: Path) -> dict[str, list[float]]:
    """Every figure that a bench's log prints, in the order printed. A missing log or a figure that does not parse fails."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; the sign-off run left no log of that bench")
    figures: dict[str, list[float]] = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: '{line}' does not parse") from None
            figures.setdefault(match.group(1), []).append(value)
    return figures


def whole_folder(runs: Path, corner: str) -> Path:
    """The whole bench's run folder at one corner, beside values.csv in a sign-off run."""
    return runs / WHOLE_BENCH / corner


def make_runs(corner: str) -> tuple[dict[str, float], Path]:
    """Run the datasheet bench at one corner and read its figures and curve."""
    print(f"make_datasheet: datasheet runs at {corner}", flush=True)
    command = ["signoff", "sim", RUNS_CONFIG, RUNS_BENCH, "--corner", corner, "--out", str(RUNS_FOLDER), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = RUNS_FOLDER / "spec" / RUNS_BENCH / corner
    if result.returncode != 0:
        raise DatasheetError(f"'{' '.join(command)}' failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    log = folder / "command.log"
    if not log.is_file():
        raise DatasheetError(f"the datasheet runs left no {log}")

    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{log}: '{line}' does not parse") from None
    return figures, folder / CURVE_FILE


def read_curve(path: Path) -> np.ndarray:
    """Frequency, rejection to the current and rejection to the charge current, one row each point."""
    if not path.is_file():
        raise DatasheetError(f"no supply rejection curve at {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as problem:
        raise DatasheetError(f"{path} does not parse: {problem}") from None
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 10:
        raise DatasheetError(f"{path} holds {data.shape}, expected frequency and two rejections over 10 or more points")
    return data[:, [0, 1, 3]]


def plot_supply_rejection(curve: np.ndarray, corner: str, target: Path) -> None:
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.semilogx(curve[:, 0], curve[:, 1], label="current through Rs")
    axes.semilogx(curve[:, 0], curve[:, 2], label="charge current", linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title(f"Supply rejection, 1.2 V input, {corner}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# Model curves

@dataclass(frozen=True)
class ModelCurves:
    """The fitted Verilog-A model's curves at one corner."""

    corner: str
    card: str
    code: int
    trim_code: int
    inputs: dict[int, np.ndarray]
    transfer: dict[int, np.ndarray]
    deviation: dict[int, np.ndarray]
    err_max_pct: dict[int, float]
    gain_khz_per_v: dict[int, float]
    code_hz: np.ndarray
    drift_pct: np.ndarray


def fitted_cards(corners: list[Corner], runs: Path) -> list[tuple[Path, str, float, float, Fit]]:
    """The card that the whole bench fitted at each corner of the sign-off run. A missing or foreign card fails."""
    cards = []
    for corner in corners:
        card = whole_folder(runs, corner.name) / FITTED_CARD
        if not card.is_file():
            raise DatasheetError(f"{card} is missing; the sign-off run left no fitted card at {corner.name}")
        try:
            name, vdd, temp, fit = read_fitted(card)
        except SimulationError as problem:
            raise DatasheetError(str(problem)) from None
        if name != corner.name:
            raise DatasheetError(f"{card} belongs to corner {name}")
        cards.append((card, name, vdd, temp, fit))
    return cards


def shown_path(path: Path) -> str:
    """A path relative to the project's root where it lies inside it."""
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def model_curves(corners: list[Corner], runs: Path) -> list[ModelCurves]:
    """Evaluate the compiled model with each corner's fitted card from the sign-off run."""
    cards = fitted_cards(corners, runs)
    try:
        print("make_datasheet: compiling the Verilog-A model", flush=True)
        osdi = compile_model(MODEL_FOLDER)
        result = []
        for card, name, vdd, temp, fit in cards:
            print(f"make_datasheet: model curves at {name} from {card}", flush=True)

            # Select the code at the corner, and the code trimmed at 27 C
            codes = range(32)
            code_hz = evaluate(osdi, fit, [("12", 0, code, 0.0) for code in codes], temp, vdd, MODEL_FOLDER, f"{name}_codes")
            trim_hz = evaluate(osdi, fit, [("12", 0, code, 0.0, TRIM_TEMP) for code in codes], temp, vdd, MODEL_FOLDER,
                               f"{name}_codes_trim")
            code = search(lambda value: 1.0 / code_hz[value]).code
            trim_code = search(lambda value: 1.0 / trim_hz[value]).code

            # Sweep both ranges at the selected code
            inputs, transfer, deviation, err_max, gain = {}, {}, {}, {}, {}
            for tap, (low, high) in RANGE_INPUTS.items():
                inputs[tap] = np.linspace(low, high, CURVE_POINTS)
                transfer[tap] = np.array(evaluate(osdi, fit, [("in", tap, code, float(v)) for v in inputs[tap]], temp, vdd,
                                                  MODEL_FOLDER, f"{name}_range{tap}"))
                line = linearity(inputs[tap], transfer[tap])
                deviation[tap], err_max[tap], gain[tap] = line.deviation_pct, line.err_max_pct, line.slope * 1e-3

            # Sweep temperature at 1.2 V with the trim held
            drift_hz = np.array(evaluate(osdi, fit, [("12", 0, trim_code, 0.0, float(t)) for t in DRIFT_TEMPS], temp, vdd,
                                         MODEL_FOLDER, f"{name}_drift"))
            drift = 100.0 * (drift_hz / trim_hz[trim_code] - 1.0)
            result.append(ModelCurves(name, shown_path(card), code, trim_code, inputs, transfer, deviation,
                                      err_max, gain, np.array(code_hz), drift))
        return result
    except (SimulationError, BunvicError) as problem:
        raise DatasheetError(f"the model curves failed: {problem}") from None


def new_axes(title: str, xlabel: str, ylabel: str):
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def save(figure, axes, target: Path, place: str = "best") -> Path:
    axes.legend(fontsize=7, loc=place)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return target


def plot_transfer(curves: list[ModelCurves], folder: Path) -> Path:
    """Frequency against input at the selected code in both ranges."""
    figure, axes = new_axes("Transfer at the selected code (model)", "input (V)", "frequency (kHz)")
    for curve in curves:
        line, = axes.plot(curve.inputs[0], curve.transfer[0] * 1e-3, label=f"{curve.corner}, range 0, code {curve.code}")
        axes.plot(curve.inputs[1], curve.transfer[1] * 1e-3, linestyle="--", color=line.get_color(),
                  label=f"{curve.corner}, range 1")
    return save(figure, axes, folder / "datasheet_transfer.png", "upper left")


def plot_linearity_error(curves: list[ModelCurves], folder: Path) -> Path:
    """Deviation from each range's least-squares line."""
    figure, axes = new_axes("Linearity error at the selected code (model)", "input (V)", "deviation (% of span)")
    for curve in curves:
        line, = axes.plot(curve.inputs[0], curve.deviation[0], label=f"{curve.corner}, range 0")
        axes.plot(curve.inputs[1], curve.deviation[1], linestyle="--", color=line.get_color(), label=f"{curve.corner}, range 1")
    return save(figure, axes, folder / "datasheet_linearity.png")


def plot_code_frequency(curves: list[ModelCurves], folder: Path) -> Path:
    """Frequency at 1.2 V against trim code, with the search's target."""
    figure, axes = new_axes("Frequency at 1.2 V against trim code (model)", "trim code", "frequency (kHz)")
    for curve in curves:
        axes.plot(range(32), curve.code_hz * 1e-3, marker=".", label=curve.corner)
    axes.axhline(720.0, color="black", linewidth=0.6, label="720 kHz target")
    return save(figure, axes, folder / "datasheet_codes.png")


def plot_drift(curves: list[ModelCurves], folder: Path) -> Path:
    """Frequency at 1.2 V against temperature, trimmed at 27 C and held."""
    figure, axes = new_axes("Drift at 1.2 V, trim held from 27 C (model)", "temperature (C)", "frequency change (%)")
    for curve in curves:
        axes.plot(DRIFT_TEMPS, curve.drift_pct, label=f"{curve.corner}, code {curve.trim_code}")
    return save(figure, axes, folder / "datasheet_drift.png")


MODEL_CURVES = (
    ("Transfer at the selected code", plot_transfer),
    ("Linearity error", plot_linearity_error),
    ("Frequency against trim code at each corner", plot_code_frequency),
    ("Drift with the trim held", plot_drift),
)


def model_table(curves: list[ModelCurves]) -> list[str]:
    lines = [
        "| Corner | Card | Selected code | Gain, range 0 | Linearity, range 0 | Gain, range 1 | Linearity, range 1 | Code trimmed at 27 C | Drift, -20 to 105 C |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for curve in curves:
        lines.append(f"| {curve.corner} | {curve.card} | {curve.code} | {curve.gain_khz_per_v[0]:.1f} kHz/V | "
                     f"{curve.err_max_pct[0]:.3f}% of span | {curve.gain_khz_per_v[1]:.1f} kHz/V | {curve.err_max_pct[1]:.3f}% of span | "
                     f"{curve.trim_code} | {curve.drift_pct.min():+.3f}% to {curve.drift_pct.max():+.3f}% |")
    return lines


def number(value: float) -> str:
    return f"{value:.4g}"


def limit_text(row: Row) -> str:
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == row.maximum:
            return number(row.minimum)
        return f"{number(row.minimum)} to {number(row.maximum)}"
    if row.minimum is not None:
        return f"at least {number(row.minimum)}"
    if row.maximum is not None:
        return f"at most {number(row.maximum)}"
    return ""


def figure_text(value: float) -> str:
    return f"{value:.5g}"


def cell_text(row: Row, corner: str, values: list[Value]) -> str:
    if corner not in row.corners:
        return ""
    found = [value.value for value in values if value.row == row.name and value.corner == corner]
    if not found:
        return "not measured"
    if row.samples:
        return f"{figure_text(min(found))} to {figure_text(max(found))}, {len(found)} samples"
    if len(found) > 3:
        return f"{figure_text(min(found))} to {figure_text(max(found))}"
    return ", ".join(figure_text(value) for value in found)


def results_table(rows: list[Row], corners: list[Corner], values: list[Value], views: dict[str, str]) -> list[str]:
    names = [corner.name for corner in corners]
    lines = [
        "| Row | Limit | Unit | " + " | ".join(names) + " | Bench | View |",
        "|---|---|---|" + "---|" * len(names) + "---|---|",
    ]
    for row in rows:
        about = (row.about[0].upper() + row.about[1:] + (" (stretch)" if row.stretch else "")).replace("|", "\\|")
        cells = [cell_text(row, name, values) for name in names]
        view = views.get(row.figure, views.get(row.bench, "no bench"))
        lines.append(f"| {about} | {limit_text(row)} | {row.unit} | " + " | ".join(cells) + f" | {row.bench} | {view} |")
    return lines


def calibration_timing(corners: list[Corner], whole: dict[str, dict[str, list[float]]]) -> list[str]:
    """Estimated time from reset release to DONE at each corner, from the whole bench's frequencies at 1.2 V."""
    lines = [
        "| Phase | " + " | ".join(corner.name for corner in corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    phases = {"settle on VREF12": [], "first step at code 16": [], "five more steps": [], "settle and count at VREF03": [],
              "settle on VIN": [], "total": []}
    for corner in corners:
        figures = whole.get(corner.name, {})
        trimmed = figures.get("f_1v2_khz", [])
        untrimmed = figures.get("f_untrimmed_khz", [])
        if not trimmed or not untrimmed:
            for times in phases.values():
                times.append("not measured")
            continue
        trimmed_hz = trimmed[0] * 1e3
        untrimmed_hz = untrimmed[0] * 1e3
        times = [5.0, 9 / untrimmed_hz * 1e6, 5 * 9 / min(trimmed_hz, untrimmed_hz) * 1e6, 5.0 + 9 / (trimmed_hz / 4) * 1e6, 5.0]
        for name, time in zip(phases, times + [sum(times)]):
            phases[name].append(f"{time:.1f} us")
    for name, times in phases.items():
        lines.append(f"| {name} | " + " | ".join(times) + " |")
    return lines


def write_datasheet(values_path: Path, corner: str, figures: dict[str, float], curve_picture: str | None,
                    curves: list[ModelCurves], whole: dict[str, dict[str, list[float]]]) -> None:
    config = read_config(CONFIG)
    corners = corners_of(config)
    rows = rows_of(config, corners)
    values = read_values(values_path)
    views = bench_views(config)

    # Refuse figures of rows that the configuration does not hold
    known = {row.name for row in rows}
    unknown = sorted({value.row for value in values} - known)
    if unknown:
        raise DatasheetError(f"{values_path} holds rows that {CONFIG.name} does not: {', '.join(unknown)}")

    pending = pending_keys()
    open_rows = [key.split(":")[-1] for key in pending if key.startswith("bunvic:spec:")]
    open_parts = [key for key in pending if ":" not in key]

    text = [
        "# Bunvic voltage-to-frequency converter",
        "",
        "Generated by doc/make_datasheet.py (`make datasheet`) from a sign-off run's figures and the script's own runs. Edit the script, not this file.",
        "",
        "Bunvic is a self-calibrating voltage-to-frequency converter for on-die test in SKY130. It turns a node of 0.1 to 1.6 V into a square wave of 600 kHz/V on one pin, or a node of 0.05 to 0.8 V into 1200 kHz/V in its second range, so a tester or an on-chip counter can read an analog voltage by counting edges. After reset it trims its own gain at a 1.2 V bench reference to 720 kHz, stores its zero-scale count at 0.3 V and raises DONE.",
        "",
        "A multiplexer selects the node or a reference, a res_high_po divider scales it by 0.25 or 0.5, and a voltage-to-current converter forces the result across Rs, 20 kohm of res_high_po and res_generic_po in series. A trimmed mirror charges and discharges a MIM capacitor between 0.3 and 0.7 V, and two comparators and an RS latch make the output. The calibration logic is SystemVerilog.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Description |",
        "|---|---|---|",
        "| VDD, VSS | supply | 1.71 to 1.89 V |",
        "| VIN | analog in | node under test, loaded by the input resistance below |",
        "| RANGE | digital in | 0 for 600 kHz/V over 0.1 to 1.6 V, 1 for 1200 kHz/V over 0.05 to 0.8 V, sampled when RST_N is released |",
        "| VREF12 | analog in | 1.2 V bench reference, calibration input and comparator ladder |",
        "| VREF03 | analog in | 0.3 V bench reference, zero-scale input |",
        "| IBIAS | analog in | 10 uA bench current into the converter |",
        "| CLK | digital in | 40 MHz bench clock |",
        "| RST_N | digital in | reset, active low, asserted asynchronously. Release it 0 to 5 ns after a rising CLK edge, because the logic has no reset synchronizer. Calibration starts on release. |",
        "| FOUT | digital out | square wave, drives 200 fF |",
        "| DONE | digital out | calibration finished, FOUT then converts VIN |",
        "| ERROR | digital out | kept count outside 438 to 451, no FOUT edge for 1024 clocks, a saturated count, or the 190 us watchdog |",
        "| TRIM[4:0] | digital out | selected trim code |",
        "| OFFSET[11:0] | digital out | eight-period count at VREF03 in the sampled range |",
        "",
        "## Operating conditions",
        "",
        "| Condition | Value |",
        "|---|---|",
        "| supply | 1.71 to 1.89 V |",
        "| junction temperature | -20 to 105 C |",
        "| input, range 0 | 0.1 to 1.6 V, 600 kHz/V |",
        "| input, range 1 | 0.05 to 0.8 V, 1200 kHz/V |",
        "| bench references | 1.2 V and 0.3 V |",
        "| bench current | 10 uA |",
        "| bench clock | 40 MHz |",
        "",
        "The sign-off simulates the design at the corners below.",
        "",
        "| Corner | Devices | Passives | Supply | Temperature |",
        "|---|---|---|---|---|",
        *[f"| {c.name} | {c.process} | {c.passives} | {c.vdd:g} V | {c.temp:g} C |" for c in corners],
        "",
        "## Calibration",
        "",
        "After reset the logic samples RANGE, selects VREF12 in range 0, sets code 16 and waits 5 us. Each search step applies a code on one FOUT edge and counts CLK over the eight periods that begin at the next edge. Five binary steps are followed by one step at the other code that brackets the target, and the code whose count is nearer 444.4 counts (720 kHz) is kept. The logic then selects VREF03 in the sampled range, waits 5 us, stores the eight-period count as OFFSET, selects VIN, waits 5 us, raises DONE and stops its own clock.",
        "",
        "The times below are estimates for range 0 from the whole bench's frequencies at 1.2 V, f_untrimmed_khz at code 16 and f_1v2_khz at the selected code. Each step takes nine periods, and the five later steps are taken at the slower of the two frequencies. The offset count takes nine periods at a quarter of the trimmed 1.2 V frequency, and half that time in range 1.",
        "",
        *calibration_timing(corners, whole),
        "",
    ]

    # DONE from the model, where it has run
    done = [value for value in values if value.row == "done_time"]
    if done:
        text += [f"On the Verilog-A model with the logic, DONE rises {max(v.value for v in done):.1f} us after reset release at worst (whole bench).", ""]
    else:
        text += ["DONE on the Verilog-A model with the logic is not in this run's figures.", ""]

    text += [
        "## Results",
        "",
        run_identity(values_path),
        "Each row is given at every corner at which it is specified. The view says whether the figure comes from the extracted core with the other blocks as schematics, from schematics alone, or through a model. A row with several values at a corner lists them, or gives their range.",
        "",
        *results_table(rows, corners, values, views),
        "",
    ]
    if open_rows or open_parts:
        text += [
            "The rows and parts below are not met or not built yet, and are listed with their reasons in signoff/pending.",
            "",
            *[f"- row {name}" for name in open_rows],
            *[f"- {name}" for name in open_parts],
            "",
        ]

    # Input resistance
    text += ["## Input resistance", ""]
    text += [
        f"VIN sees the multiplexer and the divider. At {corner} and 0.85 V the input resistance is {figures['input_resistance_range0_mohm']:.3f} Mohm in range 0 and {figures['input_resistance_range1_mohm']:.3f} Mohm in range 1 (operating point, schematic). The calibration runs on VREF12, so a source resistance on VIN divides with the input resistance and is not calibrated out. Each kohm of source resistance lowers the gain by {-figures['gain_error_range0_pct_per_kohm']:.3f}% in range 0 and {-figures['gain_error_range1_pct_per_kohm']:.3f}% in range 1.",
        "",
    ]

    # Supply
    text += [
        "## Supply sensitivity and rejection",
        "",
        f"The rejection runs from VDD to the current through Rs, written as the voltage that the current puts across 20 kohm, with 1.2 V input and code 16 (the supply bench's circuit at {corner}, core extracted). The frequency change is a static estimate from the charge and discharge currents and the comparator trip points at each supply end, without the loop delay's change.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| rejection at {figures['lowest_hz']:g} Hz | {figures['psrr_lowest_db']:.1f} dB |",
        f"| rejection at 10 kHz | {figures['psrr_10k_db']:.1f} dB |",
        f"| rejection at 100 kHz | {figures['psrr_100k_db']:.1f} dB |",
        f"| rejection at 1 MHz | {figures['psrr_db']:.1f} dB |",
        f"| rejection to the charge current at 1 MHz | {figures['psrr_charge_db']:.1f} dB |",
        f"| frequency change from 1.71 to 1.89 V | {figures['f_supply_pct']:+.3f}% |",
        "",
    ]
    if curve_picture:
        text += [f"![Supply rejection at {corner}]({curve_picture})", ""]

    # Model curves
    agreement_values = [value.value for value in values if value.row == "model_agreement"]
    agreement = f"{max(agreement_values):.2f}%" if agreement_values else "a figure that this run does not hold"
    text += [
        "## Curves from the model",
        "",
        f"The curves come from the Verilog-A model model/vfc.va, compiled by OpenVAF and evaluated at static points with the card that the whole bench fitted at each corner of the sign-off run from block runs on transistors. They are the model's, not the transistors'. The whole bench holds the model within {agreement} of the extracted core at nine inputs. The codes are those that the logic's search selects on the model, which may differ by one from the code that the transistors select. The model's loop delay is one fixed term, so the model bows the transfer more than the transistors do, and its linearity over 31 points reads higher than the whole bench's nine points on transistors (design notes, section Verilog-A model against the transistors).",
        "",
        *model_table(curves),
        "",
    ]
    for title, draw in MODEL_CURVES:
        picture = draw(curves, DOC)
        text += [f"![{title}]({picture.name})", ""]

    # Layout
    text += [
        "## Layout",
        "",
        "The core vfc_vic_core (amplifier, follower, Rs and trimmed mirror) is drawn in Magic and simulated from its extraction. The other blocks are schematics with estimated wire loads.",
        "",
        f"![Layout of vfc_vic_core]({LAYOUT_PICTURE})",
        "",
    ]
    DATASHEET.write_text("\n".join(text))


def main() -> int:
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a sign-off's values.csv.")
    parser.add_argument("values", type=Path, help="spec/values.csv of a sign-off run")
    parser.add_argument("--corner", default="tt", help="corner of the datasheet's own runs")
    parser.add_argument("--runs", type=Path, help="folder of the sign-off's bench runs, by default the one that holds values.csv")
    arguments = parser.parse_args()
    runs = arguments.runs if arguments.runs is not None else arguments.values.parent

    try:
        # Check the sign-off's figures before any run
        print(f"make_datasheet: reading {arguments.values}", flush=True)
        read_values(arguments.values)

        # Read the whole bench's figures and cards at every corner before any run
        corners = corners_of(read_config(CONFIG))
        print(f"make_datasheet: reading the whole bench's runs in {runs}", flush=True)
        whole = {corner.name: read_figures(whole_folder(runs, corner.name) / BENCH_LOG) for corner in corners}
        fitted_cards(corners, runs)

        # Run and plot
        figures, curve_path = make_runs(arguments.corner)
        needed = ("input_resistance_range0_mohm", "input_resistance_range1_mohm", "gain_error_range0_pct_per_kohm",
                  "gain_error_range1_pct_per_kohm", "psrr_10k_db", "psrr_100k_db", "psrr_db", "psrr_charge_db", "f_supply_pct")
        absent = [name for name in needed if name not in figures]
        if absent:
            raise DatasheetError(f"the datasheet runs printed no {', '.join(absent)}")
        print("make_datasheet: plotting the supply rejection", flush=True)
        curve = read_curve(curve_path)
        figures["psrr_lowest_db"] = float(curve[0, 1])
        figures["lowest_hz"] = float(curve[0, 0])
        plot_supply_rejection(curve, arguments.corner, DOC / SUPPLY_PICTURE)

        # Evaluate the whole bench's card at every corner
        curves = model_curves(corners, runs)

        # Write
        write_datasheet(arguments.values, arguments.corner, figures, SUPPLY_PICTURE, curves, whole)
    except DatasheetError as problem:
        print(f"make_datasheet: {problem}", file=sys.stderr)
        return 1
    print(f"make_datasheet: wrote {DATASHEET.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
