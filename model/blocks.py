"""Transfer model fitted from block simulations."""

import math
import re
from dataclasses import dataclass

from bunvic.simulate import ROOT, instance, run_deck, subcircuit_ports, SimulationError
from bunvic.model import Bank, Converter, Ramp, ramp_average
from bunvic.search import TARGET_HZ

CORE_BLOCKS = ("vfc_ota", "vfc_follower", "vfc_rs", "vfc_mirror")
SINGLE_BIT_CODES = (0, 1, 2, 4, 8, 16)
RAMP_LEVELS = (0.3, 0.5, 0.7)
RAMP_MIDDLE = 0.5
STATES = ("charging", "discharging")
AC_HZ = 1e6

# Ramp slope at 720 kHz, 0.8 V of ramp in each period
SLOPE = 0.8 * TARGET_HZ
RAMP_BOTTOM = 0.25
RAMP_TOP = 0.75
HOLD = 100e-9

# Bisect each trip point to 0.05 mV within 50 mV of its tap
TRIP_WINDOW = 0.05
TRIP_STEPS = 11

# Top-level wire loads, as in vfc_top
WIRE_LOADS = {"vcap": "60f", "vh": "20f", "vl": "20f", "above_h": "5f", "above_l": "5f",
              "chg": "10f", "chg_b": "10f", "dis": "10f", "dis_b": "10f"}

RESULT_LINE = re.compile(r"^fit (\w+) (\w+) (\S+) = (\S+)\s*$")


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


def blocks_text(corner, ports, temp) -> str:
    """Includes of the models and the converter's blocks."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    for block in CORE_BLOCKS:
        if block not in ports["netlist"]:
            lines.append(f".include {ROOT / 'circuits' / (block + '.spice')}")
    return "\n".join(lines) + "\n"


def draw_lines(label: str) -> list[str]:
    """Switch the mismatch draws on for the sample's own pass, off for the nominal one.

    The draws stay the same across alterparam and reset within one run.
    """
    return [f"alterparam mismatch_factor={0 if label == 'nominal' else 1}", "reset"]


def supply_lines(vdd: float) -> list[str]:
    return [
        "VDD vdd 0 {vdd}",
        "IB 0 nb 10u",
        "RB nb 0 20Meg",
        "VR12 r12s 0 1.2",
        "RR12 r12s vref12 100",
        "VR03 r03s 0 0.3",
        "RR03 r03s vref03 100",
        "VIN vin 0 0",
        "VSIN sel_in 0 0",
        f"VS12 sel_12 0 {vdd}",
        "VS03 sel_03 0 0",
    ]


def bias_and_thresholds(ports) -> list[str]:
    return [
        instance("XBIAS", "vfc_bias", {"NB": "nb", "PB": "pb", "NCAS": "ncas", "PCAS": "pcas", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XLAD", "vfc_ladder", {"VREF12": "vref12", "VH": "vh", "VL": "vl", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XCMPH", "vfc_comp", {"INP": "vcap", "INN": "vh", "OUT": "above_h", "PB": "pb", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XCMPL", "vfc_comp", {"INP": "vcap", "INN": "vl", "OUT": "above_l", "PB": "pb", "VDD": "vdd", "VSS": "0"}, ports),
        *(f"CW{net.upper()} {net} 0 {value}" for net, value in WIRE_LOADS.items()),
    ]


def thresholds_and_control(ports) -> list[str]:
    """Bias, ladder and comparators, then the start of the control section."""
    return ["", *bias_and_thresholds(ports), "", ".control", "set num_threads=1"]


def static_deck(corner, ports, passes, temp, extra=()) -> str:
    """The converter at 1.2 V with its ramp state forced and VCAP held, and any further analyses after the passes."""
    lines = ["* converter held static", blocks_text(corner, ports, temp)]
    lines += supply_lines(corner.vdd)
    lines += ["VRANGE range 0 0"]
    lines += [f"VT{i} t{i} 0 0" for i in range(5)]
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
        instance("XRAMP", "vfc_ramp", {"ICH": "ich_ramp", "ISK": "isk_ramp", "VCAP": "vcap", "CHG": "chg", "CHG_B": "chg_b",
                                       "DIS": "dis", "DIS_B": "dis_b", "VDD": "vdd", "VSS": "0"}, ports),
        "",
        "* ramp state and VCAP held",
        "VCHG chg 0 0",
        "VCHGB chg_b 0 0",
        "VDIS dis 0 0",
        "VDISB dis_b 0 0",
        f"VCAP vcap 0 dc {RAMP_MIDDLE} ac 1",
        *thresholds_and_control(ports),
    ]
    for label in passes:
        lines += draw_lines(label)
        lines += current_lines(label, corner.vdd)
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


def current_lines(label: str, vdd: float) -> list[str]:
    """Bank currents at each single-bit code, the sink's ratio, the swing's slope and the capacitance."""
    lines = state_lines("charging", vdd) + [f"alter vcap dc = {RAMP_MIDDLE}"]

    # Both banks at each single-bit code while charging
    for code in SINGLE_BIT_CODES:
        lines += [f"alter vt{i} dc = {vdd * ((code >> i) & 1)}" for i in range(5)]
        lines.append("op")
        lines += report(label, "input", f"charging_{code}", "i(vmin)")
        lines += report(label, "bank_b", f"charging_{code}", "i(visk)")
        lines += report(label, "capacitor", f"charging_{code}", "i(vcap)")
        lines += report(label, "divider", f"charging_{code}", "v(va)")
        lines += report(label, "resistor", f"charging_{code}", "v(vs)")

    # Each state at code 16 along the swing, and its capacitance
    for state in STATES:
        lines += state_lines(state, vdd)
        for level in RAMP_LEVELS:
            lines += [f"alter vcap dc = {level}", "op"]
            lines += report(label, "along", f"{state}_{level}", "i(vcap)")
            lines += report(label, "bank_b", f"{state}_{level}", "i(visk)")
        lines += [f"alter vcap dc = {RAMP_MIDDLE}", f"ac lin 1 {AC_HZ} {AC_HZ}"]
        lines += report(label, "capacitance", state, f"abs(imag(i(vcap)))/{2 * math.pi * AC_HZ}")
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


def delay_deck(corner, ports, passes, temp) -> str:
    """Trip points held still, then comparators, latch and steering switches on a ramp at the 720 kHz slope."""
    # Rise through VH and fall through VL at the converter's slope
    rise = (RAMP_TOP - RAMP_BOTTOM) / SLOPE
    points = [(0.0, RAMP_BOTTOM), (HOLD, RAMP_BOTTOM), (HOLD + rise, RAMP_TOP), (2 * HOLD + rise, RAMP_TOP),
              (2 * HOLD + 2 * rise, RAMP_BOTTOM), (3 * HOLD + 2 * rise, RAMP_BOTTOM)]
    top = points[3][0]
    stop = points[-1][0]
    pwl = " ".join(f"{time:.6g} {volts:.4g}" for time, volts in points)
    lines = ["* trip points and loop delay on the ramp", blocks_text(corner, ports, temp)]
    lines += supply_lines(corner.vdd)
    lines += [
        "",
        "* steering switches fed by the bank currents at 1.2 V",
        "IICH vdd ich_ramp 15u",
        "IISK vdd isk_ramp 15u",
        instance("XRAMP", "vfc_ramp", {"ICH": "ich_ramp", "ISK": "isk_ramp", "VCAP": "vcap", "CHG": "chg", "CHG_B": "chg_b",
                                       "DIS": "dis", "DIS_B": "dis_b", "VDD": "vdd", "VSS": "0"}, ports),
        instance("XLAT", "vfc_latch", {"ABOVE_H": "above_h", "ABOVE_L": "above_l", "CHG": "chg", "CHG_B": "chg_b",
                                       "DIS": "dis", "DIS_B": "dis_b", "FOUT": "fout", "VDD": "vdd", "VSS": "0"}, ports),
        "CFOUT fout 0 200f",
        "",
        "* ramp at the converter's slope, held still to find the trip points",
        "VSTILL vcap vramp dc 0",
        f"VRAMP vramp 0 pwl({pwl})",
        *thresholds_and_control(ports),
    ]

    # Find the trip points in each pass
    for label in passes:
        lines += draw_lines(label)
        for name, tap, output in (("high", 0.7, "above_h"), ("low", 0.3, "above_l")):
            lines += trip_lines(label, name, tap, output, corner.vdd, held="vstill", offset=RAMP_BOTTOM)
            lines.append(f"set trip_{name} = $candidate")
    half = corner.vdd / 2
    lines += [
        "alter vstill dc = 0",
        f"tran 0.1n {stop:.6g} 0 0.1n",
        "let cross_high = -1",
        "let switch_high = -1",
        "let cross_low = -1",
        "let switch_low = -1",
        "meas tran cross_high when v(vcap)=$trip_high rise=1",
        f"meas tran switch_high when v(dis)={half} rise=1",
        "meas tran cross_low when v(vcap)=$trip_low fall=1",
        f"meas tran switch_low when v(chg_b)={half} fall=1 from={top:.6g}",
        "if (cross_high < 0) or (switch_high < 0) or (cross_low < 0) or (switch_low < 0)",
        "  echo \"fit error: loop delay not measured\"",
        "  quit 1",
        "end",
        "let delay_high = switch_high - cross_high",
        "let delay_low = switch_low - cross_low",
        "echo \"fit delay loop high = $&delay_high\"",
        "echo \"fit delay loop low = $&delay_low\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_results(text: str) -> dict[tuple[str, str, str], float]:
    results = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if match:
            label, what, key, value = match.groups()
            results[(label, what, key)] = float(value)
    return results


def read_pass(results, label: str, delays: tuple[float, float]) -> Pass:
    """Gather one pass into the model's terms."""
    def value(what: str, key: str) -> float:
        try:
            number = results[(label, what, key)]
        except KeyError:
            raise SimulationError(f"{label} {what} {key} was not printed") from None
        if not math.isfinite(number):
            raise SimulationError(f"{label} {what} {key} is {number}")
        return number

    charge = Bank.from_codes({code: value("capacitor", f"charging_{code}") for code in SINGLE_BIT_CODES})
    feed = Bank.from_codes({code: value("bank_b", f"charging_{code}") for code in SINGLE_BIT_CODES})

    # Take the sink's ratio while it discharges at code 16
    sink_ratio = -value("along", f"discharging_{RAMP_MIDDLE}") / value("bank_b", f"discharging_{RAMP_MIDDLE}")
    discharge = feed.scaled(sink_ratio)

    # Scale each bank by its average along the swing over its value at the middle
    charge_along = [value("along", f"charging_{level}") for level in RAMP_LEVELS]
    discharge_along = [-value("along", f"discharging_{level}") for level in RAMP_LEVELS]
    ramp = Ramp(value("capacitance", "charging"), value("capacitance", "discharging"),
                value("trip", "high"), value("trip", "low"), *delays)
    return Pass(
        input_current=value("input", "charging_16"),
        divider_volts=value("divider", "charging_16"),
        resistor_volts=value("resistor", "charging_16"),
        charge=charge,
        feed=feed,
        discharge=discharge,
        charge_factor=ramp_average(charge_along) / charge_along[1],
        discharge_factor=ramp_average(discharge_along) / discharge_along[1],
        ramp=ramp,
    )


def whole_converter(measured: Pass) -> Converter:
    """Every block as drawn in this sample."""
    return Converter(measured.charge.scaled(measured.charge_factor),
                     measured.discharge.scaled(measured.discharge_factor), measured.ramp)


def measure(corner, passes: tuple[str, ...] = ("sample",), temp: float | None = None, tag: str = "fit") -> dict[str, Pass]:
    """Run the ramp and static decks and gather each pass."""
    return measure_results(corner, passes, temp, tag)[0]


def measure_results(corner, passes: tuple[str, ...] = ("sample",), temp: float | None = None, tag: str = "fit",
                    extra=()) -> tuple[dict[str, Pass], dict[tuple[str, str, str], float]]:
    """Run the ramp and static decks, with any further static analyses, and gather each pass and every printed value."""
    netlists = [corner.netlist] + [ROOT / "circuits" / f"{block}.spice" for block in CORE_BLOCKS]
    ports = subcircuit_ports(*netlists)
    ports["netlist"] = list(subcircuit_ports(corner.netlist))

    # Measure the trip points and the loop delay
    log = run_deck(delay_deck(corner, ports, passes, temp), corner.folder, f"{tag}_ramp")
    results = read_results(log.read_text())
    try:
        delays = (results[("delay", "loop", "high")], results[("delay", "loop", "low")])
    except KeyError:
        raise SimulationError(f"loop delay missing from {log}") from None

    # Measure the currents and the capacitance
    log = run_deck(static_deck(corner, ports, passes, temp, extra), corner.folder, f"{tag}_static")
    results.update(read_results(log.read_text()))
    return {label: read_pass(results, label, delays) for label in passes}, results

