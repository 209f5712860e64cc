"""Datasheet runs."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import core_lines, corner_from_environment, run_deck, SimulationError, report_cpu  # noqa: E402

SUPPLY_DECK = ROOT / "benches" / "supply.sp"
INPUT_VOLTS = 0.85
CURVE_FILE = "supply_rejection.txt"

INPUT_DECK = """* input resistance
{includes}

VDD vdd 0 {{vdd}}
VIN vin 0 {vin}
VSIN sel_in 0 {{vdd}}
VS12 sel_12 0 0
VS03 sel_03 0 0
VRANGE range 0 {range_level}
XMUX vin 0 0 sel_in sel_12 sel_03 muxout vdd 0 vfc_mux
XDIV muxout va range vdd 0 vfc_divider

.control
set num_threads=1
op
let resistance = {vin}/abs(i(vin))
echo "input_resistance = $&resistance"
.endc
.end
"""

CURVE_CONTROL = """.control
set num_threads=1
save v(vs) i(vsense)
ac dec 10 10 100Meg
let rejection = -db(v(vs))
let charge_rejection = -db(i(vsense)*20e3)
wrdata {curve} rejection charge_rejection
.endc
.end
"""

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def includes(corner) -> str:
    """The corner's models, the sign-off's cells and the core's schematic where no extraction replaces it."""
    return "\n".join([f".include {corner.header}", f".include {corner.netlist}", *core_lines(corner)])


def figures(log: Path) -> dict[str, float]:
    """Every 'name = number' line of an ngspice log."""
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def supply_circuit(corner) -> str:
    """The supply bench's circuit without its control block, with this run's models and cells."""
    text = SUPPLY_DECK.read_text()
    body = text[: text.index(".control")]
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    return body.replace("$ROOT", str(ROOT)) + "\n" + includes(corner) + "\n"


def main() -> int:
    corner = corner_from_environment()
    print(f"datasheet: runs at {corner.name}", flush=True)

    try:
        # Measure the input resistance in both ranges
        for tap in (0, 1):
            print(f"datasheet: input resistance, range {tap}", flush=True)
            text = INPUT_DECK.format(includes=includes(corner), vin=INPUT_VOLTS, range_level=tap * corner.vdd)
            found = figures(run_deck(text, corner.folder, f"input_range{tap}"))
            if "input_resistance" not in found:
                raise SimulationError(f"no input resistance in range {tap}")
            resistance = found["input_resistance"]
            print(f"input_resistance_range{tap}_mohm = {resistance * 1e-6:.4f}")
            print(f"gain_error_range{tap}_pct_per_kohm = {-100.0 * 1e3 / resistance:.4f}")

        # Run the supply bench's circuit over frequency
        print("datasheet: supply rejection curve", flush=True)
        curve = corner.folder / CURVE_FILE
        run_deck(supply_circuit(corner) + CURVE_CONTROL.format(curve=curve), corner.folder, "supply_curve")
        if not curve.exists() or curve.stat().st_size == 0:
            raise SimulationError(f"the supply rejection curve was not written to {curve}")

        # Run the supply bench itself for its figures
        print("datasheet: supply bench figures", flush=True)
        text = SUPPLY_DECK.read_text()
        deck = supply_circuit(corner) + text[text.index(".control"):]
        found = figures(run_deck(deck, corner.folder, "supply_figures"))
        for name in ("psrr_10k_db", "psrr_100k_db", "psrr_db", "psrr_charge_db", "f_supply_pct"):
            if name not in found:
                raise SimulationError(f"the supply bench printed no {name}")
            print(f"{name} = {found[name]:.4g}")
    except SimulationError as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("datasheet")
    sys.exit(status)
