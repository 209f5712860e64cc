"""Mismatch bench arithmetic and the block pass reader."""

import importlib.util
import math
from pathlib import Path

import pytest

from bunvic.model import Bank, Ramp, ramp_average
from bunvic.search import TARGET_HZ
from bunvic.simulate import SimulationError
from model.blocks import (check_shared, draw_lines, header_draws, read_pass, read_reference, read_results,
                          shared_difference, Pass, Reference, SHARED_NODES, SHARED_TOLERANCE)

ROOT = Path(__file__).resolve().parent.parent

# Load the bench by path, because benches is no package
spec = importlib.util.spec_from_file_location("mismatch_bench", ROOT / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

MICRO = 1e-6
COUNTS_PER_SECOND = 40e6 * 8
RAMP = Ramp(24e-12, 24.5e-12, 0.7, 0.3, 18e-9, 16e-9)
OTHER_RAMP = Ramp(25e-12, 25.5e-12, 0.702, 0.299, 17e-9, 15e-9)
BITS = tuple(MICRO * (1 << i) for i in range(5))


def typed_sample() -> Pass:
    return Pass(
        input_current=21 * MICRO,
        divider_volts=0.3,
        resistor_volts=0.303,
        charge=Bank(45 * MICRO, BITS),
        feed=Bank(44 * MICRO, BITS),
        discharge=Bank(43 * MICRO, BITS),
        charge_factor=1.25,
        discharge_factor=0.8,
        ramp=OTHER_RAMP,
    )


def typed_reference() -> Reference:
    return Reference(
        input_current=20 * MICRO,
        divider_volts=0.3,
        resistor_volts=0.301,
        charge=76 * MICRO,
        feed=75 * MICRO,
        sink_ratio=0.99,
        ramp=RAMP,
    )


class Periods:
    """A converter stand-in whose code gives a count of eight periods, half a count above its floor."""

    def __init__(self, counts):
        self.counts = list(counts)

    def period(self, code: int) -> float:
        return (self.counts[code] + 0.5) / COUNTS_PER_SECOND


# Leg and amplifier sums

def test_legs_and_amplifier_scales_the_sample_banks_to_the_nominal_current():
    print("legs_and_amplifier: 2 mV more offset than nominal on 0.301 V, banks over 21 uA")
    converter = mismatch.legs_and_amplifier(typed_sample(), typed_reference())
    current = 20 * MICRO * 0.303 / 0.301
    charge_scale = current / (21 * MICRO) * 1.25
    discharge_scale = current / (21 * MICRO) * 0.99 * 0.8
    assert converter.charge.base == pytest.approx(45 * MICRO * charge_scale, rel=1e-12)
    assert converter.discharge.base == pytest.approx(44 * MICRO * discharge_scale, rel=1e-12)
    for i in range(5):
        assert converter.charge.bits[i] == pytest.approx(BITS[i] * charge_scale, rel=1e-12)
        assert converter.discharge.bits[i] == pytest.approx(BITS[i] * discharge_scale, rel=1e-12)
    assert converter.ramp == RAMP


def test_legs_and_amplifier_without_offset_keeps_the_nominal_current():
    print("legs_and_amplifier: the sample's offset equal to the nominal one")
    sample = typed_sample()
    sample = Pass(**{**sample.__dict__, "resistor_volts": 0.301})
    converter = mismatch.legs_and_amplifier(sample, typed_reference())
    assert converter.charge.current(16) == pytest.approx((45 + 16) * MICRO * 20 / 21 * 1.25, rel=1e-12)
    assert converter.discharge.current(16) == pytest.approx((44 + 16) * MICRO * 20 / 21 * 0.99 * 0.8, rel=1e-12)


def test_reference_from_pass_takes_code_16():
    print("Reference.from_pass: code 16 currents and the sink's ratio")
    reference = Reference.from_pass(typed_sample())
    assert reference.charge == pytest.approx(61 * MICRO)
    assert reference.feed == pytest.approx(60 * MICRO)
    assert reference.sink_ratio == pytest.approx(59 / 60)
    assert reference.discharge == pytest.approx(59 * MICRO)
    assert reference.offset == pytest.approx(0.003)


# Pass reader

def pass_text(label: str, codes=(0, 1, 2, 4, 8, 16), scale: float = 1.0) -> str:
    """ngspice output of one pass: banks of 45 and 44 units plus bits, a sink 2% short, currents along the swing."""
    lines = ["Note: Compatibility modes selected: hs a", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for code in codes:
        lines += [f"fit {label} input charging_{code} = {20e-6 * scale}",
                  f"fit {label} bank_b charging_{code} = {(44 + code) * 1e-7 * scale}",
                  f"fit {label} capacitor charging_{code} = {(45 + code) * 1e-7 * scale}",
                  f"fit {label} divider charging_{code} = 0.3",
                  f"fit {label} resistor charging_{code} = 0.3012"]
    lines += [f"fit {label} along charging_0.3 = {6.2e-6 * scale}", f"fit {label} along charging_0.5 = {6.1e-6 * scale}",
              f"fit {label} along charging_0.7 = {5.9e-6 * scale}",
              f"fit {label} along discharging_0.3 = {-5.8e-6 * scale}", f"fit {label} along discharging_0.5 = {-5.88e-6 * scale}",
              f"fit {label} along discharging_0.7 = {-6.0e-6 * scale}",
              f"fit {label} bank_b discharging_0.5 = {6.0e-6 * scale}",
              f"fit {label} capacitance charging = 2.41e-11", f"fit {label} capacitance discharging = 2.43e-11",
              f"fit {label} trip high = 0.6998", f"fit {label} trip low = 0.3001",
              f"fit {label} delay high = 1.86e-08", f"fit {label} delay low = 1.64e-08",
              "No. of Data Rows : 1"]
    return "\n".join(lines) + "\n"


def test_read_pass_from_typed_text():
    print("read_pass: banks, sink, swing factors and ramp from typed lines")
    measured = read_pass(read_results(pass_text("sample")), "sample")
    assert measured.input_current == pytest.approx(20e-6)
    assert measured.offset == pytest.approx(0.0012)
    assert measured.charge.base == pytest.approx(45e-7)
    assert measured.charge.bits == pytest.approx(tuple((1 << i) * 1e-7 for i in range(5)))
    assert measured.feed.current(31) == pytest.approx(75e-7)
    assert measured.discharge.current(16) == pytest.approx(60e-7 * 5.88 / 6.0)
    assert measured.charge_factor == pytest.approx(6.0 / (1 / 6.2 + 4 / 6.1 + 1 / 5.9) / 6.1)
    assert measured.discharge_factor == pytest.approx(ramp_average([5.8, 5.88, 6.0]) / 5.88)
    assert measured.ramp == Ramp(2.41e-11, 2.43e-11, 0.6998, 0.3001, 1.86e-08, 1.64e-08)


def test_read_pass_keeps_passes_apart():
    print("read_pass: two labels in one text, the second at twice the currents")
    results = read_results(pass_text("sample") + pass_text("nominal", scale=2.0))
    sample, nominal = read_pass(results, "sample"), read_pass(results, "nominal")
    assert nominal.charge.current(16) == pytest.approx(2 * sample.charge.current(16))
    assert nominal.charge_factor == pytest.approx(sample.charge_factor)


def test_read_reference_from_code_16_alone():
    print("read_reference: a pass typed at code 16 alone")
    text = pass_text("nominal", codes=(16,))
    reference = read_reference(read_results(text), "nominal")
    assert reference.charge == pytest.approx(61e-7)
    assert reference.feed == pytest.approx(60e-7)
    assert reference.sink_ratio == pytest.approx(5.88 / 6.0)
    assert reference.ramp.delay_low == pytest.approx(1.64e-08)
    with pytest.raises(SimulationError, match="charging_0 was not printed"):
        read_pass(read_results(text), "nominal")


@pytest.mark.parametrize("line, message", [
    ("fit sample delay low = 1.64e-08", "sample delay low was not printed"),
    ("fit sample trip high = 0.6998", "sample trip high was not printed"),
], ids=["delay", "trip"])
def test_read_pass_fails_on_a_missing_value(line, message):
    print(f"read_pass: without '{line}'")
    text = pass_text("sample").replace(line + "\n", "")
    with pytest.raises(SimulationError, match=message):
        read_pass(read_results(text), "sample")


@pytest.mark.parametrize("bad", [
    "fit sample trip high = 0.69x8",
    "fit sample trip high 0.6998",
    "fit error: loop delay of pass sample not measured",
], ids=["garbled number", "no equals sign", "error line"])
def test_read_results_fails_on_a_garbled_line(bad):
    print(f"read_results: '{bad}'")
    with pytest.raises(SimulationError, match="unreadable"):
        read_results(pass_text("sample") + bad + "\n")


def test_read_pass_fails_on_a_value_that_is_not_finite():
    print("read_pass: a capacitance of nan")
    text = pass_text("sample").replace("capacitance charging = 2.41e-11", "capacitance charging = nan")
    with pytest.raises(SimulationError, match="capacitance charging is nan"):
        read_pass(read_results(text), "sample")


# Shared blocks of the two decks

def shared_results(label: str, apart: dict[str, float]) -> dict[tuple[str, str, str], float]:
    results = {}
    for number, node in enumerate(SHARED_NODES):
        results[(label, "shared", node)] = 0.5 + 0.1 * number
        results[(label, "shared_ramp", node)] = 0.5 + 0.1 * number + apart.get(node, 0.0)
    return results


def test_shared_difference_picks_the_worst_node_in_both_orders():
    print("shared_difference: 3 uV at pb and 7 uV at vl, then the other way round")
    assert shared_difference(shared_results("sample", {"pb": 3e-6, "vl": -7e-6}), "sample") == ("vl", pytest.approx(7e-6))
    assert shared_difference(shared_results("sample", {"pb": -7e-6, "vl": 3e-6}), "sample") == ("pb", pytest.approx(7e-6))


def test_check_shared_returns_the_largest_difference_in_both_orders():
    print("check_shared: 2 uV in one pass and 6 uV in the other, in both orders")
    first = {**shared_results("sample", {"xcmph.tail": 2e-6}), **shared_results("nominal", {"vh": 6e-6})}
    second = {**shared_results("sample", {"xcmph.tail": 6e-6}), **shared_results("nominal", {"vh": 2e-6})}
    assert check_shared(first, ("sample", "nominal")) == pytest.approx(6e-6)
    assert check_shared(second, ("sample", "nominal")) == pytest.approx(6e-6)


def test_check_shared_fails_when_the_decks_took_different_draws():
    print("check_shared: a comparator tail 1 mV apart")
    results = {**shared_results("sample", {"xcmpl.tail": 1e-3}), **shared_results("nominal", {})}
    with pytest.raises(SimulationError, match="xcmpl.tail"):
        check_shared(results, ("nominal", "sample"))
    assert SHARED_TOLERANCE < 1e-3


def test_check_shared_fails_when_a_node_is_missing():
    print("check_shared: the ramp deck never printed vh")
    results = shared_results("sample", {})
    del results[("sample", "shared_ramp", "vh")]
    with pytest.raises(SimulationError, match="shared_ramp vh was not printed"):
        check_shared(results, ("sample",))


def test_draw_lines_skip_only_a_drawn_sample(tmp_path):
    print("draw_lines: a header with the draws on, and one without")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".param MC_MM_SWITCH=1\n.param mismatch_factor=1\n")
    plain = tmp_path / "plain.spice"
    plain.write_text(".param MC_MM_SWITCH=1\n.param mismatch_factor=0.5\n")

    class Corner:
        def __init__(self, header):
            self.header = header

    assert header_draws(Corner(drawn))
    assert not header_draws(Corner(plain))
    assert draw_lines("sample", True) == []
    assert draw_lines("sample", False) == ["alterparam mismatch_factor=1", "reset"]
    assert draw_lines("nominal", True) == ["alterparam mismatch_factor=0", "reset"]


# Correction to the transistors

def test_model_error_of_each_corner():
    print("model_error_pct: the typed table, and an unknown corner")
    assert mismatch.model_error_pct("tt") == -0.077
    assert mismatch.model_error_pct("ss_cold") == 0.091
    assert mismatch.model_error_pct("ff_hot") == -0.235
    with pytest.raises(SimulationError, match="sf_hot"):
        mismatch.model_error_pct("sf_hot")


def test_corrected_period_divides_by_the_model_error():
    print("corrected_period: a model period 0.2% long reads 0.2% shorter")
    converter = Periods([440] * 32)
    period = mismatch.corrected_period(converter, 0.2)
    assert period(5) == pytest.approx(converter.period(5) / 1.002, rel=1e-12)
    with pytest.raises(SimulationError):
        mismatch.corrected_period(converter, math.nan)


def test_correction_moves_the_selected_code():
    print("calibrate: counts 460 - code, uncorrected and with the model 0.232% fast")
    converter = Periods([460 - code for code in range(32)])
    plain = mismatch.calibrate(converter, 0.0)
    assert (plain.code, plain.count) == (16, 444)

    # Periods 0.2325% longer turn code 17's 443.5 counts into 444.53
    corrected = mismatch.calibrate(converter, -0.232)
    assert (corrected.code, corrected.count) == (17, 444)
    expected = 100.0 * ((1 - 0.00232) * COUNTS_PER_SECOND / (443.5 * TARGET_HZ) - 1.0)
    assert corrected.error_pct == pytest.approx(expected, rel=1e-9)
    untrimmed = 100.0 * ((1 - 0.00232) * COUNTS_PER_SECOND / (444.5 * TARGET_HZ) - 1.0)
    assert corrected.untrimmed_pct == pytest.approx(untrimmed, rel=1e-9)


# The logic's ERROR rule

@pytest.mark.parametrize("count, flagged", [(437, True), (438, False), (444, False), (451, False), (452, True)])
def test_error_rule_on_the_kept_count(count, flagged):
    print(f"Calibration.flagged: kept count {count}")
    assert mismatch.Calibration(code=16, count=count, error_pct=0.0, untrimmed_pct=0.0).flagged is flagged


def test_search_that_ends_outside_the_window_is_flagged():
    print("calibrate: every code at 500 counts, far below 720 kHz")
    result = mismatch.calibrate(Periods([500] * 32), 0.0)
    assert result.code == 31
    assert result.flagged
    assert result.error_pct == pytest.approx(100.0 * (COUNTS_PER_SECOND / (500.5 * TARGET_HZ) - 1.0), rel=1e-9)
