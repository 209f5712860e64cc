"""Trimmed mirror netlist."""

import sys
from pathlib import Path

UNIT_W = 4
UNIT_L = 20
CASCODE_W_PER_UNIT = 9
CASCODE_L = 0.75
INPUT_UNITS = 60
BASE_UNITS = 45
BITS = 5

HEADER = """* Trimmed current mirror

.subckt vfc_mirror MIN ICH ISK T0 T1 T2 T3 T4 VDD VSS
"""


def junctions(width: float) -> str:
    """Give the drain and source their areas and perimeters."""
    area = round(0.29 * width, 4)
    perimeter = round(2 * width + 0.58, 4)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def pfet(name: str, drain: str, gate: str, source: str, body: str, width: float, length: float, kind: str = "pfet_01v8_lvt") -> str:
    return f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} w={width:g} l={length:g} {junctions(width)}"


def nfet(name: str, drain: str, gate: str, source: str, width: float, length: float, kind: str = "nfet_01v8") -> str:
    return f"{name} {drain} {gate} {source} VSS sky130_fd_pr__{kind} w={width:g} l={length:g} {junctions(width)}"


def units(prefix: str, drain: str, count: int) -> list[str]:
    """Repeat the unit device, one instance each, so every unit draws its own mismatch."""
    return [pfet(f"{prefix}{i:02d}", drain, "G", "VDD", "VDD", UNIT_W, UNIT_L) for i in range(1, count + 1)]


def cascode(name: str, drain: str, source: str, count: int, comment: str) -> str:
    return pfet(name, drain, "G", source, "VDD", CASCODE_W_PER_UNIT * count, CASCODE_L) + f" $ {comment}"


def bank(letter: str, output: str) -> list[str]:
    """Type out one output bank: the base leg and the five trim legs."""
    lines = ["", f"* bank {letter}, base leg"]
    lines += units(f"XU{letter}B", f"S{letter}B", BASE_UNITS)
    lines.append(cascode(f"XC{letter}B", output, f"S{letter}B", BASE_UNITS, f"{BASE_UNITS} units of cascode, always on"))
    for bit in range(BITS):
        count = 1 << bit
        lines += ["", f"* bank {letter}, trim leg {bit}"]
        lines += units(f"XU{letter}{bit}_", f"S{letter}{bit}", count)
        lines.append(cascode(f"XC{letter}{bit}", f"Y{letter}{bit}", f"S{letter}{bit}", count, f"{count} units of cascode"))
        lines.append(nfet(f"XS{letter}{bit}", output, f"T{bit}", f"Y{letter}{bit}", count, 0.15, "nfet_01v8_lvt") + " $ 1 um a unit, on with VCAP at 0.9 V at ss_cold")
    return lines


def netlist() -> str:
    lines = [HEADER.rstrip("\n")]

    # Input side
    lines += [
        "",
        "* input units",
        "* The unit is W/L = 4/20, from the mismatch budget of the charge and discharge ratios.",
    ]
    lines += units("XUI", "SIN", INPUT_UNITS)
    lines += [
        "",
        "* input cascode",
        "* Every cascode has W/L = 12 for each unit it carries, so the units' drains sit",
        "* Vsg(unit) - Vsg(cascode) below VDD in the input and in every leg alike.",
        cascode("XCI", "MIN", "SIN", INPUT_UNITS, "gate on G, about 0.15 V above MIN"),
    ]

    # Level shift
    lines += [
        "",
        "* level shift from MIN up to G",
        "* A follower from MIN and a wide diode into G share the node SHIFT, so G sits",
        "* above MIN by the difference of their Vsg. Both carry copies of the signal current.",
    ]
    lines += [pfet(f"XUS{i}", "SHIFT", "G", "VDD", "VDD", UNIT_W, UNIT_L) + " $ copy unit feeding the shift" for i in (1, 2)]
    lines += [
        pfet("XPF", "VSS", "MIN", "SHIFT", "SHIFT", 2, 5) + " $ follower, seven eighths of two units",
        pfet("XPD", "G", "G", "SHIFT", "SHIFT", 10, 5) + " $ diode at five times the follower's W/L and one seventh of its current",
        "",
        "* shift sink, a quarter of one unit",
        pfet("XUK", "SINKREF", "G", "VDD", "VDD", UNIT_W, UNIT_L) + " $ copy unit",
        nfet("XNKR", "SINKREF", "SINKREF", "VSS", 4, 4),
        nfet("XNK", "G", "SINKREF", "VSS", 1, 4) + " $ a quarter of XNKR",
        "",
        "* start-up",
        "* Pull G to VSS while MIN is far below it, because the shift's sink and the input",
        "* current alone take over 40 us to move 100 pF of unit gates at 0.1 V input. The",
        "* regular threshold keeps the device off in operation, where G - MIN stays under 0.35 V.",
        pfet("XST", "VSS", "MIN", "G", "G", 4, 0.5, "pfet_01v8") + " $ body on G for full drive at ss_cold, off in operation",
    ]

    # Banks
    lines += bank("A", "ICH")
    lines += bank("B", "ISK")
    lines += ["", ".ends vfc_mirror"]
    return "\n".join(lines) + "\n"


def main() -> int:
    target = Path(__file__).resolve().parent / "vfc_mirror.spice"
    text = netlist()
    target.write_text(text)
    devices = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"make_mirror: wrote {target.name}, {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
