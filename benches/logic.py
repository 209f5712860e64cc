"""Calibration logic benches."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.card import compile_model, evaluate, Fit  # noqa: E402
from bunvic.simulate import SimulationError  # noqa: E402

DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
RUN_SECONDS = 600

# Fitted cards: supply, temperature and parameters at each corner
# The values are typed here, so that the bench reads no result of another bench.
CARDS = {
    # model bench at tt, revision 1698811
    "tt": (1.8, 27.0, """
        a0=0.249628855 a1=0.499376833
        kc_base=0.737813146 kc_bit0=0.0164356331 kc_bit1=0.032772534 kc_bit2=0.0655516501 kc_bit3=0.131096718
        kc_bit4=0.262186854
        kd_base=0.73363671 kd_bit0=0.0163382256 kd_bit1=0.0325913903 kd_bit2=0.0651827806 kd_bit3=0.130365561
        kd_bit4=0.260718036
        g0=5.07965211e-05 g1=-0.000502887712 g2=-8.87756729e-07
        kc1=-4.87656917e-18 kc2=-1.24567005e-19 kd1=3.4547589e-05 kd2=-9.79932081e-08
        swing0=0.399999 swing1=-0.000497500573 swing2=-8.26024978e-08
        cc0=2.41074e-11 cc1=2.15563359e-05 cc2=1.07493145e-07
        cd0=2.42938e-11 cd1=1.18569785e-05 cd2=6.3057854e-09
        th0=1.86255e-08 th1=0.00129607743 th2=-1.79166461e-06
        tl0=1.637e-08 tl1=0.00133897163 tl2=-3.00897714e-06
        ioff0=3.77755883e-09 ioff1=3.96574167e-11 ioff2=4.25857603e-13
        tref=27 vlogic=0.9
    """),
    # model bench at ss_cold, revision 1698811
    "ss_cold": (1.71, -20.0, """
        a0=0.249569006 a1=0.499228
        kc_base=0.737841369 kc_bit0=0.0164327416 kc_bit1=0.0327602168 kc_bit2=0.0655346184
        kc_bit3=0.131083422 kc_bit4=0.262158631
        kd_base=0.733548996 kd_bit0=0.0163373148 kd_bit1=0.0325722804 kd_bit2=0.0651608773
        kd_bit3=0.130330655 kd_bit4=0.260670209
        g0=4.47889747e-05 g1=-0.000497889648 g2=-9.13131749e-07
        kc1=-4.87656917e-18 kc2=-1.24567005e-19 kd1=3.480956e-05 kd2=-9.56803124e-08
        swing0=0.396582 swing1=-0.000497226817 swing2=-1.01577197e-07
        cc0=2.70215e-11 cc1=1.07237555e-05 cc2=7.90625404e-08
        cd0=2.72239e-11 cd1=8.87046702e-06 cd2=5.81947499e-09
        th0=2.01161e-08 th1=0.00119172456 th2=-2.27461908e-06
        tl0=1.8371e-08 tl1=0.00123291783 tl2=-1.16932796e-06
        ioff0=2.95293444e-09 ioff1=1.44597328e-11 ioff2=2.36483704e-13
        tref=27 vlogic=0.855
    """),
    # model bench at ff_hot, revision 1698811
    "ff_hot": (1.89, 105.0, """
        a0=0.249653408 a1=0.49943075
        kc_base=0.737787385 kc_bit0=0.0164381546 kc_bit1=0.0327857721 kc_bit2=0.065560227 kc_bit3=0.131114795
        kc_bit4=0.262212615
        kd_base=0.733781355 kd_bit0=0.0163491497 kd_bit1=0.0326082524 kd_bit2=0.065205249 kd_bit3=0.13040487
        kd_bit4=0.260787228
        g0=5.90780824e-05 g1=-0.000507320342 g2=-8.72545319e-07
        kc1=-4.87656917e-18 kc2=-1.24567005e-19 kd1=3.2995684e-05 kd2=-9.59073414e-08
        swing0=0.40215 swing1=-0.000491484121 swing2=-1.25587922e-07
        cc0=2.13659e-11 cc1=3.32984212e-05 cc2=9.28410873e-09
        cd0=2.15225e-11 cd1=1.56422404e-05 cd2=1.10010604e-08
        th0=1.71053e-08 th1=0.00129711705 th2=-1.89712227e-06
        tl0=1.4324e-08 tl1=0.00113406621 tl2=-1.09080278e-06
        ioff0=6.14601402e-09 ioff1=1.09345943e-10 ioff2=1.25364826e-12
        tref=27 vlogic=0.945
    """),
}


def card_fit(corner: str) -> Fit:
    """The typed card of one corner as a fit."""
    parameters = {}
    for item in CARDS[corner][2].split():
        key, separator, value = item.partition("=")
        if not separator:
            raise SimulationError(f"card at {corner}: unreadable parameter {item}")
        parameters[key] = float(value)
    return Fit(parameters, [f"typed card at {corner}"])


def converter_table(folder: Path) -> Path:
    """Write the fitted model's frequency at every corner, select, range and code, and return the file.

    The node under test is taken at 0.6 V, inside both ranges, and 1.2 V is
    given in range 0 alone, because the search never runs in range 1.
    """
    osdi = compile_model(folder)
    inputs = (("12", 1.2, (0,)), ("03", 0.3, (0, 1)), ("in", 0.6, (0, 1)))

    lines = ["# corner select range code frequency_hz"]
    for corner, (vdd, temp, _) in CARDS.items():
        print(f"logic: converter table at {corner}", flush=True)
        fit = card_fit(corner)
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


def report_cpu() -> None:
    """Print the CPU time of the runs that this bench has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: openvaf, ngspice, iverilog and vvp runs took {usage.ru_utime + usage.ru_stime:.1f} s of CPU", flush=True)


if __name__ == "__main__":
    status = main()
    report_cpu()
    sys.exit(status)
