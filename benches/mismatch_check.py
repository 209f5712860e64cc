"""Mismatch model against transients."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunvic.simulate import corner_from_environment, run_deck, SimulationError, subcircuit_ports, TIME_STEP  # noqa: E402
from model.blocks import (CORE_BLOCKS, instance, measure, read_pass, read_results, static_deck,  # noqa: E402
                 trip_lines, whole_converter)
from bunvic.errors import BunvicError  # noqa: E402
from bunvic.measure import file_edges, period  # noqa: E402
from bunvic.search import count_from_period, nearness, search  # noqa: E402

PERIODS = 6

# Forced nodes, released through a large resistor for the transient
FORCED = {"VCHG chg 0 0": "chg", "VCHGB chg_b 0 0": "chg_b", "VDIS dis 0 0": "dis", "VDISB dis_b 0 0": "dis_b"}


def check_deck(corner, ports, code: int, model_period: float) -> tuple[str, str]:
    """The mismatch bench's static deck with the latch added, so one run gives its currents and a transient."""
    text = static_deck(corner, ports, ("sample",), None)
    for line, net in FORCED.items():
        text = text.replace(line + "\n", f"{line.split()[0]} {net}_forced 0 0\nR{line.split()[0][1:]} {net}_forced {net} 1\n")
    text = text.replace("VCAP vcap 0 dc 0.5 ac 1\n", "VCAP vcap_forced 0 dc 0.5 ac 1\nRCAP vcap_forced vcap 1\n")

    # Add the latch after every other block, so the other devices keep the mismatch bench's draws.
    # The latch's own draw is not the ramp deck's, which types it after the shared blocks.
    latch = instance("XLAT", "vfc_latch", {"ABOVE_H": "above_h", "ABOVE_L": "above_l", "CHG": "chg", "CHG_B": "chg_b",
                                           "DIS": "dis", "DIS_B": "dis_b", "FOUT": "fout", "VDD": "vdd", "VSS": "0"}, ports)
    text = text.replace("\n.control\n", f"\n{latch}\nCFOUT fout 0 200f\n.ic v(vcap)=0.32 v(xlat.q)=0 v(xlat.qb)={corner.vdd}\n\n.control\n")

    # Find the trip points, then release the forced nodes and run the converter at one code
    wave = corner.folder / f"check_{code}.fout"
    tstop = (PERIODS + 1.5) * model_period * 1.3
    extra = []
    for name, tap, output in (("high", 0.7, "above_h"), ("low", 0.3, "above_l")):
        extra += trip_lines("sample", name, tap, output, corner.vdd)
    extra += [f"alter {name} = 1e12" for name in ("rchg", "rchgb", "rdis", "rdisb", "rcap")]
    extra += [f"alter vt{i} dc = {corner.vdd * ((code >> i) & 1)}" for i in range(5)]
    extra += [f"tran {TIME_STEP:.4g} {tstop:.4g} 0 {TIME_STEP:.4g}", f"wrdata {wave} v(fout)"]
    text = text.replace("\n.endc\n", "\n" + "\n".join(extra) + "\n.endc\n")
    return text, str(wave)


def main() -> int:
    corner = corner_from_environment()
    print(f"mismatch_check: model against transients, corner {corner.name}", flush=True)
    netlists = [corner.netlist] + [ROOT / "circuits" / f"{block}.spice" for block in CORE_BLOCKS]
    ports = subcircuit_ports(*netlists)
    ports["netlist"] = list(subcircuit_ports(corner.netlist))

    try:
        # Choose the codes from the mismatch bench's own view of the sample
        first = whole_converter(measure(corner, ("sample",), tag="check_fit")["sample"])
        chosen = search(first.period).code
        codes = [code for code in (chosen - 1, chosen, chosen + 1) if 0 <= code <= 31]
        print(f"mismatch_check: the model selects code {chosen}", flush=True)

        # Run the static points and a transient in one run at each code
        def run(code):
            text, wave = check_deck(corner, ports, code, first.period(code))
            log = run_deck(text, corner.folder, f"check_{code}")
            return code, log, wave

        with ThreadPoolExecutor(len(codes)) as pool:
            outcomes = list(pool.map(run, codes))
        delays = (first.ramp.delay_high, first.ramp.delay_low)
        model_periods, transient_periods = {}, {}
        for code, log, wave in outcomes:
            results = read_results(log.read_text())
            results[("sample", "delay", "high")], results[("sample", "delay", "low")] = delays
            model = whole_converter(read_pass(results, "sample"))
            model_periods[code] = model.period(code)
            transient_periods[code] = period(file_edges(wave, corner.vdd / 2, "rising"), skip=1)
    except (SimulationError, BunvicError) as problem:
        print(f"mismatch_check: {problem}", file=sys.stderr)
        return 1

    # Compare each code and the kept one
    worst = 0.0
    for code in codes:
        difference = 100.0 * (model_periods[code] / transient_periods[code] - 1.0)
        worst = max(worst, abs(difference))
        print(f"mismatch_check: code {code}: model {1e-3 / model_periods[code]:.3f} kHz, "
              f"transient {1e-3 / transient_periods[code]:.3f} kHz, period {difference:+.3f}%", flush=True)
    kept = min(codes, key=lambda code: (nearness(count_from_period(transient_periods[code])), abs(code - chosen)))
    print(f"model_code = {chosen}")
    print(f"transient_code = {kept}")
    print(f"model_difference_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
