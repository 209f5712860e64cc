"""Logic reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_reset.vvp"
    print("logic: compiling the reset test in Icarus", flush=True)

    # Compile with the kit's cell models
    compile_command = [
        "iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "tb_reset", "-o", str(image),
        str(ROOT / "logic" / "tb_reset.sv"), str(ROOT / "logic" / "vfc_cal.sv"),
        str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v"),
    ]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1

    # Run it and read the unknown count
    print("logic: running the reset test", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    print(result.stdout)
    found = re.search(r"^tb_reset: unknown outputs (\d+), wrong reset values (\d+)$", result.stdout, re.MULTILINE)
    if found is None:
        print("logic: the reset test printed no unknown count", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {found.group(1)}")
    print(f"wrong_reset_values = {found.group(2)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
