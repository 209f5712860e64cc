"""Calibration logic benches."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.card import compile_model, evaluate, read_fitted  # noqa: E402
from bunvic.simulate import SimulationError  # noqa: E402

DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
RUN_SECONDS = 600


def converter_table(folder: Path) -> Path:
    """Write the fitted model's frequency at every corner, select, range and code, and return the file.

    Each corner's card in model/fitted comes from the model bench's block runs
    at that corner. The node under test is taken at 0.6 V, inside both ranges,
    and 1.2 V is given in range 0 alone, because the search never runs in range 1.
    """
    fitted = sorted((ROOT / "model" / "fitted").glob("*.model"))
    if not fitted:
        raise SimulationError("no fitted model in model/fitted; run make model")
    osdi = compile_model(folder)
    inputs = (("12", 1.2, (0,)), ("03", 0.3, (0, 1)), ("in", 0.6, (0, 1)))

    lines = ["# corner select range code frequency_hz"]
    for path in fitted:
        corner, vdd, temp, fit = read_fitted(path)
        print(f"logic: converter table at {corner} from {path.name}", flush=True)
        points = [(select, range_value, code, volts) for select, volts, ranges in inputs for range_value in ranges for code in range(32)]
        frequencies = evaluate(osdi, fit, points, temp, vdd, folder, f"table_{corner}")
        lines += [f"{corner} {select} {range_value} {code} {frequency:.3f}"
                  for (select, range_value, code, _), frequency in zip(points, frequencies)]

    path = folder / "converter.table"
    path.write_text("\n".join(lines) + "\n")
    return path


def compile_bench(top: str, sources: list[Path], image: Path) -> bool:
    """Compile one Icarus bench with the kit's cell models."""
    if "PDK_ROOT" not in os.environ:
        print("logic: PDK_ROOT is not set", file=sys.stderr)
        return False
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    command = ["iverilog", "-g2012", *DEFINES, "-s", top, "-o", str(image),
               *map(str, sources), str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        return False
    return True


def run_bench(image: Path, arguments: list[str], summary: str, failure_groups: tuple[int, ...]) -> re.Match | None:
    """Run one compiled bench and read its summary line, whose failure_groups count its failures."""
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments],
                                capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        print(f"logic: {image.name} ran past {RUN_SECONDS} s", file=sys.stderr)
        return None
    print(result.stdout, flush=True)
    found = re.search(summary, result.stdout, re.MULTILINE)
    if found is None:
        print(f"logic: {image.name} printed no summary line", file=sys.stderr)
        print(result.stderr, file=sys.stderr)
        return None

    # Accept a failing exit only from a bench that counted its own failures
    if result.returncode != 0 and sum(int(found.group(i)) for i in failure_groups) == 0:
        print(f"logic: {image.name} exited with status {result.returncode}", file=sys.stderr)
        print(result.stderr, file=sys.stderr)
        return None
    return found


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, help="only write the converter table into this folder")
    arguments = parser.parse_args()
    if arguments.table is not None:
        # Resolve the folder, because ngspice runs inside it
        folder = arguments.table.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        try:
            print(converter_table(folder))
        except SimulationError as problem:
            print(f"logic: {problem}", file=sys.stderr)
            return 1
        return 0

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logic = ROOT / "logic"

    # Reset test
    print("logic: compiling the reset test in Icarus", flush=True)
    reset_image = folder / "tb_reset.vvp"
    if not compile_bench("tb_reset", [logic / "tb_reset.sv", logic / "vfc_cal.sv"], reset_image):
        return 1
    print("logic: running the reset test", flush=True)
    reset = run_bench(reset_image, [], r"^tb_reset: unknown outputs (\d+), wrong reset values (\d+)$", (1, 2))
    if reset is None:
        return 1

    # Self-checking bench around the converter table
    try:
        table = converter_table(folder)
    except SimulationError as problem:
        print(f"logic: {problem}", file=sys.stderr)
        return 1
    print(f"logic: converter table {table}", flush=True)
    print("logic: compiling the self-checking bench in Icarus", flush=True)
    bench_image = folder / "tb_vfc_cal.vvp"
    if not compile_bench("tb_vfc_cal", [logic / "tb_vfc_cal.sv", logic / "vfc_cal.sv"], bench_image):
        return 1
    print("logic: running the self-checking bench", flush=True)
    bench = run_bench(bench_image, [f"+table={table}"], r"^tb_vfc_cal: checks (\d+), errors (\d+)$", (2,))
    if bench is None:
        return 1

    print(f"unknown_outputs = {reset.group(1)}")
    print(f"wrong_reset_values = {reset.group(2)}")
    print(f"checks = {bench.group(1)}")
    print(f"errors = {bench.group(2)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
