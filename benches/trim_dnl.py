"""Trim step bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import corner_from_environment, run_deck, SimulationError, report_cpu  # noqa: E402

CODES = 32

DECK = """* trim steps at 1.2 V
.include {header}
.include {netlist}
.include {core}

* supply, bench current and references
VDD vdd 0 {vdd}
IB 0 nb 10u
RB nb 0 20Meg
VR12 r12s 0 1.2
RR12 r12s vref12 100
VR03 r03s 0 0.3
RR03 r03s vref03 100
VIN vins 0 1.2
RIN vins vin 1k

* input selected, code set by the control block
VSIN sel_in 0 {vdd}
VS12 sel_12 0 0
VS03 sel_03 0 0
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0

* front end and ramp with the capacitor node held at mid-swing
XBIAS nb pb ncas pcas vdd 0 vfc_bias
XMUX vin vref12 vref03 sel_in sel_12 sel_03 muxout vdd 0 vfc_mux
XDIV muxout va 0 vdd 0 vfc_divider
XCORE va vs vs ich isk t0 t1 t2 t3 t4 nb pb ncas pcas vdd 0 vfc_vic_core
XRAMP ich isk vcap chg chg_b dis dis_b vdd 0 vfc_ramp
VCHG chg 0 0
VCHGB chg_b 0 {vdd}
VDIS dis 0 0
VDISB dis_b 0 {vdd}
VHOLD vcap 0 0.5

.control
set num_threads=1
{steps}
.endc
.end
"""



def control_steps(vdd: float) -> str:
    """Type out the operating points: every code charging and discharging."""
    lines = []
    for code in range(CODES):
        for bit in range(5):
            lines.append(f"alter VT{bit} dc={vdd * ((code >> bit) & 1):g}")
        lines += [
            f"alter VCHG dc={vdd:g}", f"alter VCHGB dc=0", f"alter VDIS dc=0", f"alter VDISB dc={vdd:g}",
            "op",
            f'echo "charge {code} $&i(vhold)"',
            f"alter VCHG dc=0", f"alter VCHGB dc={vdd:g}", f"alter VDIS dc={vdd:g}", f"alter VDISB dc=0",
            "op",
            f'echo "discharge {code} $&i(vhold)"',
        ]

    return "\n".join(lines)


def read_values(log: Path) -> tuple[dict, dict]:
    charge, discharge = {}, {}
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("charge", "discharge"):
            (charge if words[0] == "charge" else discharge)[int(words[1])] = abs(float(words[2]))
    if len(charge) != CODES or len(discharge) != CODES:
        raise SimulationError(f"missing operating points in {log}")
    return charge, discharge


def worst_step(currents: dict) -> tuple[float, bool]:
    """Worst step between adjacent codes, less one LSB, in LSB of this bank's own mean step."""
    lsb = (currents[CODES - 1] - currents[0]) / (CODES - 1)
    steps = [(currents[code + 1] - currents[code]) / lsb - 1.0 for code in range(CODES - 1)]
    worst = max(steps, key=abs)
    monotonic = all(currents[code + 1] > currents[code] for code in range(CODES - 1))
    return worst, monotonic


def main() -> int:
    corner = corner_from_environment()
    print(f"trim_dnl: 32 codes at 1.2 V, corner {corner.name}", flush=True)
    core = ROOT / "circuits" / "vfc_vic_core.spice"
    text = DECK.format(header=corner.header, netlist=corner.netlist, core=core, vdd="{vdd}", steps=control_steps(corner.vdd))
    try:
        log = run_deck(text, corner.folder, "trim_dnl")
        charge, discharge = read_values(log)
    except SimulationError as problem:
        print(f"trim_dnl: {problem}", file=sys.stderr)
        return 1

    # Judge each bank's steps
    results = {}
    for name, currents in (("charge", charge), ("discharge", discharge)):
        worst, monotonic = worst_step(currents)
        results[name] = (worst, monotonic)
        print(f"trim_dnl: {name} {1e6 * currents[0]:.4f} uA at code 0, {1e6 * currents[CODES - 1]:.4f} uA at code 31, worst step {worst:+.4f} LSB", flush=True)
    worse = max((value[0] for value in results.values()), key=abs)
    print(f"dnl_lsb = {worse:.5f}")
    print(f"monotonic = {int(all(value[1] for value in results.values()))}")

    return 0


if __name__ == "__main__":
    status = main()
    report_cpu("trim_dnl")
    sys.exit(status)
