"""Period jitter estimate."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import core_lines, corner_from_environment, run_deck, SimulationError, report_cpu  # noqa: E402
from bunvic.jitter import period_rms_pct, read_spectrum  # noqa: E402
from bunvic.errors import BunvicError  # noqa: E402

FREQUENCY = 720e3
PERIOD = 1.0 / FREQUENCY
SWING = 0.4
SLOPE = 2.0 * SWING * FREQUENCY

# Integrate from a decade below the output frequency, because slower noise moves the frequency rather than one period.
LOW_EDGE = FREQUENCY / 10.0
HIGH_EDGE = 10e9

FRONT = """
* supply, bench current and references
VDD vdd 0 {vdd}
IB 0 nb 10u
RB nb 0 20Meg
VR12 r12s 0 dc 1.2 ac 1
RR12 r12s vref12 100
VR03 r03s 0 0.3
RR03 r03s vref03 100
VIN vin 0 0
XBIAS nb pb ncas pcas vdd 0 vfc_bias
"""

COMPARATORS = FRONT + """
* both comparators on one ramp node
XLAD vref12 vh vl vdd 0 vfc_ladder
XCMPH vcap vh above_h pb vdd 0 vfc_comp
XCMPL vcap vl above_l pb vdd 0 vfc_comp
CLH above_h 0 10f
CLL above_l 0 10f
VCAP vcap 0 dc 0.5 ac 1

.control
set num_threads=1
set wr_vecnames

* find each trip point
dc VCAP 0.2 0.8 0.2m
meas dc trip_h when v(above_h)={half} cross=1
meas dc trip_l when v(above_l)={half} cross=1
echo "trip_h = $&trip_h"
echo "trip_l = $&trip_l"
set trip_high = $&trip_h
set trip_low = $&trip_l

* noise at each trip point
alter VCAP dc = $trip_high
noise v(xcmph.x) VCAP dec 40 1k 10G
setplot noise1
wrdata {folder}/comparator_h_spectrum onoise_spectrum inoise_spectrum
alter VCAP dc = $trip_low
noise v(xcmpl.x) VCAP dec 40 1k 10G
setplot noise3
wrdata {folder}/comparator_l_spectrum onoise_spectrum inoise_spectrum
.endc
.end
"""

MIRROR = FRONT + """
* front end at 1.2 V, code 16
VSIN sel_in 0 0
VS12 sel_12 0 {vdd}
VS03 sel_03 0 0
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 {vdd}
XMUX vin vref12 vref03 sel_in sel_12 sel_03 muxout vdd 0 vfc_mux
XDIV muxout va 0 vdd 0 vfc_divider
XCORE va vs vs ich isk t0 t1 t2 t3 t4 nb pb ncas pcas vdd 0 vfc_vic_core

* one path into the held ramp node, the other to its dump
XRAMP ich isk vcap chg chg_b dis dis_b vdd 0 vfc_ramp
.param charging=1
VCHG chg 0 {{vdd*charging}}
VCHGB chg_b 0 {{vdd*(1-charging)}}
VDIS dis 0 {{vdd*(1-charging)}}
VDISB dis_b 0 {{vdd*charging}}
VHOLD vcap 0 0.5
HOUT current 0 VHOLD 1

.control
set num_threads=1
set wr_vecnames
save all

* charging path
alterparam charging=1
reset
op
let charge_current = 1e6*abs(i(vhold))
echo "charge_current_ua = $&charge_current"
noise v(current) VR12 dec 40 1k 100Meg
setplot noise1
wrdata {folder}/charge_spectrum onoise_spectrum

* discharging path
alterparam charging=0
reset
op
let discharge_current = 1e6*abs(i(vhold))
echo "discharge_current_ua = $&discharge_current"
noise v(current) VR12 dec 40 1k 100Meg
setplot noise3
wrdata {folder}/discharge_spectrum onoise_spectrum
.endc
.end
"""


def deck(corner, body: str) -> str:
    """Wrap a body with the corner's models and cells."""

    # Use the sparse solver, because KLU breaks .noise
    text = body.format(vdd="{vdd}", half=corner.vdd / 2, folder=corner.folder)
    core = "\n".join(core_lines(corner))
    return f"* jitter\n.include {corner.header}\n.include {corner.netlist}\n{core}\n.options sparse\n{text}"


def log_value(log: Path, name: str) -> float:
    """Read one echoed figure from a run log."""
    for line in log.read_text().splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=", 1)[1])
    raise SimulationError(f"{name} missing from {log}")


def input_rms(path: Path) -> float:
    """Input-referred rms noise, output noise over the band divided by the gain at its low edge."""
    frequency, output = read_spectrum(path, "onoise_spectrum")
    frequency, referred = read_spectrum(path, "inoise_spectrum")
    band = (frequency >= LOW_EDGE) & (frequency <= HIGH_EDGE)
    if band.sum() < 10:
        raise SimulationError(f"too few noise points in band in {path}")
    gain = output[band][0] / referred[band][0]
    power = np.trapezoid(output[band] ** 2, frequency[band])
    return math.sqrt(power) / gain


def window_relative_rms(path: Path, current: float, window: float) -> float:
    """Relative current noise averaged over one ramp, a sinc-squared window above the low edge."""
    frequency, density = read_spectrum(path, "onoise_spectrum")
    band = frequency >= LOW_EDGE
    argument = math.pi * frequency[band] * window
    shape = (np.sin(argument) / argument) ** 2
    power = np.trapezoid((density[band] / current) ** 2 * shape, frequency[band])
    return math.sqrt(power)


def main() -> int:
    corner = corner_from_environment()
    print(f"jitter: noise estimate at {FREQUENCY * 1e-3:g} kHz, corner {corner.name}", flush=True)

    try:
        # Comparator inputs, ladder taps included
        log = run_deck(deck(corner, COMPARATORS), corner.folder, "comparators")
        sigma_high = input_rms(corner.folder / "comparator_h_spectrum")
        sigma_low = input_rms(corner.folder / "comparator_l_spectrum")
        print(f"jitter: trip points {log_value(log, 'trip_h'):.4f} V and {log_value(log, 'trip_l'):.4f} V", flush=True)

        # Mirror current over each half period
        log = run_deck(deck(corner, MIRROR), corner.folder, "mirror")
        charge = 1e-6 * log_value(log, "charge_current_ua")
        discharge = 1e-6 * log_value(log, "discharge_current_ua")
        half = PERIOD / 2
        relative_charge = window_relative_rms(corner.folder / "charge_spectrum", charge, half)
        relative_discharge = window_relative_rms(corner.folder / "discharge_spectrum", discharge, half)
    except (SimulationError, BunvicError) as problem:
        print(f"jitter: {problem}", file=sys.stderr)
        return 1

    # Combine the three terms
    sigma_mirror = half * math.hypot(relative_charge, relative_discharge)
    total = period_rms_pct(period=PERIOD, slope=SLOPE, sigma_high=sigma_high, sigma_low=sigma_low, sigma_mirror=sigma_mirror)
    print("jitter: an estimate from .noise, not a transient noise run")
    print(f"sigma_high_mv = {sigma_high * 1e3:.4f}")
    print(f"sigma_low_mv = {sigma_low * 1e3:.4f}")
    print(f"mirror_relative_ppm = {1e6 * math.hypot(relative_charge, relative_discharge):.3f}")
    print(f"period_rms_pct = {total:.5f}")
    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("jitter")
    sys.exit(status)
