"""Saturation margin bench."""

import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatch
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import corner_from_environment, include_lines, run_deck, source_lines, SimulationError, report_cpu  # noqa: E402

INPUTS = (0.1, 0.85, 1.6)
CODES = (0, 16, 31)
RAMP_LEVELS = (0.3, 0.7)
STATES = ("charging", "discharging")
PARAMETERS = ("vgs", "vds", "vdsat", "id")

# A gate this close to a rail marks a switch or a logic gate, which no margin applies to.
RAIL_VOLTS = 0.010

# A device carrying less than this is off in that case, such as an off trim leg.
OFF_AMPS = 1e-9

# Judge each comparator only at its own trip point
TRIP_ONLY = {"trip_h": "*.xcmph.*", "trip_l": "*.xcmpl.*"}
TRIP_STEPS = 16

# Skip the latch and its drivers, which are logic
LOGIC = ("xdut.xlat.*",)

# Read bank A's off trim legs in this case, against the charge current
LEAK_CASE = "vin 0.1 V, code 0, VCAP 0.3 V, charging"
OFF_LEGS = "xdut.xcore.xmir.xsa[0-4]"

DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*@(m\.\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)
CASE_LINE = re.compile(r"^\s*margin case (\d+)\s*$")


@dataclass(frozen=True)
class Case:
    name: str
    vin: float
    code: int
    vcap: float
    state: str


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    source: str


def cases() -> list[Case]:
    """Every static case, then each comparator at its trip point."""
    result = [
        Case(f"vin {vin} V, code {code}, VCAP {vcap} V, {state}", vin, code, vcap, state)
        for vin in INPUTS
        for code in CODES
        for vcap in RAMP_LEVELS
        for state in STATES
    ]
    result.append(Case("trip_h", 0.85, 16, 0.7, "charging"))
    result.append(Case("trip_l", 0.85, 16, 0.3, "discharging"))
    return result


def circuit_text(corner) -> str:
    """The whole converter with its ramp state and VCAP forced from outside."""
    lines = [
        "* whole converter held at static operating points",
        *include_lines(corner),
        "",
        *source_lines(corner, 16, 0.85, "in"),
        "",
        "XDUT vin vref12 vref03 nb sel_in sel_12 sel_03 range t0 t1 t2 t3 t4 fout vdd 0 vfc_top",
        "CFOUT fout 0 200f",
        "",
        "* ramp state and VCAP forced over the switch drivers",
        "* Force the drivers' outputs through 1 ohm, so the ramp's switches see real levels.",
        "VFCHG fchg 0 0",
        "RFCHG fchg xdut.chg 1",
        "VFCHGB fchgb 0 0",
        "RFCHGB fchgb xdut.chg_b 1",
        "VFDIS fdis 0 0",
        "RFDIS fdis xdut.dis 1",
        "VFDISB fdisb 0 0",
        "RFDISB fdisb xdut.dis_b 1",
        "VFCAP fcap 0 0.5",
        "RFCAP fcap xdut.vcap 1",
    ]
    return "\n".join(lines) + "\n"


def listing_deck(corner) -> str:
    return circuit_text(corner) + ".control\nset num_threads=1\nop\nlisting e\n.endc\n.end\n"


def read_devices(log_text: str) -> list[Device]:
    """MOSFET names and their gate and source nets from an expanded listing."""
    devices = {}
    for line in log_text.splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            name, _drain, gate, source, _bulk = match.groups()
            devices[name.lower()] = Device(name.lower(), gate.lower(), source.lower())
    if not devices:
        raise SimulationError("the expanded listing holds no MOSFET")
    return list(devices.values())


def case_lines(number: int, case: Case, vdd: float) -> list[str]:
    """Set the sources of one case and solve its operating point."""
    charging = case.state == "charging"
    levels = {
        "vfchg": vdd if charging else 0.0,
        "vfchgb": 0.0 if charging else vdd,
        "vfdis": 0.0 if charging else vdd,
        "vfdisb": vdd if charging else 0.0,
    }
    lines = [f"alter vin dc = {case.vin}"]
    lines += [f"alter vt{i} dc = {vdd * ((case.code >> i) & 1)}" for i in range(5)]
    lines += [f"alter {name} dc = {level}" for name, level in levels.items()]

    # Find the trip point by bisection, then solve there
    # Bisect with operating points, because a dc sweep runs hundreds of times slower under the sign-off's settings.
    if case.name in TRIP_ONLY:
        output = "above_h" if case.name == "trip_h" else "above_l"
        low, high = case.vcap - 0.15, case.vcap + 0.15
        lines += [
            f"set low = {low}",
            f"set high = {high}",
            "set failed = 0",
            f"alter vfcap dc = {low}",
            "op",
            f"if v(xdut.{output}) > {vdd / 2}",
            "  set failed = 1",
            "end",
            f"alter vfcap dc = {high}",
            "op",
            f"if v(xdut.{output}) < {vdd / 2}",
            "  set failed = 1",
            "end",
            "if $failed > 0",
            f"  echo \"margin error: comparator output does not cross between {low} and {high} V in {case.name}\"",
            "  quit 1",
            "end",
            f"repeat {TRIP_STEPS}",
            "  let middle = ($low + $high)/2",
            "  set candidate = \"$&middle\"",
            "  alter vfcap dc = $candidate",
            "  op",
            f"  if v(xdut.{output}) > {vdd / 2}",
            "    set high = $candidate",
            "  else",
            "    set low = $candidate",
            "  end",
            "end",
            f"echo \"margin trip {case.name} $candidate\"",
        ]
    else:
        lines.append(f"alter vfcap dc = {case.vcap}")

    lines += ["op", f"echo \"margin case {number}\""]
    return lines


def print_lines(devices: list[Device], node_names: list[str]) -> list[str]:
    """Print every device's operating point and the nets that its gate and source sit on."""
    expressions = [f"@{device.name}[{parameter}]" for device in devices for parameter in PARAMETERS]
    lines = []
    for start in range(0, len(expressions), 16):
        lines.append("print " + " ".join(expressions[start:start + 16]))
    for start in range(0, len(node_names), 16):
        lines.append("print " + " ".join(f"v({name})" for name in node_names[start:start + 16]))
    lines.append("print i(vfcap)")
    return lines


def operating_deck(corner, devices: list[Device], all_cases: list[Case]) -> str:
    nodes = sorted({device.gate for device in devices} - {"0", "vdd"})
    text = circuit_text(corner) + ".control\nset num_threads=1\nset width=240\n"
    for number, case in enumerate(all_cases):
        text += "\n".join(case_lines(number, case, corner.vdd)) + "\n"
        text += "\n".join(print_lines(devices, nodes)) + "\n"
    return text + ".endc\n.end\n"


def read_cases(log_text: str) -> dict[int, dict[str, float]]:
    """Values printed after each case marker, keyed by device and parameter or by node."""
    results: dict[int, dict[str, float]] = {}
    current = None
    node_line = re.compile(r"^\s*([vi])\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
    for line in log_text.splitlines():
        marker = CASE_LINE.match(line)
        if marker:
            current = int(marker.group(1))
            results[current] = {}
            continue
        if current is None:
            continue
        value = VALUE_LINE.match(line)
        if value:
            results[current][f"{value.group(1).lower()}[{value.group(2).lower()}]"] = float(value.group(3))
            continue
        node = node_line.match(line)
        if node:
            results[current][f"{node.group(1).lower()}({node.group(2).lower()})"] = float(node.group(3))
    return results


def short_name(device: str) -> str:
    """Instance path of a kit device without the kit's inner model name."""
    parts = device.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else device


def judged(device: Device, values: dict[str, float], case: Case, vdd: float) -> bool:
    """True for a device that must be saturated in this case."""
    path = short_name(device.name)
    for trip, pattern in TRIP_ONLY.items():
        if fnmatch(path, pattern.lstrip("*.")) or fnmatch(path, pattern):
            if case.name != trip:
                return False
    if any(fnmatch(path, pattern) for pattern in LOGIC):
        return False
    gate = 0.0 if device.gate == "0" else (vdd if device.gate == "vdd" else values[f"v({device.gate})"])
    if gate < RAIL_VOLTS or gate > vdd - RAIL_VOLTS:
        return False
    return abs(values[f"{device.name}[id]"]) >= OFF_AMPS


def main() -> int:
    corner = corner_from_environment()
    print(f"margin: static operating points, corner {corner.name}", flush=True)
    all_cases = cases()

    try:
        # List the devices
        log = run_deck(listing_deck(corner), corner.folder, "margin_listing")
        devices = read_devices(log.read_text())
        print(f"margin: {len(devices)} MOSFETs, {len(all_cases)} cases", flush=True)

        # Solve every case
        log = run_deck(operating_deck(corner, devices, all_cases), corner.folder, "margin")
        results = read_cases(log.read_text())
    except SimulationError as problem:
        print(f"margin: {problem}", file=sys.stderr)
        return 1
    if sorted(results) != list(range(len(all_cases))):
        print(f"margin: only {len(results)} of {len(all_cases)} cases solved", file=sys.stderr)
        return 1

    # Find the least margin
    least = None
    for number, case in enumerate(all_cases):
        values = results[number]
        try:
            for device in devices:
                if not judged(device, values, case, corner.vdd):
                    continue
                vds = abs(values[f"{device.name}[vds]"])
                vdsat = abs(values[f"{device.name}[vdsat]"])
                margin = 1e3 * (vds - vdsat)
                if least is None or margin < least[0]:
                    least = (margin, short_name(device.name), case.name, vds, vdsat)
        except KeyError as missing:
            print(f"margin: {missing} was not printed in case {number}", file=sys.stderr)
            return 1
    if least is None:
        print("margin: no device was judged", file=sys.stderr)
        return 1

    # Report the bias currents
    for device in devices:
        path = short_name(device.name)
        if fnmatch(path, "xdut.xbias.*"):
            current = 1e6 * abs(results[0][f"{device.name}[id]"])
            print(f"margin: bias {path} carries {current:.3f} uA", flush=True)

    # Report the off legs' leakage against the charge current
    number = [case.name for case in all_cases].index(LEAK_CASE)
    values = results[number]
    legs = [device for device in devices if fnmatch(short_name(device.name), OFF_LEGS)]
    if len(legs) != 5 or "i(vfcap)" not in values:
        print(f"margin: off legs or charge current missing in {LEAK_CASE}", file=sys.stderr)
        return 1
    leaks = [abs(values[f"{device.name}[id]"]) for device in legs]
    output = abs(values["i(vfcap)"])
    print(f"margin: charge current {1e9 * output:.3f} nA at {LEAK_CASE}, off legs {', '.join(f'{1e12 * leak:.3g}' for leak in leaks)} pA", flush=True)

    margin, name, case_name, vds, vdsat = least
    print(f"margin: least margin {margin:.1f} mV in {name} at {case_name} (|Vds| {vds:.4f} V, |Vdsat| {vdsat:.4f} V)")
    print(f"least_margin_mv = {margin:.2f}")
    print(f"offleg_leak_pct = {100.0 * sum(leaks) / output:.3g}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("margin")
    sys.exit(status)
