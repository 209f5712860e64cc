"""Trimmed mirror netlist."""

import sys
from pathlib import Path

UNIT_W = 3.5
UNIT_L = 17.5
CASCODE_W_PER_UNIT = 4
CASCODE_L = 0.5
INPUT_UNITS = 54
FEED_UNITS = 6
BASE_UNITS = 45
BITS = 5

HEADER = """* Trimmed current mirror

.subckt vfc_mirror MIN GATE ICH ISK T0 T1 T2 T3 T4 VDD VSS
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
        "* The unit is W/L = 3.5/17.5, from the mismatch budget of the charge and discharge ratios.",
        "* The input takes 60 units in all, 54 here and the 6 that feed the gate.",
    ]
    lines += units("XUI", "SIN", INPUT_UNITS)
    lines += [
        "",
        "* input cascode",
        "* Every cascode has W/L = 8 for each unit it carries and its gate on G, so the units'",
        "* drains sit Vsg(unit) - Vsg(cascode) below VDD in the input and in every leg alike.",
        cascode("XCI", "MIN", "SIN", INPUT_UNITS, "MIN sits far below G, so only its own Vdsat matters"),
    ]

    # Gate drive
    lines += [
        "",
        "* gate feed",
        "* Six diode-connected units feed G with a tenth of the input current.",
    ]
    lines += [pfet(f"XUG{i}", "G", "G", "VDD", "VDD", UNIT_W, UNIT_L) for i in range(1, FEED_UNITS + 1)]
    lines += [
        "",
        "* gate driver",
        "* XGD takes the feed current from G into MIN in common gate, with its gate on the",
        "* amplifier's output. MIN then sits one Vgs of XGD below the follower's gate, and any",
        "* error between the units and the follower goes straight onto G, as in a diode-connected",
        "* mirror, while the units' drains keep their cascode.",
        nfet("XGD", "G", "GATE", "MIN", 160, 0.5, "nfet_01v8_lvt") + " $ deep in weak inversion, so MIN stays 60 mV past the follower's Vdsat at ss_cold",
        "",
        "* release diode",
        "* Pass the units' excess into G when the input current falls and MIN rises above G,",
        "* because the feed alone would lift G too slowly. It is off in operation, where MIN",
        "* sits several hundred mV below G.",
        pfet("XRD", "G", "G", "MIN", "VDD", 16, 0.5) + " $ L = 0.5 keeps its leakage at ff_hot under the feed current",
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
