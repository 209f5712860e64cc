"""Transfer model fitted from block simulations."""

import math
import re
from dataclasses import dataclass

from bunvic.simulate import ROOT, instance, run_deck, subcircuit_ports, SimulationError
from bunvic.model import Bank, Converter, Ramp, ramp_average
from bunvic.search import TARGET_HZ

CORE_BLOCKS = ("vfc_ota", "vfc_follower", "vfc_rs", "vfc_mirror")
SINGLE_BIT_CODES = (0, 1, 2, 4, 8, 16)
REFERENCE_CODE = 16
RAMP_LEVELS = (0.3, 0.5, 0.7)
RAMP_MIDDLE = 0.5
STATES = ("charging", "discharging")
AC_HZ = 1e6
REFERENCE_VOLTS = 1.2

# Ramp slope at 720 kHz, 0.8 V of ramp in each period
SLOPE = 0.8 * TARGET_HZ
RAMP_BOTTOM = 0.25
RAMP_TOP = 0.75
HOLD = 100e-9

# Bisect each trip point to 0.05 mV within 50 mV of its tap
TRIP_WINDOW = 0.05
TRIP_STEPS = 11

# Largest step of the delay transient, within 0.02 ns of a 0.1 ns step at every corner
DELAY_STEP = 1e-9

# Nodes of the shared blocks that both decks print at the middle of the ramp. They print to 1 uV,
# and another draw of the same blocks moves them by millivolts.
SHARED_NODES = ("pb", "ncas", "pcas", "vh", "vl", "xcmph.tail", "xcmph.d1", "xcmpl.tail", "xcmpl.d1")
SHARED_TOLERANCE = 10e-6

# Top-level wire loads, as in vfc_top
WIRE_LOADS = {"vcap": "60f", "vh": "20f", "vl": "20f", "above_h": "5f", "above_l": "5f",
              "chg": "10f", "chg_b": "10f", "dis": "10f", "dis_b": "10f"}

RESULT_LINE = re.compile(r"^fit (\w+) (\w+) (\S+) = (\S+)\s*$")
DRAWS_ON = re.compile(r"^\s*\.param\s+mismatch_factor\s*=\s*1\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Pass:
    """What one pass measured: the sample's own draw, or every draw switched off."""

    input_current: float
    divider_volts: float
    resistor_volts: float
    charge: Bank
    feed: Bank
    discharge: Bank
    charge_factor: float
    discharge_factor: float
    ramp: Ramp

    @property
    def offset(self) -> float:
        return self.resistor_volts - self.divider_volts


@dataclass(frozen=True)
class Reference:
    """What a pass measures at code 16 alone, with the ramp held at the middle of its swing."""

    input_current: float
    divider_volts: float
    resistor_volts: float
    charge: float
    feed: float
    sink_ratio: float
    ramp: Ramp

    @property
    def offset(self) -> float:
        return self.resistor_volts - self.divider_volts

    @property
    def discharge(self) -> float:
        return self.feed * self.sink_ratio

    @classmethod
    def from_pass(cls, measured: Pass) -> "Reference":
        return cls(
            input_current=measured.input_current,
            divider_volts=measured.divider_volts,
            resistor_volts=measured.resistor_volts,
            charge=measured.charge.current(REFERENCE_CODE),
            feed=measured.feed.current(REFERENCE_CODE),
            sink_ratio=measured.discharge.current(REFERENCE_CODE) / measured.feed.current(REFERENCE_CODE),
            ramp=measured.ramp,
        )


def blocks_text(corner, ports, temp) -> str:
    """Includes of the models and the converter's blocks."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    for block in CORE_BLOCKS:
        if block not in ports["netlist"]:
            lines.append(f".include {ROOT / 'circuits' / (block + '.spice')}")
    return "\n".join(lines) + "\n"


def draw_lines(label: str, drawn: bool = False) -> list[str]:
    """Switch the mismatch draws on for the sample's own pass, off for the nominal one.

    The draws stay the same across alterparam and reset within one run. A
    circuit that was read with the draws on needs no reset for a sample's pass.
    """
    if drawn and label != "nominal":
        return []
    return [f"alterparam mismatch_factor={0 if label == 'nominal' else 1}", "reset"]


def header_draws(corner) -> bool:
    """True when the corner's header reads the circuit with the draws switched on."""
    return any(DRAWS_ON.match(line) for line in corner.header.read_text().splitlines())


def supply_lines(vdd: float) -> list[str]:
    return [
        "VDD vdd 0 {vdd}",
        "IB 0 nb 10u",
        "RB nb 0 20Meg",
        f"VR12 r12s 0 {REFERENCE_VOLTS}",
        "RR12 r12s vref12 100",
        "VR03 r03s 0 0.3",
        "RR03 r03s vref03 100",
        "VIN vin 0 0",
        "VSIN sel_in 0 0",
        f"VS12 sel_12 0 {vdd}",
        "VS03 sel_03 0 0",
    ]


def shared_lines(ports) -> list[str]:
    """Bias, ladder, comparators and ramp, typed first and in the same order in both decks.

    ngspice draws each device's mismatch in the order of the instances, so
    blocks that both decks type first, in the same order, get the same draws.
    """
    return [
        "",
        "* blocks shared by both decks, in one order",
        instance("XBIAS", "vfc_bias", {"NB": "nb", "PB": "pb", "NCAS": "ncas", "PCAS": "pcas", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XLAD", "vfc_ladder", {"VREF12": "vref12", "VH": "vh", "VL": "vl", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XCMPH", "vfc_comp", {"INP": "vcap", "INN": "vh", "OUT": "above_h", "PB": "pb", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XCMPL", "vfc_comp", {"INP": "vcap", "INN": "vl", "OUT": "above_l", "PB": "pb", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XRAMP", "vfc_ramp", {"ICH": "ich_ramp", "ISK": "isk_ramp", "VCAP": "vcap", "CHG": "chg", "CHG_B": "chg_b",
                                       "DIS": "dis", "DIS_B": "dis_b", "VDD": "vdd", "VSS": "0"}, ports),
        *(f"CW{net.upper()} {net} 0 {value}" for net, value in WIRE_LOADS.items()),
    ]


def control_lines() -> list[str]:
    return ["", ".control", "set num_threads=1"]


def shared_report(label: str, what: str) -> list[str]:
    """Print the shared blocks' nodes, which tell whether both decks drew them alike."""
    lines = []
    for node in SHARED_NODES:
        lines += report(label, what, node, f"v({node})")
    return lines


def static_deck(corner, ports, passes, temp, extra=(), references=()) -> str:
    """The converter at 1.2 V with its ramp state forced and VCAP held, and any further analyses after the passes.

    Each label in passes gets every single-bit code and the swing, and each
    label in references code 16 at the middle of the swing alone.
    """
    lines = ["* converter held static", blocks_text(corner, ports, temp)]
    lines += supply_lines(corner.vdd)
    lines += ["VRANGE range 0 0"]
    lines += [f"VT{i} t{i} 0 0" for i in range(5)]
    lines += shared_lines(ports)
    lines += [
        "",
        "* input selection and voltage-to-current converter",
        instance("XMUX", "vfc_mux", {"VIN": "vin", "VREF12": "vref12", "VREF03": "vref03", "SEL_IN": "sel_in",
                                     "SEL_12": "sel_12", "SEL_03": "sel_03", "OUT": "muxout", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XDIV", "vfc_divider", {"TOP": "muxout", "OUT": "va", "RANGE": "range", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XOTA", "vfc_ota", {"INP": "va", "INN": "vs", "OUT": "gate", "NB": "nb", "PB": "pb", "NCAS": "ncas",
                                     "PCAS": "pcas", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XFOL", "vfc_follower", {"GATE": "gate", "DRAIN": "min_follower", "SOURCE": "vs", "VSS": "0"}, ports),
        instance("XRS", "vfc_rs", {"TOP": "vs", "VSS": "0"}, ports),
        "",
        "* mirror with ammeters at its input and outputs",
        "VMIN min min_follower 0",
        instance("XMIR", "vfc_mirror", {"MIN": "min", "GATE": "gate", "ICH": "ich", "ISK": "isk", "T0": "t0", "T1": "t1", "T2": "t2",
                                        "T3": "t3", "T4": "t4", "VDD": "vdd", "VSS": "0"}, ports),
        "VICH ich ich_ramp 0",
        "VISK isk isk_ramp 0",
        "",
        "* ramp state and VCAP held",
        "VCHG chg 0 0",
        "VCHGB chg_b 0 0",
        "VDIS dis 0 0",
        "VDISB dis_b 0 0",
        f"VCAP vcap 0 dc {RAMP_MIDDLE} ac 1",
        "",
        "* start each operating point in gmin stepping, where the held converter always ends",
        ".options noopiter",
        *control_lines(),
    ]
    drawn = header_draws(corner)
    for label in passes:
        lines += draw_lines(label, drawn)
        lines += current_lines(label, corner.vdd)
        drawn = label != "nominal"
    for label in references:
        lines += draw_lines(label, drawn)
        lines += reference_lines(label, corner.vdd)
        drawn = label != "nominal"
    lines += list(extra)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_lines(state: str, vdd: float) -> list[str]:
    charging = state == "charging"
    return [
        f"alter vchg dc = {vdd if charging else 0.0}",
        f"alter vchgb dc = {0.0 if charging else vdd}",
        f"alter vdis dc = {0.0 if charging else vdd}",
        f"alter vdisb dc = {vdd if charging else 0.0}",
    ]


def report(label: str, what: str, key: str, expression: str) -> list[str]:
    """Print one value in a line that the bench reads back."""
    return [f"let value = {expression}", f"echo \"fit {label} {what} {key} = $&value\""]


def code_lines(label: str, vdd: float, code: int, first: bool) -> list[str]:
    """Both banks at one code while charging, and the shared blocks' nodes at the pass's first point."""
    lines = [f"alter vt{i} dc = {vdd * ((code >> i) & 1)}" for i in range(5)]
    lines.append("op")
    if first:
        lines += shared_report(label, "shared")
        lines += report(label, "shared", "vref12_offset", f"v(vref12) - {REFERENCE_VOLTS}")
    lines += report(label, "input", f"charging_{code}", "i(vmin)")
    lines += report(label, "bank_b", f"charging_{code}", "i(visk)")
    lines += report(label, "capacitor", f"charging_{code}", "i(vcap)")
    lines += report(label, "divider", f"charging_{code}", "v(va)")
    lines += report(label, "resistor", f"charging_{code}", "v(vs)")
    return lines


def capacitance_lines(label: str, state: str) -> list[str]:
    return [f"alter vcap dc = {RAMP_MIDDLE}", f"ac lin 1 {AC_HZ} {AC_HZ}",
            *report(label, "capacitance", state, f"abs(imag(i(vcap)))/{2 * math.pi * AC_HZ}")]


def current_lines(label: str, vdd: float) -> list[str]:
    """Bank currents at each single-bit code, the sink's ratio, the swing's slope and the capacitance."""
    lines = state_lines("charging", vdd) + [f"alter vcap dc = {RAMP_MIDDLE}"]

    # Both banks at each single-bit code while charging, ending at code 16, the middle of the charging swing
    for code in SINGLE_BIT_CODES:
        lines += code_lines(label, vdd, code, code == SINGLE_BIT_CODES[0])
    lines += report(label, "along", f"charging_{RAMP_MIDDLE}", "i(vcap)")
    lines += report(label, "bank_b", f"charging_{RAMP_MIDDLE}", "i(visk)")

    # Each state at code 16 along the swing, and its capacitance
    for state in STATES:
        lines += state_lines(state, vdd)
        for level in RAMP_LEVELS:
            if state == "charging" and level == RAMP_MIDDLE:
                continue
            lines += [f"alter vcap dc = {level}", "op"]
            lines += report(label, "along", f"{state}_{level}", "i(vcap)")
            lines += report(label, "bank_b", f"{state}_{level}", "i(visk)")
        lines += capacitance_lines(label, state)
    return lines


def reference_lines(label: str, vdd: float) -> list[str]:
    """Bank currents at code 16, the sink's ratio and the capacitance, all at the middle of the swing."""
    lines = state_lines("charging", vdd) + [f"alter vcap dc = {RAMP_MIDDLE}"]
    lines += code_lines(label, vdd, REFERENCE_CODE, True)
    lines += capacitance_lines(label, "charging")
    lines += state_lines("discharging", vdd) + ["op"]
    lines += report(label, "along", f"discharging_{RAMP_MIDDLE}", "i(vcap)")
    lines += report(label, "bank_b", f"discharging_{RAMP_MIDDLE}", "i(visk)")
    lines += capacitance_lines(label, "discharging")
    return lines


def trip_lines(label: str, name: str, tap: float, output: str, vdd: float, held: str = "vcap", offset: float = 0.0) -> list[str]:
    """Bisect VCAP for the trip point of one comparator, held by a source that sits offset below it."""
    low, high = tap - TRIP_WINDOW, tap + TRIP_WINDOW
    return [
        f"set low = {low}",
        f"set high = {high}",
        f"repeat {TRIP_STEPS}",
        "  let middle = ($low + $high)/2",
        "  set candidate = \"$&middle\"",
        f"  let held = middle - {offset}",
        f"  alter {held} dc = $&held",
        "  op",
        f"  if v({output}) > {vdd / 2}",
        "    set high = $candidate",
        "  else",
        "    set low = $candidate",
        "  end",
        "end",
        f"echo \"fit {label} trip {name} = $candidate\"",
    ]


def delay_deck(corner, ports, passes, temp, references: dict[str, float]) -> str:
    """Trip points held still, then comparators, latch and steering switches on a ramp at the 720 kHz slope, in each pass.

    references gives each pass's VREF12 from the static deck, so that the
    shared blocks' nodes can be compared at the same operating point.
    """
    # Rise through VH and fall through VL at the converter's slope
    rise = (RAMP_TOP - RAMP_BOTTOM) / SLOPE
    points = [(0.0, RAMP_BOTTOM), (HOLD, RAMP_BOTTOM), (HOLD + rise, RAMP_TOP), (2 * HOLD + rise, RAMP_TOP),
              (2 * HOLD + 2 * rise, RAMP_BOTTOM), (3 * HOLD + 2 * rise, RAMP_BOTTOM)]
    top = points[3][0]

    # End the transient where the ramp reaches its bottom, long after the switch at VL
    stop = points[4][0]
    pwl = " ".join(f"{time:.6g} {volts:.4g}" for time, volts in points)
    lines = ["* trip points and loop delay on the ramp", blocks_text(corner, ports, temp)]
    lines += supply_lines(corner.vdd)
    lines += shared_lines(ports)
    lines += [
        "",
        "* latch, with the steering switches fed by the bank currents at 1.2 V",
        instance("XLAT", "vfc_latch", {"ABOVE_H": "above_h", "ABOVE_L": "above_l", "CHG": "chg", "CHG_B": "chg_b",
                                       "DIS": "dis", "DIS_B": "dis_b", "FOUT": "fout", "VDD": "vdd", "VSS": "0"}, ports),
        "IICH vdd ich_ramp 15u",
        "IISK vdd isk_ramp 15u",
        "CFOUT fout 0 200f",
        "",
        "* ramp at the converter's slope, held still to find the trip points",
        "VSTILL vcap vramp dc 0",
        f"VRAMP vramp 0 pwl({pwl})",
        *control_lines(),
    ]
    half = corner.vdd / 2
    drawn = header_draws(corner)
    for label in passes:
        if label not in references:
            raise SimulationError(f"no VREF12 from the static deck for pass {label}")
        lines += draw_lines(label, drawn)
        drawn = label != "nominal"

        # Hold VCAP and VREF12 as the static deck held them and print the shared blocks' nodes
        lines += ["alter rr12 = 1m", f"alter vr12 dc = {references[label]:.9g}", f"alter vstill dc = {RAMP_MIDDLE - RAMP_BOTTOM}", "op"]
        lines += shared_report(label, "shared_ramp")
        lines += ["alter rr12 = 100", f"alter vr12 dc = {REFERENCE_VOLTS}"]

        # Find the trip points
        for name, tap, output in (("high", 0.7, "above_h"), ("low", 0.3, "above_l")):
            lines += trip_lines(label, name, tap, output, corner.vdd, held="vstill", offset=RAMP_BOTTOM)
            lines.append(f"set trip_{name} = $candidate")

        # Time each crossing to the steering switch's gate at mid-supply
        lines += [
            "alter vstill dc = 0",
            f"tran 0.1n {stop:.6g} 0 {DELAY_STEP:.4g}",
            "let cross_high = -1",
            "let switch_high = -1",
            "let cross_low = -1",
            "let switch_low = -1",
            "meas tran cross_high when v(vcap)=$trip_high rise=1",
            f"meas tran switch_high when v(dis)={half} rise=1",
            "meas tran cross_low when v(vcap)=$trip_low fall=1",
            f"meas tran switch_low when v(chg_b)={half} fall=1 from={top:.6g}",
            "if (cross_high < 0) or (switch_high < 0) or (cross_low < 0) or (switch_low < 0)",
            f"  echo \"fit error: loop delay of pass {label} not measured\"",
            "  quit 1",
            "end",
            "let delay_high = switch_high - cross_high",
            "let delay_low = switch_low - cross_low",
            f"echo \"fit {label} delay high = $&delay_high\"",
            f"echo \"fit {label} delay low = $&delay_low\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_results(text: str) -> dict[tuple[str, str, str], float]:
    """Every printed value by (pass, what, key); a line that starts like one and does not parse fails."""
    results = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("fit "):
            continue
        match = RESULT_LINE.match(line)
        if not match:
            raise SimulationError(f"unreadable result line: {line}")
        label, what, key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"unreadable value in: {line}") from None
        results[(label, what, key)] = number
    return results


def reader(results, label: str):
    """The value of one printed key of a pass, which must be there and finite."""
    def value(what: str, key: str) -> float:
        try:
            number = results[(label, what, key)]
        except KeyError:
            raise SimulationError(f"{label} {what} {key} was not printed") from None
        if not math.isfinite(number):
            raise SimulationError(f"{label} {what} {key} is {number}")
        return number
    return value


def read_ramp(results, label: str) -> Ramp:
    value = reader(results, label)
    return Ramp(value("capacitance", "charging"), value("capacitance", "discharging"),
                value("trip", "high"), value("trip", "low"), value("delay", "high"), value("delay", "low"))


def sink_ratio(results, label: str) -> float:
    """The sink's current over its feed while it discharges at code 16."""
    value = reader(results, label)
    return -value("along", f"discharging_{RAMP_MIDDLE}") / value("bank_b", f"discharging_{RAMP_MIDDLE}")


def read_pass(results, label: str) -> Pass:
    """Gather one pass into the model's terms."""
    value = reader(results, label)
    charge = Bank.from_codes({code: value("capacitor", f"charging_{code}") for code in SINGLE_BIT_CODES})
    feed = Bank.from_codes({code: value("bank_b", f"charging_{code}") for code in SINGLE_BIT_CODES})

    # Scale each bank by its average along the swing over its value at the middle
    charge_along = [value("along", f"charging_{level}") for level in RAMP_LEVELS]
    discharge_along = [-value("along", f"discharging_{level}") for level in RAMP_LEVELS]
    return Pass(
        input_current=value("input", f"charging_{REFERENCE_CODE}"),
        divider_volts=value("divider", f"charging_{REFERENCE_CODE}"),
        resistor_volts=value("resistor", f"charging_{REFERENCE_CODE}"),
        charge=charge,
        feed=feed,
        discharge=feed.scaled(sink_ratio(results, label)),
        charge_factor=ramp_average(charge_along) / charge_along[1],
        discharge_factor=ramp_average(discharge_along) / discharge_along[1],
        ramp=read_ramp(results, label),
    )


def read_reference(results, label: str) -> Reference:
    """Gather a code-16 pass."""
    value = reader(results, label)
    return Reference(
        input_current=value("input", f"charging_{REFERENCE_CODE}"),
        divider_volts=value("divider", f"charging_{REFERENCE_CODE}"),
        resistor_volts=value("resistor", f"charging_{REFERENCE_CODE}"),
        charge=value("capacitor", f"charging_{REFERENCE_CODE}"),
        feed=value("bank_b", f"charging_{REFERENCE_CODE}"),
        sink_ratio=sink_ratio(results, label),
        ramp=read_ramp(results, label),
    )


def shared_difference(results, label: str) -> tuple[str, float]:
    """The shared node that the two decks read furthest apart in one pass, and by how much."""
    value = reader(results, label)
    worst, difference = SHARED_NODES[0], -1.0
    for node in SHARED_NODES:
        apart = abs(value("shared", node) - value("shared_ramp", node))
        if apart > difference:
            worst, difference = node, apart
    return worst, difference


def check_shared(results, labels) -> float:
    """Fail unless both decks read every shared node alike in every pass; return the largest difference."""
    largest = 0.0
    for label in labels:
        node, difference = shared_difference(results, label)
        if difference > SHARED_TOLERANCE:
            raise SimulationError(f"pass {label}: the two decks read v({node}) {1e6 * difference:.1f} uV apart, "
                                  "so the shared blocks did not take one draw")
        largest = max(largest, difference)
    return largest


def whole_converter(measured: Pass) -> Converter:
    """Every block as drawn in this sample."""
    return Converter(measured.charge.scaled(measured.charge_factor),
                     measured.discharge.scaled(measured.discharge_factor), measured.ramp)


def run_passes(corner, passes, references=(), temp=None, tag: str = "fit", extra=()) -> dict[tuple[str, str, str], float]:
    """Run the static deck and then the ramp deck, and check that both took one draw in each pass."""
    labels = list(passes) + list(references)
    if len(set(labels)) != len(labels):
        raise SimulationError(f"pass labels repeat: {labels}")
    netlists = [corner.netlist] + [ROOT / "circuits" / f"{block}.spice" for block in CORE_BLOCKS]
    ports = subcircuit_ports(*netlists)
    ports["netlist"] = list(subcircuit_ports(corner.netlist))

    # Measure the currents and the capacitance
    log = run_deck(static_deck(corner, ports, passes, temp, extra, references), corner.folder, f"{tag}_static")
    results = read_results(log.read_text())
    vref12 = {label: REFERENCE_VOLTS + reader(results, label)("shared", "vref12_offset") for label in labels}

    # Measure the trip points and the loop delay with the same draws
    log = run_deck(delay_deck(corner, ports, labels, temp, vref12), corner.folder, f"{tag}_ramp")
    for key, number in read_results(log.read_text()).items():
        if key in results:
            raise SimulationError(f"{' '.join(key)} was printed by both decks")
        results[key] = number
    check_shared(results, labels)
    return results


def measure(corner, passes: tuple[str, ...] = ("sample",), temp: float | None = None, tag: str = "fit") -> dict[str, Pass]:
    """Run the static and ramp decks and gather each pass."""
    return measure_results(corner, passes, temp, tag)[0]


def measure_results(corner, passes: tuple[str, ...] = ("sample",), temp: float | None = None, tag: str = "fit",
                    extra=()) -> tuple[dict[str, Pass], dict[tuple[str, str, str], float]]:
    """Run the static and ramp decks, with any further static analyses, and gather each pass and every printed value."""
    results = run_passes(corner, passes, (), temp, tag, extra)
    return {label: read_pass(results, label) for label in passes}, results


def measure_sample(corner, tag: str = "mismatch") -> tuple[Pass, Reference, dict[tuple[str, str, str], float]]:
    """The sample's own pass at every single-bit code and the nominal pass at code 16, with the same draw in both decks."""
    results = run_passes(corner, ("sample",), ("nominal",), None, tag)
    return read_pass(results, "sample"), read_reference(results, "nominal"), results
